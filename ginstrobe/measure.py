"""Edge times, phase error and step tables from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _checked(t, v)
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(t, vp, vn, edge="rise"):
    """Times at which vp - vn crosses zero (rise: vp goes above vn)."""
    t, vp = _checked(t, vp)
    _, vn = _checked(t, vn)
    return crossings(t, vp - vn, 0.0, edge)


def phase_error(reference, signal, period):
    """Error of each signal edge against the nearest reference edge, wrapped into [-T/2, T/2).

    Positive means the signal edge is late. Returns (times of the signal edges, errors)."""
    reference = np.asarray(reference, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if reference.size == 0 or signal.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(reference, signal), 1, reference.size - 1) if reference.size > 1 \
        else np.zeros(signal.size, dtype=int)
    if reference.size > 1:
        before = reference[index - 1]
        after = reference[index]
        nearest = np.where(np.abs(signal - before) <= np.abs(after - signal), before, after)
    else:
        nearest = reference[index]
    error = signal - nearest
    error = (error + period / 2) % period - period / 2
    return signal, error


def step_table(delays):
    """Steps of a delay table in code order: steps, mean step, smallest and largest step over the mean.

    The mean is (last - first) / (codes - 1), so a negative step (non-monotonic) shows as a negative ratio."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasureError("a delay table needs two or more finite entries")
    steps = np.diff(delays)
    mean = (delays[-1] - delays[0]) / steps.size
    if mean == 0:
        raise MeasureError("table has no span")
    ratios = steps / mean
    return steps, mean, float(ratios.min()), float(ratios.max())


def worst(values, key=max):
    """Worst of per-case figures (key=max or min); an empty or non-finite set fails."""
    values = [float(x) for x in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return key(values)


def loop_figures(errors, lock, window=32, bound=25e-12):
    """Loop rows from per-cycle phase errors (s) and lock flags, counted from the run's start.

    locked: lock high for the last `window` cycles with every error within +-bound there.
    relock_cycles: cycles from the start to the last cycle whose error lies outside +-bound (0 if none).
    static_error: magnitude of the mean error over the last `window` cycles; dj_pp: its peak-to-peak."""
    errors = np.asarray(errors, dtype=float)
    lock = np.asarray(lock)
    if errors.ndim != 1 or errors.shape != lock.shape:
        raise MeasureError("errors and lock flags must be equal 1-D arrays, one entry a cycle")
    if errors.size < window:
        raise MeasureError(f"{errors.size} cycles, fewer than the {window}-cycle lock window")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a cycle has no phase error")
    tail = errors[-window:]
    outside = np.nonzero(np.abs(errors) > bound)[0]
    return {
        "locked": int(bool(np.all(lock[-window:])) and bool(np.all(np.abs(tail) <= bound))),
        "relock_cycles": int(outside[-1] + 1) if outside.size else 0,
        "static_error_ps": abs(float(tail.mean())) * 1e12,
        "dj_pp_ps": float(tail.max() - tail.min()) * 1e12,
    }


def series(t, x):
    """A sampled waveform as two float arrays, checked: equal 1-D, finite, time rising strictly."""
    return _checked(t, x)


def window_mean(t, x, start, end):
    """Time average of x over [start, end], with the ends interpolated."""
    t, x = series(t, x)
    if not (t[0] <= start < end <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.interp(times, t, x)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))
