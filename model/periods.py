"""Means over whole periods: every mean the model reads (a ring supply, vres, vslow, vfast, PG) is
taken over a whole number of periods of the ring whose ripple it carries, so that no part of a
period's ripple is left in it.

A mean over a window that is not whole periods is off by up to about (peak to peak) x (the part
period left over) / (window): vslow at ss, -20 C read 0.50462 V over the last 0.2 us of the loop
and 0.50455 V over whole periods of the last 0.8 us (design review K6), the size of the model's
limit. Here:

    edges(t, clock)                    rising crossings of the ring node at its mid-level
    whole_window(edges, start, stop)   the first and last edge inside [start, stop]: n periods
    exact_mean(t, v, t0, t1)           the mean of the piecewise-linear waveform over [t0, t1],
                                       its two ends interpolated (not the nearest samples)
    period_mean(t, v, edges, start, stop)  the two together

Each fails (waves.MeasureError) on a garbled input: unequal lengths, time not increasing, a value
that is not finite, a window outside the run, fewer than min_periods whole periods.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post"))
import waves  # noqa: E402


def _checked(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.size < 2 or t.size != v.size:
        raise waves.MeasureError("a waveform needs two or more points, as many times as values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise waves.MeasureError("a time or value is not finite")
    if np.any(np.diff(t) <= 0):
        raise waves.MeasureError("time does not increase")
    return t, v


def edges(t, clock, start=None, stop=None):
    """Rising crossings of a ring node at its mid-level (half-way between its lowest and highest
    value over [start, stop], by default the whole run)."""
    t, clock = _checked(t, clock)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    level = waves.midlevel(t, clock, start, stop)
    return waves.crossings(t, clock, level)


def whole_window(edge_times, start, stop, min_periods=1):
    """(t0, t1, n): the first and last rising edge inside [start, stop] and the n whole periods
    between them."""
    e = np.asarray(edge_times, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise waves.MeasureError("edge times must be finite and increasing")
    if not stop > start:
        raise waves.MeasureError(f"an empty window {start:g} to {stop:g} s")
    inside = e[(e >= start) & (e <= stop)]
    n = inside.size - 1
    if n < min_periods:
        raise waves.MeasureError(f"{max(n, 0)} whole periods between {start:g} and {stop:g} s, fewer than {min_periods}")
    return float(inside[0]), float(inside[-1]), n


def exact_mean(t, v, t0, t1):
    """Time-weighted mean of the piecewise-linear v(t) over [t0, t1], the ends interpolated."""
    t, v = _checked(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise waves.MeasureError(f"window {t0:g} to {t1:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def period_mean(t, v, edge_times, start, stop, min_periods=1):
    """Mean of v over the whole periods (between rising edges of edge_times) inside [start, stop].
    Returns (mean, t0, t1, n)."""
    t0, t1, n = whole_window(edge_times, start, stop, min_periods)
    return exact_mean(t, v, t0, t1), t0, t1, n
