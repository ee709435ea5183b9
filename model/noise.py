"""The .noise estimate of bobtherm's converting loop (design review R7, architecture decision 7).

This is an ESTIMATE FROM .noise. ngspice has no periodic noise analysis, and its devices are silent
in transient, so the noise of the running loop cannot be simulated as it runs. Instead a small-signal
noise analysis is made about the converting state, with that state taken from a transient:

  deck   ts_core as signoff gives it ($SIGNOFF_NETLIST: the extracted core), reached through its
         ports, with its ring transistors (RO1, RO2: 9 rings x 5 stages x 2 = 90 MOS) taken out and
         each ring replaced by a bench load on its supply port, outside the IP: a linearised source
         I0 + g (V - V0) (a noiseless controlled source), with I0 the state's branch current (MA's
         for RO1, MB's for RO2), V0 the state's ring supply and g the ring's dI/dV there. What is left of the core is
         MA/MB, R1 (rppd), the decoupling and the extracted wiring; the ring nodes keep their wiring
         capacitance and a noiseless 1 nS shunt to VSS for the operating point. ts_amp closes the
         loop as in the macro (vres to +, vfast to -), hold low, its bias a bench current of the
         value that ts_bias gives at the corner (bias_current: a short run of ts_bias feeding
         ts_amp's input diode, as in the macro; ts_amp makes 17 % of the loop's noise at tt, MA/MB 82 %, so a
         change of ts_bias reaches the figure). ts_bias's own noise and the gates
         of ts_start and ts_vmid on the core's nets are left out (ts_bias's noise enters ts_amp as
         tail and load currents, which the amplifier's first stage rejects). Because no ring sits at
         its trip point, the operating point has one solution, the converting one (R7: at DC an odd
         ring draws a few percent of its switching current and the loop settles elsewhere).
  check  the deck's operating point (I through R1 = the RO2 load's current, vfast, vres, vslow, PG)
         is printed beside the state's (the model's solve), and the run FAILS on any difference
         over 2 %. The decks set the state's temperature themselves (a corner's header may hold
         another .temp: ss -20 C, ff 85 C).
  noise  .noise on v(vslow), 1 Hz to 1 GHz, 20 points a decade, without KLU (.option sparse: KLU
         breaks .noise). RO2's frequency follows its supply: S_f = (df/dV)^2 S_v, with RO2's df/dV
         at vslow. A count over T_w = NREF / f_ref is f_slow averaged over T_w, so the mean
         frequency's variance is the integral of S_f |sinc(pi f T_w)|^2 from f_lo to f_hi, and
             count_noise = T_w sigma_f,   noise in C = sigma_f / slope.
         f_lo = 10 Hz: resolution is the spread of repeated conversions, read over a run of them
         (3000 back-to-back conversions of about 30 us take 0.1 s); noise slower than that moves
         every conversion of the run together, a wander that such a test reads as drift. The figure
         from 1 Hz is printed beside it, to show what one more decade of flicker adds.
         f_hi = 100 MHz: over 25 times the loop's crossover (3.7 MHz at tt, the loop bench), where
         |sinc|^2 is below 1e-7; the share of the variance above 1 MHz is printed.
  R1     rppd makes noise (thermal and flicker, R3_CMC's kfn/afn) and ngspice cannot switch one
         device's noise off, so the same deck is run a second time with each of R1's rppd segments
         replaced by a noiseless controlled source of the same resistance (a G element of
         conductance I / V_segment from the first run's operating point). The difference of the two
         variances is R1's share; ngspice's own split by device (pts_per_summary 1, written as an
         ASCII raw file) gives it a second time, with the shares of ts_amp and of MA/MB, and must
         add up to the total. R1's white part is compared with a hand estimate: in the loop, a
         noise voltage v_n in series with R1 (or at the amplifier's input) moves vslow by
         v_n / (g2 (R1 + 1/g2 - 1/g1)), from I = dV/R1 with vres = vfast held and both rings as
         conductances; the run fails when the deck shows less than half of it (rppd silent).
  rings  the rings' own jitter is not in .noise. It is added as a stated hand estimate for RO2's
         thermal noise (Hajimiri, Limotyrakis and Lee, IEEE JSSC 34(6), 1999):
             L(df) = (8 / 3 eta) (kT / P) (V / V_char) (f0 / df)^2,  eta = 1,
         a white frequency noise S_f = 2 L df^2 = (16 / 3 eta) (kT / P) (V / V_char) f0^2, with
         P = I vslow (all eight rings of RO2), V = vslow and V_char = 4 kT/q (drain noise 2 q I of a
         device in weak inversion, written as 8 kT I / V_char; in moderate inversion V_char is
         larger and the noise smaller). Over the window it gives count variance S_f T_w / 2,
         that is an accumulated jitter sigma_t(T_w) = sqrt(S_f T_w / 2) / f0. The rings' flicker
         (up-converted 1/f) is left out, and so is the rings' own current noise into their supplies
         (about 2 q I: a few nV/rtHz on vslow, the size of R1's thermal part).
  total  resolution = sqrt(quantization^2 + loop^2 + rings^2), LSB = one count = 1 / (slope T_w) C,
         and one quantization term, LSB / sqrt(6) (QUANT_RMS). Reason: the window opens at a phase
         of f_slow that is random from one conversion to the next (the reference and the ring are
         not locked), so a count over x = f_slow T_w ring periods reads floor(x) or floor(x) + 1,
         with mean x and variance frac(x) (1 - frac(x)); over the temperatures frac(x) is uniform and
         the variance averages 1/6 of an LSB^2. LSB / sqrt(12) would be a rounding quantizer's
         error at a fixed phase, a deterministic error of the transfer, not a spread of repeated
         conversions (model/bobtherm_model.py's QUANT_RMS_MEAN holds the same 1/sqrt(6)). The
         worst temperature (frac = 1/2, LSB / 2 rms) is printed beside it.
  state  resolution() takes the loop's state from the model's own solve at 27 C (vfast, vres,
         vslow, PG, I_MA, I_MB, f_slow), the rings' dI/dV and RO2's df/dV from the model's ring
         curves at those currents, and ib from bias_current; the .noise deck's operating point is
         checked against that state. conversion_error() is one 1000-cycle conversion through the
         controller's integer transfer, each window's count carrying a seeded draw of the count
         noise (the trim windows' over 8 T_w, from the same 27 C spectrum: a stated approximation
         at 85 C).

Call (the model bench):
    resolution(workdir, header, netlist, state, loop, slope_hz_per_c) -> dict of figures
        (resolution_c_rms is the row's res_rms_c), through bias_current and noise_estimate:
    bias_current(workdir, header, netlist, vfast=, vres=, pg=, temp_c=) -> ib (A)
    noise_estimate(workdir, header, netlist, vfast=, vres=, vslow=, pg=, i_branch=, g_ro1=,
                   g_ro2=, dfdv_ro2=, f_slow=, slope_mhz_per_c=, ib=, ...) -> dict of figures
    conversion_error(f_at, t, nref, phases, count_noise) -> the code's temperature less t
every value in SI units except slope_mhz_per_c. They raise NoiseError when a run fails, its output
is missing or garbled, or the operating point is more than 2 % from the state it is given.

Standalone (a command bench; it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR):
    python3 model/noise.py --vfast 0.70158 --vres 0.70113 --vslow 0.45612 --pg 0.62107 \
        --i-branch 18.292e-6 --g-ro1 103.3e-6 --g-ro2 245.1e-6 --dfdv-ro2 470.2e6 \
        --f-slow 45.449e6 --slope 0.137
Those are tt values of this design, extracted core, 27 C, 1.2 V: the transient means over
1.5..2.0 us of the whole analog started near its correct state (0.1 ns, gear, reltol 1e-3; a
scratch deck outside the project, bobtherm_open's wiring with a 0 V meter in ts_core's vdd: I is
half of that current, MA + MB; f_slow 45.45 MHz), and the rings' figures from ring_tap at tt with its
supplies 10 mV either side of those means (RO1 17.36/19.43 uA at 0.6914/0.7114 V; RO2 15.66/20.55
uA and 40.53/49.91 MHz at 0.4461/0.4661 V); slope 0.137 MHz/C from tcurve (smallest, tt).
Run at tt through signoff sim on the extracted core (2026-12-23): deck and transient within
0.033 % (I 18.298 against 18.292 uA); vslow's noise 342 nV/rtHz at 1 kHz, 56 nV/rtHz at 100 kHz;
count_noise_rms = 0.286 (loop 0.286, rings 0.016) at NREF = 1000, noise_c_rms = 0.105 C (0.119 C
from 1 Hz); shares of the loop's variance: ts_amp 77 % (its PMOS loads M3/M4 most), MA/MB 22 %,
R1 0.31 % by both ways (white part 7.9 nV/rtHz in the deck, 7.8 by hand); with quantization
(0.105 C) resolution_c_rms = 0.148 C (0.210 C with the edge counter's worst case).
Since then (model bench at tt on the redrawn core, about the model's own state, ib from ts_bias
0.9997 uA, LSB / sqrt(6), 2026-12-24): deck within 0.018 % of the state; vslow's noise 188 nV/rtHz
at 1 kHz, 34 nV/rtHz at 100 kHz; count_noise_rms 0.158, noise_c_rms 0.053 C, ts_amp 17 %, MA/MB
82 %, R1 1.1 %; quantization 0.137 C; resolution_c_rms 0.147 C (0.176 C at the worst temperature).
Run time at tt (two .noise decks, 1 Hz..1 GHz, 181 points): about 1.3 s, one thread; the bias run
about 2 s.
As a command bench (build/scratch/noise.toml: the [library], [[cell]] and [spice] parts of
signoff/bobtherm.toml, and [[bench]] name = "noise", command = "python3 model/noise.py ...",
cell = ["ts_core", "ts_amp"]): signoff sim build/scratch/noise.toml noise --corner tt.

Failures met while building it (cause: fix):
- .noise aborted with "Noise input source has no AC value" (a DC-only source): Vdd carries ac 1.
- a second noise in one deck lands in plots noise3/noise4, not noise1: one .noise a deck.
- an extracted rppd segment read -49 mV: Magic writes segments either way round; |V| is used.
- rppd_noise_seen first asked for R1's share over 0.1 %, and R1 holds 0.31 % at tt, too near to
  mean anything: it now asks for R1's white part in the deck against 4kT R1 through the loop.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
import warnings

import numpy as np

K_BOLTZMANN = 1.380649e-23      # J/K
Q_ELECTRON = 1.602176634e-19    # C
F_REF = 50e6                    # Hz, the counter's reference
NREF = 1000                     # reference cycles of the product's window
F_LO = 10.0                     # Hz, lower bound of the integral (see the docstring)
F_LO_WIDE = 1.0                 # Hz, the bound of the figure printed beside it
F_HI = 100e6                    # Hz, upper bound of the integral
F_SPLIT = 1e6                   # Hz, the share of the variance above this is printed
DECK_F = (1.0, 1e9, 20)         # the decks' .noise: start, stop (Hz), points a decade
OP_TOL = 0.02                   # the operating point's largest relative difference
RING_MOS = 9 * 5 * 2            # RO1 and RO2's eight rings: 9 rings of 5 inverters
CORE_PORTS = ("vdd", "vss", "pg", "vfast", "vres", "vslow", "f1", "f2")
DECK_NODES = {"vdd": "vdd", "vss": "0", "pg": "pg", "vfast": "vfast", "vres": "vres",
              "vslow": "vslow", "f1": "f1", "f2": "f2"}
SHUNT_S = 1e-9                  # S, the noiseless shunt on each ring node left without devices
KEPT_GATES = ("pg", "vdd", "vss")   # MA/MB on PG; dummies tied off
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
QUANT_RMS = 1 / math.sqrt(6)    # LSB, a count read at a random phase of f_slow (module docstring)
QUANT_WORST = 0.5               # LSB, the same at the worst temperature (frac = 1/2)
TRIM_WINDOWS = 8                # the trim windows are 8 x NREF reference cycles (3 fractional bits)
BIAS_TSTOP = 2e-6               # s, the bias run: en rises at 20 ns; ts_bias starts within 0.23 us
BIAS_READ = 0.5e-6              # s, ib read over the run's last 0.5 us, in two halves ...
BIAS_AGREE = 1e-3               # ... that agree within 0.1 % (a started, settled reference)
BIAS_STEP = "1n"                # the bias run's largest step: no ring in it


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
import transfer  # noqa: E402  (the controller's integer transfer, bit for bit the RTL's)


class NoiseError(Exception):
    """A run that failed, an output missing or garbled, or an operating point off the transient."""


# ---- the core without its rings --------------------------------------------------------------

def _logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(text, name):
    """(ports, body lines) of subcircuit name in text."""
    ports, body, inside = None, [], False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, body, inside = [w.lower() for w in words[2:] if "=" not in w], [], True
        elif inside and head == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise NoiseError(f"no complete subcircuit {name} in the netlist")


def _instance(line):
    """(name, nodes, model) of an X line: positional words before the first key=value."""
    words = line.split()
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word.lower())
    if len(positional) < 2:
        raise NoiseError(f"cannot read the instance: {line}")
    return words[0], positional[:-1], positional[-1]


def ring_free_core(text, name="ts_core", new_name="ts_core_noring", r1_conductances=None):
    """ts_core's text with its rings taken out, and what was done.

    Ring transistors are the MOS whose gate is not PG, VDD or VSS (ring5 instances count as ten
    each, in a schematic netlist); there must be RING_MOS of them, and MA/MB (gate PG) must stay
    with drains on vfast and vres. Nodes left with capacitors alone get a noiseless 1 nS shunt to
    VSS. With r1_conductances ({instance: S}), R1's rppd segments become noiseless G elements.
    Returns (subckt text, {"removed": n, "pair": [...], "r1": [(instance, a, b)], "shunted": [...]})."""
    ports, body = subckt_lines(text, name)
    if sorted(ports) != sorted(CORE_PORTS):
        raise NoiseError(f"{name} has ports {ports}, expected {list(CORE_PORTS)}")
    kept, removed, pair, r1 = [], 0, [], []
    nodes_all, nodes_conductive = set(ports), set()
    for line in body:
        head = line[0].lower()
        if head == "x":
            inst, nodes, model = _instance(line)
            nodes_all.update(nodes)
            if model == "ring5":
                removed += 10
                continue
            if "nmos" in model or "pmos" in model:
                if len(nodes) != 4:
                    raise NoiseError(f"a MOS without four nodes: {line}")
                if nodes[1] not in KEPT_GATES:
                    removed += 1
                    continue
                if nodes[1] == "pg":
                    pair.append((inst, nodes))
                nodes_conductive.update(nodes)
            elif model.startswith("cap_"):
                pass
            elif model == "rppd":
                r1.append((inst, nodes[0], nodes[1]))
                nodes_conductive.update(nodes)
                if r1_conductances is not None:
                    if inst not in r1_conductances:
                        raise NoiseError(f"no conductance for R1 segment {inst}")
                    kept.append(f"G{inst}_silent {nodes[0]} {nodes[1]} {nodes[0]} {nodes[1]} "
                                f"{r1_conductances[inst]:.10g}")
                    continue
            else:
                raise NoiseError(f"an instance of {model} in {name}, which this estimate does not know")
        elif head == "c":
            nodes_all.update(w.lower() for w in line.split()[1:3])
        elif head == "r":
            nodes = [w.lower() for w in line.split()[1:3]]
            nodes_all.update(nodes)
            nodes_conductive.update(nodes)
        else:
            raise NoiseError(f"an element this estimate does not know in {name}: {line}")
        kept.append(line)
    if removed != RING_MOS:
        raise NoiseError(f"{removed} ring transistors found in {name}, expected {RING_MOS}")
    drains = {n for _, nodes in pair for n in (nodes[0], nodes[2])}
    if not {"vfast", "vres"} <= drains:
        raise NoiseError(f"MA/MB (gate PG) do not reach vfast and vres: {pair}")
    if not r1:
        raise NoiseError(f"no rppd (R1) in {name}")
    shunted = sorted(nodes_all - nodes_conductive - {"0"})
    lines = [f"* {name} without its rings (model/noise.py): {removed} ring MOS taken out; "
             f"ring nodes shunted by {SHUNT_S:g} S (noiseless)"]
    if r1_conductances is not None:
        lines.append("* R1's rppd segments replaced by noiseless G elements of equal resistance")
    lines.append(f".subckt {new_name} {' '.join(ports)}")
    lines += kept
    lines += [f"Gshunt_{n} {n} vss {n} vss {SHUNT_S:g}" for n in shunted]
    lines.append(f".ends {new_name}")
    return "\n".join(lines) + "\n", {"removed": removed, "pair": pair, "r1": r1, "shunted": shunted,
                                     "ports": ports}


# ---- the deck ---------------------------------------------------------------------------------

def _node(port_or_inner, ports):
    return DECK_NODES[port_or_inner] if port_or_inner in ports else f"xc.{port_or_inner}"


def write_deck(path, header, netlist, core_file, core_name, info, tr, g_ro1, g_ro2, ib, spectrum,
               raw=None, temp=None):
    """The .noise deck: ts_core without rings, ts_amp in its loop, the rings' linearised loads.

    With raw, ngspice also keeps each device's contribution (pts_per_summary 1) and the deck writes
    the whole spectral plot there as an ASCII raw file. temp (C): the analyses' temperature, set in
    the deck (a corner's header may hold another .temp: ss -20, ff 85); the header's when None."""
    ports = info["ports"]
    xc = " ".join(DECK_NODES[p] for p in ports)
    start, stop, per_dec = DECK_F
    seg = []
    for k, (inst, a, b) in enumerate(info["r1"]):
        seg.append(f"let op_r1seg_{k} = v({_node(a, ports)}) - v({_node(b, ports)})")
        seg.append(f'echo "op_r1seg_{k} = $&op_r1seg_{k}"')
    i0, vf0, vs0 = tr["i_branch"], tr["vfast"], tr["vslow"]
    i01 = tr.get("i_ro1", i0)
    summary = " 1" if raw else ""
    keep = f"set filetype=ascii\nwrite {raw}\n" if raw else ""
    text = f"""* noise ({core_name}): written by model/noise.py. An estimate from .noise about the converting
* state (design review R7); the rings are bench loads I0 + g (V - V0) outside the IP.
.include {header}
.include {netlist}
.include {core_file}
* no KLU: it breaks .noise
.option sparse
* Vdd is also the .noise input source (its gain to vslow is the supply's)
Vdd vdd 0 dc {{vdd}} ac 1
* ts_amp's bias: the ib that ts_bias gives, as a bench current; hold low (converting)
Iib vdd ib {ib:.10g}
Vhold hold 0 0
XA vdd 0 vres vfast pg ib hold ts_amp
Xc {xc} {core_name}
* RO1 on vfast: I0 = {i01:.6g} A at V0 = {vf0:.6g} V, g = {g_ro1:.6g} S; Vm1 reads its current
Vm1 vfast l1 0
G1 l1 0 l1 0 {g_ro1:.10g}
I1 l1 0 {i01 - g_ro1 * vf0:.10g}
* RO2 on vslow: I0 = {i0:.6g} A at V0 = {vs0:.6g} V, g = {g_ro2:.6g} S; Vm2 reads I through R1
Vm2 vslow l2 0
G2 l2 0 l2 0 {g_ro2:.10g}
I2 l2 0 {i0 - g_ro2 * vs0:.10g}
.nodeset v(pg)={tr["pg"]:.6g} v(vfast)={vf0:.6g} v(vres)={tr["vres"]:.6g} v(vslow)={vs0:.6g}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
unset sqrnoise
{'' if temp is None else f'option temp={temp:g}' + chr(10)}op
let op_vfast = v(vfast)
let op_vres = v(vres)
let op_vslow = v(vslow)
let op_pg = v(pg)
let op_i_r1 = i(vm2)
let op_i_ro1 = i(vm1)
echo "op_vfast = $&op_vfast"
echo "op_vres = $&op_vres"
echo "op_vslow = $&op_vslow"
echo "op_pg = $&op_pg"
echo "op_i_r1 = $&op_i_r1"
echo "op_i_ro1 = $&op_i_ro1"
{chr(10).join(seg)}
noise v(vslow) Vdd dec {per_dec} {start:g} {stop:g}{summary}
setplot noise1
wrdata {spectrum} onoise_spectrum
{keep}echo "noise_written = 1"
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(text)


def _spice_env(workdir):
    """ngspice's environment: signoff's init folder when set, else an own .spiceinit (OSDI models)."""
    env = dict(os.environ)
    init_dir = env.get("SPICE_USERINIT_DIR")
    if init_dir and os.path.isfile(os.path.join(init_dir, ".spiceinit")):
        return env
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for model in OSDI:
            handle.write(f"osdi {os.path.join(osdi, model + '.osdi')}\n")
    env["SPICE_USERINIT_DIR"] = workdir
    return env


ERROR_PATTERNS = re.compile(r"^error|aborted|singular matrix|timestep too small|no such vector|"
                            r"doanalyses|could not|cannot", re.IGNORECASE | re.MULTILINE)


def run_deck(deck, workdir, runner=None):
    """Runs ngspice on deck in workdir; returns its log; fails on a non-zero exit or an error line."""
    log_path = os.path.splitext(deck)[0] + ".log"
    if runner is None:
        with open(log_path, "w") as log:
            proc = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir,
                                  stdout=log, stderr=subprocess.STDOUT, env=_spice_env(workdir))
        code = proc.returncode
    else:
        code = runner(deck, log_path)
    with open(log_path) as handle:
        log = handle.read()
    bad = ERROR_PATTERNS.search(log)
    if code != 0 or bad:
        raise NoiseError(f"ngspice on {deck} failed (exit {code}"
                         f"{', ' + repr(bad.group(0)) if bad else ''}); see {log_path}")
    if "klu" in log.lower() or "Using SPARSE" not in log:
        raise NoiseError(f"{log_path}: the solver is not SPARSE (KLU breaks .noise)")
    return log


def read_figures(log, names):
    """Values printed as 'name = number' in log, for each of names; fails on one missing."""
    out = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise NoiseError(f"the deck printed no {name}")
        try:
            value = float(found[-1])
        except ValueError as error:
            raise NoiseError(f"{name} = {found[-1]} is not a number") from error
        if not math.isfinite(value):
            raise NoiseError(f"{name} = {value} is not finite")
        out[name] = value
    return out


def read_spectrum(path, f_lo=F_LO, f_hi=F_HI):
    """(frequency Hz, output noise V/sqrt(Hz)) from the deck's wrdata file.

    Fails on a missing or empty file, a header other than frequency and onoise_spectrum, a value
    that is not a finite number (or not positive), frequencies that do not rise, or a band that
    does not cover f_lo..f_hi."""
    try:
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("ignore")          # an empty file is reported below
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if [h.lower() for h in header] != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: header {header}, expected frequency onoise_spectrum")
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 10:
        raise NoiseError(f"{path}: {rows.shape} values, expected two columns of 10 or more rows")
    freq, dens = rows[:, 0], rows[:, 1]
    if not (np.all(np.isfinite(rows)) and np.all(dens > 0)):
        raise NoiseError(f"{path}: a density that is not a finite positive number")
    if np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"{path}: {freq[0]:g}..{freq[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")
    return freq, dens


