Retiming setup of the feedback divider at 1.2 GHz

* Build the feedback path as the analog top wires it, at N = 16
.subckt retime_chain ringp ringn dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 ref hold vdd vss
xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen
cring ibias_ring vss 100f
ccp ibias_cp vss 100f
xinj ref vdd inj refd vdd vss inj_pulse
cinj inj vss 2f
xobuf ringp ringn ibias_buf vdd clk_out ckr vdd vss cml2cmos
cclk clk_out vss 100f
xdac dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 ibias_div vdd vbias vdd vss bias_dac
xdiv ringp ringn vbias div_rst vdd divp divn vdd vss cml_div2
xfbuf divp divn ibias_fb vdd divck fbuf_tap vdd vss cml2cmos
xtspc divck vss vss vdd hold refd ckr fb fb_out div_rst pfd_rst vdd vss tspc_div
xfbinput fb_out vss vss vdd vdd fb_input sky130_fd_sc_hd__buf_2
cfbwire fb_out vss 50f
xpfd refd fb pfd_rst up upb dn dnb early late vdd vss pfd
cup up vss 2f
cupb upb vss 2f
cdn dn vss 2f
cdnb dnb vss 2f
.ends

vsupply vdd 0 {vdd}

* Drive as ring stage 3 does, through the real part of its output impedance, at both ends of the swing window
vlowp lowp_s 0 sin({vdd-0.23} 0.175 1.2e9 0 0 0)
vlown lown_s 0 sin({vdd-0.23} -0.175 1.2e9 0 0 0)
vhighp highp_s 0 sin({vdd-0.23} 0.275 1.2e9 0 0 0)
vhighn highn_s 0 sin({vdd-0.23} -0.275 1.2e9 0 0 0)
rlowp lowp_s lowp 1.44k
rlown lown_s lown 1.44k
rhighp highp_s highp 1.44k
rhighn highn_s highn 1.44k

* Feed the reference at 75 MHz through 50 ohm, and release div_hold with a 100 ps edge
vref refsource 0 pulse(0 {vdd} 3n 100p 100p 6.5667n 13.3333n)
rref refsource ref 50
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* Take the slowest divider clock (least swing, code 5) and the fastest (most swing, top code)
xslow lowp lown vdd vdd vdd vdd vdd 0 0 ref hold vdd 0 retime_chain
xfast highp highn vdd vdd vdd vdd vdd vdd vdd ref hold vdd 0 retime_chain

* Solve with KLU, which prints the same margins as Sparse in less time
.options method=trap klu
.control
set num_threads=1
* Run to 60 ns, so that the third divided cycle is still taken when the release waits a
* ring period for a retimed ck rise and the counter starts a ck period later
tran 4p 60n 0 4p
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let tr = 1/1.2e9
let least = 1
let least_hold = 1
foreach chain slow fast
  * count ring periods from the release to the first fb, and time fb from its ckr edge
  let t_run = -1
  let t_release = -1
  let t_fb1 = -1
  let t_fb_edge = -1
  meas tran t_run when v(x{$chain}.xtspc.run)=$&half rise=1
  let from = t_run - tr
  meas tran t_release when v(x{$chain}.ckr)=$&half rise=1 td=$&from
  meas tran t_fb1 when v(x{$chain}.fb)=$&half rise=1 td=$&t_release
  let from = t_fb1 - tr
  meas tran t_fb_edge when v(x{$chain}.ckr)=$&half rise=1 td=$&from
  let fb_clock = (t_fb1 - t_fb_edge)*1e12
  let fb_edges = floor((t_fb_edge - t_release)/tr + 0.5)
  echo "{$chain}_first_fb_edges = $&fb_edges"
  echo "{$chain}_ckr_to_fb_ps = $&fb_clock"

  * time both data edges at both retiming flops over three divided cycles
  * A margin runs from the flop's first stage node settling within 10% of a rail to its
  * clock's mid-point, which is stricter than the data edge against the clock, because
  * that node has to settle before the clock cuts off its pull-up stack. The hold figure
  * is the time from the clock edge before the data edge, and stays well above zero while
  * each edge is taken on the intended clock.
  foreach stage 1 2 3
    if $stage = 1
      set data = terminal
      set clock = divck
      set node = r1_a
      let period = 2*tr
    end
    if $stage = 2
      set data = pulse
      set clock = xtspc.ckr_retime
      set node = r2_a
      let period = tr
    end
    if $stage = 3
      set data = phase
      set clock = xtspc.ckr_retime
      set node = p2_a
      let period = tr
    end
    foreach edge 1 0
      foreach cycle 1 2 3
        let t_data = -1
        let t_node = -1
        let t_capture = -1
        let t_launch = -1
        if $edge = 1
          set label = rise
          meas tran t_data when v(x{$chain}.xtspc.$data)=$&half rise=$cycle td=$&t_release
          meas tran t_node when v(x{$chain}.xtspc.$node)=$&low fall=1 td=$&t_data
        else
          set label = fall
          meas tran t_data when v(x{$chain}.xtspc.$data)=$&half fall=$cycle td=$&t_release
          meas tran t_node when v(x{$chain}.xtspc.$node)=$&high rise=1 td=$&t_data
        end
        meas tran t_capture when v(x{$chain}.$clock)=$&half rise=1 td=$&t_data
        let from = t_data - period
        meas tran t_launch when v(x{$chain}.$clock)=$&half rise=1 td=$&from
        let window = (t_capture - t_data)*1e12
        let margin = (t_capture - t_node)*1e12
        let after = (t_data - t_launch)*1e12
        echo "{$chain}_flop{$stage}_{$label}{$cycle}_window_ps = $&window"
        echo "{$chain}_flop{$stage}_{$label}{$cycle}_margin_ps = $&margin"
        echo "{$chain}_flop{$stage}_{$label}{$cycle}_hold_ps = $&after"
        if margin < least*1e12
          let least = margin*1e-12
        end
        if after < least_hold*1e12
          let least_hold = after*1e-12
        end
      end
    end
  end

  * time the fb flop behind the pulse select, and the delay flop's margin against taking
  * pulse_ring on the edge that launched it
  foreach edge 1 0
    let t_data = -1
    let t_capture = -1
    let t_launch = -1
    let t_delayed = -1
    if $edge = 1
      set label = rise
      meas tran t_data when v(x{$chain}.xtspc.pulse_selected)=$&half rise=2 td=$&t_release
      meas tran t_delayed when v(x{$chain}.xtspc.pulse_ring)=$&half rise=2 td=$&t_release
    else
      set label = fall
      meas tran t_data when v(x{$chain}.xtspc.pulse_selected)=$&half fall=2 td=$&t_release
      meas tran t_delayed when v(x{$chain}.xtspc.pulse_ring)=$&half fall=2 td=$&t_release
    end
    let from = t_delayed - tr
    meas tran t_launch when v(x{$chain}.xtspc.ckr_retime)=$&half rise=1 td=$&from
    let delay_hold = (t_delayed - t_launch)*1e12
    echo "{$chain}_delay_flop_{$label}_hold_ps = $&delay_hold"
    meas tran t_capture when v(x{$chain}.ckr)=$&half rise=1 td=$&t_data
    let window = (t_capture - t_data)*1e12
    echo "{$chain}_fb_flop_{$label}_window_ps = $&window"
  end
end
let retime_setup = least*1e12
echo "retime_setup_ps = $&retime_setup"
let retime_hold = least_hold*1e12
echo "retime_hold_ps = $&retime_hold"
.endc
.end
