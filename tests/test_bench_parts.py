import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measurement.spice_output import read_figures

CASES = Path(__file__).parent / "cases"
FREQUENCY = 915e6


@pytest.fixture(scope="module")
def figures():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", "bench_parts.sp"], cwd=CASES, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout, ["resistance_ohm", "capacitance_f", "boost_db"])


def test_rectifier_is_fifty_kilohm_across_the_terminals(figures):
    assert figures["resistance_ohm"] == pytest.approx(50e3, rel=1e-3)


def test_rectifier_is_120_femtofarad_across_the_terminals(figures):
    assert figures["capacitance_f"] == pytest.approx(120e-15, rel=1e-3)


def test_passive_boost_with_ideal_tuning_equals_hand_value(figures):
    # X_L / (R_A + X_L^2 / R_P) with X_L = 713 ohm, R_A = 20 ohm, R_P = 50 k: 23.63, or 27.47 dB
    reactance = 2 * np.pi * FREQUENCY * 124e-9
    hand = 20 * np.log10(reactance / (20 + reactance**2 / 50e3))
    assert hand == pytest.approx(27.47, abs=0.01)
    assert figures["boost_db"] == pytest.approx(hand, abs=0.02)
