Divider reset state and standby current
.include models.spice
.include cells.spice

* Supplies and bias
Vdac vdac 0 {vdd}
Vdiv vdiv 0 {vdd}
Ibias vdac ibias 20u
Vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0)
Ven en 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)

* Code 5
Vhi hi 0 {vdd}
Vlo lo 0 0

* Ring at 1.2 GHz, 0.45 V differential peak
Vsp sp 0 sin({vdd-0.23} 0.225 1.2e9)
Vsn sn 0 sin({vdd-0.23} -0.225 1.2e9)
Rsp sp ckp 1.44k
Rsn sn ckn 1.44k

Xdac hi hi hi hi hi lo lo ibias en vbias vdac 0 bias_dac
Xdiv ckp ckn vbias rst en outp outn vdiv 0 cml_div2

* Next stage: a 4 um NMOS pair
XMlp lp outp lt 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XMln ln outn lt 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
Rlp vdac lp 5k
Rln vdac ln 5k
Ilt lt 0 80u

.options method=trap
.tran 10p 140n 0 20p
.meas tran reset_out_v avg par('v(outp)-v(outn)') from=10n to=20n
.meas tran reset_again_v avg par('v(outp)-v(outn)') from=70n to=80n
.meas tran first_edge_ns when par('v(outp)-v(outn)')=0 rise=1 td=20n
.meas tran run_ua avg par('-i(vdiv)*1e6') from=40n to=60n
.meas tran standby_div_na avg par('-i(vdiv)*1e9') from=130n to=140n
.meas tran standby_vbias_mv avg par('v(vbias)*1e3') from=130n to=140n
.control
set num_threads=1
run
.endc
.end
