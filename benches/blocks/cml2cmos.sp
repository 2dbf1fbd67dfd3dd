cml2cmos design bench
.include models.spice
.include cells.spice
.options method=trap klu num_threads=1

.param cm={vdd-0.23} fhi=1.2e9 flo=0.6e9 rring=1k rdiv=2k

* supplies and bias, one supply per instance
Vhalf half 0 {vdd/2}
Vbias vbias 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0
Vd1 vd1 0 {vdd}
Vd2 vd2 0 {vdd}
Vd3 vd3 0 {vdd}
Vd4 vd4 0 {vdd}
Vd5 vd5 0 {vdd}
Vd6 vd6 0 {vdd}
Ib1 vbias ib1 20u
Ib2 vbias ib2 20u
Ib3 vbias ib3 20u
Ib4 vbias ib4 20u
Ib5 vbias ib5 20u
Ib6 vbias ib6 20u

* ring outputs at 1.2 GHz through the ring load resistance
Vs1p s1p 0 sin({cm} 0.175 {fhi} 1n)
Vs1n s1n 0 sin({cm} -0.175 {fhi} 1n)
Vs2p s2p 0 sin({cm} 0.275 {fhi} 1n)
Vs2n s2n 0 sin({cm} -0.275 {fhi} 1n)
Vs5p s5p 0 dc {cm} ac 1 sin({cm} 0.225 {fhi} 1n)
Vs5n s5n 0 sin({cm} -0.225 {fhi} 1n)
R1p s1p i1p {rring}
R1n s1n i1n {rring}
R2p s2p i2p {rring}
R2n s2n i2n {rring}
R5p s5p i5p {rring}
R5n s5n i5n {rring}

* divider outputs at 0.6 GHz through res_high_po loads
Vs3p s3p 0 sin({cm} 0.175 {flo} 1n)
Vs3n s3n 0 sin({cm} -0.175 {flo} 1n)
Vs4p s4p 0 sin({cm} 0.275 {flo} 1n)
Vs4n s4n 0 sin({cm} -0.275 {flo} 1n)
R3p s3p i3p {rdiv}
R3n s3n i3n {rdiv}
R4p s4p i4p {rdiv}
R4n s4n i4n {rdiv}

* cells under test, the sixth in standby
X1 i1p i1n ib1 en out1 ckr1 vd1 0 cml2cmos
X2 i2p i2n ib2 en out2 ckr2 vd2 0 cml2cmos
X3 i3p i3n ib3 en out3 ckr3 vd3 0 cml2cmos
X4 i4p i4n ib4 en out4 ckr4 vd4 0 cml2cmos
X5 i5p i5n ib5 en out5 ckr5 vd5 0 cml2cmos
X6 i5p i5n ib6 off out6 ckr6 vd6 0 cml2cmos

