"""bobtherm's model of errors and noise: the loop's equations, solved on block-run parameters.

The technique (Vinshtok-Melnik and Shor, "Ultra Miniature 1850 um^2 Ring Oscillator Based
Temperature Sensor", IEEE Access 2020, Sec. II): two ring oscillators take the place of a
bandgap's BJTs. A ring at supply V draws I = C_r V f(V) (eq. 4). RO1 (one ring) and RO2 (eight
rings, nodes tied) are fed equal currents by the PMOS pair MA/MB on PG; the amplifier holds
vres = vfast + Vos; R1 (rppd) carries RO2's current from vres down to vslow:

    I_RO1(vfast)      = I_MA(PG, vfast)                  RO1 takes MA's current
    8 I_ring2(vslow)  = I_MB(PG, vres)                   RO2, eight rings, takes MB's
    vres              = vfast + Vos                      the amplifier
    vres - vslow      = R1(T) I_MB                       R1 (read as I_R1(vres - vslow, vslow))
    f_slow            = f_ring2(vslow)

Each curve is a block run at the corner (model/blocks.py), interpolated in voltage; RO2's eight is
a constant of the model (the design's eight rings), never measured on the drawn RO2. With vfast
as the one unknown the loop is one equation, solved by bisection. Then the counter:

    N        = floor(f_slow NREF / f_ref + phase)        one conversion, phase in [0, 1)
    trim     : 8 x NREF windows at 25 and 85 C (3 fractional bits), trim/transfer.py's words
    code     = transfer of N with the trim words and the fixed K2 (trim/transfer.py)
"""
import math

import numpy as np

F_REF = 50e6        # Hz, the reference clock
N_RO2 = 8           # RO2's rings: a design constant that the model holds (architecture, sec. 3)


class ModelError(Exception):
    """The loop has no solution in the range the block runs cover, or a table is unusable."""


class Curve:
    """y(x) through measured points: a cubic through the four nearest points (two either side
    where it can), or the parabola through three: a ring's frequency and supply against its
    current, over +-4 %, are read to about 1e-5."""

    def __init__(self, x, y, name):
        x, y = np.asarray(x, float), np.asarray(y, float)
        order = np.argsort(x)
        self.x, self.y, self.name = x[order], y[order], name
        if self.x.size < 3 or np.any(np.diff(self.x) <= 0) or not np.all(np.isfinite(self.y)):
            raise ModelError(f"{name}: needs three or more distinct finite points")
        self.k = min(4, self.x.size)

    def __call__(self, x):
        if not (self.x[0] - 1e-9 <= x <= self.x[-1] + 1e-9):
            raise ModelError(f"{self.name}: {x:.4f} is outside the run's range {self.x[0]:.4f} to {self.x[-1]:.4f}")
        k4 = self.k
        i = int(np.clip(np.searchsorted(self.x, x) - 2, 0, self.x.size - k4))
        xs, ys = self.x[i:i + k4], self.y[i:i + k4]
        total = 0.0
        for j in range(k4):
            term = ys[j]
            for k in range(k4):
                if k != j:
                    term *= (x - xs[k]) / (xs[j] - xs[k])
            total += term
        return total

    def inverse(self, y):
        """x where the curve takes y (the curve must be monotonic over its range)."""
        lo, hi = self.x[0], self.x[-1]
        flo, fhi = self(lo) - y, self(hi) - y
        if flo * fhi > 0:
            raise ModelError(f"{self.name}: {y:.6g} is not reached between {lo:.4f} and {hi:.4f}")
        for _ in range(80):
            mid = (lo + hi) / 2
            fm = self(mid) - y
            if fm * flo > 0:
                lo, flo = mid, fm
            else:
                hi = mid
        return (lo + hi) / 2


class Surface:
    """z(u, v) on a grid: cubic along u at each v, then a Lagrange polynomial across the v points
    (three drain voltages: quadratic)."""

    def __init__(self, us, vs, z, name):
        self.vs = np.asarray(vs, float)
        self.rows = [Curve(us, z[j], f"{name} at {v:.3f} V") for j, v in enumerate(self.vs)]
        self.name = name

    def __call__(self, u, v):
        vals = [row(u) for row in self.rows]
        if not (self.vs.min() - 0.03 <= v <= self.vs.max() + 0.03):
            raise ModelError(f"{self.name}: {v:.4f} V is outside the held voltages")
        total = 0.0
        for j, vj in enumerate(self.vs):
            term = vals[j]
            for k, vk in enumerate(self.vs):
                if k != j:
                    term *= (v - vk) / (vj - vk)
            total += term
        return total


