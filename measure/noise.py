# ------------------------------------------------------------------------------
# noise.py   input-referred sampled thermal noise from .noise runs
# ------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .bitstream import MeasureError, read_text

# Names of OSDI resistors hold spaces ("nr1_body thermal noise").
LINE     = re.compile(r"\s*((?:o|i)noise_total[^=]*?)\s*=\s*(\S+)\s*$")
COLORED  = re.compile(r"flicker|1overf|1/f")
OSR      = {"quiet": 128, "fast": 64}
A1       = 0.2
FS_QUIET = 1.28e6      # Hz
BAND     = 5e3         # Hz, quiet-mode band edge
HALF_K   = 1           # the OTA-alone records sit at fs/2 and at 31 fs/2
HIGH_K   = 31
POLE_SPAN = 100        # odd multiples are summed up to this many p2 poles


# ==============================================================================
# One noise record
# ==============================================================================

def read_record(path):
    """Return the output noise components of one ngspice noise2 print, as a list of (device, part, volts rms)."""
    path = Path(path)
    text = read_text(path)

    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not a noise total")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number} has no number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: line {number} holds {match[2]}")
        if match[1].startswith("onoise_total"):
            values.append((match[1], value))

    names = {name for name, _ in values}
    if "onoise_total" not in names:
        raise MeasureError(f"{path}: no onoise_total")

    # A component is a device total's name with one part after it.
    parts = []
    for name, value in values:
        head, _, part = name.rpartition("_")
        if head in names and head != "onoise_total":
            parts.append((head[len("onoise_total_"):], part, value))
    if not parts:
        raise MeasureError(f"{path}: no device components")
    return parts


class Record(list):
    """Components of a noise print, with its input and output totals as attributes."""


def read_totals(path):
    """Return the components of a noise2 print with its inoise_total and onoise_total."""
    record = Record(read_record(path))
    totals = {}
    for line in read_text(Path(path)).splitlines():
        match = LINE.fullmatch(line)
        if match and match[1] in ("inoise_total", "onoise_total"):
            totals[match[1]] = float(match[2])
    if "inoise_total" not in totals:
        raise MeasureError(f"{path}: no inoise_total")
    record.input, record.output = totals["inoise_total"], totals["onoise_total"]
    return record


def read_pole(path):
    """Read the p2 pole that the deck prints, 'p2_pole_hz = value'."""
    text = read_text(Path(path)).strip()
    match = re.fullmatch(r"p2_pole_hz\s*=\s*(\S+)", text)
    if not match:
        raise MeasureError(f"{path}: not a p2_pole_hz line")
    try:
        value = float(match[1])
    except ValueError:
        raise MeasureError(f"{path}: p2 pole is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{path}: p2 pole is {match[1]}")
    return value


def white_power(parts, device=None):
    """Sum of squares of the thermal and shot components, of one device pattern or of all."""
    pattern = re.compile(device) if device else None
    return sum(value ** 2 for name, part, value in parts
               if not COLORED.search(part) and (pattern is None or pattern.search(name)))


# ==============================================================================
# Input-referred figures
# ==============================================================================

def colored_power(parts):
    """Sum of squares of the flicker components."""
    return sum(value ** 2 for _, part, value in parts if COLORED.search(part))


def chopped_flicker_power(density, fs, band, pole, top=None):
    """In-band power of input noise chopped by (-1)^n and held at each p2 end.

    The held sample keeps the noise under the closed-loop p2 response, and the
    chopper shifts the aliased spectrum by fs/2, so every odd multiple k fs/2
    folds into the band with weight 1:

        P = sum over odd k of  integral from k fs/2 - B to k fs/2 + B  of
            S(f) / (1 + (f / fp)^2) df

    density is the one-sided input-referred density S(f) in V^2/Hz, a
    function of f; the sum stops at top (default POLE_SPAN poles).
    """
    if not (fs > 0 and 0 < band < fs / 2 and pole > 0):
        raise MeasureError("fs, band and pole must be positive, with the band below fs/2")
    top = POLE_SPAN * pole if top is None else top
    total = 0.0
    k = 1
    while k * fs / 2 + band <= top:
        f = np.linspace(k * fs / 2 - band, k * fs / 2 + band, 41)
        total += np.trapezoid(density(f) / (1 + (f / pole) ** 2), f)
        k += 2
    if k == 1:
        raise MeasureError("no odd multiple of fs/2 lies below the top of the sum")
    return float(total)


