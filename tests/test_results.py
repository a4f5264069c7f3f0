import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return results.read_values(path)


def cells(table, name):
    return next(row for row in table if row[0].startswith(name))


def test_corner_values_land_in_their_columns(tmp_path):
    values = write(tmp_path, ["conversion_gain,fast_cold,4.5,dB,schematic", "conversion_gain,typ,8.25,dB,schematic"])
    corner_rows, _ = results.tables(values, "signoff/gosmix.toml")
    row = cells(corner_rows, "Conversion gain, RF")
    assert row[1] == "at least 3"
    assert row[2] == "extracted"
    assert row[3:] == ["8.25", "", "", "", "4.5"]


@pytest.mark.parametrize("order", [(1.5, 7.25), (7.25, 1.5)])
def test_samples_take_the_worst_of_a_max_row(tmp_path, order):
    lines = [f"if_offset,typ temp=-40 vdd=1.08 sample {k},{value},mV,schematic" for k, value in enumerate(order, 1)]
    _, sample_rows = results.tables(write(tmp_path, lines), "signoff/gosmix.toml")
    assert "2 values, worst 7.25" in cells(sample_rows, "Untrimmed IF offset")[3]


@pytest.mark.parametrize("order", [(-3.0, 40.0), (40.0, -3.0)])
def test_worst_of_a_min_row_is_the_least(order):
    row = {"min": 0}
    assert results.worst(row, [("a", order[0]), ("b", order[1])])[1] == -3.0


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        write(tmp_path, ["conversion_gain,typ,8.2x,dB,schematic"])


def test_empty_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        write(tmp_path, [])


def test_missing_marks_fail(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("no marks here\n")
    with pytest.raises(SystemExit):
        results.replace(page, "md", ["x"], "a run")


def test_whole_macro_rows_are_schematic(tmp_path):
    corner_rows, _ = results.tables(write(tmp_path, ["wake_time,typ,250,ns,schematic"]), "signoff/gosmix.toml")
    assert cells(corner_rows, "Wake-up, PD release")[2] == "schematic"


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        results.source({"name": "x", "figure": "nobench.gain_db"})


def test_printed_figures_fill_rows_without_values(tmp_path):
    for folder, ready in (("fast_hot", "1145.6"), ("slow_hot_sample_1", "1326.4")):
        run = tmp_path / "wake" / folder
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"ready_ns = {ready}\nready_margin_ns = 10\n")
    (tmp_path / "wake" / "typ").mkdir()
    (tmp_path / "wake" / "typ" / "command.log").write_text("macro: ngspice failed on reference\n")
    found = results.printed_values(tmp_path, "signoff/gosmix.toml")
    assert found["wake_time"] == [("fast_hot", 1145.6)]
    assert found["wake_time_mismatch"] == [("slow_hot sample 1", 1326.4)]
    corner_rows, _ = results.tables(found, "signoff/gosmix.toml")
    assert cells(corner_rows, "Wake-up, PD release")[3:] == ["", "", "", "1.15e+03", ""]
