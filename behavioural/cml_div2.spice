* Behavioural stand-in for cml_div2, kept out of sign-off benches
.subckt cml_div2_beh ckp ckn vbias rst en outp outn vdd vss

* Couple the ring into the clock pair
Ccouplep ckp gatep 150f
Ccouplen ckn gaten 150f
Rgatep gatep vbias 20k
Rgaten gaten vbias 20k
Cgatep gatep vss 20f
Cgaten gaten vss 20f

* Compare the clock pair, then toggle on each rising clock
Bclock clock vss V = 0.5 * (1 + tanh(v(gatep, gaten) / 0.01))
Aclock [clock] [clock_d] div_unit_in
Alogic [rst en] [rst_d en_d] div_logic_in
Agate [clock_d en_d] clock_gated div_and
Atoggle state_b clock_gated NULL rst_d state state_b div_toggle
Aout [state state_b] [level_p level_n] div_out

* Drive CML levels, 0.4 V below vdd
Boutp outp_drive vss V = v(vdd) - 0.4 + 0.4 * v(level_p, vss)
Boutn outn_drive vss V = v(vdd) - 0.4 + 0.4 * v(level_n, vss)
Routp outp_drive outp 200
Routn outn_drive outn 200

.model div_unit_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model div_logic_in adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
.model div_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model div_toggle d_dff(clk_delay=25p set_delay=25p reset_delay=25p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model div_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=20p t_fall=20p)
.ends cml_div2_beh
