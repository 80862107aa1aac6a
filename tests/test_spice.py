import numpy as np
import pytest

from rovphase.spice import SimulationError, check_log, read_table

GOOD = """
Circuit: lock
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
f_0 = 2.512e+09
icp_up = 6.01e-05
"""


def test_check_log_reads_values():
    values = check_log(GOOD)
    assert values["f_0"] == pytest.approx(2.512e9)
    assert values["icp_up"] == pytest.approx(60.1e-6)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 ring",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Warning: IC on non-existent node xcore.vctrl",
    "meas tran ta when v(ph_p0)=v(ph_n0) rise=1 from=4n failed!",
    "Too many parameters for subcircuit type \"pll_core\" (instance: xxdut)",
])
def test_check_log_refuses_errors(line):
    with pytest.raises(SimulationError):
        check_log(GOOD + line + "\n")


def test_check_log_refuses_an_empty_log():
    with pytest.raises(SimulationError):
        check_log("")


def test_read_table_splits_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    table = read_table(path, ["a", "b"])
    assert table["a"] == pytest.approx(time * 2)
    assert table["b"] == pytest.approx(time * 3)
    with pytest.raises(SimulationError):
        read_table(path, ["a", "b", "c"])
    with pytest.raises(SimulationError):
        read_table(tmp_path / "missing.txt", ["a"])


def test_ring_start_repeats_the_bias_prep_for_the_vmid_bias():
    from rovphase.spice import ring_start

    prep = ".ic v(xbias.pg) = 1.45\n.ic v(xbias.x) = 0.8\n"
    assert ring_start(prep) == prep + ".ic v(xbiasmid.pg) = 1.45\n.ic v(xbiasmid.x) = 0.8\n"


def test_ring_start_keeps_a_whole_ring_state():
    from rovphase.spice import ring_start

    state = ".ic v(xbias.pg) = 1.45\n.ic v(xbiasmid.pg) = 1.45\n.ic v(xring.s1p) = 2.1\n"
    assert ring_start(state) == state
    assert ring_start("") == ""


XSCHEM_CELL = """** sch_path: /somewhere/cells/demo.sch
**.subckt demo a b
*.iopin a
*.iopin b
XR1 a mid vss rppd w=1e-6 l=2e-6 m=1 b=0
XI1 b mid vdd vss sg13g2_inv_1
**.ends
.end
"""


def test_schematic_cells_wraps_an_xschem_netlist(tmp_path, monkeypatch):
    from rovphase import spice

    (tmp_path / "demo.spice").write_text(XSCHEM_CELL)
    monkeypatch.setattr(spice, "kit_cells", lambda names: "* kit " + " ".join(names))
    text = spice.schematic_cells(["demo"], tmp_path)
    assert text.splitlines()[:4] == [".subckt demo a b", "XR1 a mid vss rppd w=1e-6 l=2e-6 m=1 b=0",
                                     "XI1 b mid vdd vss sg13g2_inv_1", ".ends demo"]
    assert "* kit sg13g2_inv_1" in text


def test_schematic_cells_refuses_a_missing_or_garbled_netlist(tmp_path):
    from rovphase import spice

    with pytest.raises(SimulationError):
        spice.schematic_cells(["absent"], tmp_path)
    (tmp_path / "demo.spice").write_text(XSCHEM_CELL.replace("**.ends\n", ""))
    with pytest.raises(SimulationError):
        spice.schematic_cells(["demo"], tmp_path)
