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

Band held over temperature at the fast corner (open)
  The ``ring`` bench at ff_cold and -40 C chose band 4 for 1.2 GHz, with the target at 82% of
  its tuning. Held at 125 C, that band stops 4.9% short of 1.2 GHz, so a die locked cold would
  lose lock as it warms (row ``ring_held_band``). The 1.2 steps between bands and the 1.25 to
  1.35 tuning of each band leave too little on both sides. Closer bands or a wider V-to-I range
  are needed.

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

Replica delay that does not track (open)
  ``inj_pulse`` at the corners put ``refd`` 8 ps late at tt, 37 ps at ss_hot and 13 ps at ff_cold
  against the CML-to-CMOS path that it copies. The inverter chain slows by 1.4 times at ss_hot
  while the CML amplifier slows by about 1.25 times. A replica stage biased from ``ibias`` would
  track.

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

Falling-edge setup at the slow corner (open)
  At ss_hot with a 1.2 GHz ring, the falling data edge into the ``ckr`` retiming flop misses setup
  by 6 ps. Late capture delays only the falling edge of ``fb`` by one ring period, so the rising
  edge that the PFD uses is unaffected.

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

Corner offsets of the pump (open)
  At ss_hot and ff_cold the net charge at 1.3 V is about 10 fC, a 36 ps static offset. The
  2.3% mismatch at ss_hot acts over a 420 ps reset pulse, and the tt trim on ``dn`` does not track.

Long PFD reset (open)
  The reset pulse is 306 ps at tt against the plan's 200 ps. The kit flip-flop's own reset path
  takes about 250 ps.

Stale UP after ``div_hold``
  In the behavioural loop with the reference shifted 200 ps late, the PFD kept UP set from the
  ``refd`` edges seen while the divider was held, paired it with the first ``fb`` edge and stayed
  a reference cycle off, because injection pins the ring (36.7 ps of jitter, -229 ppm). The PFD
  flops are now reset by ``div_rst``.

Preset slower than the Reset step (open)
  Presetting the filter from 0 V to within 10 mV of 0.85 V took 5.0 us in ``loop_filter`` at tt,
  because C1 charged through the 17 kOhm resistor. The gear switch now also closes during preset,
  which gives 2.4 to 4.5 us over corners. The vpreset source of 11.5 to 16 kOhm alone needs about
  2.6 us into 50 pF, so 1 us needs a stiffer preset source.

Tracking bandwidth limited by the pump
  With C1 fixed at 47 pF, the lowest tracking bandwidth is set by the pump current and hardly by
  R. At 250 uA it stayed near 0.56 MHz. The tracking pump gives 290 uA, and R in the tracking gear
  is about 1 kOhm.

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
  a period from ``refd``. The output buffer and the divider now take the ring's outputs crossed,
  which moves both by half a period.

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

Loop not held by injection (open)
  The ``loop`` bench at tt (ring 1.2 GHz at band 2 and 0.846 V, code 5) ends 472 ppm fast with
  59 ps of jitter. Its output runs about 0.1% fast from the first cycle and slides past the
  reference by about 20 ps a cycle, so the injection never holds the ring against the 5 mV preset
  error and the 3 mV step that enabling the pump puts on ``vctrl``. The ring bench measured an
  injection strength of 0.28, which should hold 0.4%, so the strength in the loop is lower than
  the bench gave. The pump then corrects at about 0.2 mV a cycle for errors of 100 to 380 ps, a
  fraction of its 290 uA, and the pump bench showed an up offset that decays over about 60 ns
  after enable. A run of the same circuits outside the bench, started from 0.878 V (about 1% above
  the 1.2 GHz point), ended within 9 ppm with 13 ps of jitter after its output had moved half a
  ring period, so the capture depends on the starting phase in a way that is not understood yet. The next steps are to measure the injection
  strength with ``inj_pulse`` driving the switch, to widen the switch, and to make the pump's
  enable clean.

Wider injection switch (attempt)
  A copy of the tree with the injection switch at W 1.5 um instead of 0.5 um gave 388 ppm and
  49 ps in the ``loop`` bench at tt, against 472 ppm and 59 ps. Switch width alone does not make
  the injection hold the ring, so the switch stays at 0.5 um.

Closed loop too slow for its time limit
  The first ``loop`` run at tt was stopped by the 25-minute limit during the 40-cycle run with a
  5 ps step. About two thirds of the loop's transistors are standard-cell logic in ``tspc_div``,
  ``pfd`` and ``inj_pulse``. With a 10 ps step the 40 cycles took 13 to 21 minutes and with
  20 ps about 6.5 minutes, so the bench uses 20 ps (42 steps a ring cycle), and the code search
  runs every code in one ngspice session.

Testbench traps
---------------

- ngspice read ``v(x$k.fb)`` as a variable named ``k.fb``; ``x{$k}.fb`` is needed.
- ``reset`` restores the deck's temperature, so ``option temp`` must follow every ``reset``.
- A measure named ``charge`` collides with a constant, and ``alter`` with ``{vdd}`` inside
  ``.control`` did nothing without an error.
- A forced 2 ps step made one PFD run take 15 minutes.
- The first ``loop`` run at ff_cold stopped on "Dynamic gmin stepping failed", which ngspice
  prints as a warning before it completes the operating point by true gmin stepping. The bench
  runner now fails on ngspice errors, time-step and matrix failures and aborted runs, not on that
  warning.
