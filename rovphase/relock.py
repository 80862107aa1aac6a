"""Relock from standby and cold start, played as the control logic's sequences around the phase-domain loop."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from rovphase import measure

F_REF = 156.25e6
CLOCK = 2 / F_REF
RTL = Path(__file__).resolve().parent.parent / "rtl" / "rovphase_ctrl.sv"
# the logic's localparam behind each count
COUNTS = {"bias_wait": "BIAS_WAIT", "ring_wait": "RING_START", "trial_wait": "TRIAL_WAIT", "window": "WINDOW",
          "settling": "SETTLE", "lock_count": "LOCK_CYCLES"}
# fb_cnt edges counted in a window at 2.5 GHz, and the fine range of the kept count at reset
TARGET_COUNT = 128
FINE_RANGE = (120, 137)
# the ring runs at 32 times the rate of fb_cnt
FB_CNT_RATIO = 32


@dataclasses.dataclass
class Sequence:
    """Cycle counts of the control logic on clk_ctrl."""
    synchroniser: int = 2
    bias_wait: int = 156
    ring_wait: int = 8
    trial_wait: int = 39
    window: int = 128
    windows: int = 6
    settling: int = 78
    lock_count: int = 32

    @classmethod
    def from_rtl(cls, text, names):
        """Counts read from the logic's localparam lines; names maps each field to its localparam."""
        values = {}
        for field, name in names.items():
            found = re.findall(rf"localparam\s+(?:int\s+|integer\s+|\[[^]]*\]\s*)?{name}\s*=\s*(\d+)\s*[;,]", text)
            if len(found) != 1:
                raise measure.MeasurementError(f"the logic defines {name} {len(found)} times, not once")
            values[field] = int(found[0])
        return cls(**values)

    def wake(self):
        """clk_ctrl cycles from the fall of standby to the changeover: the standby synchroniser, the step out of
        standby, the ring's start, the divider's release and the changeover one cycle after it."""
        return self.synchroniser + 1 + self.ring_wait + 2

    def lock(self):
        """clk_ctrl cycles from the changeover to locked: the settling timer and the lock count."""
        return self.settling + self.lock_count

    def search(self):
        return self.windows * (self.trial_wait + self.window)


@dataclasses.dataclass
class BandSettling:
    """The ring's effective band code after a band step and after ring_en, from the band-step bench.

    residual is the share of a step still to come at each time after it, from the slowest of the search's own steps,
    and offset the effective code less the band after ring_en rises at the end of the bias wait."""
    time: np.ndarray
    residual: np.ndarray
    offset: np.ndarray

    @classmethod
    def settled(cls):
        return cls(np.array([0.0, 1.0]), np.zeros(2), np.zeros(2))

    @classmethod
    def from_codes(cls, time, codes, steps, powerup_code, moment):
        """From effective codes over time after each step (named FROM_TO in codes) and after ring_en (powerup);
        the step whose residual share is largest at moment stands for every step."""
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or time.size < 2 or time[0] != 0 or np.any(np.diff(time) <= 0):
            raise measure.MeasurementError("band-step times must rise from zero")
        shares = []
        for start, end in steps:
            path = np.asarray(codes[f"{start}_{end}"], dtype=float)
            if path.shape != time.shape or not np.all(np.isfinite(path)):
                raise measure.MeasurementError(f"the step from {start} to {end} has no finite code at every time")
            shares.append((path - end) / (start - end))
        if not shares:
            raise measure.MeasurementError("no band step to take the residual from")
        slowest = max(shares, key=lambda share: abs(np.interp(moment, time, share)))
        offset = np.asarray(codes["powerup"], dtype=float) - powerup_code
        if offset.shape != time.shape or not np.all(np.isfinite(offset)):
            raise measure.MeasurementError("the power-up run has no finite code at every time")
        return cls(time, slowest, offset)

    @classmethod
    def read(cls, path, steps, powerup_code, moment):
        """From a band-step bench's band_step_response.txt."""
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
        if not lines or lines[0].split()[0] != "time_s":
            raise measure.MeasurementError(f"{path} does not start with a time_s column")
        names = lines[0].split("(")[0].split()
        try:
            rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
        except ValueError:
            raise measure.MeasurementError(f"{path} holds a value that is not a number") from None
        if rows.ndim != 2 or rows.shape[1] != len(names):
            raise measure.MeasurementError(f"{path} does not have {len(names)} columns on every row")
        codes = dict(zip(names[1:], rows[:, 1:].T))
        if "powerup" not in codes or any(f"{start}_{end}" not in codes for start, end in steps):
            raise measure.MeasurementError(f"{path} lacks the power-up run or a band step")
        return cls.from_codes(rows[:, 0], codes, steps, powerup_code, moment)

    def code(self, band, since_step, before):
        """Effective code since_step after a step to band from the code before, less the start's offset. Past the
        end of the record the last values hold."""
        return band + (before - band) * np.interp(since_step, self.time, self.residual)

    def start(self, since_start):
        """The start's offset in codes since_start after ring_en."""
        return np.interp(since_start, self.time, self.offset)


