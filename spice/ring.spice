* Ring oscillator

.subckt ring vctrl ibias en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj ringp ringn vdd vss

* three stages, crossed at the first
x1 ringn ringp s1p s1n vbn vbp band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 vss vdd vss ring_stage
x2 s1p s1n s2p s2n vbn vbp band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 vss vdd vss ring_stage
x3 s2p s2n ringp ringn vbn vbp band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj vdd vss ring_stage

* swing and tail bias
xreplica vbn vbp en vdd vss ring_replica
xvtoi vctrl en ibias vbn vdd vss ring_vtoi

.ends ring
