"""Starting state for decks that hold npn13G2 circuits.

ngspice starts every VBIC junction from a voltage computed with the saturation current at TNOM, so away from 27 C
the first Newton iterate of a whole ring deck can drive a self-heating node to NaN, and gmin or source stepping
restart from the same guess. The bias cell alone converges from 27 C along a temperature continuation. Its core
nodes, given to a bench as .ic lines, carry the bench's operating point through; the .ic lines hold only during
that operating point, and a transient without uic then runs free.
"""

import math

from rovphase import spice

INSTANCE = "xbias"
# the perturbation run draws this from vbn; nodes that move by more than MOVED follow the bench's load
LOAD = 200e-6
MOVED = 1e-3
FEWEST = 10



def continuation(temp):
    """The DC analysis that reaches temp from 27 C in steps of about 7 degrees."""
    if not math.isfinite(temp) or not -60 <= temp <= 200:
        raise spice.SimulationError(f"no continuation to {temp} C")
    steps = max(1, math.ceil(abs(temp - 27) / 7))
    return f"dc temp 27 {temp:g} {(temp - 27) / steps if temp != 27 else 1:.6g}"


def prep_body(temp, vcc=None):
    """The bias cell alone on DC supplies, solved without and with a load on vbn, at the corner's vcc or at vcc."""
    analysis = continuation(temp)
    supplies = spice.BIAS if vcc is None else spice.BIAS.replace("vvcc vcc 0 {vcc}", f"vvcc vcc 0 {vcc:.6g}")
    return f"""
{supplies}
iload vbn 0 0

.control
{analysis}
wrnodev bias_free.ic
let vbn_highest = vecmax(v(vbn))
echo "vbn_highest = $&vbn_highest"
alter iload dc = {LOAD:g}
{analysis}
wrnodev bias_loaded.ic
.endc
"""


def cell_devices(netlist, cell="bias"):
    """{instance: subcircuit or model} of one cell of a SPICE netlist, names in lower case."""
    lines = spice.logical_lines(netlist)
    devices, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            continue
        if words[0] == ".ends":
            if inside:
                return devices
            continue
        if inside and words[0][0] in "xmqrcd":
            devices[words[0]] = spice.instance_master(words)
    raise spice.SimulationError(f"the netlist has no complete subcircuit {cell}")


def core_lines(free, loaded, devices, prefix=INSTANCE):
    """The .ic lines of the bias core: nodes of the bias instance that the load on vbn leaves in place.

    Inner nodes are kept only for npn13G2 devices (a resistor's thermal node has no diagonal under KLU), and a
    device that has one moved inner node loses them all.
    """
    if set(free) != set(loaded):
        raise spice.SimulationError("the two bias solutions hold different nodes")
    head = INSTANCE + "."
    kept, dropped = {}, set()
    for node, value in free.items():
        if not node.startswith(head):
            continue
        path = node[len(head):].split(".")
        if len(path) > 2:
            continue
        owner = path[0] if len(path) == 2 else None
        if owner is not None and not devices.get(owner, "").startswith("npn"):
            continue
        if abs(loaded[node] - value) > MOVED:
            if owner is not None:
                dropped.add(owner)
            continue
        kept[node] = (owner, value)
    lines = [f".ic v({prefix}.{node[len(head):]}) = {value:.6g}" for node, (owner, value) in kept.items()
             if owner not in dropped]
    if len(lines) < FEWEST:
        raise spice.SimulationError(f"only {len(lines)} bias nodes stay in place under load")
    return "\n".join(lines) + "\n"


def bias_state(corner, instance=INSTANCE, temp=None, vcc=None):
    """.ic lines that start a bench's bias instance at the corner's bias operating point, or at that of another
    vcc.

    The bench must place its bias instance (named instance, for example xbias or xcore.xbias) on the same
    supplies, and run tran without uic. Under mismatch the values are the sample's own only when the bias is the
    deck's first instance, as in the prep.
    """
    for name in ("bias_free.ic", "bias_loaded.ic"):
        (corner.folder / name).unlink(missing_ok=True)
    spice.run(corner, "bias_prep", prep_body(corner.temp if temp is None else temp, vcc), levels=[])
    solutions = []
    for name in ("bias_free.ic", "bias_loaded.ic"):
        path = corner.folder / name
        if not path.is_file():
            raise spice.SimulationError(f"the bias prep wrote no {name}")
        solutions.append(spice.parse_nodes(path.read_text(errors="replace")))
    if not 0.3 < solutions[0].get("vbn", 0) < 2:
        raise spice.SimulationError(f"the bias prep left vbn at {solutions[0].get('vbn')} V")
    devices = cell_devices(corner.netlist.read_text(errors="replace"))
    return core_lines(*solutions, devices, prefix=instance)


def for_instance(state, instance):
    """The bias core's .ic lines of the prep's instance, moved to another instance path of the same corner."""
    head = f".ic v({INSTANCE}."
    lines = state.splitlines()
    if not lines or not all(line.startswith(head) for line in lines):
        raise spice.SimulationError(f"the bias state holds a line outside {INSTANCE}")
    return "\n".join(f".ic v({instance}." + line[len(head):] for line in lines) + "\n"
