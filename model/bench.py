"""The model bench (signoff command bench `model`): block runs at the corner, the loop solved on
them, the transistor reference, and the model's figures.

    python3 model/bench.py            the whole bench at the corner signoff gives
    python3 model/bench.py --at27     the short form: 27 C alone (block runs and reference), for
                                      the row model_agree27 that the planted fault ro2_seven_rings
                                      fails
    --step 0.05n                      the transient step of every deck of the run, block runs and
                                      reference alike (default the benches' 0.1n; model27 runs at
                                      0.05n, the bench model at 0.1n); never coarser than 0.1n

Environment (from signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD,
SIGNOFF_CORNER. A mismatch sample (the header loads the kit's *_mismatch libraries) runs the block
runs only, at 25, 45 and 85 C, and says that it skipped the transistor reference.

What is run (one ngspice run at a time, one thread; the run's step, gear, reltol 1e-3). Every
block deck expands one chip's instances in one order (model/blocks.py, Chip: the core less its
rings, RO1, ts_amp, ts_bias, ts_vmid, ts_lshift, RO2), those it does not use idle in a mismatch
sample, so that a sample draws each device alike in every deck (model/chip_draws.py shows it):
  at each temperature (27, 25, 45, 85, 0, -20 C; a sample 25, 45, 85)
    ro1    one transient: RO1 of the extracted ts_core less RO2's devices, its feed
           stepped through three currents 4 % apart; 4 periods unread after the start, 3
           after each step, 16 read at each level
    ro2    one transient: the model's RO2 (eight rings of RO1's devices, the extraction's loads
           and couplings, C_slow, f2's tap), its feed stepped likewise; 4 periods unread after
           the start, 1 after each step, 8 read at each level; the eight identical rings as one
           ring of m=8 devices where there is no mismatch, eight instances in a sample
    pair, r1, amp   DC runs of the extracted core and ts_amp about the centre's voltages
  run again about the solution when it lies off the centre
  at tt only, after all of the above: the block runs at 55 C, and at 27 C at 1.08 and 1.32 V
  the transistor reference (not in a sample): tcurve's deck at -20 C (from the settled-state
    table, benches/states.ctl; woken, 2.8 us, where it has no entry), 27 and 85 C (chained,
    1.4 us each, as the first from the table; at tt a fourth point, 55 C, chained after 85 C;
    model27's one point at 27 C from the table likewise), read over the
    most whole periods of the beat |f1 - 5 f_slow| that fit its last 0.8 us, its two halves of
    equal whole beat periods within 0.02 %
Every mean (a ring supply, vres, vslow, vfast, PG) is read over whole periods of the ring whose
ripple it carries, its ends interpolated (model/periods.py).

Figures (each printed as "name = value"):
  agree_c          worst |f_model - f_transistors| / slope at -20, 27 and 85 C (model_agreement)
  agree27_c        the same at 27 C alone (the --at27 form)
  agree55_c        the same at 55 C, a temperature no attempt at the row used (tt; printed only,
                   no row, nothing chosen on it)
  psrr_model_c_per_v  the model's f_slow at 27 C at 1.08, 1.2 and 1.32 V as temperature error
                   per volt, worse half-interval (tt; the supply bench's psrr_c_per_v measure)
  err_30_45_c      trimmed error from 30 to 45 C, the signed value of largest size (mismatch_error)
  res_rms_c        single-conversion rms resolution at 27 C, NREF = 1000 (tt only): quantization
                   over a random phase and the count noise of model/noise.py's .noise estimate,
                   about the model's own 27 C state with ts_bias's simulated ib (noise.resolution)
  conv1000_err_c   one 1000-cycle conversion at 27 C through the controller's integer transfer,
                   each window's count with a seeded draw of that count noise
  prod_err_max_c   the quantized product error over -20..85 C at 1.2 V: trim counts and reading
                   each +-1 count, worst case (design review R5)

Run time, one thread, `signoff sim` on a shared 8-core machine (load 3 to 5), 2026-12-24:
about 365 to 395 s a corner (block runs 138 to 159 s, of them the amplifier's ripple runs about
40 s; transistor reference 206 to 258 s), 102 to 138 s a mismatch sample; the eleven runs of
CI's model bench summed 2087 s (before: 3540 s in CI, 510 s a corner, 217 to 279 s a sample).
With 55 C and the supply runs (tt only, 0.1 ns, load about 8): 550 and 578 s at tt (block runs
174 to 177 s, reference with its 55 C point 277 to 303 s, of it 60 s the 55 C point; 55 C block
runs 24 to 29 s; supply block runs 68 to 71 s); a sample with the chip's idle instances 162 s beside 155 s before, run side by
side. model27 (--at27) at 0.1 ns 192 s; at 0.05 ns: see docs/design-notes.md (the model).
"""
import argparse
import math
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import blocks  # noqa: E402
import bobtherm_model as bm  # noqa: E402
import noise  # noqa: E402
import periods  # noqa: E402
import supply as supply_post  # noqa: E402
import transfer  # noqa: E402
import waves  # noqa: E402

REF_TEMPS = [-20, 27, 85]          # the transistor reference (model_agreement)
CHECK_TEMP = 55                    # at tt, a reference temperature that no attempt at the agreement
                                   # used (design review N3): block runs and a chained reference point
                                   # after all the others, agree55_c printed only, never used to choose
                                   # anything (no row; not in the curve, slopes or trimmed errors)
SUPPLY_VDDS = (1.08, 1.32)         # at tt, block runs at 27 C at these supplies beside the corner's
                                   # 1.2 V: the model's supply sensitivity, psrr_model_c_per_v, the
                                   # supply bench's measure (benches/post/supply.py), printed only
NOMINAL_TEMPS = [27, 25, 45, 85, 0, -20]   # run order: each centred on the ones before
SAMPLE_TEMPS = [25, 45, 85]        # mismatch samples: the trim points and 45 C. err_30_45_c is the
                                   # trimmed error of largest size over 30..45 C; trimmed at 25 and
                                   # 85 C the error is a bow, largest near 55 C (K2's parabola's
                                   # residue), so over 30..45 C it is largest at 45 C, where a run
                                   # gives it exactly; a fourth run at 35 C moved it by 0.00000 C
                                   # (tt, the nominal curve, design notes)
# The loop at 27 C at each corner (I, vfast, vslow), as this bench printed it (tt: model 27 C on
# the drawn core): only the first centre of the ring runs, which are run again about the
# solution when it lies off; a corner not listed starts with a coarse pilot solve.
FIRST_CENTRE = {"tt": (18.33e-6, 0.702, 0.456), "ss": (16.04e-6, 0.7315, 0.496),
                "ff": (21.20e-6, 0.6733, 0.4158)}
VMID_FAST = 0.004                  # RO2's run holds ts_vmid's inputs at the centre's vfast: within 4 mV
                                   # of the solution (vmid follows vfast; 4 mV is 0.016 % of f_slow)
