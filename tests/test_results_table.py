# ------------------------------------------------------------------------------
# test_results_table.py   datasheet results table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = [str(ROOT / "signoff/modulator.limits.toml"), str(ROOT / "signoff/modulator.toml")]


def make(tmp_path, values=CASES / "results_values.csv"):
    out = tmp_path / "results.rst"
    status = results_table.main([str(values), "--config", *CONFIG, "--run", "a test run", "--out", str(out)])
    return status, out


def cells(out, name):
    for line in out.read_text().splitlines():
        if line.startswith(name + " "):
            return line.split()
    raise AssertionError(f"no row {name}")


def test_worst_by_bound():
    assert results_table.worst([72.4, 71.8], "≥ 70") == 71.8
    assert results_table.worst([71.8, 72.4], "≥ 70") == 71.8
    assert results_table.worst([0.05, 0.06], "≤ 2") == 0.06
    assert results_table.worst([0.06, 0.05], "≤ 2") == 0.06
    assert results_table.worst([0.21, -0.25], "≥ -0.2 and ≤ 0.2") == -0.25
    assert results_table.worst([-0.25, 0.21], "≥ -0.2 and ≤ 0.2") == -0.25


def test_table_corners_and_samples(tmp_path):
    status, out = make(tmp_path)
    assert status == 0
    assert cells(out, "sndr_fast")[-4:-1] == ["72.43", "72.96", "71.83"]
    assert "0.054" in cells(out, "dc_level_fast")
    assert "-0.25" in cells(out, "gain_error_pct")


@pytest.mark.parametrize("text", ["", "row,where\nsndr_fast,tt\n", "row,where,value,unit,netlist\nsndr_fast,tt,n/a,dB,x\n"])
def test_refuses_garbled(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    assert make(tmp_path, values)[0] == 1


def test_refuses_missing(tmp_path):
    assert make(tmp_path, tmp_path / "missing.csv")[0] == 1
