Loop filter design bench
.include models.spice
.include cells.spice
.options method=trap

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* filter with kit-inverter controls
xfilter vctrl vpreset preset gear vdd vss loop_filter
vgear gearin 0 0
xgear1 gearin vss vss vdd vdd gearmid sky130_fd_sc_hd__inv_1
xgear2 gearmid vss vss vdd vdd gear sky130_fd_sc_hd__inv_1
vpresetctl presetin 0 0
xpreset1 presetin vss vss vdd vdd presetmid sky130_fd_sc_hd__inv_1
xpreset2 presetmid vss vss vdd vdd preset sky130_fd_sc_hd__inv_1

* preset source with bias_gen's output resistance (11.5 to 16 kOhm)
vpresetsrc presetsrc 0 0.85
rpresetsrc presetsrc vpreset 16k

* weak hold sets the operating point at 0.85 V
vhold hold 0 0.85
rhold hold vctrl 100meg

* test current into vctrl
itest 0 vctrl dc 0 ac 1 pulse(0 10u 0.1u 1n 1n 1 2)

.control
set num_threads=1
let c1share = 47 / 50

* impedance and series resistance in each gear
foreach gear 0 1.8
  alter vgear dc = $gear
  if $gear = 0
    set name = acquisition
  else
    set name = tracking
  end
  ac dec 20 10k 100meg
  meas ac zmag100k find vm(vctrl) at=100k
  meas ac zmag1m find vm(vctrl) at=1meg
  meas ac zphase1m find vp(vctrl) at=1meg
  meas ac zmag10m find vm(vctrl) at=10meg
  let phase1m = zphase1m * 180 / pi
  echo "z_ohm_100k_$name = $&zmag100k"
  echo "z_ohm_1m_$name = $&zmag1m"
  echo "z_phase_deg_1m_$name = $&phase1m"
  echo "z_ohm_10m_$name = $&zmag10m"

* ramp with 10 uA from 0.85 V, the drop across R over C1's share of the current
  tran 1n 0.6u
  let drop = v(vctrl) - v(xfilter.rcap)
  meas tran vdrop avg drop from=0.45u to=0.55u
  let rseries = vdrop / (10e-6 * c1share)
  echo "r_series_ohm_$name = $&rseries"
end

* preset from 0 V through the switch, at both ends of the source resistance
echo "preset"
alter @itest[pulse] = [ 0 0 1 1n 1n 1 2 ]
alter vgear dc = 0
alter vpresetctl dc = 1.8
foreach source 11500 16000
  alter rpresetsrc = $source
  tran 2n 6u uic
  meas tran presetsettle when v(vctrl)=0.84 rise=1
  meas tran vfinal find v(vctrl) at=5.9u
  let settle_ns = presetsettle * 1e9
  echo "preset_settle_ns_{$source} = $&settle_ns"
  echo "preset_final_v_{$source} = $&vfinal"
end
.endc
.end
