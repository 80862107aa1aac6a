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


def test_ring_state_leaves_out_the_inner_nodes_of_idle_devices(tmp_path):
    text = STATE + ".ic v(xring.xcore.x24.s1) = 0\n.ic v(xring.xcore.x24.t) = 0\n.ic v(xring.xcore.xq1.t) = 0.2\n"
    lines = spice.ring_state(write_state(tmp_path, text), STATE_DEVICES, {"xring.xcore.x24"})
    assert "x24" not in lines
    assert ".ic v(xring.xcore.xq1.t) = 0.2\n" in lines
    assert lines.count(".ic") == 4


def test_idle_devices_have_every_terminal_on_one_node():
    text = CELLS + ".subckt core a vss\nxd vss vss vss vss npn13G2 Nx=1\nxq a a vss vss npn13G2 Nx=1\n" \
                   "xr vss vss vss rppd w=1e-6 l=2e-6\n.ends core\n"
    assert spice.idle_devices(text, "xc n1 0 core\nxtop vdd sig gnd top\n") == {"xc.xd", "xc.xr"}
    assert spice.idle_devices(text, "xc n1 n2 core\n") == {"xc.xd", "xc.xr"}
    assert spice.idle_devices(text, "xtop vdd sig gnd top\n") == set()


def test_ring_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        spice.ring_state(SimpleNamespace(folder=tmp_path), STATE_DEVICES)


# ngspice session

RC_DECK = """session test
v1 a 0 pulse(0 1 0.1n 1p 1p 1 2)
r1 a b 1k
c1 b 0 1p
r2 b 0 1k
.end
"""
FINAL = "let final = v(b)[length(time)-1]\necho \"final = $&final\""


def test_session_runs_commands_on_one_parse(tmp_path):
    with spice.Session(tmp_path, "rc", RC_DECK) as session:
        values, seconds = session.command(f"tran 10p 1n\n{FINAL}")
        assert values["final"] == pytest.approx(0.5 * (1 - np.exp(-0.9 / 0.5)), abs=2e-3)
        assert seconds >= 0
        values, _ = session.command(f"alter r2 resistance = 3k\ntran 10p 1n\n{FINAL}")
        assert values["final"] == pytest.approx(0.75 * (1 - np.exp(-0.9 / 0.75)), abs=2e-3)
    assert "final = " in (tmp_path / "rc.log").read_text()


def test_session_refuses_an_unknown_command(tmp_path):
    with spice.Session(tmp_path, "rc", RC_DECK) as session:
        with pytest.raises(SimulationError):
            session.command("tarn 10p 5n")
        with pytest.raises(SimulationError):
            session.command("alter vnone dc = 1")


def test_session_refuses_a_deck_with_an_error(tmp_path):
    with pytest.raises(SimulationError):
        spice.Session(tmp_path, "bad", RC_DECK.replace("c1 b 0 1p", "x1 b 0 missing_cell"))


def test_session_notices_that_ngspice_has_ended(tmp_path):
    session = spice.Session(tmp_path, "rc", RC_DECK)
    with pytest.raises(SimulationError):
        session.command("quit")
    with pytest.raises(SimulationError):
        session.command(f"tran 10p 5n\n{FINAL}")
    session.close()


class FakeSession:
    """Stands in for the ngspice session: records commands and writes a 2.5 GHz ring for every transient."""

    fail = False
    opened = []

    def __init__(self, folder, name, text):
        self.folder, self.commands = folder, []
        FakeSession.opened.append(self)

    def command(self, text):
        self.commands.append(text)
        if FakeSession.fail and "tran" in text:
            raise SimulationError("timestep too small")
        if "print vmid_op" in text:
            return {"vmid_op": 0.5963388}, 0.4
        if "tran" in text:
            table = sine_table(2.5e9, 4e-9, step=2e-12)
            np.savetxt(self.folder / "ring_waves.txt", np.column_stack(
                [column for name in spice.PHASES for column in (table["time"], table["ph_p0" if name[3] == "p"
                                                                                     else "ph_n0"])]))
            return {"points": float(table["time"].size)}, 1.5
        return {}, 0.0

    def close(self, quiet=False):
        pass


@pytest.fixture
def fake_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "Session", FakeSession)
    FakeSession.fail, FakeSession.opened = False, []
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    return spice.Corner("tt", 1.2, 2.5, 27, tmp_path, header, netlist)


