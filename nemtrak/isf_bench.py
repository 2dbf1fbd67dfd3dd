"""Ring ISF bench"""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nemtrak import injection, measure, phase_noise
from nemtrak import model_decks as md
from nemtrak.measure import MeasurementError
from nemtrak.model_decks import van_der_corput
from nemtrak.spice import SimulationError, timed_run

STEPS_PER_CYCLE = 200
KICK_WIDTH = 8e-12
SKIP_PERIODS = 3
# Edges closer than this to the next pulse may already feel it
GUARD_PERIODS = 0.1
BEFORE_PERIODS = 0.5
# The shift of the ring's edges takes about a period to settle after a kick on a stage output
SETTLE_PERIODS = 1.0
AFTER_PERIODS = 1.0
SLOT_PERIODS = BEFORE_PERIODS + SETTLE_PERIODS + AFTER_PERIODS + 1.0
# Keep every third test pulse, so that pulses come about N = 16 ring periods apart as in the locked loop
PULSE_EVERY = 3
CREEP = 0.1
MATCH_PERIODS = 0.2
RUNS_AT_ONCE = 4
RING = ("v(xcore.ringp)", "v(xcore.ringn)")
PULSE = "v(xcore.inj)"
# Recorded for the stage noise, not kicked
RECORDED = ("v(xcore.xring.s2n)",)

# Kicked nodes. q_max takes each node's capacitance from the voltage step that its kicks give.
NODES = {
    "ringp": "xcore.ringp",
    "ringn": "xcore.ringn",
    "s1p": "xcore.xring.s1p",
    "s2p": "xcore.xring.s2p",
    "tail3": "xcore.xring.x3.tail",
    "vbn": "xcore.xring.vbn",
    "vbp": "xcore.xring.vbp",
}


# Edges and shifts

def _edges(value, name):
    edges = np.asarray(value, dtype=float) if value is not None else None
    if edges is None or edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"{name} holds no edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} holds nan or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} must rise at every edge")
    return edges


def ring_edges(vectors, edges=("rising", "falling")):
    """Zero crossings of ringp - ringn, in time order"""
    time = vectors["time"]
    difference = vectors[RING[0]] - vectors[RING[1]]
    return np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge) for edge in edges]))


def window_delay(reference, kicked, start, stop, period):
    """Mean delay (s) of the kicked run's edges against the reference's inside [start, stop)"""
    inside = (reference >= start) & (reference < stop)
    if not np.any(inside):
        raise MeasurementError(f"no reference edge in [{start:.4e}, {stop:.4e})")
    edges = reference[inside]

    # Pair each edge with the nearest kicked edge
    nearest = np.clip(np.searchsorted(kicked, edges), 1, kicked.size - 1)
    nearest = np.where(np.abs(kicked[nearest - 1] - edges) < np.abs(kicked[nearest] - edges),
                       nearest - 1, nearest) if kicked.size > 1 else np.zeros(edges.size, dtype=int)
    delays = kicked[nearest] - edges
    if np.any(np.abs(delays) > MATCH_PERIODS * period) or np.unique(nearest).size != nearest.size:
        raise MeasurementError(f"the kicked run lost an edge in [{start:.4e}, {stop:.4e})")
    return float(np.mean(delays))


def kick_advance(reference, kicked, kick, start, stop, period):
    """Advance (ring cycles) that one kick gives, from the edges after it against those before it.

    start and stop bound the kick's free-running stretch. Positive advances bring later edges
    earlier, as in phase_noise.extract_isf.
    """
    reference = _edges(reference, "the reference run")
    kicked = _edges(kicked, "the kicked run")
    values = np.array([kick, start, stop, period], dtype=float)
    if not np.all(np.isfinite(values)) or not period > 0:
        raise MeasurementError("the kick needs a finite time, stretch and positive period")
    if not start + BEFORE_PERIODS * period <= kick <= stop - (SETTLE_PERIODS + AFTER_PERIODS) * period:
        raise MeasurementError(f"the kick at {kick:.4e} leaves too little of [{start:.4e}, {stop:.4e}] "
                               "either side")
    before = window_delay(reference, kicked, start, kick, period)
    after = window_delay(reference, kicked, kick + SETTLE_PERIODS * period, stop, period)
    return -(after - before) / period


# Kick plan

def free_stretches(vectors, period):
    """(start, stop) of every stretch between test pulses in which the ring runs free, cut into
    equal slots of at least SLOT_PERIODS, one for each kick"""
    time, pulse = vectors["time"], vectors[PULSE]
    starts, stops = injection.pulse_centres(time, pulse, 0.5 * float(np.max(pulse)))

    # Skip the start-up stretch before the first test pulse, and end the last at the end of the run
    stretches = []
    for stop, following in zip(stops[1:], np.append(starts[2:], time[-1] + GUARD_PERIODS * period)):
        start, stop = stop + SKIP_PERIODS * period, following - GUARD_PERIODS * period
        slots = int((stop - start) / (SLOT_PERIODS * period))
        bounds = np.linspace(start, stop, slots + 1)
        stretches += list(zip(bounds[:-1], bounds[1:]))
    if not stretches:
        raise MeasurementError(f"no free-running stretch of {SLOT_PERIODS} periods between test pulses")
    return stretches


