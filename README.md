# Nemtrak

Nemtrak is a clock IP for a SKY130 1.8 V chiplet. It multiplies a 75 MHz reference by N = 8, 10,
12, 14 or 16 and gives the 0.6 to 1.2 GHz forwarded clock of a die-to-die link. A three-stage CML
ring is injection-locked on every reference edge, so its phase follows the reference. A
charge-pump frequency-tracking loop holds the ring's free-running frequency at N times the
reference, so that in lock the injection corrects almost nothing. The feedback passes through a
CML static divide-by-2 whose bias is calibrated per band, then a TSPC divide-by-4 to 8 and a
retiming flop clocked by the ring.

```
ref ─┬─> inj_pulse ──inj──> ring: 3 CML stages, 8 bands, tail tuning ──ringp/n──┬─> cml2cmos ──> clk_out (100 fF)
     │     refd                     ^ vctrl                                       │        └─ ckr
     │      v                       │                                             v               v
     │     pfd ─up/dn─> cp ─> loop_filter              bias_dac ─vbias─> cml_div2 ─> cml2cmos ─> tspc_div ─> fb
     │      ^ └─ early, late                                ^ code                                            │
     │      └───────────────────────────────────────────────┼─────────────────────────────────────────────────┘
     └─> control logic (75 MHz): band, N, code, gears, enables             bias_gen feeds every block
```

## Results

Every figure below is from a schematic simulation with estimated wire loads (no block is drawn
yet). Figures of the sign-off benches come from `signoff sim signoff/nemtrak.toml BENCH --corner
CORNER` on this tree; block figures come from the design benches in `benches/blocks/` run with
`make sim`. Figures of the model come from the `model` bench, which fits the edge-by-edge model to short
runs of each block at its corner, and at tt it also gives the random-jitter estimate.

The closed loop holds lock at tt, ss_hot and ff_cold. Each run starts from presets solved in
settled ring-level decks, at the control voltage that the locked loop holds, read from an
injection-only run of the analog top, and shifts the reference 200 ps late after its first edge. Injection
alone then holds the ring for seven shifted reference edges, as the logic waits before it pulses
`div_hold`, and the divider is released and the loop closed two reference cycles later. The
injection pulls the ring back to the stable zero of its phase response, 0.06 to 0.08 of a cycle
after the ring's rising crossing, and the tracking loop then trims the ring's free-running
frequency until the injection corrects a few ps a cycle. The clock and the divider take the ring's
outputs uncrossed, so `ckr` comes from the crossing that injection locks beside the pulse. At
ss_hot the injection pulls in about a quarter of the remaining error a cycle, so the first `fb`
needs the full wait to land within 75 ps of its `refd`. The bottom plates of the switched-off band
capacitors are tied to their top plates, so the ring's frequency no longer depends on how it
started, and the divider's reset holds it in a state that loads the ring nearly as it does
dividing (under 100 ppm apart).

| Loop (`loop` bench, 40 reference cycles at 1.2 GHz) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Band and control voltage for 1.2 GHz | 2, 0.947 V | 0, 0.626 V | 3, 0.714 V |  |
| Ring gain near 1.2 GHz, MHz/V | 366 | 295 | 368 |  |
| Divider code (lowest good code) | 4 (3) | 4 (3) | 3 (2) |  |
| Ring settling in the preset deck, ns | 8.1 | 10.6 | 6.4 |  |
| Ring's shift with the divider held, ppm | +14.6 | +89.6 | +93.4 | within 200 |
| Locked detuning from the injection-only run, mV | +1.46 | -2.75 | +0.42 |  |
| Control voltage held in lock against the preset, mV | +0.10 | -0.05 | -0.11 |  |
| Free-running error before the loop closes, ppm | 910 | 685 | 743 |  |
| First `fb` after the loop closes against `refd`, ps | -9.8 | +17.4 | -16.7 | within 75 |
| Start error after the release, ppm | +160 | +266 | +266 | within 150 |
| Free-running drift, cycles 31 to 35 against 36 to 40, ppm | 0.4 | 4.8 | 6.7 | within 10 |
| Output frequency error, last 10 cycles, ppm | 0.8 | 6.6 | 0.5 | at most 100 |
| Deterministic jitter, last 10 cycles, ps | 9.2 | 10.6 | 8.5 | at most 15 |
| Spread of the output's error by position in the reference cycle, ps | 9.0 | 9.9 | 8.3 |  |
| Output drift over cycles 30 to 40, ps | -0.3 | +0.7 | -0.3 |  |
| Injection correction per reference cycle, ps | -3.5 | +5.5 | +0.9 | within 6 |
| Mean `fb` against `refd`, last 10 cycles, ps | +0.5 | +11.5 | +4.5 |  |
| Supply power with the 100 fF load, mW | 7.25 | 6.23 | 8.48 | at most 10 at tt |
| CPU time of the bench, min (presets, detuning run) | 38.2 (4.8, 12.8) | 36.4 (5.2, 12.8) | 46.4 (5.0, 14.6) | 12 planned |

