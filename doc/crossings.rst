Crossings
=========

Each block's shortest design bench was run once, outside CI, at the crossings of the
specification's ranges that the sign-off corners do not reach: slow and cold (ss_cold: ss, 1.71 V,
-40 C), fast and hot at low supply (ff_hot_low: ff, 1.71 V, 125 C), and passives against
transistors (ss_lowrc: ss, 1.71 V, 125 C with low resistors and capacitors; ff_highrc: ff, 1.89 V,
-40 C with high resistors and capacitors). The runs were made with ``make crossings`` on the
schematics of this tree with estimated wire loads, before the last trim of the ``refd`` replica
and the change of the ``tspc_div`` release. ``build/crossings/summary.txt`` holds every figure.
The design benches were not rerun at tt, ss_hot and ff_cold in the same tree, so the corner
columns below come from the sign-off benches or from the design benches of the blocks as
recorded in the README.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 26

   * - Figure (design bench)
     - ss_cold
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
     - At the corners, or the target
   * - Acquisition pump up / down at 0.85 V, uA (``cp``)
     - 9.92 / 9.96
     - 10.0 / 10.1
     - 9.98 / 9.99
     - 10.0 / 10.1
     - 10
   * - Tracking pump up / down at 0.85 V, uA (``cp``)
     - 418 / 421
     - 420 / 419
     - 421 / 421
     - 418 / 419
     - 420
   * - Divider current at codes 5 and 7, uA (``div_dac``)
     - **29 / 75**
     - 115 / 315
     - 103 / 271
     - 128 / 364
     - about 110 / 300 at the corners
   * - Ring bias current, uA (``bias_gen``)
     - 16.6
     - 23.9
     - **30.0**
     - **14.1**
     - 20
   * - Tracking-gear series resistance, kOhm (``loop_filter``)
     - **8.70**
     - 0.86
     - 0.99
     - 0.83
     - about 1
   * - Injection pulse width at half supply, ps (``inj_pulse``)
     - **178**
     - 110
     - 125
     - 106
     - 100 to 150
   * - PFD static offset at 0.4 V, ps (``pfd``)
     - **-297**
     - -5
     - -50
     - -42
     - -15 to +5 at the corners
   * - Lock window, late edge, ps (``pfd``)
     - 151
     - 109
     - 131
     - 92
     - 100
   * - ``ckr`` delay at 1.2 GHz, ps (``cml2cmos``)
     - 339
     - 202
     - 256
     - 176
     - 163 to 270 at the corners
   * - Injection strength with an ideal pulse (``ring_inject``)
     - 0.25
     - 0.28
     - 0.41
     - 0.24
     - see the ``ring`` bench for ``inj_pulse`` driving the ring
   * - Ring at 0.85 V, band 2, GHz / swing, V (``ring_osc``)
     - 1.03 / 0.43
     - 1.02 / 0.43
     - 1.21 / 0.41
     - 1.03 / 0.46
     - swing 0.35 to 0.55
   * - Settling after ``en``, ns (``ring_settle``)
     - **116**
     - 55
     - 61
     - 65
     - 51 to 85 at the corners with the divider enabled together
   * - Divider source resistance, kOhm (``div_source``)
     - 9.50
     - 3.87
     - 3.19
     - 7.34
     - 
   * - Standby leakage on ``vctrl`` (``vctrl_leakage``)
     - under 1 nA
     - under 1 nA
     - under 1 nA
     - under 1 nA
     - under 3 nA

Figures in bold are out of line with the corners. Every bench ran without an ngspice error except
``tspc_div``, whose measurements of the first ``fb`` after release failed at every crossing,
because the bench was written for a release on the first ``refd`` edge and the divider now waits
for a second one. The ``ring_settle`` logs carry one failed measure at the end of their search
loop, which does not touch the figure.

Findings
--------

The crossings show these cases, which stay open in ``signoff/pending`` under ``crossings``:

- Slow and cold is the slowest case for every CMOS path, not ss_hot. The injection pulse is
  178 ps wide, outside its 100 to 150 ps target, ``ckr`` comes 339 ps after the ring, and the PFD
  carries a static offset of -297 ps at 0.4 V.
- The divider's current at slow and cold is a quarter of its value at the corners at every code,
  so the divider's sensitivity there must be checked in the ``divider`` bench.
- The tracking gear's switch leaves 8.7 kOhm at slow and cold, against about 1 kOhm at the
  corners, which changes the tracking loop's zero by a factor of 8.
- The constant-gm bias spreads from 14 to 30 uA when the passives run against the transistors.
- Settling after ``en`` takes 116 ns at slow and cold.
