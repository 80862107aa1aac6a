import os
import subprocess

import numpy as np
import pytest

from rovphase import isf, measure, noise, spice

PERIOD = 400e-12
FLAT = {node: np.full(isf.CAPACITANCE_POINTS, 0.5e-12) for node in isf.NODES}


def shifted_edges(kicks, shifts, count=200, drift=2e-16):
    """Output edges of a ring whose period drifts slowly, each kick moving every later edge by its shift, two thirds
    of it at the first edge after the kick and all of it from the second."""
    edges = np.cumsum(PERIOD + drift * np.arange(count))
    for kick, shift in zip(kicks, shifts):
        later = np.flatnonzero(edges > kick.time)
        edges[later[:1]] += 2 / 3 * shift
        edges[later[1:]] += shift
    return edges


def test_schedule_spreads_the_kicks_over_a_cycle_of_each_node():
    delays = {node: index / 8 for index, node in enumerate(isf.NODES)}
    kicks = isf.schedule(PERIOD, 0.0, delays, FLAT)
    stage = isf.STAGE_KICKS
    assert len(kicks) == stage + 1
    assert [kick.node for kick in kicks[:8]] == list(isf.NODES)
    assert kicks[-1].charge == pytest.approx(2 * kicks[isf.LINEAR].charge)
    assert np.all(np.diff([kick.time for kick in kicks]) > 3 * PERIOD)
    centres = np.array([kick.time + isf.WIDTH / 2 for kick in kicks])
    own = np.sort((centres[:-1] / PERIOD - [delays[kick.node] for kick in kicks[:-1]]) % 1)
    assert own == pytest.approx((np.arange(stage) + 0.5) / stage, abs=1e-9)
    assert (centres[-1] / PERIOD - centres[isf.LINEAR] / PERIOD) % 1 == pytest.approx(0, abs=1e-9)
    steps, stop = isf.line_steps(kicks, PERIOD)
    assert list(steps) == list(isf.LINES)
    assert steps["vb_main"] > kicks[-1].time + (isf.READ + 1) * PERIOD
    assert steps["vb_interp"] - steps["vb_main"] == pytest.approx(isf.STRETCH * PERIOD)
    assert stop == pytest.approx(steps["vb_interp"] + isf.STRETCH * PERIOD)


def test_kick_charges_follow_the_capacitance_of_their_node_at_their_phase():
    # a triangle over the ph0 cycle, scaled by the node's place, so that a charge tells node and phase apart
    shape = np.array([1, 2, 3, 4, 5, 4, 3, 2]) * 1e-13
    capacitances = {node: (index + 1) * shape for index, node in enumerate(isf.NODES)}
    delays = {node: 0.25 for node in isf.NODES}
    kicks = isf.schedule(PERIOD, 0.0, delays, capacitances, volts=0.01)
    # s1p at its own phase 0.025, ph0 phase 0.275; s1n at 0.075, ph0 0.325; s4n (kick 7) at 0.375, ph0 0.625
    assert kicks[0].charge == pytest.approx(0.01 * 3.2e-13)
    assert kicks[1].charge == pytest.approx(0.01 * 2 * 3.6e-13)
    assert kicks[isf.LINEAR].charge == pytest.approx(0.01 * 8 * 4e-13)
    assert kicks[-1].charge == 2 * kicks[isf.LINEAR].charge


def test_capacitance_wraps_over_the_cycle_and_refuses_a_bad_node():
    capacitances = {"s1p": np.array([1, 2, 3, 4, 5, 4, 3, 2]) * 1e-13}
    assert isf.capacitance_at(capacitances, "s1p", 15 / 16) == pytest.approx(1.5e-13)
    assert isf.capacitance_at(capacitances, "s1p", -1 / 16) == pytest.approx(1.5e-13)
    assert isf.capacitance_at(capacitances, "s1p", 1 + 3 / 16) == pytest.approx(2.5e-13)
    for bad in ([1e-13, -1e-13, 1e-13], [1e-13, np.nan], [1e-13]):
        with pytest.raises(measure.MeasurementError):
            isf.capacitance_at({"s1p": np.array(bad)}, "s1p", 0.3)
    with pytest.raises(measure.MeasurementError):
        isf.capacitance_at(capacitances, "s2p", 0.3)


