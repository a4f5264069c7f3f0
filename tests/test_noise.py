import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas.figures import noise
from gosmeas.files import Data, Par

PAR = {"if_hz": 5e8, "cg_db": 6, "rload_ohm": 50, "temp_c": 27, "phases": 4}
FREQUENCY = np.array([4e8, 4.5e8, 5e8, 5.5e8, 6e8])
SHARES = [0.5, 0.8, 1.2, 1.5]


def density_for(nf_db, cg_db=6, rload=50):
    """Mean square output noise across both loads for a given SSB noise figure at 290 K."""
    return 10 ** (nf_db / 10) * 1.380649e-23 * 290 * 10 ** (cg_db / 10) * 2 * rload


def columns(nf_db=10.0, slope=0.0, shares=SHARES):
    # squares linear in frequency, so interpolation between points is exact
    square = density_for(nf_db) * (1 + slope * (FREQUENCY - 5e8) / 1e8)
    data = {"frequency": FREQUENCY}
    for k, share in enumerate(shares, 1):
        data[f"onoise_{k}"] = np.sqrt(share * square)
    return data


def nf(par=PAR, data=None):
    return dict(noise(Par(par), Data(data if data is not None else columns())))["nf_db"]


def test_noise_figure():
    # a mean of amplitudes rather than of squares would read 0.17 dB low
    assert nf() == pytest.approx(10.0, abs=0.005)


def test_noise_figure_between_points():
    assert nf(PAR | {"if_hz": 5.25e8}, columns(slope=0.4)) == pytest.approx(10 * math.log10(10 * 1.1), abs=0.005)


def test_noise_figure_follows_gain_and_load():
    assert nf(PAR | {"cg_db": 9}) == pytest.approx(7.0, abs=0.005)
    assert nf(PAR | {"rload_ohm": 100}) == pytest.approx(10 - 10 * math.log10(2), abs=0.005)


def test_single_frequency_run():
    data = {name: values[2:3] for name, values in columns().items()}
    assert nf(data=data) == pytest.approx(10.0, abs=0.005)


def test_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the noise sweep"):
        nf(PAR | {"if_hz": 7e8})


def test_extra_phase_fails():
    with pytest.raises(MeasureError, match="onoise_5"):
        nf(data=columns(shares=SHARES + [1.0]))


@pytest.mark.parametrize("name", ["onoise_1", "onoise_4"])
def test_missing_phase_fails(name):
    data = columns()
    del data[name]
    with pytest.raises(MeasureError, match=f"column {name} is missing"):
        nf(data=data)


@pytest.mark.parametrize("key", ["if_hz", "cg_db", "rload_ohm", "phases"])
def test_missing_key(key):
    with pytest.raises(MeasureError, match=f"key {key} is missing"):
        nf({name: value for name, value in PAR.items() if name != key})
