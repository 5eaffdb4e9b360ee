import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from measurement.spice_output import MeasurementError

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("system_bench", ROOT / "benches" / "system.py")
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
    # done rises up to 20 ns before DONE_EXPECTED, on the first clock edge after the reset
    earliest_done = system_bench.DONE_EXPECTED - 20e-9
    assert system_bench.TONE_OFF > system_bench.DONE_EXPECTED
    assert earliest_done + system_bench.RECEIVE_DELAY >= system_bench.TONE_OFF + 200e-9
    assert system_bench.stop_time() >= system_bench.DONE_EXPECTED + system_bench.RECEIVE_DELAY + system_bench.RECEIVE_WINDOW
    assert system_bench.stop_time(tail=1e-6) == pytest.approx(system_bench.stop_time() + 1e-6)


def test_sequence_matches_the_logic():
    logic = (Path(__file__).parent.parent / "rtl" / "tune_search.sv").read_text()

    def step(name):
        return int(re.search(rf"localparam logic \[3:0\] {name} = 4'd(\d+);", logic).group(1))

    assert system_bench.CODE_CYCLES == step("DECIDE") + 1
    assert system_bench.CLEAR_CYCLES == step("CLEAR_LAST") + 1


# TONE PRE-WARPING


def trapezoidal_tank_amplitude(drive_frequency, step, resonance=915e6, quality=20.0, inductance=124e-9):
    """Steady-state voltage of a parallel RLC tank driven by 1 A, integrated by the trapezoidal rule."""
    omega = 2 * math.pi * resonance
    capacitance = 1 / (omega**2 * inductance)
    resistance = quality * omega * inductance
    # states v and iL: C v' = i - v / R - iL, L iL' = v
    a = np.array([[-1 / (resistance * capacitance), -1 / capacitance], [1 / inductance, 0.0]])
    b = np.array([1 / capacitance, 0.0])
    identity = np.eye(2)
    forward = identity + step / 2 * a
    backward = np.linalg.inv(identity - step / 2 * a)
    count = int(600e-9 / step)
    time = np.arange(count) * step
    drive = np.sin(2 * math.pi * drive_frequency * time)
    state = np.zeros(2)
    voltage = np.zeros(count)
    for index in range(1, count):
        state = backward @ (forward @ state + step / 2 * b * (drive[index] + drive[index - 1]))
        voltage[index] = state[0]
    table = {"time": time, "out": voltage}
    return system_bench.tone_amplitude(table["time"], table["out"], drive_frequency, 400e-9, 590e-9), resistance


def test_prewarped_tone_sees_the_analog_resonance():
    step = 30e-12
    amplitude, resistance = trapezoidal_tank_amplitude(system_bench.simulated_frequency(915e6, step), step)
    assert amplitude == pytest.approx(resistance, rel=2e-4)


def test_unwarped_tone_misses_the_resonance():
    # 0.25 % of detuning at 30 ps, which a tank of Q 20 shows as 0.5 % of amplitude
    step = 30e-12
    amplitude, resistance = trapezoidal_tank_amplitude(915e6, step)
    assert amplitude < resistance * 0.997


def test_simulated_frequency_values():
    assert system_bench.simulated_frequency(915e6, 30e-12) == pytest.approx(915e6 * 0.997525, rel=1e-5)
    assert system_bench.simulated_frequency(915e6, 15e-12) == pytest.approx(915e6 * 0.999381, rel=1e-5)
    assert system_bench.simulated_frequency(915e6, 1e-18) == pytest.approx(915e6, rel=1e-9)


@pytest.mark.parametrize("frequency, step", [(0.0, 30e-12), (915e6, 0.0), (-1.0, 30e-12)])
def test_simulated_frequency_refuses_nonpositive(frequency, step):
    with pytest.raises(ValueError):
        system_bench.simulated_frequency(frequency, step)


def makefile_steps():
    text = (ROOT / "Makefile").read_text()
    line = next(line for line in text.splitlines() if line.startswith("SYSTEM_STEPS"))
    return [float(value) for value in line.split(":=")[1].split()]


def test_ripple_slip_known_answer():
    # 40 ps: 915 MHz runs at 910.9993 MHz pre-warped, 2 x 910.9993 MHz x 120 ns = 218.63983 periods
    assert system_bench.ripple_slip(915e6, 40e-12) == pytest.approx(0.640, abs=0.002)
    # 10 kHz more moves the ripple by 2 x 10 kHz x 120 ns = 0.0024 of a period a code
    moved = system_bench.ripple_slip(915.01e6, 40e-12) - system_bench.ripple_slip(915e6, 40e-12)
    assert moved == pytest.approx(0.0024, abs=0.0001)


@pytest.mark.parametrize("step", sorted({system_bench.STEP, *makefile_steps()}))
def test_tone_slips_off_the_clock_grid_at_every_step(step):
    tone = system_bench.tone_frequency(step)
    slip = system_bench.ripple_slip(tone, step)
    assert 0.3 < slip < 0.45 or 0.55 < slip < 0.7
    assert abs(tone - system_bench.FREQUENCY) <= 0.2e-2 * system_bench.FREQUENCY


def test_tone_frequency_fails_without_a_tone_in_span(monkeypatch):
    monkeypatch.setattr(system_bench, "TONE_SPAN", 0.0)
    with pytest.raises(ValueError):
        system_bench.tone_frequency(7.5e-12)


# RECEIVE GAIN AFTER DONE


