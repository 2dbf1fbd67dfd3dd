Design failures
===============

Each note gives what failed, the run that showed it, its cause and its fix. A note marked open
has no fix yet and stands in ``signoff/pending`` where it touches a row.

Ring
----

Weak oscillation
  Design runs of ``ring_osc`` at tt with PMOS triode loads and a 0.45 V replica gave 0.12 to
  0.30 V of swing, or none. The stage gain was about 2.5, and the triode load compressed it
  further. The load is now a res_high_po resistor with a PMOS trim in parallel, the replica drop
  is about 0.97 V, and a small cross-coupled pair lifts the gain.

Starved V-to-I converter
  The first ``ring_osc`` run at tt gave 0.8 GHz with vbp at 1.66 V. The pfet threshold of about
  0.9 V left the summing node at 0.59 V. The mirror diode is now level-shifted through an LVT
  follower.

Mirror ratio drifting with temperature
  The ``ring`` bench at tt showed 7.0 to 7.5% drift. The follower lifted the summing node to
  1.62 V when hot, which put the mirror in triode. A weaker follower (W 4 um) brought the drift
  to 2.7%.

Drift at the fast corner
  The ``ring`` bench at ff_cold and -40 C showed 9.4% drift. The offset reference was lowered
  from 0.75 to 0.545 of vdd and its transconductor widened to 40 um. Drift is now +6.2% at ss
  and -6.4% at ff, so a single temperature coefficient cannot centre it further.

Swing window at the slow corner
  The ``ring`` bench at ss_hot and 125 C gave 0.27 to 0.31 V of swing at high vctrl, where the
  PMOS trim carries most of the current and the gain falls. The cross-coupled pair and a finer
  reference divider fixed it, but the swing spread over corners (1.53:1) leaves under 1% of the
  0.35 to 0.55 V window at each end.

Start-up artefact in the ring bench
  A sign-off run at ff_cold and 125 C showed a band faster at 0.85 V than at 1.3 V. Crossings
  were counted from time zero while the ring was still starting. Periods are now taken after a
  settling time.

Narrow replica
  A replica scaled to one eighth gave 0.56 to 0.74 V of swing in the ``ring`` bench at tt,
  because narrow devices do not scale. It is back at one quarter.

Shorter input pair
  An input pair at L 0.2 um ran 30% faster, but the swing fell 12% and the ss drift rose to
  7.3%. It is back at L 0.3 um, twice the minimum, which also keeps flicker noise down.

Band held over temperature at the fast corner (met on the band choice only)
  The ``ring`` bench at ff_cold and -40 C chose band 4 for 1.2 GHz, with the target at 82% of
  its tuning. Held at 125 C, that band stops 4.9% short of 1.2 GHz, so a die locked cold would
  lose lock as it warms (row ``ring_held_band``). With the recentred V-to-I below, the bench now
  picks band 3 (target at 19% of its tuning) and the row reads 5.8 to 6.2%. Band 4 lost to band
  3 by only 2.2 points of position, and held at 125 C it would stop 5.0% short. The top of each
  band loses 9% from -40 to 125 C at ff while its bottom loses 2%, so a robust margin needs about
  1.6:1 of tuning against today's 1.32:1. Closer band steps alone leave -0.3% even at 1.06 a
  step.

Wider V-to-I range (attempt)
  RV 48, RR 12 and MR 20/1 in ``ring_vtoi`` gave 13.4 to 15.1% of held-band margin, but the
  greatest swing rose to 0.575 V at ff_cold and -40 C, the least swing fell to 0.343 V at ss_hot
  and 125 C, and bands 6 and 7 at 0.4 V ran too slowly for the ring bench's window at ss_hot and
  -40 C. It was reverted.

Swing floor at the slow corner
  The least swing at ss_hot and 125 C was 0.351 to 0.353 V (``ring`` bench), against the 0.37 V
  that leaves room for the drawn divider's load. The replica PMOS works near saturation at its
  drop of about 1 V while the ring's PMOS loads work in triode, so at high ``vctrl``, and at ss
  where the PMOS carries more of the load current, the replica overstated the ring's swing. A
  swing reference made independent of vdd with an LVT diode brought ss and ff to the same drop
  but raised drift to 8.05% at ss and 8.69% at ff (attempt 1). A wider V-to-I lowered the floor to
  0.343 V (attempt 2). Sinks at the swing reference mirrored from ``vbn`` or from a PMOS copy on
  ``vbp`` compressed the swing over ``vctrl`` but added more drop at ff, which left the least to
  greatest ratio at 0.643 to 0.686. The replica PMOS is now 9% over quarter scale (W 3.8 um), so
  the loop sets the ring's PMOS weaker as its share of the current grows, and the reference drop
  is 0.512 of vdd to hold the ceiling at ff_cold and -40 C. That alone raised ff_cold drift to
  8.07%, so the V-to-I's offset reference was lowered to 0.502 of vdd with RR at L 9.8 um and RV
  at L 75 um (1.25:1 of tail current). RR alone at L 15.6 um slowed the ring 10%, and RV at
  L 72 um cost the held band at ff_cold. The floor is now 0.381 V with drift 6.57% at ff_cold.

Slow swing loop after standby
  ``ring_settle`` at tt took 131 ns from ``en`` to within 0.05% of the final frequency. In
  standby ``vbp`` was parked at vdd, and the error amplifier (13 uA into about 0.8 pF) pulled it
  down for 90 to 150 ns with the ring stalled. The compensation capacitor is split, with one part
  kicked by an enable inverter so that ``vbp`` drops to about 0.3 vdd at once, the amplifier tail
  is four times wider, and its mirror is 8/1 so that it no longer compresses at that current.

V-to-I start-up
  The V-to-I mirror gate slewed on the follower's 10 uA after enable, and the ``vr`` tap was
  kicked above vdd through MR as ``sum`` rose. A capacitor from the mirror gate to ``enb`` drops
  it near its working level, and the divider units are half as long. That moved the ss drift to
  6.91%, which a trim of RR and the lower units recentred to +6.10% at ss and -6.30% at ff.

Settling held by the divider bias
  With the divider enabled together with the ring, ``ring_settle`` gave 66 ns at tt, 85 ns at
  ss_hot and 51 ns at ff_cold, and later the ``ring`` bench 16 to 58 ns (58 ns at tt and -40 C).
  A short copy of the ring bench's settling run, which gave the bench's figures at all six points,
  found the cause. In ``cml_div2`` the tail and clock-gate bias reached ``vbias`` only through an
  enable pass gate of W 0.42 um, which passes about 0.88 V with both devices below threshold
  (about 61 kOhm at tt and -40 C, 1.3 MOhm at ss and -40 C). The ring's common mode steps from
  1.8 to 1.52 V at enable, the 150 fF couplings carry the step onto that node, and the node held
  it for tens of ns (67, 36 and 18 mV high at 20, 40 and 60 ns, with the ring 868, 774 and 446 ppm
  slow). A pass gate of W 4 um fixed tt but not ss at -40 C (63.7 ns). The gates now hang on
  ``vbias`` directly, with the standby pull-down kept, and the ``ring`` bench settles in 18.9 to
  29.2 ns, with every divider row met.

Ring start-up after the divider fix (open)
  At 125 C the ring still takes 25 ns at tt and 29 ns at ss_hot to settle, against about 20 ns.
  There the current mirror of ``ring_vtoi`` overshoots (``vbn`` 0.16 to 0.29 V high for about
  4 ns), which collapses the swing replica, and ``vbp`` in ``ring_replica`` takes 15 to 20 ns to
  recover. A smaller gate-kick capacitor in ``ring_vtoi`` (11 to 7 um, 56.9 to 54.1 ns before the
  divider fix), a res_high_po in the mirror's gate (55.2 and 51.6 ns), the sum node held at vdd in
  standby with a 6.5 um kick (38 ns, but the ring settled 2.6% slower and took 107 to 121 ns when
  hot, because of the floating band plates) and a bias DAC output capacitor of 50 fF instead of
  0.5 pF (ss at 125 C from 29.0 to 25.8 ns) were tried in probe decks. The fix needs the swing
  loop and the V-to-I together, after the band plates have a defined level.

Floating plates of the switched-off band capacitors
  A probe of the ring bench's settling run found that the bottom plates of the switched-off band
  capacitors in ``ring_stage`` had no DC path, so each start left them where its transient pumped
  them: +0.64 V after the bench's enable edge at tt and -40 C, about -0.04 V when the ring started
  with its enable already high. A probe deck of the ring with its divider and buffer at ss_hot,
  band 1 and 1.0249 V ran at 1.2227 GHz started with its enable high and climbed 2 ppm/ns to
  1.2248 GHz at 675 ns, and at 1.2591 GHz started from standby (3.0% apart). At tt, band 2 and
  0.885 V the two starts gave 1.2215 and 1.2467 GHz (2.1%). With each off plate held at vdd
  through an ideal 1 MOhm both starts gave 1.29818 GHz at ss_hot within 10 ppm after 125 ns.

  A minimum PMOS from each plate to vdd, on while its band switch is off (attempt 1), stopped the
  ring at ss_hot (0.012 V of swing), because its 10 kOhm or so in series with each off leg loads
  the ring like a lossy half-on leg. Each plate is now tied to its own top plate by a minimum PMOS
  gated by the band bit, which leaves almost no signal across the tie. In the same probe both
  starts then gave 1.177052 GHz at ss_hot and 1.182029 GHz at tt, within 1 ppm. The off plates'
  junctions and wires now sit on the ring node, which moved every band 5 to 10% slower: with the
  tie alone, the held band at tt fell to 0.77% and 1.2 GHz sat at 17% of band 1 at 125 C
  (``ring`` bench at tt). Sweep-only copies of the ring bench at the six corner and temperature
  points then set the recentring. Band switches with two fingers on one drain at the plate gave
  a held band of 5.1% but raised ss_hot drift to 7.30% (attempt 2). MIM legs 10% smaller gave
  2.9% (attempt 3). Two-finger switches with legs 6% smaller put 0.6 GHz in band 6 at tt, where
  one pulse advanced the ring only 0.038 cycles at -40 C (attempt 4, ``ring`` bench at tt). The
  switches now have two fingers, legs 0 to 2 are 6% smaller and legs 3 and 4 6% larger than the
  1.2x grid, so 0.6 GHz stays in band 5 at tt. The restart shift (``restart_shift_ppm``), the
  ring's frequency settled after a standby against the same ring after 1 us of running from its
  operating point, is +1.8 and -14.6 ppm at tt and +21.9 and -3.7 ppm at ss_hot, at -40 and
  125 C, and -0.3 ppm at ff_cold and 125 C (``ring`` bench at each corner, schematic), against at
  most 300 ppm. The ff_cold run at -40 C did not finish.

Settling from standby in the analog top
  The ``model`` bench enables the ring and divider together from standby, with the bias up, at
  the 1.2 GHz point of its ring-level deck cut from the analog top. In its 45 ns run the ring
  settled within 0.05% only at ss, 1.71 V and -40 C (24.96 ns), so the bench gave no relock at
  any 125 C condition. Cause: the bias DAC drives the divider's ``vbias`` onto a held node that
  keeps rising until about 60 ns after ``en``, and the divider's load pulls the ring down 0.1 to
  0.3% as it does. Lengthened copies of the enable deck settled within 0.05% at about 60 to 65 ns
  at tt, 62 ns at ss_hot and 47 ns at ff_cold (design runs of 200 and 400 ns at each corner's own
  temperature, schematic).
  Fix: the enable run lasts 110 ns with its last 12 ns as the final window. Design runs of the
  model bench with it (schematic) give 54.6 ns at tt, 46.0 ns at tt and 125 C, 59.2 ns at ss_hot,
  84.5 ns at ss and -40 C, 35.3 ns at ff and 125 C and 44.3 ns at ff_cold, so the controller's
  CFG_SETTLE default went from 3 to 7 reference cycles (93 ns) and injection comes on after the
  measured settling. With 7 cycles the relock on the fitted blocks of ss at -40 C and of ff at
  125 C, replayed without ngspice, is 0.65 to 0.67 us and 0.63 us (model).

