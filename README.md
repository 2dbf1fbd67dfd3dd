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

RESULTS_TABLE

## Set-up

Two commands do all the set-up on a fresh machine of this kind (SKY130 in `$PDK_ROOT`, ngspice,
xschem and `signoff` on the path):

| Command | What it does |
|---|---|
| `make lock` | Netlists every cell, runs the transistor loop at the typical corner and draws `doc/plots/lock.png` |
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
| `ring` | ngspice deck `benches/ring.sp` | Every band at both ends of the control range and at the 0.85 V preset, swing, drift from -40 to 125 C |
| `divider` | `python3 -m nemtrak.divider_bench` | Sensitivity curves by upward and downward amplitude sweeps, the code search at five frequencies and three swings, margin at the chosen code |
| `loop` | `python3 -m nemtrak.loop_bench` | Band and control voltage for 1.2 GHz, divider code search, then 40 reference cycles of the whole transistor loop |

## Design flow

Leaf cells are xschem schematics in `cells/`. The ring and the analog top `nemtrak_core` are
SPICE in `spice/`. `make netlist` writes every level to `build/` and adds estimated wire loads.
`make sim DECK=benches/blocks/cp.sp CORNER=ss_hot` runs one design bench at one corner in its own
folder. Behavioural stand-ins of every block are kept in `behavioural/` for loop studies and are
never used by a sign-off bench.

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
