import json
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
from rovphase.behaviour import RAIL_HIGH, RAIL_LOW, TABLE_TUNES, TARGET, TuningTable, read_table, tap_voltage  # noqa: E402

CASES = Path(__file__).parent / "cases"
RTL = Path(__file__).resolve().parent.parent / "rtl" / "rovphase_ctrl.sv"


def table_at_tap(frequencies, gain=600e6):
    """Codes running at the given frequencies in the search, linear in vctrl."""
    rows = [[code, tune, frequency + gain * (tune - logic.SEARCH_LEVEL)]
            for code, frequency in enumerate(frequencies) for tune in TABLE_TUNES]
    return TuningTable(rows)


def ladder(low_code, low, high):
    """Codes below low_code well under the target, low_code at low, low_code + 1 at high, the rest above."""
    frequencies = [1.5e9 + 0.01e9 * code for code in range(16)]
    frequencies[low_code], frequencies[low_code + 1] = low, high
    for code in range(low_code + 2, 16):
        frequencies[code] = high * 1.05 ** (code - low_code - 1)
    return table_at_tap(frequencies)


def test_nearer_code_above():
    assert logic.expected_bands(ladder(7, 2.407e9, 2.520e9)) == {8}


def test_nearer_code_below():
    assert logic.expected_bands(ladder(7, 2.480e9, 2.620e9)) == {7}


def test_near_tie_allows_either_code():
    assert logic.expected_bands(ladder(7, 2.42e9, 2.58e9 + 0.005e9)) == {7, 8}


def test_ends_of_the_code_range():
    assert logic.expected_bands(table_at_tap([2.0e9 + 0.01e9 * code for code in range(16)])) == {15}
    assert logic.expected_bands(table_at_tap([2.55e9 * 1.05 ** code for code in range(16)])) == {0}


def test_corner_tables_choose_a_band_that_covers_the_target():
    for corner in ("tt", "ss", "ff"):
        table = read_table(CASES / f"tuning_{corner}.txt")
        for code in logic.expected_bands(table):
            assert table.frequency(code, 0.4) <= TARGET <= table.frequency(code, 0.8)


def test_lock_tap():
    table = table_at_tap([2.5e9 - 0.6e9 * (tap_voltage(11) - logic.SEARCH_LEVEL)] * 16)
    assert logic.lock_tap(table, 4) == 11


def test_synthetic_tables():
    table = read_table(CASES / "tuning_tt.txt")
    assert logic.search_frequency(logic.beyond_top(table, 0.88), 15) == pytest.approx(0.88 * TARGET)
    assert logic.search_frequency(logic.at_bottom(table, 1.02), 0) == pytest.approx(1.02 * TARGET)
    moved = logic.two_codes(table, 2.407e9, 2.520e9)
    assert logic.search_frequency(moved, 7) == pytest.approx(2.407e9)
    assert logic.search_frequency(moved, 8) == pytest.approx(2.520e9)
    railed = logic.railed_top(table, 0.016)
    assert railed.frequency(15, RAIL_HIGH) == pytest.approx(0.984 * TARGET)
    middle = [logic.search_frequency(railed, code) for code in range(16)]
    assert all(low < high for low, high in zip(middle, middle[1:]))
    assert logic.expected_bands(railed) == {15}


def test_railed_bottom():
    table = logic.railed_bottom(read_table(CASES / "tuning_tt.txt"), 0.004)
    assert table.frequency(0, RAIL_LOW) == pytest.approx(1.004 * TARGET)
    assert table.frequency(0, 0.8) == pytest.approx((1.004 + 0.005 * 0.5) * TARGET)
    assert all(table.frequency(code, RAIL_LOW) > 1.1 * TARGET for code in range(1, 16))
    assert logic.expected_bands(table) == {0}


