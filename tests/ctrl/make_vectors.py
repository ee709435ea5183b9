"""Makes tests/ctrl/vectors.txt, the expected codes of the logic's bench (tests/ctrl/tb_ctrl.sv),
from the integer transfer of trim/transfer.py (code_int, trim_words).

    python3 tests/ctrl/make_vectors.py [OUT]      (default: tests/ctrl/vectors.txt)

The file is committed; tests/ctrl/run.py remakes it in build/ and fails when the two differ, so a
change of K2 or of the fixed point reaches the bench. Lines:
    P GS KS K2Q XW                              the fixed point the RTL must hold
    M win8 n trim_n25 trim_gain code            the MATH block alone, any words
    C nref win8 f_khz trim_n25 trim_gain nlo code(nlo) .. code(nlo+4)
                                                a whole conversion at f_slow = f_khz: counts nlo to
                                                nlo + 4 (the ideal count +-2) and their codes
    S win8 trim_n25 trim_gain code              the COUNT_W = 8 instance, saturated count
Random draws come from a fixed seed.
"""

import os
import random
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "trim"))
import transfer as tr  # noqa: E402

SEED = 20260105
F_REF_MHZ = 50.0
CW = tr.COUNT_W
NMAX = (1 << CW) - 1
N8MAX = (1 << (CW + tr.FRAC)) - 1
GMAX = (1 << tr.GAIN_W) - 1


def sensor_words(nref, f25_mhz, slope_mhz_per_c):
    """Trim words of a synthetic sensor, f_slow = f25 + slope (T - 25), from its ideal trim-window
    counts (8 x NREF cycles) at 25 and 85 C."""
    n8 = [round(8 * nref * (f25_mhz + slope_mhz_per_c * (t - 25)) / F_REF_MHZ) for t in (25, 85)]
    return tr.trim_words(*n8)


# The bench's synthetic sensors (tb_ctrl.sv uses the same words; run.py checks each C line is used).
WORDS_A = sensor_words(100, 45.0, 0.15)     # NREF = 100: (720, 27307)
WORDS_B = sensor_words(1000, 45.0, 0.15)    # NREF = 1000: (7200, 2731)
WORDS_LOW = (N8MAX, GMAX)                   # extreme words: every count reads far below 25 C
WORDS_HIGH = (0, GMAX)                      # and far above
WORDS_SAT = (1000, 3000)                    # the COUNT_W = 8 instance (trim_n25 of 11 bits)

# (nref, win8, f_mhz, words): every whole conversion of the bench.
CONVERSIONS = (
    [(100, 0, f, WORDS_A) for f in (10.0, 20.0, 37.0, 37.3, 45.0, 54.0, 56.0, 150.0)]
    + [(100, 1, f, WORDS_A) for f in (37.3, 45.0, 54.0, 150.0)]
    + [(100, 0, 56.0, WORDS_LOW), (100, 0, 56.0, WORDS_HIGH)]
    + [(1000, 0, f, WORDS_B) for f in (25.0, 40.0, 45.0, 54.0, 60.0, 125.0)]
    + [(1000, 1, f, WORDS_B) for f in (45.0, 54.0)]
)


def ideal_count(nref, win8, f_mhz):
    return f_mhz * nref * (8 if win8 else 1) / F_REF_MHZ


def conversion_lines():
    lines = []
    for nref, win8, f, (n25, gain) in CONVERSIONS:
        top = N8MAX if win8 else NMAX
        nlo = max(0, int(ideal_count(nref, win8, f)) - 2)
        codes = [tr.code_int(min(n, top), n25, gain, win8=bool(win8)) for n in range(nlo, nlo + 5)]
        lines.append(f"C {nref} {win8} {round(f * 1000)} {n25} {gain} {nlo} "
                     + " ".join(str(c) for c in codes))
    return lines


def saturation_lines():
    n25, gain = WORDS_SAT
    return [f"S 0 {n25} {gain} {tr.code_int(255, n25, gain, count_w=8)}",
            f"S 1 {n25} {gain} {tr.code_int(2047, n25, gain, win8=True, count_w=8)}"]


def math_cases(rng):
    """(win8, n, trim_n25, trim_gain): edges, realistic sensors, and uniform draws."""
    cases = []
    # Edges of every word.
    for win8 in (0, 1):
        top = N8MAX if win8 else NMAX
        for n in (0, 1, top // 2, top - 1, top):
            for n25 in (0, 1, N8MAX // 2, N8MAX):
                for gain in (0, 1, 1 << tr.GS, GMAX):
                    cases.append((win8, n, n25, gain))
    # x at its clamp: d * gain + 2^(GS+2) just inside and outside +-4096 * 2^(GS+3).
    for gain in (4096, 4095, 3000, 1 << (tr.GS + 3)):
        for target in (tr.X_MAX, tr.X_MAX + 1, tr.X_MIN, tr.X_MIN - 1):
            d = (target * (1 << (tr.GS + 3))) // gain
            for dd in (d - 1, d, d + 1):
                n25 = 30000
                n = n25 + dd
                if 0 <= n <= N8MAX:
                    cases.append((1, n, n25, gain))
    # Rounding ties of x: d * gain = (2k + 1) 2^(GS+2), both signs.
    for d in (1, -1, 3, -3, 7, -7):
        cases.append((1, 30000 + d, 30000, 1 << (tr.GS + 2)))
        cases.append((1, 30000 + d, 30000, 3 << (tr.GS + 2)))
    # Codes at the clamp: every count of a steep sensor across -2048 and 2048.
    for n in range(0, 2400, 3):
        cases.append((0, n, 8000, 3000))
    # Realistic sensors: f_slow 25 to 125 MHz at 25 C, 0.1 to 0.4 MHz/C, NREF 100 and 1000;
    # counts over -60 .. 150 C.
    for _ in range(120):
        nref = rng.choice((100, 1000))
        f25 = rng.uniform(25.0, 100.0)
        slope = rng.uniform(0.1, 0.4)
        try:
            n25, gain = sensor_words(nref, f25, slope)
        except ValueError:
            continue
        for _ in range(10):
            t = rng.uniform(-60.0, 150.0)
            f = max(1.0, f25 + slope * (t - 25))
            win8 = rng.choice((0, 1))
            n = round(ideal_count(nref, win8, f))
            n = min(n, N8MAX if win8 else NMAX)
            cases.append((win8, n, n25, gain))
    # Uniform draws over every word.
    for _ in range(1500):
        win8 = rng.randint(0, 1)
        cases.append((win8, rng.randint(0, N8MAX if win8 else NMAX), rng.randint(0, N8MAX),
                      rng.randint(0, GMAX)))
    return cases


def lines():
    rng = random.Random(SEED)
    out = [f"# made by tests/ctrl/make_vectors.py from trim/transfer.py (K2 = {tr.K2!r}); "
           "do not edit, remake with: python3 tests/ctrl/make_vectors.py",
           f"P {tr.GS} {tr.KS} {tr.K2Q} {tr.XW}"]
    for win8, n, n25, gain in math_cases(rng):
        out.append(f"M {win8} {n} {n25} {gain} {tr.code_int(n, n25, gain, win8=bool(win8))}")
    out += conversion_lines()
    out += saturation_lines()
    return out


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(HERE, "vectors.txt")
    text = "\n".join(lines()) + "\n"
    with open(path, "w") as f:
        f.write(text)
    print(f"make_vectors: wrote {path} ({text.count(chr(10))} lines)")


if __name__ == "__main__":
    main(sys.argv)
