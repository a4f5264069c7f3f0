"""Runs each block's shortest bench at the crossings of process, passives, supply and temperature
that lie beyond the five sign-off corners, and writes doc/crossings.rst from signoff's own table."""

import argparse
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gosmix.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

CROSSINGS = [
    ("fast_hot_low", "ff", 1.08, 125, "bcs", "fast devices and passives, hot, low supply"),
    ("slow_bcs_cold", "ss", 1.08, -40, "bcs", "slow devices, fast passives, cold, low supply"),
    ("slow_bcs_hot", "ss", 1.08, 125, "bcs", "slow devices, fast passives, hot, low supply"),
    ("slow_bcs_cold_high", "ss", 1.32, -40, "bcs", "slow devices, fast passives, cold, high supply"),
    ("slow_bcs_hot_high", "ss", 1.32, 125, "bcs", "slow devices, fast passives, hot, high supply"),
    ("fast_wcs_cold", "ff", 1.32, -40, "wcs", "fast devices, slow passives, cold, high supply"),
    ("fast_wcs_hot", "ff", 1.32, 125, "wcs", "fast devices, slow passives, hot, high supply"),
    ("fast_wcs_cold_low", "ff", 1.08, -40, "wcs", "fast devices, slow passives, cold, low supply"),
    ("fast_wcs_hot_low", "ff", 1.08, 125, "wcs", "fast devices, slow passives, hot, low supply"),
    ("fast_cold_low", "ff", 1.08, -40, "bcs", "fast devices and passives, cold, low supply"),
    ("typ_wcs_cold_low", "tt", 1.08, -40, "wcs", "typical devices, slow passives, cold, low supply"),
    ("typ_wcs_hot_low", "tt", 1.08, 125, "wcs", "typical devices, slow passives, hot, low supply"),
    ("typ_bcs_cold_low", "tt", 1.08, -40, "bcs", "typical devices, fast passives, cold, low supply"),
    ("typ_bcs_hot_low", "tt", 1.08, 125, "bcs", "typical devices, fast passives, hot, low supply"),
]
SIGNAL = ["fast_hot_low", "slow_bcs_cold", "slow_bcs_hot", "slow_bcs_cold_high", "slow_bcs_hot_high",
          "fast_wcs_cold", "fast_wcs_hot", "fast_wcs_cold_low", "fast_wcs_hot_low"]

# the signal path's shortest benches at the crossings of devices and passives; stability at the
# extremes of loop gain; the wake-up bench where leakage and headroom bind together (fast and hot
# at low supply); the power-on reset at every crossing, its release level under the lowest supply
PLAN = {
    "conv": SIGNAL,
    "ifbw": SIGNAL,
    "stab": ["fast_hot_low", "slow_bcs_cold", "fast_wcs_cold", "slow_bcs_hot_high"],
    "stabcm": ["fast_hot_low", "slow_bcs_cold", "fast_wcs_cold", "slow_bcs_hot_high"],
    "wake": ["fast_hot_low"],
    "por": [name for name, *_ in CROSSINGS],
}


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    raise ValueError(f"cannot write {item!r}")


def table(header, entries):
    return [header] + [f"{key} = {value(item)}" for key, item in entries.items()] + [""]


def config_text(project, limits):
    """The project's library, cells and benches with the crossing corners, and every row that
    holds at every corner, without corner lists or mismatch samples."""
    lines = [f"kind = {value(limits['kind'])}", f"kit = {value(limits['kit'])}", ""]
    lines += table("[models]", limits["models"])
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp,
                  "res": passives, "cap": passives, "hbt": passives}
        lines += table("[[corner]]", corner)
    lines += table("[library]", project["library"])
    for cell in project.get("cell", []):
        lines += table("[[cell]]", cell)
    lines += table("[spice]", project["spice"])
    for bench in project["bench"]:
        lines += table("[[bench]]", bench)
    for row in limits.get("spec", []) + project.get("spec", []):
        if "samples" in row or row.get("stretch"):
            continue
        lines += table("[[spec]]", {key: item for key, item in row.items() if key not in ("corners", "reason")})
    return "\n".join(lines)


def source():
    """The commit of the tree, marked when tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run(jobs, benches):
    """One signoff sim for each bench over its crossings. Each log starts with the commit and
    time of its run, so benches run at different commits keep their own record."""
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "crossings.toml"
    config.write_text(config_text(project, limits))
    for bench in benches:
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        origin = source()
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(PLAN[bench]),
                   "-j", str(jobs), "--out", str((OUT / bench).relative_to(ROOT))]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log = f"# commit {origin}, run at {stamp}\n" + done.stdout + done.stderr
        if done.returncode != 0:
            log += f"\nsignoff sim exited {done.returncode}"
        (OUT / f"{bench}.log").write_text(log)


def saved_logs():
    """The log of each bench's last run; a bench without one is said to be not run."""
    return {bench: (OUT / f"{bench}.log").read_text() if (OUT / f"{bench}.log").exists()
            else "not run" for bench in PLAN}


def write():
    lines = ["Corner crossings", "================", "",
             "Generated by ``make crossings`` (bench/crossings.py). Each bench ran once at each of its crossings "
             "through ``signoff sim``, on the netlists that signoff/gosmix.toml names, and was judged against "
             "every row that holds at every corner (mismatch and stretch rows left out). Each section names the "
             "commit and time of its run. The figures and verdicts are signoff's own lines.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Devices", "     - Supply (V)",
             "     - Temperature (C)", "     - Resistors and capacitors", "     - Meaning"]
    for name, process, vdd, temp, passives, meaning in CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd}", f"     - {temp}", f"     - {passives}",
                  f"     - {meaning}"]
    lines.append("")
    for bench, log in saved_logs().items():
        first = log.splitlines()[0] if log.strip() else ""
        origin = first[2:] if first.startswith("# commit ") else "not run"
        printed = [line for line in log.splitlines() if line.startswith(f"{bench} ")]
        verdicts = [line for line in log.splitlines() if line.startswith("row ") or "exited" in line]
        lines += [bench, "-" * len(bench), "", f"Run: {origin}.", "", "Figures::", ""]
        lines += [f"   {line}" for line in printed or ["no figure was printed"]] + [""]
        lines += ["Rows, worst crossing each::", ""]
        lines += [f"   {line}" for line in verdicts or ["no row was judged"]] + [""]
    DOC.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--benches", default=",".join(PLAN), help="the benches to run, with commas between them")
    parser.add_argument("--write-only", action="store_true", help="write the document from the saved logs alone")
    arguments = parser.parse_args(argv)
    benches = [name for name in arguments.benches.split(",") if name]
    unknown = sorted(set(benches) - set(PLAN))
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)} (known: {', '.join(PLAN)})")
    if not arguments.write_only:
        run(arguments.jobs, benches)
    write()
    return 0


if __name__ == "__main__":
    sys.exit(main())
