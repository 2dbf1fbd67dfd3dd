* Behavioural stand-in for loop_filter, kept out of sign-off benches
.subckt loop_filter_beh vctrl vpreset preset gear vss

* R = 17 kOhm with C1 = 47 pF, C2 = 3 pF
Rkept vctrl middle 1.7k
Rshorted middle bottom 15.3k
C1 bottom vss 47p
C2 vctrl vss 3p

* Short most of R in the tracking gear, preset ties vctrl to vpreset
Sgear middle bottom gear vss filter_switch
Spreset vctrl vpreset preset vss filter_preset
.model filter_switch sw(vt={0.5 * vdd} vh=0.1 ron=10 roff=1e12)
.model filter_preset sw(vt={0.5 * vdd} vh=0.1 ron=100 roff=1e12)
.ends loop_filter_beh
