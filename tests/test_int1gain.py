# ------------------------------------------------------------------------------
# test_int1gain.py   fit of the first integrator's step per clock
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import int1gain
from reference_loop import ideal_loop

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDDD = 1.2
VREF = 0.6
RESET = 6

sys.path.insert(0, str(ROOT / "scripts"))
import int1gain_loop  # noqa: E402

# u (V), x2 (V) and y of the bench's schedule
SCHEDULE = [
    (0.3, 0.2, "01110111"), (0.3, -0.2, "01011111"), (0.0, 0.2, "0011"), (0.0, -0.2, "1100"),
    (-0.3, -0.2, "10001000"), (-0.3, 0.2, "10100000"), (0.0, -0.2, "1100"), (0.0, 0.2, "0011"),
]

FAST  = {"p0": 1.012,  "ratio": 1.009, "g": 0.002,  "offset": 0.4e-3,  "chop": 180e-6}
QUIET = {"p0": 0.9995, "ratio": 0.996, "g": 0.0005, "offset": -0.2e-3, "chop": -60e-6}
INT2  = {"p0": 0.998,  "a2": 0.41,    "b2": 0.155,  "offset": 0.3e-3}


# ==============================================================================
# Synthetic records
# ==============================================================================

def schedule(clocks=None):
    steps = [(u, x2, 1 if bit == "1" else -1) for u, x2, bits in SCHEDULE for bit in bits]
    return steps if clocks is None else steps[:clocks]