def read_raw(path):
    """{vector name: values} of an ngspice ASCII raw file of one real plot; fails when garbled."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    head, sep, values = text.partition("\nValues:\n")
    if not sep or "\nVariables:\n" not in head:
        raise NoiseError(f"{path}: not an ASCII raw file")
    fields = dict(line.split(":", 1) for line in head.splitlines()
                  if ":" in line and not line.startswith("\t"))
    try:
        n_vars, n_points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    var_lines = head.split("\nVariables:\n", 1)[1].splitlines()
    names = [line.split("\t")[2] for line in var_lines if line.count("\t") >= 3]
    if len(names) != n_vars:
        raise NoiseError(f"{path}: {len(names)} variables listed, {n_vars} announced")
    try:
        data = np.array(values.split(), float)
    except ValueError as error:
        raise NoiseError(f"{path}: a value that is not a number") from error
    if data.size != n_points * (n_vars + 1) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: {data.size} numbers for {n_points} points of {n_vars} variables")
    data = data.reshape(n_points, n_vars + 1)
    if not np.array_equal(data[:, 0], np.arange(n_points)):
        raise NoiseError(f"{path}: points out of order")
    return {name: data[:, k + 1] for k, name in enumerate(names)}


def group_contributions(vectors, info, spectrum):
    """Squared output densities (V^2/Hz) of the groups ts_amp, MA/MB, R1 and the rest, from each
    device's total in the raw file (a device's total is the vector that its sources extend with
    '_name'); the groups must add up to the total spectrum."""
    names = [n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    sources = {m for n in names for m in names if m != n and m.startswith(n + "_")}
    totals = [n for n in names if n not in sources]
    pair = {inst.lower() for inst, _ in info["pair"]}
    r1 = {inst.lower() for inst, _, _ in info["r1"]}
    groups = {"amp": 0.0, "pair": 0.0, "r1": 0.0, "other": 0.0}
    for name in totals:
        path = name[len("onoise_"):].split(".")
        top = path[1] if len(path) > 1 else ""
        inst = path[2] if len(path) > 2 else ""
        key = ("amp" if top == "xa" else "pair" if top == "xc" and inst in pair
               else "r1" if top == "xc" and inst in r1 else "other")
        groups[key] = groups[key] + vectors[name] ** 2
    total = sum(np.asarray(g, float) for g in groups.values())
    if not np.allclose(total, spectrum ** 2, rtol=1e-6):
        raise NoiseError("the devices' contributions do not add up to the output noise")
    return {k: np.broadcast_to(np.asarray(v, float), spectrum.shape) for k, v in groups.items()}


# ---- the arithmetic ---------------------------------------------------------------------------

def window_time(nref=NREF, f_ref=F_REF):
    """The counter's window T_w (s): NREF reference cycles."""
    return nref / f_ref


