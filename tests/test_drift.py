import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drift  # noqa: E402
from rovphase.measure import MeasurementError  # noqa: E402

TARGET = 2.5e9
RATIO = 1.065
COLD = [2.2e9, 2.45e9, 2.65e9]
HOT = [2.3e9, 2.6e9, 2.9e9]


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
    found = drift.figures([COLD, HOT])
    assert found["reach_low_pct"] == pytest.approx(8.0)
    assert found["reach_high_pct"] == pytest.approx(6.0)
    assert found["drift_pct"] == pytest.approx(6.0)
    assert [found[f"f_cold_{tune}_ghz"] for tune in ("040", "060", "080")] == pytest.approx([2.2, 2.45, 2.65])
    assert [found[f"f_hot_{tune}_ghz"] for tune in ("040", "060", "080")] == pytest.approx([2.3, 2.6, 2.9])


def test_figures_with_the_rows_swapped():
    found = drift.figures([HOT, COLD])
    assert found["reach_low_pct"] == pytest.approx(8.0)
    assert found["reach_high_pct"] == pytest.approx(6.0)
    assert found["drift_pct"] == pytest.approx(6.0)
    assert found["f_cold_040_ghz"] == pytest.approx(2.3)
    assert found["f_hot_080_ghz"] == pytest.approx(2.65)


def test_reach_is_negative_when_the_range_misses_the_target():
    found = drift.figures([[2.2e9, 2.45e9, 2.65e9], [2.55e9, 2.7e9, 2.9e9]])
    assert found["reach_low_pct"] == pytest.approx(-2.0)
    found = drift.figures([[2.2e9, 2.35e9, 2.45e9], [2.3e9, 2.6e9, 2.9e9]])
    assert found["reach_high_pct"] == pytest.approx(-2.0)


@pytest.mark.parametrize("table", [
    [COLD, HOT, HOT],
    [COLD[:2], HOT[:2]],
    COLD + HOT,
    [COLD, [2.3e9, float("nan"), 2.9e9]],
    [COLD, [2.3e9, 2.6e9, float("inf")]],
    [[0.4e9, 2.45e9, 2.65e9], HOT],
    [COLD, [2.3e9, 2.6e9, 11e9]],
    [[2.2, 2.45, 2.65], [2.3, 2.6, 2.9]],
])
def test_figures_refuse_a_garbled_table(table):
    with pytest.raises(MeasurementError):
        drift.figures(table)