def test_near_top():
    table = logic.near_top(read_table(CASES / "tuning_tt.txt"), 0.75)
    assert table.frequency(7, 0.75) == pytest.approx(TARGET)
    assert table.frequency(7, 0.65) == pytest.approx(TARGET - 60e6)
    assert logic.counts(table)[8] - logic.WINDOW == pytest.approx(logic.WINDOW - logic.counts(table)[7] + 2)
    assert logic.expected_bands(table) == {7}
    assert logic.lock_tap(table, 7) == 14


def test_two_codes_at_a_given_gain():
    moved = logic.two_codes(read_table(CASES / "tuning_tt.txt"), 2.46e9, 2.52e9, gain=1.2e9)
    assert logic.search_frequency(moved, 7) == pytest.approx(2.46e9)
    assert moved.frequency(8, 0.8) - moved.frequency(8, 0.4) == pytest.approx(0.48e9)


def test_search_level_is_vmid_between_taps_7_and_8():
    assert logic.SEARCH_LEVEL == pytest.approx(0.597, abs=1e-3)
    assert tap_voltage(7) < logic.SEARCH_LEVEL < tap_voltage(8)


def test_search_frequency_averages_the_two_taps():
    # a kink at 0.6 V, between the taps, where the frequency at vmid is not the mean
    rows = [[code, tune, frequency] for code in range(16)
            for tune, frequency in ((0.4, 2.0e9), (0.6, 2.5e9), (0.8, 2.6e9))]
    table = TuningTable(rows)
    below, above = table.frequency(0, tap_voltage(7)), table.frequency(0, tap_voltage(8))
    assert logic.search_frequency(table, 3) == pytest.approx((below + above) / 2)
    assert logic.counts(table)[3] == pytest.approx(128 * (below + above) / 2 / TARGET)
    assert logic.counts(table_at_tap([TARGET] * 16))[5] == pytest.approx(128)


def test_search_taps_match_the_logic():
    text = RTL.read_text()
    taps = [int(re.search(rf"{name} = 4'd(\d+);", text).group(1)) for name in ("PRESET_BELOW_MID", "PRESET_MID")]
    assert tuple(taps) == logic.SEARCH_TAPS


def reset_value(name):
    return int(re.search(rf"{name} = 8'd(\d+);", RTL.read_text()).group(1))


def test_fine_range_defaults_pass_every_band_that_covers_the_target():
    low, high = reset_value("FINE_LOW_RESET"), reset_value("FINE_HIGH_RESET")
    reach = []
    for corner in ("tt", "ss", "ff"):
        table = read_table(CASES / f"tuning_{corner}.txt")
        for code in range(16):
            bottom, top = table.frequency(code, 0.4), table.frequency(code, 0.8)
            if bottom <= TARGET <= top:
                middle = logic.search_frequency(table, code)
                reach += [logic.WINDOW * middle / top, logic.WINDOW * middle / bottom]
    assert len(reach) >= 6
    assert low <= math.floor(min(reach)) and high >= math.ceil(max(reach))
    assert low > 0.88 * logic.WINDOW + 1


def test_unknown_outputs():
    assert logic.unknown_outputs("VCD info\nunknown_outputs = 3\n$finish called\n") == 3
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("no figure\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 1\n")


def test_summary_counts_failed_checks_and_clean_cases():
    lines = [json.dumps({"case": "one", "checks": [["a", True], ["b", False], ["c", False]]}),
             json.dumps({"case": "two", "checks": [["a", True]]}),
             json.dumps({"case": "three", "checks": [["a", True], ["b", True]]})]
    failures, passed, cases = logic.summary(lines)
    assert (failures, passed) == (2, 2)
    assert [name for name, _ in cases] == ["one", "two", "three"]


@pytest.mark.parametrize("lines", [[], [json.dumps({"case": "empty", "checks": []})], ["{not json"]])
def test_summary_rejects_missing_or_garbled_results(lines):
    with pytest.raises((logic.BenchError, ValueError)):
        logic.summary(lines)
