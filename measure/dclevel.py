# ------------------------------------------------------------------------------
# dclevel.py   DC levels of ngspice modulator runs
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

from .bitstream import MeasureError, dc_level, read_bits, read_wrdata, sample_bits

SPAN   = 1.2                                   # V, full-scale span for percent
INPUTS = {"0": 0.0, "p50": 0.3, "m50": -0.3}   # V differential
NAME   = re.compile(r"dclevel_(quiet|fast)_(0|p50|m50)\.txt")


def supply():
    text = os.environ.get("SIGNOFF_VDDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDDD is not set")
    try:
        vddd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDDD = {text} is not a number") from None
    if not 0 < vddd < 5:
        raise MeasureError(f"SIGNOFF_VDDD = {text} is not a supply voltage")
    return vddd


def measure_file(path, vddd, skip=0):
    """Return the DC level in volts and the number of valid decisions of one run, after skip clocks."""
    # Benches with several copies name their nodes clkq0, bitq0 and so on, so the
    # columns are taken in order and their names only checked.
    vectors = read_wrdata(path)
    names = list(vectors)
    if len(names) != 3 or "clk" not in names[1].lower() or "bit" not in names[2].lower():
        raise MeasureError(f"{path}: columns are {' '.join(names)}, not time, a clock and a bit")

    y, valid = sample_bits(vectors[names[0]], vectors[names[1]], vectors[names[2]], vddd)
    y, valid = y[skip:], valid[skip:]
    try:
        level = dc_level(y, valid)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return level, int(valid.sum())


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.dclevel",
        description="Print the DC level of every dclevel_MODE_LEVEL.txt in a run folder, "
                    "or of one model bitstream.",
    )
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--run", help="run folder of the bench")
    source.add_argument("--bits", help="model bitstream from the reset's release, one 0 or 1 per line")
    parser.add_argument("--skip", type=int, default=0, metavar="N",
                        help="clocks of reset at the start of each run, whose decisions are dropped")
    args = parser.parse_args(argv)

    if args.bits is not None:
        try:
            if args.skip != 0:
                raise MeasureError("--skip applies to ngspice runs, not to a model bitstream")
            level = dc_level(read_bits(args.bits))
        except MeasureError as error:
            print(f"dclevel: {error}", file=sys.stderr)
            return 1
        print(f"level_mv = {level * 1e3:.3f}")
        return 0

    try:
        if args.skip < 0:
            raise MeasureError(f"--skip {args.skip} is negative")
        vddd = supply()
        paths = sorted(Path(args.run).glob("dclevel_*.txt"))
        if not paths:
            raise MeasureError(f"no dclevel_*.txt in {args.run}")
        for path in paths:
            if not NAME.fullmatch(path.name):
                raise MeasureError(f"{path}: name is not dclevel_MODE_LEVEL.txt")

        # Every file is measured ahead of any printing, so a failed run prints no figure
        results = []
        for path in paths:
            mode, key = NAME.fullmatch(path.name).groups()
            level, valid = measure_file(path, vddd, args.skip)
            results.append((mode, key, level, valid))
    except MeasureError as error:
        print(f"dclevel: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    for mode, key, level, valid in results:
        print(f"level_{mode}_{key}_mv = {level * 1e3:.3f}")
        print(f"valid_{mode}_{key} = {valid}")
        worst = max(worst, abs(level - INPUTS[key]) / SPAN * 100)
    print(f"error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
