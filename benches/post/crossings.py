"""The crossings: each block's shortest bench once at the crossings that the specification's
ranges allow, outside CI, with plain ngspice and the kit's corner libraries (`make crossings`).

Cases (supply, temperature, MOS corner, passives), after tt_reference (tt, 1.2 V, 27 C) for comparison:
  slow_cold      ss MOS, typical passives, 1.08 V, -20 C
  fast_hot_low   ff MOS, typical passives, 1.08 V, 85 C
  ss_wcs         ss MOS with res and cap wcs, 1.2 V, 27 C
  ff_bcs         ff MOS with res and cap bcs, 1.2 V, 27 C
  ss_bcs, ff_wcs the same, passives the other way round
Benches, in order (each run of a case feeds the next): bias_start (ts_bias); ring_tap (ts_core's
rings with ts_vmid and the ts_lshift tap on f2 (f1 carries its capacitor load), with the ibv that bias_start gave; the rings are fed
currents as MA and MB feed them, see ring_current, and find their own supplies); amp_offset
(ts_amp, with the ib that bias_start gave, its ring supplies held at the vfast and vslow that the
rings found); pair_ratio (ts_core's pair at that vfast, PG at the value that ts_amp held);
detector (ts_start's kick detector with ts_bias, vfast swept up and down at both supply and
temperature ends of its own, whatever the case's). The loop itself is not closed: each block is
judged at a bias near the loop's, not at it.

Each figure is judged against its block's budget in the architecture (section 4: converting
current, power-down current, function), or, where a line says so, against the project's own
reading of the block's function. Prints a table: block, case, figure, value, budget, pass/fail.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias_start  # noqa: E402
import detector  # noqa: E402
import ring_tap  # noqa: E402
import waves  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CELLS = ["ring5", "ts_amp", "ts_bias", "ts_start", "ts_vmid", "ts_lshift"]

# name: MOS corner, resistor and capacitor corner, supply (V), temperature (C)
CASES = {
    "tt_reference": ("tt", "typ", 1.2, 27),
    "slow_cold": ("ss", "typ", 1.08, -20),
    "fast_hot_low": ("ff", "typ", 1.08, 85),
    "ss_wcs": ("ss", "wcs", 1.2, 27),
    "ff_bcs": ("ff", "bcs", 1.2, 27),
    "ss_bcs": ("ss", "bcs", 1.2, 27),
    "ff_wcs": ("ff", "wcs", 1.2, 27),
}

# The rings are fed currents here, as MA and MB feed them in the loop, so that each finds its own
# supply at the case's transistors: I = dV/R1 with dV ~ n (kT/q) ln 8 proportional to absolute
# temperature, 17.9 uA at 27 C (the core bench at tt on the drawn core: 17.9 uA a branch).
RING_I_27C = 17.9e-6
RING_RUN_NS = 300      # the slowest ring (ss, -20 C) needs more periods than the 120 ns at tt


def ring_current(temp_c):
    return RING_I_27C * (temp_c + 273.15) / 300.15


# (block, figure, low, high, where the budget comes from)
BUDGETS = [
    ("ts_bias", "started", 1, None, "started (sec. 4: the constant-gm reference started by the start-up branch)"),
    ("ts_bias", "t_start_us", None, 1.0, "start time within 1 us (row bias_start_time)"),
    ("ts_bias", "i_vdd_ua", None, 8.0, "I conv <= 8 uA (sec. 4)"),
    ("ts_bias", "i_pd_na", None, 20.0, "I pd <= 20 nA (sec. 4)"),
    ("ts_amp", "i_amp_ua", None, 15.0, "I conv <= 15 uA (sec. 4)"),
    ("ts_amp", "abs_offset_mv", None, 5.0, "holds vres = vfast within 5 mV (the loop's correct state, R3)"),
    ("ts_core pair", "i_pair_ua", None, 30.0, "MA + MB <= 30 uA (ts_core I conv, sec. 4)"),
    ("ts_core pair", "abs_ratio_pct", None, 0.1, "matched: abs(I_MB/I_MA - 1) <= 0.1 % without mismatch (project's reading)"),
    ("ts_core ring", "f1_mhz", 1.0, None, "RO1 oscillates (sec. 4: five-stage ring)"),
    ("ts_core ring", "f2_mhz", 1.0, None, "RO2 oscillates"),
    ("ts_core ring", "i_rings_ua", None, 30.0, "RO1 + RO2 <= 30 uA (ts_core I conv, sec. 4)"),
    ("ts_vmid + ts_lshift", "edge_loss_pct", None, 0.5, "fslow carries every edge of f2 (sec. 4: level shifter to VDD)"),
    ("ts_vmid + ts_lshift", "duty_pct", 30.0, 70.0, "fslow's high time 30..70 % (project's reading)"),
    ("ts_vmid + ts_lshift", "i_vmid_ua", None, 10.0, "ts_vmid I conv <= 10 uA (sec. 4)"),
    ("ts_vmid + ts_lshift", "i_ls_ua", None, 8.0, "ts_lshift I conv <= 8 uA (sec. 4)"),
    ("ts_start", "rel_max_v", None, 0.49, "kick released 100 mV below the lowest correct vfast, 0.591 V (row kick_release)"),
    ("ts_start", "arm_min_v", 0.15, None, "kick re-armed above the zero-current state's vfast, 0.074 V (row kick_rearm)"),
    ("ts_start", "hyst_min_v", 0.1, None, "re-armed only near the zero-current state (row kick_hysteresis)"),
    ("ts_start", "i_start_ua", None, 3.0, "I conv <= 3 uA (sec. 4)"),
]


def judge(figures):
    """Rows (block, figure, value, budget text, verdict) for one case's figures.

    figures: {name: value}; a figure that a budget needs and the runs did not give fails."""
    rows = []
    for block, name, low, high, text in BUDGETS:
        value = figures.get(name)
        if value is None:
            rows.append((block, name, None, text, "FAIL (not measured)"))
            continue
        ok = (low is None or value >= low) and (high is None or value <= high)
        rows.append((block, name, value, text, "pass" if ok else "FAIL"))
    return rows


def derived(figs):
    """Figures that the budgets read, computed from what the benches print."""
    out = dict(figs)
    if "offset_mv" in figs:
        out["abs_offset_mv"] = abs(figs["offset_mv"])
    if "ratio_pct" in figs:
        out["abs_ratio_pct"] = abs(figs["ratio_pct"])
    if "i_ma_ua" in figs and "i_mb_ua" in figs:
        out["i_pair_ua"] = figs["i_ma_ua"] + figs["i_mb_ua"]
    if "i_ro1_ua" in figs and "i_ro2_ua" in figs:
        out["i_rings_ua"] = figs["i_ro1_ua"] + figs["i_ro2_ua"]
    if "fslow_mhz" in figs and "f2_mhz" in figs and figs["f2_mhz"] > 0:
        out["edge_loss_pct"] = abs(figs["fslow_mhz"] / figs["f2_mhz"] - 1) * 100
    return out


def printed(text):
    """{name: value} of every 'name = number' line that a deck printed."""
    out = {}
    for match in re.finditer(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            out[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise waves.MeasureError(f"garbled figure {match.group(0)!r}") from error
    return out


def header(mos, passive, vdd, temp):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                           "sg13g2_stdcell.spice")
    res = "typ" if passive == "typ" else passive
    lines = [f"* crossing: mos_{mos}, res_{res}, cap_{res}, {vdd} V, {temp} C",
             f".lib {models}/cornerMOSlv.lib mos_{mos}",
             f".lib {models}/cornerRES.lib res_{res}",
             f".lib {models}/cornerCAP.lib cap_{res}",
             ".option method=gear reltol=1e-3",
             f".temp {temp}",
             f".param vdd={vdd}",
             f".include {stdcell}"]
    lines += [f".include {ROOT}/build/xschem/{cell}.spice" for cell in CELLS]
    lines.append(f".include {ROOT}/design/ts_core.spice")
    return "\n".join(lines) + "\n"


def deck(bench, head, params, lines_replaced=None):
    """The bench's deck for plain ngspice: the header in place of signoff's, its own .include of
    ts_core dropped (the header has it), its .param values replaced by params, and whole lines
    replaced by lines_replaced ({old line: new line})."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], head.rstrip("\n")]
    for line in lines[1:]:
        if line.startswith(".include") and "ts_core.spice" in line:
            continue
        line = (lines_replaced or {}).get(line, line)
        if line.startswith(".param"):
            for name, value in params.items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def run(bench, folder, text, spiceinit):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted", log, re.M | re.I):
        raise waves.MeasureError(f"{bench}: ngspice failed, see {folder}/run.log")
    return log


