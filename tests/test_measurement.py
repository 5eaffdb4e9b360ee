import numpy as np
import pytest

from measurement.figures import best_code, gain_db, rising_edges, tone_amplitude, tuning_loss_db, values_before
from measurement.spice_output import MeasurementError, read_figures, read_table

FREQUENCY = 915e6


# FIGURE LINES

def test_figures_read_by_name():
    text = "noise\ngain_db = 27.5\nboost_db = 2.45e+01\n@m.x1[gm] = 1e-3\n"
    assert read_figures(text, ["gain_db", "boost_db"]) == {"gain_db": 27.5, "boost_db": 24.5}


def test_last_figure_of_a_name_wins():
    assert read_figures("x = 1\nx = -2\n", ["x"]) == {"x": -2.0}


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="missing"):
        read_figures("gain_db = 27.5\n", ["gain_db", "boost_db"])


@pytest.mark.parametrize("value", ["27.5dB", "nan", "inf", "--"])
def test_garbled_figure_fails(value):
    with pytest.raises(MeasurementError):
        read_figures(f"gain_db = {value}\n", ["gain_db"])


# TABLES

def test_table_columns_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time out\n0 1.5\n1e-9 -2.5\n")
    table = read_table(path, ["out", "time"])
    assert table["time"].tolist() == [0.0, 1e-9]
    assert table["out"].tolist() == [1.5, -2.5]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no table"):
        read_table(tmp_path / "absent.txt", ["time"])


@pytest.mark.parametrize("text", ["time out\n", "time out\n0 x\n", "time out\n0 1 2\n", "time\n0\n", ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "out"])


# GAIN AND BEST CODE

def test_gain_of_known_phasors():
    assert gain_db(10j, 1.0) == pytest.approx(20.0)
    assert gain_db(0.5, 2.0) == pytest.approx(-12.0412, abs=1e-4)


def test_gain_of_zero_source_fails():
    with pytest.raises(MeasurementError):
        gain_db(1.0, 0.0)


def test_best_code_in_both_orders():
    gains = [10.0, 28.0, 27.0, 12.0]
    assert best_code(gains) == (1, 28.0)
    assert best_code(gains[::-1]) == (2, 28.0)


def test_best_code_tie_takes_lower():
    assert best_code([5.0, 7.0, 7.0])[0] == 1


@pytest.mark.parametrize("gains", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_best_code_of_bad_input_fails(gains):
    with pytest.raises(MeasurementError):
        best_code(gains)


def test_tuning_loss_is_best_less_found():
    gains = [20.0, 26.0, 28.0, 27.4]
    assert tuning_loss_db(gains, 3) == pytest.approx(0.6)
    assert tuning_loss_db(gains, 2) == 0.0
    assert tuning_loss_db(gains[::-1], 0) == pytest.approx(0.6)


def test_tuning_loss_of_code_outside_bank_fails():
    with pytest.raises(MeasurementError):
        tuning_loss_db([1.0, 2.0], 2)


# TONE AMPLITUDE

def sampled_tone(amplitude, offset=0.0, stop=200e-9, seed=3):
    generator = np.random.default_rng(seed)
    time = np.sort(generator.uniform(0, stop, 40000))
    time[0], time[-1] = 0.0, stop
    values = amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.7) + offset
    return time, values


def test_tone_amplitude_of_known_tone():
    time, values = sampled_tone(0.025, offset=0.3)
    assert tone_amplitude(time, values, FREQUENCY, 50e-9, 150e-9) == pytest.approx(0.025, rel=1e-3)


def test_tone_amplitude_ignores_sign_and_tracks_scale():
    time, values = sampled_tone(0.01)
    double = tone_amplitude(time, 2 * values, FREQUENCY, 20e-9, 180e-9)
    inverted = tone_amplitude(time, -values, FREQUENCY, 20e-9, 180e-9)
    assert double == pytest.approx(0.02, rel=1e-3)
    assert inverted == pytest.approx(0.01, rel=1e-3)


def test_tone_amplitude_rejects_window_outside_run():
    time, values = sampled_tone(0.01)
    with pytest.raises(MeasurementError, match="outside"):
        tone_amplitude(time, values, FREQUENCY, 150e-9, 250e-9)


def test_tone_amplitude_rejects_short_window():
    time, values = sampled_tone(0.01)
    with pytest.raises(MeasurementError, match="periods"):
        tone_amplitude(time, values, FREQUENCY, 10e-9, 11e-9)


def test_tone_amplitude_rejects_unequal_lengths():
    time, values = sampled_tone(0.01)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, values[:-1], FREQUENCY, 10e-9, 100e-9)


# EDGES AND LEVELS AT EDGES


def square_clock(high_from, period=20e-9, step=1e-9, stop=100e-9, supply=1.2):
    time = np.arange(0, stop, step)
    clock = np.where((time % period) >= high_from, supply, 0.0)
    return time, clock


def test_rising_edges_known_answer():
    # the clock jumps from 0 to 1.2 V between samples 4.5 ns apart, so 0.6 V is crossed half way
    time = np.array([0.0, 1e-9, 5.5e-9, 6.5e-9, 10e-9, 11e-9])
    clock = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 1.2])
    assert rising_edges(time, clock, 0.6) == pytest.approx([3.25e-9, 10.5e-9])


def test_rising_edges_ignore_falling_edges():
    time, clock = square_clock(10e-9)
    edges = rising_edges(time, clock, 0.6)
    assert edges.size == 5
    assert np.all(np.abs((edges % 20e-9) - 9.5e-9) < 1e-12)


@pytest.mark.parametrize("time, clock", [([0.0, 1.0], [0.0]), ([], []), ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0])])
def test_rising_edges_garbled_input_fails(time, clock):
    with pytest.raises(MeasurementError):
        rising_edges(time, clock, 0.5)


def test_values_before_reads_ahead_of_the_instant():
    time = np.linspace(0, 100e-9, 101)
    values = 2e6 * time
    read = values_before(time, values, [50e-9, 20.5e-9], 1e-9)
    assert read == pytest.approx([0.098, 0.039])


def test_values_before_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        values_before(time, time, [0.5e-9], 1e-9)
    with pytest.raises(MeasurementError):
        values_before(time, time, [101e-9], 0.0)


def test_values_before_garbled_input_fails():
    with pytest.raises(MeasurementError):
        values_before([0.0, 1.0, 2.0], [0.0, 1.0], [1.5], 0.0)
