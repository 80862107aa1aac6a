"""Edge, frequency and phase-error measurements on sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not fall")
    return time, value


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, by linear interpolation."""
    time, value = _checked(time, value)
    above = value >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    low, high = value[index], value[index + 1]
    return time[index] + (threshold - low) / (high - low) * (time[index + 1] - time[index])


def frequency(edges, start=None, stop=None):
    """Mean frequency of the rising edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasurementError("fewer than two edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, feedback):
    """Feedback edge minus reference edge, in seconds, at each reference edge.

    Each reference edge is paired with the feedback edge nearest to it, so the error is positive when the feedback
    lags. Reference edges with no feedback edge within half a reference period are left out at the start and end.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("too few edges to pair")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasurementError("edge times must rise strictly")
    period = np.median(np.diff(reference))
    place = np.searchsorted(feedback, reference)
    before = feedback[np.clip(place - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(place, 0, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    errors = nearest - reference
    keep = np.abs(errors) < period / 2
    if not np.any(keep):
        raise MeasurementError("no feedback edge lies within half a period of a reference edge")
    return reference[keep], errors[keep]


def locked_cycles(errors, window=20e-12, step=2e-12):
    """Cycles at the end of the record in which |error| <= window and the error moves by less than step."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise MeasurementError("at least two phase errors are needed")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("a phase error is not finite")
    count = 0
    for index in range(errors.size - 1, 0, -1):
        if abs(errors[index]) > window or abs(errors[index] - errors[index - 1]) >= step:
            break
        count += 1
    return count


def worst(values, largest=True):
    """The largest (or smallest) of several figures, refusing an empty or non-finite set."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to choose from")
    return float(values.max() if largest else values.min())
