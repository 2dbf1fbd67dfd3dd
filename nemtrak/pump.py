"""Pump bench figures from its log"""

import sys

import numpy as np

from nemtrak import measure

PERIOD = 13.3333e-9
NOMINAL = {"acquisition": 10e-6, "tracking": 420e-6}
GEARS = {"0": "acquisition", "1": "tracking"}
SETTLE_CYCLES = 4
PRESET_BAND = 0.01


def parse_log(text):
    """Return capacitances, preset level, follower readings and node samples from the deck's lines"""
    record = {"samples": {}, "follower": {}, "admittance": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("pump_"):
            continue
        kind, values = words[0], words[1:]
        try:
            if kind == "pump_capacitance":
                record["c1"], record["c2"] = float(values[0]), float(values[1])
            elif kind == "pump_preset_level":
                record["preset_level"] = float(values[0])
            elif kind == "pump_preset_file":
                record["preset_file"] = values[0]
            elif kind == "pump_follower":
                record["follower"][GEARS[values[0]]] = (float(values[1]), float(values[2]))
            elif kind == "pump_admittance":
                record["admittance"][GEARS[values[0]]] = (float(values[1]), complex(float(values[2]), float(values[3])))
            elif kind == "pump_sample":
                gear = GEARS[values[0]]
                row = (int(float(values[1])), float(values[2]), float(values[3]), float(values[4]))
                record["samples"].setdefault(gear, []).append(row)
        except (IndexError, KeyError, ValueError) as error:
            raise measure.MeasurementError(f"unreadable line {line!r}") from error
    for key in ("c1", "c2", "preset_level"):
        if key not in record:
            raise measure.MeasurementError(f"log has no {key}")
    if record["c1"] <= 0 or record["c2"] <= 0:
        raise measure.MeasurementError("filter capacitance is not positive")
    return record


def cycle_charges(samples, c1, c2):
    """Charge into the filter in each reference cycle, with that cycle's phase offset in seconds

    Samples are (index, offset in ps, C1 node, vctrl), taken before each refd edge. The charge of
    cycle k is the change of both capacitors' charge from sample k to sample k + 1.
    """
    rows = sorted(samples)
    indices = [row[0] for row in rows]
    if len(rows) < 2 or indices != list(range(indices[0], indices[0] + len(rows))):
        raise measure.MeasurementError(f"samples are not consecutive: {indices}")
    offsets = np.array([row[1] for row in rows]) * 1e-12
    node_c1 = np.array([row[2] for row in rows])
    node_ctrl = np.array([row[3] for row in rows])
    charges = c1 * np.diff(node_c1) + c2 * np.diff(node_ctrl)
    return offsets[:-1], charges


def settled_points(offsets, charges, settle=SETTLE_CYCLES):
    """Keep cycles after the settling ones whose offset equals the previous cycle's"""
    keep = [k for k in range(max(settle, 1), len(charges)) if offsets[k] == offsets[k - 1]]
    if len(keep) < 3:
        raise measure.MeasurementError("fewer than three settled cycles")
    return offsets[keep], charges[keep]


def gear_figures(offsets, charges, nominal, period=PERIOD):
    """Gain error in % against the nominal current, and the charge and current at zero offset"""
    if len(set(offsets)) < 2:
        raise measure.MeasurementError("need at least two phase offsets for a slope")
    if not np.any(offsets == 0):
        raise measure.MeasurementError("no cycle at zero offset")
    slope, _ = np.polyfit(offsets, charges, 1)
    zero = float(np.mean(charges[offsets == 0]))
    return {
        "gain_error_pct": 100 * (slope / nominal - 1),
        "zero_charge_fc": zero * 1e15,
        "standing_signed_na": zero / period * 1e9,
    }


def series_resistance(hertz, admittance, c2):
    """R of the filter from its admittance at vctrl, with C2 taken out: R plus C1 is what is left"""
    if hertz <= 0:
        raise measure.MeasurementError(f"frequency must be positive, not {hertz}")
    branch = admittance - 2j * np.pi * hertz * c2
    if abs(branch) == 0:
        raise measure.MeasurementError("no admittance left beside C2")
    return (1 / branch).real


def preset_time(time, nodes, final, band=PRESET_BAND):
    """Time after which every node stays within band of final

    A node must then hold for the last fifth of the record, so that a ramp which just reaches the
    band at the end does not read as settled.
    """
    outside = np.zeros(len(time), dtype=bool)
    for node in nodes:
        outside |= np.abs(np.asarray(node) - final) > band
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    if last == len(time) - 1 or time[last + 1] > time[0] + 0.8 * (time[-1] - time[0]):
        raise measure.MeasurementError("the preset does not settle within the run")
    return float(time[last + 1])


def figures(record, folder):
    """Every figure of the bench as (name, value) pairs"""
    rows = [("c1_pf", record["c1"] * 1e12), ("c2_pf", record["c2"] * 1e12)]
    for gear, nominal in NOMINAL.items():
        if gear not in record["samples"] or gear not in record["follower"]:
            raise measure.MeasurementError(f"no {gear} run in the log")
        offsets, charges = cycle_charges(record["samples"][gear], record["c1"], record["c2"])
        offsets, charges = settled_points(offsets, charges)
        result = gear_figures(offsets, charges, nominal)
        follower, held = record["follower"][gear]
        offset_mv = 1000 * (follower - held)
        rows += [
            ("gain_error_pct", result["gain_error_pct"]),
            (f"gain_error_{gear}_pct", result["gain_error_pct"]),
            ("standing_na", abs(result["standing_signed_na"])),
            (f"standing_signed_{gear}_na", result["standing_signed_na"]),
            (f"zero_charge_{gear}_fc", result["zero_charge_fc"]),
            ("follower_offset_mv", abs(offset_mv)),
            (f"follower_offset_signed_{gear}_mv", offset_mv),
        ]
    for gear in NOMINAL:
        if gear not in record["admittance"]:
            raise measure.MeasurementError(f"no {gear} admittance in the log")
        hertz, admittance = record["admittance"][gear]
        rows.append((f"{gear}_resistance_ohm", series_resistance(hertz, admittance, record["c2"])))
    if "preset_file" not in record:
        raise measure.MeasurementError("log names no preset record")
    table = np.loadtxt(folder / record["preset_file"], ndmin=2)
    if table.shape[1] < 4:
        raise measure.MeasurementError("preset record needs time, vctrl, time, C1 node")
    settle = preset_time(table[:, 0], (table[:, 1], table[:, 3]), record["preset_level"])
    rows.append(("preset_us", settle * 1e6))
    return rows


def main():
    return measure.print_figures("pump", parse_log, figures)


if __name__ == "__main__":
    sys.exit(main())
