"""Noise figure estimate: the conversion gain of the active core, then the frozen-LO copy's noise.

The two runs are separate decks so that neither matrix carries the other core.
"""

import os
import sys
from pathlib import Path

import post
from gosmeas import MeasureError
from gosmeas.spice import ROOT, deck_text, simulate


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    simulate(deck_text(ROOT / "bench" / "noise_gain.sp", header, netlist), folder, "noise_gain")
    gain = dict(post.measure("conv", folder))["cg_db"]
    simulate(deck_text(ROOT / "bench" / "noise.sp", header, netlist), folder, "noise")
    with open(folder / "noise.par", "a") as par:
        par.write(f"cg_db = {gain:.6g}\n")
    post.report(post.measure("noise", folder))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
