import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from gosmeas import MeasureError
from gosmeas import model as fit
from gosmeas.figures import conversion_gain
from gosmeas.files import read_dat, read_par
from gosmeas.spice import deck_text, simulate

OSDI = ROOT / "build" / "model" / "gosmix.osdi"

PARAMETERS = {
    "rin": 100.0, "rf_gain": 4.0, "rf_centre": 28.5e9, "rf_q": 8.0, "rlo": 80.0, "lo_gain": 1.0,
    "conversion": 4.0, "tia_centre": 2e9, "tia_q": 0.7, "tia_pole_frequency": 5e9,
    "if_gain": 1.6, "if_highpass1": 5e6, "if_highpass2": 10e6, "if_zero1": 400e6, "if_pole1": 900e6,
    "if_zero2": 1.5e9, "if_pole2": 3e9, "if_pole3": 900e6, "if_pole4": 3e9, "cubic": 0.0, "rout": 25.0,
    "if_level": 0.36,
}


def expected_gain(values):
    """The conversion bench's gain, worked through the model's equations."""
    port = fit.shunt(28.5e9, values["rin"], 150e-15)
    gate = 0.02 * abs(port / (50 + port)) * abs(fit.resonator(28.5e9, values["rf_gain"], values["rf_centre"],
                                                              values["rf_q"]))
    lo_port = fit.shunt(28e9, values["rlo"], 150e-15)
    drain = values["lo_gain"] * 0.6325 * abs(lo_port / (50 + lo_port))
    tia = abs(fit.tia_response(0.5e9, values["conversion"], values["tia_centre"], values["tia_q"],
                               values["tia_pole_frequency"])) * gate * drain / 2
    open_circuit = abs(fit.if_response(0.5e9, *(values[name] for name in fit.IF_NAMES))) * tia
    load = fit.if_load(0.5e9, 150e-15, 10e-9, 50)
    resistor = 50 / (50 + 1 / (2j * math.pi * 0.5e9 * 10e-9))
    each = open_circuit / 2 * abs(load / (values["rout"] + load) * resistor)
    return 10 * math.log10(2 * each ** 2 / (2 * 50) / 1e-3) + 30


def run(tmp_path, values, edit=None):
    if not OSDI.exists():
        pytest.fail("build/model/gosmix.osdi is missing, run make")
    text = deck_text(ROOT / "bench" / "model_conv.sp", fit.card(values, OSDI) + ".param vdd=1.2\n", "")
    # a tenth of the bench's print step and a fifth of its largest step, since the bench's solver
    # loses up to a few tenths of a decibel at 28 GHz
    text = text.replace("tran 0.5p 12n 0 0.5p", "tran 0.05p 12n 0 0.1p")
    assert "tran 0.05p" in text
    simulate(edit(text) if edit else text, tmp_path, "model_conv")
    return conversion_gain(read_par(tmp_path / "model_conv.par"), read_dat(tmp_path / "model_conv.dat"))


def test_model_gain_worked_through(tmp_path):
    assert run(tmp_path, PARAMETERS) == pytest.approx(expected_gain(PARAMETERS), abs=0.1)


def test_model_gain_follows_conversion(tmp_path):
    doubled = PARAMETERS | {"conversion": 8.0}
    assert run(tmp_path, doubled) == pytest.approx(expected_gain(PARAMETERS) + 20 * math.log10(2), abs=0.1)


def test_model_off_in_power_down(tmp_path):
    on = run(tmp_path, PARAMETERS)
    off = run(tmp_path, PARAMETERS, lambda text: text.replace("vpd pd 0 0", "vpd pd 0 {vdd}"))
    assert off < on - 60


def test_model_off_before_ready(tmp_path):
    on = run(tmp_path, PARAMETERS)
    waiting = run(tmp_path, PARAMETERS, lambda text: text.replace("vready ready 0 {vdd}", "vready ready 0 0"))
    assert waiting < on - 60


def test_model_deck_with_bad_card_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        run(tmp_path, PARAMETERS | {"rin": -1.0})


def test_bench_without_inputs_fails(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2"}
    result = subprocess.run([sys.executable, "bench/model.py"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("model: ") and "header.spice" in result.stderr
    result = subprocess.run([sys.executable, "bench/model.py", "--unknown"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "unrecognized" in result.stderr
