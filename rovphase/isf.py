"""Impulse sensitivity of the ring's stage nodes from charge kicks, and its device noise at the cycle's bias points.

ngspice has no periodic noise analysis and its devices are silent in transient. The ring's phase noise is therefore
estimated in two parts: small charge kicks in one transient give each stage node's impulse sensitivity h (seconds of
output delay a coulomb put into the node), and .noise at bias points spread over one cycle, with the eight stage
nodes held at their values there, gives every device's short-circuit noise current into those nodes. The .noise
output is the sum over the nodes of h times that current, so each device's contribution comes out already weighted
by the sensitivity at that point of the cycle, with the correlation between nodes kept.
"""

import dataclasses
import math
import re

import numpy as np

from rovphase import measure, sources, spice

NODES = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")
# the tail bias lines, which every stage shares, so their sensitivity repeats eight times a cycle and only its
# mean reaches the offsets of interest; that mean is read from the period's change under a small current step,
# because a line's own settling (about 1 ns) outlasts the reading of a kick
LINES = ("vb_main", "vb_interp")
HELD = NODES + LINES
# 200 steps a cycle, because the shifts are a few hundred fs; 100 read 2 to 3% low at tt
STEPS = 200
# the ring's thermal nodes settle over about 60 cycles from the balanced operating point
SETTLE_CYCLES = 60
SETTLE_STEPS = 50
# a kick's shift has settled within 1% two cycles after it, so it is read at the third edge after, against the
# periods before it and after that edge, and the next kick comes a cycle later
SPACING = 5
READ = 3
STAGE_KICKS = 20
# the continued run's period settles for a few cycles after the change of time step
LEAD = 5
# the double kick repeats this kick, whose phase lies on the sensitivity's broad positive lobe
LINEAR = 7
# current steps into the lines after the kicks, each read over the second half of its own stretch of cycles
LINE_CURRENT = 2e-6
CLEAN = 3
STRETCH = 16
WIDTH = 4e-12
# every kick moves its node by KICK_VOLTS, so its charge is the node's capacitance at the kick's phase times that.
# The capacitance is the held node's imaginary admittance over omega at the kick's own time scale, read at
# CAPACITANCE_POINTS phases of a settled cycle.
KICK_VOLTS = 7e-3
CAPACITANCE_POINTS = 4
CAPACITANCE_FREQUENCY = 1 / (2 * math.pi * WIDTH)
PORT_Z0 = 1e-3
HARMONICS = 6
BIAS_POINTS = 16
NOISE_SWEEP = "dec 4 1e3 1e9"
# the 1/f part of each device is fitted below the roll-off of the held nodes' transfer
FIT_BAND = (1e3, 1e8)


@dataclasses.dataclass
class Kick:
    node: str
    time: float
    charge: float


def schedule(period, first_edge, delays, capacitances, count=STAGE_KICKS, volts=KICK_VOLTS):
    """Kicks for the run, with the ph0 edges expected at first_edge + n period, each node's delay in cycles and each
    node's capacitance at evenly spaced phases of the ph0 cycle.

    Kick i of count goes to node i mod 8 at the phase of that node's own waveform (i + 0.5) / count, so that the
    kicks spread evenly over one cycle of a common sensitivity, with the charge that moves the node by volts at that
    phase. A last kick at twice the charge repeats kick LINEAR.
    """
    plan = []
    for index in range(count):
        node = NODES[index % len(NODES)]
        phase = (index + 0.5) / count + delays[node]
        plan.append((node, phase, volts * capacitance_at(capacitances, node, phase)))
    node, phase, charge = plan[LINEAR]
    plan.append((node, phase, 2 * charge))
    return [Kick(node, first_edge + (LEAD + index * SPACING + phase % 1.0) * period - WIDTH / 2, charge)
            for index, (node, phase, charge) in enumerate(plan)]


def capacitance_at(capacitances, node, phase):
    """A node's capacitance at a phase of the ph0 cycle, interpolated between its values at evenly spaced phases."""
    if node not in capacitances:
        raise measure.MeasurementError(f"node {node} has no capacitance")
    values = np.asarray(capacitances[node], dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values) & (values > 0)):
        raise measure.MeasurementError(f"node {node} has no positive capacitance over the cycle")
    return float(np.interp(phase % 1.0, np.arange(values.size) / values.size, values, period=1.0))


