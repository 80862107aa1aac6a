import pytest

from rovphase import spice, start
from rovphase.spice import SimulationError

FREE = """* Intermediate Transient Solution
* Circuit: bias_prep at ss
* Recorded at simulation time: 125
.ic v(vcc) = 2.375
.ic v(en) = 1.14
.ic v(xbias.en_b) = 8.69957e-07
.ic v(xbias.pg) = 1.45818
.ic v(xbias.n4) = 1.29045
.ic v(xbias.c2) = 0.470794
.ic v(xbias.vb1) = 0.64483
.ic v(xbias.e2) = 0.0733574
.ic v(xbias.xq2.s1) = 3.21039e-08
.ic v(xbias.xq2.t) = 0.0133282
.ic v(xbias.xr1.dt) = 0
.ic v(xbias.su) = 1.79235
.ic v(xbias.su_mid) = 1.00407
.ic v(xbias.x) = 2.04618
.ic v(xbias.nref) = 0.807372
.ic v(xbias.cr) = 1.3364
.ic v(xbias.xq6.s1) = 3.60126e-08
.ic v(xbias.xq6.t) = 1.00516
.ic v(vbn) = 0.9934
.ic v(xbias.er) = 0.288973
.ic v(xbias.xc1.1) = 2.04618
.ic v(xbias.en_hv) = 2.37499
.ic v(xbias.su_low) = 0.499862
"""

MOVED = {"xbias.x": 2.14378, "xbias.xc1.1": 2.14378, "xbias.cr": 1.43546, "xbias.xq6.t": 0.967628,
         "xbias.er": 0.278695, "vbn": 0.981544, "xbias.su": 1.79236}

NETLIST = """* cells
.subckt other a b
XQ1 a b 0 0 npn13G2 Nx=1
.ends other
.subckt bias vcc vdd vss en vbn icp_ref icmp_ref
XM1 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XQ2 c2 vb1 e2 vss npn13G2 Nx=1
XR1 e2 vss vss rppd w=2e-6 l=20.9e-6 m=1 b=0
XQ6 x x cr vss npn13G2
+ Nx=1
XC1 x vss cap_cmim w=26e-6 l=26e-6 m=1
.ends bias
"""


def solutions():
    free = spice.parse_nodes(FREE)
    loaded = dict(free)
    loaded.update(MOVED)
    return free, loaded


def lines_of(text):
    return {line.split()[1][2:-1]: float(line.split()[-1]) for line in text.splitlines()}


def test_parse_nodes_reads_a_wrnodev_file():
    nodes = spice.parse_nodes(FREE)
    assert len(nodes) == 23
    assert nodes["xbias.pg"] == pytest.approx(1.45818)
    assert nodes["xbias.xq2.s1"] == pytest.approx(3.21039e-8)


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    FREE.replace(".ic v(xbias.pg) = 1.45818", ".ic v(xbias.pg) = -nan"),
    FREE.replace(".ic v(xbias.pg) = 1.45818", ".ic v(xbias.pg) = inf"),
    FREE.replace(".ic v(xbias.pg) = 1.45818", ".ic v(xbias.pg) = 1.458.18"),
    FREE.replace(".ic v(xbias.pg) = 1.45818", ".ic v(xbias.pg 1.45818"),
    FREE + ".ic v(xbias.pg) = 1.5\n",
    FREE[:FREE.index(".ic v(xbias.su) =") + 12],
])
def test_parse_nodes_refuses_garbled_text(text):
    with pytest.raises(SimulationError):
        spice.parse_nodes(text)


def test_cell_devices_reads_one_subcircuit():
    devices = start.cell_devices(NETLIST)
    assert devices == {"xm1": "sg13_lv_pmos", "xq2": "npn13g2", "xr1": "rppd", "xq6": "npn13g2", "xc1": "cap_cmim"}
    with pytest.raises(SimulationError):
        start.cell_devices(NETLIST, "ring")


def test_core_lines_keep_the_core_and_leave_out_what_the_load_moves():
    free, loaded = solutions()
    kept = lines_of(start.core_lines(free, loaded, start.cell_devices(NETLIST)))
    assert kept["xbias.pg"] == pytest.approx(1.45818)
    assert kept["xbias.su"] == pytest.approx(1.79235)
    assert "xbias.xq2.t" in kept and "xbias.xq2.s1" in kept
    for node in ("xbias.x", "xbias.cr", "xbias.er", "xbias.xq6.t", "xbias.xq6.s1", "xbias.xc1.1", "xbias.xr1.dt",
                 "vbn", "vcc", "en"):
        assert node not in kept
    assert len(kept) == 13


def test_core_lines_follow_the_instance_path():
    free, loaded = solutions()
    text = start.core_lines(free, loaded, start.cell_devices(NETLIST), prefix="xcore.xbias")
    assert ".ic v(xcore.xbias.pg) = 1.45818" in text.splitlines()
    assert "v(xbias." not in text.replace("xcore.xbias", "")


def test_core_lines_refuse_unlike_solutions_and_a_core_that_moves():
    free, loaded = solutions()
    del loaded["xbias.pg"]
    with pytest.raises(SimulationError):
        start.core_lines(free, loaded, start.cell_devices(NETLIST))
    free, loaded = solutions()
    moved = {node: value + 0.1 for node, value in loaded.items()}
    with pytest.raises(SimulationError):
        start.core_lines(free, moved, start.cell_devices(NETLIST))


def test_continuation_reaches_the_corner_temperature():
    assert start.continuation(27) == "dc temp 27 27 1"
    assert start.continuation(125) == "dc temp 27 125 7"
    assert start.continuation(-40) == "dc temp 27 -40 -6.7"
    with pytest.raises(SimulationError):
        start.continuation(float("nan"))


def test_prep_places_the_bias_first():
    body = start.prep_body(125)
    instances = [line for line in body.splitlines() if line and line[0].lower() in "xvi"]
    assert instances[0].startswith("xbias ")
    assert "dc temp 27 125 7" in body and "wrnodev bias_loaded.ic" in body


def test_for_instance_moves_every_line():
    state = ".ic v(xbias.pg) = 1.45818\n.ic v(xbias.xq2.t) = 0.0133282\n"
    assert start.for_instance(state, "xcore.xbias") == (".ic v(xcore.xbias.pg) = 1.45818\n"
                                                        ".ic v(xcore.xbias.xq2.t) = 0.0133282\n")


@pytest.mark.parametrize("state", ["", ".ic v(vbn) = 0.99\n", ".ic v(xbias.pg) = 1.4\n.ic v(xbiasx.pg) = 1.4\n"])
def test_for_instance_refuses_lines_outside_the_bias(state):
    with pytest.raises(SimulationError):
        start.for_instance(state, "xcore.xbias")
