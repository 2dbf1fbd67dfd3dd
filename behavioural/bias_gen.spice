* Behavioural stand-in for bias_gen, kept out of sign-off benches
.subckt bias_gen_beh ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss

* Source 20 uA into each consumer's diode
Iring vdd ibias_ring 20u
Idiv vdd ibias_div 20u
Ibuf vdd ibias_buf 20u
Ifb vdd ibias_fb 20u
Icp vdd ibias_cp 20u

* Give the 0.85 V preset
Bpreset preset_drive vss V = v(vss) + 0.85
Rpreset preset_drive vpreset 1k
.ends bias_gen_beh
