# ------------------------------------------------------------------------------
# test_dclevel.py   DC-level post-processing of ngspice runs
# ------------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import dclevel

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDDD = 1.2

# Window bits 33 to 86 at -1 and the rest at +1
FIRST_BOXCAR_LEVEL = 0.6 * (1 - 2 * math.comb(56, 3) / 54 ** 3)


def decisions(count=220, low_window_bits=0):
    values = [1] * count
    for k in range(32, 32 + low_window_bits):
        values[k] = -1
    return values


def write_run(write_wrdata, folder, name, values):
    levels = [VDDD if value > 0 else 0.0 if value < 0 else 0.5 * VDDD for value in values]
    return write_wrdata(folder / f"dclevel_{name}.txt", levels, vddd=VDDD)


def run(folder, monkeypatch, capsys, vddd=str(VDDD), skip=None):
    if vddd is None:
        monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDDD", vddd)
    extra = [] if skip is None else ["--skip", str(skip)]
    status = dclevel.main(["--run", str(folder)] + extra)
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, figures, output.err


# ==============================================================================
# Figures
# ==============================================================================

def test_levels_and_error(tmp_path, write_wrdata, monkeypatch, capsys):
    write_run(write_wrdata, tmp_path, "quiet_p50", decisions())
    write_run(write_wrdata, tmp_path, "fast_m50", [-value for value in decisions()])
    status, figures, _ = run(tmp_path, monkeypatch, capsys)

    assert status == 0
    assert float(figures["level_quiet_p50_mv"]) == pytest.approx(600.0, abs=1e-3)
    assert float(figures["level_fast_m50_mv"]) == pytest.approx(-600.0, abs=1e-3)
    assert figures["valid_quiet_p50"] == "220"
    assert float(figures["error_pct"]) == pytest.approx(25.0, abs=1e-4)


@pytest.mark.parametrize("order", ["quiet_worse", "fast_worse"])
def test_error_is_worst_of_files(tmp_path, write_wrdata, monkeypatch, capsys, order):
    # quiet_0 reads FIRST_BOXCAR_LEVEL (error 32.4%), fast_p50 reads 0.6 V (error 25%)
    worse, better = ("quiet_0", "fast_p50") if order == "quiet_worse" else ("fast_0", "quiet_p50")
    write_run(write_wrdata, tmp_path, worse, decisions(low_window_bits=54))
    write_run(write_wrdata, tmp_path, better, decisions())
    status, figures, _ = run(tmp_path, monkeypatch, capsys)

    assert status == 0
    assert float(figures[f"level_{worse}_mv"]) == pytest.approx(FIRST_BOXCAR_LEVEL * 1e3, abs=1e-3)
    assert float(figures["error_pct"]) == pytest.approx(FIRST_BOXCAR_LEVEL / 1.2 * 100, abs=1e-4)


def test_skip_drops_reset_clocks(tmp_path, write_wrdata, monkeypatch, capsys):
    # Eight preset ones, then the decisions of the earlier cases: the window
    # moves by eight, so it reads FIRST_BOXCAR_LEVEL only with --skip 8.
    write_run(write_wrdata, tmp_path, "quiet_0", [1] * 8 + decisions(low_window_bits=54))
    status, figures, _ = run(tmp_path, monkeypatch, capsys, skip=8)
    assert status == 0
    assert float(figures["level_quiet_0_mv"]) == pytest.approx(FIRST_BOXCAR_LEVEL * 1e3, abs=1e-3)
    assert figures["valid_quiet_0"] == "220"

    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["level_quiet_0_mv"]) != pytest.approx(FIRST_BOXCAR_LEVEL * 1e3, abs=1.0)


def test_refuses_negative_skip(tmp_path, write_wrdata, monkeypatch, capsys):
    write_run(write_wrdata, tmp_path, "quiet_0", decisions())
    status, _, error = run(tmp_path, monkeypatch, capsys, skip=-1)
    assert status == 1
    assert "negative" in error


def test_invalid_bit_outside_window_counts(tmp_path, write_wrdata, monkeypatch, capsys):
    values = decisions()
    values[210] = 0
    write_run(write_wrdata, tmp_path, "quiet_0", values)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["valid_quiet_0"] == "219"