CURRENT_STEP = 0.04                # ring runs at three currents: the centre's x (1 - 4 %, 1, 1 + 4 %)
RING_SKIP = {"ro1": 4, "ro2": 6}   # a ring run's first periods, left unread: from the .ic start RO2's
                                   # 8-period mean reads -9 ppm after 4 (tt, -20 C); at ss, -20 C,
                                   # its tap started as the run before ended, -39 ppm after 4, -18
                                   # after 8; RO1's 16-period mean +1 ppm after 4 (against the last
                                   # 16 periods of a long run: model/ring_settle.py)
COLD_SKIP = 24                     # RO2's first run of a bench, whose tap starts at its operating point:
                                   # at ss, -20 C its 8-period mean read +162 ppm after 4 periods, +15
                                   # after 24 (model/ring_settle.py); every later run starts the tap's
                                   # slow nodes as the run before ended (Corner.tap_start)
STEP_SKIP = {"ro1": 3, "ro2": 1}   # periods left unread after each 4 % step of the feed: RO2 -0.4 and
                                   # +9 ppm after 1; RO1, whose C_fast settles over a few of its short
                                   # periods, -455 ppm after 0, -7 after 2, +17 and +1 after 3, where
                                   # its read carries +-20 ppm of step jitter anyway
RING_PERIODS = {"ro1": 16, "ro2": 8}   # periods read after them, in two equal windows
RING_AGREE = {"ro1": 5e-4, "ro2": 1e-4}   # ... whose frequencies agree within these: at the 0.1 ns
                                   # step a single period of RO1 carries up to +-8e-4 of numerical
                                   # jitter that repeats every few periods (-20 C, tt), so its 16
                                   # periods read a few 1e-4 either way (measured: windows up to
                                   # 142 ppm apart at tt); RO2's 8 periods, slower and smoother,
                                   # read at most 27 ppm apart at tt, ss and ff (design notes,
                                   # Numerics: the agreement's budget), so 1e-4, not the former 5e-4
RIPPLE_OFFSET = True               # the amplifier's offset taken with the rings' ripple (ripple_shift)
RIPPLE_IN_SAMPLES = True
AMP_SETTLE_S = 0.45e-6             # the ripple run's start, left unread (rounded up to whole records
                                   # of RO2's ripple) while the amplifier's loop takes up the ripple,
                                   # about 55 ns a tenth: reads of whole records at ff, 85 C -2.141,
                                   # -1.007, -0.887, -0.875 mV (0.12 us each), at ss, -20 C -1.46,
                                   # then -0.3254 to -0.3266 mV (0.25 us each)
AMP_AGREE = 5e-6                   # its reads agree within 5 uV (0.003 % of current)
AMP_READS = 2
RIPPLE_HARMONICS = 10
PILOT_PERIODS = 4                  # the pilot's coarse runs (after two periods)
PILOT_SKIP = 2
PILOT_AGREE = 2e-3
REF_AGREE = 2e-4                   # the reference's two read windows agree within 0.02 % (G2)
REF_READ_S = 0.8e-6                # the span at the end of a reference point in which it is read: the
                                   # most whole periods of the beat |f1 - 5 f_slow| that fit, in two
                                   # halves of equal whole beat periods (design review P2: a fixed
                                   # window's halves wandered about 200 ppm at ss, -20 C with the beat)
BEAT_HARMONIC = 5                  # RO1 pulls RO2 at f1 against RO2's fifth harmonic (five stages)
REF_CHAIN_S = "1.4u"               # each chained reference point's length (tcurve's): the 0.8 us read
                                   # from 0.6 us on gave f_slow within 36 ppm of the read from 1.2 us
                                   # on in 2.0 us points (tt and ss, 27 and 85 C), the read's own
                                   # window-to-window scatter (+-35 ppm) (design notes, CI cost)
NREF = 1000
RUNS = [0]                         # ring runs so far: each run's files get their own number
PHASE_SEED = 20261223


# ---- ring block runs ----------------------------------------------------------------------------

# First guesses for a ring fed a current, before any run (tt, 27 C: RO1 198 MHz at 0.70 V on
# 18 uA; RO2, eight rings, 45 MHz at 0.46 V on 18 uA; at ss both about 5 % lower a uA): frequency
# per ampere taken low by 0.85 (the run is then long enough), supply for the .ic.
FIRST_GUESS = {"ro1": (0.85 * 198e6 / 18e-6, 0.45, 0.25), "ro2": (0.85 * 45e6 / 18e-6, 0.33, 0.125)}


def first_guess(kind, amps):
    hz_per_a, v_base, v_span = FIRST_GUESS[kind]
    return hz_per_a * amps, v_base + v_span * math.sqrt(amps / 18e-6)


def ring_runs(folder, kind, deck_of, temp, currents, estimate, pilot=False, start_skip=None):
    """Run the ring block `kind` ('ro1' or 'ro2') at temp, fed each of currents in turn by one
    transient whose feed steps from one current to the next (design notes, CI cost): the first
    level runs RING_SKIP + RING_PERIODS periods at the estimated frequency, each later one
    STEP_SKIP + RING_PERIODS (the pilot's fewer); the run is made again, longer, if a level has
    fewer. The pilot runs its wide grid from the highest current down and leaves out a current
    too low to run. estimate(amps) gives (low Hz, volts). Returns (amps, hz, volts) of the
    levels that ran."""
    periods_n = PILOT_PERIODS if pilot else RING_PERIODS[kind]
    skips = (PILOT_SKIP, PILOT_SKIP) if pilot else (RING_SKIP[kind] if start_skip is None else start_skip, STEP_SKIP[kind])
    todo = sorted(currents, reverse=pilot)
    results = {}
    RUNS[0] += 1
    stretch = 1.0
    for attempt in range(1 if pilot else 3):
        if not todo:
            break
        levels, t = [], 0.0
        for k, a in enumerate(todo):
            levels.append((t, a))
            t += stretch * (skips[k > 0] + periods_n + 1.5) / estimate(a)[0] + (5e-9 if k == 0 else blocks.RAMP)
        tag = f"{kind}_r{RUNS[0]}_t{temp:g}_a{attempt}".replace("-", "m").replace(".", "p")
        blocks.run_deck(folder, tag, deck_of((temp, levels, t, estimate(todo[0])[1]), tag))
        bounds = [lv[0] for lv in levels] + [t]
        again = []
        for k, a in enumerate(todo):
            try:
                path = os.path.join(folder, f"{tag}.txt")
                f, v, t0, t1 = ring_figures(path, periods_n, PILOT_AGREE if pilot else RING_AGREE[kind], skips[k > 0],
                                            bounds[k] + (blocks.RAMP if k else 0.0), bounds[k + 1], window=True)
                results[a] = (f, v, (path, t0, t1))
            except waves.MeasureError as error:
                if "rising edges" not in str(error):
                    raise
                again.append(a)
        todo, stretch = again, stretch * 1.5
    if todo and pilot and len(results) >= 4:
        todo = []           # the pilot's wide grid: supplies too low to run are left out
    if todo:
        raise blocks.BlockError(f"{kind} at {temp} C: no steady oscillation at {todo} A")
    amps = sorted(results)
    return amps, [results[a][0] for a in amps], [results[a][1] for a in amps], [results[a][2] for a in amps]


