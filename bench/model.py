"""Model bench: the Verilog-A model fitted from block runs at the corner, against the transistors."""

import argparse
import math
import os

import numpy as np

import post
from gosmeas import MeasureError
from gosmeas import model as fit
from gosmeas.command import inputs, run
from gosmeas.figures import conversion_gain, ifbw, iip3
from gosmeas.files import read_dat, read_par
from gosmeas.probes import expand
from gosmeas.spice import ROOT, deck_text, simulate

BENCH = ROOT / "bench"
OSDI = ROOT / "build" / "model" / "gosmix.osdi"

# each tone of the iip3 bench, -25 dBm available from 50 Ohm
TWO_TONE_DBM = -25
SOURCE_OHM = 50


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def block(folder, header, netlist, name, extra=""):
    deck = deck_text(BENCH / f"{name}.sp", header + extra, netlist)
    log = name
    simulate(deck, folder, log)
    # ngspice falls back to a transient operating point without failing the run; before that
    # is taken as a failure, a deck that began with the direct iteration seeks its operating
    # point once more from gmin stepping alone (its own log, name_gmin.log)
    if "Transient op started" in (folder / f"{log}.log").read_text() and "reltol=1e-4\n" in deck:
        log = f"{name}_gmin"
        simulate(deck.replace("reltol=1e-4\n", "reltol=1e-4 noopiter\n", 1), folder, log)
    if "Transient op started" in (folder / f"{log}.log").read_text():
        raise MeasureError(f"no operating point in {name}, see {log}.log")
    return read_par(folder / f"{name}.par"), read_dat(folder / f"{name}.dat")


def checked(name, error, limit):
    if not error <= limit:
        raise MeasureError(f"{name} fit misses by {error:.3g} dB, more than {limit:g} dB")
    return error


def fit_blocks(folder, header, netlist):
    """Model parameters and the fit's own figures from the block runs."""
    parameters, figures = {}, {}

    # rf input into the gates
    par, data = block(folder, header, netlist, "model_rf")
    frequency = data.scale("frequency")
    gate = data.complex("gate")
    band = (par.positive("band_low_hz"), par.positive("band_high_hz"))
    rf, error = fit.fit_rf(frequency, gate, data.complex("pin"), par.positive("source_ohm"),
                           par.positive("pad_f"), par.positive("centre_hz"), band)
    figures["rf_fit_db"] = checked("RF tank", error, fit.RF_FIT_DB)
    gate_per_volt = abs(fit.value_at(frequency, gate, par.positive("centre_hz")))
    parameters.update(rf)

    # lo drive, quad and tia
    par, data = block(folder, header, netlist, "model_quad")
    lo = par.positive("lo_hz")
    tones = par.positive("if_start_hz") + par.positive("if_step_hz") * np.arange(par.count("if_count"))
    drain, pin, source = (fit.tone_phasors(par, data, name, [lo])[0] for name in ("drain", "lo", "lo_source"))
    parameters.update(fit.lo_drive(lo, drain, pin, source, par.positive("source_ohm"), par.positive("pad_f")))
    gates = fit.tone_phasors(par, data, "gate", lo + tones)
    tia = fit.tone_phasors(par, data, "tia", tones)
    transimpedance = np.abs(tia) / (np.abs(gates) * abs(drain) / 2)
    values, error = fit.fit_tia(tones, transimpedance)
    figures["tia_fit_db"] = checked("TIA", error, fit.TIA_FIT_DB)
    figures["lo_swing_mv"] = abs(drain) * 1e3
    parameters.update(values)

    # if amplifier and followers
    par, data = block(folder, header, netlist, "model_if")
    frequency = data.scale("frequency")
    pad, couple, rload = par.positive("pad_f"), par.positive("couple_f"), par.positive("rload_ohm")
    rout = fit.output_resistance(frequency, data.complex("impedance"), pad, couple, rload,
                                 par.positive("reference_hz"))
    values, error = fit.fit_if(frequency, data.complex("gain"), rout, pad, couple, rload)
    figures["if_fit_db"] = checked("IF chain", error, fit.IF_FIT_DB)
    parameters.update(values)

    # cubic term, at the tia output level of the iip3 bench's tones
    source_v = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (TWO_TONE_DBM / 10))
    tone_v = source_v * gate_per_volt * transimpedance[0] * abs(drain) / 2
    par, data = block(folder, header, netlist, "model_if3", f".param tone_v={tone_v:.6g}\n")
    products = [par.positive(name) for name in ("f1_hz", "f2_hz", "im3_lo_hz", "im3_hi_hz")]
    phasors = fit.tone_phasors(par, data, "out", products)
    parameters["cubic"] = fit.cubic(*products, *phasors, rout, pad, couple, rload)
    parameters["rout"] = rout
    parameters["if_level"] = read_par(folder / "model_if.par").number("level_v")
    return parameters, figures


def model_run(folder, card, name):
    simulate(deck_text(BENCH / f"{name}.sp", card, ""), folder, name)
    return read_par(folder / f"{name}.par"), read_dat(folder / f"{name}.dat")


def transistor_gain(folder, header, netlist):
    simulate(expand(deck_text(BENCH / "conv.sp", header, netlist)), folder, "conv")
    return dict(post.measure("conv", folder))["cg_db"]


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    parser = Arguments(description="Model fit at the signoff corner and its comparison with the transistors.")
    parser.add_argument("--blocks-only", action="store_true",
                        help="fit and run the model without the transistor conversion bench")
    arguments = parser.parse_args(argv)
    if not OSDI.exists():
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing, run make")
    folder, header, netlist = inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])

    parameters, fitted = fit_blocks(folder, header, netlist)
    fit.write_par(folder / "model.par", parameters)
    card = fit.card(parameters, OSDI) + f".param vdd={vdd:g}\n"

    figures = {}
    with np.errstate(all="ignore"):
        figures["cg_db"] = conversion_gain(*model_run(folder, card, "model_conv"))
        if not arguments.blocks_only:
            figures["cg_tr_db"] = transistor_gain(folder, header, netlist)
            figures["cg_err_db"] = abs(figures["cg_db"] - figures["cg_tr_db"])
        figures["bw_ghz"] = dict(ifbw(*model_run(folder, card, "model_ifbw")))["bw_ghz"]
        figures["iip3_dbm"] = dict(iip3(*model_run(folder, card, "model_iip3")))["iip3_dbm"]

    figures.update(fitted)
    figures.update({
        "rin_ohm": parameters["rin"],
        "rf_centre_ghz": parameters["rf_centre"] / 1e9,
        "rf_q": parameters["rf_q"],
        "rf_gain_db": 20 * math.log10(parameters["rf_gain"]),
        "rlo_ohm": parameters["rlo"],
        "conversion_per_v": parameters["conversion"],
        "tia_centre_ghz": parameters["tia_centre"] / 1e9,
        "tia_q": parameters["tia_q"],
        "tia_pole_ghz": parameters["tia_pole_frequency"] / 1e9,
        "if_gain_db": 20 * math.log10(parameters["if_gain"]),
        "rout_ohm": parameters["rout"],
        "cubic_per_v2": parameters["cubic"],
    })
    report(figures)


if __name__ == "__main__":
    run("model", main)
