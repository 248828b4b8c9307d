import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT

CASES = Path(__file__).parent / "cases"


def run_bench(bench, cell, folder, vdd):
    """The bench with its title kept, a stand-in cell and vdd; what it printed as name = value."""
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    deck = folder / "deck.sp"
    deck.write_text("\n".join([title, f".param vdd={vdd}", f".include {cell}", *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    return dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M)), output


def test_threshold_against_the_fixed_point(tmp_path):
    figures, output = run_bench("inv2_threshold.sp", CASES / "inv2_logistic.sp", tmp_path, 3.3)
    low, high = 0.0, 3.3
    for _ in range(60):
        middle = (low + high) / 2
        if 3.3 / (1 + np.exp((middle - 1.2) / 0.05)) > middle:
            low = middle
        else:
            high = middle
    assert float(figures["vm_v"]) == pytest.approx(low, abs=2e-3), output


def test_threshold_fails_without_a_crossing(tmp_path):
    figures, output = run_bench("inv2_threshold.sp", CASES / "inv2_stuck_low.sp", tmp_path, 3.3)
    assert "vm_v" not in figures
    assert "failed" in output


def test_threshold_fails_without_the_cell(tmp_path):
    figures, output = run_bench("inv2_threshold.sp", CASES / "no_such_cell.sp", tmp_path, 3.3)
    assert "vm_v" not in figures
