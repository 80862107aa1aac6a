import pytest

from rovphase.measure import MeasurementError
from rovphase.model import Loop
from rovphase.relock import CLOCK, COUNTS, RTL, Sequence, coldstart_time, preset_error, relock_time, settling_time


def loop(kvco=500e6):
    return Loop(icp=60e-6, kvco=kvco, r=8e3, c1=71.8e-12, c2=1.5e-12)


def test_sequence_sums():
    sequence = Sequence(synchroniser=2, ring_wait=8, settling=78, lock_count=32, trial_wait=39, window=128, windows=6)
    assert sequence.wake() == 13
    assert sequence.lock() == 110
    assert sequence.wake() + sequence.lock() == 123
    assert sequence.search() == 1002


def test_no_error_settles_at_once():
    assert settling_time(loop(), 0.0, 0.0) == 0.0


def test_settling_grows_with_the_error_and_shrinks_with_the_window():
    small = settling_time(loop(), 0.1e-9, 0.0)
    large = settling_time(loop(), 0.4e-9, 0.0)
    assert 0 < small < large < 1e-6
    assert settling_time(loop(), 0.4e-9, 0.0, window=50e-12) < large
    assert settling_time(loop(), 0.0, 5e6) > 0


def test_relock_is_the_later_of_lock_count_and_settling():
    sequence = Sequence()
    quick = relock_time(loop(), sequence, 0.0, 0.0)
    assert quick == pytest.approx((sequence.wake() + sequence.lock()) * CLOCK)
    slow = Sequence(settling=0, lock_count=1)
    settle = settling_time(loop(), 0.4e-9, 0.0)
    assert relock_time(loop(), slow, 0.4e-9, 0.0) == pytest.approx(slow.wake() * CLOCK + settle)


def test_coldstart_adds_bias_wait_and_search():
    sequence = Sequence()
    extra = (sequence.bias_wait + sequence.search() + 2 - sequence.wake()) * CLOCK
    assert coldstart_time(loop(), sequence, 0.0, 0.0) - relock_time(loop(), sequence, 0.0, 0.0) == pytest.approx(extra)


def test_unsettled_loop_is_refused():
    with pytest.raises(MeasurementError):
        settling_time(Loop(icp=60e-6, kvco=-500e6, r=8e3, c1=71.8e-12, c2=1.5e-12), 0.4e-9, 0.0)


def test_counts_read_from_the_logic():
    text = """
    localparam int BIAS_CYCLES = 156;
    localparam [7:0] RING_CYCLES = 8;
    localparam SETTLE_CYCLES = 78;
    """
    sequence = Sequence.from_rtl(text, {"bias_wait": "BIAS_CYCLES", "ring_wait": "RING_CYCLES",
                                        "settling": "SETTLE_CYCLES"})
    assert (sequence.bias_wait, sequence.ring_wait, sequence.settling) == (156, 8, 78)
    with pytest.raises(MeasurementError):
        Sequence.from_rtl(text, {"lock_count": "LOCK_CYCLES"})
    with pytest.raises(MeasurementError):
        Sequence.from_rtl(text + "localparam SETTLE_CYCLES = 80;", {"settling": "SETTLE_CYCLES"})


def test_counts_of_the_logic_as_built():
    sequence = Sequence.from_rtl(RTL.read_text(), COUNTS)
    assert sequence == Sequence()
    assert sequence.wake() + sequence.lock() == 123
    assert (sequence.wake() + sequence.lock()) * CLOCK == pytest.approx(1.5744e-6)


def test_preset_error_takes_the_farther_bracketing_code():
    held = [0.40, 0.42, 0.44]
    assert preset_error(held, 0.415) == pytest.approx(0.015)
    assert preset_error(held, 0.425) == pytest.approx(0.015)
    assert preset_error(held, 0.42) == pytest.approx(0.02)
    assert preset_error(held, 0.39) == pytest.approx(0.01)
    assert preset_error(held, 0.47) == pytest.approx(0.03)
    assert preset_error([0.40, 0.41, 0.44], 0.405) == pytest.approx(0.005)
    assert preset_error([0.40, 0.43, 0.44], 0.435) == pytest.approx(0.005)


@pytest.mark.parametrize("held, target", [([0.40, 0.42, 0.44], float("nan")), ([0.40, 0.40, 0.44], 0.41),
                                          ([0.44, 0.42, 0.40], 0.41), ([0.40], 0.40), ([0.4, float("nan")], 0.4)])
def test_preset_error_refuses_bad_input(held, target):
    with pytest.raises(MeasurementError):
        preset_error(held, target)
