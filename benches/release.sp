Divider release after div_hold against refd

* Feedback path as the analog top wires it
vsupply vdd 0 {vdd}
xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd 0 bias_gen
cring ibias_ring 0 100f
ccp ibias_cp 0 100f
xobuf ringp ringn ibias_buf vdd clk_out ckr vdd 0 cml2cmos
cclk clk_out 0 100f
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 ibias_div vdd vbias vdd 0 bias_dac
xdiv ringp ringn vbias div_rst vdd divp divn vdd 0 cml_div2
xfbuf divp divn ibias_fb vdd divck fbuf_tap vdd 0 cml2cmos
xtspc divck nsel0 nsel1 nsel2 div_hold refd ckr fb fb_out div_rst pfd_rst vdd 0 tspc_div

* Load refd, fb and pfd_rst with the input cells of pfd, which are all of it that those nets see
xrefload refd 0 0 vdd vdd refd_load sky130_fd_sc_hd__buf_2
xfbload fb 0 0 vdd vdd fb_load sky130_fd_sc_hd__buf_2
xrstload 0 0 pfd_rst 0 0 vdd vdd rst_load sky130_fd_sc_hd__a21oi_1

* Load the fb port as the controller does: its input buffer and 50 fF of wire
xfbinput fb_out 0 0 vdd vdd fb_input sky130_fd_sc_hd__buf_2
cfbwire fb_out 0 50f

* Drive as ring stage 3 does at 0.45 V differential peak, through the real part of its output impedance
vringp ringp_source 0 sin({vdd-0.23} 0.225 1.2e9 0 0 0)
vringn ringn_source 0 sin({vdd-0.23} -0.225 1.2e9 0 0 0)
rringp ringp_source ringp 1.44k
rringn ringn_source ringn 1.44k

* Take refd from a copy of the refd flop in inj_pulse, clocked by ckr, which puts it where a locked
* loop holds it. The replica's own error is left to the align bench.
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 3n 6.6667n)
rref ref_source ref_input 50
xrefbuf ref_input 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xrefd ckr ref vdd 0 0 vdd vdd refd sky130_fd_sc_hd__dfrtp_1

* Pulse div_hold from the logic through 50 ohm with 100 ps edges
vhold hold_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rhold hold_source hold_input 50
xholdbuf hold_input 0 0 vdd vdd div_hold sky130_fd_sc_hd__buf_2

* Divide ratio and divider code from the logic, changed only while div_hold is high
vnsel0 nsel0 0 pwl(0 0 1 0)
vnsel1 nsel1 0 pwl(0 0 1 0)
vnsel2 nsel2 0 pwl(0 0 1 0)
vdac0 dac0 0 {vdd}
vdac1 dac1 0 {vdd}
vdac2 dac2 0 {vdd}
vdac3 dac3 0 {vdd}
vdac4 dac4 0 {vdd}
vdac5 dac5 0 0
vdac6 dac6 0 0

.csparam supply = {vdd}
* Loosen the tolerances, which moves the edges by under 1 ps and saves a sixth of the CPU time
.options method=trap klu reltol=2e-3 trtol=15
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let gap = 8
echo "release_supply $&supply"

* One run at each ring frequency, both at divider code 5, which the calibration takes at 1.2 GHz.
* refd comes every 8 ring periods. N = 16 is released first, div_hold is pulsed again, then N = 8.
compose run_ghz values 0.6 1.2
compose run_code values 5 5
foreach index 0 1
  setplot const
  let ghz = run_ghz[$index]
  let code = run_code[$index]
  set record = release_{$index}.txt
  let period = 1e-9 / ghz
  let hertz = ghz * 1e9
  let high = supply - 0.23
  alter @vringp[sin] = [ $&high 0.225 $&hertz 0 0 0 ]
  alter @vringn[sin] = [ $&high -0.225 $&hertz 0 0 0 ]
  let bit = 0
  while bit lt 7
    let level = supply * (bit lt code)
    alter vdac$&bit dc = $&level
    let bit = bit + 1
  end

  * Put each reference edge half a ring period from the ckr edges
  let start = (ceil(1e-9 / period) + 2.5) * period
  let width = gap * period / 2
  let cycle = gap * period
  alter @vref[pulse] = [ 0 $&supply $&start 100p 100p $&width $&cycle ]

  * Release N = 16, which meets the fourth refd edge, then pulse div_hold between refd edges
  * and release N = 8, which meets the third
  let hold_on = start + 3.5 * cycle
  let hold_on_end = hold_on + 100e-12
  let hold_off = hold_on + 2 * period
  let hold_off_end = hold_off + 100e-12
  let switch = hold_on + period
  let switch_end = switch + 100e-12
  let stop = start + 6 * cycle + 3 * period
  alter @vhold[pwl] = [ 0 $&supply 1n $&supply 1.1n 0 $&hold_on 0 $&hold_on_end $&supply $&hold_off $&supply $&hold_off_end 0 ]
  alter @vnsel2[pwl] = [ 0 $&supply $&switch $&supply $&switch_end 0 ]
  echo "release_record $record $&ghz $&gap"
  echo "release_case $record 1 16"
  echo "release_case $record 2 8"
  let step = period / 20
  tran $&step $&stop 0 $&step
  wrdata $record v(div_hold) v(refd) v(fb) v(divck) v(xtspc.run) v(xtspc.count_run)
  destroy all
end
.endc
.end
