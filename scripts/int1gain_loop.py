#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# int1gain_loop.py   DC level of the loop with fitted first-integrator terms
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.bitstream import FULL_SCALE, MeasureError, dc_level, read_text  # noqa: E402

RESONATOR = {"quiet": 0.0005, "fast": 0.002}
A1, A2, B2 = 0.2, 0.4, 0.16
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")

# Figures of measure.int1gain that each model takes, by keyword
CLOCK_TERMS = {
    "ratio":      "gain_ratio_{mode}{reading}",
    "p0":         "p0_{mode}{reading}",
    "g":          "g_{mode}{reading}",
    "offset":     "offset_{mode}{reading}_mv",
    "input_gain": "input_gain_{mode}{reading}",
    "chop":       "chop_{mode}{reading}_uv",
}
SPLIT_TERMS = {key: "transfer_" + name for key, name in CLOCK_TERMS.items()}
SPLIT_TERMS.update({
    "hold_slope":    "hold_slope_{mode}",
    "hold_cubic":    "hold_cubic_{mode}",
    "hold_memory":   "hold_memory_{mode}",
    "hold_offset":   "hold_offset_{mode}_uv",
    "hold_chop":     "hold_chop_{mode}_uv",
})
INT2_TERMS = {
    "int2_p0":     "int2_p0_{mode}",
    "int2_a2":     "int2_a2_{mode}",
    "int2_b2":     "int2_b2_{mode}",
    "int2_offset": "int2_offset_{mode}_mv",
}
SCALE = {"offset": 1e-3, "chop": 1e-6, "hold_offset": 1e-6, "hold_chop": 1e-6, "int2_offset": 1e-3}


def loop_bits(clocks, dc, ratio=1.0, p0=1.0, g=0.002, offset=0.0, input_gain=A1, chop=0.0,
              hold_slope=0.0, hold_cubic=0.0, hold_memory=0.0, hold_offset=0.0, hold_chop=0.0,
              int2_p0=1.0, int2_a2=A2, int2_b2=B2, int2_offset=0.0):
    """Bits of the loop from the reset's release, with the first integrator's step

        x1 <- x1 + hold_slope x1 + hold_cubic x1^3 + hold_memory t[n-1] + hold_offset
              + hold_chop h[n]                                                         in p1
        t[n] = (p0 - 1) x1 + input_gain (u + offset) - (input_gain / ratio) VREF y[n]
               - g x2[n] + chop h[n]                                                    in p2

    in the operation order of tests/reference_loop.py. int2 takes x1 as it is
    at the end of p1, x2 <- int2_p0 x2 + int2_a2 x1 - int2_b2 VREF y + int2_offset.
    CH is low in the first clock after the release, where h = -1, and turns
    over every clock. With the hold terms at zero the p1 move vanishes and
    the step is that of whole clocks.
    """
    x1 = x2 = transfer = 0.0
    bits = np.empty(clocks, dtype=np.int8)
    for n in range(clocks):
        y = 1.0 if x2 >= 0.0 else -1.0
        h = 1.0 if n % 2 else -1.0
        bits[n] = y
        x1 += hold_slope * x1 + hold_cubic * x1 ** 3 + hold_memory * transfer + hold_offset + hold_chop * h
        transfer = ((p0 - 1) * x1 + input_gain * (dc + offset) - input_gain / ratio * FULL_SCALE * y
                    - g * x2 + chop * h)
        delta2 = (int2_p0 - 1) * x2 + int2_a2 * x1 - int2_b2 * FULL_SCALE * y + int2_offset
        x1 = x1 + transfer
        x2 = x2 + delta2
    return bits


def read_figures(path):
    """The "name = value" lines of a run log, later lines winning."""
    values = {}
    for line in read_text(path).splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def fitted_terms(values, model, mode, reading, int2=False):
    names = dict(CLOCK_TERMS if model == "clock" else SPLIT_TERMS)
    if int2:
        names.update(INT2_TERMS)
    suffix = "_p1" if reading == "p1" and model == "clock" else ""
    wanted = {key: name.format(mode=mode, reading=suffix) for key, name in names.items()}
    missing = [name for name in wanted.values() if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)}")
    return {key: values[name] * SCALE.get(key, 1.0) for key, name in wanted.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Predict the DC reading of the loop from the fitted terms of int1_gain.",
    )
    parser.add_argument("figures", help="output of measure.int1gain (the run.log of int1_gain)")
    parser.add_argument("--mode", choices=sorted(RESONATOR), required=True)
    parser.add_argument("--model", choices=["clock", "split"], default="clock",
                        help="whole-clock step, or p2 transfer and p1 move fitted apart")
    parser.add_argument("--reading", choices=["p2", "p1"], default="p1",
                        help="whole-clock fit of x1 read at the end of p2 or of p1")
    parser.add_argument("--int2", action="store_true", help="take int2's fitted terms in place of its design")
    parser.add_argument("--dc", type=float, default=0.3, help="differential input, V")
    parser.add_argument("--clocks", type=int, default=193, help="clocks after the reset's release")
    args = parser.parse_args(argv)

    try:
        terms = fitted_terms(read_figures(args.figures), args.model, args.mode, args.reading, args.int2)
        fitted = dc_level(loop_bits(args.clocks, args.dc, **terms))
        ideal = dc_level(loop_bits(args.clocks, args.dc, g=RESONATOR[args.mode]))
    except MeasureError as error:
        print(f"int1gain_loop: {args.figures}: {error}", file=sys.stderr)
        return 1

    print(f"level_{args.mode}_mv = {fitted * 1e3:.3f}")
    print(f"ideal_{args.mode}_mv = {ideal * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
