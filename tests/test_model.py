import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError
from gosmeas import model as fit
from gosmeas.waves import tones

PAD = 150e-15


def rf_case(gain, centre, q, rin):
    """Gate and pin voltages of an ideal port (resistor and pad) and tank, per volt at the source."""
    frequency = np.linspace(24e9, 34e9, 101)
    port = fit.shunt(frequency, rin, PAD)
    pin = port / (50 + port)
    return frequency, pin * fit.resonator(frequency, gain, centre, q), pin


# rf input

def test_resonator_recovered():
    frequency, gate, pin = rf_case(4.2, 28.9e9, 8.5, 95.0)
    values, error = fit.fit_rf(frequency, gate, pin, 50, PAD, 28.5e9, (27e9, 32e9))
    assert values["rin"] == pytest.approx(95.0, rel=1e-6)
    assert values["rf_gain"] == pytest.approx(4.2, rel=1e-3)
    assert values["rf_centre"] == pytest.approx(28.9e9, rel=1e-4)
    assert values["rf_q"] == pytest.approx(8.5, rel=1e-3)
    assert error < 0.01


def test_resonator_gain_doubles():
    frequency, gate, pin = rf_case(4.2, 28.9e9, 8.5, 95.0)
    values, _ = fit.fit_rf(frequency, 2 * gate, pin, 50, PAD, 28.5e9, (27e9, 32e9))
    assert values["rf_gain"] == pytest.approx(8.4, rel=1e-3)


