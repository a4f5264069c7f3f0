import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas.files import read_dat, read_par

CASES = Path(__file__).resolve().parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# ngspice output

def test_transient_case():
    data = read_dat(CASES / "conv_ideal" / "conv.dat")
    time = data.scale("time")
    assert list(data.columns) == ["time", "outp", "outn", "idd", "vcm", "margin_a", "margin_b"]
    assert len(time) == 160 and np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(6e-9)
    assert data.real("idd")[0] == pytest.approx(0.02)
    assert data.names("margin_") == ["margin_a", "margin_b"]


def test_ac_case_complex_columns():
    data = read_dat(CASES / "stab_ideal" / "stab.dat")
    assert list(data.columns) == ["frequency", "ideal_v1", "ideal_i1", "ideal_v2", "ideal_i2"]
    assert data.complex("ideal_v1")[0] == pytest.approx(9.84252386e-03 + 9.85765067e-05j)
    assert data.complex("ideal_i1")[0] == pytest.approx(-4.92123096e-06 - 5.23803734e-08j)
    assert data.scale("frequency")[0] == pytest.approx(1e5)
    with pytest.raises(MeasureError, match="not complex"):
        data.complex("frequency")
    with pytest.raises(MeasureError, match="is complex"):
        data.real("ideal_v2")


def test_par_case():
    par = read_par(CASES / "conv_ideal" / "conv.par")
    assert par.number("if_hz") == 500e6
    assert par.number("prf_dbm") == -30
    assert read_par(CASES / "stab_ideal" / "stab.par").names("loops") == ["ideal"]


# failures

def test_missing_files(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_dat(tmp_path / "conv.dat")
    with pytest.raises(MeasureError, match="missing"):
        read_par(tmp_path / "conv.par")


@pytest.mark.parametrize("text, message", [
    ("time a\n0 1\n1 x\n", "line 3 is not numeric"),
    ("time a\n0 1\n1\n", "line 3 has 1 fields"),
    ("time a\n0 1\n\n1 2\n", "line 3 has 0 fields"),
    ("time a\n0 1\n1 nan\n", "line 3: a is not finite"),
    ("time a\n0 1\n1 inf\n", "not finite"),
    ("time a\n1 1\n0 2\n", "runs backwards"),
    ("time a b a\n0 1 2 3\n", "appears twice"),
    ("time a a a\n0 1 2 3\n", "more than twice"),
    ("time time a\n0 0 1\n", "scale time is complex"),
    ("time\n0\n", "no vector"),
    ("time a\n", "no data rows"),
    ("", "empty"),
    ("time a-b\n0 1\n", "bad name"),
])
def test_garbled_dat(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_dat(write(tmp_path / "x.dat", text))


@pytest.mark.parametrize("text, message", [
    ("vdd = 1.2\nif_hz 5e8\n", "line 2 is not 'key = value'"),
    ("vdd = 1.2\nif_hz = 5e8x\n", "line 2: if_hz = 5e8x is not a number"),
    ("vdd = 1.2\nvdd = 1.2\n", "gives vdd twice"),
    ("vdd = nan\n", "not finite"),
    ("vdd =\n", "not 'key = value'"),
    ("\n", "empty"),
])
def test_garbled_par(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_par(write(tmp_path / "x.par", text))


def test_binary_file(tmp_path):
    path = tmp_path / "x.dat"
    path.write_bytes(b"time a\n\xff\xfe 1\n")
    with pytest.raises(MeasureError, match="cannot be read"):
        read_dat(path)


def test_repeated_time_keeps_last(tmp_path):
    data = read_dat(write(tmp_path / "x.dat", "time a\n0 1\n1 2\n1 3\n2 4\n"))
    assert list(data.scale("time")) == [0, 1, 2]
    assert list(data.real("a")) == [1, 3, 4]


def test_par_accessors(tmp_path):
    par = read_par(write(tmp_path / "x.par", "loops = tia_dm, ifcm\nphases = 4\nhalf = 2.5\nneg = -1\n"))
    assert par.names("loops") == ["tia_dm", "ifcm"]
    assert par.count("phases") == 4
    with pytest.raises(MeasureError, match="not a count"):
        par.count("half")
    with pytest.raises(MeasureError, match="must be positive"):
        par.positive("neg")
    with pytest.raises(MeasureError, match="key vdd is missing"):
        par.number("vdd")
    with pytest.raises(MeasureError, match="not a number"):
        par.number("loops")
    with pytest.raises(MeasureError, match="twice"):
        read_par(write(tmp_path / "y.par", "loops = a,a\n")).names("loops")
    with pytest.raises(MeasureError, match="bad name"):
        read_par(write(tmp_path / "z.par", "loops = a,,b\n")).names("loops")


def test_missing_column(tmp_path):
    data = read_dat(write(tmp_path / "x.dat", "time a\n0 1\n1 2\n"))
    with pytest.raises(MeasureError, match="column b is missing"):
        data.real("b")
    with pytest.raises(MeasureError, match="scale is time, not frequency"):
        data.scale("frequency")
