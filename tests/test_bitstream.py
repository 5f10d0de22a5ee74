# ------------------------------------------------------------------------------
# test_bitstream.py   known answers of the bitstream measurements
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from measure.bitstream import (
    MeasureError,
    dc_level,
    read_bits,
    read_wrdata,
    sample_bits,
    sinc3_weights,
    sndr,
)

CASES = Path(__file__).resolve().parent / "cases"


# Number of ways three integers in 0..53 add up to m, over 54^3
def sinc3_weight(m):
    count = math.comb(m + 2, 2)
    if m >= 54:
        count -= 3 * math.comb(m - 52, 2)
    if m >= 108:
        count += 3 * math.comb(m - 106, 2)
    return count / 54 ** 3


# ==============================================================================
# Waveform files
# ==============================================================================

def test_read_wrdata_columns():
    vectors = read_wrdata(CASES / "wrdata_good.txt")
    assert list(vectors) == ["time", "v(clk)", "v(bit)"]
    assert vectors["time"][-1] == pytest.approx(390.1e-9)
    assert list(vectors["v(clk)"]) == [0.0, 1.2, 1.2, 0.0]


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_header.txt",
    "wrdata_garbled.txt",
    "wrdata_short_row.txt",
    "wrdata_nan.txt",
])
def test_read_wrdata_refuses(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_read_bits_refuses_garbled_and_missing():
    with pytest.raises(MeasureError):
        read_bits(CASES / "bits_garbled.txt")
    with pytest.raises(MeasureError):
        read_bits(CASES / "bits_missing.txt")


def test_read_bits_signs(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(read_bits(path)) == [1, -1, -1, 1]


# ==============================================================================
# Sampling at the falling CLK edge
# ==============================================================================

def test_sample_bits_falling_edge(tmp_path, write_wrdata):
    decisions = [1, -1, -1, 1, -1, 1, 1, 1, -1]
    levels = [1.2 if d > 0 else 0.0 for d in decisions]
    vectors = read_wrdata(write_wrdata(tmp_path / "run.txt", levels))
    y, valid = sample_bits(vectors["time"], vectors["v(clk)"], vectors["v(bit)"], 1.2)

    # A rising-edge strobe would return the decisions one clock late
    assert list(y) == decisions
    assert valid.all()


def test_sample_bits_thresholds(tmp_path, write_wrdata):
    levels = [1.0, 0.9, 0.2, 0.3, 0.6]
    vectors = read_wrdata(write_wrdata(tmp_path / "run.txt", levels))
    y, valid = sample_bits(vectors["time"], vectors["v(clk)"], vectors["v(bit)"], 1.2)
    assert list(y) == [1, 0, -1, 0, 0]
    assert list(valid) == [True, False, True, False, False]


def test_sample_bits_scales_with_supply(tmp_path, write_wrdata):
    levels = [0.9, 0.1]
    vectors = read_wrdata(write_wrdata(tmp_path / "run.txt", levels, vddd=1.08))
    y, valid = sample_bits(vectors["time"], vectors["v(clk)"], vectors["v(bit)"], 1.08)
    assert list(y) == [1, -1]

    # The same record judged against a 1.32 V supply leaves 0.9 V undecided
    y, valid = sample_bits(vectors["time"], vectors["v(clk)"], vectors["v(bit)"], 1.32)
    assert list(valid) == [False, True]


# ==============================================================================
# DC level
# ==============================================================================

def test_sinc3_weights():
    weights = sinc3_weights()
    assert len(weights) == 160
    expected = [sinc3_weight(m) for m in range(160)]
    assert weights == pytest.approx(expected, abs=1e-15)
    assert weights.max() == pytest.approx(2187 / 157464)


def test_dc_level_full_scale():
    assert dc_level(np.ones(192, dtype=int)) == pytest.approx(0.6)
    assert dc_level(-np.ones(192, dtype=int)) == pytest.approx(-0.6)


def test_dc_level_window_is_bits_33_to_192():
    y = -np.ones(400, dtype=int)
    y[32:192] = 1
    assert dc_level(y) == pytest.approx(0.6, abs=1e-12)


def test_dc_level_weighting():
    y = np.ones(192, dtype=int)
    y[32:32 + 54] = -1
    expected = 0.6 * (1 - 2 * math.comb(56, 3) / 54 ** 3)
    assert dc_level(y) == pytest.approx(expected, abs=1e-12)

    y = np.ones(192, dtype=int)
    y[32 + 79] = -1
    assert dc_level(y) == pytest.approx(0.6 * (1 - 2 * 2187 / 157464), abs=1e-12)


def test_dc_level_needs_192_bits():
    with pytest.raises(MeasureError):
        dc_level(np.ones(191, dtype=int))


def test_dc_level_refuses_invalid_window_bit():
    y = np.ones(300, dtype=int)
    valid = np.ones(300, dtype=bool)
    valid[150] = False
    with pytest.raises(MeasureError, match="bit 151"):
        dc_level(y, valid)

    y[32] = 0
    with pytest.raises(MeasureError, match="bit 33"):
        dc_level(y)


def test_dc_level_ignores_invalid_bits_outside_window():
    y = np.ones(300, dtype=int)
    valid = np.ones(300, dtype=bool)
    y[[0, 31, 192, 250]] = 0
    valid[[0, 31, 192, 250]] = False
    assert dc_level(y, valid) == pytest.approx(0.6)


# ==============================================================================
# SNDR
# ==============================================================================

COUNT = 8192
FS = 1.0e6
BAND = FS / 64
N = np.arange(COUNT)


def tone(bin_number, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_number * N / COUNT + 0.3)


def test_sndr_two_tones():
    signal = tone(21, 1.0)
    assert sndr(signal + tone(47, 0.01), FS, BAND, 21 * FS / COUNT) == pytest.approx(40.0, abs=0.01)
    assert sndr(signal + tone(47, 0.02), FS, BAND, 21 * FS / COUNT) == pytest.approx(33.98, abs=0.01)


def test_sndr_ignores_dc_and_out_of_band():
    y = tone(21, 1.0) + tone(47, 0.01) + 0.5 + tone(400, 1.0)
    assert sndr(y, FS, BAND, 21 * FS / COUNT) == pytest.approx(40.0, abs=0.01)


def test_sndr_averages_runs():
    runs = np.array([tone(21, 1.0) + tone(47, 0.01), tone(21, 1.0) + tone(47, 0.02)])
    expected = 10 * math.log10(1.0 / ((0.01 ** 2 + 0.02 ** 2) / 2))
    assert sndr(runs, FS, BAND, 21 * FS / COUNT) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("fin", [1 * FS / COUNT, 200 * FS / COUNT])
def test_sndr_refuses_tone_out_of_band(fin):
    with pytest.raises(MeasureError):
        sndr(tone(21, 1.0), FS, BAND, fin)


def test_sndr_refuses_silent_input():
    with pytest.raises(MeasureError):
        sndr(np.zeros(COUNT), FS, BAND, 21 * FS / COUNT)
