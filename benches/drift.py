#!/usr/bin/env python3
"""Ring drift at one corner: the band that the search keeps at vmid at 27, -40 and 125 C, each band held at the other
temperatures across vctrl 0.4 to 0.8 V, with vmid from filter_preset at each temperature."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from rovphase import measure, spice, start  # noqa: E402

TARGET = 2.5e9
ROOM, COLD, HOT = 27, -40, 125
TEMPS = (COLD, ROOM, HOT)
TUNES = (0.4, 0.6, 0.8)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def next_code(middle, ratio, target=TARGET):
    """The band to try next in the search for the two bands either side of target at vmid, or None when found.

    middle maps band codes to their frequency at vmid.
    """
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in middle.values()):
        raise measure.MeasurementError("a band frequency at vmid is not a positive number")
    below = [code for code, frequency in middle.items() if frequency <= target]
    above = [code for code, frequency in middle.items() if frequency > target]
    low = max(below) if below else -1
    high = min(above) if above else 16
    if high <= low:
        raise measure.MeasurementError("the band frequencies at vmid do not rise with the code")
    if high == low + 1 or low == 15 or high == 0:
        return None
    nearest = min(middle, key=lambda code: abs(math.log(middle[code] / target)))
    guess = nearest + math.floor(math.log(target / middle[nearest]) / math.log(ratio))
    if guess <= low:
        guess = low + 1
    return min(guess, high - 1)


def kept_code(middle, target=TARGET):
    """The code that the band search keeps: of the highest band at or below target and the next one up, the one
    nearer target, the lower on a tie. Both bands must have been run."""
    below = [code for code in middle if middle[code] <= target]
    if not below:
        if 0 not in middle:
            raise measure.MeasurementError("every band run lies above target, and band 0 was not run")
        return 0
    low = max(below)
    if low == 15:
        return low
    if low + 1 not in middle:
        raise measure.MeasurementError(f"band {low + 1}, next above band {low}, was not run")
    return low + 1 if middle[low + 1] - target < target - middle[low] else low


def preset_vmid(corner, state, temp):
    """vmid of filter_preset with the hold gate open, at the operating point of the bias and preset alone.

    The ring draws nothing from vmid, and the whole ring deck with the preset found no operating point at some
    corners and temperatures."""
    bias = spice.BIAS.replace("vicmp vdd icmp_ref 0\n", "")
    body = f"""{bias}
