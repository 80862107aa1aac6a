"""Deck writer and ngspice runner for the loop benches."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/ring.spice", "spice/divider.spice", "spice/pll_core.spice"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"^Warning: (upper|lower) limit|IC on non-existent node", re.M)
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
        return corner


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
    """Write and run a deck with one thread. Returns (values, log path, CPU seconds)."""
    deck = write_deck(corner, name, body, levels, kit)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = os.times()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT,
                              env=environment, check=False)
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    return check_log(text, name), log, seconds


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
