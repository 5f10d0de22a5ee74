# ------------------------------------------------------------------------------
# conftest.py   shared fixtures of the measurement and model tests
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def model_binary():
    """The model, built by its make target when it is missing or stale."""
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return ROOT / "build" / "model" / "Vmodel_tb"


@pytest.fixture
def write_wrdata():
    """Write an ngspice-style record of CLK and BIT for a list of decisions.

    Each clock rises, BIT moves to its new level a little later, and CLK falls
    at mid-period, so BIT of clock k is only visible at the k-th falling edge.
    """
    def write(path, levels, vddd=1.2, period=1e-6):
        rows = []
        previous = levels[0]
        for k, level in enumerate(levels):
            start = k * period
            points = [
                (0.00, 0.0,  previous),
                (0.01, vddd, previous),
                (0.05, vddd, previous),
                (0.10, vddd, level),
                (0.50, vddd, level),
                (0.51, 0.0,  level),
            ]
            rows += [(start + offset * period, clk, bit) for offset, clk, bit in points]
            previous = level
        text = " time             v(clk)           v(bit)\n"
        text += "".join(f" {t:.9e}  {c:.9e}  {b:.9e}\n" for t, c, b in rows)
        Path(path).write_text(text)
        return path

    return write
