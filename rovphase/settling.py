"""Settling run of the loop: bias, receiver, detector, pump, filter and preset on transistors, with the behavioural
oscillator and dividers fitted to the corner's own tuning and divider figures."""

import re

import numpy as np

from rovphase import measure, spice

RATIO = 16
F_REF = 156.25e6
# design taps of the preset ladder
TAP_LOW, TAP_HIGH, TAPS = 0.428, 0.766, 16
PERIOD = 1 / F_REF
RISE = 80e-12

# the transistor blocks around the behavioural oscillator, and the wire loads between them as in pll_core
BLOCKS = """* transistor blocks
xbias vcc vdd 0 bias_en vbn icp_ref icmp_ref bias
xref_rx vdd 0 rst_n ref_in fb ref clk_ctrl fb_cnt ref_rx
xpfd vdd 0 ref fb up upb dn dnb div_rst pfd
xpump vdd 0 icp_ref cp_en up upb dn dnb vctrl charge_pump
xfilter vctrl 0 loop_filter
xpreset vdd 0 icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out filter_preset"""
WIRES = """* wire loads as in pll_core
xwire_vctrl vctrl 0 cparasitic C=30f
xwire_vmid vmid 0 cparasitic C=20f
xwire_ref ref 0 cparasitic C=10f
xwire_fb fb 0 cparasitic C=10f
xwire_up up 0 cparasitic C=5f
xwire_upb upb 0 cparasitic C=5f
xwire_dn dn 0 cparasitic C=5f
xwire_dnb dnb 0 cparasitic C=5f
xwire_icp icp_ref 0 cparasitic C=20f
xwire_icmp icmp_ref 0 cparasitic C=20f"""


def tap_voltage(code):
    return TAP_LOW + code * (TAP_HIGH - TAP_LOW) / (TAPS - 1)


def _checked_points(points):
    points = np.asarray(points, dtype=float)
    if points.shape != (3,) or not np.all(np.isfinite(points)) or np.any(points <= 0):
        raise measure.MeasurementError("three positive frequencies at vctrl 0.4, 0.6 and 0.8 V are needed")
    return points


def tuning_coefficients(points):
    """(f_mid, slope, curve) of f = f_mid + slope (v - 0.6) + curve (v - 0.6)^2 through the three tuning points."""
    low, middle, high = _checked_points(points)
    return middle, (high - low) / 0.4, (high - 2 * middle + low) / 0.08


def frequency_at(points, volts):
    middle, slope, curve = tuning_coefficients(points)
    offset = np.asarray(volts, dtype=float) - 0.6
    return middle + slope * offset + curve * offset ** 2


def gain_at(points, volts):
    _, slope, curve = tuning_coefficients(points)
    return slope + 2 * curve * (volts - 0.6)


def lock_voltage(points, target):
    """The vctrl in 0.3 to 0.9 V at which the fitted tuning curve gives target."""
    middle, slope, curve = tuning_coefficients(points)
    roots = np.roots([curve, slope, middle - target]) if abs(curve) > 1e-9 * abs(slope) else \
        np.array([(target - middle) / slope])
    roots = [root.real + 0.6 for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12]
    inside = [volts for volts in roots if 0.3 <= volts <= 0.9 and gain_at(points, volts) > 0]
    if not inside:
        raise measure.MeasurementError(f"the tuning curve does not reach {target / 1e9:.4g} GHz in 0.3 to 0.9 V")
    return min(inside, key=lambda volts: abs(volts - 0.6))


def stage_delay(inputs, outputs):
    """Median time from the latest input crossing to each output edge that follows one."""
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 1 or outputs.size < 1:
        raise measure.MeasurementError("a stage delay needs input crossings and output edges")
    place = np.searchsorted(inputs, outputs) - 1
    kept = place >= 0
    if not np.any(kept):
        raise measure.MeasurementError("no output edge follows an input crossing")
    return float(np.median(outputs[kept] - inputs[place[kept]]))


