import json
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
from rovphase.behaviour import RAIL_HIGH, TABLE_TUNES, TARGET, TuningTable, read_table, tap_voltage  # noqa: E402

CASES = Path(__file__).parent / "cases"
RTL = Path(__file__).resolve().parent.parent / "rtl" / "rovphase_ctrl.sv"


def table_at_tap(frequencies, gain=600e6):
    """Codes running at the given frequencies at the search tap, linear in vctrl."""
    rows = [[code, tune, frequency + gain * (tune - logic.SEARCH_TAP)]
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
    table = table_at_tap([2.5e9 - 0.6e9 * (tap_voltage(11) - logic.SEARCH_TAP)] * 16)
    assert logic.lock_tap(table, 4) == 11


def test_synthetic_tables():
    table = read_table(CASES / "tuning_tt.txt")
    assert logic.beyond_top(table, 0.88).frequency(15, logic.SEARCH_TAP) == pytest.approx(0.88 * TARGET)
    assert logic.at_bottom(table, 1.02).frequency(0, logic.SEARCH_TAP) == pytest.approx(1.02 * TARGET)
    moved = logic.two_codes(table, 2.407e9, 2.520e9)
    assert moved.frequency(7, logic.SEARCH_TAP) == pytest.approx(2.407e9)
    assert moved.frequency(8, logic.SEARCH_TAP) == pytest.approx(2.520e9)
    railed = logic.railed_top(table, 0.016)
    assert railed.frequency(15, RAIL_HIGH) == pytest.approx(0.984 * TARGET)
    middle = [railed.frequency(code, logic.SEARCH_TAP) for code in range(16)]
    assert all(low < high for low, high in zip(middle, middle[1:]))
    assert logic.expected_bands(railed) == {15}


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
                middle = table.frequency(code, logic.SEARCH_TAP)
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
