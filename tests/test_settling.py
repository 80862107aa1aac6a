import numpy as np
import pytest

from rovphase import settling
from rovphase.measure import MeasurementError

POINTS = (2.34e9, 2.469e9, 2.62e9)


def test_tuning_curve_passes_through_its_points():
    assert settling.frequency_at(POINTS, [0.4, 0.6, 0.8]) == pytest.approx(POINTS, rel=1e-12)
    middle, slope, curve = settling.tuning_coefficients(POINTS)
    assert slope == pytest.approx(0.28e9 / 0.4)
    assert curve == pytest.approx((2.62e9 - 2 * 2.469e9 + 2.34e9) / 0.08)


def test_lock_voltage_and_gain():
    volts = settling.lock_voltage(POINTS, 2.5e9)
    assert settling.frequency_at(POINTS, volts) == pytest.approx(2.5e9, rel=1e-9)
    assert 0.6 < volts < 0.7
    linear = (2.3e9, 2.5e9, 2.7e9)
    assert settling.lock_voltage(linear, 2.6e9) == pytest.approx(0.7)
    assert settling.gain_at(linear, 0.7) == pytest.approx(1e9)
    assert settling.gain_at(POINTS, 0.8) > settling.gain_at(POINTS, 0.4)


def test_lock_voltage_refuses_a_falling_or_short_curve():
    with pytest.raises(MeasurementError):
        settling.lock_voltage((2.7e9, 2.5e9, 2.3e9), 2.6e9)
    with pytest.raises(MeasurementError):
        settling.lock_voltage((2.0e9, 2.1e9, 2.2e9), 2.5e9)
    with pytest.raises(MeasurementError):
        settling.tuning_coefficients((2.3e9, float("nan"), 2.7e9))
    with pytest.raises(MeasurementError):
        settling.tuning_coefficients((2.3e9, 2.5e9))


def test_stage_delay_takes_the_latest_input_crossing():
    inputs = np.arange(10) * 200e-12
    outputs = inputs[1::2] + 35e-12
    assert settling.stage_delay(inputs, outputs) == pytest.approx(35e-12)
    assert settling.stage_delay(inputs, np.concatenate([[-5e-12], outputs])) == pytest.approx(35e-12)
    with pytest.raises(MeasurementError):
        settling.stage_delay([], outputs)
    with pytest.raises(MeasurementError):
        settling.stage_delay(inputs, [-1e-9])


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 10001)
    found = settling.crossings(time, np.sin(2 * np.pi * 2e9 * time + 0.1), 0.0)
    assert np.diff(found) == pytest.approx(np.full(found.size - 1, 0.25e-9), abs=1e-13)


def test_start_phase_places_the_first_edge():
    phase, release = settling.start_phase(152.7e-9, 2.49e9, 0.3e-9)
    assert -1 < phase <= 0 or 0 <= phase < 1
    theta = 2.49e9 * (152.7e-9 - 0.3e-9) / 16 + phase
    assert theta == pytest.approx(round(theta), abs=1e-9)
    assert release == pytest.approx(152.7e-9 - 16 / 2.49e9 / 4)
    with pytest.raises(MeasurementError):
        settling.start_phase(5e-9, 2.49e9, 0.3e-9)


def locked_run(error, kick, skip=None, extra=None):
    period = 6.4e-9
    reference = 10e-9 + np.arange(12) * period
    errors = error * 0.9 ** np.arange(12)
    feedback = list(reference + errors)
    if skip is not None:
        feedback.pop(skip)
    if extra is not None:
        feedback.append(extra)
    time = np.linspace(0, reference[-1] + period / 2, 20001)
    vctrl = 0.64 + np.zeros_like(time)
    for edge, lag in zip(reference, errors):
        vctrl += np.where(time > edge, kick * np.sign(lag), 0.0)
    return reference, np.sort(feedback), time, vctrl


def test_correction_sign_and_count():
    count_ok, sign_ok, errors, kicks = settling.correction(*locked_run(100e-12, 3e-3))
    assert count_ok and sign_ok
    assert errors[0] == pytest.approx(100e-12)
    assert kicks[0] == pytest.approx(3e-3)
    assert settling.correction(*locked_run(-100e-12, 3e-3))[:2] == (True, True)
    assert settling.correction(*locked_run(100e-12, -3e-3))[:2] == (True, False)
    assert settling.correction(*locked_run(-100e-12, -3e-3))[:2] == (True, False)


def test_correction_finds_a_wrong_count():
    assert settling.correction(*locked_run(100e-12, 3e-3, skip=5))[0] is False
    assert settling.correction(*locked_run(100e-12, 3e-3, extra=10e-9 + 5.5 * 6.4e-9 + 1e-9))[0] is False


def test_correction_refuses_missing_edges():
    with pytest.raises(MeasurementError):
        settling.correction([1e-9, 7.4e-9], [1.1e-9], np.linspace(0, 1e-8, 11), np.zeros(11))


def test_cycles_needed_follows_the_loop_speed():
    from rovphase.model import Loop

    fast = Loop(icp=60e-6, kvco=650e6, r=5e3, c1=70e-12, c2=1.8e-12)
    slow = Loop(icp=30e-6, kvco=650e6, r=5e3, c1=70e-12, c2=1.8e-12)
    needed = settling.cycles_needed(fast, 0.5e-9, -5e6)
    _, predicted = fast.step_response(0.5e-9, frequency_offset=-5e6, cycles=needed)
    assert np.all(np.abs(predicted[-42:]) <= 20e-12)
    assert abs(predicted[needed - 43]) > 20e-12
    assert settling.cycles_needed(slow, 0.5e-9, -5e6) > needed
    with pytest.raises(MeasurementError):
        settling.cycles_needed(Loop(icp=1e-9, kvco=650e6, r=5e3, c1=70e-12, c2=1.8e-12), 0.5e-9, 0.0)


def netlist_lines(deck):
    """Lines outside the control section."""
    inside, lines = False, []
    for line in deck.splitlines():
        if line.strip().lower() == ".control":
            inside = True
        elif line.strip().lower() == ".endc":
            inside = False
        elif not inside:
            lines.append(line.strip().lower())
    return lines


def test_settling_decks_run_once():
    body = settling.deck(6, POINTS, 0.5e-9, 19.96e-9, 0.3, 18e-9, 0.9e-6, 1.2, 0.5e-12)
    for deck in (body, settling.receiver(1.2)):
        lines = netlist_lines(deck)
        assert not [line for line in lines if line.startswith(".meas")]
        assert "run" in deck.split(".control", 1)[1].split()
        assert 'echo "points = $&points"' in deck
    tran = next(line.split() for line in netlist_lines(body) if line.startswith(".tran"))
    assert float(tran[2]) == pytest.approx(0.9e-6)
    assert tran[4] == "1e-10"
    assert "trtol=1" in next(line for line in netlist_lines(body) if line.startswith(".option"))
