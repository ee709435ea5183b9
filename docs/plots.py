"""The datasheet's plots (docs/*.png), made from a sign-off run's own outputs: the printed figures of
the benches tcurve, supply and model (their post.log and command.log) and the settle runs'
waveforms, in build/signoff/bobtherm/spec after `signoff run signoff/bobtherm.toml`.

    python3 docs/plots.py --spec build/signoff/bobtherm/spec --run "CI run of commit abc1234" --out docs

Writes fslow_temp.png, trim_error.png, supply.png and startup.png; each names the run in its title.
Fails (exit 1) on a missing run folder, figure or waveform: it never plots a partial set.
"""
import argparse
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import transfer  # noqa: E402
import waves  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


class PlotError(Exception):
    pass


def figures(path):
    """name = value lines of a log, as {name: float}."""
    try:
        text = open(path).read()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error
    out = {}
    for name, value in re.findall(r"^([A-Za-z_][\w]*) = ([-+0-9.eE]+)\s*$", text, re.M):
        out[name] = float(value)
    if not out:
        raise PlotError(f"{path}: no figures")
    return out


def one_folder(spec, bench, corner):
    """The run folder of bench at corner (no mismatch sample, no other 'at' point)."""
    found = [d for d in glob.glob(os.path.join(spec, bench, corner + "*"))
             if os.path.isdir(d) and "sample" not in os.path.basename(d)]
    if len(found) != 1:
        raise PlotError(f"{bench} at {corner}: {len(found)} run folders in {spec}")
    return found[0]


def temperature_points(figs, prefix):
    """{temp: value} from names like PREFIX_t25, PREFIX_tm20."""
    out = {}
    for name, value in figs.items():
        m = re.fullmatch(prefix + r"_t(m?)(\d+(?:p\d+)?)", name)
        if m:
            t = float(m.group(2).replace("p", "."))
            out[-t if m.group(1) else t] = value
    return dict(sorted(out.items()))


def plot_fslow(spec, run, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in CORNERS:
        tc = temperature_points(figures(os.path.join(one_folder(spec, "tcurve", c), "post.log")), "fslow_mhz")
        md = temperature_points(figures(os.path.join(one_folder(spec, "model", c), "command.log")), "model_fslow_mhz")
        if len(tc) < 7 or len(md) < 4:
            raise PlotError(f"f_slow points missing at {c}: tcurve {len(tc)}, model {len(md)}")
        ax.plot(list(tc), list(tc.values()), "o-", color=COLOURS[c], label=f"{c}: transistors (tcurve)")
        ax.plot(list(md), list(md.values()), "x--", color=COLOURS[c], label=f"{c}: model")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f_slow (MHz)")
    ax.set_title(f"f_slow at 1.2 V, extracted core\n{run}", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "fslow_temp.png"), dpi=90)
    plt.close(fig)


def plot_trim(spec, run, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in CORNERS:
        tc = temperature_points(figures(os.path.join(one_folder(spec, "tcurve", c), "post.log")), "fslow_mhz")
        if 25.0 not in tc or 85.0 not in tc:
            raise PlotError(f"tcurve at {c} has no trim point")
        temps = list(tc)
        err = [transfer.temperature(tc[t], tc[25.0], tc[85.0]) - t for t in temps]
        ax.plot(temps, err, "o-", color=COLOURS[c], label=c)
    for y in (-2, 2):
        ax.axhline(y, color="red", lw=0.8, ls=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("error after trim at 25 / 85 C and K2 (C)")
    ax.set_title(f"trimmed error at 1.2 V (limit +-2 C), extracted core\n{run}", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "trim_error.png"), dpi=90)
    plt.close(fig)


def plot_supply(spec, run, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in CORNERS:
        f = figures(os.path.join(one_folder(spec, "supply", c), "post.log"))
        try:
            volts = [1.08, 1.2, 1.32]
            fs = [f[f"fslow_mhz_v{v:g}".replace(".", "p")] for v in volts]
            slope = f["slope_mhz_per_c"]
        except KeyError as error:
            raise PlotError(f"supply at {c}: no figure {error}") from error
        err = [(x - fs[1]) / slope for x in fs]
        ax.plot(volts, err, "o-", color=COLOURS[c], label=f"{c}: {f['psrr_c_per_v']:.2f} C/V")
    ax.set_xlabel("supply (V)")
    ax.set_ylabel("temperature error against 1.2 V (C)")
    ax.set_title(f"supply sensitivity at each corner's temperature (limit 6 C/V)\n{run}", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "supply.png"), dpi=90)
    plt.close(fig)


def plot_startup(spec, run, out, corner="tt", temp="-20"):
    names = ["v(xana.pg)", "v(xana.xo.vfast)", "v(xana.xo.vres)", "v(xana.xo.vslow)"]
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    labels = {0: "start 0: zero", 1: "start 1: overdriven", 2: "start 2: half-charged"}
    for start, ax in zip((0, 1, 2), axes):
        folder = os.path.join(spec, "settle", f"{corner}_start_{start}_temp_{temp}")
        try:
            w = waves.read_wrdata(os.path.join(folder, "settle_wave.txt"), names)
        except waves.MeasureError as error:
            raise PlotError(str(error)) from error
        t = w["time"] * 1e6
        keep = t <= 2.0
        for n, lab in zip(names, ("PG", "vfast", "vres", "vslow")):
            ax.plot(t[keep], w[n][keep], lw=0.8, label=lab)
        ax.set_title(labels[start], fontsize=8)
        ax.set_xlabel("time from enable (us)")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    fig.suptitle(f"start-up from the three states, {corner}, {temp} C, extracted core; {run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "startup.png"), dpi=80)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default=os.path.join(ROOT, "build/signoff/bobtherm/spec"))
    parser.add_argument("--run", required=True, help="the run's name, printed in every title")
    parser.add_argument("--out", default=os.path.join(ROOT, "docs"))
    args = parser.parse_args()
    try:
        plot_fslow(args.spec, args.run, args.out)
        plot_trim(args.spec, args.run, args.out)
        plot_supply(args.spec, args.run, args.out)
        plot_startup(args.spec, args.run, args.out)
    except PlotError as error:
        print(f"plots: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    print("plots: wrote fslow_temp.png, trim_error.png, supply.png, startup.png in", args.out)


if __name__ == "__main__":
    main()
