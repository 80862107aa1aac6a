from types import SimpleNamespace

import numpy as np
import pytest

from rovphase import spice
from rovphase.measure import MeasurementError
from rovphase.spice import SimulationError

CELLS = """* cells
.SUBCKT Pair c1 c2 in vss w=1e-6
xq1 c1 in e vss npn13G2 Nx=1
xq2 c2 in e vss npn13G2
+ Nx=1
xr1 e 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1 ; tail
.ENDS Pair
.subckt top vcc in vss
xa vcc out in vss pair
xb out vcc in 0 pair
.ends top
"""

STATE = """* Intermediate Transient Solution
* Circuit: ring at tt
* Recorded at simulation time: 9.17259e-10
.ic v(vcc) = 2.5
.ic v(xring.xcore.top1) = 2.27431
.ic v(xring.xcore.xrc1.dt) = 0
.ic v(xring.xcore.xcl1.1) = 1.93497
"""

STATE_DEVICES = {"xring.xcore.xrc1": "rppd", "xring.xcore.xcl1": "cap_cmim", "xring.xcore.xq1": "npn13g2"}


def ring_table(edges, stop, step=0.5e-12, swing=0.3):
    # the phase runs linearly between the given rising edges, so each edge is a zero crossing of the sine
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    edges = np.asarray(edges)
    cycle = np.interp(time, edges, np.arange(edges.size))
    cycle = np.where(time < edges[0], (time - edges[0]) / (edges[1] - edges[0]), cycle)
    cycle = np.where(time > edges[-1], edges.size - 1 + (time - edges[-1]) / (edges[-1] - edges[-2]), cycle)
    wave = swing * np.sin(2 * np.pi * cycle)
    return {"time": time, "ph_p0": 1.5 + wave, "ph_n0": 1.5 - wave}


def sine_table(frequency, stop, step=0.5e-12):
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    wave = 0.3 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "ph_p0": 1.5 + wave, "ph_n0": 1.5 - wave}


def write_state(folder, text):
    (folder / "ring_state.ic").write_text(text)
    return SimpleNamespace(folder=folder)


# spice text

def test_logical_lines_join_continuations_and_drop_comments():
    text = "* title\nxq1 c b\n* note\n+ e 0 npn13G2 ; pair\n\n  ; only a comment\nr1 a b 1k\n"
    assert spice.logical_lines(text) == ["xq1 c b e 0 npn13G2", "r1 a b 1k"]


@pytest.mark.parametrize("line, master", [
    ("xq1 c b e 0 npn13g2 nx=1", "npn13g2"),
    ("xr1 a b 0 rppd w = 2e-6 l=3e-6", "rppd"),
    ("xr1 a b 0 rppd w =2e-6", "rppd"),
    ("xc1 a b cap_cmim", "cap_cmim"),
])
def test_instance_master(line, master):
    assert spice.instance_master(line.split()) == master


def test_instance_master_refuses_a_line_without_one():
    with pytest.raises(SimulationError):
        spice.instance_master("x1 nx=1".split())


def test_subcircuits_read_ports_and_instances():
    cells = spice.subcircuits(CELLS)
    assert set(cells) == {"pair", "top"}
    ports, body = cells["pair"]
    assert ports == ["c1", "c2", "in", "vss"]
    assert [words[0] for words in body] == ["xq1", "xq2", "xr1"]
    assert body[1] == ["xq2", "c2", "in", "e", "vss", "npn13g2", "nx=1"]


def test_leaf_devices_use_flat_names():
    devices = {path: (master, nodes) for path, master, nodes in spice.leaf_devices(CELLS, "xtop vdd sig gnd top")}
    assert len(devices) == 6
    assert devices["xtop.xa.xq1"] == ("npn13g2", ["vdd", "sig", "xtop.xa.e", "gnd"])
    assert devices["xtop.xa.xq2"] == ("npn13g2", ["xtop.out", "sig", "xtop.xa.e", "gnd"])
    assert devices["xtop.xb.xq1"] == ("npn13g2", ["xtop.out", "sig", "xtop.xb.e", "0"])
    assert devices["xtop.xb.xr1"] == ("rppd", ["xtop.xb.e", "0", "0"])


