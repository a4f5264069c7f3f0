import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import macro  # noqa: E402
import overlap  # noqa: E402
from gosmeas import MeasureError  # noqa: E402

OUTPUT = "Note: Dynamic gmin stepping completed\ncm_ok_frac = 2.5828E-10\nclamp_sense_mv = -3.6019\n"


def test_parse_reads_both_values():
    values = overlap.parse(OUTPUT)
    assert values == {"cm_ok_frac": pytest.approx(2.5828e-10), "clamp_sense_mv": pytest.approx(-3.6019)}


@pytest.mark.parametrize("drop", ["cm_ok_frac", "clamp_sense_mv"])
def test_parse_fails_on_a_missing_value(drop):
    with pytest.raises(MeasureError, match=drop):
        overlap.parse("\n".join(line for line in OUTPUT.splitlines() if not line.startswith(drop)))


def test_parse_fails_on_an_empty_value():
    # a failed operating point leaves the echo with nothing after the sign
    with pytest.raises(MeasureError):
        overlap.parse(OUTPUT.replace("-3.6019", ""))


def test_deck_is_inlined_with_the_schematic_core():
    text = overlap.deck_text(overlap.DECK, "* header\n", "* cells\n")
    assert ".subckt gosmix_quadtia" in text and ".subckt gosmix_ifchain" in text
    assert ".include" not in text.lower()
    assert "reltol=1e-4\n" in text


@pytest.mark.parametrize("argv, expected", [(["startup"], ("startup", None)),
                                            (["startup", "--sample", "10"], ("startup", 10))])
def test_macro_arguments(argv, expected):
    assert macro.arguments(argv) == expected


@pytest.mark.parametrize("argv", [[], ["startup", "--sample"], ["startup", "--sample", "0"],
                                  ["startup", "--seed", "3"], ["nobench"], ["wake", "--sample", "x"]])
def test_macro_arguments_refused(argv):
    with pytest.raises(MeasureError, match="usage"):
        macro.arguments(argv)
