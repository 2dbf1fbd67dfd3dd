Ring injection strength from its phase response

.include models.spice
.include cells.spice
.include $ROOT/build/ring.spice
.param vc=0.81

* Supplies and bias
vring vdd_ring 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 {vc}
iring vdd_load ibias 20u
rring_out vdd_load ibias 2meg
cring_route ibias 0 100f
ibuf vdd_load ibias_buf 20u
rbuf_out vdd_load ibias_buf 2meg
cbuf_route ibias_buf 0 100f

* Set band 2
vb0 band_t0 0 {vdd}
vb1 band_t1 0 {vdd}
vb2 band_t2 0 0
vb3 band_t3 0 0
vb4 band_t4 0 0
vb5 band_t5 0 0
vb6 band_t6 0 0

* Start the ring with one pulse, then give one 120 ps test pulse whose delay the loop moves
vkick inj_kick 0 pulse(0 {vdd} 1n 30p 30p 120p 1)
vtest inj_source inj_kick pulse(0 {vdd} 30n 30p 30p 120p 1)
rinj inj_source inj 50

xring vctrl ibias en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj ringp ringn vdd_ring 0 ring

* Load stage 3 as in the ring bench
xbuffer ringp ringn ibias_buf en clk_out ckr vdd_load 0 cml2cmos
cclk clk_out 0 100f
cckr ckr 0 5f
idac vdd_load ibias_dac 20u
rdac_out vdd_load ibias_dac 2meg
cdac_route ibias_dac 0 100f
xdac vdd_load vdd_load vdd_load vdd_load vdd_load 0 0 ibias_dac en vbias vdd_load 0 bias_dac
xdivider ringp ringn vbias 0 en divp divn vdd_load 0 cml_div2
cdivp divp 0 5f
cdivn divn 0 5f

.csparam supply={vdd}
.options method=trap
.control
set num_threads=1
setplot const
let vsup = supply

* Run free to find the period and the reference crossings
* Run 24 ns, so that a ring near 0.9 GHz at ss_hot still makes its twentieth crossing
tran 16p 24n
let vd = v(ringp) - v(ringn)
let tlate = 0
meas tran t1 when vd=0 rise=6 > /dev/null
meas tran t2 when vd=0 rise=11 > /dev/null
meas tran tlate when vd=0 rise=20 > /dev/null
meas tran common avg v(ringp) from=10n to=20n > /dev/null
meas tran supply_current avg i(vring) from=10n to=20n > /dev/null
setplot const
if tran1.tlate le 0
  echo "free run failed: no twentieth crossing"
  quit
end
let common_mode_v = tran1.common
let ring_power_mw = -tran1.supply_current * vsup * 1e3
print common_mode_v ring_power_mw
let period = (tran1.t2 - tran1.t1) / 5
let start = tran1.t2
let tfree = tran1.tlate
destroy tran1
let f_free_ghz = 1e-9 / period
print f_free_ghz

* Step the test pulse across one period and record the phase advance in cycles
let points = 12
let advance = vector(12) * 0
let phase = vector(12) * 0
let missed = 0
let m = 0
while m lt points
  let delay = start + m / points * period
  alter @vtest[pulse] = [ 0 $&vsup $&delay 30p 30p 120p 1 ]
  tran 16p 24n
  let vd = v(ringp) - v(ringn)
  let tlate = 0
  meas tran tlate when vd=0 rise=20 > /dev/null
  setplot const
  let phase[m] = m / points
  if tran1.tlate gt 0
    let shift = (tfree - tran1.tlate) / period
    let advance[m] = shift
    echo "pulse at $&m twelfths of a period: advance $&shift cycles"
  else
    let missed = missed + 1
    echo "pulse at $&m twelfths of a period failed"
  end
  destroy tran1
  let m = m + 1
end

* Take beta as the slope at the stable zero, where the advance turns positive
if missed gt 0
  echo "phase response failed at $&missed points"
  quit
end
let m = 0
let beta = -1
while m lt points
  let next = m + 1
  if next = points
    let next = 0
  end
  if advance[m] lt 0 and advance[next] ge 0
    let beta = (advance[next] - advance[m]) * points
    let lock_phase = (m - advance[m] / (advance[next] - advance[m])) / points
  end
  let m = m + 1
end
if beta gt 0
  let injection_beta = beta
  print injection_beta lock_phase
end
let advance_max = vecmax(advance)
let advance_min = vecmin(advance)
print advance_max advance_min
.endc
.end