def crossings(time, value, threshold):
    """Rising and falling crossings together, in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    return np.sort(np.concatenate([measure.rising_edges(time, value, threshold),
                                   measure.rising_edges(time, -value, -threshold)]))


def start_phase(first_edge, frequency, delay):
    """(phase, release) of the oscillator that put its first rising fb edge at first_edge, a quarter cycle after
    the release of its divider."""
    if not first_edge > RATIO / frequency:
        raise measure.MeasurementError(f"a first fb edge at {first_edge * 1e9:.3g} ns leaves no fb cycle before it")
    phase = -frequency * (first_edge - delay) / RATIO
    return phase - np.floor(phase), first_edge - RATIO / frequency / 4


def correction(reference, feedback, time, vctrl):
    """Count and sign checks of a run started in lock.

    Returns (count_ok, sign_ok, errors, kicks): count_ok when every reference cycle holds exactly one feedback edge
    within half a period of its reference edge, sign_ok when vctrl moves up after every reference edge where the
    feedback lags by more than 10 ps and down where it leads.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 3 or feedback.size < 2:
        raise measure.MeasurementError("too few edges to check the count")
    period = np.median(np.diff(reference))
    inside = reference[(reference - period / 2 >= feedback[0] - period) & (reference + period / 2 <= time[-1])]
    counts = [np.count_nonzero((feedback >= edge - period / 2) & (feedback < edge + period / 2)) for edge in inside]
    count_ok = len(counts) >= 2 and all(count == 1 for count in counts)

    _, errors = measure.phase_errors(inside, feedback)
    before = np.interp(inside - period / 16, time, vctrl)
    after = np.interp(inside + period / 4, time, vctrl)
    kicks = after - before
    judged = np.abs(errors) > 10e-12 if errors.size == kicks.size else np.zeros(kicks.size, bool)
    sign_ok = bool(np.any(judged) and np.all(np.sign(kicks[judged]) == np.sign(errors[judged])))
    return count_ok, sign_ok, errors, kicks


def capacitor_states(netlist, cell, instance, volts):
    """.ic line for the inner node of every kit cap_cmim in one cell, which uic would otherwise start at zero."""
    match = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", netlist)
    if not match:
        raise spice.SimulationError(f"the netlist has no cell {cell}")
    names = [line.split()[0] for line in spice.logical_lines(match[0])
             if re.match(r"(?i)^x\w+\s+\S+\s+\S+\s+cap_cmim\b", line)]
    if not names:
        raise spice.SimulationError(f"{cell} holds no cap_cmim")
    return ".ic " + " ".join(f"v({instance}.{name.lower()}.1)={volts:.4f}" for name in names)


def receiver(vdd, tstop=5e-9, ref_delay=2e-9):
    """The reference path alone: receiver and detector, fb held low."""
    return f"""
vvdd vdd 0 {{vdd}}
xtie_rst_n rst_n vdd 0 sg13g2_tiehi
xtie_fb fb vdd 0 sg13g2_tielo
xtie_div_rst div_rst vdd 0 sg13g2_tielo
vsrc src 0 pulse(0 {vdd} {ref_delay:.6e} {RISE:g} {RISE:g} {PERIOD / 2 - RISE:.6e} {PERIOD:g})
xrsrc src ref_in 0 rppd w=2e-6 l=1.5e-6 b=0 m=1
xref_rx vdd 0 rst_n ref_in fb ref clk_ctrl fb_cnt ref_rx
xpfd vdd 0 ref fb up upb dn dnb div_rst pfd
xwire_ref ref 0 cparasitic C=10f
.option method=trap
.tran 5p {tstop:.6e} 0 5p

.control
set norefvalue
run
wrdata receiver_waves.txt v(src) v(ref)
let points = length(time)
echo "points = $&points"
.endc
"""


def deck(tap, points, delay, ref_delay, phase, release, tstop, vdd, gate, state="", step=100e-12):
    ties = {"rst_n": "high", "bias_en": "high", "cp_en": "high", "hold": "low", "div_rst": "low",
            **{f"preset{bit}": "high" if tap >> bit & 1 else "low" for bit in range(4)}}
    tie_cells = "\n".join(f"xtie_{name} {name} vdd 0 sg13g2_tie{'hi' if level == 'high' else 'lo'}"
                          for name, level in ties.items())
    low, middle, high = _checked_points(points)
    start = tap_voltage(tap)
    return f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* control inputs held by kit tie cells
{tie_cells}

