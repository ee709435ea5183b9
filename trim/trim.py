"""bobtherm's production trim: the trim words from the two trim counts.

At 25 C and at 85 C (1.2 V), one conversion each with trim_win high gives the count of one
continuous window of 8 x NREF reference cycles, read as n8 = 8 * count + count_frac (the
controller's count and count_frac outputs: the mean count per NREF cycles with 3 fractional
bits). This command turns the two n8 into the static words trim_n25 and trim_gain, bit for bit as
trim/transfer.py (trim_words) and the controller define them:

    trim_n25  = n8 at 25 C
    trim_gain = round(2^GS * 16 * 60 * 8 / (n8_85 - n8_25))

Input: a file (or - for stdin) with one point a line, "TEMP N8" (TEMP 25 or 85, in either order;
# starts a comment), or the same as --point 25=N8 --point 85=N8. NREF must be the same as the
product's conversions use.
Output: "trim_n25 = N" and "trim_gain = N" on stdout, the same lines to --out FILE, and the codes
the words give at the two points as a check. Garbled input (a point missing or given twice, a
temperature other than 25 or 85, a count that is not an integer or outside the counter's range,
equal or falling counts, a word that does not fit its width) stops it with exit status 2 and a
message on stderr, and nothing is written.

    python3 trim/trim.py points.txt --out trim_words.txt
    python3 trim/trim.py --point 25=7200 --point 85=8640
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import transfer  # noqa: E402

TEMPS = (25, 85)


class TrimError(ValueError):
    """Input that gives no trim words."""


def parse_point(text, where):
    """(temperature, n8) from 'TEMP N8' or 'TEMP=N8'."""
    fields = text.replace("=", " ").split()
    if len(fields) != 2:
        raise TrimError(f"{where}: expected 'TEMP N8', got {text.strip()!r}")
    t_text, n_text = fields
    try:
        temp = float(t_text)
    except ValueError:
        raise TrimError(f"{where}: temperature {t_text!r} is not a number") from None
    if temp not in TEMPS:
        raise TrimError(f"{where}: temperature {t_text} is not a trim point (25 or 85 C)")
    try:
        n8 = int(n_text, 10)
    except ValueError:
        raise TrimError(f"{where}: count {n_text!r} is not an integer (n8 = 8 * count + "
                        "count_frac)") from None
    return int(temp), n8


def read_points(lines, source):
    """The two trim counts {25: n8, 85: n8} from the lines of a points file."""
    points = {}
    for i, line in enumerate(lines, 1):
        text = line.split("#", 1)[0]
        if not text.strip():
            continue
        temp, n8 = parse_point(text, f"{source}:{i}")
        if temp in points:
            raise TrimError(f"{source}:{i}: the {temp} C point is given twice")
        points[temp] = n8
    missing = [t for t in TEMPS if t not in points]
    if missing:
        raise TrimError(f"{source}: no {' and no '.join(f'{t} C' for t in missing)} point")
    return points


def words(points, count_w=transfer.COUNT_W, gain_w=transfer.GAIN_W):
    """(trim_n25, trim_gain) from {25: n8, 85: n8}."""
    try:
        return transfer.trim_words(points[25], points[85], count_w, gain_w)
    except ValueError as e:
        raise TrimError(str(e)) from None


def report(points, n25, gain, count_w=transfer.COUNT_W, gain_w=transfer.GAIN_W):
    """The lines that this command prints and writes."""
    c25 = transfer.code_int(points[25], n25, gain, win8=True, count_w=count_w, gain_w=gain_w)
    c85 = transfer.code_int(points[85], n25, gain, win8=True, count_w=count_w, gain_w=gain_w)
    return [f"trim_n25 = {n25}", f"trim_gain = {gain}",
            f"# check: code {c25} ({c25 / 16:.4f} C) at the 25 C count {points[25]}, "
            f"{c85} ({c85 / 16:.4f} C) at the 85 C count {points[85]}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description="bobtherm's trim words from the 25 and 85 C trim "
                                 "counts (8 x NREF window, 3 fractional bits)")
    ap.add_argument("points", nargs="?", help="file of 'TEMP N8' lines, or - for stdin")
    ap.add_argument("--point", action="append", default=[], metavar="TEMP=N8",
                    help="a trim point (25 or 85 C) and its count; in place of a file")
    ap.add_argument("--out", help="also write the words to this file")
    ap.add_argument("--count-w", type=int, default=transfer.COUNT_W,
                    help=f"the controller's COUNT_W (default {transfer.COUNT_W})")
    ap.add_argument("--gain-w", type=int, default=transfer.GAIN_W,
                    help=f"the controller's GAIN_W (default {transfer.GAIN_W})")
    args = ap.parse_args(argv)
    try:
        if (args.points is None) == (not args.point):
            raise TrimError("give either a points file or --point 25=N8 --point 85=N8")
        if args.points == "-":
            points = read_points(sys.stdin.read().splitlines(), "stdin")
        elif args.points is not None:
            try:
                with open(args.points) as f:
                    points = read_points(f.read().splitlines(), args.points)
            except OSError as e:
                raise TrimError(f"{args.points}: {e.strerror}") from None
        else:
            points = read_points(args.point, "--point")
        n25, gain = words(points, args.count_w, args.gain_w)
        lines = report(points, n25, gain, args.count_w, args.gain_w)
    except TrimError as e:
        print(f"trim: error: {e}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    if args.out:
        tmp = args.out + ".tmp"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, args.out)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
