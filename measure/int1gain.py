# ------------------------------------------------------------------------------
# int1gain.py   fit of the first integrator's step per clock
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from .bitstream import FULL_SCALE, HIGH_FRACTION, LOW_FRACTION, MeasureError, read_wrdata
from .dclevel import supply

MODES       = ("fast", "quiet")
COLUMNS     = ("time", "v(clk)", "v(ch)", "v(rst)", "v(y)", "x1", "u", "x2", "x2f")
VREF        = FULL_SCALE     # V differential
LEAD        = 1e-9           # s, reading ahead of a CLK edge
SETTLE      = 1              # clocks dropped after the reset's release
MIN_CLOCKS  = 40
P0_DESIGN   = 0.9999         # (A0 + 1) / (A0 + 1 + alpha) of the design


# ==============================================================================
# Clock samples
# ==============================================================================

def crossings(time, wave, level):
    """Times at which wave rises through level and falls through it, interpolated."""
    above = wave >= level
    edges = {}
    for name, start in (("rise", ~above[:-1] & above[1:]), ("fall", above[:-1] & ~above[1:])):
        after = np.nonzero(start)[0] + 1
        before = after - 1
        fraction = (level - wave[before]) / (wave[after] - wave[before])
        edges[name] = time[before] + fraction * (time[after] - time[before])
    return edges["rise"], edges["fall"]


def logic(values, vddd, what):
    """+1 and -1 for high and low levels, refusing any level in between."""
    high = values > HIGH_FRACTION * vddd
    low = values < LOW_FRACTION * vddd
    if not (high | low).all():
        raise MeasureError(f"{what} is between levels at a CLK edge")
    return np.where(high, 1, -1)


def clock_samples(vectors, vddd):
    """Per-clock samples of one record after the reset's release.

    Clock k runs from rising CLK edge k to rising edge k + 1, and p1 ends at
    its falling edge. x1_p2[k] is read at the end of the p2 ahead of clock k,
    x1_p1[k] at the end of p1 of clock k, and u, x2, y, the chopper phase and
    int2's free output x2f are those of clock k.
    """
    time = vectors["time"]
    rise, fall = crossings(time, vectors["v(clk)"], 0.5 * vddd)
    if len(rise) == 0 or len(fall) == 0:
        raise MeasureError("no CLK edges")

    # Pair every falling edge with the rising edge ahead of it
    fall = fall[fall > rise[0]]
    count = min(len(rise), len(fall))
    rise, fall = rise[:count], fall[:count]
    if np.any(fall <= rise) or np.any(rise[1:] <= fall[:-1]):
        raise MeasureError("CLK edges do not alternate")

    def at(name, when):
        return np.interp(when, time, vectors[name])

    held = logic(at("v(rst)", fall), vddd, "RST") > 0
    if held.all():
        raise MeasureError("RST never falls")
    if not held[0]:
        raise MeasureError("RST is low at the first clock")
    first = int(np.argmin(held)) + SETTLE

    return {
        "x1_p2": at("x1", rise[first:] - LEAD),
        "x1_p1": at("x1", fall[first:] - LEAD),
        "u":     at("u", fall[first:] - LEAD),
        "x2":    at("x2", fall[first:] - LEAD),
        "x2f":   at("x2f", fall[first:] - LEAD),
        "y":     logic(at("v(y)", fall[first:]), vddd, "Y"),
        "chop":  logic(at("v(ch)", fall[first:]), vddd, "CH"),
    }


# ==============================================================================
# Fits
# ==============================================================================

def regress(columns, target, least=MIN_CLOCKS):
    """Least-squares terms, their covariance and the rms residual."""
    design = np.column_stack(columns)
    count, width = design.shape
    if count < least:
        raise MeasureError(f"{count} clocks, at least {least} needed")
    terms, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < width:
        raise MeasureError("the schedule does not separate the terms")

    residual = target - design @ terms
    variance = residual @ residual / (count - width)
    covariance = variance * np.linalg.inv(design.T @ design)
    return terms, covariance, float(np.sqrt(np.mean(residual ** 2)))


def step_figures(terms, covariance, rms):
    """Figures of a step fit on x1, u, VREF y, x2, 1 and the chopper phase, each as (name, unit, value, error)."""
    c_x, c_u, c_y, c_g, c_0, c_h = terms
    if not (c_u > 0 and c_y < 0):
        raise MeasureError(f"input term {c_u:.4g} and DAC term {c_y:.4g} do not oppose")

    # Standard errors of the ratios by their first-order sensitivities
    def spread(*gradient):
        gradient = np.array(gradient + (0,) * (len(terms) - len(gradient)))
        return float(np.sqrt(gradient @ covariance @ gradient))

    return [
        ("gain_ratio", "",   c_u / -c_y,       spread(0, -1 / c_y, c_u / c_y ** 2)),
        ("p0",         "",   1 + c_x,          spread(1)),
        ("g",          "",   -c_g,             spread(0, 0, 0, 1)),
        ("input_gain", "",   c_u,              spread(0, 1)),
        ("offset",     "mv", c_0 / c_u * 1e3,  spread(0, -c_0 / c_u ** 2, 0, 0, 1 / c_u) * 1e3),
        ("chop",       "uv", c_h * 1e6,        spread(0, 0, 0, 0, 0, 1) * 1e6),
        ("residual",   "uv", rms * 1e6,        None),
    ]


