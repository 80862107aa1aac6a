import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drift  # noqa: E402
from rovphase.measure import MeasurementError  # noqa: E402

TARGET = 2.5e9
RATIO = 1.065
COLD = [2.2e9, 2.45e9, 2.65e9]
ROOM = [2.25e9, 2.5e9, 2.75e9]
HOT = [2.3e9, 2.6e9, 2.9e9]
CROSS = [[2.45e9, 2.6e9], [2.4e9, 2.55e9]]


def band(steps):
    return TARGET * RATIO ** steps


def test_search_walks_to_the_highest_band_below_target():
    middle, code, visited = {}, 8, []
    while code is not None:
        visited.append(code)
        middle[code] = band(code - 5.5)
        code = drift.next_code(middle, RATIO)
    assert visited == [8, 5, 6]


def test_first_guess_from_either_side():
    assert drift.next_code({8: band(2.5)}, RATIO) == 5
    assert drift.next_code({2: band(-3.5)}, RATIO) == 5
    assert drift.next_code({2: band(-3.5) / 1.1}, RATIO, TARGET / 1.1) == 5


def test_guess_starts_from_the_nearest_band():
    assert drift.next_code({1: band(-4.5), 9: band(1.2)}, RATIO) == 7
    assert drift.next_code({1: band(-1.2), 9: band(4.5)}, RATIO) == 2


def test_guess_stays_between_the_bracketing_bands():
    assert drift.next_code({3: band(-0.2), 9: band(10)}, RATIO) == 4
    assert drift.next_code({2: band(-2.5), 4: band(3)}, RATIO) == 3


def test_search_stops_at_adjacent_bands_and_at_the_ends():
    assert drift.next_code({5: TARGET, 6: TARGET * 1.01}, RATIO) is None
    assert drift.next_code({5: TARGET * 0.99, 6: TARGET}, RATIO) == 7
    assert drift.next_code({0: TARGET * 1.02}, RATIO) is None
    assert drift.next_code({15: TARGET * 0.98}, RATIO) is None


def test_search_refuses_bands_that_do_not_rise():
    with pytest.raises(MeasurementError):
        drift.next_code({4: TARGET * 1.02, 8: TARGET * 0.98}, RATIO)
    with pytest.raises(MeasurementError):
        drift.next_code({3: TARGET * 0.9, 5: TARGET * 1.1, 7: TARGET * 0.95}, RATIO)


def test_search_refuses_a_non_finite_frequency():
    with pytest.raises(MeasurementError):
        drift.next_code({5: TARGET * 0.98, 8: float("nan")}, RATIO)
    with pytest.raises(MeasurementError):
        drift.next_code({8: float("nan")}, RATIO)


def test_figures_of_a_known_table():
    found = drift.figures([COLD, ROOM, HOT], CROSS)
    assert found["reach_low_pct"] == pytest.approx(8.0)
    assert found["reach_high_pct"] == pytest.approx(6.0)
    assert found["fixed_code_drift_pct"] == pytest.approx(100 * 0.15 / 2.75)
    assert found["reach_cross_pct"] == pytest.approx(2.0)
    assert [found[f"f_cold_{tune}_ghz"] for tune in ("040", "060", "080")] == pytest.approx([2.2, 2.45, 2.65])
    assert [found[f"f_room_{tune}_ghz"] for tune in ("040", "060", "080")] == pytest.approx([2.25, 2.5, 2.75])
    assert [found[f"f_hot_{tune}_ghz"] for tune in ("040", "060", "080")] == pytest.approx([2.3, 2.6, 2.9])


def test_figures_with_the_ends_swapped():
    found = drift.figures([HOT, ROOM, COLD], CROSS[::-1])
    assert found["reach_low_pct"] == pytest.approx(8.0)
    assert found["reach_high_pct"] == pytest.approx(6.0)
    assert found["fixed_code_drift_pct"] == pytest.approx(100 * 0.15 / 2.75)
    assert found["reach_cross_pct"] == pytest.approx(2.0)
    assert found["f_cold_040_ghz"] == pytest.approx(2.3)
    assert found["f_hot_080_ghz"] == pytest.approx(2.65)


