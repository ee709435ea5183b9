"""Figures of the start-up rows with en held high (benches/ramp.sp, benches/brownout.sp), from
startup_wave.txt in $SIGNOFF_DIR.

settle_us: settle's measure (settle.settle_time: the 8-period f_slow within 0.05 % of the mean of
the last 0.5 us), counted from the supply's return: the first time after the supply's lowest point
at which v(vdda) is back within RETURN_TOL of VDD. Settled before the return prints 0; never
settled (or RO2 dead) prints 999, as settle does.
right_state: 1 only if the start was really exercised and the run ends in the one correct state
(waves.loop_right over the last 0.5 us, as settle). Exercised means, for the ramp, every node and
the supply at 0 V at t = 0 (within settle's 50 mV); for the brown-out, the loop in its correct state
over the PRE_S before the dip and the supply down to within 50 mV of BROWNOUT_LOW.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import settle  # noqa: E402
import waves  # noqa: E402

NAMES = ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(xana.xo.vslow)", "v(vdda)"]
RETURN_TOL = 0.5e-3   # V: the supply is back (0.5 ohm source resistance drops about 50 uV at most)
DROP_TOL = 10e-3      # V: the dip has begun
PRE_S = 0.2e-6        # s: the window before the dip in which the loop must already be right
BROWNOUT_LOW = 0.5    # V: the bottom of the dip in benches/brownout.sp
LOW_TOL = settle.START_TOL


def supply_return(t, vdda, vdd):
    """First time after the supply's lowest point at which it is within RETURN_TOL of vdd."""
    t, vdda = np.asarray(t, float), np.asarray(vdda, float)
    low = int(np.argmin(vdda))
    if vdd - vdda[low] <= RETURN_TOL:
        raise waves.MeasureError("the supply never left VDD")
    after = np.nonzero(vdda[low:] >= vdd - RETURN_TOL)[0]
    if after.size == 0:
        raise waves.MeasureError("the supply never returned to VDD")
    i = low + int(after[0])
    level = vdd - RETURN_TOL
    return float(t[i - 1] + (level - vdda[i - 1]) * (t[i] - t[i - 1]) / (vdda[i] - vdda[i - 1]))


def supply_drop(t, vdda, vdd):
    """First time at which the supply has fallen DROP_TOL below vdd."""
    return waves.first_crossing(t, vdda, vdd - DROP_TOL, rising=False)


def state_at(wave, when):
    """PG, vfast, vres (V) at time when."""
    return [float(np.interp(when, wave["time"], wave[name])) for name in ("v(xana.pg)", "v(xana.xo.vfast)", "v(xana.xo.vres)")]


def before_dip(wave, vdd):
    """Whether the loop is right over the PRE_S before the dip, and f_slow there (Hz, 0 if dead)."""
    t = wave["time"]
    t_drop = supply_drop(t, wave["v(vdda)"], vdd)
    start = t_drop - PRE_S
    if start < t[0]:
        raise waves.MeasureError(f"the dip begins at {t_drop:g} s, before a {PRE_S:g} s window")
    f2 = wave["v(xana.xo.f2)"]
    try:
        f_pre = waves.frequency(t, f2, waves.midlevel(t, f2, start, t_drop), start, t_drop)
    except waves.MeasureError:
        f_pre = 0.0
    dv = waves.mean(t, wave["v(xana.xo.vres)"] - wave["v(xana.xo.vfast)"], start, t_drop)
    pg = waves.mean(t, wave["v(xana.pg)"], start, t_drop)
    return waves.loop_right(f_pre, dv, pg, vdd), f_pre


def figures(wave, vdd, kind):
    """kind: 'ramp' or 'brownout'."""
    t = wave["time"]
    t_ret = supply_return(t, wave["v(vdda)"], vdd)
    out = {}
    if kind == "ramp":
        at0 = [wave[name][0] for name in ("v(xana.pg)", "v(xana.xo.vfast)", "v(xana.xo.vres)", "v(xana.xo.vslow)", "v(vdda)")]
        kept = all(abs(v) <= settle.START_TOL for v in at0)
    elif kind == "brownout":
        pre_right, f_pre = before_dip(wave, vdd)
        v_min = float(np.min(wave["v(vdda)"]))
        kept = pre_right and abs(v_min - BROWNOUT_LOW) <= LOW_TOL
        out |= {"pre_right": int(pre_right), "fslow_pre_mhz": f_pre / 1e6, "vdda_min_v": v_min}
    else:
        raise ValueError(f"unknown start-up run {kind!r}")
    t_settle, final, dv, pg, loop_right = settle.end_state(wave, vdd)
    settle_us = settle.NOT_SETTLED if t_settle is None else max(0.0, t_settle - t_ret) * 1e6
    pg_r, vf_r, vr_r = state_at(wave, t_ret)
    return {
        "settle_us": settle_us,
        "right_state": int(kept and loop_right),
        "start_kept": int(kept),
        "loop_right": int(loop_right),
        "fslow_mhz": final / 1e6,
        "vres_vfast_mv": dv * 1e3,
        "pg_v": pg,
        "t_return_us": t_ret * 1e6,
        "pg_return_v": pg_r,
        "vfast_return_v": vf_r,
        "vres_return_v": vr_r,
        **out,
    }


def main():
    kinds = [arg[2:] for arg in sys.argv[1:] if arg in ("--ramp", "--brownout")]
    if len(kinds) != 1:
        sys.exit("usage: startup.py --ramp | --brownout")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = waves.read_wrdata(os.path.join(folder, "startup_wave.txt"), NAMES)
    for name, value in figures(wave, vdd, kinds[0]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