class Loop:
    """The loop at one temperature, from that temperature's block runs.

    ro1: (amps, hz, volts) of RO1 fed a current; ro2: (amps, hz, volts) of the model's eight-ring
    RO2 fed a current; pair: (pg volts, drain volts, I_MA[drain][pg], I_MB[drain][pg]); r1: (slow
    volts, dv volts, I[slow][dv]); amp: (common volts, offset volts). With n_ro2 other than eight
    the RO2 run's rings are scaled (a model of another ring count, for the tests)."""

    def __init__(self, ro1, ro2, pair, r1, amp, n_ro2=N_RO2):
        self.f1 = Curve(ro1[0], ro1[1], "RO1 frequency")
        self.v1 = Curve(ro1[0], ro1[2], "RO1 supply")
        scale = N_RO2 / n_ro2          # each of n rings carries I / n: as eight carrying I * 8 / n
        i2 = np.asarray(ro2[0], float) / scale
        self.f2 = Curve(i2, ro2[1], "RO2 frequency")
        self.v2 = Curve(i2, ro2[2], "RO2 supply")
        self.ima = Surface(pair[0], pair[1], pair[2], "I_MA")
        self.imb = Surface(pair[0], pair[1], pair[3], "I_MB")
        self.ir1 = Surface(r1[1], r1[0], r1[2], "I_R1")
        self.amp = amp

    def offset(self, vfast):
        xs, ys = np.asarray(self.amp[0], float), np.asarray(self.amp[1], float)
        if not (xs.min() - 0.03 <= vfast <= xs.max() + 0.03):
            raise ModelError(f"offset: {vfast:.4f} V is outside the amplifier's common-mode points")
        return float(np.polyval(np.polyfit(xs, ys, min(len(xs) - 1, 2)), vfast))

    def state(self, i):
        """Every quantity of the loop for a given branch current i (MA's), and the residual of
        R1's equation."""
        vfast = self.v1(i)
        pg_grid = self.ima.rows[0].x
        pg = Curve(pg_grid, [self.ima(p, vfast) for p in pg_grid], "I_MA(PG)").inverse(i)
        vres = vfast + self.offset(vfast)
        ib = self.imb(pg, vres)
        vslow = self.v2(ib)
        dv_grid = self.ir1.rows[0].x
        dv = Curve(dv_grid, [self.ir1(d, vslow) for d in dv_grid], "I_R1(dv)").inverse(ib)
        return {"vfast": vfast, "i_ma": i, "pg": pg, "vres": vres, "i_mb": ib, "vslow": vslow,
                "residual": vres - vslow - dv, "f_slow": self.f2(ib), "f1": self.f1(i)}

    def solve(self):
        lo, hi = self.v1.x[0], self.v1.x[-1]

        def g(i):
            try:
                return self.state(i)["residual"]
            except ModelError:
                return None

        grid = np.linspace(lo, hi, 17)
        vals = [g(i) for i in grid]
        bracket = None
        for a, b, ga, gb in zip(grid[:-1], grid[1:], vals[:-1], vals[1:]):
            if ga is not None and gb is not None and ga * gb <= 0:
                bracket = (a, b, ga)
                break
        if bracket is None:
            raise ModelError(f"the loop has no solution for I in {lo*1e6:.3f} to {hi*1e6:.3f} uA")
        a, b, ga = bracket
        for _ in range(60):
            mid = (a + b) / 2
            gm = g(mid)
            if gm is None:
                raise ModelError("the loop's residual cannot be evaluated inside its bracket")
            if gm * ga > 0:
                a, ga = mid, gm
            else:
                b = mid
        return self.state((a + b) / 2)

    def outside_guess(self):
        """Where the loop's solution lies when it is outside the ring runs' currents: the root of a
        line through the residuals that can be evaluated, and the rings' supplies there by lines
        through their runs (a new centre for the runs, not a solution). Returns (I, vfast, vslow)."""
        xs, gs = [], []
        for i in np.linspace(self.v1.x[0], self.v1.x[-1], 9):
            try:
                gs.append(self.state(i)["residual"])
                xs.append(i)
            except ModelError:
                pass
        if len(xs) < 2:
            raise ModelError("the loop's residual cannot be evaluated at two currents of the ring runs")
        slope, offset = np.polyfit(xs, gs, 1)
        if slope == 0:
            raise ModelError("the loop's residual does not change with the current")
        i = -offset / slope
        span = self.v1.x[-1] - self.v1.x[0]
        i = float(np.clip(i, self.v1.x[0] - 2 * span, self.v1.x[-1] + 2 * span))
        vf = float(np.polyval(np.polyfit(self.v1.x, self.v1.y, 1), i))
        vs = float(np.polyval(np.polyfit(self.v2.x, self.v2.y, 1), i))
        return i, vf, vs


def interpolate_temperature(temps, values, t):
    """A value at temperature t from the solved temperatures: a cubic through the four nearest
    (f_slow's curvature is about -9e-4 /C relative; the cubic follows it)."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    return Curve(temps, values, "f_slow(T)")(t)


# ---- the counter, quantization, trim and code ----------------------------------------------------

def count(f_slow, nref, phase):
    """Rising edges of a ring at f_slow in a window of nref reference cycles, the first edge at
    phase (0..1) of a ring period after the window opens."""
    if not 0 <= phase < 1:
        raise ValueError("phase must lie in [0, 1)")
    return int(math.floor(f_slow * nref / F_REF + phase))


def quantization_rms(f_slow, nref):
    """RMS count error of one conversion over a random phase, at f_slow: the count is
    floor(x) or floor(x) + 1 with x = f_slow nref / f_ref, so its variance is frac(x)(1 - frac(x))."""
    frac = f_slow * nref / F_REF % 1.0
    return math.sqrt(frac * (1 - frac))


QUANT_RMS_MEAN = 1 / math.sqrt(6)   # frac(1 - frac) averaged over a uniform frac: 1/6