def sinc2(f, t_w):
    """|sinc(pi f T_w)|^2: the power transfer of an average over T_w."""
    x = np.pi * np.asarray(f, float) * t_w
    return np.where(x == 0, 1.0, np.sin(x) / np.where(x == 0, 1.0, x)) ** 2


def averaged_variance(freq, s_one_sided, t_w, f_lo=F_LO, f_hi=F_HI):
    """Variance of the average over T_w of a noise with one-sided density s (unit^2/Hz).

    The integral of s |sinc(pi f T_w)|^2 from f_lo to f_hi. s is interpolated log-log between its
    points (a smooth spectrum), on a grid that holds both 200 points a decade and 32 points in each
    lobe of the sinc (width 1 / T_w), so that neither the spectrum nor the lobes are undersampled."""
    freq, s = np.asarray(freq, float), np.asarray(s_one_sided, float)
    if f_lo <= 0 or f_hi <= f_lo or freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"the spectrum {freq[0]:g}..{freq[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")
    decades = math.log10(f_hi / f_lo)
    grid = np.concatenate([np.logspace(math.log10(f_lo), math.log10(f_hi), int(200 * decades) + 1),
                           np.arange(f_lo, f_hi, 1 / (32 * t_w)), [f_hi]])
    grid = np.unique(grid)
    if not np.any(s > 0):
        return 0.0
    s_grid = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(s, 1e-300))))
    y = s_grid * sinc2(grid, t_w)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(grid)) / 2)


