import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from gosmeas import MeasureError, spice  # noqa: E402

DIRECT = "title\n.option method=gear reltol=1e-4\nop\n.end\n"
GMIN = "title\n.option method=gear reltol=1e-4 noopiter\nop\n.end\n"


def fake_ngspice(monkeypatch, failing):
    """Replace simulate by one that fails on the named runs and records every call."""
    calls = []

    def simulate(text, folder, name):
        calls.append((name, text))
        if name in failing:
            raise MeasureError(f"ngspice failed on {name}")
        return f"ran {name}"

    monkeypatch.setattr(spice, "simulate", simulate)
    return calls


def test_first_run_that_passes_is_kept(monkeypatch):
    calls = fake_ngspice(monkeypatch, set())
    assert spice.simulate_op(DIRECT, ".", "sample") == "ran sample"
    assert [name for name, _ in calls] == ["sample"]


def test_direct_start_retries_from_gmin_stepping(monkeypatch):
    calls = fake_ngspice(monkeypatch, {"sample"})
    assert spice.simulate_op(DIRECT, ".", "sample") == "ran sample_gmin"
    assert calls[1][1] == GMIN


def test_gmin_start_retries_from_the_direct_iteration(monkeypatch):
    calls = fake_ngspice(monkeypatch, {"sample"})
    assert spice.simulate_op(GMIN, ".", "sample") == "ran sample_direct"
    assert calls[1][1] == DIRECT


def test_both_starts_failing_is_an_error(monkeypatch):
    fake_ngspice(monkeypatch, {"sample", "sample_direct"})
    with pytest.raises(MeasureError, match="sample_direct"):
        spice.simulate_op(GMIN, ".", "sample")


def test_deck_without_the_option_line_is_not_retried(monkeypatch):
    calls = fake_ngspice(monkeypatch, {"sample"})
    with pytest.raises(MeasureError):
        spice.simulate_op("title\nop\n.end\n", ".", "sample")
    assert len(calls) == 1
