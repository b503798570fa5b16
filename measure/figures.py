import numpy as np

from .waveform import MeasureError


def box_drift_ppm(temperature, volts, low=-20.0, high=100.0):
    """Box-method drift: the output's whole spread over the range, per kelvin, against its mean."""
    temperature, volts = np.asarray(temperature, float), np.asarray(volts, float)
    if temperature.min() > low + 0.01 or temperature.max() < high - 0.01:
        raise MeasureError(f"the sweep covers {temperature.min():g} to {temperature.max():g} C, not {low:g} to {high:g} C")
    inside = (temperature >= low - 0.01) & (temperature <= high + 0.01)
    if inside.sum() < 3:
        raise MeasureError("fewer than three points in the temperature range")
    chosen = volts[inside]
    mean = chosen.mean()
    if mean <= 0:
        raise MeasureError(f"the output's mean is {mean:g} V")
    return (chosen.max() - chosen.min()) / (mean * (high - low)) * 1e6


def settle_time(time, volts, start, band=0.01, tail=0.05):
    """Time from start until the signal stays within band (a fraction) of its final value.

    The final value is the mean of the last share tail of the record after start, which must itself
    be steady to half the band.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    ending = time >= time[-1] - tail * (time[-1] - start)
    final = volts[ending].mean()
    if final == 0:
        raise MeasureError("the final value is zero, so no relative band exists")
    if np.abs(volts[ending] - final).max() > 0.5 * band * abs(final):
        raise MeasureError("the signal is not steady at the end of the record")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(volts - final) > band * abs(final)))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + np.sign(volts[last] - final) * band * abs(final)
    fraction = (volts[last] - edge) / (volts[last] - volts[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def _window(time, volts, start, stop):
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two samples in the window")
    return time[inside], volts[inside]


def largest_excursion(time, volts, start, stop, reference):
    """The largest departure from reference within start to stop, as a fraction of reference."""
    _, chosen = _window(time, volts, start, stop)
    return np.abs(chosen - reference).max() / abs(reference)


def level(time, volts, start, stop):
    """The mean of the signal over a window."""
    chosen_time, chosen = _window(time, volts, start, stop)
    return np.trapezoid(chosen, chosen_time) / (chosen_time[-1] - chosen_time[0])


def tian_loop_gain(voltage_node, voltage_current, current_node, current_current):
    """Return ratio from the two injections at one break.

    The voltage source runs from the measured node (its positive end) to the driving side, and the
    current source pushes into the measured node. Arguments are the node voltage and the source
    current of the voltage-injection run, then of the current-injection run.
    """
    cross = voltage_current * current_node - voltage_node * current_current
    return -1.0 / (1.0 - 1.0 / (2.0 * cross + voltage_node + current_current))


def phase_margin(frequency, gain):
    """(phase margin in degrees, DC gain in dB, unity-gain frequency in Hz) of a return ratio."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the return ratio's phase at {frequency[0]:g} Hz is {phase[0]:.0f} degrees, so the loop is not negative there")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("the loop gain never falls below one")
    after = below[0]
    before = after - 1
    share = np.log(magnitude[before]) / (np.log(magnitude[before]) - np.log(magnitude[after]))
    crossing = np.exp(np.log(frequency[before]) + share * (np.log(frequency[after]) - np.log(frequency[before])))
    phase_there = phase[before] + share * (phase[after] - phase[before])
    return 180.0 + phase_there, 20 * np.log10(magnitude[0]), crossing
