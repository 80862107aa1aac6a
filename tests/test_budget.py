import math
import os
from pathlib import Path

import numpy as np
import pytest

from rovphase import budget, measure, spice

PERIOD = 400e-12
STEP = 0.1e-12


def write_phases(path, time, differences):
    # wrdata layout: a time column before every vector, v(ph_pK) then v(ph_nK)
    columns = []
    for difference in differences:
        columns += [time, 1 + difference / 2, time, 1 - difference / 2]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def sine_phases(offset):
    time = np.arange(0, 3.5 * PERIOD, STEP)
    angle = [2 * np.pi * (time / PERIOD - k / 8) for k in range(8)]
    return time, [0.4 * np.sin(theta) + (offset if k == 3 else 0) for k, theta in enumerate(angle)]


def test_edges_of_a_sine_pair(tmp_path):
    offset = 0.05
    write_phases(tmp_path / "phases.txt", *sine_phases(offset))
    time, differences = budget.read_phases(tmp_path / "phases.txt")
    edges, period = budget.phase_edges(time, differences, 10e-12)

    # the offset phase crosses zero early on its way up and late on its way down
    early = math.asin(offset / 0.4) / (2 * np.pi) * PERIOD
    rises = PERIOD + np.arange(8) * PERIOD / 8
    falls = rises + PERIOD / 2
    rises[3] -= early
    falls[3] += early
    assert period == pytest.approx(PERIOD, abs=0.01e-12)
    assert edges[:8] == pytest.approx(rises, abs=0.01e-12)
    assert edges[8:] == pytest.approx(falls, abs=0.01e-12)


def test_edges_found_again_after_a_shift():
    time, differences = sine_phases(0.0)
    reference, period = budget.phase_edges(time, differences, 10e-12)
    later = [np.interp(time - 1e-12, time, difference) for difference in differences]
    edges = budget.matching_edges(time, later, reference, period)
    assert edges - reference == pytest.approx(np.full(16, 1e-12), abs=0.01e-12)


def test_detrend_removes_a_line_and_keeps_one_edge():
    times = budget.ideal_times(PERIOD)
    line = 3e-12 + 0.002 * times
    assert budget.detrend(line, PERIOD) == pytest.approx(np.zeros(16), abs=1e-18)

    error = np.zeros(16)
    error[5] = 1e-12
    kept = budget.detrend(line + error, PERIOD)
    leverage = 1 / 16 + (times[5] - times.mean()) ** 2 / np.sum((times - times.mean()) ** 2)
    assert kept[5] == pytest.approx(1e-12 * (1 - leverage), rel=1e-9)
    assert kept == pytest.approx(budget.detrend(error, PERIOD), abs=1e-20)


def test_rotation_to_the_next_stages():
    shift = np.arange(16.0)
    assert list(budget.rotate(shift, 1)) == [7, 0, 1, 2, 3, 4, 5, 6, 15, 8, 9, 10, 11, 12, 13, 14]
    assert list(budget.rotate(shift, 3)) == [5, 6, 7, 0, 1, 2, 3, 4, 13, 14, 15, 8, 9, 10, 11, 12]


def test_one_source_on_one_edge_gives_the_analytic_figure():
    # the rising edge of phase 0 alone: the largest spacing and duty deviations are both half-normal
    shift = np.zeros(16)
    shift[0] = 1.0
    source = budget.Source("one", "test", shift, 2.0, 1, 1)
    edges = budget.draw([source])
    assert np.std(edges[:, 0]) == pytest.approx(2.0, rel=0.02)
    assert np.all(edges[:, 1:] == 0)

    half_normal = 2.0 * (math.sqrt(2 / math.pi) + 3 * math.sqrt(1 - 2 / math.pi))
    spacing, duty = budget.combine([source], 400.0)
    assert spacing == pytest.approx(half_normal, rel=0.02)
    assert duty == pytest.approx(100 * half_normal / 400, rel=0.02)


def test_sources_in_every_place_and_count():
    shift = np.zeros(16)
    shift[8] = 1.0
    rows = budget.source_rows([budget.Source("tail", "test", shift, 0.5, 4, 3)])
    assert rows.shape == (12, 16)
    assert sorted(np.flatnonzero(rows.sum(axis=0))) == [8, 9, 10, 11]
    assert rows.sum() == pytest.approx(6.0)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        budget.read_phases(tmp_path / "phases.txt")


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, *sine_phases(0.0))
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:50] + " nan?"
    path.write_text("\n".join(lines))
    with pytest.raises(spice.SimulationError):
        budget.read_phases(path)