vtune tune 0 0.6
xrtune tune vctrl 0 rppd w=2e-6 l=61e-6 b=0 m=1
xpreset vdd 0 icmp_ref 0 0 0 0 vdd vctrl vmid cmp_out filter_preset
.option rshunt=1e10 noopiter
{state}
.control
option temp = {temp:g}
tran 1e-12 2e-12 0 1e-12
let vmid_op = v(vmid)[0]
print vmid_op
.endc
"""
    values, _, _ = spice.run(corner, f"preset_vmid_{temp:g}".replace("-", "m"), body, levels=[])
    if "vmid_op" not in values:
        raise spice.SimulationError("the preset run printed no vmid")
    return values["vmid_op"]


class Temperature:
    """Ring runs at one temperature, with vmid from filter_preset at its operating point there."""

    def __init__(self, corner, temp):
        self.corner, self.temp = corner, temp
        self.state = start.bias_state(corner, temp=temp)
        self.vmid = preset_vmid(corner, self.state, temp)
        self.held = spice.held_vmid(corner.netlist.read_text(), self.vmid)
        self.session = spice.RingSession(corner, self.state, temp=temp, held=self.held)

    def frequency(self, code, tune, guess):
        found, _, _ = spice.frequency_run(self.corner, code, tune, self.state, 1 / guess, temp=self.temp,
                                          held=self.held, session=self.session)
        return found

    def choose(self):
        """The kept band at vmid, and every band frequency found on the way."""
        middle, code, guess = {}, ring.START_BAND.get(self.corner.name, 8), TARGET
        while code is not None:
            middle[code] = self.frequency(code, self.vmid, guess)
            last, code = code, next_code(middle, ring.band_ratio(middle))
            if code is not None:
                guess = middle[last] * ring.band_ratio(middle) ** (code - last)
        return kept_code(middle), middle

    def sweep(self, code, tunes, guess):
        found = []
        for tune in tunes:
            found.append(self.frequency(code, tune, guess))
            guess = found[-1]
        return found

    def close(self):
        self.session.close()


def reach(low, high, target=TARGET):
    """How far, in % of target, a band's range from vctrl 0.4 V (low) to 0.8 V (high) reaches past target on its
    nearer side: negative when target lies outside."""
    return 100 * min(target - low, high - target) / target


def figures(table, cross, target=TARGET):
    """Drift figures from the band kept at 27 C, held at TEMPS (rows) by vctrl 0.4, 0.6 and 0.8 V, and from cross:
    the band kept at -40 C run at 125 C and the band kept at 125 C run at -40 C (rows), at vctrl 0.4 and 0.8 V."""
    table, cross = np.asarray(table, dtype=float), np.asarray(cross, dtype=float)
    if table.shape != (len(TEMPS), len(TUNES)) or cross.shape != (2, 2):
        raise measure.MeasurementError("the drift tables are not three temperatures by three vctrl values and two "
                                       "crossings by two vctrl values")
    for values in (table, cross):
        if not np.all(np.isfinite(values)) or np.any((values <= spice.LOWEST) | (values >= spice.HIGHEST)):
            raise measure.MeasurementError("a ring frequency lies outside 0.5 to 10 GHz")
    room = table[TEMPS.index(ROOM)]
    ends = table[[TEMPS.index(COLD), TEMPS.index(HOT)]]
    found = {f"f_{name}_{round(100 * tune):03d}_ghz": table[TEMPS.index(temp), column] / 1e9
             for name, temp in (("cold", COLD), ("room", ROOM), ("hot", HOT)) for column, tune in enumerate(TUNES)}
    found["fixed_code_drift_pct"] = 100 * np.max(np.abs(ends - room) / room)
    found["reach_low_pct"] = measure.worst(100 * (target - ends[:, 0]) / target, largest=False)
    found["reach_high_pct"] = measure.worst(100 * (ends[:, -1] - target) / target, largest=False)
    found["reach_cross_pct"] = measure.worst([reach(*row) for row in cross], largest=False)
    return found


def main():
    try:
        corner = spice.Corner.from_environment()
        table, codes, cross = np.zeros((len(TEMPS), len(TUNES))), {}, np.zeros((2, 2))
        runs = {}
        # one ngspice session at a time, because the sessions of a folder share their deck and log names
        for temp in (ROOM, COLD, HOT):
            runs[temp] = Temperature(corner, temp)
            try:
                codes[temp], middle = runs[temp].choose()
                table[TEMPS.index(temp)] = runs[temp].sweep(codes[ROOM], TUNES, middle.get(codes[ROOM], TARGET))
                if temp == HOT:
                    cross[0] = runs[HOT].sweep(codes[COLD], (TUNES[0], TUNES[-1]), table[TEMPS.index(HOT), 0])
            finally:
                runs[temp].close()
        try:
            cross[1] = runs[COLD].sweep(codes[HOT], (TUNES[0], TUNES[-1]), table[TEMPS.index(COLD), 0])
        finally:
            runs[COLD].close()
        found = figures(table, cross)
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"drift.py: {failure}")
    print(f"drift at {corner.name}: bands {codes[COLD]}, {codes[ROOM]} and {codes[HOT]} kept at -40, 27 and 125 C, "
          f"vmid {', '.join(f'{runs[temp].vmid:.4f}' for temp in TEMPS)} V, {spice.cpu_seconds():.0f} CPU s",
          file=sys.stderr)
    figure("band_code", codes[ROOM])
    figure("band_code_cold", codes[COLD])
    figure("band_code_hot", codes[HOT])
    for name, value in found.items():
        figure(name, value)


if __name__ == "__main__":
    main()
