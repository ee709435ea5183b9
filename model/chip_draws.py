"""One chip: the mismatch draws of MA, MB and R1 in every block deck of a sample.

The kit draws mismatch per instance in the order a deck expands its instances; the model's block
decks share one instance list (model/blocks.py, Chip) so that a mismatch sample is one chip. This
builds each block deck of the bench (ro1, ro2, pair, r1, amp, ampr) on a mismatch header, puts an
operating point and a print of the drawn parameters of MA, MB (the PMOS on PG feeding vfast and
vres) and R1 (the rppd segments) in place of its analysis, and prints them side by side; it fails
when one differs between decks. Where a deck does not use them (RO2's runs) they are idle
instances, drawn all the same.

    python3 model/chip_draws.py HEADER NETLIST FOLDER

HEADER is a mismatch sample's header (the kit's *_mismatch libraries, its seed). One ngspice run
at a time (six operating points), one thread.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blocks  # noqa: E402

MOS_PARAMS = ("w", "l", "delvto", "factuo")         # the agauss draws of the kit's MOS subcircuit
RPPD_PARAMS = ("nsmm_rsh", "nsmm_w", "nsmm_l")      # rppd's draws, in standard deviations


def devices(core_lines):
    """{label: (inner device name in a deck, parameters)} of MA, MB and R1 in the chip's core XC."""
    out = {}
    for line in core_lines:
        words = line.split()
        if len(words) < 4 or words[0][0].upper() != "X":
            continue
        if len(words) >= 6 and words[5] == "sg13_lv_pmos" and words[2] == "pg":
            drain = ({words[1], words[3]} - {"vdd"} or {"vdd"}).pop()
            role = {"vfast": "MA", "vres": "MB"}.get(drain)
            if role:
                out[f"{role} {words[0]}"] = (f"n.xc.{words[0].lower()}.nsg13_lv_pmos", MOS_PARAMS)
        elif words[4] == "rppd":
            out[f"R1 {words[0]}"] = (f"n.xc.{words[0].lower()}.nr1", RPPD_PARAMS)
    if not any(k.startswith("MA") for k in out) or not any(k.startswith("MB") for k in out) \
            or not any(k.startswith("R1") for k in out):
        raise blocks.BlockError(f"MA, MB or R1 not found in ts_core: {sorted(out)}")
    return out


def with_op(deck, probes):
    """The deck with an operating point and prints of the probes in place of its control block."""
    head = deck[:deck.index(".control")]
    prints = "".join(f"print @{name}[{p}]\n" for name, params in probes.values() for p in params)
    return head + ".control\nop\n" + prints + ".endc\n.end\n"


def decks(header, netlist, core_lines, chip):
    """Each block deck of the bench as a sample builds it, at 27 C (its analysis replaced)."""
    run = (27, [(0.0, 18e-6)], 20e-9, 0.45)
    ring = blocks.ring_from_ro1(core_lines)
    loads = blocks.ro2_loads(core_lines)[0]
    tone = [(1, 1e-3, 0.0)]
    return {"ro1": blocks.ro1_deck(header, netlist, run, "ro1", chip),
            "ro2": blocks.ro2_deck(header, netlist, ring, loads, run, 0.70, "ro2", chip),
            "pair": blocks.pair_deck(header, netlist, [27], 1.2, [0.70], 0.15, chip),
            "r1": blocks.r1_deck(header, netlist, [27], [0.456], 0.45, chip),
            "amp": blocks.amp_deck(header, netlist, [27], [0.70], 0.244, chip),
            "ampr": blocks.amp_ripple_deck(header, netlist, chip, 27, 0.70, 0.456, (198e6, tone), (45e6, tone), 20e-9)}


def main():
    header, netlist, folder = (os.path.abspath(a) for a in sys.argv[1:4])
    os.makedirs(folder, exist_ok=True)
    blocks.spiceinit(folder)
    with open(header) as handle:
        if "_mismatch" not in handle.read():
            raise blocks.BlockError(f"{header} is not a mismatch sample's header")
    with open(netlist) as handle:
        core = blocks.subckt_lines(handle.read(), "ts_core")
    chip = blocks.Chip(core, sample=True)
    probes = devices(core)
    values = {}
    for name, text in decks(header, netlist, core, chip).items():
        log = blocks.run_deck(folder, f"draws_{name}", with_op(text, probes))
        got = dict(re.findall(r"^@(\S+) = (\S+)$", log, re.M))
        values[name] = {f"{label} {p}": float(got[f"{dev}[{p}]"]) for label, (dev, params) in probes.items()
                        for p in params}
    names = list(values)
    print("draw".ljust(24) + "".join(n.rjust(14) for n in names))
    unequal = []
    for key in values[names[0]]:
        row = [values[n][key] for n in names]
        print(key.ljust(24) + "".join(f"{v:14.7g}" for v in row))
        if max(row) != min(row):
            unequal.append(key)
    print(f"MA, MB and R1 drawn alike in every block deck ({', '.join(names)}): {'no: ' + ', '.join(unequal) if unequal else 'yes'}")
    sys.exit(1 if unequal else 0)


if __name__ == "__main__":
    main()
