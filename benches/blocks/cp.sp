Charge pump design bench
.include models.spice
.include cells.spice
.options method=trap

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u

* pump under test
xpump up upb dn dnb en gear ibias vctrl vdd vss cp
rctrl vctrl vctrlsrc 10
vctrl vctrlsrc 0 0.85

* enables through kit inverters
ven enin 0 0
xen1 enin vss vss vdd vdd enbuf sky130_fd_sc_hd__inv_1
xen2 enbuf vss vss vdd vdd en sky130_fd_sc_hd__inv_1
vgear gearin 0 0
xgear1 gearin vss vss vdd vdd gearbuf sky130_fd_sc_hd__inv_1
xgear2 gearbuf vss vss vdd vdd gear sky130_fd_sc_hd__inv_1

* flop-like true and complement drives through kit inverters
vupq upq 0 0 pulse(0 1.8 2n 30p 30p 250p 13.333n)
vupqb upqb 0 1.8 pulse(1.8 0 2n 30p 30p 250p 13.333n)
rupq upq upqsrc 50
rupqb upqb upqbsrc 50
xupb upqsrc vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xup upqbsrc vss vss vdd vdd up sky130_fd_sc_hd__inv_2
vdnq dnq 0 0 pulse(0 1.8 2n 30p 30p 250p 13.333n)
vdnqb dnqb 0 1.8 pulse(1.8 0 2n 30p 30p 250p 13.333n)
rdnq dnq dnqsrc 50
rdnqb dnqb dnqbsrc 50
xdnb dnqsrc vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn dnqbsrc vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

.control
set num_threads=1
alter ven dc = 1.8
echo "pump currents against vctrl"

* sweep gear and vctrl with one side on at a time
foreach gear 0 1
  alter vgear dc = $gear
  foreach level 0.4 0.85 1.3
    alter vctrl dc = $level
    alter vupq dc = 1.8
    alter vupqb dc = 0
    alter vdnq dc = 0
    alter vdnqb dc = 1.8
    op
    let iup = i(vctrl)
    set upcurrent = $&iup
    alter vupq dc = 0
    alter vupqb dc = 1.8
    alter vdnq dc = 1.8
    alter vdnqb dc = 0
    op
    let idn = -i(vctrl)
    set dncurrent = $&idn
    alter vdnq dc = 0
    alter vdnqb dc = 1.8
    op
    let iidle = i(vctrl)
    let dummyoffset = 1000 * (v(xpump.vdummy) - v(vctrl))
    let mismatch = 200 * ($upcurrent - $dncurrent) / ($upcurrent + $dncurrent)
    let tag = 100 * $level
    echo "gear $gear vctrl $level"
    echo "iup_g{$gear}_v{$&tag} = $upcurrent"
    echo "idn_g{$gear}_v{$&tag} = $dncurrent"
    echo "iidle_g{$gear}_v{$&tag} = $&iidle"
    echo "mismatch_pct_g{$gear}_v{$&tag} = $&mismatch"
    echo "dummy_offset_mv_g{$gear}_v{$&tag} = $&dummyoffset"
  end
end

* supply current in the tracking gear
alter vgear dc = 1.8
alter vctrl dc = 0.85
op
let isupply = -i(vsupply)
echo "isupply_g1 = $&isupply"

* charge per cycle, up and down both on for 250 ps
echo "charge per reference cycle"
foreach level 0.4 0.85 1.3
  alter vctrl dc = $level
  tran 10p 44n
  meas tran qboth integ i(vctrl) from=28.667n to=42n
  let tag = 100 * $level
  echo "q_overlap_fc_v{$&tag} = $&qboth"
end
.endc
.end
