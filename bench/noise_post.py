#!/usr/bin/env python3
"""Noise figure estimate: the conversion gain of the same run, then the frozen-LO noise."""

import os
import sys
from pathlib import Path

import post
from gosmeas import MeasureError


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gain = dict(post.measure("conv", folder))["cg_db"]
        with open(folder / "noise.par", "a") as par:
            par.write(f"cg_db = {gain:.6g}\n")
        figures = post.measure("noise", folder)
    except (MeasureError, OSError) as error:
        print(f"noise_post.py: {error}", file=sys.stderr)
        return 1
    post.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
