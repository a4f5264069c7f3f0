import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas.figures import stab
from gosmeas.files import Data, Par, read_dat, read_par
from gosmeas.loop import gain_db, margins, peak_db, tian_gain

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(3, 11, 8 * 40 + 1)


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_unity(dc, first, second):
    # |T|^2 = 1 as a quadratic in f^2
    a, b = first ** 2, second ** 2
    x = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 - 4 * (1 - dc ** 2) / (a * b))) * a * b / 2
    return math.sqrt(x)


def probe_runs(amplifier, source, load):
    """Both injections into a loop of an amplifier (gain -amplifier, source impedance)
    driving a load impedance, which closes on the amplifier input. Its loop gain is
    amplifier * load / (load + source)."""
    total = 1 / load + (1 + amplifier) / source
    v1 = 1 / (source * total)
    i1 = ((1 + amplifier) * v1 - 1) / source
    v2 = 1 / total
    i2 = (1 + amplifier) * v2 / source
    return v1, i1, v2, i2


def known_loop(dc=1000.0, first=1e6, second=300e6):
    source, load = 200.0, 1000.0
    amplifier = two_pole(FREQUENCY, dc * (load + source) / load, first, second)
    return probe_runs(amplifier, source, np.full_like(FREQUENCY, load))


# Tian's formula on a known two-pole loop

def test_tian_gain_matches_known_loop():
    gain = tian_gain(*known_loop())
    assert np.allclose(gain, two_pole(FREQUENCY, 1000.0, 1e6, 300e6), rtol=1e-9)


def test_tian_gain_with_capacitive_load():
    load = 1000.0 / (1 + 2j * np.pi * FREQUENCY * 1000.0 * 0.3e-12)
    amplifier = two_pole(FREQUENCY, 600.0, 2e6, 1e9)
    gain = tian_gain(*probe_runs(amplifier, 200.0, load))
    assert np.allclose(gain, amplifier * load / (load + 200.0), rtol=1e-9)


def test_margins_of_known_loop():
    unity = two_pole_unity(1000.0, 1e6, 300e6)
    phase = math.degrees(math.atan(unity / 1e6) + math.atan(unity / 300e6))
    margin, found = margins(FREQUENCY, tian_gain(*known_loop()))
    assert found == pytest.approx(unity, rel=2e-3)
    assert margin == pytest.approx(180 - phase, abs=0.1)
    assert gain_db(FREQUENCY, tian_gain(*known_loop()), 500e6) == pytest.approx(
        20 * math.log10(abs(two_pole(np.array([500e6]), 1000.0, 1e6, 300e6)[0])), abs=0.01)


def test_swapped_runs_are_not_the_loop():
    v1, i1, v2, i2 = known_loop()
    gain = tian_gain(v2, i2, v1, i1)
    assert not np.allclose(gain, two_pole(FREQUENCY, 1000.0, 1e6, 300e6), rtol=1e-2)


# crossings

def shaped(levels, phases):
    """Gain through (frequency, |T|) and (frequency, degrees) corners, log-linear between them."""
    x = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(x, *np.log10(np.array(levels).T))
    corners, degrees = np.array(phases).T
    return magnitude * np.exp(1j * np.radians(np.interp(x, np.log10(corners), degrees)))


# falling through 1 near 1.19 MHz, rising near 31.6 MHz and falling near 183 MHz
LEVELS = [(1e3, 10), (1e7, 0.5), (1e8, 2), (1e10, 0.01), (1e11, 0.001)]


@pytest.mark.parametrize("middle, last", [(-150, -120), (-120, -150)])
def test_least_margin_over_crossings_either_order(middle, last):
    phases = [(1e3, -10), (5e5, -100), (3e6, -100), (2e7, middle), (5e7, middle),
              (1.2e8, last), (3e8, last), (1e11, -200)]
    margin, unity = margins(FREQUENCY, shaped(LEVELS, phases))
    assert margin == pytest.approx(30.0, abs=1e-6)
    # the last falling crossing, where 2 falls to 0.01 over two decades
    assert unity == pytest.approx(1e8 * 10 ** (2 * math.log10(2) / math.log10(200)), rel=1e-3)


