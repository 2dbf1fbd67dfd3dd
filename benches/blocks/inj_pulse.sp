inj_pulse design bench
.include models.spice
.include cells.spice
.include $ROOT/build/ring.spice
.options method=trap num_threads=1

.param tref=13.3333n tedge=100p cm={vdd-0.23}

* supplies
Vhalf half 0 {vdd/2}
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vring vdd_ring 0 {vdd}
Vctrl vctrl 0 0.85

* 75 MHz reference through 50 ohm, enable rises while the first edge is high
Vref refs 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Rref refs ref 50
Ven ens 0 pwl(0 0 3n 0 3.1n {vdd})
Ren ens en 1k

* cell under test into the running ring, with the analog top's wire estimate on inj
X1 ref en inj refd vdd 0 inj_pulse
Ctop inj 0 4f
Xring vctrl ibias aux aux aux 0 0 0 0 0 inj ringp ringn vdd_ring 0 ring
Iring aux ibias 20u
Rring aux ibias 2meg
Cring ibias 0 100f

* stage 3 loaded by the output buffer and the divider, as in the ring bench
Ibuf aux ibias_buf 20u
Rbuf aux ibias_buf 2meg
Cbuf ibias_buf 0 100f
Xbuffer ringp ringn ibias_buf aux clk_ring ckr_ring aux 0 cml2cmos
Cclk clk_ring 0 100f
Cckr_ring ckr_ring 0 5f
Idac aux ibias_dac 20u
Rdac aux ibias_dac 2meg
Cdac ibias_dac 0 100f
Xdac aux aux aux aux aux 0 0 ibias_dac aux vbias aux 0 bias_dac
Xdivider ringp ringn vbias 0 aux divp divn aux 0 cml_div2
Cdivp divp 0 5f
Cdivn divn 0 5f

* refd loaded by the PFD and tspc_div gates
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
let period = 1 / 1.2e9
let tfrom = 2n + 2 * 13.3333n - 0.5n

* Run both temperature ends, each with the top's estimate on inj and with 4 fF less and more
foreach temp -40 125
  let tval = $temp
  option temp = $&tval
  set end = cold
  if $temp > 0
    set end = hot
  end
  foreach load 4 0 8
    let cload = $load * 1e-15
    alter ctop = $&cload
    tran 5p 31n
    let half = v(half)[0]

    * Leave a figure out where a measure fails, because a failed measure keeps its old value
    let tup = -1
    let tdown = -1
    let trefd = -1
    meas tran tref when v(ref)=$&half rise=1 td=$&tfrom
    meas tran tup when v(inj)=$&half rise=1 td=$&tfrom
    meas tran tdown when v(inj)=$&half fall=1 td=$&tfrom
    meas tran trefd when v(refd)=$&half rise=1 td=$&tfrom
    if tup < 0 or tdown < tup
      echo "no whole pulse on inj with $load fF at $temp C"
      destroy all
      continue
    end
    meas tran peak max v(inj) from=$&tup to=$&tdown
    let width = (tdown - tup) * 1e12
    let centre = ((tup + tdown) / 2 - tref) * 1e12
    if $load = 0
      echo "pulse_width_ps_minus4_$end = $&width"
      echo "pulse_peak_v_minus4_$end = $&peak"
      echo "pulse_centre_ps_minus4_$end = $&centre"
    end
    if $load = 8
      echo "pulse_width_ps_plus4_$end = $&width"
      echo "pulse_peak_v_plus4_$end = $&peak"
      echo "pulse_centre_ps_plus4_$end = $&centre"
    end
    if $load = 4
      meas tran inj_max_disabled max v(inj) from=1n to=14n
      let after = (trefd - (tup + tdown) / 2) * 1e12
      if trefd < tup
        echo "no refd edge at $temp C"
        destroy all
        continue
      end
      echo "inj_max_disabled_v_$end = $&inj_max_disabled"
      echo "pulse_width_ps_$end = $&width"
      echo "pulse_peak_v_$end = $&peak"
      echo "pulse_centre_ps_$end = $&centre"
      echo "refd_after_centre_ps_$end = $&after"

      * Time the ring crossing to ckr to fb, rising clock-to-Q
      let tcross = 30 * period
      meas tran tq when v(fq)=$&half rise=1 td=$&tcross
      if tq - tcross > period
        let tcross = tcross + period
      end
      meas tran tck when v(ckr)=$&half rise=1 td=$&tcross
      let path = (tq - tcross) * 1e12
      let error = after - path
      echo "fb_path_ps_$end = $&path"
      echo "replica_error_ps_$end = $&error"
      meas tran idd avg i(vdd) from=17.3333n to=30.6666n
      let power = -idd * 2 * half * 1e6
      echo "power_uw_$end = $&power"
    end
    destroy all
  end
end
.endc
.end
