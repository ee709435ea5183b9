"""f_slow and the loop's state at one settled point of tcurve or supply (a wrdata file with f2,
vres, vfast and PG): f_slow over the last READ_S of the run, which must agree within STILL between
its two halves (the point has settled), and the state check of the other benches. The deck sets
each point's length: the first point wakes from power-down and is read after the slowest wake-up
seen (1.9 us, ss at -20 C); later points start near the correct state."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

READ_S = 0.6e-6         # the read window: the last 0.6 us of each point
STILL = 5e-4            # 0.05 %: the two halves of the window agree
NAMES = ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)"]


def settled(wave, vdd, read_s=READ_S, still=STILL):
    """f_slow over the last read_s of a point (Hz) and the mean of each of the wave's other columns
    over the same window; fails if the point is in the wrong state or its two halves differ by
    more than still. tcurve and supply read with the defaults; the model's transistor reference
    (model/bench.py) reads 0.8 us within 0.02 %."""
    t = wave["time"]
    start, stop = t[-1] - read_s, t[-1]
    mid = (start + stop) / 2
    f2 = wave["v(xana.xo.f2)"]
    level = waves.midlevel(t, f2, start, stop)
    f = waves.frequency(t, f2, level, start, stop)
    first, second = waves.frequency(t, f2, level, start, mid), waves.frequency(t, f2, level, mid, stop)
    means = {name: waves.mean(t, values, start, stop) for name, values in wave.items() if name != "time"}
    dv = means["v(xana.xo.vres)"] - means["v(xana.xo.vfast)"]
    pg = means["v(xana.pg)"]
    if not waves.loop_right(f, dv, pg, vdd):
        raise waves.MeasureError(f"not in the correct state: f2 {f/1e6:.3f} MHz, vres - vfast {dv*1e3:.2f} mV, PG {pg:.3f} V")
    if abs(second / first - 1) > still:
        raise waves.MeasureError(f"f_slow still moving: {first/1e6:.5f} then {second/1e6:.5f} MHz "
                                 f"({abs(second / first - 1) * 100:.4f} %, more than {still * 100:g} %)")
    return f, means


def fslow(wave, vdd):
    """f_slow of one point, in Hz; fails if the point is in the wrong state or still moving."""
    return settled(wave, vdd)[0]


def read(folder, name, vdd):
    return fslow(waves.read_wrdata(os.path.join(folder, name), NAMES), vdd)
