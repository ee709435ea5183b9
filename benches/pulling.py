"""pulling: how much RO1 and RO2 pull each other (design review F6, G4), at one corner.

The command of the bench `pulling` in benches/long.toml (`make pulling`, recorded, not in CI). It
runs the whole analog (benches/pulling.sp, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) one
temperature at a time, and finds its own point:
  1. f1/f_slow at RATIO_TEMPS (-20 and 85 C);
  2. the whole or half ratio crossed in between, interpolated linearly in temperature: T_lock
     (a whole ratio first, since it locks first-order; of several, the one nearest the middle);
  3. at T_lock - 1, T_lock and T_lock + 1 C: the peak-to-peak modulation of f_slow measured over
     AVG_PERIODS periods, relative to its mean, below MOD_MAX, and f_slow's largest deviation from
     the least-squares straight line through the three points, below DEV_MAX.
Each run starts near the correct state (.ic: a settled run's PG, vfast = vres and vslow; the first
a guess, the 85 C run from the -20 C one's end, the three near T_lock interpolated between them)
and is read over [T_READ, tstop] once settled: the mean f_slow over the two halves of that window
agrees within SETTLED_TOL (else it runs once more, twice as long, from its own end state). The
substrate is not modelled: the rings couple here only through the circuit's own nets.
Writes table.md and pulling.png in $SIGNOFF_DIR; prints figures as name = value; exits non-zero
when a simulation fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "post"))
import settle  # noqa: E402
import waves  # noqa: E402

RATIO_TEMPS = (-20.0, 85.0)
AVG_PERIODS = settle.AVG_PERIODS   # f_slow as the counter and settle read it: over 8 periods
MOD_MAX = 2e-4                     # 0.02 % peak to peak (F6)
DEV_MAX = 5e-4                     # 0.05 % from the straight line (F6: 0.15 C)
SETTLED_TOL = 2e-4                 # the two halves of the read window agree within 0.02 % (G2)
T_READ = 1.0e-6                    # s: read from here to the end of the run
T_STOP = 2.5e-6                    # s: the first run of a point; a second one is twice as long
STATE_S = 0.2e-6                   # s: the end state handed on is the mean over the last 0.2 us
NAMES = ["v(xana.xo.f1)", "v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(xana.xo.vslow)"]


def lock_point(t_a, r_a, t_b, r_b):
    """(T_lock, ratio): the whole or half ratio crossed between (t_a, r_a) and (t_b, r_b), linear."""
    if t_a == t_b or r_a == r_b:
        raise waves.MeasureError("two different temperatures with two different ratios are needed")
    lo, hi = sorted((r_a, r_b))
    crossed = [k / 2 for k in range(math.ceil(2 * lo), math.floor(2 * hi) + 1) if lo < k / 2 < hi]
    if not crossed:
        raise waves.MeasureError(f"no whole or half ratio between {lo:g} and {hi:g}")
    pick = [r for r in crossed if r == int(r)] or crossed
    temps = [t_a + (r - r_a) * (t_b - t_a) / (r_b - r_a) for r in pick]
    middle = (t_a + t_b) / 2
    best = min(range(len(pick)), key=lambda i: abs(temps[i] - middle))
    return round(temps[best], 1), pick[best]


def modulation(edges):
    """Peak-to-peak of the AVG_PERIODS-period frequency over these edges, relative to its mean."""
    edges = np.asarray(edges, float)
    if edges.size < 2 * AVG_PERIODS + 1:
        raise waves.MeasureError(f"{edges.size} edges: too few for the {AVG_PERIODS}-period modulation")
    f = AVG_PERIODS / (edges[AVG_PERIODS:] - edges[:-AVG_PERIODS])
    return float(np.ptp(f) / np.mean(f)), edges[AVG_PERIODS:], f


def line_deviation(temps, freqs):
    """Largest |f - line| over the mean f, the line fitted to the points by least squares."""
    temps, freqs = np.asarray(temps, float), np.asarray(freqs, float)
    if temps.size < 3 or temps.size != freqs.size or np.unique(temps).size != temps.size:
        raise waves.MeasureError("three or more distinct temperatures, one frequency each, are needed")
    slope, offset = np.polyfit(temps, freqs, 1)
    return float(np.max(np.abs(freqs - (slope * temps + offset))) / np.mean(freqs))


def beat(f1, f_slow, ratio):
    """The beat of RO1 against RO2 at the whole or half ratio (p/q): |q f1 - p f_slow| (Hz)."""
    q = 1 if ratio == int(ratio) else 2
    return abs(q * f1 - round(q * ratio) * f_slow)


def mean_frequency(edges):
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise waves.MeasureError(f"{edges.size} edges: too few for a frequency")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def measure(wave, t_read, vdd):
    """Figures of one run read over [t_read, end]."""
    t = wave["time"]
    stop = t[-1]
    found = {}
    for name in ("f1", "f2"):
        v = wave[f"v(xana.xo.{name})"]
        e = waves.crossings(t, v, waves.midlevel(t, v, t_read, stop))
        found[name] = e[e >= t_read]
    e2 = found["f2"]
    f_slow, f1 = mean_frequency(e2), mean_frequency(found["f1"])
    half = t_read + (stop - t_read) / 2
    halves = mean_frequency(e2[e2 < half]) / mean_frequency(e2[e2 >= half]) - 1
    mod, mod_t, mod_f = modulation(e2)
    dv = waves.mean(t, wave["v(xana.xo.vres)"] - wave["v(xana.xo.vfast)"], t_read, stop)
    pg = waves.mean(t, wave["v(xana.pg)"], t_read, stop)
    state = {name: waves.mean(t, wave[node], stop - STATE_S, stop)
             for name, node in (("pg", "v(xana.pg)"), ("vfast", "v(xana.xo.vfast)"), ("vslow", "v(xana.xo.vslow)"))}
    return {"f_slow": f_slow, "f1": f1, "ratio": f1 / f_slow, "mod": mod, "halves": halves, "window": stop - t_read,
            "settled": abs(halves) <= SETTLED_TOL, "loop_right": waves.loop_right(f_slow, dv, pg, vdd),
            "state": state, "trace": (mod_t, mod_f)}


def inlined(lines, where):
    """The deck's lines with benches/harness.spice written in, less its .include of ts_core's
    schematic: the core is the configured cell that $SIGNOFF_NETLIST brings (its extraction)."""
    out = []
    for line in lines:
        m = re.match(r"^\.include\s+(\S*harness\.spice)\s*$", line)
        if not m:
            out.append(line)
            continue
        for inner in open(os.path.join(where, m[1])).read().split("\n"):
            if not re.match(r"^\.include\s+\S*ts_core\.spice\s*$", inner):
                out.append(inner)
    return out


def simulate(folder, header, netlist, deck, temp, state, tstop):
    """One ngspice run of the deck in folder at temp from state; returns its wave."""
    os.makedirs(folder, exist_ok=True)
    text = open(header).read()
    if not re.search(r"(?m)^\.temp\s", text):
        raise RuntimeError(f"{header} sets no temperature to replace")
    with open(os.path.join(folder, "header.spice"), "w") as out:
        out.write(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
    body = open(deck).read().split("\n")[1:]   # less the title line
    body = [re.sub(r"^\.include\s+(\S+)", lambda m: f".include {os.path.join(os.path.dirname(deck), m[1])}", line)
            for line in inlined(body, os.path.dirname(deck)) if line.strip().lower() != ".end"]
    params = f".param pg0={state['pg']:.5f} vf0={state['vfast']:.5f} vs0={state['vslow']:.5f} tstop={tstop:g}"
    with open(os.path.join(folder, "point.sp"), "w") as out:
        out.write("\n".join([f"* pulling point at {temp:g} C", ".include header.spice", f".include {netlist}",
                             *body, params, ".end", ""]))
    with open(os.path.join(folder, "point.log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(folder, "point.log"), errors="replace").read()
    used = {float(x) for x in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if code != 0 or re.search(r"(?m)^Error", text) or used != {float(temp)}:
        raise RuntimeError(f"ngspice failed in {folder} (exit {code}, temperatures {sorted(used)})")
    return waves.read_wrdata(os.path.join(folder, "pulling_wave.txt"), NAMES)


def point(root, run_sim, temp, state, vdd):
    """Run a point (twice at most) until it is settled; returns its figures and the run count."""
    tstop = T_STOP
    for attempt in (1, 2):
        wave = run_sim(os.path.join(root, f"t{temp:g}_run{attempt}"), temp, state, tstop)
        got = measure(wave, T_READ * tstop / T_STOP, vdd)   # the last 60 % of the run
        got["runs"] = attempt
        if got["settled"]:
            break
        state, tstop = got["state"], 2 * T_STOP
    return got


def table(corner, ends, near, t_lock, ratio, dev, verdict):
    lines = [f"## pulling at {corner} (ts_core as the configuration gives it: extracted, capacitance only, once drawn; substrate not modelled)", "",
             f"f1/f_slow: {ends[0][1]['ratio']:.4f} at {ends[0][0]:g} C, {ends[1][1]['ratio']:.4f} at {ends[1][0]:g} C; "
             f"ratio {ratio:g} interpolated to {t_lock:g} C", "",
             "| T (C) | f1 (MHz) | f_slow (MHz) | f1/f_slow | beat (kHz) | 8-period p-p (%) | halves (%) | runs | state |",
             "|---|---|---|---|---|---|---|---|---|"]
    short = False
    for temp, got in [*ends, *near]:
        f_beat = beat(got["f1"], got["f_slow"], ratio)
        cut = f_beat * got["window"] < 1
        short |= cut
        lines.append(f"| {temp:g} | {got['f1'] / 1e6:.3f} | {got['f_slow'] / 1e6:.4f} | {got['ratio']:.4f} | "
                     f"{f_beat / 1e3:.0f}{' *' if cut else ''} | {100 * got['mod']:.4f} | {100 * got['halves']:+.4f} | {got['runs']} | "
                     f"{'right' if got['loop_right'] else 'WRONG'}{'' if got['settled'] else ', not settled'} |")
    if short:
        lines += ["", "\\* the read window is shorter than one beat period: its p-p is a lower bound of the modulation"]
    worst = max(got["mod"] for _, got in near)
    lines += ["", f"near {t_lock:g} C: 8-period modulation at most {100 * worst:.4f} % (limit {100 * MOD_MAX:g} %), "
                  f"deviation from the straight line {100 * dev:.4f} % (limit {100 * DEV_MAX:g} %): {verdict}", ""]
    return "\n".join(lines)


def plot(path, corner, near, t_lock):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    temps = np.array([temp for temp, _ in near])
    freqs = np.array([got["f_slow"] for _, got in near]) / 1e6
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    slope, offset = np.polyfit(temps, freqs, 1)
    left.plot(temps, freqs, "o")
    left.plot(temps, slope * temps + offset, "-", lw=0.8)
    left.set(xlabel="T (C)", ylabel="f_slow (MHz)", title=f"{corner}: f_slow near {t_lock:g} C")
    for temp, got in near:
        t, f = got["trace"]
        right.plot(t * 1e6, 100 * (f / np.mean(f) - 1), lw=0.8, label=f"{temp:g} C")
    right.axhline(100 * MOD_MAX / 2, color="k", lw=0.5, ls=":")
    right.axhline(-100 * MOD_MAX / 2, color="k", lw=0.5, ls=":")
    right.set(xlabel="t (us)", ylabel="8-period f_slow - mean (%)", title="modulation (limit +-0.01 %)")
    right.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def run_corner(folder, corner, vdd, run_sim):
    guess = {"pg": vdd - 0.592, "vfast": 0.692, "vslow": 0.505}   # a settled run at ss (brownout.sp)
    cold = point(folder, run_sim, RATIO_TEMPS[0], guess, vdd)
    hot = point(folder, run_sim, RATIO_TEMPS[1], cold["state"], vdd)
    ends = [(RATIO_TEMPS[0], cold), (RATIO_TEMPS[1], hot)]
    t_lock, ratio = lock_point(RATIO_TEMPS[0], cold["ratio"], RATIO_TEMPS[1], hot["ratio"])
    near = []
    for temp in (t_lock - 1, t_lock, t_lock + 1):
        share = (temp - RATIO_TEMPS[0]) / (RATIO_TEMPS[1] - RATIO_TEMPS[0])
        state = {k: cold["state"][k] + share * (hot["state"][k] - cold["state"][k]) for k in cold["state"]}
        near.append((round(temp, 1), point(folder, run_sim, round(temp, 1), state, vdd)))
    dev = line_deviation([t for t, _ in near], [got["f_slow"] for _, got in near])
    mod_max = max(got["mod"] for _, got in near)
    ok = all(got["settled"] and got["loop_right"] for _, got in [*ends, *near])
    passed = ok and mod_max < MOD_MAX and dev < DEV_MAX
    verdict = "PASS" if passed else "FAIL" + ("" if ok else " (a point not settled or not in the correct state)")
    with open(os.path.join(folder, "table.md"), "w") as out:
        out.write(table(corner, ends, near, t_lock, ratio, dev, verdict))
    plot(os.path.join(folder, "pulling.png"), corner, near, t_lock)
    figures = {"t_lock_c": t_lock, "ratio_lock": ratio, "ratio_m20": cold["ratio"], "ratio_85": hot["ratio"],
               "beat_khz_at_lock": beat(near[1][1]["f1"], near[1][1]["f_slow"], ratio) / 1e3,
               "mod_max_pct": 100 * mod_max, "dev_line_pct": 100 * dev, "points_right": int(ok), "pulling_pass": int(passed)}
    for temp, got in near:
        tag = f"{temp:g}".replace("-", "m").replace(".", "p")
        figures[f"fslow_mhz_t{tag}"] = got["f_slow"] / 1e6
        figures[f"mod_pct_t{tag}"] = 100 * got["mod"]
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = os.path.join(HERE, "pulling.sp")
    run_sim = lambda where, temp, state, tstop: simulate(where, header, netlist, deck, temp, state, tstop)  # noqa: E731
    for name, value in run_corner(folder, os.environ.get("SIGNOFF_CORNER", "?"), vdd, run_sim).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
