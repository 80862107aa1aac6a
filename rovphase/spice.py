"""Deck writer and ngspice runner for the loop benches."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rovphase import measure

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/ring.spice", "spice/divider.spice", "spice/pll_core.spice"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"^Warning: (upper|lower) limit|IC on non-existent node|KLU mode cannot create a new element", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    vcc: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    unfolded: Path = None

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            corner = cls(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_VCC"]),
                         float(environ["SIGNOFF_TEMP"]), Path(environ["SIGNOFF_DIR"]),
                         Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]))
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set") from None
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return fold_corner(corner)


# shorted dummies and parallel npn13G2 instances
# A dummy with every terminal on one net carries no current, so it is left out. Without mismatch, identical
# instances on the same nets behave as one device with m, which ngspice evaluates once. A sample's instances differ
# in area, so a header with the kit's mismatch libraries keeps every instance.
FOLDED_MASTERS = ("npn13g2", "npn13g2l", "npn13g2v")
# only the ring's arrays: a folded device starts ngspice's junction guess at another voltage, and the bias cell's
# core device, folded, lost its first operating point at ff
FOLDED_CELLS = ("ring_core", "phase_buffer")
MISMATCH_LIBRARY = re.compile(r"(?im)^\s*\.lib\s+\S+\s+\S*mismatch\s*$")


def has_mismatch(header_text):
    return bool(MISMATCH_LIBRARY.search(header_text))


def fold_parallel(text, fold=True, cells=FOLDED_CELLS):
    """SPICE text with each set of npn13G2 instances of the given subcircuits that share nets and parameters as one
    instance with m set to their count, and without the instances of any subcircuit whose terminals share one net.
    With fold false, only the shorted instances are left out. Comments and continuations are folded into logical
    lines."""
    out, groups = [], {}
    folding = False

    def flush():
        for first, count in groups.values():
            out.append(" ".join(first + ([f"m={count}"] if count > 1 else [])))
        groups.clear()

    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            folding = fold and len(words) > 1 and words[1].lower() in cells
        elif head.startswith(".ends"):
            flush()
            inside = False
        elif inside and head.startswith("x"):
            nodes, master = instance_parts(words)
            parameters = words[len(nodes) + 2:]
            if master.lower() in FOLDED_MASTERS and len({node.lower() for node in nodes}) == 1:
                continue
            if folding and master.lower() in FOLDED_MASTERS and not any(word.lower().startswith("m=") for word in parameters):
                key = (tuple(node.lower() for node in nodes), master.lower(), tuple(word.lower() for word in parameters))
                first, count = groups.get(key, (words, 0))
                groups[key] = (first, count + 1)
                continue
        out.append(line)
    if inside:
        raise SimulationError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def fold_corner(corner):
    """The corner with its cells' shorted npn13G2 instances left out and their parallel instances folded, unless its
    header holds mismatch libraries, which keep every instance that carries current, or ROVPHASE_KEEP_INSTANCES is
    set (the mismatch budget perturbs one instance at a time)."""
    fold = not has_mismatch(corner.header.read_text(errors="replace")) and not os.environ.get("ROVPHASE_KEEP_INSTANCES")
    folded = corner.folder / "cells_folded.spice"
    folded.write_text(fold_parallel(corner.netlist.read_text(errors="replace"), fold))
    return dataclasses.replace(corner, netlist=folded, unfolded=corner.netlist if fold else None)


# a run whose time step collapses with one folding is run again with less of it, down to the instances as drawn
FALLBACK_CELLS = [("ring_core",), ()]
OPERATING_POINT_FAILED = re.compile(r"Timestep too small|operating point could not be simulated", re.I)


def with_less_folding(corner):
    """The corners to try after a failed operating point of this one: ring_core folded alone, then nothing folded,
    each only where it folds less than this corner does."""
    if corner.unfolded is None:
        return []
    text = corner.unfolded.read_text(errors="replace")
    tried = corner.netlist.read_text(errors="replace")
    tries = []
    for index, cells in enumerate(FALLBACK_CELLS):
        netlist = corner.folder / f"cells_folded_{index + 1}.spice"
        folded = fold_parallel(text, bool(cells), cells) if cells else text
        if folded == tried:
            continue
        netlist.write_text(folded)
        tries.append(dataclasses.replace(corner, netlist=netlist, unfolded=None))
    return tries


def core_folded(corner):
    """The corner with only ring_core's parallel instances folded, for decks of the whole core: on them the phase
    buffers folded as well lost the operating point or the time step at some corners, and a lost attempt costs up to a
    whole run. A corner that keeps every instance is returned as it is."""
    if corner.unfolded is None:
        return corner
    netlist = corner.folder / "cells_folded_core.spice"
    netlist.write_text(fold_parallel(corner.unfolded.read_text(errors="replace"), True, FALLBACK_CELLS[0]))
    return dataclasses.replace(corner, netlist=netlist)


def kit_cells(names):
    """The kit's standard-cell subcircuits of these names, as text."""
    text = Path(os.environ["PDK_ROOT"], STDCELLS).read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)}\s.*?^\.ends\b", text)
        if not match:
            raise SimulationError(f"the kit has no standard cell {name}")
        found.append(match[0])
    return "\n".join(found)


