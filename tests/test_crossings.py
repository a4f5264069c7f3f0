import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import crossings  # noqa: E402


@pytest.fixture(scope="module")
def written():
    project = tomllib.loads((ROOT / "signoff" / "gosmix.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    return project, limits, tomllib.loads(crossings.config_text(project, limits))


def test_corners_are_the_crossings_only(written):
    _, _, config = written
    assert [corner["name"] for corner in config["corner"]] == [name for name, *_ in crossings.CROSSINGS]
    assert "include" not in config


def test_rows_hold_everywhere_without_samples(written):
    project, limits, config = written
    rows = {row["name"]: row for row in config["spec"]}
    assert "conversion_gain" in rows and "if_offset" not in rows and "noise_figure" not in rows
    assert all("corners" not in row and "samples" not in row for row in rows.values())
    assert rows["conversion_gain"]["min"] == next(r for r in limits["spec"] if r["name"] == "conversion_gain")["min"]


def test_benches_and_cells_are_the_projects(written):
    project, _, config = written
    assert config["bench"] == project["bench"]
    assert config["library"] == project["library"]
    assert set(crossings.PLAN) <= {bench["name"] for bench in project["bench"]}


def test_value_refuses_an_unknown_type():
    with pytest.raises(ValueError):
        crossings.value({"a": 1})
    assert crossings.value('say "x"') == '"say \\"x\\""'