def ring_frequency_noise(f0, i_ring, v_ring, temp_c, eta=1.0):
    """White frequency noise of a ring (Hz^2/Hz, one-sided), Hajimiri et al. (1999):
    S_f = (16 / 3 eta) (kT / P) (V / V_char) f0^2, P = I V, V_char = 4 kT / q (weak inversion)."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    v_char = 4 * kt / Q_ELECTRON
    return 16 / (3 * eta) * kt / (i_ring * v_ring) * (v_ring / v_char) * f0 ** 2


def loop_gain_to_vslow(r1, g_ro1, g_ro2):
    """dvslow / dv_n for a low-frequency noise voltage v_n in series with R1 (hand model)."""
    return 1.0 / (g_ro2 * (r1 + 1 / g_ro2 - 1 / g_ro1))


def check_op(op, tr, tol=OP_TOL):
    """Lines of the deck's operating point beside the state's; fails over tol."""
    rows = [("I through R1", "i_branch", 1e6, "uA"), ("vfast", "vfast", 1, "V"),
            ("vres", "vres", 1, "V"), ("vslow", "vslow", 1, "V"), ("PG", "pg", 1, "V")]
    lines, worst, bad = [], 0.0, []
    for label, key, scale, unit in rows:
        diff = (op[key] - tr[key]) / tr[key]
        worst = max(worst, abs(diff))
        flag = "" if abs(diff) <= tol else "   <-- over the limit"
        if flag:
            bad.append(label)
        lines.append(f"  {label:<13} deck {op[key] * scale:10.5g} {unit:<2}  state "
                     f"{tr[key] * scale:10.5g} {unit:<2}  {100 * diff:+7.3f} %{flag}")
    return lines, worst, bad


def _header_temp(header):
    with open(header) as handle:
        found = re.findall(r"^\s*\.temp\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise NoiseError(f"{header} sets no .temp")
    return float(found[-1])


# ---- the estimate ------------------------------------------------------------------------------

def _one_run(workdir, tag, header, netlist, text, inputs, runner, contributions=False):
    core_name = f"ts_core_{tag}"
    core_text, info = ring_free_core(text, new_name=core_name,
                                     r1_conductances=inputs.get("r1_conductances"))
    core_file = os.path.join(workdir, f"noise_core_{tag}.spice")
    with open(core_file, "w") as handle:
        handle.write(core_text)
    deck = os.path.join(workdir, f"noise_{tag}.sp")
    spectrum = f"noise_spectrum_{tag}.txt"
    spectrum_path = os.path.join(workdir, spectrum)
    raw = f"noise_devices_{tag}.raw" if contributions else None
    for old in (spectrum, raw):
        if old and os.path.exists(os.path.join(workdir, old)):
            os.remove(os.path.join(workdir, old))
    write_deck(deck, header, netlist, core_file, core_name, info, inputs["tr"], inputs["g_ro1"],
               inputs["g_ro2"], inputs["ib"], spectrum, raw, inputs.get("temp"))
    log = run_deck(deck, workdir, runner)
    names = ["op_vfast", "op_vres", "op_vslow", "op_pg", "op_i_r1", "op_i_ro1", "noise_written"]
    names += [f"op_r1seg_{k}" for k in range(len(info["r1"]))]
    values = read_figures(log, names)
    op = {"vfast": values["op_vfast"], "vres": values["op_vres"], "vslow": values["op_vslow"],
          "pg": values["op_pg"], "i_branch": values["op_i_r1"], "i_ro1": values["op_i_ro1"]}
    segments = {inst: values[f"op_r1seg_{k}"] for k, (inst, _, _) in enumerate(info["r1"])}
    freq, dens = read_spectrum(spectrum_path, min(F_LO, F_LO_WIDE), F_HI)
    groups = None
    if contributions:
        vectors = read_raw(os.path.join(workdir, raw))
        if "frequency" not in vectors or not np.allclose(vectors["frequency"], freq, rtol=1e-9):
            raise NoiseError(f"{raw}: not the frequencies of {spectrum}")
        groups = group_contributions(vectors, info, dens)
    return op, segments, freq, dens, info, groups


def noise_estimate(workdir, header, netlist, *, vfast, vres, vslow, pg, i_branch, g_ro1, g_ro2,
                   dfdv_ro2, f_slow, slope_mhz_per_c, ib, i_ro1=None, nref=NREF, f_ref=F_REF,
                   f_lo=F_LO, f_hi=F_HI, temp_c=None, tol=OP_TOL, runner=None, out=print):
    """The .noise estimate of the count noise at one temperature (module docstring).

    workdir: folder for the decks and logs. header, netlist: the corner's models and options, and
    the configured cells (ts_core extracted, ts_amp), as $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
    vfast, vres, vslow, pg (V), i_branch (A, MB's: through R1 into RO2), i_ro1 (A, MA's into RO1;
    i_branch when None): the converting state (the model's solve). g_ro1, g_ro2 (S):
    dI/dV of RO1 at vfast and of RO2 at vslow; dfdv_ro2 (Hz/V): RO2's df/dV at vslow; f_slow (Hz);
    slope_mhz_per_c: f_slow's slope. ib (A): ts_amp's bias (bias_current). temp_c: the header's
    .temp when None.
    runner(deck, log_path) -> exit code stands in for ngspice (tests). out prints each line.
    Returns the figures printed, as a dict."""
    for name, value in (("vfast", vfast), ("vres", vres), ("vslow", vslow), ("pg", pg),
                        ("i_branch", i_branch), ("g_ro1", g_ro1), ("g_ro2", g_ro2),
                        ("dfdv_ro2", dfdv_ro2), ("f_slow", f_slow), ("slope_mhz_per_c", slope_mhz_per_c),
                        ("ib", ib), ("nref", nref), ("f_ref", f_ref),
                        ("i_ro1", i_branch if i_ro1 is None else i_ro1)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} = {value!r}: a finite positive number is needed")
    started = time.time()
    os.makedirs(workdir, exist_ok=True)
    with open(netlist) as handle:
        text = handle.read()
    temp = _header_temp(header) if temp_c is None else temp_c
    tr = {"vfast": vfast, "vres": vres, "vslow": vslow, "pg": pg, "i_branch": i_branch,
          "i_ro1": i_branch if i_ro1 is None else i_ro1}
    inputs = {"tr": tr, "g_ro1": g_ro1, "g_ro2": g_ro2, "ib": ib, "temp": temp}
    t_w = window_time(nref, f_ref)
    slope = slope_mhz_per_c * 1e6            # Hz/C

    out("noise: an estimate from .noise about the converting state (ngspice has no periodic noise")
    out("analysis; the rings' own jitter is a hand estimate added beside it). Rings replaced by bench")
    out(f"loads I0 + g (V - V0); ts_amp biased by a bench ib of {ib * 1e6:.3g} uA; {temp:g} C.")

    # 1. the deck with every noise source, and its operating point against the state's
    op, segments, freq, dens, info, groups = _one_run(workdir, "all", header, netlist, text, inputs,
                                                      runner, contributions=True)
    out(f"deck: ts_core from the netlist with {info['removed']} ring MOS taken out, "
        f"{len(info['pair'])} MOS on PG, R1 in {len(info['r1'])} rppd segments, "
        f"{len(info['shunted'])} ring nodes shunted")
    lines, worst, bad = check_op(op, tr, tol)
    out("operating point of the .noise deck beside the converting state it was given:")
    for line in lines:
        out(line)
    out(f"  (RO1's load draws {op['i_ro1'] * 1e6:.5g} uA: MA's current)")
    if bad:
        raise NoiseError(f"the deck's operating point is more than {100 * tol:g} % from the "
                         f"state's in {', '.join(bad)}")

    # 2. R1 silent: each rppd segment as a noiseless conductance from this operating point
    i_r1 = op["i_branch"]
    conductances = {}
    for inst, v_seg in segments.items():
        # an extraction may write a segment either way round: its voltage's sign is not read
        if not abs(v_seg) > 1e-3:
            raise NoiseError(f"R1 segment {inst} has {v_seg} V across it")
        conductances[inst] = i_r1 / abs(v_seg)
    r1 = sum(abs(v) for v in segments.values()) / i_r1
    op2, _, freq2, dens2, _, _ = _one_run(workdir, "r1silent", header, netlist, text,
                                       dict(inputs, r1_conductances=conductances), runner)
    _, _, bad2 = check_op(op2, tr, tol)
    if bad2 or not np.allclose(freq, freq2, rtol=1e-9):
        raise NoiseError("the R1-silent deck does not sit at the same point or frequencies")
    shift = max(abs(op2[k] - op[k]) / abs(op[k]) for k in ("vfast", "vres", "vslow", "pg", "i_branch"))

    # 3. frequency noise through the window
    sf_all, sf_silent = (dfdv_ro2 * dens) ** 2, (dfdv_ro2 * dens2) ** 2
    var_all = averaged_variance(freq, sf_all, t_w, f_lo, f_hi)
    var_silent = averaged_variance(freq2, sf_silent, t_w, f_lo, f_hi)
    var_wide = averaged_variance(freq, sf_all, t_w, F_LO_WIDE, f_hi)
    var_high = averaged_variance(freq, sf_all, t_w, F_SPLIT, f_hi) if F_SPLIT < f_hi else 0.0
    r1_share = (var_all - var_silent) / var_all
    shares = {k: averaged_variance(freq, dfdv_ro2 ** 2 * g, t_w, f_lo, f_hi) / var_all
              for k, g in groups.items()}
    s_at = lambda f, d: float(np.exp(np.interp(math.log(f), np.log(freq), np.log(d))))  # noqa: E731
    f_white = 100e3
    r1_white_deck = math.sqrt(max(s_at(f_white, dens) ** 2 - s_at(f_white, dens2) ** 2, 0.0))
    kt = K_BOLTZMANN * (temp + 273.15)
    r1_white_hand = loop_gain_to_vslow(r1, g_ro1, g_ro2) * math.sqrt(4 * kt * r1)
    # rppd is seen to make noise when R1's white part in the deck is at least half of what 4kT R1
    # gives through the loop (the hand model), by both the silent copy and ngspice's own split
    rppd_seen = int(r1_white_deck >= 0.5 * r1_white_hand and r1_share > 0 and shares["r1"] > 0)

    # 4. the rings' own jitter, a hand estimate
    sf_ring = ring_frequency_noise(f_slow, i_branch, vslow, temp)
    var_ring = sf_ring / (2 * t_w)
    jitter = math.sqrt(sf_ring * t_w / 2) / f_slow

    sigma_loop, sigma_ring = math.sqrt(var_all), math.sqrt(var_ring)
    sigma = math.hypot(sigma_loop, sigma_ring)
    # the count noise of the trim windows (TRIM_WINDOWS x T_w), from the same spectrum
    t_trim = TRIM_WINDOWS * t_w
    var_trim = averaged_variance(freq, sf_all, t_trim, f_lo, f_hi) + sf_ring / (2 * t_trim)
    lsb_c = 1 / (slope * t_w)
    quant_c, quant_worst_c = QUANT_RMS * lsb_c, QUANT_WORST * lsb_c
    noise_c = sigma / slope
    fig = {
        "op_max_diff_pct": 100 * worst,
        "ib_ua": ib * 1e6,
        "window_us": t_w * 1e6,
        "vslow_noise_1khz_nv": s_at(1e3, dens) * 1e9,
        "vslow_noise_100khz_nv": s_at(100e3, dens) * 1e9,
        "count_noise_loop_rms": t_w * sigma_loop,
        "count_noise_ring_rms": t_w * sigma_ring,
        "count_noise_rms": t_w * sigma,
        "count_noise_trim_rms": t_trim * math.sqrt(var_trim),
        "noise_loop_c_rms": sigma_loop / slope,
        "noise_ring_c_rms": sigma_ring / slope,
        "noise_c_rms": noise_c,
        "noise_c_rms_from_1hz": math.hypot(math.sqrt(var_wide), sigma_ring) / slope,
        "loop_share_above_1mhz": var_high / var_all,
        "r1_noise_share": r1_share,
        "r1_noise_share_devices": shares["r1"],
        "amp_noise_share": shares["amp"],
        "pair_noise_share": shares["pair"],
        "other_noise_share": shares["other"],
        "r1_white_deck_nv": r1_white_deck * 1e9,
        "r1_white_hand_nv": r1_white_hand * 1e9,
        "rppd_noise_seen": rppd_seen,
        "r1_kohm": r1 / 1e3,
        "r1_silent_op_shift_pct": 100 * shift,
        "ring_jitter_ps": jitter * 1e12,
        "lsb_c": lsb_c,
        "quant_c_rms": quant_c,
        "resolution_c_rms": math.hypot(quant_c, noise_c),
        "resolution_c_rms_worst": math.hypot(quant_worst_c, noise_c),
    }
    out(f"window: NREF = {nref:g} at {f_ref / 1e6:g} MHz, T_w = {t_w * 1e6:g} us; "
        f"integral {f_lo:g} Hz..{f_hi:g} Hz of (df/dV)^2 S_v |sinc(pi f T_w)|^2, "
        f"df/dV = {dfdv_ro2 / 1e6:.4g} MHz/V, slope {slope_mhz_per_c:g} MHz/C")
    out(f"R1: {r1 / 1e3:.4g} kohm; silent copy (G elements) moves the operating point by "
        f"{100 * shift:.2g} %; R1's white noise on vslow at {f_white / 1e3:g} kHz: deck "
        f"{r1_white_deck * 1e9:.3g} nV/rtHz, hand {r1_white_hand * 1e9:.3g} nV/rtHz "
        f"(v_n / (g2 (R1 + 1/g2 - 1/g1)))")
    out(f"rings (hand, not .noise): RO2 S_f = (16/3)(kT/P)(V/V_char) f0^2 = {sf_ring:.4g} Hz^2/Hz "
        f"(P = {i_branch * vslow * 1e6:.3g} uW, V_char = 4kT/q), accumulated jitter over T_w "
        f"{jitter * 1e12:.3g} ps; their flicker is left out")
    out(f"shares of the loop's count variance: ts_amp {100 * shares['amp']:.3g} %, MA/MB "
        f"{100 * shares['pair']:.3g} %, R1 {100 * shares['r1']:.3g} % (silent copy: "
        f"{100 * r1_share:.3g} %), the rest {100 * shares['other']:.2g} %")
    for name, value in fig.items():
        out(f"{name} = {value:.6g}")
    out(f"run time: {time.time() - started:.1f} s")
    if not rppd_seen:
        raise NoiseError("rppd made no noise in the deck: R1's white part is under half of 4kT R1's")
    return fig


# ---- ts_amp's bias from ts_bias -------------------------------------------------------------------

def write_bias_deck(path, header, netlist, vfast, vres, pg, temp):
    """A short transient of ts_bias feeding ts_amp's input diode as in the macro (ibo to iba through
    a 0 V meter), ts_amp's inputs and output held at the converting state (they do not reach its
    ib pin: gates only), hold low; ibs and ibv into NMOS diodes as the receivers' inputs (ts_bias's
    own bench, benches/blocks/ts_bias_tb.sp). en rises at 20 ns; ib is read over the last
    BIAS_READ in two halves, by ngspice's meas."""
    t_end = BIAS_TSTOP
    t_mid = t_end - BIAS_READ / 2
    t_from = t_end - BIAS_READ
    text = f"""* bias: written by model/noise.py. ts_bias's ib into ts_amp's input diode, as in the macro.
.include {header}
.include {netlist}
.option sparse
Vdd vdd 0 dc {{vdd}}
Ven en 0 pwl(0 0 20n 0 20.2n {{vdd}})
XB vdd 0 en ibo ibs ibv ibk ts_bias
* the meter: current from ts_bias's output into ts_amp's ib pin (positive into ts_amp)
Vmib ibo iba 0
Vhold hold 0 0
Vinp inp 0 {vres:.6f}
Vinn inn 0 {vfast:.6f}
Vout out 0 {pg:.6f}
XA vdd 0 inp inn out iba hold ts_amp
* ibs and ibv into NMOS diodes (the receivers' inputs in ts_bias's own bench)
XDS ibs ibs 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDV ibv ibv 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
set num_threads=1
set numdgt=10
option temp={temp:g}
save i(vmib)
tran {BIAS_STEP} {t_end:.6g}
meas tran bias_ib_a avg i(vmib) from={t_from:.6g} to={t_mid:.6g}
meas tran bias_ib_b avg i(vmib) from={t_mid:.6g} to={t_end:.6g}
echo "bias_ib_a = $&bias_ib_a"
echo "bias_ib_b = $&bias_ib_b"
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(text)


def settled_bias(a, b, agree=BIAS_AGREE):
    """ib from the two halves of the read: their mean; fails when either is not a positive
    current into ts_amp (the reference not started, or the meter turned round) or when the halves
    differ by more than agree (not settled)."""
    if not (a > 0 and b > 0):
        raise NoiseError(f"ts_bias gives {a:.4g} and {b:.4g} A into ts_amp's ib: not a positive current")
    if abs(b / a - 1) > agree:
        raise NoiseError(f"ts_bias's ib is not settled: {a:.6g} and {b:.6g} A in the read's halves")
    return (a + b) / 2


def bias_current(workdir, header, netlist, *, vfast, vres, pg, temp_c=None, runner=None):
    """ts_amp's bias current as ts_bias gives it at the corner (write_bias_deck). Returns ib (A)."""
    os.makedirs(workdir, exist_ok=True)
    temp = _header_temp(header) if temp_c is None else temp_c
    deck = os.path.join(workdir, "bias.sp")
    write_bias_deck(deck, header, netlist, vfast, vres, pg, temp)
    log = run_deck(deck, workdir, runner)
    values = read_figures(log, ["bias_ib_a", "bias_ib_b"])
    return settled_bias(values["bias_ib_a"], values["bias_ib_b"])