def line_steps(kicks, period):
    """Times at which a current step of LINE_CURRENT enters each bias line, one after the other after the kicks,
    and the end of the run."""
    first = kicks[-1].time + (READ + 1 + CLEAN) * period
    times = {line: first + index * STRETCH * period for index, line in enumerate(LINES)}
    return times, first + len(LINES) * STRETCH * period


def step_sources(times, current=LINE_CURRENT, prefix="xring."):
    return "\n".join(f"istep_{line} 0 {prefix}{line} pwl(0 0 {when:.9e} 0 {when + 20e-12:.9e} {current:.6e})"
                     for line, when in times.items())


def kick_sources(kicks, prefix="xring."):
    """Triangular current pulses into the ring's nodes, one source a kick."""
    lines = []
    for index, kick in enumerate(kicks):
        peak = 2 * kick.charge / WIDTH
        lines.append(f"ikick{index} 0 {prefix}{kick.node} pwl(0 0 {kick.time:.9e} 0 {kick.time + WIDTH / 2:.9e} "
                     f"{peak:.6e} {kick.time + WIDTH:.9e} 0)")
    return "\n".join(lines)


def kick_shifts(edges, kicks):
    """Phase of each kick after the last output edge before it (cycles) and the shift of the output edges that it
    causes (s), read at the third edge after it against the local period before and after."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 6 or np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("the kick run needs rising output edges in order")
    times = [kick.time + WIDTH / 2 for kick in kicks]
    if np.any(np.diff(times) <= 0):
        raise measure.MeasurementError("kicks must come in time order")
    phases, shifts = [], []
    for index, when in enumerate(times):
        before = np.searchsorted(edges, when) - 1
        after = before + READ
        if before < 1 or after + 1 >= edges.size:
            raise measure.MeasurementError(f"kick {index} at {when * 1e9:.3f} ns has no edges around it")
        following = times[index + 1] if index + 1 < len(times) else np.inf
        previous = times[index - 1] if index else -np.inf
        if edges[after + 1] >= following or edges[before - 1] <= previous:
            raise measure.MeasurementError(f"kick {index} is too close to its neighbours to be read")
        period = (edges[before] - edges[before - 1] + edges[after + 1] - edges[after]) / 2
        phases.append((when - edges[before]) / period)
        shifts.append(edges[after] - edges[before] - READ * period)
    return np.array(phases), np.array(shifts)


def node_delays(time, waves, edges):
    """Delay of each node's rising mid-level crossing after the ph0 edge, in cycles (circular mean)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise measure.MeasurementError("at least three ph0 edges are needed for the node delays")
    period = np.mean(np.diff(edges))
    window = (time >= edges[0]) & (time <= edges[-1])
    delays = {}
    for node, wave in waves.items():
        level = 0.5 * (wave[window].max() + wave[window].min())
        crossings = measure.rising_edges(time[window], wave[window], level)
        if crossings.size < 2:
            raise measure.MeasurementError(f"node {node} does not swing through its mid-level")
        angles = 2 * np.pi * ((crossings - edges[0]) / period % 1.0)
        delays[node] = float(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) % 1.0)
    return delays


def fit_isf(phases, sensitivities, harmonics=HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic sensitivity sampled at phases (cycles)."""
    phases = np.asarray(phases, dtype=float)
    sensitivities = np.asarray(sensitivities, dtype=float)
    if phases.shape != sensitivities.shape or phases.size < 2 * harmonics + 2:
        raise measure.MeasurementError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivities))):
        raise measure.MeasurementError("a sensitivity sample is not finite")
    basis = _basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, sensitivities, rcond=None)
    return coefficients


def isf(coefficients, phases):
    """The fitted sensitivity at phases (cycles)."""
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.atleast_1d(np.asarray(phases, dtype=float)), harmonics) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.column_stack(columns)


@dataclasses.dataclass
class Sensitivity:
    """The stage nodes' common sensitivity (Fourier coefficients over the node's own phase, s/C), each node's delay
    (cycles after the ph0 edge), the bias lines' mean sensitivities (s/C) and the checks of the kick run."""
    coefficients: np.ndarray
    delays: dict
    lines: dict
    residual: float
    linearity: float
    line_drift: float