Random jitter set by the ring's bias (open)
  The first random-jitter estimates at tt and 1.2 GHz (schematic, from ``.noise`` at bias points
  and the ISF from charge kicks, through the fitted model) gave about 36 ps rms from 10 kHz to
  37.5 MHz for the ring and its bias alone, against 10 ps. The stage outputs give 4.8 ps and the
  tails 4.0 ps, and the bias network gives 36 ps. Short free runs with vbn or vbp moved by 10 mV
  at the stages show -7.5 GHz/V on vbn with vbp held and -6.7 GHz/V on vbp, while vctrl moves vbn
  by only 0.032 V/V through the V-to-I and vbp by -0.089 V/V through the swing replica. The
  flicker of the replica's copy of the stage and of the V-to-I's mirrors therefore moves the ring
  by about 700 Hz/rtHz at 1 MHz. The injection (beta 0.31) and the tracking loop remove only
  the noise below about 3.7 MHz, so 31 of the 36 ps fall between 1 and 10 MHz. Each attempt
  below reran the frequency-sensitivity runs and the bias ``.noise`` deck on a copy of the tt
  netlist (design runs, schematic), with the ring's ISF and stage noise kept.

  1. The replica's amplifier at four times the area (W and L doubled) gave 36.4 ps, so the
     amplifier is not the source.
  2. 10 pF on vbn gave 32.2 ps, because the replica's own noise on vbp remains. 2 pF on the taps
     of the replica's and the V-to-I's reference dividers gave 35.8 ps, so the dividers are not
     the source either.
  3. Exact copies at four times the current (every device at m = 4) of the replica's stage copy,
     of the V-to-I, and of both gave 28.8, 28.3 and 18.4 ps. Halving the bias noise costs four
     times their current, so 10 ps would need about 36 times, far past the 10 mW budget.

  None is kept, because each leaves the row far from its limit while it changes the ring's
  bias at every corner. Doubling W and L of the replica's stage copy or of the V-to-I's mirrors
  gave about 16 ps but moved vbp by 150 mV or the ring to 0.72 GHz. The fix is a bias with far
  less gain from its own devices to the ring's frequency, that is a V-to-I that carries most of
  the tail current from vctrl and a replica with long devices at the stage's current density,
  and it needs the bands re-centred at every corner.

  With the extracted kit cells and the ``nand3_4`` pulse the estimate at tt is 30.5 ps, 30.0 ps
  of it from the bias (``model`` bench design run), because the stronger injection removes more
  of the bias flicker below its corner.

Divider and bias DAC
--------------------

Clock devices used as tails
  Scratch sweeps at tt gave sensitivities of 0.24 to 0.42 V, improving only 1 to 2 dB for each
  1.5 times the current. With the clock transistors as the tails, the latch current followed the
  clock amplitude rather than the code. The clock pair now steers the current of a tail whose
  gate is vbias, which makes the failing edge steep.

Symmetric divider that never starts
  Without a reset a noiseless divider sat at outp = outn, and a failing divider collapsed to that
  balanced state instead of self-oscillating. Every bench pass releases ``rst`` after 2 ns, and
  the extractor counts an edge only beyond 0.1 V of differential output. In the loop, ``div_rst``
  from ``tspc_div`` does the same.

Code ratio at the ends of the DAC
  ``div_dac`` at three corners gave only 1.16 to 1.29 times the current from code 0 to 1 with a
  plain 1.6 ladder, because the divider current has a subthreshold floor. The bottom legs are now
  1.75 and 1.55 times and the top leg 1.85 times.

Code step under 3 dB in mismatch (open)
  The ``divider`` sign-off run at tt met the margin (4.4 dB) but two of five mismatch samples gave
  2.4 dB, and one code moved the sensitivity by 2.0 dB. The calibration keeps one code above the
  lowest good code, so its margin is one code step. The DAC ratio around the chosen codes has to
  grow.

Ring slower with the divider held
  A probe deck of the ring with its buffer and divider (plates tied, code 5, ``rst`` from a
  source) ran the ring 1055, 1331 and 621 ppm slower with ``rst`` high than dividing at tt,
  ss_hot and ff_cold, and it moved within 10 ns of each ``rst`` edge. The weak reset pull-downs
  on ``qm`` and ``outp`` fought the master's sense current in every sense phase and dragged those
  nodes below the CML low level (``qm`` 1.24 V on average against 1.59 V at tt), which pushed the
  conducting latch and sense devices toward triode and lowered the clock pair's drains (``holdm``
  0.92 against 1.02 V, ``senses`` 0.92 against 1.05 V). At the ring's clock inputs the held
  divider loaded each side by about 0.2 fF more at ss_hot. The reset is now a PMOS that pulls
  ``qmn`` up, so no conducting device leaves saturation, and ``qm`` and ``outp`` still come out low.
  Attempts in the same probe at ss_hot and code 5: a pull-up of W 1.5 um held the divider with
  -266 ppm but lost the state at code 7 at ss_hot and ff_cold. Pull-ups of W 0.42 to 1.5 um at
  L 0.5 to 2 um did not stop the divider, which kept dividing. A second pull-up on ``outn`` gave
  -229 ppm, keeping the ``qm`` pull-down -625 ppm and a shorter one -474 ppm, a device steering
  the master's sense current into ``qm`` -415 to -514 ppm and one clocked through the master's
  hold tail -240 to -309 ppm. A divider held by any of these loads the ring differently from a
  dividing one, because its nodes settle fully each cycle, and the difference grows with the
  code. With the final W 4 um pull-up (two fingers) the probe gives +24 and -176 ppm at tt
  (codes 4 and 5), +50, -278 and -626 ppm at ss_hot and +32, -68 and -1 ppm at ff_cold (codes 4,
  5 and 7). The loop bench's hold-shift deck, a ring-level deck of the analog top at the preset
  band, code and control voltage, run alone after the loop bench's preset search, gives +64.4 ppm
  at tt (band 2, code 4, 0.9638 V), +121.0 ppm at ss_hot (band 0, code 4, 0.6804 V) and
  +159.7 ppm at ff_cold (band 3, code 3, 0.7657 V), schematic, against at most 200 ppm. With the
  wider injection tail the ``loop`` bench gives +13.4, +97.7 and +94.8 ppm at tt, ss_hot and
  ff_cold (design runs, schematic).

Reset edge too fast for the solver
  The first ``div_reset`` run stopped with "timestep too small" at a 50 ps reset edge. The bench
  uses 200 ps edges on ``rst`` and ``en``.

Injection pulse and output buffer
---------------------------------

Slow first inverter in cml2cmos
  The first ``cml2cmos`` run at tt gave a 38% duty cycle and 300 ps delays, because series enable
  switches and a small inverter were driven by only 0.25 V. The series switches are gone, standby
  opens the self-bias instead, and the inverter is 2/6 um.

Delay that depended on frequency
  At ff_cold the ckr delay was 18 to 39 ps at 0.6 GHz against 121 ps at 1.2 GHz. The self-bias
  resistor's Miller effect put the high-pass corner near 0.5 GHz. The resistor is now L 60 um and
  the coupling capacitor 7 by 7 um.

Broken transistor bins
  Runs at ff_cold and tt stopped with "u0 not positive" and "Drout negative" for nfet_01v8 at W 5.5
  or 6 um with two or three fingers. Output devices use 4 um fingers. The ring bench met the same
  fault ("Pclm negative", W 6.5 um, two fingers) in an earlier netlist of the buffer.

Runt injection pulse
  The first ``inj_pulse`` run at tt gave a 0.76 V pulse with a three-inverter width chain, too
  narrow for the NAND and driver. A five-inverter chain gives about 115 ps.

Injection that hung on the common mode
  In the first closed loop the ring's period changed by at most 1 ps around each pulse, while
  ``ring_inject`` with an ideal 1.8 V pulse gave 0.02 to 0.04 cycles. The injection device
  drained into the stage's tail and competed with an input pair whose gates sit at the ring's
  common mode, and ``inj_pulse`` delivers only about 100 ps at a 1.6 V peak. The pulse now
  switches a current source of its own, mirrored from ``vbn`` at about 0.2 of the tail current,
  and a second leg from band 4 up raises it 1.57 times for the slow bands.

Injection device driven from the pulse (attempt)
  An LVT device with its source at vss, driven by the pulse, gave beta 0.51 at -40 C and 0.26 at
  125 C at tt. The tail current needed for 1.2 GHz rises when hot while that device's current
  falls. The mirror from ``vbn`` cancels the tail current.

Other injection attempts
  Band legs of long triode devices under one switch did not scale with the legs. An ``inv_4``
  driver behind the ``nand3_1`` collapsed the pulse to 37 ps and 1.0 V. A capacitor charged
  through the switch gave 0.03 cycles of advance against 0.06 of retard. Each was dropped.

