import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "por_ideal"
sys.path.insert(0, str(ROOT / "bench"))
from gosmeas import MeasureError
from gosmeas.figures import por
from gosmeas.files import Data, read_dat, read_par


def case(change=None):
    data = read_dat(CASE / "por.dat")
    columns = dict(data.columns)
    if change:
        change(columns)
    return read_par(CASE / "por.par"), Data(columns)


def test_ideal_case():
    found = dict(por(*case()))
    assert list(found) == ["held_min_frac", "release_min_v", "release_max_v", "fast_width_ns", "assert_v",
                           "hysteresis_mv", "dip_assert_ns", "dip_held_frac", "dip_release_ns", "idd_ua"]
    # the case releases at 0.9 V (0.92 V after the slow dip) and asserts at 0.85 V
    assert found["held_min_frac"] == pytest.approx(0.95, abs=1e-4)
    assert found["release_min_v"] == pytest.approx(0.9, abs=1e-4)
    assert found["release_max_v"] == pytest.approx(0.92, abs=1e-4)
    assert found["assert_v"] == pytest.approx(0.85, abs=1e-4)
    assert found["hysteresis_mv"] == pytest.approx(50, abs=0.1)
    assert found["fast_width_ns"] == pytest.approx(755, abs=1)
    assert found["dip_assert_ns"] == pytest.approx(705, abs=1)
    assert found["dip_held_frac"] == pytest.approx(1, abs=1e-4)
    # released at 33.005 us, the supply back through 0.9 V at 31 + 0.4 / 0.7 us
    assert found["dip_release_ns"] == pytest.approx(33005 - 1e3 * (31 + 0.4 / 0.7), abs=1)
    assert found["idd_ua"] == pytest.approx(0.5, rel=1e-6)


def test_never_released():
    def held(columns):
        columns["slow_por"] = columns["slow_vdd"].copy()
    with pytest.raises(MeasureError, match="not released"):
        por(*case(held))


def test_not_asserted_in_dip():
    def low(columns):
        columns["dip_por"] = np.where(columns["time"] > 10e-6, 0.0, columns["dip_por"])
    with pytest.raises(MeasureError, match="not asserted"):
        por(*case(low))


def test_dip_from_a_held_reset():
    def stuck(columns):
        columns["dip_por"] = columns["dip_vdd"].copy()
    with pytest.raises(MeasureError, match="still asserted"):
        por(*case(stuck))


def test_missing_trace():
    def lost(columns):
        del columns["mid_por"]
    with pytest.raises(MeasureError, match="mid_por is missing"):
        por(*case(lost))