def receive_table(frequency, done, settled, early, recovery):
    """Output whose tone amplitude moves from early to settled with the recovery time constant."""
    time = np.arange(0, 3e-6, 25e-12)
    amplitude = settled + (early - settled) * np.exp(-np.clip(time - done, 0, None) / recovery)
    return {"time": time, "out": amplitude * np.sin(2 * math.pi * frequency * time) + 0.01}


def test_receive_gains_follow_the_amplitude():
    frequency = 912.99e6
    table = receive_table(frequency, 0.2e-6, settled=0.02, early=0.04, recovery=0.3e-6)
    gains = system_bench.receive_gains(table, 0.2e-6, 0.3e-6, 0.5e-6, frequency)
    assert list(gains) == [300, 400, 500, 600, 700, 800]
    # 1 mV EMF: 20 mV settles to 26.02 dB, 40 mV would read 32.04 dB; the fit reads the window's middle
    middle = 0.8e-6 + system_bench.RECEIVE_WINDOW / 2
    assert gains[800] == pytest.approx(20 * math.log10(20.0 * (1 + math.exp(-middle / 0.3e-6))), abs=0.02)
    assert gains[300] > gains[500] > gains[800]


def test_receive_gains_outside_the_run_fail():
    frequency = 912.99e6
    table = receive_table(frequency, 0.2e-6, settled=0.02, early=0.02, recovery=0.3e-6)
    with pytest.raises(MeasurementError):
        system_bench.receive_gains(table, 2.95e-6, 0.3e-6, 0.0, frequency)


# HELD BEST'S LEAD AT EACH COMPARE


def search_table(levels, holds, supply=1.2, step=0.5e-9):
    """A 100 ns clear with both sample lines high, then one code every 100 ns: its sample line high for the
    first 60 ns, its compare at 80 ns.

    levels[code] is the level sampled for the code into hold holds[code]; the other hold keeps its level.
    """
    codes = len(levels)
    time = np.arange(0, (codes + 1) * 100e-9 + 50e-9, step)
    phase = time % 100e-9
    index = np.clip((time // 100e-9).astype(int) - 1, 0, codes - 1)
    clear = time < 100e-9
    sampling = (phase < 60e-9) & ~clear & (time < (codes + 1) * 100e-9)
    compare = (phase >= 80e-9) & (phase < 90e-9) & ~clear
    table = {"time": time, "compare": np.where(compare, supply, 0.0)}
    table["line_a"] = np.where(clear | (sampling & (np.asarray(holds)[index] == 0)), supply, 0.0)
    table["line_b"] = np.where(clear | (sampling & (np.asarray(holds)[index] == 1)), supply, 0.0)
    # both holds start at a common level, as the clear leaves them
    level = [0.45, 0.45]
    level_a, level_b = np.empty_like(time), np.empty_like(time)
    for position, moment in enumerate(time):
        code = index[position]
        if sampling[position]:
            level[holds[code]] = levels[code]
        level_a[position], level_b[position] = level
    table["level_a"], table["level_b"] = level_a, level_b
    return table


def pointer_holds(levels):
    """Holds that an offset-free search samples each code into, and its final code (lower level is stronger)."""
    best_in_b, best, holds = False, None, []
    for code, level in enumerate(levels):
        hold = 0 if best_in_b else 1
        holds.append(hold)
        if best is None or level < best[1]:
            best, best_in_b = (code, level), bool(hold)
    return holds, best[0]


def test_search_leads_known_answer():
    codes = system_bench.CODES
    levels = 0.40 + 0.002 * np.abs(np.arange(codes) - 9)
    holds, final = pointer_holds(levels)
    assert final == 9
    found_holds, leads = system_bench.search_leads(search_table(levels, holds), 1.2)
    assert found_holds.tolist() == holds
    # after the peak every code is 2 mV a code weaker than code 9, which the other hold keeps
    assert leads[10:] == pytest.approx(0.002 * np.arange(1, codes - 9), abs=1e-9)
    # before it each code beats the code before by 2 mV
    assert leads[1:9] == pytest.approx(-0.002 * np.ones(8), abs=1e-9)
    assert system_bench.final_take(found_holds, final) == 9


def test_search_leads_with_missing_compares_fail():
    levels = np.full(system_bench.CODES - 1, 0.4)
    holds, _ = pointer_holds(levels)
    with pytest.raises(MeasurementError):
        system_bench.search_leads(search_table(levels, holds), 1.2)


def test_search_leads_without_samples_fail():
    levels = np.full(system_bench.CODES, 0.4)
    holds, _ = pointer_holds(levels)
    table = search_table(levels, holds)
    table["line_a"] = np.zeros_like(table["line_a"])
    with pytest.raises(MeasurementError):
        system_bench.search_leads(table, 1.2)


@pytest.mark.parametrize("peak", [0, 5, 30, 31])
def test_final_take_follows_the_holds(peak):
    levels = 0.40 + 0.002 * np.abs(np.arange(system_bench.CODES) - peak)
    holds, final = pointer_holds(levels)
    assert final == peak
    assert system_bench.final_take(holds, final) == peak


def test_final_take_keeps_code_0_from_the_clear():
    # code 0's own compare is not a take and nothing beats it: every code goes into hold_b
    assert system_bench.final_take([1] * system_bench.CODES, 0) == 0
    with pytest.raises(MeasurementError):
        system_bench.final_take([1] * system_bench.CODES, 3)


def test_final_take_disagreeing_with_the_final_code_fails():
    levels = 0.40 + 0.002 * np.abs(np.arange(system_bench.CODES) - 5)
    holds, _ = pointer_holds(levels)
    with pytest.raises(MeasurementError):
        system_bench.final_take(holds, 6)
    with pytest.raises(MeasurementError):
        system_bench.final_take(holds, 4)
