"""Phase noise and jitter of the loop from its noise sources and the model's transfer functions.

Every spectrum here is one-sided and in the units of the excess delay x of the output clock (s^2/Hz), so that the
phase noise is L(f) = 10 log10((2 pi f0)^2 S_x(f) / 2) and the rms jitter is the square root of the integral of S_x.
The oscillator's noise enters as the spectrum of the rate dx/dt, which integrates to S_x = S_rate / (2 pi f)^2 and
is high-passed by 1 / (1 + G). Noise on vctrl reaches x through Kvco / (f0 2 pi f), high-passed the same way.
Edge noise at the detector's inputs is low-passed by G / (1 + G).
"""

import numpy as np

from rovphase import measure

BOLTZMANN = 1.380649e-23
LOW, HIGH = 1e6, 78e6


def grid(low=LOW, high=HIGH, points_a_decade=200):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(np.ceil(decades * points_a_decade)) + 1)


def oscillator(rate, frequencies):
    """Excess-delay spectrum of a free-running oscillator whose dx/dt has the spectrum rate at frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.asarray(rate, dtype=float) / (2 * np.pi * frequencies) ** 2


def resample(frequencies, density, grid):
    """A spectrum moved onto another frequency grid, linear in log-log, held flat beyond its ends."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError("a spectrum needs a rising frequency grid")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and frequencies[0] > 0):
        raise measure.MeasurementError("a spectrum to resample must be positive and finite")
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))


def from_vctrl(loop, f0, frequencies, density):
    """Excess-delay spectrum of the free-running oscillator from a vctrl noise density (V^2/Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    return (loop.kvco / (f0 * 2 * np.pi * frequencies)) ** 2 * np.asarray(density, dtype=float)


def shaping(loop, frequencies):
    """|1 / (1 + G)|^2, the oscillator's high-pass, and |G / (1 + G)|^2, the detector inputs' low-pass."""
    gain = loop.open_loop(frequencies)
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def pump_current(white_on, flicker_on, white_off, flicker_off, duty):
    """White and flicker terms of the pump's output current noise averaged over a reference cycle in which the
    pump is on for the share duty. White noise keeps the share of time, slow noise the square of its share."""
    if not 0 < duty < 1:
        raise measure.MeasurementError(f"a pump duty of {duty} is not a share of a cycle")
    return duty * white_on + (1 - duty) * white_off, duty ** 2 * flicker_on + (1 - duty) ** 2 * flicker_off


def edge_noise(sigma, f_ref):
    """Excess-delay spectrum of independent edges with rms jitter sigma, sampled at f_ref, up to f_ref / 2."""
    if not (np.isfinite(sigma) and sigma >= 0 and f_ref > 0):
        raise measure.MeasurementError(f"edge jitter {sigma} at {f_ref} Hz is not a jitter")
    return 2 * sigma ** 2 / f_ref


def reference_floor(dbc, f_ref):
    """Excess-delay spectrum of a reference clock with a flat phase noise floor in dBc/Hz."""
    return 2 * 10 ** (dbc / 10) / (2 * np.pi * f_ref) ** 2


def phase_noise_dbc(f0, density):
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(density, dtype=float) / 2)


def rms(frequencies, density, low=LOW, high=HIGH):
    """Square root of the integral of density from low to high (trapezoids on the given grid)."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError("an integral needs a rising frequency grid and a spectrum on it")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasurementError("a spectrum holds a value that is negative or not finite")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise measure.MeasurementError("the grid does not cover the integration range")
    keep = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(density[keep], frequencies[keep])))


def figure_of_merit(l_1mhz, f0, power):
    """The usual oscillator figure of merit (dBc/Hz) from the phase noise at 1 MHz and the power in W."""
    return l_1mhz - 20 * np.log10(f0 / 1e6) + 10 * np.log10(power / 1e-3)


def ripple_jitter(loop, f0, pushing, amplitude, frequency):
    """Peak-to-peak deterministic jitter (s) of the closed loop from a sine of amplitude (V) on a supply whose
    pushing is pushing (Hz/V), at frequency (Hz)."""
    high, _ = shaping(loop, np.array([frequency]))
    return float(2 * abs(pushing) * amplitude / (f0 * 2 * np.pi * frequency) * np.sqrt(high[0]))
