Crossings
=========

The sign-off corners pair slow devices with heat, a low supply and high passives, and fast
devices with cold, a high supply and low passives. The specification's ranges also allow the
crossings of those pairs. Each block's shortest design bench in ``benches/blocks`` is run once,
outside CI, at the four crossings below, and again at the three sign-off corners in the same tree,
so that every figure of a row comes from one set of schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Condition
     - Devices
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 125
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
   * - ss_cold
     - ss
     - 1.71
     - -40
     - typical
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - typical
   * - ss_lowrc
     - ss
     - 1.71
     - 125
     - low
   * - ff_highrc
     - ff
     - 1.89
     - -40
     - high

Running
-------

``make crossings JOBS=2`` netlists the cells, writes the model header of every condition, runs
each bench at each condition in its own folder under ``build/crossings`` and writes
``build/crossings/summary.txt``. The summary lists every figure that a bench prints, with a ``*``
beside a crossing figure that lies outside the span of tt, ss_hot and ff_cold by more than a tenth
of that span or 2%, and it lists the failed measures and ngspice faults of every run. The whole set
takes about 100 minutes with two runs at once, of which ``tspc_div`` takes half.

Results
-------

Every figure below comes from one ``make crossings JOBS=2`` run on the schematics of this tree
with estimated wire loads, except ``ring_inject``, whose deck was mended after that run and rerun
at all seven conditions with ``python -m nemtrak.crossings --decks ring_inject``, and the
benches that hold ``tspc_div``, ``cml_div2``, ``pfd`` or ``inj_pulse`` (``tspc_div``, ``div_dac``,
``div_reset``, ``div_source``, ``cml2cmos``, ``inj_pulse``, ``pfd``, ``ring_inject`` and
``ring_settle``), which were rerun at all seven conditions with ``--decks`` after the release,
divider-bias, tie and replica-trim changes below. After the counter-release and gear-switch
changes below, ``loop_filter`` and ``vctrl_leakage`` were rerun at all seven conditions and
``tspc_div`` at tt, ss_cold and ff_hot_low with ``make sim``, and the ``tspc_div`` rows leave
the conditions that were not rerun blank. A figure in bold
lies outside the span of the three corners. A failure at a corner and at a crossing alike is
not bold, and the text below covers it. Where a bench reports several values, the row gives
the worst.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 8 8 8 8 16

   * - Figure (design bench)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
     - Target
   * - Tracking pump up / down at 0.85 V, uA (``cp``)
     - 439 / 440
     - 441 / 441
     - 438 / 438
     - 438 / 442
     - 439 / 439
     - 441 / 441
     - 438 / 438
     - about 420
   * - Tracking pump mismatch, 0.4 to 1.3 V, % (``cp``)
     - -0.5
     - -2.6
     - 0.4
     - -1.8
     - -1.3
     - -2.6
     - 0.4
     - within 3
   * - Dummy follower offset in tracking at 0.4 V, mV (``cp``)
     - -15
     - 6
     - -40
     - **-189**
     - 14
     - 1
     - -32
     -
   * - Charge with up and down both on at 0.4 V, fC (``cp``)
     - -15
     - -14
     - -18
     - **-98**
     - -7
     - -16
     - -16
     -
   * - PFD static offset at 0.4 / 0.85 / 1.3 V, ps (``pfd``)
     - -20 / -1 / 40
     - 5 / 6 / 18
     - -40 / -2 / 34
     - **-374** / -2 / 19
     - 11 / **11** / 35
     - -5 / 4 / 11
     - -32 / 0 / 37
     -
   * - Lock window, early / late edge, ps (``pfd``)
     - -91 / 108
     - -131 / 131
     - -70 / 92
     - -130 / **151**
     - -85 / 109
     - -131 / 131
     - -70 / 92
     - -100 / 100
   * - ``ckr`` delay at 1.2 GHz and 0.45 V, ps (``cml2cmos``)
     - 215
     - 264
     - 164
     - **339**
     - 202
     - 256
     - 176
     -
   * - Output duty cycle at 1.2 GHz, % (``cml2cmos``)
     - 49.2
     - 50.6
     - 48.2
     - 48.7
     - 51.0
     - 51.3
     - 47.7
     - 45 to 55
   * - Injection pulse width, ps (``inj_pulse``)
     - 90
     - 106
     - 82
     - **121**
     - 95
     - 106
     - 82
     - 100 to 150
   * - Replica error, ``refd`` against pulse centre and ``fb`` path, ps (``inj_pulse``)
     - -13
     - 16
     - -11
     - **-64**
     - -7
     - **23**
     - **-23**
     -
   * - Injection strength with an ideal 120 ps pulse at 0.81 V, band 2 (``ring_inject``)
     - 0.28
     - 0.29
     - 0.42
     - **0.24**
     - 0.27
     - 0.40
     - **0.24**
     - see the ``ring`` bench
   * - Free-running frequency in that run, GHz (``ring_inject``)
     - 1.20
     - 0.97
     - 1.52
     - 1.08
     - 1.08
     - 1.28
     - 1.10
     -
   * - Ring at 0.85 V, band 2, GHz / swing, V (``ring_osc``)
     - 1.12 / 0.44
     - 0.91 / 0.41
     - 1.42 / 0.47
     - 1.01 / 0.43
     - 1.02 / 0.44
     - 1.20 / 0.43
     - 1.03 / 0.47
     - swing 0.35 to 0.55
   * - Settling after ``en``, divider enabled together, ns (``ring_settle``)
     - 52
     - 62
     - 44
     - 62
     - 50
     - 45
     - 59
     -
   * - Ring bias current, uA (``bias_gen``)
     - 19.9
     - 21.4
     - 19.8
     - **16.6**
     - **23.9**
     - **30.0**
     - **14.1**
     - 20
   * - Output overshoot during a 1 us supply ramp, ratio (``bias_gen``)
     - 1.9
     - 1.0
     - 3.1
     - 2.2
     - 1.1
     - 1.0
     - **4.2**
     -
   * - Divider current at codes 5 and 7 after 200 ns of clock, uA (``div_dac``)
     - 118 / 340
     - 110 / 281
     - 127 / 386
     - 118 / 293
     - 115 / 321
     - 110 / 286
     - 127 / 372
     -
   * - Least ratio between adjacent codes (``div_dac``)
     - 1.56
     - 1.48
     - 1.57
     - 1.53
     - 1.53
     - 1.55
     - 1.56
     - at least 1.5
   * - Divider current at code 5, 20 ns after reset, uA (``div_reset``)
     - 118
     - 110
     - 127
     - 118
     - 115
     - 110
     - 127
     -
   * - Ring stage 3 source resistance (series), kOhm (``div_source``)
     - 1.40
     - 1.35
     - 1.48
     - **0.82**
     - **1.52**
     - 1.45
     - **1.17**
     - 1.44 in the divider benches
   * - Tracking-gear series resistance, kOhm (``loop_filter``)
     - 1.04
     - 1.26
     - 0.86
     - 1.01
     - 1.13
     - 0.98
     - 1.12
     - about 1
   * - First ``fb`` after ``hold`` falls, against its ``refd`` edge, 1.2 / 0.6 GHz, ps (``tspc_div``)
     - 15 / 16
     -
     -
     - 21 / 20
     - 16 / 16
     -
     -
     - within 100
   * - ``refd`` edge after ``hold`` that releases the counter at 1.2 GHz (``tspc_div``)
     - 2
     -
     -
     - 2
     - 2
     -
     -
     - 2
   * - Least setup of the retiming flop at 1.2 GHz, ps (``tspc_div``)
     - 230
     -
     -
     - 805
     - 259
     -
     -
     -
   * - Leakage on ``vctrl`` at 125 C, worst held state, nA (``vctrl_leakage``)
     - 0.18
     - 0.19
     - 0.18
     - 0.19
     - **2.2**
     - 0.19
     - 0.18
     - under 3

