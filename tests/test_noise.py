# ------------------------------------------------------------------------------
# test_noise.py   sampled thermal noise from ngspice noise records
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import noise

KT = 1.380649e-23 * 300.15


def record(folder, name, devices, inoise=1.0e-6):
    """Write a noise2 print with each device's components, as ngspice lays it out."""
    lines = [f"inoise_total = {inoise:.10e}"]
    total = math.sqrt(sum(value ** 2 for parts in devices.values() for value in parts.values()))
    lines.append(f"onoise_total = {total:.10e}")
    for device, parts in devices.items():
        lines.append(f"onoise_total_{device} = {math.sqrt(sum(v ** 2 for v in parts.values())):.10e}")
        for part, value in parts.items():
            lines.append(f"onoise_total_{device}_{part} = {value:.10e}")
    path = folder / f"noise_{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def switches_only(folder, sample_volts, quiet_volts, fast_volts):
    record(folder, "sample", {"n.xs.xsc.xmin.nsg13_lv_nmos": {"idid": sample_volts}})
    record(folder, "quiet", {"n.xq.xota.xmpair.nsg13_lv_pmos": {"idid": quiet_volts}})
    record(folder, "fast", {"n.xf.xota.xmpair.nsg13_lv_pmos": {"idid": fast_volts}})
    amplifier(folder)


def amplifier(folder, gain=100.0, half=8e-9, slope=1.0, pole=28.5e6, open_band=17.6e-6):
    """OTA-alone records: flicker of density half (V/rtHz at the input, fs/2) falling as f^-slope."""
    device = "n.xa.xota.xmpair.nsg13_lv_pmos"
    for name, k in (("amp_half", noise.HALF_K), ("amp_high", noise.HIGH_K)):
        density = half ** 2 * (noise.HALF_K / k) ** slope
        flicker = math.sqrt(density * 2 * noise.BAND) * gain
        white = flicker
        output = math.hypot(flicker, white)
        record(folder, name, {device: {"idid": white, "flicker": flicker}}, inoise=output / gain)
    band = open_band * gain
    record(folder, "amp_band", {device: {"idid": band, "flicker": band}}, inoise=math.hypot(band, band) / gain)
    (folder / "p2_pole.txt").write_text(f"p2_pole_hz = {pole:.6e}\n")


def run(folder, capsys, *groups):
    status = noise.main(["--run", str(folder), *(f"--group={group}" for group in groups)])
    output = capsys.readouterr()
    return status, dict(line.split(" = ") for line in output.out.splitlines()), output.err


# ==============================================================================
# Known answers
# ==============================================================================

def test_sampled_capacitor_gives_ktc(tmp_path, capsys):
    # 1 pF each side sampled in both phases: 4kT/(Cs OSR) in band
    per_phase = math.sqrt(2 * KT / 1e-12)
    switches_only(tmp_path, per_phase, per_phase * noise.A1, per_phase * noise.A1)
    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert float(figures["vin_quiet_uvrms"]) == pytest.approx(math.sqrt(4 * KT / 1e-12 / 128) * 1e6, rel=1e-3)
    assert float(figures["vin_fast_uvrms"]) == pytest.approx(math.sqrt(4 * KT / 1e-12 / 64) * 1e6, rel=1e-3)
    assert float(figures["sample_quiet_uvrms"]) == pytest.approx(per_phase / math.sqrt(128) * 1e6, rel=1e-3)


def test_integrating_phase_is_divided_by_a1(tmp_path, capsys):
    switches_only(tmp_path, 0.0, 40e-6, 20e-6)
    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert float(figures["vin_quiet_uvrms"]) == pytest.approx(200 / math.sqrt(128), rel=1e-4)
    assert float(figures["vin_fast_uvrms"]) == pytest.approx(100 / math.sqrt(64), rel=1e-4)


