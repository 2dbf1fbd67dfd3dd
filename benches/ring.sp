Ring oscillator range, swing, drift, injection and settling

.include $ROOT/build/ring.spice

* Feed the ring from its own supply for the power figure
vring vdd_ring 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}
vring_en ring_en_source 0 pulse({vdd} {vdd} 1n 100p 100p 1 2)
rring_en ring_en_source ring_en 50
vctrl vctrl 0 0.85

* Stand in for bias_gen with 20 uA, a mirror's output resistance and routing
iring vdd_load ibias 20u
rring_out vdd_load ibias 2meg
cring_route ibias 0 100f
ibuf vdd_load ibias_buf 20u
rbuf_out vdd_load ibias_buf 2meg
cbuf_route ibias_buf 0 100f

* Hold the band code, set in the control loop
vb0 band_t0 0 0
vb1 band_t1 0 0
vb2 band_t2 0 0
vb3 band_t3 0 0
vb4 band_t4 0 0
vb5 band_t5 0 0
vb6 band_t6 0 0

* Start the ring with one pulse on inj through 50 ohm, then hold inj low.
* The injection runs raise rinj to 1 Gohm, so that the pulse cell alone drives inj.
vinj inj_source 0 pulse(0 {vdd} 1n 30p 30p 120p 1)
rinj inj_source inj 50

* Drive inj from the pulse cell, its reference and enable through 50 ohm with 100 ps edges.
* The ring has its own enable, whose edge starts the settling run.
vref ref_source 0 pwl(0 0 1 0)
rref ref_source ref 50
vinj_en inj_en_source 0 pulse(0 0 1n 100p 100p 1 2)
rinj_en inj_en_source inj_en 50
xinject ref inj_en inj refd vdd_load 0 inj_pulse
crefd refd 0 5f

xring vctrl ibias ring_en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj ringp ringn vdd_ring 0 ring

* Load stage 3 with the output buffer as drawn, into the 100 fF clock load
xbuffer ringp ringn ibias_buf en clk_out ckr vdd_load 0 cml2cmos
cclk clk_out 0 100f
cckr ckr 0 5f

* Load stage 3 with the divider as drawn, its DAC at code 5 and its outputs on a buffer pair estimate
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
let target = 1.2
let failures = 0

* Guess the period per band from tt at 0.85 V, stretched 1.3x for the slow corner.
* Count crossings only after the kick has settled, because a run can start off balance.
let pbase = 0.58e-9
let stepratio = 1.2
compose vclist values 0.4 0.85 1.3
compose vcscale values 1.17 1.0 0.85
let freq = vector(24) * 0
let swing = vector(24) * 0
let power = vector(24) * 0

* Sweep bands and control voltage
let k = 0
while k lt 8
  let bit0 = (k gt 0) * vsup
  let bit1 = (k gt 1) * vsup
  let bit2 = (k gt 2) * vsup
  let bit3 = (k gt 3) * vsup
  let bit4 = (k gt 4) * vsup
  let bit5 = (k gt 5) * vsup
  let bit6 = (k gt 6) * vsup
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  alter vb6 dc = $&bit6
  let col = 0
  while col lt 3
    let vc = vclist[col]
    alter vctrl dc = $&vc
    let pguess = pbase * stepratio^k * vcscale[col]
    let tstep = pguess / 50
    let tsettle = 1e-9 + 3.5 * pguess
    let tstop = 1e-9 + 10.5 * 1.3 * pguess
    tran $&tstep $&tstop
    let vd = v(ringp) - v(ringn)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&tsettle > /dev/null
    meas tran tb when vd=0 rise=6 td=$&tsettle > /dev/null
    let good = 0
    if ta gt 0 and tb gt ta
      let vdmax = -1
      let vdmin = 1
      let iring = 1
      meas tran vdmax max vd from=$&ta to=$&tb > /dev/null
      meas tran vdmin min vd from=$&ta to=$&tb > /dev/null
      meas tran iring avg i(vring) from=$&ta to=$&tb > /dev/null
      if vdmax gt 0 and vdmin lt 0 and iring lt 0
        let good = 1
        let fval = 5 / (tb - ta) / 1e9
        let sval = (vdmax - vdmin) / 2
        let pval = -iring * vsup * 1e3
      end
    end
    setplot const
    let n = 3 * k + col
    if tran1.good gt 0
      let freq[n] = tran1.fval
      let swing[n] = tran1.sval
      let power[n] = tran1.pval
    else
      let failures = failures + 1
      echo "ring did not oscillate in band $&k at $&vc V"
    end
    destroy tran1
    let col = col + 1
  end
  let k = k + 1