The ``tspc_div`` bench drives ``ckr`` from kit inverters, so its high phase at ss_hot is 383 ps
at 1.2 GHz. The ``vctrl_leakage`` bench sets 125 C at every condition, so its columns differ in
process, supply and passives only. ``ring_osc`` takes its figures from 12 to 24 ns after start,
before the ring has settled. ``ring_settle`` judges every single period against the mean of its last 20
and gives 44 to 62 ns at the corners, while the ``ring`` bench gives 18.9 to 29.2 ns there. The
difference was not probed.

What the figures mean
---------------------

Divider release at the slow conditions (mended)
  At 1.2 GHz and ss devices (ss_hot, ss_cold and ss_lowrc) the counter was released on the first
  ``refd`` edge after ``hold`` instead of the second, and the first ``fb`` landed two ring periods
  (1684 to 1689 ps) after its ``refd`` edge at every N, the whole-period error that the
  Realignment paragraph of the architecture exists to prevent. The sign-off corner ss_hot failed
  in the same way in this bench, whose ``ckr`` comes from kit inverters with a 383 ps high phase.
  The ``refd`` sample flop, a kit ``dfsbp_1``, took a rising ``refd`` into its slave only about
  60 ps after ``ckr`` had fallen again, so the slave fell back, the capture took three ``ckr``
  cycles, and ``run`` followed ``arm`` a ``refd`` edge early. The sample is now a ``dfrbp_1``
  cleared in ``hold`` on the inverted ``refd``. Every condition now releases the counter on the
  second edge, and the first ``fb`` lands 15 to 21 ps after its ``refd`` except at ff_hot_low.

