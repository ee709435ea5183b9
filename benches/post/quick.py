"""quick's figures from quick_wave.txt in $SIGNOFF_DIR.

Over the last WINDOW_S of the run: ok = 1 only if the loop is in its one correct state
(waves.loop_right) and the macro's output fslow (after the controller's input buffer, fslow_b)
swings within SWING_MARGIN of both rails and has as many rising edges as RO2's node f2, within 1.
A dead f2 or fslow gives ok = 0 (not an error); a garbled or missing file fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

WINDOW_S = 0.5e-6
SWING_MARGIN = 0.1    # V from each rail
NAMES = ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(fslow_b)"]


def figures(wave, vdd):
    t = wave["time"]
    start, stop = t[-1] - WINDOW_S, t[-1]
    mask = waves.window(t, start, stop)
    f2, fs = wave["v(xana.xo.f2)"], wave["v(fslow_b)"]
    f2_edges = waves.edges_between(t, f2, waves.midlevel(t, f2, start, stop), start, stop)
    fs_edges = waves.edges_between(t, fs, vdd / 2, start, stop)
    swings = fs[mask].min() <= SWING_MARGIN and fs[mask].max() >= vdd - SWING_MARGIN
    try:
        f_slow = waves.frequency(t, f2, waves.midlevel(t, f2, start, stop), start, stop)
    except waves.MeasureError:
        f_slow = 0.0      # RO2 is not running: the state check reports it
    try:
        f_out = waves.frequency(t, fs, vdd / 2, start, stop)
    except waves.MeasureError:
        f_out = 0.0
    dv = waves.mean(t, wave["v(xana.xo.vres)"] - wave["v(xana.xo.vfast)"], start, stop)
    pg = waves.mean(t, wave["v(xana.pg)"], start, stop)
    ok = waves.loop_right(f_slow, dv, pg, vdd) and swings and abs(fs_edges - f2_edges) <= 1
    return {"ok": int(ok), "f2_mhz": f_slow / 1e6, "fslow_mhz": f_out / 1e6, "f2_edges": f2_edges,
            "fslow_edges": fs_edges, "vres_vfast_mv": dv * 1e3, "pg_v": pg}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = waves.read_wrdata(os.path.join(folder, "quick_wave.txt"), NAMES)
    for name, value in figures(wave, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
