import os
import sys
from pathlib import Path

from . import MeasureError


def inputs():
    """Run folder, corner header and cell netlist that signoff hands a command bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def run(name, main):
    """Call main with the arguments; a measurement, key or file error exits 1 with one line."""
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
