import numpy as np
import pytest

from rovphase import measure, noise
from rovphase.model import Loop

# a loop with a negligible C2 is the second-order type-II loop whose integrals have closed forms
ICP, KVCO, R, C1, N = 60e-6, 800e6, 5e3, 70e-12, 16


def second_order():
    loop = Loop(icp=ICP, kvco=KVCO, r=R, c1=C1, c2=1e-18, n=N)
    gain = ICP * KVCO / N
    omega = np.sqrt(gain / C1)
    return loop, omega, gain * R / (2 * omega)


def test_high_pass_of_an_oscillator_spectrum_gives_the_closed_form_integral():
    # S_x = a / f^2 through |s^2 / (s^2 + 2 zeta wn s + wn^2)|^2 integrates to a pi^2 / (2 zeta wn)
    loop, omega, zeta = second_order()
    a = 1e-18
    frequencies = noise.grid(1.0, 1e11, 400)
    high, _ = noise.shaping(loop, frequencies)
    integral = noise.rms(frequencies, a / frequencies ** 2 * high, 1.0, 1e11) ** 2
    assert integral == pytest.approx(a * np.pi ** 2 / (2 * zeta * omega), rel=0.01)


def test_low_pass_of_white_edge_noise_gives_the_noise_bandwidth():
    # |G / (1 + G)|^2 of this loop integrates over f to wn (1 + 4 zeta^2) / (8 zeta)
    loop, omega, zeta = second_order()
    frequencies = noise.grid(1.0, 1e11, 400)
    _, low = noise.shaping(loop, frequencies)
    integral = noise.rms(frequencies, low, 1.0, 1e11) ** 2
    assert integral == pytest.approx(omega * (1 + 4 * zeta ** 2) / (8 * zeta), rel=0.01)


def test_oscillator_spectrum_from_its_rate():
    assert noise.oscillator(4e-20, 1e6) == pytest.approx(4e-20 / (2 * np.pi * 1e6) ** 2)
    assert noise.oscillator([4e-20, 4e-20], [1e6, 2e6]) == pytest.approx(
        [4e-20 / (2 * np.pi * 1e6) ** 2, 1e-20 / (2 * np.pi * 1e6) ** 2])


def test_resample_is_linear_in_log_log_and_flat_beyond_the_ends():
    frequencies = np.array([1e3, 1e5, 1e7])
    density = 1e-10 / frequencies
    assert noise.resample(frequencies, density, [1e4, 1e6, 1e2, 1e9]) == pytest.approx([1e-14, 1e-16, 1e-13, 1e-17])
    with pytest.raises(measure.MeasurementError):
        noise.resample(frequencies[::-1], density, [1e4])
    with pytest.raises(measure.MeasurementError):
        noise.resample(frequencies, -density, [1e4])


def test_vctrl_noise_reaches_the_delay_through_the_gain():
    loop, _, _ = second_order()
    # 1 uV/sqrt(Hz) at 1 MHz: 800 Hz/sqrt(Hz) of frequency, 800 / (2.5e9 * 2 pi 1e6) s/sqrt(Hz) of delay
    density = noise.from_vctrl(loop, 2.5e9, 1e6, 1e-12)
    assert np.sqrt(density) == pytest.approx(800 / (2.5e9 * 2 * np.pi * 1e6))


def test_pump_noise_over_its_duty():
    white, flicker = noise.pump_current(1e-22, 1e-16, 1e-25, 0.0, 0.1)
    assert white == pytest.approx(0.1 * 1e-22 + 0.9 * 1e-25)
    assert flicker == pytest.approx(0.01 * 1e-16)
    with pytest.raises(measure.MeasurementError):
        noise.pump_current(1e-22, 0, 0, 0, 1.5)


def test_edge_and_reference_noise():
    # 1 ps rms edges at 156.25 MHz spread 1e-24 s^2 over 78.125 MHz
    assert noise.edge_noise(1e-12, 156.25e6) == pytest.approx(1e-24 / 78.125e6)
    # -150 dBc/Hz: S_phi = 2e-15 rad^2/Hz
    assert noise.reference_floor(-150, 156.25e6) == pytest.approx(2e-15 / (2 * np.pi * 156.25e6) ** 2)
    with pytest.raises(measure.MeasurementError):
        noise.edge_noise(float("nan"), 156.25e6)


def test_phase_noise_and_figure_of_merit():
    # S_phi = 2e-10 rad^2/Hz is -100 dBc/Hz
    density = 2e-10 / (2 * np.pi * 2.5e9) ** 2
    assert noise.phase_noise_dbc(2.5e9, density) == pytest.approx(-100)
    assert noise.figure_of_merit(-100, 2.5e9, 30e-3) == pytest.approx(-100 - 67.9588 + 14.7712, abs=1e-3)


def test_rms_of_a_flat_spectrum_and_bad_grids():
    frequencies = noise.grid()
    assert noise.rms(frequencies, np.full_like(frequencies, 1e-30)) == pytest.approx(np.sqrt(77e6 * 1e-30))
    with pytest.raises(measure.MeasurementError):
        noise.rms(frequencies[::-1], np.full_like(frequencies, 1e-30))
    with pytest.raises(measure.MeasurementError):
        noise.rms(frequencies[10:], np.full(frequencies.size - 10, 1e-30))
    with pytest.raises(measure.MeasurementError):
        noise.rms(frequencies, np.full_like(frequencies, -1e-30))


def test_ripple_jitter_above_and_below_the_loop_bandwidth():
    loop, _, _ = second_order()
    # far above the bandwidth the loop does nothing: 2 * 100 MHz/V * 10 mV / (2.5 GHz * 2 pi * 5 GHz)
    far = noise.ripple_jitter(loop, 2.5e9, 100e6, 10e-3, 5e9)
    assert far == pytest.approx(2 * 100e6 * 10e-3 / (2.5e9 * 2 * np.pi * 5e9), rel=1e-3)
    # far below it the loop takes the ripple out
    assert noise.ripple_jitter(loop, 2.5e9, 100e6, 10e-3, 1e3) < 1e-3 * 2 * 100e6 * 10e-3 / (2.5e9 * 2 * np.pi * 1e3)


def test_white_edges_of_the_output_clock_over_the_integration_band():
    # 100 fs on every edge of 2.5 GHz leaves sqrt(2 * 77 MHz / 2.5 GHz) of it between 1 and 78 MHz
    frequencies = noise.grid()
    edges = np.full_like(frequencies, noise.edge_noise(100e-15, 2.5e9))
    assert noise.rms(frequencies, edges) == pytest.approx(100e-15 * np.sqrt(2 * 77e6 / 2.5e9), rel=1e-6)