def sensitivities(kicks, phases, shifts, delays, edges, steps, current=LINE_CURRENT):
    """The sensitivity from the kicks of a run (in the order of schedule), their phases and shifts, and the output
    edges around the current steps into the lines (times by line, in order).

    residual is the rms of the kicks about the fit over the rms of the fit; linearity is the shift of the double
    kick over the fit's shift for twice the charge at the double kick's own phase (the phase drifts by the kicks'
    shifts between the two, and the sensitivity is steep); line_drift is the largest change of a line's period over
    its reading window, as a share of the change that its step made."""
    if len(kicks) <= LINEAR + 1 or kicks[-1].charge != 2 * kicks[LINEAR].charge:
        raise measure.MeasurementError("the kicks do not end with a double kick")
    own = np.array([(phase - delays[kick.node]) % 1.0 for phase, kick in zip(phases[:-1], kicks[:-1])])
    values = np.array([shift / kick.charge for shift, kick in zip(shifts[:-1], kicks[:-1])])
    coefficients = fit_isf(own, values)
    fitted = isf(coefficients, own)
    residual = float(np.sqrt(np.mean((fitted - values) ** 2) / np.mean(fitted ** 2)))
    phase = (phases[-1] - delays[kicks[-1].node]) % 1.0
    linearity = float(shifts[-1] / (kicks[-1].charge * isf(coefficients, phase)[0]))
    lines, drift = {}, 0.0
    before = None
    for line, when in steps.items():
        period = np.mean(np.diff(edges))
        if before is None:
            before = _periods(edges, when - CLEAN * period, when)
        after = _periods(edges, when + STRETCH / 2 * period, when + STRETCH * period)
        change = after.mean() - before.mean()
        lines[line] = float(change / (before.mean() * current))
        half = after.size // 2
        drift = max(drift, float(abs(after[half:].mean() - after[:half].mean()) / abs(change)))
        before = after
    return Sensitivity(coefficients, dict(delays), lines, residual, linearity, drift)