def test_ring_session_alters_the_setting_before_each_transient(fake_corner):
    with spice.RingSession(fake_corner, ".ic v(xbias.pg) = 1.5\n", temp=125) as session:
        table, seconds = session.run(spice.RingRun(5, 0.55, 8e-12, 3e-9, ".ic v(xbias.pg) = 1.5\n", temp=125))
        session.run(spice.RingRun(8, 0.7, 8e-12, 3e-9, ".ic v(xbias.pg) = 1.5\n", temp=125, supply=1.26))
        session.run(spice.RingRun(8, 0.7, 8e-12, 3e-9, ".ic v(xbias.pg) = 1.5\n", temp=125, rail=2.625))
    assert len(FakeSession.opened) == 1
    commands = FakeSession.opened[0].commands
    assert commands[0] == "option temp = 125"
    first = commands[1].splitlines()
    assert first[:8] == ["alter vvdd dc = 1.2", "alter ven dc = 1.2", "alter vvcc dc = 2.5", "alter vtune dc = 0.55",
                         "alter vb0 dc = 1.2", "alter vb1 dc = 0", "alter vb2 dc = 1.2", "alter vb3 dc = 0"]
    assert first[8] == "tran 8e-12 3e-09 0 8e-12"
    assert first[-1] == "destroy all"
    second = commands[2].splitlines()
    assert second[:8] == ["alter vvdd dc = 1.26", "alter ven dc = 1.26", "alter vvcc dc = 2.5", "alter vtune dc = 0.7",
                          "alter vb0 dc = 0", "alter vb1 dc = 0", "alter vb2 dc = 0", "alter vb3 dc = 1.26"]
    assert commands[3].splitlines()[:3] == ["alter vvdd dc = 1.2", "alter ven dc = 1.2", "alter vvcc dc = 2.625"]
    assert seconds == 1.5
    assert spice.ring_frequency(table) == pytest.approx(2.5e9, rel=1e-6)
    records = (fake_corner.folder / "ring_runs.txt").read_text().splitlines()
    assert len(records) == 3 and all(line.endswith(" session") for line in records)
    assert records[0].startswith("band 5 vctrl 0.5500 temp 125 ")


@pytest.mark.parametrize("change", [{"start": ""}, {"temp": 27}, {"probes": ("xring.s1p",)}, {"ladder": False},
                                    {"kick": False}])
def test_ring_session_refuses_a_run_unlike_its_deck(fake_corner, change):
    setting = spice.RingRun(5, 0.6, 8e-12, 3e-9, ".ic v(xbias.pg) = 1.5\n", temp=125)
    with spice.RingSession(fake_corner, setting.start, temp=125) as session:
        with pytest.raises(SimulationError):
            session.run(spice.dataclasses.replace(setting, **change))


def test_ring_session_runs_a_failed_setting_again_alone(fake_corner, monkeypatch):
    alone = []

    def ring_run(corner, setting):
        alone.append(setting)
        return sine_table(2.5e9, 4e-9), 7.0

    monkeypatch.setattr(spice, "ring_run", ring_run)
    FakeSession.fail = True
    with spice.RingSession(fake_corner, "") as session:
        _, seconds = session.run(spice.RingRun(5, 0.6, 8e-12, 3e-9, ""))
        FakeSession.fail = False
        _, again = session.run(spice.RingRun(6, 0.6, 8e-12, 3e-9, ""))
    assert seconds == 7.0 and again == 1.5
    assert len(alone) == 1 and alone[0].opiter and alone[0].code == 5
    assert len(FakeSession.opened) == 2
    assert "run again alone" in (fake_corner.folder / "ring_runs.txt").read_text()


def test_ring_session_passes_on_a_failure_of_the_run_alone(fake_corner, monkeypatch):
    def ring_run(corner, setting):
        raise SimulationError("no operating point")

    monkeypatch.setattr(spice, "ring_run", ring_run)
    FakeSession.fail = True
    with pytest.raises(SimulationError):
        with spice.RingSession(fake_corner, "") as session:
            session.run(spice.RingRun(5, 0.6, 8e-12, 3e-9, ""))


class TableSession:
    """Gives a ring at a set frequency for every run, and keeps the settings it was given."""

    def __init__(self, frequency):
        self.frequency, self.settings = frequency, []

    def run(self, setting):
        self.settings.append(setting)
        return sine_table(self.frequency, setting.stop, step=1e-12), 2.0


def test_frequency_run_goes_to_the_session():
    session = TableSession(2.5e9)
    frequency, table, seconds = spice.frequency_run(None, 7, 0.6, "", 0.4e-9, session=session)
    assert frequency == pytest.approx(2.5e9, rel=1e-6)
    assert seconds == 2.0 and len(session.settings) == 1
    setting = session.settings[0]
    assert (setting.code, setting.tune, setting.step) == (7, 0.6, pytest.approx(8e-12))
    assert setting.stop == pytest.approx(spice.KICK + 5.5 * 0.4e-9 * 1.15)


def test_frequency_run_sizes_a_second_window_for_a_slower_ring():
    session = TableSession(1.0e9)
    frequency, _, seconds = spice.frequency_run(None, 0, 0.4, "", 0.4e-9, session=session)
    assert frequency == pytest.approx(1.0e9, rel=1e-6)
    assert len(session.settings) == 3 and seconds == 6.0
    stops = [setting.stop for setting in session.settings]
    assert stops[0] < stops[1] < stops[2]
    assert session.settings[2].step == pytest.approx(1.3e-9 / 50)


