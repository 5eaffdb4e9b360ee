import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("system_bench", Path(__file__).parent.parent / "benches" / "system.py")
system_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(system_bench)


def levels(bits, supply=1.2):
    figures = {"supply_v": supply / 2}
    figures.update({f"final_bit{bit}": supply * ((bits >> bit) & 1) for bit in range(5)})
    return figures


@pytest.mark.parametrize("code", [0, 1, 13, 16, 19, 31])
def test_final_code_from_bit_levels(code):
    assert system_bench.final_code(levels(code)) == code


def test_final_code_bit_order():
    assert system_bench.final_code(levels(0b00001)) == 1
    assert system_bench.final_code(levels(0b10000)) == 16


def test_final_code_threshold_follows_supply():
    figures = levels(0b00011, supply=1.1)
    figures["final_bit1"] = 0.5
    assert system_bench.final_code(figures) == 1


def test_final_code_with_missing_bit_fails():
    figures = levels(5)
    del figures["final_bit2"]
    with pytest.raises(KeyError):
        system_bench.final_code(figures)


def test_receive_window_follows_the_tone():
    assert system_bench.TONE_OFF > system_bench.DONE_EXPECTED
    assert system_bench.STOP >= system_bench.DONE_EXPECTED + system_bench.RECEIVE_DELAY + system_bench.RECEIVE_WINDOW
    assert system_bench.STEP <= 15e-12
