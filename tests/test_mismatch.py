import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mismatch  # noqa: E402
from gosmeas import MeasureError  # noqa: E402
from gosmeas.spice import nominal_header, sample_header  # noqa: E402

HEADER = """* typ temp=-40 vdd=1.08 sample 2
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=2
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


def test_deck_inlines_its_includes():
    text = mismatch.deck_text(mismatch.DECK, "* header\n", "* cells\n")
    assert ".subckt gosmix_ifchain" in text
    assert ".subckt if_load" in text
    assert ".include" not in text.lower()
    assert text.count("*quad ") == 2


NOMINAL = """* slow_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1
.temp -40
"""


def test_sample_header_takes_the_mismatch_sections_and_seed():
    text = sample_header(NOMINAL, 10)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch\n" in text
    assert ".lib /kit/cornerCAP.lib cap_wcs_mismatch\n" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=10\n" in text and "seed=1\n" not in text
    assert nominal_header(text).replace("seed=10", "seed=1") == NOMINAL


def test_sample_header_refuses_a_sample():
    with pytest.raises(MeasureError, match="already"):
        sample_header(HEADER, 3)


@pytest.mark.parametrize("text", [NOMINAL.replace(".option seed=1\n", ""), NOMINAL + ".option seed=4\n",
                                  "* no sections\n.option seed=1\n"])
def test_sample_header_needs_sections_and_one_seed(text):
    with pytest.raises(MeasureError):
        sample_header(text, 3)
