#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from gosmeas import MeasureError
from gosmeas.figures import BENCHES
from gosmeas.files import read_dat, read_par


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def measure(bench, folder):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench (known: {', '.join(BENCHES)})")
    par = read_par(folder / f"{bench}.par")
    data = read_dat(folder / f"{bench}.dat")
    with np.errstate(all="ignore"):
        figures = BENCHES[bench](par, data)
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    return figures


def main(argv=None):
    parser = Arguments(description="Print a bench's figures from the run folder's BENCH.par and BENCH.dat.")
    parser.add_argument("bench", help="bench name: " + ", ".join(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    bench = "?"
    try:
        arguments = parser.parse_args(argv)
        bench = arguments.bench
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
        figures = measure(bench, Path(folder))
    except Exception as error:
        # even an unexpected fault ends in one line and a non-zero exit
        kind = "" if isinstance(error, MeasureError) else f"{type(error).__name__}: "
        message = " ".join(str(error).split())
        print(f"post.py {bench}: {kind}{message}", file=sys.stderr)
        return 1

    report(figures)
    return 0


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
