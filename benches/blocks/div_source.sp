Ring stage 3 output impedance seen by the divider clock inputs
.include models.spice
.include cells.spice

* Supplies and ring bias at the 0.85 V preset
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 0.85
Ibias vdd ibias 20u
Xreplica vbn vbp en vdd 0 ring_replica
Xvtoi vctrl en ibias vbn vdd 0 ring_vtoi

* Stage inputs held at the ring common mode, band 0 for 1.2 GHz
Vcm cm 0 {vdd-0.23}
Xstage cm cm outp outn vbn vbp 0 0 0 0 0 0 0 0 vdd 0 ring_stage

* Unit differential test current into the outputs
Itp 0 outp dc 0 ac 1
Itn 0 outn dc 0 ac 1 180

.options method=trap
.control
set num_threads=1
op
print v(outp) v(vbp) v(vbn)
ac lin 1 1.2e9 1.2e9
let zse = (v(outp) - v(outn)) / 2
let r_series_ohm = real(zse)
let x_series_ohm = imag(zse)
let r_parallel_ohm = 1 / real(1 / zse)
let c_parallel_ff = 1e15 * imag(1 / zse) / (2 * pi * 1.2e9)
print r_series_ohm x_series_ohm r_parallel_ohm c_parallel_ff
.endc
.end
