#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   datasheet plots from the model and the noise bench
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.bitstream import FULL_SCALE, MeasureError, dc_level, read_bits, sndr  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CLOCKS     = 65536
DC_CLOCKS  = 193
SPAN       = 1.2      # V, full-scale span for percent
SEED       = 1
SIZE       = (6.4, 4.0)
DPI        = 100

#         fs        OSR  bin
MODES = {
    "quiet": (1.28e6, 128, 47),
    "fast":  (5.12e6, 64,  97),
}
COLORS = {"quiet": "tab:blue", "fast": "tab:orange"}
LEVELS = sorted(set(range(-80, 1, 5)) | {-3, -1})


class PlotError(RuntimeError):
    """Raised when an input is missing or a run fails."""


# ==============================================================================
# Model runs
# ==============================================================================

class Model:
    def __init__(self, binary, params, folder):
        self.binary = binary
        self.params = params
        self.folder = folder
        self.count = 0

    def bits(self, mode, *settings, ideal=False):
        """Run the model and return its bitstream as +1 and -1."""
        self.count += 1
        path = self.folder / f"run_{self.count}.bits"
        command = [str(self.binary), "+verilator+quiet", f"+mode={mode}", f"+seed={SEED}",
                   f"+out={path}", *settings]
        if not ideal:
            command.append(f"+params={self.params}")
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"model run failed: {' '.join(command)}\n{result.stderr.strip()}")
        try:
            return read_bits(path)
        finally:
            path.unlink(missing_ok=True)

    def tone(self, mode, dbfs, ideal=False):
        fs, osr, tone_bin = MODES[mode]
        fin = tone_bin * fs / CLOCKS
        amplitude = FULL_SCALE * 10 ** (dbfs / 20)
        y = self.bits(mode, f"+clocks={CLOCKS}", f"+amplitude={amplitude!r}", f"+frequency={fin!r}",
                      ideal=ideal)
        return y, fs, fs / (2 * osr), fin


# ==============================================================================
# Figures
# ==============================================================================

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {path} ({path.stat().st_size / 1024:.1f} kB)")


def spectrum(model, mode, source, out):
    y, fs, band, fin = model.tone(mode, -6.0)
    figure_db = sndr(y, fs, band, fin)

    # Periodic Hann window, scaled so that a full-scale sine reads 0 dBFS
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(CLOCKS) / CLOCKS)
    power = np.abs(np.fft.rfft(y * hann)) / (CLOCKS / 4)
    level = 20 * np.log10(np.maximum(power, 1e-12))
    frequency = np.arange(len(level)) * fs / CLOCKS

    figure, axes = new_figure()
    axes.semilogx(frequency[1:], level[1:], color=COLORS[mode], linewidth=0.5,
                  label=f"{mode}, -6 dBFS at {fin:.0f} Hz, SNDR {figure_db:.1f} dB")
    axes.axvline(band, color="black", linestyle="--", linewidth=0.8, label=f"band edge {band / 1e3:g} kHz")
    axes.set_xlim(fs / CLOCKS, fs / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS, Hann)")
    axes.set_title(f"Spectrum, {mode} mode, model with {source}\n"
                   f"{CLOCKS} clocks, seed {SEED}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, out / f"spectrum_{mode}.png")
    return figure_db


def sndr_against_level(model, source, out):
    figure, axes = new_figure()
    peaks = {}
    for mode in MODES:
        values = []
        for dbfs in LEVELS:
            values.append(sndr(*model.tone(mode, float(dbfs))))
        best = int(np.argmax(values))
        peaks[mode] = (values[best], LEVELS[best])
        axes.plot(LEVELS, values, marker="o", markersize=3, color=COLORS[mode],
                  label=f"{mode}, peak {values[best]:.1f} dB at {LEVELS[best]} dBFS")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against input level, model with {source}\n"
                   f"{CLOCKS} clocks, seed {SEED}, tone bins 47 and 97", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, out / "sndr_level.png")
    return peaks


def read_points(path):
    points = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                mode, corner = row["mode"], row["corner"]
                points.append((mode, corner, float(row["input_pct"]), float(row["level_mv"])))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: line {number} is not mode,corner,input_pct,level_mv") from None
            if mode not in MODES:
                raise PlotError(f"{path}: line {number} names mode {mode}")
    if not points:
        raise PlotError(f"{path}: no points")
    return points


def dc_transfer(model, source, points, out):
    percents = np.arange(-100, 101, 5)
    figure, axes = new_figure()
    worst = {}
    for mode in MODES:
        errors = []
        for percent in percents:
            vin = FULL_SCALE * float(percent) / 100
            level = dc_level(model.bits(mode, f"+dc={vin!r}", f"+clocks={DC_CLOCKS}"))
            errors.append((level - vin) / SPAN * 100)
        errors = np.array(errors)
        inner = np.abs(percents) <= 90
        worst[mode] = float(np.abs(errors[inner]).max())
        axes.plot(percents, errors, color=COLORS[mode], linewidth=1,
                  label=f"{mode}, model, worst {worst[mode]:.3f}% within ±90%")

    markers = {"tt": "o", "ss": "v", "ff": "^"}
    for corner, marker in markers.items():
        for mode in MODES:
            chosen = [(pct, mv) for m, c, pct, mv in points if m == mode and c == corner]
            if not chosen:
                continue
            pct, mv = np.array(chosen).T
            error = (mv / 1e3 - FULL_SCALE * pct / 100) / SPAN * 100
            axes.plot(pct, error, linestyle="none", marker=marker, markersize=5,
                      markerfacecolor="none", color=COLORS[mode], label=f"{mode}, transistor, {corner}")
    axes.set_xlabel("Input (% of full scale)")
    axes.set_ylabel("Error (% of 1.2 V span)")
    axes.set_title(f"DC transfer, model with {source}, seed {SEED}, {DC_CLOCKS} clocks\n"
                   "Points: transistor level, ota1 and int1_sc merged extraction, "
                   "CI run of 9d551c0", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="best", fontsize=7, ncol=2)
    save(figure, out / "dc_transfer.png")
    return worst


