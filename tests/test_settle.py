import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas.figures import reference_levels, rewake, startup, wake
from gosmeas.files import Data, Par
from gosmeas.settle import settle_time

CLOCK = 10e-9
RELEASE = 100e-9
PAR = {"t_release_ns": 100, "t_clk_ns": 10, "vdd": 1.2, "idd_ref_a": 0.02, "cmv_ref_v": 0.6, "fcm_ref_v": 0.9}


def uneven_time(stop, step=0.05e-9, seed=11):
    # a point at release, as a breakpoint of the PD source puts one there
    rng = np.random.default_rng(seed)
    time = np.cumsum(np.concatenate(([0.0], step * rng.uniform(0.4, 1.6, int(1.2 * stop / step)))))
    return np.union1d(np.append(time[time < stop], stop), [RELEASE])


def sinhc(x):
    return math.sinh(x) / x


def tail_settle(size, tau, band):
    """Settle time after release of size * exp(-t / tau) under a centred one-clock average."""
    return tau * math.log(size * sinhc(CLOCK / (2 * tau)) / band)


def edge(time, at, high=1.2):
    return high * np.clip((time - at) / 0.2e-9, 0, 1)


def columns(stop=3700e-9, idd_tau=40e-9, cm_tau=30e-9, ready_at=280e-9, pd_cm=0.62, clamp_at=250e-9):
    time = uneven_time(stop)
    since = np.maximum(time - RELEASE, 0)
    after = time > RELEASE
    # clock-rate ripple that a one-period average removes
    ripple = 2e-3 * np.sin(2 * np.pi * since / CLOCK)
    idd = np.where(after, 0.02 * (1 - 0.5 * np.exp(-since / idd_tau)) + ripple, np.where(time < 40e-9, 1e-3, 5e-6))
    cmv = np.where(after, 0.6 + 0.05 * np.exp(-since / cm_tau), pd_cm)
    # a glitch on READY before release must not count
    ready = edge(time, ready_at) + edge(time, 20e-9) - edge(time, 40e-9)
    clamp = 1.2 - edge(time, clamp_at)
    # the follower bias net settles with the common mode
    fcm = np.where(after, 0.9 - 0.02 * np.exp(-since / cm_tau), 0.0)
    return {"time": time, "idd": idd, "cmv": cmv, "ready": ready, "clamp": clamp, "fcm": fcm}


def run(function, par=PAR, data=None):
    return dict(function(Par(par), Data(data if data is not None else columns())))


# wake

def test_wake_supply_settles_last():
    found = run(wake)
    settle = tail_settle(0.5, 40e-9, 0.02) * 1e9
    assert found["ready_ns"] == pytest.approx(180.1, abs=0.01)
    assert found["settle_ns"] == pytest.approx(settle, abs=0.05)
    assert found["ready_margin_ns"] == pytest.approx(180.1 - settle, abs=0.05)
    assert found["pd_idd_ua"] == pytest.approx(5.0, abs=0.01)
    assert found["pd_cm_shift_mv"] == pytest.approx(20.0, abs=0.01)
    assert list(found) == ["ready_ns", "ready_margin_ns", "settle_ns", "pd_idd_ua", "pd_cm_shift_mv",
                           "handover_mv", "cm_excursion_mv", "handover_bias_mv", "ready_idd_ma"]


def test_wake_common_mode_settles_last():
    found = run(wake, data=columns(idd_tau=20e-9, cm_tau=100e-9, pd_cm=0.585))
    settle = tail_settle(0.05, 100e-9, 0.01) * 1e9
    assert settle > tail_settle(0.5, 20e-9, 0.02) * 1e9 + 10
    assert found["settle_ns"] == pytest.approx(settle, abs=0.05)
    assert found["pd_cm_shift_mv"] == pytest.approx(15.0, abs=0.01)


def test_wake_settles_to_the_reference():
    # the common-mode band moves with the reference, while the supply current still settles last
    found = run(wake, par=PAR | {"cmv_ref_v": 0.605})
    assert found["pd_cm_shift_mv"] == pytest.approx(15.0, abs=0.01)
    assert found["settle_ns"] == pytest.approx(tail_settle(0.5, 40e-9, 0.02) * 1e9, abs=0.05)


@pytest.mark.parametrize("reference", [0.0195, 0.0205])
def test_wake_supply_off_the_reference_never_settles(reference):
    with pytest.raises(MeasureError, match="idd is still outside"):
        run(wake, par=PAR | {"idd_ref_a": reference})


def test_wake_late_ready_gives_negative_margin():
    found = run(wake, data=columns(ready_at=150e-9, clamp_at=130e-9))
    assert found["ready_ns"] == pytest.approx(50.1, abs=0.01)
    assert found["ready_margin_ns"] == pytest.approx(50.1 - tail_settle(0.5, 40e-9, 0.02) * 1e9, abs=0.05)


