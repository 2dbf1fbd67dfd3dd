Bias generator design bench
.include models.spice
.include cells.spice
.options method=trap num_threads=1

* Hold the supply at vdd for the operating point and ramp it from 0 in transient
.param ramp=1u
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Vss vss 0 0

* Place the generator
Xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen

* Load each output with a consumer diode behind a zero-volt probe
Vring ibias_ring d_ring 0
Vdiv ibias_div d_div 0
Vbuf ibias_buf d_buf 0
Vfb ibias_fb d_fb 0
Vcp ibias_cp d_cp 0
XDring d_ring d_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XDdiv d_div d_div vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XDbuf d_buf d_buf vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XDfb d_fb d_fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XDcp d_cp d_cp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Load the preset and feed it a test current for its source resistance
Cpreset vpreset vss 1p
Ipreset vss vpreset DC 0 AC 1

* Sense the simulation temperature, v(therm) = 1 + temp - 27
Itherm 0 therm 1
Rtherm therm 0 1 tc1=1

.control
set num_threads=1
set outputs = ( ring div buf fb cp )
set nominal = 999

* The corner header sets its own .temp. The temperature is then changed here,
* after the models, so a run at ss_hot also gives ss, 1.71 V, -40 C and a run
* at ff_cold gives ff, 1.89 V, 125 C. A temperature equal to the header's is skipped.
foreach target 999 -40 125
  set suffix = ""
  if $target < 900
    if abs($target - $nominal) < 1
      continue
    end
    option temp=$target
    set suffix = _$target
    if $target < 0
      set suffix = _m40
    end
  end

  * Take the operating point
  op
  let celsius = v(therm) - 1 + 27
  if $nominal > 900
    set nominal = "$&celsius"
  end
  echo "temp$suffix = $&celsius"
  let outsum = 0
  foreach name $outputs
    let current = i(v$name)
    let outsum = outsum + current
    echo "i_$name$suffix = $&current"
  end
  let preset = v(vpreset)
  let supply = -i(vdd)
  let p_total = supply * v(vdd)
  let p_own = (supply - outsum) * v(vdd)
  echo "vpreset$suffix = $&preset"
  echo "p_total$suffix = $&p_total"
  echo "p_own$suffix = $&p_own"

  * Move the ring output pin across 0.5 to 0.9 V with its series probe
  dc vring -0.45 0.15 0.01
  let window = (v(ibias_ring) ge 0.5) * (v(ibias_ring) le 0.9)
  let highest = vecmax(i(vring) * window)
  let lowest = -vecmax(-i(vring) * window - (1 - window))
  let drift = (highest - lowest) / highest
  echo "pin_drift$suffix = $&drift"

  * Read the preset source resistance at 1 kHz
  ac lin 1 1k 1k
  let resistance = mag(v(vpreset))
  echo "r_preset$suffix = $&resistance"

  * Ramp the supply from zero in 1 us and 10 us
  foreach ramp_us 1 10
    alterparam ramp={$ramp_us}u
    reset
    if $target < 900
      option temp=$target
    end
    let stop = ($ramp_us + 5) * 1e-6
    set tstop = "$&stop"
    tran 2n $tstop uic
    let last = length(time) - 1
    let t90 = 0
    let tsettle = 0
    let peak = 0
    foreach name $outputs
      let final = i(v$name)[$&last]
      let ratio = i(v$name) / final
      let late = vecmax(time * (ratio lt 0.9))
      let t90 = t90 + (late - t90) * (late gt t90)
      let late = vecmax(time * (abs(ratio - 1) gt 0.1))
      let tsettle = tsettle + (late - tsettle) * (late gt tsettle)
      let high = vecmax(ratio)
      let peak = peak + (high - peak) * (high gt peak)
    end
    echo "t90_ramp$ramp_us$suffix = $&t90"
    echo "tsettle_ramp$ramp_us$suffix = $&tsettle"
    echo "peak_ratio_ramp$ramp_us$suffix = $&peak"
  end
  alterparam ramp=1u
  reset
end
.endc
.end