def _periods(edges, start, stop):
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise measure.MeasurementError(f"fewer than three edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return np.diff(inside)


def checked(sensitivity, linear=(0.8, 1.25), residual=0.25, drift=0.1):
    """The sensitivity, or an error when the kick run does not bear it out: a double kick far from twice the
    shift, kicks scattered far about the fit, or a line step still moving over its reading window."""
    if not linear[0] <= sensitivity.linearity <= linear[1]:
        raise measure.MeasurementError(f"the double kick gives {sensitivity.linearity:.3f} of the fitted shift")
    if not sensitivity.residual <= residual:
        raise measure.MeasurementError(f"the kicks scatter by {100 * sensitivity.residual:.1f}% about the fit")
    if not sensitivity.line_drift <= drift:
        raise measure.MeasurementError(f"a line's period moves by {100 * sensitivity.line_drift:.1f}% of its step "
                                       "over the reading window")
    return sensitivity


def weights(sensitivity, phase):
    """Sensitivity of each held node (s/C) at a phase of the ph0 cycle."""
    found = {node: float(isf(sensitivity.coefficients, phase - sensitivity.delays[node])[0]) for node in NODES}
    found.update(sensitivity.lines)
    return found


# noise runs

def npn_instances(text, body):
    """(flat path, enclosing subcircuit or None, instance name) of every npn13G2 of a deck body, names in lower
    case, subcircuits expanded from text."""
    cells = spice.subcircuits(text)
    found = []

    def walk(words, prefix, within):
        _, master = spice.instance_parts(words)
        path = prefix + words[0]
        if master.startswith("npn13g2"):
            found.append((path, within, words[0]))
        elif words[0].startswith("x") and master in cells:
            for child in cells[master][1]:
                walk(child, path + ".", master)

    for line in spice.logical_lines(body):
        if line[0].lower() == "x":
            walk(line.lower().split(), "", None)
    return found


def thermal_rises(instances, nodes):
    """Mean temperature rise (K) of each npn13G2 instance line, {(subcircuit, name): kelvin}, from the thermal
    nodes (PATH.t) of a running ring's state."""
    rises = {}
    for path, within, name in instances:
        if f"{path}.t" not in nodes:
            raise spice.SimulationError(f"the ring state has no thermal node for {path}")
        rises.setdefault((within, name), []).append(nodes[f"{path}.t"])
    return {key: float(np.mean(values)) for key, values in rises.items()}


def cooled(text, rises):
    """SPICE text with every npn13G2 line of rises given selft=0 and its mean rise as dtemp."""
    lines, within = [], None
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            within = words[1]
        elif words[:1] == [".ends"]:
            within = None
        elif words and (within, words[0]) in rises:
            line = f"{line} selft=0 dtemp={rises[(within, words[0])]:.4g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def noise_deck(circuit, runs):
    """A deck body that holds the stage nodes and bias lines with sources, sums their currents times the nodes'
    weights in a chain of current-controlled sources, and runs .noise at each bias point. runs is a list of
    ({node: volts}, {node: weight}), the first of which sets the operating values."""
    volts, weighting = runs[0]
    lines = [circuit, "* stage nodes and bias lines held, their weighted currents summed"]
    for index, node in enumerate(HELD):
        lines.append(f"vhold{index} xring.{node} 0 {volts[node]:.9g}")
        lower = f"sum{index - 1}" if index else "0"
        lines.append(f"hsense{index} sum{index} {lower} vhold{index} {weighting[node]:.9g}")
    commands = ["set filetype=ascii"]
    for point, (volts, weighting) in enumerate(runs):
        for index, node in enumerate(HELD):
            commands.append(f"alter vhold{index} dc = {volts[node]:.9g}")
            commands.append(f"alter @hsense{index}[gain] = {weighting[node]:.9g}")
        commands += [f"noise v(sum{len(HELD) - 1}) vtune {NOISE_SWEEP} 1", "setplot noise1", f"write ring_noise_{point}.raw",
                     "destroy all"]
    commands.append(f'echo "bias_points = {len(runs)}"')
    return "\n".join(lines) + "\n.control\n" + "\n".join(commands) + "\n.endc\n"


def capacitance_deck(circuit, points, frequency=CAPACITANCE_FREQUENCY):
    """A deck body that holds the stage nodes and bias lines at each of points ({node: volts}) and prints the
    capacitance of stage node K at point P as cap_P_K: the imaginary part of its own admittance over omega, with
    every other held node at AC ground.

    The stage nodes are held by the ports of an S-parameter analysis, so that a single operating point at each
    point gives the admittance of every node. A port's z0 of PORT_Z0 moves its node by microvolts.
    """
    lines = [circuit, "* stage nodes held by ports, bias lines by sources"]
    for index, node in enumerate(HELD):
        port = f" ac 1 portnum {index + 1} z0 {PORT_Z0:g}" if node in NODES else ""
        lines.append(f"vhold{index} xring.{node} 0 dc {points[0][node]:.9g}{port}")
    commands = []
    for point, volts in enumerate(points):
        commands += [f"alter vhold{index} dc = {volts[node]:.9g}" for index, node in enumerate(HELD)]
        commands.append(f"sp lin 1 {frequency:.9g} {frequency:.9g}")
        for index in range(len(NODES)):
            commands += [f"let cap = imag(y_{index + 1}_{index + 1}) / (2 * pi * {frequency:.9g})",
                         f'echo "cap_{point}_{index} = $&cap"']
        commands.append("destroy all")
    return "\n".join(lines) + "\n.control\n" + "\n".join(commands) + "\n.endc\n"


def capacitances_from(values, count):
    """{node: capacitance at each of count points} from the values that capacitance_deck prints."""
    found = {}
    for index, node in enumerate(NODES):
        try:
            row = np.array([values[f"cap_{point}_{index}"] for point in range(count)])
        except KeyError as missing:
            raise spice.SimulationError(f"the capacitance run printed no {missing.args[0]}") from None
        if not np.all(np.isfinite(row) & (row > 0)):
            raise measure.MeasurementError(f"node {node} reads a capacitance that is not positive")
        found[node] = row
    return found


def held_circuit(corner, code, volts, vmid, text, name):
    """The ring for small-signal runs at held bias points, from the state of the last ring run.

    Returns the corner with a cooled netlist, the cooled deck body with every node guessed at the last run's value
    (no analyses, vtune without an AC source), the SPICE levels to run it with, and the plain body for device names.
    Every npn13G2 runs at its running temperature without its self-heating node, because at 125 C and -40 C the
    operating point stops on a NaN in a self-heating node or fails from the kit's junction start voltages.
    """
    # Newton first from the last run's values, because gmin stepping alone lost a bias point at tt with the filtered
    # tail reference
    quiet = spice.RingRun(code, volts, 1, 1, "", kick=False, ladder=False, held=f"vvmid vmid 0 {vmid:.9g}",
                          locked=True, opiter=True)
    circuit = spice.ring_circuit(quiet)
    # the small-signal runs use the default solver, and a .save of node voltages leaves .noise nothing to save,
    # which ngspice reports as an iteration limit
    circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(".save")).replace(" klu", "")
    rises = thermal_rises(npn_instances(text, circuit), spice.parse_nodes((corner.folder / "ring_state.ic").read_text()))
    netlist = corner.folder / f"cells_{name}.spice"
    netlist.write_text(cooled(corner.netlist.read_text(), rises))
    # a failed operating point is run again with less folding, which must start from the cooled instances too
    unfolded = corner.unfolded
    if unfolded is not None:
        unfolded = corner.folder / f"cells_{name}_unfolded.spice"
        unfolded.write_text(cooled(corner.unfolded.read_text(), rises))
    level = corner.folder / f"ring_{name}_level.spice"
    level.write_text(cooled((spice.ROOT / "spice/ring.spice").read_text(), rises))
    guesses = "".join(line.replace(".ic ", ".nodeset ", 1) for line in running_state(corner, text).splitlines(True)
                      if not re.match(r"\.ic v\((xheld_|\S+\.t\))", line))
    held = dataclasses.replace(corner, netlist=netlist, unfolded=unfolded)
    return held, cooled(circuit, rises) + guesses, [str(level)], circuit