def ring_figures(path, n=None, agree=None, skip=None, start=None, stop=None, window=False):
    """Frequency and mean supply voltage of one level of a ring run (columns: a ring node, the
    supply) held from start to stop (by default the whole run): n periods after the first
    `skip`, read in two windows that must agree within `agree`, the edges at the node's
    mid-level over the level's second half; the supply's mean over the same whole periods, its
    ends interpolated (model/periods.py). window: also the read's first and last edge."""
    n = RING_PERIODS["ro2"] if n is None else n
    skip = RING_SKIP["ro2"] if skip is None else skip
    agree = RING_AGREE["ro2"] if agree is None else agree
    with open(path) as handle:
        names = handle.readline().split()[1:]
    wave = waves.read_wrdata(path, names)
    if len(names) < 2:
        raise waves.MeasureError(f"{path}: a ring run writes a node and its supply (and vmid, the tap), not {names}")
    if len(names) >= 3 and not 0.3 < float(np.mean(wave[names[2]])) < 1.1:
        raise waves.MeasureError(f"{path}: vmid at {float(np.mean(wave[names[2]])):.3f} V: ts_bias or ts_vmid is not on")
    t, v, sup = wave["time"], wave[names[0]], wave[names[1]]
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else min(stop, t[-1])
    edges = periods.edges(t, v, (start + stop) / 2, stop)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < skip + n + 1:
        raise waves.MeasureError(f"{edges.size} rising edges: too few for a frequency")
    e = edges[skip:skip + n + 1]
    half = n // 2
    fa, fb = half / (e[half] - e[0]), (n - half) / (e[n] - e[half])
    if abs(fb / fa - 1) > agree:
        raise waves.MeasureError(f"{path}: the ring's two windows differ: {fa:.6g} and {fb:.6g} Hz")
    f = n / (e[n] - e[0])
    volts = periods.exact_mean(t, sup, e[0], e[n])
    if not (volts > 0 and f > 0):
        raise waves.MeasureError(f"{path}: no supply voltage or frequency")
    return (f, volts, float(e[0]), float(e[n])) if window else (f, volts)


def tap_state(record, count):
    """Where RO2's next run starts the tap's slow nodes (blocks.tap_nodes, the run's last `count`
    columns): the first (AC-coupled to f2, which starts at 0 V) at its mean less f2's, the others
    at their means, over the whole periods (path, t0, t1) of this run's last level."""
    path, t0, t1 = record
    with open(path) as handle:
        names = handle.readline().split()[1:]
    if len(names) < 3 + count:
        raise waves.MeasureError(f"{path}: RO2's run did not write the tap's nodes")
    wave = waves.read_wrdata(path, names)
    t = wave["time"]
    means = [periods.exact_mean(t, wave[n], t0, t1) for n in names[-count:]]
    return [means[0] - periods.exact_mean(t, wave[names[0]], t0, t1)] + means[1:]


def ripple_record(path, t0, t1, grid=None):
    """One record of a ring supply's ripple from a ring run: the supply (the file's second column)
    over the whole periods [t0, t1], less its mean there, on a grid of the run's step.
    Returns (times from 0, values)."""
    grid = blocks.step_seconds() if grid is None else grid
    with open(path) as handle:
        names = handle.readline().split()[1:]
    wave = waves.read_wrdata(path, names)
    t, sup = wave["time"], wave[names[1]]
    mean = periods.exact_mean(t, sup, t0, t1)
    times = np.linspace(0.0, t1 - t0, max(2, int(round((t1 - t0) / grid)) + 1))
    return times, np.interp(times + t0, t, sup) - mean


def amp_ripple_run(folder, header, netlist, chip, temp, vf0, vs0, fast_rec, slow_rec):
    """vres - vfast of ts_amp's loop with the rings' ripple on its inputs (blocks.amp_ripple_deck).
    fast_rec, slow_rec: (times, values, whole periods) of RO1's and RO2's supply ripple. Each is
    carried by its first RIPPLE_HARMONICS harmonics (99.6 % of its power: RO1 and RO2 at ss,
    -20 C); RO1's frequency is moved by less than half a period in the record (under 1 %) so
    that both ripples repeat over RO2's record W, and vres and vfast are read over whole W:
    AMP_SETTLE_S left unread, then AMP_READS reads of W that must agree within AMP_AGREE.
    Returns (mean of the reads, reads)."""
    w = slow_rec[0][-1]
    f_slow = slow_rec[2] / w
    n_fast = max(1, int(round(w * fast_rec[2] / fast_rec[0][-1])))
    fast = (n_fast / w, blocks.harmonics(fast_rec[0], fast_rec[1], fast_rec[2], RIPPLE_HARMONICS))
    slow = (f_slow, blocks.harmonics(slow_rec[0], slow_rec[1], slow_rec[2], RIPPLE_HARMONICS))
    settle = math.ceil(AMP_SETTLE_S / w) * w
    tstop = settle + AMP_READS * w
    tag = f"ampr_t{temp:g}".replace("-", "m").replace(".", "p")
    blocks.run_deck(folder, tag, blocks.amp_ripple_deck(header, netlist, chip, temp, vf0, vs0,
                                                        fast, slow, tstop * 1.0001, tag))
    wave = waves.read_wrdata(os.path.join(folder, f"{tag}.txt"), ["v(vres)", "v(vfast)"])
    t = wave["time"]
    reads = []
    for k in range(AMP_READS):
        a, b = settle + k * w, min(settle + (k + 1) * w, t[-1])
        reads.append(periods.exact_mean(t, wave["v(vres)"], a, b) - periods.exact_mean(t, wave["v(vfast)"], a, b))
    if max(reads) - min(reads) > AMP_AGREE:
        raise blocks.BlockError(f"{tag}: the amplifier's reads with ripple differ: "
                                + ", ".join(f"{r*1e3:+.4f}" for r in reads) + " mV")
    return float(np.mean(reads)), tuple(reads)


# ---- DC block runs -----------------------------------------------------------------------------

