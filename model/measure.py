"""Edge, frequency and detector phase measurements on simulated waveforms."""

import numpy as np

LOCK_CYCLES = 20
LOCK_WANDER = 2e-12
MIN_CROSSINGS = 4


class MeasureError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges are not strictly increasing")
    return edges


def crossings(time, value, level, direction="rising"):
    """Times at which value crosses level, linearly interpolated."""
    time, value = _series(time, value)
    if direction not in ("rising", "falling", "both"):
        raise MeasureError(f"unknown direction {direction!r}")
    below = value < level
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    if direction == "rising":
        index = np.nonzero(rising)[0]
    elif direction == "falling":
        index = np.nonzero(falling)[0]
    else:
        index = np.nonzero(rising | falling)[0]
    span = value[index + 1] - value[index]
    return time[index] + (level - value[index]) / span * (time[index + 1] - time[index])


def frequency(time, value, level, start, stop):
    """Mean frequency of the rising crossings between start and stop."""
    edges = crossings(time, value, level, "rising")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CROSSINGS:
        raise MeasureError(
            f"{edges.size} rising crossings of {level} between {start} and {stop} s, "
            f"at least {MIN_CROSSINGS} needed"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair(edges, others):
    """Each edge with the nearest of the other edges, as two arrays of one length."""
    edges = _edges(edges, "first")
    others = _edges(others, "second")
    index = np.searchsorted(others, edges)
    after = np.clip(index, 0, others.size - 1)
    before = np.clip(index - 1, 0, others.size - 1)
    nearer = np.where(
        np.abs(others[before] - edges) <= np.abs(others[after] - edges), before, after
    )
    return edges, others[nearer]


def phase_errors(ref_edges, fb_edges):
    """Detector phase error per reference edge in seconds, positive when feedback lags."""
    ref, fb = pair(ref_edges, fb_edges)
    return fb - ref


def count_match(ref_edges, fb_edges, window):
    """Reference and feedback edge counts in the half-open window (start, stop]."""
    start, stop = window
    if not stop > start:
        raise MeasureError(f"empty window {window}")
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    count_ref = int(np.count_nonzero((ref > start) & (ref <= stop)))
    count_fb = int(np.count_nonzero((fb > start) & (fb <= stop)))
    return count_ref, count_fb


def locked(ref_edges, fb_edges, cycles=LOCK_CYCLES, wander=LOCK_WANDER):
    """True when the last reference cycles count alike and the phase error holds still."""
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} reference edges, {cycles + 1} needed")

    # edges just past the last reference edge are given half a cycle to arrive
    period = np.median(np.diff(ref[-cycles - 1:]))
    window = (ref[-cycles - 1] - period / 2, ref[-1] + period / 2)
    count_ref, count_fb = count_match(ref, fb, window)
    if count_ref != count_fb:
        return False

    errors = phase_errors(ref[-cycles - 1:], fb)
    return bool(np.ptp(errors) < wander)