def test_wake_takes_first_rise_after_release():
    data = columns()
    time = data["time"]
    data["ready"] = data["ready"] - edge(time, 500e-9) + edge(time, 900e-9)
    assert run(wake, data=data)["ready_ns"] == pytest.approx(180.1, abs=0.01)


def test_wake_ready_high_at_release_counts_next_rise():
    data = columns()
    time = data["time"]
    data["ready"] = 1.2 - edge(time, 150e-9) + edge(time, 330e-9)
    assert run(wake, data=data)["ready_ns"] == pytest.approx(230.1, abs=0.01)


def test_wake_falling_ready_fails():
    data = columns()
    data["ready"] = 1.2 - edge(data["time"], 280e-9)
    with pytest.raises(MeasureError, match="no rising crossing"):
        run(wake, data=data)


def test_wake_short_run_fails():
    with pytest.raises(MeasureError, match="after READY, short of 500 ns"):
        run(wake, data=columns(stop=750e-9))


def test_wake_unsettled_end_fails():
    data = columns()
    time = data["time"]
    data["idd"] = data["idd"] + 2e4 * np.maximum(time - 3400e-9, 0.0)
    with pytest.raises(MeasureError, match="idd is still outside"):
        run(wake, data=data)


@pytest.mark.parametrize("key", list(PAR))
def test_wake_missing_key(key):
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        run(wake, par={name: value for name, value in PAR.items() if name != key})


@pytest.mark.parametrize("name", ["idd", "cmv", "ready", "clamp"])
def test_wake_missing_column(name):
    data = columns()
    del data[name]
    with pytest.raises(MeasureError, match=f"column {name} is missing"):
        run(wake, data=data)


def test_wake_needs_power_down_span():
    with pytest.raises(MeasureError, match="before release"):
        run(wake, par=PAR | {"t_release_ns": 30})


# handover step and excursion

def handover_columns(step, spike=0.0):
    data = columns()
    time = data["time"]
    after = np.maximum(time - 250e-9, 0.0)
    data["cmv"] = np.where(time >= 250e-9, 0.6 + step * np.exp(-after / 5e-9), 0.6 + step)
    # a spike inside the handover, and two outside it that must not count
    for at, height in ((260e-9, spike), (60e-9, 0.2), (300e-9, 0.2)):
        data["cmv"] = data["cmv"] + np.where(np.abs(time - at) < 1e-9, height, 0.0)
    return data