* loads: 100 fF on out, the three flop clocks of tspc_div and 5 fF on ckr
C1 out1 0 100f
C2 out2 0 100f
C3 out3 0 100f
C4 out4 0 100f
C5 out5 0 100f
C6 out6 0 100f
Cr1 ckr1 0 5f
Cr2 ckr2 0 5f
Cr3 ckr3 0 5f
Cr4 ckr4 0 5f
Cr5 ckr5 0 5f
Cr6 ckr6 0 5f
XF1 ckr1 d1 vd1 0 0 vd1 vd1 q1 sky130_fd_sc_hd__dfrtp_1
XS1 ckr1 vd1 vd1 0 0 vd1 vd1 sq1 sqb1 sky130_fd_sc_hd__dfsbp_1
XR1 ckr1 0 vd1 0 0 vd1 vd1 rq1 rqb1 sky130_fd_sc_hd__dfrbp_1
XF2 ckr2 d2 vd2 0 0 vd2 vd2 q2 sky130_fd_sc_hd__dfrtp_1
XS2 ckr2 vd2 vd2 0 0 vd2 vd2 sq2 sqb2 sky130_fd_sc_hd__dfsbp_1
XR2 ckr2 0 vd2 0 0 vd2 vd2 rq2 rqb2 sky130_fd_sc_hd__dfrbp_1
XF3 ckr3 d3 vd3 0 0 vd3 vd3 q3 sky130_fd_sc_hd__dfrtp_1
XS3 ckr3 vd3 vd3 0 0 vd3 vd3 sq3 sqb3 sky130_fd_sc_hd__dfsbp_1
XR3 ckr3 0 vd3 0 0 vd3 vd3 rq3 rqb3 sky130_fd_sc_hd__dfrbp_1
XF4 ckr4 d4 vd4 0 0 vd4 vd4 q4 sky130_fd_sc_hd__dfrtp_1
XS4 ckr4 vd4 vd4 0 0 vd4 vd4 sq4 sqb4 sky130_fd_sc_hd__dfsbp_1
XR4 ckr4 0 vd4 0 0 vd4 vd4 rq4 rqb4 sky130_fd_sc_hd__dfrbp_1
XF5 ckr5 d5 vd5 0 0 vd5 vd5 q5 sky130_fd_sc_hd__dfrtp_1
XS5 ckr5 vd5 vd5 0 0 vd5 vd5 sq5 sqb5 sky130_fd_sc_hd__dfsbp_1
XR5 ckr5 0 vd5 0 0 vd5 vd5 rq5 rqb5 sky130_fd_sc_hd__dfrbp_1
XF6 ckr6 d6 vd6 0 0 vd6 vd6 q6 sky130_fd_sc_hd__dfrtp_1
XS6 ckr6 vd6 vd6 0 0 vd6 vd6 sq6 sqb6 sky130_fd_sc_hd__dfsbp_1
XR6 ckr6 0 vd6 0 0 vd6 vd6 rq6 rqb6 sky130_fd_sc_hd__dfrbp_1
XT1 q1 0 0 vd1 vd1 d1 sky130_fd_sc_hd__inv_1
XT2 q2 0 0 vd2 vd2 d2 sky130_fd_sc_hd__inv_1
XT3 q3 0 0 vd3 vd3 d3 sky130_fd_sc_hd__inv_1
XT4 q4 0 0 vd4 vd4 d4 sky130_fd_sc_hd__inv_1
XT5 q5 0 0 vd5 vd5 d5 sky130_fd_sc_hd__inv_1
XT6 q6 0 0 vd6 vd6 d6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* measure the input capacitance at the crossing bias
ac lin 1 1.2e9 1.2e9
let yin = (v(s5p) - v(i5p)) / 1k / v(i5p)
let cin_ff = imag(yin) / (2 * pi * 1.2e9) * 1e15
echo "cin_ff = $&cin_ff"

tran 2p 42n
let half = v(half)[0]

* duty cycle of out over one period late in the run
foreach k 1 2 5 3 4
  let period = 1 / 1.2e9
  if $k > 2 & $k < 5
    let period = 1 / 0.6e9
  end
  let tstart = 32n
  meas tran tr when v(out$k)=$&half rise=1 td=$&tstart
  let tfrom = tr + 1p
  meas tran tf when v(out$k)=$&half fall=1 td=$&tfrom
  meas tran tn when v(out$k)=$&half rise=1 td=$&tfrom
  let duty = 100 * (tf - tr) / (tn - tr)
  let freq = 1e-6 / (tn - tr)
  echo "duty_pct$k = $&duty"
  echo "out_freq_mhz$k = $&freq"
end

* delay from the rising input crossing to ckr and out
foreach k 1 2 5 3 4
  let tcross = 1n + 36 / 1.2e9
  if $k > 2 & $k < 5
    let tcross = 1n + 18 / 0.6e9
  end
  meas tran tck when v(ckr$k)=$&half rise=1 td=$&tcross
  meas tran tout when v(out$k)=$&half rise=1 td=$&tcross
  let dckr = (tck - tcross) * 1e12
  let dout = (tout - tcross) * 1e12
  echo "ckr_delay_ps$k = $&dckr"
  echo "out_delay_ps$k = $&dout"
end

* clock-to-Q of the retiming flop on ckr5
let tcross = 1n + 36 / 1.2e9
meas tran tck when v(ckr5)=$&half rise=1 td=$&tcross
let tfrom = tck - 1p
meas tran tq when v(q5)=$&half rise=1 td=$&tfrom
let tcq = (tq - tck) * 1e12
echo "flop_clk_to_q_ps = $&tcq"

* power at 1.2 GHz and in standby over 24 whole periods
meas tran i5 avg i(vd5) from=20n to=40n
meas tran i6 avg i(vd6) from=20n to=40n
let p5 = -i5 * 2 * half * 1e3
let p6 = -i6 * 2 * half * 1e6
echo "power_mw = $&p5"
echo "standby_power_uw = $&p6"
meas tran out6_max max v(out6) from=20n to=40n
echo "standby_out_v = $&out6_max"
.endc
.end