def band_frequency(frequencies, code):
    """Ring frequency at a fractional band code, geometric between the codes and held at the end codes."""
    logs = np.log(np.asarray(frequencies, dtype=float))
    return float(np.exp(np.interp(code, np.arange(logs.size), logs)))


@dataclasses.dataclass
class Search:
    kept: int
    count: float
    in_range: bool
    changeover: float
    code: float
    drift: float


def search(frequencies, sequence, settling, fine_range=FINE_RANGE, steps=40):
    """The band search as the logic plays it, on the ring frequency of each code at the search's vctrl, with the
    ring following each new code as settling gives it. Counts are fb_cnt edges with fractions. Returns the kept code,
    its count, whether that count lies in the fine range, the time of the changeover after ring_en, the effective
    code then, and the time by which the ring's edges run ahead of the kept code's after the changeover while it
    settles (the drift, which a phase error at the changeover of minus that size stands for)."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (16,) or not np.all(frequencies > 0):
        raise measure.MeasurementError("the search needs a positive frequency for each of the 16 codes")
    wait, window = sequence.trial_wait * CLOCK, sequence.window * CLOCK
    band, before, changed, now = 8, 8.0, 0.0, 0.0

    def stepped(moment):
        return settling.code(band, moment - changed, before)

    def effective(moment):
        return stepped(moment) + settling.start(moment)

    def count(start):
        moments = np.linspace(start, start + window, steps + 1)
        rates = np.array([band_frequency(frequencies, effective(moment)) for moment in moments])
        return float(np.sum((rates[1:] + rates[:-1]) / 2) * (window / steps) / FB_CNT_RATIO)

    def step(code, moment):
        nonlocal band, before, changed
        before, band, changed = stepped(moment), code, moment

    first = None
    for trial in range(sequence.windows):
        counted = count(now + wait)
        now += wait + window
        if trial < 4:
            code = band & ~(1 << (3 - trial)) if counted > TARGET_COUNT else band
            if trial != 3:
                code |= 1 << (2 - trial)
            step(code, now)
        elif trial == 4:
            first = counted
            if band == 15:
                kept, found = band, counted
                break
            step(band + 1, now)
        else:
            if abs(counted - TARGET_COUNT) < abs(first - TARGET_COUNT):
                kept, found = band, counted
            else:
                kept, found = band - 1, first
                step(band - 1, now)
    # the ring is still settling from the last step when the loop closes, and the time that its edges gain on the
    # kept code's rate from there on counts as phase
    changeover = now + 2 * CLOCK
    moments = changeover + settling.time
    rates = np.array([band_frequency(frequencies, effective(moment)) for moment in moments]) / frequencies[kept] - 1
    drift = float(np.sum((rates[1:] + rates[:-1]) / 2 * np.diff(moments)))
    return Search(kept, found, fine_range[0] <= found <= fine_range[1], changeover, float(effective(changeover)),
                  drift)


def settling_time(loop, error, offset, window=20e-12, cycles=600):
    """Time from the changeover until the phase error stays inside the window."""
    _, errors = loop.step_response(error, frequency_offset=offset, cycles=cycles)
    if not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("the loop's phase error is not finite")
    outside = np.flatnonzero(np.abs(errors) > window)
    if outside.size and outside[-1] >= cycles - 32:
        raise measure.MeasurementError(f"the loop does not settle inside {window * 1e12:.0f} ps in {cycles} cycles")
    return 0.0 if outside.size == 0 else (outside[-1] + 1) / loop.f_ref


def relock_time(loop, sequence, error, offset, window=20e-12):
    """Time from the fall of standby to the later of locked and the phase error staying inside the window."""
    changeover = sequence.wake() * CLOCK
    return changeover + max(sequence.lock() * CLOCK, settling_time(loop, error, offset, window))


def coldstart_time(loop, sequence, error, offset, window=20e-12):
    """Time from the release of reset: bias wait, band search, changeover and lock."""
    changeover = (sequence.bias_wait + sequence.search() + 2) * CLOCK
    return changeover + max(sequence.lock() * CLOCK, settling_time(loop, error, offset, window))


def preset_error(held, target_volts):
    """Largest distance from the lock voltage to the held vctrl of the two preset codes that bracket it, between
    which the tracking settles, or to the end code where the lock voltage lies beyond the ladder. held is the vctrl
    that the hold buffer gives for each code, rising."""
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 2 or not np.all(np.isfinite(held)) or np.any(np.diff(held) <= 0):
        raise measure.MeasurementError("the held voltages must rise with the preset code")
    if not np.isfinite(target_volts):
        raise measure.MeasurementError("the lock voltage is not finite")
    if target_volts <= held[0] or target_volts >= held[-1]:
        return float(max(held[0] - target_volts, target_volts - held[-1]))
    above = int(np.searchsorted(held, target_volts))
    return float(max(target_volts - held[above - 1], held[above] - target_volts))
