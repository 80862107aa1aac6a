import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rovphase import decks, settling, spice
from rovphase.measure import MeasurementError
from rovphase.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
STATE = ".ic v(xcore.xbias.nbias)=0.7213 v(xcore.xbias.pbias)=0.9135"
CONTROLS = ["rst_n", "bias_en", "ring_en", "div_rst", "band0", "band1", "band2", "band3",
            "preset0", "preset1", "preset2", "preset3", "hold", "cp_en", "locked"]
FIXED = {"rst_n": "tiehi", "bias_en": "tiehi", "ring_en": "tiehi", "div_rst": "tielo", "hold": "tielo",
         "cp_en": "tiehi", "locked": "tielo"}
PUMP_PINS = ["vdd", "vss", "icp_ref", "en", "up", "upb", "dn", "dnb", "vctrl"]
BIAS_PINS = ["vcc", "vdd", "vss", "en", "vbn", "icp_ref", "icmp_ref"]

NETLIST = """
.subckt loop_filter_test vctrl vss
XC9 vctrl vss cap_cmim w=10e-6 l=10e-6 m=1
.ends
.SUBCKT loop_filter vctrl vss
XR1 vctrl zero vss rppd w=2e-6 l=38.5e-6 m=1 b=0
XC1a zero vss cap_cmim w=72e-6 l=72e-6 m=1
* XC1x zero vss cap_cmim w=72e-6 l=72e-6 m=1
XC1b zero vss cap_cmim w=72e-6 l=72e-6 m=1
XC2 vctrl vss cap_cmim w=34.6e-6 l=34.6e-6 m=1
.ENDS loop_filter
.subckt filter_preset vdd vss vctrl
XR1 vctrl mid vss rppd w=2e-6 l=10e-6 m=1 b=0
.ends
.subckt pfd_load out vss
XC5 out vss cap_cmim w=5e-6 l=5e-6 m=1
.ends
"""


def instance(deck, name):
    lines = [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def core_pins():
    text = (ROOT / "spice" / "pll_core.spice").read_text().replace("\n+", " ")
    return re.search(r"(?im)^\.subckt pll_core (.*)$", text)[1].split()


def control_ties(deck):
    tokens = instance(deck, "xcore")
    pins = core_pins()
    assert tokens[-1] == "pll_core" and len(tokens) == len(pins) + 2
    nets = dict(zip(pins, tokens[1:-1]))
    ties = {}
    for line in deck.splitlines():
        if line.startswith("xtie_"):
            _, net, supply, ground, cell = line.split()
            assert (supply, ground) == ("vdd", "0")
            ties[net] = cell
    return {pin: ties[nets[pin]].removeprefix("sg13g2_") for pin in CONTROLS}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def pulse(deck, name):
    return [number(value) for value in re.search(rf"(?m)^{name} .*pulse\(([^)]*)\)", deck)[1].split()]


def ics(deck):
    return dict(re.findall(r"v\(([\w.]+)\)=([-\d.e]+)", " ".join(line for line in deck.splitlines()
                                                                 if line.startswith(".ic"))))


def test_tap_voltage_spans_the_preset_range():
    assert decks.tap_voltage(0) == pytest.approx(0.428)
    assert decks.tap_voltage(15) == pytest.approx(0.766)
    assert decks.tap_voltage(6) == pytest.approx(0.428 + 6 * 0.338 / 15)
    assert [decks.tap_voltage(code) for code in range(16)] == [settling.tap_voltage(code) for code in range(16)]


@pytest.mark.parametrize("band, tap", [(0b1010, 0b0101), (0b0101, 0b1010), (0b0001, 0b1000)])
def test_lock_ties_every_control_pin(band, tap):
    expected = {**FIXED, **{f"band{bit}": "tiehi" if band >> bit & 1 else "tielo" for bit in range(4)},
                **{f"preset{bit}": "tiehi" if tap >> bit & 1 else "tielo" for bit in range(4)}}
    assert control_ties(decks.lock(band, tap, 60e-9, 21.7e-9, 1.2, STATE)) == expected


def test_lock_reference_and_transient():
    deck = decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.08, STATE, kick=0.35e-9)
    delay_source = pulse(deck, "vsrc")
    assert delay_source[1:3] == pytest.approx([1.08, 21.7e-9], rel=1e-6)
    assert delay_source[6] == pytest.approx(6.4e-9)
    assert instance(deck, "xrsrc")[1:3] == ["src", "ref_in"]
    assert pulse(deck, "ikick")[2] == pytest.approx(0.35e-9)
    assert number(instance(deck, ".tran")[2]) == pytest.approx(63.5e-9, rel=1e-6)
    assert not re.search(r"(?i)\buic\b", deck)


