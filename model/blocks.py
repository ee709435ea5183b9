"""The model's block runs: ngspice decks of the blocks it takes its parameters from, run at the
corner that signoff gives (its $SIGNOFF_HEADER: models, corner, seed, options; its
$SIGNOFF_NETLIST: the extracted ts_core and the leaf cells), and the parsers of what they write.

Blocks (design review G2):
  ro1    the extracted ts_core less RO2's devices: PG at VDD (MA, MB off), vfast fed a current
         on a grid, as MA feeds it, RO1 running with the analog top's load on f1 (a 2 x 2 um
         cap_cmim): RO1's frequency and mean supply voltage against its current. A current feed,
         not a stiff voltage, so that each edge's charge comes from C_fast as in the loop.
  ro2    RO2 as the design's eight rings, a constant of the model: eight copies of one ring built
         from RO1's extracted devices (the same drawn ring5 cell), their corresponding nodes tied,
         loaded by the capacitance that the extraction puts on RO2's five nodes (every C line that
         touches them; couplings between two of RO2's nodes kept as couplings, those to vslow to the
         ring supply, all others to VSS) and on f2 by the analog top's tap (ts_lshift); their
         supply carries the extraction's decoupling on vslow (its cap_cmim and wiring) and is fed a
         current on a grid, as MB and R1 feed it: RO2's frequency and mean supply voltage against its
         current. (With a stiff 10 ohm feed in place of C_slow, RO2 ran 0.75 % slower than in the
         loop at the same mean voltage: each edge's charge sags C_slow.) The rings that the
         extraction actually holds on RO2's nodes are never simulated here.
  pair   the extracted ts_core with vfast and vres held by two sources and PG swept: MA's and
         MB's drain currents, each as its source's current less the same at PG = VDD (the ring
         loads on the held nodes draw the same in both).
  r1     the extracted ts_core with PG at VDD, vslow held and vres swept: R1's current, less its
         value at vres = vslow (MB's leakage and the wiring), against vres - vslow.
  amp    ts_amp's offset in its own loop (benches/amp_offset.sp's set-up on the extracted core:
         the ring supplies held by bench sources at 10 ohm; its bias from ts_bias, whose operating
         point lands in the on state), vres - vfast at a DC point, for a
         few common-mode voltages.

Every deck is built on one chip's instance list (Chip, below: the extracted ts_core split into
its part without the rings and its two rings, ts_amp, ts_bias, ts_vmid, ts_lshift, in one order),
so that a mismatch sample draws each device alike in every deck (design review N5). Every
transient uses the run's step (TSTEP, set once a run by set_step: model/bench.py --step, the
benches' 0.1 ns unless given) and the configuration's options (method, reltol) from the header, as
the transistor reference does (design review F3).
"""
import os
import re
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TSTEP = "0.1n"          # the benches' step (F3): never coarsened; one setting of a whole bench run
                        # (model/bench.py --step), which every deck of the run takes through set_step


def set_step(text):
    """Set the transient step of every deck of this run (ngspice's `tran TSTEP` also caps the
    internal step at TSTEP) from text such as '0.05n'. Returns it in seconds."""
    global TSTEP
    try:
        seconds = parse_value(text)
    except ValueError as error:
        raise BlockError(f"step {text}: not a time") from error
    if not 1e-12 <= seconds <= 0.1e-9 * (1 + 1e-9):
        raise BlockError(f"step {text}: not between 1 ps and the benches' 0.1 ns (never coarsened)")
    TSTEP = text
    return seconds


def step_seconds():
    return parse_value(TSTEP)

RO1_NODES = ["f1", "a2", "a3", "a4", "a5"]
RO2_NODES = ["f2", "b2", "b3", "b4", "b5"]


class BlockError(Exception):
    """A block run that failed or wrote something that cannot be read."""


