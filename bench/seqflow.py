import subprocess

from gosmeas import MeasureError
from gosmeas.command import run
from gosmeas.logic import read_metrics, read_slacks, route_violations, worst_slacks
from gosmeas.spice import ROOT

WORK = ROOT / "build" / "seqflow"
STAGES = "ihp-sg13g2/gosmix_seq/base"
CORNERS = ("slow", "fast")
TIMEOUT_S = 600


def read(path):
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    return path.read_text()


def main(argv):
    if argv:
        raise MeasureError("usage: seqflow.py")
    try:
        result = subprocess.run(["bash", str(ROOT / "flow" / "seqflow.sh"), str(WORK)], timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the flow ran past {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise MeasureError(f"the flow exited {result.returncode}")

    slacks = {corner: read_slacks(read(WORK / f"sta_{corner}.log"), corner) for corner in CORNERS}
    setup, hold = worst_slacks(slacks)
    reports = WORK / "reports" / STAGES
    logs = WORK / "logs" / STAGES
    metrics = read_metrics(read(logs / "5_2_route.json"), "5_2_route.json")
    drc, antenna = route_violations(read(reports / "5_route_drc.rpt"), metrics, read(logs / "5_2_route.log"))

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"route: {drc} DRC violations, {antenna} antenna nets")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    run("seqflow", main)