def read_sweep(path, names):
    """Columns of a DC sweep's wrdata file: 'scale' (the swept source's value, ngspice's
    v-sweep) and each of names; fails on a missing file or column, or a non-finite value."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise waves.MeasureError(f"{path}: {error}") from error
    if len(header) < 2 or header[0].lower() != "v-sweep" or rows.size == 0 or rows.shape[1] != len(header):
        raise waves.MeasureError(f"{path}: not a DC sweep's table")
    if not np.all(np.isfinite(rows)):
        raise waves.MeasureError(f"{path}: a value is not finite")
    cols = {n.lower(): rows[:, k] for k, n in enumerate(header)}
    out = {"scale": cols["v-sweep"]}
    for name in names:
        if name not in cols:
            raise waves.MeasureError(f"{path}: no column {name}")
        out[name] = cols[name]
    return out


def pair_run(folder, header, netlist, temp, vdd, drains, chip):
    pg_lo = 0.15
    tag = f"pair_t{temp:g}".replace("-", "m").replace(".", "p")
    text = blocks.pair_deck(header, netlist, [temp], vdd, drains, pg_lo, chip).replace("wrdata pair_", f"wrdata {tag}_")
    blocks.run_deck(folder, tag, text)
    ima, imb, pgs = [], [], None
    for j, _ in enumerate(drains):
        wave = read_sweep(os.path.join(folder, f"{tag}_0_{j}.txt"), ["i(vf)", "i(vr)"])
        pg = wave["scale"]
        if pg.size < 10 or abs(pg[-1] - vdd) > 1e-6:
            raise blocks.BlockError(f"{tag}: the PG sweep does not end at VDD")
        # the held sources take MA's and MB's currents (ngspice: into the + terminal)
        ia = wave["i(vf)"] - wave["i(vf)"][-1]
        ib = wave["i(vr)"] - wave["i(vr)"][-1]
        pgs = pg
        ima.append(ia)
        imb.append(ib)
    return pgs, list(drains), np.array(ima), np.array(imb)


def r1_run(folder, header, netlist, temp, slows, chip):
    span = 0.45
    tag = f"r1_t{temp:g}".replace("-", "m").replace(".", "p")
    text = blocks.r1_deck(header, netlist, [temp], slows, span, chip).replace("wrdata r1_", f"wrdata {tag}_")
    blocks.run_deck(folder, tag, text)
    rows, dvs = [], None
    for j, vs in enumerate(slows):
        wave = read_sweep(os.path.join(folder, f"{tag}_0_{j}.txt"), ["i(vr)"])
        dv = wave["scale"] - vs
        if dv.size < 10 or abs(dv[0]) > 1e-6:
            raise blocks.BlockError(f"{tag}: the vres sweep does not start at vslow")
        rows.append(-(wave["i(vr)"] - wave["i(vr)"][0]))
        dvs = dv
    return list(slows), dvs, np.array(rows)


def amp_run(folder, header, netlist, temp, commons, dv, chip):
    tag = f"amp_t{temp:g}".replace("-", "m").replace(".", "p")
    log = blocks.run_deck(folder, tag, blocks.amp_deck(header, netlist, [temp], commons, dv, chip))
    found = re.findall(r"^amp 0 (\d+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    if len(found) != len(commons):
        raise blocks.BlockError(f"{tag}: {len(found)} offset points of {len(commons)}")
    offsets = []
    for j, vres, vfast, pg in sorted(found, key=lambda r: int(r[0])):
        vres, vfast, pg = float(vres), float(vfast), float(pg)
        if not 0.1 < pg < 1.3:
            raise blocks.BlockError(f"{tag}: the amplifier's loop is not in its state (PG {pg} V)")
        offsets.append(vres - vfast)
    return list(commons), offsets


# ---- one temperature: block runs and the loop ----------------------------------------------------

class Corner:
    def __init__(self, folder, header, netlist, vdd, log, sample=False):
        self.folder, self.header, self.netlist, self.vdd, self.log = folder, header, netlist, vdd, log
        self.merged = not sample            # RO2's eight identical rings as one of m=8 devices
        with open(netlist) as handle:
            core = blocks.subckt_lines(handle.read(), "ts_core")
        self.chip = blocks.Chip(core, sample)   # every block deck's one instance list (a sample is one chip)
        with open(netlist) as handle:
            self.tap = blocks.tap_nodes(handle.read())   # f2's tap's slow nodes, or []
        self.tap_start = None               # where RO2's next run starts them (tap_state)
        self.ripple = RIPPLE_OFFSET if not sample else RIPPLE_IN_SAMPLES
        self.ring = blocks.ring_from_ro1(core)
        self.loads, self.ro2_total, self.grounded = blocks.ro2_loads(core)
        self.ro1_seen, self.ro2_seen = {}, {}   # temp -> {amps: (Hz, volts)} so far, for run lengths
        self.solved = {}                     # temp -> loop state
        self.loops = {}                      # temp -> bm.Loop

    def estimate(self, kind, seen_by_temp, temp):
        """(low frequency, supply) of a ring fed a current at temp: from the nearest temperature's
        runs so far, the frequency taken at 0.95 at the same temperature and 0.9 at another (a
        ring fed a fixed current moves little with temperature: RO2 at tt 2.481 MHz/uA at 27 C,
        2.478 at 45 C), or the first guess."""
        seen, near = {}, None
        if seen_by_temp:
            near = min(seen_by_temp, key=lambda t: abs(t - temp))
            seen = seen_by_temp[near]
        margin = 0.95 if near == temp else 0.9

        def est(a):
            if len(seen) >= 2:
                amps = sorted(seen)
                f = np.interp(a, amps, [seen[x][0] for x in amps])
                f *= a / amps[-1] if a > amps[-1] else (a / amps[0] if a < amps[0] else 1)
                v = np.interp(a, amps, [seen[x][1] for x in amps])
                return max(3e6, margin * f), float(v)
            f, v = first_guess(kind, a)
            return max(3e6, f), v
        return est

    def rings(self, temp, currents, vfast, pilot=False):
        h, n = self.header, self.netlist
        ro1 = ring_runs(self.folder, "ro1", lambda run, tag: blocks.ro1_deck(h, n, run, tag, self.chip), temp, currents,
                        self.estimate("ro1", self.ro1_seen, temp), pilot)
        tap = (self.tap, self.tap_start)
        cold = bool(self.tap) and self.tap_start is None and not pilot
        ro2 = ring_runs(self.folder, "ro2", lambda run, tag: blocks.ro2_deck(h, n, self.ring, self.loads, run, vfast, tag,
                                                                              self.chip, self.merged, tap),
                        temp, currents, self.estimate("ro2", self.ro2_seen, temp), pilot, COLD_SKIP if cold else None)
        if self.tap and not pilot:
            self.tap_start = tap_state(max(ro2[3], key=lambda r: r[1]), len(self.tap))
        self.ro1_seen.setdefault(temp, {}).update({a: (f, v) for a, f, v in zip(*ro1[:3])})
        self.ro2_seen.setdefault(temp, {}).update({a: (f, v) for a, f, v in zip(*ro2[:3])})
        self.records = (ro1[0], ro1[3], ro2[3])
        return ro1[:3], ro2[:3]

    def ripple_shift(self, temp, vf_c, vs_c, amp):
        """The amplifier's offset with the rings' ripple on its inputs less its DC offset, at the
        centre: the ripple records of the ring runs' middle level (RO1's whole read periods on
        vfast, RO2's on vslow) in amp_ripple_run. In the loop at ss, -20 C the amplifier's
        vres - vfast sat 0.124 mV below its DC point, and 0.117 mV of it came back with the loop's
        own ripple on its inputs (model/rectify.py): a DC point cannot see it."""
        amps, rec1, rec2 = self.records
        mid = len(amps) // 2
        fast = ripple_record(*rec1[mid]) + (RING_PERIODS["ro1"],)
        slow = ripple_record(*rec2[mid]) + (RING_PERIODS["ro2"],)
        dv, reads = amp_ripple_run(self.folder, self.header, self.netlist, self.chip, temp, vf_c, vs_c, fast, slow)
        commons, offsets = np.asarray(amp[0], float), np.asarray(amp[1], float)
        dc = float(np.polyval(np.polyfit(commons, offsets, min(len(commons) - 1, 2)), vf_c))
        self.log(f"{temp:g} C: amplifier with the rings' ripple: vres - vfast {dv*1e3:+.4f} mV (reads "
                 f"{reads[0]*1e3:+.4f}, {reads[1]*1e3:+.4f}), DC {dc*1e3:+.4f} mV: rectified {(dv - dc)*1e3:+.4f} mV "
                 f"(ripple rms vfast {np.std(fast[1])*1e3:.3f}, vslow {np.std(slow[1])*1e3:.3f} mV)")
        return dv - dc

    def dc(self, temp, vf_c, vs_c, step):
        h, n = self.header, self.netlist
        drains = [round(vf_c + d, 4) for d in (-step, 0.0, step)]
        pair = pair_run(self.folder, h, n, temp, self.vdd, drains, self.chip)
        r1 = r1_run(self.folder, h, n, temp, [round(vs_c + d, 4) for d in (-step, 0.0, step)], self.chip)
        amp = amp_run(self.folder, h, n, temp, drains, vf_c - vs_c, self.chip)
        return pair, r1, amp

    def solve(self, temp, centre):
        """The loop at temp: ring runs at four currents about the centre's (I, vfast, vslow), DC
        runs about its voltages; run again, centred, when the solution lies more than one grid
        step (4 % of I, 30 mV) off, or vfast more than VMID_FAST from the centre's."""
        i_c, vf_c, vs_c = centre
        for _ in range(4):
            currents = [i_c * (1 + CURRENT_STEP * k) for k in (-1, 0, 1)]
            ro1, ro2 = self.rings(temp, currents, vf_c)
            pair, r1, amp = self.dc(temp, vf_c, vs_c, 0.03)
            if self.ripple:
                shift = self.ripple_shift(temp, vf_c, vs_c, amp)
                amp = (amp[0], [o + shift for o in amp[1]])
            loop = bm.Loop(ro1, ro2, pair, r1, amp)
            try:
                state = loop.solve()
            except bm.ModelError as error:
                # outside the runs (a mismatch draw moves the loop by several %): centre again
                i_c, vf_c, vs_c = loop.outside_guess()
                self.log(f"{temp:g} C: {error}; runs again about {i_c*1e6:.3f} uA")
                continue
            near = (abs(state["i_ma"] / i_c - 1) <= CURRENT_STEP and abs(state["i_mb"] / i_c - 1) <= CURRENT_STEP
                    and abs(state["vfast"] - vf_c) <= VMID_FAST and abs(state["vslow"] - vs_c) <= 0.03)
            if near:
                self.solved[temp] = state
                self.loops[temp] = loop
                self.log(f"model {temp:g} C: f_slow {state['f_slow']/1e6:.5f} MHz, vfast {state['vfast']:.6f}, "
                         f"vres {state['vres']:.6f} (vres - vfast {(state['vres'] - state['vfast'])*1e3:+.4f} mV), "
                         f"vslow {state['vslow']:.6f}, PG {state['pg']:.6f}, "
                         f"I {state['i_ma']*1e6:.4f} / {state['i_mb']*1e6:.4f} uA, f1 {state['f1']/1e6:.3f} MHz")
                return state
            i_c, vf_c, vs_c = state["i_ma"], round(state["vfast"], 4), round(state["vslow"], 4)
        raise bm.ModelError(f"at {temp} C the solution does not settle inside its ring runs")

    def pilot(self, temp):
        """A coarse first solve at temp: ring runs over a wide range of currents, for the first
        centre."""
        ro1, ro2 = self.rings(temp, [5e-6, 9e-6, 15e-6, 24e-6, 38e-6], 0.7, pilot=True)
        state = bm.Loop(ro1, ro2, *self.dc(temp, 0.7, 0.46, 0.15)).solve()
        self.log(f"pilot {temp:g} C: I {state['i_ma']*1e6:.3f} uA, vfast {state['vfast']:.4f}, vslow {state['vslow']:.4f}")
        return state["i_ma"], round(state["vfast"], 4), round(state["vslow"], 4)

    def run(self, temps):
        order = list(temps)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        centre = None
        if not self.solved:                 # a later call starts from what is solved already
            centre = FIRST_CENTRE[corner] if corner in FIRST_CENTRE else self.pilot(order[0])
        keys = ("i_ma", "vfast", "vslow")
        for temp in order:
            done = sorted(self.solved)
            if len(done) >= 2:
                t0, t1 = sorted(done, key=lambda t: abs(t - temp))[:2]
                s0, s1 = self.solved[t0], self.solved[t1]
                k = (temp - t0) / (t1 - t0)
                centre = tuple(s0[x] + k * (s1[x] - s0[x]) for x in keys)
            elif len(done) == 1:
                # one temperature solved: step along the loop's typical drift (tt, 25 to 45 C:
                # I +0.34 %/C, vfast +0.64 mV/C, vslow -0.21 mV/C), a first centre only
                s0, dt = self.solved[done[0]], temp - done[0]
                centre = (s0["i_ma"] * (1 + 0.0034 * dt), s0["vfast"] + 0.00064 * dt, s0["vslow"] - 0.00021 * dt)
            self.solve(temp, centre)
        return self.solved