end

* Reduce the grid to the figures
if failures = 0
  let fmin = 1e9
  let fmax = 0
  let smin = 1e9
  let smax = 0
  let n = 0
  while n lt 24
    if freq[n] lt fmin
      let fmin = freq[n]
    end
    if freq[n] gt fmax
      let fmax = freq[n]
    end
    if swing[n] lt smin
      let smin = swing[n]
    end
    if swing[n] gt smax
      let smax = swing[n]
    end
    let n = n + 1
  end
  let f_min_ghz = fmin
  let f_max_ghz = fmax
  let swing_min_v = smin
  let swing_max_v = smax
  print f_min_ghz f_max_ghz swing_min_v swing_max_v

  * Find the least overlap of adjacent bands
  let omin = 1e9
  let k = 0
  while k lt 7
    let spanfast = freq[3 * k + 2] - freq[3 * k]
    let spanslow = freq[3 * k + 5] - freq[3 * k + 3]
    let spannarrow = spanfast
    if spanslow lt spanfast
      let spannarrow = spanslow
    end
    let overlap = (freq[3 * k + 5] - freq[3 * k]) / spannarrow * 100
    if overlap lt omin
      let omin = overlap
    end
    let k = k + 1
  end
  let overlap_min_pct = omin
  print overlap_min_pct

  * Find the band that holds the target nearest the middle of its tuning
  let best = 1e9
  let k = 0
  while k lt 8
    let position = (target - freq[3 * k]) / (freq[3 * k + 2] - freq[3 * k]) * 100
    if abs(position - 50) lt abs(best - 50)
      let best = position
      let target_band = k
      let target_preset_ghz = freq[3 * k + 1]
      let target_power_mw = power[3 * k + 1]
    end
    let k = k + 1
  end
  if best lt 1e8
    let target_position_pct = best
    print target_band target_position_pct target_preset_ghz target_power_mw
  end

  * Print the tuning curves for plots
  let f_b0_lo_ghz = freq[0]
  let f_b0_mid_ghz = freq[1]
  let f_b0_hi_ghz = freq[2]
  let f_b1_lo_ghz = freq[3]
  let f_b1_mid_ghz = freq[4]
  let f_b1_hi_ghz = freq[5]
  let f_b2_lo_ghz = freq[6]
  let f_b2_mid_ghz = freq[7]
  let f_b2_hi_ghz = freq[8]
  let f_b3_lo_ghz = freq[9]
  let f_b3_mid_ghz = freq[10]
  let f_b3_hi_ghz = freq[11]
  let f_b4_lo_ghz = freq[12]
  let f_b4_mid_ghz = freq[13]
  let f_b4_hi_ghz = freq[14]
  let f_b5_lo_ghz = freq[15]
  let f_b5_mid_ghz = freq[16]
  let f_b5_hi_ghz = freq[17]
  let f_b6_lo_ghz = freq[18]
  let f_b6_mid_ghz = freq[19]
  let f_b6_hi_ghz = freq[20]
  let f_b7_lo_ghz = freq[21]
  let f_b7_mid_ghz = freq[22]
  let f_b7_hi_ghz = freq[23]
  print f_b0_lo_ghz f_b0_mid_ghz f_b0_hi_ghz
  print f_b1_lo_ghz f_b1_mid_ghz f_b1_hi_ghz
  print f_b2_lo_ghz f_b2_mid_ghz f_b2_hi_ghz
  print f_b3_lo_ghz f_b3_mid_ghz f_b3_hi_ghz
  print f_b4_lo_ghz f_b4_mid_ghz f_b4_hi_ghz
  print f_b5_lo_ghz f_b5_mid_ghz f_b5_hi_ghz
  print f_b6_lo_ghz f_b6_mid_ghz f_b6_hi_ghz
  print f_b7_lo_ghz f_b7_mid_ghz f_b7_hi_ghz
end

