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
    "Warning: The needed element doesn't exist in the matrix, but KLU mode cannot create a new element",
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


def test_ring_circuit_takes_vmid_from_the_preset_on_the_bias():
    from rovphase.spice import RingRun, ring_circuit

    text = ring_circuit(RingRun(5, 0.6, 1e-11, 3e-9, ".ic v(xbias.pg) = 1.45\n"))
    lines = text.splitlines()
    instances = [line for line in lines if line[:1] in ("x", "v", "i")]
    assert instances[0].startswith("xbias ")
    assert "xpreset vdd 0 icmp_ref 0 0 0 0 vdd vctrl vmid cmp_out filter_preset" in lines
    assert "vicp vdd icp_ref 0" in lines
    assert not any(line.startswith(("vicmp", "xbiasmid", "xrmid")) for line in lines)
    assert ".ic v(xbias.pg) = 1.45" in lines
    assert [line for line in lines if line.startswith("vb")] == ["vb0 band0 0 {vdd * 1}", "vb1 band1 0 {vdd * 0}",
                                                                 "vb2 band2 0 {vdd * 1}", "vb3 band3 0 {vdd * 0}"]


def test_ring_circuit_with_a_divider_keeps_the_comparator_output_shorted():
    from rovphase.spice import RingRun, ring_circuit

    lines = ring_circuit(RingRun(5, 0.6, 1e-11, 3e-9, "", ladder=False)).splitlines()
    assert "vicmp vdd icmp_ref 0" in lines
    assert sum(line.startswith(("xrmidh vdd vmid", "xrmidl vmid 0")) for line in lines) == 2
    assert not any("filter_preset" in line for line in lines)


def test_ring_body_skips_the_first_newton_unless_asked():
    from rovphase.spice import RingRun, ring_body

    setting = RingRun(3, 0.6, 1e-11, 3e-9, "")
    assert ".option rshunt=1e10 klu noopiter" in ring_body(setting).splitlines()
    opiter = RingRun(3, 0.6, 1e-11, 3e-9, "", opiter=True)
    assert ".option rshunt=1e10 klu" in ring_body(opiter).splitlines()


def test_ring_body_moves_the_supplies_and_set_bits_before_the_transient():
    from rovphase.spice import RingRun, ring_body

    control = ring_body(RingRun(5, 0.6, 1e-11, 3e-9, "", supply=1.26, temp=125)).split(".control\n")[1]
    lines = control.splitlines()
    assert lines[:5] == ["alter vvdd dc = 1.26", "alter ven dc = 1.26", "alter vb0 dc = 1.26", "alter vb2 dc = 1.26",
                         "option temp = 125"]
    assert lines[5] == "tran 1e-11 3e-09 0 1e-11"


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


PARALLEL = """* cells
.subckt bias vcc vss
XQ2 c2 vb1 e2 vss npn13G2 Nx=1
XQ3 c2 vb1 e2 vss npn13G2 Nx=1
XQD3 vss vss vss vss npn13G2 Nx=1
.ends bias
.subckt phase_buffer vcc vss inp inn outp outn tail
XQA[1] outn inp tail vss npn13G2 Nx=1
XQB[1] outp inn tail vss npn13G2 Nx=1
XQA[2] outn inp tail vss npn13G2 Nx=1
XQA[3] outn inp
+ tail vss npn13G2 Nx=1
XQT tail vb te vss npn13G2 Nx=4
XQU tail vb te vss npn13G2 Nx=1
XQW outn inp tail vss npn13G2 Nx=1 m=2
XQD1 vss vss vss vss npn13G2 Nx=1
XQD2 vss vss vss vss npn13G2 Nx=1
XR1 vcc outp vss rppd w=4e-6 l=4.35e-6 m=1 b=0
XR2 vcc outp vss rppd w=4e-6 l=4.35e-6 m=1 b=0
.ends phase_buffer
XQTOP a b c 0 npn13G2 Nx=1
XQTOP2 a b c 0 npn13G2 Nx=1
"""


def test_fold_parallel_counts_identical_instances():
    from rovphase.spice import fold_parallel
    lines = fold_parallel(PARALLEL).splitlines()
    assert "XQA[1] outn inp tail vss npn13G2 Nx=1 m=3" in lines
    assert "XQB[1] outp inn tail vss npn13G2 Nx=1" in lines
    assert not any(line.startswith(("XQA[2]", "XQA[3]", "XQD")) for line in lines)


def test_fold_parallel_keeps_other_sizes_set_multipliers_and_other_devices():
    from rovphase.spice import fold_parallel
    lines = fold_parallel(PARALLEL).splitlines()
    assert "XQT tail vb te vss npn13G2 Nx=4" in lines
    assert "XQU tail vb te vss npn13G2 Nx=1" in lines
    assert "XQW outn inp tail vss npn13G2 Nx=1 m=2" in lines
    assert sum(line.startswith(("XR1", "XR2")) for line in lines) == 2
    assert sum(line.startswith("XQTOP") for line in lines) == 2


