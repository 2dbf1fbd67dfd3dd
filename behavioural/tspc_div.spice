* Behavioural stand-in for tspc_div, kept out of sign-off benches
.subckt tspc_div_beh ck nsel0 nsel1 nsel2 hold refd ckr fb div_rst vdd vss

* Bring the inputs into the digital domain
Ainputs [ck ckr refd hold nsel0 nsel1 nsel2 vdd] [ck_d ckr_d refd_d hold_d n0 n1 n2 one] tspc_in

* Release on the first refd edge, retimed on ckr
* Three ckr flops make the first fb edge land on the next refd edge, because
* the counter and the retiming flop add the rest of the N ring cycles.
Arelease one refd_d NULL hold_d released NULL tspc_flop
Aretime1 released ckr_d NULL hold_d retimed1 NULL tspc_flop
Aretime2 retimed1 ckr_d NULL hold_d retimed2 NULL tspc_flop
Aretime3 retimed2 ckr_d NULL hold_d retimed3 NULL tspc_flop
Areset retimed3 reset_d tspc_not

* Load value M - 1 = 3 + nsel
Aload0 n0 load0 tspc_not
Aload1 [n1 n0] load1 tspc_xnor
Aload2 [n2 n1 n0] load2 tspc_or
Aunload0 load0 unload0 tspc_not
Aunload1 load1 unload1 tspc_not
Aunload2 load2 unload2 tspc_not

* Reset the counter to the load value
Aset0 [reset_d load0] set0 tspc_and
Aset1 [reset_d load1] set1 tspc_and
Aset2 [reset_d load2] set2 tspc_and
Aclear0 [reset_d unload0] clear0 tspc_and
Aclear1 [reset_d unload1] clear1 tspc_and
Aclear2 [reset_d unload2] clear2 tspc_and

* Count down on ck and reload after zero
Azero [q2 q1 q0] zero tspc_nor
Anonzero [q2 q1 q0] nonzero tspc_or
Adown0 q0 down0 tspc_not
Adown1 [q1 q0] down1 tspc_xnor
Aborrow1 [q1 q0] borrow1 tspc_nor
Adown2 [q2 borrow1] down2 tspc_xor
Akeep0 [nonzero load0] keep0 tspc_or
Akeep1 [nonzero load1] keep1 tspc_or
Akeep2 [nonzero load2] keep2 tspc_or
Anext0 [down0 keep0] next0 tspc_and
Anext1 [down1 keep1] next1 tspc_and
Anext2 [down2 keep2] next2 tspc_and
Acount0 next0 ck_d set0 clear0 q0 NULL tspc_flop
Acount1 next1 ck_d set1 clear1 q1 NULL tspc_flop
Acount2 next2 ck_d set2 clear2 q2 NULL tspc_flop

* Retime the terminal count on the ring clock
Afb zero ckr_d NULL reset_d fb_d NULL tspc_flop
Aoutputs [fb_d reset_d] [fb_level rst_level] tspc_out
Bfb fb_drive vss V = v(vss) + v(vdd, vss) * v(fb_level, vss)
Brst rst_drive vss V = v(vss) + v(vdd, vss) * v(rst_level, vss)
Rfb fb_drive fb 100
Rrst rst_drive div_rst 100

.model tspc_in adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
.model tspc_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model tspc_not d_inverter(rise_delay=5p fall_delay=5p input_load=0)
.model tspc_and d_and(rise_delay=5p fall_delay=5p input_load=0)
.model tspc_or d_or(rise_delay=5p fall_delay=5p input_load=0)
.model tspc_nor d_nor(rise_delay=5p fall_delay=5p input_load=0)
.model tspc_xor d_xor(rise_delay=5p fall_delay=5p input_load=0)
.model tspc_xnor d_xnor(rise_delay=5p fall_delay=5p input_load=0)
.model tspc_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=30p t_fall=30p)
.ends tspc_div_beh
