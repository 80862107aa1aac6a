import numpy as np
import pytest

from rovphase.measure import (MeasurementError, frequency, locked_cycles, phase_errors, rising_edges, worst)


def square(frequency_hz, delay, stop, points_per_period=64, low=0.0, high=1.2):
    time = np.linspace(0, stop, int(stop * frequency_hz * points_per_period) + 1)
    phase = (time - delay) * frequency_hz % 1
    return time, np.where(phase < 0.5, high, low)


def test_rising_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.2, 1.0, 0.4, 1.2])
    assert rising_edges(time, value, 0.6) == pytest.approx([1.5, 3.25])


def test_rising_edges_ignore_falling_edges():
    time = np.linspace(0, 1, 1001)
    value = np.cos(2 * np.pi * 3 * time)
    edges = rising_edges(time, value, 0.0)
    assert edges == pytest.approx([0.75 / 3, 1.75 / 3, 2.75 / 3], abs=1e-6)


def test_frequency_of_a_clock():
    time = np.linspace(0, 20e-9, 20001)
    value = np.sin(2 * np.pi * 2.5e9 * time)
    edges = rising_edges(time, value, 0.0)
    assert frequency(edges) == pytest.approx(2.5e9, rel=1e-5)
    assert frequency(edges, start=5e-9, stop=15e-9) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasurementError):
        frequency([1e-9], 0, 1)
    with pytest.raises(MeasurementError):
        frequency([1e-9, 2e-9, 3e-9], start=2.5e-9)


def test_phase_error_sign_follows_feedback_lag():
    reference = np.arange(10) * 6.4e-9 + 1e-9
    _, lagging = phase_errors(reference, reference + 0.5e-9)
    _, leading = phase_errors(reference, reference - 0.3e-9)
    assert lagging == pytest.approx(np.full(10, 0.5e-9))
    assert leading == pytest.approx(np.full(10, -0.3e-9))


def test_phase_error_pairs_nearest_edge_and_drops_unpaired():
    reference = np.arange(6) * 6.4e-9 + 10e-9
    feedback = reference[2:] + np.array([100e-12, 50e-12, -20e-12, 5e-12])
    times, errors = phase_errors(reference, feedback)
    assert times == pytest.approx(reference[2:])
    assert errors == pytest.approx([100e-12, 50e-12, -20e-12, 5e-12])


def test_phase_error_from_waveforms():
    reference = rising_edges(*square(156.25e6, 1.0e-9, 200e-9, 4096), 0.6)
    feedback = rising_edges(*square(156.25e6, 1.25e-9, 200e-9, 4096), 0.6)
    _, errors = phase_errors(reference, feedback)
    assert errors == pytest.approx(np.full(errors.size, 0.25e-9), abs=2e-12)


def test_phase_error_refuses_garbled_edges():
    with pytest.raises(MeasurementError):
        phase_errors([1e-9], [1e-9])
    with pytest.raises(MeasurementError):
        phase_errors([2e-9, 1e-9, 3e-9], [1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        phase_errors([0, 1e-9, 2e-9], [10e-9, 11e-9])


def test_locked_cycles_counts_back_from_the_end():
    errors = np.concatenate([np.linspace(500e-12, 25e-12, 20), np.full(40, 5e-12)])
    assert locked_cycles(errors) == 39
    errors[-10] = 5e-12 + 2.5e-12
    assert locked_cycles(errors) == 8


def test_locked_cycles_window_and_step_limits():
    assert locked_cycles(np.full(50, 19e-12)) == 49
    assert locked_cycles(np.full(50, -21e-12)) == 0
    drifting = np.arange(50) * 1.9e-12 - 74e-12
    assert locked_cycles(drifting) == 21
    assert locked_cycles(-drifting) == 21
    assert locked_cycles(np.arange(50) * 2.1e-12 * (-1) ** np.arange(50)) == 0


def test_locked_cycles_refuses_missing_input():
    with pytest.raises(MeasurementError):
        locked_cycles([])
    with pytest.raises(MeasurementError):
        locked_cycles([1e-12, float("nan")])


def test_rising_edges_refuse_garbled_waveforms():
    with pytest.raises(MeasurementError):
        rising_edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        rising_edges([0, 2, 1], [0, 1, 0], 0.5)
    assert rising_edges([0, 1, 1, 2], [0, 0.2, 0.8, 1], 0.5) == pytest.approx([1.0])
    with pytest.raises(MeasurementError):
        rising_edges([0, 1, 2], [0, float("nan"), 1], 0.5)


def test_worst_in_both_orders():
    assert worst([48.0, 62.0], largest=False) == 48.0
    assert worst([62.0, 48.0], largest=False) == 48.0
    assert worst([2.1, 3.4]) == 3.4
    assert worst([3.4, 2.1]) == 3.4
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, float("nan")])
