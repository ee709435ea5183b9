"""bias_start's figures from bias_start.txt in $SIGNOFF_DIR.

The en edge is at EDGE. ib's final value is its mean over the last FINAL_S of the run.
t_start_us: from the edge to ib's first rise through 90 % of that final value.
started: 1 when ib stays within SETTLED_TOL of its final value from EDGE + BUDGET to the end, and
the final value lies in IB_BAND, the constant-gm reference's current; else 0 (t_start_us is then
NOT_STARTED when ib never reaches 90 % or its final value is out of the band).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

EDGE = 0.5e-6          # s: the en source's edge (bench)
BUDGET = 1e-6          # s: the row's start-time limit; from here on ib must have reached its final value
FINAL_S = 0.5e-6       # s: ib's final value is its mean over the run's last 0.5 us
SETTLED_TOL = 0.03     # within 3 %
# The reference gives I = n (kT/q) ln 8 / R: 0.75 to 1.35 uA at the corners from -20 to 85 C
# (bias_start at tt, ss, ff). The wrong states of a constant-gm loop sit near zero (a low-current
# state of 40 nA was once seen at ff, 85 C: docs/design-notes.md, item 13), so a band of 0.4 to
# 2.5 uA tells them apart with margin on both sides.
IB_BAND = (0.4e-6, 2.5e-6)
NOT_STARTED = 999.0    # us


def figures(t, ib, edge=EDGE):
    """t_start_us, started and ib's final value (A) from one run of ib against time."""
    t, ib = np.asarray(t, float), np.asarray(ib, float)
    t_end = t[-1]
    if t_end - FINAL_S < edge + BUDGET:
        raise waves.MeasureError("the run ends before the final window: too short")
    final = waves.mean(t, ib, t_end - FINAL_S, t_end)
    late = waves.window(t, edge + BUDGET, t_end)
    in_band = IB_BAND[0] <= final <= IB_BAND[1]
    settled = bool(np.all(np.abs(ib[late] - final) <= SETTLED_TOL * abs(final))) if final != 0 else False
    t_start_us = NOT_STARTED
    if in_band:   # 90 % of a wrong final value is no start
        try:
            t_start_us = (waves.first_crossing(t, ib, 0.9 * final, rising=True, after=edge) - edge) * 1e6
        except waves.MeasureError:
            pass
    started = int(in_band and settled and t_start_us != NOT_STARTED)
    return t_start_us, started, final


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = ["i(vmib)", "i(vmibv)", "i(vmibs)", "i(vmibk)", "i(vdd)"]
    wave = waves.read_wrdata(os.path.join(folder, "bias_start.txt"), names)
    t = wave["time"]
    t_start_us, started, ib = figures(t, wave["i(vmib)"])
    t_end = t[-1]
    out = {
        "t_start_us": t_start_us,
        "started": started,
        "ib_ua": ib * 1e6,
        "ibv_ua": waves.mean(t, wave["i(vmibv)"], t_end - FINAL_S, t_end) * 1e6,
        "ibs_ua": waves.mean(t, wave["i(vmibs)"], t_end - FINAL_S, t_end) * 1e6,
        "ibk_ua": waves.mean(t, wave["i(vmibk)"], t_end - FINAL_S, t_end) * 1e6,
        "i_vdd_ua": -waves.mean(t, wave["i(vdd)"], t_end - FINAL_S, t_end) * 1e6,
        "i_pd_na": -waves.mean(t, wave["i(vdd)"], EDGE - 0.2e-6, EDGE) * 1e9,
    }
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
