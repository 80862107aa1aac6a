import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402
from rovphase.measure import MeasurementError  # noqa: E402

PERIOD = 400e-12
SPACING = PERIOD / 8
START = 20e-12


def clock(time, rise, period=PERIOD, duty=0.5, ramp=2e-12):
    # linear ramps through zero, so interpolated crossings land exactly on the intended edges
    phase = (time - rise) % period
    high = duty * period
    return np.interp(phase, [0, ramp, high - ramp, high + ramp, period - ramp, period], [0, 1, 1, -1, -1, 0])


def phases(delays=None, duties=None, periods=None, stop=2.4e-9):
    time = np.linspace(0, stop, int(round(stop / 0.25e-12)) + 1)
    delays = [k * SPACING for k in range(8)] if delays is None else delays
    duties = duties or {}
    periods = periods or {}
    return time, [clock(time, delay, periods.get(k, PERIOD), duties.get(k, 0.5)) for k, delay in enumerate(delays)]


def test_phase_timing_of_one_late_phase():
    delays = [k * SPACING for k in range(8)]
    delays[3] += 3e-12
    time, differences = phases(delays)
    period, spacing, duty = ring.phase_timing(time, differences, START)
    expected = [SPACING] * 8
    expected[2], expected[3] = SPACING + 3e-12, SPACING - 3e-12
    assert period == pytest.approx(PERIOD, abs=1e-15)
    assert spacing == pytest.approx(expected, abs=1e-15)
    assert duty == pytest.approx([50.0] * 8, abs=1e-6)
    assert ring.spacing_error(period, spacing) == pytest.approx(3e-12, abs=1e-15)


def test_phase_timing_duty_of_one_phase():
    time, differences = phases(duties={5: 0.45})
    period, spacing, duty = ring.phase_timing(time, differences, START)
    assert duty[5] == pytest.approx(45.0, abs=1e-6)
    assert np.delete(duty, 5) == pytest.approx([50.0] * 7, abs=1e-6)
    assert spacing == pytest.approx([SPACING] * 8, abs=1e-15)


def test_phase_timing_averages_cycles():
    time, differences = phases()
    period, spacing, duty = ring.phase_timing(time, differences, START, cycles=3)
    assert period == pytest.approx(PERIOD, abs=1e-15)
    assert spacing == pytest.approx([SPACING] * 8, abs=1e-15)
    assert duty == pytest.approx([50.0] * 8, abs=1e-6)


def test_phase_timing_refuses_swapped_phases():
    delays = [k * SPACING for k in range(8)]
    delays[3], delays[4] = delays[4], delays[3]
    time, differences = phases(delays)
    with pytest.raises(MeasurementError):
        ring.phase_timing(time, differences, START)


def test_phase_timing_refuses_a_phase_at_another_period():
    time, differences = phases(periods={6: 420e-12})
    with pytest.raises(MeasurementError):
        ring.phase_timing(time, differences, START)


def test_phase_timing_refuses_too_few_edges():
    time, differences = phases(stop=0.7e-9)
    with pytest.raises(MeasurementError):
        ring.phase_timing(time, differences, START)


def test_phase_timing_refuses_a_value_that_is_not_finite():
    time, differences = phases()
    differences[2][500] = np.nan
    with pytest.raises(MeasurementError):
        ring.phase_timing(time, differences, START)


def test_spacing_error_takes_the_largest_distance_in_either_order():
    spacing = [SPACING + 2e-12, SPACING - 3e-12] + [SPACING] * 5 + [SPACING + 1e-12]
    assert ring.spacing_error(PERIOD, spacing) == pytest.approx(3e-12, abs=1e-18)
    assert ring.spacing_error(PERIOD, spacing[::-1]) == pytest.approx(3e-12, abs=1e-18)


def test_spacing_error_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasurementError):
        ring.spacing_error(PERIOD, [SPACING] * 7 + [np.nan])


@pytest.mark.parametrize("middle, expected", [
    ({8: 2.0e9}, 12),
    ({8: 3.0e9}, 5),
    ({5: 2.0e9, 9: 2.3e9}, 10),
    ({9: 2.3e9, 5: 2.0e9}, 10),
    ({10: 3.2e9, 12: 2.7e9}, 11),
    ({12: 2.7e9, 10: 3.2e9}, 11),
])
def test_next_code_steps_towards_the_target(middle, expected):
    assert ring.next_code(middle, 1.065) == expected


@pytest.mark.parametrize("middle", [{8: 2.55e9}, {8: 2.45e9}, {6: 2.0e9, 8: 2.45e9}])
def test_next_code_stops_within_reach(middle):
    assert ring.next_code(middle, 1.065) is None


def test_next_code_stops_between_two_measured_neighbours():
    assert ring.next_code({10: 2.39e9, 11: 2.7e9}, 1.065) is None
    assert ring.next_code({11: 2.7e9, 10: 2.39e9}, 1.065) is None


