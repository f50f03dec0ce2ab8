# ----------------------------------------------------------------------
# test_waveform.py  averages, crossings and settling on known signals
# ----------------------------------------------------------------------
import numpy as np
import pytest

from negrail.waveform import (MeasurementError, burst_groups, burst_starts, crossings, first_crossing, half_drift,
                              settle_time, time_average, trailing_average)
from waveforms import clock_bursts


def test_time_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    expected = (1.0 * 1.0 + 2.0 * 0.1 + 3.0 * 2.9) / 4.0
    assert time_average(time, values, 0.0, 4.0) == pytest.approx(expected)


def test_time_average_of_sine_over_whole_periods():
    time = np.linspace(0, 3e-6, 30001)
    values = 0.5 + np.sin(2 * np.pi * time / 1e-6)
    assert time_average(time, values, 0.25e-6, 2.25e-6) == pytest.approx(0.5, abs=1e-6)


def test_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        time_average(time, time, 0.5, 2.0)


def test_rising_and_falling_crossings_differ():
    time = np.linspace(0, 4, 401)
    values = np.where((time % 2) < 1, time % 2, 2 - time % 2)
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_no_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        first_crossing(time, np.zeros(11), 0.5, "rise")


def test_trailing_average_of_a_step():
    time = np.linspace(0, 2, 2001)
    values = (time >= 1).astype(float)
    ends, average = trailing_average(time, values, 0.5)
    assert np.interp(1.25, ends, average) == pytest.approx(0.5, abs=2e-3)
    assert np.interp(0.9, ends, average) == pytest.approx(0.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    values = -1.2 * (1 - np.exp(-time / 1e-6))
    assert settle_time(time, values, -1.26, -1.14, 0.0, 10e-6) == pytest.approx(
        1e-6 * np.log(20), rel=1e-3)


def test_settle_time_from_above_and_below_differ():
    time = np.linspace(0, 10e-6, 100001)
    under = -1.2 - 0.3 * np.exp(-time / 1e-6)
    over = -1.2 + 0.3 * np.exp(-time / 2e-6)
    assert settle_time(time, under, -1.26, -1.14, 0, 10e-6) == pytest.approx(1e-6 * np.log(5), rel=1e-3)
    assert settle_time(time, over, -1.26, -1.14, 0, 10e-6) == pytest.approx(2e-6 * np.log(5), rel=1e-3)


def test_not_settled_at_the_end_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, np.zeros_like(time), -1.26, -1.14, 0, 10e-6)


def test_burst_starts_skip_cycles_inside_a_burst():
    time = np.arange(0, 3e-6, 1e-9)
    clock = clock_bursts(time, [0.1e-6, 0.2e-6, 1.1e-6, 2.3e-6])
    assert burst_starts(time, clock, 1.65, 150e-9) == pytest.approx([0.1e-6, 1.1e-6, 2.3e-6], abs=2e-9)


def test_burst_groups_count_pulses_within_the_gap():
    time = np.arange(0, 3e-6, 1e-9)
    clock = clock_bursts(time, [0.1e-6, 0.3e-6, 0.5e-6, 1.1e-6, 1.4e-6, 2.3e-6])
    groups = burst_groups(time, clock, 1.65, 250e-9)
    assert [count for _, count in groups] == [3, 1, 1, 1]
    assert [start for start, _ in groups] == pytest.approx([0.1e-6, 1.1e-6, 1.4e-6, 2.3e-6], abs=2e-9)


@pytest.mark.parametrize("starts, expected", [([0, 1, 2], 1.0), ([0, 1, 2, 3], 2.0), ([0, 1, 2, 3, 4], 2.0)])
def test_half_drift_of_a_ramp(starts, expected):
    time = np.linspace(0, 4, 4001)
    assert half_drift(time, time, np.array(starts, dtype=float)) == pytest.approx(expected, abs=1e-6)
    assert half_drift(time, -time, np.array(starts, dtype=float)) == pytest.approx(-expected, abs=1e-6)


def test_half_drift_needs_two_periods():
    time = np.linspace(0, 4, 401)
    with pytest.raises(MeasurementError):
        half_drift(time, time, np.array([0.0, 1.0]))