def test_rising_crossing_of_coupled_loop():
    # rising through 1 at 100 kHz with 75 degrees of lead, falling at 562 MHz with 50 of lag
    levels = [(1e3, 0.01), (1e6, 10), (1e8, 10), (1e11, 0.001)]
    phases = [(1e3, 170), (1e4, 150), (1e6, 0), (1e8, -20), (1e9, -60), (1e11, -180)]
    margin, unity = margins(FREQUENCY, shaped(levels, phases))
    assert margin == pytest.approx(105.0, abs=0.01)
    assert unity == pytest.approx(10 ** 8.75, rel=1e-3)


def test_lag_beyond_180_degrees_is_negative_margin():
    levels = [(1e3, 1e4), (3e8, 1), (1e11, 1e-3)]
    phases = [(1e3, 0), (1e5, -90), (1e8, -300), (1e9, -300), (1e11, -330)]
    assert margins(FREQUENCY, shaped(levels, phases))[0] == pytest.approx(-120.0, abs=1e-6)


def test_never_reaches_unity_fails():
    with pytest.raises(MeasureError, match="never reaches 1"):
        margins(FREQUENCY, shaped([(1e3, 0.9), (1e11, 0.001)], [(1e3, 0), (1e11, -90)]))


def test_open_top_of_sweep_fails():
    with pytest.raises(MeasureError, match="still above 1"):
        margins(FREQUENCY, shaped([(1e3, 100), (1e11, 2)], [(1e3, 0), (1e11, -90)]))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative at its peak"):
        margins(FREQUENCY, -tian_gain(*known_loop()))


def test_gain_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_db(FREQUENCY[:100], tian_gain(*known_loop())[:100], 500e6)


# stab figures

def stab_data(names):
    columns = {"frequency": FREQUENCY}
    for k, name in enumerate(names):
        for part, values in zip(("v1", "i1", "v2", "i2"), known_loop(second=(300 + 200 * k) * 1e6)):
            columns[f"{name}_{part}"] = values
    return Data(columns)


def test_stab_figures_per_loop():
    found = dict(stab(Par({"loops": "tia_dm, ifcm"}), stab_data(["tia_dm", "ifcm"])))
    assert list(found) == [
        "tia_dm_pm_deg", "tia_dm_ugf_mhz", "tia_dm_lg500_db", "ifcm_pm_deg", "ifcm_ugf_mhz", "ifcm_lg500_db",
    ]
    assert found["tia_dm_ugf_mhz"] == pytest.approx(two_pole_unity(1000, 1e6, 300e6) / 1e6, rel=2e-3)
    assert found["ifcm_ugf_mhz"] == pytest.approx(two_pole_unity(1000, 1e6, 500e6) / 1e6, rel=2e-3)
    assert found["ifcm_pm_deg"] > found["tia_dm_pm_deg"] + 5


def positive_loop(dc, peak_at=None, q=4.0):
    """Probe runs of a positive-feedback loop of gain dc at low frequency, with a resonant
    lift near peak_at when given."""
    s = 2j * np.pi * FREQUENCY
    shape = 1 / (1 + s / (2 * np.pi * 50e6))
    if peak_at:
        w = 2 * np.pi * peak_at
        shape = w ** 2 / (s ** 2 + s * w / q + w ** 2)
    source, load = 200.0, 1000.0
    amplifier = -dc * shape * (load + source) / load
    return probe_runs(amplifier, source, np.full_like(FREQUENCY, load))


def gain_loop_data(runs):
    columns = {"frequency": FREQUENCY}
    for part, values in zip(("v1", "i1", "v2", "i2"), runs):
        columns[f"gm_{part}"] = values
    return Data(columns)


