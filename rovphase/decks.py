"""Deck bodies for the loop benches. Each runs after the header, the cells and the SPICE levels."""

from pathlib import Path

import numpy as np

from rovphase import measure, spice
from rovphase.settling import TAP_HIGH, TAP_LOW, TAPS, tap_voltage  # noqa: F401

CORE = Path(__file__).resolve().parent.parent / "spice" / "pll_core.spice"
SUPPLIES = ("vcc", "vdd")

PHASES = " ".join(f"ph_p{k}" for k in range(8)) + " " + " ".join(f"ph_n{k}" for k in range(8))
PROBES = ("v(src) v(ref_out) v(xcore.divp) v(xcore.divn) v(xcore.xdivider.halfp) v(xcore.xdivider.halfn) "
          "v(xcore.xdivider.clk)")
FILTER_NODES = ["zero", *(f"xc1{letter}.1" for letter in "abcdefghi"), "xc2.1"]



def metered_core(text, name="pll_core_metered"):
    """pll_core with each block on supply nets of its own, fed from vcc and vdd through zero-volt sources that
    meter its current. Returns the subcircuit's text and {(block, supply): source name}, in the order of the
    blocks in pll_core."""
    lines = spice.logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "pll_core"]]
    if len(heads) != 1:
        raise spice.SimulationError("the text holds no single subcircuit pll_core")
    ends = [index for index in range(heads[0] + 1, len(lines)) if lines[index].lower().split()[0] == ".ends"]
    if not ends:
        raise spice.SimulationError("pll_core has no .ends")
    ports = lines[heads[0]].split()[2:]
    if not all(supply in (port.lower() for port in ports) for supply in SUPPLIES):
        raise spice.SimulationError(f"pll_core has no port {' or '.join(SUPPLIES)}")

    body, meters = [], {}
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if words[0][0] not in "xX":
            if any(word.lower() in SUPPLIES for word in words[1:]):
                raise spice.SimulationError(f"{words[0]} sits on a supply outside any block")
            body.append(line)
            continue
        nodes, _ = spice.instance_parts(words)
        block = words[0][1:].lower()
        renamed = []
        for node in nodes:
            supply = node.lower()
            if supply in SUPPLIES:
                meters[(block, supply)] = f"vmeter_{supply}_{block}"
                node = f"{supply}_{block}"
            renamed.append(node)
        body.append(" ".join([words[0], *renamed, *words[1 + len(nodes):]]))
    if not meters:
        raise spice.SimulationError("no block of pll_core sits on a supply")

    sources = [f"{meter} {supply} {supply}_{block} 0" for (block, supply), meter in meters.items()]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *sources, *body, f".ends {name}"]) + "\n", meters


def meter_currents(meters, instance="xcore"):
    """The ngspice vectors of the meters of a metered core placed as instance."""
    return [f"i(v.{instance}.{meter})" for meter in meters.values()]


def average(time, value):
    """Time average of a sampled waveform over its record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.ptp(time) > 0:
        raise measure.MeasurementError("an average needs two or more samples over a time span")
    if not np.all(np.isfinite(value)):
        raise measure.MeasurementError("the waveform holds a value that is not finite")
    return float(np.trapezoid(value, time) / np.ptp(time))


def block_powers(time, currents, volts, total, tolerance=0.005):
    """Average power in W of each block on each supply, {(block, supply): watts}, from the meters' currents
    {(block, supply): amperes} and the supply voltages {supply: volts}. Raises unless the blocks add up to total
    within the tolerance, because a block left off the meters would otherwise go unseen."""
    if not currents:
        raise measure.MeasurementError("no block currents")
    powers = {(block, supply): volts[supply] * average(time, current)
              for (block, supply), current in currents.items()}
    if not abs(sum(powers.values()) - total) <= tolerance * abs(total):
        raise measure.MeasurementError(f"the blocks add up to {sum(powers.values()) * 1e3:.4g} mW, not the "
                                       f"{total * 1e3:.4g} mW that the supplies give")
    return powers


def _sampler_loads(prefix=""):
    return "\n".join(f"xload_{side}{k} {prefix}ph_{side}{k} 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1"
                     for k in range(8) for side in "pn")


def pump_currents(state):
    """Pump UP and DN currents into vctrl = vmid, each pump with its own bias, from a short transient, because the
    .ic lines of both bias instances (xbias_up and xbias_dn, in state) hold only in a transient's operating point."""
    return f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* up only and down only
