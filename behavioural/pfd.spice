* Behavioural stand-in for pfd, kept out of sign-off benches
.subckt pfd_beh refd fb up upb dn dnb early late vdd vss

* Bring the inputs into the digital domain
Ainputs [refd fb vdd] [refd_d fb_d one] pfd_in

* Set on each edge and clear both after the 200 ps reset delay
Aup one refd_d NULL clear up_d upb_d pfd_flop
Adn one fb_d NULL clear dn_d dnb_d pfd_flop
Aclear [up_d dn_d] clear pfd_reset

* Sample fb 100 ps either side of refd
Afb_late fb_d fb_delayed pfd_window
Arefd_late refd_d refd_delayed pfd_window
Aearly fb_delayed refd_d NULL NULL early_d NULL pfd_flop
Alate fb_d refd_delayed NULL NULL NULL late_d pfd_flop

Aoutputs [up_d upb_d dn_d dnb_d early_d late_d] [up_level upb_level dn_level dnb_level early_level late_level]
+ pfd_out
Bup up_drive vss V = v(vss) + v(vdd, vss) * v(up_level, vss)
Bupb upb_drive vss V = v(vss) + v(vdd, vss) * v(upb_level, vss)
Bdn dn_drive vss V = v(vss) + v(vdd, vss) * v(dn_level, vss)
Bdnb dnb_drive vss V = v(vss) + v(vdd, vss) * v(dnb_level, vss)
Bearly early_drive vss V = v(vss) + v(vdd, vss) * v(early_level, vss)
Blate late_drive vss V = v(vss) + v(vdd, vss) * v(late_level, vss)
Rup up_drive up 100
Rupb upb_drive upb 100
Rdn dn_drive dn 100
Rdnb dnb_drive dnb 100
Rearly early_drive early 100
Rlate late_drive late 100

.model pfd_in adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
.model pfd_flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pfd_reset d_and(rise_delay=200p fall_delay=10p input_load=0)
.model pfd_window d_buffer(rise_delay=100p fall_delay=100p input_load=0)
.model pfd_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=30p t_fall=30p)
.ends pfd_beh