* reference with real edges through an rppd source resistance
vsrc src 0 pulse(0 {vdd} {ref_delay:.6e} {RISE:g} {RISE:g} {PERIOD / 2 - RISE:.6e} {PERIOD:g})
xrsrc src ref_in 0 rppd w=2e-6 l=1.5e-6 b=0 m=1

{BLOCKS}

* oscillator and dividers
xosc vdd 0 vctrl fb oscillator f_low={low:.6e} f_mid={middle:.6e} f_high={high:.6e} delay={delay:.4e} phase={phase:.8f}\n+ release={release:.6e} cin={gate:.6g}
cvmid vmid 0 100f

{WIRES}

{state}
.ic v(vctrl)={start:.4f} v(xfilter.zero)={start:.4f} v(xosc.drift)=0
* the behavioural fb edge sets no breakpoint, so a tight truncation error places it: with trtol 1 the phase errors
* stay within 2 ps of a run with a 5 ps step and chgtol 1e-16, where the default trtol left them 4 to 14 ps off
.option method=trap trtol=1 klu
.save v(ref) v(fb) v(vctrl) v(src)
.tran {step / 2:g} {tstop:.6e} 0 {step:g}

* no .meas line in the netlist, because ngspice -b runs the whole transient a second time after the control
* section when it finds one
.control
set norefvalue
run
wrdata settling_waves.txt v(ref) v(fb) v(vctrl) v(src)
let points = length(time)
echo "points = $&points"
.endc
"""


def run(corner, tap, points, delay, bias, gate, error=0.5e-9, tstop=1.25e-6, wait=20e-9, step=100e-12,
        name="settling"):
    """Run the settling deck from the preset tap with this initial phase error (positive: fb lags). bias holds
    the .ic lines of the bias core (instance xbias) from start.bias_state, and gate the capacitance of ring_tune's
    fine pair on vctrl.

    Returns (times, errors, vctrl at each reference edge, CPU seconds of both runs).
    """
    kit = ["sg13g2_tiehi", "sg13g2_tielo"]
    _, _, probe_seconds = spice.run(corner, f"{name}_receiver", receiver(corner.vdd), levels=[], kit=kit)
    table = spice.read_table(corner.folder / "receiver_waves.txt", ["src", "ref"])
    sent = measure.rising_edges(table["time"], table["src"], corner.vdd / 2)
    received = measure.rising_edges(table["time"], table["ref"], corner.vdd / 2)
    if sent.size < 1 or received.size < 1 or not 0 < received[0] - sent[0] < 1e-9:
        raise spice.SimulationError(f"{name}_receiver: no reference edge through the receiver")
    latency = received[0] - sent[0]

    frequency = float(frequency_at(points, tap_voltage(tap)))
    ref_delay = wait - RISE / 2
    phase, release = start_phase(wait + latency + error, frequency, delay)
    state = capacitor_states(corner.netlist.read_text(), "loop_filter", "xfilter", tap_voltage(tap))
    state += "\n" + bias
    body = deck(tap, points, delay, ref_delay, phase, release, tstop, corner.vdd, gate, state, step)
    _, _, seconds = spice.run(corner, name, body, levels=["behavioural/oscillator.spice"], kit=kit)
    table = spice.read_table(corner.folder / "settling_waves.txt", ["ref", "fb", "vctrl", "src"])
    reference = measure.rising_edges(table["time"], table["ref"], corner.vdd / 2)
    feedback = measure.rising_edges(table["time"], table["fb"], corner.vdd / 2)
    times, errors = measure.phase_errors(reference, feedback)
    if times[0] != reference[0]:
        raise measure.MeasurementError(f"{name}: the first reference edge has no fb edge beside it")
    vctrl = np.interp(times, table["time"], table["vctrl"])
    return times, errors, vctrl, probe_seconds + seconds


def cycles_needed(loop, error, offset, window=20e-12, hold=32, margin=10, longest=400):
    """Reference cycles for the model to settle inside the window from this start, and then hold there with a
    margin of some cycles."""
    _, predicted = loop.step_response(error, frequency_offset=offset, cycles=longest)
    outside = np.flatnonzero(np.abs(predicted) > window)
    settled = 0 if outside.size == 0 else outside[-1] + 1
    if settled >= longest - hold:
        raise measure.MeasurementError(f"the model does not settle within {longest} reference cycles")
    return int(settled + hold + margin)