def test_short_wrdata_fails(tmp_path):
    path = tmp_path / "phases.txt"
    time, differences = sine_phases(0.0)
    write_phases(path, time, differences[:7])
    with pytest.raises(spice.SimulationError, match="columns"):
        budget.read_phases(path)


# deck edits on a ring of the next revision: 12 devices a side in the core, tails of 4, 16 a side in the buffers

KIT = {"area": 0.1, "carea": 0.01, "rsh": 1.5, "w": 0.01, "l": 0.01}


def core_text(side=12, tails=4, short=None):
    lines = [".subckt ring_core vcc vss vb_main vb_interp s1p s1n s2p s2n s3p s3n s4p s4n"]
    count = 0

    def add(text):
        nonlocal count
        lines.append(f"X{count} {text}")
        count += 1

    for stage in range(1, 5):
        main = 4 if stage == 1 else stage - 1
        interp = (stage + 1) % 4 + 1
        cross = stage == 1
        for _ in range(side if (stage, "main") != short else side - 1):
            add(f"s{stage}n s{main}{'n' if cross else 'p'} em{stage} vss npn13g2 nx=1")
            add(f"s{stage}p s{main}{'p' if cross else 'n'} em{stage} vss npn13g2 nx=1")
        for _ in range(side):
            add(f"s{stage}n s{interp}n ei{stage} vss npn13g2 nx=1")
            add(f"s{stage}p s{interp}p ei{stage} vss npn13g2 nx=1")
        for _ in range(tails):
            add(f"em{stage} vb_main rm{stage} vss npn13g2 nx=4")
            add(f"ei{stage} vb_interp ri{stage} vss npn13g2 nx=4")
        add(f"vcc s{stage}p vss rppd l=11.76u w=3u b=0")
        add(f"s{stage}n vcc vss rppd l=11.76u w=3u b=0")
        add(f"rt{stage} rm{stage} vss rppd l=6.5u w=4u b=0")
        add(f"ri{stage} rt{stage} vss rppd l=6.5u w=4u b=0")
        add(f"rt{stage} vss vss rppd l=4.35u w=4u b=0")
        add(f"s{stage}p s{stage}n cap_cmim l=3.4u w=3.4u")
    add("vss vss vss vss npn13g2 nx=1")
    lines.append("Cw0 s1p em1 1e-15")
    return "\n".join(lines + [".ends ring_core"])


def buffer_text(name, side):
    lines = [f".subckt {name} vcc vdd vss vbn en inp inn outp outn",
             "XRB vbn vbl vss rppd w=1e-6 l=40e-6 m=1 b=0"]
    for k in range(1, side + 1):
        lines += [f"XQA[{k}] outn inp tail vss npn13G2 Nx=1", f"XQB[{k}] outp inn tail vss npn13G2 Nx=1"]
    lines += ["XQT tail vbl te vss npn13G2 Nx=10", "XRT te vss vss rppd w=10e-6 l=8.2e-6 m=1 b=0",
              "XRLP vcc outp vss rppd w=4e-6 l=4.35e-6 m=1 b=0", "XRLN vcc outn vss rppd w=4e-6 l=4.35e-6 m=1 b=0",
              f".ends {name}"]
    return "\n".join(lines)


def ring_text():
    lines = [".subckt ring vcc vss vbn en " + " ".join(f"ph_p{k} ph_n{k}" for k in range(8)),
             "xcore vcc vss vb_main vb_interp s1p s1n s2p s2n s3p s3n s4p s4n ring_core"]
    for k in range(8):
        stage, crossed = k % 4 + 1, k >= 4
        inputs = f"s{stage}n s{stage}p" if crossed else f"s{stage}p s{stage}n"
        lines.append(f"xph{k} vcc vdd vss vbn en {inputs} ph_p{k} ph_n{k} phase_buffer")
    for stage in range(1, 5):
        lines.append(f"xdiv{stage} vcc vdd vss vbn en s{stage}p s{stage}n d{stage}p d{stage}n div_buffer")
    return "\n".join(lines + [".ends ring"])


