"""Phase-domain loop around the control logic: ring, dividers, preset, pump and filter, one reference cycle a step."""

import math
from pathlib import Path

import numpy as np

from rovphase.model import Loop
from rovphase.relock import BandSettling
from rovphase.settling import TAP_HIGH, TAP_LOW, tap_voltage  # noqa: F401

TARGET = 2.5e9
F_REF = 156.25e6
N = 16
TAPS = 16
RAIL_LOW, RAIL_HIGH = 0.3, 0.9
TABLE_TUNES = (0.4, 0.6, 0.8)


def default_loop():
    return Loop(icp=60e-6, kvco=500e6, r=8e3, c1=71.8e-12, c2=1.5e-12, n=N, f_ref=F_REF)


class TuningTable:
    """Ring frequency by band code and vctrl, linear between the measured vctrl points and beyond the end ones."""

    def __init__(self, rows):
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
            raise ValueError("a tuning table has three columns of numbers: code, vctrl_v, frequency_hz")
        codes = np.unique(rows[:, 0])
        if not np.array_equal(codes, np.arange(TAPS)):
            raise ValueError("a tuning table holds every code from 0 to 15")
        self.tunes = {}
        self.frequencies = {}
        for code in range(TAPS):
            chosen = rows[rows[:, 0] == code]
            chosen = chosen[np.argsort(chosen[:, 1])]
            if len(chosen) < 2 or np.any(np.diff(chosen[:, 1]) <= 0):
                raise ValueError(f"code {code} needs two or more distinct vctrl points")
            if np.any(chosen[:, 2] <= 0):
                raise ValueError(f"code {code} has a frequency that is not positive")
            self.tunes[code] = chosen[:, 1]
            self.frequencies[code] = chosen[:, 2]

    @classmethod
    def read(cls, path):
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
        if not lines or lines[0].split() != ["code", "vctrl_v", "frequency_hz"]:
            raise ValueError(f"{path} does not start with the columns code, vctrl_v, frequency_hz")
        try:
            rows = [[float(word) for word in line.split()] for line in lines[1:]]
        except ValueError as error:
            raise ValueError(f"{path} holds a value that is not a number") from error
        return cls(rows)

    def rows(self):
        return np.array([[code, tune, frequency] for code in range(TAPS)
                         for tune, frequency in zip(self.tunes[code], self.frequencies[code])])

    def frequency(self, code, vctrl):
        tunes, frequencies = self.tunes[int(code)], self.frequencies[int(code)]
        segment = min(max(np.searchsorted(tunes, vctrl) - 1, 0), len(tunes) - 2)
        slope = (frequencies[segment + 1] - frequencies[segment]) / (tunes[segment + 1] - tunes[segment])
        return frequencies[segment] + slope * (vctrl - tunes[segment])

    def scaled(self, factor):
        rows = self.rows()
        rows[:, 2] *= factor
        return TuningTable(rows)

    def with_code(self, code, frequencies):
        """The same table with one code's frequencies at the table's vctrl points replaced."""
        rows = self.rows()
        chosen = rows[:, 0] == code
        if chosen.sum() != len(frequencies):
            raise ValueError(f"code {code} has {chosen.sum()} points, not {len(frequencies)}")
        rows[chosen, 2] = frequencies
        return TuningTable(rows)


def read_table(path):
    return TuningTable.read(path)


