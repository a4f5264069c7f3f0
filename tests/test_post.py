import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ["conv", "iip3", "ifbw", "wake", "rewake", "startup", "coldpd", "stab", "stabcm", "noise", "por", "cmdet"]

sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("post", ROOT / "bench" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def failed(capsys, argv):
    assert post.main(argv) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    return err


# ngspice output through the command

def test_conv_case_in_signoff_dir():
    environment = os.environ | {"SIGNOFF_DIR": str(CASES / "conv_ideal")}
    result = subprocess.run([sys.executable, "bench/post.py", "conv"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["cg_db", "p_mw", "vcm_lo_v", "lin_margin_mv"]
    # 20 mV and 10 mV into 50 Ohm each, over 1 uW
    assert found["cg_db"] == pytest.approx(10 * math.log10(5), abs=0.02)
    assert found["p_mw"] == pytest.approx(24.0, abs=0.01)
    assert found["vcm_lo_v"] == pytest.approx(0.3, abs=1e-6)
    assert found["lin_margin_mv"] == pytest.approx(50.0, abs=0.2)


def test_stab_case_with_dir(capsys):
    assert post.main(["stab", "--dir", str(CASES / "stab_ideal")]) == 0
    found = figures(capsys.readouterr().out)
    assert list(found) == ["ideal_pm_deg", "ideal_ugf_mhz", "ideal_lg500_db"]
    assert found["ideal_pm_deg"] == pytest.approx(37.39, abs=0.05)


# failures, one line on stderr and nothing on stdout

@pytest.mark.parametrize("bench", BENCHES)
def test_missing_par(tmp_path, capsys, bench):
    (tmp_path / f"{bench}.dat").write_text("time a\n0 1\n1 2\n")
    assert f"{bench}.par is missing" in failed(capsys, [bench, "--dir", str(tmp_path)])


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_dat(tmp_path, capsys, bench):
    (tmp_path / f"{bench}.par").write_text("vdd = 1.2\n")
    assert f"{bench}.dat is missing" in failed(capsys, [bench, "--dir", str(tmp_path)])


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_dat(tmp_path, capsys, bench):
    (tmp_path / f"{bench}.par").write_text("vdd = 1.2\n")
    (tmp_path / f"{bench}.dat").write_text("time a\n0 1\n1 2 3\n2 2\n")
    assert "line 3" in failed(capsys, [bench, "--dir", str(tmp_path)])


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_par(tmp_path, capsys, bench):
    (tmp_path / f"{bench}.par").write_text("vdd = 1.2\nvdd: 1.2\n")
    (tmp_path / f"{bench}.dat").write_text("time a\n0 1\n1 2\n")
    assert "line 2" in failed(capsys, [bench, "--dir", str(tmp_path)])


def test_missing_column(tmp_path, capsys):
    lines = (CASES / "conv_ideal" / "conv.dat").read_text().splitlines()
    (tmp_path / "conv.dat").write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    (tmp_path / "conv.par").write_text((CASES / "conv_ideal" / "conv.par").read_text())
    assert "column idd is missing" in failed(capsys, ["conv", "--dir", str(tmp_path)])


def test_non_finite_figure(tmp_path, capsys):
    (tmp_path / "noise.par").write_text("if_hz = 5e8\ncg_db = 6\nrload_ohm = 50\ntemp_c = 27\nphases = 1\n")
    (tmp_path / "noise.dat").write_text("frequency onoise_1\n5e8 0\n")
    assert "nf_db is not finite" in failed(capsys, ["noise", "--dir", str(tmp_path)])


def test_unknown_bench(capsys):
    assert "unknown bench" in failed(capsys, ["wakeup", "--dir", str(CASES / "conv_ideal")])


def test_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR is not set" in failed(capsys, ["conv"])


def test_no_arguments(capsys):
    failed(capsys, [])


def test_exit_status_of_command(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "post.py"), "conv", "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