Injection strength above its window (open)
  The ``ring`` bench gave beta 0.40 to 0.66 against the 0.3 to 0.45 that keeps the tracking
  bandwidth inside 0.5 to 2 MHz. The slope of the phase response at its stable zero is 9 to 12
  times its advance, so an advance of at least 0.04 cycles forces beta to about 0.4 at the
  weakest point, and beta followed the pulse width. Mirrored sources of W 6.5, 5.2/3.9, 4.9/3.6
  and 4.9/2.8 um were tried (attempts 1 to 4). The width chain itself is flat over temperature.
  The spread came from the pulse gate, whose 3-stack NMOS input is slower when hot and whose
  PMOS pull-up is slower when cold, so the pulse was 32% wider at -40 C than at 125 C at tt and
  42% wider at ss_hot. A slow pull-down (W 0.65 L 0.4 um) as the first stage of the chain gave a
  pulse flat over temperature (attempt 5), which showed that the ring takes more from a given
  pulse when cold, so the chain now makes the pulse narrower when cold. A starved stage fed from
  a two-diode bias in the cell stayed 30% slower at ss than at tt, a res_high_po RC stage spread
  1.5 times over corners, and the constant-gm bias current is lowest at ss and rises when hot,
  the wrong way for a starved delay, so none was used. Beta is now 0.37 to 0.49, with four of
  twelve points above 0.45 at -40 C, and the least advance is 0.0405 cycles. At those points beta
  is about 11.7 times the advance, so what is left needs a change in the ring stage, such as a
  smaller second injection leg or a different shape of phase response. At ss_hot and -40 C the
  pulse peaks at only 1.35 V.

  A Fourier fit of the phase response at the four failing points then showed why. The pull from
  ``outn`` is one-sided, so it also pulls the common mode down, and the response carries a mean
  retard of about -0.009 cycles, a quarter to a third of its fundamental, which lowers the advance
  and leaves the slope. Without the mean the slope would be 7.7 times the advance. About 14 of the
  21 fC that a pulse moved came from ``injs`` charging through the switch at the leading edge.
  Attempts at ff_cold, -40 C and 0.6 GHz in a copy of the ring bench: a wider pulse alone (163 to
  299 ps) gave a ratio of 11.0 (attempt 6). Switching the mirror at its source dipped ``vbn``
  10 mV a pulse and grew the mean retard to -0.039 (attempt 7). Steering the mirror to vdd between
  pulses left 0.001 cycles of advance (attempt 8). A 2 to 5 fF capacitor from ``inj`` to ``vbn``
  cancelled the mean but ``vbn`` took several ring cycles to recover (attempt 9). A sink steered
  between the outputs pulled the ring from 0.6 to 0.43 GHz (attempt 10). Switched PMOS devices from
  vdd to both stage-3 outputs, on during the pulse, lower the stage's load and cancel the mean,
  and are independent of the common mode. With a fixed kick and a 120 to 200 ps pulse, beta fell
  to 0.23 at ff_cold (attempt 11). A weak pair in every band and a stronger one from band 4 up, a
  mirror of W 4.7 um and a 92 to 136 ps pulse put beta at 0.317 to 0.397 at all twelve points with
  the least advance 0.043 and every other ring row met, but the least retard fell to 0.0394 at tt,
  -40 C and 0.6 GHz (attempt 12), and a band pair at L 0.18 um with a band leg of W 3.2 um fixed
  that point in a copy but left the ring bench unable to sample the response at two points
  (attempt 13). The pulse centre moves 26 to 45 ps later with these gates, so ``refd`` would need
  its trim again. None of these is in the design yet, because the retard row is met today.
  Above an advance of about 0.055 cycles the bench's test pulses pull the ring toward lock and
  bunch, which caps the strength that the bench can measure.

  The tapered pulse driver and the analog top's 4 fF on ``inj`` then raised beta to 0.466 to 0.534
  at 0.6 GHz and 0.419 to 0.447 at 1.2 GHz, with the injection switch at W 2 um (``ring`` bench at
  tt and ss_hot, schematic). The least advance fell to 0.0359 cycles at ss_hot, -40 C and 1.2 GHz,
  where beta is 0.339, so the advance row is missed there. In a copy of the bench's injection run a
  switch of W 1.4 um took tt, -40 C and 0.6 GHz from beta 0.534 to 0.447 and left ss_hot, -40 C
  and 1.2 GHz at 0.0358 cycles, because the narrower switch limits the two-leg current of bands 4
  and up. The switch is now W 1.2 um (attempt 14), which gives beta 0.403 to 0.448 at tt, 0.350
  to 0.470 at ss_hot and 0.377 to 0.383 at ff_cold and 125 C (``ring`` bench, schematic, ff_cold
  at -40 C not run). The least advance is still 0.0353 cycles at ss_hot, -40 C and 1.2 GHz, the least retard is 0.0403 cycles there, and
  the advance at ff_cold, 125 C and 0.6 GHz fell to 0.0391 cycles (beta 0.383), so W 1.2 um is
  too narrow there. The W 2 um switch was not run at ff_cold. Meeting both rows needs more
  injection at 1.2 GHz with slow devices and cold than at 0.6 GHz, which a switch width cannot
  give.

  The injection tail ``MJI`` sets the current of bands 0 to 3 and ``MJL`` adds to it from band 4
  up, so the tail is now W 6 um and the second leg W 1.7 um, with the switch at W 1.4 um
  (attempt 15). Copies of the bench's injection run (schematic) gave a least advance of 0.0419
  cycles at ss_hot, -40 C and 1.2 GHz (0.0404 with W 5.8 and 1.9 um, 0.0424 with W 6.2 and
  1.5 um) and 0.0425 at ff_cold, 125 C and 0.6 GHz, and beta 0.489 at ss_hot, 125 C and 0.6 GHz,
  0.508 at tt, -40 C and 1.2 GHz and 0.506 at 0.6 GHz there, and 0.472 at ff_cold, -40 C and
  1.2 GHz. In the closed loop, the tapered driver put the injection correction at -6.78 ps at tt
  and +7.45 ps at ss_hot, and the deterministic jitter at 14.1 and 18.3 ps (``loop`` bench with the
  W 1.2 um switch, schematic; -0.63 ps and 9.97 ps at ff_cold), so the correction row was missed
  at two corners and the jitter row at one, because the stronger pulse in the analog top moves
  the injection's neutral point against the ``refd`` replica by different amounts at each corner. The pulse driver is therefore
  back to the single ``inv_2``, and the ring bench has no load on ``inj`` again, so its pulse
  (86 ps and 1.65 V at tt) is stronger than the analog top's; the tail and switch widths stay.
  With that pulse the ``ring`` bench (schematic, design runs at the three corners) gave a least
  advance of 0.0394 cycles at ff_cold, 125 C and 0.6 GHz and 0.0400 at -40 C, so the second leg
  is now W 2.6 um: copies of the bench's injection run give 0.0422 and 0.0417 there (0.0412 and
  0.0400 with the switch at W 1.6 um instead). At 1.2 GHz, where the second leg is off, the bench
  gives advance 0.0463 to 0.0534 and beta 0.404 to 0.513 over the corners and both temperature
  ends; at 0.6 GHz the copies give advance 0.0417 to 0.0485 and beta 0.388 to 0.523 at five of
  the six points (tt at 125 C was not copied).

  At ss_hot, -40 C and 0.6 GHz the phase response steps by about 0.04 cycles near phase 0.47. The
  bench's five-harmonic fit does not follow the step (0.0058 cycles rms against 0.002), so that
  point gives no injection figures, with the switch at W 2 um as at W 1.2 um. Its raw jumps reach
  +0.045 and -0.057 cycles.
  With the single ``inv_2`` driver, the tail at W 6 um and the leg at W 1.7 or 2.6 um the point
  fits again (``ring`` bench at ss_hot and a copy of its injection run).

  With the extracted kit cells and the ``nand3_4`` pulse driver the ``ring`` bench gives beta 0.42
  to 0.57, with the least advance 0.045 and the least retard 0.050 cycles, both at ff_cold, 125 C
  and 0.6 GHz (design runs at the three corners and both temperature ends).

