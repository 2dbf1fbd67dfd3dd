inj_pulse design bench
.include models.spice
.include cells.spice
.options method=trap num_threads=1

.param tref=13.3333n tedge=100p cm={vdd-0.23}

* supplies
Vhalf half 0 {vdd/2}
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* 75 MHz reference through 50 ohm, enable rises 1 ns after the third edge
Vref refs 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Rref refs ref 50
Ven ens 0 pwl(0 0 {2n+2*tref+1n} 0 {2n+2*tref+1.1n} {vdd})
Ren ens en 1k

* cell under test, loaded by the injection switch and the PFD
X1 ref en inj refd vdd 0 inj_pulse
XSW 0 inj 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XP1 refd pd1 0 0 aux aux pq1 sky130_fd_sc_hd__dfxtp_1
XP2 refd pd2 0 0 aux aux pq2 sky130_fd_sc_hd__dfxtp_1
Cpd refd 0 5f
Vpd pd1 0 0
Vpd2 pd2 0 0

* ring crossing to retimed fb through a cml2cmos at 1.2 GHz, loaded as in tspc_div and pfd
Ib aux ib 20u
Vsp sp 0 sin({cm} 0.225 1.2e9 0)
Vsn sn 0 sin({cm} -0.225 1.2e9 0)
Rsp sp ip 1k
Rsn sn in 1k
X2 ip in ib aux out ckr aux 0 cml2cmos
Cout out 0 100f
Cckr ckr 0 5f
XF ckr fd aux 0 0 aux aux fq sky130_fd_sc_hd__dfrtp_1
XT fq 0 0 aux aux fd sky130_fd_sc_hd__inv_1
XS ckr aux aux 0 0 aux aux sq sqb sky130_fd_sc_hd__dfsbp_1
XR ckr 0 aux 0 0 aux aux rq rqb sky130_fd_sc_hd__dfrbp_1
XQ1 fq qd1 0 0 aux aux qq1 sky130_fd_sc_hd__dfxtp_1
XQ2 fq qd2 0 0 aux aux qq2 sky130_fd_sc_hd__dfxtp_1
Cfq fq 0 5f
Vqd1 qd1 0 0
Vqd2 qd2 0 0

.control
set num_threads=1
tran 2p 60n
let half = v(half)[0]

* inj stays low before en
meas tran inj_max_disabled max v(inj) from=1n to=30n
echo "inj_max_disabled_v = $&inj_max_disabled"

* pulse and refd on the fourth and fifth reference edges
foreach k 4 5
  let tfrom = 2n + ($k - 1) * 13.3333n - 0.5n
  meas tran tref when v(ref)=$&half rise=1 td=$&tfrom
  meas tran tup when v(inj)=$&half rise=1 td=$&tfrom
  meas tran tdown when v(inj)=$&half fall=1 td=$&tfrom
  meas tran trefd when v(refd)=$&half rise=1 td=$&tfrom
  let width = (tdown - tup) * 1e12
  let centre = ((tup + tdown) / 2 - tref) * 1e12
  let delay = (trefd - tref) * 1e12
  echo "pulse_width_ps$k = $&width"
  echo "pulse_centre_ps$k = $&centre"
  echo "refd_delay_ps$k = $&delay"
end
meas tran trep when v(x1.rep)=$&half rise=1 td=$&tfrom
meas tran tclk when v(x1.t3)=$&half rise=1 td=$&tfrom
let start_error = (trep - tup) * 1e12
let replica_cq = (trefd - tclk) * 1e12
echo "replica_start_error_ps = $&start_error"
echo "replica_clk_to_q_ps = $&replica_cq"
meas tran inj_peak max v(inj) from=$&tfrom to=$&trefd
echo "inj_peak_v = $&inj_peak"

* crossing to ckr to fb, rising clock-to-Q
let period = 1 / 1.2e9
let tcross = 60 * period
meas tran tq when v(fq)=$&half rise=1 td=$&tcross
if tq - tcross > period
  let tcross = tcross + period
end
meas tran tck when v(ckr)=$&half rise=1 td=$&tcross
let path = (tq - tcross) * 1e12
let c2c = (tck - tcross) * 1e12
let cq = (tq - tck) * 1e12
echo "ckr_delay_ps = $&c2c"
echo "flop_clk_to_q_ps = $&cq"
echo "fb_path_ps = $&path"
let error = delay - centre - path
echo "replica_error_ps = $&error"

* power over two reference periods with en high
meas tran idd avg i(vdd) from=30n to=56.6666n
let power = -idd * 2 * half * 1e6
echo "power_uw = $&power"
.endc
.end
