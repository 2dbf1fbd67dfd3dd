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

The kit's standard cells in every bench are netlists extracted from the kit's own cell layouts,
with their junction areas and wiring (see Design flow).

The `loop` and `align` benches load `fb`, `early` and `late` as the controller does, each with the
input of a kit `buf_2`, which stands for the controller's input buffer, and 50 fF of wire. `tspc_div` drives the `fb` port through a
`buf_2` of its own, and `refd` carries a like dummy, so the `fb` net at the PFD sees only that
fixed input whatever the port drives. `early` and `late` leave `pfd` through inverters behind its
window flops, outside the path of `up` and `dn`.

The closed loop holds lock at tt, ss_hot and ff_cold, and meets its jitter and correction rows at
tt and ff_cold with `fb`, `early` and `late` loaded as the controller loads them. Each run starts
from presets solved in settled ring-level decks, at the control voltage that the locked loop holds,
read from an injection-only run of the analog top. The reference is shifted after its first edge so
that the second pulse finds the ring 40 ps from the phase at which injection alone settles it, a
shift taken from the ring's phase at the pulses of that injection-only run. Injection alone then
holds the ring for sixteen shifted reference edges, by which it has captured the ring (the row
`capture_before_release` holds the last five steps of the ring's phase against its pulses within
0.003 cycles), and the divider is released and the loop closed two reference cycles later. The
injection holds the ring at the stable zero of its phase response, 0.03 to 0.07 of a cycle after
the ring's rising crossing, and the tracking loop then trims the ring's free-running frequency
until the injection corrects a few ps a cycle. The clock and the divider take the ring's outputs
uncrossed, so `ckr` comes from the crossing that injection locks beside the pulse. The bottom
plates of the switched-off band capacitors are tied to their top plates, so the ring's frequency
does not depend on how it started, and the divider's reset holds it in a state that loads the ring
nearly as it does dividing (under 100 ppm apart).

At ss_hot the `refd` replica's kit inverters and flop slow down more than the CML-to-CMOS path
that they copy, so `fb` leads `refd` by about 51 ps at the injection's neutral point (`align`
bench without mismatch), and the locked loop holds the ring detuned so that each pulse corrects
27 ps. The deterministic jitter and the correction rows are missed there (`signoff/pending`,
doc/failures.rst, "Replica delay that does not track").

| Loop (`loop` bench, 40 reference cycles at 1.2 GHz) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Band and control voltage for 1.2 GHz | 2, 0.947 V | 0, 0.624 V | 3, 0.716 V |  |
| Ring gain near 1.2 GHz, MHz/V | 365 | 221 | 372 |  |
| Divider code (lowest good code) | 4 (3) | 4 (3) | 4 (3) |  |
| Ring settling in the preset deck, ns | 7.4 | 11.5 | 6.4 |  |
| Ring's shift with the divider held, ppm | +12.6 | +97.8 | -33.0 | within 200 |
| Locked detuning from the injection-only run, mV | +0.67 | -9.38 | +3.59 |  |
| Control voltage held in lock against the preset, mV | +0.38 | +1.15 | -1.54 |  |
| Reference shift after the first edge, ps | 276 | 327 | 239 |  |
| Largest step of the ring's phase, last five cycles before the release, cycles | 0.0011 | 0.0023 | 0.0011 | at most 0.003 |
| Free-running error before the loop closes, ppm | +703 | -1158 | +1680 |  |
| First `fb` after the loop closes against `refd`, ps | -7.2 | +3.2 | -37.5 | within 75 |
| Start error after the release, ppm | +135 | +65 | +744 | within 150 |
| Free-running drift, cycles 31 to 35 against 36 to 40, ppm | 2.7 | 0.2 | 0.6 | within 10 |
| Change of the mean `vctrl`, cycles 31 to 35 to cycles 36 to 40, uV | -11 | -0.4 | -57 |  |
| Output frequency error, last 10 cycles, ppm | 1.0 | 0.7 | 4.9 | at most 100 |
| Deterministic jitter, last 10 cycles, `fb`, `early` and `late` loaded, ps | 13.0 | 25.7 | 12.0 | at most 15 |
| Spread of the output's error by position in the reference cycle, ps | 12.7 | 25.5 | 11.2 |  |
| Output drift over cycles 30 to 40, ps | +0.3 | +0.1 | +0.7 |  |
| Injection correction per reference cycle, ps | -1.6 | +27.2 | -2.4 | within 6 |
| Mean `fb` against `refd`, last 10 cycles, ps | +0.1 | +7.4 | +0.4 |  |
| Supply power with the 100 fF load and the controller's load on `fb`, `early` and `late`, mW | 7.50 | 6.50 | 8.74 | at most 10 at tt |
| CPU time of the bench, min (to the end of the presets, to the end of the detuning run) | 41.6 (3.4, 10.1) | 39.0 (3.2, 9.5) | 51.6 (3.5, 12.0) | 12 planned |

