* Behavioural stand-in for bias_dac, kept out of sign-off benches
.subckt bias_dac_beh dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 ibias en vbias vdd vss

* End the bias current in its diode
Rbias ibias vss 35k

* Set the clock-pair bias from the code, 40 mV a step
Bvbias vbias_drive vss V = v(vss) + min(max(v(en, vss) / v(vdd, vss), 0), 1) * (0.5 + 0.04 * (
+ u(v(dac_t0, vss) - 0.5 * v(vdd, vss)) + u(v(dac_t1, vss) - 0.5 * v(vdd, vss))
+ + u(v(dac_t2, vss) - 0.5 * v(vdd, vss)) + u(v(dac_t3, vss) - 0.5 * v(vdd, vss))
+ + u(v(dac_t4, vss) - 0.5 * v(vdd, vss)) + u(v(dac_t5, vss) - 0.5 * v(vdd, vss))
+ + u(v(dac_t6, vss) - 0.5 * v(vdd, vss))))
Rvbias vbias_drive vbias 1k
.ends bias_dac_beh
