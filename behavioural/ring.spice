* Behavioural stand-in for the ring, kept out of sign-off benches
.subckt ring_beh vctrl ibias en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj
+ ringp ringn vdd vss f_preset=1.2g gain=400meg band_ratio=1.13 beta=0.25 width=120p

* End the bias current in its diode
Rbias ibias vss 35k

* Count the band legs switched in
Bband legs vss V = u(v(band_t0, vss) - 0.5 * v(vdd, vss)) + u(v(band_t1, vss) - 0.5 * v(vdd, vss))
+ + u(v(band_t2, vss) - 0.5 * v(vdd, vss)) + u(v(band_t3, vss) - 0.5 * v(vdd, vss))
+ + u(v(band_t4, vss) - 0.5 * v(vdd, vss)) + u(v(band_t5, vss) - 0.5 * v(vdd, vss))
+ + u(v(band_t6, vss) - 0.5 * v(vdd, vss))

* Integrate frequency into phase, in cycles (1 V a cycle)
* The injection pulls the phase toward a whole cycle while inj is high,
* which removes beta of the error over one pulse of the given width.
Bphase vss phase I = (time > 0 ? 1n : 0) * (
+ min(max(v(en, vss) / v(vdd, vss), 0), 1) * (f_preset + gain * (v(vctrl, vss) - 0.85))
+ * pwr(band_ratio, 3 - v(legs))
+ - (-ln(1 - beta) / (2 * 3.14159265358979 * width)) * min(max(v(inj, vss) / v(vdd, vss), 0), 1)
+ * sin(2 * 3.14159265358979 * v(phase)))
Cphase phase vss 1n
Rphase phase vss 1e12

* Drive the differential output, 0.45 V peak
Bringp ringp_drive vss V = v(vdd) - 0.23 + 0.225 * sin(2 * 3.14159265358979 * v(phase))
Bringn ringn_drive vss V = v(vdd) - 0.23 - 0.225 * sin(2 * 3.14159265358979 * v(phase))
Rringp ringp_drive ringp 100
Rringn ringn_drive ringn 100
Cinj inj vss 2f
.ends ring_beh
