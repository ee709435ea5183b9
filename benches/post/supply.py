"""supply's figures: f_slow at 1.08, 1.2 and 1.32 V at the corner's temperature, read as
temperature through the local slope taken at the corner's own supply and temperature
(point_tlo.txt, point_thi.txt at the temperatures in slope_temps.txt).
psrr_c_per_v is the worse of the two half-intervals of the supply range; start_off_mv when the first
point started from the settled-state table (benches/post/states.py)."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import points  # noqa: E402
import states  # noqa: E402
import waves  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)


def figures(f_by_supply, f_lo, f_hi, t_lo, t_hi):
    if not t_hi > t_lo:
        raise waves.MeasureError(f"slope temperatures {t_lo}, {t_hi} are not rising")
    slope = (f_hi - f_lo) / (t_hi - t_lo)
    if slope <= 0:
        raise waves.MeasureError(f"f_slow does not rise with temperature here: {slope/1e6:.4g} MHz/C")
    f1, f2, f3 = (f_by_supply[v] for v in SUPPLIES)
    low = abs(f2 - f1) / slope / (SUPPLIES[1] - SUPPLIES[0])
    high = abs(f3 - f2) / slope / (SUPPLIES[2] - SUPPLIES[1])
    return {"psrr_c_per_v": max(low, high), "psrr_low_c_per_v": low, "psrr_high_c_per_v": high,
            "slope_mhz_per_c": slope / 1e6, **{f"fslow_mhz_v{v:g}".replace(".", "p"): f_by_supply[v] / 1e6 for v in SUPPLIES}}


def read_temps(path):
    try:
        words = open(path).read().split()
        t_lo, t_hi = float(words[0]), float(words[1])
    except (OSError, ValueError, IndexError) as error:
        raise waves.MeasureError(f"{path}: {error}") from error
    return t_lo, t_hi


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    f_by_supply = {v: points.read(folder, f"point_v{v:g}.txt", v) for v in SUPPLIES}
    t_lo, t_hi = read_temps(os.path.join(folder, "slope_temps.txt"))
    f_lo, f_hi = points.read(folder, "point_tlo.txt", vdd), points.read(folder, "point_thi.txt", vdd)
    for name, value in {**figures(f_by_supply, f_lo, f_hi, t_lo, t_hi), **states.start_offset(folder)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
