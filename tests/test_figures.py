import math

import numpy as np
import pytest

from measure import figures
from measure.waveform import MeasureError


def test_box_drift_of_a_straight_line():
    temperature = np.linspace(-20, 100, 25)
    volts = 0.6 * (1 + 20e-6 * (temperature - 40))
    assert figures.box_drift_ppm(temperature, volts) == pytest.approx(20.0, rel=1e-3)


def test_box_drift_of_a_parabola_takes_the_whole_spread():
    temperature = np.linspace(-20, 100, 121)
    volts = 0.6 - 1e-7 * (temperature - 40) ** 2
    spread = 1e-7 * 60 ** 2
    mean = volts.mean()
    assert figures.box_drift_ppm(temperature, volts) == pytest.approx(spread / (mean * 120) * 1e6, rel=1e-6)


def test_box_drift_is_the_same_for_either_sign_and_order():
    temperature = np.linspace(-20, 100, 13)
    rising = 0.6 + 3e-6 * temperature
    falling = 0.6 - 3e-6 * temperature
    assert figures.box_drift_ppm(temperature, rising) == pytest.approx(figures.box_drift_ppm(temperature, falling), rel=1e-2)
    assert figures.box_drift_ppm(temperature[::-1], rising[::-1]) == pytest.approx(figures.box_drift_ppm(temperature, rising))


def test_box_drift_ignores_points_outside_the_range():
    temperature = np.array([-40, -20, 40, 100, 125])
    volts = np.array([0.5, 0.6, 0.6, 0.6, 0.7])
    assert figures.box_drift_ppm(temperature, volts) == 0


def test_box_drift_refuses_a_short_sweep():
    with pytest.raises(MeasureError):
        figures.box_drift_ppm(np.linspace(0, 100, 5), np.full(5, 0.6))
    with pytest.raises(MeasureError):
        figures.box_drift_ppm(np.linspace(-20, 80, 5), np.full(5, 0.6))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-6, 20001)
    start, tau = 10e-6, 8e-6
    volts = np.where(time < start, 0, 0.6 * (1 - np.exp(-(time - start) / tau)))
    assert figures.settle_time(time, volts, start) == pytest.approx(tau * math.log(100), rel=2e-3)
    assert figures.settle_time(time, volts, 0.0) == pytest.approx(start + tau * math.log(100), rel=2e-3)


def test_settle_time_of_a_falling_edge_and_of_a_late_overshoot():
    time = np.linspace(0, 100e-6, 10001)
    falling = 0.6 + 0.3 * np.exp(-time / 5e-6)
    assert figures.settle_time(time, falling, 0.0) == pytest.approx(5e-6 * math.log(0.3 / 0.006), rel=2e-3)
    bumped = np.full_like(time, 0.6)
    bumped[(time > 40e-6) & (time < 41e-6)] = 0.62
    assert figures.settle_time(time, bumped, 0.0) == pytest.approx(41e-6, abs=0.02e-6)


def test_settle_time_fails_when_the_record_ends_outside_the_band():
    time = np.linspace(0, 10e-6, 101)
    volts = np.full_like(time, 0.6)
    volts[-1] = 0.7
    volts[-2] = 0.5
    with pytest.raises(MeasureError):
        figures.settle_time(time, volts, 0.0)
    with pytest.raises(MeasureError):
        figures.settle_time(time, volts, 20e-6)


def test_largest_excursion_either_way():
    time = np.linspace(0, 10e-6, 1001)
    dip = np.full_like(time, 0.6)
    dip[500] = 0.594
    peak = np.full_like(time, 0.6)
    peak[500] = 0.609
    assert figures.largest_excursion(time, dip, 0, 10e-6, 0.6) == pytest.approx(0.01)
    assert figures.largest_excursion(time, peak, 0, 10e-6, 0.6) == pytest.approx(0.015)
    assert figures.largest_excursion(time, peak, 6e-6, 10e-6, 0.6) == 0


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 901)
    gain = two_pole(frequency, 1000.0, 1e3, 1e6)
    margin, dc_gain, crossing = figures.phase_margin(frequency, gain)
    # exact crossing of |T| = 1
    w = np.logspace(5, 7, 200001)
    exact = w[np.argmin(np.abs(np.abs(two_pole(w, 1000.0, 1e3, 1e6)) - 1))]
    expected = 180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert dc_gain == pytest.approx(60.0, abs=0.01)
    assert crossing == pytest.approx(exact, rel=0.01)


def test_phase_margin_tells_close_poles_from_far_ones():
    frequency = np.logspace(0, 9, 901)
    far, _, _ = figures.phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 10e6))
    near, _, _ = figures.phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 0.5e6))
    assert far > 80 and near < 40


def test_phase_margin_refuses_positive_feedback_and_a_loop_without_crossing():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, -two_pole(frequency, 1000.0, 1e3, 1e6))
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency[:200], two_pole(frequency[:200], 1e6, 1e3, 1e6))


def test_tian_recovers_a_loaded_loop():
    frequency = np.logspace(0, 8, 81)
    s = 2j * np.pi * frequency
    forward = two_pole(frequency, 400.0, 2e3, 3e6)
    source = 2e6 / (1 + s * 2e6 * 1e-12)
    load = 1 / (s * 5e-12 + 1 / 50e6)
    # the voltage source runs from the load side to the driving side, the current source pushes into the load side
    common = 1 + forward + source / load
    voltage_node = 1 / common
    voltage_current = -voltage_node / load
    current_node = source / common
    current_current = 1 - current_node / load
    gain = figures.tian_loop_gain(voltage_node, voltage_current, current_node, current_current)
    assert np.allclose(gain, forward * load / (load + source), rtol=1e-9)
    plain = -voltage_node / (voltage_node - 1)
    assert not np.allclose(gain, plain, rtol=0.1)
