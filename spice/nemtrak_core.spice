* Nemtrak analog top

.subckt nemtrak_core ref clk_out vctrl band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6
+ dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 nsel0 nsel1 nsel2
+ ring_en div_en div_hold cp_en gear inj_en preset fb early late vdd vss

* bias and injection
xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen
xinj ref inj_en inj refd vdd vss inj_pulse

* ring and output buffer
* Take the clock from the rising crossing that injection locks next to the pulse centre, so that
* the refd replica copies a fixed delay. The falling crossing would add half a ring period,
* which changes with N.
xring vctrl ibias_ring ring_en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj
+ ringp ringn vdd vss ring
xobuf ringp ringn ibias_buf ring_en clk_out ckr vdd vss cml2cmos

* feedback divider
xdac dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 ibias_div div_en vbias vdd vss bias_dac
xdiv ringp ringn vbias div_rst div_en divp divn vdd vss cml_div2
xfbuf divp divn ibias_fb div_en divck fbuf_tap vdd vss cml2cmos
* fb_pfd is the pfd's fb; tspc_div drives the fb port through a buffer of its own, so that the
* controller's load on fb does not move fb_pfd
xtspc divck nsel0 nsel1 nsel2 div_hold refd ckr fb_pfd fb div_rst pfd_rst vdd vss tspc_div

* tracking loop
xpfd refd fb_pfd pfd_rst up upb dn dnb early late vdd vss pfd
xcp up upb dn dnb cp_en gear ibias_cp vctrl vdd vss cp
xlf vctrl vpreset preset gear vdd vss loop_filter
.ends nemtrak_core
