import os
import subprocess
from pathlib import Path

from gosmeas import MeasureError
from gosmeas.command import run
from gosmeas.logic import icarus_major, read_summary
from gosmeas.spice import ROOT

SOURCES = [ROOT / "rtl" / "gosmix_seq_tb.sv", ROOT / "rtl" / "gosmix_seq.sv"]
KIT_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
TOP = "gosmix_seq_tb"
TIMEOUT_S = 300

# Icarus 12 leaves the delayed signals of the kit's timing checks undriven, so
# the clock gates would pass no clock
ICARUS_MAJOR = 13


def tool(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise MeasureError(f"{command[0]} exited {result.returncode}, see {log}\n{tail}")
    return result.stdout


def main(argv):
    if argv:
        raise MeasureError("usage: seqsim.py")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqsim")
    folder.mkdir(parents=True, exist_ok=True)

    # the kit's cell models are read where the kit keeps them
    kit = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = SOURCES + [kit / name for name in KIT_MODELS]
    for path in files:
        if not path.is_file():
            raise MeasureError(f"missing {path}")

    version = tool(["iverilog", "-V"], folder / "version.log", folder)
    if icarus_major(version) < ICARUS_MAJOR:
        raise MeasureError(f"Icarus Verilog {ICARUS_MAJOR} or later is needed, found: {version.splitlines()[0]}")

    binary = folder / f"{TOP}.vvp"
    binary.unlink(missing_ok=True)
    tool(["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *map(str, files)], folder / "iverilog.log", folder)
    if not binary.is_file():
        raise MeasureError("iverilog wrote no simulation")
    output = tool(["vvp", "-n", str(binary)], folder / "vvp.log", folder)

    counts = read_summary(output)
    for line in output.splitlines():
        if line.startswith(("FAIL", "case ")):
            print(line)
    print(f"failures = {counts['failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    run("seqsim", main)