# device groups of the ring level

GROUPS = ("ring pairs", "ring loads", "tails", "ring_tune", "bias", "buffers", "supply switch")


def group_of(path, master, nodes):
    """The group of a ring-level device from its path, master and nodes, or None for the bench's own parts and the
    extraction's 1e15 Ohm resistors on floating nets."""
    stage = {f"xring.{node}" for node in NODES}
    if path.rpartition(".")[2].startswith("rfloat"):
        return None
    if path.startswith("xring.xcore."):
        if master.startswith("npn13g2"):
            return "tails" if nodes[1] in ("xring.vb_main", "xring.vb_interp") else "ring pairs"
        return "ring loads" if stage & set(nodes) else "tails"
    for prefix, group in (("xring.xtune.", "ring_tune"), ("xbias.", "bias"), ("xring.xph", "buffers"),
                          ("xring.xdiv", "buffers"), ("xring.xswitch.", "supply switch")):
        if path.startswith(prefix):
            return group
    return None


@dataclasses.dataclass
class RingNoise:
    """The ring's noise as the one-sided spectrum of the rate of its excess delay (1/Hz) by group, at frequencies."""
    period: float
    frequencies: np.ndarray
    rates: dict
    sensitivity: Sensitivity
    left_out: float
    bench: float
    seconds: float


def cycle_points(table, start, period, count=BIAS_POINTS):
    """Voltages of the held nodes at count evenly spaced phases of the ph0 cycle that begins at start."""
    times = start + np.arange(count) / count * period
    if times[-1] > table["time"][-1]:
        raise measure.MeasurementError("the run ends before the cycle of the bias points")
    return [{node: float(np.interp(when, table["time"], table[f"xring.{node}"])) for node in HELD} for when in times]