@pytest.mark.parametrize("text, line", [
    (CELLS, "xtop vdd sig top"),
    (CELLS, "xtop vdd sig gnd extra top"),
    (CELLS.replace("xb out vcc in 0 pair", "xb out vcc in pair"), "xtop vdd sig gnd top"),
])
def test_leaf_devices_refuse_a_wrong_node_count(text, line):
    with pytest.raises(SimulationError):
        spice.leaf_devices(text, line)


def test_leaf_devices_take_a_node_named_like_the_subcircuit():
    devices = spice.leaf_devices(CELLS, "xtop vdd top gnd top")
    assert ("xtop.xa.xq1", "npn13g2", ["vdd", "top", "xtop.xa.e", "gnd"]) in devices


def test_npn_pairs_give_collector_and_emitter():
    pairs = spice.npn_pairs(CELLS, "xtop vdd sig gnd top")
    assert pairs == {("vdd", "xtop.xa.e"): "xtop.xa.xq1", ("xtop.out", "xtop.xa.e"): "xtop.xa.xq2",
                     ("xtop.out", "xtop.xb.e"): "xtop.xb.xq1", ("vdd", "xtop.xb.e"): "xtop.xb.xq2"}


def test_npn_pairs_keep_the_first_of_parallel_devices():
    text = ".subckt twin c b e\nxq1 c b e 0 npn13G2\nxq2 c b e 0 npn13G2\n.ends twin\n"
    assert spice.npn_pairs(text, "xt p q r twin") == {("p", "r"): "xt.xq1"}


def test_npn_pairs_refuse_a_cell_without_npn():
    with pytest.raises(SimulationError):
        spice.npn_pairs(".subckt load a\nxr1 a 0 0 rppd w=1e-6 l=2e-6\n.ends load\n", "xl n load")


# ring edges and frequency

def test_ring_edges_follow_the_difference():
    table = sine_table(2.5e9, 2e-9)
    table["ph_p2"], table["ph_n2"] = table["ph_n0"], table["ph_p0"]
    assert spice.ring_edges(table) == pytest.approx([0.4e-9, 0.8e-9, 1.2e-9, 1.6e-9], abs=1e-15)
    assert spice.ring_edges(table, phase=2, start=0.5e-9) == pytest.approx([0.6e-9, 1.0e-9, 1.4e-9, 1.8e-9],
                                                                           abs=1e-15)


@pytest.mark.parametrize("edges, expected", [
    ([0, 400e-12, 800e-12, 1201e-12], True),
    ([0, 400e-12, 801e-12, 1201e-12], True),
    ([0, 400e-12, 800e-12, 1210e-12], False),
    ([0, 400e-12, 810e-12, 1210e-12], False),
])
def test_settled_compares_the_last_periods(edges, expected):
    assert bool(spice.settled(np.array(edges), 2)) is expected


def test_ring_frequency_of_a_sine():
    assert spice.ring_frequency(sine_table(2.5e9, 4e-9)) == pytest.approx(2.5e9, rel=1e-9)


def test_ring_frequency_takes_the_last_periods():
    edges = np.cumsum([0.1e-9, 300e-12, 350e-12, 370e-12, 390e-12, 400e-12, 400e-12])
    assert spice.ring_frequency(ring_table(edges, edges[-1] + 0.2e-9)) == pytest.approx(2.5e9, rel=1e-6)


@pytest.mark.parametrize("periods", [[400e-12, 400e-12, 430e-12], [400e-12, 430e-12, 400e-12]])
def test_ring_frequency_refuses_unsettled_periods(periods):
    edges = np.cumsum([0.1e-9, 400e-12, 400e-12] + periods)
    with pytest.raises(SimulationError):
        spice.ring_frequency(ring_table(edges, edges[-1] + 0.2e-9))


