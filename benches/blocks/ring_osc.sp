Ring oscillator at one band and control voltage

.include models.spice
.include cells.spice
.include $ROOT/build/ring.spice
.param band=2 vc=0.85

* Supplies and bias
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
ibias vdd ibias_pin 20u
rbias ibias_pin ibias 1k
cbias ibias 0 50f
ven en 0 {vdd}

* Set the thermometer band code
vb0 band_t0 0 {band > 0 ? vdd : 0}
vb1 band_t1 0 {band > 1 ? vdd : 0}
vb2 band_t2 0 {band > 2 ? vdd : 0}
vb3 band_t3 0 {band > 3 ? vdd : 0}
vb4 band_t4 0 {band > 4 ? vdd : 0}
vb5 band_t5 0 {band > 5 ? vdd : 0}
vb6 band_t6 0 {band > 6 ? vdd : 0}

* Start the ring with one pulse on inj through 50 ohm, then hold inj low
vinj injsrc 0 pulse(0 {vdd} 1n 30p 30p 120p 1)
rinj injsrc inj 50

xring vctrl ibias en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj ringp ringn vdd 0 ring

* Load stage 3 with an estimate of the buffer and divider inputs
cloadp ringp 0 25f
cloadn ringn 0 25f

.options method=trap
.control
set num_threads=1
tran 15p 24n
let vd = v(ringp) - v(ringn)
meas tran ta when vd=0 rise=1 td=12n
meas tran tb when vd=0 rise=5 td=12n
let freq_ghz = 4 / (tb - ta) / 1e9
meas tran vdmax max vd from=16n
meas tran vdmin min vd from=16n
let swing_v = (vdmax - vdmin) / 2
meas tran cm_v avg v(ringp) from=16n
meas tran idd avg i(vdd) from=16n
let supply_ma = -idd * 1e3
meas tran vbp_v avg v(xring.vbp) from=16n
meas tran vbn_v avg v(xring.vbn) from=16n
print freq_ghz swing_v cm_v supply_ma vbp_v vbn_v
.endc
.end
