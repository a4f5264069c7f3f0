"""Whole-macro transients with the sequencer as transistors and the drawn core's schematic.

These runs hold the sequencer's transistors under a 100 MHz clock for microseconds, so the core
keeps its schematic here to bound a run's CPU time; the signal benches run its extraction.
The reference core runs first, alone and active, for the supply current and IF common mode
that the macro must settle to, so a macro run can end 0.5 us after READY.
"""

import post
from gosmeas import MeasureError
from gosmeas.command import inputs, run
from gosmeas.figures import reference_levels
from gosmeas.files import read_dat
from gosmeas.spice import ROOT, deck_text, simulate

BENCHES = ("wake", "rewake", "startup", "coldpd")
REFERENCE = ROOT / "bench" / "reference.sp"


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise MeasureError(f"usage: macro.py {'|'.join(BENCHES)}")
    bench = argv[0]
    folder, header, netlist = inputs()
    if "subckt gosmix_quadtia" in netlist.lower():
        raise MeasureError("the netlist holds gosmix_quadtia, which the decks include as schematic")

    simulate(deck_text(REFERENCE, header, netlist), folder, "reference")
    current, common_mode = reference_levels(read_dat(folder / "reference.dat"))
    simulate(deck_text(ROOT / "bench" / f"{bench}.sp", header, netlist), folder, bench)
    with open(folder / f"{bench}.par", "a") as par:
        par.write(f"idd_ref_a = {current:.9g}\ncmv_ref_v = {common_mode:.9g}\n")
    post.report(post.measure(bench, folder))


if __name__ == "__main__":
    run("macro", main)