def plan_kicks(rising, stretches, period):
    """Kick times spread over the ring cycle, one a slot.

    The phases (k + 1/2) / n are handed out in van der Corput order, each to the first stretch where
    it fits, and a slot that fits none takes the phase nearest to fitting.
    """
    targets = sorted(range(len(stretches)), key=van_der_corput)
    phases = (np.array(targets, dtype=float) + 0.5) / len(stretches)
    free = list(range(len(stretches)))
    kicks = []
    for start, stop in stretches:
        low = start + BEFORE_PERIODS * period
        high = stop - (SETTLE_PERIODS + AFTER_PERIODS) * period
        origins = rising[(rising > low - period) & (rising < high)]
        if origins.size == 0:
            raise MeasurementError(f"no ring edge in the stretch [{start:.4e}, {stop:.4e}]")

        # Take the first free phase that fits after some rising edge
        best = None
        for index in free:
            times = origins + phases[index] * period
            misses = np.maximum(low - times, 0) + np.maximum(times - high, 0)
            choice = int(np.argmin(misses))
            if best is None or misses[choice] < best[0]:
                best = (misses[choice], index, float(np.clip(times[choice], low, high)))
            if misses[choice] == 0:
                break
        free.remove(best[1])
        kicks.append(best[2])
    return np.array(kicks)


def kick_phases(rising, kicks, period):
    """Phase (cycles) of each kick after the last rising ring edge"""
    last = rising[np.searchsorted(rising, kicks, side="right") - 1]
    return (kicks - last) / period


# Decks

def kick_source(node, kicks, charge, width=KICK_WIDTH):
    """A current source putting charge on node at each kick, as triangles of the given width.

    A kick of zero charge keeps the breakpoints, so a run of such kicks shows the timing error
    that the breakpoints alone give.
    """
    peak = 2 * charge / width
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - width / 2:.6e} 0", f"{kick:.6e} {peak:.6e}", f"{kick + width / 2:.6e} 0"]
    return f"ikick 0 {node} pwl({' '.join(points)})"


def thin_pulses(line, every=PULSE_EVERY):
    """The reference source line keeping its first pulse, which starts the ring, and every
    every-th test pulse after it, each pulse being four PWL points"""
    head, points = line.split("pwl(", 1)
    values = points.rstrip().rstrip(")").split()
    pairs = [values[i:i + 2] for i in range(0, len(values), 2)]
    if len(values) % 2 or (len(pairs) - 1) % 4 or len(pairs) < 9:
        raise MeasurementError("the reference source is not a train of four-point pulses")
    pulses = [pairs[i:i + 4] for i in range(1, len(pairs), 4)]
    kept = [pairs[0]] + [pair for pulse in pulses[:1] + pulses[1::every] for pair in pulse]
    return f"{head}pwl({' '.join(' '.join(pair) for pair in kept)})"


def jitter_deck(source_text, tag, vectors, kick_line=None, steps=STEPS_PER_CYCLE):
    """The injection deck at the given steps a ring cycle with thinned pulses, writing tag.txt,
    with a kick source"""
    lines = source_text.splitlines()
    title = f"{lines[0]}, {steps} steps a cycle"
    found = {"tran": 0, "wrdata": 0, ".control": 0, "vref": 0}
    body = []
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == "tran":
            step = float(line.split()[1]) * md.STEPS_PER_CYCLE / steps
            stop = line.split()[2]
            line = f"tran {step:.4e} {stop} 0 {step:.4e}"
        elif word == "wrdata":
            line = f"wrdata {tag}.txt {' '.join(vectors)}"
        elif word == "vref":
            line = thin_pulses(line)
        elif word == ".control" and kick_line:
            body.append(kick_line)
        if word in found:
            found[word] += 1
        body.append(line)
    if any(count != 1 for count in found.values()):
        raise MeasurementError("the deck needs one vref, tran, wrdata and .control block")
    return "\n".join([title] + body) + "\n"


def time_points(log):
    """Accepted time points of a run, as the rows that its log reports"""
    found = re.findall(r"No\. of Data Rows : ([0-9]+)", log)
    if len(found) != 1:
        raise MeasurementError(f"the log reports {len(found)} data row counts")
    return int(found[0])