def running_state(corner, text, held=""):
    """.ic lines of the last ring run's state, as spice.ring_state gives them for a ring deck."""
    body = spice.ring_body(spice.RingRun(0, 0.6, 1, 1, "", ladder=False, held=held))
    return spice.ring_state(corner, spice.bench_devices(text, body), spice.idle_devices(text, body))


def ring_noise(corner, state, code, volts, vmid, period):
    """The ring at band code and vctrl volts, with vmid held on the preset's capacitors at vmid volts: its
    sensitivity from kicks, then .noise at the bias points of one cycle. period is a guess of the ring's period.
    locked is high in every run, as in lock, so that the tail reference filters are in."""
    probes = tuple(f"xring.{node}" for node in HELD)
    held = spice.held_vmid(corner.netlist.read_text(), vmid)
    seconds = 0.0

    # settling run from the operating point, so that the thermal nodes reach the running state
    setting = spice.RingRun(code, volts, period / SETTLE_STEPS, spice.KICK + SETTLE_CYCLES * period, state,
                            probes=probes, ladder=False, held=held, locked=True)
    table, spent = spice.ring_run(corner, setting)
    seconds += spent
    edges = spice.ring_edges(table, start=spice.KICK + 0.7 * SETTLE_CYCLES * period)
    if edges.size < 4:
        raise spice.SimulationError("the ring does not run in its settling run")
    period = float(np.mean(np.diff(edges[-4:])))
    delays = node_delays(table["time"], {node: table[f"xring.{node}"] for node in NODES}, edges)
    text = corner.netlist.read_text() + (spice.ROOT / "spice/ring.spice").read_text()

    # each stage node's capacitance over the last settled cycle, which sizes its kicks
    loaded, deck, levels, _ = held_circuit(corner, code, volts, vmid, text, "capacitance")
    values, _, spent = spice.run(loaded, "ring_capacitance",
                                 capacitance_deck(deck, cycle_points(table, edges[-2], period, CAPACITANCE_POINTS)),
                                 levels=levels)
    seconds += spent
    capacitances = capacitances_from(values, CAPACITANCE_POINTS)
    np.savetxt(corner.folder / "isf_capacitance.txt",
               np.column_stack([np.arange(CAPACITANCE_POINTS) / CAPACITANCE_POINTS, *capacitances.values()]),
               header="phase_cycles " + " ".join(f"{node}_f" for node in capacitances) + " (held stage nodes, "
               f"imaginary admittance over omega at {CAPACITANCE_FREQUENCY / 1e9:.1f} GHz)", comments="")

    # kick run from the settled state
    running = running_state(corner, text, held)
    free = "\n".join(line for line in held.splitlines() if not line.startswith(".ic"))
    first = edges[-1] - table["time"][-1] + period
    kicks = schedule(period, first, delays, capacitances)
    steps, stop = line_steps(kicks, period)
    setting = spice.RingRun(code, volts, period / STEPS, stop, running, kick=False, probes=probes, ladder=False,
                            held=free, locked=True)
    body = (spice.ring_circuit(setting) + kick_sources(kicks) + "\n" + step_sources(steps) + "\n.control\n"
            + spice.ring_commands(setting)
            + ".endc\n")
    for name in ("ring_waves.txt", "ring_state.ic"):
        (corner.folder / name).unlink(missing_ok=True)
    values, _, spent = spice.run(corner, "ring_kicks", body, levels=spice.RING_LEVELS)
    spice.record_run(corner, setting, values, spent, " kicks")
    seconds += spent
    table = spice.ring_waves(corner, setting)
    edges = spice.ring_edges(table)
    phases, shifts = kick_shifts(edges[edges < min(steps.values())], kicks)
    sensitivity = checked(sensitivities(kicks, phases, shifts, delays, edges, steps))
    own = [(phase - delays.get(kick.node, 0.0)) % 1.0 for phase, kick in zip(phases, kicks)]
    np.savetxt(corner.folder / "isf_kicks.txt", np.column_stack([phases, own, [kick.charge for kick in kicks],
                                                                 shifts]),
               header="phase_cycles own_phase_cycles charge_c shift_s (ring kick run, " + ", ".join(
                   f"{kick.node}" for kick in kicks) + ")", comments="")

    # .noise at the bias points of the first clean cycle, vmid from a source at the same level and vtune the input
    points = cycle_points(table, edges[0], period)
    runs = [(volts_at, weights(sensitivity, index / BIAS_POINTS)) for index, volts_at in enumerate(points)]
    loaded, deck, levels, circuit = held_circuit(corner, code, volts, vmid, text, "noise")
    source = f"vtune tune 0 {volts:.6g}"
    if source not in deck:
        raise spice.SimulationError("the noise deck has no vtune source to take as its input")
    deck = deck.replace(source, f"vtune tune 0 dc {volts:.6g} ac 1")
    for index in range(BIAS_POINTS):
        (corner.folder / f"ring_noise_{index}.raw").unlink(missing_ok=True)
    _, _, spent = spice.run(loaded, "ring_noise", noise_deck(deck, runs), levels=levels)
    seconds += spent

    return _grouped(corner, text, circuit, period, sensitivity, seconds)