def schematic_cells(names, folder=ROOT / "build/spice"):
    """Subcircuits of xschem netlists in folder, with the kit's standard cells they use, as SPICE text."""
    parts, kit = [], set()
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} does not exist (make netlists)")
        lines = path.read_text().splitlines()
        heads = [index for index, line in enumerate(lines) if line.startswith(f"**.subckt {name} ")]
        ends = [index for index, line in enumerate(lines) if line.strip() == "**.ends"]
        if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
            raise SimulationError(f"{path} holds no single subcircuit {name}")
        body = [line for line in lines[heads[0] + 1:ends[0]] if line.strip() and not line.startswith("*")]
        kit.update(instance_master(line.lower().split()) for line in body
                   if line[0] in "xX" and instance_master(line.lower().split()).startswith("sg13g2_"))
        parts += [".subckt " + lines[heads[0]][len("**.subckt "):], *body, f".ends {name}"]
    if kit:
        parts.append(kit_cells(sorted(kit)))
    return "\n".join(parts) + "\n"


def write_deck(corner, name, body, levels=LEVELS, kit=()):
    """Header, cells, the project's SPICE levels and the body, as NAME.sp in the corner's folder."""
    parts = [f"{name} at {corner.name}", corner.header.read_text(), corner.netlist.read_text()]
    parts += [(ROOT / level).read_text() for level in levels]
    if kit:
        parts.append(kit_cells(kit))
    parts += [body, ".end", ""]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(parts))
    return deck


