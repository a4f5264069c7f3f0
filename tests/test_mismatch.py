import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mismatch  # noqa: E402

HEADER = """* typ temp=-40 vdd=1.08 sample 2
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=2
"""


def test_nominal_header_drops_mismatch_sections_only():
    text = mismatch.nominal_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerRES.lib res_typ\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=2" in text


def test_nominal_header_refuses_a_leftover():
    with pytest.raises(mismatch.BenchError):
        mismatch.nominal_header(HEADER + "* note on mos_tt_mismatch\n")


def test_parse_reads_both_values():
    values = mismatch.parse("noise\noffset_v = -3.5e-3\nzt_ohm = 412.0\n")
    assert values == {"offset_v": -3.5e-3, "zt_ohm": 412.0}


@pytest.mark.parametrize("output", ["offset_v = 1e-3\n", "zt_ohm = 400\n", "offset_v = 1e-3\nzt_ohm = 0\n"])
def test_parse_fails_on_missing_or_bad_values(output):
    with pytest.raises(mismatch.BenchError):
        mismatch.parse(output)


def test_parse_fails_on_garbled_value():
    with pytest.raises(mismatch.BenchError):
        mismatch.parse("offset_v = 1e-3x\nzt_ohm = 400\n")


def test_figures_sign_and_scale():
    nominal = {"offset_v": 0.0, "zt_ohm": 400.0}
    low = mismatch.figures({"offset_v": -0.012, "zt_ohm": 200.0}, nominal)
    high = mismatch.figures({"offset_v": 0.012, "zt_ohm": 800.0}, nominal)
    assert low["offset_mv"] == pytest.approx(12.0)
    assert high["offset_mv"] == pytest.approx(12.0)
    assert low["zt_dev_db"] == pytest.approx(6.0206, abs=1e-3)
    assert high["zt_dev_db"] == pytest.approx(6.0206, abs=1e-3)


def test_deck_inlines_its_includes():
    text = mismatch.deck_text("* header\n", "* cells\n")
    assert ".subckt gosmix_ifchain" in text
    assert ".subckt if_load" in text
    assert ".include" not in text.lower()
