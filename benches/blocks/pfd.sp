Phase-frequency detector design bench
.include models.spice
.include cells.spice
.options method=trap klu

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u

* reference and feedback through kit inverters
vref refin 0 0 pulse(0 1.8 2n 30p 30p 6.6n 13.333n)
rref refin refsrc 50
xref1 refsrc vss vss vdd vdd refmid sky130_fd_sc_hd__inv_1
xref2 refmid vss vss vdd vdd refd sky130_fd_sc_hd__inv_2
vfb fbin 0 0 pulse(0 1.8 2n 30p 30p 6.6n 13.333n)
rfb fbin fbsrc 50
xfb1 fbsrc vss vss vdd vdd fbmid sky130_fd_sc_hd__inv_1
xfb2 fbmid vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

* divider reset, low unless a case raises it
vrst rstin 0 0
rrst rstin rstsrc 50
xrst1 rstsrc vss vss vdd vdd rstmid sky130_fd_sc_hd__inv_1
xrst2 rstmid vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

* detector loaded by the pump and by logic inputs
xdetector refd fb rst up upb dn dnb early late vdd vss pfd
xpump up upb dn dnb vdd vdd ibias vctrl vdd vss cp
rctrl vctrl vctrlsrc 10
vctrl vctrlsrc 0 0.85
xearlyload early vss vss vdd vdd earlyload sky130_fd_sc_hd__inv_1
xlateload late vss vss vdd vdd lateload sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let half = 0.9
echo "pulse widths against phase offset, fb minus refd"

* step the feedback delay, measure the third cycle
foreach level 0.4 0.85 1.3
  alter vctrl dc = $level
  let vtag = 100 * $level
  if $level = 0.85
    set offsets = ( -300 -100 -20 -5 0 5 20 100 300 )
  else
    set offsets = ( 0 )
  end
  foreach offset $offsets
    let start = 2e-9 + $offset * 1e-12
    let edge = 28.667e-9 - 0.5e-9
    alter @vfb[pulse] = [ 0 1.8 $&start 30p 30p 6.6n 13.333n ]
    tran 10p 42n 26n
    meas tran uprise when v(up)=0.9 rise=1 from=$&edge
    meas tran upfall when v(up)=0.9 fall=1 from=$&edge
    meas tran dnrise when v(dn)=0.9 rise=1 from=$&edge
    meas tran dnfall when v(dn)=0.9 fall=1 from=$&edge
    meas tran resetfall when v(xdetector.resetb)=0.9 fall=1 from=$&edge
    meas tran resetrise when v(xdetector.resetb)=0.9 rise=1 from=$&edge
    meas tran qnet integ i(vctrl) from=28.1n to=41.4n
    let upwidth = (upfall - uprise) * 1e12
    let dnwidth = (dnfall - dnrise) * 1e12
    let resetwidth = (resetrise - resetfall) * 1e12
    let chargefc = qnet * 1e15
    let tag = $offset
    echo "vctrl $level offset $offset ps"
    echo "up_width_ps_v{$&vtag}_{$&tag} = $&upwidth"
    echo "dn_width_ps_v{$&vtag}_{$&tag} = $&dnwidth"
    echo "reset_width_ps_v{$&vtag}_{$&tag} = $&resetwidth"
    echo "charge_fc_v{$&vtag}_{$&tag} = $&chargefc"
    if $offset = 0
      let staticps = qnet / 290e-6 * 1e12
      echo "static_offset_ps_v{$&vtag} = $&staticps"
    end
  end
end

* hold rst over two refd edges, release it 0.5 ns after the next one
echo "release from divider reset"
alter vctrl dc = 0.85
alter @vrst[pulse] = [ 1.8 0 29.17n 30p 30p 1 2 ]
alter @vfb[pulse] = [ 0 1.8 41.95n 30p 30p 6.6n 13.333n ]
tran 10p 56n
meas tran heldup max v(up) from=3n to=29n
meas tran firstup when v(up)=0.9 rise=1 from=29n
meas tran firstupfall when v(up)=0.9 fall=1 from=29n
meas tran qrelease integ i(vctrl) from=41.4n to=54.7n
let releasewidth = (firstupfall - firstup) * 1e12
let releasecharge = qrelease * 1e15
echo "rst_held_up_max_v = $&heldup"
echo "release_up_width_ps = $&releasewidth"
echo "release_charge_fc = $&releasecharge"
alter @vrst[pulse] = [ 0 0 1 30p 30p 1 2 ]

* slide fb past refd by 1 ps a cycle around each window edge
echo "lock window edges"
alter @vref[pulse] = [ 0 1.8 2n 30p 30p 1n 2n ]
alter @vfb[pulse] = [ 0 1.8 1.84n 30p 30p 1n 2.001n ]
tran 10p 244n
meas tran earlyfall when v(early)=0.9 fall=1
let earlycycle = floor((earlyfall - 2e-9) / 2e-9)
let earlyedge = -160 + earlycycle
echo "window_early_ps = $&earlyedge"
alter @vfb[pulse] = [ 0 1.8 2.04n 30p 30p 1n 2.001n ]
tran 10p 304n
meas tran laterise when v(late)=0.9 rise=1 from=6n
let latecycle = floor((laterise - 2e-9) / 2e-9)
let lateedge = 40 + latecycle
echo "window_late_ps = $&lateedge"
.endc
.end
