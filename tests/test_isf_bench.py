"""ISF bench tests"""

import numpy as np
import pytest

from nemtrak import isf_bench
from nemtrak.measure import MeasurementError

PERIOD = 833e-12
START = 10e-9
STOP = START + 3.3 * PERIOD
KICK = START + 0.9 * PERIOD


def edges(shift=0.0, kick=KICK, count=16, jitter=0.0):
    """Both zero crossings of a ring starting at START, later by shift after the kick"""
    times = START - PERIOD + np.arange(count) * PERIOD / 2
    times = times + jitter * np.sin(np.arange(count))
    return np.where(times > kick, times + shift, times)


# Known shifts

def test_delay_reads_as_a_retard():
    print("kicked edges 2 ps late after the kick")
    advance = isf_bench.kick_advance(edges(), edges(2e-12), KICK, START, STOP, PERIOD)
    assert advance == pytest.approx(-2e-12 / PERIOD, rel=1e-9)


def test_advance_is_measured_against_the_edges_before_the_kick():
    print("kicked edges 1 ps late throughout, then 3 ps early after the kick")
    reference = edges()
    kicked = edges(-3e-12) + 1e-12
    advance = isf_bench.kick_advance(reference, kicked, KICK, START, STOP, PERIOD)
    assert advance == pytest.approx(3e-12 / PERIOD, rel=1e-9)


def test_edges_inside_the_settling_time_are_left_out():
    print("the two edges just after the kick moved by the amplitude disturbance")
    kicked = edges(1e-12)
    kicked[np.argmax(kicked > KICK)] += 5e-12
    kicked[np.argmax(kicked > KICK) + 1] -= 3e-12
    advance = isf_bench.kick_advance(edges(), kicked, KICK, START, STOP, PERIOD)
    assert advance == pytest.approx(-1e-12 / PERIOD, rel=1e-9)


def test_unkicked_runs_give_zero():
    print("a run against itself")
    reference = edges(jitter=0.3e-12)
    assert isf_bench.kick_advance(reference, reference, KICK, START, STOP, PERIOD) == 0.0


# Missing or garbled input

@pytest.mark.parametrize("kicked", [None, [], np.array([np.nan, 1e-9]), edges()[::-1], "edges"])
def test_garbled_kicked_edges_raise(kicked):
    print(f"kicked edges {kicked!r:.40}")
    with pytest.raises((MeasurementError, ValueError)):
        isf_bench.kick_advance(edges(), kicked, KICK, START, STOP, PERIOD)


def test_lost_edge_raises():
    print("the kicked run misses an edge after the kick")
    kicked = edges()
    kicked = np.delete(kicked, np.flatnonzero(kicked > KICK + 1.3 * PERIOD)[0])
    with pytest.raises(MeasurementError):
        isf_bench.kick_advance(edges(), kicked, KICK, START, STOP, PERIOD)


def test_far_edges_raise():
    print("the kicked run jumps by more than the match window after the kick")
    with pytest.raises(MeasurementError):
        isf_bench.kick_advance(edges(), edges(0.22 * PERIOD), KICK, START, STOP, PERIOD)


@pytest.mark.parametrize("kick, period", [(START, PERIOD), (STOP, PERIOD), (KICK, 0.0), (np.nan, PERIOD)])
def test_kick_outside_its_stretch_raises(kick, period):
    print(f"kick at {kick} in a stretch from {START} to {STOP}, period {period}")
    with pytest.raises(MeasurementError):
        isf_bench.kick_advance(edges(), edges(), kick, START, STOP, period)


# Decks

def test_kick_source_holds_the_charge():
    print("two kicks of 0.3 fC")
    line = isf_bench.kick_source("xcore.ringp", [5e-9, 6e-9], 0.3e-15)
    values = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert line.startswith("ikick 0 xcore.ringp ")
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(0.6e-15, rel=1e-6)


def test_deck_without_an_analysis_raises():
    print("a deck with no tran line")
    with pytest.raises(MeasurementError):
        isf_bench.jitter_deck("title\n.control\nwrdata a.txt v(a)\n.endc\n.end\n", "a", ["v(a)"])


# Settling and plan

def test_creep_reads_a_shift_still_moving():
    print("kicked edges 1 ps late after the kick, and 0.2 ps later at every edge after that")
    reference = edges(count=24)
    kicked = reference.copy()
    after = reference > KICK
    kicked[after] += 1e-12 + 0.2e-12 * np.arange(np.count_nonzero(after))
    stretches = [(START, START + 4.3 * PERIOD)]
    found = isf_bench.creep(reference, kicked, [KICK], stretches, PERIOD)

    # Read from the edge a period after the kick to the last before the stretch ends
    assert found == pytest.approx(0.2e-12 * 4 / PERIOD, rel=1e-9)


def test_plan_spreads_the_kicks_over_the_cycle():
    print("24 slots of 4.4 periods")
    rising = np.arange(200) * PERIOD
    stretches = [(PERIOD * (4.4 * i + 0.2), PERIOD * (4.4 * i + 4.6)) for i in range(24)]
    kicks = isf_bench.plan_kicks(rising, stretches, PERIOD)
    phases = np.sort(isf_bench.kick_phases(rising, kicks, PERIOD))
    assert phases == pytest.approx((np.arange(24) + 0.5) / 24, abs=1e-9)
    for kick, (start, stop) in zip(kicks, stretches):
        assert start + isf_bench.BEFORE_PERIODS * PERIOD <= kick <= stop - 2 * PERIOD


def test_thinning_keeps_the_start_and_every_third_pulse():
    print("a start pulse and seven test pulses")
    pulse = "{0:g} 0 {1:g} {{vdd}} {2:g} {{vdd}} {3:g} 0"
    starts = [0.1] + [10 + 5 * i for i in range(7)]
    line = "vref refsource 0 pwl(0 0 " + " ".join(pulse.format(t, t + 0.1, t + 1.5, t + 1.6) for t in starts) + ")"
    kept = isf_bench.thin_pulses(line).split("pwl(")[1].rstrip(")").split()[2::8]
    assert [float(time) for time in kept] == [0.1, 10, 25, 40]
    with pytest.raises(MeasurementError):
        isf_bench.thin_pulses(line.replace("0 0 0.1", "0 0.1"))
