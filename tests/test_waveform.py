"""Waveform measurement tests"""

import numpy as np
import pytest

from napvfc.errors import MeasurementError
from napvfc.waveform import (average_current, crossings, duty_cycle, edges, edges_after,
                             frequency, high_level, period_window, release_time, swing_midpoint, time_average)

US = 1e-6
RAMP = 20e-9
HIGH = 3.3


def square_wave(highs, stop, seed=1, fillers=400):
    """Trapezoid wave high between each (rise, fall) at half swing, on a random non-uniform grid.

    Every corner is a sample, so the wave is exactly linear between samples.
    """
    corners_t, corners_v = [0.0], [0.0]
    for rise, fall in highs:
        corners_t += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        corners_v += [0.0, HIGH, HIGH, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)

    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate((corners_t, rng.uniform(0, stop, fillers) ** 2 / stop)))
    return time, np.interp(time, corners_t, corners_v)


def periodic(first_rise, period, high, count):
    return [(first_rise + n * period, first_rise + n * period + high) for n in range(count)]


# Edges

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 0.0])
    assert crossings(time, values, 2.5, "rising") == pytest.approx([2.5])
    assert crossings(time, values, 1.5, "falling") == pytest.approx([3.5])


def test_rising_and_falling_edges_are_kept_apart():
    highs = [(1.0 * US, 1.3 * US), (2.0 * US, 2.7 * US), (3.1 * US, 3.2 * US)]
    time, values = square_wave(highs, 4.0 * US)
    rises, falls = zip(*highs)
    np.testing.assert_allclose(edges(time, values, "rising"), rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(edges(time, values, "falling"), falls, rtol=0, atol=1e-15)


def test_edges_at_given_threshold():
    time, values = square_wave([(1.0 * US, 2.0 * US)], 3.0 * US)
    rising = edges(time, values, "rising", threshold=0.25 * HIGH)
    assert rising == pytest.approx([1.0 * US - RAMP / 4], abs=1e-15)


@pytest.mark.parametrize("swing", [0.0, 0.3])
def test_small_swing_is_not_digital(swing):
    time = np.linspace(0, 1e-6, 50)
    values = 1.2 + swing * (np.arange(50) % 2)
    with pytest.raises(MeasurementError, match="swings"):
        edges(time, values, "falling")


def test_threshold_is_half_the_swing():
    assert swing_midpoint(np.array([0.2, 3.0, 1.0, 3.4])) == pytest.approx(1.8)


def test_edges_after_drops_earlier_edges():
    assert list(edges_after([1.0, 2.0, 3.0], 2.0)) == [3.0]


# Reset release

def test_release_at_reset_crossing():
    time = np.array([0.0, 1.0, 4.99, 5.01, 7.0, 9.0]) * US
    reset_n = np.array([0.0, 0.0, 0.0, 3.3, 3.3, 3.3])
    assert release_time(time, reset_n) == pytest.approx(5.0 * US, abs=1e-15)


def test_reset_never_released_fails():
    time = np.linspace(0, 1e-6, 10)
    reset_n = np.where(time < 0.5e-6, 3.3, 0.0)
    with pytest.raises(MeasurementError, match="never released"):
        release_time(time, reset_n)


def test_reset_asserted_again_fails():
    time, reset_n = square_wave([(1.0 * US, 3.0 * US)], 5.0 * US)
    with pytest.raises(MeasurementError, match="asserted again"):
        release_time(time, reset_n)


# Periods and frequency

def test_periods_counted_on_falling_edges():
    falling = np.array([1.0, 2.5, 4.5, 7.0, 10.0, 13.5])
    assert period_window(falling, 1, 1) == (1.0, 2.5)
    assert period_window(falling, 2, 4) == (2.5, 10.0)
    assert frequency(falling, 2, 4) == pytest.approx(3 / 7.5)


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError, match="4 falling edges after release, 5 needed"):
        period_window(np.array([1.0, 2.0, 3.0, 4.0]), 2, 4)