def band_density(parts, width):
    """Input-referred flicker density over a narrow band from an OTA-alone record, V^2/Hz."""
    flicker = colored_power(parts)
    if parts.output <= 0 or parts.input <= 0:
        raise MeasureError("record holds no noise")
    return flicker * (parts.input / parts.output) ** 2 / width


def input_referred(sample_parts, integrate_parts, osr):
    """In-band input-referred rms of one clock's sampled noise: both phases, spread over fs/2."""
    per_sample = white_power(sample_parts) + white_power(integrate_parts) / A1 ** 2
    return math.sqrt(per_sample / osr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        description="Print the input-referred thermal noise of the first integrator.",
    )
    parser.add_argument("--run", required=True,
                        help="run folder with noise_sample.txt, noise_quiet.txt, noise_fast.txt, "
                             "the OTA-alone records noise_amp_band.txt, noise_amp_half.txt, noise_amp_high.txt "
                             "and p2_pole.txt")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                        help="device group of the OTA whose share of the quiet p2 noise is printed")
    args = parser.parse_args(argv)

    try:
        groups = []
        for text in args.group:
            name, separator, pattern = text.partition("=")
            if not separator or not re.fullmatch(r"[a-z]\w*", name) or not pattern:
                raise MeasureError(f"--group {text} is not NAME=REGEX")
            groups.append((name, pattern))
        folder = Path(args.run)
        sample = read_record(folder / "noise_sample.txt")
        integrate = {mode: read_record(folder / f"noise_{mode}.txt") for mode in OSR}
        band = read_totals(folder / "noise_amp_band.txt")
        half = band_density(read_totals(folder / "noise_amp_half.txt"), 2 * BAND)
        high = band_density(read_totals(folder / "noise_amp_high.txt"), 2 * BAND)
        pole = read_pole(folder / "p2_pole.txt")
        if half <= 0 or high <= 0:
            raise MeasureError("the OTA-alone records hold no flicker")

        # Power law through the densities at fs/2 and 31 fs/2
        f_half, f_high = HALF_K * FS_QUIET / 2, HIGH_K * FS_QUIET / 2
        slope = math.log(half / high) / math.log(f_high / f_half)
        chopped = chopped_flicker_power(lambda f: half * (f_half / f) ** slope, FS_QUIET, BAND, pole)
        open_band = band_density(band, 1.0)
        shares = {}
        total = white_power(integrate["quiet"])
        for name, pattern in groups:
            if not any(re.search(pattern, device) for device, _, _ in integrate["quiet"]):
                raise MeasureError(f"group {name} matches no device")
            shares[name] = 100 * white_power(integrate["quiet"], pattern) / total
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for mode, osr in OSR.items():
        print(f"vin_{mode}_uvrms = {input_referred(sample, integrate[mode], osr) * 1e6:.3f}")
    print(f"sample_quiet_uvrms = {math.sqrt(white_power(sample) / OSR['quiet']) * 1e6:.3f}")
    print(f"flicker_quiet_uvrms = {math.sqrt(chopped) * 1e6:.3f}")
    print(f"flicker_open_uvrms = {math.sqrt(open_band) * 1e6:.3f}")
    print(f"flicker_half_nv = {math.sqrt(half) * 1e9:.3f}")
    print(f"flicker_slope = {slope:.3f}")
    print(f"p2_pole_mhz = {pole / 1e6:.3f}")
    for name, share in shares.items():
        print(f"share_{name}_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
