"""Linear mismatch budget of the eight phases: edge shifts from perturbed runs, combined by Monte Carlo."""

import dataclasses

import numpy as np

from rovphase import measure, spice

PHASES = 8
SAMPLES = 20000
SEED = 1


def read_phases(path, count=PHASES):
    """Time and v(ph_pK) - v(ph_nK) for K = 0 to count - 1, from wrdata of v(ph_p0) v(ph_n0) v(ph_p1) ..."""
    names = [f"{side}{k}" for k in range(count) for side in ("ph_p", "ph_n")]
    try:
        table = spice.read_table(path, names)
    except ValueError as garbled:
        raise spice.SimulationError(f"{path} is not a wrdata table: {garbled}") from None
    differences = np.array([table[f"ph_p{k}"] - table[f"ph_n{k}"] for k in range(count)])
    if not (np.all(np.isfinite(table["time"])) and np.all(np.isfinite(differences))):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return table["time"], differences


def crossings(time, difference, rising):
    difference = np.asarray(difference, dtype=float)
    return measure.rising_edges(time, difference if rising else -difference, 0.0)


def nearest(edges, moment, window, what):
    if edges.size == 0:
        raise measure.MeasurementError(f"no {what} edge")
    edge = edges[np.argmin(np.abs(edges - moment))]
    if abs(edge - moment) > window:
        raise measure.MeasurementError(f"no {what} edge within {window * 1e12:.1f} ps of {moment * 1e9:.4f} ns")
    return edge


def phase_edges(time, differences, start):
    """(edges, period) of the first cycle of phase 0 after start.

    edges holds the rising edge of every phase, then the falling edge of every phase, in seconds. Phase k must
    rise an eighth of a period after phase k - 1 and fall half a period after its own rising edge.
    """
    count = len(differences)
    rises = [crossings(time, difference, True) for difference in differences]
    falls = [crossings(time, difference, False) for difference in differences]
    first = rises[0][rises[0] > start]
    if first.size < 2:
        raise measure.MeasurementError(f"phase 0 rises fewer than twice after {start * 1e9:.3f} ns")
    period = first[1] - first[0]
    window = period / (2 * count)
    rise = np.array([nearest(rises[k], first[0] + k * period / count, window, f"rising phase {k}")
                     for k in range(count)])
    fall = np.array([nearest(falls[k], rise[k] + period / 2, window, f"falling phase {k}") for k in range(count)])
    return np.concatenate([rise, fall]), period


def matching_edges(time, differences, reference, period):
    """The edges of another run nearest to the reference edges, in the same order."""
    count = len(differences)
    window = period / (2 * count)
    rises = [crossings(time, difference, True) for difference in differences]
    falls = [crossings(time, difference, False) for difference in differences]
    rise = [nearest(rises[k], reference[k], window, f"rising phase {k}") for k in range(count)]
    fall = [nearest(falls[k], reference[count + k], window, f"falling phase {k}") for k in range(count)]
    return np.array(rise + fall)


def ideal_times(period, count=PHASES):
    steps = np.arange(count) * period / count
    return np.concatenate([steps, period / 2 + steps])


def detrend(shift, period):
    """Edge shifts less their straight-line fit against the ideal edge times.

    The offset of the fit is a common delay and its slope a change of frequency, neither of which moves the
    spacing or the duty.
    """
    shift = np.asarray(shift, dtype=float)
    times = ideal_times(period, shift.size // 2)
    basis = np.column_stack([np.ones_like(times), times])
    fit, *_ = np.linalg.lstsq(basis, shift, rcond=None)
    return shift - basis @ fit


def rotate(shift, steps):
    """Shifts of the same device one place on per step: phase k's edges move to phase k + steps.

    Rising and falling edges turn separately, because phase k + 8 is phase k one period later.
    """
    shift = np.asarray(shift, dtype=float)
    count = shift.size // 2
    return np.concatenate([np.roll(shift[:count], steps), np.roll(shift[count:], steps)])


@dataclasses.dataclass
class Source:
    """One kind of device: its detrended edge shifts per unit of error, and the sigma of that error."""
    name: str
    group: str
    shift: np.ndarray
    sigma: float
    places: int
    count: int


def source_rows(sources):
    """Edge shifts of every device in every place at one sigma, a row each."""
    rows = []
    for source in sources:
        for place in range(source.places):
            rows += [source.sigma * rotate(source.shift, place)] * source.count
    return np.array(rows)


def draw(sources, samples=SAMPLES, seed=SEED):
    """Edge deviations of the sample chips, one row a chip."""
    rows = source_rows(sources)
    generator = np.random.default_rng(seed)
    return generator.standard_normal((samples, len(rows))) @ rows


def spacing_deviation(edges):
    rises = edges[:, :edges.shape[1] // 2]
    return np.roll(rises, -1, axis=1) - rises


def duty_deviation(edges, period):
    """Duty deviation of every phase in percent."""
    count = edges.shape[1] // 2
    return 100 * (edges[:, count:] - edges[:, :count]) / period


def mean_plus_3_sigma(deviations):
    """Mean plus three sigma over the samples of the largest deviation of each sample."""
    worst = np.max(np.abs(deviations), axis=1)
    return worst.mean() + 3 * worst.std()


def combine(sources, period, samples=SAMPLES, seed=SEED):
    """(spacing error in seconds, duty deviation in percent), each as mean plus three sigma."""
    edges = draw(sources, samples, seed)
    return mean_plus_3_sigma(spacing_deviation(edges)), mean_plus_3_sigma(duty_deviation(edges, period))