def test_capacitance_deck_reads_known_capacitors(tmp_path):
    # every held node a resistor and a capacitor to ground, s1p and s2p joined by 50 fF, which counts in full at
    # both because the other one is held
    lines = []
    for index, node in enumerate(isf.HELD):
        lines += [f"r{index} xring.{node} 0 1k", f"c{index} xring.{node} 0 {100 * (index + 1)}f"]
    lines.append("cjoin xring.s1p xring.s2p 50f")
    points = [{node: 1.0 for node in isf.HELD}, {node: 0.5 for node in isf.HELD}]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "stand_in.sp").write_text("capacitance stand-in\n" + isf.capacitance_deck("\n".join(lines), points)
                                          + ".end\n")
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=300)
    found = isf.capacitances_from(spice.check_log(done.stdout + done.stderr), 2)
    expected = {node: 100e-15 * (index + 1) for index, node in enumerate(isf.NODES)}
    expected["s1p"] += 50e-15
    expected["s2p"] += 50e-15
    for node in isf.NODES:
        assert found[node] == pytest.approx([expected[node]] * 2, rel=1e-3)


def test_capacitances_refuse_a_missing_or_negative_reading():
    values = {f"cap_{point}_{index}": 5e-13 for point in range(2) for index in range(len(isf.NODES))}
    assert isf.capacitances_from(values, 2)["s4n"] == pytest.approx([5e-13, 5e-13])
    with pytest.raises(spice.SimulationError):
        isf.capacitances_from({key: value for key, value in values.items() if key != "cap_1_3"}, 2)
    with pytest.raises(measure.MeasurementError):
        isf.capacitances_from(dict(values, cap_0_5=-5e-13), 2)


