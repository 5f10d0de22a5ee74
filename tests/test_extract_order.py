# ------------------------------------------------------------------------------
# test_extract_order.py   one netlist from one layout, whatever Magic's order
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
AWK = ROOT / "layout" / "fingers.awk"
CASES = ROOT / "tests" / "cases"


def reordered(text):
    """Magic's lines with the wiring listed backwards and each capacitor's nodes swapped."""
    lines = text.splitlines()
    wiring = [line.split() for line in lines if line.startswith("C")]
    others = [line for line in lines if not line.startswith("C")]
    swapped = [" ".join([f"C{len(wiring) - 1 - n}", words[2], words[1], *words[3:]])
               for n, words in enumerate(reversed(wiring))]
    end = others.index(".ends")
    return "\n".join(others[:end] + swapped + others[end:]) + "\n"


def extract(folder, fingers, merged):
    """Run fingers.awk as core.mk does; return the two netlists that it writes."""
    (folder / "pair_fingers.ext.spice").write_text(fingers)
    (folder / "pair_merged.ext.spice").write_text(merged)
    run = subprocess.run(["awk", "-v", "cell=pair", "-f", str(AWK), "pair_fingers.ext.spice",
                          "pair_merged.ext.spice", "pair_merged.ext.spice", "pair_fingers.ext.spice"],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return (folder / "pair_merged.spice.new").read_text(), (folder / "pair_fingers.spice").read_text()


@pytest.fixture
def magic():
    assert shutil.which("awk"), "awk is missing"
    return (CASES / "extract_fingers.spice").read_text(), (CASES / "extract_merged.spice").read_text()


def test_either_order_gives_one_netlist(tmp_path, magic):
    fingers, merged = magic
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = extract(tmp_path / "a", fingers, merged)
    second = extract(tmp_path / "b", reordered(fingers), reordered(merged))
    assert first == second


def test_wiring_is_sorted_by_node_pair_and_numbered(tmp_path, magic):
    merged, _ = extract(tmp_path, *magic)
    wiring = [line.split() for line in merged.splitlines() if line.startswith("C")]
    assert [words[0] for words in wiring] == [f"C{n}" for n in range(len(wiring))]
    assert all(words[1] < words[2] for words in wiring)
    assert [words[1:3] for words in wiring] == sorted(words[1:3] for words in wiring)
    # the zero capacitor is dropped, Magic's comment kept, and wiring stays ahead of .ends
    assert [" ".join(words[1:]) for words in wiring] == [
        "D G 0.5f", "D VSS 1.5f $ **FLOATING", "G S 0.25f", "G VSS 2f"]
    assert merged.splitlines()[-1] == ".ends"
