import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "seq" / "gosmix_seq.spice"
KIT = (
    Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
)
PORTS = ["clk", "pd", "por", "cm_ok", "bias_en", "buf_en", "clamp_en", "ready", "vdd", "vss"]

# the whole-macro transients simulate every one of these, and their run time grows with the count
TRANSISTOR_LIMIT = 1000

sys.path.insert(0, str(ROOT / "flow"))
import seq_spice  # noqa: E402


def kit_pins():
    assert KIT.is_file(), f"kit SPICE library not found at {KIT}"
    return seq_spice.read_kit_pins(KIT)


def netlist_lines():
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make seq first"
    return [line.split() for line in NETLIST.read_text().splitlines() if line.strip()]


def instances(lines):
    return [words for words in lines if words[0][0] in "Xx"]


def test_header_and_ports():
    lines = netlist_lines()
    assert lines[0][0] == "*" and "flow/synth_seq.sh" in lines[0]
    subckts = [words for words in lines if words[0].lower() == ".subckt"]
    assert subckts == [[".subckt", "gosmix_seq"] + PORTS]
    assert lines[-1][0].lower() == ".ends"


def test_every_instance_is_a_kit_cell():
    pins = kit_pins()
    cells = instances(netlist_lines())
    assert len(cells) > 10

    for words in cells:
        name, nodes, kind = words[0], words[1:-1], words[-1]
        assert kind in pins, f"{name} uses {kind}, which the kit lacks"
        assert len(nodes) == len(pins[kind]), f"{name} has {len(nodes)} pins"
        connected = dict(zip(pins[kind], nodes))
        assert connected["VDD"] == "vdd" and connected["VSS"] == "vss", name

    kinds = {words[-1] for words in cells}
    assert "sg13g2_lgcp_1" in kinds
    assert any(kind.startswith("sg13g2_dfrbp") for kind in kinds)


def test_outputs_and_inputs_are_connected():
    cells = instances(netlist_lines())
    used = [node for words in cells for node in words[1:-1]]
    for port in PORTS:
        assert port in used, f"port {port} reaches no cell"


def kit_transistors():
    devices = {}
    cell = None
    for line in KIT.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            devices[cell] = 0
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and any(word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words[1:]):
            devices[cell] += 1
    return devices


def test_transistor_count():
    kit_pins()
    devices = kit_transistors()
    cells = instances(netlist_lines())
    assert all(devices[words[-1]] > 0 for words in cells)
    total = sum(devices[words[-1]] for words in cells)
    assert total <= TRANSISTOR_LIMIT, f"{total} transistors"


def small_design(kind):
    cell = {
        "type": kind,
        "port_directions": {"A": "input", "Y": "output"},
        "connections": {"A": [2], "Y": [3]},
    }
    return {
        "modules": {
            "top": {
                "ports": {
                    "a": {"direction": "input", "bits": [2]},
                    "y": {"direction": "output", "bits": [3]},
                },
                "cells": {"inverter": cell},
                "netnames": {},
            }
        }
    }


def write_design(tmp_path, kind):
    source = tmp_path / "top.json"
    source.write_text(json.dumps(small_design(kind)))
    return source


def test_writer_uses_kit_pin_order(tmp_path):
    kit_pins()
    output = tmp_path / "top.spice"
    source = write_design(tmp_path, "sg13g2_inv_1")
    assert seq_spice.main([str(source), str(KIT), str(output), "--top", "top", "--generator", "test"]) == 0
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt top a y vdd vss"
    assert lines[2] == "X0 y a vdd vss sg13g2_inv_1"


@pytest.mark.parametrize("kind", ["sg13g2_inv_3", "inv"])
def test_writer_rejects_unknown_cell(tmp_path, kind):
    kit_pins()
    output = tmp_path / "top.spice"
    source = write_design(tmp_path, kind)
    assert seq_spice.main([str(source), str(KIT), str(output), "--top", "top", "--generator", "test"]) == 1
    assert not output.exists()


def test_writer_rejects_constant_input(tmp_path):
    kit_pins()
    design = small_design("sg13g2_inv_1")
    design["modules"]["top"]["cells"]["inverter"]["connections"]["A"] = ["1"]
    source = tmp_path / "top.json"
    source.write_text(json.dumps(design))
    output = tmp_path / "top.spice"
    assert seq_spice.main([str(source), str(KIT), str(output), "--top", "top", "--generator", "test"]) == 1