def test_ring_frequency_refuses_too_few_edges():
    with pytest.raises(SimulationError):
        spice.ring_frequency(sine_table(2.5e9, 1.9e-9))


def test_ring_frequency_refuses_a_frequency_out_of_range():
    with pytest.raises(SimulationError):
        spice.ring_frequency(sine_table(0.4e9, 20e-9, step=5e-12))


def test_ring_frequency_refuses_a_value_that_is_not_finite():
    table = sine_table(2.5e9, 4e-9)
    table["ph_n0"][3000] = np.nan
    with pytest.raises(MeasurementError):
        spice.ring_frequency(table)


# vce

def vce_table():
    time = np.linspace(0, 1e-9, 101)
    swing = np.sin(2 * np.pi * 2.5e9 * time)
    # xq1 has the higher collector, xq2 the larger collector-emitter voltage
    return {"time": time, "c1": 2.4 + 0.1 * swing, "e1": 1.0 - 0.05 * swing,
            "c2": 2.2 + 0.2 * swing, "e2": 0.4 - 0.1 * swing}


@pytest.mark.parametrize("order", [1, -1])
def test_vce_max_names_the_larger_device_in_either_order(order):
    pairs = dict(list({("c1", "e1"): "xq1", ("c2", "e2"): "xq2"}.items())[::order])
    vce, device = spice.vce_max(vce_table(), pairs)
    assert device == "xq2"
    assert vce == pytest.approx(2.1, abs=2e-3)


def test_vce_max_with_a_grounded_emitter_and_a_start():
    table = vce_table()
    table["c3"] = np.where(table["time"] < 0.5e-9, 2.5, 1.5)
    assert spice.vce_max(table, {("c3", "0"): "xq3"}) == (pytest.approx(2.5), "xq3")
    assert spice.vce_max(table, {("c3", "0"): "xq3", ("c1", "e1"): "xq1"}, start=0.5e-9) == \
        (pytest.approx(1.55, abs=2e-3), "xq1")


def test_vce_max_refuses_a_start_after_the_record():
    with pytest.raises(SimulationError):
        spice.vce_max(vce_table(), {("c1", "e1"): "xq1"}, start=2e-9)


def test_vce_max_refuses_a_value_that_is_not_finite():
    table = vce_table()
    table["e2"][40] = np.nan
    with pytest.raises(SimulationError):
        spice.vce_max(table, {("c1", "e1"): "xq1", ("c2", "e2"): "xq2"})


# ring state

def test_ring_state_leaves_out_resistor_nodes(tmp_path):
    lines = spice.ring_state(write_state(tmp_path, STATE), STATE_DEVICES)
    assert lines == (".ic v(vcc) = 2.5\n.ic v(xring.xcore.top1) = 2.27431\n"
                     ".ic v(xring.xcore.xcl1.1) = 1.93497\n")


@pytest.mark.parametrize("line", [".ic i(vvcc) = 1e-3", "v(vcc) = 2.5", ".ic v(vcc) =", ".ic v(vcc) = nan",
                                  ".ic v(vcc) = inf", ".ic v(vcc) 2.5"])
def test_ring_state_refuses_a_line_that_is_not_a_node_voltage(tmp_path, line):
    with pytest.raises(SimulationError):
        spice.ring_state(write_state(tmp_path, STATE + line + "\n"), STATE_DEVICES)


def test_ring_state_refuses_a_cut_value(tmp_path):
    with pytest.raises(SimulationError):
        spice.ring_state(write_state(tmp_path, STATE + ".ic v(vcc) = 2.5e"), STATE_DEVICES)


def test_ring_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        spice.ring_state(SimpleNamespace(folder=tmp_path), STATE_DEVICES)