def spiceinit(folder):
    """ngspice's start file for runs in folder: one thread and the kit's compiled device models."""
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{m}.osdi" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, text, timeout=1800):
    """Write folder/name.sp, run ngspice on it there, fail on any error. Returns its log text."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout)
    with open(log_path) as handle:
        log_text = handle.read()
    bad = re.search(r"^(error|.*simulation interrupted|.*no such|.*timestep too small|.*could not)",
                    log_text, re.I | re.M)
    if proc.returncode != 0 or bad:
        raise BlockError(f"{name}: ngspice failed ({bad.group(0) if bad else 'exit ' + str(proc.returncode)}); see {log_path}")
    return log_text


# ---- the extracted netlist -------------------------------------------------------------------

def subckt_lines(netlist_text, name):
    """Lines of .subckt name ... .ends (continuations joined)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    lines = text.splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:i + 1]
    raise BlockError(f"no subcircuit {name} in the netlist")


def ring_devices(core_lines, nodes, supply, count):
    """A ring's extracted transistors (drain, gate, source, bulk all among its five nodes, its
    supply and vss), in the extraction's order, renamed onto the ports vsup vss n1..n5; count
    NMOS and count PMOS or it fails (count None: as many NMOS as PMOS, a whole number of rings of
    five, at least one)."""
    rename = {n: f"n{i + 1}" for i, n in enumerate(nodes)}
    rename.update({supply: "vsup", "vss": "vss"})
    devices = []
    for line in core_lines:
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 6:
            continue
        model = words[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        terminals = words[1:5]
        if all(n in rename for n in terminals) and any(n in nodes for n in terminals):
            devices.append(" ".join([words[0] + "r"] + [rename[n] for n in terminals] + words[5:]))
    nmos = sum(" sg13_lv_nmos " in d for d in devices)
    pmos = sum(" sg13_lv_pmos " in d for d in devices)
    if count is None:
        count = nmos if nmos == pmos and nmos >= 5 and nmos % 5 == 0 else -1
    if nmos != count or pmos != count:
        raise BlockError(f"the ring on {nodes[0]} in the extracted netlist has {nmos} NMOS and {pmos} PMOS, "
                         f"not {count} and {count}")
    return devices


def ring_from_ro1(core_lines):
    """One ring's devices, taken from RO1's extracted devices, renamed onto the ports vsup vss
    n1..n5 (ring_devices)."""
    return ring_devices(core_lines, RO1_NODES, "vfast", 5)


def capacitance_on(core_lines, nodes):
    """C lines of the extracted core that touch any of nodes: [(a, b, farads)], a in nodes."""
    out = []
    for line in core_lines:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise BlockError(f"a capacitor line with no value: {line}")
        a, b = words[1], words[2]
        try:
            value = parse_value(words[3])
        except ValueError as error:
            raise BlockError(f"a capacitor value that is not a number: {line}") from error
        if a in nodes:
            out.append((a, b, value))
        elif b in nodes:
            out.append((b, a, value))
    return out


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def ro2_loads(core_lines):
    """RO2's load as the model holds it: the capacitance of the extraction on RO2's nodes, mapped
    onto the model ring's nodes m1..m5 (couplings between two RO2 nodes stay couplings), msup
    (vslow) and 0 (every other net); and the decoupling of vslow (its kit capacitor, and the
    C lines from vslow to nets other than RO2's, to 0). Returns (spice lines, {node: total F},
    grounded F)."""
    m = {n: f"m{i + 1}" for i, n in enumerate(RO2_NODES)}
    lines, total, grounded = [], {n: 0.0 for n in RO2_NODES}, 0.0
    for k, (a, b, value) in enumerate(capacitance_on(core_lines, RO2_NODES)):
        total[a] += value
        if b in m:
            total[b] += value
            other = m[b]
        elif b == "vslow":
            other = "msup"
        else:
            other = "0"
            if b != "vss":
                grounded += value
        lines.append(f"CL{k} {m[a]} {other} {value:.6g}")
    if min(total.values()) <= 0:
        raise BlockError("the extraction puts no capacitance on one of RO2's nodes")
    for k, (a, b, value) in enumerate(capacitance_on(core_lines, ["vslow"])):
        if b not in m:
            lines.append(f"CS{k} msup 0 {value:.6g}")
    decaps = [line.split() for line in core_lines
              if line.split() and line.split()[0][0].upper() == "X" and " cap_cmim " in f" {line} "
              and "vslow" in line.split()[1:3]]
    if len(decaps) != 1:
        raise BlockError(f"{len(decaps)} kit capacitors on vslow in the extraction, not one (C_slow)")
    words = decaps[0]
    other = words[2] if words[1] == "vslow" else words[1]
    lines.append(f"XCSLOW msup {'0' if other == 'vss' else other} " + " ".join(words[3:]))
    return lines, total, grounded


# ---- deck texts ---------------------------------------------------------------------------------

def preamble(title, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def ring_ic(prefix, nodes, vname):
    """.ic putting a ring's nodes alternately at its supply and 0, as a running ring has them."""
    parts = [f"v({prefix}{n})={{{vname}}}" if i % 2 else f"v({prefix}{n})=0"
             for i, n in enumerate(nodes[:4])]
    return ".ic " + " ".join(parts) + "\n"


RAMP = 1e-9            # a feed current's step between two levels of one ring run (a bench source)


def feed_pwl(levels):
    """The feed of one ring run: a PWL current holding each (t_start, amps) of levels from its
    t_start to the next level's, stepping between them in RAMP."""
    parts = [f"0 {levels[0][1]:.6e}"]
    for (_, prev), (start, amps) in zip(levels[:-1], levels[1:]):
        parts.append(f"{start:.6e} {prev:.6e} {start + RAMP:.6e} {amps:.6e}")
    return "PWL(" + " ".join(parts) + ")"


def ring_control(run, probe, supply, tag):
    """Control lines of one ring run: run = (temp, levels, tstop, volts guess), one transient
    whose feed steps through the levels, written to {tag}.txt (the ring node, then the supply)."""
    temp, _levels, tstop, _volt = run
    out = [".control", "set wr_singlescale", "set wr_vecnames", f"option temp={temp:g}",
           f"save {probe} {supply}", f"tran {TSTEP} {tstop:.4g}", f"wrdata {tag}.txt {probe} {supply}",
           ".endc", ".end", ""]
    return "\n".join(out)


# ---- one chip: the instance list of every block deck ---------------------------------------------
#
# The kit draws mismatch per instance, in the order the deck expands its instances (agauss in
# each device's subcircuit, one seed a sample). A mismatch sample is one chip only if every block
# deck expands the same instances in the same order: each deck writes CHIP_ORDER's instances from
# the first up to the last it uses, in that order, before any instance of its own (loads, the
# model's rings); those it does not use inside that span are written idle (every port on ground)
# in a sample and left out where nothing is drawn. The extracted ts_core is split into its part
# without the rings' transistors (ts_core_base, the rings' inner nodes as ports) and RO1's and
# RO2's transistors (chip_ro1, chip_ro2), so that RO1's run, which needs no more, stops after RO1.
# The order puts what the transient runs need first: RO1's runs use core and ro1; the amplifier's
# ripple run core, amp, bias (ro1 idle); RO2's runs bias, vmid, lshift (core, ro1, amp idle), then
# the model's eight rings where the drawn RO2 stands; the DC runs the whole core (rings included).

CHIP_ORDER = ("core", "ro1", "amp", "bias", "vmid", "lshift", "ro2")
CHIP_CELL = {"core": "ts_core_base", "ro1": "chip_ro1", "amp": "ts_amp", "bias": "ts_bias", "vmid": "ts_vmid",
             "lshift": "ts_lshift", "ro2": "chip_ro2"}
CHIP_NAME = {"core": "XC", "ro1": "XR1", "amp": "XA", "bias": "XB", "vmid": "XV", "lshift": "XLS", "ro2": "XR2"}
CHIP_PORTS = {"core": 8, "ro1": 7, "amp": 7, "bias": 7, "vmid": 7, "lshift": 6, "ro2": 7}
RING_NETS = {"ro1": ["f1", "ca2", "ca3", "ca4", "ca5"],      # the rings' nodes in a deck (the core's
             "ro2": ["f2", "cb2", "cb3", "cb4", "cb5"]}      # f1, a2..a5 and f2, b2..b5)
CORE_PORTS = ["vdd", "0", "pg", "vfast", "vres", "vslow", "f1", "f2"]   # ts_core's, as the decks wire it
RING_PORTS = {"ro1": ["vfast", "0"] + RING_NETS["ro1"], "ro2": ["vslow", "0"] + RING_NETS["ro2"]}


class Chip:
    """The subcircuits of one chip's instance list and the instance lines of each block deck.

    core_lines: the extracted ts_core (subckt_lines). sample: a mismatch sample (idle instances
    written). instances(used) returns the lines of CHIP_ORDER's instances up to the last of used
    ({block: its ports}; for core its eight ports, to which the rings' nodes are added), and holds
    the nodes of a ring that the core carries but the deck does not run (1 Gohm to ground, 0.5 pA
    at 0.5 mV, as off devices hold them)."""

    def __init__(self, core_lines, sample=False):
        self.sample = sample
        ro1 = ring_devices(core_lines, RO1_NODES, "vfast", 5)
        # the drawn RO2's devices, whatever its number of rings: they stand in the chip's list for
        # the order of the draws and in the DC runs; the model's own RO2 is eight of RO1's rings
        # (a constant of the model), so a drawn RO2 of another size shows in the agreement
        ro2 = ring_devices(core_lines, RO2_NODES, "vslow", None)
        ring_names = {d.split()[0][:-1] for d in ro1 + ro2}
        base = []
        for line in core_lines:
            words = line.split()
            if words and words[0] in ring_names:
                continue
            if words and words[0].lower() == ".subckt":
                line = ".subckt ts_core_base " + " ".join(words[2:] + RO1_NODES[1:] + RO2_NODES[1:])
            elif words and words[0].lower() == ".ends":
                line = ".ends ts_core_base"
            base.append(line)
        self.text = "\n".join(base) + "\n"
        for name, devices in (("chip_ro1", ro1), ("chip_ro2", ro2)):
            self.text += f".subckt {name} vsup vss n1 n2 n3 n4 n5\n" + "\n".join(devices) + f"\n.ends {name}\n"

    def instances(self, used):
        unknown = set(used) - set(CHIP_ORDER)
        if unknown or not used:
            raise BlockError(f"no chip instance {sorted(unknown)}")
        last = max(CHIP_ORDER.index(b) for b in used)
        lines = []
        for block in CHIP_ORDER[:last + 1]:
            ports = used.get(block)
            if ports is None and not self.sample:
                continue
            if ports is not None and len(ports) != CHIP_PORTS[block]:
                raise BlockError(f"{block}: {len(ports)} ports, not {CHIP_PORTS[block]}")
            ports = list(ports) if ports is not None else ["0"] * CHIP_PORTS[block]      # idle
            if block == "core":
                ports += (RING_NETS["ro1"][1:] + RING_NETS["ro2"][1:]) if block in used else ["0"] * 8
            lines.append(f"{CHIP_NAME[block]} {' '.join(ports)} {CHIP_CELL[block]}")
        if "core" in used:
            held = [n for ring in ("ro1", "ro2") if ring not in used for n in RING_NETS[ring]]
            lines += [f"RHOLD{k} {n} 0 1e9" for k, n in enumerate(held)]
        return "* the chip's instances (model/blocks.py, Chip)\n" + "\n".join(lines) + "\n"


def ro1_deck(header, netlist, run, tag, chip):
    """RO1 of the extracted ts_core (the chip's core and RO1, RO2's nodes held), PG at VDD, vfast
    fed the run's stepped current."""
    text = preamble("model block run: RO1 of the extracted ts_core, PG at VDD, vfast fed a current", header, netlist)
    text += chip.text
    text += chip.instances({"core": CORE_PORTS, "ro1": RING_PORTS["ro1"]})
    text += f""".param v0={run[3]:.4f}
Vdd vdd 0 {{vdd}}
Rpg vdd pg 1k
If 0 vfast {feed_pwl(run[1])}
Vs vslow 0 0
* the analog top's load on f1
XCF1 f1 0 cap_cmim w=2u l=2u m=1
"""
    text += ring_ic("", RING_NETS["ro1"], "v0").rstrip("\n") + " v(vfast)={v0}\n"
    return text + ring_control(run, "v(f1)", "v(vfast)", tag)


def tap_nodes(netlist_text):
    """The slow nodes of f2's tap (ts_lshift): the node that a coupling capacitor (cap_cmim from
    its input `in`) AC-couples to f2, then the nodes tied to it through a transistor's channel
    (its pseudo-resistor's other end), none of them a port; [] if there is no such capacitor.
    They settle over a microsecond at ss, -20 C: RO2's 8-period mean read +154 ppm after 4
    periods from a start at their operating point, +11 after 24; -39 and -18 after 4 and 8 when
    started as a run at the next current ended (model/ring_settle.py)."""
    lines = subckt_lines(netlist_text, "ts_lshift")
    ports = set(lines[0].split()[2:])
    if "in" not in ports:
        return []
    x = None
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "X" and words[3] == "cap_cmim" and "in" in words[1:3]:
            other = words[2] if words[1] == "in" else words[1]
            x = None if other in ports else other
    if x is None:
        return []
    out = [x]
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0].upper() == "X" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, s_ = words[1], words[3]
            for a, b in ((d, s_), (s_, d)):
                if a == x and b not in ports and b not in out:
                    out.append(b)
    return out


def ro2_deck(header, netlist, ring_devices, load_lines, run, vfast, tag, chip, merged=False, tap=None):
    """RO2 as eight rings of RO1's extracted devices, fed the run's stepped current, after the
    chip's instances up to the tap (its ts_bias, ts_vmid, ts_lshift), where the drawn RO2 stands in
    the chip's order. merged (a run without mismatch): the eight identical rings as one whose
    devices are eight in parallel (m=8), the same circuit in a matrix one eighth the size; a
    mismatch sample keeps eight instances, each with its own draw (tools.md: copies made with m
    share one draw). tap: (nodes, start volts or None for their operating point) of tap_nodes,
    written as further columns."""
    text = preamble("model block run: RO2 as eight rings of RO1's extracted devices, with the extraction's RO2 loads", header, netlist)
    if merged:
        ring_devices = [re.sub(r"\s+m=\S+", "", d) + " m=8" for d in ring_devices]
    text += chip.text
    text += ".subckt model_ring vsup vss n1 n2 n3 n4 n5\n" + "\n".join(ring_devices) + "\n.ends model_ring\n"
    text += f"""* the analog top's tap on f2: ts_lshift on vmid from ts_vmid (biased by ts_bias, ib into a
* bench diode level), whose inputs are held at the loop's vfast = vres; vmid moves f_slow by about
* -0.4 % per 100 mV (RO2 at tt, 27 C), so the tap is not given a guessed vmid
"""
    text += chip.instances({"bias": ["vdd", "0", "en", "ibo", "ibs", "ibv", "ibk"],
                            "vmid": ["vdd", "0", "en", "vfx", "vrx", "ibv", "vmid"],
                            "lshift": ["vdd", "0", "en", "vmid", "m1", "fsl"]})
    text += "".join(f"XM{k} msup 0 m1 m2 m3 m4 m5 model_ring\n" for k in range(1 if merged else 8))
    text += "\n".join(load_lines) + "\n"
    text += f""".param v0={run[3]:.4f}
Vdd vdd 0 {{vdd}}
Is 0 msup {feed_pwl(run[1])}
Ven en 0 {{vdd}}
Vfx vfx 0 {vfast:.4f}
Vrx vrx 0 {vfast:.4f}
Vib ibo 0 0.5
"""
    text += ring_ic("", ["m1", "m2", "m3", "m4", "m5"], "v0").rstrip("\n") + " v(msup)={v0}\n"
    if not tap or not tap[0]:
        return text + ring_control(run, "v(m1)", "v(msup) v(vmid)", tag)
    if tap[1] is not None:
        text += ".ic " + " ".join(f"v(xls.{n})={v:.5f}" for n, v in zip(tap[0], tap[1])) + "\n"
    return text + ring_control(run, "v(m1)", "v(msup) v(vmid) " + " ".join(f"v(xls.{n})" for n in tap[0]), tag)


def core_dc(chip):
    """The chip's instances of a DC run of the core: the whole extracted ts_core, rings included."""
    return chip.instances({"core": CORE_PORTS, "ro1": RING_PORTS["ro1"], "ro2": RING_PORTS["ro2"]})


def pair_deck(header, netlist, temps, vdd, drains, pg_lo, chip):
    text = preamble("model block run: MA and MB of the extracted ts_core, PG swept, drains held", header, netlist)
    text += chip.text + core_dc(chip)
    text += """.param vd=0.7
Vdd vdd 0 {vdd}
Vpg pg 0 {vdd}
Vf vfast 0 {vd}
Vr vres 0 {vd}
.control
set wr_singlescale
set wr_vecnames
"""
    for i, temp in enumerate(temps):
        for j, vd in enumerate(drains):
            text += (f"alterparam vd={vd:.6f}\nreset\noption temp={temp:g}\n"
                     f"dc vpg {pg_lo:.4f} {vdd:.4f} 0.005\n"
                     f"wrdata pair_{i}_{j}.txt i(vf) i(vr)\ndestroy all\n")
    return text + ".endc\n.end\n"


def r1_deck(header, netlist, temps, slows, spans, chip):
    text = preamble("model block run: R1 of the extracted ts_core, PG at VDD, vslow held, vres swept", header, netlist)
    text += chip.text + core_dc(chip)
    text += """.param vs=0.45
Vdd vdd 0 {vdd}
Vpg pg 0 {vdd}
Vf vfast 0 0.7
Vs vslow 0 {vs}
Vr vres 0 {vs}
.control
set wr_singlescale
set wr_vecnames
"""
    for i, temp in enumerate(temps):
        for j, vs in enumerate(slows):
            text += (f"alterparam vs={vs:.6f}\nreset\noption temp={temp:g}\n"
                     f"dc vr {vs:.6f} {vs + spans:.6f} 0.01\n"
                     f"wrdata r1_{i}_{j}.txt i(vr)\ndestroy all\n")
    return text + ".endc\n.end\n"


AMP_BLOCKS = {"amp": ["vda", "0", "vres", "vfast", "pg", "ib", "hold"],     # ts_amp, hold low
              "bias": ["vdd", "0", "en", "ib", "ibs", "ibv", "ibk"]}        # ts_bias as in the macro


def amp_sources(vf_ref, vf_val, vs_ref, vs_val):
    """The bench sources of ts_amp's own loop (amp_offset's set-up): supplies, en, ts_bias's ibv
    into a bench diode level, hold low; vfast and vslow held through 10 ohm by sources of value
    vf_val and vs_val on the nodes vf_ref and vs_ref."""
    return f"""Vdd vdd 0 {{vdd}}
Vda vda 0 {{vdd}}
Ven en 0 {{vdd}}
Vibv ibv 0 0.3
Vhold hold 0 0
Vf vf_s {vf_ref} {vf_val}
Rf vf_s vfast 10
Vs vs_s {vs_ref} {vs_val}
Rs vs_s vslow 10
"""


def amp_loop(core, vf_ref, vf_val, vs_ref, vs_val):
    """ts_amp in its own loop through the core's PG, MB and R1, biased by ts_bias (amp_sources),
    the core the subcircuit `core` with ts_core's ports (model/rectify.py's form, not a chip)."""
    return (amp_sources(vf_ref, vf_val, vs_ref, vs_val) + f"XB {' '.join(AMP_BLOCKS['bias'])} ts_bias\n"
            f"XA {' '.join(AMP_BLOCKS['amp'])} ts_amp\nXc {' '.join(CORE_PORTS)} {core}\n")


def amp_deck(header, netlist, temps, commons, dv, chip):
    text = preamble("model block run: ts_amp's offset in its own loop through MB and R1 (amp_offset's set-up)", header, netlist)
    text += chip.text
    text += chip.instances({"core": CORE_PORTS, "ro1": RING_PORTS["ro1"], "ro2": RING_PORTS["ro2"], **AMP_BLOCKS})
    text += ".param vf0=0.68 vs0=0.45\n"
    text += amp_sources("0", "{vf0}", "0", "{vs0}")
    text += ".control\n"
    for i, temp in enumerate(temps):
        for j, vc in enumerate(commons):
            text += (f"alterparam vf0={vc:.6f}\nalterparam vs0={vc - dv:.6f}\nreset\noption temp={temp:g}\nop\n"
                     f"echo \"amp {i} {j} $&v(vres) $&v(vfast) $&v(pg)\"\ndestroy all\n")
    return text + ".endc\n.end\n"


def harmonics(times, values, n_periods, count):
    """The first `count` harmonics of a ring supply's ripple from one record of n_periods whole
    periods on a uniform grid (values less their mean): [(k, amplitude V, phase deg)] of
    sin(2 pi k f t + phase), f = n_periods / record length."""
    values = np.asarray(values, float)[:-1]          # one end of the closed record
    spectrum = np.fft.rfft(values) / values.size
    out = []
    for k in range(1, count + 1):
        c = spectrum[k * n_periods] if k * n_periods < spectrum.size else 0.0
        # x(t) = sum 2|c| cos(w t + arg c) = 2|c| sin(w t + arg c + 90 deg)
        out.append((k, 2 * abs(c), float(np.degrees(np.angle(c))) + 90.0))
    return out


def sine_chain(name, top, bottom, freq, harmonics_list):
    """Series SIN sources from top to bottom, one a harmonic: a periodic ripple with no
    breakpoints (a PWL of the record put a breakpoint every 0.1 ns and took ten steps in each)."""
    nodes = [top] + [f"{name}_{k}" for k in range(1, len(harmonics_list))] + [bottom]
    return "".join(f"V{name}{k} {nodes[i]} {nodes[i + 1]} SIN(0 {a:.6e} {k * freq:.8e} 0 0 {ph:.4f})\n"
                   for i, (k, a, ph) in enumerate(harmonics_list))


def amp_ripple_deck(header, netlist, chip, temp, vf0, vs0, fast, slow, tstop, tag="ampr"):
    """ts_amp's offset with its inputs carrying the rings' ripple: the amp block's set-up (ts_amp
    through the extracted core's PG, MB and R1, vfast and vslow held through 10 ohm, ts_bias),
    the chip's core without its rings (their nodes held), and each hold carrying the harmonics of the
    ripple of the ring block run that feeds it (fast, slow: (Hz, harmonics); RO1's on vfast,
    RO2's on vslow): the amplifier sees vfast's ripple and, through R1, vres's, as in the loop,
    where a DC point sees neither. A transient written to {tag}.txt (vres, vfast)."""
    text = preamble("model block run: ts_amp's offset with the rings' ripple on its inputs", header, netlist)
    text += chip.text + chip.instances({"core": CORE_PORTS, **AMP_BLOCKS})
    text += amp_sources("vf_r", f"{vf0:.6f}", "vs_r", f"{vs0:.6f}")
    text += sine_chain("fr", "vf_r", "0", *fast) + sine_chain("sr", "vs_r", "0", *slow)
    text += f""".control
set wr_singlescale
set wr_vecnames
option temp={temp:g}
save v(vres) v(vfast)
tran {TSTEP} {tstop:.5g}
wrdata {tag}.txt v(vres) v(vfast)
.endc
.end
"""
    return text
