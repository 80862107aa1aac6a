import numpy as np
import pytest

from rovphase import settling, wake
from rovphase.measure import MeasurementError

VDD = 1.2


def test_steps_make_edges_only_on_changes():
    text = wake.steps([(10e-9, 1), (20e-9, 1), (30e-9, 0)], VDD)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 10e-9, 10e-9 + wake.EDGE, 30e-9, 30e-9 + wake.EDGE])
    assert levels == [0, 0, VDD, VDD, 0]
    assert wake.steps([], VDD, start=1) == f"0.000000e+00 {VDD:g}"


def test_writes_hold_address_and_data_for_two_clock_cycles():
    events = wake.writes([(2, 0xA5), (3, 0x0C)], 100e-9, 60e-9)
    held = 4 * settling.PERIOD
    assert events["reg_we"] == [(100e-9, 1), (100e-9 + held, 0), (160e-9, 1), (160e-9 + held, 0)]
    assert [level for _, level in events["reg_addr1"]] == [1, 0, 1, 0]
    assert [level for _, level in events["reg_addr0"]] == [0, 0, 1, 0]
    assert [events[f"reg_wdata{bit}"][0][1] for bit in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert [events[f"reg_wdata{bit}"][2][1] for bit in range(8)] == [0, 0, 1, 1, 0, 0, 0, 0]


def synthetic(locked_at=2.5e-6, errors=None, cal_fail=False):
    period = settling.PERIOD
    time = np.arange(0, 3e-6, 10e-12)

    def level(up_at, down_at=np.inf):
        return np.where((time >= up_at) & (time < down_at), VDD, 0.0)

    reference = np.round(np.arange(20e-9, 3e-6 - period, period) / 10e-12) * 10e-12
    count = reference.size
    if errors is None:
        errors = np.where((reference > 1.2e-6) & (reference < 1.8e-6),
                          300e-12 * np.exp(-(reference - 1.2e-6) / 0.3e-6), 0.0)
    errors = np.round(np.asarray(errors) / 10e-12) * 10e-12
    feedback = reference + errors
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for edge in reference:
        ref[(time >= edge) & (time < edge + period / 2)] = VDD
    for edge in feedback[:count]:
        fb[(time >= edge) & (time < edge + period / 2)] = VDD
    table = {"time": time, "ref": ref, "fb": fb, "vctrl": np.full_like(time, 0.6), "standby": level(0, 1e-6),
             "div_rst": level(0, 1.1e-6), "cp_en": level(1.2e-6), "hold": level(0, 1.2e-6),
             "locked": level(locked_at), "cal_fail": level(1.5e-6) if cal_fail else np.zeros_like(time)}
    return table, reference, errors


def test_timeline_finds_each_event():
    table, reference, errors = synthetic()
    fell, changeover, locked, settled, edges, found = wake.timeline(table, VDD)
    assert fell == pytest.approx(1e-6, abs=20e-12)
    assert changeover == pytest.approx(1.2e-6, abs=20e-12)
    assert locked == pytest.approx(2.5e-6, abs=20e-12)
    assert settled == pytest.approx(reference[reference < 1.8e-6][-1], abs=20e-12)
    assert found.max() == pytest.approx(errors[reference > 1.2e-6].max(), abs=20e-12)


def test_timeline_sign_of_error():
    table, reference, errors = synthetic(errors=None)
    _, _, _, _, _, found = wake.timeline(table, VDD)
    assert found[0] > 0


@pytest.mark.parametrize("change", ["no_lock", "cal_fail", "unsettled"])
def test_timeline_refuses_a_failed_wake(change):
    if change == "no_lock":
        table, _, _ = synthetic(locked_at=np.inf)
    elif change == "cal_fail":
        table, _, _ = synthetic(cal_fail=True)
    else:
        reference = np.arange(20e-9, 3e-6 - settling.PERIOD, settling.PERIOD)
        table, _, _ = synthetic(errors=np.where(reference > 1.2e-6, 100e-12, 0.0))
    with pytest.raises(MeasurementError):
        wake.timeline(table, VDD)


def test_wake_deck_runs_once():
    deck = wake.deck(8, 12, (2.26e9, 2.42e9, 2.58e9), 0.52e-9, VDD, 40e-9, 2.3e-6, 4.1e-6, 0.5e-12)
    netlist, control = deck.split(".control", 1)
    assert not [line for line in netlist.splitlines() if line.strip().lower().startswith(".meas")]
    assert control.split().count("run") == 1 and 'echo "points = $&points"' in control


def test_wake_deck_takes_the_filter_state():
    state = ".ic v(xfilter.xc1a.1)=0.6980 v(xfilter.xc2.1)=0.6980"
    deck = wake.deck(8, 12, (2.26e9, 2.42e9, 2.58e9), 0.52e-9, VDD, 40e-9, 2.3e-6, 4.1e-6, 0.5e-12, state=state)
    netlist = deck.split(".control", 1)[0]
    assert state in netlist.splitlines()
    assert netlist.index(state) < netlist.index(".tran")
