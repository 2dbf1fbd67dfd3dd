"""Reset test of the controller"""

from pathlib import Path

import pytest

from nemtrak import logic_reset
from nemtrak.logic_reset import ResetTestError, count_unknowns

CASES = Path(__file__).parent / "cases"


def test_known_answer_counts_each_bit_once():
    print("counting the unknown bits of two samples")
    unknown = count_unknowns((CASES / "logic_reset_known.txt").read_text())
    assert unknown["band_t"] == 2
    assert unknown["cp_en"] == 1
    assert sum(unknown.values()) == 3


def test_clean_samples_count_zero():
    print("counting a record with no unknown bits")
    text = "\n".join(f"sample 5 {name} {'1' * width}" for name, width in logic_reset.OUTPUTS)
    assert sum(count_unknowns(text + "\ndone\n").values()) == 0


@pytest.mark.parametrize("name", ["logic_reset_garbled.txt", "logic_reset_truncated.txt"])
def test_bad_record_fails(name):
    print(f"reading {name}")
    with pytest.raises(ResetTestError):
        count_unknowns((CASES / name).read_text())


def test_empty_record_fails():
    print("reading an empty record")
    with pytest.raises(ResetTestError):
        count_unknowns("")


def test_missing_simulator_fails(monkeypatch, capsys):
    print("running with no simulator on PATH")
    monkeypatch.setenv("PATH", "/nonexistent")
    assert logic_reset.main([]) != 0
    assert "reset_unknowns" not in capsys.readouterr().out


def test_rtl_has_no_unknown_output(capsys):
    print("simulating the controller's reset in Icarus")
    assert logic_reset.main([]) == 0
    assert "reset_unknowns = 0" in capsys.readouterr().out