# ---- the transistor reference -------------------------------------------------------------------

def reference_deck(header, netlist, temps):
    """tcurve's deck (benches/tcurve.sp) on the configured netlists, its points at temps, each
    chained point REF_CHAIN_S long: the shortest transistor run that gives f_slow here."""
    with open(os.path.join(ROOT, "benches", "harness.spice")) as handle:
        harness = handle.read()
    harness = harness.replace(".include ../design/ts_core.spice\n", "")
    harness = harness.replace(".include ../design/bobtherm_analog.spice",
                              f".include {ROOT}/design/bobtherm_analog.spice")
    with open(os.path.join(ROOT, "benches", "tcurve.sp")) as handle:
        deck = handle.read()
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    head = blocks.preamble("model: the transistor reference (tcurve's deck, the model's temperatures)", header, netlist)
    head += f".include {stdcell}\n"
    # the settled-state table's probes and lookup (benches/state_key.spice, state_lookup.ctl,
    # states.ctl), written in: the first point starts from the table's state at the first
    # temperature where it has one, and wakes where it has none, as in tcurve
    with open(os.path.join(ROOT, "benches", "state_key.spice")) as handle:
        key = handle.read()
    with open(os.path.join(ROOT, "benches", "state_lookup.ctl")) as handle:
        lookup = handle.read()
    if ".include states.ctl\n" not in lookup:
        raise blocks.BlockError("benches/state_lookup.ctl no longer holds '.include states.ctl'")
    with open(os.path.join(ROOT, "benches", "states.ctl")) as handle:
        lookup = lookup.replace(".include states.ctl\n", handle.read(), 1)
    for old, new in ((".include harness.spice\n", head + harness),
                     (".include state_key.spice\n", key),
                     (".include state_lookup.ctl\n", lookup),
                     ("let st_t = -20\n", f"let st_t = {temps[0]:g}\n"),
                     ("tran 0.1n 2.8u", f"tran {blocks.TSTEP} 2.8u"),            # the run's step (--step)
                     ("tran 0.1n $tchain", f"tran {blocks.TSTEP} $tchain"),
                     ("save v(xana.xo.f2) ", "save v(xana.xo.f2) v(xana.xo.f1) "),  # f1 for the beat
                     ("v(xana.pg) v(xana.xo.vslow)\n", "v(xana.pg) v(xana.xo.vslow) v(xana.xo.f1)\n"),
                     ("foreach tc -20 0 25 40 55 70 85", "foreach tc " + " ".join(f"{t:g}" for t in temps)),
                     ("set tchain = 1.0u", f"set tchain = {REF_CHAIN_S}")):
        if old not in deck:
            raise blocks.BlockError(f"benches/tcurve.sp no longer holds '{old.strip()}'")
        deck = deck.replace(old, new, 1)
    return deck


