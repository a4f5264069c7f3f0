import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas.figures import conv, ifbw, iip3
from gosmeas.files import Data, Par


def uneven_time(stop, step, seed=5):
    # steps that wander slowly, as a simulator's do, with a little jitter
    count = int(1.5 * stop / step)
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.5 * np.sin(0.013 * np.arange(count))) * rng.uniform(0.9, 1.1, count)
    time = np.cumsum(np.concatenate(([0.0], steps)))
    return np.append(time[time < stop], stop)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def without(mapping, key):
    return {name: value for name, value in mapping.items() if name != key}


def figures(function, par, columns):
    return dict(function(Par(par), Data(columns)))


# conv

CONV_PAR = {"if_hz": 5e8, "prf_dbm": -30, "rload_ohm": 50, "t_start_ns": 4, "t_stop_ns": 24, "vdd": 1.2}


def conv_columns(outp=0.01, outn=0.02, margins=(0.03, 0.05)):
    time = uneven_time(24e-9, 1e-12)
    early = time < 3e-9
    feedthrough = tone(time, 0.05, 28e9)
    columns = {
        "time": time,
        "outp": 0.6 + tone(time, outp, 5e8, 0.3) + feedthrough,
        "outn": 0.6 - tone(time, outn, 5e8, 0.3) + feedthrough,
        "idd": np.where(early, 0.05, 0.02 + tone(time, 0.004, 5e8)),
        "vcm": 0.3 + tone(time, 0.01, 28e9) + np.where(early, 0.2, 0.0),
    }
    for k, least in enumerate(margins):
        # a deeper dip before the window must not count
        columns[f"margin_{k}"] = least + 0.02 * (1 - tone(time, 1, 5e8)) - np.where(early, 0.3, 0.0)
    return columns


def test_conv_figures():
    found = figures(conv, CONV_PAR, conv_columns())
    # (10 mV)^2 and (20 mV)^2 into 50 Ohm each, over 1 uW
    assert found["cg_db"] == pytest.approx(10 * math.log10(5), abs=0.01)
    assert found["p_mw"] == pytest.approx(24.0, abs=0.01)
    assert found["vcm_lo_v"] == pytest.approx(0.3, abs=1e-4)
    assert found["lin_margin_mv"] == pytest.approx(30.0, abs=0.05)
    assert list(found) == ["cg_db", "p_mw", "vcm_lo_v", "lin_margin_mv"]


def test_conv_gain_tracks_rf_power():
    found = figures(conv, CONV_PAR | {"prf_dbm": -33}, conv_columns())
    assert found["cg_db"] == pytest.approx(10 * math.log10(5) + 3, abs=0.01)


@pytest.mark.parametrize("margins", [(0.03, 0.05), (0.05, 0.03), (0.05, 0.03, 0.04)])
def test_conv_least_margin_either_order(margins):
    found = figures(conv, CONV_PAR, conv_columns(margins=margins))
    assert found["lin_margin_mv"] == pytest.approx(30.0, abs=0.05)


def test_conv_without_margins():
    found = figures(conv, CONV_PAR, conv_columns(margins=()))
    assert "lin_margin_mv" not in found


@pytest.mark.parametrize("key", list(CONV_PAR))
def test_conv_missing_key(key):
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        conv(Par(without(CONV_PAR, key)), Data(conv_columns()))


@pytest.mark.parametrize("name", ["outp", "outn", "idd", "vcm"])
def test_conv_missing_column(name):
    with pytest.raises(MeasureError, match=f"column {name} is missing"):
        conv(Par(CONV_PAR), Data(without(conv_columns(), name)))


def test_conv_wrong_scale():
    columns = conv_columns()
    columns = {"frequency": columns.pop("time")} | columns
    with pytest.raises(MeasureError, match="not time"):
        conv(Par(CONV_PAR), Data(columns))


@pytest.mark.parametrize("change, message", [
    ({"t_stop_ns": 23}, "periods of 500 MHz"),
    ({"t_stop_ns": 26}, "before the window closes"),
    ({"t_start_ns": 24, "t_stop_ns": 4}, "empty"),
])
def test_conv_bad_window(change, message):
    with pytest.raises(MeasureError, match=message):
        conv(Par(CONV_PAR | change), Data(conv_columns()))


# iip3

IIP3_PAR = {
    "f1_hz": 5e8, "f2_hz": 6e8, "im3_lo_hz": 4e8, "im3_hi_hz": 7e8,
    "prf_dbm": -25, "rload_ohm": 50, "t_start_ns": 5, "t_stop_ns": 15,
}


def iip3_columns(low, high, margins=(0.02,)):
    time = uneven_time(15e-9, 1e-12)
    differential = (tone(time, 0.05, 5e8, 0.1) + tone(time, 0.04, 6e8, 0.7)
                    + tone(time, low, 4e8, 1.3) + tone(time, high, 7e8, 2.9) + tone(time, 0.1, 28e9))
    columns = {"time": time, "outp": 0.5 + differential, "outn": 0.5 - differential}
    for k, least in enumerate(margins):
        columns[f"margin_{k}"] = least + 0.01 * (1 + tone(time, 1, 5e8))
    return columns


