import numpy as np
import pytest

from rovphase.measure import MeasurementError
from rovphase.model import Loop
from rovphase.relock import (CLOCK, COUNTS, RTL, BandSettling, Sequence, coldstart_time, preset_error, relock_time, search,
                             settling_time)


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


STEPS = ((8, 12), (8, 4), (8, 9))


def step_codes(time, tau, powerup=0.0):
    codes = {f"{start}_{end}": end + (start - end) * np.exp(-time / tau) for start, end in STEPS}
    codes["powerup"] = 8 + powerup * np.exp(-time / tau)
    return codes


def test_band_settling_takes_the_slowest_step():
    time = np.linspace(0, 2e-6, 201)
    codes = step_codes(time, 100e-9)
    codes["8_4"] = 4 + 4 * np.exp(-time / 300e-9)
    settling = BandSettling.from_codes(time, codes, STEPS, 8, 0.5e-6)
    assert settling.code(12, 0.5e-6, 8) == pytest.approx(12 - 4 * np.exp(-0.5e-6 / 300e-9))
    assert settling.code(3, 0.0, 7.5) == pytest.approx(7.5)
    assert settling.code(3, 5e-6, 7.5) == pytest.approx(3 + 4.5 * np.exp(-2e-6 / 300e-9))
    # the same steps in the other order pick the same one
    swapped = dict(codes, **{"8_12": 12 - 4 * np.exp(-time / 300e-9), "8_4": 4 + 4 * np.exp(-time / 100e-9)})
    assert BandSettling.from_codes(time, swapped, STEPS, 8, 0.5e-6).code(12, 0.5e-6, 8) == pytest.approx(
        settling.code(12, 0.5e-6, 8))
    assert BandSettling.from_codes(time, step_codes(time, 1e-6, 0.5), STEPS, 8, 0.5e-6).start(0.0) == pytest.approx(0.5)


def test_band_settling_refuses_bad_records(tmp_path):
    time = np.linspace(0, 2e-6, 201)
    codes = step_codes(time, 100e-9)
    with pytest.raises(MeasurementError):
        BandSettling.from_codes(time[::-1], codes, STEPS, 8, 0.5e-6)
    broken = dict(codes, powerup=codes["powerup"][:-1])
    with pytest.raises(MeasurementError):
        BandSettling.from_codes(time, broken, STEPS, 8, 0.5e-6)
    path = tmp_path / "response.txt"
    path.write_text("time_s 8_12 8_4 powerup (codes)\n0 8 8 8\n1e-6 12 x 8\n")
    with pytest.raises(MeasurementError):
        BandSettling.read(path, STEPS[:2], 8, 0.5e-6)
    path.write_text("time_s 8_12 powerup (codes)\n0 8 8\n1e-6 12 8\n")
    with pytest.raises(MeasurementError):
        BandSettling.read(path, STEPS, 8, 0.5e-6)


def test_band_settling_read_matches_its_columns(tmp_path):
    time = np.linspace(0, 2e-6, 201)
    codes = step_codes(time, 100e-9, 0.25)
    path = tmp_path / "response.txt"
    names = ["8_12", "8_4", "8_9", "powerup"]
    np.savetxt(path, np.column_stack([time, *(codes[name] for name in names)]),
               header="time_s " + " ".join(names) + " (codes)", comments="")
    settling = BandSettling.read(path, STEPS, 8, 0.5e-6)
    assert settling.start(0.0) == pytest.approx(0.25)
    assert settling.code(9, 100e-9, 8) == pytest.approx(9 - np.exp(-1))


def ladder(target_code=9.3, ratio=1.065):
    return 2.5e9 * ratio ** (np.arange(16) - target_code)


def test_search_on_settled_codes_keeps_the_nearer_code():
    sequence = Sequence()
    found = search(ladder(9.3), sequence, BandSettling.settled())
    assert found.kept == 9 and found.in_range and found.drift == pytest.approx(0.0)
    assert found.count == pytest.approx(128 * 1.065 ** -0.3, rel=1e-6)
    assert found.changeover == pytest.approx((sequence.search() + 2) * CLOCK)
    assert search(ladder(9.7), sequence, BandSettling.settled()).kept == 10
    assert search(ladder(0.2), sequence, BandSettling.settled()).kept == 0


def test_search_refuses_a_count_outside_the_fine_range():
    found = search(ladder(20.0), Sequence(), BandSettling.settled())
    assert found.kept == 15 and not found.in_range


def test_slow_steps_keep_another_band_and_drift():
    sequence = Sequence()
    time = np.linspace(0, 2.2e-6, 221)
    quick = search(ladder(9.3), sequence, BandSettling.from_codes(time, step_codes(time, 20e-9), STEPS, 8, 0.5e-6))
    slow = search(ladder(9.3), sequence, BandSettling.from_codes(time, step_codes(time, 2e-6), STEPS, 8, 0.5e-6))
    # the last window counts code 10 and the search steps back to 9 two cycles before the changeover
    assert quick.kept == 9 and quick.code == pytest.approx(9 + np.exp(-2 * CLOCK / 20e-9), rel=1e-3)
    assert quick.drift == pytest.approx(np.log(1.065) * 20e-9 * np.exp(-2 * CLOCK / 20e-9), rel=0.1)
    assert slow.kept == 8 and slow.code > 8.5
    # after a step down the ring runs fast while it settles, so its edges gain time
    assert slow.drift > 10 * quick.drift


def test_search_refuses_a_short_table():
    with pytest.raises(MeasurementError):
        search(ladder()[:15], Sequence(), BandSettling.settled())
