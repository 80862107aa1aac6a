#!/usr/bin/env python3
"""Wake of the ring and divider levels from a settled standby at one corner."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rovphase import measure, spice, supply_wake  # noqa: E402

LEVELS = ["spice/ring.spice", "spice/divider.spice"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def kit_names(text):
    """The kit's standard cells that text uses and does not define."""
    used = {name.lower() for name in re.findall(r"\bsg13g2_[a-z0-9_]+\b", text, re.I)}
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(sg13g2_\w+)", text)}
    return sorted(used - defined)


def standby(corner, kit):
    body = supply_wake.circuit(ramp=True) + f"""
* gear and the tighter reltol keep the bias start-up off the VBIC junctions' runaway at 125 C, as in the standby bench
.option method=gear reltol=1e-4
.control
tran 5n {supply_wake.STANDBY_STOP:g}
wrdata standby_probes.txt {" ".join(f"v({name})" for name in supply_wake.STANDBY_PROBES)}
wrnodev standby_state.ic
let points = length(time)
echo "points = $&points"
.endc
"""
    for name in ("standby_probes.txt", "standby_state.ic"):
        (corner.folder / name).unlink(missing_ok=True)
    _, _, seconds = spice.run(corner, "supply_standby", body, levels=LEVELS, kit=kit)
    supply_wake.standby_settled(spice.read_table(corner.folder / "standby_probes.txt", supply_wake.STANDBY_PROBES))
    state = spice.parse_nodes((corner.folder / "standby_state.ic").read_text(errors="replace"))
    return supply_wake.held_state(state, supply_wake.circuit(ramp=False)), seconds


def wake(corner, kit, probes, state):
    # gear, because trap rang at steps of 0.5 ns on div2_cml's latch, which has no clock while the ring is still
    # the ring is not kicked, so its swing is left to the ring and tuning benches, which bound its Vce
    body = supply_wake.circuit(ramp=False, state=state) + f"""
.option method=gear
.control
tran 10p {supply_wake.WAKE_STOP:g} 0 100p
{probes.commands()}
wrdata wake_probes.txt {" ".join(supply_wake.WAKE_PROBES)}
let points = length(time)
echo "points = $&points"
.endc
"""
    (corner.folder / "wake_probes.txt").unlink(missing_ok=True)
    _, _, seconds = spice.run(corner, "supply_wake", body, levels=LEVELS, kit=kit)
    return spice.read_table(corner.folder / "wake_probes.txt", supply_wake.WAKE_PROBES), seconds


def main():
    try:
        corner = spice.Corner.from_environment()
        text = corner.netlist.read_text(errors="replace") + "".join((spice.ROOT / level).read_text() for level in LEVELS)
        circuit = supply_wake.circuit(ramp=False)
        kit = kit_names(text + circuit)
        text += spice.kit_cells(kit)
        probes = supply_wake.Probes(text, [line for line in spice.logical_lines(circuit)
                                           if line.split()[0].lower() in supply_wake.LEVELS])
        state, first = standby(corner, kit)
        table, second = wake(corner, kit, probes, state)
        found = supply_wake.turn_on(table, corner.vdd)
        print(f"largest Vce in {probes.pair_device(found['vce_device'])}, largest gate over vdd on "
              f"{probes.gate_device(found['gate_device'])}; {first + second:.1f} CPU s")
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"supply_wake: {failure}")
    figure("vce_max_v", found["vce"])
    figure("lv_gate_over_vdd_mv", 1e3 * found["gate_over"])
    figure("settle_ns", 1e9 * found["settle_s"])
    figure("ready_ns", 1e9 * found["ready_s"])


if __name__ == "__main__":
    main()