def simulate(folder, text, tag, again=False):
    """Records, CPU seconds and time points of one run, or None where it fails.

    With again, a run whose deck, log and record are already in the folder is read, not rerun,
    with its CPU seconds where the folder keeps them.
    """
    deck, log_path, cpu_path = (folder / f"{tag}.{kind}" for kind in ("sp", "log", "cpu"))
    if again and deck.exists() and deck.read_text() == text and log_path.exists():
        print(f"reading {tag}", flush=True)
        log = log_path.read_text()
        seconds = float(cpu_path.read_text()) if cpu_path.exists() else None
    else:
        print(f"running {tag}", flush=True)
        try:
            log, seconds = timed_run(text, folder, tag)
        except SimulationError as error:
            print(f"{tag} failed: {error}", flush=True)
            return None
        cpu_path.write_text(f"{seconds:.2f}\n")
    points = time_points(log)
    print(f"{tag}: {'' if seconds is None else f'{seconds:.0f} CPU s, '}{points} time points", flush=True)
    return measure.read_vectors(folder / f"{tag}.txt"), seconds, points


def simulate_all(folder, jobs, again=False):
    """Run (tag, text) jobs, RUNS_AT_ONCE at a time"""
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        found = pool.map(lambda job: simulate(folder, job[1], job[0], again), jobs)
        return dict(zip([tag for tag, _ in jobs], found))


# Bench

def step_capacitance(reference, kicked, node, kicks, charge):
    """Capacitance of a node from the mean voltage step that its kicks give"""
    name = f"v({node})"

    # Compare the runs on their own time points, which the kicks' breakpoints make differ
    def difference(times):
        return np.interp(times, kicked["time"], kicked[name]) - np.interp(times, reference["time"], reference[name])

    step = float(np.mean(difference(kicks + KICK_WIDTH) - difference(kicks - KICK_WIDTH)))
    if not step > 0:
        raise MeasurementError(f"the kicks on {node} give no voltage step")
    return charge / step


def node_swing(reference, node, stretches):
    values = [reference[f"v({node})"][(reference["time"] >= start) & (reference["time"] <= stop)]
              for start, stop in stretches]
    return float(np.median([np.ptp(value) for value in values if value.size]))


def creep(reference_edges, edges, kicks, stretches, period):
    """rms over the kicks of the change in shift (ring cycles) from the first to the last edge read after each"""
    changes = []
    for kick, (_, stop) in zip(kicks, stretches):
        read = reference_edges[(reference_edges >= kick + SETTLE_PERIODS * period) & (reference_edges < stop)]
        if read.size > 1:
            first, last = (window_delay(reference_edges, edges, edge, edge + 1e-15, period) for edge in read[[0, -1]])
            changes.append((last - first) / period)
    if not changes:
        raise MeasurementError("no kick leaves two edges to read")
    return float(np.sqrt(np.mean(np.square(changes))))


def advances(reference_edges, edges, kicks, stretches, period):
    return np.array([kick_advance(reference_edges, edges, kick, start, stop, period)
                     for kick, (start, stop) in zip(kicks, stretches)])


def fit_node(name, runs, reference, reference_edges, kicks, phases, stretches, period, charge):
    """ISF figures of one kicked node, with the linearity of a half-charge run where there is one"""
    node = NODES[name]
    kicked = runs[name][0]
    edges = ring_edges(kicked)
    found = advances(reference_edges, edges, kicks, stretches, period)
    capacitance = step_capacitance(reference, kicked, node, kicks, charge)
    q_max = phase_noise.node_charge(capacitance, node_swing(reference, node, stretches))
    order = np.argsort(phases)
    figures = {"q_max": q_max, "capacitance": capacitance,
               "advance_rms_cycles": float(np.sqrt(np.mean(found ** 2))), "phases": phases[order].tolist(), "advances": found[order].tolist()}

    # Check that the shift has settled
    figures["creep"] = creep(reference_edges, edges, kicks, stretches, period) / figures["advance_rms_cycles"]
    if figures["creep"] > CREEP:
        raise MeasurementError(f"the shift still moves by {figures['creep']:.0%} of its rms after the kicks, "
                               "so the node sets the ring's frequency rather than its phase")

    # Compare with half the charge
    if f"{name}_half" in runs:
        half = advances(reference_edges, ring_edges(runs[f"{name}_half"][0]), kicks, stretches, period)
        figures["linearity"] = float(np.max(np.abs(found - 2 * half)) / np.max(np.abs(found)))
        figures["half_advances"] = half[order].tolist()
        try:
            phase_noise.check_linearity(charge, found, charge / 2, half)
            figures["linear"] = True
            print(f"{name}: advance per charge at half the charge within {figures['linearity']:.1%} of its "
                  "largest value", flush=True)
        except phase_noise.LinearityError as error:
            print(f"{name}: {error}", flush=True)
            figures["linear"] = False

    isf = phase_noise.extract_isf(phases[order] * period, charge, found[order], period, q_max)
    figures.update(gamma_rms=isf.rms, gamma_0=isf.dc, residual=isf.residual,
                   gamma_rms_per_fc=isf.rms / (q_max * 1e15), coefficients=isf.coefficients.tolist())
    print(f"{name}: C {capacitance * 1e15:.1f} fF, creep {figures['creep']:.1%}, "
          f"advance per charge {isf.rms / (q_max * 1e15):.4f} rad/fC rms\n  "
          f"q_max {q_max * 1e15:.2f} fC, Gamma_rms {isf.rms:.4f}, "
          f"Gamma_0 {isf.dc:+.4f}, fit residual {isf.residual:.4f}", flush=True)
    return figures


