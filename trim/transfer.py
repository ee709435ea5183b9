"""The one definition of bobtherm's temperature transfer, shared by the trim procedure, the model
and the tcurve bench (the controller's fixed point must agree with it bit for bit):

    T_lin = 25 + (N - N25) * 60 / (N85 - N25)
    T     = T_lin + K2 * (T_lin - 25) * (T_lin - 85)
    code  = 16 * T

N is a count (or a frequency: the transfer is the same for any quantity proportional to f_slow).
The K2 term vanishes at both trim points, so the trim words do not depend on K2.
"""

# K2, 1/C: the fixed second-order correction, fitted once at the typical corner by the tcurve
# bench and fixed here: tcurve at tt on the drawn, extracted core printed k2_fit = -0.00090267
# (the schematic first cut's -0.00081243 gave 0.52 C at tt there). See docs/design-notes.md.
K2 = -9.0e-4

T_TRIM_LOW, T_TRIM_HIGH = 25.0, 85.0


def t_lin(n, n25, n85):
    if n85 == n25:
        raise ValueError("the two trim points give the same count: no slope")
    return T_TRIM_LOW + (n - n25) * (T_TRIM_HIGH - T_TRIM_LOW) / (n85 - n25)


def temperature(n, n25, n85, k2=K2):
    tl = t_lin(n, n25, n85)
    return tl + k2 * (tl - T_TRIM_LOW) * (tl - T_TRIM_HIGH)


def fit_k2(temps, values, n25, n85):
    """Least-squares K2 that maps the points (true temperature, count or frequency) onto their
    temperatures through the transfer above."""
    num = den = 0.0
    for t_true, n in zip(temps, values):
        tl = t_lin(n, n25, n85)
        basis = (tl - T_TRIM_LOW) * (tl - T_TRIM_HIGH)
        num += basis * (t_true - tl)
        den += basis * basis
    if den == 0:
        raise ValueError("no point away from the trim points: K2 cannot be fitted")
    return num / den


# ---- The controller's integer transfer (bit-exact with rtl/bobtherm_ctrl.sv) --------------------
#
# Words and widths (architecture section 2):
#   count     COUNT_W bits: f_slow edges over NREF reference cycles (saturates at all ones).
#   n8        COUNT_W + 3 bits: the same count with 3 fractional bits, from one continuous window of
#             8 x NREF cycles (the controller's trim window, port trim_win), or 8 x count.
#   trim_n25  COUNT_W + 3 bits: n8 at 25 C.
#   trim_gain GAIN_W bits, unsigned: round(2^GS * 16 * 60 / (N85 - N25)), N in counts per NREF
#             window, = round(2^GS * 16 * 60 * 8 / (n8_85 - n8_25)).
#   code      12 bits, two's complement, 1/16 C; -2048 only for a dead f_slow.
#
# The code, each step an integer operation of the RTL (>> is an arithmetic shift, i.e. floor):
#   d  = n8 - trim_n25                                   (signed, COUNT_W + 4 bits)
#   x  = (d * trim_gain + 2^(GS+2)) >> (GS + 3)         16 (T_lin - 25), rounded half up,
#        clamped to XW bits signed                       T_lin within [-231, 281) C
#   m  = K2Q * (x - 960)                                 960 = 16 (85 - 25)
#   t  = (x * m + 2^(KS+3)) >> (KS + 4)                  16 K2 (T_lin - 25)(T_lin - 85), rounded
#   code = clamp(400 + x + t, -2047, 2047)               400 = 16 * 25
#
# GS = 9 keeps trim_gain within 16 bits down to n8_85 - n8_25 = 61 (7.6 counts a window: NREF = 100
# at a slope of 0.063 MHz/C, below the specification's 0.1 MHz/C), and its rounding within 0.1 % up
# to a difference of 7864 (983 counts a window, four times tt's slope at NREF = 1000); at
# 0.137 MHz/C (tt's smallest slope) to 0.2 MHz/C and NREF = 1000 (164 to 240 counts) the gain is
# 2048 to 3000, and its rounding costs at most 0.011 C at -20 C. x's clamp keeps the quadratic
# monotonic (its vertex is at T_lin = 55 - 1/(2 K2), 610 C): every T_lin beyond the clamp
# saturates the code on its own side.
# KS = 20 puts K2's rounding below 5e-7 /C: under 0.04 LSB from -20 to 85 C. x and t are each
# rounded to half an LSB, and x's error grows by the quadratic's slope (1.14 at -20 C), so from
# -20 to 85 C the code is 16 T of the float transfer within 1.1 LSB (0.07 C; 1.08 LSB the worst
# of a random sweep of 1000 sensors) besides the rounding of trim_gain.