def check_log(text, name="ngspice"):
    """Values printed as 'name = number'. Raises on any error or failed measure."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if errors:
        raise SimulationError(f"{name}: {errors[0][:200]}")
    failed = [first or second for first, second in FAILED_MEASURE.findall(text)]
    failed += re.findall(r"(?m)^(\w+) *= +failed *$", text)
    if failed:
        raise SimulationError(f"{name}: measure {failed[0]} failed")
    if "ngspice" not in text.lower() and not VALUE.search(text):
        raise SimulationError(f"{name}: the log holds no ngspice output")
    return {key.lower(): float(value) for key, value in VALUE.findall(text)}


def run(corner, name, body, levels=LEVELS, kit=()):
    """Write and run a deck with one thread. Returns (values, log path, CPU seconds of this ngspice process).

    When the operating point fails or the time step collapses on a netlist with folded instances, the same deck
    runs again with less folding, which starts ngspice's junction guesses elsewhere and changes its time steps. The
    CPU seconds are those of every attempt."""
    spent, attempts = 0.0, [corner]
    while attempts:
        attempt = attempts.pop(0)
        try:
            values, log, seconds = run_once(attempt, name, body, levels, kit)
            return values, log, spent + seconds
        except SimulationError as failure:
            spent += getattr(failure, "seconds", 0.0)
            log = corner.folder / f"{name}.log"
            if attempt is corner:
                attempts = with_less_folding(corner)
            if not attempts or not (log.is_file() and OPERATING_POINT_FAILED.search(log.read_text(errors="replace"))):
                raise
            print(f"{name}: the simulation failed with {attempt.netlist.name}, run again with "
                  f"{attempts[0].netlist.name}", file=sys.stderr)


def run_once(corner, name, body, levels=LEVELS, kit=()):
    deck = write_deck(corner, name, body, levels, kit)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # ngspice buffers what it prints but not its notes and warnings, so the two streams go to separate files, and a
    # note can no longer land inside a printed value's line; the log holds the notes after the output
    notes = deck.with_suffix(".notes")
    with open(log, "w") as out, open(notes, "w") as aside:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out, stderr=aside,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with open(log, "a") as out:
        out.write(notes.read_text(errors="replace"))
    notes.unlink()
    text = log.read_text(errors="replace")
    try:
        if process.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {process.returncode}, see {log}")
        return check_log(text, name), log, seconds
    except SimulationError as failure:
        failure.seconds = seconds
        raise


NODE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.I)


def parse_nodes(text):
    """Node voltages of a wrnodev file as {node: volts}. Refuses garbled, repeated or non-finite entries."""
    nodes = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise SimulationError(f"not a node voltage: {line[:80]}")
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{name} has no value: {match[2]}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {match[2]}")
        if name in nodes:
            raise SimulationError(f"{name} is given twice")
        nodes[name] = value
    if not nodes:
        raise SimulationError("no node voltages")
    return nodes


def read_table(path, names):
    """Columns of a wrdata file as {name: array}; wrdata writes a time column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(names)}")
    table = {"time": data[:, 0]}
    table.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return table


def logical_lines(text):
    """Lines of SPICE text with continuations joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def instance_parts(words):
    """(nodes, master) of an instance line split into words: the master is the last word before the parameters."""
    end = len(words)
    for index, word in enumerate(words):
        if "=" in word or (index + 1 < len(words) and words[index + 1].startswith("=")):
            end = index
            break
    if end < 2:
        raise SimulationError(f"instance {words[0]} names no subcircuit or model")
    return words[1:end - 1], words[end - 1]


def instance_master(words):
    """Subcircuit or model name of an instance line split into words."""
    return instance_parts(words)[1]


def subcircuits(text):
    """{name: (ports, instance lines split into words)} of every subcircuit in SPICE text, in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and words[0][0] in "xmqrcdlvie":
            current[2].append(words)
    return found


def leaf_devices(text, instance_line):
    """Every device under one instance, as (path, master, nodes) with ngspice's flat names."""
    cells = subcircuits(text)
    found = []

    def expand(words, prefix, net):
        names, master = instance_parts(words)
        path = prefix + words[0]
        nodes = [net(word) for word in names]
        if words[0].startswith("x") and master in cells:
            ports, body = cells[master]
            if len(ports) != len(nodes):
                raise SimulationError(f"{path} gives {len(nodes)} nodes to {master}, which has {len(ports)}")
            outer = dict(zip(ports, nodes))
            for child in body:
                expand(child, path + ".", lambda name, outer=outer, path=path: outer.get(name, "0" if name == "0"
                                                                                         else f"{path}.{name}"))
        else:
            found.append((path, master, nodes))

    expand(instance_line.lower().split(), "", lambda name: name)
    return found


def npn_pairs(text, instance_line):
    """Distinct (collector, emitter) node pairs of the npn13G2 devices under one instance, with a device's path."""
    pairs = {}
    for path, master, nodes in leaf_devices(text, instance_line):
        if master.startswith("npn13g2"):
            pairs.setdefault((nodes[0], nodes[2]), path)
    if not pairs:
        raise SimulationError("no npn13G2 under " + instance_line.split()[0])
    return pairs