xbias_up vcc vdd 0 en vbn_up icp_up icmp_up bias
vicmp_up vdd icmp_up 0
xpump_up vdd 0 icp_up en vdd 0 0 vdd out_up charge_pump
vout_up out_up 0 0.6
xbias_dn vcc vdd 0 en vbn_dn icp_dn icmp_dn bias
vicmp_dn vdd icmp_dn 0
xpump_dn vdd 0 icp_dn en 0 vdd vdd 0 out_dn charge_pump
vout_dn out_dn 0 0.6

{state}
.control
set norefvalue
tran 0.1n 20n
meas tran up_now avg i(vout_up) from=10n to=20n
meas tran dn_now avg i(vout_dn) from=10n to=20n
let up = up_now
let dn = -dn_now
echo "icp_up = $&up"
echo "icp_dn = $&dn"
.endc
"""


def filter_admittance():
    """Admittance of the loop filter from 1 kHz to 10 GHz, written to filter_admittance.txt."""
    return """
xfilter vf 0 loop_filter
ifilter 0 vf dc 0 ac 1
rdc vf 0 1e12

.control
set norefvalue
ac dec 20 1k 10g
let yr = real(1 / v(vf))
let yi = imag(1 / v(vf))
wrdata filter_admittance.txt yr yi
let points = length(frequency)
echo "points = $&points"
.endc
"""


def lock(band, tap, tstop, ref_delay, corner_vdd, state, probe_ref=False, start=None, kick=0.5e-9, metered=False):
    """The transistor core at its locked control values, started from its operating point with vctrl at start
    (the preset tap if None) and the ring kicked at kick.

    state holds the bias core's .ic lines. With probe_ref the core gets no reference edge, a second receiver times
    its delay from the source, the divider's stages are recorded, and the run ends with the first feedback edge
    that rises after ref_delay + 1 ns, by which time the probe receiver has switched, or at tstop. With metered the
    core is pll_core_metered and the current of each block on each supply is recorded after the other waves.
    """
    ties = {"rst_n": "high", "bias_en": "high", "ring_en": "high", "div_rst": "low",
            **{f"band{bit}": "high" if band >> bit & 1 else "low" for bit in range(4)},
            **{f"preset{bit}": "high" if tap >> bit & 1 else "low" for bit in range(4)},
            "hold": "low", "cp_en": "high", "locked": "low"}
    pins = ["rst_n", "bias_en", "ring_en", "div_rst"] + [f"band{bit}" for bit in range(4)] \
        + [f"preset{bit}" for bit in range(4)] + ["hold", "cp_en", "locked"]
    ports = " ".join(f"{name}_{ties[name]}" for name in pins)
    tie_cells = "\n".join(f"xtie_{name} {name}_high vdd 0 sg13g2_tiehi" if ties[name] == "high"
                          else f"xtie_{name} {name}_low vdd 0 sg13g2_tielo" for name in pins)
    start = tap_voltage(tap) if start is None else start
    rise = 80e-12
    period = 6.4e-9
    probe, run = "", "run"
    if probe_ref:
        probe = """
vquiet quiet 0 0
* a second receiver and detector on the same source time the receiver delay
xrx_probe vdd 0 rst_n_probe ref_probe fb_probe ref_out clk_probe fbcnt_probe ref_rx
xtie_probe rst_n_probe vdd 0 sg13g2_tiehi
xtie_fb_probe fb_probe vdd 0 sg13g2_tielo
xtie_div_rst_probe div_rst_probe vdd 0 sg13g2_tielo
xrsrc_probe src ref_probe 0 rppd w=2e-6 l=1.5e-6 b=0 m=1
xpfd_probe vdd 0 ref_out fb_probe up_probe upb_probe dn_probe dnb_probe div_rst_probe pfd
xwire_ref_probe ref_out 0 cparasitic C=10f
"""
        run = f"""stop when time > {ref_delay + 1e-9:.6e}