* Inject at 1.2 and 0.6 GHz from the pulse cell, with band and control voltage from the sweep
if failures = 0
  set wr_vecnames
  set wr_singlescale
  foreach point 1200 600
    let ftarget = $point / 1000
    let best = 1e9
    let k = 0
    while k lt 8
      let position = (ftarget - freq[3 * k]) / (freq[3 * k + 2] - freq[3 * k]) * 100
      if abs(position - 50) lt abs(best - 50)
        let best = position
        let injband = k
      end
      let k = k + 1
    end
    let flo = freq[3 * injband]
    let fmid = freq[3 * injband + 1]
    let fhi = freq[3 * injband + 2]
    if ftarget lt fmid
      let vc = 0.4 + 0.45 * (ftarget - flo) / (fmid - flo)
    else
      let vc = 0.85 + 0.45 * (ftarget - fmid) / (fhi - fmid)
    end
    let bit0 = (injband gt 0) * vsup
    let bit1 = (injband gt 1) * vsup
    let bit2 = (injband gt 2) * vsup
    let bit3 = (injband gt 3) * vsup
    let bit4 = (injband gt 4) * vsup
    let bit5 = (injband gt 5) * vsup
    let bit6 = (injband gt 6) * vsup
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    alter vb4 dc = $&bit4
    alter vb5 dc = $&bit5
    alter vb6 dc = $&bit6
    alter vctrl dc = $&vc
    let inject_band = injband
    let inject_vctrl_v = vc
    print inject_band inject_vctrl_v

    * Enable the ring with the bias up and let one pulse start it, at 1.2 GHz for the settling time
    let tring = 1e-9 / ftarget
    let tstep = tring / 50
    alter rinj = 1e9
    alter @vinj_en[pulse] = [ 0 $&vsup 0.5n 100p 100p 1 2 ]
    compose start values 0 $&vsup 1e-9 $&vsup 1.1e-9 0 2e-9 0 2.1e-9 $&vsup
    if $point = 1200
      alter @vring_en[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
      alter @vref[pwl] = start
      tran $&tstep 200n
      wrdata settle v(ringp) v(ringn) v(ring_en) v(vdd_load)

      * Space the test pulses by the settled period, so that their phases do not drift
      let vd = v(ringp) - v(ringn)
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=185n > /dev/null
      meas tran tb when vd=0 rise=11 td=185n > /dev/null
      setplot const
      if tran1.ta gt 0 and tran1.tb gt tran1.ta
        let tring = (tran1.tb - tran1.ta) / 10
        let tstep = tring / 50
      end
      destroy tran1

      * Run the ring for 1 us from its operating point with its enable high, as the preset decks
      * start it, then hold it in standby for 20 ns with the bias up and restart it with one pulse.
      * This covers the 1.2 GHz band and control voltage only. 20 steps a cycle give the same shift
      * and settling as 50 (tt, 125 C) in about half the time, because the shift compares the ring
      * with itself.
      let tcoarse = tring / 20
      alter @vring_en[pulse] = [ $&vsup 0 1005n 100p 100p 20n 1 ]
      compose restart values 0 $&vsup 1e-9 $&vsup 1.1e-9 0 2e-9 0 2.1e-9 $&vsup 1026e-9 $&vsup 1026.1e-9 0 1027e-9 0 1027.1e-9 $&vsup
      alter @vref[pwl] = restart
      tran $&tcoarse 1180n
      wrdata restart v(ringp) v(ringn) v(ring_en) v(vdd_load)
      destroy tran1
    else
      * Take the period from a short run started as the injection run starts. The control voltage
      * interpolated from the sweep leaves the ring up to 0.5% off the point, and test pulses spaced
      * by the nominal period then fall into repeating phases.
      alter @vring_en[pulse] = [ $&vsup $&vsup 1n 100p 100p 1 2 ]
      alter @vref[pwl] = start
      let tstop = 30e-9 + 12 * tring
      tran $&tstep $&tstop
      let vd = v(ringp) - v(ringn)
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=30n > /dev/null
      meas tran tb when vd=0 rise=11 td=30n > /dev/null
      setplot const
      if tran1.ta gt 0 and tran1.tb gt tran1.ta
        let tring = (tran1.tb - tran1.ta) / 10
        let tstep = tring / 50
      end
      destroy tran1
    end

    * Start the ring enabled, its bias at the operating point, and space the test pulses 6.5 ring periods
    * apart. Offset each by a fraction of a period from a van der Corput sequence, so that the pulses
    * spread over the whole cycle and cannot lock the ring.
    let pulses = 40
    let edges = vector(8 * pulses + 10)
    let k = 0
    while k lt 10
      let edges[k] = start[k]
      let k = k + 1
    end
    let k = 0
    while k lt pulses
      let rest = k
      let spread = 0
      let weight = 0.5
      while rest gt 0
        let spread = spread + weight * (rest - 2 * floor(rest / 2))
        let rest = floor(rest / 2)
        let weight = weight / 2
      end
      let offset = spread - 0.5 * k
      let offset = offset - floor(offset)
      let trise = 17e-9 + (6.5 * k + offset) * tring
      let edges[8 * k + 10] = trise - 1.4e-9
      let edges[8 * k + 11] = vsup
      let edges[8 * k + 12] = trise - 1.3e-9
      let edges[8 * k + 13] = 0
      let edges[8 * k + 14] = trise
      let edges[8 * k + 15] = 0
      let edges[8 * k + 16] = trise + 100e-12
      let edges[8 * k + 17] = vsup
      let k = k + 1
    end
    let tstop = 17e-9 + (6.5 * pulses + 1) * tring
    alter @vring_en[pulse] = [ $&vsup $&vsup 1n 100p 100p 1 2 ]
    alter @vref[pwl] = edges
    tran $&tstep $&tstop
    wrdata inject_$point v(ringp) v(ringn) v(inj) v(vdd_load)
    destroy tran1

    * Restore the sources for the runs below
    alter rinj = 50
    alter @vref[pwl] = [ 0 0 1 0 ]
    alter @vinj_en[pulse] = [ 0 0 1n 100p 100p 1 2 ]
    alter @vring_en[pulse] = [ $&vsup $&vsup 1n 100p 100p 1 2 ]
  end
end

* Measure drift at band 3 and the preset at both temperature ends in this run
alter vb0 dc = $&vsup
alter vb1 dc = $&vsup
alter vb2 dc = $&vsup
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
alter vb6 dc = 0
alter vctrl dc = 0.85
let pguess = pbase * stepratio^3
let tstep = pguess / 50
let tsettle = 1e-9 + 3.5 * pguess
let tstop = 1e-9 + 10.5 * 1.3 * pguess
let drift = vector(2) * 0
let drift_vbp = vector(2) * 0
compose templist values -40 125
let side = 0
while side lt 2
  let t = templist[side]
  option temp = $&t
  tran $&tstep $&tstop
  let vd = v(ringp) - v(ringn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&tsettle > /dev/null
  meas tran tb when vd=0 rise=6 td=$&tsettle > /dev/null
  let good = 0
  if ta gt 0 and tb gt ta
    let vbpavg = -1
    meas tran vbpavg avg v(xring.vbp) from=$&ta to=$&tb > /dev/null
    if vbpavg gt 0
      let good = 1
      let fval = 5 / (tb - ta) / 1e9
    end
  end
  setplot const
  if tran1.good gt 0
    let drift[side] = tran1.fval
    let drift_vbp[side] = tran1.vbpavg
  end
  destroy tran1
  let side = side + 1
end
if drift[0] gt 0 and drift[1] gt 0
  let drift_pct = abs(drift[1] - drift[0]) / drift[0] * 100
  let drift_cold_ghz = drift[0]
  let drift_hot_ghz = drift[1]
  let drift_cold_vbp_v = drift_vbp[0]
  let drift_hot_vbp_v = drift_vbp[1]
  print drift_pct drift_cold_ghz drift_hot_ghz drift_cold_vbp_v drift_hot_vbp_v
end

* Hold the target band at both temperature ends
if failures = 0
  let held = vector(4) * 0
  let hb = target_band
  let bit0 = (hb gt 0) * vsup
  let bit1 = (hb gt 1) * vsup
  let bit2 = (hb gt 2) * vsup
  let bit3 = (hb gt 3) * vsup
  let bit4 = (hb gt 4) * vsup
  let bit5 = (hb gt 5) * vsup
  let bit6 = (hb gt 6) * vsup
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  alter vb6 dc = $&bit6
  let pguess = pbase * stepratio^hb * 1.17
  let tstep = pguess / 50
  let tsettle = 1e-9 + 3.5 * pguess
  let tstop = 1e-9 + 10.5 * 1.3 * pguess
  let side = 0
  while side lt 4
    let t = templist[floor(side / 2)]
    let vc = 0.4 + 0.9 * (side - 2 * floor(side / 2))
    option temp = $&t
    alter vctrl dc = $&vc
    tran $&tstep $&tstop
    let vd = v(ringp) - v(ringn)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&tsettle > /dev/null
    meas tran tb when vd=0 rise=6 td=$&tsettle > /dev/null
    let good = 0
    if ta gt 0 and tb gt ta
      let good = 1
      let fval = 5 / (tb - ta) / 1e9
    end
    setplot const
    if tran1.good gt 0
      let held[side] = tran1.fval
    end
    destroy tran1
    let side = side + 1
  end
  if held[0] gt 0 and held[1] gt 0 and held[2] gt 0 and held[3] gt 0
    let room = vector(4)
    let room[0] = (target - held[0]) / target * 100
    let room[1] = (held[1] - target) / target * 100
    let room[2] = (target - held[2]) / target * 100
    let room[3] = (held[3] - target) / target * 100
    let held_band_margin_pct = vecmin(room)
    print held_band_margin_pct
  end
end
.endc
.end
