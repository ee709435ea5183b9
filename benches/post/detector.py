"""detector's figures from the DC sweeps that benches/detector.sp writes in $SIGNOFF_DIR.

At each point (supply end, temperature end) the deck sweeps vfast up from 0 to 0.8 V and down
again, and writes vfast, ts_start's kick, VDD, the current of ts_start's own supply (i(vds)) and
ibk (i(vmibk)). Up: the kick must start high (requested), fall through VDD/2 once and never rise
again; the release is vfast at that edge. Down: the kick must start low, rise once and never fall
again; the re-arm is vfast at that edge. Anything else (no edge, two edges, a wrong start) fails.
Figures: the highest and lowest release and re-arm of the four points, the least hysteresis at
one point (release - re-arm), ts_start's supply current released (vfast 0.8 V, the converting
state) and with the kick on (vfast 0), the least ibk, and each point's release and re-arm.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

POINTS = [("1.08", "-20"), ("1.08", "85"), ("1.32", "-20"), ("1.32", "85")]   # (VDD, temp), as the deck names its files
NAMES = ["v(vfast)", "v(xs.kick)", "v(vdd)", "i(vds)", "i(vmibk)"]
SCALE = "v-sweep"


def trip(vfast, kick, vdd, upward):
    """vfast (V) at the kick's one edge through vdd/2: falling on the way up (the release), rising
    on the way down (the re-arm). Fails unless the sweep starts and ends in the two states and the
    kick has that one edge and no other."""
    vfast, kick = np.asarray(vfast, float), np.asarray(kick, float)
    level = vdd / 2
    start_high = upward
    if (kick[0] > level) != start_high or (kick[-1] > level) == start_high:
        raise waves.MeasureError(f"kick {kick[0]:.3g} V at the sweep's start and {kick[-1]:.3g} V at its end: "
                                 f"not {'requested then released' if upward else 'released then requested'}")
    wanted = waves.crossings(vfast, kick, level, rising=not upward)
    other = waves.crossings(vfast, kick, level, rising=upward)
    if wanted.size != 1 or other.size != 0:
        raise waves.MeasureError(f"the kick has {wanted.size + other.size} edges in one sweep, not one")
    return float(wanted[0])


def point(up, down, vdd):
    """Figures of one point from its two sweeps ({name: array} as read_wrdata gives them)."""
    for sweep in (up, down):
        if not np.allclose(sweep["v(vdd)"], vdd, atol=1e-3):
            raise waves.MeasureError(f"VDD {sweep['v(vdd)'][0]:.3f} V in a file of the {vdd} V point")
    if not (up["v(vfast)"][0] < up["v(vfast)"][-1] and down["v(vfast)"][0] > down["v(vfast)"][-1]):
        raise waves.MeasureError("the upward sweep does not rise or the downward one does not fall")
    release = trip(up["v(vfast)"], up["v(xs.kick)"], vdd, upward=True)
    rearm = trip(down["v(vfast)"], down["v(xs.kick)"], vdd, upward=False)
    return {
        "rel": release,
        "arm": rearm,
        "i_start": -float(up["i(vds)"][-1]),
        "i_kick": -float(up["i(vds)"][0]),
        "ibk": float(up["i(vmibk)"][-1]),
    }


def tag(vdd, temp):
    return f"{vdd.replace('.', 'v')}_{temp.replace('-', 'm')}c"


def figures(points):
    """{name: value} over the points ({(vdd, temp): point()})."""
    if not points:
        raise waves.MeasureError("no points")
    rel = [p["rel"] for p in points.values()]
    arm = [p["arm"] for p in points.values()]
    out = {
        "rel_max_v": max(rel),
        "rel_min_v": min(rel),
        "arm_max_v": max(arm),
        "arm_min_v": min(arm),
        "hyst_min_v": min(p["rel"] - p["arm"] for p in points.values()),
        "i_start_ua": max(p["i_start"] for p in points.values()) * 1e6,
        "i_kick_ua": max(p["i_kick"] for p in points.values()) * 1e6,
        "ibk_min_ua": min(p["ibk"] for p in points.values()) * 1e6,
    }
    for (vdd, temp), p in points.items():
        out[f"rel_{tag(vdd, temp)}_v"] = p["rel"]
        out[f"arm_{tag(vdd, temp)}_v"] = p["arm"]
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    points = {}
    for vdd, temp in POINTS:
        up, down = (waves.read_wrdata(os.path.join(folder, f"detector_{vdd}_{temp}_{way}.txt"), NAMES, scale=SCALE)
                    for way in ("up", "down"))
        points[(vdd, temp)] = point(up, down, float(vdd))
    for name, value in figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
