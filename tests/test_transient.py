"""Transient figure tests."""

import numpy as np
import pytest

from measure import MeasureError
from measure.transient import (average, decay_ratio, gain, largest_magnitude, recovery_time,
                               rising_edges, settling_time)

FREQUENCY = 9000.0
PERIOD = 1 / FREQUENCY


def grid(stop, step=PERIOD / 300):
    return np.arange(0, stop + step / 2, step)


def ringing(time, step, tau, level=1e-9, baseline=2e-10):
    """Damped ring after a step at time step (tau < 0 grows)."""
    since = np.maximum(time - step, 0)
    return baseline + np.where(time >= step, level * np.exp(-since / tau) * np.sin(2 * np.pi * FREQUENCY * since), 0)


def input_step(time, step, size=1e-9):
    return np.where(time >= step, size, 0.0)


def test_decay_ratio_of_a_damped_ring():
    time = grid(4e-3)
    tau = 3 * PERIOD
    ratio = decay_ratio(time, ringing(time, 1e-3, tau), input_step(time, 1e-3), 1e-3, FREQUENCY)
    assert ratio == pytest.approx(np.exp(-10 * PERIOD / tau), rel=1e-3)


def test_decay_ratio_of_a_growing_ring():
    time = grid(4e-3)
    tau = -20 * PERIOD
    ratio = decay_ratio(time, ringing(time, 1e-3, tau), input_step(time, 1e-3), 1e-3, FREQUENCY)
    assert ratio == pytest.approx(np.exp(-10 * PERIOD / tau), rel=1e-3)
    assert ratio > 1


def test_decay_ratio_is_sign_free():
    time = grid(4e-3)
    output = ringing(time, 1e-3, 5 * PERIOD)
    source = input_step(time, 1e-3)
    assert decay_ratio(time, -output, -source, 1e-3, FREQUENCY) == pytest.approx(
        decay_ratio(time, output, source, 1e-3, FREQUENCY))


@pytest.mark.parametrize("level", [0.0, 1e-12])
def test_decay_ratio_of_a_stuck_filter_fails(level):
    time = grid(4e-3)
    output = 1.2e-7 + ringing(time, 1e-3, 0.2 * PERIOD, level=level, baseline=0)
    with pytest.raises(MeasureError, match="no response"):
        decay_ratio(time, output, input_step(time, 1e-3), 1e-3, FREQUENCY)


def test_decay_ratio_with_a_standing_output_fails():
    time = grid(4e-3)
    output = ringing(time, 1e-3, 2 * PERIOD, level=0.6e-9, baseline=1.2e-7)
    with pytest.raises(MeasureError, match="stands at"):
        decay_ratio(time, output, input_step(time, 1e-3), 1e-3, FREQUENCY)


def test_decay_ratio_with_a_small_offset():
    time = grid(4e-3)
    tau = 3 * PERIOD
    output = ringing(time, 1e-3, tau, level=0.8e-9, baseline=-1.5e-9)
    ratio = decay_ratio(time, output, input_step(time, 1e-3), 1e-3, FREQUENCY)
    assert ratio == pytest.approx(np.exp(-10 * PERIOD / tau), rel=1e-3)


def test_decay_ratio_without_input_step_fails():
    time = grid(4e-3)
    with pytest.raises(MeasureError, match="no input step"):
        decay_ratio(time, ringing(time, 1e-3, PERIOD), np.zeros(len(time)), 1e-3, FREQUENCY)


def test_decay_ratio_on_a_short_record_fails():
    time = grid(2.5e-3)
    with pytest.raises(MeasureError, match="record spans"):
        decay_ratio(time, ringing(time, 1e-3, PERIOD), input_step(time, 1e-3), 1e-3, FREQUENCY)


def test_average_weights_time():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([0.0, 2.0, 2.0, 2.0])
    assert average(time, values, 0.0, 4.0) == pytest.approx((1.0 + 6.0) / 4.0)
    assert average(time, values, 2.0, 4.0) == pytest.approx(2.0)


@pytest.mark.parametrize("values, expected", [([0.1, -0.5, 0.3], 0.5), ([-0.1, 0.5, -0.3], 0.5), ([0.6, 0.6, 0.6], 0.6)])
def test_largest_magnitude_takes_either_sign(values, expected):
    time = np.array([0.0, 1.0, 2.0])
    assert largest_magnitude(time, np.array(values), 0.0, 2.0) == pytest.approx(expected)