def phase_at(edge_times, t):
    """A ring's phase in periods at time t, counted from its first edge: whole periods by its rising
    edges, the part period between the two edges about t by linear interpolation."""
    e = np.asarray(edge_times, float)
    if not e[0] <= t <= e[-1]:
        raise waves.MeasureError(f"{t:g} s is not between the first and last edge ({e[0]:g} to {e[-1]:g} s)")
    return float(np.interp(t, e, np.arange(e.size)))


def beat_read(t, f1, f2, span=REF_READ_S, agree=REF_AGREE):
    """f_slow read over whole periods of the beat |f1 - 5 f_slow| in the last `span` of a point:
    the beat from the mean frequencies of f1 and f2 over the span, the window the most whole beat
    periods that fit there in two halves of k each, each reading f2's phase advance over its time
    (phase_at: the window is not whole periods of f2). Fails when fewer than one beat period fits
    each half or the halves differ by more than `agree`. Returns {f_slow, f1, beat, k, window,
    halves}."""
    stop = t[-1]
    start = stop - span
    e2 = periods.edges(t, f2, start, stop)
    e1 = periods.edges(t, f1, start, stop)
    e2, e1 = e2[(e2 >= start) & (e2 <= stop)], e1[(e1 >= start) & (e1 <= stop)]
    if e2.size < 9 or e1.size < 9:
        raise waves.MeasureError(f"{e2.size} edges of f2 and {e1.size} of f1 in the last {span:g} s: too few")
    fs, ff = (e2.size - 1) / (e2[-1] - e2[0]), (e1.size - 1) / (e1[-1] - e1[0])
    beat = abs(ff - BEAT_HARMONIC * fs)
    k = int((e2[-1] - e2[0]) * beat / 2)         # whole beat periods in each half, inside f2's edges
    if k < 1:
        raise waves.MeasureError(f"beat {beat/1e6:.4f} MHz: not one whole beat period in each half of {span:g} s")
    b = e2[-1]
    a, mid = b - 2 * k / beat, b - k / beat

    def f_over(lo, hi):
        return (phase_at(e2, hi) - phase_at(e2, lo)) / (hi - lo)
    halves = (f_over(a, mid), f_over(mid, b))
    out = {"f_slow": f_over(a, b), "f1": ff, "beat": beat, "k": k, "window": (a, b), "halves": halves}
    if abs(halves[1] / halves[0] - 1) > agree:
        raise waves.MeasureError(f"f_slow still moving over whole beat periods: {halves[0]/1e6:.5f} then "
                                 f"{halves[1]/1e6:.5f} MHz ({(halves[1] / halves[0] - 1) * 1e6:+.0f} ppm, more than "
                                 f"{agree * 1e6:.0f} ppm; beat {beat/1e6:.4f} MHz, {k} beat periods a half)")
    return out


def reference_f(path, vdd, log=None):
    """f_slow of one reference point over whole beat periods in its last REF_READ_S (beat_read),
    its halves within REF_AGREE, in the correct state (fails otherwise: the reference is not
    accepted), and the means of the saved nodes over the whole periods of f2 inside the same
    window (model/periods.py: vres and vslow carry RO2's ripple; vfast's, RO1's, is left over by at
    most a part of one of RO1's periods in the window's hundred or more). log: prints the beat and
    each window's reading."""
    names = ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(xana.xo.vslow)", "v(xana.xo.f1)"]
    try:
        wave = waves.read_wrdata(path, names)
        t = wave["time"]
        read = beat_read(t, wave["v(xana.xo.f1)"], wave["v(xana.xo.f2)"])
        a, b = read["window"]
        edges = periods.edges(t, wave["v(xana.xo.f2)"], t[-1] - REF_READ_S, t[-1])
        t0, t1, _n = periods.whole_window(edges, a, b, 8)
        means = {name: periods.exact_mean(t, wave[name], t0, t1) for name in names[1:5]}
        if not waves.loop_right(read["f_slow"], means["v(xana.xo.vres)"] - means["v(xana.xo.vfast)"],
                                means["v(xana.pg)"], vdd):
            raise waves.MeasureError(f"not in the correct state: f2 {read['f_slow']/1e6:.3f} MHz, vres - vfast "
                                     f"{(means['v(xana.xo.vres)'] - means['v(xana.xo.vfast)'])*1e3:.2f} mV, PG {means['v(xana.pg)']:.3f} V")
    except waves.MeasureError as error:
        raise waves.MeasureError(f"{path}: the reference is not accepted: {error}") from error
    if log:
        h0, h1 = read["halves"]
        log(f"{os.path.basename(path)}: f1 {read['f1']/1e6:.4f} MHz, beat |f1 - 5 f_slow| {read['beat']/1e6:.4f} MHz; "
            f"read over {2 * read['k']} beat periods ({a*1e6:.4f} to {b*1e6:.4f} us): f_slow {read['f_slow']/1e6:.6f} MHz, "
            f"halves {h0/1e6:.6f} and {h1/1e6:.6f} MHz ({(h1 / h0 - 1) * 1e6:+.1f} ppm)")
    return read["f_slow"], means


