Ring settling after enable

.include models.spice
.include cells.spice
.include $ROOT/build/ring.spice
.param band=2 vc=0.85 ten=5n load_on=0

* Supplies and control
vring vdd_ring 0 {vdd}
vload vdd_load 0 {vdd}
vctrl vctrl 0 {vc}

* Bias up from the start, as bias_gen is during standby
iring vdd_load ibias 20u
rring_out vdd_load ibias 2meg
cring_route ibias 0 100f
ibuf vdd_load ibias_buf 20u
rbuf_out vdd_load ibias_buf 2meg
cbuf_route ibias_buf 0 100f

* Raise en through a kit buffer
ven en_source 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xendrive en_source 0 0 vdd_load vdd_load en sky130_fd_sc_hd__buf_4
cen en 0 20f

* Enable the buffer and divider with the ring, or hold them on when load_on=1
vload_en en_load_source 0 pwl(0 {load_on * vdd} {ten} {load_on * vdd} {ten + 100p} {vdd})
xloaddrive en_load_source 0 0 vdd_load vdd_load en_load sky130_fd_sc_hd__buf_4

* Set the thermometer band code
vb0 band_t0 0 {band > 0 ? vdd : 0}
vb1 band_t1 0 {band > 1 ? vdd : 0}
vb2 band_t2 0 {band > 2 ? vdd : 0}
vb3 band_t3 0 {band > 3 ? vdd : 0}
vb4 band_t4 0 {band > 4 ? vdd : 0}
vb5 band_t5 0 {band > 5 ? vdd : 0}
vb6 band_t6 0 {band > 6 ? vdd : 0}

* Start the ring with one pulse on inj through 50 ohm 1 ns after en
vinj inj_source 0 pulse(0 {vdd} {ten + 1n} 30p 30p 120p 1)
rinj inj_source inj 50

xring vctrl ibias en band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 inj ringp ringn vdd_ring 0 ring

* Load stage 3 with the output buffer into the 100 fF clock load
xbuffer ringp ringn ibias_buf en_load clk_out ckr vdd_load 0 cml2cmos
cclk clk_out 0 100f
cckr ckr 0 5f

* Load stage 3 with the divider, its DAC at code 5
idac vdd_load ibias_dac 20u
rdac_out vdd_load ibias_dac 2meg
cdac_route ibias_dac 0 100f
xdac vdd_load vdd_load vdd_load vdd_load vdd_load 0 0 ibias_dac en_load vbias vdd_load 0 bias_dac
xdivider ringp ringn vbias 0 en_load divp divn vdd_load 0 cml_div2
cdivp divp 0 5f
cdivn divn 0 5f

.options method=trap
.control
set num_threads=1

* Measure standby current before en rises
op
let istandby_ua = -i(vring) * 1e6
let vbp_standby_v = v(xring.vbp)
let vbn_standby_v = v(xring.vbn)
print istandby_ua vbp_standby_v vbn_standby_v
destroy

let tstop = 160e-9
tran 16p $&tstop 0 16p
let vd = v(ringp) - v(ringn)
let cm = (v(ringp) + v(ringn)) / 2
meas tran ten_cross when v(en)=0.9 rise=1

* Find every rising crossing of the differential output
let ncross = 400
let tc = vector(ncross) * 0
let n = 0
let k = 1
while k le ncross
  let tk = -1
  meas tran tk when vd=0 rise=$&k > /dev/null
  if tk le 0
    break
  end
  if n gt 0
    if tk le tc[n - 1]
      break
    end
  end
  let tc[n] = tk
  let n = n + 1
  let k = k + 1
end
if n lt 40
  echo "settling failed: the ring gave $&n crossings"
  quit
end
let tfinal = tc[n - 1]

* Take the final frequency from the last 20 periods
let ffinal = 20 / (tc[n - 1] - tc[n - 21])
let final_ghz = ffinal / 1e9

* Settling is the last period outside 0.05 percent, counted from en
let tlast = tc[0]
let k = 1
while k lt n
  let fk = 1 / (tc[k] - tc[k - 1])
  if abs(fk - ffinal) / ffinal gt 0.0005
    let tlast = tc[k]
  end
  let k = k + 1
end
let settle_ns = (tlast - ten_cross) * 1e9

* Print the frequency error and the bias nodes after en
compose tprobe values 2n 4n 8n 12n 16n 20n 30n 40n 60n 80n 100n 120n 150n
let m = 0
while m lt length(tprobe)
  let tp = ten_cross + tprobe[m]
  if tp lt tfinal - 2n
    let tq = tp + 5n
    meas tran ca when vd=0 rise=1 td=$&tp > /dev/null
    meas tran cb when vd=0 rise=2 td=$&tp > /dev/null
    meas tran vbp_avg avg v(xring.vbp) from=$&tp to=$&tq > /dev/null
    meas tran vbn_avg avg v(xring.vbn) from=$&tp to=$&tq > /dev/null
    meas tran sum_avg avg v(xring.xvtoi.sum) from=$&tp to=$&tq > /dev/null
    meas tran g_avg avg v(xring.xvtoi.g) from=$&tp to=$&tq > /dev/null
    meas tran cm_avg avg cm from=$&tp to=$&tq > /dev/null
    meas tran tail_avg avg v(xring.x3.tail) from=$&tp to=$&tq > /dev/null
    meas tran vrep_avg avg v(xring.xreplica.vrep) from=$&tp to=$&tq > /dev/null
    meas tran vr_avg avg v(xring.xvtoi.vr) from=$&tp to=$&tq > /dev/null
    meas tran vref_avg avg v(xring.xreplica.vref) from=$&tp to=$&tq > /dev/null
    meas tran xp_avg avg v(xring.x3.xp2) from=$&tp to=$&tq > /dev/null
    meas tran ccs_avg avg v(xring.x3.ccs) from=$&tp to=$&tq > /dev/null
    meas tran dac_avg avg v(vbias) from=$&tp to=$&tq > /dev/null
    let tprint = tprobe[m] * 1e9
    let ferr_pct = (1 / (cb - ca) - ffinal) / ffinal * 100
    echo "probe t_ns $&tprint ferr_pct $&ferr_pct vbp $&vbp_avg vbn $&vbn_avg sum $&sum_avg g $&g_avg cm $&cm_avg tail $&tail_avg vrep $&vrep_avg vr $&vr_avg vref $&vref_avg xp $&xp_avg ccs $&ccs_avg dac $&dac_avg"
  end
  let m = m + 1
end

print final_ghz settle_ns
.endc
.end