def next_deck(**options):
    head = ["ring at ss", ".lib /kit/cornerHBT.lib hbt_wcs", ".temp 125"]
    cells = [core_text(**options), buffer_text("phase_buffer", 16), buffer_text("div_buffer", 1), ring_text()]
    body = ["xring vcc 0 vbn en " + " ".join(f"ph_p{k} ph_n{k}" for k in range(8)) + " ring",
            ".save v(ph_p0)", ".control", "tran 1p 1n", ".endc", ".end"]
    return "\n".join(head + cells + body)


def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    return sorted(set(old) - set(new)), sorted(set(new) - set(old))


def test_plan_of_the_next_revision(tmp_path):
    deck = next_deck()
    plan = budget.plan(deck, KIT, tmp_path / "area.lib")
    assert plan.places == 8 and plan.stages == 4
    counts = {source.name: (source.count, source.places) for source in plan.sources}
    assert counts["main_a"] == (12, 4) and counts["interp_b"] == (12, 4)
    assert counts["main_tail"] == (4, 4)
    assert counts["buffer_a"] == (16, 8) and counts["buffer_tail"] == (1, 8)
    assert counts["divider_b"] == (1, 4)
    assert len(plan.cases) == 22
    removed, added = changed(deck, plan.cases["area_check"])
    assert removed == ["X0 s1n s4n em1 vss npn13g2 nx=1"]
    assert "X0 s1n s4n em1 vss npn13g2_area nx=1 qarea=1" in added

    # one device line moves to the area model, the rest of the deck stays as it was
    removed, added = changed(deck, plan.cases["main_tail"])
    assert removed == ["X48 em1 vb_main rm1 vss npn13g2 nx=4"]
    assert added == [f".include {tmp_path / 'area.lib'}", "X48 em1 vb_main rm1 vss npn13g2_area nx=4 qarea=1.01"]

    # the bracketed buffer device moves inside a copy that only phase 0's buffer uses
    text = plan.cases["buffer_a"]
    removed, added = changed(deck, text)
    assert removed == ["xph0 vcc vdd vss vbn en s1p s1n ph_p0 ph_n0 phase_buffer"]
    assert "xph0 vcc vdd vss vbn en s1p s1n ph_p0 ph_n0 phase_buffer_perturbed" in added
    assert "XQA[1] outn inp tail vss npn13g2_area Nx=1 qarea=1.01" in added
    copy = budget.subcircuit(text, "phase_buffer_perturbed", "the case")
    assert copy.count("npn13g2_area") == 1 and copy.count("XQA[") == 16
    assert budget.subcircuit(text, "phase_buffer", "the case") == budget.subcircuit(deck, "phase_buffer", "deck")

    # resistors lengthen by 1 % and need no area model
    removed, added = changed(deck, plan.cases["load_n"])
    assert removed == ["X57 s1n vcc vss rppd l=11.76u w=3u b=0"]
    assert added == ["X57 s1n vcc vss rppd l=1.187760e-05 w=3u b=0"]
    assert plan.steps["load_n"] == ("load_n", "unperturbed", pytest.approx(1.0))


def test_central_plan_moves_each_npn_both_ways(tmp_path):
    plan = budget.plan(next_deck(), KIT, tmp_path / "area.lib", step=0.05, central=True)
    assert plan.steps["buffer_b"] == ("buffer_b", "buffer_b_down", pytest.approx(10.0))
    assert plan.steps["tail_common"] == ("tail_common", "unperturbed", pytest.approx(1.0))
    assert "qarea=0.95" in plan.cases["buffer_b_down"] and "qarea=1.05" in plan.cases["buffer_b"]
    assert len(plan.cases) == 22 + 11


def test_plan_refuses_a_deck_with_samples(tmp_path):
    deck = next_deck().replace("hbt_wcs", "hbt_wcs_mismatch")
    with pytest.raises(budget.BudgetError, match="samples"):
        budget.plan(deck, KIT, tmp_path / "area.lib")


def test_plan_refuses_a_stage_short_of_devices(tmp_path):
    with pytest.raises(budget.BudgetError, match="em3"):
        budget.plan(next_deck(short=(3, "main")), KIT, tmp_path / "area.lib")


def test_plan_refuses_a_missing_device(tmp_path):
    deck = next_deck().replace("XQT tail vbl te", "XQT tail vbl tx")
    with pytest.raises(budget.BudgetError, match="phase_buffer holds no npn on tail vbl te"):
        budget.plan(deck, KIT, tmp_path / "area.lib")