# ---- figures ------------------------------------------------------------------------------------

def slope_at(temps, fs, t):
    """df/dT of the model's f_slow(T) at t: by the cubic through the four nearest solved points,
    or, with fewer (the short form), the secant of the two."""
    if len(temps) < 4:
        if len(temps) != 2:
            raise bm.ModelError("a slope needs two solved temperatures, or four or more")
        return (fs[1] - fs[0]) / (temps[1] - temps[0])
    curve = bm.Curve(temps, fs, "f_slow(T)")
    lo, hi = max(t - 1, min(temps)), min(t + 1, max(temps))
    return (curve(hi) - curve(lo)) / (hi - lo)


def trimmed_error(temps, fs, t_eval, k2=transfer.K2):
    """Continuous trimmed error at each of t_eval: trim at 25 and 85 C, the fixed K2."""
    curve = bm.Curve(temps, fs, "f_slow(T)")
    f25, f85 = curve(25.0), curve(85.0)
    return [transfer.temperature(curve(t), f25, f85, k2) - t for t in t_eval]


def agreement(model_f, ref_f, ts, fs):
    """The model against the transistors at each reference temperature, as temperature:
    (f_model - f_reference) / slope, the slope the model's own (slope_at on its curve ts, fs).
    Returns (the largest size, {temperature: signed error})."""
    if not ref_f or set(model_f) != set(ref_f):
        raise bm.ModelError(f"model at {sorted(model_f)} C, reference at {sorted(ref_f)} C: not the same temperatures")
    errors = {t: (model_f[t] - ref_f[t]) / slope_at(ts, fs, t) for t in ref_f}
    return max(abs(e) for e in errors.values()), errors


def worst(values):
    return max(values, key=abs)


def n8_count(f, nref, phase):
    """The trim window's count with 3 fractional bits: edges in 8 x nref reference cycles."""
    return bm.count(f, 8 * nref, phase)


def conversion_error(temps, fs, t, nref=NREF, phases=(0.5, 0.5, 0.5)):
    """One conversion at t through the controller's integer arithmetic (trim/transfer.py's
    code_int, bit for bit the RTL's): trim counts at 25 and 85 C over 8 x nref windows, the
    words from trim_words, the count at t over nref; phases of the three windows' first edges.
    Returns the code's temperature less t."""
    curve = bm.Curve(temps, fs, "f_slow(T)")
    n8_25 = n8_count(curve(25.0), nref, phases[0])
    n8_85 = n8_count(curve(85.0), nref, phases[1])
    trim_n25, trim_gain = transfer.trim_words(n8_25, n8_85)
    code = transfer.code_int(bm.count(curve(t), nref, phases[2]), trim_n25, trim_gain)
    return code / 16 - t


def quantized_errors(temps, fs, nref=NREF):
    """The product's error over -20..85 C at 1.2 V through the controller's integer arithmetic,
    every window's count at either of its two values (first edge early or late in the ring's
    period), worst case (R5). Returns the worst signed error."""
    out = []
    for t in np.arange(-20.0, 85.01, 1.0):
        for p25 in (0.0, 0.999999):
            for p85 in (0.0, 0.999999):
                for pn in (0.0, 0.999999):
                    out.append(conversion_error(temps, fs, t, nref, (p25, p85, pn)))
    return worst(out)


def check_55(corner, work, vdd, ts, fs, log):
    """agree55_c: the agreement at CHECK_TEMP (tt), from block runs solved after every other
    temperature and the reference's last chained point; the slope from the curve of the other
    temperatures. Printed only: no row reads it and nothing is chosen on it."""
    t_run = time.time()
    state = corner.run([CHECK_TEMP])[CHECK_TEMP]
    f_ref, _means = reference_f(os.path.join(work, f"point_t{CHECK_TEMP:g}.txt"), vdd, log)
    slope = slope_at(ts, fs, CHECK_TEMP)
    dc = agreement({CHECK_TEMP: state["f_slow"]}, {CHECK_TEMP: f_ref}, ts, fs)[1][CHECK_TEMP]
    log(f"reference {CHECK_TEMP:g} C: f_slow {f_ref/1e6:.5f} MHz (model {state['f_slow']/1e6:.5f}, "
        f"{(state['f_slow'] / f_ref - 1)*100:+.4f} %, {dc:+.4f} C at {slope/1e6:.4f} MHz/C); its block runs "
        f"{time.time() - t_run:.0f} s")
    print(f"agree55_c = {abs(dc):.5f}")