def test_lock_starting_state():
    deck = decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.2, STATE)
    assert STATE in deck.splitlines()
    assert ics(deck)["xcore.xpfd.rstb"] == "0"
    assert float(ics(deck)["xcore.vctrl"]) == pytest.approx(decks.tap_voltage(6), abs=1e-4)
    started = ics(decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.2, STATE, start=0.6231))
    assert {node: float(value) for node, value in started.items() if node.startswith("xcore.xfilter.")} == \
        {f"xcore.xfilter.{node}": 0.6231 for node in decks.FILTER_NODES}
    assert float(started["xcore.vctrl"]) == 0.6231


def test_lock_filter_nodes_match_the_schematic():
    schematic = (ROOT / "cells" / "loop_filter.sch").read_text()
    capacitors = re.findall(r"(?s)cap_cmim\.sym\}[^{]*\{name=(\w+)", schematic)
    assert len(capacitors) == 10
    assert sorted(f"x{name.lower()}.1" for name in capacitors) == sorted(decks.FILTER_NODES[1:])


def test_lock_probe_receiver_only_on_request():
    plain = decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.2, STATE)
    assert not re.search(r"(?m)^xrx_probe\b|\bref_rx$", plain)
    assert "xdivider" not in plain
    probed = decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.2, STATE, probe_ref=True)
    assert instance(probed, "xrsrc")[1:3] == ["quiet", "ref_in"]
    assert instance(probed, "vquiet")[1:4] == ["quiet", "0", "0"]
    receiver = instance(probed, "xrx_probe")
    assert receiver[-1] == "ref_rx" and receiver[4] == "ref_probe"
    assert instance(probed, "xrsrc_probe")[1:3] == ["src", "ref_probe"]
    assert "v(xcore.xdivider.halfp)" in instance(probed, "wrdata")


def test_pump_currents_deck():
    deck = decks.pump_currents(STATE)
    assert STATE in deck.splitlines()
    assert not re.search(r"(?i)\buic\b", deck)
    up = dict(zip(PUMP_PINS, instance(deck, "xpump_up")[1:-1]))
    down = dict(zip(PUMP_PINS, instance(deck, "xpump_dn")[1:-1]))
    assert [up[pin] for pin in ("up", "upb", "dn", "dnb")] == ["vdd", "0", "0", "vdd"]
    assert [down[pin] for pin in ("up", "upb", "dn", "dnb")] == ["0", "vdd", "vdd", "0"]
    assert dict(zip(BIAS_PINS, instance(deck, "xbias_up")[1:-1]))["icp_ref"] == up["icp_ref"]
    assert dict(zip(BIAS_PINS, instance(deck, "xbias_dn")[1:-1]))["icp_ref"] == down["icp_ref"]
    assert up["icp_ref"] != down["icp_ref"]
    assert instance(deck, "vout_up")[1:] == [up["vctrl"], "0", "0.6"]
    assert instance(deck, "vout_dn")[1:] == [down["vctrl"], "0", "0.6"]
    assert "let up = up_now" in deck and "let dn = -dn_now" in deck


def test_filter_admittance_deck():
    deck = decks.filter_admittance()
    assert instance(deck, "xfilter") == ["xfilter", "vf", "0", "loop_filter"]
    assert instance(deck, "ifilter") == ["ifilter", "0", "vf", "dc", "0", "ac", "1"]
    assert instance(deck, "ac") == ["ac", "dec", "20", "1k", "10g"]
    assert "let yr = real(1 / v(vf))" in deck and "let yi = imag(1 / v(vf))" in deck
    assert instance(deck, "wrdata") == ["wrdata", "filter_admittance.txt", "yr", "yi"]