Pulse cut by the analog top's wire load on inj
  In the ``model`` bench's ring-level decks, which carry the analog top's estimated wire loads,
  ``inj_pulse`` gives a 60 ps pulse peaking at 1.17 V at tt and 27 C, and the phase response gives
  beta 0.25 to 0.29 with 0.022 to 0.029 cycles of advance at 0.6 and 1.2 GHz over five runs (0.20
  and 0.21 at ss_hot, 0.16 and 0.17 at ss, 1.71 V and -40 C). The ``ring``
  bench at the same corner and temperature (``signoff sim`` with ``--at temp=27``) gives 86 ps,
  1.65 V, beta 0.42 and 0.042 cycles. The ring bench has no top-level load on ``inj``, and a copy
  of the model bench's deck without the top's 4 fF on ``inj`` gives back 86 ps and 1.65 V. The
  ``nand3_1`` output is low for only about 120 ps, so the ``inv_2`` driver is still rising when it
  turns off, and a few fF take a third of the pulse. The ``align`` bench's slopes of 0.22 to 0.35
  in the whole top agree. A switch gate driven through ``inv_1``, ``inv_2`` and ``inv_4`` in a
  taper, with the replica's driver in step, gave 81 ps and 1.77 V at -40 C and 88 ps and 1.81 V
  at 125 C into the running ring with the top's 4 fF on ``inj`` (``inj_pulse`` design bench at
  tt, 72 ps and 1.49 V at -40 C with 4 fF more), but it moved the injection's neutral point
  against ``refd`` in the closed loop (see "Injection strength above its window"), so it is not
  in the design. The taper needs the replica trimmed again in the loop.

  With the kit cells extracted from their layouts this pulse was weaker still, and the driver is
  now a ``nand3_4`` and an ``inv_4`` (see "Kit cells simulated without their junctions and
  wiring").

Kit cells simulated without their junctions and wiring
  Every bench simulated the kit cells from the kit's plain netlists, which carry no junction
  areas and none of the cells' own wiring. With the cells extracted from the kit's layouts
  (``make netlist``, ``nemtrak/kit_cells.py``) the ``nand3_1`` and ``inv_2`` pulse reached 1.01 V on
  ``inj`` in the analog top at tt and stayed under half the supply at ss_hot. Beta in the analog
  top fell to 0.224 and 0.225 at tt, and the tracking bandwidth rose to 1.85 to 2.21 MHz against
  2 (``model`` bench design run at tt). At ss_hot the ``loop`` bench's injection-only run found
  ``fb`` whole ring periods from ``refd``, and a copy of its closed loop at the preset control
  voltage, released after 16 edges of injection alone, gave a first ``fb`` 683 ps late, 110.7 ps
  of deterministic jitter and -871 ppm (design runs). The pulse left the gate pair after about
  120 ps while the driver was still charging the switch gate, so the cells' own few fF decided
  how far the switch turned on, and the ring locked later than ``refd`` assumed. The same
  extraction moved the release in ``tspc_div`` and the PFD's standing current (see "Refd sample
  missed with the extracted kit cells" and "Standing current of the tracking gear").

  The pulse gate is now a ``nand3_4`` behind an ``inv_4`` input buffer, the driver an ``inv_4``,
  the width chain ends in an ``inv_2``, and its slow pull-down is W 4.2 L 0.6 um. The replica's
  gate and driver follow into a dummy switch gate of the switch's own width and a MIM equal to the
  top's wire on ``inj``, and its chain is one inverter pair shorter with five loads on ``t1a``. The
  ``model`` bench gives beta 0.46 and 0.44 at tt, 0.37 and 0.33 at ss_hot and 0.46 and 0.50 at
  ff_cold at 0.6 and 1.2 GHz in the analog top (design runs). Attempts, all with the extracted
  cells, at tt, ss_hot and ff_cold in the analog top unless named: a ``nand3_1``, ``inv_1``,
  ``inv_2``, ``inv_4`` taper collapsed the pulse to 0.68 V at tt; ``nand3_2`` and ``inv_4`` gave
  beta 0.57 and 0.55 at tt and with the pull-down at W 0.85 um 0.47/0.48, 0.40/0.35 and 0.56/0.50;
  a switch of W 2 um took ff_cold to 0.60 to 0.64; the ``nand3_4`` driver with the pull-down at
  W 3.9, 4.6, 5.5 and 6.5 um gave 0.45 to 0.56 at ff_cold and fell to 0.30 at ss_hot at the wider
  ones. Beta stays above 0.45 at ff_cold, where it is about 10.8 times the ring bench's advance,
  so the advance row fixes its floor there.

Ring bench injection traps
  Test pulses at a fixed slip, and again at golden-ratio offsets, locked the ring into repeating
  patterns, so the pulses now take van der Corput offsets. A straight line through the pulses
  nearest the zero read beta 10 to 20% low, so the phase response is fitted with five harmonics.
  At ff_cold and 125 C the 40 pulses still bunched and left 0.28 of the cycle unsampled, so that
  run prints no 1.2 GHz injection figures. A post script that failed voided every figure of its
  run, so it now leaves out only what it cannot measure.

Replica from a CML copy (attempt)
  A ``refd`` replica built from copies of the pulse gate, a ``cml2cmos`` stage fed by a CML
  stage from ``ibias`` and the fb flop tracked its pieces within 22 to 32 ps, but its stand-in
  for the ring's lock point was kit-cell delay and moved +140 ps at ss_hot and -90 ps at ff_cold
  against a lock point that is a fixed time at 1.2 GHz. A ``cml2cmos`` copy driven at the
  reference rate toggles on its own 2.5 to 2.9 ns after each edge, because its input is AC
  coupled, so it needed a 7-stage kit oscillator to keep it switching, at about 1.5 mW and a bias
  output of its own. It was not taken into the design.

Clock from the rising crossing
  Injection locks the ring's rising crossing 0.04 to 0.07 cycles ahead of the pulse centre. An
  earlier run with the clock on that crossing and the replica trimmed so that the first ``fb``
  landed 20 ps from ``refd`` rang at tt with about 300 ps of phase swing, and the clock was moved
  to the falling crossing. That run was not repeated in the present tree. With the falling
  crossing the replica would have to copy half a ring period, which changes with N (see "Clock
  half a period from the lock point"), so the clock is now on the rising crossing.

Replica delay that does not track (open)
  ``inj_pulse`` at the corners put ``refd`` 8 ps late at tt, 37 ps at ss_hot and 13 ps at ff_cold
  against the CML-to-CMOS path that it copied. Probes of the loop deck at 1.2 GHz now give the
  pieces. The ring's crossing to ``ckr`` takes 199, 253 and 303 ps at ff_cold, tt and ss_hot,
  the replica's inverters 213, 264 and 348 ps, so the inverters slow by 1.32 times at ss_hot
  against 1.20 for the CML-to-CMOS stage. The replica flop drives the refd gates of ``pfd`` and
  ``tspc_div`` and was 23 to 34 ps slower than the ``fb`` flop, so ``fb`` now drives copies of
  the ``tspc_div`` gates. A stage of res_high_po and MIM between inverters slowed by 1.33 times at
  ss_hot, no better than the inverters, and was not used. The replica is trimmed against the
  closed loop by its inverter pairs and by loads on ``t1a``, and what is left shows as the
  injection's correction in the ``loop`` bench.

  With the extracted kit cells and the ``nand3_4`` pulse, the ``align`` bench without mismatch
  puts ``fb`` +0.7, -51.0 and +3.1 ps after ``refd`` at the injection's neutral point at tt,
  ss_hot and ff_cold, so at ss_hot the locked loop holds the ring detuned and each pulse corrects
  27.1 ps, and the deterministic jitter there is 25.7 ps against 15 (``loop`` bench design run).
  The chain alone slows 1.36 times from tt to ss_hot and the kit flop's clock-to-Q 1.48 times,
  against about 1.15 that would centre all three corners. Attempts: whole inverter pairs and one
  to six loads on ``t1a`` moved the three corners together (six loads -11.5, -70, -2.6 ps; one pair
  more -72, about -130, -52 ps; two loads with a pair less +52, +35, +45 ps); custom inverter
  chains of standard-Vt, LVT and ``cml2cmos``-like devices slowed 1.33 to 1.45 times, and a
  res_high_po into MIM 1.42 times, in a deck of the cell alone; a res_xhigh_po delay, whose
  negative temperature coefficient cancels the slow corner, gave +7.3 ps at ff_cold but its deck
  stopped on a singular matrix at tt and ss_hot, and that resistor is not among the design's
  passives. Not mended.

TSPC divider
------------

First feedback edge a ring period early
  The behavioural loop released the divider one ring period short, with two retiming flops on
  ``ckr``. The transistor divider has a third flop on ``ckr``, and its first ``fb`` lands
  N ring periods after the ``refd`` edge that released it (``tspc_div`` bench, 12 to 18 ps from
  ``refd`` at every corner).

Slow falling edge in the retiming flops
  A timing run of the second retiming flop needed 80 ps of setup for falling data at tt and 90 ps
  at ss_hot. The input and output devices of both retiming flops were widened.

Falling-edge setup at the slow corner
  At ss_hot with a 1.2 GHz ring, the falling data edge into the ``ckr`` retiming flop missed setup
  by 6 ps. The retiming flop's clock is now buffered from ``ckr`` by two small inverters, which
  delay it by about 120 ps at ss_hot and buy that much setup (``retime`` bench).

First divider edges lost after a long reset
  The ``loop`` bench at tt put the first ``fb`` 3.3 ns, four ring periods, after its ``refd``.
  With ``cml_div2`` held in reset for the whole of ``div_hold``, the AC-coupled ``cml2cmos`` behind
  it drifted to its trip point, toggled on its own, and lost the first two divider edges after
  the release, so the counter started two divided periods late. The divider's weak reset also
  pulled ``outp`` to 0.1 V, and the ring ran up to 1.2% away from its running-divider frequency
  while the divider was held. ``tspc_div`` now releases the divider on the first ``refd`` edge
  after ``div_hold`` and the counter and PFD one reference cycle later, so the divider buffer has
  settled and the divider's phase against ``ckr`` is fixed by the N ring periods between the two
  releases. A stronger reset to the tail (W 2 um) did not stop the buffer from losing edges
  (attempt), and a short reset pulse at the release left the divider running through it.

Counter released a reference edge early at the slow corner
  The ``tspc_div`` design bench, run at the crossings with its release measurements, released the
  counter on the first ``refd`` edge after ``hold`` instead of the second at 1.2 GHz with ss
  devices (ss_hot, ss_cold and ss_lowrc), so the first ``fb`` landed two ring periods (1684 to
  1689 ps) after its ``refd``. The ``refd`` sample flop, a kit ``dfsbp_1``, took a rising ``refd``
  into its slave only about 60 ps after ``ckr`` had fallen again, so the slave fell back and the
  capture took three ``ckr`` cycles, and ``run`` followed ``arm`` a ``refd`` edge early. The
  ``loop`` bench at ss_hot passed because ``cml2cmos`` gives ``ckr`` a longer high phase than the
  bench's inverters (383 ps). The sample is now a ``dfrbp_1`` cleared in ``hold`` on the inverted
  ``refd``, and ``fb`` drives a copy of the new inverter. The first ``fb`` then lands 20 ps after
  its ``refd`` at ss_cold at every N and both frequencies.

Counter release at fast devices, hot and low supply
  At ff devices, 125 C and 1.71 V the counter was released on the right edge, but the first
  ``fb`` came four ring periods late at 1.2 GHz (+3350 ps, and -3317 ps at N = 8) and at 0.6 GHz
  (``tspc_div`` bench, crossings run). The release came while ``ck`` was high, and at tt the
  counter's first two stages both took a count in the 110 ps before ``ck`` fell. At ff_hot_low the
  second stage's output was left at 1.09 V when ``ck`` fell, so the counter started from 0
  instead of 2. The counter is now released by a ``ck`` falling-edge flop (``XC``), so that no
  stage takes a partial count, and its reset count is 3 instead of 1 (below).

Divider phase against ckr after the release
  The ``release`` bench, with ``ckr`` and ``ck`` from ``cml2cmos`` behind the real ``cml_div2``,
  put the first ``fb`` of the tree before this change one ring period late (+1667 ps) at tt and
  0.6 GHz for N = 8 and 16, and on its ``refd`` at 1.2 GHz. ``cml_div2`` restarts on a ring
  edge that depends on where ``div_rst`` falls in the ring cycle, so ``ck`` rises after even
  ``ckr`` edges at one frequency and after odd ones at the other. The ``tspc_div`` bench did not
  show it, because its divide-by-2 is a kit flop on ``ckr``. Counting the edges of that run, a
  release in the low phase of ``ck`` alone would have put 1.2 GHz on its ``refd`` and 0.6 GHz
  one ring period early (not simulated). A copy of the terminal retiming flop now toggles on
  every ``ck`` rise, and a copy of ``R2`` retimes it onto ``ckr_retime`` with the margin of
  ``pulse``. ``run`` rises one ring period after a retimed ``ck`` rise, so that it reaches ``XC``
  in the low phase of ``ck`` and the counter's first count comes two ``ck`` periods after that
  rise. When ``run`` had to wait a ring period for a retimed rise (``late``), the pulse skips the
  delay flop ``R3``. The ``release`` bench then gives -1.0 to +2.7 ps at tt, ss_hot and ff_cold,
  both supply ends and both temperature ends, and the ``retime`` bench keeps its setup.

Release flags too slow at the slow corner
  The first build of that logic used kit flops on ``ckr`` for ``run``, ``late`` and the last
  phase sample, and three TSPC flops on ``ckr_retime`` behind its original buffer. The
  ``release`` bench at ss_hot, 125 C and 1.71 V, and with the ss_hot models at -40 C and 1.71 V,
  put the first ``fb`` one ring period early or late at 1.2 GHz (-835, +833 and -840 ps).
  ``ckr_retime`` came 460 ps after ``ckr``, the phase change reached the flags 10 ps before their
  edge, and ``late`` was set together with ``run``. The flags and the last phase sample are now
  small TSPC flops on ``ckr_retime``, its buffer is four times wider, and ``late`` is decided a
  ring period later from a delayed ``ready``.

Refd sample missed with the extracted kit cells
  Once the kit cells were simulated from their layouts, the ``release`` bench put the first
  ``fb`` one ring period late at 1.2 GHz with ss devices and 1.71 V (+835 ps at 125 C), and at
  -40 C found no ``fb`` in its window for N = 8. ``refd`` leaves its kit flop 620 ps after ``ckr``
  at 125 C and 658 ps at -40 C (376 and 389 ps with the plain netlists), and ``XG`` adds 250 ps,
  so ``ready_next`` reached the ready flop 38 and 60 ps after the next ``ckr`` edge. ``ready`` was
  then set a ``ckr`` edge later, only because ``refd_last_b`` fell too slowly to stop it. A small
  TSPC flop on ``ckr_retime`` now takes ``ready_next`` (``ready_early``), with 61 to 71 ps of
  margin at ss and 1.71 V, ``XR`` sets ``ready`` from it on the next ``ckr`` edge, and ``fb`` has one
  flop on ``ckr`` instead of two. The ``release`` bench then gives -1.9 to +2.3 ps at tt, ss_hot
  and ff_cold, both supply ends and both temperature ends. The counter can now start a ``ck``
  period later, so the ``retime`` bench runs to 60 ns to keep its third divided cycle.

  Taking ``ready`` straight from the TSPC flop, with ``XR`` removed, set ``run`` a ring period
  early at ss_hot, 125 C and 1.71 V (-832 ps). ``ready`` rose while ``toggled`` was still high for
  the edge before, and the run flop took the short pulse on ``run_next`` (attempt). A run flop
  with its input PMOS doubled took the pulse correctly, but its first node reached only 1.3 V by
  the clock edge (attempt).

PFD, charge pump and loop filter
--------------------------------

Pump mismatch
  The first ``cp`` runs at tt gave 6 to 14% mismatch. Plain L 0.5 and 1 um sources had too much
  output conductance. Wide-swing cascodes on every mirror give under 0.5% at tt.

Mirror in another model bin
  The acquisition down current was 5 to 9% low at tt. The model picks its parameters by total
  width, and the 5 um device fell in another bin than the 7 um reference. Every NMOS mirror device
  is now at least 7.5 um wide (L 1.5 um).

Skew between complementary drives
  A one-inverter skew between UP and UPB gave 20 fC a cycle in ``cp`` runs at tt. Each pair is now
  driven from a flop's Q and Q_N through one inverter each.

Standby leakage
  ``vctrl_leakage`` at ff, 1.89 V and 125 C gave 6 to 9 nA with DN held, through the drain
  junctions of the wide cascodes. Switches in series with the outputs bring it to 0.8 nA.

Net charge at zero phase offset
  With those series switches, ``pfd`` at tt gave -9.7 fC a cycle at zero offset, a 39 ps lock-point
  offset. The source nodes stepped by the switch drop at every steering event. Matching switches
  in the dummy paths, a longer dummy follower (its 58 mV offset at 0.4 V gave +14 fC) and NMOS
  cascodes at a third of their width bring tt under 2.5 fC at 0.4 to 1.3 V.

Pump bias lost at enable
  The new ``pump`` bench at tt, with the real filter and ``ring_vtoi`` on ``vctrl``, gave -100%
  gain error and -0.4 to -0.6 uA of standing current. ``cp_en`` pulled the bias lines off, and
  the cascode bias took over 100 ns to recover after enable. The bias now stays up, and ``cp_en``
  switches only the outputs.

Cascode bias resting at zero current
  ``cp`` at ss_hot in acquisition gave 0.5 nA up and 9 nA down. The self-biased cascode loop had
  settled with no current. A W 0.5 um, L 20 um PMOS feeds about 0.5 uA into the cascode diode.

Follower pulled down by one-sided pulses
  With a 40 uA tail, a 1 ns one-sided pulse at 420 uA pulled the dummy node down about 0.4 V,
  and the next event shared that charge with ``vctrl`` (-13% gain at tt). A 120 uA tail and a
  shorter input filter recover it within a cycle.

Held switch leaking once the bias stays up
  ``vctrl_leakage`` gave 0.6 to 4.9 uA with UP held. In standby the output side is now tied to
  the dummy node, which gives 0.2 nA in every held state.

Follower offset
  The follower sat 3 to 6 mV above ``vctrl`` at 0.85 V because its pair ran at unequal drain
  voltages. The balance leg now sinks 3 uA more, which gives 0 to 4.5 mV.

Standing current of the tracking gear
  The ``pump`` bench gave 96 nA at tt, 415 nA at ss_hot and 549 nA at ff_cold in the tracking
  gear. Neither switch of a pair conducted between edges, the down switch turned on only near the
  top of ``dn``, and the charge followed the edge shapes. Transmission-gate enable switches,
  make-before-break on the down pair, break-before-make on the up pair, more trim loads on ``dn``
  and ``inv_4`` drivers each made it worse or only moved it. Switches at the source drains with a
  cascode in each branch needed about 0.35 V more headroom, inverters on the down pair alone gave
  -8.5 fC a cycle, and one steering pair shared by both gears left 195 nA in acquisition. Every
  steering gate now turns on with its ``pfd`` input and off about 100 ps later, each gear has its
  own pair and output switches, and the acquisition pair uses 2 and 1 um switches. This gives
  -59, -38 and -32 nA at tt, ss_hot and ff_cold. A longer overlap adds down charge, about 2 fC a
  cycle per delay-inverter step, so the delay inverters (1.3/0.65 um) set the centre and need
  re-centring once the pump is drawn. One-sided pulses pull the dummy 0.3 V and cost about 5% of
  the gain, so the tracking sources give 440 uA.

  With the kit cells extracted from their layouts, the same pump gave +138, +73 and +205 nA at
  tt, ss_hot and ff_cold. Each trim inverter on ``dn`` removes 28 nA at tt and 117 nA at ss_hot
  but adds 48 nA at ff_cold, so those loads could not centre it. Each inverter input on ``upb``
  removes 63, 105 and 30 nA. The two trim inverters on ``dn`` are gone and three inverter inputs
  load ``upb``, which gives -3.5, -3.1 and +6.0 nA. Under 1 fF of estimated wire load on ``dn``
  and ``upb`` moved ff_cold by 23 nA, so the trim must be re-centred once the PFD is drawn.

Long PFD reset and wide lock window (open)
  The reset pulse is 320 ps at tt against the plan's 200 ps. The kit flip-flop's own reset path
  takes about 250 ps, and the heavier up drivers added 14 ps. With the kit cells extracted from
  their layouts the ``pfd`` design bench gives a 495 ps reset pulse and a lock window of -137 to
  +162 ps at tt against -91 to +108 ps with the plain netlists, because the flops' setup and the
  window delays grew. The pump rows hold with both. The window still fails a divider that slips a
  ring period (833 ps at 1.2 GHz) and is not trimmed back to 100 ps yet.

Stale UP after ``div_hold``
  In the behavioural loop with the reference shifted 200 ps late, the PFD kept UP set from the
  ``refd`` edges seen while the divider was held, paired it with the first ``fb`` edge and stayed
  a reference cycle off, because injection pins the ring (36.7 ps of jitter, -229 ppm). The PFD
  flops are now reset by ``div_rst``.

Preset slower than the Reset step
  Presetting the filter from 0 V to within 10 mV of 0.85 V took 5.0 us in ``loop_filter`` at tt,
  because C1 charged through the 17 kOhm resistor, and 2.4 to 4.5 us once the gear switch also
  closed during preset, because the vpreset source was 11.5 to 16 kOhm. The vpreset divider is
  now 2.0 to 2.7 kOhm, at about 240 uA, and C1 has a preset switch of its own. The ``pump`` bench
  gives 0.60, 0.82 and 0.44 us at tt, ss_hot and ff_cold.

Tracking bandwidth limited by the pump
  With C1 fixed at 47 pF, the lowest tracking bandwidth is set by the pump current and hardly by
  R. At 250 uA it stayed near 0.56 MHz. The tracking pump gives 290 uA, and R in the tracking gear
  is about 1 kOhm.

Standing current at the loop's own control voltage (open)
  The ``model`` bench runs the pump at the control voltage of the 1.2 GHz point, where the
  ``pump`` bench holds the 0.85 V preset. At ss_hot that point is 1.024 V, and there the tracking
  gear leaves +5.2 to +5.6 fC a cycle at zero offset in every repeated cycle, +402 nA, against
  -38 nA at 0.85 V in the pump bench and -45 nA at tt's 0.883 V. With 437 uA that is a static
  offset of about 12 ps. Copies of the ``pump`` bench with the filter preset to other levels
  give +61, +183 and +22 nA at 0.6 V and +433, +295 and +262 nA at 1.1 V at tt, ss_hot and
  ff_cold in the tracking gear. Not mended.

Tracking bandwidth above 2 MHz with the weak pulse
  The ``model`` bench gives a tracking bandwidth of 1.75 to 2.19 MHz at ss_hot, 2.19 MHz at N = 8,
  against at most 2 MHz, and 1.55 to 1.72 MHz at tt. The tracking gear was sized for beta 0.3 to
  0.45, while in the analog top the pulse gives beta 0.20 and 0.21 at ss_hot and 0.27 and 0.29 at
  tt (see "Pulse cut by the analog top's wire load on inj"). A weaker pulse moves the injection's
  pole toward the free-running ring's integrator and raises the loop gain. At ff, 1.71 V and
  125 C beta is 0.30 and 0.39, but the tracking pump gives 545 to 552 uA, 30% above its 420 uA,
  and the bandwidth reaches 2.14 MHz at N = 8. A pulse inside the beta window, or a lower tracking
  current at the low N, would bring both back. After the band plates were tied, the injection tail
  widened and the tracking resistor shortened (see "Pull-in at tt after the wider injection
  tail"), design runs give 1.70 to 2.54 MHz at ss_hot and 1.61 to 2.27 MHz at ss, 1.71 V and
  -40 C, with beta 0.17 to 0.19 at both.

  The ``nand3_4`` pulse driver (see "Kit cells simulated without their junctions and wiring")
  raised beta in the analog top to 0.33 to 0.50, and the bandwidth fell to 0.81 to 1.09 MHz,
  with the pull-in from 5 mV at 44 to 53 cycles against 40 (``model`` bench design runs). C1 at
  31.5 pF gave 1.13 to 1.67 MHz and 31 to 36 cycles, but 2.20 MHz at ff, 1.71 V and 125 C, where
  the bias current and the pump rise about 40%. C1 is now 7 x 4.95 pF (34.6 pF), which gives 1.11
  to 1.51 MHz at the corners, 1.62 to 1.97 MHz at ff, 1.71 V and 125 C, 0.94 to 1.37 MHz at ss,
  1.71 V and -40 C, and a pull-in of 34 to 39 cycles (design runs). A lower tracking resistance
  raised both ends together in the fitted model, so only the spread of the bias current over the
  corners would widen this window.

Pull-in at tt after the wider injection tail
  The ``model`` bench in the CI run of the tree with the wider injection tail gave a pull-in of
  41 cycles at tt for N = 16 against at most 40 (35 to 38 for N = 8 to 14; 37 for N = 16 and 38 at
  worst before the change). The tail raised beta in the analog top at 1.2 GHz from 0.27 to 0.31,
  and injection turns the tracking loop's integrator into a pole at 1 - beta, so the least
  bandwidth fell from 1.44 to 1.20 MHz, at N = 16. The tail is there because the ``ring`` bench's
  pulse, with no wire load on ``inj``, needs it for 0.04 cycles of advance at ss_hot, -40 C and
  1.2 GHz, while the analog top's pulse is cut by that load.

  The model, run again on the CI run's fitted blocks with the tracking current, C1 and the
  tracking resistance scaled one at a time, showed that more current or less C1 buys pull-in only
  with more bandwidth everywhere (10% more current: 38 cycles at tt, 2.83 MHz at ss_hot against
  2.55; 10% less C1: 37 cycles, 2.81 MHz), while a smaller tracking resistance speeds the pull-in
  and leaves the greatest bandwidth where it was (0.8 times: 39 cycles, 2.53 MHz at ss_hot,
  1.95 MHz at ff, 1.71 V and 125 C). The loop is then less overdamped and its slow pole moves up;
  its least phase margin falls from 90 to 86 deg at tt and from 83 to 79 deg at ss_hot.
  Fix: ``RKEEP`` from L 7.1 to 5.4 um, 0.83 kOhm in the tracking gear at tt with the switch
  (1.03 before). The ``model`` bench then gives 39 cycles at tt, 35 at ss_hot and 38 at ff_cold,
  1.24 to 1.68 MHz at tt and 1.58 to 1.94 MHz at ff, 1.71 V and 125 C (design runs, schematic).
  At -40 C the pull-in at N = 16 is 41 cycles at tt and at ss, 1.71 V, where no row judges it.

No model figures at ff_cold
  In the CI run of the same tree the ``model`` bench at ff_cold printed beta at 1.2 GHz but none at
  0.6 GHz, and so no bandwidth, phase margin or pull-in, which failed those rows there. Read from
  the run's injection record: the 24 test pulses, planned from the ring's band curve to land on a
  van der Corput sequence of phases, each landed 0.028 cycles later in the ring's cycle than the
  one before, because the ring ran 0.32% under the band curve's frequency 12 cycles after its
  start and each pulse moved it by 0.007 cycles on average. The phases bunched and left 0.170
  cycles of the cycle without a pulse, over the fit's 0.16. At tt the same run left 0.158.
  Fix: where the pulses leave a wider gap, the bench measures that drift from the ring's own count
  of cycles between pulses, runs the injection again with the drift taken out pulse by pulse, and
  fits the pulses of both runs. At ff_cold and at tt, -40 C the second run was needed, and the
  bench then gives beta 0.37 and 0.34 at ff_cold (design runs).

Tracking loop at slow devices and -40 C
  At ss, 1.71 V and -40 C the ``model`` bench measures 9.16 kOhm in the tracking gear at the
  1.2 GHz control voltage, a tracking pump of 301 to 319 uA and beta 0.16 and 0.17, and the model
  gives a tracking bandwidth of 12.3 to 12.5 MHz at N = 8, 10 and 16, 46.4 deg of phase margin at
  N = 16 and a pull-in of 100 cycles from 5 mV. This is the gear switch of Crossings, "Tracking gear
  at ss_cold". Mended by the gear switch below C1 (next note): the CI run of the tree with
  the band plates tied gave 1.56 to 2.23 MHz and 83 deg there. The bandwidth above 2 MHz is that
  of the weak pulse (above).

Tracking gear at slow devices and cold
  ``loop_filter`` at ss_cold (crossings run) left 8.7 kOhm in the tracking gear against about
  1 kOhm, because both halves of the transmission gate across R were nearly off at 0.85 V with
  slow devices at -40 C and 1.71 V. R now sits below C1, and the gear switch and a new switch
  that grounds C1 in preset are NMOS devices with their source at ``vss``, which the control
  voltage no longer touches. ``loop_filter`` gives 0.86 to 1.26 kOhm in the tracking gear and
  14.2 to 20.3 kOhm in acquisition at the three corners and four crossings, the same within
  0.1% at 0.4, 0.85 and 1.3 V. The spread is that of res_high_po over its corners. The preset
  switch now sits on ``vctrl`` and presets C1 and C2 together.

Bias generator
--------------

Transistor size with no valid model
  At ss, nfet and pfet devices of W 0.42 um and L 20 um stopped the operating point with "Pclm is
  not positive". The weak devices are W 0.5 um.

Floating nodes in a stack of long devices
  In a 1 us supply ramp at tt, the inner nodes of three stacked L 20 um devices reached 7.5 and
  9.2 V. The start-up sense uses one weak PMOS pull-up instead.

Slow start-up
  The first start-up reached 90% of its current 1.7 to 2.0 us into a 1 us ramp, because the PMOS
  gate line discharged through 43 kOhm into 6 pF. The start-up now pulls the gate line directly,
  and the mirror gates are four times smaller.

Start-up overshoot
  The direct pull-down overshot 3.7 to 5.4 times. At L 8 um it overshoots 1.8 to 2.9 times for
  about 100 ns.

Closed loop
-----------

Clock taken from the wrong ring crossing
  The ring bench found that injection locks the ring with its rising crossing about half a
  period ahead of the pulse, so a clock taken from the rising crossing put ``fb`` about 0.57 of
  a period from ``refd``. The output buffer and the divider were crossed, which moved both by
  half a period. The injection was later redesigned to switch a source of its own, which moved
  its lock point next to the rising crossing, and the crossing was undone (see "Clock half a
  period from the lock point").

First feedback edge two ring periods early
  The first transistor loop at tt put the first ``fb`` after release 1.55 ns ahead of its
  ``refd`` edge, two ring periods, and the pump then pushed the ring off lock. The divider chain
  in the loop reaches its first ``ck`` edge one divide-by-2 period sooner than the stand-in of
  the ``tspc_div`` bench assumed. Two more flops on ``ckr`` after the first ``fb`` flop delay
  ``fb`` by two ring periods, and the first ``fb`` then landed 107 ps after ``refd``.

Pump follower kicked the control voltage
  With the pump on, the loop at tt showed dips of up to 17 mV on ``vctrl`` between pump events.
  The dummy follower's 80 um input pair (about 0.6 pF of gate) sat directly on ``vctrl`` and
  coupled its own steering transients into it. A 100 kOhm res_high_po now feeds the follower's
  gate.

Pump follower stuck after enable
  Once the dips were gone, the loop at tt still drove ``vctrl`` down while the PFD asked for UP.
  The follower, biased off while ``cp_en`` was low, stayed with its output near 0.4 V after
  enable instead of following ``vctrl`` near 0.88 V, so the up sources had no headroom and
  delivered a fraction of their current. A PFD and pump bench driven the same way but enabled
  from the start worked, which located it. The follower, its level shift and its balance leg
  now take ``ibias`` directly and stay biased in standby.

Loop not held by injection
  The first ``loop`` bench at tt ended 472 ppm fast with 59 ps of jitter. Three faults each
  stopped the lock: the injection in the loop was far weaker than its bench showed (see
  "Injection that hung on the common mode"), the preset came from a ring that had not settled,
  and the pump was not charge-neutral into the real filter (see "Pump bias lost at enable"). The
  presets now come from ring-level decks at the loop's own time step, solved after the ring has
  settled, and the divider is released only once it has.

Wider injection switch (attempt)
  A copy of the tree with the injection switch at W 1.5 um instead of 0.5 um gave 388 ppm and
  49 ps in the ``loop`` bench at tt, against 472 ppm and 59 ps. Switch width alone does not make
  the injection hold the ring, so the switch stays at 0.5 um.

Design runs read the kit differently from sign-off
  Free runs of the analog top outside the sign-off command ran about 1% slower than the same deck
  under it, and the difference moved with the divider's state. The sign-off command starts
  ngspice in HSPICE compatibility, which changes how the kit's netlists are read. ``scripts/sim``
  now writes the same start-up settings into every run folder.

Divider codes that restart slowly
  A code search that stepped the code down without restarting the divider chose code 3 at tt,
  where a restart from reset stretched the first divided periods past 2.5 ring periods and the
  first ``fb`` after release landed four ring periods late. The search now restarts the divider
  at each code, as ``div_hold`` does, and rejects a code whose first periods stretch that far.

Code shift of the ring frequency
  At ss_hot the divider at code 3 runs the ring 0.4% faster than at the top code, more than the
  fine span of the control solve. The solve now centres on the shift that the code search
  measures and moves its span when the frequencies miss the target.

First fb early at the slow corner
  With the divider released a reference cycle before the counter, the first ``fb`` at ss_hot came
  5.1 ns after its ``refd`` edge instead of one reference cycle later, and the pump then drove the
  ring 6% fast. Probes of ``tspc_div`` in a short copy of the loop deck showed the cause: at
  ss_hot the kit flip-flops on ``ckr`` take up to 0.85 ns from clock to output, longer than the
  833 ps ring period, so ``arm`` rose while the ``run`` gate still saw the same sampled ``refd``
  edge, and ``run`` followed one ``ckr`` after ``arm`` instead of a reference cycle later. The
  first transistor loop's 3.5 ns miss at ss_hot had the same root. Taking the counter's release
  on an edge of the divided clock (attempt 1, first ``fb`` still 6.5 ns early and tt broken) and
  sampling ``refd`` twice (attempt 2, ``run`` still one ``ckr`` after ``arm``) were reverted.
  ``run`` now takes ``arm`` through one more flop on ``ckr``, so it can only follow the next
  ``refd`` edge, and the first ``fb`` at ss_hot lands 207 ps ahead of its ``refd`` in the
  ``loop`` bench.

Clock half a period from the lock point
  The ``loop`` bench did not lock at any corner (-1533 ppm and 222 ps at tt). Probes at every
  reference edge of the tt run showed the injection doing what the ``ring`` bench predicts: after
  the 200 ps reference shift it pulled the pulse back to the stable zero of its phase response,
  0.06 of a cycle after the rising crossing, within three reference cycles. The unstable zero
  sits at 0.63 to 0.70 of a cycle, so a late shift has about 0.6 of a cycle of room. With the
  ring at that point the first ``fb`` landed 207 to 306 ps ahead of ``refd``, because ``ckr`` was
  taken from the falling crossing, half a ring period from the locked one. The type-II loop then
  detuned the ring until the correction that the offset needs, beta times about 250 ps, passed
  the injection's reach of about 0.05 cycles. The phase slipped, and the loop swung the ring by
  0.5% at about 2.9 MHz. An earlier reading of the same runs, which blamed the reference step
  and a narrow capture on the late side, had placed the pulse against the wrong crossing. The
  output buffer and the divider now take the ring's outputs uncrossed, the replica has four more
  inverters, and ``fb`` drives copies of the gates on ``refd``. The loop then locks at every
  corner (3 to 14 ppm in the probe runs).

First fb late at the slow corner after the shift
  With the divider released two and a half reference cycles after the first edge, the first
  ``fb`` at ss_hot landed 87 ps after its ``refd`` (26 ps at tt). The ring's crossing against each
  reference edge showed the cause: the injection had pulled the ring only from 186 to 133 ps off
  its final lock point when the loop closed, because at ss_hot it takes about a quarter of the
  remaining error a cycle, and it pulls toward a point 50 to 65 ps from the final one while the
  divider is held. A free run of the analog top at ss_hot at the preset control voltage ran
  300 ppm slower with the divider held than with it running (-372 against -68 ppm over 20 to
  40 ns), and the ring-level preset deck ran within 10 ppm of the running case. The bench now
  lets seven shifted reference edges pulse the ring before ``div_hold`` falls, as the logic's
  injection step will, and the first ``fb`` lands 22, 22 and 8.6 ps after its ``refd`` at tt,
  ss_hot and ff_cold (``loop`` bench, design run ``me_loop14``).

Pump charge at zero offset under mismatch (open)
  The ``align`` bench at tt put the tracking pump's net charge at zero offset at -2.2 fC without
  mismatch and at +8.6, -8.1, -6.8, -18.8 and -0.9 fC in the five mismatch samples, against
  2.2 fC (5 ps at 440 uA), and the CI run of the present tree gives +12.6, -4.5, -5.7, -2.3 and
  -17.9 fC. Probes of every sample (up and down edges, steering gates, switch
  currents) put the spread in the PFD's kit flip-flops, whose devices are 0.36 to 0.84 um wide at
  L 0.15 um: ``refd`` to up rising spreads with a sigma of 8.5 ps, ``fb`` to down rising 10.6 ps,
  the reset to up falling 7.3 ps and to down falling 13.3 ps, while the pump's own steering delays
  move by about 3 ps. Holding 2.2 fC in every sample needs about 2 ps of skew sigma. The down
  drivers as ``inv_4`` (attempt 1) and the up and down flops as ``dfrbp_2`` (attempt 2, every edge
  35 ps later) left the sigma at about 10 fC and were not kept. What is left needs a PFD with
  larger devices than the kit's flip-flops.

Time step too small in the align bench
  One mismatch sample of the ``align`` bench stopped at the reference's first falling edge
  (7.77 ns) with a time step too small. The ``conb_1`` tie cell in ``pfd`` drives its output
  through a ``res_generic_po`` of W 0.48 um and L 0.045 um, to which the kit's mismatch model gives
  an 82% sigma, so about one draw in nine is negative. In that sample it drew -2.69 Ohm and the
  tie node ran away to 127 V. The stop moved between samples because mismatch is drawn in netlist
  order. The flip-flops' D and unused reset inputs now go to vdd directly.

Align fits without enough spread
  In a CI run three of the five ``align`` samples gave no figure. The control step of 2.4 mV
  with few cycles after it left the charge fit under 10 ps of spread, one sample's fixed divider
  code did not divide (``fb`` every 5 to 10 ring periods), and the calibration decks were a
  different die from the measured deck, because the pump load came ahead of the analog top and
  shifted every mismatch draw. Each sample now takes its band and code from the loop bench's
  preset search on the same die, the plateaus are set from the measured slope for 6 ps of
  correction a cycle, the bench fails a divider that miscounts, and every sample gives figures.

Align phase read against the wrong pulse
  The ``align`` bench read the injection's pull from the change of ``fb`` against ``refd`` from
  cycle to cycle, but ``fb`` already carries 0.76 to 1.11 of its own pulse's pull, which biased the
  neutral phase by each plateau's correction, by up to 9 ps. Each pulse's pull is now read on the
  ring's own edges either side of it, and agrees within 0.3 ps with a separate estimate from the
  same runs.

Replica early at the typical corner (open)
  Without mismatch the ``align`` bench puts ``fb`` 22.8 ps after ``refd`` at the injection's
  neutral point at tt, so the replica is about 23 ps early, which matches the loop bench's
  -5.6 ps correction (beta times 17.8 ps). Mismatch spreads it with a sigma of about 13 ps, 9 ps of
  it from the replica against the path and 5 ps from the ring's own neutral phase, so the five
  samples gave -4.5, 23.9, 17.5, 10.2 and 28.3 ps against 10 ps. With a fourth trim load (see
  "Injection correction at the edge of its row") and the later cell changes, which also redraw
  the mismatch, the CI run gives -10.0, 23.1, 10.3, 2.2 and 15.9 ps. A replica centred at tt would
  still leave samples outside 10 ps, and the replica's spread over corners is about 18 ps
  (loop bench corrections at tt, ss_hot and ff_cold). Earlier attempts are under "Replica from a
  CML copy" and "Replica delay that does not track".

Injection correction at the edge of its row
  The ``loop`` bench gave an injection correction of -5.6 ps at tt and -5.4 ps at ss_hot against
  6 ps, and +0.1 ps at ff_cold, because the replica was about 23 ps early at tt (``align`` bench
  without mismatch) and about 15 ps early at ss_hot. A fourth inverter input hung on ``t1a`` moves
  ``refd`` 11, 16 and 8 ps later at tt, ss_hot and ff_cold (a deck of ``inj_pulse`` alone driven
  through 50 Ohm), and the corrections are now -2.7, -2.6 and +1.0 ps (``loop`` bench, design run
  ``me_loop17``).

Replica trimmed without the chain's wire loads
  The replica's inverter chain was first trimmed in copies of the loop deck whose chain nodes had
  no wire load. In the netlist, each chain node carries 1 fF, which together with a third trim
  load made ``refd`` 57 ps later at tt, and with the new pump the injection's correction at tt
  went from -12 to +23 ps. The chain lost an inverter pair,
  and the trim was taken again in the ``loop`` bench itself.

Preset at the ring's free-running frequency
  The loop's presets were solved for a free-running ring at 1.2 GHz, but the locked loop holds the
  ring detuned by whatever the injection must correct each cycle, so every corner run started
  that far off and was still tracking at cycle 40 (0.14 mV a cycle at ss_hot). The ``loop`` bench
  now runs the analog top with the pump apart and injection alone at two held control voltages
  either side of the free-running preset, finds where the pulls balance the replica's offset, as
  the ``align`` bench reads it, and starts the loop there. The control voltage that the loop
  then holds over its last cycles lies 0.04 to 0.13 mV from that start (``preset_offset_mv``,
  design runs at the three corners, schematic).

Start error after the release (open)
  The ring's free-running error over the first five reference cycles after the loop closes
  differs from that over the last five by 133, 257 and 219 ppm at tt, ss_hot and
  ff_cold (``loop`` bench ``start_error_ppm``, design runs, schematic) against at most 150 ppm,
  while the control voltage stays within 0.2 mV of its start (under 65 ppm by the ring's gain). Three changes were made for
  it: the presets are solved at the locked loop's detuning instead of the free-running frequency
  (attempt 1: 236 and 292 ppm at tt and ss_hot), the divider's reset holds the ring within 100 ppm
  of its dividing frequency (attempt 2, "Ring slower with the divider held") and the band plates
  are tied (attempt 3, "Floating plates of the switched-off band capacitors"). With the tapered
  pulse driver the figures were 119, 295 and 149.5 ppm. The hold shift now explains at most
  100 ppm of it. The rest is not explained: the free-running periods are read between injection
  pulses, skipping the three after each pulse, and a stronger pulse disturbs the ring's swing
  for longer, so the reading may still carry the pulse's after-effect while the lock phase
  settles. A probe of the ring's swing and period after each pulse over the first ten cycles has
  not been run. With the tracking resistor shortened (see "Pull-in at tt after the wider
  injection tail") the figures are 161, 266 and 266 ppm (design runs): the first five cycles
  read 351 ppm at tt against 325 before, and the last five are unchanged.

  With the extracted kit cells, the ``nand3_4`` pulse and a start 40 ps from the settled phase the
  figures are 131, 57 and 832 ppm (design runs). At ff_cold the injection-only run put the locked
  control voltage 1.9 mV above where the closed loop settled, because its first plateau sat
  12.5 ps of pull from the neutral point, at the edge of the straight part of the phase response.

Corner run released before injection had captured the ring
  With the release after 16 edges of injection alone, the fixed 200 ps reference shift left the
  ring at ss_hot 0.25 of a cycle from the pulse, near the injection's unstable zero, and its phase
  still moved 0.07 cycles a reference cycle at the release (``loop`` bench design run). The shift
  is now taken from the injection-only run, from the ring's phase at its first shifted pulse
  against the phase where it settles, so that the run starts 40 ps from that phase. The largest
  step over the five cycles before the release is then 0.0010, 0.0023 and 0.0013 cycles at tt,
  ss_hot and ff_cold, about the ring's own drift, and the row ``capture_before_release`` holds it
  within 0.003 cycles.

Controller's load on fb moved the PFD's fb
  ``fb`` was one net from ``tspc_div``'s size-1 fb flop to the PFD and to the analog top's port,
  and the ``refd`` replica copies only the loads that ``fb`` has inside the analog top, trimmed
  with the port open. The ``loop``, ``align`` and controller runs left the port unloaded, so any
  load that the controller puts on ``fb`` delayed it at the PFD, and the tracking loop then held
  the ring early of the injection's neutral point. With the ``loop`` bench's corner run at tt
  loading ``fb``, ``early`` and ``late`` as the controller does (a kit ``buf_2`` input and 50 fF
  of wire each), ``fb`` landed 383 to 408 ps after ``refd`` in the injection-only run, and the
  bench stopped there, with no cycle inside its fit of the injection's neutral point (design run,
  schematic with extracted kit cells). ``tspc_div`` now drives the port through a ``buf_2`` of its
  own, and a like ``buf_2`` loads ``refd``, so the net at the PFD carries only that fixed input.
  With the same load the bench gives 13.0, 25.7 and 12.0 ps of deterministic jitter at tt, ss_hot
  and ff_cold and a correction of -1.6, +27.2 and -2.4 ps a cycle, against 12.9, 25.7 and 11.8 ps
  and -1.3, +27.1 and -1.5 ps unloaded before the change (design runs). ``early`` and ``late``
  come from inverters behind the window flops, outside the path of ``up`` and ``dn``, so their load
  needed no change.

Closed loop too slow for its time limit (open)
  The first ``loop`` run at tt was stopped by the 25-minute limit during the 40-cycle run with a
  5 ps step. About two thirds of the loop's transistors are standard-cell logic in ``tspc_div``,
  ``pfd`` and ``inj_pulse``. With a 10 ps step the 40 cycles took 13 to 21 minutes and with
  20 ps about 6.5 minutes, so the bench uses 20 ps (42 steps a ring cycle), and the code search
  runs every code in one ngspice session (attempt 1). The bench then took 15.8 to 22.5 CPU
  minutes against 12. A 60 ns copy of the tt loop deck with ``rusage`` showed where the time goes:
  every step is a 20 ps step, 4.3 Newton iterations a step, and device evaluation of the 1600
  transistors takes two thirds of the time. KLU instead of Sparse took the copy from 91 to 61 s with the
  same ring edges to 1e-7 ps, and the bench now uses it (attempt 2). An ABSTOL of 1e-10 and a VNTOL
  of 10 uV cut the iterations by only 2% and were not kept (attempt 3). Device bypass took the
  copy to 36 s but moved single ring periods by up to 6 ps, so it was not used. With seven more
  reference cycles of injection before the release, the bench takes 15.4, 13.9 and 19.2 CPU
  minutes at tt, ss_hot and ff_cold with seven other runs on the machine (design run
  ``me_loop14``), the preset runs 2.0 of them. What is left is the transistor count of the
  logic or a longer step, which the tool notes advise against.

Ring drifts past the injection under supply ripple (open)
  With 18 mV of 10 MHz ripple on the supply behind 0.5 Ohm, a design run of the ``loop`` bench with a ripple transient at
  tt gives 626 ps of peak-to-peak TIE against the reference over the 20 ripple cycles, against
  14.3 ps over cycles 21 to 40 of the same run (``ripple_dj_pp_ps`` 611.6 ps against at most 5,
  design run, schematic). The ring's free-running correction per reference cycle follows the
  supply at about -11 ps per mV (-162 ps at +14.7 mV, +218 ps at -19.5 mV), which is 0.083% a
  millivolt, or about 1 GHz/V. At 18 mV the ring then drifts up to 200 ps a reference cycle,
  about five times what one pulse can take back, and the tracking loop is far too slow to follow
  10 MHz, so the ring slips against the reference. The same sensitivity moves the whole loop by
  the feed's DC drop: 2.0 mV at the IP's 4 mA moves the ring by about 1700 ppm from presets that
  were solved at an ideal supply, so with the feed the tt run gives a start error of 682 ppm, a
  free-running drift of 12.0 ppm and a first ``fb`` 41.1 ps after its ``refd`` (161 ppm, 0.4 ppm
  and -9.8 ps on an ideal supply). The ring's bias (swing replica, V-to-I and ``bias_gen``)
  follows the supply. No fix has been tried. With beta near 0.32 the ring's error settles at
  about three times its drift a cycle, so 5 ps needs the drift under about 1.5 ps a cycle, which
  is about 40 dB less supply sensitivity than the ring has now.

  At ss_hot the same run gave 795.3 ps. The ripple transient and the step transient are kept out
  of the sign-off bench until the loop deck is cheaper a cycle (``signoff/pending``).

Controller
----------

Confirm judged before the first ``fb`` after its release
  In the controller bench (``make logicbench``, fitted blocks at tt) every cold start ended in the
  fail state with ``cal_fail`` high. ``tspc_div`` releases ``cml_div2`` on the first ``refd`` edge
  after ``div_hold`` falls and the counter and PFD on the second, so the first ``fb`` meets the
  third, and the gray count takes three more cycles to reach ``clk``. The sequencer clears the
  window in the confirm one cycle too early, so the missing ``fb`` of the second edge counts as a
  miss, and it opens the 16-cycle count two cycles too early, so the confirm reads 15. Both
  confirms then fail. A copy of the sequencer with the clear one cycle later and the count window
  two cycles later, run outside the tree, passed every cold start (8.2 to 11.0 us to lock at
  N = 8 to 16) and every other case but the slow ring below. Fix: the sequencer takes exactly that
  change, with the confirm's count window named after the release.

Watchdog trips when ``fb`` runs near half the reference
  In the bench's slow-ring case (every band 28% slow), band 4 at the preset gives ``fb`` at
  36 MHz. The watchdog samples the reference's toggle flop on ``fb``, and near half the
  reference the sample stays unchanged for more than eight ``fb`` cycles, so ``ref_lost`` rises
  during band search. The sequencer waits in standby, restarts through Reset and trips again, and
  never leaves that loop. Fix: the watchdog samples a 3-bit Gray count of reference edges, which
  wraps every eight reference edges, so every ``fb`` slower than the reference sees it change. The
  bench then passes all 19 cases (``make logicbench``, fitted blocks at tt, Icarus 13.0).

Confirm at the top code fails at ss, 1.71 V and -40 C
  The model bench's start-up part (the RTL on Icarus against the model, run outside sign-off on
  blocks fitted from a CI run's records at ss, 1.71 V and -40 C) ended in the fail state at
  N = 12, 14 and 16. Codes 7 and 6 pass, code 5 fails, so code 7 is set and confirmed. With the
  pump off, code 5 has by then pulled ``fb`` 171 to 217 ps early (N = 12 to 16). At N = 16 the
  first ``fb`` after the confirm's ``div_hold`` pulse is still 158 ps early, injection takes six
  cycles to bring it inside the window, and the confirm, which opens two cycles after the
  release, counts those misses. Above code 7 there is no code to step up to, and
  ``cal_fail`` rises. N = 8 and 10 lock on code 7 in 7.6 and 7.3 us. A fix belongs in the
  sequencer (for example a confirm that opens only once the window is met again, or an end to a
  code's window at its first miss) and has not been tried.

  Fix: the confirm's count opens only once the window has held four cycles in a row, and at the
  latest 32 cycles after the release, where the confirm fails. On the same fitted blocks the
  start-up part then locks at every N on code 7 (cold start 7.3 to 12.1 us, relock 0.57 us), and at
  tt it gives 8.2 to 11.1 us on codes 5 and 6; the logic bench passes its 19 cases.

Band search keeps a band at the foot of its curve at ff, 1.89 V and 125 C
  The model bench's start-up part (design run of ``signoff sim signoff/nemtrak.toml model`` at
  ff_cold and 125 C) ended in the fail state at N = 12. At the 0.85 V preset band 5 counted 29
  and band 4 counted 35 against 32, a tie, and the tie kept the new band 4, whose curve reaches
  0.9 GHz only 10 mV above its lowest measured point (0.8998 GHz at 0.40 V at code 7). The loop
  ran below it, where the model holds the ring at that lowest point, 0.085% slow, and the phase
  detector took 850 cycles to slip round; acquisition timed out twice. Band 5 locks at 1.20 V.
  The ring's gain rises with control (band 4: 182 MHz/V at 0.4 to 0.55 V, 236 MHz/V at 1.0 to
  1.3 V), so of two bands at equal count distances the slower one needs the smaller move.

  Fix: a tie keeps the band before. On the same fitted blocks, replayed without ngspice, every N
  then locks at the six 125 C conditions that were run (tt, ss_hot and ff_cold, each at its own
  supply and at 1.71 V): cold start 6.4 to 10.8 us, relock 0.61 to 0.63 us. The logic bench
  passes its 19 cases, whose expected bands do not change.

Restart lost in a standby exit
  In the logic case ``standby_exit_restart`` (``python3 -m nemtrak.logic_bench``, fitted blocks at
  tt), CTRL.restart written 1 to 9 edges after the standby exit never reached band search, and in
  ``standby_exit_mult`` MULT = 12 written one edge after the exit left the controller in Lock at
  N = 12 on the band and code of N = 16, with ``locked``, ``cal_fail`` and STATUS.lost low for
  the 2600 cycles (35 us) that the case waited. A restart in the standby state only cleared the
  flag that resumes lock, which the asleep phase reads at its exit, while the settling and pulse
  phases went on to Lock. Fix: a restart in the settling and pulse phases goes to band search at
  once, as in every other state, and one written while asleep or waiting for the reference still
  takes effect at the exit. Both cases then restart within two edges at every delay from 1 to 10
  and relock at the written N.

No time-out on the relock after a standby exit
  In the logic cases ``standby_fb_stopped`` (``fb`` stopped across the exit) and
  ``standby_off_range`` (the ring back from standby 15% slow, beyond its band), the controller sat
  in Lock after the exit with the pump and injection on, and raised nothing. Loss of lock is armed
  only once ``locked`` has been set, and after an exit it has not. Fix: ``locked`` must rise
  within CFG_RELOCK cycles of the exit (150, 2 us), or the sticky lost bit is set and band search
  restarts. 64 cycles would cut off a relock that the filtered bias nodes' kick after an exit
  still lets meet its 2 us budget. Both cases then reach band search 153 edges after the exit
  write, with STATUS.lost set, and lock again (``standby_off_range`` in band 1). The same
  time-out holds after the reference returns from a loss.

Standby ignored in the fail state
  In the logic case ``standby_after_cal_fail`` (no code divides), CTRL.standby written after
  ``cal_fail`` rose left the controller in the fail state with ``ring_en``, ``div_en`` and
  ``preset`` high. Standby was taken only in the states from band search to Lock, the test hold
  and the exit phases. Fix: standby is taken in every state while enabled, and a standby entered
  in the fail state or in Reset returns to band search. The case then holds every standby output
  low for 100 cycles and fails calibration again after the exit.

``locked`` high through a reference outage
  In the logic case ``reference_outage`` (the reference stopped for 150 cycles, 2 us, in lock),
  ``locked`` stayed high from the watchdog's detection, 11 cycles into the outage, to its end.
  The flag is a flip-flop of the reference domain, which holds its value while the reference is
  stopped. Fix: the ``locked`` output and STATUS.locked are gated with the watchdog's lost flag in
  the ``fb`` domain, as ``cp_en`` and ``inj_en`` are. ``locked`` then falls with ``ref_lost``
  11 cycles into the outage. Note that in the 11 cycles before the watchdog stops the pump, the
  phase detector sees ``fb`` edges and no ``refd`` edges and drives ``vctrl`` to ground, so the
  relock after the reference returns takes 1.80 us, 0.2 us inside the time-out above.

Calibration keeps codes above the lowest that divides
  In the logic case ``calibration_pull`` (each code step down runs the ring 1000 ppm faster, and
  codes 4 to 7 divide), the controller kept code 7 where the lowest dividing code plus one is 5,
  and on the fitted blocks at tt it kept code 6 at N = 16. With the pump off through the steps,
  every lower code's load pulls the ring further from the frequency that the loop held at code 7,
  and injection holds the difference as a static ``fb`` offset: 2000 ppm puts ``fb`` 260 ps early,
  outside the window, although the divider counts right. Fix: the pump runs in the tracking gear
  through each code, so the loop takes back one code's pull in the code's own window (a 1000 ppm
  step peaks at 30 ps in the model's ``calibration_step``, against 64 ps held by injection alone).
  The pump waits two cycles after each code step, until the window has judged the code's first
  ``fb`` edge, because a divider that stops leaves UP on for a whole cycle (110 mV on the filter
  in the tracking gear), and it stops at the first miss.

  The first run of that fix failed ``calibration_slip``: code 4 dropped a count while the pump ran,
  the one UP pulse of 1.66 ns that followed moved ``vctrl`` from 0.955 to 0.969 V before the miss
  stopped the pump, the ring ran 4000 ppm fast, beyond the injection's range, and both confirms
  failed. Fix: the confirm first relocks at its code with a ``div_hold`` pulse and the pump on
  until the window holds 32 cycles, then releases the divider again with the pump off, so that a
  stretched first period still fails, and counts 16 cycles with the pump on. The logic bench
  then passes its 26 cases, and the cold starts at tt keep code 4 at N = 8 to 12 and code 5 at
  N = 14 and 16, the lowest dividing code plus one in those fitted blocks.

Divider release racing the ``refd`` sample
  With the controller's RTL driving the analog top through d_cosim (release timing deck of
  ``python3 -m nemtrak.cosim``, design run, schematic with wire loads), ``div_hold`` fell at the pin
  172 ps after the reference edge at tt and 205 ps at ss_hot. ``refd`` follows the reference by
  0.81 ns at tt and 1.09 ns at ss_hot, and ``tspc_div`` arms the release on a ``refd`` edge that
  follows a low ``ckr`` sample taken after ``hold_b`` opens its flops. ``hold_b`` comes from an
  ``inv_1`` that drives every reset of the divider and rises over 0.6 ns, and the last ``ckr``
  sample before that cycle's ``refd`` edge fell 310 ps after the reference at tt (``hold_b`` at
  0.48 V) and 324 ps at ss_hot (0.31 V). Both runs released the divider on that same edge, one
  cycle before the old bench, but the sample lay inside the ramp of ``hold_b``, so the edge taken
  depended on the logic's clock-to-output delay, which the RTL does not model. Fix:
  ``nemtrak_sequencer`` changes ``div_hold`` on the falling ``clk`` edge. The release then comes on
  the next ``refd`` edge at every corner, with more than 6 ns between ``hold_b`` and the samples
  either side, and the test entry waits the same seven shifted reference edges as before.

Analog top started with its controls off
  The first ``loop`` run at tt with the controller (``signoff sim signoff/nemtrak.toml loop
  --corner tt``, schematic with wire loads) failed on "17 output edges in a reference cycle". The
  first ``fb`` after the loop closed came 164 ps ahead of its ``refd``, ``vctrl`` ran down 32 mV over
  26 cycles and then up 75 mV, and the output slipped a cycle. d_cosim gives every output ZERO at
  the operating point, so the transient began with the ring, the divider, injection and the
  tracking gear off and band and code at 0, and the controller's values arrived 0.2 ns later.
  ``vctrl`` moved by 3 mV in the first nanosecond although the pump was off. Fix: the pins whose
  test entry is high pass an XSPICE OR gate with a power-on pulse that ends at 0.25 ns, before
  ``rst_n`` rises, so the operating point is the one that the logic holds and the hand-over to the
  logic's own outputs changes no level.

Model bench
-----------

Model bench over its CPU budget (open)
  The ``model`` bench took 10.3 to 15.7 CPU minutes a run against the 6 that the plan gives it.
  A run at tt with one other ngspice run on the machine (load average 2.2 to 2.7 on 8 cores) took
  9.8 CPU minutes for 96,800 time steps. The band curves took 3.5 minutes (23,900 steps in ten
  runs), the two injection runs 2.1 (15,500), the nine divider-code runs 1.1 (8,200), the enable
  run 0.35 (2,900), the pump 1.3 (8,400), the sixteen divider runs 1.1 (34,400 steps of a smaller
  circuit), and the filter and the bias start-up 0.3. The ring-level decks take 7 to 12 ms a step
  at 3.4 Newton iterations a step (a copy of one band run with ``rusage``), and every ngspice start
  costs about 2 s for parsing and the operating point.

  Attempt 1 removed idle time. The decks held the operating point for 1 ns before the kick and the
  pump for 16 ns before its enable. The kick now comes at 0.1 ns, the first band plateau is
  shorter by the time saved, so every judged window keeps its time after the kick, and the pump
  starts at 1 ns and stops 1 ns after its last ``refd`` edge. This removed 2,100 steps (2.2%).
  The run at tt took 10.1 CPU minutes with the load average at 2.9, and every figure stayed within
  0.08% of the run before except ``code_shift_c7_ppm`` (-752.8 to -743.4 ppm), which moved with
  the step grid. ss_hot and ff_cold then took 9.6 and 11.2 CPU minutes.

  The remaining steps are the ones the fits need, and the tt run's own records show why:

  - The band curves still drift by about 0.05% a ns when their windows are judged. At tt, N = 8
    prefers band 6 to band 5 by only 0.57% in log distance, so a shorter start shifts the curves
    enough to change that band and its ring gain by about 15%.
  - A code window 1 ns earlier moves the code shifts by 1 to 3%.
  - The phase-response fit needs at least 22 usable pulses, and its 24 pulses are already as close
    (5.5 ring cycles) as the edges of the jump's fit allow.

  A copy of the tt divider-code deck without ``fbuf``, which loads only the divider's output,
  failed to find its operating point, so ``fbuf`` stays in the ring-level decks.

ISF kicks read before the ring's shift had settled
  The first ISF runs kicked the ring between the 5.5-cycle pulses of the injection deck at tt and
  1.2 GHz, which left one or two ring edges to read after each kick. The shift still moved by 16
  to 26% of its rms between those edges, because a kick on a stage output takes about a period to
  settle into the ring's phase, and the fit under-read ringp at 0.0167 rad/fC. Fix: the ISF bench keeps every third pulse (about 16.5 ring periods apart, as at N = 16),
  reads each shift from one period after its kick, and refuses a node whose shift moves by more
  than 10%. ringp then gives 0.0181 rad/fC (design run, schematic). vbn and
  vbp move the ring's frequency rather than its phase (53% at vbp) and need the frequency-node
  treatment instead.

Testbench traps
---------------

- ngspice read ``v(x$k.fb)`` as a variable named ``k.fb``; ``x{$k}.fb`` is needed.
- ``reset`` restores the deck's temperature, so ``option temp`` must follow every ``reset``.
- A measure named ``charge`` collides with a constant, and ``alter`` with ``{vdd}`` inside
  ``.control`` did nothing without an error.
- A forced 2 ps step made one PFD run take 15 minutes.
- Mismatch is drawn in netlist order, so decks that differ in the devices ahead of a block
  simulate a different die, and a device added to any cell reshuffles later samples.
- The ``loop`` bench printed the output's frequency error with its sign, and a row with a lone
  maximum would have passed any error below the target frequency (sign-off flagged -1533 ppm at
  tt). It now prints the magnitude for the rows and the signed value beside it.
- The first ``loop`` run at ff_cold stopped on "Dynamic gmin stepping failed", which ngspice
  prints as a warning before it completes the operating point by true gmin stepping. The bench
  runner now fails on ngspice errors, time-step and matrix failures and aborted runs, not on that
  warning.
- The ``tspc_div`` design bench divides its clock by two in a kit ``dfrbp_1`` on ``ckr``. With
  the kit cells extracted from their layouts that flop toggles only on every third ``ckr`` edge at
  ss_hot and 1.2 GHz, so the bench gives wrong ratios there. A copy of the ``release`` deck, with
  the real ``cml_div2`` and buffer, divides exactly for N = 8 to 16 at ss, 1.71 V, 125 and -40 C.
  The bench's stand-in is not mended.
- The PFD design bench swept its late window edge only to +160 ps and failed its measure once the
  extracted cells put that edge at +162 ps. It now sweeps to +190 ps.
