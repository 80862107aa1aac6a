"""The measures of the deck benches, run by ngspice on stand-in circuits whose waveforms give known answers."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from rovphase.spice import ERROR, FAILED_MEASURE

ROOT = Path(__file__).resolve().parent.parent


def control(bench):
    text = (ROOT / "benches" / bench).read_text()
    return re.search(r"(?ms)^\.control$.*?^\.endc$", text)[0]


def parameters(bench):
    text = (ROOT / "benches" / bench).read_text().replace("\n+", " ")
    return "\n".join(line for line in text.splitlines() if line.startswith((".param", ".csparam")))


def simulate(folder, circuit, bench, vdd=1.2):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "stand_in.sp").write_text(f"stand-in for {bench}\n.param vdd={vdd} vcc=2.5\n{circuit}\n"
                                        f"{control(bench)}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    return done.stdout + done.stderr


def values(log):
    assert not errors(log), errors(log)[0]
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", log):
        found[name] = float(value)
    return found


def errors(log):
    return [line for line in log.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]


# cml2cmos_off: gates follow vdd with an offset, and one of them may rise from a given time on

GATES = ["ga", "gb", "oa", "ob", "pa", "pb", "en_n"]


def converter(offsets, rises=None, missing=None):
    rises = rises or {}
    lines = [".subckt cml2cmos vdd"]
    for gate in GATES:
        if gate == missing:
            continue
        rise, start = rises.get(gate, (0, 0))
        lines.append(f"b{gate} {gate} 0 v = v(vdd) + {offsets.get(gate, -0.01)}"
                     f" + {rise} * (time > {start} ? 1 : 0) * (time < {start + 0.6e-6} ? 1 : 0)")
    lines += [".ends", "vcc vcc 0 pwl(0 0 0.2u 0 1.2u 2.625)", "vdd vdd 0 pwl(0 0 2u 0 3u {vdd})",
              "ven en 0 0", "vout out 0 0", "xdut vdd cml2cmos"]
    return "\n".join(lines)


def test_settled_rise_of_one_gate(tmp_path):
    found = values(simulate(tmp_path, converter({"pa": 0.005}), "cml2cmos_off.sp"))
    assert found["lv_gate_over_vdd_mv"] == pytest.approx(5, abs=0.01)
    assert found["lv_gate_max_v"] == pytest.approx(1.205, abs=1e-5)


@pytest.mark.parametrize("first, second", [("ga", "pa"), ("pa", "ga"), ("en_n", "gb")])
def test_settled_rise_takes_the_higher_gate_in_either_order(tmp_path, first, second):
    found = values(simulate(tmp_path, converter({first: 0.003, second: 0.007}), "cml2cmos_off.sp"))
    assert found["lv_gate_over_vdd_mv"] == pytest.approx(7, abs=0.01)


def test_gates_under_vdd_give_a_negative_rise(tmp_path):
    found = values(simulate(tmp_path, converter({"ob": -0.002}), "cml2cmos_off.sp", vdd=1.26))
    assert found["lv_gate_over_vdd_mv"] == pytest.approx(-2, abs=0.01)
    assert found["lv_gate_max_v"] == pytest.approx(1.258, abs=1e-5)


def test_rise_inside_the_settled_window_counts(tmp_path):
    found = values(simulate(tmp_path, converter({}, {"oa": (0.02, 4.2e-6)}), "cml2cmos_off.sp"))
    assert found["lv_gate_over_vdd_mv"] == pytest.approx(10, abs=0.01)


def test_rise_before_the_supplies_settle_is_left_to_the_peak(tmp_path):
    found = values(simulate(tmp_path, converter({}, {"oa": (0.05, 3.1e-6)}), "cml2cmos_off.sp"))
    assert found["lv_gate_over_vdd_mv"] == pytest.approx(-10, abs=0.01)
    assert found["lv_gate_max_v"] == pytest.approx(1.24, abs=1e-5)


def test_gates_far_under_vdd_read_their_own_distance(tmp_path):
    found = values(simulate(tmp_path, converter(dict.fromkeys(GATES, -1.2)), "cml2cmos_off.sp"))
    assert found["lv_gate_over_vdd_mv"] == pytest.approx(-1200, abs=0.1)


def test_gate_lifted_while_vdd_is_off(tmp_path):
    found = values(simulate(tmp_path, converter({}, {"gb": (0.5, 1.0e-6)}), "cml2cmos_off.sp"))
    assert found["lv_gate_off_max_v"] == pytest.approx(0.49, abs=1e-4)


def test_rise_after_vdd_starts_is_not_an_off_state_rise(tmp_path):
    found = values(simulate(tmp_path, converter({}, {"gb": (0.5, 2.5e-6)}), "cml2cmos_off.sp"))
    assert found["lv_gate_off_max_v"] < 0.01
    assert found["lv_gate_max_v"] > 0.9


def test_missing_gate_fails(tmp_path):
    log = simulate(tmp_path, converter({}, missing="pb"), "cml2cmos_off.sp")
    assert errors(log)


# divider: fb divides the input by 16 inside a band of inputs and by another ratio outside it, and its first
# edge comes 16 input periods plus a delay after the release

VCE_NODES = {"buffer": ["tail", "te"],
             "divider": ["vccd", "halfp", "halfn"],
             "div2": ["ckp", "ckn", "mtail", "stail", "mta", "mha", "sta", "sha", "mp", "mn"]
             + [f"cfs{k}" for k in range(1, 5)] + [f"efs{k}" for k in range(1, 5)] + [f"et{k}" for k in range(1, 9)]}


def divider(band=(1e9, 5e9), outside=15, delay=1.5e-9, late=None, levels=None, missing=None):
    levels = levels or {}
    late_delay, late_from = late or (delay, 1e12)

    def sources(part):
        return [f"v{node} {node} 0 {levels.get(node, 0)}" for node in VCE_NODES[part] if node != missing]

    ratio = f"((fin < {band[0]} || fin > {band[1]}) ? {outside} : 16)"
    wait = f"(16 / fin + (fin > {late_from} ? {late_delay} : {delay}))"
    phase = f"((time - release - {wait}) * fin / {ratio})"
    return "\n".join([
        parameters("divider.sp"),
        "vdd vdd 0 pwl(0 {powered*vdd} 1n {powered*vdd} 2n {vdd})",
        f"bfb fb 0 v = time > release + {wait} ? (({phase} - floor({phase})) < 0.5 ? vdd : 0) : 0",
        "vdivp divp 0 0", "vdivn divn 0 0",
        ".subckt div_buffer", *sources("buffer"), ".ends",
        ".subckt div2_cml", *sources("div2"), ".ends",
        ".subckt divider vdd",
        "bclk clk 0 v = ((time * fin / 2 - floor(time * fin / 2)) < 0.5) ? v(vdd) : 0",
        *sources("divider"), "xdiv2 div2_cml", ".ends",
        "xbuffer div_buffer", "xdut vdd divider"])


def test_divider_divides_over_the_whole_sweep(tmp_path):
    found = values(simulate(tmp_path, divider(levels={"cfs2": 1.5, "mn": 1.3}), "divider.sp"))
    assert found["fb_mhz"] == pytest.approx(156.25, rel=1e-3)
    assert found["clk_duty_pct"] == pytest.approx(50, abs=0.5)
    assert found["vce_max_v"] == pytest.approx(1.5)
    assert (found["fdiv_min_ghz"], found["fdiv_max_ghz"]) == (1.2, 3.8)


def test_divider_vce_takes_the_larger_in_either_order(tmp_path):
    found = values(simulate(tmp_path, divider(levels={"cfs2": 1.3, "mn": 1.5, "halfp": 1.4}), "divider.sp"))
    assert found["vce_max_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("band, low, high", [((1e9, 3.2e9), 1.2, 3.0), ((1.8e9, 5e9), 2.0, 3.8),
                                             ((1.4e9, 3.6e9), 1.6, 3.5)])
def test_divider_range_stops_at_the_first_wrong_ratio(tmp_path, band, low, high):
    found = values(simulate(tmp_path, divider(band), "divider.sp"))
    assert (found["fdiv_min_ghz"], found["fdiv_max_ghz"]) == (low, high)


def test_divider_by_eight_fails_everywhere(tmp_path):
    found = values(simulate(tmp_path, divider((6e9, 7e9), outside=8), "divider.sp"))
    assert found["fb_mhz"] == pytest.approx(312.5, rel=1e-3)
    assert (found["fdiv_min_ghz"], found["fdiv_max_ghz"]) == (0, 0)


def test_divider_late_edges_within_the_checks_are_found(tmp_path):
    found = values(simulate(tmp_path, divider(late=(4.5e-9, 3.2e9)), "divider.sp"))
    assert (found["fdiv_min_ghz"], found["fdiv_max_ghz"]) == (1.2, 3.8)


def test_divider_edges_after_the_run_fail_the_point(tmp_path):
    found = values(simulate(tmp_path, divider(late=(7e-9, 3.2e9)), "divider.sp"))
    assert (found["fdiv_min_ghz"], found["fdiv_max_ghz"]) == (1.2, 3.0)


def test_divider_missing_node_fails(tmp_path):
    assert errors(simulate(tmp_path, divider(missing="et7"), "divider.sp"))


# pump: the pump's current into vctrl is a known current in each slot and a known charge a cycle in the bursts,
# and up and dn pulse at every reference edge

SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def timeline():
    """The pump bench's own .param values, in seconds and counts."""
    found = {}
    for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", "\n".join(
            line for line in parameters("pump.sp").splitlines() if line.startswith(".param"))):
        value = value.strip("{}")
        value = re.sub(r"(\d)([pnu])\b", lambda match: f"{match[1]}*{SCALE[match[2]]}", value)
        found[name] = eval(value, {"__builtins__": {}}, dict(found))
    return found


