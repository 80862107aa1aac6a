from pathlib import Path

import numpy as np
import pytest

from rovphase.behaviour import (F_REF, RAIL_HIGH, TABLE_TUNES, TARGET, LoopModel, TuningTable, default_loop,
                                read_table, tap_voltage)
from rovphase.relock import BandSettling

CASES = Path(__file__).parent / "cases"
GAIN = 600e6


def linear_table(code_at_target=5, step=0.047, gain=GAIN, centre=tap_voltage(8)):
    """Every code linear in vctrl, code_at_target at exactly 2.5 GHz at centre."""
    rows = [[code, tune, TARGET * (1 + step * (code - code_at_target)) + gain * (tune - centre)]
            for code in range(16) for tune in TABLE_TUNES]
    return TuningTable(rows)


def run(model, steps, **outputs):
    settings = dict(ring_en=1, div_rst=0, band=5, preset=8, hold=1, cp_en=0)
    settings.update(outputs)
    toggles = []
    for index in range(steps):
        found, _ = model.step(**settings)
        toggles += [index / F_REF + moment for moment in found]
    return np.array(toggles)


def closed_loop(model, steps, band=5):
    model.step(1, 1, band, 8, 1, 0)
    model.step(1, 0, band, 8, 1, 0)
    errors = []
    for _ in range(steps):
        errors.append(model.error())
        model.step(1, 0, band, 8, 0, 1)
    return np.array(errors)


def test_taps():
    assert tap_voltage(0) == pytest.approx(0.428)
    assert tap_voltage(15) == pytest.approx(0.766)
    assert tap_voltage(8) == pytest.approx(0.428 + 8 * 0.338 / 15)


def test_fb_cnt_at_a_quarter_of_the_reference_rate_in_exact_tune():
    model = LoopModel(linear_table())
    run(model, 1, div_rst=1)
    toggles = run(model, 4000)
    rises = toggles[::2]
    rate = (len(rises) - 1) / (rises[-1] - rises[0])
    assert rate == pytest.approx(78.125e6, rel=1e-9)
    assert np.diff(toggles) == pytest.approx(np.full(len(toggles) - 1, 6.4e-9), abs=1e-15)


def test_frequency_follows_the_band_and_the_tap():
    model = LoopModel(linear_table())
    toggles = run(model, 4000, band=6, preset=15)
    rate = (len(toggles) - 1) / (toggles[-1] - toggles[0]) / 2
    expected = (TARGET * 1.047 + GAIN * (tap_voltage(15) - tap_voltage(8))) / 32
    assert rate == pytest.approx(expected, rel=1e-6)


def test_lock_from_a_half_nanosecond_step_matches_the_loop_model():
    model = LoopModel(linear_table(), start_error=0.5e-9)
    errors = closed_loop(model, 300)
    loop = default_loop()
    loop.kvco = GAIN
    _, reference = loop.step_response(0.5e-9, cycles=300)
    assert np.max(np.abs(errors - reference)) < 1e-3 * 0.5e-9
    assert errors[0] == pytest.approx(0.5e-9)
    assert np.max(np.abs(errors[-40:])) < 20e-12


def test_a_slow_band_pulls_vctrl_up_and_locks():
    table = linear_table(centre=tap_voltage(8) + 0.1)
    model = LoopModel(table, start_error=0.0)
    errors = closed_loop(model, 2000)
    assert model.v2 == pytest.approx(tap_voltage(8) + 0.1, abs=1e-3)
    assert np.max(errors) > 0
    assert np.max(np.abs(errors[-40:])) < 20e-12


def test_a_band_that_cannot_reach_the_target_rails_and_slips():
    table = linear_table(centre=RAIL_HIGH + 0.05)
    model = LoopModel(table, start_error=0.0)
    errors = closed_loop(model, 3000)
    assert model.v2 == pytest.approx(RAIL_HIGH)
    slip = 0.05 * GAIN / TARGET / F_REF
    assert errors[-1] - errors[-1001] == pytest.approx(1000 * slip, rel=0.01)


def test_comparator_answers_whether_vctrl_is_above_the_tap():
    table = linear_table(centre=tap_voltage(8) + 0.1)
    model = LoopModel(table, start_error=0.0)
    closed_loop(model, 2000)
    _, above = model.step(1, 0, 5, 10, 0, 1)
    _, below = model.step(1, 0, 5, 14, 0, 1)
    assert above and not below


def test_ring_off_or_divider_held_gives_no_edges():
    model = LoopModel(linear_table(), fb_cnt_reset=1)
    assert len(run(model, 100, ring_en=0, div_rst=1)) == 0
    assert model.fb_cnt == 1
    assert len(run(model, 100, div_rst=1)) == 0


def test_table_from_the_tuning_bench():
    table = read_table(CASES / "tuning_tt.txt")
    assert table.frequency(8, 0.8) == pytest.approx(2.520495e9, rel=1e-6)
    assert table.frequency(8, 0.5) == pytest.approx((2.271844e9 + 2.391319e9) / 2, rel=1e-6)
    assert table.frequency(8, 0.9) == pytest.approx(2.520495e9 + 0.5 * (2.520495e9 - 2.391319e9), rel=1e-6)
    assert table.frequency(7, 0.6) < table.frequency(8, 0.6)


def test_scaled_and_replaced_codes():
    table = linear_table()
    assert table.scaled(0.5).frequency(3, 0.6) == pytest.approx(0.5 * table.frequency(3, 0.6))
    changed = table.with_code(3, [1e9, 2e9, 3e9])
    assert changed.frequency(3, 0.7) == pytest.approx(2.5e9)
    assert changed.frequency(4, 0.7) == table.frequency(4, 0.7)


@pytest.mark.parametrize("text", [
    "code vctrl_v frequency_hz\n0 0.4 1e9\n",
    "code vctrl frequency\n" + "".join(f"{code} 0.4 1e9\n{code} 0.8 2e9\n" for code in range(16)),
    "code vctrl_v frequency_hz\n" + "".join(f"{code} 0.4 1e9\n{code} 0.8 x\n" for code in range(16)),
    "code vctrl_v frequency_hz\n" + "".join(f"{code} 0.4 1e9\n{code} 0.8 -2e9\n" for code in range(16)),
    "code vctrl_v frequency_hz\n" + "".join(f"{code} 0.4 1e9\n{code} 0.4 2e9\n" for code in range(16)),
    "",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path)


def test_ring_follows_the_band_settling():
    time = np.linspace(0, 2e-6, 2001)
    steps = ((8, 12), (8, 4), (8, 9))
    codes = {f"{start}_{end}": end + (start - end) * np.exp(-time / 200e-9) for start, end in steps}
    codes["powerup"] = np.full_like(time, 8.0)
    settling = BandSettling.from_codes(time, codes, steps, 8, 0.5e-6)
    table = linear_table()
    settled, slow = LoopModel(table), LoopModel(table, settling=settling)
    for model in (settled, slow):
        run(model, 1, band=4)
    # 200 ns after a step from 4 to 5, a third of the step is still to come
    for model in (settled, slow):
        run(model, round(200e-9 * F_REF), band=5)
    assert settled.effective_code(1, 5) == pytest.approx(5.0)
    assert slow.effective_code(1, 5) == pytest.approx(5 - np.exp(-1), rel=1e-2)
    assert slow.ring(4.5, tap_voltage(8)) == pytest.approx(
        np.sqrt(table.frequency(4, tap_voltage(8)) * table.frequency(5, tap_voltage(8))))
