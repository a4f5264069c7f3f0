"""Noise figure estimate: the conversion gain of the active core, then the frozen-LO copy's noise.

The two runs are separate decks so that neither matrix carries the other core.
"""

import post
from gosmeas import MeasureError
from gosmeas.command import inputs, run
from gosmeas.spice import ROOT, deck_text, simulate


def main(argv):
    if argv:
        raise MeasureError(f"takes no arguments, got {' '.join(argv)}")
    folder, header, netlist = inputs()

    simulate(deck_text(ROOT / "bench" / "noise_gain.sp", header, netlist), folder, "noise_gain")
    gain = dict(post.measure("conv", folder))["cg_db"]
    simulate(deck_text(ROOT / "bench" / "noise.sp", header, netlist), folder, "noise")
    with open(folder / "noise.par", "a") as par:
        par.write(f"cg_db = {gain:.6g}\n")
    post.report(post.measure("noise", folder))


if __name__ == "__main__":
    run("noise", main)