def test_resonator_with_missing_point_fails():
    frequency, gate, pin = rf_case(4.2, 28.9e9, 8.5, 95.0)
    gate[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.fit_rf(frequency, gate, pin, 50, PAD, 28.5e9, (27e9, 32e9))


def test_resonator_band_outside_sweep_fails():
    frequency, gate, pin = rf_case(4.2, 28.9e9, 8.5, 95.0)
    with pytest.raises(MeasureError, match="fewer than 5"):
        fit.fit_rf(frequency, gate, pin, 50, PAD, 28.5e9, (40e9, 41e9))


# lo input

def test_lo_drive():
    frequency = 28e9
    port = complex(fit.shunt(frequency, 80.0, PAD))
    source = 0.6325 * np.exp(0.3j)
    pin = source * port / (50 + port)
    drain = 0.9 * pin * np.exp(-0.7j)
    values = fit.lo_drive(frequency, drain, pin, source, 50, PAD)
    assert values["rlo"] == pytest.approx(80.0, rel=1e-9)
    assert values["lo_gain"] == pytest.approx(0.9, rel=1e-9)


def test_lo_drive_negative_resistance_fails():
    with pytest.raises(MeasureError, match="not positive"):
        fit.lo_drive(28e9, 0.3, 0.5, 0.4, 50, PAD)


# quad and tia: a pole pair and a real pole

def test_two_pole_response_recovered():
    frequency = 0.5e9 * np.arange(1, 9)
    response = fit.tia_response(frequency, 4.3, 1.7e9, 0.85, 3.5e9)
    values, error = fit.fit_tia(frequency, response)
    assert values["conversion"] == pytest.approx(4.3, rel=1e-3)
    assert values["tia_centre"] == pytest.approx(1.7e9, rel=1e-3)
    assert values["tia_q"] == pytest.approx(0.85, rel=1e-3)
    assert values["tia_pole_frequency"] == pytest.approx(3.5e9, rel=1e-2)
    assert error < 0.01


def test_two_pole_low_q_recovered():
    frequency = 0.5e9 * np.arange(1, 9)
    response = np.abs(fit.tia_response(frequency, 2.0, 1.2e9, 0.4, 6e9))
    values, _ = fit.fit_tia(frequency, response)
    assert abs(fit.tia_response(1.2e9, *values.values())) == pytest.approx(
        abs(fit.tia_response(1.2e9, 2.0, 1.2e9, 0.4, 6e9)), rel=1e-3)


def test_two_pole_garbled_fails():
    frequency = 0.5e9 * np.arange(1, 9)
    response = fit.tia_response(frequency, 4.3, 1.7e9, 0.85, 3.5e9)
    response[3] = 0
    with pytest.raises(MeasureError, match="zero"):
        fit.fit_tia(frequency, response)
    with pytest.raises(MeasureError, match="at least 5"):
        fit.fit_tia(frequency[:3], response[:3])


# if chain

IF_TRUE = [1.6, 4e6, 9e6, 350e6, 900e6, 1.4e9, 3.2e9, 1.1e9, 3.5e9]


def if_case(rout):
    frequency = np.logspace(6, np.log10(20e9), 87)
    load = fit.if_load(frequency, PAD, 10e-9, 50)
    gain = fit.if_response(frequency, *IF_TRUE) * load / (rout + load)
    pins = 1 / (1 / rout + 1 / load)
    return frequency, gain, pins


def test_output_resistance():
    frequency, _, pins = if_case(24.0)
    assert fit.output_resistance(frequency, pins, PAD, 10e-9, 50, 500e6) == pytest.approx(24.0, rel=1e-6)


def test_if_chain_recovered_in_band():
    frequency, gain, _ = if_case(24.0)
    values, error = fit.fit_if(frequency, gain, 24.0, PAD, 10e-9, 50)
    assert error < 0.05
    band = np.array([50e6, 100e6, 500e6, 1e9, 2e9])
    fitted = np.abs(fit.if_response(band, *values.values()))
    assert fitted == pytest.approx(np.abs(fit.if_response(band, *IF_TRUE)), rel=0.01)


def test_if_chain_inverted_fails():
    frequency, gain, _ = if_case(24.0)
    with pytest.raises(MeasureError, match="inverts"):
        fit.fit_if(frequency, -gain, 24.0, PAD, 10e-9, 50)


# cubic term from a two-tone run

def two_tone(coefficient, rout, amplitude=0.05):
    """Pin phasors of an output v + c v^3 behind rout into the pin loads, from a sampled run."""
    f1, f2 = 500e6, 600e6
    time = np.linspace(0, 10e-9, 20001)
    drive = amplitude * (np.cos(2 * np.pi * f1 * time + 0.4) + np.cos(2 * np.pi * f2 * time - 1.1))
    output = drive + coefficient * drive ** 3
    frequencies = [f1, f2, 400e6, 700e6]
    phasors = tones(time, output, 0, 10e-9, frequencies)
    loads = fit.if_load(np.array(frequencies), PAD, 10e-9, 50)
    return frequencies, phasors * loads / (rout + loads)


@pytest.mark.parametrize("coefficient", [-2.0, 1.5])
def test_cubic_recovered_with_sign(coefficient):
    frequencies, pins = two_tone(coefficient, 24.0)
    found = fit.cubic(*frequencies, *pins, 24.0, PAD, 10e-9, 50)
    assert found == pytest.approx(coefficient, rel=0.02)


def test_cubic_takes_the_larger_side():
    frequencies, pins = two_tone(-2.0, 24.0)
    raised = pins.copy()
    raised[3] *= 2
    assert fit.cubic(*frequencies, *raised, 24.0, PAD, 10e-9, 50) == pytest.approx(-4.0, rel=0.05)
    raised = pins.copy()
    raised[2] *= 2
    assert fit.cubic(*frequencies, *raised, 24.0, PAD, 10e-9, 50) == pytest.approx(-4.0, rel=0.05)


def test_cubic_wrong_products_fail():
    frequencies, pins = two_tone(-2.0, 24.0)
    with pytest.raises(MeasureError, match="2 f1 - f2"):
        fit.cubic(500e6, 600e6, 450e6, 700e6, *pins, 24.0, PAD, 10e-9, 50)
    with pytest.raises(MeasureError, match="f1 must lie below f2"):
        fit.cubic(600e6, 500e6, 700e6, 400e6, *pins, 24.0, PAD, 10e-9, 50)
    pins[2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.cubic(*frequencies, *pins, 24.0, PAD, 10e-9, 50)


# model card

def test_card_and_par(tmp_path):
    text = fit.card({"rin": 98.7, "cubic": -1.8}, "/x/gosmix.osdi")
    assert "pre_osdi /x/gosmix.osdi" in text
    assert ".model gosmix gosmix_va rin=98.7 cubic=-1.8" in text
    fit.write_par(tmp_path / "model.par", {"rin": 98.7, "cubic": -1.8})
    assert (tmp_path / "model.par").read_text() == "rin = 98.7\ncubic = -1.8\n"


# records

def test_schroeder_and_prbs7():
    assert fit.schroeder(4) == [0, 270, 90, 180]
    bits = fit.prbs7(254)
    assert sum(bits[:127]) == 64
    assert bits[:127] == bits[127:]
    with pytest.raises(MeasureError, match="seed"):
        fit.prbs7(10, seed=0)


def test_tone_gains():
    from gosmeas.files import Data, Par

    time = np.linspace(0, 20e-9, 40001)
    # 10 mV at 50 MHz and 5 mV at 100 MHz on each load, against -40 dBm a tone
    outp = 0.01 * np.cos(2 * np.pi * 50e6 * time) + 0.005 * np.cos(2 * np.pi * 100e6 * time + 1)
    par = Par({"f_start_hz": 50e6, "f_step_hz": 50e6, "f_count": 2, "prf_dbm": -40, "rload_ohm": 50,
               "t_start_ns": 0, "t_stop_ns": 20})
    grid, gain = fit.tone_gains(par, Data({"time": time, "outp": outp, "outn": -outp}))
    assert list(grid) == [50e6, 100e6]
    # 2 x 1 uW and 2 x 0.25 uW against 0.1 uW
    assert gain == pytest.approx([10 * np.log10(20), 10 * np.log10(5)], abs=0.01)


def bpsk(echo=0.0, delay=0.3e-9, phase=0.7):
    rate, carrier = 500e6, 1e9
    symbols = [1 if bit else -1 for bit in fit.prbs7(127)]
    time = np.arange(0, 127 / rate, 5e-12)
    index = np.clip(np.floor((time - delay) * rate).astype(int), 0, 126)
    previous = np.clip(index - 1, 0, 126)
    baseband = np.array(symbols)[index] + echo * np.array(symbols)[previous]
    return time, 0.04 * baseband * np.cos(2 * np.pi * carrier * time + phase), carrier, rate, symbols


def test_bpsk_eye_clean():
    time, output, carrier, rate, symbols = bpsk()
    opening, amplitude, instant, _ = fit.bpsk_eye(time, output, carrier, rate, symbols, 10 / rate)
    assert opening == pytest.approx(1.0, abs=0.02)
    assert amplitude == pytest.approx(0.02, rel=0.02)
    assert instant == pytest.approx(0.3e-9, abs=40e-12)


def test_bpsk_eye_with_echo():
    time, output, carrier, rate, symbols = bpsk(echo=0.2)
    opening, _, _, _ = fit.bpsk_eye(time, output, carrier, rate, symbols, 10 / rate)
    assert opening == pytest.approx(0.8, abs=0.03)


def test_bpsk_eye_bad_input_fails():
    time, output, carrier, rate, symbols = bpsk()
    with pytest.raises(MeasureError, match="whole carrier periods"):
        fit.bpsk_eye(time, output, 0.7e9, rate, symbols, 10 / rate)
    with pytest.raises(MeasureError, match="both"):
        fit.bpsk_eye(time, output, carrier, rate, [1] * 127, 10 / rate)
    with pytest.raises(MeasureError, match="before the window closes"):
        fit.bpsk_eye(time[: len(time) // 2], output[: len(time) // 2], carrier, rate, symbols, 10 / rate)


def test_share_at_least():
    assert fit.share_at_least([2.9, 3.0, 3.1, 5.0], 3.0) == 0.75
    assert fit.share_at_least([5.0, 3.1, 3.0, 2.9], 3.0) == 0.75
    with pytest.raises(MeasureError, match="no values"):
        fit.share_at_least([], 3.0)
    with pytest.raises(MeasureError, match="not finite"):
        fit.share_at_least([4.0, float("nan")], 3.0)
