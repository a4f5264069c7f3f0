import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas.waves import mean, minimum, periods, rising_crossing, tones


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    time = np.cumsum(np.concatenate(([0.0], step * rng.uniform(0.3, 1.7, int(1.2 * stop / step)))))
    return np.append(time[time < stop], stop)


def test_tone_amplitude_and_phase():
    time = uneven_time(14e-9, 1e-12)
    start, stop = 4e-9, 14e-9
    trace = 0.3 + 0.02 * np.cos(2 * np.pi * 5e8 * time + 0.4) + 0.5 * np.cos(2 * np.pi * 28e9 * time)
    found = tones(time, trace, start, stop, [5e8, 6e8])
    assert found[0] == pytest.approx(0.02 * np.exp(1j * (0.4 + 2 * np.pi * 5e8 * start)), abs=2e-5)
    assert abs(found[1]) < 2e-5


def test_partial_periods_fail():
    with pytest.raises(MeasureError, match="periods of 500 MHz"):
        periods([5e8], 0, 9e-9)
    with pytest.raises(MeasureError, match="periods of 50 MHz"):
        periods([5e8, 5e7], 0, 10e-9)
    assert list(periods([5e8, 1e8], 2e-9, 12e-9)) == [5, 1]


def test_coarse_step_fails():
    time = uneven_time(12e-9, 80e-12)
    trace = np.cos(2 * np.pi * 5e8 * time)
    with pytest.raises(MeasureError, match="too coarse"):
        tones(time, trace, 2e-9, 12e-9, [5e8])


def test_window_outside_run_fails():
    time = uneven_time(10e-9, 10e-12)
    trace = np.zeros_like(time)
    with pytest.raises(MeasureError, match="before the window closes"):
        mean(time, trace, 2e-9, 12e-9)
    with pytest.raises(MeasureError, match="after the window opens"):
        mean(time[time > 1e-9], trace[time > 1e-9], 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="empty"):
        mean(time, trace, 5e-9, 5e-9)


def test_mean_is_exact_between_points():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    trace = np.array([0.0, 2.0, 2.0, 0.0])
    assert mean(time, trace, 0.5, 3.5) == pytest.approx((0.75 + 4.0 + 0.75) / 3)
    assert minimum(time, trace, 0.5, 3.5) == pytest.approx(1.0)


def test_rising_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    trace = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert rising_crossing(time, trace, 0.5, 0.0) == pytest.approx(0.5)
    # high at the start time, so the next rise counts and the fall does not
    assert rising_crossing(time, trace, 0.5, 1.5) == pytest.approx(4.5)
    assert rising_crossing(time, trace, 0.25, 0.25) == pytest.approx(4.25)
    with pytest.raises(MeasureError, match="no rising crossing"):
        rising_crossing(time, 1 - trace, 0.5, 4.2)
