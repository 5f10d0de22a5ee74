# ------------------------------------------------------------------------------
# test_model.py   ideal-loop SQNR and the model's integrator
# ------------------------------------------------------------------------------
import math
import re
import subprocess

import numpy as np
import pytest

from measure.bitstream import read_bits, sndr
from reference_loop import OVERSAMPLING, SAMPLE_RATE, ideal_loop

AMPLITUDE = 0.6 * 10 ** (-6 / 20)
CLOCKS = 2 ** 17


def run_model(binary, tmp_path, *plusargs):
    bits = tmp_path / "bits.txt"
    result = subprocess.run(
        [str(binary), "+verilator+quiet", f"+out={bits}", *plusargs],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"(\w+) = (\S+)", result.stdout))
    return read_bits(bits), float(figures["x1_peak_v"]), float(figures["x2_peak_v"])


# ==============================================================================
# Ideal loop against the SQNR of the loop design
# ==============================================================================

# Tones at 0.15, 0.45 and 0.75 of the band edge
@pytest.mark.parametrize("mode, low, high", [("quiet", 87.7, 89.0), ("fast", 73.0, 74.2)])
@pytest.mark.parametrize("fraction", [0.15, 0.45, 0.75])
def test_ideal_loop_sqnr(mode, low, high, fraction):
    fs = SAMPLE_RATE[mode]
    band = fs / (2 * OVERSAMPLING[mode])
    edge = CLOCKS // (2 * OVERSAMPLING[mode])
    fin = (int(fraction * edge) | 1) * fs / CLOCKS

    bits, x1_peak, x2_peak = ideal_loop(mode, CLOCKS, AMPLITUDE, fin)
    assert low - 1 <= sndr(bits, fs, band, fin) <= high + 1
    assert x1_peak == pytest.approx(0.33, abs=0.01)
    assert x2_peak == pytest.approx(0.20, abs=0.01)


@pytest.mark.parametrize("mode", ["quiet", "fast"])
def test_model_repeats_ideal_loop(model_binary, tmp_path, mode):
    fin = 97 * SAMPLE_RATE[mode] / 65536
    reference, x1_peak, x2_peak = ideal_loop(mode, 65536, AMPLITUDE, fin)
    bits, model_x1, model_x2 = run_model(
        model_binary, tmp_path, f"+mode={mode}", "+clocks=65536",
        f"+amplitude={AMPLITUDE!r}", f"+frequency={fin!r}",
    )
    assert np.array_equal(bits, reference)
    assert model_x1 == pytest.approx(x1_peak, abs=1e-9)
    assert model_x2 == pytest.approx(x2_peak, abs=1e-9)


# ==============================================================================
# Integrator steps
# ==============================================================================

# One quiet clock from rest at -0.6 V: y = +1, so int1 must step by -0.24 V
# and int2 by -0.096 V. The gap is zeroed so the settling time is Ts / 2.
HALF_PERIOD = 0.5 / 1.28e6
STEP = ("+mode=quiet", "+clocks=1", "+dc=-0.6", "+gap=0")


def first_step(binary, tmp_path, *plusargs):
    bits, x1_peak, x2_peak = run_model(binary, tmp_path, *STEP, *plusargs)
    assert x2_peak == pytest.approx(0.096, abs=1e-12)
    return x1_peak


def test_step_ideal(model_binary, tmp_path):
    assert first_step(model_binary, tmp_path) == pytest.approx(0.24, abs=1e-12)


def test_step_finite_gain(model_binary, tmp_path):
    gain = 1000 / (1000 + 1 + 0.2 + 0.0005)
    assert first_step(model_binary, tmp_path, "+ota1_a0_db=60") == pytest.approx(0.24 * gain, abs=1e-9)


def test_step_linear_settling(model_binary, tmp_path):
    tau = HALF_PERIOD / math.log(2)
    assert first_step(model_binary, tmp_path, f"+ota1_tau={tau!r}") == pytest.approx(0.12, abs=1e-9)


