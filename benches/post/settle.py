"""settle's figures from settle_wave.txt in $SIGNOFF_DIR.

settle_us: the time from the enable edge (t = 0; 0.3 us in the wake bench, after power-down)
after which f_slow, averaged over each run of AVG_PERIODS periods of RO2's node f2, stays within
0.05% of its final value (the mean over the last FINAL_S of the run). right_state: 1 only if PG,
vfast, vres and vslow at the enable edge (the first point of the transient in settle, where the .ic
holds them; the last point before the edge in wake) lie within 50 mV of the intended start state
(the start was really set) and the run ends in the one correct state (f2 in its band, vres = vfast
within a few mV, PG in its band) with ts_start quiet: its kick and the amplifier's hold below
VDD/2 through the whole final window (a kick that toggles with the loop running is a relaxation
cycle, not a settled loop); loop_right is the loop's part alone, kick_quiet the start-up's. The
start is read at the edge itself, not later: the circuit legitimately moves PG and the ring
supplies within 1 ns. A run whose f_slow never settles, or whose RO2 is dead, gives settle_us = 999.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

TOL = 5e-4            # 0.05 %
AVG_PERIODS = 8       # f_slow is read as a counter would: over whole periods, not one edge
FINAL_S = 0.5e-6      # the final value: the mean over the last 0.5 us (about 28 periods)
START_TOL = 50e-3     # V, at the edge
NOT_SETTLED = 999.0   # us: printed when f_slow never settles inside the run (or RO2 is dead)


WAKE_EDGE = 0.3e-6   # s: the wake bench's enable edge, after 0.3 us of power-down
WAKE = 3             # the start code of the wake bench: from power-down, at rest
START_NODES = ("v(xana.pg)", "v(xana.xo.vfast)", "v(xana.xo.vres)", "v(xana.xo.vslow)")
KICK_NODES = ("v(xana.xo.xstart.kick)", "v(xana.xo.hold)")   # ts_start's kick, the amplifier's hold


def intended(start, vdd):
    """PG, vfast, vres, vslow of each start state: 0 zero, 1 overdriven, 2 half-charged, 3 power-down."""
    return {0: (0.0, 0.0, 0.0, 0.0), 1: (0.0, vdd, vdd, vdd), 2: (vdd / 2, vdd / 2, vdd / 2, vdd / 2),
            WAKE: (vdd, 0.0, 0.0, 0.0)}[start]


def settle_time(edges, final_start):
    """Time after which the AVG_PERIODS-period frequency stays within TOL of the final value.

    edges: rising-edge times of f2. The final value is the mean frequency of the edges after
    final_start. Returns (settle time, final frequency)."""
    edges = np.asarray(edges, float)
    tail = edges[edges >= final_start]
    if tail.size < 3:
        raise waves.MeasureError("too few edges at the end of the run for a final frequency")
    final = (tail.size - 1) / (tail[-1] - tail[0])
    if edges.size < AVG_PERIODS + 1:
        raise waves.MeasureError("too few edges for one averaged period")
    f = AVG_PERIODS / (edges[AVG_PERIODS:] - edges[:-AVG_PERIODS])
    ends = edges[AVG_PERIODS:]
    off = np.nonzero(np.abs(f / final - 1) > TOL)[0]
    if off.size and ends[off[-1]] >= final_start:
        raise waves.MeasureError("f_slow is still moving in the final window: the run is too short to settle")
    return (float(ends[off[-1]]) if off.size else float(edges[AVG_PERIODS])), final


def final_window(t, edges, t_end):
    """The window that the run's end values are read over: whole periods of f2 (from its first
    rising edge in the last FINAL_S to its last one), so that a mean of a node that ripples at
    RO2's edges takes no part of a period twice. With fewer than two edges there (RO2 dead) it is
    the last FINAL_S itself, which the state check then reports."""
    tail = edges[edges >= t_end - FINAL_S]
    if tail.size < 2:
        return t_end - FINAL_S, t_end
    return float(tail[0]), float(tail[-1])


def _end_edges(wave):
    """The run's time, its end, and f2's rising edges at the level of its last FINAL_S."""
    t = wave["time"]
    t_end = t[-1]
    f2 = wave["v(xana.xo.f2)"]
    return t, t_end, waves.crossings(t, f2, waves.midlevel(t, f2, t_end - FINAL_S, t_end))


def end_state(wave, vdd):
    """The run's end, over whole periods of f2 in its last FINAL_S: (settle time, or None when
    f_slow never settles or RO2 is dead; the final f_slow, 0 when RO2 is dead; mean vres - vfast;
    mean PG; whether the loop is right)."""
    t, t_end, edges = _end_edges(wave)
    try:
        t_settle, final = settle_time(edges, t_end - FINAL_S)
    except waves.MeasureError:
        t_settle = None
        # The state is judged apart from the settling: f_slow over whole periods of the last
        # FINAL_S, 0 when RO2 gives too few edges there (dead). A loop in its correct state whose
        # 8-period f_slow still moves by more than TOL (RO1 beating RO2) is not settled, but
        # still in its correct state.
        # RO2 must run through the whole window (its first and last edges within two of its
        # periods of the window's ends), or it counts as dead: a ring that starts inside the
        # window has not shown its state.
        tail = edges[edges >= t_end - FINAL_S]
        final = 0.0
        if tail.size >= 3:
            period = (tail[-1] - tail[0]) / (tail.size - 1)
            if tail[0] - (t_end - FINAL_S) <= 2 * period and t_end - tail[-1] <= 2 * period:
                final = 1 / period
    a, b = final_window(t, edges, t_end)
    dv = waves.mean(t, wave["v(xana.xo.vres)"] - wave["v(xana.xo.vfast)"], a, b)
    pg = waves.mean(t, wave["v(xana.pg)"], a, b)
    return t_settle, final, dv, pg, waves.loop_right(final, dv, pg, vdd)


def end_levels(wave, vdd):
    """Mean vfast, the voltage across MA (the bench's supply less vfast: MA's headroom), and the
    peak-to-peak ripple of vslow, vres, vfast and PG, over the same whole periods as end_state."""
    t, t_end, edges = _end_edges(wave)
    a, b = final_window(t, edges, t_end)
    inside = (t >= a) & (t <= b)
    vfast = waves.mean(t, wave["v(xana.xo.vfast)"], a, b)
    out = {"vfast_v": vfast, "ma_vsd_v": vdd - vfast}
    for key, name in (("vslow_pp_mv", "v(xana.xo.vslow)"), ("vres_pp_mv", "v(xana.xo.vres)"),
                      ("vfast_pp_mv", "v(xana.xo.vfast)"), ("pg_pp_mv", "v(xana.pg)")):
        v = wave[name][inside]
        out[key] = float(v.max() - v.min()) * 1e3
    return out


def kick_quiet(wave, vdd):
    """The highest kick and hold over the final window (whole periods of f2, as end_state's), and
    whether both stay below VDD/2 all through it: a single sample of either above half the supply
    means ts_start acted in the final window."""
    t, t_end, edges = _end_edges(wave)
    a, b = final_window(t, edges, t_end)
    inside = (t >= a) & (t <= b)
    highest = [float(wave[name][inside].max()) for name in KICK_NODES]
    return highest[0], highest[1], all(v < vdd / 2 for v in highest)


def figures(wave, start, vdd):
    t = wave["time"]
    t_edge = WAKE_EDGE if start == WAKE else 0.0
    if t[0] > t_edge:
        raise waves.MeasureError(f"the run starts at {t[0]:g} s, after the enable edge")
    at_edge = [float(np.interp(t_edge, t, wave[name])) for name in START_NODES]
    kept = all(abs(v - w) <= START_TOL for v, w in zip(at_edge, intended(start, vdd)))
    t_settle, final, dv, pg, loop_right = end_state(wave, vdd)
    kick_max, hold_max, quiet = kick_quiet(wave, vdd)
    # RO2 dead or still moving at the end: not settled
    settle = NOT_SETTLED * 1e-6 if t_settle is None else t_settle - t_edge
    right = kept and loop_right and quiet
    return {
        "settle_us": settle * 1e6,
        "right_state": int(right),
        "start_kept": int(kept),
        "loop_right": int(loop_right),
        "kick_quiet": int(quiet),
        "kick_max_v": kick_max,
        "hold_max_v": hold_max,
        "pg_start": at_edge[0],
        "vfast_start": at_edge[1],
        "vres_start": at_edge[2],
        "vslow_start": at_edge[3],
        "fslow_mhz": final / 1e6,
        "vres_vfast_mv": dv * 1e3,
        "pg_v": pg,
        **end_levels(wave, vdd),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    start = WAKE if "--wake" in sys.argv else int(float(os.environ["SIGNOFF_START"]))
    names = ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(xana.xo.vslow)", *KICK_NODES]
    wave = waves.read_wrdata(os.path.join(folder, "settle_wave.txt"), names)
    for name, value in figures(wave, start, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
