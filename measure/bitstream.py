# ------------------------------------------------------------------------------
# bitstream.py   waveform reading, bit sampling, DC level and SNDR
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np

FULL_SCALE     = 0.6     # V differential for a bit of +1
# The DC reading of the datasheet: the sinc3-weighted mean of 160 bits after
# 32 dropped, counted from the reset's release.
DISCARD        = 32      # bits dropped ahead of the DC window
BOXCAR         = 54
WINDOW         = 3 * BOXCAR - 2
DC_BITS        = DISCARD + WINDOW
HIGH_FRACTION  = 0.8
LOW_FRACTION   = 0.2
DC_BINS        = 3
SIGNAL_BINS    = 2       # each side of the tone


class MeasureError(ValueError):
    """Raised when an input cannot give a figure."""


# ==============================================================================
# ngspice waveforms
# ==============================================================================

def read_text(path):
    """Return a file's text, or raise MeasureError when it cannot be read."""
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    text = read_text(path)

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0][1].split()
    if names[0].lower() != "time" or len(names) < 2:
        raise MeasureError(f"{path}: first line is not a vector-name header")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in the header")

    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")

    return {name: data[:, column] for column, name in enumerate(names)}


# ==============================================================================
# Bit sampling
# ==============================================================================

def sample_bits(time, clk, bit, vddd):
    """Sample BIT at every falling CLK edge; return y in {+1, -1} (0 where invalid) and the validity mask."""
    time = np.asarray(time, dtype=float)
    clk = np.asarray(clk, dtype=float)
    bit = np.asarray(bit, dtype=float)
    if not (time.ndim == 1 and time.shape == clk.shape == bit.shape and len(time) >= 2):
        raise MeasureError("time, clk and bit must be equal-length vectors")
    if not vddd > 0:
        raise MeasureError(f"vddd must be positive, not {vddd}")

    # Falling crossings of the half-supply threshold, interpolated in time
    half = 0.5 * vddd
    above = clk >= half
    after = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    before = after - 1
    fraction = (half - clk[before]) / (clk[after] - clk[before])
    strobe = time[before] + fraction * (time[after] - time[before])

    level = np.interp(strobe, time, bit)
    high = level > HIGH_FRACTION * vddd
    low = level < LOW_FRACTION * vddd
    y = np.where(high, 1, np.where(low, -1, 0)).astype(np.int8)
    return y, high | low


def read_bits(path):
    """Read a model bitstream, one 0 or 1 per line, as +1 and -1."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    words = data.split()
    if not words:
        raise MeasureError(f"{path}: empty bitstream")
    if any(word not in (b"0", b"1") for word in words):
        raise MeasureError(f"{path}: bitstream holds something other than 0 and 1")
    return np.where(np.array(words) == b"1", 1, -1).astype(np.int8)


# ==============================================================================
# DC level
# ==============================================================================

def sinc3_weights():
    boxcar = np.ones(BOXCAR)
    weights = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    return weights / weights.sum()


def dc_level(y, valid=None):
    """Sinc3-weighted mean of bits 33 to 192, in volts."""
    y = np.asarray(y)
    if y.ndim != 1:
        raise MeasureError("bitstream must be a vector")
    if len(y) < DC_BITS:
        raise MeasureError(f"{len(y)} bits, at least {DC_BITS} needed")

    window = y[DISCARD:DC_BITS]
    good = np.isin(window, (-1, 1))
    if valid is not None:
        valid = np.asarray(valid, dtype=bool)
        if valid.shape != y.shape:
            raise MeasureError("validity mask does not match the bitstream")
        good &= valid[DISCARD:DC_BITS]
    if not good.all():
        first = DISCARD + int(np.argmin(good)) + 1
        raise MeasureError(f"bit {first} lies in the DC window and is invalid")

    return FULL_SCALE * float(np.dot(sinc3_weights(), window))


# ==============================================================================
# In-band SNDR
# ==============================================================================

def sndr(y, fs, band, fin):
    """In-band SNDR in dB of a bitstream holding a coherent tone at fin.

    A 2-D y holds one run in each row, and their spectra are averaged.
    """
    y = np.atleast_2d(np.asarray(y, dtype=float))
    count = y.shape[1]
    if y.ndim != 2 or count < 256:
        raise MeasureError("bitstream must hold at least 256 bits")
    if not 0 < band <= fs / 2:
        raise MeasureError(f"band {band} Hz is outside 0 to fs / 2")

    edge = int(band / fs * count)
    tone = int(round(fin / fs * count))
    if tone - SIGNAL_BINS < DC_BINS or tone + SIGNAL_BINS > edge:
        raise MeasureError(f"tone at {fin} Hz is too near DC or the band edge")

    # Periodic Hann window
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = (np.abs(np.fft.rfft(y * hann, axis=1)) ** 2).mean(axis=0)

    signal = power[tone - SIGNAL_BINS:tone + SIGNAL_BINS + 1].sum()
    noise = power[DC_BINS:edge + 1].sum() - signal
    if not noise > 0:
        raise MeasureError("no noise in band, so the SNDR is unbounded")
    return 10 * math.log10(signal / noise)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.bitstream",
        description="Print the in-band SNDR of model bitstreams, their spectra averaged.",
    )
    parser.add_argument("bits", nargs="+", help="bitstream files of equal length, one 0 or 1 per line")
    parser.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--band", type=float, required=True, help="band edge, Hz")
    parser.add_argument("--fin", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--name", default="sndr_db", help="figure name to print")
    args = parser.parse_args(argv)

    try:
        runs = [read_bits(path) for path in args.bits]
        if len({len(run) for run in runs}) != 1:
            raise MeasureError("bitstreams differ in length")
        figure = sndr(np.array(runs), args.fs, args.band, args.fin)
    except MeasureError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
