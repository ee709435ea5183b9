"""Does the amplifier rectify the loop's unequal input ripple? (design review K3, K6)

The model takes ts_amp's offset (vres - vfast) from a DC point of its own loop (model/blocks.py's
amp block: the extracted ts_core's PG, MB and R1, vfast and vslow held by bench sources through
10 ohm). In the loop vfast carries RO1's supply ripple and vres RO2's (through R1 and MB), unequal
in size and frequency; a nonlinear input pair would turn them into a shift of the mean
vres - vfast, which the DC point cannot show. Three runs of the amp block's set-up at the loop's
means:

    dc       the operating point: the offset as the model takes it
    still    a transient with the holds at their DC values (the core's rings run behind 10 ohm)
    ripple   the same transient with the loop's own ripple of vfast and vslow added to the holds:
             one record of whole periods of f2, cut from a transistor reference point's wave
             (model/bench.py's reference, point_tT.txt), less its mean, repeated

The transients are read over whole records after a settle (periods.exact_mean), so vfast's mean is
its hold's exactly. Prints the offset of each, and ripple - still: the rectification.

    python3 model/rectify.py HEADER NETLIST POINT_FILE TEMP FOLDER

Two ngspice runs, one thread each, one after the other; the benches' step and the header's options.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blocks  # noqa: E402
import periods  # noqa: E402
import waves  # noqa: E402

READ_S = 0.8e-6          # the reference point's last 0.8 us: the record cut from it
SETTLE_RECORDS = 1       # records left unread while the amplifier's loop takes up the ripple
READ_RECORDS = 2         # records read (each alone too: they must agree)
NAMES = ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(xana.xo.vslow)"]


def record(path):
    """The loop's ripple: one record of whole f2 periods from the point's last READ_S. Returns
    (t from 0, vfast ripple, vslow ripple, means {name: V}, record length, vres ripple rms)."""
    wave = waves.read_wrdata(path, NAMES)
    t = wave["time"]
    e = periods.edges(t, wave["v(xana.xo.f2)"], t[-1] - READ_S, t[-1])
    t0, t1, n = periods.whole_window(e, t[-1] - READ_S, t[-1], 8)
    means = {k: periods.exact_mean(t, wave[k], t0, t1) for k in NAMES[1:]}
    grid = np.arange(t0, t1, 0.05e-9)
    rip = {k: np.interp(grid, t, wave[k]) - means[k] for k in NAMES[1:]}
    return grid - t0, rip, means, t1 - t0, n


def pwl(t, v):
    pairs = [f"{a:.5e} {b:.5e}" for a, b in zip(t, v)]
    lines, line = [], []
    for p in pairs:
        line.append(p)
        if len(line) == 6:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return "PWL(\n" + "\n".join(lines) + "\n+ ) r=0"


def deck(header, netlist, temp, means, rec=None, tstop=None, tag="rect"):
    vf0, vs0 = means["v(xana.xo.vfast)"], means["v(xana.xo.vslow)"]
    text = blocks.preamble("rectification: ts_amp's loop (the model's amp block) with the loop's input ripple", header, netlist)
    text += blocks.amp_loop("ts_core", "vf_r", f"{vf0:.6f}", "vs_r", f"{vs0:.6f}")
    if rec is None:
        text += "Vfr vf_r 0 0\nVsr vs_r 0 0\n"
    else:
        t, rip = rec
        text += f"Vfr vf_r 0 {pwl(t, rip['v(xana.xo.vfast)'])}\nVsr vs_r 0 {pwl(t, rip['v(xana.xo.vslow)'])}\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\n"
    text += f"option temp={temp:g}\n"
    if tstop is None:
        text += f"op\necho \"rect $&v(vres) $&v(vfast) $&v(pg) $&v(vslow)\"\n"
    else:
        text += (f"save v(vres) v(vfast) v(pg) v(vslow) v(f2)\ntran {blocks.TSTEP} {tstop:.5g}\n"
                 f"wrdata {tag}.txt v(vres) v(vfast) v(pg) v(vslow) v(f2)\n")
    return text + ".endc\n.end\n"


def main():
    header, netlist, point, temp, folder = sys.argv[1:6]
    temp = float(temp)
    os.makedirs(folder, exist_ok=True)
    blocks.spiceinit(folder)
    t, rip, means, length, n = record(point)
    dv_loop = means["v(xana.xo.vres)"] - means["v(xana.xo.vfast)"]
    print(f"loop at {temp:g} C over {n} whole f2 periods ({length*1e9:.2f} ns): vfast {means['v(xana.xo.vfast)']:.6f}, "
          f"vres {means['v(xana.xo.vres)']:.6f}, vslow {means['v(xana.xo.vslow)']:.6f}, PG {means['v(xana.pg)']:.6f} V; "
          f"vres - vfast {dv_loop*1e3:+.4f} mV; ripple rms vfast {np.std(rip['v(xana.xo.vfast)'])*1e3:.3f}, "
          f"vres {np.std(rip['v(xana.xo.vres)'])*1e3:.3f}, vslow {np.std(rip['v(xana.xo.vslow)'])*1e3:.3f} mV")
    log = blocks.run_deck(folder, "rect_dc", deck(header, netlist, temp, means))
    vres, vfast, pg, vslow = (float(x) for x in log.split("rect ")[-1].split()[:4])
    print(f"dc: vres - vfast {(vres - vfast)*1e3:+.4f} mV (PG {pg:.4f} V)")
    tstop = (SETTLE_RECORDS + READ_RECORDS) * length
    out = {}
    for name, rec in (("still", None), ("ripple", (t, rip))):
        blocks.run_deck(folder, f"rect_{name}", deck(header, netlist, temp, means, rec, tstop, f"rect_{name}"))
        w = waves.read_wrdata(os.path.join(folder, f"rect_{name}.txt"), ["v(vres)", "v(vfast)", "v(pg)", "v(vslow)"])
        tt = w["time"]
        reads = []
        for k in range(SETTLE_RECORDS, SETTLE_RECORDS + READ_RECORDS):
            a, b = k * length, (k + 1) * length
            reads.append([periods.exact_mean(tt, w[x], a, min(b, tt[-1])) for x in ("v(vres)", "v(vfast)", "v(pg)", "v(vslow)")])
        dvs = [r[0] - r[1] for r in reads]
        out[name] = float(np.mean(dvs))
        rms = np.std(w["v(vres)"][tt > SETTLE_RECORDS * length]) * 1e3
        print(f"{name}: vres - vfast {out[name]*1e3:+.4f} mV (records: " + ", ".join(f"{d*1e3:+.4f}" for d in dvs)
              + f"), PG {np.mean([r[2] for r in reads]):.4f} V, vres ripple rms {rms:.3f} mV")
    print(f"rectification (ripple - still) = {(out['ripple'] - out['still'])*1e3:+.4f} mV; "
          f"still - dc {(out['still'] - (vres - vfast))*1e3:+.4f} mV; loop - dc {(dv_loop - (vres - vfast))*1e3:+.4f} mV")


if __name__ == "__main__":
    main()
