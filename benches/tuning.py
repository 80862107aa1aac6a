#!/usr/bin/env python3
"""Ring tuning at one corner: band range, overlap, gain, frequency at vmid and npn13G2 Vce, from the corner's cells."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rovphase import measure, spice, start  # noqa: E402

CODES = range(16)
TUNES = (0.4, 0.6, 0.8)
TARGET = 2.5e9
# the slowest band at ss runs near 1 GHz, so the first window is sized for it
FIRST_PERIOD = 1 / 0.9e9


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def ring_pairs(corner):
    text = corner.netlist.read_text() + (spice.ROOT / "spice/ring.spice").read_text()
    return spice.npn_pairs(text, spice.RING)


def sweep(corner, state, pairs):
    """Frequency at every code and vctrl, and the largest Vce with its device."""
    probes = tuple(dict.fromkeys(node for pair in pairs for node in pair if node != "0"))
    frequencies = np.zeros((len(CODES), len(TUNES)))
    worst, device, period, seconds = -np.inf, None, FIRST_PERIOD, 0.0
    for code in CODES:
        for column, tune in enumerate(TUNES):
            frequency, table, spent = spice.frequency_run(corner, code, tune, state, period, probes=probes)
            seconds += spent
            frequencies[code, column] = frequency
            vce, where = spice.vce_max(table, pairs, start=spice.ring_edges(table)[1])
            if vce > worst:
                worst, device = vce, where
            # codes and vctrl run upwards, so the last period bounds the next
            period = 1 / frequency
    return frequencies, worst, device, seconds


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
        frequencies, vce, device, seconds = sweep(corner, state, ring_pairs(corner))
        found = figures(frequencies)
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"tuning.py: {failure}")
    rows = [(code, tune, frequencies[code, column]) for code in CODES for column, tune in enumerate(TUNES)]
    np.savetxt(corner.folder / "tuning_table.txt", rows, header="code vctrl_v frequency_hz", comments="")
    print(f"tuning at {corner.name}: largest Vce {vce:.3f} V at {device}, {spice.cpu_seconds():.0f} CPU s "
          f"({seconds:.0f} in ring runs)", file=sys.stderr)
    for name, value in found.items():
        figure(name, value)
    figure("vce_max_v", vce)


if __name__ == "__main__":
    main()
