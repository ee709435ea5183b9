"""ring_tap's figures from ring_tap.txt in $SIGNOFF_DIR (or --dir), supply from $SIGNOFF_VDD (or --vdd).

Everything is read over [READ_FROM, end of run], over whole periods: from the first to the last
rising edge inside the window.
f1_mhz, f2_mhz: the ring nodes f1 (RO1) and f2 (RO2), each sliced at the middle of its own swing.
fslow_mhz: the tap's output on f2, sliced at VDD/2.
duty_pct: the time that fslow spends above VDD/2, over the time.
vmid_mv: mean vmid - mean vfast. vfast_v, vslow_v: the ring supplies' means (set by the bench's
sources, or found by the rings themselves when they are fed currents).
Currents (uA, averaged from the first to the last rising edge of f2 in the window): i_ro1_ua =
RO1's (the meter into vfast); i_ro2_ua = RO2's (the meters into vres, through R1, and into
vslow); i_vmid_ua = ts_vmid's supply; i_ls_ua = the tap's supply (both drawn from bench sources).
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

READ_FROM = 20e-9      # s: the rings start at once from the .ic; the taps slice from the first periods
PERIOD_SPREAD = 0.25   # a period this far off the median one is a missed or extra edge, not jitter
NAMES = ["v(f1)", "v(f2)", "v(fslow)", "v(vmid)", "v(vfast)", "v(vslow)",
         "i(vmf)", "i(vmr)", "i(vms)", "i(vdv)", "i(vdl)"]


def duty(t, v, level, start, stop):
    """Share of time that v spends above level, over the whole periods between the first and last
    rising edge inside [start, stop]; needs two whole periods or more, each with one falling edge
    and within PERIOD_SPREAD of the median period."""
    waves.window(t, start, stop)
    rises = waves.crossings(t, v, level, rising=True)
    falls = waves.crossings(t, v, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise waves.MeasureError(f"{rises.size} rising edges between {start:g} and {stop:g} s: too few for a duty cycle")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD):
        raise waves.MeasureError("the periods differ by more than 25 %: a missed or extra edge")
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise waves.MeasureError(f"{fall.size} falling edges in the period from {begin:g} s: not a clean square wave")
        high += fall[0] - begin
    return float(high / (rises[-1] - rises[0]))


def figures(wave, vdd):
    t = wave["time"]
    start, stop = READ_FROM, t[-1]
    out = {}
    for name, node in (("f1_mhz", "v(f1)"), ("f2_mhz", "v(f2)")):
        level = waves.midlevel(t, wave[node], start, stop)
        out[name] = waves.frequency(t, wave[node], level, start, stop) / 1e6
    out["fslow_mhz"] = waves.frequency(t, wave["v(fslow)"], vdd / 2, start, stop) / 1e6
    out["duty_pct"] = duty(t, wave["v(fslow)"], vdd / 2, start, stop) * 100
    out["vmid_mv"] = (waves.mean(t, wave["v(vmid)"], start, stop) - waves.mean(t, wave["v(vfast)"], start, stop)) * 1e3
    level = waves.midlevel(t, wave["v(f2)"], start, stop)
    rises = waves.crossings(t, wave["v(f2)"], level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise waves.MeasureError("no whole period of f2 to average the currents over")
    first, last = rises[0], rises[-1]

    def drawn(name):
        return -waves.mean(t, wave[name], first, last) * 1e6

    out["vfast_v"] = waves.mean(t, wave["v(vfast)"], first, last)
    out["vslow_v"] = waves.mean(t, wave["v(vslow)"], first, last)
    out["i_ro1_ua"] = -drawn("i(vmf)")      # a meter's current runs into the port: drawn by the ring
    out["i_ro2_ua"] = -drawn("i(vmr)") - drawn("i(vms)")
    out["i_vmid_ua"] = drawn("i(vdv)")
    out["i_ls_ua"] = drawn("i(vdl)")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    wave = waves.read_wrdata(os.path.join(args.dir, "ring_tap.txt"), NAMES)
    for name, value in figures(wave, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