class LoopModel:
    """The loop as the logic sees it, stepped one reference cycle at a time.

    The filter is R in series with C1, and C2, both to ground, with vctrl on C2. While hold is high the preset
    holds both capacitors at the tap. With cp_en high the pump drives Icp for the phase error at each reference
    edge, as rovphase.model.Loop.step_response does, and the filter is propagated exactly between edges.
    """

    def __init__(self, table, loop=None, start_error=0.5e-9, fb_cnt_reset=None, settling=None):
        self.table = table
        self.settling = settling or BandSettling.settled()
        self.band = self.before = None
        self.changed = self.started = 0
        self.loop = loop or default_loop()
        self.start_error = start_error
        self.fb_cnt_reset = fb_cnt_reset
        self.period = 1 / self.loop.f_ref
        self.reference = 0
        self.feedback = 0.0
        self.next_edge = 1
        self.fb_cnt = 0
        self.v1 = self.v2 = tap_voltage(8)
        self.divider_held = True
        self.fb_cnt_start = 0

    def error(self):
        """Phase error at the present reference edge, feedback minus reference, in seconds."""
        return (self.reference - self.feedback) * self.period

    def filter_segment(self, duration, current):
        """Filter state after duration with current into vctrl, and the mean vctrl over it."""
        r, c1, c2 = self.loop.r, self.loop.c1, self.loop.c2
        total = c1 + c2
        rate = total / (r * c1 * c2)
        charge = c1 * self.v1 + c2 * self.v2
        difference = self.v2 - self.v1
        final_difference = current * r * c1 / total
        decay = math.exp(-rate * duration)

        charge_end = charge + current * duration
        difference_end = final_difference + (difference - final_difference) * decay
        v2 = (charge_end + c1 * difference_end) / total
        v1 = (charge_end - c2 * difference_end) / total
        if duration > 0:
            area = (charge * duration + current * duration ** 2 / 2) / total
            area += c1 / total * (final_difference * duration + (difference - final_difference) * (1 - decay) / rate)
            mean = area / duration
        else:
            mean = self.v2
        return v1, v2, mean

    def clamp(self):
        self.v1 = min(max(self.v1, RAIL_LOW), RAIL_HIGH)
        self.v2 = min(max(self.v2, RAIL_LOW), RAIL_HIGH)

    def ring(self, band, vctrl):
        """Ring frequency at a fractional band code, geometric between the codes either side."""
        vctrl = min(max(vctrl, RAIL_LOW), RAIL_HIGH)
        code = min(max(band, 0.0), TAPS - 1.0)
        low = int(math.floor(code))
        high = min(low + 1, TAPS - 1)
        below, above = self.table.frequency(low, vctrl), self.table.frequency(high, vctrl)
        return below * (above / below) ** (code - low)

    def effective_code(self, ring_en, band):
        """The code that the ring runs at: the band settling after each change of band, and after the first ring_en
        since reset, as the band-step bench measures them."""
        if not ring_en and self.band is None:
            return band
        now = self.reference * self.period
        if self.band is None:
            self.band, self.before, self.changed, self.started = band, float(band), now, now
        elif band != self.band:
            self.before = self.settling.code(self.band, now - self.changed, self.before)
            self.band, self.changed = band, now
        return self.settling.code(band, now - self.changed, self.before) + self.settling.start(now - self.started)

    def step(self, ring_en, div_rst, band, preset, hold, cp_en):
        """Advance one reference cycle from the present reference edge.

        Returns the fb_cnt toggle times after that edge (seconds, each within the cycle or at its end) and the
        comparator output at the end of the cycle.
        """
        period = self.period

        # divider reset and its release
        if div_rst:
            if self.fb_cnt_reset is not None:
                self.fb_cnt = self.fb_cnt_reset
            self.divider_held = True
        elif self.divider_held:
            # the first fb edge comes one fb period after the release, start_error late
            self.divider_held = False
            self.feedback = self.reference - self.start_error / period
            self.next_edge = self.reference + 1

        self.fb_cnt_start = self.fb_cnt

        # filter and vctrl
        if hold:
            self.v1 = self.v2 = tap_voltage(preset)
            mean = self.v2
        elif cp_en:
            error = self.error()
            width = min(abs(error), period)
            current = math.copysign(self.loop.icp, error)
            self.v1, self.v2, during = self.filter_segment(width, current)
            self.clamp()
            self.v1, self.v2, after = self.filter_segment(period - width, 0.0)
            self.clamp()
            mean = (during * width + after * (period - width)) / period
        else:
            mean = self.v2

        # feedback edges
        toggles = []
        code = self.effective_code(ring_en, band)
        if ring_en and not self.divider_held:
            advance = self.ring(code, mean) / self.loop.n * period
            start = self.feedback
            self.feedback += advance
            while self.next_edge <= self.feedback:
                toggles.append((self.next_edge - start) / advance * period)
                self.fb_cnt ^= 1
                self.next_edge += 1

        self.reference += 1
        return toggles, self.v2 > tap_voltage(preset)
