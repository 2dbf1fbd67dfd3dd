Control node leakage in standby
.include models.spice
.include cells.spice
.options method=trap
* Run at ff_cold for ff and 1.89 V: the line below overrides that corner's temperature
.temp 125

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u

* pump and filter in standby, vctrl held by the test source
xpump up upb dn dnb vss gear ibias vctrl vdd vss cp
xfilter vctrl vpreset vss gear vdd vss loop_filter
vpreset vpreset 0 0.85
vctrl vctrl 0 0.85
vgear gear 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

.control
set num_threads=1
let worst = 0

* every held pump state, gear and control voltage
foreach gear 0 1
  alter vgear dc = {$gear * 1.89}
  foreach level 0.4 0.85 1.3
    alter vctrl dc = $level
    alter vup dc = 1.89
    alter vupb dc = 0
    op
    let upheld = i(vctrl)
    set upcase = $&upheld
    alter vup dc = 0
    alter vupb dc = 1.89
    alter vdn dc = 1.89
    alter vdnb dc = 0
    op
    let dnheld = i(vctrl)
    set dncase = $&dnheld
    alter vdn dc = 0
    alter vdnb dc = 1.89
    op
    let idle = i(vctrl)
    let tag = 100 * $level
    echo "leak_upheld_g{$gear}_v{$&tag} = $upcase"
    echo "leak_dnheld_g{$gear}_v{$&tag} = $dncase"
    echo "leak_idle_g{$gear}_v{$&tag} = $&idle"
  end
end
.endc
.end