def test_control_writes_phases_and_pairs():
    text = budget.control(next_deck(), 8, 2e-12, 3e-9, ["xring.s1p", "xring.xcore.em1"])
    assert "wrdata pairs.txt v(xring.s1p) v(xring.xcore.em1)" in text
    assert ".save v(ph_p0) v(ph_n0)" in text and text.count(".save") == 1
    assert "tran 2e-12 3e-09 0 2e-12" in text and "tran 1p" not in text
    with pytest.raises(budget.BudgetError, match="2 control sections"):
        budget.control(next_deck() + "\n.control\n.endc\n", 8, 2e-12, 3e-9)


def test_ring_pairs_by_flat_names():
    pairs = budget.ring_pairs(next_deck())
    assert len(pairs) == 16
    assert pairs[("xring.s1n", "xring.s4n", "xring.xcore.em1")] == "xring.xcore.x0"
    assert pairs[("xring.s2p", "xring.s1n", "xring.xcore.em2")].startswith("xring.xcore.x")
    assert not any("vb_main" in base for _, base, _ in pairs)


# kit models

KIT_NPN = """.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1

.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea

.model npn13G2_NX_vbic npn
+ level = 9
+ is = '4.81E-17*(Nx*0.25)*vbic_is'
Rt t 0 R = 1e9
.ends npn13G2"""


def test_area_model_takes_area_from_the_instance():
    text = budget.area_model(KIT_NPN)
    lines = text.splitlines()
    assert ".subckt npn13g2_area c b e bn qarea=1" in lines
    assert "Qnpn13G2 c b e s1 t npn13g2_area_vbic dtemp=dtemp m=1 area=qarea" in lines
    assert ".model npn13g2_area_vbic npn" in lines and lines[-1] == ".ends npn13g2_area"
    assert "agauss" not in text and "npn13G2_NX_vbic" not in text
    assert budget.kit_value(KIT_NPN, budget.AREA_LINE, "kit") == pytest.approx(0.1)


@pytest.mark.parametrize("garbled", [
    KIT_NPN.replace("area=qarea", ""),
    KIT_NPN.replace(".param qarea='agauss(1, 0.1,", ".param qarea='gauss(1, 0.1,"),
    KIT_NPN.replace("+ level = 9", "+ level = 9 area=qarea"),
])
def test_area_model_refuses_a_changed_kit(garbled):
    with pytest.raises(budget.BudgetError):
        budget.area_model(garbled)