def test_step_time_constant_from_gbw(model_binary, tmp_path):
    tau = HALF_PERIOD / math.log(2)
    gbw = 1 / (2 * math.pi * tau * 0.8)
    assert first_step(model_binary, tmp_path, f"+ota1_gbw={gbw!r}") == pytest.approx(0.12, abs=1e-9)

    # At twice the bench load the GBW halves, so twice the bench figure gives the same step
    step = first_step(model_binary, tmp_path, f"+ota1_gbw={2 * gbw!r}",
                      "+ota1_load=2.8e-12", "+ota1_bench_load=1.4e-12")
    assert step == pytest.approx(0.12, abs=1e-9)


def test_step_slewing(model_binary, tmp_path):
    slew = 0.06 / HALF_PERIOD
    assert first_step(model_binary, tmp_path, f"+ota1_sr={slew!r}") == pytest.approx(0.06, abs=1e-9)


def test_step_mixed_settling(model_binary, tmp_path):
    tau, slew = 50e-9, 1e6
    expected = 0.24 - slew * tau * math.exp(-(HALF_PERIOD + tau - 0.24 / slew) / tau)
    step = first_step(model_binary, tmp_path, f"+ota1_tau={tau!r}", f"+ota1_sr={slew!r}")
    assert step == pytest.approx(expected, abs=1e-9)
    assert 0.2 < step < 0.24


def test_step_clip(model_binary, tmp_path):
    assert first_step(model_binary, tmp_path, "+ota1_vsat=0.1") == pytest.approx(0.1, abs=1e-12)


def test_comparator_offset_sign(model_binary, tmp_path):
    bits, _, _ = run_model(model_binary, tmp_path, "+clocks=4", "+comparator_offset=0.01")
    assert bits[0] == -1
    bits, _, _ = run_model(model_binary, tmp_path, "+clocks=4", "+comparator_offset=-0.01")
    assert bits[0] == 1


# ==============================================================================
# Input-referred offset, Cs ratio and noise
# ==============================================================================

def test_offset_and_cs_ratio(model_binary, tmp_path):
    bits, _, _ = run_model(model_binary, tmp_path, "+clocks=16384", "+offset=0.05")
    assert 0.6 * bits.mean() == pytest.approx(0.05, abs=5e-4)

    bits, _, _ = run_model(model_binary, tmp_path, "+clocks=16384", "+dc=0.3", "+cs_ratio=0.02")
    assert 0.6 * bits.mean() == pytest.approx(0.306, abs=5e-4)


def test_noise_is_in_band_rms(model_binary, tmp_path):
    fs, band = SAMPLE_RATE["fast"], SAMPLE_RATE["fast"] / 128
    fin = 97 * fs / CLOCKS
    bits, _, _ = run_model(
        model_binary, tmp_path, "+mode=fast", f"+clocks={CLOCKS}",
        "+amplitude=0.1", f"+frequency={fin!r}", "+noise_vrms=1e-3",
    )
    expected = 20 * math.log10(0.1 / math.sqrt(2) / 1e-3)
    assert sndr(bits, fs, band, fin) == pytest.approx(expected, abs=1.0)


def test_noise_is_seeded(model_binary, tmp_path):
    common = ("+clocks=4096", "+dc=0.1", "+noise_vrms=1e-3")
    first, _, _ = run_model(model_binary, tmp_path, *common, "+seed=7")
    again, _, _ = run_model(model_binary, tmp_path, *common, "+seed=7")
    other, _, _ = run_model(model_binary, tmp_path, *common, "+seed=8")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ==============================================================================
# Parameter file
# ==============================================================================

def test_parameter_file(model_binary, tmp_path):
    tau = HALF_PERIOD / math.log(2)
    params = tmp_path / "params.tcl"
    params.write_text(f"# first integrator\nset ota1_tau {tau!r}\nota1_vsat 0.5\n")
    assert first_step(model_binary, tmp_path, f"+params={params}") == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("text", ["set ota1_tua 1e-9\n", "ota1_tau\n", "ota1_tau 1e-9x\n"])
def test_parameter_file_refuses(model_binary, tmp_path, text):
    params = tmp_path / "params.tcl"
    params.write_text(text)
    result = subprocess.run(
        [str(model_binary), "+verilator+quiet", *STEP, f"+params={params}", f"+out={tmp_path / 'bits.txt'}"],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