def test_capacitor_states_name_every_capacitor_of_the_cell():
    assert settling.capacitor_states(NETLIST, "loop_filter", "xcore.xfilter", 0.5) == \
        ".ic v(xcore.xfilter.xc1a.1)=0.5000 v(xcore.xfilter.xc1b.1)=0.5000 v(xcore.xfilter.xc2.1)=0.5000"


def test_capacitor_states_on_a_continued_line():
    netlist = NETLIST.replace("XC2 vctrl vss cap_cmim", "XC2 vctrl\n+ vss cap_cmim")
    assert "xc2.1" in settling.capacitor_states(netlist, "loop_filter", "xfilter", 0.5)


def test_capacitor_states_refuse_a_missing_or_empty_cell():
    with pytest.raises(SimulationError):
        settling.capacitor_states(NETLIST, "filter_preset", "xpreset", 0.5)
    with pytest.raises(SimulationError):
        settling.capacitor_states(NETLIST, "charge_pump", "xpump", 0.5)
    with pytest.raises(SimulationError):
        settling.capacitor_states(NETLIST, "loop", "xfilter", 0.5)


METERED = {("bias", "vcc"), ("bias", "vdd"), ("ring", "vcc"), ("ring", "vdd"), ("divider", "vcc"),
           ("divider", "vdd"), ("ref_rx", "vdd"), ("pfd", "vdd"), ("pump", "vdd"), ("preset", "vdd")}


def instances(text, name):
    lines = [line.split() for line in spice.logical_lines(text)]
    head = next(index for index, words in enumerate(lines) if words[:2] == [".subckt", name])
    end = next(index for index in range(head, len(lines)) if lines[index][0] == ".ends")
    return lines[head], lines[head + 1:end]


def test_metered_core_puts_every_block_on_its_own_meter():
    original = decks.CORE.read_text()
    text, meters = decks.metered_core(original)
    assert set(meters) == METERED
    head, body = instances(text, "pll_core_metered")
    assert head[2:] == instances(original, "pll_core")[0][2:]
    sources = {words[0]: words[1:] for words in body if words[0].startswith("vmeter_")}
    assert sources == {meter: [supply, f"{supply}_{block}", "0"] for (block, supply), meter in meters.items()}

    unmetered = []
    for words in body:
        if words[0].startswith("vmeter_"):
            continue
        nets = {f"{supply}_{words[0][1:]}": supply for supply in ("vcc", "vdd")}
        unmetered.append([nets.get(word, word) for word in words])
    assert unmetered == instances(original, "pll_core")[1]


def test_metered_core_reads_continued_and_upper_case_lines():
    text = """.SUBCKT pll_core vcc vdd vss a
XAMP vcc vdd vss
+ a amp
xload a vss cparasitic C=5f
.ENDS
"""
    metered, meters = decks.metered_core(text)
    assert meters == {("amp", "vcc"): "vmeter_vcc_amp", ("amp", "vdd"): "vmeter_vdd_amp"}
    assert "XAMP vcc_amp vdd_amp vss a amp" in metered.splitlines()
    assert "xload a vss cparasitic C=5f" in metered.splitlines()


@pytest.mark.parametrize("text", ["", ".subckt ring vcc vdd vss\nxa vcc vss amp\n.ends\n",
                                  ".subckt pll_core vcc vdd vss\nxa vcc vss amp\n",
                                  ".subckt pll_core vdd vss\nxa vdd vss amp\n.ends\n",
                                  ".subckt pll_core vcc vdd vss\nxa vcc vss amp\nr1 vdd vss 1k\n.ends\n",
                                  ".subckt pll_core vcc vdd vss a\nxa a vss amp\n.ends\n"])
def test_metered_core_refuses_a_core_it_cannot_meter(text):
    with pytest.raises(SimulationError):
        decks.metered_core(text)


def test_lock_records_the_meters_only_when_metered():
    plain = decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.2, STATE)
    assert instance(plain, "xcore")[-1] == "pll_core" and "vmeter_" not in plain
    deck = decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.2, STATE, metered=True)
    assert instance(deck, "xcore")[-1] == "pll_core_metered"
    assert len(re.findall(r"(?m)^\.subckt pll_core_metered ", deck)) == 1
    _, meters = decks.metered_core(decks.CORE.read_text())
    recorded = instance(deck, "wrdata")[2:]
    assert recorded[:5] == ["v(xcore.ref)", "v(fb)", "v(xcore.vctrl)", "i(vvcc)", "i(vvdd)"]
    assert recorded[5:] == [f"i(v.xcore.{meter})" for meter in meters.values()]
    assert "klu" in instance(deck, ".option")


