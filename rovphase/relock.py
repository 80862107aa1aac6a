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
