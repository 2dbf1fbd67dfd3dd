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
itest 0 vctrl dc 0 ac 1

.control
set num_threads=1
* C2 at 100 MHz in acquisition, where R isolates C1
alter vgear dc = 0
ac lin 1 100meg 100meg
let ctwo = imag(1 / v(vctrl)) / (2 * pi * 100e6)
set c2 = "$&ctwo"

* impedance in each gear at 0.85 V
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
end

* series resistance in each gear over the control range: R plus C1 is what the admittance at
* 1 MHz leaves once C2 is taken out
foreach level 0.4 0.85 1.3
  alter vhold dc = $level
  let tag_value = 100 * $level
  set tag = "$&tag_value"
  foreach gear 0 1.8
    alter vgear dc = $gear
    if $gear = 0
      set name = acquisition
    else
      set name = tracking
    end
    ac lin 1 1meg 1meg
    let branch = 1 / (1 / v(vctrl) - j(2 * pi * 1e6 * $c2))
    let rseries = real(branch)
    echo "r_series_ohm_{$name}_v{$tag} = $&rseries"
  end
end

* preset from 0 V through the switch, at both ends of the source resistance
echo "preset"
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