def test_flicker_is_left_out(tmp_path, capsys):
    switches_only(tmp_path, 50e-6, 10e-6, 10e-6)
    plain = run(tmp_path, capsys)[1]
    # ngspice prints two flicker components under one name
    path = tmp_path / "noise_quiet.txt"
    device = "n.xq.xota.xmpair.nsg13_lv_pmos"
    path.write_text(path.read_text() + f"onoise_total_{device}_flicker = 0.0\nonoise_total_{device}_flicker = 5.0e-04\n")
    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["vin_quiet_uvrms"] == plain["vin_quiet_uvrms"]


@pytest.mark.parametrize("first, second", [(30e-6, 40e-6), (40e-6, 30e-6)])
def test_group_shares_in_both_orders(tmp_path, capsys, first, second):
    record(tmp_path, "sample", {"n.xs.xmin.nsg13_lv_nmos": {"idid": 1e-6}})
    record(tmp_path, "fast", {"n.xf.xota.xmpair.nsg13_lv_pmos": {"idid": 1e-6}})
    amplifier(tmp_path)
    record(tmp_path, "quiet", {"n.xq.xota.xmpair.nsg13_lv_pmos": {"idid": first, "igig": 0.0},
                               "n.xq.xota.xmfold.nsg13_lv_nmos": {"idid": second}})
    status, figures, _ = run(tmp_path, capsys, "pair=xmpair", "fold=xmfold")

    assert status == 0
    assert float(figures["share_pair_pct"]) == pytest.approx(100 * first ** 2 / (first ** 2 + second ** 2), abs=0.01)
    assert float(figures["share_fold_pct"]) == pytest.approx(100 * second ** 2 / (first ** 2 + second ** 2), abs=0.01)


# ==============================================================================
# Refused inputs
# ==============================================================================

@pytest.mark.parametrize("name", ["noise_sample", "noise_quiet", "noise_fast", "noise_amp_band",
                                  "noise_amp_half", "noise_amp_high", "p2_pole"])
def test_refuses_missing_record(tmp_path, capsys, name):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    (tmp_path / f"{name}.txt").unlink()
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and figures == {} and name in error


@pytest.mark.parametrize("text", ["p2_pole_hz = nan", "p2_pole_hz = -2e7", "pole = 2e7", ""])
def test_refuses_garbled_pole(tmp_path, capsys, text):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    (tmp_path / "p2_pole.txt").write_text(text + "\n")
    status, figures, _ = run(tmp_path, capsys)
    assert status != 0 and figures == {}


# ==============================================================================
# Chopped flicker
# ==============================================================================

def chopped_by_simulation(fs, band, pole, seeds=4, clocks=2 ** 16, over=64):
    """In-band power of 1/f noise (1 V^2 at 1 Hz), one pole at pole, sampled at
    each p2 end, times (-1)^n; by numpy, at over times fs."""
    powers = []
    rate = over * fs
    count = clocks * over
    f = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(f)
    shape[1:] = np.sqrt(1 / f[1:] / (1 + (f[1:] / pole) ** 2))
    for seed in range(seeds):
        rng = np.random.default_rng(seed)
        white = rng.standard_normal(count)
        # white of unit variance has a one-sided density 2/rate
        spectrum = np.fft.rfft(white) * shape * np.sqrt(rate / 2)
        held = np.fft.irfft(spectrum, count)[over - 1::over]
        chopped = held * (-1.0) ** np.arange(clocks)
        bins = np.abs(np.fft.rfft(chopped)) ** 2 * 2 / (fs * clocks)
        fd = np.fft.rfftfreq(clocks, 1 / fs)
        inside = (fd > 0) & (fd <= band)
        powers.append(bins[inside].sum() * fs / clocks)
    return float(np.mean(powers)), rate / 2


def test_chopped_flicker_matches_simulation():
    fs, band, pole = 1.28e6, 5e3, 8 * 1.28e6 / 2
    simulated, nyquist = chopped_by_simulation(fs, band, pole)
    formula = noise.chopped_flicker_power(lambda f: 1 / f, fs, band, pole, top=nyquist)
    assert formula == pytest.approx(simulated, rel=0.1)

    # A continuous-time chopper's weights (2 / (pi k))^2 would read less than half
    weighted = sum((2 / (math.pi * k)) ** 2 * 2 * band / (k * fs / 2) / (1 + (k * fs / 2 / pole) ** 2)
                   for k in range(1, 64, 2))
    assert weighted < 0.5 * simulated