Counter release at ff_hot_low (mended)
  Fast devices at 125 C and 1.71 V released the counter on the right edge, but the first ``fb``
  came two divider clock periods (four ring periods) late at both frequencies. The counter was
  released while ``ck`` was high, and at ff_hot_low its second stage's output node was left at
  1.09 V when ``ck`` fell, so that stage missed the count. The counter is now released by a
  ``ck`` falling-edge flop, at a ``ck`` phase that a copy of the retiming path reads on
  ``ckr_retime``, and starts from 3. The ``tspc_div`` reruns put the first ``fb`` 15 to 16 ps
  after its ``refd`` at tt, 20 to 21 ps at ss_cold and 16 ps at ff_hot_low, for every N and
  both frequencies, each ratio exact. The ``release`` sign-off bench, whose ``ckr`` and ``ck``
  come from ``cml2cmos`` behind the real ``cml_div2``, puts it -1.0 to +2.7 ps from its ``refd``
  at tt, ss_hot and ff_cold with both supply ends and both temperature ends, which include fast
  devices at 125 C and 1.71 V and slow devices at -40 C and 1.71 V (Design failures, TSPC
  divider).
  The setup of the retiming flop in this bench, with ``ckr`` from kit inverters, moved from 31 to
  805 ps at ss_cold, so ``pulse`` now meets the ``ckr`` edge after the one that it met before.
  The added load on ``ck`` is the likely cause, which was not probed. The first ``fb`` still
  meets its ``refd``, because the phase copy moves with ``pulse``.

Divider bias at ss_cold (mended)
  After 200 ns of clock the divider drew a quarter of its corner current at every code (29 uA at
  code 5), and the code steps shrank to 1.2. The divider's copy of ``vbias`` sat behind an enable
  transmission gate of W 0.42 um that is nearly off at 0.8 to 1.0 V with slow devices at -40 C
  and 1.71 V, and sagged 100 to 170 mV below ``vbias``. The same gate held the ring's settling at
  tt and -40 C. The divider's bias now hangs on ``vbias`` directly, and ss_cold draws 118 and
  293 uA at codes 5 and 7, in line with the corners. The least ratio between adjacent codes is
  1.48 at ss_hot, between codes 0 and 1, below 1.5 and away from the codes that the loop uses.

Tracking gear at ss_cold (mended)
  The gear switch left 8.7 kOhm in series with C1 instead of about 1 kOhm, because both halves
  of the transmission gate at 0.85 V were nearly off with slow cold devices at 1.71 V. R now sits
  below C1, and the gear switch is an NMOS device with its source at ``vss``. The ``loop_filter``
  reruns give 1.01 kOhm at ss_cold and 0.86 to 1.26 kOhm at every condition, the same within
  0.1% at 0.4, 0.85 and 1.3 V, and the ``vctrl_leakage`` reruns stay at 0.18 to 0.19 nA except
  ff_hot_low below.