@pytest.mark.parametrize("low, high, iip3_dbm", [
    # lower side -25 + 20 log10(50 / 2) / 2, upper side -25 + 20 log10(40 / 0.5) / 2
    (0.002, 0.0005, -25 + 10 * math.log10(25)),
    (0.0005, 0.002, -25 + 10 * math.log10(20)),
])
def test_iip3_lower_side_either_order(low, high, iip3_dbm):
    found = figures(iip3, IIP3_PAR, iip3_columns(low, high))
    assert found["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.05)
    assert found["im3_lo_dbc"] == pytest.approx(20 * math.log10(low / 0.05), abs=0.05)
    assert found["im3_hi_dbc"] == pytest.approx(20 * math.log10(high / 0.04), abs=0.05)
    assert found["lin_margin_mv"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("margins", [(0.02, 0.035), (0.035, 0.02)])
def test_iip3_least_margin_either_order(margins):
    found = figures(iip3, IIP3_PAR, iip3_columns(0.001, 0.001, margins))
    assert found["lin_margin_mv"] == pytest.approx(20.0, abs=0.05)


def test_iip3_swapped_im3_keys_fail():
    with pytest.raises(MeasureError, match="im3_lo_hz"):
        iip3(Par(IIP3_PAR | {"im3_lo_hz": 7e8, "im3_hi_hz": 4e8}), Data(iip3_columns(0.001, 0.001)))


def test_iip3_window_must_hold_every_tone():
    with pytest.raises(MeasureError, match="periods of 600 MHz"):
        iip3(Par(IIP3_PAR | {"t_start_ns": 9}), Data(iip3_columns(0.001, 0.001)))


@pytest.mark.parametrize("key", list(IIP3_PAR))
def test_iip3_missing_key(key):
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        iip3(Par(without(IIP3_PAR, key)), Data(iip3_columns(0.001, 0.001)))


@pytest.mark.parametrize("name", ["outp", "outn"])
def test_iip3_missing_column(name):
    with pytest.raises(MeasureError, match=f"column {name} is missing"):
        iip3(Par(IIP3_PAR), Data(without(iip3_columns(0.001, 0.001), name)))


# ifbw

IFBW_PAR = {"f_start_hz": 1e8, "f_step_hz": 1e8, "f_count": 30, "rload_ohm": 50, "t_start_ns": 2, "t_stop_ns": 12}
GRID_GHZ = 0.1 * np.arange(1, 31)


def ifbw_columns(drop_db, step=1e8):
    time = uneven_time(12e-9, 3e-12)
    rng = np.random.default_rng(7)
    differential = sum(tone(time, 0.01 * 10 ** (drop / 20), step * (k + 1), rng.uniform(0, 2 * np.pi))
                       for k, drop in enumerate(drop_db))
    return {"time": time, "outp": 0.5 + differential, "outn": 0.5 - 0.8 * differential}


def level_dbm(drop):
    return 10 * math.log10((0.01 * 10 ** (drop / 20)) ** 2 * 1.64 / 100 / 1e-3)


def test_ifbw_interpolates_between_grid_points():
    # 2.4 dB per GHz falls through -3 dB at 1.35 GHz, midway between points
    drop = -2.4 * (GRID_GHZ - 0.1)
    found = figures(ifbw, IFBW_PAR, ifbw_columns(drop))
    assert found["bw_ghz"] == pytest.approx(1.35, abs=0.002)
    assert found["bw_limited"] == 0
    assert found["gain_100m_db"] == pytest.approx(level_dbm(0), abs=0.01)
    assert found["gain_1g_db"] == pytest.approx(level_dbm(-2.4 * 0.9), abs=0.01)


def test_ifbw_takes_first_fall():
    drop = np.full(30, -1.0)
    drop[:4] = [0.0, -1.0, -2.0, -4.0]
    drop[20:] = -6.0
    found = figures(ifbw, IFBW_PAR, ifbw_columns(drop))
    assert found["bw_ghz"] == pytest.approx(0.35, abs=0.002)


def test_ifbw_reference_is_first_tone():
    # a 2 dB peak at 1 GHz must not become the reference
    drop = -1.0 * (GRID_GHZ - 0.1)
    drop[9] = 2.0
    found = figures(ifbw, IFBW_PAR, ifbw_columns(drop))
    assert found["bw_ghz"] == pytest.approx(3.0)
    assert found["bw_limited"] == 1


def test_ifbw_never_falls():
    drop = -1.0 * (GRID_GHZ - 0.1)
    found = figures(ifbw, IFBW_PAR, ifbw_columns(drop))
    assert found["bw_ghz"] == pytest.approx(3.0)
    assert found["bw_limited"] == 1


def test_ifbw_needs_1ghz_on_grid():
    par = IFBW_PAR | {"f_step_hz": 2e8, "f_count": 15}
    with pytest.raises(MeasureError, match="1000 MHz is not on the tone grid"):
        ifbw(Par(par), Data(ifbw_columns(np.zeros(15), step=2e8)))


@pytest.mark.parametrize("key", list(IFBW_PAR))
def test_ifbw_missing_key(key):
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        ifbw(Par(without(IFBW_PAR, key)), Data(ifbw_columns(np.zeros(30))))


@pytest.mark.parametrize("name", ["outp", "outn"])
def test_ifbw_missing_column(name):
    with pytest.raises(MeasureError, match=f"column {name} is missing"):
        ifbw(Par(IFBW_PAR), Data(without(ifbw_columns(np.zeros(30)), name)))
