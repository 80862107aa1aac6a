"""Wake of the ring and divider levels from a settled standby, and the figures of the switched supplies' turn-on."""

import numpy as np

from rovphase import measure, spice

# the two levels whose devices are checked, and their switched supplies and bias lines
LEVELS = ("xring", "xdivider")
SUPPLIES = ["xring.vccs", "xring.vbr", "xdivider.vccd", "xdivider.vbd"]
# a supply has settled once it stays within this share of its final value, the mean over the last FINAL of the run,
# and it must have stayed there for at least HOLD before the run ends
TOLERANCE = 0.01
FINAL = 2e-9
HOLD = 10e-9
# standby is settled when no probe moves more than this over the last QUIET of the first deck
STILL = 1e-3
QUIET = 0.5e-6
STANDBY_PROBES = ["vbn", "xring.vccs", "xring.vbr", "xdivider.vccd", "xdivider.vbd", "xring.xswitch.gate",
                  "xdivider.xswitch.gate", "xdivider.ready"]
WAKE_PROBES = ["vce", "vce_device", "gate_over", "gate_device", "ring_en", "xdivider.ready", *SUPPLIES]

# ring_en rises on a clk_ctrl edge, and the divider reset falls 8 cycles later
PERIOD = 12.8e-9
EDGE = 100e-12
WAKE = 1e-9
RELEASE = WAKE + 8 * PERIOD
RAMP = 100e-9
STANDBY_STOP = 2e-6
WAKE_STOP = 120e-9


class Probes:
    """The npn13G2 collector and emitter nodes and the sg13_lv gate nodes under the bench's instances."""

    def __init__(self, text, lines):
        devices = []
        for line in lines:
            devices += spice.leaf_devices(text, line)
        self.pairs = {}
        self.gates = {}
        for path, master, nodes in devices:
            if master.startswith("npn13g2"):
                self.pairs.setdefault((nodes[0], nodes[2]), path)
            elif master.startswith("sg13_lv_") and nodes[1] != "0":
                self.gates.setdefault(nodes[1], path)
        if not self.pairs or not self.gates:
            raise spice.SimulationError("the bench holds no npn13G2 or no sg13_lv device")
        self.pair_list = list(self.pairs)
        self.gate_list = list(self.gates)

    def commands(self):
        """ngspice lines that build the envelopes vce and gate_over and the index of the device that sets each."""
        lines = ["let vce = v(vdd) * 0 - 10", "let vce_device = v(vdd) * 0 - 1"]
        for index, (collector, emitter) in enumerate(self.pair_list):
            difference = voltage(collector) if emitter == "0" else f"{voltage(collector)} - {voltage(emitter)}"
            lines += [f"let each = {difference}",
                      f"let vce_device = vce_device + (each gt vce) * ({index} - vce_device)",
                      "let vce = max(vce, each)"]
        lines += ["let gate = v(vdd) * 0 - 10", "let gate_device = v(vdd) * 0 - 1"]
        for index, node in enumerate(self.gate_list):
            lines += [f"let each = {voltage(node)}",
                      f"let gate_device = gate_device + (each gt gate) * ({index} - gate_device)",
                      "let gate = max(gate, each)"]
        lines.append("let gate_over = gate - v(vdd)")
        return "\n".join(lines)

    def pair_device(self, index):
        return self.pairs[self.pair_list[checked_index(index, len(self.pair_list))]]

    def gate_device(self, index):
        return self.gates[self.gate_list[checked_index(index, len(self.gate_list))]]


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def checked_index(index, count):
    rounded = int(round(index))
    if not (0 <= rounded < count and abs(index - rounded) < 1e-6):
        raise measure.MeasurementError(f"device index {index} is not one of {count}")
    return rounded


def standby_settled(table, still=STILL, quiet=QUIET):
    """Checks that the first deck ended in a settled standby: every probe still over its last quiet seconds, the bias
    started, and every switched supply near vss."""
    missing = [name for name in ["time", *STANDBY_PROBES] if name not in table]
    if missing:
        raise measure.MeasurementError(f"the standby run recorded no {missing[0]}")
    time = table["time"]
    if time[-1] - time[0] < 2 * quiet:
        raise measure.MeasurementError("the standby run is shorter than twice its quiet window")
    late = time >= time[-1] - quiet
    for name in STANDBY_PROBES:
        values = table[name]
        if not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"v({name}) is not finite in the standby run")
        if np.ptp(values[late]) > still:
            raise measure.MeasurementError(f"v({name}) moves {np.ptp(values[late]) * 1e3:.3g} mV over the last "
                                           f"{quiet * 1e6:g} us of standby")
    if not 0.3 < table["vbn"][-1] < 2:
        raise measure.MeasurementError(f"the bias did not start: vbn {table['vbn'][-1]:.4g} V")
    for name in SUPPLIES:
        if abs(table[name][-1]) > 0.05:
            raise measure.MeasurementError(f"{name} sits at {table[name][-1]:.4g} V in standby")