run
delete all
let fb_last = v(fb)[length(time) - 1]
if fb_last > {corner_vdd / 2:g}
stop when v(fb) < {0.1 * corner_vdd:g}
resume
delete all
end
stop when v(fb) > {0.9 * corner_vdd:g}
resume"""
    filter_nodes = " ".join(f"v(xcore.xfilter.{node})={start:.4f}" for node in FILTER_NODES)
    core, definition, recorded = "pll_core", "", PROBES if probe_ref else ""
    if metered:
        definition, meters = metered_core(CORE.read_text())
        core, recorded = "pll_core_metered", " ".join([recorded, *meter_currents(meters)]).strip()
    waves = f"v(xcore.ref) v(fb) v(xcore.vctrl) i(vvcc) i(vvdd) {recorded}".strip()
    return f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* control inputs held by kit tie cells
{tie_cells}

* reference with real edges through an rppd source resistance
vsrc src 0 pulse(0 {corner_vdd} {ref_delay:.6e} {rise:g} {rise:g} {period / 2 - rise:.6e} {period:g})
xrsrc {"quiet" if probe_ref else "src"} ref_in 0 rppd w=2e-6 l=1.5e-6 b=0 m=1

{definition}
xcore vcc vdd 0 ref_in {ports} {PHASES} fb clk_ctrl fb_cnt cmp_out {core}
{_sampler_loads()}
{probe}
* the operating point leaves the ring balanced, so a short charge into stage 1 starts it
ikick 0 xcore.xring.s1p pulse(0 300u {kick:.4e} 20p 20p 100p 1)

* bias core and loop filter at their starting values; the kit capacitor's inner node needs its value too
{state}
.ic v(xcore.vctrl)={start:.4f} {filter_nodes}

* detector reset held through the operating point, so that neither pump branch is on before the first edge
.ic v(xcore.xpfd.rstb)=0

.save {waves}
.option klu
.tran 8p {tstop:.6e} 0 8p

.control
set norefvalue
{run}
rusage time
wrdata lock_waves.txt {waves}
let points = length(time)
echo "points = $&points"
.endc
"""


def fine_gate(state, volts, held, code=8, step=0.01, hold=20e-9, ramp=10e-9):
    """ring_tune on the bias cell with vctrl at volts, vmid held as held gives it (spice.held_vmid) and locked high,
    for the capacitance that the fine pair's gate puts on vctrl, printed as gate_f: the charge that a source on vctrl
    delivers while it ramps by step volts, over step. A transient, so that the bias core starts from state (its .ic
    lines, instance xbias) as in every ring deck, where an AC run's operating point without them failed at some
    corners."""
    bits = "\n".join(f"vb{bit} band{bit} 0 {{vdd * {code >> bit & 1}}}" for bit in range(4))
    end = hold + 2 * ramp
    return f"""
{spice.BIAS}
{held}
{bits}
vlocked locked 0 {{vdd}}
vtune vctrl 0 pwl(0 {volts:.6g} {hold:g} {volts:.6g} {hold + ramp:g} {volts + step:.6g} {end:g} {volts + step:.6g})
xtune vcc vdd 0 vbn en locked band0 band1 band2 band3 vctrl vmid vb_main vb_interp ring_tune
{state}
.control
tran {ramp / 100:g} {end:g} 0 {ramp / 100:g}
meas tran charge integ i(vtune) from={hold:g} to={end:g}
let gate = -charge / {step:g}
echo "gate_f = $&gate"
.endc
"""


def preset_hold(state, vdd, codes=range(TAPS)):
    """vctrl that the preset's hold buffer gives at each code, with the loop filter on vctrl and the bias cell's own
    comparator current, printed as held_CODE. state holds the bias core's .ic lines (instance xbias)."""
    runs = []
    for code in codes:
        bits = "\n".join(f"alter vpreset{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(4))
        runs.append(f"{bits}\ntran 0.1n 2n\nmeas tran held_{code} find v(vctrl) at=2n")
    return f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vcc vdd 0 en vbn icp_ref icmp_ref bias
vicp vdd icp_ref 0

xpreset vdd 0 icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out filter_preset
xfilter vctrl 0 loop_filter
vhold hold 0 {{vdd}}
{chr(10).join(f"vpreset{bit} preset{bit} 0 0" for bit in range(4))}

{state}
.control
set norefvalue
{chr(10).join(runs)}
.endc
"""