def measure_isf(source_text, folder, nodes=("ringp",), linearity=("ringp",), charge=0.3e-15,
                steps=STEPS_PER_CYCLE, again=False, floor=True):
    """ISF figures of the given nodes from kicked copies of a ring-level injection deck, with the
    reference run's records for the stage noise"""
    folder = Path(folder)
    every = list(RING) + [PULSE] + [f"v({node})" for node in NODES.values()] + list(RECORDED)

    # Plan from the reference, a run without kicks
    found = simulate(folder, jitter_deck(source_text, "reference", every, steps=steps), "reference", again)
    if found is None:
        raise MeasurementError("the reference run failed")
    reference = found[0]
    reference_edges = ring_edges(reference)
    rising = ring_edges(reference, ("rising",))
    period = float(np.median(np.diff(rising)))
    stretches = free_stretches(reference, period)
    kicks = plan_kicks(rising, stretches, period)
    phases = kick_phases(rising, kicks, period)
    print(f"ring period {period * 1e12:.1f} ps, {kicks.size} kicks", flush=True)

    # Run the floor, where asked, and every kicked node
    jobs = [("floor", jitter_deck(source_text, "floor", list(RING) + [PULSE],
                                  kick_source(NODES["ringp"], kicks, 0.0), steps))] if floor else []
    for name in nodes:
        node = NODES[name]
        vectors = list(RING) + [PULSE, f"v({node})"]
        jobs.append((name, jitter_deck(source_text, name, vectors, kick_source(node, kicks, charge), steps)))
        if name in linearity:
            jobs.append((f"{name}_half", jitter_deck(source_text, f"{name}_half", vectors,
                                                     kick_source(node, kicks, charge / 2), steps)))
    runs = {tag: found for tag, found in simulate_all(folder, jobs, again).items() if found is not None}
    runs["reference"] = found
    results = {"period": period, "kicks": kicks.size, "charge": charge, "steps": steps,
               "cost": {tag: {"seconds": found[1], "points": found[2]} for tag, found in runs.items()},
               "nodes": {}, "stretches": [list(pair) for pair in stretches], "rising": rising.tolist()}

    # Read the floor as if it held kicks
    if "floor" in runs:
        floor_advances = advances(reference_edges, ring_edges(runs["floor"][0]), kicks, stretches, period)
        results["floor_rms_cycles"] = float(np.sqrt(np.mean(floor_advances ** 2)))
        results["floor_advances"] = floor_advances.tolist()
        print(f"floor {results['floor_rms_cycles']:.2e} cycles rms", flush=True)

    # Fit each node
    for name in [name for name in nodes if name in runs]:
        try:
            results["nodes"][name] = fit_node(name, runs, reference, reference_edges, kicks, phases, stretches,
                                              period, charge)
        except (MeasurementError, phase_noise.NoiseError) as error:
            print(f"{name} failed: {error}", flush=True)

    # Keep the figures beside the runs
    known = [found[1] for found in runs.values() if found[1] is not None]
    results["cpu_seconds_run_here"] = sum(known)
    (folder / "isf.json").write_text(json.dumps(results, indent=1))
    print(f"{len(known)} of {len(runs)} runs made here, {sum(known):.0f} CPU s", flush=True)
    return results, reference


def main(argv=None):
    parser = argparse.ArgumentParser(description="ISF of ring nodes from charge kicks")
    parser.add_argument("deck", type=Path, help="ring-level injection deck")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--charge", type=float, default=0.3e-15)
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps a ring cycle")
    parser.add_argument("--nodes", default="ringp", help="comma-separated names of NODES")
    parser.add_argument("--linearity", default="ringp", help="comma-separated nodes rerun at half the charge")
    parser.add_argument("--again", action="store_true", help="read runs already in the folder")
    arguments = parser.parse_args(argv)
    measure_isf(arguments.deck.read_text(), arguments.folder.resolve(), arguments.nodes.split(","),
                arguments.linearity.split(","), arguments.charge, arguments.steps, arguments.again)
    return 0


if __name__ == "__main__":
    sys.exit(main())