def one_case(name, out_dir, spiceinit):
    mos, passive, vdd, temp = CASES[name]
    head = header(mos, passive, vdd, temp)
    figs = {}
    base = os.path.join(out_dir, name)
    try:
        folder = os.path.join(base, "bias_start")
        run("bias_start", folder, deck("bias_start", head, {}), spiceinit)
        wave = waves.read_wrdata(os.path.join(folder, "bias_start.txt"),
                                 ["i(vmib)", "i(vmibv)", "i(vdd)"])
        t = wave["time"]
        figs["t_start_us"], figs["started"], ib = bias_start.figures(t, wave["i(vmib)"])
        end = t[-1]
        ibv = waves.mean(t, wave["i(vmibv)"], end - bias_start.FINAL_S, end)
        figs["i_vdd_ua"] = -waves.mean(t, wave["i(vdd)"], end - bias_start.FINAL_S, end) * 1e6
        figs["i_pd_na"] = -waves.mean(t, wave["i(vdd)"], bias_start.EDGE - 0.2e-6, bias_start.EDGE) * 1e9
        figs["ib_ua"], figs["ibv_ua"] = ib * 1e6, ibv * 1e6

        folder = os.path.join(base, "ring_tap")
        params = {"ibv0": f"{ibv:.4g}", "rfeed": "1e9", "ifeed": f"{ring_current(temp):.4g}"}
        longer = {"tran 0.02n 120n": f"tran 0.02n {RING_RUN_NS}n"}
        run("ring_tap", folder, deck("ring_tap", head, params, longer), spiceinit)
        wave = waves.read_wrdata(os.path.join(folder, "ring_tap.txt"), ring_tap.NAMES)
        figs.update(ring_tap.figures(wave, vdd))

        # ts_amp and the pair at the ring supplies that the rings found
        vfast0, vslow0 = f"{figs['vfast_v']:.4g}", f"{figs['vslow_v']:.4g}"
        params = {"vfast0": vfast0, "vslow0": vslow0, "ib0": f"{ib:.4g}"}
        log = run("amp_offset", os.path.join(base, "amp_offset"), deck("amp_offset", head, params), spiceinit)
        figs.update(printed(log))

        params = {"vbus": vfast0, "pgbias": f"{figs['pg_v']:.5g}"}
        log = run("pair_ratio", os.path.join(base, "pair_ratio"), deck("pair_ratio", head, params), spiceinit)
        figs.update(printed(log))

        folder = os.path.join(base, "detector")
        run("detector", folder, deck("detector", head, {}), spiceinit)
        points = {}
        for vdd_end, temp_end in detector.POINTS:
            up, down = (waves.read_wrdata(os.path.join(folder, f"detector_{vdd_end}_{temp_end}_{way}.txt"),
                                          detector.NAMES, scale=detector.SCALE) for way in ("up", "down"))
            points[(vdd_end, temp_end)] = detector.point(up, down, float(vdd_end))
        figs.update(detector.figures(points))
    except waves.MeasureError as error:
        figs["error"] = str(error)
    return figs


def table(results):
    lines = ["| block | case | figure | value | budget | verdict |", "|---|---|---|---|---|---|"]
    for case, figs in results.items():
        for block, name, value, text, verdict in judge(derived(figs)):
            shown = "-" if value is None else f"{value:.4g}"
            lines.append(f"| {block} | {case} | {name} | {shown} | {text} | {verdict} |")
        if "error" in figs:
            lines.append(f"| (run) | {case} | error | - | {figs['error']} | FAIL |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the crossings (outside CI)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--spiceinit", default=os.path.join(ROOT, "build", "spiceinit"))
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="these cases only")
    args = parser.parse_args(argv)
    results = {}
    for name in args.case or list(CASES):
        results[name] = one_case(name, args.out, args.spiceinit)
        print(f"{name}: " + ", ".join(f"{k}={v:.4g}" for k, v in results[name].items() if isinstance(v, float)
                                       or isinstance(v, int)), flush=True)
    text = table(results)
    with open(os.path.join(args.out, "table.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    failed = sum(line.endswith("FAIL |") or "FAIL (" in line for line in text.splitlines())
    print(f"crossings: {failed} figure(s) over budget or not measured")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
