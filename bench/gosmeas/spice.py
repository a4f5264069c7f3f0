import re
import subprocess
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parents[2]


def nominal_header(header):
    """The same corner without mismatch: every *_mismatch library section becomes its plain one."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\s*$", "", line.rstrip())
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "_mismatch" in text:
        raise MeasureError("a mismatch library is left in the nominal header")
    return text


def sample_header(header, seed):
    """The same corner as mismatch sample SEED: the kit's *_mismatch sections for the devices and
    passives (the diodes have none) and that seed, as signoff writes a sample's header."""
    if "_mismatch" in header:
        raise MeasureError("the header is already a mismatch sample")
    lines, sections, seeds = [], 0, 0
    for line in header.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".lib" and re.match(r"(mos|res|cap|hbt)_", fields[-1]):
            line = f"{line.rstrip()}_mismatch"
            sections += 1
        elif re.match(r"\.option\s+seed\s*=", line, re.I):
            line = f".option seed={seed}"
            seeds += 1
        lines.append(line)
    if not sections or seeds != 1:
        raise MeasureError("the header has no device sections or no single seed")
    return "\n".join(lines) + "\n"


def inline(lines):
    """Deck lines with each .include of a project file replaced by its text, nested includes too."""
    out = []
    for line in lines:
        if line.lower().startswith(".include"):
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"cannot read '{line.strip()}'")
            path = ROOT / fields[1].strip("\"'")
            try:
                text = path.read_text()
            except OSError:
                raise MeasureError(f"{fields[1]} is missing") from None
            out += inline(text.splitlines())
        else:
            out.append(line)
    return out


def deck_text(deck, header, netlist):
    """A command bench's deck: title, the corner's header, the cells, then the deck with its includes inlined."""
    body = Path(deck).read_text().splitlines()
    if not body:
        raise MeasureError(f"{deck} is empty")
    return "\n".join([body[0], header, netlist] + inline(body[1:])) + "\n"


def simulate(text, folder, name):
    """Run ngspice in the run folder, where signoff's start-up file sets one thread; return its output."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    stopped = re.search(r"timestep too small|simulation\(s\) aborted", result.stdout + result.stderr, re.I)
    if result.returncode != 0 or stopped or "error" in result.stderr.lower():
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def simulate_op(text, folder, name):
    """simulate, and once more with the other start for the operating point if that run fails.

    A deck that began with the direct iteration tries gmin stepping alone (name_gmin.log),
    and one that began with gmin stepping (noopiter) tries the direct iteration (name_direct.log).
    """
    try:
        return simulate(text, folder, name)
    except MeasureError:
        if "reltol=1e-4 noopiter\n" in text:
            other, log = text.replace("reltol=1e-4 noopiter\n", "reltol=1e-4\n", 1), f"{name}_direct"
        elif "reltol=1e-4\n" in text:
            other, log = text.replace("reltol=1e-4\n", "reltol=1e-4 noopiter\n", 1), f"{name}_gmin"
        else:
            raise
    # mismatch samples of the whole core at -40 C can miss the operating point from one
    # start and find it from the other
    return simulate(other, folder, log)
