import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas.logic import icarus_major, read_metrics, read_slacks, read_summary, route_violations, worst_slacks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "seq_counter_free.patch"
SIM = CASES / "seqsim"
FLOW = CASES / "seqflow"


def text(path):
    return path.read_text()


# sequencer bench summary

def test_icarus_version():
    assert icarus_major("Icarus Verilog version 13.0 (stable) (v13_0)\n\nCopyright") == 13
    assert icarus_major("Icarus Verilog version 12.0 (stable) ()") == 12
    with pytest.raises(MeasureError, match="not an Icarus"):
        icarus_major("iverilog: no source files.")
    with pytest.raises(MeasureError, match="not an Icarus"):
        icarus_major("")


def test_clean_summary():
    counts = read_summary(text(SIM / "clean.log"))
    assert counts == {"cases": 20, "checks": 36756, "failures": 0, "unknown_outputs": 0}


def test_planted_fault_summary():
    counts = read_summary(text(SIM / "counter_free.log"))
    assert counts["failures"] == 2278
    assert counts["unknown_outputs"] == 0


def test_planted_fault_applies():
    result = subprocess.run(["git", "apply", "--check", str(FAULT)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_unknown_outputs_kept_apart_from_failures():
    counts = read_summary(text(SIM / "buf_unreset.log"))
    assert counts["failures"] == 1409816
    assert counts["unknown_outputs"] == 365967


def test_missing_summary_fails():
    cut = "".join(text(SIM / "clean.log").splitlines(keepends=True)[:5])
    with pytest.raises(MeasureError, match="no summary"):
        read_summary(cut)


def test_garbled_summary_fails():
    garbled = text(SIM / "clean.log").replace("failures 0 unknown_outputs 0", "failures  unknown_outputs 0")
    with pytest.raises(MeasureError, match="garbled summary"):
        read_summary(garbled)


def test_second_summary_fails():
    doubled = text(SIM / "clean.log") + "summary: cases 20 checks 36756 failures 0 unknown_outputs 0\n"
    with pytest.raises(MeasureError, match="more than one"):
        read_summary(doubled)


def test_summary_against_case_lines():
    # a summary that drops failures the case lines counted
    lowered = text(SIM / "counter_free.log").replace("failures 2278 ", "failures 78 ")
    with pytest.raises(MeasureError, match="disagrees"):
        read_summary(lowered)
    missing_case = text(SIM / "clean.log").replace("case cm_ok never comes: 0 failures\n", "")
    with pytest.raises(MeasureError, match="disagrees"):
        read_summary(missing_case)


def test_bench_without_checks_fails():
    with pytest.raises(MeasureError, match="no check"):
        read_summary("summary: cases 0 checks 0 failures 0 unknown_outputs 0\n")


# sequencer flow

def test_corner_slacks():
    assert read_slacks(text(FLOW / "sta_slow.log")) == pytest.approx((8.3448, 0.2286), abs=1e-4)
    assert read_slacks(text(FLOW / "sta_fast.log")) == pytest.approx((9.3127, 0.0956), abs=1e-4)


def test_worst_slack_over_corners():
    # setup is worst at slow and hold at fast, in either order of the corners
    slow = read_slacks(text(FLOW / "sta_slow.log"))
    fast = read_slacks(text(FLOW / "sta_fast.log"))
    assert worst_slacks({"slow": slow, "fast": fast}) == pytest.approx((8.3448, 0.0956), abs=1e-4)
    assert worst_slacks({"fast": fast, "slow": slow}) == pytest.approx((8.3448, 0.0956), abs=1e-4)
    assert worst_slacks({"slow": (-0.5, 0.2), "fast": (0.3, -0.01)}) == (-0.5, -0.01)
    assert worst_slacks({"slow": (0.3, -0.01), "fast": (-0.5, 0.2)}) == (-0.5, -0.01)
    with pytest.raises(MeasureError, match="no corner"):
        worst_slacks({})


def test_slack_missing_or_garbled_fails():
    report = text(FLOW / "sta_fast.log")
    with pytest.raises(MeasureError, match="no worst slack min"):
        read_slacks(report.replace("worst slack min", "worst slack"))
    with pytest.raises(MeasureError, match="garbled"):
        read_slacks(report.replace("worst slack max 9.3127", "worst slack max 9.31.27"))
    with pytest.raises(MeasureError, match="unconstrained|no path"):
        read_slacks(report.replace("worst slack max 9.3127", "worst slack max 1e+30"))
    with pytest.raises(MeasureError, match="twice"):
        read_slacks(report + "worst slack min 0.5\n")


def test_clean_route():
    metrics = read_metrics(text(FLOW / "route.json"))
    assert route_violations(text(FLOW / "drc_clean.rpt"), metrics, text(FLOW / "route_tail.log")) == (0, 0)


def test_route_with_violations():
    metrics = read_metrics(text(FLOW / "route.json"))
    metrics["detailedroute__route__drc_errors"] = 4
    metrics["detailedroute__antenna__violating__nets"] = 2
    log = text(FLOW / "route_tail.log") + "[INFO ANT-0002] Found 2 net violations.\n"
    assert route_violations(text(FLOW / "drc_four.rpt"), metrics, log) == (4, 2)


def test_route_reports_disagree():
    metrics = read_metrics(text(FLOW / "route.json"))
    with pytest.raises(MeasureError, match="DRC report lists 4"):
        route_violations(text(FLOW / "drc_four.rpt"), metrics, text(FLOW / "route_tail.log"))
    log = text(FLOW / "route_tail.log") + "[INFO ANT-0002] Found 1 net violations.\n"
    with pytest.raises(MeasureError, match="antenna"):
        route_violations(text(FLOW / "drc_clean.rpt"), metrics, log)


def test_route_missing_or_garbled_fails():
    metrics = read_metrics(text(FLOW / "route.json"))
    without = {key: value for key, value in metrics.items() if key != "detailedroute__route__drc_errors"}
    with pytest.raises(MeasureError, match="not a count"):
        route_violations("", without, text(FLOW / "route_tail.log"))
    with pytest.raises(MeasureError, match="no antenna check"):
        route_violations("", metrics, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(MeasureError):
        read_metrics(json.dumps(metrics)[:-5])