def test_largest_magnitude_of_a_stuck_node():
    time = grid(4e-3)
    inner = np.zeros(len(time))
    level = np.full(len(time), 0.6)
    assert largest_magnitude(time, inner - level, 2e-3, 4e-3) == pytest.approx(0.6)


def test_settling_time_of_an_exponential():
    time = grid(10e-3, step=1e-6)
    tau = 1e-3
    offset = 0.1 * np.exp(-np.maximum(time - 2e-3, 0) / tau)
    assert settling_time(time, offset, 2e-3, 10e-3, 5e-3) == pytest.approx(tau * np.log(20), rel=1e-3)
    assert settling_time(time, -offset, 2e-3, 10e-3, 5e-3) == pytest.approx(tau * np.log(20), rel=1e-3)


def test_settling_time_takes_the_last_exit():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    offset = np.array([0.02, 0.001, 0.001, -0.02, 0.001, 0.001])
    assert settling_time(time, offset, 0.0, 5.0, 0.005) == pytest.approx(3.0 + 15 / 19)


def test_settling_time_inside_the_band_is_zero():
    time = grid(1e-3)
    assert settling_time(time, np.full(len(time), 1e-3), 0.0, 1e-3, 5e-3) == 0.0


def test_no_settling_fails():
    time = grid(1e-3)
    with pytest.raises(MeasureError, match="outside the 5 mV band"):
        settling_time(time, np.full(len(time), -0.6), 0.0, 1e-3, 5e-3)


def recovery_record(tau, stop=5e-3, release=1e-3):
    time = grid(stop)
    since = np.maximum(time - release, 0)
    amplitude = np.where(time < release, 10.0, 1.0 + 9.0 * np.exp(-since / tau))
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time)


def test_recovery_time_of_an_exponential():
    tau = 0.2e-3
    time, values = recovery_record(tau)
    found = recovery_time(time, values, FREQUENCY, 1e-3, 5e-3)
    # the amplitude is within 10% from tau ln 90 on, counted in whole periods
    assert tau * np.log(90) - PERIOD < found < tau * np.log(90) + PERIOD
    assert found * FREQUENCY == pytest.approx(round(found * FREQUENCY))


def test_recovery_time_longer_for_slower_recovery():
    fast = recovery_time(*recovery_record(0.1e-3), FREQUENCY, 1e-3, 5e-3)
    slow = recovery_time(*recovery_record(0.4e-3), FREQUENCY, 1e-3, 5e-3)
    assert slow > 3 * fast


def test_unrecovered_record_fails():
    with pytest.raises(MeasureError, match="not settled"):
        recovery_time(*recovery_record(3e-3), FREQUENCY, 1e-3, 5e-3)


def test_gain_at_a_harmonic():
    time = grid(3e-3, step=PERIOD / 2000)
    source = 1e-9 * np.sin(2 * np.pi * FREQUENCY * time) + 1e-9 * np.sin(2 * np.pi * 10 * FREQUENCY * time)
    output = 2e-9 * np.cos(2 * np.pi * FREQUENCY * time) + 0.1e-9 * np.sin(2 * np.pi * 10 * FREQUENCY * time + 1)
    assert gain(time, output, source, FREQUENCY, 1e-3, 10) == pytest.approx(2.0, rel=1e-4)
    assert gain(time, output, source, FREQUENCY, 1e-3, 10, order=10) == pytest.approx(0.1, rel=1e-3)


def test_gain_without_input_fails():
    time = grid(3e-3)
    output = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasureError, match="no input"):
        gain(time, output, np.zeros(len(time)), FREQUENCY, 1e-3, 10)


def test_rising_edges_count_one_for_each_period():
    time = grid(12 * PERIOD)
    decision = np.where(np.sin(2 * np.pi * FREQUENCY * time) > 0.5, 1.8, 0.0)
    supply = np.full_like(time, 1.8)
    assert rising_edges(time, decision, supply / 2, 1 * PERIOD, 11 * PERIOD) == 10


def test_rising_edges_of_a_steady_level_are_none():
    time = grid(12 * PERIOD)
    supply = np.full_like(time, 1.8)
    assert rising_edges(time, np.full_like(time, 0.2), supply / 2, PERIOD, 11 * PERIOD) == 0
