"""Mismatch bench: one sample and its mismatch-free nominal at the same corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "mismatch.sp"
FIGURE = re.compile(r"^(offset_v|zt_ohm) = (\S+)$")


class BenchError(Exception):
    pass


def nominal_header(header):
    """The same corner without mismatch: every *_mismatch library section becomes its plain one."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\s*$", "", line.rstrip())
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "_mismatch" in text:
        raise BenchError("a mismatch library is left in the nominal header")
    return text


def deck_text(header, netlist):
    body = DECK.read_text().splitlines()
    includes = [line for line in body[1:] if line.lower().startswith(".include")]
    rest = [line for line in body[1:] if not line.lower().startswith(".include")]
    parts = [body[0], header, netlist]
    parts += [(ROOT / line.split()[1]).read_text() for line in includes]
    return "\n".join(parts + rest) + "\n"


def parse(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in '{line.strip()}'") from None
    missing = {"offset_v", "zt_ohm"} - set(values)
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(sorted(missing))}")
    if values["zt_ohm"] <= 0:
        raise BenchError("transimpedance is not positive")
    return values


def figures(sample, nominal):
    import math
    return {
        "offset_mv": abs(sample["offset_v"]) * 1e3,
        "zt_dev_db": abs(20 * math.log10(sample["zt_ohm"] / nominal["zt_ohm"])),
    }


def simulate(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return parse(result.stdout)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    sample = simulate(deck_text(header, netlist), folder, "sample")
    nominal = simulate(deck_text(nominal_header(header), netlist), folder, "nominal")
    for name, value in figures(sample, nominal).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
