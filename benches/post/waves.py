"""Waveform measurements shared by the benches' post scripts.

Each function takes plain arrays (time in seconds) and raises MeasureError when its input cannot
give an answer: an empty or garbled file, a missing column, a window outside the run, too few
edges. A caller never turns that into a number.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


# The loop's one correct state, as every bench checks it: RO2 runs in its band (R5's band with
# margin, at any corner), the amplifier holds vres = vfast within a few mV, and PG is neither near
# VSS (runaway) nor near VDD (zero current).
F2_BAND = (20e6, 150e6)   # Hz
VRES_VFAST_MAX = 5e-3     # V
PG_MARGIN = 0.2           # V


def loop_right(f_slow, vres_minus_vfast, pg, vdd):
    """Whether f_slow (Hz), the mean vres - vfast (V) and the mean PG (V) show the correct state."""
    return (F2_BAND[0] <= f_slow <= F2_BAND[1] and abs(vres_minus_vfast) <= VRES_VFAST_MAX
            and PG_MARGIN <= pg <= vdd - PG_MARGIN)


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for the scale ('time', or 'v-sweep' of a DC sweep) and each of names;
    fails on a missing file, column or a non-numeric or non-finite entry, and on time running
    backwards (a DC sweep may run either way)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or rows.size == 0:
        raise MeasureError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    out = {scale: columns.get(scale)}
    if out[scale] is None:
        raise MeasureError(f"{path}: no {scale} column")
    if scale == "time" and np.any(np.diff(out["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
        out[name] = columns[name.lower()]
    return out


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising) or downwards, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("a waveform needs two or more points, as many times as values")
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t, v, level, rising=True, after=-math.inf):
    times = crossings(t, v, level, rising)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return float(times[0])


def window(t, start, stop):
    """Index mask of start <= t <= stop; fails if the window is not inside the run."""
    t = np.asarray(t, float)
    if not (stop > start) or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    return (t >= start) & (t <= stop)


def mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop] (trapezoids on the simulator's own steps)."""
    mask = window(t, start, stop)
    tt, vv = np.asarray(t, float)[mask], np.asarray(v, float)[mask]
    if tt.size < 2:
        raise MeasureError("fewer than two points in the window")
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (tt[-1] - tt[0]))


def edges_between(t, v, level, start, stop):
    """Number of rising crossings of level in [start, stop)."""
    window(t, start, stop)
    times = crossings(t, v, level)
    return int(np.count_nonzero((times >= start) & (times < stop)))


def frequency(t, v, level, start, stop):
    """Mean frequency from the first to the last rising edge inside [start, stop]."""
    window(t, start, stop)
    times = crossings(t, v, level)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise MeasureError(f"{times.size} rising edges between {start:g} and {stop:g} s: too few for a frequency")
    return float((times.size - 1) / (times[-1] - times[0]))


def midlevel(t, v, start, stop):
    """Half-way between the lowest and highest value in the window: a ring node's threshold."""
    mask = window(t, start, stop)
    vv = np.asarray(v, float)[mask]
    return float((vv.max() + vv.min()) / 2)
