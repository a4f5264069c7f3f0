"""Runs a deck whose quad probes are found in the netlist, then its measurement.

Device names of an extracted layout are numbers, so a deck names the quad devices by template
lines ('*quad ') that are filled in for each device found below the '*quad-root' instance.
"""

import post
from gosmeas import MeasureError
from gosmeas.command import inputs, run
from gosmeas.probes import expand
from gosmeas.spice import ROOT, deck_text, simulate


def main(argv):
    if len(argv) != 1 or not (ROOT / "bench" / f"{argv[0]}.sp").exists():
        raise MeasureError("usage: probed.py BENCH, with bench/BENCH.sp")
    bench = argv[0]
    folder, header, netlist = inputs()
    simulate(expand(deck_text(ROOT / "bench" / f"{bench}.sp", header, netlist)), folder, bench)
    post.report(post.measure(bench, folder))


if __name__ == "__main__":
    run("probed", main)
