"""Mismatch bench: one sample and its mismatch-free nominal at the same corner."""

import math
import re

from gosmeas import MeasureError
from gosmeas.command import inputs, run
from gosmeas.probes import expand
from gosmeas.spice import ROOT, deck_text, nominal_header, simulate_op

DECK = ROOT / "bench" / "mismatch.sp"
FIGURE = re.compile(r"^(offset_v|zt_ohm|tia_offset_v|quad_id_\d+) = (\S+)$")


def parse(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable value in '{line.strip()}'") from None
    missing = {"offset_v", "zt_ohm", "tia_offset_v"} - set(values)
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(sorted(missing))}")
    if sorted(name for name in values if name.startswith("quad_id_")) != [f"quad_id_{k}" for k in range(1, 5)]:
        raise MeasureError("ngspice printed no current for some quad device")
    if values["zt_ohm"] <= 0:
        raise MeasureError("transimpedance is not positive")
    return values


def figures(sample, nominal):
    return {
        "offset_mv": abs(sample["offset_v"]) * 1e3,
        "zt_dev_db": abs(20 * math.log10(sample["zt_ohm"] / nominal["zt_ohm"])),
        "tia_offset_mv": abs(sample["tia_offset_v"]) * 1e3,
        "quad_idc_ua": max(abs(sample[f"quad_id_{k}"]) for k in range(1, 5)) * 1e6,
    }


def main(argv):
    if argv:
        raise MeasureError(f"takes no arguments, got {' '.join(argv)}")
    folder, header, netlist = inputs()
    sample = simulate_op(expand(deck_text(DECK, header, netlist)), folder, "sample")
    nominal = simulate_op(expand(deck_text(DECK, nominal_header(header), netlist)), folder, "nominal")
    for name, value in figures(parse(sample), parse(nominal)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("mismatch", main)
