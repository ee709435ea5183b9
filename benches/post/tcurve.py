"""tcurve's figures from its seven points (point_tT.txt): the smallest local slope of f_slow,
the error after the two-point trim at 25 and 85 C with the fixed K2 (trim/transfer.py), and the
K2 that this corner alone would fit; start_off_mv when the first point started from the settled-state
table (benches/post/states.py)."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "trim"))
import points  # noqa: E402
import states  # noqa: E402
import transfer  # noqa: E402

TEMPS = [-20, 0, 25, 40, 55, 70, 85]


def figures(temps, freqs, k2=transfer.K2):
    temps, freqs = np.asarray(temps, float), np.asarray(freqs, float)
    if temps.size < 7 or np.any(np.diff(temps) <= 0) or temps.size != freqs.size:
        raise ValueError("tcurve needs seven or more rising temperatures, one frequency each")
    f25, f85 = freqs[temps == 25], freqs[temps == 85]
    if f25.size != 1 or f85.size != 1:
        raise ValueError("the trim points 25 and 85 C must be among the points")
    slopes = np.diff(freqs) / np.diff(temps)
    err = [transfer.temperature(f, f25[0], f85[0], k2) - t for t, f in zip(temps, freqs)]
    worst = max(err, key=abs)
    return {"slope_min_mhz_per_c": float(slopes.min() / 1e6),
            "err_max_c": float(abs(worst)),
            "err_worst_signed_c": float(worst),
            "k2_fit": transfer.fit_k2(temps, freqs, f25[0], f85[0]),
            "k2_used": k2,
            **{f"fslow_mhz_t{int(t)}".replace("-", "m"): f / 1e6 for t, f in zip(temps, freqs)}}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    freqs = [points.read(folder, f"point_t{t}.txt", vdd) for t in TEMPS]
    for name, value in {**figures(TEMPS, freqs), **states.start_offset(folder)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