def pump(up, down, charges, reset_charges, skew_bump=0.0, dn_first=False, missing=None):
    """up and down in uA a level, charges in fC a cycle at 0.4, 0.6 and 0.8 V, reset_charges a cycle of div_rst."""
    times = timeline()
    per, settle, cycles = times["per"], round(times["settle"]), round(times["cycles"])
    lead, standby, after = (round(times[name]) for name in ("lead", "standby", "after"))
    events = []
    for level, up_now, down_now in zip((times[f"level{k}"] for k in range(5)), up, down):
        events += [(level, up_now * 1e-6), (level + times["up_slot"], -down_now * 1e-6),
                   (level + times["up_slot"] + times["down_slot"], 0)]
    bursts = [(times["low"], settle, charges[0]), (times["middle"], settle, charges[1]),
              (times["pulsed"], settle, charges[2])]
    bursts += [(times["skewed"] + index * cycles * per, cycles, 0.06 * skew + skew_bump * (skew == -5))
               for index, skew in enumerate([-20, -10, -5, 5, 10, 20])]
    bursts += [(times["reset"] + index * per, 1, reset_charges[index - lead] if lead <= index <= lead + standby
                else 0) for index in range(lead + standby + after)]
    edges = []
    for start, count, charge in bursts:
        for cycle in range(count):
            edges.append(start + cycle * per)
            events += [(edges[-1] + 0.5e-9, charge * 1e-15 / 100e-12), (edges[-1] + 0.6e-9, 0)]
    points, before = [(0, 0)], 0
    for time, value in sorted(dict((round(time, 15), value) for time, value in events).items()):
        points += [(time, before), (time + 1e-12, value)]
        before = value
    edges.sort()

    def train(on, off):
        return " ".join(f"{time:.12e} {value}" for edge in edges for time, value in
                        [(edge + on, 0), (edge + on + 20e-12, 1.2), (edge + off, 1.2), (edge + off + 20e-12, 0)])

    first, second = (0.12e-9, 0.10e-9) if dn_first else (0.10e-9, 0.12e-9)
    lines = [parameters("pump.sp"), ".tran 1n {stop} 0 0.25n uic", "vhold hold 0 0.6", "rhold hold vctrl 20",
             "iinject 0 vctrl pwl(" + " ".join(f"{time:.12e} {value:.6e}" for time, value in points) + ")",
             f"vdn dn 0 pwl(0 0 {train(second, second + 0.15e-9)})"]
    if missing != "up":
        lines.append(f"vup up 0 pwl(0 0 {train(first, first + 0.15e-9)})")
    return "\n".join(lines)


