"""Mismatch bench: one sample and its mismatch-free nominal at the same corner."""

import math
import os
import re
import sys
from pathlib import Path

from gosmeas import MeasureError
from gosmeas.spice import ROOT, deck_text, nominal_header, simulate

DECK = ROOT / "bench" / "mismatch.sp"
QUAD_MARK = "* quad currents"
FIGURE = re.compile(r"^(offset_v|zt_ohm|tia_offset_v|quad_id_\d+) = (\S+)$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def subcircuits(netlist):
    """Each subcircuit's instance lines as (name, nets, cell), by lower-case subcircuit name."""
    cells, current = {}, None
    for line in netlist.splitlines():
        line = line.strip()
        match = SUBCKT.match(line)
        if match:
            current = cells.setdefault(match.group(1).lower(), [])
        elif line.lower().startswith(".ends"):
            current = None
        elif current is not None and line[:1].lower() == "x":
            fields = [field for field in line.split() if "=" not in field]
            current.append((fields[0].lower(), [net.lower() for net in fields[1:-1]], fields[-1].lower()))
    return cells


def quad_devices(netlist, instance, cell):
    """Probe paths of the quad's nMOS: gate on rfp or rfn, drain or source on lop or lon."""
    cells = subcircuits(netlist)
    found = []

    def walk(path, name, depth):
        if depth > 8:
            raise MeasureError(f"{cell} nests deeper than 8 levels")
        for inst, nets, master in cells.get(name, []):
            if master == "sg13_lv_nmos" and len(nets) == 4:
                drain, gate, source, _ = nets
                if gate in ("rfp", "rfn") and {drain, source} & {"lop", "lon"}:
                    found.append(f"@n.{path}.{inst}.nsg13_lv_nmos[ids]")
            elif master in cells:
                walk(f"{path}.{inst}", master, depth + 1)

    walk(instance, cell.lower(), 0)
    if len(found) != 4:
        raise MeasureError(f"found {len(found)} quad devices in {cell}, not 4")
    return found


def probe_lines(paths):
    lines = []
    for number, path in enumerate(paths, 1):
        lines += [f"let quad_id_{number} = {path}", f'echo "quad_id_{number} = $&quad_id_{number}"']
    return "\n".join(lines)


def with_probes(text, paths):
    if text.count(QUAD_MARK) != 1:
        raise MeasureError(f"the deck must hold '{QUAD_MARK}' once")
    return text.replace(QUAD_MARK, probe_lines(paths))


def parse(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable value in '{line.strip()}'") from None
    missing = {"offset_v", "zt_ohm", "tia_offset_v"} - set(values)
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(sorted(missing))}")
    if sorted(name for name in values if name.startswith("quad_id_")) != [f"quad_id_{k}" for k in range(1, 5)]:
        raise MeasureError("ngspice printed no current for some quad device")
    if values["zt_ohm"] <= 0:
        raise MeasureError("transimpedance is not positive")
    return values


def figures(sample, nominal):
    return {
        "offset_mv": abs(sample["offset_v"]) * 1e3,
        "zt_dev_db": abs(20 * math.log10(sample["zt_ohm"] / nominal["zt_ohm"])),
        "tia_offset_mv": abs(sample["tia_offset_v"]) * 1e3,
        "quad_idc_ua": max(abs(sample[f"quad_id_{k}"]) for k in range(1, 5)) * 1e6,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    paths = quad_devices(netlist, "xquad", "gosmix_quad")
    sample = simulate(with_probes(deck_text(DECK, header, netlist), paths), folder, "sample")
    nominal = simulate(with_probes(deck_text(DECK, nominal_header(header), netlist), paths), folder, "nominal")
    for name, value in figures(parse(sample), parse(nominal)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
