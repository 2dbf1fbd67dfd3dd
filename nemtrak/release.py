"""Release bench figures from its records"""

import sys
from pathlib import Path

import numpy as np

from nemtrak import measure
from nemtrak.measure import MeasurementError

# Greatest spread of the refd spacing against its nominal, as a share of it
SPACING_TOLERANCE = 0.02


def parse_log(text):
    """Return the supply, each record's ring frequency and refd spacing, and the cases"""
    record = {"records": {}, "cases": []}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("release_"):
            continue
        kind, values = words[0], words[1:]
        try:
            if kind == "release_supply":
                record["supply"] = float(values[0])
            elif kind == "release_record":
                record["records"][values[0]] = (float(values[1]) * 1e9, int(float(values[2])))
            elif kind == "release_case":
                record["cases"].append((values[0], int(float(values[1])), int(float(values[2]))))
            else:
                raise MeasurementError(f"unknown line {line!r}")
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"unreadable line {line!r}") from error
    if "supply" not in record:
        raise MeasurementError("log has no supply")
    if not record["cases"]:
        raise MeasurementError("log has no release case")
    for name, hold, ratio in record["cases"]:
        if name not in record["records"]:
            raise MeasurementError(f"case names an unknown record {name}")
        hertz, gap = record["records"][name]
        if hertz <= 0 or gap <= 0 or hold < 1 or ratio <= 0 or ratio % gap:
            raise MeasurementError(f"case {name} {hold} {ratio} does not fit its record")
    return record


def first_edges(first, later, after, before):
    """The first rising edge of later after each of first, within (after, before)"""
    first = measure.in_window(first, after, before)
    later = measure.in_window(later, after, before)
    pairs = []
    for edge in first:
        following = later[later > edge]
        if following.size:
            pairs.append(following[0] - edge)
    return pairs


def case_figures(vectors, threshold, hold, ratio, gap, period):
    """First fb against its refd edge, and the release margins, after the given div_hold fall

    The divider is released on the first refd edge after div_hold falls and the counter on the
    second, so the first fb must meet the refd edge N ring periods after that second edge.
    """
    time = vectors["time"]
    falls = measure.crossings(time, vectors["v(div_hold)"], threshold, "falling")
    if falls.size < hold:
        raise MeasurementError(f"div_hold falls {falls.size} times, need {hold}")
    start = falls[hold - 1]
    rises = measure.crossings(time, vectors["v(div_hold)"], threshold, "rising")
    rises = rises[rises > start]
    stop = rises[0] if rises.size else time[-1]

    # refd edges at their own spacing, the release edge second
    refd = measure.in_window(measure.crossings(time, vectors["v(refd)"], threshold), start, stop)
    wanted = 2 + ratio // gap
    if refd.size < wanted:
        raise MeasurementError(f"{refd.size} refd edges after div_hold, need {wanted}")
    spacing = np.diff(refd[:wanted]) / (gap * period)
    if np.any(np.abs(spacing - 1) > SPACING_TOLERANCE):
        raise MeasurementError(f"refd spacing {spacing} ring periods times {gap} is off")

    fb = measure.in_window(measure.crossings(time, vectors["v(fb)"], threshold), start, stop)
    if fb.size < 1:
        raise MeasurementError("no fb edge after div_hold")
    figures = {"first_fb": fb[0] - refd[wanted - 1]}

    # time from run to the ck fall that takes it, and from the counter release to the next ck rise
    ck_falls = measure.crossings(time, vectors["v(divck)"], threshold, "falling")
    ck_rises = measure.crossings(time, vectors["v(divck)"], threshold, "rising")
    run = measure.crossings(time, vectors["v(xtspc.run)"], threshold)
    count_run = measure.crossings(time, vectors["v(xtspc.count_run)"], threshold)
    setup = first_edges(run, ck_falls, start, stop)
    lead = first_edges(count_run, ck_rises, start, stop)
    if not setup or not lead:
        raise MeasurementError("no counter release after div_hold")
    figures["release_setup"] = setup[0]
    figures["release_lead"] = lead[0]
    return figures


def case_name(ratio, hertz):
    return f"n{ratio}_{hertz / 1e9:.1f}ghz".replace(".", "p")


def figures(record, folder):
    """Every figure of the bench as (name, value) pairs"""
    threshold = record["supply"] / 2
    rows, errors, setups, leads = [], [], [], []
    for name, hold, ratio in record["cases"]:
        hertz, gap = record["records"][name]
        vectors = measure.read_vectors(Path(folder) / name)
        for key in ("v(div_hold)", "v(refd)", "v(fb)", "v(divck)", "v(xtspc.run)", "v(xtspc.count_run)"):
            if key not in vectors:
                raise MeasurementError(f"{name} has no {key}")
        result = case_figures(vectors, threshold, hold, ratio, gap, 1 / hertz)
        errors.append(result["first_fb"] * 1e12)
        setups.append(result["release_setup"] * 1e12)
        leads.append(result["release_lead"] * 1e12)
        rows.append((f"first_fb_{case_name(ratio, hertz)}_ps", errors[-1]))
    rows.append(("first_fb_ps", measure.largest_magnitude(errors)))
    rows.append(("release_setup_ps", min(setups)))
    rows.append(("release_lead_ps", min(leads)))
    return rows


def main():
    return measure.print_figures("release", parse_log, figures)


if __name__ == "__main__":
    sys.exit(main())