Slow CMOS paths at ss_cold
  ``cml2cmos`` reaches ``ckr`` 339 ps after the ring's crossing, 75 ps later than at ss_hot,
  while the ``refd`` replica in ``inj_pulse``, made of kit gates and inverters, is no slower
  than at ss_hot. The replica error grows from -13 to +16 ps at the corners to -64 ps. With beta
  near 0.4 the injection then corrects about 25 ps each reference cycle, which would miss the
  alignment row (10 ps) and the deterministic jitter row (15 ps) at ss_cold. The architecture's
  Alignment paragraph asks for a ``cml2cmos`` stage biased from ``ibias`` in the replica, which
  the present ``inj_pulse`` does not hold. The same cold slowness widens the pulse to 121 ps and
  the lock window's late edge to 151 ps, left 31 ps of setup at the retiming flop with an
  inverter-driven ``ckr`` before the release change, and settling after ``en`` takes 62 ns, as at
  ss_hot. The ``retime`` bench,
  which drives ``ckr`` from ``cml2cmos``, was not run at ss_cold. The pulse stays inside 100 to
  150 ps there. It is narrower at tt and ff_cold, where it was narrowed to hold beta in its window.

Pump at the bottom of the control range when cold
  At 0.4 V and ss_cold the dummy follower sits 189 mV below ``vctrl`` in the tracking gear. The
  pump's charge with ``up`` and ``down`` both on is then -98 fC, and the PFD bench's static offset
  is -374 ps. Both are in line at 0.85 and 1.3 V. The range design keeps ``vctrl`` in the middle
  70% of a band (above about 0.55 V) in lock, so no row is missed unless a band leaves the loop
  near 0.4 V when cold. At ff_hot_low the offset at 0.85 V is 11 ps, against 5 ps in the jitter
  budget's pump line.

Bias current against the passives
  The constant-gm reference gives 14.1 uA at ff_highrc and 30.0 uA at ss_lowrc against about
  20 uA, because its current follows the resistor. Every block mirrors it, so the pump gain and
  the tracking bandwidth move by the same ratio, and the pump gain row should be checked at these
  two crossings. At ff_highrc the outputs overshoot to 4.2 times their final value during a 1 us
  supply ramp. The series resistance of the ring's output seen by the divider (0.82 to 1.52 kOhm)
  stays near the 1.44 kOhm that the divider benches put in front of it.

Injection with an ideal pulse
  With an ideal 120 ps pulse at 0.81 V in band 2, beta falls to 0.24 at ss_cold and ff_highrc and
  0.27 at ff_hot_low, where the ring runs near 1.08 GHz. The ``ring`` bench measures beta with
  ``inj_pulse`` at 0.6 and 1.2 GHz at the corners and both temperature ends, so the 0.3 to 0.45
  window is not shown at the crossings by this run.

The control-node leakage at ff_hot_low (2.2 nA with the tracking gear on and ``up`` held) stays
under 3 nA, and standby drops the gear.

What was run and what was not
-----------------------------

All 14 design benches ran at all seven conditions. ``ring_inject`` stopped at ss_hot in the first
run, because the ring there runs at 0.97 GHz and a 20 ns run did not reach the twentieth
crossing. Its runs now last 24 ns and print no figure where a point is missing, and it was rerun at
every condition. The ``ring_settle`` logs keep one failed measure at the end of their crossing
search, which does not touch the figure. The ``tspc_div`` reruns log a failed measure in the
second release's ``release`` window for N = 12 to 16, whose next ``refd`` edge falls after the end
of the run. The first ``fb`` figures come from the ``hold`` windows, which every N completes. The
sign-off benches (``ring``, ``pump``, ``retime``,
``divider``, ``loop`` and ``align``) were not run at the crossings, so beta with ``inj_pulse``,
the divider's margin, the retiming setup with ``cml2cmos`` and the closed loop remain unchecked
there. The ``release`` sign-off bench runs at both supply ends and both temperature ends of each
corner, which puts slow devices at -40 C and fast devices at 125 C at 1.71 V, with the corner's
passives rather than typical ones.