def test_ring_session_reads_vmid_from_the_ladder_operating_point(fake_corner):
    with spice.RingSession(fake_corner, "", probes=("vmid",)) as session:
        assert session.vmid() == pytest.approx(0.5963388)
    command = FakeSession.opened[0].commands[-1].splitlines()
    assert command[:2] == ["alter vvdd dc = 1.2", "alter ven dc = 1.2"]
    assert "tran 1e-12 2e-12 0 1e-12" in command and "let vmid_op = v(vmid)[0]" in command


@pytest.mark.parametrize("shape", [{"probes": ()}, {"probes": ("vmid",), "ladder": False},
                                   {"probes": ("vmid",), "held": "xheld_xc1 vmid 0 cap_cmim w=7e-5 l=7e-5"}])
def test_ring_session_refuses_vmid_without_a_recorded_ladder(fake_corner, shape):
    with spice.RingSession(fake_corner, "", **shape) as session:
        with pytest.raises(SimulationError):
            session.vmid()


PRESET = """.subckt filter_preset vdd vss icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out
XR27 mid tap7 vss rppd w=2e-6 l=9.8e-6 m=1 b=0
XC1 vmid vss cap_cmim w=70e-6 l=70e-6 m=1
XM99 vmid hold mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC2 vctrl vss cparasitic C=30f
XC5 vmid vss cparasitic C=20f
.ends filter_preset
"""


def test_held_vmid_takes_the_preset_capacitors_on_vmid():
    lines = spice.held_vmid(PRESET, 0.5963388098).splitlines()
    assert lines[1:] == ["xheld_xc1 vmid 0 cap_cmim w=70e-6 l=70e-6 m=1", "xheld_xc5 vmid 0 cparasitic c=20f",
                         ".ic v(vmid) = 0.5963388098"]


@pytest.mark.parametrize("netlist, volts", [
    (PRESET, float("nan")),
    (PRESET, 0.0),
    (PRESET, 1.2),
    (PRESET.replace("filter_preset", "other_cell"), 0.6),
    (PRESET.replace("XC1 vmid vss cap_cmim", "XC1 mid vss cap_cmim"), 0.6),
])
def test_held_vmid_refuses_a_level_or_netlist_it_cannot_hold(netlist, volts):
    with pytest.raises(SimulationError):
        spice.held_vmid(netlist, volts)


def test_ring_circuit_with_a_held_vmid_leaves_out_the_preset_and_the_divider():
    held = spice.held_vmid(PRESET, 0.5963)
    lines = spice.ring_circuit(spice.RingRun(5, 0.6, 1e-11, 3e-9, "", ladder=False, held=held)).splitlines()
    assert "vicmp vdd icmp_ref 0" in lines
    assert "xheld_xc1 vmid 0 cap_cmim w=70e-6 l=70e-6 m=1" in lines and ".ic v(vmid) = 0.5963" in lines
    assert not any(line.startswith(("xpreset", "xrmid")) for line in lines)


def test_process_seconds_reads_this_process_and_refuses_a_missing_one():
    import os

    times = os.times()
    assert spice.process_seconds(os.getpid()) == pytest.approx(times.user + times.system, abs=0.05)
    with pytest.raises(SimulationError):
        spice.process_seconds(2 ** 22 + 12345)


def test_ring_state_leaves_out_the_substrate_nodes_of_npn13g2_only(tmp_path):
    text = STATE + ".ic v(xring.xcore.xq1.s1) = 0.01\n.ic v(xring.xcore.xq1.t) = 0.2\n.ic v(xring.xcore.s1) = 1.9\n"
    lines = spice.ring_state(write_state(tmp_path, text), STATE_DEVICES)
    assert "xq1.s1" not in lines
    assert ".ic v(xring.xcore.xq1.t) = 0.2\n" in lines
    assert ".ic v(xring.xcore.s1) = 1.9\n" in lines


def test_ring_state_leaves_out_thermal_nodes_of_instances_that_are_not_in_the_netlist(tmp_path):
    text = STATE + ".ic v(xring.xcore.xq1.t) = 0.2\n.ic v(xring.xcore.xq7.t) = 0.3\n"
    lines = spice.ring_state(write_state(tmp_path, text), STATE_DEVICES)
    assert ".ic v(xring.xcore.xq1.t) = 0.2\n" in lines
    assert "xq7" not in lines


def test_ring_state_keeps_an_unknown_node_for_ngspice_to_refuse(tmp_path):
    text = STATE + ".ic v(xring.xother.net3) = 0.4\n"
    lines = spice.ring_state(write_state(tmp_path, text), STATE_DEVICES)
    assert ".ic v(xring.xother.net3) = 0.4\n" in lines
