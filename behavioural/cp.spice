* Behavioural stand-in for cp, kept out of sign-off benches
.subckt cp_beh up upb dn dnb en gear ibias vctrl vdd vss

* End the bias current in its diode
Rbias ibias vss 35k

* Steer 10 uA, or 250 uA in the tracking gear
Bsource vdd vctrl I = min(max(v(en, vss) / v(vdd, vss), 0), 1)
+ * (10u + 240u * min(max(v(gear, vss) / v(vdd, vss), 0), 1))
+ * min(max(v(up, vss) / v(vdd, vss), 0), 1)
Bsink vctrl vss I = min(max(v(en, vss) / v(vdd, vss), 0), 1)
+ * (10u + 240u * min(max(v(gear, vss) / v(vdd, vss), 0), 1))
+ * min(max(v(dn, vss) / v(vdd, vss), 0), 1)
Cupb upb vss 2f
Cdnb dnb vss 2f
.ends cp_beh
