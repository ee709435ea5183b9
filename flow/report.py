"""Figures of the controller's flow (flow/run.sh) from its reports.

    python3 flow/report.py --slow STA_SLOW --fast STA_FAST --typ STA_TYP --route-log 5_2_ROUTE_LOG

STA_SLOW, STA_FAST and STA_TYP are flow/sta.tcl's reports, one library corner each; the route log is the
stock flow's detailed-routing log. Prints, and nothing else:

    slack_slow_ns = X    worst of setup and hold slack (recovery and removal too), slow library
    slack_fast_ns = X    the same, fast library
    drc_count = N        routing violations after the last detailed-routing pass
    leakage_nw = X       the standard cells' leakage, slow library (125 C)
    leakage_typ_nw = X   the same, typical library (1.2 V, 25 C)

A report that is missing, cut short or not understood prints no figure and exits 1.
"""
import argparse
import math
import re
import sys


class ReportError(Exception):
    """A report is missing, incomplete or not understood."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _sections(text):
    """flow/sta.tcl's report split at its '== NAME' lines; 'end' must be there. A warning
    anywhere (an SDC name that matches nothing, a cell missing from the library) refuses it: the
    constraints as read would not be the ones written."""
    for line in text.splitlines():
        if "[WARNING" in line or line.lstrip().startswith("Warning"):
            raise ReportError("the timing run warned: " + line.strip())
    parts = {}
    name = None
    for line in text.splitlines():
        m = re.match(r"^== (\w[\w ]*)$", line.strip())
        if m:
            name = m.group(1)
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    for need in ("check_setup", "electrical", "slack", "power", "end"):
        if need not in parts:
            raise ReportError(f"the timing report has no '== {need}' section (cut short?)")
    return parts


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


def worst_slack(text):
    """Worst of the setup (max) and hold (min) slack in one corner's report, in ns.

    A report whose constraint check (check_setup) or electrical check (Liberty's slew,
    capacitance and fanout limits) printed anything is refused: an unconstrained endpoint or an
    unclocked register would make the slack say nothing, and a delay beyond its table's range
    is a guess."""
    parts = _sections(text)
    for section in ("check_setup", "electrical"):
        complaints = [line for line in parts[section] if line.strip()]
        if complaints:
            raise ReportError(f"{section}: " + complaints[0].strip())
    found = {}
    for line in parts["slack"]:
        m = re.match(r"^worst slack (max|min) (\S+)\s*$", line.strip())
        if m:
            if m.group(1) in found:
                raise ReportError(f"two 'worst slack {m.group(1)}' lines")
            found[m.group(1)] = _finite(m.group(2), f"worst slack {m.group(1)}")
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no 'worst slack {side}' line")
    return min(found["max"], found["min"])


def leakage_nw(text):
    """The design's total leakage from report_power's table, in nW (the table is in W)."""
    parts = _sections(text)
    totals = [line for line in parts["power"] if line.strip().startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"report_power: {len(totals)} 'Total' rows, expected one")
    fields = totals[0].split()
    # Total  internal  switching  leakage  total  share%
    if len(fields) < 5:
        raise ReportError(f"report_power: short 'Total' row: {totals[0].strip()!r}")
    leak = _finite(fields[3], "leakage power")
    if leak < 0:
        raise ReportError(f"negative leakage: {fields[3]}")
    return leak * 1e9


def drc_count(text):
    """Routing violations after detailed routing: the last 'Number of violations' of a run that
    completed."""
    if "Complete detail routing" not in text:
        raise ReportError("the detailed-routing log does not say that routing completed")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError("the detailed-routing log has no 'Number of violations' line")
    return int(counts[-1])


def figures(slow_text, fast_text, route_text, typ_text):
    """The five figures, in print order."""
    return {
        "slack_slow_ns": worst_slack(slow_text),
        "slack_fast_ns": worst_slack(fast_text),
        "drc_count": drc_count(route_text),
        "leakage_nw": leakage_nw(slow_text),
        "leakage_typ_nw": leakage_nw(typ_text),
    }


def _read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"cannot read {path}: {e.strerror}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--slow", required=True, help="flow/sta.tcl's report, slow library")
    ap.add_argument("--fast", required=True, help="flow/sta.tcl's report, fast library")
    ap.add_argument("--typ", required=True, help="flow/sta.tcl's report, typical library (its leakage)")
    ap.add_argument("--route-log", required=True, help="the flow's detailed-routing log")
    args = ap.parse_args(argv)
    try:
        out = figures(_read(args.slow), _read(args.fast), _read(args.route_log), _read(args.typ))
    except ReportError as e:
        print(f"flow report: {e}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {out['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {out['slack_fast_ns']:.4f}")
    print(f"drc_count = {out['drc_count']:d}")
    print(f"leakage_nw = {out['leakage_nw']:.2f}")
    print(f"leakage_typ_nw = {out['leakage_typ_nw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