The loop figures come from design runs of `signoff sim signoff/nemtrak.toml loop` on this tree
(schematic with wire loads and extracted kit cells), which also give the CPU times. The three
corners ran at once beside the `release`, `retime` and `align` benches, at times with more ngspice
runs than the machine's eight cores, so the CPU times come from a shared machine. At ff_cold the
injection-only run put the locked control voltage 1.5 mV above where the loop settled, so the start
error there is above its row (doc/failures.rst, "Start error after the release"). There the mean
`vctrl` over each reference cycle still falls, by 465 uV over the last 20 cycles and 102 uV over
the last 10, while the ring's free-running error moves by 0.6 ppm. The `vctrl` figures are read
from the `loop.txt` records of this tree's CI sign-off run, whose printed figures equal those of
the design runs.

![Lock transient at tt](doc/plots/lock.png)

The lock transient above is the same `loop` run at tt (schematic), drawn by `nemtrak.plot_lock`.
The upper trace is the control voltage, the lower one the phase of `fb` against `refd` and of the
output against the reference at each reference edge.

### Controller in the closed loop

The sign-off `loop` bench still drives the analog top's control pins from sources, because the
closed loop with the controller has been run at tt and ss_hot only and not yet at ff_cold
(`signoff/pending`). `nemtrak/cosim.py` holds the controller's part of that deck. The controller's
RTL runs on Icarus inside ngspice (d_cosim), compiled into the run folder from `rtl/` and the
wrapper `benches/loop/ctrl_cosim.sv`, and the run fails if `iverilog` is missing or the build fails. The
controller starts from its test entry, with the preset band and code and N = 16 on tied inputs,
and `rst_n` rises 0.5 ns before the first reference edge. Every control pin is driven by a
dac_bridge with 100 ps edges through a kit `buf_2`, whose supply current is part of the power row.
d_cosim sets every output low at the operating point and gives the logic's values 1 ps later, so
an XSPICE OR gate with a power-on pulse that ends at 0.25 ns holds the pins whose test entry is
high, and the analog top starts from the state that the logic holds from time zero.
The logic is clocked by the analog top's own `ref` node and reads `fb`, `early` and `late` at its
ports through adc_bridges, which draw no current, so the deck loads each of those ports as the
`loop` bench does. The run prints `vctrl` at time zero and at the release
(`vctrl_start_v`, `vctrl_release_v`), and it fails if the controller leaves the test entry's path:
the preset on, injection off, the gear, band or code changing, `div_hold` rising again, the pump off
after the release, or STATUS other than Test hold and then Lock.