def noise_figures(folder):
    command = [sys.executable, "-m", "measure.noise", "--run", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed\n{result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def noise_breakdown(model, folder, out):
    figures = noise_figures(folder)
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    needed = ("vin_quiet_uvrms", "sample_quiet_uvrms", "flicker_quiet_uvrms", "flicker_open_uvrms")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise PlotError(f"measure.noise printed no {', '.join(missing)} for {folder}")

    # Quantization noise is the in-band error of the ideal loop at -6 dBFS,
    # taken from its SNDR against the tone's rms.
    y, fs, band, fin = model.tone("quiet", -6.0, ideal=True)
    ideal_db = sndr(y, fs, band, fin)
    tone_rms = FULL_SCALE * 10 ** (-6 / 20) / math.sqrt(2)
    quantization = tone_rms / 10 ** (ideal_db / 20) * 1e6

    bars = [
        ("thermal\ntotal", figures["vin_quiet_uvrms"], "tab:blue"),
        ("thermal,\nsampling phase", figures["sample_quiet_uvrms"], "tab:cyan"),
        ("flicker,\nchopped", figures["flicker_quiet_uvrms"], "tab:green"),
        ("flicker,\nnot chopped", figures["flicker_open_uvrms"], "tab:olive"),
        ("quantization,\nideal model", quantization, "tab:gray"),
    ]
    shares = [(name[len("share_"):-len("_pct")], value) for name, value in figures.items()
              if name.startswith("share_")]

    figure, axes = new_figure()
    names = [name for name, _, _ in bars]
    values = [value for _, value, _ in bars]
    axes.bar(names, values, color=[color for _, _, color in bars])
    for index, value in enumerate(values):
        axes.text(index, value, f"{value:.2f}", ha="center", va="bottom", fontsize=8)
    axes.set_ylabel("Input-referred noise in 5 kHz (µVrms)")
    axes.set_ylim(0, max(values) * 1.15)
    caption = (f"Quiet mode at tt, noise bench (.noise), ota1 and int1_sc merged extraction\n"
               f"run {shown}\n"
               f"Quantization from the ideal model at -6 dBFS (SNDR {ideal_db:.1f} dB). "
               f"The sampling phase is part of the thermal total.")
    if shares:
        caption += "\nShares of the p2 noise: " + ", ".join(f"{name} {value:.1f}%" for name, value in shares)
    axes.set_title(caption, fontsize=7)
    axes.tick_params(axis="x", labelsize=8)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, out / "noise_quiet.png")
    return dict(zip(names, values))


# ==============================================================================
# Command line
# ==============================================================================

def require(path, hint):
    if not Path(path).exists():
        raise PlotError(f"{path} is missing ({hint})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots into doc/plots.")
    parser.add_argument("--params", default="build/params/tt.tcl", help="model parameter file of a corner")
    parser.add_argument("--model", default="build/model/Vmodel_tb", help="model binary")
    parser.add_argument("--noise", default="build/scratch/s1/spec/sndr_model/tt/noise",
                        help="run folder of the noise bench at tt")
    parser.add_argument("--points", default="tests/cases/dc_points.csv",
                        help="transistor-level DC levels, mode,corner,input_pct,level_mv")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)

    params = (ROOT / args.params).resolve()
    binary = (ROOT / args.model).resolve()
    noise = (ROOT / args.noise).resolve()
    points = (ROOT / args.points).resolve()
    out = ROOT / args.out

    try:
        require(params, "make profile CORNER=tt writes it")
        require(binary, "make model builds it")
        require(noise, "a run of the noise bench at tt")
        require(points, "transistor-level DC levels")
        points = read_points(points)
        out.mkdir(parents=True, exist_ok=True)
        source = f"{params.relative_to(ROOT) if params.is_relative_to(ROOT) else params}"

        with tempfile.TemporaryDirectory(prefix="plots_") as folder:
            model = Model(binary, params, Path(folder))
            for mode in MODES:
                print(f"spectrum_{mode}_sndr_db = {spectrum(model, mode, source, out):.2f}")
            for mode, (value, dbfs) in sndr_against_level(model, source, out).items():
                print(f"peak_sndr_{mode}_db = {value:.2f} at {dbfs} dBFS")
            for mode, value in dc_transfer(model, source, points, out).items():
                print(f"dc_error_{mode}_pct = {value:.4f}")
            for name, value in noise_breakdown(model, noise, out).items():
                print(f"noise {' '.join(name.split())} = {value:.3f} uVrms")
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