The loop figures come from design runs of `signoff sim signoff/nemtrak.toml loop` at each corner
on this tree (schematic with wire loads). The CPU times, with the preset and detuning runs'
shares in parentheses, were taken with nine to eighteen ngspice runs on the machine's eight cores.
The start error is above its row at every corner (doc/failures.rst, "Start error after the
release"); it was 133, 257 and 219 ppm before the tracking resistor was shortened.

### Reference step and supply ripple

The `loop` bench runs two closed-loop transients at once from the same presets, each fed through
0.5 Ohm of supply resistance. After the 40 cycles above, the first steps every reference edge
100 ps late, one cycle after the edge that closes cycle 40, and runs 20 more cycles. The rows
above come from its cycles 31 to 40. The second puts 18 mV of 10 MHz sine ripple on the supply
from the end of cycle 40 for 20 cycles, and its added jitter is the peak-to-peak TIE against its
own reference edges over the ripple cycles less that over its cycles 21 to 40.

The model for the step is fitted from the bench's own runs at the corner. The ring is a straight
line at the preset's gain through the frequency that the injection-only run gives at its two
held control voltages, whose neutral point also gives the offset of `fb` against `refd`. The
injection's phase response, the pump and the filter come from the model bench's block runs at
the preset, which add 2.6 CPU minutes at tt. The model runs 200 cycles to settle and then takes
the step. Both sides give the ring's lateness at each reference edge before its pulse, the
transistors from a line through the ring's crossings before the edge, each as its change from
the edge before the step.

| Step and ripple (`loop` bench, 1.2 GHz) | tt | ss_hot | Limit |
|---|---|---|---|
| Largest difference of model and transistors over 20 cycles after a 100 ps step, % of the step | 1.7 | 4.2 | at most 20 |
| Ring's change 1, 5, 10 and 20 cycles after the step, model, ps | -74.4, +1.6, +17.4, +7.7 | -75.8, -5.8, +17.0, +10.0 | |
| The same on transistors, ps | -75.3, +0.6, +16.5, +7.6 | -78.0, -5.7, +18.8, +14.2 | |
| Injection strength beta in the fitted model | 0.316 | 0.189 | |
| Jitter added by 18 mV of 10 MHz supply ripple, ps | 611.6 | 795.3 | at most 5 (stretch) |
| Peak-to-peak TIE against the reference, cycles 21 to 40 and ripple cycles, ps | 14.3, 625.9 | 36.8, 832.1 | |
| CPU time of the step and the ripple transient, min | 37.1, 36.6 | 33.6, 33.4 | |
| CPU time of the bench, min | 87.4 | 83.5 | |

These figures come from design runs of `signoff sim signoff/nemtrak.toml loop` at tt and ss_hot on
this tree (schematic with wire loads), with about ten ngspice runs on the machine's eight cores.
ff_cold has not been run. The model follows the transistors within 1.7 ps over the step at tt
and 4.2 ps at ss_hot. The TIE is folded within a ring period, so once the ring slips it reads at
most 833 ps. Under ripple the ring slips against
the reference, because its free-running frequency moves by about 0.083% a millivolt of supply
(doc/failures.rst, "Ring drifts past the injection under supply ripple"). The same sensitivity
moves the step transient by the feed's 2.0 mV DC drop from the presets, which are solved on an
ideal supply, so that run's rows differ from the table above, which was run on an ideal supply:
free-running error before the loop closes -534 ppm, first `fb` +41.1 ps, start error 682 ppm,
free-running drift 12.0 ppm, output frequency error 13.4 ppm, deterministic jitter 10.6 ps,
injection correction -3.4 ps, control voltage held 4.7 mV above the preset, and 7.23 mW. At
ss_hot the same run gives a start error of 668 ppm, a free-running drift of 29.4 ppm, a first `fb`
+226 ps after its `refd`, deterministic jitter of 17.1 ps, an output frequency error of 70 ppm and
an injection correction of +4.6 ps, with the control voltage held 6.0 mV above the preset.

![Lock transient at tt](doc/plots/lock.png)

The lock transient above is the same `loop` run at tt (schematic), drawn by `nemtrak.plot_lock`.
The upper trace is the control voltage, the lower one the phase of `fb` against `refd` and of the
output against the reference at each reference edge.

### Random jitter

ngspice has no periodic noise analysis, so the random jitter is an estimate from simulated
sensitivities and device noise, made by the `model` bench at tt alone. The ring's impulse
sensitivity comes from 0.3 fC charge kicks between injection pulses of the ring-level 1.2 GHz
deck (24 phases, a half-charge run checks linearity). Device noise comes from `.noise` at bias
points: one ring stage held at 24 points of its cycle, the bias network through the ring's
measured sensitivity to `vbn` and `vbp`, the pump with both switches on, the loop filter, and the
edges of the injection pulse and the output buffer. The fitted model shapes each source by the
injection's high-pass and the tracking loop and integrates from 10 kHz to 37.5 MHz. The
reference source's own noise is excluded.

| Source (model estimate at tt, 1.2 GHz, schematic) | rms jitter, ps | Share |
|---|---|---|
| Bias (V-to-I and swing replica through `vbn`, `vbp`) | 36.05 | 96.9% |
| Ring stage outputs (six nodes) | 4.93 | 1.8% |
| Ring tails (three nodes) | 4.07 | 1.2% |
| Pump with the filter's impedance | 0.20 | under 0.1% |
| Output buffer | 0.17 | under 0.1% |
| Loop filter's own noise | 0.10 | under 0.1% |
| Injection pulse path | 0.05 | under 0.1% |
| Total, against at most 10 (stretch 7) | 36.6 | |

The figures come from a design run of `signoff sim signoff/nemtrak.toml model --corner tt` on
this tree, with the estimate repeated on its records by `python3 -m nemtrak.random_jitter` after
the pump's averaging was corrected (11.8 CPU minutes for the random-jitter runs). The CI run of
the same design printed 36.66 ps in 11.7 CPU minutes. With the loop
bench's 7.25 mW at tt, the jitter-power figure of merit 10 log10(sigma^2 P), with sigma in
seconds and P in mW, is -200.1 dB. The row is not met. The ring's frequency moves by -7.5 GHz/V
on `vbn` and -6.7 GHz/V on `vbp`, and the flicker of the replica and the V-to-I falls mostly
between 1 and 10 MHz, above what the injection and the tracking loop remove
(doc/failures.rst, "Random jitter set by the ring's bias").

![Phase noise by source at tt](doc/plots/phase_noise.png)

The plot is drawn by `python3 -m nemtrak.plot_phase_noise` from the `jitter/phase_noise.json`
that the same run wrote (model estimate, schematic).

| Ring (`ring` bench, worse of -40 and 125 C) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest frequency, GHz | 0.394 | 0.300 | 0.521 | at most 0.6 |
| Highest frequency, GHz | 1.63 | 1.43 | 1.86 | at least 1.2 |
| Least band overlap, % | 17.0 | 25.0 | 10.3 | at least 10 |
| Swing, V differential peak | 0.415 to 0.520 | 0.376 to 0.506 | 0.449 to 0.540 | 0.35 to 0.55, floor 0.37 |
| Drift from -40 to 125 C, % | 0.88 | 6.66 | 6.38 | at most 7 |
| Tuning left in the held band, % | 6.62 | 5.62 | 6.05 | at least 2 |
| Least advance of one `inj_pulse` pulse, cycles | 0.044 | 0.045 | 0.039 | at least 0.04 |
| Least retard of one pulse, cycles | 0.048 | 0.049 | 0.044 | at least 0.04 |
| Injection strength beta | 0.41 to 0.51 | 0.40 to 0.51 | 0.37 to 0.48 | 0.3 to 0.45 |
| Restart shift after standby, ppm | +9.8, -15.7 | +26.7, -6.8 | +0.1, -5.3 | within 300 |
| Settling after `en`, ns | 19.6 to 22.8 | 25.8 to 27.5 | 16.9 to 22.0 | |

The ring figures come from design runs of `signoff sim signoff/nemtrak.toml ring` at each corner
(schematic with wire loads), with the injection's second leg at W 1.7 um. The injection figures
are the phase response of one pulse from the real `inj_pulse`, driven from the reference through
50 Ohm, at 0.6 and 1.2 GHz; the bench has no wire load on `inj`, so its pulse is stronger than the
analog top's. The second leg is now W 2.6 um, because the runs above left 0.039 cycles of advance
at ff_cold and 0.6 GHz; copies of the bench's injection run with it give 0.0422 and 0.0417 cycles
there at 125 and -40 C, and beta 0.39 to 0.52 at 0.6 GHz over five of the six points (doc/failures.rst,
"Injection strength above its window"). Beta is above its window (pending). The restart shift is
the ring's frequency after a start from standby against the same ring after 1 us of running.
Settling is measured with the divider enabled together with the ring.

| Pump (`pump` bench, both gears) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Gain error, acquisition and tracking, % | -4.1, -2.2 | +3.8, +5.5 | -5.4, -5.2 | within 10 |
| Standing current, acquisition and tracking, nA | +6.9, -59 | -1.3, -37 | +14.5, -34 | under 100 |
| Follower offset before `cp_en`, largest of the gears, mV | 0.19 | 3.87 | 0.35 | under 5 |
| Filter preset from 0 V, us | 0.62 | 0.85 | 0.45 | under 1 |
| Filter resistance, acquisition and tracking, kOhm | 16.8, 0.85 | 20.1, 1.03 | 14.1, 0.70 | |

The pump figures come from design runs of `signoff sim signoff/nemtrak.toml pump` on this tree
(schematic with wire loads),
with `pfd` driven by kit-cell edges into `cp`, the real `loop_filter` and `ring_vtoi`. The
retiming flops keep at least 118 ps of setup at 1.2 GHz over the corners (`retime` bench design
runs after the counter-release change, least at ss_hot).

| Release (`release` bench, worst of N = 8 and 16, 0.6 and 1.2 GHz) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| First `fb` against its `refd`, 1.71 V and -40 C, ps | +0.95 | +1.49 | +2.70 | within 75 |
| First `fb` against its `refd`, 1.89 V and -40 C, ps | +1.71 | +1.26 | -0.97 | within 75 |
| First `fb` against its `refd`, 1.71 V and 125 C, ps | -0.47 | -0.68 | -0.68 | within 75 |
| First `fb` against its `refd`, 1.89 V and 125 C, ps | -0.75 | -0.64 | -1.04 | within 75 |

The release figures come from design runs of `signoff sim signoff/nemtrak.toml release` on the
tree before the divider's reset was changed (schematic with wire loads). The counter is released
after a fall of `ckr`, and the first `fb` lands within 3 ps of the `refd` edge N ring periods
after the divider's release edge.

| Alignment (`align` bench, tt) | Sample 1 | 2 | 3 | 4 | 5 | Limit |
|---|---|---|---|---|---|---|
| `fb` after `refd` at the injection's neutral point, ps | -4.5 | +48.3 | +28.2 | -5.0 | -8.7 | within 10 |
| Tracking pump's charge at zero offset, fC | +11.5 | -0.5 | +11.7 | -17.2 | -7.5 | within 2.2 |
| Slope of the pull against phase | 0.39 | 0.25 | 0.33 | 0.32 | 0.33 | |

The alignment figures come from the `align` bench of `signoff run signoff/nemtrak.toml` in the CI
run of the tree with the shortened tracking resistor (schematic with wire loads). Each sample takes
its own band, code and control voltage from the loop bench's preset search on the same die. With
the same seeds, the CI run before that change gave -10.0, 23.1, 10.3, 2.2 and 15.9 ps and +12.6,
-4.5, -5.7, -2.3 and -17.9 fC; why each sample moved has not been read from the runs. Before the fourth trim load on the
replica, the same bench without mismatch put `fb` 22.8 ps after `refd` and the pump's charge at
-2.2 fC. The kit cells of the replica and of the PFD spread both figures by more than their
limits (doc/failures.rst).

| Tracking loop (`model` bench, tracking gear with injection, N = 8 to 16) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Closed-loop bandwidth, MHz | 1.24 to 1.68 | 1.70 to 2.54 | 1.30 to 1.41 | 0.5 to 2 |
| Least phase margin, deg | 86.4 | 78.5 | 87.5 | at least 50 |
| Pull-in from 5 mV off, cycles | 39 | 35 | 38 | at most 40 |
| Beta in the analog top, 0.6 and 1.2 GHz | 0.27, 0.31 | 0.17, 0.19 | 0.37, 0.34 | |
| Tracking pump, up and down, uA | 416, 410 | 425, 424 | 387, 402 | |
| Tracking resistance, kOhm | 0.83 | 1.00 | 0.68 | |

The tracking-loop figures come from the model (design runs `signoff sim signoff/nemtrak.toml model`
on this tree, schematic with wire loads, each block fitted at its corner). The model takes beta
from injection runs of `inj_pulse` into the ring in ring-level decks with the analog top's wire
loads, where the pulse is weaker than in the `ring` bench (doc/failures.rst). Bandwidth is above
2 MHz at ss_hot for N = 8 to 12. At ff, 1.71 V and 125 C the same runs give 1.58 to 1.94 MHz and
86.9 deg; at ss, 1.71 V and -40 C 1.61 to 2.27 MHz and 78.7 deg. The pull-in row is judged at each
corner's own temperature. At -40 C the pull-in at N = 16 is 41 cycles, at tt and at ss and
1.71 V (design runs), where no row judges it.

| Start-up (`model` bench, controller RTL on Icarus, N = 8 to 16) | tt | tt, 125 C | ss_hot | ss, -40 C | ff_cold | ff, 125 C | ff, 1.71 V, 125 C | Limit |
|---|---|---|---|---|---|---|---|---|
| Cold start, reset release to `locked`, worst N, us | 9.58 | 10.00 | 10.76 | 10.90 | 8.31 | 8.84 | 7.80 | at most 25 |
| Relock after 50 us of standby, us | 0.627 | 0.627 | 0.640 | 0.667 | 0.627 | 0.627 | 0.627 | at most 2 at 125 C |
| Ring settling after a standby, ns | 54.6 | 46.0 | 59.2 | 84.5 | 44.3 | 35.3 | 36.0 | |
| Code kept at 1.2 GHz | 6 | 5 | 5 | 7 | 6 | 5 | 5 | |
| Code from the `loop` bench's search at 1.2 GHz | 4 | | 4 | | 3 | | | |

After the blocks are fitted, the `model` bench runs the controller's own sequence through cocotb
on Icarus against the model. At each N it runs one cold start, holds lock for 50 cycles, enters
standby for 3750 cycles (50 us), with the filter floating on the fitted leakage, and times the
relock from the exit. The ring's settling comes from a 110 ns enable run from standby in the
bench's ring-level deck, and the controller waits CFG_SETTLE (7 cycles, 93 ns) after the ring's
enable before injection. The bench gives no relock figure where that run has not settled.

The figures above are model figures from the CI run of this tree (`.ci/run` on a clean clone,
schematic with wire loads, each block fitted at its condition). The relock is 47 to 50 cycles,
the exit sequence and the 32-cycle lock window, as the leakage moves `vctrl` by at most 0.21 mV
in 50 us. The controller keeps a code one to three steps above the `loop` bench's, because its
calibration also needs the lock window with the pump off, and the load of a lower code pulls
`fb` early (at tt and N = 16 code 4 starts 47 ps early, and the controller keeps code 6), while
the `loop` bench judges division alone. The start-up part takes 1.2 to 1.4 CPU minutes a
condition in that run.

| Divider (`divider` bench) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Margin at the chosen code, dB | 7.37 | 6.37 | 7.37 | at least 3 |
| Least margin of five mismatch samples, dB | 6.62 | 5.37 | 6.62 | at least 3 |
| Hysteresis, dB | 1.25 | 0.75 | 1.75 | |
| Code chosen at 1.2 GHz | 5 | 5 | 5 | |

The divider figures come from design runs of `signoff sim signoff/nemtrak.toml divider`
(schematic with wire loads); tt and ss_hot were run with the divider's PMOS reset, ff_cold only
before it. The divider current at tt (`div_dac` design bench,
1.2 GHz and 0.45 V of clock) is 120 uA at code 5, the code that the loop runs at, against 338 uA at the top code 7. The tuning curves of
every band at tt and 125 C are in `doc/plots/tuning.png` (`ring` bench through `signoff sim`, schematic).

![Ring tuning at tt](doc/plots/tuning.png)

## Blocks

Leaf cells are xschem schematics in `cells/`, each with the reason for every device size beside
it. The figures below come from their design benches at tt (`make sim
DECK=benches/blocks/NAME.sp`, schematic).

| Cell | Design | Figures at tt |
|---|---|---|
| `ring_stage`, `ring_replica`, `ring_vtoi` | LVT pair at twice the minimum length, res_high_po load trimmed by a PMOS from the replica, 7 MIM legs a side in 1.2x steps, one-sided injection switch into a current source mirrored from the tail bias (about 0.2 of the tail current, 1.57 times from band 4 up), swing loop and V-to-I that start within tens of ns of `en` | 2.41 mW for ring, replica and V-to-I at 1.2 GHz and -40 C (`ring` bench, `target_power_mw`), 21 ns to settle with the divider already biased (`ring_settle`) |
| `cml_div2`, `bias_dac` | Master-slave CML latches with res_high_po loads, clock pair steering a tail set by the DAC, 150 fF MIM couplings | 10 to 338 uA over codes 0 to 7, at least 1.5x a step (`div_dac`) |
| `cml2cmos` | LVT input pair, AC-coupled self-biased inverters | 48.8% duty into 100 fF, 216 ps to `ckr`, 1.18 mW (`cml2cmos`) |
| `inj_pulse` | Kit-cell NAND gate after a slow custom inverter that narrows the pulse when cold, `refd` replica from copies of the pulse gate and driver, six inverters with three trim loads, and a kit flip-flop | 82 to 104 ps pulse over corners and temperature (a probe deck with the real ring on `inj`, schematic; the deck is not kept in the tree) |
| `tspc_div` | TSPC counter, retiming on the divide-by-2 clock and then on `ckr` through its own clock buffer, release of the divider on the first `refd` edge after `div_hold` and of the counter and PFD on the next, with the `refd` sample taken inverted in a flop cleared in hold | exact N for M = 4 to 8, first `fb` 15 to 17 ps after its `refd` after a release at the corners (`tspc_div`, crossings run), 94.7 ps of least retiming setup at ss_hot (`retime` bench) |
| `pfd` | Kit flip-flops with an AND-OR reset, reset by `pfd_rst` until the loop closes, lock-window flops, `inv_4` on the up pair | 320 ps reset pulse, window -91 / +108 ps (`pfd`) |
| `cp` | Cascoded current steering, 10 or 440 uA, a steering pair and output switches for each gear, every steering gate driven make-before-break from its own local driver, bias kept up while `cp_en` is low, dummy follower with a 120 uA tail | tracking mismatch within 0.5% from 0.4 to 1.3 V at tt and -2.6% at 1.3 V at ss_hot, 0.22 nA standby leakage at ff, 1.89 V, 125 C (`cp` and `vctrl_leakage`) |
| `loop_filter` | R of 16 kOhm and 0.72 kOhm res_high_po, the larger shorted by an NMOS gear switch at `vss` below C1, C1 47 pF and C2 3 pF MIM, preset switch on `vctrl`, C1 preset switch of its own | 16.8 kOhm and 0.83 kOhm in the two gears at tt (`model` bench filter run) |
| `bias_gen` | Constant-gm reference with start-up, five cascoded 20 uA outputs, vpreset from a 2.0 to 2.7 kOhm res_high_po divider | 19.9 uA, vpreset 0.850 V, 0.546 mW (`bias_gen`) |

## Controller

The controller `nemtrak_ctrl` is synthesisable SystemVerilog in `rtl/`, one block a file, clocked by
the 75 MHz reference. It sequences start-up, band search, acquisition, injection, divider
calibration and lock, and it runs standby and the recovery from a lost reference. The `fb`
edges are counted in their own clock domain by a gray-coded counter that crosses into the
reference domain through two flip-flops. A watchdog clocked by `fb` forces `cp_en` and `inj_en`
low and raises `ref_lost` when the reference stops, and a four-phase handshake makes sure that the
reference domain has seen the loss before `ref_lost` falls. Every output is a flip-flop output,
gated only by `rst_n` and by the watchdog.

From a cold start the controller holds the Reset settings for 75 cycles (filter preset on, pump
and injection off, DAC code 7, acquisition gear, ring and divider on). Band search starts two
bands slower than the typical band for N (CFG_BAND8 to CFG_BAND16) and steps toward faster bands.
Each band settles for 2 cycles and is then counted over 32 cycles. A count that does not rise
above the last kept count, or that exceeds 40, is a miscount and is not kept. When a count first
reaches 32, the band before is kept if its count is nearer 32 or as near (its lock point lies
above the preset, where the ring's gain is higher). If no count reaches 32, the fastest band
tried is kept. Every entry to band search passes through the
Reset state again for its 75 cycles, so that the filter settles at the preset before a band is
counted. Acquisition then runs the pump in the acquisition gear until 32 consecutive
cycles fall inside the lock window. After 900 cycles without that, band search is repeated once,
and the second time `cal_fail` is set. The injection step turns injection on in the tracking
gear with a 2-cycle `div_hold` pulse and waits for another 32 cycles inside the window.
Calibration stops the pump and steps the code down from 7, judging each code over 16 cycles after
2 cycles of settling. A code passes when the count is exactly 16 and the window is never missed.
At the first failing code the controller sets the lowest good code plus one, pulses `div_hold`
and confirms over 16 cycles once the window has held four cycles in a row (at the latest 32 cycles
after the release), stepping up one more code if the confirm fails. Lock runs the pump
in the tracking gear and sets `locked` after 32 cycles inside the window. Once `locked` is set,
4 misses in 16 cycles are a loss of lock, which sets the sticky lost bit and restarts band
search.

`cal_fail` is set when code 7 fails, when code 7 is the lowest good code, when the second
confirm fails, or when acquisition or the injection step times out twice. The controller then
holds the ring and divider on with the filter preset, until you write CTRL.restart or MULT.

In standby (CTRL.standby) the ring, divider, pump and injection are off, the gear is dropped so
that the tracking current does not flow through the pump's dummy path, the filter floats, and
band and code are held. When you clear the bit, the ring and divider restart, injection comes on
CFG_SETTLE cycles later with a 2-cycle `div_hold` pulse, and the controller returns to Lock. A
standby that began before `locked` was set returns to band search instead. A write to MULT or
CTRL.restart during standby takes effect at the exit, again through band search. When the
reference returns after a loss, the controller waits for `ref_lost` to fall (at most 16 cycles)
and then takes the same exit path.

The test entry is read from tied inputs while `rst_n` is low. With `test_en` high, the outputs
hold the loop's starting state from time zero (preset off, injection on, `div_hold` high, pump
off, tracking gear, the test band, code and N). Counting the first rising `clk` edge with `rst_n`
high as edge 1, `div_hold` falls on edge CFG_HOLD + 1 (the eighth edge by default), the pump
turns on in the tracking gear on the same edge, and the controller tracks in Lock with the code
held. A `test_mult` above 4 is taken as 4.

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | 75 MHz reference |
| `rst_n` | in | 1 | Asynchronous reset, active low, released synchronously inside |
| `fb` | in | 1 | Feedback clock, counted in its own domain |
| `early`, `late` | in | 1 | Lock-window flags, inside the window when both are low |
| `reg_addr` | in | 8 | Register address |
| `reg_wdata` | in | 8 | Write data |
| `reg_we` | in | 1 | Write strobe, sampled on `clk` |
| `reg_rdata` | out | 8 | Read data of `reg_addr`, combinational, 0 while in reset |
| `test_en` | in | 1 | Tied input that selects the test entry, read while `rst_n` is low |
| `test_band`, `test_code` | in | 3 | Tied band and DAC code of the test entry |
| `test_mult` | in | 3 | Tied `nsel` of the test entry |
| `band_t` | out | 7 | Band, thermometer (bit i high when i < band) |
| `nsel` | out | 3 | Divide select, N/2 - 4, always 0 to 4 |
| `dac_t` | out | 7 | Divider DAC code, thermometer |
| `ring_en`, `div_en` | out | 1 | Ring and divider enables |
| `div_hold` | out | 1 | Holds `cml_div2`, `tspc_div` and the retiming flop in reset |
| `cp_en` | out | 1 | Pump enable |
| `gear` | out | 1 | Pump and filter gear, 0 acquisition, 1 tracking |
| `inj_en` | out | 1 | Injection enable |
| `preset` | out | 1 | Filter preset to 0.85 V |
| `ref_lost` | out | 1 | Reference lost, from the watchdog in the `fb` domain |
| `locked` | out | 1 | Lock flag, same as STATUS.locked |
| `cal_fail` | out | 1 | Calibration failed, same as STATUS.cal_fail |

Registers are 8 bits wide and are written on `clk` while `reg_we` is high.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 standby, 2 restart | 0x01 | Enable low powers everything down and returns to Reset. Restart reads 0 and returns to band search |
| 0x01 | MULT | 7:0 N | 16 | N = 8, 10, 12, 14 or 16, another value is ignored. A write restarts at band search |
| 0x02 | STATUS | 0 locked, 1 lost, 2 cal_fail, 3 ref_lost, 7:4 state | | Read only, except that writing 1 to the sticky lost bit clears it |
| 0x03 | BAND | 2:0 band, 7 override | 0x00 | Reads the band in use. With bit 7 set, the next band search uses the written band and skips the search |
| 0x04 | CODE | 2:0 code, 7 override | 0x00 | Reads the code in use. With bit 7 set, the next calibration sets the written code with a `div_hold` pulse and is skipped |
| 0x05 | CFG_HOLD | 7:0 | 7 | Reference edges after reset release before `div_hold` falls in the test entry |
| 0x06 | CFG_SETTLE | 7:0 | 7 | Reference cycles from ring enable to injection on after standby |
| 0x08 to 0x0C | CFG_BAND8 to CFG_BAND16 | 2:0 | 5, 4, 3, 3, 2 | Typical band at the preset for N = 8 to 16 |

| State (STATUS[7:4]) | Code |
|---|---|
| Reset, or powered down with enable low | 0 |
| Band search | 1 |
| Acquisition | 2 |
| Injection | 3 |
| Calibration | 4 |
| Confirm | 5 |
| Lock | 6 |
| Standby, its exit and the wait for the reference | 7 |
| Test hold | 8 |
| Fail | 9 |

`make logic` lints the RTL with Verilator (`-Wall`, no warnings), synthesises it with Yosys
(`synth -flatten -top nemtrak_ctrl`, which fails on any latch) and runs the reset test in Icarus
(`python3 -m nemtrak.logic_reset`). On this tree the generic synthesis gives 1335 cells, and the
reset test gives `reset_unknowns = 0` with and without the test entry. The reset test samples
every output from time zero, through reset and for 120 cycles after release, and counts the
output bits that are ever x or z. The self-checking bench that closes the loops around the model
is separate, and its figures are not given here.

## Set-up

Two commands do all the set-up on a fresh machine of this kind (SKY130 in `$PDK_ROOT`, ngspice,
xschem and `signoff` on the path):

| Command | What it does |
|---|---|
| `make lock` | Netlists every cell, runs the transistor loop at the typical corner and draws `doc/plots/lock.png` |
| `make logic` | Lints and synthesises the controller RTL and runs its reset test in Icarus |
| `make check` | Runs what CI runs: the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Both create a Python environment in `.venv` from `requirements.txt` (numpy, scipy, matplotlib,
pytest). `.ci/run` installs what is missing and calls `make check`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the limits of the
specification (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.
`signoff/nemtrak.limits.toml` is a locked copy and is never edited.

| Bench | Kind | What it measures |
|---|---|---|
| `ring` | ngspice deck `benches/ring.sp`, then `python3 -m nemtrak.injection` | Every band at both ends of the control range and at the 0.85 V preset, swing, drift from -40 to 125 C, settling after `en`, and the phase response of one `inj_pulse` pulse at 0.6 and 1.2 GHz |
| `pump` | ngspice deck `benches/pump.sp`, then `python3 -m nemtrak.pump` | `pfd` and `cp` into the real `loop_filter` and `ring_vtoi`: charge per cycle against phase offset in both gears, standing current, follower offset, filter preset time |
| `retime` | ngspice deck `benches/retime.sp` | Setup of the retiming flops at 1.2 GHz with `ckr` from `cml2cmos`, at the least and greatest swing |
| `divider` | `python3 -m nemtrak.divider_bench` | Sensitivity curves by upward and downward amplitude sweeps, the code search at five frequencies and three swings, margin at the chosen code |
| `release` | ngspice deck `benches/release.sp`, then `python3 -m nemtrak.release` | `tspc_div` with `ckr` from `cml2cmos`: the first `fb` against its `refd` after `div_hold` falls, at N = 8 and 16 and at 0.6 and 1.2 GHz, at both supply ends and both temperature ends |
| `model` | `python3 -m nemtrak.model_bench` | Short runs of each block at its corner (band curves, divider codes and state, the injection's phase response, the divider's sensitivity and restart, pump, filter, bias and preset), the edge-by-edge model fitted to them, and the tracking loop's bandwidth, phase margin and pull-in over N = 8 to 16 |
| `loop` | `python3 -m nemtrak.loop_bench` | Band, control voltage and divider code for 1.2 GHz from ring-level decks that settle, the ring's shift with the divider held, the control voltage that the locked loop holds from an injection-only run of the analog top, then two transients of the whole transistor loop at once: 40 reference cycles and a 100 ps reference step with 20 more, compared with the model fitted at the corner, and 40 cycles with 20 of supply ripple |
| `align` | `python3 -m nemtrak.align_bench` | The analog top with the ring held at two control voltages around its own 1.2 GHz point and injection alone holding it, at tt in five fixed-seed mismatch samples: `fb` against `refd` at the injection's neutral point, and the tracking pump's charge at zero offset into its own filter |

## Design flow

Leaf cells are xschem schematics in `cells/`. The ring and the analog top `nemtrak_core` are
SPICE in `spice/`. `make netlist` writes every level to `build/` and adds estimated wire loads.
`make sim DECK=benches/blocks/cp.sp CORNER=ss_hot` runs one design bench at one corner in its own
folder, with ngspice set up as the sign-off command sets it (HSPICE compatibility, which changes
how the kit's netlists are read and moves the ring by up to 1%). `make crossings` runs every
design bench once at the crossings of the specification's ranges, outside CI, and writes
`build/crossings/summary.txt`. Behavioural stand-ins of every block are kept in `behavioural/` for loop studies and are
never used by a sign-off bench.

The random-jitter estimate can be repeated on a finished `model` run at tt with
`python3 -m nemtrak.random_jitter FOLDER`, which reads the kicked runs already in the folder, and
`make phase-noise` runs the bench at tt and redraws the plot.

### Wire loads

Until a cell is drawn, every net except the supplies carries a capacitor to `vss`, added by
`nemtrak/wireload.py` when the netlist is written:

| Level | Load per net |
|---|---|
| Leaf cell | 0.5 fF plus 0.25 fF for each device terminal on the net |
| Ring and analog top | 2 fF plus 1 fF for each block pin on the net |

## Documents

- `doc/design_review.rst`: failing cases found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met so far, each with its cause and fix.
- `doc/crossings.rst`: block benches at the crossings of the specification's ranges.
