#!/usr/bin/env python3
"""Ring tuning at one corner from the corner's cells: band range, overlap, gain, frequency at vmid, vdd and vcc
pushing with the deterministic jitter that supply ripple causes in the closed loop, and npn13G2 Vce."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop as loop_bench  # noqa: E402
from rovphase import measure, noise, spice, start  # noqa: E402
from rovphase.model import Loop  # noqa: E402

CODES = range(16)
TUNES = (0.4, 0.6, 0.8)
TARGET = 2.5e9
# the slowest band at ss runs near 1 GHz, so the first window is sized for it
FIRST_PERIOD = 1 / 0.9e9
SUPPLIES = (1.14, 1.26)
RAILS = (2.375, 2.625)
# supply ripple for the deterministic jitter figures
RIPPLE = 10e-3
RIPPLE_FREQUENCIES = (1e6, 5e6, 50e6)
# both supply runs measure the same edges of the same window, so the kick's settling cancels in the difference
SUPPLY_SKIPPED = 3
SUPPLY_PERIODS = 4


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def ring_pairs(corner):
    text = corner.netlist.read_text() + (spice.ROOT / "spice/ring.spice").read_text()
    return spice.npn_pairs(text, spice.RING)


def sweep(corner, session, state, probes, pairs):
    """Frequency at every code and vctrl, and the largest Vce with its device."""
    frequencies = np.zeros((len(CODES), len(TUNES)))
    worst, device, period, seconds = -np.inf, None, FIRST_PERIOD, 0.0
    for code in CODES:
        for column, tune in enumerate(TUNES):
            frequency, table, spent = spice.frequency_run(corner, code, tune, state, period, probes=probes,
                                                          ladder=False, held=session.shape.held, session=session)
            seconds += spent
            frequencies[code, column] = frequency
            vce, where = spice.vce_max(table, pairs, start=spice.ring_edges(table)[1])
            if vce > worst:
                worst, device = vce, where
            # codes and vctrl run upwards, so the last period bounds the next
            period = 1 / frequency
    return frequencies, worst, device, seconds


def pushing_code(frequencies):
    """The band whose frequency at vctrl 0.6 V lies nearest 2.5 GHz."""
    middle = np.asarray(frequencies, dtype=float)[:, 1]
    return int(np.argmin(np.abs(middle - TARGET)))


def pushing(low, high, supplies=SUPPLIES):
    """Size of the frequency change per volt of vdd in MHz/V, from the frequencies at the two supplies."""
    found = np.array([low, high], dtype=float)
    if not np.all(np.isfinite(found)) or np.any((found <= spice.LOWEST) | (found >= spice.HIGHEST)):
        raise measure.MeasurementError(f"supply run frequencies {low} and {high} Hz are not ring frequencies")
    if not supplies[1] - supplies[0] > 0.01:
        raise measure.MeasurementError(f"supplies {supplies} are not two distinct rising values")
    return abs(high - low) / (supplies[1] - supplies[0]) / 1e6


def supply_sweep(session, state, probes, code, frequency):
    """Ring frequency at vctrl 0.6 V in one band at each vdd."""
    period = 1 / frequency
    stop = spice.KICK + (SUPPLY_SKIPPED + SUPPLY_PERIODS + 0.5) * period * 1.15
    found, seconds = [], 0.0
    for supply in SUPPLIES:
        setting = spice.RingRun(code, TUNES[1], period / 50, stop, state, probes=probes, supply=supply)
        table, spent = session.run(setting)
        seconds += spent
        found.append(spice.ring_frequency(table, SUPPLY_SKIPPED, SUPPLY_PERIODS))
    return found, seconds


def rail_sweep(corner, probes, code, frequency):
    """Ring frequency at vctrl 0.6 V in one band at each vcc, each run in a session whose bias cell starts at its
    operating point at that vcc, because from the corner's own it takes tens of ns to move."""
    period = 1 / frequency
    stop = spice.KICK + (SUPPLY_SKIPPED + SUPPLY_PERIODS + 0.5) * period * 1.15
    found, seconds = [], 0.0
    for rail in RAILS:
        state = start.bias_state(corner, vcc=rail)
        with spice.RingSession(corner, state, probes=probes) as session:
            table, spent = session.run(spice.RingRun(code, TUNES[1], period / 50, stop, state, probes=probes,
                                                     rail=rail))
        seconds += spent
        found.append(spice.ring_frequency(table, SUPPLY_SKIPPED, SUPPLY_PERIODS))
    return found, seconds