def test_drift_is_taken_against_the_room_row_at_each_vctrl():
    found = drift.figures([[2.25e9, 2.5e9, 2.75e9 * 0.97], ROOM, [2.25e9 * 1.01, 2.5e9, 2.75e9]], CROSS)
    assert found["fixed_code_drift_pct"] == pytest.approx(3.0)
    found = drift.figures([ROOM, ROOM, [2.25e9, 2.5e9 * 0.99, 2.75e9]], CROSS)
    assert found["fixed_code_drift_pct"] == pytest.approx(1.0)


def test_reach_is_negative_when_the_range_misses_the_target():
    found = drift.figures([[2.2e9, 2.45e9, 2.65e9], ROOM, [2.55e9, 2.7e9, 2.9e9]], CROSS)
    assert found["reach_low_pct"] == pytest.approx(-2.0)
    found = drift.figures([[2.2e9, 2.35e9, 2.45e9], ROOM, [2.3e9, 2.6e9, 2.9e9]], CROSS)
    assert found["reach_high_pct"] == pytest.approx(-2.0)


def test_cross_reach_takes_the_nearer_side_of_the_worse_crossing():
    assert drift.reach(2.4e9, 2.7e9) == pytest.approx(4.0)
    assert drift.reach(2.3e9, 2.55e9) == pytest.approx(2.0)
    assert drift.reach(2.55e9, 2.8e9) == pytest.approx(-2.0)
    assert drift.reach(2.2e9, 2.45e9) == pytest.approx(-2.0)
    found = drift.figures([COLD, ROOM, HOT], [[2.4e9, 2.7e9], [2.2e9, 2.45e9]])
    assert found["reach_cross_pct"] == pytest.approx(-2.0)
    found = drift.figures([COLD, ROOM, HOT], [[2.2e9, 2.45e9], [2.4e9, 2.7e9]])
    assert found["reach_cross_pct"] == pytest.approx(-2.0)


def test_kept_code_is_the_nearer_of_the_bracketing_bands():
    assert drift.kept_code({6: 2.40e9, 7: 2.62e9}) == 6
    assert drift.kept_code({7: 2.62e9, 6: 2.40e9}) == 6
    assert drift.kept_code({6: 2.45e9, 7: 2.60e9}) == 6
    assert drift.kept_code({6: 2.40e9, 7: 2.55e9}) == 7
    assert drift.kept_code({6: 2.45e9, 7: 2.55e9}) == 6
    assert drift.kept_code({0: 2.6e9}) == 0
    assert drift.kept_code({15: 2.4e9}) == 15
    assert drift.kept_code({3: 2.0e9, 6: 2.40e9, 7: 2.58e9, 9: 3.0e9}) == 7


@pytest.mark.parametrize("middle", [{8: 2.3e9, 12: 2.9e9}, {3: 2.6e9, 5: 2.9e9}, {}])
def test_kept_code_refuses_an_unfinished_search(middle):
    with pytest.raises(MeasurementError):
        drift.kept_code(middle)


@pytest.mark.parametrize("table, cross", [
    ([COLD, HOT, HOT, ROOM], CROSS),
    ([COLD[:2], ROOM[:2], HOT[:2]], CROSS),
    (COLD + ROOM + HOT, CROSS),
    ([COLD, ROOM, [2.3e9, float("nan"), 2.9e9]], CROSS),
    ([COLD, ROOM, [2.3e9, 2.6e9, float("inf")]], CROSS),
    ([[0.4e9, 2.45e9, 2.65e9], ROOM, HOT], CROSS),
    ([COLD, ROOM, [2.3e9, 2.6e9, 11e9]], CROSS),
    ([[2.2, 2.45, 2.65], ROOM, [2.3, 2.6, 2.9]], CROSS),
    ([COLD, ROOM, HOT], [[2.45e9, 2.6e9]]),
    ([COLD, ROOM, HOT], [[2.45e9, float("nan")], [2.4e9, 2.55e9]]),
])
def test_figures_refuse_a_garbled_table(table, cross):
    with pytest.raises(MeasurementError):
        drift.figures(table, cross)
