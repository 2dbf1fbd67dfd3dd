TSPC divider with retiming and synchronous release
.include models.spice
.include cells.spice
* KLU gives the same edges as Sparse in two thirds of the time
.options method=trap klu
.param tring=833.33p mval=4
.param hold_off1='6.37*tring' hold_on2='88.2*tring' hold_off2='95.61*tring'

* Stimulus for one divider: ring clock, cml_div2 stand-in, refd and loads
.subckt divider_bench ring hold refsource nsel0 nsel1 nsel2 vdut vdd vss
* buffer the ring clock as the early cml2cmos tap would
Xring1 ring vss vss vdd vdd ring_b sky130_fd_sc_hd__inv_2
Xring2 ring_b vss vss vdd vdd ckr sky130_fd_sc_hd__inv_2

* divide by 2 with reset, then delay to ck as cml_div2 and cml2cmos would
Xrst div_rst vss vss vdd vdd div_rst_b sky130_fd_sc_hd__inv_1
Crst div_rst vss 5f
Xhalf ckr half_b div_rst_b vss vss vdd vdd half half_b sky130_fd_sc_hd__dfrbp_1
Xck half_b vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

* make refd from a ckr flop, as the inj_pulse replica would
Xrefbuf1 refsource vss vss vdd vdd refsource_b sky130_fd_sc_hd__inv_1
Xrefbuf2 refsource_b vss vss vdd vdd refsource_d sky130_fd_sc_hd__inv_1
Xref ckr refsource_d vdd vss vss vdd vdd refd sky130_fd_sc_hd__dfrtp_1
Cref refd vss 5f

* load fb with the lock window flops, clocked from a second refd flop so refd and fb see like loads
Xdut ck nsel0 nsel1 nsel2 hold refd ckr fb fb_out div_rst pfd_rst vdut vss tspc_div
Xfbinput fb_out vss vss vdd vdd fb_input sky130_fd_sc_hd__buf_2
Cfbwire fb_out vss 50f
Cpfdrst pfd_rst vss 5f
Xwindow ckr refsource_d vdd vss vss vdd vdd refd_window sky130_fd_sc_hd__dfrtp_1
Xearly refd_window fb vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1
Xlate refd_window fb vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1
Cfb fb vss 5f
.ends

* Supplies and shared stimulus
Vdd vdd 0 {vdd}
Vring ring 0 pulse(0 {vdd} {tring/4} 30p 30p {tring/2-30p} {tring})
Vhold hold_source 0 pwl(0 {vdd} {hold_off1} {vdd} {hold_off1+50p} 0 {hold_on2} 0 {hold_on2+50p} {vdd}
+ {hold_off2} {vdd} {hold_off2+50p} 0)
Xhold1 hold_source 0 0 vdd vdd hold_b sky130_fd_sc_hd__inv_2
Xhold2 hold_b 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2

* One divider at a time, nsel from the divide ratio and refd at N ring periods
* The five ratios run one after another, because five dividers in one deck cost half as much again
Vref ref 0 pulse(0 {vdd} {3.75*tring} 30p 30p {mval*tring} {2*mval*tring})
Vnsel0 nsel0 0 {abs(abs(mval-6)-1) < 0.5 ? vdd : 0}
Vnsel1 nsel1 0 {abs(mval-6.5) < 1 ? vdd : 0}
Vnsel2 nsel2 0 {mval > 7.5 ? vdd : 0}
Vdut vdut 0 {vdd}
Xdiv ring hold ref nsel0 nsel1 nsel2 vdut vdd 0 divider_bench