@pytest.mark.parametrize("dc, peak_at, expected", [(0.5, None, 20 * math.log10(0.5)), (0.2, 100e6, 20 * math.log10(0.8))])
def test_peak_takes_the_largest_magnitude(dc, peak_at, expected):
    # one loop peaks at DC, the other at its resonance, four times its DC gain
    gain = tian_gain(*positive_loop(dc, peak_at))
    assert gain[0].real < 0
    assert peak_db(FREQUENCY, gain) == pytest.approx(expected, abs=0.05)


def test_stab_gain_loop_figure():
    data = stab_data(["tia_dm"])
    data.columns.update(gain_loop_data(positive_loop(0.5)).columns)
    found = dict(stab(Par({"loops": "tia_dm", "gain_loops": "gm", "quad_idc_ua": 3.0}), data))
    assert list(found) == ["tia_dm_pm_deg", "tia_dm_ugf_mhz", "tia_dm_lg500_db", "gm_peak_db", "quad_idc_ua"]
    assert found["gm_peak_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_stab_gain_loop_missing_column():
    data = stab_data(["tia_dm"])
    columns = gain_loop_data(positive_loop(0.5)).columns
    del columns["gm_i2"]
    data.columns.update(columns)
    with pytest.raises(MeasureError, match="column gm_i2 is missing"):
        stab(Par({"loops": "tia_dm", "gain_loops": "gm"}), data)


def test_stab_passes_the_quad_current_on():
    found = dict(stab(Par({"loops": "tia_dm", "quad_idc_ua": 5.25}), stab_data(["tia_dm"])))
    assert list(found)[-1] == "quad_idc_ua"
    assert found["quad_idc_ua"] == 5.25


def test_stab_garbled_quad_current_fails():
    with pytest.raises(MeasureError, match="not a number"):
        stab(Par({"loops": "tia_dm", "quad_idc_ua": "5.2x"}), stab_data(["tia_dm"]))


def test_stab_missing_key():
    with pytest.raises(MeasureError, match="key loops is missing"):
        stab(Par({}), stab_data(["tia_dm"]))


@pytest.mark.parametrize("part", ["v1", "i1", "v2", "i2"])
def test_stab_missing_column(part):
    data = stab_data(["tia_dm"])
    del data.columns[f"tia_dm_{part}"]
    with pytest.raises(MeasureError, match=f"column tia_dm_{part} is missing"):
        stab(Par({"loops": "tia_dm"}), data)


def test_stab_real_column_fails():
    data = stab_data(["tia_dm"])
    data.columns["tia_dm_v2"] = data.columns["tia_dm_v2"].real
    with pytest.raises(MeasureError, match="not complex"):
        stab(Par({"loops": "tia_dm"}), data)


# an ngspice .ac run of an ideal two-stage loop (tests/cases/stab_ideal)

def ideal_loop(frequency):
    gm1, r1, c1, gm2, r2, c2, rs, ri, ci = 2e-3, 10e3, 1.6e-12, 5e-3, 1e3, 0.2e-12, 200, 2e3, 0.5e-12
    s = 2j * np.pi * frequency
    z1, z2, zi = r1 / (1 + s * r1 * c1), r2 / (1 + s * r2 * c2), ri / (1 + s * ri * ci)
    zl = rs + zi
    return gm1 * z1 * gm2 * (z2 * zl / (z2 + zl)) * zi / zl


def test_ngspice_ideal_loop():
    folder = CASES / "stab_ideal"
    data = read_dat(folder / "stab.dat")
    frequency = data.scale("frequency")
    gain = tian_gain(*(data.complex(f"ideal_{part}") for part in ("v1", "i1", "v2", "i2")))
    assert np.allclose(gain, ideal_loop(frequency), rtol=1e-4)

    low, high = 1e6, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ideal_loop(middle)) > 1 else (low, middle)
    found = dict(stab(read_par(folder / "stab.par"), data))
    assert found["ideal_ugf_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert found["ideal_pm_deg"] == pytest.approx(180 + math.degrees(np.angle(ideal_loop(low))), abs=0.05)
    assert found["ideal_lg500_db"] == pytest.approx(20 * math.log10(abs(ideal_loop(500e6))), abs=0.01)
