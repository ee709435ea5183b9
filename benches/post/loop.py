"""loop's figures: the regulation loop's gain from the two Middlebrook runs of benches/loop.sp.

Each tone is demodulated over its run's window (a whole number of periods of every tone: 2 us),
the last 2 us of each run: SETTLED_WINDOW in a run that starts from a settled state (the current
run always, the voltage run when benches/states.ctl has the corner), WOKEN_WINDOW in a voltage run
that wakes the macro from power-down. start_off_mv (benches/post/states.py) is printed when the
voltage run started from the table.
Tv = -V(pg_a)/V(pg) from the voltage run, Ti = -I(Vma)/I(Vmb) from the current run, and
T = (Tv Ti - 1)/(Tv + Ti + 2). The loop's state is checked first in both runs; a run in the wrong
state, or a gain with no unity crossing among the tones, fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import states  # noqa: E402
import waves  # noqa: E402

TONES = [0.5e6 * k for k in (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48)]
WOKEN_WINDOW = (1.5e-6, 3.5e-6)
SETTLED_WINDOW = (0.5e-6, 2.5e-6)


def phasor(t, v, f, start, stop):
    """Complex amplitude of the tone f in v over [start, stop]: (2/T) * integral v exp(-j w t) dt."""
    mask = waves.window(t, start, stop)
    periods = (stop - start) * f
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise waves.MeasureError(f"the window holds {periods:g} periods of {f:g} Hz, not a whole number")
    t, v = np.asarray(t, float), np.asarray(v, float)
    # the window's own ends, interpolated, so that it holds exactly whole periods
    tt = np.concatenate([[start], t[mask & (t > start) & (t < stop)], [stop]])
    vv = np.interp(tt, t, v)
    # integrate v exp(-jwt) exactly for v linear between the simulator's own time points
    w = 2 * np.pi * f
    e0, e1 = np.exp(-1j * w * tt[:-1]), np.exp(-1j * w * tt[1:])
    h = np.diff(tt)
    slope = np.diff(vv) / h
    # integral over one step of (v0 + s (t - t0)) exp(-jwt) dt
    part = (vv[:-1] * e0 - vv[1:] * e1) / (1j * w) + slope * (e1 - e0) / (w * w)
    return 2 * np.sum(part) / (tt[-1] - tt[0])


def combine(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(freqs, gains):
    """Unity-gain frequency and phase margin of the loop gain T at the given tones.

    The first tone pair where |T| falls through 1 is interpolated in log-log (magnitude) and
    linear-in-log-f (unwrapped phase). Returns (ugf, pm_deg)."""
    freqs, gains = np.asarray(freqs, float), np.asarray(gains, complex)
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0) or freqs.size != gains.size:
        raise waves.MeasureError("crossover needs rising frequencies, one gain each")
    mag = np.abs(gains)
    if not np.all(np.isfinite(mag)) or np.any(mag == 0):
        raise waves.MeasureError("a loop gain is zero or not finite")
    phase = np.unwrap(np.angle(gains))
    # the loop gain is positive real at low frequency; unwrap from there
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    down = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if down.size == 0:
        raise waves.MeasureError(f"no unity crossing between {freqs[0]:g} and {freqs[-1]:g} Hz (|T| = {mag[0]:.3g} to {mag[-1]:.3g})")
    k = down[0]
    x0, x1 = np.log(freqs[k]), np.log(freqs[k + 1])
    y0, y1 = np.log(mag[k]), np.log(mag[k + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    ph = phase[k] + (phase[k + 1] - phase[k]) * (x - x0) / (x1 - x0)
    return float(np.exp(x)), float(180 + np.degrees(ph))


def state_ok(run, vdd, window):
    dv = waves.mean(run["time"], run["v(xo.vres)"] - run["v(xo.vfast)"], *window)
    pg = waves.mean(run["time"], run["v(pg)"], *window)
    f2 = run["v(xo.f2)"]
    level = waves.midlevel(run["time"], f2, *window)
    f = waves.frequency(run["time"], f2, level, *window)
    return waves.loop_right(f, dv, pg, vdd), dv, pg


def figures(vrun, irun, vdd, v_window=SETTLED_WINDOW):
    for name, run, window in (("voltage", vrun, v_window), ("current", irun, SETTLED_WINDOW)):
        if run["time"][-1] < window[1]:
            raise waves.MeasureError(f"the {name} run ends at {run['time'][-1]:g} s, inside its window {window}")
        ok, dv, pg = state_ok(run, vdd, window)
        if not ok:
            raise waves.MeasureError(f"{name} run not in the correct state: vres - vfast = {dv*1e3:.2f} mV, PG = {pg:.3f} V")
    tv = np.array([-phasor(vrun["time"], vrun["v(pg_a)"], f, *v_window) / phasor(vrun["time"], vrun["v(pg)"], f, *v_window) for f in TONES])
    ti = np.array([-phasor(irun["time"], irun["i(vma)"], f, *SETTLED_WINDOW) / phasor(irun["time"], irun["i(vmb)"], f, *SETTLED_WINDOW) for f in TONES])
    gain = combine(tv, ti)
    ugf, pm = crossover(TONES, gain)
    ugf_v, pm_v = crossover(TONES, tv)
    out = {"pm_deg": pm, "ugf_mhz": ugf / 1e6, "pm_voltage_only_deg": pm_v,
           "amp_ib_ua": waves.mean(vrun["time"], vrun["i(vib)"], *v_window) * 1e6,
           "t_lowest_db": 20 * np.log10(abs(gain[0]))}
    for f, g in zip(TONES, gain):
        out[f"t_db_{f/1e6:g}mhz".replace(".", "p")] = 20 * np.log10(abs(g))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(pg_a)", "v(pg)", "i(vma)", "i(vmb)", "i(vib)", "v(xo.vres)", "v(xo.vfast)", "v(xo.f2)"]
    vrun = waves.read_wrdata(os.path.join(folder, "loop_v.txt"), names)
    irun = waves.read_wrdata(os.path.join(folder, "loop_i.txt"), names)
    start = states.start_offset(folder)
    window = SETTLED_WINDOW if start else WOKEN_WINDOW
    for name, value in {**figures(vrun, irun, vdd, window), **start}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
