from math import atan, degrees, pi, sqrt

import numpy as np
import pytest

from rovphase.model import Loop


def plan():
    return Loop(icp=60e-6, kvco=500e6, r=8e3, c1=45e-12, c2=1.5e-12)


def test_filter_impedance_limits():
    loop = plan()
    low, high = 1e3, 1e11
    assert abs(loop.z(2j * pi * low)) == pytest.approx(1 / (2 * pi * low * 46.5e-12), rel=1e-3)
    assert abs(loop.z(2j * pi * high)) == pytest.approx(1 / (2 * pi * high * 1.5e-12), rel=1e-3)


def test_phase_margin_matches_zero_and_pole():
    loop = plan()
    crossover = loop.crossover()
    zero = 1 / (2 * pi * 8e3 * 45e-12)
    pole = 1 / (2 * pi * 8e3 * 45e-12 * 1.5e-12 / 46.5e-12)
    expected = degrees(atan(crossover / zero) - atan(crossover / pole))
    assert loop.phase_margin() == pytest.approx(expected, abs=0.01)
    assert abs(loop.open_loop(crossover)) == pytest.approx(1, rel=1e-6)
    assert 60 < loop.phase_margin() < 75


def test_crossover_scales_with_gain():
    low = Loop(icp=60e-6, kvco=250e6, r=8e3, c1=45e-12, c2=1.5e-12)
    high = Loop(icp=60e-6, kvco=1000e6, r=8e3, c1=45e-12, c2=1.5e-12)
    assert 1.0e6 < low.crossover() < plan().crossover() < high.crossover() < 6e6
    assert low.phase_margin() < plan().phase_margin()


def test_bandwidth_is_the_minus_3db_point():
    loop = plan()
    bandwidth = loop.bandwidth()
    assert abs(loop.closed_loop(bandwidth)) / 16 == pytest.approx(1 / sqrt(2), rel=1e-4)
    assert abs(loop.closed_loop(1e3)) / 16 == pytest.approx(1, rel=1e-3)
    assert loop.crossover() < bandwidth < 2 * loop.crossover()


def test_step_response_settles_from_either_sign():
    loop = plan()
    times, lagging = loop.step_response(0.5e-9, cycles=400)
    _, leading = loop.step_response(-0.5e-9, cycles=400)
    assert times[1] == pytest.approx(6.4e-9)
    assert lagging[0] == 0.5e-9
    assert lagging[1] < lagging[0]
    assert leading == pytest.approx(-lagging, abs=1e-15)
    assert abs(lagging[-1]) < 1e-12


def test_step_response_frequency_offset_sign():
    loop = plan()
    _, fast = loop.step_response(0.0, frequency_offset=10e6, cycles=5)
    assert fast[1] < 0
    period_change = -6.4e-9 * 10e6 / 2.5e9
    assert fast[1] == pytest.approx(period_change, rel=0.05)


def test_step_response_matches_continuous_time_for_a_slow_loop():
    slow = Loop(icp=10e-6, kvco=100e6, r=8e3, c1=45e-12, c2=1.5e-12)
    _, errors = slow.step_response(20e-12, cycles=2000)
    from scipy import signal

    numerator = np.array([8e3 * 45e-12, 1.0])
    denominator = np.polymul([46.5e-12 * 8e3 * 45e-12 * 1.5e-12 / 46.5e-12, 46.5e-12], [1.0, 0, 0])
    gain = 10e-6 / (2 * pi) * 2 * pi * 100e6 / 16
    closed = signal.TransferFunction(np.polymul(numerator, [gain]), np.polyadd(denominator, np.polymul(numerator, [gain])))
    times = np.arange(2000) / 156.25e6
    _, response = signal.step(closed, T=times)
    assert errors / 20e-12 == pytest.approx(1 - response, abs=0.03)