def test_frequency_of_drifting_wave():
    # Let each period and each high phase differ, so a window on rising edges
    # or shifted by one edge gives a different frequency
    rises = np.array([0.5, 3.0, 5.7, 8.2, 10.9, 13.3, 16.0]) * US
    falls = np.array([1.8, 4.4, 6.9, 9.6, 12.1, 14.9, 17.2]) * US
    time, values = square_wave(list(zip(rises, falls)), 18.0 * US)

    falling = edges(time, values, "falling")
    expected = 3 / (falls[4] - falls[1])
    assert frequency(falling, 2, 4) == pytest.approx(expected, rel=1e-9)
    assert abs(3 / (rises[4] - rises[1]) / expected - 1) > 1e-3
    assert abs(3 / (falls[5] - falls[2]) / expected - 1) > 1e-3


# Duty cycle and averages

def test_duty_of_uneven_wave():
    period, high = 2.59 * US, 0.30 * 2.59 * US
    time, values = square_wave(periodic(0.7 * US, period, high, 8), 22.0 * US)
    falling = edges(time, values, "falling")
    start, stop = period_window(falling, 2, 4)
    assert frequency(falling, 2, 4) == pytest.approx(1 / period, rel=1e-9)
    assert duty_cycle(time, values, start, stop) == pytest.approx(0.30, rel=1e-9)


def test_duty_of_wave_high_at_both_ends():
    time, values = square_wave([(1.0 * US, 2.0 * US), (3.0 * US, 4.0 * US)], 5.0 * US)
    values = HIGH - values
    assert duty_cycle(time, values, 0.0, 5.0 * US) == pytest.approx(3 / 5, rel=1e-9)
    assert duty_cycle(time, values, 1.5 * US, 3.5 * US) == pytest.approx(0.5, rel=1e-9)


def test_supply_current_is_positive_when_delivered():
    # Draw 150 uA plus 20 uA/V of the output, as ngspice reports it (negative)
    period, high = 2.5 * US, 1.1 * US
    time, values = square_wave(periodic(0.4 * US, period, high, 7), 18.0 * US, seed=7)
    source_current = -(150e-6 + 20e-6 * values)

    falling = edges(time, values, "falling")
    start, stop = period_window(falling, 2, 4)
    expected = 150e-6 + 20e-6 * HIGH * high / period
    assert average_current(time, source_current, start, stop) == pytest.approx(expected, rel=1e-9)


def test_time_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([0.0, 2.0, 2.0, 7.0])
    expected = (1.0 + 1.0 + 2.5 * 4.5) / 4.0
    assert time_average(time, values) == pytest.approx(expected)
    assert time_average(time, values, 0.5, 1.25) == pytest.approx((1.5 * 0.5 + 2.0 * 0.25) / 0.75)


def test_window_outside_record_fails():
    with pytest.raises(MeasurementError, match="outside the record"):
        time_average(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


@pytest.mark.parametrize("levels", [(1.20, 1.10, 1.15), (1.15, 1.20, 1.10)])
def test_high_level_is_lowest_plateau(levels):
    # Lower the second half of each pulse's plateau, which only a mid-pulse sample sees
    time = np.array([0, 1, 1.01, 1.5, 1.51, 2, 2.01, 3, 3.01, 3.5, 3.51, 4, 4.01,
                     5, 5.01, 5.5, 5.51, 6, 6.01, 7.0]) * US
    values = [0.0]
    for level in levels:
        values += [0.0, level, level, level - 0.05, level - 0.05, 0.0]
    values = np.array(values + [0.0])
    assert high_level(time, values, 0.5 * US, 6.5 * US) == pytest.approx(min(levels), abs=0.03)
    assert high_level(time, values, 2.5 * US, 4.5 * US) == pytest.approx(levels[1], abs=0.03)


def test_high_level_without_pulse_fails():
    time, values = square_wave([(1.0 * US, 2.0 * US)], 5.0 * US)
    with pytest.raises(MeasurementError, match="no high phase"):
        high_level(time, values, 2.5 * US, 4.5 * US)
