import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mismatch  # noqa: E402
from gosmeas import MeasureError  # noqa: E402
from gosmeas.spice import nominal_header  # noqa: E402

HEADER = """* typ temp=-40 vdd=1.08 sample 2
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=2
"""

QUAD = """.subckt gosmix_quad lop lon rfp rfn sp sn vss
XM1 lop rfp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 lon rfn sp vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 lop rfn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM4 lon rfp sn vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMS sp nb vss vss sg13_lv_nmos w=30u l=0.5u ng=6 m=1
XC1 lop vss cparasitic C=6f
.ends
"""

# a flat extraction names devices by number and may list terminals in another order
EXTRACTED = """.subckt gosmix_quadtia lop lon rfp rfn sp sn vss
X0 sn rfn lop vss sg13_lv_nmos w=4u l=0.13u
X7 lop rfp sp vss sg13_lv_nmos w=4u l=0.13u
X3 lon rfp sn vss sg13_lv_nmos w=4u l=0.13u
X9 sp rfn lon vss sg13_lv_nmos w=4u l=0.13u
X11 tp sp s1 vdd sg13_lv_pmos w=80u l=0.13u
.ends
"""

SAMPLE = "noise\noffset_v = -3.5e-3\nzt_ohm = 412.0\ntia_offset_v = 2e-3\n" + "".join(
    f"quad_id_{k} = {value}\n" for k, value in enumerate([1e-6, -7e-6, 3e-6, 5e-6], 1)
)


def test_nominal_header_drops_mismatch_sections_only():
    text = nominal_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerRES.lib res_typ\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=2" in text


def test_nominal_header_refuses_a_leftover():
    with pytest.raises(MeasureError):
        nominal_header(HEADER + "* note on mos_tt_mismatch\n")


def test_parse_reads_every_value():
    values = mismatch.parse(SAMPLE)
    assert values["offset_v"] == -3.5e-3
    assert values["zt_ohm"] == 412.0
    assert values["tia_offset_v"] == 2e-3
    assert values["quad_id_2"] == -7e-6


@pytest.mark.parametrize("drop", ["offset_v", "zt_ohm", "tia_offset_v", "quad_id_3"])
def test_parse_fails_on_a_missing_value(drop):
    text = "\n".join(line for line in SAMPLE.splitlines() if not line.startswith(drop + " "))
    with pytest.raises(MeasureError):
        mismatch.parse(text)


def test_parse_fails_on_zero_transimpedance():
    with pytest.raises(MeasureError, match="not positive"):
        mismatch.parse(SAMPLE.replace("zt_ohm = 412.0", "zt_ohm = 0"))


def test_parse_fails_on_garbled_value():
    with pytest.raises(MeasureError):
        mismatch.parse(SAMPLE.replace("tia_offset_v = 2e-3", "tia_offset_v = 2e-3x"))


def test_figures_sign_and_scale():
    nominal = mismatch.parse(SAMPLE) | {"zt_ohm": 400.0}
    low = mismatch.figures(mismatch.parse(SAMPLE) | {"offset_v": -0.012, "zt_ohm": 200.0}, nominal)
    high = mismatch.figures(mismatch.parse(SAMPLE) | {"offset_v": 0.012, "zt_ohm": 800.0}, nominal)
    assert low["offset_mv"] == pytest.approx(12.0)
    assert high["offset_mv"] == pytest.approx(12.0)
    assert low["zt_dev_db"] == pytest.approx(6.0206, abs=1e-3)
    assert high["zt_dev_db"] == pytest.approx(6.0206, abs=1e-3)
    assert low["tia_offset_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("currents, largest", [([1e-6, -7e-6, 3e-6, 5e-6], 7.0), ([9e-6, -2e-6, 3e-6, 5e-6], 9.0)])
def test_figures_quad_current_takes_the_largest_magnitude(currents, largest):
    sample = mismatch.parse(SAMPLE) | {f"quad_id_{k}": value for k, value in enumerate(currents, 1)}
    assert mismatch.figures(sample, sample)["quad_idc_ua"] == pytest.approx(largest)


def test_quad_devices_in_the_schematic():
    netlist = QUAD + ".subckt top a\nxquad lop lon rfp rfn sp sn 0 gosmix_quad\n.ends\n"
    found = mismatch.quad_devices(netlist, "xquad", "gosmix_quad")
    assert found == [f"@n.xquad.xm{k}.nsg13_lv_nmos[ids]" for k in range(1, 5)]


def test_quad_devices_through_a_parent():
    parent = ".subckt gosmix_quadtia lop lon rfp rfn sp sn vss\nxquad lop lon rfp rfn sp sn vss gosmix_quad\n.ends\n"
    found = mismatch.quad_devices(QUAD + parent, "xqt", "gosmix_quadtia")
    assert found[0] == "@n.xqt.xquad.xm1.nsg13_lv_nmos[ids]"
    assert len(found) == 4


def test_quad_devices_in_a_flat_extraction():
    found = mismatch.quad_devices(EXTRACTED, "xqt", "gosmix_quadtia")
    assert sorted(found) == sorted(f"@n.xqt.x{k}.nsg13_lv_nmos[ids]" for k in (0, 7, 3, 9))


def test_quad_devices_missing_one_fails():
    with pytest.raises(MeasureError, match="found 3 quad devices"):
        mismatch.quad_devices(QUAD.replace("XM4 lon rfp", "XM4 lon nb"), "xquad", "gosmix_quad")


def test_probes_replace_the_mark_once():
    text = mismatch.with_probes("op\n* quad currents\nac\n", ["@n.a[ids]", "@n.b[ids]"])
    assert "let quad_id_2 = @n.b[ids]" in text
    assert "* quad currents" not in text
    with pytest.raises(MeasureError):
        mismatch.with_probes("op\nac\n", ["@n.a[ids]"])


def test_deck_inlines_its_includes():
    text = mismatch.deck_text(mismatch.DECK, "* header\n", "* cells\n")
    assert ".subckt gosmix_ifchain" in text
    assert ".subckt if_load" in text
    assert ".include" not in text.lower()
    assert text.count(mismatch.QUAD_MARK) == 1
