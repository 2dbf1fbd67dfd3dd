Charge pump into the real loop filter and ring control input
.options method=trap reltol=1e-4

* Op start of the filter nodes, control times and clock level
.param vstart=0.85 tpreset=2n tenable=16n trelease=18n vclock={vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Detector ahead of the kit-cell drivers, because ngspice keeps the first definition of a
* subcircuit and the detector's netlist carries the kit cells extracted from their layouts
xpfd refd fb rst up upb dn dnb early late vdd vss pfd

* bias generator, with diode loads on the outputs that feed other blocks
xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen
xdiv_load ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbuf_load ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xfb_load ibias_fb ibias_fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* reference edges every 13.3333 ns from 22 ns
vref refin 0 pulse(0 {vclock} 22n 50p 50p 6.55n 13.3333n)
rref refin refsrc 50
xrefbuf refsrc vss vss vdd vdd refd sky130_fd_sc_hd__buf_2

* feedback edges: 4 cycles in step, then -1000 1000 -500 500 0 ps for 2 cycles each
vfb fbin 0 pwl(0 0
+ 22.0000n 0 22.0500n {vclock} 28.6000n {vclock} 28.6500n 0
+ 35.3333n 0 35.3833n {vclock} 41.9333n {vclock} 41.9833n 0
+ 48.6666n 0 48.7166n {vclock} 55.2666n {vclock} 55.3166n 0
+ 61.9999n 0 62.0499n {vclock} 68.5999n {vclock} 68.6499n 0
+ 74.3332n 0 74.3832n {vclock} 80.9332n {vclock} 80.9832n 0
+ 87.6665n 0 87.7165n {vclock} 94.2665n {vclock} 94.3165n 0
+ 102.9998n 0 103.0498n {vclock} 109.5998n {vclock} 109.6498n 0
+ 116.3331n 0 116.3831n {vclock} 122.9331n {vclock} 122.9831n 0
+ 128.1664n 0 128.2164n {vclock} 134.7664n {vclock} 134.8164n 0
+ 141.4997n 0 141.5497n {vclock} 148.0997n {vclock} 148.1497n 0
+ 155.8330n 0 155.8830n {vclock} 162.4330n {vclock} 162.4830n 0
+ 169.1663n 0 169.2163n {vclock} 175.7663n {vclock} 175.8163n 0
+ 181.9996n 0 182.0496n {vclock} 188.5996n {vclock} 188.6496n 0
+ 195.3329n 0 195.3829n {vclock} 201.9329n {vclock} 201.9829n 0)
rfb fbin fbsrc 50
xfbbuf fbsrc vss vss vdd vdd fb sky130_fd_sc_hd__buf_2

* controls through kit inverter pairs
vpre presetin 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset + 0.2n} 0)
rpre presetin presetsrc 50
xpre1 presetsrc vss vss vdd vdd presetmid sky130_fd_sc_hd__inv_1
xpre2 presetmid vss vss vdd vdd preset sky130_fd_sc_hd__inv_1
ven enin 0 pwl(0 0 {tenable} 0 {tenable + 0.2n} {vdd})
ren enin ensrc 50
xen1 ensrc vss vss vdd vdd enmid sky130_fd_sc_hd__inv_1
xen2 enmid vss vss vdd vdd cp_en sky130_fd_sc_hd__inv_1
vrst rstin 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 0.2n} 0)
rrst rstin rstsrc 50
xrst1 rstsrc vss vss vdd vdd rstmid sky130_fd_sc_hd__inv_1
xrst2 rstmid vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
vgear gearin 0 0
rgear gearin gearsrc 50
xgear1 gearsrc vss vss vdd vdd gearmid sky130_fd_sc_hd__inv_1
xgear2 gearmid vss vss vdd vdd gear sky130_fd_sc_hd__inv_1

* detector, pump, filter and the ring's control input
xearly_load early vss vss vdd vdd early_load sky130_fd_sc_hd__inv_1
xlate_load late vss vss vdd vdd late_load sky130_fd_sc_hd__inv_1
xcp up upb dn dnb cp_en gear ibias_cp vctrl vdd vss cp
xlf vctrl vpreset preset gear vdd vss loop_filter
xvtoi vctrl vdd ibias_ring vbn vdd vss ring_vtoi
cvbn vbn vss 200f

* Hold the filter nodes in the op only, at the preset level or at 0 V for the preset run
.ic v(vctrl)={vstart}

* filter copies in each gear at this corner, fed a test current and biased through 1 GOhm
xcal calvctrl calpreset vss vss vdd vss loop_filter
xcaltrack caltrack calpreset vss vdd vdd vss loop_filter
vcalpreset calpreset 0 0.85
vcalhold calhold 0 0.85
rcalhold calhold calvctrl 1g
rcaltrackhold calhold caltrack 1g
ical 0 calvctrl dc 0 ac 1
icaltrack 0 caltrack dc 0 ac 1

.control
set num_threads=1

* Read C2 at 100 MHz, where R isolates C1, and C1 plus C2 at 1 kHz
ac lin 1 100meg 100meg
let ctwo = imag(1 / v(calvctrl)) / (2 * pi * 100e6)
set c2 = "$&ctwo"
ac lin 1 1k 1k
let cone = imag(1 / v(calvctrl)) / (2 * pi * 1e3) - $c2
set c1 = "$&cone"
echo "pump_capacitance $c1 $c2"

* Start the pump runs from the level that the preset gives
op
let level = v(vctrl)
set final = "$&level"
let supply = v(vdd)
set supply = "$&supply"
echo "pump_preset_level $final"

* Admittance of each gear's filter copy at 1 MHz, held at the preset level, for R
alter vcalhold dc = $final
ac lin 1 1meg 1meg
let yacq = 1 / v(calvctrl)
let ytrack = 1 / v(caltrack)
let yacq_re = real(yacq)
let yacq_im = imag(yacq)
let ytrack_re = real(ytrack)
let ytrack_im = imag(ytrack)
echo "pump_admittance 0 1e6 $&yacq_re $&yacq_im"
echo "pump_admittance 1 1e6 $&ytrack_re $&ytrack_im"
alterparam vstart = $final
reset

* One run a gear, sampling both filter nodes 2.5 ns before each refd edge
set offsets = ( 0 0 0 0 -1000 -1000 1000 1000 -500 -500 500 500 0 0 )
foreach gear 0 1
  let gearlevel = $gear * $supply
  alter vgear dc = $&gearlevel
  tran 10p 206.3n
  meas tran follower find v(xcp.vdummy) at=15.8n
  meas tran held find v(vctrl) at=15.8n
  echo "pump_follower $gear $&follower $&held"
  let k = 0
  let c1_voltage = v(vctrl) - v(xlf.c1_bottom)
  foreach offset $offsets 0
    let sample = 22e-9 + k * 13.3333e-9 - 2.5e-9
    meas tran node_c1 find c1_voltage at=$&sample
    meas tran node_ctrl find v(vctrl) at=$&sample
    echo "pump_sample $gear $&k $offset $&node_c1 $&node_ctrl"
    let k = k + 1
  end
end

* Preset from 0 V with the pump off, the preset switch on throughout
alterparam vstart = 0
alterparam tpreset = 10u
alterparam tenable = 10u
alterparam trelease = 10u
alterparam vclock = 0
reset
alter vgear dc = 0
tran 2n 3u
let c1_voltage = v(vctrl) - v(xlf.c1_bottom)
wrdata preset.txt v(vctrl) c1_voltage
echo "pump_preset_file preset.txt"
.endc
.end
