"""Phase-domain model of the charge-pump loop."""

import dataclasses
from math import pi, sqrt

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


@dataclasses.dataclass
class Loop:
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    n: int = 16
    f_ref: float = 156.25e6

    def z(self, s):
        r, c1, c2 = self.r, self.c1, self.c2
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def open_loop(self, f):
        s = 2j * pi * np.asarray(f, dtype=float)
        return self.icp / (2 * pi) * self.z(s) * (2 * pi * self.kvco) / (self.n * s)

    def closed_loop(self, f):
        """Output phase over reference phase."""
        g = self.open_loop(f)
        return self.n * g / (1 + g)

    def crossover(self):
        return brentq(lambda f: np.log(abs(self.open_loop(f))), 1e2, 1e11, xtol=1e-3)

    def phase_margin(self):
        return 180 + np.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """Closed-loop -3 dB frequency, above any peaking."""
        def excess(f):
            return abs(self.closed_loop(f)) / self.n - 1 / sqrt(2)

        grid = np.logspace(2, 11, 2000)
        above = np.flatnonzero(excess(grid) > 0)
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("no -3 dB point between 100 Hz and 100 GHz")
        return brentq(excess, grid[above[-1]], grid[above[-1] + 1], xtol=1e-3)

    def step_response(self, error, frequency_offset=0.0, cycles=300):
        """Phase error (feedback minus reference, seconds) at each reference edge after a start with this error.

        The state is the voltage of C1, the vctrl deviation from its lock value and the phase error. The pump
        delivers Icp for |error| at each reference edge, and the state is propagated exactly between edges.
        """
        r, c1, c2 = self.r, self.c1, self.c2
        gain = self.kvco / (self.n * self.f_ref)
        system = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                           [1 / (r * c2), -1 / (r * c2), 0],
                           [0, -gain, 0]])
        pump = np.array([0, 1 / c2, 0])
        period = 1 / self.f_ref

        def propagate(duration, current):
            block = np.zeros((4, 4))
            block[:3, :3] = system
            block[:3, 3] = pump * current
            return expm(block * duration)

        state = np.array([frequency_offset / self.kvco] * 2 + [error])
        record = []
        for _ in range(cycles):
            error = state[2]
            record.append(error)
            width = min(abs(error), period)
            during = propagate(width, self.icp * np.sign(error))
            state = during[:3, :3] @ state + during[:3, 3]
            after = propagate(period - width, 0.0)
            state = after[:3, :3] @ state
        return np.arange(cycles) * period, np.array(record)
