"""Whole-macro transients with the sequencer as transistors and the drawn core's schematic.

These runs hold the sequencer's transistors under a 100 MHz clock for microseconds, so the core
keeps its schematic here to bound a run's CPU time; the signal benches run its extraction.
The reference core runs first, alone and active, for the supply current and IF common mode
that the macro must settle to, so a macro run can end 0.5 us after READY.
"""

import re

import post
from gosmeas import MeasureError
from gosmeas.command import inputs, run
from gosmeas.figures import reference_levels
from gosmeas.files import read_dat
from gosmeas.settle import settled
from gosmeas.waves import rising_crossing
from gosmeas.spice import ROOT, deck_text, sample_header, simulate

BENCHES = ("wake", "rewake", "startup", "coldpd", "wake_long", "startup_long")
# runs that go on 3.5 us after READY, outside CI, to show that the reference is the settled state
LONG_AFTER_READY = "3.55u"
LONG_STOP = "12u"
# decks that start from a steady power-down of a macro that has been awake before
WARM_START = ("wake", "rewake")
REFERENCE = ROOT / "bench" / "reference.sp"


def warm_start(deck, header, netlist, instance="x1.xseq"):
    """The deck with the sequencer's warm flag stored as set. The flag is cleared only by the
    power-on reset, and an operating point leaves a flop that PD does not reset in either
    state, so its two latches get initial conditions (the kit flop's slave is net5 and net2,
    its master net4 and net6)."""
    supply = re.search(r"^\.param vdd\s*=\s*(\S+)", header, re.M | re.I)
    flop = re.findall(r"^(x\S+) warm \S+ \S+ \S+ \S+ \S+ sg13g2_dfrbpq_1\s*$", netlist, re.M | re.I)
    if not supply:
        raise MeasureError("the corner header gives no vdd")
    if len(flop) != 1:
        raise MeasureError("no single flop drives the sequencer's warm flag")
    high, name = supply.group(1), f"{instance}.{flop[0].lower()}"
    levels = {"net5": high, "net2": "0", "net4": high, "net6": "0"}
    line = ".ic " + " ".join(f"v({name}.{node})={level}" for node, level in levels.items())
    if "\n.control" not in deck:
        raise MeasureError("the deck has no control block")
    return deck.replace("\n.control", f"\n{line}\n.control", 1)


def long_deck(deck):
    """The deck run on to 3.5 us past READY: its resume target and its transient stop move out."""
    lines = deck.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        if line.startswith("  let t_end = ") and line.endswith(" + 0.55u"):
            lines[index] = line[: -len("0.55u")] + LONG_AFTER_READY
            moved += 1
        elif re.fullmatch(r"tran 1n \S+ 0 2n", line):
            lines[index] = f"tran 1n {LONG_STOP} 0 2n"
            moved += 1
    if moved != 2:
        raise MeasureError("the deck's resume target or transient line was not found")
    return "\n".join(lines) + "\n"


def long_figures(folder, bench, current, common_mode):
    """The long run's last 100 ns against the reference core's settled levels."""
    data = read_dat(folder / f"{bench}.dat")
    time = data.scale("time")
    supply, level = settled(time, data.real("idd")), settled(time, data.real("cmv"))
    return [
        ("idd_end_dev_pct", 100 * abs(supply - current) / current),
        ("cmv_end_dev_mv", abs(level - common_mode) * 1e3),
        ("run_after_ready_us", (time[-1] - rising_crossing(time, data.real("ready"), 0.5 * data.real("ready").max(), 0)) * 1e6),
    ]


def arguments(argv):
    """The bench and, with --sample N, the mismatch sample that a nominal corner's run takes."""
    usage = f"usage: macro.py {'|'.join(BENCHES)} [--sample N]"
    if len(argv) not in (1, 3) or argv[0] not in BENCHES:
        raise MeasureError(usage)
    if len(argv) == 1:
        return argv[0], None
    if argv[1] != "--sample" or not argv[2].isdigit() or int(argv[2]) < 1:
        raise MeasureError(usage)
    return argv[0], int(argv[2])


def main(argv):
    bench, sample = arguments(argv)
    folder, header, netlist = inputs()
    if sample is not None:
        header = sample_header(header, sample)
    if "subckt gosmix_quadtia" in netlist.lower():
        raise MeasureError("the netlist holds gosmix_quadtia, which the decks include as schematic")

    reference = warm_start(deck_text(REFERENCE, header, netlist), header, netlist, "xseq")
    simulate(reference, folder, "reference")
    current, common_mode, bias = reference_levels(read_dat(folder / "reference.dat"))
    base = bench.removesuffix("_long")
    deck = deck_text(ROOT / "bench" / f"{base}.sp", header, netlist)
    if base in WARM_START:
        deck = warm_start(deck, header, netlist)
    if bench != base:
        deck = long_deck(deck)
    simulate(deck, folder, base)
    with open(folder / f"{base}.par", "a") as par:
        par.write(f"idd_ref_a = {current:.9g}\ncmv_ref_v = {common_mode:.9g}\nfcm_ref_v = {bias:.9g}\n")
    figures = post.measure(base, folder)
    if bench != base:
        figures += long_figures(folder, base, current, common_mode)
    post.report(figures)


if __name__ == "__main__":
    run("macro", main)
