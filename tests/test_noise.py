# ------------------------------------------------------------------------------
# test_noise.py   sampled thermal noise from ngspice noise records
# ------------------------------------------------------------------------------
import math

import pytest

from measure import noise

KT = 1.380649e-23 * 300.15


def record(folder, name, devices):
    """Write a noise2 print with each device's components, as ngspice lays it out."""
    lines = ["inoise_total = 1.0e-06"]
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
    record(folder, "band", {"n.xq.xota.xmpair.nsg13_lv_pmos": {"idid": 1e-6, "flicker": 4e-6}})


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
    record(tmp_path, "band", {"n.xq.xota.xmpair.nsg13_lv_pmos": {"idid": 1e-6}})
    record(tmp_path, "quiet", {"n.xq.xota.xmpair.nsg13_lv_pmos": {"idid": first, "igig": 0.0},
                               "n.xq.xota.xmfold.nsg13_lv_nmos": {"idid": second}})
    status, figures, _ = run(tmp_path, capsys, "pair=xmpair", "fold=xmfold")

    assert status == 0
    assert float(figures["share_pair_pct"]) == pytest.approx(100 * first ** 2 / (first ** 2 + second ** 2), abs=0.01)
    assert float(figures["share_fold_pct"]) == pytest.approx(100 * second ** 2 / (first ** 2 + second ** 2), abs=0.01)


# ==============================================================================
# Refused inputs
# ==============================================================================

@pytest.mark.parametrize("name", ["sample", "quiet", "fast", "band"])
def test_refuses_missing_record(tmp_path, capsys, name):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    (tmp_path / f"noise_{name}.txt").unlink()
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and figures == {} and f"noise_{name}" in error


def test_band_flicker_is_divided_by_a1(tmp_path, capsys):
    switches_only(tmp_path, 1e-6, 1e-6, 1e-6)
    record(tmp_path, "band", {"n.xq.xota.xmpair.nsg13_lv_pmos": {"idid": 3e-6, "flicker": 4e-6},
                              "n.xq.xota.xmfold.nsg13_lv_nmos": {"flicker": 3e-6}})
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert float(figures["flicker_quiet_uvrms"]) == pytest.approx(25.0, rel=1e-4)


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
