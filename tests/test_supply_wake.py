import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import supply_wake as bench  # noqa: E402
from rovphase import supply_wake  # noqa: E402
from rovphase.measure import MeasurementError  # noqa: E402
from rovphase.spice import SimulationError  # noqa: E402

VDD = 1.2
TIME = np.linspace(0, 120e-9, 12001)
FINALS = {"xring.vccs": 2.6, "xring.vbr": 1.0, "xdivider.vccd": 2.6, "xdivider.vbd": 1.0}


def rise(start, tau, final):
    return final * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau))


def step(at, level=VDD):
    return np.where(TIME >= at, level, 0.0)


def wake_table(**changes):
    table = {"time": TIME, "ring_en": step(1e-9), "xdivider.ready": step(40e-9)}
    table.update({name: rise(1e-9, 5e-9, final) for name, final in FINALS.items()})
    # the slowest supply has tau 10 ns, so it stays within 1% from 1 ns + 10 ns ln(100)
    table["xdivider.vccd"] = rise(1e-9, 10e-9, 2.6)
    vce = np.full_like(TIME, 1.0)
    vce[TIME < 0.5e-9] = 3.0
    vce[(TIME > 20e-9) & (TIME < 21e-9)] = 1.7
    vce[TIME > 100e-9] = 2.5
    gate = np.full_like(TIME, -0.02)
    gate[(TIME > 30e-9) & (TIME < 31e-9)] = 0.004
    gate[TIME > 100e-9] = 0.3
    table.update({"vce": vce, "vce_device": np.where(vce > 1.5, 7.0, 2.0), "gate_over": gate,
                  "gate_device": np.where(gate > 0, 3.0, 1.0)})
    table.update(changes)
    return table


# settling

def test_settling_time_of_exponentials_is_the_slowest_one_percent():
    waves = {name: rise(1e-9, 5e-9, final) for name, final in FINALS.items()}
    waves["xring.vbr"] = rise(1e-9, 10e-9, 1.0)
    found = supply_wake.settling_time(TIME, waves)
    assert found == pytest.approx(1e-9 + 10e-9 * np.log(100), abs=0.2e-9)


def test_settling_time_sees_a_late_dip():
    waves = {name: rise(1e-9, 5e-9, final) for name, final in FINALS.items()}
    waves["xdivider.vccd"] = waves["xdivider.vccd"] - 0.1 * ((TIME > 60e-9) & (TIME < 62e-9))
    assert supply_wake.settling_time(TIME, waves) == pytest.approx(62e-9, abs=0.05e-9)


def test_settling_time_refuses_a_supply_still_moving_at_the_end():
    with pytest.raises(MeasurementError):
        supply_wake.settling_time(TIME, {"xring.vccs": rise(80e-9, 20e-9, 2.6)})


def test_settling_time_refuses_a_supply_left_at_vss():
    with pytest.raises(MeasurementError):
        supply_wake.settling_time(TIME, {"xring.vccs": np.full_like(TIME, 0.01)})


# figures of the wake run

def test_turn_on_takes_the_largest_values_between_the_edge_and_settling():
    found = supply_wake.turn_on(wake_table(), VDD)
    assert found["enable_s"] == pytest.approx(1e-9, abs=0.02e-9)
    assert found["settle_s"] == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)
    assert found["ready_s"] == pytest.approx(39e-9, abs=0.02e-9)
    assert found["vce"] == pytest.approx(1.7)
    assert found["vce_device"] == 7
    assert found["gate_over"] == pytest.approx(0.004)
    assert found["gate_device"] == 3


def test_turn_on_keeps_the_sign_of_a_gate_below_vdd():
    table = wake_table(gate_over=np.full_like(TIME, -0.02))
    assert supply_wake.turn_on(table, VDD)["gate_over"] == pytest.approx(-0.02)


def test_turn_on_refuses_a_missing_probe():
    table = wake_table()
    del table["xring.vbr"]
    with pytest.raises(MeasurementError):
        supply_wake.turn_on(table, VDD)


def test_turn_on_refuses_a_wake_whose_ready_never_rises():
    with pytest.raises(MeasurementError):
        supply_wake.turn_on(wake_table(**{"xdivider.ready": np.zeros_like(TIME)}), VDD)


def test_turn_on_refuses_a_run_without_an_enable_edge():
    with pytest.raises(MeasurementError):
        supply_wake.turn_on(wake_table(ring_en=np.zeros_like(TIME)), VDD)


def test_turn_on_refuses_a_value_that_is_not_finite():
    vce = np.full_like(TIME, 1.0)
    vce[500] = np.nan
    with pytest.raises(MeasurementError):
        supply_wake.turn_on(wake_table(vce=vce), VDD)


# standby

def standby_table(**changes):
    time = np.linspace(0, 2e-6, 401)
    table = {"time": time, "vbn": np.full_like(time, 0.85)}
    table.update({name: np.zeros_like(time) for name in supply_wake.STANDBY_PROBES if name != "vbn"})
    table.update(changes)
    return table


def test_standby_settled_passes_a_still_standby():
    supply_wake.standby_settled(standby_table())


@pytest.mark.parametrize("change", [{"vbn": np.zeros(401)},
                                    {"xring.vccs": np.linspace(0, 0.01, 401)},
                                    {"xdivider.vccd": np.full(401, 0.3)}])
def test_standby_settled_refuses_a_dead_bias_a_moving_node_or_a_live_supply(change):
    with pytest.raises(MeasurementError):
        supply_wake.standby_settled(standby_table(**change))


# the devices under the levels

NETLIST = """
.subckt cell vcc vss in out
xq1 out in tail vss npn13G2 Nx=1
xq2 vcc in tail vss npn13G2 Nx=1 m=4
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u
xm2 out vss vcc vcc sg13_lv_pmos w=1u l=0.13u
xm3 out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends cell
"""


def test_probes_find_every_collector_emitter_pair_and_lv_gate():
    probes = supply_wake.Probes(NETLIST, ["xa vcc 0 inp outp cell"])
    assert set(probes.pairs) == {("outp", "xa.tail"), ("vcc", "xa.tail")}
    assert set(probes.gates) == {"inp"}
    commands = probes.commands()
    assert "v(outp) - v(xa.tail)" in commands and "v(vcc) - v(xa.tail)" in commands
    assert "let each = v(inp)" in commands and "gate_over = gate - v(vdd)" in commands
    assert probes.pair_device(1) in ("xa.xq1", "xa.xq2")
    with pytest.raises(MeasurementError):
        probes.pair_device(2.5)


def test_probes_refuse_a_level_without_devices():
    with pytest.raises(SimulationError):
        supply_wake.Probes(".subckt empty a\nr1 a 0 1k\n.ends empty\n", ["xa n empty"])


def test_held_state_leaves_out_the_nodes_that_sources_drive():
    text = supply_wake.held_state({"vcc": 2.5, "xring.vccs": 0.001, "ring_en": 0.0},
                                  "vvcc vcc 0 2.5\nvring_en ring_en 0 0\n")
    assert text == ".ic v(xring.vccs) = 0.001\n"


def test_kit_names_are_the_used_cells_that_the_text_does_not_define():
    text = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\nx1 a b vdd 0 sg13g2_inv_1\nx2 c d vdd 0 sg13g2_buf_1\n"
    assert bench.kit_names(text) == ["sg13g2_buf_1"]