def cpu_seconds():
    """CPU time of this process and its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# the bias cell on DC supplies with its reference outputs shorted to vdd, first in every deck that takes the bias
# prep's .ic lines, because mismatch is drawn in instance order
BIAS = """xbias vcc vdd 0 en vbn icp_ref icmp_ref bias
vicp vdd icp_ref 0
vicmp vdd icmp_ref 0
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}"""
PHASES = [f"ph_p{k}" for k in range(8)] + [f"ph_n{k}" for k in range(8)]
RING = "xring vcc vdd 0 vbn en locked band0 band1 band2 band3 vctrl vmid " + " ".join(PHASES) + " divp divn ring"
RING_LEVELS = ["spice/ring.spice"]
KICK = 0.1e-9
LOWEST, HIGHEST = 0.5e9, 10e9


@dataclasses.dataclass
class RingRun:
    """One transient of the ring bench. start holds .ic lines; with kick False the ring must already be running.

    vmid comes from filter_preset, whose comparator current the bias instance also gives, with the hold gate open.
    With ladder False, an rppd divider of vdd makes vmid instead, at two thirds of the CPU time of a run. With held
    (from held_vmid), vmid sits on the preset's own capacitors instead, charged at the operating point to the vmid of
    a ladder run. With supply set, vdd and the band bits move to that level, and with rail set, vcc.

    The operating point goes straight to gmin stepping. With opiter it first tries Newton from the junctions'
    starting voltages, as ngspice does by default, which on these decks fails within its 100 iterations and leaves
    the same gmin stepping to find the same solution.
    """
    code: int
    tune: float
    step: float
    stop: float
    start: str
    temp: float = None
    kick: bool = True
    probes: tuple = ()
    supply: float = None
    rail: float = None
    ladder: bool = True
    opiter: bool = False
    held: str = ""
    klu: bool = True
    locked: bool = False


def on_preset(setting):
    return setting.ladder and not setting.held


def vmid_source(setting):
    if setting.held:
        return setting.held
    if not setting.ladder:
        return """xrmidh vdd vmid 0 rppd w=1e-6 l=46e-6 b=0 m=1
xrmidl vmid 0 0 rppd w=1e-6 l=46e-6 b=0 m=1"""
    return "xpreset vdd 0 icmp_ref 0 0 0 0 vdd vctrl vmid cmp_out filter_preset"


def ring_probes(setting):
    return list(dict.fromkeys([*PHASES, *setting.probes]))


def ring_circuit(setting):
    """The ring with its tuning, phase and divider buffers, sampler loads and divider input, without analyses."""
    bias = BIAS.replace("vicmp vdd icmp_ref 0\n", "") if on_preset(setting) else BIAS
    bits = "\n".join(f"vb{bit} band{bit} 0 {{vdd * {setting.code >> bit & 1}}}" for bit in range(4))
    bits += f"\nvlocked locked 0 {{vdd * {int(setting.locked)}}}"
    loads = "\n".join(f"xload_{name[3:]} {name} 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1" for name in PHASES)
    kick = "ikick xring.s1p 0 pulse(0 300u 0.1n 20p 20p 100p 1)" if setting.kick else ""
    options = "rshunt=1e10" + (" klu" if setting.klu else "") + ("" if setting.opiter else " noopiter")
    return f"""
* the bias comes first, as in the bias prep, so that both draw the same mismatch
{bias}

* band code and lock state
{bits}

* vctrl through a filter-like source impedance
vtune tune 0 {setting.tune:.6g}
xrtune tune vctrl 0 rppd w=2e-6 l=61e-6 b=0 m=1
xctune vctrl 0 cap_cmim w=31e-6 l=31e-6 m=1
{vmid_source(setting)}

{RING}

* sampler loads
{loads}

