Divider current and bias voltage at each DAC code
.include models.spice
.include cells.spice

* Supplies, split so the divider current is read alone
Vdac vdac 0 {vdd}
Vdiv vdiv 0 {vdd}
Ibias vdac ibias 20u
Ven en 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* Code bits, one step up every 40 ns
V0 t0 0 pwl(0 0 40n 0 40.05n {vdd})
V1 t1 0 pwl(0 0 80n 0 80.05n {vdd})
V2 t2 0 pwl(0 0 120n 0 120.05n {vdd})
V3 t3 0 pwl(0 0 160n 0 160.05n {vdd})
V4 t4 0 pwl(0 0 200n 0 200.05n {vdd})
V5 t5 0 pwl(0 0 240n 0 240.05n {vdd})
V6 t6 0 pwl(0 0 280n 0 280.05n {vdd})

* Ring at 1.2 GHz, 0.45 V differential peak, behind the real part of its output impedance (div_source.sp)
.param swing=0.45 fring=1.2e9
Vsp sp 0 sin({vdd-0.23} {swing/2} {fring})
Vsn sn 0 sin({vdd-0.23} {-swing/2} {fring})
Rsp sp ckp 1.44k
Rsn sn ckn 1.44k

Xdac t0 t1 t2 t3 t4 t5 t6 ibias en vbias vdac 0 bias_dac
Xdiv ckp ckn vbias rst en outp outn vdiv 0 cml_div2

* Next stage: a 4 um NMOS pair
XMlp lp outp lt 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XMln ln outn lt 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
Rlp vdac lp 5k
Rln vdac ln 5k
Ilt lt 0 80u

.options method=trap
.tran 10p 320n 0 10p
.meas tran vbias_code0 avg v(vbias) from=25n to=40n
.meas tran idiv_code0 avg i(vdiv) from=25n to=40n
.meas tran idac_code0 avg i(vdac) from=25n to=40n
.meas tran vbias_code1 avg v(vbias) from=65n to=80n
.meas tran idiv_code1 avg i(vdiv) from=65n to=80n
.meas tran idac_code1 avg i(vdac) from=65n to=80n
.meas tran vbias_code2 avg v(vbias) from=105n to=120n
.meas tran idiv_code2 avg i(vdiv) from=105n to=120n
.meas tran idac_code2 avg i(vdac) from=105n to=120n
.meas tran vbias_code3 avg v(vbias) from=145n to=160n
.meas tran idiv_code3 avg i(vdiv) from=145n to=160n
.meas tran idac_code3 avg i(vdac) from=145n to=160n
.meas tran vbias_code4 avg v(vbias) from=185n to=200n
.meas tran idiv_code4 avg i(vdiv) from=185n to=200n
.meas tran idac_code4 avg i(vdac) from=185n to=200n
.meas tran vbias_code5 avg v(vbias) from=225n to=240n
.meas tran idiv_code5 avg i(vdiv) from=225n to=240n
.meas tran idac_code5 avg i(vdac) from=225n to=240n
.meas tran vbias_code6 avg v(vbias) from=265n to=280n
.meas tran idiv_code6 avg i(vdiv) from=265n to=280n
.meas tran idac_code6 avg i(vdac) from=265n to=280n
.meas tran vbias_code7 avg v(vbias) from=305n to=320n
.meas tran idiv_code7 avg i(vdiv) from=305n to=320n
.meas tran idac_code7 avg i(vdac) from=305n to=320n
.control
set num_threads=1
run
.endc
.end
