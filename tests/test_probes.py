import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from gosmeas import MeasureError  # noqa: E402
from gosmeas.probes import expand, fields, quad_devices  # noqa: E402

QUAD = """.subckt gosmix_quad lop lon rfp rfn sp sn vss
XM1 lop rfp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 lon rfn sp vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 lop rfn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM4 lon rfp sn vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMS sp nb vss vss sg13_lv_nmos w=30u l=0.5u ng=6 m=1
XC1 lop vss cparasitic C=6f
.ends
"""

# a flat extraction numbers its devices and may swap drain and source
EXTRACTED = """.subckt gosmix_quadtia lop lon rfp rfn sp sn vss
X0 sn rfn lop vss sg13_lv_nmos w=4u l=0.13u
X7 lop rfp sp vss sg13_lv_nmos w=4u l=0.13u
X3 lon rfp sn vss sg13_lv_nmos w=4u l=0.13u
X9 sp rfn lon vss sg13_lv_nmos w=4u l=0.13u
X11 tp sp s1 vdd sg13_lv_pmos w=80u l=0.13u
.ends
"""

CORE = """.subckt core lo rf vss
xquad lop lon rfp rfn sp sn vss gosmix_quad
.ends
"""


def test_schematic_devices_and_nodes():
    found = quad_devices(QUAD, "xquad", ["a", "b", "c", "d", "e", "f", "0"], "gosmix_quad")
    assert [units for units, _, _ in found] == [[(f"@n.xquad.xm{k}.nsg13_lv_nmos", 1)] for k in range(1, 5)]
    assert found[0][1:] == ("a", "e")
    assert found[3][1:] == ("b", "f")


def test_inner_nets_take_the_instance_path():
    found = quad_devices(QUAD + CORE, "x1", ["lo", "rf", "0"], "core")
    assert found[0] == ([("@n.x1.xquad.xm1.nsg13_lv_nmos", 1)], "x1.lop", "x1.sp")


def test_flat_extraction_keeps_its_terminal_order():
    found = quad_devices(EXTRACTED, "xqt", ["lop", "lon", "rfp", "rfn", "sp", "sn", "0"], "gosmix_quadtia")
    assert ([("@n.xqt.x0.nsg13_lv_nmos", -1)], "lop", "sn") in found
    assert ([("@n.xqt.x7.nsg13_lv_nmos", 1)], "lop", "sp") in found


def test_parallel_units_form_one_device_with_signed_currents():
    split = EXTRACTED.replace(".ends", "X12 sp rfp lop vss sg13_lv_nmos w=2u l=0.13u\n.ends")
    found = quad_devices(split, "xqt", ["lop", "lon", "rfp", "rfn", "sp", "sn", "0"], "gosmix_quadtia")
    units, lo, far = next(device for device in found if device[2] == "sp" and device[1] == "lop")
    assert units == [("@n.xqt.x7.nsg13_lv_nmos", 1), ("@n.xqt.x12.nsg13_lv_nmos", -1)]
    values = fields(units, lo, far, 2)
    assert values["ids"] == "(+ @n.xqt.x7.nsg13_lv_nmos[ids] - @n.xqt.x12.nsg13_lv_nmos[ids])"
    assert values["vdss"] == "@n.xqt.x7.nsg13_lv_nmos[vdss]"


def test_three_devices_fail():
    with pytest.raises(MeasureError, match="found 3 quad devices"):
        quad_devices(QUAD.replace("XM4 lon rfp", "XM4 lon nb"), "xquad", list("abcdefg"), "gosmix_quad")


def test_wrong_net_count_fails():
    with pytest.raises(MeasureError, match="gives 2 nets"):
        quad_devices(QUAD + CORE.replace("xquad lop lon rfp rfn sp sn vss", "xquad lop lon"), "x1", ["a", "b", "c"],
                     "core")


def test_expand_fills_each_template():
    deck = QUAD + "xq a b c d e f 0 gosmix_quad\n*quad-root xq\n.control\n*quad let m_{n} = {vdss} - v({drain})\n.endc\n"
    text = expand(deck)
    assert "let m_1 = @n.xq.xm1.nsg13_lv_nmos[vdss] - v(a)" in text
    assert "let m_4 = @n.xq.xm4.nsg13_lv_nmos[vdss] - v(b)" in text
    assert "*quad" not in text


@pytest.mark.parametrize("deck", [QUAD + "*quad let x = 1\n", QUAD + "*quad-root xq\n*quad-root xq\n",
                                  QUAD + "*quad-root xq\n"])
def test_expand_needs_one_existing_root(deck):
    with pytest.raises(MeasureError):
        expand(deck)