def settling_time(time, waves, tolerance=TOLERANCE, final=FINAL, hold=HOLD):
    """Time after which every wave stays within tolerance of its final value, the mean over the last final seconds.

    Raises when a wave settles later than hold before the end of the run, or when a final value is too small to
    settle to."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise measure.MeasurementError("time must be a rising 1-D array of two or more samples")
    window = time >= time[-1] - final
    if time[-1] - time[0] <= hold + final or np.count_nonzero(window) < 2:
        raise measure.MeasurementError("the run is too short for its final window")
    latest = time[0]
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise measure.MeasurementError(f"{name} is not a finite wave on the time points")
        target = wave[window].mean()
        if abs(target) < 0.1:
            raise measure.MeasurementError(f"{name} ends at {target:.4g} V, not a supply")
        outside = np.flatnonzero(np.abs(wave - target) > tolerance * abs(target))
        if outside.size:
            latest = max(latest, time[min(outside[-1] + 1, time.size - 1)])
    if latest > time[-1] - hold:
        raise measure.MeasurementError(f"the supplies settle at {latest * 1e9:.4g} ns, too near the end of the run")
    return latest


def turn_on(table, vdd):
    """Figures of the wake run: {name: value} of the enable edge, the settling time after it, the largest npn13G2
    Vce and sg13_lv gate voltage over vdd between the two, and the indices of the devices that have them."""
    missing = [name for name in ["time", *WAKE_PROBES] if name not in table]
    if missing:
        raise measure.MeasurementError(f"the wake run recorded no {missing[0]}")
    time = table["time"]
    edges = measure.rising_edges(time, table["ring_en"], vdd / 2)
    if edges.size != 1:
        raise measure.MeasurementError(f"ring_en rises {edges.size} times, not once")
    ready = measure.rising_edges(time, table["xdivider.ready"], vdd / 2)
    if ready.size != 1 or ready[0] <= edges[0]:
        raise measure.MeasurementError(f"ready rises {ready.size} times after the enable edge, not once")
    settled = settling_time(time, {name: table[name] for name in SUPPLIES})
    if settled <= edges[0]:
        raise measure.MeasurementError("the supplies settle before the enable edge")
    # the window holds the samples on either side of its ends
    first = max(np.searchsorted(time, edges[0], side="right") - 1, 0)
    last = min(np.searchsorted(time, settled, side="left"), time.size - 1)
    window = slice(first, last + 1)
    found = {"enable_s": float(edges[0]), "settle_s": float(settled - edges[0]), "ready_s": float(ready[0] - edges[0])}
    for name, device in (("vce", "vce_device"), ("gate_over", "gate_device")):
        values = np.asarray(table[name][window], dtype=float)
        if not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"{name} is not finite in the turn-on window")
        worst = int(np.argmax(values))
        found[name] = float(values[worst])
        found[device] = float(table[device][window][worst])
    return found


def held_state(nodes, text):
    """.ic lines of the standby node voltages, less the nodes that a voltage source of text drives, which hold their
    own value and would be clamped twice."""
    driven = set()
    for line in spice.logical_lines(text):
        words = line.lower().split()
        if words[0].startswith("v") and len(words) > 2:
            driven.update(words[1:3])
    return "".join(f".ic v({node}) = {value:.10g}\n" for node, value in nodes.items() if node not in driven)


def circuit(ramp, state=""):
    """The bench's circuit. With ramp, supplies and controls rise from zero and ring_en stays low; without it they
    start at their values with the node voltages of state held at the operating point, and ring_en rises at WAKE."""

    def level(value):
        return f"pwl(0 0 {RAMP:g} {value})" if ramp else value

    enable = "0" if ramp else f"pwl(0 0 {WAKE:g} 0 {WAKE + EDGE:g} {{vdd}})"
    reset = level("{vdd}") if ramp else f"pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + EDGE:g} 0)"
    bits = "\n".join(f"vband{bit} band{bit} 0 {level('{vdd}')}" for bit in range(4))
    loads = "\n".join(f"xload_{name[3:]} {name} 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1" for name in spice.PHASES)
    phases = " ".join(spice.PHASES)
    return f"""
* supplies
vvcc vcc 0 {level('{vcc}')}
vvdd vdd 0 {level('{vdd}')}

* bias on
vbias_en bias_en 0 {level('{vdd}')}
xbias vcc vdd 0 bias_en vbn_out icp_ref icmp_ref bias
vvbn vbn_out vbn 0
vicp vdd icp_ref 0
vicmp vdd icmp_ref 0

* controls from the logic, through kit buffers as its output flip-flops drive them
vring_en ring_en 0 {enable}
xbuf_ring_en ring_en_out ring_en vdd 0 sg13g2_buf_1
vdiv_rst div_rst 0 {reset}
xbuf_div_rst div_rst_out div_rst vdd 0 sg13g2_buf_1

* stored band code 15, the one that leaves the most DAC switches on, and locked low as on every wake
{bits}
vlocked locked 0 0

* vctrl held at a preset tap, vmid from an rppd divider of vdd
vtap tap 0 {level('0.6')}
xrtap tap vctrl 0 rppd w=2e-6 l=61e-6 b=0 m=1
xrmidh vdd vmid 0 rppd w=1e-6 l=46e-6 b=0 m=1
xrmidl vmid 0 0 rppd w=1e-6 l=46e-6 b=0 m=1

xring vcc vdd 0 vbn ring_en_out locked band0 band1 band2 band3 vctrl vmid {phases} divp divn ring
xdivider vcc vdd 0 vbn ring_en_out div_rst_out divp divn fb divider

* sampler loads and the reference receiver's input on fb
{loads}
xfb_load fb_buffered fb vdd 0 sg13g2_inv_1
{state}
"""