# ---- the resolution from the model's state ---------------------------------------------------------

def ring_slopes(loop, i_ma, i_mb, rel=0.01):
    """(g_ro1, g_ro2, dfdv_ro2) from the model's ring curves (loop.v1: RO1's supply against its
    current; loop.v2, loop.f2: RO2's supply and frequency against its current): RO1's dI/dV at
    MA's current, RO2's dI/dV and df/dV at MB's, each by a central difference of +-rel."""
    d1, d2 = rel * i_ma, rel * i_mb
    g1 = 2 * d1 / (loop.v1(i_ma + d1) - loop.v1(i_ma - d1))
    dv2 = loop.v2(i_mb + d2) - loop.v2(i_mb - d2)
    g2 = 2 * d2 / dv2
    dfdv = (loop.f2(i_mb + d2) - loop.f2(i_mb - d2)) / dv2
    return g1, g2, dfdv


def resolution(workdir, header, netlist, state, loop, slope_hz_per_c, *, nref=NREF, temp_c=27.0,
               runner=None, out=print):
    """The single-conversion resolution about the model's own converting state at temp_c.

    state: the model's solve (bobtherm_model.Loop.solve: vfast, vres, vslow, pg, i_ma, i_mb,
    f_slow); loop: its curves (ring_slopes); slope_hz_per_c: the model's f_slow slope there. ib
    from bias_current. Returns noise_estimate's figures; resolution_c_rms is the row's res_rms_c
    (one quantization, QUANT_RMS)."""
    for key in ("vfast", "vres", "vslow", "pg", "i_ma", "i_mb", "f_slow"):
        value = state.get(key)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"the model's state has {key} = {value!r}: a finite positive number is needed")
    if not (math.isfinite(slope_hz_per_c) and slope_hz_per_c > 0):
        raise NoiseError(f"f_slow's slope {slope_hz_per_c!r} Hz/C: f_slow must rise with temperature")
    g1, g2, dfdv = ring_slopes(loop, state["i_ma"], state["i_mb"])
    if not (g1 > 0 and g2 > 0 and dfdv > 0):
        raise NoiseError(f"the ring curves give dI/dV {g1:.4g} and {g2:.4g} S, df/dV {dfdv:.4g} Hz/V: "
                         "a ring's current and frequency rise with its supply")
    ib = bias_current(os.path.join(workdir, "bias"), header, netlist, vfast=state["vfast"],
                      vres=state["vres"], pg=state["pg"], temp_c=temp_c, runner=runner)
    out(f"resolution about the model's state at {temp_c:g} C: I_MA {state['i_ma'] * 1e6:.4f} uA, "
        f"I_MB {state['i_mb'] * 1e6:.4f} uA; RO1 dI/dV {g1 * 1e6:.4g} uS, RO2 dI/dV {g2 * 1e6:.4g} uS, "
        f"df/dV {dfdv / 1e6:.4g} MHz/V; ts_bias gives ib {ib * 1e6:.4f} uA into ts_amp")
    return noise_estimate(workdir, header, netlist, vfast=state["vfast"], vres=state["vres"],
                          vslow=state["vslow"], pg=state["pg"], i_branch=state["i_mb"],
                          i_ro1=state["i_ma"], g_ro1=g1, g_ro2=g2, dfdv_ro2=dfdv,
                          f_slow=state["f_slow"], slope_mhz_per_c=slope_hz_per_c / 1e6, ib=ib,
                          nref=nref, temp_c=temp_c, runner=runner, out=out)