def write_record(path, p0, ratio, g, offset, chop, input_gain=0.2, clocks=None, noise=0.0, hold=(0, 0, 0, 0, 0),
                 release=True, columns=int1gain.COLUMNS):
    """Write an ngspice-style record whose x1 follows the step equation exactly.

    Every clock rises at k T and falls at (k + 0.5) T. The step is taken in
    p2, and in p1 x1 moves by the slope, cubic, memory, offset and chopper
    terms of hold, as after the chopper turnover. RESET clocks of reset come
    first, then SETTLE idle clocks, then the schedule.
    """
    slope, cubic, memory, constant, turnover = hold
    period = 1e-6
    steps = [(0.0, 0.0, 1)] * (RESET + int1gain.SETTLE) + schedule(clocks) + [(0.0, 0.0, 1)]
    rng = np.random.default_rng(7)

    x1 = transfer = free = 0.0
    rows = []
    for k, (u, x2, y) in enumerate(steps):
        held = k < RESET or not release
        after_p1 = x1
        if held:
            after = 0.0
        elif k < RESET + int1gain.SETTLE:
            after = after_p1
        else:
            after_p1 += slope * x1 + cubic * x1 ** 3 + memory * transfer + constant
            after_p1 += turnover * (1 if k % 2 else -1)
            after = p0 * after_p1 + input_gain * (u + offset) - input_gain / ratio * VREF * y - g * x2
            after += chop * (1 if k % 2 else -1) + noise * rng.standard_normal()
            transfer = after - after_p1
        free_next = INT2["p0"] * free + INT2["a2"] * after_p1 - INT2["b2"] * VREF * y + INT2["offset"]
        ch = VDDD if k % 2 else 0.0
        level = VDDD if y > 0 else 0.0
        rst = VDDD if held else 0.0
        start = k * period
        # x1 changes after each CLK edge, the inputs late in p2
        for fraction, clk, value in ((0.00, 0.0, x1), (0.01, VDDD, x1), (0.02, VDDD, after_p1),
                                     (0.50, VDDD, after_p1), (0.51, 0.0, after_p1), (0.60, 0.0, after),
                                     (0.90, 0.0, after)):
            rows.append((start + fraction * period, clk, ch, rst, level, value, u, x2,
                         free_next if fraction >= 0.6 else free))
        x1, free = after, free_next

    header = " " + "  ".join(f"{name:<15}" for name in columns) + "\n"
    body = "".join(" " + "  ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    path.write_text(header + body)
    return path


def write_run(folder, fast=FAST, quiet=QUIET, **options):
    write_record(folder / "int1gain_fast.txt", **fast, **options)
    write_record(folder / "int1gain_quiet.txt", **quiet, **options)


def run(folder, monkeypatch, capsys, vddd=str(VDDD)):
    if vddd is None:
        monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDDD", vddd)
    status = int1gain.main(["--run", str(folder)])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    return status, figures, output.err


# ==============================================================================
# Known terms
# ==============================================================================

def test_terms_come_back(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0

    for mode, terms in (("fast", FAST), ("quiet", QUIET)):
        for suffix in ("", "_p1"):
            assert figures[f"gain_ratio_{mode}{suffix}"] == pytest.approx(terms["ratio"], abs=1e-6)
            assert figures[f"p0_{mode}{suffix}"] == pytest.approx(terms["p0"], abs=1e-6)
            assert figures[f"g_{mode}{suffix}"] == pytest.approx(terms["g"], abs=1e-7)
            assert figures[f"offset_{mode}{suffix}_mv"] == pytest.approx(terms["offset"] * 1e3, abs=1e-4)
            assert figures[f"chop_{mode}{suffix}_uv"] == pytest.approx(terms["chop"] * 1e6, abs=0.01)
            assert figures[f"input_gain_{mode}{suffix}"] == pytest.approx(0.2, abs=1e-6)
            assert figures[f"residual_{mode}{suffix}_uv"] < 0.01
        assert figures[f"clocks_{mode}"] == 48


def test_row_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(0.9, abs=1e-4)
    assert figures["leak_error"] == pytest.approx(1.012 - 0.9999, abs=1e-6)


def test_loss_in_p1_shows_in_p1_reading(tmp_path, monkeypatch, capsys):
    # A 1% loss in every p1 is a leak of 0.99 in both readings, and scales
    # the input gain of the end-of-p1 reading alone.
    terms = dict(FAST, p0=1.0)
    write_run(tmp_path, fast=terms, quiet=terms, hold=(-0.01, 0, 0, 0, 0))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["p0_fast"] == pytest.approx(0.99, abs=1e-6)
    assert figures["p0_fast_p1"] == pytest.approx(0.99, abs=1e-6)
    assert figures["input_gain_fast"] == pytest.approx(0.2, abs=1e-6)
    assert figures["input_gain_fast_p1"] == pytest.approx(0.198, abs=1e-6)
    assert figures["gain_ratio_fast_p1"] == pytest.approx(terms["ratio"], abs=1e-6)


def test_rows_read_the_end_of_p1(tmp_path, monkeypatch, capsys):
    # 0.3% of each p2 step still comes in during the p1 after it. Read at the
    # end of p1 a clock is x1 <- (1 + m) (p0 x1 + step) - m x1, so the ratio
    # stays and P0 becomes p0 + m (p0 - 1); read at the end of p2 it is not
    # a one-clock map at all.
    memory = 0.003
    write_run(tmp_path, hold=(0, 0, memory, 0, 0))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    p0 = FAST["p0"] + memory * (FAST["p0"] - 1)
    assert figures["gain_ratio_fast_p1"] == pytest.approx(FAST["ratio"], abs=1e-6)
    assert figures["p0_fast_p1"] == pytest.approx(p0, abs=1e-5)
    assert figures["residual_fast_p1_uv"] < 0.01
    assert figures["residual_fast_uv"] > 1
    assert figures["gain_error_pct"] == pytest.approx(0.9, abs=1e-4)
    assert figures["leak_error"] == pytest.approx(p0 - 0.9999, abs=1e-6)


def test_split_fit_separates_the_phases(tmp_path, monkeypatch, capsys):
    hold = (0.018, -0.07, -0.002, 100e-6, -150e-6)
    write_run(tmp_path, hold=hold)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0

    for mode, terms in (("fast", FAST), ("quiet", QUIET)):
        assert figures[f"transfer_gain_ratio_{mode}"] == pytest.approx(terms["ratio"], abs=1e-6)
        assert figures[f"transfer_p0_{mode}"] == pytest.approx(terms["p0"], abs=1e-6)
        assert figures[f"transfer_g_{mode}"] == pytest.approx(terms["g"], abs=1e-7)
        assert figures[f"transfer_chop_{mode}_uv"] == pytest.approx(terms["chop"] * 1e6, abs=0.01)
        assert figures[f"hold_slope_{mode}"] == pytest.approx(hold[0], abs=1e-6)
        assert figures[f"hold_cubic_{mode}"] == pytest.approx(hold[1], abs=1e-5)
        assert figures[f"hold_memory_{mode}"] == pytest.approx(hold[2], abs=1e-6)
        assert figures[f"hold_offset_{mode}_uv"] == pytest.approx(hold[3] * 1e6, abs=0.01)
        assert figures[f"hold_chop_{mode}_uv"] == pytest.approx(hold[4] * 1e6, abs=0.01)

    assert figures["int2_p0_fast"] == pytest.approx(INT2["p0"], abs=1e-6)
    assert figures["int2_a2_fast"] == pytest.approx(INT2["a2"], abs=1e-6)
    assert figures["int2_b2_quiet"] == pytest.approx(INT2["b2"], abs=1e-6)
    assert figures["int2_offset_quiet_mv"] == pytest.approx(INT2["offset"] * 1e3, abs=1e-4)

    # Whole clocks cannot follow the cubic, which leaves a residual
    assert figures["residual_fast_uv"] > 10


def test_standard_errors_cover_noise(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, noise=50e-6)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert 30 < figures["residual_fast_uv"] < 70
    for name, value in (("gain_ratio_fast", FAST["ratio"]), ("p0_fast", FAST["p0"]), ("g_fast", FAST["g"])):
        error = figures[f"{name}_se"]
        assert 0 < error < 5e-4
        assert abs(figures[name] - value) < 4 * error


@pytest.mark.parametrize("order", ["fast_worse", "quiet_worse"])
def test_worst_mode_keeps_sign(tmp_path, monkeypatch, capsys, order):
    worse = dict(FAST, ratio=0.991, p0=0.9979)
    better = dict(QUIET, ratio=1.005, p0=1.0009)
    fast, quiet = (worse, better) if order == "fast_worse" else (better, worse)
    write_run(tmp_path, fast=fast, quiet=quiet)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(-0.9, abs=1e-4)
    assert figures["leak_error"] == pytest.approx(-0.002, abs=1e-6)


def test_command_line(tmp_path):
    write_run(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "measure.int1gain", "--run", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, env={"SIGNOFF_VDDD": "1.2", "PATH": "/usr/bin:/bin"},
    )
    assert result.returncode == 0, result.stderr
    assert "gain_error_pct = 0.9000" in result.stdout


# ==============================================================================
# Refusals, which print no figure
# ==============================================================================

def refused(folder, monkeypatch, capsys, vddd=str(VDDD)):
    status, figures, error = run(folder, monkeypatch, capsys, vddd)
    assert status != 0
    assert figures == {}
    assert error.startswith("int1gain: ")
    return error


def test_refuses_missing_mode(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "int1gain_fast.txt", **FAST)
    assert "int1gain_quiet.txt" in refused(tmp_path, monkeypatch, capsys)


def test_refuses_missing_supply(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    assert "SIGNOFF_VDDD" in refused(tmp_path, monkeypatch, capsys, vddd=None)


@pytest.mark.parametrize("case", ["int1gain_garbled.txt", "wrdata_good.txt", "wrdata_empty.txt"])
def test_refuses_garbled_record(tmp_path, monkeypatch, capsys, case):
    write_run(tmp_path)
    shutil.copy(CASES / case, tmp_path / "int1gain_quiet.txt")
    assert "int1gain_quiet.txt" in refused(tmp_path, monkeypatch, capsys)


def test_refuses_short_record(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_record(tmp_path / "int1gain_fast.txt", **FAST, clocks=int1gain.MIN_CLOCKS - 1)
    assert f"at least {int1gain.MIN_CLOCKS}" in refused(tmp_path, monkeypatch, capsys)


def test_refuses_record_without_release(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_record(tmp_path / "int1gain_fast.txt", **FAST, release=False)
    assert "RST" in refused(tmp_path, monkeypatch, capsys)


def test_refuses_swapped_columns(tmp_path, monkeypatch, capsys):
    columns = list(int1gain.COLUMNS)
    columns[5], columns[6] = columns[6], columns[5]
    write_run(tmp_path)
    write_record(tmp_path / "int1gain_fast.txt", **FAST, columns=columns)
    assert "columns" in refused(tmp_path, monkeypatch, capsys)


# ==============================================================================
# Loop with the fitted terms
# ==============================================================================

@pytest.mark.parametrize("mode", ["fast", "quiet"])
def test_loop_with_design_terms_is_reference_loop(mode):
    g = int1gain_loop.RESONATOR[mode]
    bits, _, _ = ideal_loop(mode, 193, dc=0.3)
    assert np.array_equal(int1gain_loop.loop_bits(193, 0.3, g=g), bits)


def test_loop_level_follows_ratio():
    # The DC level scales with the input-to-DAC ratio, so 1.01 reads about 3 mV high at 0.3 V
    design = int1gain_loop.dc_level(int1gain_loop.loop_bits(193, 0.3))
    high = int1gain_loop.dc_level(int1gain_loop.loop_bits(193, 0.3, ratio=1.01))
    assert high - design == pytest.approx(3e-3, abs=1e-3)


def test_loop_reads_fitted_terms(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, hold=(0.018, -0.07, -0.002, 100e-6, -150e-6))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    assert int1gain.main(["--run", str(tmp_path)]) == 0
    log = tmp_path / "run.log"
    log.write_text(capsys.readouterr().out)

    levels = {}
    for options in ([], ["--model", "split"], ["--model", "split", "--int2"]):
        assert int1gain_loop.main([str(log), "--mode", "fast", *options]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        levels[" ".join(options)] = float(figures["level_fast_mv"])
        assert float(figures["ideal_fast_mv"]) == pytest.approx(299.588, abs=1e-3)
    assert all(level > 302 for level in levels.values())


def test_loop_refuses_missing_terms(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("gain_ratio_fast = 1.0\n")
    assert int1gain_loop.main([str(log), "--mode", "fast"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "p0_fast_p1" in output.err