* divider clock input, emitter followers on unit sinks
xqfp vcc divp dfp 0 npn13G2 Nx=1
xqsp dfp vbn dsp 0 npn13G2 Nx=1
xrsp dsp 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1
xqfn vcc divn dfn 0 npn13G2 Nx=1
xqsn dfn vbn dsn 0 npn13G2 Nx=1
xrsn dsn 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1

{kick}
.option {options}
{setting.start}
.save {" ".join(f"v({node})" for node in ring_probes(setting))}
"""


def ring_commands(setting):
    """The analysis of one run and what it writes: waveforms, the final state and the point count."""
    return f"""tran {setting.step:.4g} {setting.stop:.6g} 0 {setting.step:.4g}
wrdata ring_waves.txt {" ".join(f"v({node})" for node in ring_probes(setting))}
wrnodev ring_state.ic
let points = length(time)
echo "points = $&points"
"""


def ring_body(setting):
    """One run as a batch deck body."""
    temp = "" if setting.temp is None else f"option temp = {setting.temp:g}\n"
    # a supply run moves every source that follows vdd, the band bits included, without a costly reset
    moved = ["vvdd", "ven", *(f"vb{bit}" for bit in range(4) if setting.code >> bit & 1),
             *(["vlocked"] if setting.locked else [])]
    supply = "" if setting.supply is None else "".join(f"alter {name} dc = {setting.supply:.6g}\n" for name in moved)
    supply += "" if setting.rail is None else f"alter vvcc dc = {setting.rail:.6g}\n"
    return f"{ring_circuit(setting)}.control\n{supply}{temp}{ring_commands(setting)}.endc\n"


def held_vmid(netlist, volts):
    """vmid held on the capacitors that filter_preset puts between vmid and vss, charged to volts at the operating
    point, as deck lines.

    With the hold gate open the preset leaves vmid on those capacitors, so a ring run sees the same vmid without the
    preset's devices, which cost a third of each transient.
    """
    if not (math.isfinite(volts) and 0.2 < volts < 1.0):
        raise SimulationError(f"vmid of {volts} V is not a preset level")
    cells = subcircuits(netlist)
    if "filter_preset" not in cells:
        raise SimulationError("the netlist has no filter_preset")
    _, body = cells["filter_preset"]
    lines = []
    for words in body:
        names, master = instance_parts(words)
        if master in ("cap_cmim", "cparasitic") and sorted(names) == ["vmid", "vss"]:
            lines.append(" ".join([f"xheld_{words[0]}", "vmid", "0", master, *words[len(names) + 2:]]))
    if not any(" cap_cmim " in line for line in lines):
        raise SimulationError("filter_preset has no capacitor between vmid and vss")
    return "\n".join(["* vmid as filter_preset holds it", *lines, f".ic v(vmid) = {volts:.10g}"])


def record_run(corner, setting, values, seconds, how=""):
    with open(corner.folder / "ring_runs.txt", "a") as record:
        record.write(f"band {setting.code} vctrl {setting.tune:.4f} temp {setting.temp} step {setting.step:.3e} "
                     f"stop {setting.stop:.3e} points {values.get('points', 0):.0f} cpu {seconds:.2f}{how}\n")


def ring_waves(corner, setting):
    nodes = ring_probes(setting)
    table = read_table(corner.folder / "ring_waves.txt", nodes)
    for node in nodes:
        if not np.all(np.isfinite(table[node])):
            raise SimulationError(f"v({node}) is not finite in the ring run at band {setting.code}, vctrl {setting.tune} V")
    return table


def ring_run(corner, setting):
    """Run one ring transient. Returns its waveforms {node: array} with 'time', and the CPU seconds."""
    for name in ("ring_waves.txt", "ring_state.ic"):
        (corner.folder / name).unlink(missing_ok=True)
    values, _, seconds = run(corner, "ring", ring_body(setting), levels=RING_LEVELS)
    record_run(corner, setting, values, seconds)
    return ring_waves(corner, setting), seconds


def process_seconds(pid):
    """User and system CPU seconds of a running process, from /proc."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()
    except OSError:
        raise SimulationError(f"no CPU time for process {pid}") from None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Session:
    """ngspice reading commands from a pipe, on one deck that it parses once.

    Each command's output runs up to an echoed marker and is checked as a log; the CPU seconds of the process over
    the command come from /proc. The output of the whole session goes to NAME.log.
    """

    def __init__(self, folder, name, text):
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(text)
        self.name, self.log_path, self.count = name, deck.with_suffix(".log"), 0
        self.log = open(self.log_path, "w")
        # ngspice writes its command history to HOME when it reads a pipe, so HOME is the run folder, and the
        # start-up file is still looked up where it would have been
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(Path(folder).resolve()))
        if "HOME" in os.environ:
            environment.setdefault("SPICE_USERINIT_DIR", os.environ["HOME"])
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
        try:
            self.command("")
        except SimulationError:
            self.close()
            raise

    def command(self, text):
        """Run some lines of commands. Returns the values they printed and the CPU seconds they took."""
        if self.process.poll() is not None:
            raise SimulationError(f"{self.name}: ngspice has ended, see {self.log_path}")
        self.count += 1
        marker = f"@@{self.count}@@"
        before = process_seconds(self.process.pid)
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice has ended, see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationError(f"{self.name}: ngspice ended in the middle of a command, see {self.log_path}")
        seconds = process_seconds(self.process.pid) - before
        return check_log("".join(lines), self.name), seconds

    def close(self, quiet=False):
        """Quit ngspice and wait for it. Raises when it exits with an error, unless quiet, which stops it at once."""
        if self.process.poll() is None:
            if quiet:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except BrokenPipeError:
                    pass
        status = self.process.wait()
        for stream in (self.process.stdin, self.process.stdout, self.log):
            try:
                stream.close()
            except BrokenPipeError:
                pass
        if status != 0 and not quiet:
            raise SimulationError(f"{self.name}: ngspice exited with {status}, see {self.log_path}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(quiet=kind is not None)


class RingSession:
    """Ring runs that share one ngspice process and one parse of the deck.

    Every run alters the band bits, vtune and the supplies and starts its own transient from its own operating point,
    so it gives what ring_run gives for the same setting. A run whose simulation fails is run again alone, with the
    operating point searched as ngspice does by default, first on ngspice's sparse solver and then on KLU.
    """

    def __init__(self, corner, start, temp=None, probes=(), ladder=True, held=""):
        self.corner = corner
        self.shape = RingRun(0, 0.6, 1, 1, start, temp=temp, probes=tuple(probes), ladder=ladder, held=held)
        self.session = None

    def open(self):
        # one deck and log a vmid source, so that a ladder session and a held one can be open together
        name = "ring_" + ("held" if self.shape.held else "ladder" if self.shape.ladder else "divider")
        text = write_deck(self.corner, name, ring_circuit(self.shape), levels=RING_LEVELS).read_text()
        self.session = Session(self.corner.folder, name, text)
        if self.shape.temp is not None:
            self.session.command(f"option temp = {self.shape.temp:g}")

    def run(self, setting):
        """Run one setting. Returns its waveforms {node: array} with 'time', and the CPU seconds."""
        shape = dataclasses.replace(setting, code=0, tune=0.6, step=1, stop=1, supply=None, rail=None,
                                    probes=tuple(setting.probes))
        if shape != self.shape:
            raise SimulationError("a run differs from its session in start, temperature, probes, vmid or kick")
        for name in ("ring_waves.txt", "ring_state.ic"):
            (self.corner.folder / name).unlink(missing_ok=True)
        supply = self.corner.vdd if setting.supply is None else setting.supply
        rail = self.corner.vcc if setting.rail is None else setting.rail
        alters = [f"alter vvdd dc = {supply:.6g}", f"alter ven dc = {supply:.6g}", f"alter vvcc dc = {rail:.6g}",
                  f"alter vtune dc = {setting.tune:.6g}"]
        alters += [f"alter vb{bit} dc = {supply * (setting.code >> bit & 1):.6g}" for bit in range(4)]
        try:
            if self.session is None:
                self.open()
            values, seconds = self.session.command("\n".join(alters) + "\n" + ring_commands(setting) + "destroy all")
        except SimulationError as failure:
            self.close(quiet=True)
            with open(self.corner.folder / "ring_runs.txt", "a") as record:
                record.write(f"session run failed ({failure}), run again alone\n")
            # KLU and ngspice's own sparse solver reach the same operating point where both converge, and at ff and
            # 27 C one ring deck's operating point failed with KLU alone on every folding
            try:
                return ring_run(self.corner, dataclasses.replace(setting, opiter=True, klu=False))
            except SimulationError as again:
                with open(self.corner.folder / "ring_runs.txt", "a") as record:
                    record.write(f"alone run on the sparse solver failed ({again}), run again with KLU\n")
                return ring_run(self.corner, dataclasses.replace(setting, opiter=True))
        record_run(self.corner, setting, values, seconds, " session")
        return ring_waves(self.corner, setting), seconds

    def vmid(self):
        """vmid at the operating point of this session's ladder deck, at the corner's supply."""
        if not on_preset(self.shape) or "vmid" not in self.shape.probes:
            raise SimulationError("vmid comes from a session on the ladder that records v(vmid)")
        if self.session is None:
            self.open()
        alters = [f"alter vvdd dc = {self.corner.vdd:.6g}", f"alter ven dc = {self.corner.vdd:.6g}"]
        alters += [f"alter vb{bit} dc = 0" for bit in range(4)]
        values, _ = self.session.command("\n".join(alters) + "\ntran 1e-12 2e-12 0 1e-12\nlet vmid_op = v(vmid)[0]\n"
                                         "print vmid_op\ndestroy all")
        if "vmid_op" not in values:
            raise SimulationError("the ladder run printed no vmid")
        return values["vmid_op"]

    def close(self, quiet=False):
        session, self.session = self.session, None
        if session is not None:
            session.close(quiet)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(quiet=kind is not None)


def ring_state(corner, devices, idle=()):
    """.ic lines of every node of the last ring run, less the inner nodes of resistors (no diagonal under KLU) and
    of the idle devices.

    Idle devices have every terminal on one node (the core's dummies). Their inner nodes are left to the operating
    point, which holds them at zero, because clamped they push that operating point into gmin stepping at about 20 ms
    an iteration. The npn13G2 substrate nodes (s1, behind 300 to 400 Ohm and about 20 fF) are left to it too: they
    settle within 10 ps, and ngspice clears a matrix row over every node for each .ic line at each iteration of the
    operating point, so each line costs time.
    """
    path = corner.folder / "ring_state.ic"
    if not path.is_file():
        raise SimulationError("the ring run wrote no state")
    resistors = {device for device, master in devices.items() if master.startswith(("rppd", "rsil", "rhigh"))}
    left = resistors | set(idle)
    npn = {device for device, master in devices.items() if master.startswith("npn13g2")}
    nodes = parse_nodes(path.read_text(errors="replace"))

    instances = {path.rsplit(".", depth)[0] for path in devices for depth in range(1, path.count(".") + 1)}

    def kept(node):
        parent, _, leaf = node.rpartition(".")
        if parent in left or (leaf == "s1" and parent in npn):
            return False
        # a run that fell back to unfolded instances leaves the npn13G2 inner nodes of instances that this netlist
        # folds; any other unknown node stays, so that ngspice refuses a state from another netlist
        folded_away = (leaf in ("t", "s1") and parent not in devices and parent not in instances
                       and parent.rpartition(".")[0] in instances)
        return not folded_away

    return "".join(f".ic v({node}) = {value:.10g}\n" for node, value in nodes.items() if kept(node))


def bench_devices(text, body):
    """{path: master} of every device of a deck body, subcircuits expanded from text."""
    devices = {}
    for line in logical_lines(body):
        if line[0].lower() == "x":
            devices.update((path, master) for path, master, _ in leaf_devices(text, line))
    return devices


def idle_devices(text, body):
    """Paths of the devices of a deck body that have every terminal on one node."""
    idle = set()
    for line in logical_lines(body):
        if line[0].lower() == "x":
            idle.update(path for path, _, nodes in leaf_devices(text, line) if len(nodes) > 1 and len(set(nodes)) == 1)
    return idle


def ring_edges(table, phase=0, start=0.0):
    """Rising crossings of v(ph_pK) - v(ph_nK) through zero after start."""
    edges = measure.rising_edges(table["time"], table[f"ph_p{phase}"] - table[f"ph_n{phase}"], 0.0)
    return edges[edges >= start]


def frequency_run(corner, code, tune, start, period, temp=None, probes=(), steps=50, skipped=3, periods=2,
                  ladder=True, session=None, held=""):
    """Ring frequency at one setting, from a window and step sized for a period guess.

    A window that catches too few edges or an unsettled ring, or a ring much faster than the guess, is run again with
    the window and step sized from what the run caught. With a session, the runs go to its ngspice process. Returns
    the frequency, the waveforms and the CPU seconds.
    """
    seconds, extra = 0.0, 0
    for attempt in range(3):
        stop = KICK + (skipped + extra + periods + 0.5) * period * 1.15
        setting = RingRun(code, tune, period / steps, stop, start, temp=temp, probes=tuple(probes), ladder=ladder,
                          held=held)
        table, spent = session.run(setting) if session else ring_run(corner, setting)
        seconds += spent
        edges = ring_edges(table)
        caught = np.diff(edges[1:])
        if edges.size < skipped + periods + 1:
            period = 1.3 * caught.max() if caught.size else 2 * period
        elif caught.max() < 0.7 * period:
            period = caught.max()
        elif not settled(edges, periods):
            extra += 3
        else:
            break
    return ring_frequency(table, skipped, periods), table, seconds


def settled(edges, periods, spread=0.005):
    used = np.diff(edges[-periods - 1:])
    return used.max() / used.min() - 1 <= spread


def ring_frequency(table, skipped=3, periods=2, spread=0.005):
    """Frequency from the last periods of the window, after the first skipped edges, which the kick and the
    start-up disturb.

    Raises when the window holds too few edges, when the periods differ by more than spread, or when the result lies
    outside 0.5 to 10 GHz.
    """
    edges = ring_edges(table)
    if edges.size < skipped + periods + 1:
        raise SimulationError(f"{edges.size} ring edges in {table['time'][-1] * 1e9:.2f} ns, "
                              f"{skipped + periods + 1} needed")
    used = np.diff(edges[-periods - 1:])
    if not settled(edges, periods, spread):
        raise SimulationError(f"the ring periods {', '.join(f'{p * 1e12:.1f}' for p in used)} ps have not settled")
    frequency = 1 / used.mean()
    if not LOWEST < frequency < HIGHEST:
        raise SimulationError(f"ring frequency {frequency / 1e9:.4g} GHz is outside 0.5 to 10 GHz")
    return frequency


def vce_max(table, pairs, start=0.0):
    """Largest collector-emitter voltage of the pairs after start, and the device that has it."""
    keep = table["time"] >= start
    if not np.any(keep):
        raise SimulationError("no samples for the Vce check")
    worst, device = -np.inf, None
    for (collector, emitter), path in pairs.items():
        high = table[collector][keep] if collector != "0" else 0.0
        low = table[emitter][keep] if emitter != "0" else 0.0
        value = float(np.max(high - low))
        if not np.isfinite(value):
            raise SimulationError(f"the collector-emitter voltage of {path} is not finite")
        if value > worst:
            worst, device = value, path
    return worst, device