def test_chopped_flicker_unchopped_band_is_far_larger():
    # Without the chopper the same noise would sit at 10 Hz to 5 kHz: ln(500) against about 2.5 fs/2 terms
    fs, band, pole = 1.28e6, 5e3, 28.5e6
    chopped = noise.chopped_flicker_power(lambda f: 1 / f, fs, band, pole)
    assert chopped == pytest.approx(2 * band / (fs / 2) * sum(
        1 / k / (1 + (k * fs / 2 / pole) ** 2) for k in range(1, 2 * int(100 * pole / fs), 2)), rel=0.01)
    assert chopped < math.log(5e3 / 10) / 50


@pytest.mark.parametrize("fs, band, pole", [(0, 5e3, 1e7), (1.28e6, 7e5, 1e7), (1.28e6, 5e3, -1)])
def test_chopped_flicker_refuses_bad_arguments(fs, band, pole):
    with pytest.raises(noise.MeasureError):
        noise.chopped_flicker_power(lambda f: 1 / f, fs, band, pole)


def test_flicker_figure_from_records(tmp_path, capsys):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    amplifier(tmp_path, gain=300.0, half=8e-9, slope=1.0, pole=28.5e6, open_band=17.6e-6)
    status, figures, _ = run(tmp_path, capsys)
    expected = noise.chopped_flicker_power(lambda f: (8e-9) ** 2 * (640e3 / f), 1.28e6, 5e3, 28.5e6)
    assert status == 0
    assert float(figures["flicker_quiet_uvrms"]) == pytest.approx(math.sqrt(expected) * 1e6, rel=2e-3)
    assert float(figures["flicker_open_uvrms"]) == pytest.approx(17.6, rel=1e-3)
    assert float(figures["flicker_slope"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["p2_pole_mhz"]) == pytest.approx(28.5, rel=1e-4)


@pytest.mark.parametrize("slope", [0.8, 1.2])
def test_flicker_figure_follows_slope(tmp_path, capsys, slope):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    amplifier(tmp_path, slope=slope)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert float(figures["flicker_slope"]) == pytest.approx(slope, abs=1e-3)


@pytest.mark.parametrize("line", ["onoise_total = nan", "onoise_total = -1e-6", "garbage", "onoise_total_x = 1e-6 extra"])
def test_refuses_garbled_record(tmp_path, capsys, line):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    path = tmp_path / "noise_sample.txt"
    path.write_text(path.read_text() + line + "\n")
    status, figures, _ = run(tmp_path, capsys)
    assert status != 0 and figures == {}


def test_refuses_record_without_total(tmp_path, capsys):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    path = tmp_path / "noise_quiet.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("onoise_total =")))
    status, figures, _ = run(tmp_path, capsys)
    assert status != 0 and figures == {}


def test_refuses_group_that_matches_nothing(tmp_path, capsys):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    status, figures, error = run(tmp_path, capsys, "psrc=xmnothere")
    assert status != 0 and figures == {} and "psrc" in error


def test_resistor_parts_with_spaces(tmp_path, capsys):
    switches_only(tmp_path, 0.0, 10e-6, 10e-6)
    resistor = "n.xq.xbias.xrcmi.nr1"
    path = tmp_path / "noise_quiet.txt"
    path.write_text(path.read_text() + "".join(f"onoise_total_{resistor}{part}\n" for part in (
        " = 3.0e-05", "_body 1/f noise = 7.0e-04", "_body thermal noise = 3.0e-05",
        "_end 1 resistance thermal noise = 0.0", "_end 1 parasitic shot noise = 0.0")))
    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert float(figures["vin_quiet_uvrms"]) == pytest.approx(math.hypot(50, 150) / math.sqrt(128), rel=1e-4)
