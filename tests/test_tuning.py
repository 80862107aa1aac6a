import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning  # noqa: E402
from rovphase.measure import MeasurementError  # noqa: E402


def table(gap_code=None, gap=0.05e9):
    # bands 0.1 GHz apart, each 0.25 GHz wide, so adjacent bands overlap by 0.15 GHz (6 % of 2.5 GHz)
    low = 1.0e9 + 0.1e9 * np.arange(16)
    high = low + 0.25e9
    if gap_code is not None:
        high[gap_code] = low[gap_code + 1] - gap
    return np.column_stack([low, low + 0.04e9, high])


def test_figures_of_a_regular_table():
    found = tuning.figures(table())
    assert found["fmin_ghz"] == pytest.approx(1.0)
    assert found["fmax_ghz"] == pytest.approx(2.75)
    assert found["overlap_min_pct"] == pytest.approx(6.0)
    assert found["fmid_c00_ghz"] == pytest.approx(1.04)
    assert found["fmid_c05_ghz"] == pytest.approx(1.54)
    assert found["fmid_c15_ghz"] == pytest.approx(2.54)
    assert found["kvco_c09_mhzv"] == pytest.approx(625.0)
    assert len(found) == 3 + 16 + 16


@pytest.mark.parametrize("code", [0, 6, 14])
def test_figures_find_the_worst_gap_and_its_band(code):
    found = tuning.figures(table(gap_code=code))
    assert found["overlap_min_pct"] == pytest.approx(-2.0)
    assert found[f"kvco_c{code:02d}_mhzv"] == pytest.approx((0.1e9 - 0.05e9) / 0.4 / 1e6)
    assert found[f"kvco_c{code + 1:02d}_mhzv"] == pytest.approx(625.0)


def test_figures_keep_the_print_order():
    names = list(tuning.figures(table()))
    assert names[:4] == ["fmin_ghz", "fmax_ghz", "overlap_min_pct", "fmid_c00_ghz"]
    assert names[-1] == "kvco_c15_mhzv"


@pytest.mark.parametrize("frequencies", [
    table().T,
    table()[:15],
    table()[:, :2],
    np.zeros((0, 3)),
])
def test_figures_refuse_a_table_of_the_wrong_shape(frequencies):
    with pytest.raises(MeasurementError):
        tuning.figures(frequencies)


@pytest.mark.parametrize("value", [np.nan, np.inf, 0.4e9, 10.5e9])
def test_figures_refuse_a_frequency_that_is_not_finite_or_out_of_range(value):
    frequencies = table()
    frequencies[7, 1] = value
    with pytest.raises(MeasurementError):
        tuning.figures(frequencies)


def test_pushing_of_a_known_change():
    assert tuning.pushing(2.5e9, 2.5012e9) == pytest.approx(10.0)
    assert tuning.pushing(2.5e9, 2.5006e9, supplies=(1.14, 1.26)) == pytest.approx(5.0)


def test_pushing_is_a_size_in_either_direction():
    assert tuning.pushing(2.5012e9, 2.5e9) == pytest.approx(10.0)
    assert tuning.pushing(2.5e9, 2.5e9) == 0.0


@pytest.mark.parametrize("low, high", [(np.nan, 2.5e9), (2.5e9, np.inf), (0.0, 2.5e9), (2.5e9, 12e9), (-2.5e9, 2.5e9)])
def test_pushing_refuses_a_frequency_that_is_not_a_ring_frequency(low, high):
    with pytest.raises(MeasurementError):
        tuning.pushing(low, high)


@pytest.mark.parametrize("supplies", [(1.2, 1.2), (1.26, 1.14)])
def test_pushing_refuses_supplies_that_do_not_rise(supplies):
    with pytest.raises(MeasurementError):
        tuning.pushing(2.5e9, 2.501e9, supplies=supplies)


@pytest.mark.parametrize("code", [0, 7, 15])
def test_pushing_band_is_the_one_nearest_2g5(code):
    frequencies = table()
    frequencies[:, 1] = 2.0e9
    frequencies[code, 1] = 2.49e9
    frequencies[(code + 5) % 16, 1] = 2.52e9
    assert tuning.pushing_code(frequencies) == code
