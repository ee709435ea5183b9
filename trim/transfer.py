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