def test_command_line(tmp_path, write_wrdata):
    write_run(write_wrdata, tmp_path, "fast_p50", decisions())
    result = subprocess.run(
        [sys.executable, "-m", "measure.dclevel", "--run", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, env={"SIGNOFF_VDDD": "1.2", "PATH": "/usr/bin:/bin"},
    )
    assert result.returncode == 0, result.stderr
    assert "error_pct = 25.0000" in result.stdout


# ==============================================================================
# Refusals, which print no figure
# ==============================================================================

def refused(folder, monkeypatch, capsys, vddd=str(VDDD)):
    status, figures, error = run(folder, monkeypatch, capsys, vddd)
    assert status != 0
    assert figures == {}
    assert error.startswith("dclevel: ")
    return error


def test_refuses_missing_supply(tmp_path, write_wrdata, monkeypatch, capsys):
    write_run(write_wrdata, tmp_path, "quiet_0", decisions())
    assert "SIGNOFF_VDDD" in refused(tmp_path, monkeypatch, capsys, vddd=None)


def test_refuses_empty_folder(tmp_path, monkeypatch, capsys):
    refused(tmp_path, monkeypatch, capsys)


def test_refuses_missing_folder(tmp_path, monkeypatch, capsys):
    refused(tmp_path / "absent", monkeypatch, capsys)


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_empty.txt", "wrdata_short_row.txt"])
def test_refuses_garbled_file(tmp_path, write_wrdata, monkeypatch, capsys, case):
    write_run(write_wrdata, tmp_path, "quiet_p50", decisions())
    shutil.copy(CASES / case, tmp_path / "dclevel_fast_p50.txt")
    assert "dclevel_fast_p50.txt" in refused(tmp_path, monkeypatch, capsys)


def test_refuses_short_run(tmp_path, write_wrdata, monkeypatch, capsys):
    write_run(write_wrdata, tmp_path, "quiet_0", decisions(count=191))
    assert "192" in refused(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("bit", [33, 192])
def test_refuses_invalid_window_bit(tmp_path, write_wrdata, monkeypatch, capsys, bit):
    values = decisions()
    values[bit - 1] = 0
    write_run(write_wrdata, tmp_path, "fast_m50", values)
    assert f"bit {bit}" in refused(tmp_path, monkeypatch, capsys)


def test_refuses_unknown_name(tmp_path, write_wrdata, monkeypatch, capsys):
    write_run(write_wrdata, tmp_path, "quiet_0", decisions())
    write_run(write_wrdata, tmp_path, "slow_p50", decisions())
    refused(tmp_path, monkeypatch, capsys)


# ==============================================================================
# Column order
# ==============================================================================

def test_copy_names_are_read_by_position(tmp_path, write_wrdata, monkeypatch, capsys):
    path = write_run(write_wrdata, tmp_path, "quiet_m50", [-value for value in decisions()])
    path.write_text(path.read_text().replace("v(clk)", "v(clkq5)").replace("v(bit)", "v(bitq5)", 1))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)

    assert status == 0
    assert float(figures["level_quiet_m50_mv"]) == pytest.approx(-600.0, abs=1e-3)


def test_refuses_swapped_columns(tmp_path, write_wrdata, monkeypatch, capsys):
    path = write_run(write_wrdata, tmp_path, "fast_0", decisions())
    path.write_text(path.read_text().replace("v(clk)", "v(tmp)").replace("v(bit)", "v(clk)", 1).replace("v(tmp)", "v(bit)"))
    status, figures, error = run(tmp_path, monkeypatch, capsys)

    assert status != 0
    assert figures == {}
    assert "columns" in error


# ==============================================================================
# Model bitstreams
# ==============================================================================

def write_bits(path, values):
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in values))
    return path


def test_model_bits_level(tmp_path, capsys):
    bits = write_bits(tmp_path / "model.bits", decisions(193, low_window_bits=54))
    assert dclevel.main(["--bits", str(bits)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["level_mv"]) == pytest.approx(FIRST_BOXCAR_LEVEL * 1e3, abs=1e-3)


@pytest.mark.parametrize("low", [0, 54])
def test_model_bits_sign(tmp_path, capsys, low):
    values = [-value for value in decisions(193, low_window_bits=low)]
    bits = write_bits(tmp_path / "model.bits", values)
    assert dclevel.main(["--bits", str(bits)]) == 0
    level = float(capsys.readouterr().out.split(" = ")[1])
    expected = -0.6e3 if low == 0 else -FIRST_BOXCAR_LEVEL * 1e3
    assert level == pytest.approx(expected, abs=1e-3)


def test_model_bits_refuses_short_and_garbled(tmp_path, capsys):
    short = write_bits(tmp_path / "short.bits", decisions(150))
    assert dclevel.main(["--bits", str(short)]) == 1
    assert dclevel.main(["--bits", str(CASES / "bits_garbled.txt")]) == 1
    assert dclevel.main(["--bits", str(tmp_path / "missing.bits")]) == 1
    assert "dclevel:" in capsys.readouterr().err


def test_model_bits_refuses_skip(tmp_path, capsys):
    bits = write_bits(tmp_path / "model.bits", decisions(193))
    assert dclevel.main(["--bits", str(bits), "--skip", "24"]) == 1