def supply_header(header, folder, volts):
    """A copy of the corner's header in folder with its supply parameter at volts."""
    with open(header) as handle:
        text, n = re.subn(r"^\.param vdd=\S+\s*$", f".param vdd={volts:g}", handle.read(), flags=re.M | re.I)
    if n != 1:
        raise blocks.BlockError(f"{header}: {n} lines '.param vdd=', not one")
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def supply_sensitivity(corner, work, header, netlist, ts, fs, log):
    """psrr_model_c_per_v: the model's f_slow at 27 C solved on block runs at each of SUPPLY_VDDS
    (every block deck at that supply, its own folder, centred on the corner's 27 C state) beside
    the corner's, read as temperature error per volt through the model's slope at 27 C, worse
    half-interval (benches/post/supply.py's figures, the supply bench's psrr_c_per_v)."""
    t_run = time.time()
    f_by = {corner.vdd: corner.solved[27]["f_slow"]}
    s27 = corner.solved[27]
    for volts in SUPPLY_VDDS:
        folder = os.path.join(work, f"vdd{volts:g}".replace(".", "p"))
        os.makedirs(folder, exist_ok=True)
        blocks.spiceinit(folder)
        at = Corner(folder, supply_header(header, folder, volts), netlist, volts, lambda m, v=volts: log(f"{v:g} V: {m}"))
        f_by[volts] = at.solve(27, (s27["i_ma"], round(s27["vfast"], 4), round(s27["vslow"], 4)))["f_slow"]
    if sorted(f_by) != sorted(supply_post.SUPPLIES):
        raise bm.ModelError(f"supplies {sorted(f_by)} are not the supply bench's {supply_post.SUPPLIES}")
    curve = bm.Curve(ts, fs, "f_slow(T)")
    figs = supply_post.figures(f_by, curve(26.0), curve(28.0), 26.0, 28.0)   # slope_at's secant at 27 C
    log(f"model at 27 C: f_slow " + ", ".join(f"{f_by[v]/1e6:.5f} MHz at {v:g} V" for v in sorted(f_by))
        + f"; low half {figs['psrr_low_c_per_v']:.4f}, high half {figs['psrr_high_c_per_v']:.4f} C/V at "
        f"{figs['slope_mhz_per_c']:.4f} MHz/C; supply block runs {time.time() - t_run:.0f} s")
    print(f"psrr_model_c_per_v = {figs['psrr_c_per_v']:.5f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--at27", action="store_true", help="27 C alone: the short form")
    parser.add_argument("--step", default=blocks.TSTEP,
                        help="the transient step of every deck of the run, block runs and reference (default 0.1n)")
    args = parser.parse_args()
    step = blocks.set_step(args.step)
    t_start = time.time()
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(header) as handle:
        sample = "_mismatch" in handle.read()
    work = os.path.join(folder, "model")
    os.makedirs(work, exist_ok=True)
    blocks.spiceinit(work)
    def log(msg):
        print(msg, flush=True)      # signoff keeps it as command.log

    log(f"step of every deck of this run: {blocks.TSTEP} ({step*1e9:g} ns)")
    corner = Corner(work, header, netlist, vdd, log, sample)
    log(f"RO2 as the model holds it: {bm.N_RO2} rings of RO1's extracted devices; the extraction's "
        f"capacitance on RO2's nodes: " + ", ".join(f"{k} {v*1e15:.1f} fF" for k, v in corner.ro2_total.items())
        + f"; of it {corner.grounded*1e15:.2f} fF to nets other than vss and vslow, taken to vss")
    if args.at27:
        temps, ref_temps = [27, 30], [27]
    elif sample:
        temps, ref_temps = SAMPLE_TEMPS, []
        log("mismatch sample: the transistor reference is skipped (block runs only at 25, 45 and 85 C)")
    else:
        temps, ref_temps = NOMINAL_TEMPS, REF_TEMPS
    checks = not args.at27 and not sample and os.environ.get("SIGNOFF_CORNER") == "tt"
    solved = dict(corner.run(temps))
    log(f"block runs and solves: {time.time() - t_start:.0f} s")

    ts = sorted(solved)
    fs = [solved[t]["f_slow"] for t in ts]
    if ref_temps:
        t_ref = time.time()
        blocks.run_deck(work, "reference", reference_deck(header, netlist, ref_temps + ([CHECK_TEMP] if checks else [])),
                        timeout=3600)
        ref_means = {}
        for t in ref_temps:
            f_ref, means = reference_f(os.path.join(work, f"point_t{t:g}.txt"), vdd, log)
            ref_means[t] = dict(means, f_slow=f_ref)
        worst_c, errors = agreement({t: solved[t]["f_slow"] for t in ref_temps},
                                    {t: ref_means[t]["f_slow"] for t in ref_temps}, ts, fs)
        for t in ref_temps:
            means, f_ref, f_mod = ref_means[t], ref_means[t]["f_slow"], solved[t]["f_slow"]
            dc, slope = errors[t], slope_at(ts, fs, t)
            log(f"reference {t:g} C: f_slow {f_ref/1e6:.5f} MHz (model {f_mod/1e6:.5f}, {(f_mod/f_ref-1)*100:+.4f} %, "
                f"{dc:+.4f} C at {slope/1e6:.4f} MHz/C); means over whole periods of f2: vfast {means['v(xana.xo.vfast)']:.6f} "
                f"vres {means['v(xana.xo.vres)']:.6f} (vres - vfast {(means['v(xana.xo.vres)'] - means['v(xana.xo.vfast)'])*1e3:+.4f} mV) "
                f"vslow {means['v(xana.xo.vslow)']:.6f} PG {means['v(xana.pg)']:.6f}")
            s_mod = solved[t]
            log(f"model - reference {t:g} C: vfast {(s_mod['vfast'] - means['v(xana.xo.vfast)'])*1e3:+.4f} mV, "
                f"vres - vfast {((s_mod['vres'] - s_mod['vfast']) - (means['v(xana.xo.vres)'] - means['v(xana.xo.vfast)']))*1e3:+.4f} mV, "
                f"vslow {(s_mod['vslow'] - means['v(xana.xo.vslow)'])*1e3:+.4f} mV, PG {(s_mod['pg'] - means['v(xana.pg)'])*1e3:+.4f} mV")
            print(f"ref_fslow_mhz_t{t:g} = {f_ref/1e6:.6f}".replace("t-", "tm"))
        log(f"transistor reference: {time.time() - t_ref:.0f} s")
        print(f"{'agree27_c' if args.at27 else 'agree_c'} = {worst_c:.5f}")
    for t in ts:
        print(f"model_fslow_mhz_t{t:g} = {solved[t]['f_slow']/1e6:.6f}".replace("t-", "tm"))
    if not args.at27:
        grid = np.arange(30.0, 45.01, 0.5)
        err = trimmed_error(ts, fs, grid)
        log(f"trimmed error over 30..45 C: largest at {grid[err.index(worst(err))]:g} C")
        print(f"err_30_45_c = {worst(err):.5f}")
    if not args.at27 and not sample:
        full = trimmed_error(ts, fs, np.arange(-20.0, 85.01, 0.5))
        print(f"err_model_max_c = {abs(worst(full)):.5f}")
        print(f"prod_err_max_c = {abs(quantized_errors(ts, fs)):.5f}")
        # the resolution and the 1000-cycle conversion about the model's own state at 27 C, with
        # ts_bias's simulated current (model/noise.py); the conversion's counts carry seeded draws
        # of the count noise (the phases drawn first, as before the noise was added)
        figs = noise.resolution(os.path.join(work, "noise"), header, netlist, solved[27], corner.loops[27],
                                slope_at(ts, fs, 27.0), nref=NREF, out=log)
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            print(f"res_rms_c = {figs['resolution_c_rms']:.5f}")
        rng = np.random.default_rng(PHASE_SEED)
        phases = tuple(float(x) for x in rng.random(3))
        draws = noise.count_noise_draws(figs, rng)
        log(f"conversion at 27 C: phases {', '.join(f'{p:.4f}' for p in phases)}, count noise "
            f"{', '.join(f'{n:+.4f}' for n in draws)} (25 C, 85 C trim windows; the conversion's)")
        f_at = bm.Curve(ts, fs, "f_slow(T)")
        print(f"conv1000_err_c = {noise.conversion_error(f_at, 27.0, NREF, phases, draws):.5f}")
    if checks:
        check_55(corner, work, vdd, ts, fs, log)
        supply_sensitivity(corner, work, header, netlist, ts, fs, log)
    log(f"model bench: {time.time() - t_start:.0f} s in all")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, bm.ModelError, waves.MeasureError, noise.NoiseError, OSError, KeyError,
            ValueError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