def test_fold_parallel_folds_the_ring_arrays_only_and_drops_every_shorted_instance():
    from rovphase.spice import fold_parallel
    lines = fold_parallel(PARALLEL).splitlines()
    assert "XQ2 c2 vb1 e2 vss npn13G2 Nx=1" in lines
    assert "XQ3 c2 vb1 e2 vss npn13G2 Nx=1" in lines
    assert not any(line.startswith("XQD3") for line in lines)


def test_fold_parallel_refuses_an_open_subcircuit():
    from rovphase.spice import fold_parallel
    with pytest.raises(SimulationError):
        fold_parallel(PARALLEL.replace(".ends phase_buffer", ""))


def test_fold_corner_keeps_every_instance_of_a_mismatch_sample(tmp_path):
    from rovphase.spice import Corner, fold_corner
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PARALLEL)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerHBT.lib hbt_wcs_mismatch\n.temp 125\n")
    corner = Corner("ss", 1.14, 2.375, 125.0, tmp_path, header, netlist)
    kept = fold_corner(corner).netlist.read_text().splitlines()
    assert sum(line.startswith("XQA[") for line in kept) == 3
    assert not any(line.startswith("XQD") for line in kept)

    header.write_text(".lib /kit/cornerHBT.lib hbt_wcs\n.temp 125\n")
    folded = fold_corner(corner).netlist
    assert folded != netlist
    assert "XQA[1] outn inp tail vss npn13G2 Nx=1 m=3" in folded.read_text().splitlines()


def test_fold_corner_keeps_every_instance_for_the_budget(tmp_path, monkeypatch):
    from rovphase.spice import Corner, fold_corner
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PARALLEL)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerHBT.lib hbt_wcs\n.temp 125\n")
    monkeypatch.setenv("ROVPHASE_KEEP_INSTANCES", "1")
    kept = fold_corner(Corner("ss", 1.14, 2.375, 125.0, tmp_path, header, netlist)).netlist.read_text().splitlines()
    assert sum(line.startswith("XQA[") for line in kept) == 3


def retry_corner(tmp_path):
    from rovphase.spice import Corner, fold_corner
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PARALLEL)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerHBT.lib hbt_typ\n")
    return fold_corner(Corner("tt", 1.2, 2.5, 27.0, tmp_path, header, netlist))


def test_run_tries_less_folding_after_a_collapsed_time_step(tmp_path, monkeypatch):
    from rovphase import spice
    corner, tried = retry_corner(tmp_path), []

    def fake(attempt, name, body, levels, kit):
        tried.append(attempt.netlist.name)
        if len(tried) < 3:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            failure = SimulationError("ngspice exited with 1")
            failure.seconds = 2.0
            raise failure
        return {"x": 1.0}, tmp_path / f"{name}.log", 3.0

    monkeypatch.setattr(spice, "run_once", fake)
    values, _, seconds = spice.run(corner, "lock", "")
    assert tried == ["cells_folded.spice", "cells_folded_1.spice", "cells_folded_2.spice"]
    assert values == {"x": 1.0} and seconds == 7.0
    assert "XQA[2]" in (tmp_path / "cells_folded_2.spice").read_text()


def test_run_raises_other_failures_at_once(tmp_path, monkeypatch):
    from rovphase import spice
    corner, tried = retry_corner(tmp_path), []

    def fake(attempt, name, body, levels, kit):
        tried.append(attempt.netlist.name)
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt: x1 ring\n")
        raise SimulationError("ngspice exited with 1")

    monkeypatch.setattr(spice, "run_once", fake)
    with pytest.raises(SimulationError):
        spice.run(corner, "lock", "")
    assert tried == ["cells_folded.spice"]


def test_core_folded_folds_the_core_alone_and_falls_back_to_nothing(tmp_path, monkeypatch):
    from rovphase import spice
    corner = retry_corner(tmp_path)
    core_cell = (".subckt ring_core vcc vss a b\nXQM[1] a b vss vss npn13G2 Nx=1\nXQM[2] a b vss vss npn13G2 Nx=1\n"
                 ".ends ring_core\n")
    corner.unfolded.write_text(PARALLEL + core_cell)
    whole = spice.core_folded(corner)
    lines = whole.netlist.read_text().splitlines()
    assert "XQM[1] a b vss vss npn13G2 Nx=1 m=2" in lines
    assert sum(line.startswith("XQA[") for line in lines) == 3
    assert not any(line.startswith("XQD") for line in lines)
    tried = []

    def fake(attempt, name, body, levels, kit):
        tried.append(attempt.netlist.name)
        if len(tried) < 2:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            raise SimulationError("ngspice exited with 1")
        return {"x": 1.0}, tmp_path / f"{name}.log", 3.0

    monkeypatch.setattr(spice, "run_once", fake)
    spice.run(whole, "lock", "")
    assert tried == ["cells_folded_core.spice", "cells_folded_2.spice"]


def test_core_folded_leaves_a_sample_unfolded(tmp_path):
    from rovphase.spice import Corner, core_folded, fold_corner
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PARALLEL)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerHBT.lib hbt_wcs_mismatch\n")
    corner = fold_corner(Corner("ss", 1.14, 2.375, 125.0, tmp_path, header, netlist))
    assert core_folded(corner) == corner
