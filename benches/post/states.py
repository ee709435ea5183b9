"""The settled-state table: its generator, and the check of a run that started from it.

tcurve, supply and loop start their first point from the loop's settled state at that process,
passives, supply and temperature, looked up in benches/states.ctl, in place of a wake from
power-down; with no entry they wake as before. Each such deck writes two files in its run folder,
one line each of name=value words:
  state_start.txt  the key (kp: the kit's sg13g2_lv_nmos_ctl, which names the MOS corner; kr: its
                   rsh_rppd, the passives; vdd; temp) and found=1 with the state it started from
                   (pg, vfast, vres, vslow, o1), or found=0
  state_end.txt    the key and the means of the same nodes over the last 0.2 us of its first point

    python3 benches/post/states.py --write benches/states.ctl FOLDER...

writes the table from every state_end.txt under the folders (the runs of the bench state,
benches/state.sp), one entry a key; each must have passed its check (state_checked.txt beside it,
written by benches/post/state.py), and the same key twice must agree within SAME_V. The benches' posts print start_off_mv,
the largest difference of PG, vfast, vres and vslow between the state a run started from and the
one it settled to (a row: a stale table fails it).
"""
import argparse
import os
import sys

KEY = ("kp", "kr", "vdd", "temp")
NODES = ("pg", "vfast", "vres", "vslow")
STATE = NODES + ("o1",)
SAME_V = 2e-3          # V: one key read by two benches (supply's and loop's first points at ss)
# How near a key matches in the deck (its units: the corner parameter, ohm a square, V, C)
MATCH = {"kp": 1e-3, "kr": 0.5, "vdd": 1e-3, "temp": 0.01}


class StateError(Exception):
    pass


def read_state(path):
    """{name: float} from one state file; fails on a missing file, word or number."""
    try:
        words = open(path).read().split()
    except OSError as error:
        raise StateError(f"{path}: {error}") from error
    out = {}
    for word in words:
        name, sep, value = word.partition("=")
        try:
            out[name] = float(value) if sep else float("nan")
        except ValueError as error:
            raise StateError(f"{path}: garbled word {word!r}") from error
        if out[name] != out[name]:
            raise StateError(f"{path}: garbled word {word!r}")
    need = KEY + (("found",) if os.path.basename(path) == "state_start.txt" else STATE)
    missing = [n for n in need if n not in out]
    if missing:
        raise StateError(f"{path}: no {', '.join(missing)}")
    return out


def start_offset(folder):
    """The run's start against its settled first point: {} when it woke (no entry), else
    start_off_mv, the largest |start - end| of PG, vfast, vres and vslow in mV. The two files
    must carry the same key."""
    start = read_state(os.path.join(folder, "state_start.txt"))
    if start["found"] != 1:
        return {}
    for name in STATE:
        if name not in start:
            raise StateError(f"{folder}: found=1 but no {name} in state_start.txt")
    end = read_state(os.path.join(folder, "state_end.txt"))
    for name in KEY:
        if abs(start[name] - end[name]) > MATCH[name]:
            raise StateError(f"{folder}: the start's {name} {start[name]:g} is not the end's {end[name]:g}")
    return {"start_off_mv": max(abs(start[n] - end[n]) for n in NODES) * 1e3}


def collect(folders):
    """{key tuple: state} from every state_end.txt under folders, in a sorted walk."""
    table = {}
    for top in folders:
        if not os.path.isdir(top):
            raise StateError(f"{top}: no such folder")
        for root, dirs, files in sorted(os.walk(top)):
            dirs.sort()
            if "state_end.txt" not in files:
                continue
            if "state_checked.txt" not in files:
                raise StateError(f"{root}: the run did not pass its check (no state_checked.txt)")
            state = read_state(os.path.join(root, "state_end.txt"))
            key = tuple(round(state[k], 4) for k in KEY)
            if key in table:
                off = max(abs(table[key][n] - state[n]) for n in STATE)
                if off > SAME_V:
                    raise StateError(f"{root}: key {key} read {off * 1e3:.2f} mV apart from an earlier run")
                continue
            table[key] = {n: state[n] for n in STATE}
    if not table:
        raise StateError("no state_end.txt under " + ", ".join(folders))
    return table


def control_text(table, source):
    """The table as ngspice control lines: each entry an if block on the deck's kp, kr, st_v and
    st_t that sets st_found and st_pg, st_vf, st_vr, st_vs, st_o1."""
    lines = ["* The loop's settled states for tcurve, supply and loop (benches/post/states.py):",
             "* generated, do not edit by hand; remade by `make states` from " + source + ".",
             "* Key: kp (sg13g2_lv_nmos_ctl, the MOS corner), kr (rsh_rppd, the passives), supply, temperature."]
    names = {"pg": "st_pg", "vfast": "st_vf", "vres": "st_vr", "vslow": "st_vs", "o1": "st_o1"}
    for key in sorted(table):
        kp, kr, vdd, temp = key
        cond = " & ".join(f"(abs({v} - ({x:g})) < {MATCH[k]:g})"
                          for k, v, x in zip(KEY, ("kp", "kr", "st_v", "st_t"), key))
        lines.append(f"if {cond}")
        lines.append("  set st_found = 1")
        for node, var in names.items():
            lines.append(f"  set {var} = {table[key][node]:.6f}")
        lines.append("end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", required=True, help="the table to write (benches/states.ctl)")
    ap.add_argument("--source", default="the runs named in its commit", help="words for the header")
    ap.add_argument("folders", nargs="+")
    args = ap.parse_args(argv)
    try:
        text = control_text(collect(args.folders), args.source)
    except StateError as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    with open(args.write, "w") as handle:
        handle.write(text)
    print(f"states: {text.count('set st_found')} entries written to {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
