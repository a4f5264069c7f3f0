import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from gosmeas import MeasureError  # noqa: E402
from gosmeas.figures import cmdet  # noqa: E402
from gosmeas.files import Data, Par, read_dat, read_par  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cmdet_ideal"
PAR = {"vdd": 1.2, "off_idd_a": 12e-9}


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def case_columns():
    data = read_dat(CASE / "cmdet.dat")
    return {name: np.array(values) for name, values in data.columns.items()}


def run(columns, par=PAR):
    return dict(cmdet(Par(par), Data(columns)))


# the ideal case through the command

def test_ideal_case_in_signoff_dir():
    environment = os.environ | {"SIGNOFF_DIR": str(CASE)}
    result = subprocess.run([sys.executable, "bench/post.py", "cmdet"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["lower_mv", "upper_mv", "width_mv", "centre_mv", "hysteresis_mv", "on_idd_ua", "off_idd_na"]
    # the falling sweep at 320 mV sets the lower edge and the rising one the upper edge
    assert found["lower_mv"] == pytest.approx(-4.53, abs=0.01)
    assert found["upper_mv"] == pytest.approx(5.61, abs=0.01)
    # the narrowest window is the one at 450 mV, 9 mV wide
    assert found["width_mv"] == pytest.approx(9.0, abs=0.01)
    assert found["centre_mv"] == pytest.approx(0.54, abs=0.01)
    assert found["hysteresis_mv"] == pytest.approx(0.3, abs=0.01)
    assert found["on_idd_ua"] == pytest.approx(3.2)
    assert found["off_idd_na"] == pytest.approx(12.0)


def test_case_par():
    assert read_par(CASE / "cmdet.par").number("off_idd_a") == 12e-9


# flags that must fail

def test_flag_that_never_opens_fails():
    columns = case_columns()
    columns["ok_down_450"] = np.zeros_like(columns["diff"])
    with pytest.raises(MeasureError, match="ok_down_450: cm_ok never rises"):
        run(columns)


def test_never_opening_sample_exits_non_zero(tmp_path):
    lines = (CASE / "cmdet.dat").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = "0"
    (tmp_path / "cmdet.dat").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    (tmp_path / "cmdet.par").write_text((CASE / "cmdet.par").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "post.py"), "cmdet", "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "never rises" in result.stderr


def test_window_wider_than_the_sweep_fails():
    columns = case_columns()
    columns["ok_up_320"] = np.full_like(columns["diff"], 1.2)
    with pytest.raises(MeasureError, match="high at an end of the sweep"):
        run(columns)


def test_chattering_flag_fails():
    columns = case_columns()
    flag = columns["ok_up_450"].copy()
    flag[(columns["diff"] > 1e-3) & (columns["diff"] < 2e-3)] = 0.0
    columns["ok_up_450"] = flag
    with pytest.raises(MeasureError, match="crosses vdd/2 4 times"):
        run(columns)


def test_inverted_window_fails():
    # low inside and high outside reads as high at the ends of the sweep
    columns = case_columns()
    columns["ok_down_320"] = 1.2 - columns["ok_down_320"]
    with pytest.raises(MeasureError, match="high at an end"):
        run(columns)


def test_missing_direction_fails():
    columns = case_columns()
    del columns["ok_down_450"]
    with pytest.raises(MeasureError, match="common mode 450 lacks a sweep"):
        run(columns)


def test_badly_named_column_fails():
    columns = case_columns()
    columns["ok_sideways_450"] = columns.pop("ok_down_450")
    with pytest.raises(MeasureError, match="not ok_up_CM"):
        run(columns)


@pytest.mark.parametrize("key", list(PAR))
def test_missing_key(key):
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        run(case_columns(), par={name: value for name, value in PAR.items() if name != key})


# edges of a shifted window

def test_shifted_window_keeps_its_edges():
    columns = case_columns()
    scale = columns["diff"]
    for name in ("ok_up_320", "ok_down_320", "ok_up_450", "ok_down_450"):
        sign = -1 if "down" in name else 1
        inside = (sign * scale > 1.05e-3) & (sign * scale < 9.05e-3)
        columns[name] = np.where(inside, 1.2, 0.0)
    found = run(columns)
    assert found["lower_mv"] == pytest.approx(1.05, abs=0.06)
    assert found["upper_mv"] == pytest.approx(9.05, abs=0.06)
    assert found["centre_mv"] == pytest.approx(5.05, abs=0.06)