def test_area_model_of_the_kit():
    root = Path(os.environ["PDK_ROOT"]) / budget.KIT
    kit = budget.kit_mismatch(root)
    assert kit["area"] == pytest.approx(0.1) and kit["carea"] == pytest.approx(0.01)
    text = budget.area_model(kit["npn13g2"])
    nominal = budget.subcircuit((root / budget.MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace"),
                                "npn13G2", "kit")
    # the copy keeps every model line of the kit's nominal npn13G2
    model = [line.strip() for line in nominal.splitlines() if line.startswith("+ ")]
    assert len(model) > 80 and all(line in text for line in model)


def test_kit_mismatch_of_a_missing_kit(tmp_path):
    with pytest.raises(budget.BudgetError, match="does not exist"):
        budget.kit_mismatch(tmp_path / "nokit")


# shifts, offsets and the pairs' bias

def test_sensitivity_by_central_difference():
    reference = budget.ideal_times(PERIOD)
    bump = np.zeros(16)
    bump[2] = 0.3e-12
    up, down = reference + bump, reference - bump
    expected = budget.detrend(bump, PERIOD)
    assert abs(expected[2]) > 0.25e-12
    assert budget.sensitivity(up, down, reference, PERIOD, 2.0) == pytest.approx(expected, abs=1e-20)
    assert budget.sensitivity(down, up, reference, PERIOD, 2.0) == pytest.approx(-expected, abs=1e-20)
    with pytest.raises(measure.MeasurementError):
        budget.sensitivity(up, down, reference, PERIOD, 0.0)


def test_offset_alone_gives_its_own_error():
    offset = np.zeros(16)
    offset[3] = 1.5
    quiet = budget.Source("none", "test", np.zeros(16), 0.0, 1, 1)
    spacing, duty = budget.combine([quiet], 400.0, samples=100, offset=offset)
    assert spacing == pytest.approx(1.5)
    assert duty == pytest.approx(100 * 1.5 / 400)
    low, high = budget.duty_limits(budget.draw([quiet], 100, offset=offset), 400.0)
    assert (low, high) == (pytest.approx(50 - 0.375), pytest.approx(50.0))


def test_pair_extremes_in_both_orders():
    time = np.linspace(0, 1e-9, 101)
    table = {"time": time, "c1": 1.2 + 0.1 * np.sin(2e10 * time), "b1": np.full(101, 1.0), "e1": np.full(101, 0.2),
             "c2": np.full(101, 0.9), "b2": np.full(101, 1.25), "e2": np.full(101, 0.3)}
    first, second = {("c1", "b1", "e1"): "q1"}, {("c2", "b2", "e2"): "q2"}
    for pairs in ({**first, **second}, {**second, **first}):
        vce, device, vbc, other = budget.pair_extremes(table, pairs)
        assert (vce, device) == (pytest.approx(0.6), "q2")
        assert (vbc, other) == (pytest.approx(0.35), "q2")
    vce, device, vbc, other = budget.pair_extremes(table, first)
    assert vce == pytest.approx(0.9, abs=1e-3) and vbc == pytest.approx(-0.1, abs=1e-3)


def test_pair_extremes_of_a_missing_node():
    table = {"time": np.array([0.0, 1.0]), "c": np.array([1.0, 1.0]), "b": np.array([0.9, 0.9])}
    with pytest.raises(measure.MeasurementError, match="v\\(e\\)"):
        budget.pair_extremes(table, {("c", "b", "e"): "q"})
    table["e"] = np.array([0.1, np.nan])
    with pytest.raises(measure.MeasurementError, match="not finite"):
        budget.pair_extremes(table, {("c", "b", "e"): "q"})


# sample runs of the ring bench

def write_samples(folder, rows, corner="ss"):
    for number, (spacing, low, high) in enumerate(rows, 1):
        where = folder / f"{corner}_sample_{number}"
        where.mkdir(parents=True)
        (where / "command.log").write_text(f"f_ghz = 2.5\nspacing_error_ps = {spacing}\nduty_min_pct = {low}\n"
                                           f"duty_max_pct = {high}\nvce_max_v = 1.29\n")


def test_sample_summary(tmp_path):
    write_samples(tmp_path, [(2.0, 49.0, 50.5), (4.0, 49.5, 51.5), (3.0, 49.8, 50.2)])
    summary = budget.sample_summary(budget.read_samples(tmp_path))
    assert summary["count"] == 3
    assert summary["mean"] == pytest.approx(3.0) and summary["sigma"] == pytest.approx(1.0)
    assert summary["spacing"] == pytest.approx(6.0)
    assert (summary["duty_low"], summary["duty_high"]) == (49.0, 51.5)
    assert summary["duty"] == pytest.approx(0.9 + 3 * np.std([1.0, 1.5, 0.2], ddof=1))


def test_samples_missing_or_garbled(tmp_path):
    with pytest.raises(budget.BudgetError, match="no sample folders"):
        budget.read_samples(tmp_path)
    (tmp_path / "ss_sample_3").mkdir()
    with pytest.raises(budget.BudgetError, match="command.log does not exist"):
        budget.read_samples(tmp_path)
    (tmp_path / "ss_sample_3").rmdir()
    write_samples(tmp_path, [(2.0, 49.0, 50.5), (4.0, 49.5, 51.5)])
    log = tmp_path / "ss_sample_2" / "command.log"
    log.write_text(log.read_text().replace("duty_min_pct = 49.5\n", ""))
    with pytest.raises(budget.BudgetError, match="no duty_min_pct"):
        budget.read_samples(tmp_path)
    log.write_text(log.read_text() + "duty_min_pct = nan\n")
    with pytest.raises(budget.BudgetError, match="not finite"):
        budget.read_samples(tmp_path)
    log.write_text(log.read_text().replace("duty_min_pct = nan", "duty_min_pct = 4x"))
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.read_samples(tmp_path)


def test_samples_of_two_corners_fail(tmp_path):
    write_samples(tmp_path, [(2.0, 49.0, 50.5), (4.0, 49.5, 51.5)])
    write_samples(tmp_path, [(2.0, 49.0, 50.5)], corner="tt")
    with pytest.raises(budget.BudgetError, match="2 corners"):
        budget.read_samples(tmp_path)