def test_next_code_stays_inside_the_codes():
    assert ring.next_code({8: 1.0e9}, 1.065) == 15
    assert ring.next_code({2: 5.0e9}, 1.065) == 0
    assert ring.next_code({15: 2.0e9}, 1.065) is None
    assert ring.next_code({0: 3.0e9}, 1.065) is None


def test_band_ratio_from_codes_in_either_order():
    assert ring.band_ratio({8: 2.0e9, 12: 2.0e9 * 1.07 ** 4}) == pytest.approx(1.07)
    assert ring.band_ratio({12: 2.0e9 * 1.07 ** 4, 8: 2.0e9}) == pytest.approx(1.07)


def test_band_ratio_uses_the_closest_codes():
    middle = {4: 2.0e9, 8: 2.0e9 * 1.05 ** 4}
    middle[9] = middle[8] * 1.08
    assert ring.band_ratio(middle) == pytest.approx(1.08)
    assert ring.band_ratio(dict(reversed(middle.items()))) == pytest.approx(1.08)


@pytest.mark.parametrize("middle", [{}, {8: 2.0e9}, {8: 2.0e9, 9: 2.0e9}, {8: 2.2e9, 9: 2.0e9}, {8: 1.0e9, 9: 2.0e9}])
def test_band_ratio_falls_back_on_the_default(middle):
    assert ring.band_ratio(middle) == ring.BAND_RATIO


class ModelRing:
    """A ring whose frequency rises by a ratio a band and by a relative gain a volt of vctrl about vmid."""

    def __init__(self, band8, ratio=1.068, gain=0.45):
        self.band8, self.ratio, self.gain, self.runs = band8, ratio, gain, []

    def __call__(self, corner, code, tune, state, period, ladder=True, session=None):
        self.runs.append((code, round(tune, 4)))
        return self.band8 * self.ratio ** (code - 8) * (1 + self.gain * (tune - ring.MIDDLE)), None, 1.0


def tune_model(monkeypatch, model, name="tt", start=8):
    monkeypatch.setattr(ring.spice, "frequency_run", model)
    if start is not None:
        monkeypatch.setattr(ring, "START_BAND", {name: start})
    return ring.tune(SimpleNamespace(name=name), "", None)


def test_tune_starts_at_the_corner_band_and_at_band_8_elsewhere(monkeypatch):
    model = ModelRing(2.5e9 / 1.068 ** 4)
    monkeypatch.setattr(ring.spice, "frequency_run", model)
    assert ring.tune(SimpleNamespace(name="ss"), "", None)[0] == 12
    assert model.runs == [(ring.START_BAND["ss"], 0.6)]
    model.runs.clear()
    ring.tune(SimpleNamespace(name="slow_cold"), "", None)
    assert model.runs[0] == (8, 0.6)


def test_tune_reaches_the_target_in_one_vctrl_step_with_the_corner_gain(monkeypatch):
    model = ModelRing(2.43e9)
    code, volts, frequency = tune_model(monkeypatch, model)
    assert code == 8
    assert volts == pytest.approx(0.6 + (2.5 / 2.43 - 1) / 0.45, abs=1e-9)
    assert frequency == pytest.approx(2.5e9, rel=1e-9)
    assert model.runs == [(8, 0.6), (8, round(volts, 4))]


def test_tune_goes_down_three_bands_from_a_fast_ring(monkeypatch):
    model = ModelRing(2.5e9 * 1.068 ** 2.6)
    code, volts, frequency = tune_model(monkeypatch, model)
    assert code == 5
    assert volts == pytest.approx(0.6 + (1.068 ** 0.4 - 1) / 0.45, abs=1e-9)
    assert abs(frequency / 2.5e9 - 1) < ring.TOLERANCE
    assert [run[0] for run in model.runs][:2] == [8, 5]


def test_tune_keeps_vmid_when_the_band_is_within_tolerance(monkeypatch):
    model = ModelRing(2.505e9)
    assert tune_model(monkeypatch, model) == (8, ring.MIDDLE, pytest.approx(2.505e9))
    assert model.runs == [(8, 0.6)]


def test_tune_takes_the_default_gain_at_another_corner(monkeypatch):
    model = ModelRing(2.43e9)
    code, volts, frequency = tune_model(monkeypatch, model, name="slow_cold", start=None)
    assert code == 8 and abs(frequency / 2.5e9 - 1) < ring.TOLERANCE
    assert model.runs[1] == (8, round(0.6 + (2.5 / 2.43 - 1) / ring.RELATIVE_GAIN, 4))
    assert len(model.runs) > 2


def test_tune_refuses_a_band_that_cannot_reach_the_target(monkeypatch):
    model = ModelRing(2.42e9, gain=0.05)
    with pytest.raises(MeasurementError):
        tune_model(monkeypatch, model)