def ripple_figures(corner, state, frequencies, band, pushings):
    """Peak-to-peak jitter of the closed loop from RIPPLE volts on each supply at each ripple frequency, with the
    pump, filter and gain of this corner in the model."""
    icp, (r, c1, c2), _ = loop_bench.pump_and_filter(corner, state)
    kvco = (frequencies[band, -1] - frequencies[band, 0]) / (TUNES[-1] - TUNES[0])
    model = Loop(icp=icp, kvco=kvco, r=r, c1=c1, c2=c2, n=loop_bench.N, f_ref=loop_bench.F_REF)
    return {f"ripple_{supply}_{frequency / 1e6:g}mhz_ps":
            noise.ripple_jitter(model, TARGET, pushing * 1e6, RIPPLE, frequency) * 1e12
            for supply, pushing in pushings.items() for frequency in RIPPLE_FREQUENCIES}


def figures(frequencies):
    """The tuning figures from the frequency table (codes by vctrl 0.4, 0.6 and 0.8 V), in print order."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (len(CODES), len(TUNES)) or not np.all(np.isfinite(frequencies)):
        raise measure.MeasurementError("the tuning table is not 16 codes by three vctrl values")
    if np.any((frequencies <= spice.LOWEST) | (frequencies >= spice.HIGHEST)):
        raise measure.MeasurementError("a ring frequency lies outside 0.5 to 10 GHz")
    low, middle, high = frequencies.T
    found = {"fmin_ghz": low[0] / 1e9, "fmax_ghz": high[-1] / 1e9,
             "overlap_min_pct": measure.worst(100 * (high[:-1] - low[1:]) / TARGET, largest=False)}
    found.update({f"fmid_c{code:02d}_ghz": middle[code] / 1e9 for code in CODES})
    found.update({f"kvco_c{code:02d}_mhzv": (high[code] - low[code]) / (TUNES[-1] - TUNES[0]) / 1e6 for code in CODES})
    return found


def main():
    try:
        corner = spice.Corner.from_environment()
        state = start.bias_state(corner)
        pairs = ring_pairs(corner)
        probes = tuple(dict.fromkeys(node for pair in pairs for node in pair if node != "0"))
        # the table holds vmid at the ladder's level, and the supply runs take vmid from the ladder itself
        with spice.RingSession(corner, state, probes=probes + ("vmid",)) as ladder:
            held = spice.held_vmid(corner.netlist.read_text(), ladder.vmid())
            with spice.RingSession(corner, state, probes=probes, ladder=False, held=held) as session:
                frequencies, vce, device, seconds = sweep(corner, session, state, probes, pairs)
            found = figures(frequencies)
            band = pushing_code(frequencies)
            supplied, spent = supply_sweep(ladder, state, probes + ("vmid",), band, frequencies[band, 1])
        railed, more = rail_sweep(corner, probes + ("vmid",), band, frequencies[band, 1])
        seconds += spent + more
        found["vdd_pushing_mhzv"] = pushing(*supplied)
        found["vcc_pushing_mhzv"] = pushing(*railed, supplies=RAILS)
        found.update(ripple_figures(corner, state, frequencies, band,
                                    {"vdd": found["vdd_pushing_mhzv"], "vcc": found["vcc_pushing_mhzv"]}))
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"tuning.py: {failure}")
    rows = [(code, tune, frequencies[code, column]) for code in CODES for column, tune in enumerate(TUNES)]
    np.savetxt(corner.folder / "tuning_table.txt", rows, header="code vctrl_v frequency_hz", comments="")
    print(f"tuning at {corner.name}: largest Vce {vce:.3f} V at {device}, {spice.cpu_seconds():.0f} CPU s "
          f"({seconds:.0f} in ring runs); band {band} at vctrl 0.6 V runs "
          f"{', '.join(f'{value / 1e9:.6f}' for value in supplied)} GHz at vdd "
          f"{', '.join(f'{value:g}' for value in SUPPLIES)} V and "
          f"{', '.join(f'{value / 1e9:.6f}' for value in railed)} GHz at vcc "
          f"{', '.join(f'{value:g}' for value in RAILS)} V", file=sys.stderr)
    for name, value in found.items():
        figure(name, value)
    figure("vce_max_v", vce)


if __name__ == "__main__":
    main()