def test_cycle_points_sample_the_held_nodes_over_one_cycle():
    time = np.linspace(0, 3 * PERIOD, 3001)
    table = {"time": time, **{f"xring.{node}": 2 + 0.1 * np.sin(2 * np.pi * time / PERIOD) for node in isf.HELD}}
    points = isf.cycle_points(table, PERIOD, PERIOD, 4)
    assert [point["s3n"] for point in points] == pytest.approx([2.0, 2.1, 2.0, 1.9], abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        isf.cycle_points(table, 2.9 * PERIOD, PERIOD, 4)


def test_kick_shifts_recover_known_shifts_of_either_sign():
    kicks = isf.schedule(PERIOD, 2 * PERIOD, {node: 0.0 for node in isf.NODES}, FLAT)
    truth = 1e-12 * np.sin(np.arange(len(kicks)))
    edges = shifted_edges(kicks, truth)
    phases, shifts = isf.kick_shifts(edges, kicks)
    assert shifts == pytest.approx(truth, abs=2e-15)
    centres = np.array([kick.time for kick in kicks]) + isf.WIDTH / 2
    before = edges[np.searchsorted(edges, centres) - 1]
    assert phases == pytest.approx((centres - before) / PERIOD, abs=2e-3)


def test_kick_shifts_refuse_kicks_without_edges_around_them():
    kicks = isf.schedule(PERIOD, 2 * PERIOD, {node: 0.0 for node in isf.NODES}, FLAT)
    with pytest.raises(measure.MeasurementError):
        isf.kick_shifts(shifted_edges(kicks, np.zeros(len(kicks)), count=60), kicks)
    with pytest.raises(measure.MeasurementError):
        isf.kick_shifts([1e-9, 0.5e-9, 2e-9, 3e-9, 4e-9, 5e-9], kicks[:1])


def test_sensitivities_of_a_known_run():
    delays = {node: index / 8 for index, node in enumerate(isf.NODES)}
    kicks = isf.schedule(PERIOD, 2 * PERIOD, delays, FLAT)
    centres = np.array([kick.time for kick in kicks]) + isf.WIDTH / 2
    phases = (centres / PERIOD) % 1

    def common(phase):
        return 1500 * np.sin(2 * np.pi * phase) + 200

    shifts = np.array([kick.charge * common(phase - delays[kick.node]) for kick, phase in zip(kicks, phases)])
    shifts[-1] *= 0.98
    # the period grows by h I T after each line's step, settling over a few cycles
    steps, stop = isf.line_steps(kicks, PERIOD)
    lines = {"vb_main": -250.0, "vb_interp": -4500.0}
    edges, now, period = [], PERIOD, PERIOD
    while now < stop:
        target = PERIOD * (1 + sum(h * isf.LINE_CURRENT * (1 - np.exp(-(now - steps[line]) / (2 * PERIOD)))
                                   for line, h in lines.items() if now > steps[line]))
        now += target
        edges.append(now)
    found = isf.sensitivities(kicks, phases, shifts, delays, np.array(edges), steps)
    assert isf.isf(found.coefficients, [0.25, 0.75]) == pytest.approx([1700, -1300], rel=1e-6)
    assert found.linearity == pytest.approx(0.98)
    assert found.lines == {"vb_main": pytest.approx(-250, rel=0.01), "vb_interp": pytest.approx(-4500, rel=0.01)}
    assert found.line_drift < 0.01
    assert found.residual < 1e-9
    assert isf.weights(found, 0.5)["s2p"] == pytest.approx(1700, rel=1e-6)
    assert isf.weights(found, 0.3)["vb_interp"] == pytest.approx(-4500, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        isf.sensitivities(kicks[:-1], phases[:-1], shifts[:-1], delays, np.array(edges), steps)
    with pytest.raises(measure.MeasurementError):
        isf.sensitivities(kicks, phases, shifts, delays, np.array(edges[:40]), steps)


def test_a_kick_run_that_does_not_bear_out_its_sensitivity_is_refused():
    good = isf.Sensitivity(np.zeros(13), {}, {}, 0.05, 1.02, 0.01)
    assert isf.checked(good) is good
    for bad in (isf.Sensitivity(np.zeros(13), {}, {}, 0.05, 0.5, 0.01),
                isf.Sensitivity(np.zeros(13), {}, {}, 0.05, 2.0, 0.01),
                isf.Sensitivity(np.zeros(13), {}, {}, 0.4, 1.0, 0.01),
                isf.Sensitivity(np.zeros(13), {}, {}, 0.05, 1.0, 0.3),
                isf.Sensitivity(np.zeros(13), {}, {}, 0.05, float("nan"), 0.01)):
        with pytest.raises(measure.MeasurementError):
            isf.checked(bad)


def test_node_delays_of_shifted_waves():
    time = np.linspace(0, 20 * PERIOD, 20001)
    edges = PERIOD * (np.arange(20) + 0.25)
    waves = {"a": np.sin(2 * np.pi * time / PERIOD), "b": np.sin(2 * np.pi * (time / PERIOD - 0.6))}
    delays = isf.node_delays(time, waves, edges)
    assert delays["a"] == pytest.approx(0.75, abs=1e-3)
    assert delays["b"] == pytest.approx(0.35, abs=1e-3)


def test_fit_isf_returns_a_known_sensitivity():
    phases = (np.arange(32) + 0.5) / 32
    truth = 300 * np.cos(2 * np.pi * phases) - 80 * np.sin(4 * np.pi * phases) + 20
    coefficients = isf.fit_isf(phases, truth)
    assert isf.isf(coefficients, [0.1, 0.6]) == pytest.approx(
        [300 * np.cos(0.2 * np.pi) - 80 * np.sin(0.4 * np.pi) + 20,
         300 * np.cos(1.2 * np.pi) - 80 * np.sin(2.4 * np.pi) + 20])
    with pytest.raises(measure.MeasurementError):
        isf.fit_isf(phases[:5], truth[:5])


def test_white_noise_through_a_known_isf_gives_the_closed_form_phase_noise():
    # one node with h = h0 cos(2 pi phase) and a stationary white current of density s_i: Hajimiri's
    # L = Gamma_rms^2 s_i / (2 q_max^2 (2 pi df)^2) with Gamma = h q_max 2 pi f0, Gamma_rms^2 = (h0 q_max w0)^2 / 2
    h0, s_i, f0, offset = 750.0, 4e-24, 2.5e9, 1e6
    phases = (np.arange(32) + 0.5) / 32
    coefficients = isf.fit_isf(phases, h0 * np.cos(2 * np.pi * phases))
    sensitivity = isf.Sensitivity(coefficients, {node: 0.0 for node in isf.NODES},
                                  {line: 0.0 for line in isf.LINES}, 0.0, 1.0, 0.0)
    frequencies = np.logspace(3, 8, 21)
    white = 0.0
    for point in range(isf.BIAS_POINTS):
        weight = isf.weights(sensitivity, point / isf.BIAS_POINTS)["s1p"]
        rate = isf.cyclostationary(frequencies, [{"s1p": np.full_like(frequencies, weight ** 2 * s_i)}])["s1p"]
        white += rate[10] / isf.BIAS_POINTS
    estimate = noise.phase_noise_dbc(f0, noise.oscillator(white, offset))
    closed = 10 * np.log10((h0 * 2 * np.pi * f0) ** 2 / 2 * s_i / (2 * (2 * np.pi * offset) ** 2))
    assert estimate == pytest.approx(closed, abs=0.05)


def test_cyclostationary_rates_keep_steady_noise_and_bound_slow_noise():
    frequencies = np.logspace(3, 9, 25)
    steady = 3e-16 + 2e-10 / frequencies
    # slow noise at half the points only: its mean root is half that of one point, so a quarter of its power
    points = [{"a": steady, "b": 1e-18 + 4e-10 / frequencies * (index % 2)} for index in range(16)]
    rates = isf.cyclostationary(frequencies, points)
    assert rates["a"] == pytest.approx(steady, rel=0.02)
    assert rates["b"] == pytest.approx(1e-18 + 1e-10 / frequencies, rel=0.03)


def test_groups_of_ring_devices():
    assert isf.group_of("xring.xcore.x12", "npn13g2", ["xring.s1n", "xring.s4n", "xring.xcore.em1", "0"]) \
        == "ring pairs"
    assert isf.group_of("xring.xcore.x30", "npn13g2", ["xring.xcore.em1", "xring.vb_main", "xring.xcore.rm1",
                                                       "0"]) == "tails"
    assert isf.group_of("xring.xcore.x0", "rppd", ["xring.vccs", "xring.s2p", "0"]) == "ring loads"
    assert isf.group_of("xring.xcore.x2", "rppd", ["0", "xring.xcore.rt3", "0"]) == "tails"
    assert isf.group_of("xring.xtune.xmpb", "sg13_hv_pmos", ["a", "b", "c", "d"]) == "ring_tune"
    assert isf.group_of("xrtune", "rppd", ["tune", "vctrl", "0"]) is None
    assert isf.group_of("xring.xcore.rfloat3", "1e15", ["xring.xcore.net_2", "0"]) is None


def test_cooled_devices_take_the_running_rise_of_their_instance_line():
    text = """.subckt pair a b vss
xq1 a b e vss npn13G2 Nx=1
xr1 e vss vss rppd w=1e-6 l=2e-6 b=0 m=1
.ends pair
"""
    body = "xp1 n1 n2 0 pair\nxp2 n3 n4 0 pair\nxqtop c d 0 0 npn13G2 Nx=2\n"
    instances = isf.npn_instances(text, body)
    assert instances == [("xp1.xq1", "pair", "xq1"), ("xp2.xq1", "pair", "xq1"), ("xqtop", None, "xqtop")]
    rises = isf.thermal_rises(instances, {"xp1.xq1.t": 6.0, "xp2.xq1.t": 8.0, "xqtop.t": 1.5})
    assert rises == {("pair", "xq1"): 7.0, (None, "xqtop"): 1.5}
    lines = isf.cooled(text, rises).splitlines()
    assert lines[1] == "xq1 a b e vss npn13G2 Nx=1 selft=0 dtemp=7"
    assert lines[2].endswith("m=1")
    assert isf.cooled(body, rises).splitlines()[2].endswith("Nx=2 selft=0 dtemp=1.5")
    with pytest.raises(spice.SimulationError):
        isf.thermal_rises(instances, {"xp1.xq1.t": 6.0})
