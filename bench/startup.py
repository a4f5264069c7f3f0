"""Start-up bench: the reference core alone in a short run, then the macro alone through the supply ramp."""

import os
import sys
from pathlib import Path

import post
from gosmeas import MeasureError
from gosmeas.figures import reference_current
from gosmeas.files import read_dat
from gosmeas.spice import ROOT, deck_text, simulate

DECKS = {"startup": ROOT / "bench" / "startup.sp", "coldpd": ROOT / "bench" / "coldpd.sp"}
REFERENCE = ROOT / "bench" / "startup_reference.sp"


def main(argv):
    if len(argv) != 1 or argv[0] not in DECKS:
        raise MeasureError(f"usage: startup.py {'|'.join(DECKS)}")
    bench = argv[0]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    simulate(deck_text(REFERENCE, header, netlist), folder, "reference")
    current = reference_current(read_dat(folder / "reference.dat"))
    simulate(deck_text(DECKS[bench], header, netlist), folder, bench)
    with open(folder / f"{bench}.par", "a") as par:
        par.write(f"idd_ref_a = {current:.9g}\n")
    post.report(post.measure(bench, folder))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