@pytest.mark.parametrize("step", [4e-3, -4e-3])
def test_wake_handover_step(step):
    found = run(wake, data=handover_columns(step))
    assert found["handover_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["cm_excursion_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("step, spike", [(4e-3, 0.03), (-4e-3, -0.03), (4e-3, -0.03)])
def test_wake_excursion_takes_the_largest(step, spike):
    found = run(wake, data=handover_columns(step, spike))
    assert found["cm_excursion_mv"] == pytest.approx(abs(spike + step * np.exp(-2)) * 1e3, rel=0.05)
    assert found["handover_mv"] == pytest.approx(4.0, abs=0.01)


def test_wake_bias_net_and_supply_at_handover():
    # clamp release at 250 ns and READY at 280 ns, each averaged over the period before it
    found = run(wake)
    window = np.exp(-np.array([140e-9, 150e-9]) / 30e-9)
    bias = 0.02 * 30e-9 * (window[0] - window[1]) / CLOCK
    supply = 0.01 * 40e-9 * (np.exp(-170e-9 / 40e-9) - np.exp(-180e-9 / 40e-9)) / CLOCK
    assert found["handover_bias_mv"] == pytest.approx(bias * 1e3, rel=0.01)
    assert found["ready_idd_ma"] == pytest.approx(supply * 1e3, rel=0.05)


@pytest.mark.parametrize("key", ["fcm_ref_v"])
def test_wake_needs_bias_reference(key):
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        run(wake, par={name: value for name, value in PAR.items() if name != key})


def test_wake_clamp_after_ready_fails():
    with pytest.raises(MeasureError, match="after READY"):
        run(wake, data=columns(clamp_at=300e-9))


def test_wake_clamp_never_released_fails():
    data = columns()
    data["clamp"] = np.full_like(data["time"], 1.2)
    with pytest.raises(MeasureError, match="no rising crossing"):
        run(wake, data=data)


# the settle search itself

def test_settle_search_runs_from_the_end():
    time = uneven_time(2000e-9, 0.1e-9)
    trace = 1.0 + 0.5 * np.exp(-time / 50e-9) + np.where((time > 1000e-9) & (time < 1030e-9), 0.1, 0.0)
    found = settle_time(time, [("x", trace, 1.0, 0.02)], CLOCK, 0.0)
    # the centred average stays outside until its window holds less than 2 ns of the glitch
    assert found == pytest.approx(1033e-9, abs=0.05e-9)


def test_settle_already_settled():
    time = uneven_time(500e-9, 0.1e-9)
    found = settle_time(time, [("x", np.ones_like(time), 1.0, 0.02)], CLOCK, 100e-9)
    assert found == pytest.approx(105e-9)


# rewake

def test_rewake():
    found = run(rewake)
    assert list(found) == ["ready_ns", "ready_margin_ns", "settle_ns", "handover_mv", "cm_excursion_mv",
                           "handover_bias_mv", "ready_idd_ma"]
    assert found["ready_ns"] == pytest.approx(180.1, abs=0.01)
    assert found["settle_ns"] == pytest.approx(tail_settle(0.5, 40e-9, 0.02) * 1e9, abs=0.05)


def test_rewake_short_run_fails():
    with pytest.raises(MeasureError, match="after READY, short of 500 ns"):
        run(rewake, data=columns(stop=750e-9))


# startup

def startup_columns(stop):
    return columns(stop=stop, ready_at=2100e-9)


def startup_par(current, common_mode=0.6):
    return PAR | {"idd_ref_a": current, "cmv_ref_v": common_mode}


@pytest.mark.parametrize(
    "reference, offset",
    [(0.0199, 0.02 * 0.0199 + 0.0001), (0.0201, 0.02 * 0.0201 - 0.0001)],
)
def test_startup_settles_to_the_reference(reference, offset):
    # the supply current rises to 0.02 from below, so the band's lower edge decides
    found = run(startup, par=startup_par(reference), data=startup_columns(2700e-9))
    settle = 40e-9 * math.log(0.01 * sinhc(CLOCK / 80e-9) / offset)
    assert found["idd_dev_pct"] == pytest.approx(100 * abs(0.02 - reference) / reference, abs=1e-3)
    assert found["ready_ns"] == pytest.approx(2000.1, abs=0.01)
    assert found["ready_margin_ns"] == pytest.approx(2000.1 - settle * 1e9, abs=0.05)
    assert list(found) == ["ready_ns", "ready_margin_ns", "settle_ns", "idd_dev_pct"]


def test_startup_common_mode_off_the_reference_never_settles():
    with pytest.raises(MeasureError, match="cmv is still outside its band"):
        run(startup, par=startup_par(0.02, 0.612), data=startup_columns(2700e-9))


def test_startup_run_counts_from_ready():
    with pytest.raises(MeasureError, match="after READY, short of 500 ns"):
        run(startup, par=startup_par(0.02), data=startup_columns(2550e-9))


@pytest.mark.parametrize("key", ["idd_ref_a", "cmv_ref_v"])
def test_startup_missing_reference(key):
    par = startup_par(0.02)
    del par[key]
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        run(startup, par=par, data=startup_columns(2700e-9))


def reference_columns(current, common_mode, ready_at=270e-9):
    time = uneven_time(400e-9)
    return {"time": time, "idd_ref": current(time), "cmv_ref": common_mode(time),
            "fcm_ref": 0.9 + 0 * time, "ready_ref": edge(time, ready_at), "vdd_ref": 1.2 + 0 * time}


def test_reference_levels_are_the_last_100ns():
    data = reference_columns(lambda t: np.where(t > 290e-9, 0.021, 0.019), lambda t: np.where(t > 290e-9, 0.61, 0.5))
    current, common_mode, bias = reference_levels(Data(data))
    assert current == pytest.approx(0.021, rel=1e-6)
    assert common_mode == pytest.approx(0.61, rel=1e-6)
    assert bias == pytest.approx(0.9, rel=1e-6)


def test_reference_sequencer_not_in_final_state_fails():
    data = reference_columns(lambda t: 0.02 + 0 * t, lambda t: 0.6 + 0 * t, ready_at=500e-9)
    with pytest.raises(MeasureError, match="final state"):
        reference_levels(Data(data))


def test_reference_current_must_be_positive():
    data = reference_columns(np.zeros_like, lambda t: 0.6 + 0 * t)
    with pytest.raises(MeasureError, match="not positive"):
        reference_levels(Data(data))


@pytest.mark.parametrize("column", ["idd_ref", "cmv_ref", "fcm_ref", "ready_ref"])
def test_reference_missing_column(column):
    data = reference_columns(lambda t: 0.02 + 0 * t, lambda t: 0.6 + 0 * t)
    del data[column]
    with pytest.raises(MeasureError, match=f"column {column} is missing"):
        reference_levels(Data(data))