def test_average_of_a_square_wave():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time % 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert decks.average(time, value) == pytest.approx(1e-3, rel=2e-3)
    assert decks.average(time, 2 * value) == pytest.approx(2e-3, rel=2e-3)
    with pytest.raises(MeasurementError):
        decks.average(time[:1], value[:1])
    with pytest.raises(MeasurementError):
        decks.average(time, np.where(time > 2e-9, np.nan, value))


def test_block_powers_add_up_to_the_supplies():
    time = np.linspace(0, 4e-9, 4001)
    pulse = np.where((time % 1e-9) < 0.25e-9, 4e-3, 0.0)
    currents = {("ring", "vcc"): np.full(time.size, 6e-3), ("pfd", "vdd"): pulse}
    volts = {"vcc": 2.5, "vdd": 1.2}
    total = 2.5 * 6e-3 + 1.2 * 1e-3
    powers = decks.block_powers(time, currents, volts, total)
    assert powers[("ring", "vcc")] == pytest.approx(15e-3)
    assert powers[("pfd", "vdd")] == pytest.approx(1.2e-3, rel=2e-3)
    assert decks.block_powers(time, currents, volts, total * 1.004)
    for wrong in (total * 1.01, total * 0.99, 2 * total, 15e-3):
        with pytest.raises(MeasurementError):
            decks.block_powers(time, currents, volts, wrong)
    with pytest.raises(MeasurementError):
        decks.block_powers(time, {}, volts, total)


def test_probe_ends_with_the_first_feedback_edge_after_the_receiver():
    probed = decks.lock(9, 6, 15e-9, 5e-9, 1.2, STATE, probe_ref=True)
    control = probed.split(".control", 1)[1].splitlines()
    assert control[2:5] == ["stop when time > 6.000000e-09", "run", "delete all"]
    rise = control.index("stop when v(fb) > 1.08")
    assert control.index("if fb_last > 0.6") < control.index("stop when v(fb) < 0.12") < control.index("end") < rise
    assert control[rise + 1:rise + 4] == ["resume", "rusage time", " ".join(instance(probed, "wrdata"))]
    plain = decks.lock(9, 6, 63.5e-9, 21.7e-9, 1.2, STATE).split(".control", 1)[1].splitlines()
    assert plain[2:4] == ["run", "rusage time"] and not [line for line in plain if line.startswith("stop")]


def test_fine_gate_deck_ramps_vctrl_from_the_bias_state():
    deck = decks.fine_gate(".ic v(xbias.nbias) = 0.72", 0.55, "vvmid vmid 0 0.6", code=9)
    assert "vtune vctrl 0 pwl(0 0.55 2e-08 0.55 3e-08 0.56 4e-08 0.56)" in deck
    assert ".ic v(xbias.nbias) = 0.72" in deck and "vvmid vmid 0 0.6" in deck
    assert "vlocked locked 0 {vdd}" in deck
    assert "vb0 band0 0 {vdd * 1}" in deck and "vb1 band1 0 {vdd * 0}" in deck and "vb3 band3 0 {vdd * 1}" in deck


@pytest.mark.parametrize("farads", [0.2e-12, 0.54e-12])
def test_fine_gate_reading_gives_a_known_capacitor(tmp_path, farads):
    deck = decks.fine_gate("", 0.6, "")
    source = next(line for line in deck.splitlines() if line.startswith("vtune "))
    control = deck.split(".control", 1)[1]
    stand_in = f"""fine gate stand-in
{source}
cgate vctrl 0 {farads:g}
rload vctrl 0 1g
.control{control}.end
"""
    (tmp_path / "stand_in.sp").write_text(stand_in)
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = [line for line in done.stdout.splitlines() if line.startswith("gate_f = ")]
    assert len(found) == 1, done.stdout[-500:]
    assert float(found[0].split("=")[1]) == pytest.approx(farads, rel=0.01)