| Closed loop with the controller (closed-loop part alone, design run) | tt | ss_hot |
|---|---|---|
| Output frequency error, last 10 cycles, ppm | 1.2 | 7.1 |
| Deterministic jitter, last 10 cycles, ps | 9.3 | 10.6 |
| First `fb` after the loop closes against `refd`, ps | -10.0 | +17.6 |
| Start error after the release, ppm | 167 | 263 |
| Injection correction per reference cycle, ps | -3.4 | +5.5 |
| Supply power with the 100 fF load and the pin buffers, mW | 7.25 | 6.23 |
| `vctrl` at time zero and at the release, V | 0.9485, 0.9514 | 0.6229, 0.6279 |
| CPU time of the closed-loop run, min | 28.4 | 26.3 |

These design runs simulated the kit cells from the kit's plain netlists, with the earlier `inj_pulse`
and `tspc_div`, and have not been repeated on this tree. They repeat only the bench's closed-loop run with the controller in its deck, at the presets and locked control voltage that
the `loop` runs at each corner printed on this tree (band 2, code 4, 0.94845 V at tt, band 0,
code 4, 0.62289 V at ss_hot). The free-running error before the loop closes reads 580 and 33 ppm
against the Loop table's 910 and 685, and the drift 0.4 and 4.0 ppm, with the other figures as in
the table to within 0.5 ps or 0.6 ppm except the start errors (167 against 160 ppm at tt, 263 against
266 at ss_hot).
The closed-loop run took 28.4 and 26.3 CPU minutes against about 25.4 and 23.6 without the
controller (the Loop table's totals less their preset and detuning shares), so d_cosim and the
buffers add about 3 minutes, on a machine loaded differently. `vctrl` holds its preset until the
pump is enabled on the eighth reference edge and then rises 4.3 mV at tt and 6.9 mV at ss_hot in
6 ns with the PFD still held in reset, 0.8 and 1.2 mV of which remain when the loop closes.

ngspice lowers the transient's truncation tolerance (trtol) from 7 to 1 for the whole circuit when
XSPICE devices are present. The bench sets it back with `set xtrtol=7`, so that the analog top is
integrated as it was with voltage sources on its pins.

| Release timing (`python3 -m nemtrak.cosim CORNER`, 11 reference cycles, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `refd` after the reference's rising edge, ps | 811 | 1088 | 645 |
| `div_hold` at the pin after the rising edge before it, ps | 6857 | 6885 | 6834 |
| `hold_b` inside `tspc_div` at half supply, after the same edge, ps | 7135 | 7201 | 7097 |
| Last low `ckr` sample before the releasing `refd` edge, after `hold_b`, ps | 6541 | 6497 | 6657 |
| `hold_b` after the last `ckr` sample before the `refd` edge ahead, ps | 6805 | 6839 | 6604 |
| Releasing `refd` edge, counted from 0 | 8 | 8 | 8 |

These runs too simulated the kit cells from the kit's plain netlists and are not repeated on this
tree. The deck is the analog top with the controller at the band, code and control voltage of the
Loop table, and it runs as a design run outside sign-off (`python3 -m nemtrak.cosim tt` writes to
`build/cosim/tt`). These runs were made before the power-on pulse was added, so their analog top
started with its controls off for the first 0.2 ns, seven reference cycles ahead of the release. The release is taken on the `refd` edge after `div_hold` falls with more than
6 ns to the `ckr` samples on either side. With `div_hold` on the rising `clk` edge, the same deck
put the sample inside the 0.6 ns ramp of `hold_b` at tt and ss_hot (doc/failures.rst, "Divider
release racing the `refd` sample").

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
| Bias (V-to-I and swing replica through `vbn`, `vbp`) | 29.96 | 96.6% |
| Ring stage outputs (six nodes) | 4.31 | 2.0% |
| Ring tails (three nodes) | 3.57 | 1.4% |
| Pump with the filter's impedance | 0.26 | under 0.1% |
| Output buffer | 0.17 | under 0.1% |
| Loop filter's own noise | 0.09 | under 0.1% |
| Injection pulse path | 0.06 | under 0.1% |
| Total, against at most 10 (stretch 7) | 30.5 | |

The figures come from the design run of `signoff sim signoff/nemtrak.toml loop model` on this tree
(5.6 CPU minutes for the random-jitter runs). With the loop bench's 7.48 mW at tt, the
jitter-power figure of merit 10 log10(sigma^2 P), with sigma in seconds and P in mW, is
-201.6 dB. The row is not met. The ring's frequency moves by -7.5 GHz/V on `vbn` and -6.7 GHz/V on
`vbp`, and the flicker of the replica and the V-to-I falls mostly between 1 and 10 MHz, above
what the injection and the tracking loop remove (doc/failures.rst, "Random jitter set by the
ring's bias"). The stronger injection takes out more of it than the earlier pulse did.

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
| Least advance of one `inj_pulse` pulse, cycles | 0.054 | 0.053 | 0.045 | at least 0.04 |
| Least retard of one pulse, cycles | 0.054 | 0.059 | 0.050 | at least 0.04 |
| Injection strength beta | 0.45 to 0.57 | 0.45 to 0.51 | 0.42 to 0.55 | 0.3 to 0.45 |
| Restart shift after standby, ppm | -10.1, -15.3 | +22.3, +0.6 | -0.2, -1.0 | within 300 |
| Settling after `en`, ns | 19.7 to 22.9 | 25.9 to 27.6 | 17.0 to 22.1 | |

The ring figures come from design runs of `signoff sim signoff/nemtrak.toml ring` on this tree
(schematic with wire loads and extracted kit cells), at each corner at -40 and 125 C. The
injection figures are the phase response of one pulse from the real `inj_pulse`, driven from the
reference through 50 Ohm, at 0.6 and 1.2 GHz. The bench has no wire load on `inj`, so its pulse is
stronger than the analog top's, and beta is above its window (`signoff/pending`, doc/failures.rst,
"Injection strength above its window"). The restart shift is the ring's frequency after a start
from standby against the same ring after 1 us of running. Settling is measured with the divider
enabled together with the ring.

| Pump (`pump` bench, both gears) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Gain error, acquisition and tracking, % | -4.1, -3.3 | +3.8, +4.7 | -5.2, -6.5 | within 10 |
| Standing current, acquisition and tracking, nA | +5.7, +1.8 | +1.1, -3.1 | +7.3, +8.7 | under 100 |
| Follower offset before `cp_en`, largest of the gears, mV | 0.19 | 3.87 | 0.36 | under 5 |
| Filter preset from 0 V, us | 0.47 | 0.64 | 0.34 | under 1 |
| Filter resistance, acquisition and tracking, kOhm | 16.8, 0.85 | 20.1, 1.03 | 14.1, 0.70 | |

The pump figures come from design runs of `signoff sim signoff/nemtrak.toml pump` on this tree
(schematic with wire loads and extracted kit cells),
with `pfd` driven by kit-cell edges into `cp`, the real `loop_filter` and `ring_vtoi`. The
retiming flops keep at least 129.8 ps of setup at 1.2 GHz over the corners (`retime` bench design
runs on this tree, least at ss_hot).

| Release (`release` bench, worst of N = 8 and 16, 0.6 and 1.2 GHz) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| First `fb` against its `refd`, 1.71 V and -40 C, ps | +1.42 | +2.25 | +1.47 | within 75 |
| First `fb` against its `refd`, 1.89 V and -40 C, ps | +0.85 | -2.12 | +0.63 | within 75 |
| First `fb` against its `refd`, 1.71 V and 125 C, ps | +0.83 | +1.26 | -0.37 | within 75 |
| First `fb` against its `refd`, 1.89 V and 125 C, ps | +0.44 | +1.09 | -1.92 | within 75 |

The release figures come from design runs of `signoff sim signoff/nemtrak.toml release` on this
tree (schematic with wire loads, kit cells extracted). The divider's release is sampled in a
TSPC flop on `ckr`, the counter is released after a fall of `ckr`, and the first `fb` lands
within 3 ps of the `refd` edge N ring periods after the divider's release edge. The least
margin of the counter's release against the fall of its clock is 52 ps, at ss, 1.71 V and -40 C.

| Alignment (`align` bench, tt) | Sample 1 | 2 | 3 | 4 | 5 | Limit |
|---|---|---|---|---|---|---|
| `fb` after `refd` at the injection's neutral point, ps | -12.5 | +5.5 | -40.1 | +36.9 | -40.5 | within 10 |
| Tracking pump's charge at zero offset, fC | +9.5 | +1.5 | +11.4 | +2.8 | -9.8 | within 2.2 |
| Slope of the pull against phase | 0.49 | 0.51 | 0.43 | 0.39 | 0.47 | |

The alignment figures come from design runs of `signoff sim signoff/nemtrak.toml align` on this
tree (schematic with wire loads and extracted kit cells). Each sample takes its own band, code and
control voltage from the loop bench's preset search on the same die. Without mismatch the same
bench puts `fb` +0.8, -51.1 and +3.0 ps after `refd` at tt, ss_hot and ff_cold, with the pump's
charge at -0.2, -2.9 and -0.3 fC. The kit cells of the replica and of the PFD spread both figures
by more than their limits (doc/failures.rst).

| Tracking loop (`model` bench, tracking gear with injection, N = 8 to 16) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Closed-loop bandwidth, MHz | 1.13 to 1.28 | 1.14 to 1.39 | 1.11 to 1.51 | 0.5 to 2 |
| Least phase margin, deg | 91.0 | 90.6 | 88.1 | at least 50 |
| Pull-in from 5 mV off, cycles | 36 | 39 | 34 | at most 40 |
| Beta in the analog top, 0.6 and 1.2 GHz | 0.46, 0.44 | 0.37, 0.33 | 0.46, 0.50 | |
| Tracking pump, up and down, uA | 415, 408 | 412, 422 | 374, 407 | |
| Tracking resistance, kOhm | 0.83 | 1.00 | 0.68 | |

The tracking-loop figures come from the model (design runs `signoff sim signoff/nemtrak.toml loop
model` on this tree, schematic with wire loads and extracted kit cells, each block fitted at its
corner). The model takes beta from injection runs of `inj_pulse` into the ring in ring-level decks
with the analog top's wire loads, where the pulse is weaker than in the `ring` bench. At ff,
1.71 V and 125 C the same runs give 1.62 to 1.97 MHz and 87.1 deg, and at ss, 1.71 V and -40 C
0.94 to 1.37 MHz and 89.9 deg. C1 (34.6 pF) is set between the two ends: a smaller C1 raises the
bandwidth at ff, 1.71 V and 125 C above 2 MHz, and a larger one takes the pull-in at ss_hot past
40 cycles. The pull-in row is judged at each corner's own temperature. At ss, 1.71 V and -40 C the
pull-in is 50 cycles (design run), where no row judges it.

| Start-up (`model` bench, controller RTL on Icarus, N = 8 to 16) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Cold start, reset release to `locked`, worst N, us | 10.88 | 11.10 | 10.47 | at most 25 |
| Relock after 50 us of standby, us | 0.640 | 0.640 | 0.667 | at most 2 at 125 C |
| Ring settling after a standby, ns | 51.7 | 59.2 | 44.4 | |
| Code kept at 1.2 GHz | 5 | 5 | 4 | |
| Lowest code that divides at 1.2 GHz in the fitted model | 4 | 4 | 3 | |
| Code from the `loop` bench's search at 1.2 GHz | 4 | 4 | 4 | |

After the blocks are fitted, the `model` bench runs the controller's own sequence through cocotb
on Icarus against the model. At each N it runs one cold start, holds lock for 50 cycles, enters
standby for 3750 cycles (50 us), with the filter floating on the fitted leakage, and times the
relock from the exit. The ring's settling comes from a 110 ns enable run from standby in the
bench's ring-level deck, and the controller waits CFG_SETTLE (7 cycles, 93 ns) after the ring's
enable before injection. The bench gives no relock figure where that run has not settled.

The figures above are model figures from the design runs of `signoff sim signoff/nemtrak.toml
loop model` on this tree at each corner's own supply and temperature (schematic with wire loads
and extracted kit cells, each block fitted at its corner). The relock at 125 C is 0.640 us at tt
and ff_cold (row `relock`). The relock is 48 to 50 cycles, the exit sequence and the 32-cycle lock
window, as the leakage moves `vctrl` by at most 0.27 mV in 50 us. At every N and corner the
controller keeps the lowest code that divides in the fitted model plus one. At tt and ss_hot that
is one code above the `loop` bench's search, because the model takes each code's threshold from a
sine at the ring's peak swing and common mode, swept down in 2 dB steps, and counts the last
amplitude that still divides. There code 3 divides at 0.477 V and fails at 0.379 V, and the ring's
swing (0.430 and 0.441 V) lies between, so the model counts code 3 as failing, while the ring
itself drives code 3 in the `loop` bench's search. At ff_cold both keep code 4. The start-up part
takes 0.5 to 0.7 CPU minutes a corner in those runs.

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
| `inj_pulse` | Kit `nand3_4` gate and `inv_4` driver after a long-channel pull-down that narrows the pulse when cold, `refd` replica from copies of the gate and driver into a dummy of the switch gate and the wire on `inj`, four inverters with five trim loads, and a kit flip-flop | 79 to 95 ps pulse peaking at 1.39 to 1.85 V on `inj` in the analog top at tt, ss_hot and ff_cold (`model` bench injection decks) |
| `tspc_div` | TSPC counter, retiming on the divide-by-2 clock and then on `ckr` through its own clock buffer, release of the divider on the first `refd` edge after `div_hold` and of the counter and PFD on the next, with the `refd` sample taken in a TSPC flop on `ckr` and then in a flop cleared in hold, and a kit `buf_2` from `fb` to the port `fb_out` with a like dummy on `refd` | exact N for M = 4 to 8, first `fb` 24 to 32 ps after its `refd` after a release at tt, ff_cold and ss_hot at 0.6 GHz (`tspc_div`, whose stand-in divide-by-2 fails at ss_hot and 1.2 GHz), 129.8 ps of least retiming setup at ss_hot (`retime` bench) |
| `pfd` | Kit flip-flops with an AND-OR reset, reset by `pfd_rst` until the loop closes, lock-window flops, `inv_4` on the up pair | 495 ps reset pulse, window -137 / +162 ps (`pfd`) |
| `cp` | Cascoded current steering, 10 or 440 uA, a steering pair and output switches for each gear, every steering gate driven make-before-break from its own local driver, bias kept up while `cp_en` is low, dummy follower with a 120 uA tail | tracking mismatch within 0.5% from 0.4 to 1.3 V at tt and -2.6% at 1.3 V at ss_hot, 0.22 nA standby leakage at ff, 1.89 V, 125 C (`cp` and `vctrl_leakage`) |
| `loop_filter` | R of 16 kOhm and 0.72 kOhm res_high_po, the larger shorted by an NMOS gear switch at `vss` below C1, C1 34.6 pF (7 x 4.95 pF) and C2 3 pF MIM, preset switch on `vctrl`, C1 preset switch of its own | 16.8 kOhm and 0.83 kOhm in the two gears at tt (`model` bench filter run) |
| `bias_gen` | Constant-gm reference with start-up, five cascoded 20 uA outputs, vpreset from a 2.0 to 2.7 kOhm res_high_po divider | 19.9 uA, vpreset 0.850 V, 0.546 mW (`bias_gen`) |

## Controller

The controller `nemtrak_ctrl` is synthesisable SystemVerilog in `rtl/`, one block a file, clocked by
the 75 MHz reference. It sequences start-up, band search, acquisition, injection, divider
calibration and lock, and it runs standby and the recovery from a lost reference. The `fb`
edges are counted in their own clock domain by a gray-coded counter that crosses into the
reference domain through two flip-flops. A watchdog clocked by `fb` forces `cp_en` and `inj_en`
low, holds `locked` low and raises `ref_lost` when the reference stops, because the reference
domain's own flags cannot change while its clock is stopped. A four-phase handshake makes sure
that the reference domain has seen the loss before `ref_lost` falls. Every output is a flip-flop output,
gated only by `rst_n` and by the watchdog. `div_hold` changes on the falling `clk` edge, half a
reference cycle away from every `refd` edge, because `tspc_div` takes the first `refd` edge after
`div_hold` falls.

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
Calibration steps the code down from 7 with the pump on in the tracking gear, so that the loop
takes back the ring's pull by each code's load within the code's own window. Each code's count
is taken over 16 cycles after 2 cycles of settling, and its window from the code's first `fb`
edge. A code passes when the count is exactly 16 and the window is never missed, so a code fails
only where the divider fails. The pump is off for the first two cycles of each code, until the
window has judged that first edge, and turns off again at the first miss, because a divider that
stops leaves UP on for a whole cycle. At the first failing code the controller sets the lowest
good code plus one and confirms it in three steps. First it pulses `div_hold` and runs the pump
until the window has held 32 cycles (at most 300 cycles), which takes back what the failing code
did to `vctrl` (a divider that slips a count with the pump on moves it by about 14 mV, beyond the
injection's range). Then it pulses `div_hold` again with the pump off and waits until the window
has held four cycles in a row (at the latest 32 cycles after the release), so that a first period
stretched by the release stays outside the window. Last, it counts 16 cycles with the pump on
until the first miss. If the confirm fails, it steps up one more code. Lock runs the pump
in the tracking gear and sets `locked` after 32 cycles inside the window. Once `locked` is set,
4 misses in 16 cycles are a loss of lock, which sets the sticky lost bit and restarts band
search.

`cal_fail` is set when code 7 fails, when code 7 is the lowest good code, when the second
confirm fails, or when acquisition or the injection step times out twice. The controller then
holds the ring and divider on with the filter preset, until you write CTRL.restart, MULT or
CTRL.standby.

In standby (CTRL.standby) the ring, divider, pump and injection are off, the gear is dropped so
that the tracking current does not flow through the pump's dummy path, the filter floats, and
band and code are held. Standby is taken in every state, the fail state included. When you
clear the bit, the ring and divider restart, injection comes on CFG_SETTLE cycles later with a
2-cycle `div_hold` pulse, and the controller returns to Lock. `locked` must then rise within
CFG_RELOCK cycles of the exit (150 cycles, 2 us, by default), or the sticky lost bit is set and
band search restarts. The kick that the tails' turn-on gives the filtered bias nodes decays over
several microseconds, so a shorter time-out can cut off a relock that would have met its budget.
A standby that began before `locked` was set, or in the fail state, returns to band search
instead. A write to MULT or CTRL.restart while asleep takes effect at the exit, and one written
in the exit's settling and pulse cycles restarts band search at once, as it does in every other
state. When the reference returns after a loss, the controller waits for `ref_lost` to fall (at
most 16 cycles) and then takes the same exit path, with the same time-out.

The test entry is read from tied inputs while `rst_n` is low. With `test_en` high, the outputs
hold the loop's starting state from time zero (preset off, injection on, `div_hold` high, pump
off, tracking gear, the test band, code and N). Counting the first rising `clk` edge with `rst_n`
high as edge 1, the pump turns on in the tracking gear on edge CFG_HOLD + 1 (the eighth edge by
default), `div_hold` falls on the falling `clk` edge after it, and the controller tracks in Lock
with the code held. A `test_mult` above 4 is taken as 4.

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | 75 MHz reference |
| `rst_n` | in | 1 | Asynchronous reset, active low, released synchronously inside |
| `fb` | in | 1 | Feedback clock, counted in its own domain. The analog top drives it from a kit `buf_2` in `tspc_div` that the PFD does not see, into at most one cell input and 50 fF of wire, the load in the `loop` and `align` benches, with which the jitter figures are taken |
| `early`, `late` | in | 1 | Lock-window flags, inside the window when both are low. The analog top drives each from a kit `inv_1` behind a window flop in `pfd`, outside the path of `up` and `dn`, into at most one cell input and 50 fF of wire, the load in the `loop` and `align` benches, with which the jitter figures are taken |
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
| `div_hold` | out | 1 | Holds `cml_div2`, `tspc_div` and the retiming flop in reset, changes on the falling `clk` edge |
| `cp_en` | out | 1 | Pump enable |
| `gear` | out | 1 | Pump and filter gear, 0 acquisition, 1 tracking |
| `inj_en` | out | 1 | Injection enable |
| `preset` | out | 1 | Filter preset to 0.85 V |
| `ref_lost` | out | 1 | Reference lost, from the watchdog in the `fb` domain |
| `locked` | out | 1 | Lock flag, same as STATUS.locked, low while `ref_lost` is high |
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
| 0x07 | CFG_RELOCK | 7:0 | 150 | Reference cycles from a standby exit, or from the reference's return, within which `locked` must rise, else STATUS.lost is set and band search restarts |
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
(`python3 -m nemtrak.logic_reset`). On this tree the generic synthesis gives 1687 cells, and the
reset test gives `reset_unknowns = 0` with and without the test entry. The reset test samples
every output from time zero, through reset and for 120 cycles after release, and counts the
output bits that are ever x or z. The self-checking bench that closes the loops around the model
is separate, and its figures are not given here.

## Set-up

Two commands do all the set-up on a fresh machine of this kind (SKY130 in `$PDK_ROOT`, ngspice,
xschem, Magic and `signoff` on the path):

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
| `loop` | `python3 -m nemtrak.loop_bench` | Band, control voltage and divider code for 1.2 GHz from ring-level decks that settle, the ring's shift with the divider held, the control voltage that the locked loop holds and the reference shift from an injection-only run of the analog top, then 16 cycles of injection alone and 40 reference cycles of the whole transistor loop, with its control pins driven from sources |
| `align` | `python3 -m nemtrak.align_bench` | The analog top with the ring held at two control voltages around its own 1.2 GHz point and injection alone holding it, at tt in five fixed-seed mismatch samples: `fb` against `refd` at the injection's neutral point, and the tracking pump's charge at zero offset into its own filter |

## Design flow

Leaf cells are xschem schematics in `cells/`. The ring and the analog top `nemtrak_core` are
SPICE in `spice/`. `make netlist` writes every level to `build/` and adds estimated wire loads.

The kit's standard cells are simulated from netlists that `make netlist` extracts from the kit's
own cell layouts with Magic (capacitance with junction areas, no resistance, `nemtrak/kit_cells.py`),
so every bench and design run sees the cells' own junctions and wiring. The build stops if an
extracted cell differs from the kit netlist in its ports or devices. ngspice keeps the first
definition of a subcircuit, so a deck instantiates a block that holds the kit cells ahead of any
kit cell of its own. The release bench's stand-in load on `pfd_rst`, an `a21oi_1` input, is the
one kit cell that no block of its deck holds, and the sign-off command gives it the kit's plain
netlist.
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
`nemtrak/wireload.py` when the netlist is written. Nets inside a kit cell carry the capacitance
extracted from its layout instead.

| Level | Load per net |
|---|---|
| Leaf cell | 0.5 fF plus 0.25 fF for each device terminal on the net |
| Ring and analog top | 2 fF plus 1 fF for each block pin on the net |

## Documents

- `doc/design_review.rst`: failing cases found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met so far, each with its cause and fix.
- `doc/crossings.rst`: block benches at the crossings of the specification's ranges.
