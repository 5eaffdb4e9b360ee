import numpy as np

from measurement.spice_output import MeasurementError


def gain_db(output, source):
    """Voltage gain of complex phasors in dB."""
    source = np.abs(np.asarray(source))
    if np.any(source == 0):
        raise MeasurementError("source amplitude is zero")
    return 20 * np.log10(np.abs(np.asarray(output)) / source)


def best_code(gains):
    """Code with the highest gain; the lower code wins a tie."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size == 0:
        raise MeasurementError("no gains to choose from")
    if not np.all(np.isfinite(gains)):
        raise MeasurementError("a gain is not finite")
    code = int(np.argmax(gains))
    return code, float(gains[code])


def tuning_loss_db(gains, code):
    """Gain of the best code less the gain at the code the search ended on."""
    best, best_gain = best_code(gains)
    if not 0 <= code < len(gains):
        raise MeasurementError(f"code {code} is outside the bank")
    return best_gain - float(gains[code])


def samples(time, values):
    """A waveform as arrays, checked for equal length, at least two points and monotonic time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values differ in length or are empty")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, values


def window(time, values, start, stop):
    time, values = samples(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few samples in the window")
    return time[inside], values[inside]


def tone_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of one tone, fitted with its offset by least squares."""
    time, values = window(time, values, start, stop)
    if (stop - start) * frequency < 2:
        raise MeasurementError("the window holds fewer than two periods")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time)])
    weights = np.gradient(time)
    solution, *_ = np.linalg.lstsq(basis * weights[:, None] ** 0.5, values * weights**0.5, rcond=None)
    return float(np.hypot(solution[0], solution[1]))


def rising_edges(time, clock, threshold):
    """Times at which clock rises through threshold, interpolated between samples."""
    time, clock = samples(time, clock)
    index = np.nonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def values_before(time, values, instants, lead):
    """Values a lead time ahead of each instant, interpolated between samples."""
    time, values = samples(time, values)
    instants = np.asarray(instants, dtype=float) - lead
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the run")
    return np.interp(instants, time, values)