def cyclostationary(frequencies, points):
    """Each device's rate spectrum from its spectra at the bias points ([{device: density}], one a point): the mean
    over the points, with the slow part F / f of each point replaced by the square of the mean root of F over the
    points, which bounds the slow part that survives the cycle."""
    rates = {}
    for path in points[0]:
        spectra = np.array([point[path] for point in points])
        if not np.any(spectra > 0):
            rates[path] = np.zeros_like(frequencies)
            continue
        # a device that is silent at some points still needs a positive spectrum to fit
        floor = np.maximum(spectra, 1e-12 * spectra.max())
        slow = np.array([sources.flicker_fit(frequencies, spectrum, FIT_BAND)[1] for spectrum in floor])
        rate = spectra.mean(axis=0) + (np.mean(np.sqrt(slow)) ** 2 - slow.mean()) / frequencies
        rates[path] = np.clip(rate, 0, None)
    return rates


def _grouped(corner, text, circuit, period, sensitivity, seconds):
    """The noise runs' device spectra summed by group and averaged over the bias points.

    The average over the bias points is the cyclostationary sum for noise that is white up to the harmonics of
    the ring, and exact for noise entering the held bias lines, whose weight does not change over the cycle. A
    device's slow part F / f (fitted at each point) is counted as the square of its mean root over the points, an
    upper bound, because .noise gives magnitudes and the sign of a device's slow noise in the weighted sum, which
    would let the points cancel, is unknown."""
    devices = {}
    for line in spice.logical_lines(circuit):
        if line[0].lower() == "x":
            for path, master, nodes in spice.leaf_devices(text, line):
                devices[path] = group_of(path, master, nodes)

    def owner(path):
        found = path
        while found not in devices and "." in found:
            found = found.rpartition(".")[0]
        if found not in devices:
            raise spice.SimulationError(f"noise from {path}, which is no device of the ring deck")
        return found

    points, frequencies, left_out, bench = [], None, 0.0, 0.0
    for index in range(BIAS_POINTS):
        found, names, values = sources.noise_plot(corner.folder / f"ring_noise_{index}.raw")
        if frequencies is None:
            frequencies = found
        elif found.shape != frequencies.shape or not np.allclose(found, frequencies):
            raise spice.SimulationError("the bias points' noise runs have different frequencies")
        every = sources.device_densities(names, values)
        sums = {device.partition(".")[2]: density for device, density in sources.physical(every).items()}
        everything = sum(sums.values())
        left_out = max(left_out, float(np.max(1 - everything / sum(every.values()))))
        kept = {}
        for path, density in sums.items():
            if devices[owner(path)] is None:
                bench = max(bench, float(np.max(density / everything)))
            else:
                kept[path] = density
        points.append(kept)
    rates = {group: np.zeros_like(frequencies) for group in GROUPS}
    for path, rate in cyclostationary(frequencies, points).items():
        rates[devices[owner(path)]] += rate
    return RingNoise(period, frequencies, rates, sensitivity, left_out, bench, seconds)
