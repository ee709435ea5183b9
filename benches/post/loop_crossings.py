"""The closed-loop crossings record (make loop-crossings, outside CI): reads the logs of the
`signoff sim` runs of benches/crossings.toml (wake from power-down, settle from the zero, the
overdriven and the half-charged start) and prints one table row a run, each judged as the rows settle_time/startup_state and
wake_settle_time/wake_state judge it: the loop in its one correct state and f_slow settled within
5 us. Also prints PG, f_slow and the voltage across MA (the bench's supply less vfast) at the end.

Every expected case must have exactly one line; a missing case, a line twice, or a garbled
figure fails (exit 1), as does any case that misses, after the whole table is printed.
"""
import argparse
import itertools
import re
import sys

SETTLE_MAX_US = 5.0
LINE = re.compile(r"^(wake|settle) (\S+)((?: \w+=[-\d.e+]+)*): (.*)$")
KEYS = ("settle_us", "right_state", "fslow_mhz", "pg_v", "ma_vsd_v", "vres_vfast_mv")
STARTS = {0: "zero (settle, start 0)", 1: "overdriven (settle, start 1)", 2: "half-charged (settle, start 2)"}


class RecordError(Exception):
    pass


def parse(text):
    """{(bench, corner, ((name, value), ...)): {figure: value}} from the sim's printed lines."""
    runs = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        bench, corner, where, rest = m.groups()
        at = tuple(sorted((k, float(v)) for k, v in re.findall(r"(\w+)=([-\d.e+]+)", where)))
        figures = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise RecordError(f"garbled figure {item!r} in: {line.strip()}") from error
        key = (bench, corner, at)
        if key in runs:
            raise RecordError(f"case printed twice: {line.strip()}")
        runs[key] = figures
    return runs


def expected_cases(corners, vdds, temps, extra=(), starts=(0, 1, 2)):
    """Each bench at each corner, supply and temperature (settle from each of starts), plus extra
    cases given as (corner, vdd, temp)."""
    cases = []
    for corner, vdd, temp in list(itertools.product(corners, vdds, temps)) + list(extra):
        cases.append(("wake", corner, (("temp", float(temp)), ("vdd", float(vdd)))))
        for start in starts:
            cases.append(("settle", corner, (("start", float(start)), ("temp", float(temp)), ("vdd", float(vdd)))))
    return cases


def judge(runs, cases):
    """Rows (start, corner, vdd, temp, figures, verdict); raises RecordError for a missing case
    or a missing figure."""
    rows = []
    for case in cases:
        if case not in runs:
            raise RecordError(f"no result for {case}")
        fig = runs[case]
        missing = [k for k in KEYS if k not in fig]
        if missing:
            raise RecordError(f"{case}: missing figures {missing}")
        at = dict(case[2])
        ok = fig["right_state"] >= 1 and fig["settle_us"] <= SETTLE_MAX_US
        start = "power-down (wake)" if case[0] == "wake" else STARTS[int(at["start"])]
        rows.append((start, case[1], at["vdd"], at["temp"], fig, "pass" if ok else "FAIL"))
    return rows


def table(rows):
    out = ["| start | corner | VDD (V) | T (C) | settle (us) | state | f_slow (MHz) | PG (V) | across MA (V) | vres - vfast (mV) | verdict |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for start, corner, vdd, temp, f, verdict in rows:
        out.append(f"| {start} | {corner} | {vdd:g} | {temp:g} | {f['settle_us']:.3g} | {int(f['right_state'])} | "
                   f"{f['fslow_mhz']:.4g} | {f['pg_v']:.3f} | {f['ma_vsd_v']:.3f} | {f['vres_vfast_mv']:.3g} | {verdict} |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("logs", nargs="+")
    ap.add_argument("--corners", default="ss_bcs,ss_wcs,ff_bcs,ff_wcs")
    ap.add_argument("--vdd", default="1.08,1.32")
    ap.add_argument("--temp", default="-20,85")
    ap.add_argument("--extra", action="append", default=[], help="CORNER,VDD,TEMP: one more case")
    ap.add_argument("--starts", default="0,1,2", help="settle's starts at each case")
    args = ap.parse_args(argv)
    text = ""
    for path in args.logs:
        try:
            text += open(path).read() + "\n"
        except OSError as error:
            print(f"loop-crossings: {error}", file=sys.stderr)
            return 1
    extra = [tuple(e.split(",")) for e in args.extra]
    try:
        rows = judge(parse(text), expected_cases(args.corners.split(","), args.vdd.split(","),
                                                 args.temp.split(","), extra,
                                                 [int(v) for v in args.starts.split(",")]))
    except RecordError as error:
        print(f"loop-crossings: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    failed = [r for r in rows if r[-1] != "pass"]
    print(f"loop-crossings: {len(rows) - len(failed)} of {len(rows)} cases in the correct state within {SETTLE_MAX_US:g} us")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