COUNT_W = 13       # count bits (architecture section 4: 1.5 x the largest count at NREF = 1000)
GAIN_W = 16        # trim_gain bits
FRAC = 3           # fractional bits of n8 and trim_n25: 8 x NREF window
GS = 9             # trim_gain scale, 2^GS
KS = 20            # K2's fixed-point scale, 2^KS
XW = 13            # bits of x = 16 (T_lin - 25), signed
K2Q = round(K2 * 2 ** KS)   # -944 for K2 = -9.0e-4; the RTL's localparam K2Q, checked by its bench
CODE_MAX = 2047
CODE_MIN = -2047   # a live code; -2048 is kept for a dead f_slow (timeout)
CODE_DEAD = -2048
X_MIN, X_MAX = -(1 << (XW - 1)), (1 << (XW - 1)) - 1

assert abs(K2) < 1.0 / (2 * (55 + 256)), "K2 too large: the quadratic turns inside x's clamp"


def trim_words(n8_25, n8_85, count_w=COUNT_W, gain_w=GAIN_W):
    """The trim words (trim_n25, trim_gain) from the two trim counts, each with 3 fractional bits
    (the controller's 8 x NREF window count, 8 * count + count_frac). Raises ValueError when a
    count is out of the counter's range or saturated, when the count does not rise from 25 to
    85 C, or when a word does not fit its width."""
    top = (1 << (count_w + FRAC)) - 1
    for name, n in (("25 C", n8_25), ("85 C", n8_85)):
        if not isinstance(n, int) or isinstance(n, bool):
            raise ValueError(f"the {name} count must be an integer, not {n!r}")
        if n <= 0 or n >= top:
            raise ValueError(f"the {name} count {n} is outside the counter's range 1..{top - 1} "
                             f"({top} is a saturated count, 0 a dead one)")
    diff = n8_85 - n8_25
    if diff == 0:
        raise ValueError(f"the counts at 25 and 85 C are equal ({n8_25}): no slope")
    if diff < 0:
        raise ValueError(f"the count falls from 25 C ({n8_25}) to 85 C ({n8_85}): f_slow must rise "
                         "with temperature (points swapped, or a broken part)")
    num = (1 << GS) * 16 * 60 * (1 << FRAC)
    gain = (2 * num + diff) // (2 * diff)          # round half up
    if not 1 <= gain < (1 << gain_w):
        raise ValueError(f"trim_gain {gain} does not fit {gain_w} bits (counts {n8_25} and {n8_85} "
                         f"differ by {diff}/8: too little slope)")
    return n8_25, gain


def code_int(n, trim_n25, trim_gain, win8=False, count_w=COUNT_W, gain_w=GAIN_W):
    """The controller's code for a count n (an NREF-window count, or with win8 an 8 x NREF
    window count with 3 fractional bits), bit for bit as rtl/bobtherm_ctrl.sv computes it."""
    nw = count_w + FRAC if win8 else count_w
    for name, v, w in (("count", n, nw), ("trim_n25", trim_n25, count_w + FRAC),
                       ("trim_gain", trim_gain, gain_w)):
        if not isinstance(v, int) or not 0 <= v < (1 << w):
            raise ValueError(f"{name} {v!r} is not a {w}-bit unsigned integer")
    d = (n if win8 else n << FRAC) - trim_n25
    x = (d * trim_gain + (1 << (GS + 2))) >> (GS + 3)
    x = min(max(x, X_MIN), X_MAX)
    m = K2Q * (x - 16 * 60)
    t = (x * m + (1 << (KS + 3))) >> (KS + 4)
    return min(max(16 * 25 + x + t, CODE_MIN), CODE_MAX)


def code_temperature(code):
    """Temperature in C of a code (None for the dead code)."""
    return None if code == CODE_DEAD else code / 16.0
