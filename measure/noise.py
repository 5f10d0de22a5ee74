# ------------------------------------------------------------------------------
# noise.py   input-referred sampled thermal noise from .noise runs
# ------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

from .bitstream import MeasureError, read_text

# Names of OSDI resistors hold spaces ("nr1_body thermal noise").
LINE     = re.compile(r"\s*((?:o|i)noise_total[^=]*?)\s*=\s*(\S+)\s*$")
COLORED  = re.compile(r"flicker|1overf|1/f")
OSR      = {"quiet": 128, "fast": 64}
A1       = 0.2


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
                        help="run folder with noise_sample.txt, noise_quiet.txt, noise_fast.txt and noise_band.txt")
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
        band = read_record(folder / "noise_band.txt")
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
    # Flicker is not sampled away: the band record already covers 10 Hz to 5 kHz.
    print(f"flicker_quiet_uvrms = {math.sqrt(colored_power(band)) / A1 * 1e6:.3f}")
    for name, share in shares.items():
        print(f"share_{name}_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
