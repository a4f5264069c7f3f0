"""The core held in its overlap state: cm_ok and the clamp sense at the operating point.

The settled state takes no signal through the quad and the TIA, so the drawn core keeps its
schematic here. Some mismatch samples lose the operating point by the direct Newton attempt and
others by gmin stepping alone, so a run that fails is repeated once with the other start.
"""

from gosmeas import MeasureError
from gosmeas.command import inputs, run
from gosmeas.spice import ROOT, deck_text, simulate_op

DECK = ROOT / "bench" / "overlap.sp"
FIGURES = ("cm_ok_frac", "clamp_sense_mv")


def parse(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in FIGURES:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable value in '{line.strip()}'") from None
    missing = set(FIGURES) - set(values)
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(sorted(missing))}")
    return values


def main(argv):
    if argv:
        raise MeasureError(f"takes no arguments, got {' '.join(argv)}")
    folder, header, netlist = inputs()
    if "subckt gosmix_quadtia" in netlist.lower():
        raise MeasureError("the netlist holds gosmix_quadtia, which the deck includes as schematic")
    deck = deck_text(DECK, header, netlist)
    output = simulate_op(deck, folder, "overlap")
    for name, value in parse(output).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("overlap", main)