def test_pump_figures_of_known_currents_and_charges(tmp_path):
    found = values(simulate(tmp_path, pump([60, 61, 62, 63, 64], [60.3, 61, 61.5, 63, 63.2], [0.2, -0.4, 0.3],
                                           [0.1, 0.2, -0.7, 0.3, 0.1, 0, 0.4], skew_bump=0.12), "pump.sp"))
    assert found["icp_up_ua"] == pytest.approx(62, rel=1e-4)
    assert found["icp_dn_ua"] == pytest.approx(61.5, rel=1e-4)
    assert found["match_max_pct"] == pytest.approx(200 * 0.8 / 127.2, rel=1e-3)
    assert found["offset_max_ps"] == pytest.approx(2000 * 0.4 / 123.5, rel=1e-3)
    assert found["reset_charge_fc"] == pytest.approx(0.7, rel=1e-3)
    assert found["deadzone_error_pct"] == pytest.approx(10, rel=1e-2)
    assert found["overlap_ps"] == pytest.approx(130, abs=1)


def test_pump_worst_level_and_side_in_the_other_order(tmp_path):
    found = values(simulate(tmp_path, pump([60.3, 61, 61.5, 63, 63.2], [60, 61, 62, 63, 64], [-0.1, 0.2, 0.45],
                                           [0.1, 0, 0, 0, 0, 0, 0.9], dn_first=True), "pump.sp"))
    assert found["icp_up_ua"] == pytest.approx(61.5, rel=1e-4)
    assert found["match_max_pct"] == pytest.approx(200 * 0.8 / 127.2, rel=1e-3)
    assert found["offset_max_ps"] == pytest.approx(2000 * 0.45 / 127.2, rel=1e-3)
    assert found["reset_charge_fc"] == pytest.approx(0.9, rel=1e-3)
    assert found["deadzone_error_pct"] == pytest.approx(0, abs=0.1)
    assert found["overlap_ps"] == pytest.approx(130, abs=1)


def test_pump_missing_output_fails(tmp_path):
    log = simulate(tmp_path, pump([60] * 5, [60] * 5, [0, 0, 0], [0] * 7, missing="up"), "pump.sp")
    assert FAILED_MEASURE.search(log) and "measures failed, no figures" in log
    assert "match_max_pct" not in log
