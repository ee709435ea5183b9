"""The ring block runs' settling, the record behind the model bench's RING_SKIP and STEP_SKIP:
one long run of a ring block (RO1 or the model's RO2) whose feed steps through three currents
4 % apart, each held for many periods; prints each period's frequency against the last 16
periods of its level, and the first period from which every later one reads within 1e-4 and
the mean of eight from there within 1e-5 (0.001 %).

    python3 model/ring_settle.py HEADER NETLIST FOLDER KIND TEMP AMPS [VFAST [FIRST_PERIODS [TAP]]]

TAP (ro2, ro2m): 'op' starts f2's tap at its operating point and writes its slow nodes
(blocks.tap_nodes), or comma-separated start values of them as the bench chains them.

KIND ro1 (RO1 in the core less RO2's devices, the bench's form since the chip's instance list;
ro1r is the same), ro2, or its cheaper form ro2m (the eight rings merged into one of m=8 devices),
whose figures must match ro2's; AMPS the centre current; VFAST (ro2) the loop's vfast at which
ts_vmid's inputs are held. One ngspice run, one thread, the benches' step and the header's options.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blocks  # noqa: E402
import periods  # noqa: E402
import waves  # noqa: E402

HOLD = {"ro1": (80, 48), "ro2": (40, 28)}       # periods held at the first level and each later one
FIRST_HZ = {"ro1": 170e6, "ro2": 37e6}          # a low guess of the frequency (tt, -20 C: 185, 40 MHz)
HOLD["ro1r"], HOLD["ro2m"], FIRST_HZ["ro1r"], FIRST_HZ["ro2m"] = HOLD["ro1"], HOLD["ro2"], FIRST_HZ["ro1"], FIRST_HZ["ro2"]


def main():
    header, netlist, folder, kind, temp, amps = sys.argv[1:7]
    temp, amps = float(temp), float(amps)
    vfast = float(sys.argv[7]) if len(sys.argv) > 7 else 0.68
    os.makedirs(folder, exist_ok=True)
    blocks.spiceinit(folder)
    first, later = HOLD[kind]
    if len(sys.argv) > 8:
        first = int(sys.argv[8])          # a long first level: the tap's slow settling
    period = 1 / FIRST_HZ[kind]
    levels, t = [], 0.0
    for k, a in enumerate([amps * 0.96, amps, amps * 1.04]):
        levels.append((t, a))
        t += (first if k == 0 else later) * period
    run = (temp, levels, t, 0.45 if kind.startswith("ro2") else 0.66)
    tag = f"settle_{kind}"
    with open(netlist) as handle:
        core = blocks.subckt_lines(handle.read(), "ts_core")
    if kind.startswith("ro1"):
        deck = blocks.ro1_deck(header, netlist, run, tag, blocks.Chip(core))
    else:
        loads = blocks.ro2_loads(core)[0]
        tap = None
        if len(sys.argv) > 9:
            with open(netlist) as handle:
                nodes = blocks.tap_nodes(handle.read())
            tap = (nodes, None if sys.argv[9] == "op" else [float(x) for x in sys.argv[9].split(",")])
        deck = blocks.ro2_deck(header, netlist, blocks.ring_from_ro1(core), loads, run, vfast, tag, blocks.Chip(core),
                               kind == "ro2m", tap)
    blocks.run_deck(folder, tag, deck)
    path = os.path.join(folder, tag + ".txt")
    with open(path) as handle:
        names = handle.readline().split()[1:]
    wave = waves.read_wrdata(path, names)
    tt, node, sup = wave["time"], wave[names[0]], wave[names[1]]
    bounds = [lv[0] for lv in levels] + [min(t, tt[-1])]
    for k in range(3):
        start, stop = bounds[k] + blocks.RAMP, bounds[k + 1]
        e = periods.edges(tt, node, (start + stop) / 2, stop)
        e = e[(e >= start) & (e <= stop)]
        f = 1 / np.diff(e)
        late = 16 / (e[-1] - e[-17])
        v_late = periods.exact_mean(tt, sup, e[-17], e[-1])
        if len(names) > 3:
            vcc = periods.exact_mean(tt, wave[names[3]], e[-17], e[-1]) - periods.exact_mean(tt, node, e[-17], e[-1])
            print("  the tap's start values as the bench chains them: " + ",".join(
                [f"{vcc:.5f}"] + [f"{periods.exact_mean(tt, wave[n], e[-17], e[-1]):.5f}" for n in names[4:]]))
        settled = next((i for i in range(len(f)) if np.all(np.abs(f[i:] / late - 1) < 1e-4)), None)
        mean8 = [abs(8 / (e[i + 8] - e[i]) / late - 1) for i in range(len(e) - 8)]
        within = next((i for i, m in enumerate(mean8) if all(x < 1e-5 for x in mean8[i:i + 12])), None)
        n = 16 if kind.startswith("ro1") else 8
        mean_n = [abs(n / (e[i + n] - e[i]) / late - 1) for i in range(len(e) - n)]
        within_n = next((i for i, m in enumerate(mean_n) if all(x < 2e-5 for x in mean_n[i:i + 12])), None)
        print(f"{kind} {temp:g} C level {k} ({levels[k][1]*1e6:.4f} uA): f {late/1e6:.6f} MHz, "
              f"supply {v_late:.6f} V over the last 16 periods; each period within 1e-4 from period {settled}; "
              f"8-period means within 1e-5 from period {within}; {n}-period means within 2e-5 from period {within_n}")
        print("  periods: " + " ".join(f"{(x / late - 1) * 1e6:+.0f}" for x in f[:14]) + " (ppm)")
        blocks_of = [(i, 8 / (e[i + 8] - e[i])) for i in range(0, len(e) - 8, 8)]
        print("  8-period means from period: " + " ".join(f"{i}:{(x / late - 1) * 1e6:+.0f}" for i, x in blocks_of) + " (ppm)")
        for skip in (0, 1, 2, 3, 4, 6):
            if skip + n < len(e):
                fr = n / (e[skip + n] - e[skip])
                vr = periods.exact_mean(tt, sup, e[skip], e[skip + n])
                print(f"  skip {skip}: f {(fr / late - 1) * 1e6:+.1f} ppm, supply {(vr - v_late) * 1e6:+.1f} uV")


if __name__ == "__main__":
    main()