# ---- one conversion with the count noise -----------------------------------------------------------

def noisy_count(f_slow, nref, phase, noise=0.0, f_ref=F_REF):
    """Rising edges of f_slow in nref reference cycles, the first at phase (0..1) of a ring period
    after the window opens, with `noise` counts of accumulated frequency noise over the window."""
    if not 0 <= phase < 1:
        raise ValueError("phase must lie in [0, 1)")
    return int(math.floor(f_slow * nref / f_ref + phase + noise))


def conversion_error(f_at, t, nref, phases, count_noise=(0.0, 0.0, 0.0), f_ref=F_REF):
    """One conversion at t (C) through the controller's integer transfer (trim/transfer.py):
    trim counts at 25 and 85 C over TRIM_WINDOWS x nref cycles, the count at t over nref. f_at(T)
    is f_slow at T (Hz); phases and count_noise (counts) are the three windows' (25 C, 85 C, t).
    Returns the code's temperature less t."""
    n8_25 = noisy_count(f_at(25.0), TRIM_WINDOWS * nref, phases[0], count_noise[0], f_ref)
    n8_85 = noisy_count(f_at(85.0), TRIM_WINDOWS * nref, phases[1], count_noise[1], f_ref)
    trim_n25, trim_gain = transfer.trim_words(n8_25, n8_85)
    code = transfer.code_int(noisy_count(f_at(t), nref, phases[2], count_noise[2], f_ref),
                             trim_n25, trim_gain)
    return code / 16 - t


