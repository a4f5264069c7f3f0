"""Writes the results tables of README.md and doc/datasheet.rst from a sign-off run's values.csv.

    python3 doc/results.py RUN/spec/values.csv --run "the sign-off run of .ci/run on a clean clone of commit X"

signoff lists no value for a row once one of its runs gives none. Such a row's cells come from
the figures that the bench printed in the runs of that sign-off run that did finish.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
# where each bench's figures come from: the signal benches run the drawn core's extraction
# with the rest as schematic, the whole-macro transients its schematic
SOURCES = {
    "conv": "extracted",
    "iip3": "extracted",
    "ifbw": "extracted",
    "stab": "extracted",
    "stabcm": "extracted",
    "noise": "extracted",
    "mismatch": "extracted",
    "wake": "schematic",
    "rewake": "schematic",
    "startup": "schematic",
    "coldpd": "schematic",
    "startup_mismatch": "schematic",
    "overlap": "schematic",
    "por": "schematic",
    "cmdet": "schematic",
    "model": "model",
    "seqsim": "RTL",
    "seqflow": "routed",
}
MARKS = {"md": ("<!-- results begin -->", "<!-- results end -->"), "rst": (".. results begin", ".. results end")}


def rows(config):
    project = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    own = {row["name"] for row in project.get("spec", [])}
    for row in limits.get("spec", []) + project.get("spec", []):
        yield row, row["name"] in own


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    if row.get("stretch"):
        text += " (stretch)"
    return text


def read_values(path):
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    if not values:
        raise SystemExit(f"{path} holds no values")
    return values


def printed_values(spec, config):
    """Figures printed by the command benches in each run folder under spec (RUN/spec), for the
    rows that values.csv leaves out."""
    found = {}
    for row, _ in rows(config):
        bench, figure = row["figure"].split(".", 1)
        for log in sorted((spec / bench).glob("*/command.log")):
            folder = log.parent.name
            if ("_sample_" in folder) != bool(row.get("samples")):
                continue
            where = folder.replace("_sample_", " sample ")
            for line in log.read_text().splitlines():
                name, _, value = line.partition(" = ")
                if name.strip() == figure:
                    found.setdefault(row["name"], []).append((where, float(value)))
    return found


def worst(row, found):
    pick = max if "max" in row else min
    return pick(found, key=lambda item: item[1])


def source(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise SystemExit(f"row {row['name']}: no source is known for bench {bench}")
    return SOURCES[bench]


def tables(values, config):
    corner_rows, sample_rows = [], []
    for row, own in rows(config):
        name = row["about"] + (" (own row)" if own else "") + (f" ({row['unit']})" if row.get("unit") else "")
        found = values.get(row["name"], [])
        head = [name, limit_text(row), source(row)]
        if row.get("samples"):
            text = ", ".join(f"{value:.3g} at {where}" for where, value in [worst(row, found)]) if found else "no value"
            sample_rows.append(head + [f"{len(found)} values, worst {text}"])
        else:
            by_corner = dict(found)
            corner_rows.append(head + [f"{by_corner[c]:.3g}" if c in by_corner else "" for c in CORNERS])
    return corner_rows, sample_rows


def markdown(corner_rows, sample_rows):
    lines = ["| Figure | Limit | Source | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    lines += ["| " + " | ".join(cells) + " |" for cells in corner_rows]
    lines += ["", "| Figure | Limit | Source | Result |", "|---|---|---|---|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in sample_rows]
    return lines


def rst(corner_rows, sample_rows):
    lines = []
    for header, body in ((["Figure", "Limit", "Source"] + CORNERS, corner_rows), (["Figure", "Limit", "Source", "Result"], sample_rows)):
        lines += [".. list-table::", "   :header-rows: 1", ""]
        for cells in [header] + body:
            lines += [f"   * - {cells[0]}"] + [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
        lines.append("")
    return lines


def replace(path, kind, body, run):
    begin, end = MARKS[kind]
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{path} must hold '{begin}' and '{end}' once each")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    note = f"Generated by doc/results.py from {run}."
    comment = f"<!-- {note} -->" if kind == "md" else f".. {note}"
    path.write_text(head + begin + "\n" + comment + "\n\n" + "\n".join(body) + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("values", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the values, as the documents name it")
    parser.add_argument("--config", default="signoff/gosmix.toml")
    arguments = parser.parse_args(argv)
    values = read_values(arguments.values)
    for name, found in printed_values(arguments.values.parent, arguments.config).items():
        values.setdefault(name, found)
    corner_rows, sample_rows = tables(values, arguments.config)
    replace(ROOT / "README.md", "md", markdown(corner_rows, sample_rows), arguments.run)
    replace(ROOT / "doc" / "datasheet.rst", "rst", rst(corner_rows, sample_rows), arguments.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