.control
set num_threads=1
let ring_periods = vector(2)
let ring_periods[0] = 833.33e-12
let ring_periods[1] = 1666.67e-12
foreach run 0 1
  if $run = 0
    set ring = 1200
    set ring_period = 833.33p
  else
    set ring = 600
    set ring_period = 1666.67p
  end
  foreach mval 4 5 6 7 8
    setplot const
    let tr = ring_periods[$run]
    let stop = 136*tr
    let step = 12*tr/1000
    let step_max = 24*tr/1000
    alterparam tring=$ring_period
    alterparam mval=$mval
    reset
    echo "running divide by $mval at $ring MHz"
    tran $&step $&stop 0 $&step_max
    let half = 0.5*v(vdd)[0]
    let low = 0.1*v(vdd)[0]
    let high = 0.9*v(vdd)[0]
    set label = "m{$mval}_ring{$ring}"

    * time the first fb after each release
    foreach release 1 2
      let t_run = -1
      let t_release = -1
      let t_fb1 = -1
      let t_fb_edge = -1
      let t_refd0 = -1
      let t_refd1 = -1
      meas tran t_run when v(xdiv.xdut.run)=$&half rise=$release
      let from = t_run - tr
      meas tran t_release when v(xdiv.ckr)=$&half rise=1 td=$&from
      meas tran t_fb1 when v(xdiv.fb)=$&half rise=1 td=$&t_release
      let from = t_fb1 - tr
      meas tran t_fb_edge when v(xdiv.ckr)=$&half rise=1 td=$&from
      let from = t_release - 1.5*tr
      meas tran t_refd0 when v(xdiv.refd)=$&half rise=1 td=$&from
      let from = t_refd0 + tr
      meas tran t_refd1 when v(xdiv.refd)=$&half rise=1 td=$&from
      if (t_run > 0) & (t_release > 0) & (t_fb1 > 0) & (t_fb_edge > 0) & (t_refd0 > 0) & (t_refd1 > 0)
        let edges = floor((t_fb_edge - t_release)/tr + 0.5)
        let refd_to_fb = (t_fb1 - t_refd0)/tr
        let error = (t_fb1 - t_refd1)*1e12
        let clock_to_fb = (t_fb1 - t_fb_edge)*1e12
        echo "{$label}_release{$release}_edges = $&edges"
        echo "{$label}_release{$release}_refd_to_fb_periods = $&refd_to_fb"
        echo "{$label}_release{$release}_fb_error_ps = $&error"
        echo "{$label}_release{$release}_ckr_to_fb_ps = $&clock_to_fb"
      else
        echo "{$label} release $release failed"
      end
    end

    * time the first fb after hold falls against the refd edges that follow
    foreach release 1 2
      let t_hold = -1
      let t_div_run = -1
      let t_pfd_run = -1
      let t_fb_first = -1
      let t_edge1 = -1
      let t_edge2 = -1
      let t_edge3 = -1
      let t_edge4 = -1
      meas tran t_hold when v(hold)=$&half fall=$release
      meas tran t_div_run when v(xdiv.div_rst)=$&half fall=1 td=$&t_hold
      meas tran t_pfd_run when v(xdiv.pfd_rst)=$&half fall=1 td=$&t_hold
      meas tran t_fb_first when v(xdiv.fb)=$&half rise=1 td=$&t_hold
      meas tran t_edge1 when v(xdiv.refd)=$&half rise=1 td=$&t_hold
      meas tran t_edge2 when v(xdiv.refd)=$&half rise=2 td=$&t_hold
      meas tran t_edge3 when v(xdiv.refd)=$&half rise=3 td=$&t_hold
      let t_edge_next = 2*t_edge3 - t_edge2
      if t_edge_next lt stop
        meas tran t_edge4 when v(xdiv.refd)=$&half rise=4 td=$&t_hold
      end
      if (t_hold > 0) & (t_div_run > 0) & (t_pfd_run > 0) & (t_fb_first > 0) & (t_edge1 > 0) & (t_edge2 > 0) & (t_edge3 > 0)
        let edge_times = vector(4)
        let edge_times[0] = t_edge1
        let edge_times[1] = t_edge2
        let edge_times[2] = t_edge3
        let edge_times[3] = t_edge4
        let div_edge = 0
        let pfd_edge = 0
        let fb_edge = 0
        let fb_error = 1
        let e = 0
        while e lt 4
          if edge_times[e] gt 0
            let div_edge = div_edge + (t_div_run gt edge_times[e])
            let pfd_edge = pfd_edge + (t_pfd_run gt edge_times[e])
            if abs(t_fb_first - edge_times[e]) lt abs(fb_error)
              let fb_error = t_fb_first - edge_times[e]
              let fb_edge = e + 1
            end
          end
          let e = e + 1
        end
        let error_ps = fb_error*1e12
        let hold_to_fb = (t_fb_first - t_hold)*1e9
        echo "{$label}_hold{$release}_div_rst_refd_edge = $&div_edge"
        echo "{$label}_hold{$release}_pfd_rst_refd_edge = $&pfd_edge"
        echo "{$label}_hold{$release}_first_fb_refd_edge = $&fb_edge"
        echo "{$label}_hold{$release}_first_fb_error_ps = $&error_ps"
        echo "{$label}_hold{$release}_hold_to_fb_ns = $&hold_to_fb"
      else
        echo "{$label} hold $release release failed"
      end
    end

    * check the ratio over two fb periods after the first release, before hold rises again
    let t_run = -1
    let t_release = -1
    let t_fb1 = -1
    let t_fb2 = -1
    let t_fb3 = -1
    let t_hold_again = -1
    meas tran t_run when v(xdiv.xdut.run)=$&half rise=1
    let from = t_run - tr
    meas tran t_release when v(xdiv.ckr)=$&half rise=1 td=$&from
    meas tran t_fb1 when v(xdiv.fb)=$&half rise=1 td=$&t_release
    meas tran t_fb2 when v(xdiv.fb)=$&half rise=2 td=$&t_release
    meas tran t_fb3 when v(xdiv.fb)=$&half rise=3 td=$&t_release
    meas tran t_hold_again when v(hold)=$&half rise=1
    if (t_fb1 > 0) & (t_fb2 > 0) & (t_fb3 > 0) & (t_fb3 lt t_hold_again)
      let ratio = (t_fb3 - t_fb1)/(2*tr)
      let periods = vector(2)
      let periods[0] = (t_fb2 - t_fb1)/tr
      let periods[1] = (t_fb3 - t_fb2)/tr
      let spread = (vecmax(periods) - vecmin(periods))*tr*1e12
      echo "{$label}_ratio = $&ratio"
      echo "{$label}_period_spread_ps = $&spread"
    else
      echo "{$label} ratio failed"
    end

    * take the power and the fb rise time over the same periods
    if (t_fb1 > 0) & (t_fb3 > t_fb1)
      meas tran current avg i(vdut) from=$&t_fb1 to=$&t_fb3
      let power = -current*v(vdd)[0]*1e6
      echo "{$label}_power_uw = $&power"
    else
      echo "{$label} power failed"
    end
    let rise = -1
    meas tran rise trig v(xdiv.fb) val=$&low rise=2 targ v(xdiv.fb) val=$&high rise=2
    if rise gt 0
      let rise_ps = rise*1e12
      echo "{$label}_fb_rise_ps = $&rise_ps"
    else
      echo "{$label} fb rise failed"
    end

    * time data against clock at the ckr retiming flop
    let t_data_rise = -1
    let t_data_fall = -1
    let t_capture_rise = -1
    let t_capture_fall = -1
    meas tran t_data_rise when v(xdiv.xdut.pulse)=$&half rise=1 td=$&t_release
    meas tran t_data_fall when v(xdiv.xdut.pulse)=$&half fall=1 td=$&t_release
    meas tran t_capture_rise when v(xdiv.ckr)=$&half rise=1 td=$&t_data_rise
    meas tran t_capture_fall when v(xdiv.ckr)=$&half rise=1 td=$&t_data_fall
    if (t_data_rise > 0) & (t_data_fall > 0) & (t_capture_rise > 0) & (t_capture_fall > 0)
      let setup_rise = (t_capture_rise - t_data_rise)*1e12
      let hold_rise = tr*1e12 - setup_rise
      let setup_fall = (t_capture_fall - t_data_fall)*1e12
      let hold_fall = tr*1e12 - setup_fall
      echo "{$label}_retime_rise_setup_window_ps = $&setup_rise"
      echo "{$label}_retime_rise_hold_window_ps = $&hold_rise"
      echo "{$label}_retime_fall_setup_window_ps = $&setup_fall"
      echo "{$label}_retime_fall_hold_window_ps = $&hold_fall"
    else
      echo "{$label} retime window failed"
    end

    * time the terminal count against ck
    let t_terminal = -1
    let t_ck_capture = -1
    meas tran t_terminal when v(xdiv.xdut.terminal)=$&half rise=1 td=$&t_release
    meas tran t_ck_capture when v(xdiv.ck)=$&half rise=1 td=$&t_terminal
    if (t_terminal > 0) & (t_ck_capture > 0)
      let count_setup = (t_ck_capture - t_terminal)*1e12
      let count_delay = 2*tr*1e12 - count_setup
      echo "{$label}_count_setup_window_ps = $&count_setup"
      echo "{$label}_count_delay_ps = $&count_delay"
    else
      echo "{$label} count window failed"
    end

    * time refd and the counter release against ckr, and the divider release against its own ckr edge
    let t_run_next = -1
    let t_refd0 = -1
    let t_hold = -1
    let t_div_rst = -1
    let t_div_edge = -1
    let t_ck = -1
    let t_ck_edge = -1
    let from = t_release - tr
    meas tran t_run_next when v(xdiv.xdut.run_next)=$&half rise=1 td=$&from
    let from = t_release - 1.5*tr
    meas tran t_refd0 when v(xdiv.refd)=$&half rise=1 td=$&from
    meas tran t_hold when v(hold)=$&half fall=1
    meas tran t_div_rst when v(xdiv.div_rst)=$&half fall=1 td=$&t_hold
    let from = t_div_rst - tr
    meas tran t_div_edge when v(xdiv.ckr)=$&half rise=1 td=$&from
    meas tran t_ck when v(xdiv.ck)=$&half rise=1 td=$&t_div_rst
    let from = t_ck - tr
    meas tran t_ck_edge when v(xdiv.ckr)=$&half rise=1 td=$&from
    if (t_run_next > 0) & (t_refd0 > 0) & (t_div_rst > 0) & (t_div_edge > 0) & (t_ck > 0) & (t_ck_edge > 0)
      let release_setup = (t_release - t_run_next)*1e12
      let release_hold = (t_refd0 - t_release + tr)*1e12
      let div_rst_delay = (t_div_rst - t_div_edge)*1e12
      let ck_delay = (t_ck - t_ck_edge)*1e12
      let first_ck_edges = floor((t_ck_edge - t_div_edge)/tr + 0.5)
      echo "{$label}_release_setup_window_ps = $&release_setup"
      echo "{$label}_release_hold_window_ps = $&release_hold"
      echo "{$label}_div_rst_delay_ps = $&div_rst_delay"
      echo "{$label}_ckr_to_ck_ps = $&ck_delay"
      echo "{$label}_first_ck_edge = $&first_ck_edges"
    else
      echo "{$label} release window failed"
    end
    destroy all
  end
end
.endc
.end