def count_noise_draws(figs, rng):
    """Seeded count noise of the three windows (25 C, 85 C, the conversion), in counts: the trim
    windows' rms count noise and the conversion window's, each times a standard normal draw."""
    z = rng.standard_normal(3)
    return (figs["count_noise_trim_rms"] * float(z[0]), figs["count_noise_trim_rms"] * float(z[1]),
            figs["count_noise_rms"] * float(z[2]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    env = os.environ
    parser.add_argument("--workdir", default=env.get("SIGNOFF_DIR", "build/noise"))
    parser.add_argument("--header", default=env.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=env.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vfast", type=float, required=True, help="V, transient mean")
    parser.add_argument("--vres", type=float, required=True, help="V, transient mean")
    parser.add_argument("--vslow", type=float, required=True, help="V, transient mean")
    parser.add_argument("--pg", type=float, required=True, help="V, transient mean")
    parser.add_argument("--i-branch", type=float, required=True, help="A, transient mean a branch")
    parser.add_argument("--g-ro1", type=float, required=True, help="S, RO1's dI/dV at vfast")
    parser.add_argument("--g-ro2", type=float, required=True, help="S, RO2's dI/dV at vslow")
    parser.add_argument("--dfdv-ro2", type=float, required=True, help="Hz/V, RO2's df/dV at vslow")
    parser.add_argument("--f-slow", type=float, required=True, help="Hz")
    parser.add_argument("--slope", type=float, required=True, help="MHz/C, f_slow's slope")
    parser.add_argument("--ib", type=float, default=None,
                        help="A, ts_amp's bias (default: a run of ts_bias at the header's corner)")
    parser.add_argument("--i-ro1", type=float, default=None, help="A, MA's current (default: --i-branch)")
    parser.add_argument("--nref", type=float, default=NREF)
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("--header and --netlist (or $SIGNOFF_HEADER and $SIGNOFF_NETLIST) are needed")
    try:
        workdir, header = os.path.abspath(args.workdir), os.path.abspath(args.header)
        netlist = os.path.abspath(args.netlist)
        ib = args.ib
        if ib is None:
            ib = bias_current(os.path.join(workdir, "bias"), header, netlist, vfast=args.vfast,
                              vres=args.vres, pg=args.pg)
        noise_estimate(workdir, header, netlist, vfast=args.vfast, vres=args.vres,
                       vslow=args.vslow, pg=args.pg, i_branch=args.i_branch, i_ro1=args.i_ro1,
                       g_ro1=args.g_ro1, g_ro2=args.g_ro2, dfdv_ro2=args.dfdv_ro2,
                       f_slow=args.f_slow, slope_mhz_per_c=args.slope, ib=ib, nref=args.nref)
    except NoiseError as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
