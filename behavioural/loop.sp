Nemtrak closed loop at 1.2 GHz on behavioural stand-ins
.include models.spice
.include cells.spice
.include $ROOT/behavioural/bias_gen.spice
.include $ROOT/behavioural/inj_pulse.spice
.include $ROOT/behavioural/ring.spice
.include $ROOT/behavioural/cml2cmos.spice
.include $ROOT/behavioural/bias_dac.spice
.include $ROOT/behavioural/cml_div2.spice
.include $ROOT/behavioural/tspc_div.spice
.include $ROOT/behavioural/pfd.spice
.include $ROOT/behavioural/cp.spice
.include $ROOT/behavioural/loop_filter.spice
*.include $ROOT/build/ring.spice

.options method=trap num_threads=1

* Reference timing
* The unshifted reference puts the injection pulse centre (60 ps after the
* reference crossing) on the ring's second rising crossing, since the
* behavioural ring starts at phase 0. The shift is the phase error at start.
* It is negative (reference early) because a refd edge seen during div_hold
* leaves UP set, and an fb edge that then leads refd would put the PFD one
* cycle off.
.param fref=75meg tref={1 / fref} shift=-200p
.param first_edge={2 / (16 * fref) - 60p - 25p + shift}
.param enable_time={first_edge + tref + 2n}

* Supplies, with the drawn current sensed
Vdd vdd_source 0 {vdd}
Vsense vdd_source vdd 0
Vss vss 0 0

* Reference through 50 ohm with 50 ps edges
Vref ref_source vss pulse(0 {vdd} {first_edge} 50p 50p {tref / 2 - 50p} {tref})
Rref ref_source ref 50
Cref ref vss 10f

* Logic outputs: band 3, N = 16, code 5, injection on, tracking gear
Vhigh logic_high vss {vdd}
Rband0 logic_high band_t0 100
Rband1 logic_high band_t1 100
Rband2 logic_high band_t2 100
Rband3 vss band_t3 100
Rband4 vss band_t4 100
Rband5 vss band_t5 100
Rband6 vss band_t6 100
Rnsel0 vss nsel0 100
Rnsel1 vss nsel1 100
Rnsel2 logic_high nsel2 100
Rdac0 logic_high dac_t0 100
Rdac1 logic_high dac_t1 100
Rdac2 logic_high dac_t2 100
Rdac3 logic_high dac_t3 100
Rdac4 logic_high dac_t4 100
Rdac5 vss dac_t5 100
Rdac6 vss dac_t6 100
Rring_en logic_high ring_en 100
Rdiv_en logic_high div_en 100
Rinj_en logic_high inj_en 100
Rgear logic_high gear 100

* Release div_hold before the first refd edge, then pump on and preset off
* after the first fb edge has cleared the PFD
Vhold hold_source vss pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
Rhold hold_source hold 100
Vcp_en cp_en_source vss pwl(0 0 {enable_time} 0 {enable_time + 50p} {vdd})
Rcp_en cp_en_source cp_en 100
Vpreset preset_source vss pwl(0 {vdd} {enable_time} {vdd} {enable_time + 50p} 0)
Rpreset preset_source preset 100

* Blocks
* Each instance names its behavioural subckt (<block>_beh). To put a
* transistor block in its place, change that name to the cell's own
* (inj_pulse, cml2cmos, bias_dac, cml_div2, tspc_div, pfd, cp, loop_filter,
* bias_gen), which cells.spice holds once `make netlist` has built it. For
* the ring, also remove the star from the build/ring.spice include above.
Xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen_beh
Xinj ref inj_en inj refd vdd vss inj_pulse_beh
Xring vctrl ibias_ring ring_en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj
+ ringp ringn vdd vss ring_beh
Xout ringp ringn ibias_buf ring_en clk_out ckr vdd vss cml2cmos_beh
Xdac dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 ibias_div div_en vbias vdd vss bias_dac_beh
Xdiv ringp ringn vbias div_rst div_en divp divn vdd vss cml_div2_beh
Xfbbuf divp divn ibias_fb div_en ck fb_ckr vdd vss cml2cmos_beh
Xtspc ck nsel0 nsel1 nsel2 hold refd ckr fb div_rst vdd vss tspc_div_beh
Xpfd refd fb up upb dn dnb early late vdd vss pfd_beh
Xcp up upb dn dnb cp_en gear ibias_cp vctrl vdd vss cp_beh
Xfilter vctrl vpreset preset gear vss loop_filter_beh

* Loads
Cclk_out clk_out vss 100f
Cfb_ckr fb_ckr vss 5f

* 40 reference cycles, 2 ps steps for edge timing
.tran 1p {40 * tref} 0 2p

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata loop.txt v(ref) v(refd) v(fb) v(clk_out) v(ringp) v(ringn) v(inj) v(vctrl) v(up) v(dn)
+ v(early) v(late) v(vdd) i(vsense)
meas tran vctrl_end_v find v(vctrl) at=533n
.endc
.end