def clock_fit(x1, samples):
    """Fit of x1[n+1] - x1[n] over whole clocks, x1 read at one point of the clock.

    The chopped offset and the chopper's charge injection alternate with CH,
    so the chopper phase is a term of its own.
    """
    count = len(x1) - 1
    u, x2, y, chop = (np.asarray(samples[name][:count], dtype=float) for name in ("u", "x2", "y", "chop"))
    columns = [x1[:-1], u, VREF * y, x2, np.ones(count), chop]
    return step_figures(*regress(columns, np.diff(x1)))


def split_fit(samples):
    """Separate fits of the charge transfer in p2 and of the change of x1 in p1.

    The transfer takes x1 from the end of p1 to the end of p2 and is linear
    in the inputs. The chopper turnover at the start of p1 can move x1 by a
    nonlinear function of its own value, by part of the last transfer and by
    a step that follows the chopper phase, so that change is fitted on x1,
    x1 cubed, the last transfer, 1 and the chopper phase.
    """
    held, sampled = samples["x1_p2"], samples["x1_p1"]
    count = len(held) - 1
    u, x2, y, chop = (np.asarray(samples[name][:count], dtype=float) for name in ("u", "x2", "y", "chop"))
    transfer = held[1:] - sampled[:count]
    columns = [sampled[:count], u, VREF * y, x2, np.ones(count), chop]
    figures = [(f"transfer_{name}", unit, value, error)
               for name, unit, value, error in step_figures(*regress(columns, transfer))]

    # p1 of clock k follows the transfer of clock k - 1
    level = held[1:count]
    change = sampled[1:count] - level
    columns = [level, level ** 3, transfer[:-1], np.ones(count - 1), chop[1:]]
    terms, covariance, rms = regress(columns, change, MIN_CLOCKS - 1)
    errors = np.sqrt(np.diag(covariance))
    figures += [
        ("hold_slope",    "",   terms[0],       errors[0]),
        ("hold_cubic",    "",   terms[1],       errors[1]),
        ("hold_memory",   "",   terms[2],       errors[2]),
        ("hold_offset",   "uv", terms[3] * 1e6, errors[3] * 1e6),
        ("hold_chop",     "uv", terms[4] * 1e6, errors[4] * 1e6),
        ("hold_residual", "uv", rms * 1e6,      None),
    ]
    return figures


def int2_fit(samples):
    """Fit of int2's step x2f[n+1] - x2f[n] on x2f, x1 at the end of p1, VREF y and 1."""
    x2f = samples["x2f"]
    count = len(x2f) - 1
    x1, y = (np.asarray(samples[name][:count], dtype=float) for name in ("x1_p1", "y"))
    terms, covariance, rms = regress([x2f[:-1], x1, VREF * y, np.ones(count)], np.diff(x2f))
    errors = np.sqrt(np.diag(covariance))
    return [
        ("int2_p0",       "",   1 + terms[0],   errors[0]),
        ("int2_a2",       "",   terms[1],       errors[1]),
        ("int2_b2",       "",   -terms[2],      errors[2]),
        ("int2_offset",   "mv", terms[3] * 1e3, errors[3] * 1e3),
        ("int2_residual", "uv", rms * 1e6,      None),
    ]


def measure_file(path, vddd):
    """Fits of one record: whole clocks read at the end of p2 and of p1, the split fit and int2."""
    vectors = read_wrdata(path)
    names = tuple(name.lower() for name in vectors)
    if names != COLUMNS:
        raise MeasureError(f"{path}: columns are {' '.join(names)}, not {' '.join(COLUMNS)}")

    try:
        samples = clock_samples(vectors, vddd)
        return {
            "p2":    clock_fit(samples["x1_p2"], samples),
            "p1":    clock_fit(samples["x1_p1"], samples),
            "split": split_fit(samples),
            "int2":  int2_fit(samples),
            "count": len(samples["x1_p2"]) - 1,
        }
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# ==============================================================================
# Command line
# ==============================================================================

def value_of(figures, wanted):
    return next(value for name, _, value, _ in figures if name == wanted)


def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.int1gain",
        description="Print the first integrator's input-to-DAC ratio, leak, resonator gain and offset of each mode.",
    )
    parser.add_argument("--run", required=True, help="run folder holding int1gain_fast.txt and int1gain_quiet.txt")
    args = parser.parse_args(argv)

    # Both modes are measured ahead of any printing, so a failed run prints no figure
    try:
        vddd = supply()
        results = {mode: measure_file(Path(args.run) / f"int1gain_{mode}.txt", vddd) for mode in MODES}
    except MeasureError as error:
        print(f"int1gain: {error}", file=sys.stderr)
        return 1

    for mode in MODES:
        print(f"clocks_{mode} = {results[mode]['count']}")
        for fit, suffix in (("p2", ""), ("p1", "_p1"), ("split", ""), ("int2", "")):
            for name, unit, value, error in results[mode][fit]:
                tail = f"_{unit}" if unit else ""
                print(f"{name}_{mode}{suffix}{tail} = {value:.6g}")
                if error is not None:
                    print(f"{name}_{mode}{suffix}_se{tail} = {error:.3g}")

    # Row figures from whole clocks read at the end of p1, the worse mode with
    # its sign. That is the value int2 samples, and by then the move that each
    # p2 step leaves to the p1 after it has happened as well.
    ratios = [value_of(results[mode]["p1"], "gain_ratio") for mode in MODES]
    leaks = [value_of(results[mode]["p1"], "p0") for mode in MODES]
    print(f"gain_error_pct = {worst([100 * (ratio - 1) for ratio in ratios]):.4f}")
    print(f"leak_error = {worst([p0 - P0_DESIGN for p0 in leaks]):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
