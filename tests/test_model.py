"""The model's own arithmetic (model/bobtherm_model.py, model/bench.py, model/blocks.py): known
answers, worst-case picks in both orders, and garbled block-run files that must fail."""
import math
import re
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import bobtherm_model as bm  # noqa: E402
import periods  # noqa: E402
import waves  # noqa: E402  (benches/post, put on the path by bench)


def test_curve_is_exact_for_a_cubic_and_inverts():
    x = np.linspace(0.4, 0.8, 6)
    y = 3 * x ** 3 - x + 0.2
    c = bm.Curve(x, y, "cubic")
    assert c(0.537) == pytest.approx(3 * 0.537 ** 3 - 0.537 + 0.2, rel=1e-12)
    assert c.inverse(c(0.61)) == pytest.approx(0.61, abs=1e-9)


def test_curve_refuses_outside_its_range_and_too_few_points():
    c = bm.Curve([0.1, 0.2, 0.3, 0.4], [1, 2, 3, 4], "line")
    with pytest.raises(bm.ModelError):
        c(0.45)
    with pytest.raises(bm.ModelError):
        bm.Curve([0.1, 0.2], [1, 2], "short")
    parabola = bm.Curve([0.1, 0.2, 0.3], [0.01, 0.04, 0.09], "x^2")
    assert parabola(0.25) == pytest.approx(0.0625, rel=1e-12)
    with pytest.raises(bm.ModelError):
        bm.Curve([0.1, 0.2, 0.3, 0.4], [1, 2, float("nan"), 4], "nan")


def synthetic_loop(n_ro2=8):
    """Linear blocks with a known solution: RO1 takes 100 uA/V above 0.5 V, RO2 eight rings of
    100 uA/V above 0.42 V, MA = MB = 50 uA/V below PG = 1 V, R1 12.75 kohm, no offset:
    I = 20 uA, vfast 0.7 V, PG 0.6 V, vslow 0.445 V; f_slow = 1 GHz/V x vslow."""
    v = np.linspace(0.60, 0.80, 5)
    ro1 = (100e-6 * (v - 0.5), 1e9 * v, v)                 # fed a current: (amps, hz, volts)
    vs = np.linspace(0.40, 0.50, 5)
    ro2 = (8 * 100e-6 * (vs - 0.42), 1e9 * vs, vs)
    pg = np.linspace(0.2, 1.2, 101)
    drains = [0.65, 0.7, 0.75]
    i_pair = np.array([50e-6 * (1.0 - pg) for _ in drains])
    pair = (pg, drains, i_pair, i_pair)
    dvs = np.linspace(0.0, 0.45, 46)
    slows = [0.4, 0.45, 0.5]
    r1 = (slows, dvs, np.array([dvs / 12750.0 for _ in slows]))
    amp = ([0.65, 0.7, 0.75], [0.0, 0.0, 0.0])
    return bm.Loop(ro1, ro2, pair, r1, amp, n_ro2)


def test_loop_solves_a_known_circuit():
    s = synthetic_loop().solve()
    assert s["vfast"] == pytest.approx(0.7, abs=1e-6)
    assert s["pg"] == pytest.approx(0.6, abs=1e-6)
    assert s["vslow"] == pytest.approx(0.445, abs=1e-6)
    assert s["i_mb"] == pytest.approx(20e-6, rel=1e-5)
    assert s["f_slow"] == pytest.approx(445e6, rel=1e-6)


def test_a_ring_count_other_than_eight_moves_f_slow():
    # seven rings at the same current sit higher on their curve: f_slow rises
    eight, seven = synthetic_loop(8).solve(), synthetic_loop(7).solve()
    assert seven["f_slow"] > eight["f_slow"] * 1.005


def test_offset_moves_the_solution_the_right_way():
    loop = synthetic_loop()
    loop.amp = ([0.65, 0.7, 0.75], [0.002, 0.002, 0.002])   # vres 2 mV above vfast
    s = loop.solve()
    # by hand: vfast + 2 mV - (0.42 + I/800 uA/V) = 12.75 kohm I with I = 100 uA/V (vfast - 0.5)
    # gives -0.4 vfast = -0.282, vfast = 0.705 V
    assert s["vres"] - s["vfast"] == pytest.approx(0.002, abs=1e-9)
    assert s["vfast"] == pytest.approx(0.705, abs=1e-6)


def test_count_and_quantization():
    assert bm.count(45.3e6, 1000, 0.0) == 906
    assert bm.count(45.3e6, 1000, 0.99) == 906
    assert bm.count(45.31e6, 1000, 0.9) == 907
    with pytest.raises(ValueError):
        bm.count(45e6, 1000, 1.0)
    assert bm.quantization_rms(45.0e6, 1000) == pytest.approx(0.0, abs=1e-9)
    assert bm.quantization_rms(45.025e6, 1000) == pytest.approx(0.5, rel=1e-6)
    assert bm.QUANT_RMS_MEAN == pytest.approx(0.408248, rel=1e-5)


def test_worst_picks_the_largest_size_in_both_orders():
    assert bench.worst([0.1, -0.3, 0.2]) == -0.3
    assert bench.worst([0.2, -0.3, 0.1][::-1]) == -0.3
    assert bench.worst([0.4, -0.3]) == 0.4
    assert bench.worst([-0.3, 0.4]) == 0.4


def test_slope_and_trimmed_error_of_a_straight_line_are_exact():
    temps = [-20, 0, 25, 45, 65, 85]
    fs = [40e6 + 0.15e6 * (t - 25) for t in temps]
    assert bench.slope_at(temps, fs, 27) == pytest.approx(0.15e6, rel=1e-9)
    assert bench.slope_at([27, 30], [45e6, 45.6e6], 27) == pytest.approx(0.2e6)
    errs = bench.trimmed_error(temps, fs, [30, 40], k2=0.0)
    assert errs == pytest.approx([0.0, 0.0], abs=1e-9)
    # with K2 the straight line reads off by K2 (T-25)(T-85) at T = 55: -9e-4 x 30 x -30 = +0.81
    assert bench.trimmed_error(temps, fs, [55], k2=-9e-4)[0] == pytest.approx(0.81, rel=1e-6)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_read_sweep_known_and_garbled(tmp_path):
    good = write(tmp_path / "s.txt", " v-sweep  i(vf)  i(vr)\n 0.1 1e-6 2e-6\n 0.2 3e-6 4e-6\n")
    d = bench.read_sweep(good, ["i(vf)", "i(vr)"])
    assert list(d["scale"]) == [0.1, 0.2] and list(d["i(vr)"]) == [2e-6, 4e-6]
    with pytest.raises(waves.MeasureError):
        bench.read_sweep(good, ["i(vx)"])
    with pytest.raises(waves.MeasureError):
        bench.read_sweep(write(tmp_path / "t.txt", " time  i(vf)\n 0 1\n 1 2\n"), ["i(vf)"])
    with pytest.raises(waves.MeasureError):
        bench.read_sweep(write(tmp_path / "g.txt", " v-sweep  i(vf)\n 0.1 abc\n"), ["i(vf)"])
    with pytest.raises(waves.MeasureError):
        bench.read_sweep(tmp_path / "missing.txt", ["i(vf)"])


def ring_file(path, f, amps, periods=12, offset=0.0):
    t = np.arange(0, periods / f, 1e-11)
    v = 0.35 + 0.35 * np.sin(2 * math.pi * f * t + offset)
    i = amps * (1 + 0.5 * np.sin(2 * math.pi * 2 * f * t))      # the supply, its ripple averages out
    with open(path, "w") as handle:
        handle.write(" time v(f1) v(vfast)\n")
        for row in zip(t, v, i):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return path


def test_ring_figures_known_frequency_and_current(tmp_path):
    f, volts = bench.ring_figures(ring_file(tmp_path / "r.txt", 200e6, 0.7), 8, 2e-4, 2)
    assert f == pytest.approx(200e6, rel=1e-4)
    assert volts == pytest.approx(0.7, rel=1e-3)


def test_ring_figures_too_few_edges_or_drifting_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        bench.ring_figures(ring_file(tmp_path / "s.txt", 200e6, 18e-6, periods=6), 8, 2e-4, 2)
    # a ring whose frequency moves by 1 % between the windows is not read
    t = np.arange(0, 14 / 200e6, 1e-11)
    phase = 2 * math.pi * 200e6 * (t + 0.5 * 0.01 * t * t * 200e6 / 14)
    with open(tmp_path / "d.txt", "w") as handle:
        handle.write(" time v(f1) v(vfast)\n")
        for a, b in zip(t, 0.35 + 0.35 * np.sin(phase)):
            handle.write(f"{a:.12e} {b:.12e} 0.7\n")
    with pytest.raises(waves.MeasureError):
        bench.ring_figures(tmp_path / "d.txt", 8, 2e-4, 2)


CORE = """.subckt ts_core vdd vss pg vfast vres vslow f1 f2
X1 a2 f1 vfast vfast sg13_lv_pmos w=2.4u l=0.5u
X2 a2 f1 vss vss sg13_lv_nmos w=1.2u l=0.5u
X3 a3 a2 vfast vfast sg13_lv_pmos w=2.4u l=0.5u
X4 a3 a2 vss vss sg13_lv_nmos w=1.2u l=0.5u
X5 a4 a3 vfast vfast sg13_lv_pmos w=2.4u l=0.5u
X6 a4 a3 vss vss sg13_lv_nmos w=1.2u l=0.5u
X7 a5 a4 vfast vfast sg13_lv_pmos w=2.4u l=0.5u
X8 a5 a4 vss vss sg13_lv_nmos w=1.2u l=0.5u
X9 f1 a5 vfast vfast sg13_lv_pmos w=2.4u l=0.5u
X10 f1 a5 vss vss sg13_lv_nmos w=1.2u l=0.5u
X11 vfast pg vdd vdd sg13_lv_pmos w=8u l=2u
X12 b2 f2 vslow vslow sg13_lv_pmos w=2.4u l=0.5u
Cw0 b2 b3 4e-15
Cw1 f2 vss 10f
Cw2 b4 vslow 2e-15
Cw3 b5 a2 1e-16
Cw4 b3 vss 3e-15
Cw5 b4 vss 3e-15
Cw6 b5 vss 3e-15
X13 vslow vss cap_cmim w=8u l=8u
.ends ts_core
"""


def test_ring_from_ro1_takes_ten_devices_and_no_other():
    lines = blocks.subckt_lines(CORE, "ts_core")
    ring = blocks.ring_from_ro1(lines)
    assert len(ring) == 10
    # renamed onto the ring's ports in the extraction's order (RO1's f1, a2..a5 -> n1..n5); MA (X11,
    # gate on pg) and RO2's device (X12) left out. (The former check that no device named pg or b2
    # after renaming could not fail: renaming leaves no other net.)
    assert ring[0] == "X1r n2 n1 vsup vsup sg13_lv_pmos w=2.4u l=0.5u"
    assert ring[9] == "X10r n1 n5 vss vss sg13_lv_nmos w=1.2u l=0.5u"
    assert not any(d.startswith(("X11r", "X12r")) for d in ring)
    with pytest.raises(blocks.BlockError):
        blocks.ring_from_ro1(blocks.subckt_lines(CORE.replace("X10 f1 a5 vss", "X10 f1 a5 vdd"), "ts_core"))
    with pytest.raises(blocks.BlockError):
        blocks.subckt_lines(CORE, "ts_nothing")


def test_ro2_loads_map_couplings_supply_and_ground():
    lines, total, grounded = blocks.ro2_loads(blocks.subckt_lines(CORE, "ts_core"))
    assert "CL0 m2 m3 4e-15" in lines            # a coupling between two RO2 nodes stays one
    assert any(l.endswith("m4 msup 2e-15") for l in lines)
    assert any(l.startswith("CL") and " m5 0 1e-16" in l for l in lines)
    assert total["b2"] == pytest.approx(4e-15) and total["f2"] == pytest.approx(10e-15)
    assert lines[-1] == "XCSLOW msup 0 cap_cmim w=8u l=8u"   # C_slow, from the extraction
    assert grounded == pytest.approx(1e-16)
    with pytest.raises(blocks.BlockError):
        blocks.ro2_loads(blocks.subckt_lines(CORE.replace("Cw1 f2 vss 10f", "Cw1 f2 vss xyz"), "ts_core"))
    with pytest.raises(blocks.BlockError):       # a node with no capacitance at all
        blocks.ro2_loads(blocks.subckt_lines(CORE.replace("Cw1 f2 vss 10f\n", ""), "ts_core"))


def test_parse_value():
    assert blocks.parse_value("43f") == pytest.approx(43e-15)
    assert blocks.parse_value("1.2e-15") == pytest.approx(1.2e-15)
    with pytest.raises(ValueError):
        blocks.parse_value("abc")


def test_conversion_error_of_a_straight_sensor_is_within_a_count():
    # 0.15 MHz/C through 45 MHz at 27 C: one count at NREF = 1000 is 0.33 C; K2's term reads a
    # straight sensor off by K2 (T-25)(T-85) = +0.104 C at 27 C
    temps = [-20, 0, 25, 27, 45, 65, 85]
    fs = [45e6 + 0.15e6 * (t - 27) for t in temps]
    err = bench.conversion_error(temps, fs, 27.0, 1000, (0.5, 0.5, 0.5))
    assert abs(err - 0.104) < 0.35
    # a late first edge adds one count (+0.33 C) against an early one
    # (at 27.5 C the count is 901.5: 901 or 902)
    lo = bench.conversion_error(temps, fs, 27.5, 1000, (0.5, 0.5, 0.0))
    hi = bench.conversion_error(temps, fs, 27.5, 1000, (0.5, 0.5, 0.999999))
    assert hi - lo == pytest.approx(1 / (0.15e6 * 1000 / 50e6), abs=0.07)
    assert abs(bench.quantized_errors(temps, fs)) > abs(err)


def test_outside_guess_points_at_a_solution_beyond_the_runs():
    loop = synthetic_loop()
    loop.amp = ([0.55, 0.65, 0.75], [-0.06, -0.06, -0.06])   # 60 mV of offset: I falls below the runs
    with pytest.raises(bm.ModelError):
        loop.solve()
    i, vf, vs = loop.outside_guess()
    # by hand: vfast - 60 mV - 0.42 - 0.125 (vfast - 0.5) = 1.275 (vfast - 0.5): vfast = 0.55,
    # I = 5 uA (the runs hold 10 to 30 uA)
    assert i == pytest.approx(5e-6, rel=0.02)
    assert vf == pytest.approx(0.55, abs=0.002)


# ---- means over whole periods (model/periods.py) ---------------------------------------------

def rippling(f=40e6, periods=12.5, step=1e-11):
    """A ring node (a sine at f) and a supply of known mean 0.5 V whose ripple has a part at f
    and one at 5 f, as a five-stage ring's supply has."""
    t = np.arange(0, periods / f, step)
    clock = np.sin(2 * math.pi * f * t)
    v = 0.5 + 0.02 * np.sin(2 * math.pi * f * t + 0.4) + 0.01 * np.sin(2 * math.pi * 5 * f * t)
    return t, clock, v


def test_period_mean_reads_the_known_mean_over_whole_periods():
    t, clock, v = rippling()
    e = periods.edges(t, clock)
    mean, t0, t1, n = periods.period_mean(t, v, e, 0.0, t[-1])
    assert n == 12                               # 12.5 periods run: 12 whole ones read
    assert (t1 - t0) * 40e6 == pytest.approx(12, rel=1e-6)
    assert mean == pytest.approx(0.5, abs=2e-7)


def test_a_half_period_window_is_caught():
    # the same supply over 12.5 periods (the window a fixed span of time gives) reads off by
    # about 0.02 x 2 / (pi x 12.5), 1 mV: more than the 0.3 C row's few 0.1 mV
    t, clock, v = rippling()
    naive = waves.mean(t, v, 0.0, t[-1])
    assert abs(naive - 0.5) > 3e-4
    e = periods.edges(t, clock)
    assert abs(periods.period_mean(t, v, e, 0.0, t[-1])[0] - 0.5) < 1e-6
    # whole_window never takes the half period at either end
    t0, t1, n = periods.whole_window(e, 0.3 / 40e6, 12.4 / 40e6)
    assert n == 11 and t0 >= 0.3 / 40e6 and t1 <= 12.4 / 40e6


def test_exact_mean_interpolates_the_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert periods.exact_mean(t, v, 0.5, 1.5) == pytest.approx(0.75)
    assert periods.exact_mean(t, v, 0.0, 2.0) == pytest.approx(0.5)


def test_period_mean_garbled_inputs_fail():
    t, clock, v = rippling(periods=4.5)
    e = periods.edges(t, clock)
    bad = v.copy()
    bad[100] = float("nan")
    with pytest.raises(waves.MeasureError):
        periods.period_mean(t, bad, e, 0.0, t[-1])            # a value that is not finite
    with pytest.raises(waves.MeasureError):
        periods.period_mean(t[::-1], v, e, 0.0, t[-1])        # time running backwards
    with pytest.raises(waves.MeasureError):
        periods.period_mean(t, v[:-5], e, 0.0, t[-1])         # unequal lengths
    with pytest.raises(waves.MeasureError):
        periods.whole_window(e[::-1], 0.0, t[-1])             # edges not increasing
    with pytest.raises(waves.MeasureError):
        periods.period_mean(t, v, e, 0.0, 0.8 / 40e6)         # not one whole period inside
    with pytest.raises(waves.MeasureError):
        periods.period_mean(t, v, e, 0.0, t[-1], min_periods=5)
    with pytest.raises(waves.MeasureError):
        periods.exact_mean(t, v, -1e-9, t[-1])                # a window outside the run


# ---- the ring runs' stepped feed and the cheaper forms of the ring blocks -------------------

def test_feed_pwl_holds_each_level_and_steps_in_the_ramp():
    text = blocks.feed_pwl([(0.0, 10e-6), (100e-9, 11e-6), (250e-9, 12e-6)])
    assert text.startswith("PWL(0 1.000000e-05 ")
    assert "1.000000e-07 1.000000e-05 1.010000e-07 1.100000e-05" in text
    assert text.endswith("2.500000e-07 1.100000e-05 2.510000e-07 1.200000e-05)")


def test_ring_figures_read_each_level_of_a_stepped_run(tmp_path):
    # two levels, 200 MHz at 0.70 V then 210 MHz at 0.72 V, 20 periods each
    t1 = 20 / 200e6
    t = np.arange(0, t1 + 20 / 210e6, 1e-11)
    phase = np.where(t < t1, 200e6 * t, 20 + 210e6 * (t - t1))
    v = 0.35 + 0.35 * np.sin(2 * math.pi * phase)
    sup = np.where(t < t1, 0.70, 0.72) + 0.01 * np.sin(2 * math.pi * 5 * phase)
    with open(tmp_path / "s.txt", "w") as handle:
        handle.write(" time v(f1) v(vfast)\n")
        for row in zip(t, v, sup):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    f0, v0 = bench.ring_figures(tmp_path / "s.txt", 16, 2e-4, 2, 0.0, t1)
    f1, v1 = bench.ring_figures(tmp_path / "s.txt", 16, 2e-4, 2, t1, t[-1])
    assert f0 == pytest.approx(200e6, rel=1e-5) and v0 == pytest.approx(0.70, abs=1e-5)
    assert f1 == pytest.approx(210e6, rel=1e-5) and v1 == pytest.approx(0.72, abs=1e-5)
    with pytest.raises(waves.MeasureError):            # a level too short for skip + n periods
        bench.ring_figures(tmp_path / "s.txt", 16, 2e-4, 6, t1, t[-1])


RO2_RING = "".join(
    f"X{20 + 2 * k} {o} {i} vslow vslow sg13_lv_pmos w=2.4u l=0.5u\nX{21 + 2 * k} {o} {i} vss vss sg13_lv_nmos w=1.2u l=0.5u\n"
    for k, (o, i) in enumerate([("b2", "f2"), ("b3", "b2"), ("b4", "b3"), ("b5", "b4"), ("f2", "b5")]))


CORE_CHIP = CORE.replace("X12 b2 f2 vslow vslow sg13_lv_pmos w=2.4u l=0.5u\n", "".join(
    RO2_RING.replace("\nX", f"\nX{k}_").replace("X2", f"X{k}_2", 1) for k in range(8)))


def test_chip_splits_the_core_into_base_and_rings():
    chip = blocks.Chip(blocks.subckt_lines(CORE_CHIP, "ts_core"))
    base = chip.text[:chip.text.index(".ends ts_core_base")]
    assert base.startswith(".subckt ts_core_base vdd vss pg vfast vres vslow f1 f2 a2 a3 a4 a5 b2 b3 b4 b5")
    assert base.count("sg13_lv_") == 1 and "X11 vfast pg vdd vdd" in base      # MA alone
    assert base.count("\nC") == 7 and "X13 vslow vss cap_cmim" in base         # every C line, C_slow
    ro1 = chip.text[chip.text.index(".subckt chip_ro1"):chip.text.index(".ends chip_ro1")]
    ro2 = chip.text[chip.text.index(".subckt chip_ro2"):chip.text.index(".ends chip_ro2")]
    assert ro1.count("sg13_lv_") == 10 and "X1r n2 n1 vsup vsup sg13_lv_pmos" in ro1
    assert ro2.count("sg13_lv_") == 80 and "X0_20r n2 n1 vsup vsup sg13_lv_pmos" in ro2
    with pytest.raises(blocks.BlockError):                    # nine of a ring's ten: not a whole ring
        blocks.Chip(blocks.subckt_lines(CORE_CHIP.replace("X10 f1 a5 vss vss", "X10 f1 a5 vdd vss"), "ts_core"))


def test_chip_instances_are_one_list_in_one_order():
    core = blocks.subckt_lines(CORE_CHIP, "ts_core")
    ro1_used = {"core": blocks.CORE_PORTS, "ro1": blocks.RING_PORTS["ro1"]}
    tap_used = {"bias": ["vdd", "0", "en", "ib", "ibs", "ibv", "ibk"], "vmid": ["vdd", "0", "en", "f", "r", "ibv", "vm"],
                "lshift": ["vdd", "0", "en", "vm", "m1", "o"]}
    nominal, sample = blocks.Chip(core), blocks.Chip(core, sample=True)
    # RO1's run: the core and RO1, RO2's nodes held; nothing idle before them in either form
    lines = sample.instances(ro1_used).splitlines()[1:]
    assert lines[0] == "XC vdd 0 pg vfast vres vslow f1 f2 ca2 ca3 ca4 ca5 cb2 cb3 cb4 cb5 ts_core_base"
    assert lines[1] == "XR1 vfast 0 f1 ca2 ca3 ca4 ca5 chip_ro1"
    assert lines[2:] == [f"RHOLD{k} {n} 0 1e9" for k, n in enumerate(["f2", "cb2", "cb3", "cb4", "cb5"])]
    assert nominal.instances(ro1_used) == sample.instances(ro1_used)
    # RO2's run in a sample: core, RO1 and ts_amp idle before the tap, in the chip's order
    names = [l.split()[0] for l in sample.instances(tap_used).splitlines()[1:]]
    assert names == ["XC", "XR1", "XA", "XB", "XV", "XLS"]
    assert "XA 0 0 0 0 0 0 0 ts_amp" in sample.instances(tap_used)
    assert "XC " + "0 " * 16 + "ts_core_base" in sample.instances(tap_used)
    assert [l.split()[0] for l in nominal.instances(tap_used).splitlines()[1:]] == ["XB", "XV", "XLS"]
    # a DC run of the whole core: the rings on the core's nodes, nothing held; idle blocks between
    dc = sample.instances({"core": blocks.CORE_PORTS, **{r: blocks.RING_PORTS[r] for r in ("ro1", "ro2")}})
    assert [l.split()[0] for l in dc.splitlines()[1:]] == ["XC", "XR1", "XA", "XB", "XV", "XLS", "XR2"]
    assert "RHOLD" not in dc
    with pytest.raises(blocks.BlockError):
        sample.instances({"bias": ["vdd", "0"]})              # a block with too few ports
    with pytest.raises(blocks.BlockError):
        sample.instances({"ts_start": ["vdd"]})               # not on the chip's list


def test_ro2_deck_merged_is_one_ring_of_m8_devices():
    core = blocks.subckt_lines(CORE_CHIP, "ts_core")
    ring = blocks.ring_from_ro1(core)
    run = (27, [(0.0, 18e-6), (1e-7, 18.7e-6)], 2e-7, 0.45)
    eight = blocks.ro2_deck("h", "n", ring, ["CL0 m1 0 1f"], run, 0.7, "ro2", blocks.Chip(core, sample=True))
    one = blocks.ro2_deck("h", "n", ring, ["CL0 m1 0 1f"], run, 0.7, "ro2", blocks.Chip(core), merged=True)
    assert eight.count(" m5 model_ring\n") == 8 and one.count(" m5 model_ring\n") == 1
    assert one.count(" m=8") == 10 and " m=8" not in eight
    # the model's rings after the chip's instances, where the drawn RO2 stands in its order
    assert eight.index("XLS vdd 0 en vmid m1 fsl ts_lshift") < eight.index("XM0 msup 0")
    assert eight.index("XA 0 0 0 0 0 0 0 ts_amp") < eight.index("XB vdd 0 en ibo")
    assert "PWL(" in one and "tran 0.1n 2e-07" in one


# ---- the amplifier's ripple run: harmonics of a ring's supply ripple ---------------------------

def test_harmonics_of_a_known_ripple():
    # three periods of 2 mV sin(w t + 30 deg) + 5 mV sin(5 w t - 60 deg) on a uniform grid
    f, n = 40e6, 3
    t = np.linspace(0.0, n / f, 3 * 400 + 1)
    v = 2e-3 * np.sin(2 * math.pi * f * t + math.radians(30)) + 5e-3 * np.sin(2 * math.pi * 5 * f * t - math.radians(60))
    h = blocks.harmonics(t, v, n, 6)
    assert [k for k, _, _ in h] == [1, 2, 3, 4, 5, 6]
    assert h[0][1] == pytest.approx(2e-3, rel=1e-6) and (h[0][2] - 30 + 180) % 360 - 180 == pytest.approx(0, abs=1e-4)
    assert h[4][1] == pytest.approx(5e-3, rel=1e-6) and (h[4][2] + 60 + 180) % 360 - 180 == pytest.approx(0, abs=1e-4)
    assert max(h[1][1], h[2][1], h[3][1], h[5][1]) < 1e-12


def test_sine_chain_runs_from_top_to_bottom_in_series():
    text = blocks.sine_chain("fr", "vf_r", "0", 1e8, [(1, 1e-3, 10.0), (2, 2e-3, 20.0), (3, 3e-3, 30.0)])
    lines = text.splitlines()
    assert lines[0].startswith("Vfr1 vf_r fr_1 SIN(0 1.000000e-03 1.00000000e+08 0 0 10.0000)")
    assert lines[1].startswith("Vfr2 fr_1 fr_2 SIN(0 2.000000e-03 2.00000000e+08")
    assert lines[2].startswith("Vfr3 fr_2 0 SIN(0 3.000000e-03 3.00000000e+08")


def test_ripple_record_is_one_record_less_its_mean(tmp_path):
    path = ring_file(tmp_path / "r.txt", 200e6, 0.7, periods=12)
    t0, t1 = 1 / 200e6, 9 / 200e6
    times, values = bench.ripple_record(path, t0, t1)
    assert times[0] == 0.0 and times[-1] == pytest.approx(t1 - t0)
    assert np.mean(values[:-1]) == pytest.approx(0.0, abs=1e-4 * 0.7)
    assert np.max(values) == pytest.approx(0.35, rel=1e-2)   # the supply's ripple: 0.7 x 0.5


LSHIFT = """.subckt ts_lshift vdd vss en vmid in out
XCC in x cap_cmim w=6.3u l=6.3u m=1
XMN1 a1 x vss vss sg13_lv_nmos w=0.15u l=0.25u
XMTN x vmid vt vss sg13_lv_nmos w=0.15u l=2u
XMTP x vss vt vmid sg13_lv_pmos w=0.3u l=2u
XCVT vt vss cap_cmim w=7u l=7u m=1
.ends
"""


def test_tap_nodes_find_the_coupled_node_and_its_pseudo_resistor():
    assert blocks.tap_nodes(LSHIFT) == ["x", "vt"]
    assert blocks.tap_nodes(LSHIFT.replace("XCC in x", "XCC vdd x")) == []      # no coupling from in
    with pytest.raises(blocks.BlockError):
        blocks.tap_nodes(LSHIFT.replace("ts_lshift", "ts_other"))


def test_ro2_deck_starts_and_writes_the_tap_nodes():
    core = blocks.subckt_lines(CORE_CHIP, "ts_core")
    ring, chip = blocks.ring_from_ro1(core), blocks.Chip(core)
    run = (27, [(0.0, 18e-6)], 1e-7, 0.45)
    text = blocks.ro2_deck("h", "n", ring, [], run, 0.7, "ro2", chip, merged=True, tap=(["x", "vt"], [0.17, 0.34]))
    assert ".ic v(xls.x)=0.17000 v(xls.vt)=0.34000" in text
    assert "wrdata ro2.txt v(m1) v(msup) v(vmid) v(xls.x) v(xls.vt)" in text
    cold = blocks.ro2_deck("h", "n", ring, [], run, 0.7, "ro2", chip, merged=True, tap=(["x", "vt"], None))
    assert ".ic v(xls" not in cold and "v(xls.vt)" in cold


# ---- the second-order transfer: exact codes (design review N6) ---------------------------------

def straight_sensor():
    """f_slow = 45 MHz + 0.2 MHz/C (T - 25): at NREF = 1000 and a 50 MHz reference, 900 counts at
    25 C, 4 counts a degree, every count whole at whole degrees. The trim windows read 7200 and
    9120 (8 x NREF, phase 0.5), trim_gain = 2^9 16 60 8 / 1920 = 2048 exactly, and T_lin = T."""
    temps = [-20, 0, 25, 27, 45, 55, 65, 85]
    return temps, [45e6 + 0.2e6 * (t - 25) for t in temps]


def test_second_order_codes_are_exact():
    # by hand, the controller's steps (trim/transfer.py): at 55 C x = 16 (55 - 25) = 480,
    # t = (480 x (-944 x (480 - 960)) + 2^23) >> 24 = 13, code = 400 + 480 + 13 = 893;
    # at -20 C x = -720, t = floor(-67.56) = -68, code = -388; at 85 and 25 C the K2 term is 0
    temps, fs = straight_sensor()
    half = (0.5, 0.5, 0.5)
    assert bench.conversion_error(temps, fs, 55.0, 1000, half) == 893 / 16 - 55
    assert bench.conversion_error(temps, fs, -20.0, 1000, half) == -388 / 16 + 20
    assert bench.conversion_error(temps, fs, 85.0, 1000, half) == 0.0
    assert bench.conversion_error(temps, fs, 25.0, 1000, half) == 0.0


@pytest.mark.parametrize("factor", [-1, 0, 2])
def test_second_order_codes_catch_a_wrong_k2(monkeypatch, factor):
    # K2 negated, zeroed or doubled moves the codes of the exact case above: it must fail
    temps, fs = straight_sensor()
    monkeypatch.setattr(bench.transfer, "K2Q", factor * bench.transfer.K2Q)
    half = (0.5, 0.5, 0.5)
    assert bench.conversion_error(temps, fs, 55.0, 1000, half) != 893 / 16 - 55
    assert bench.conversion_error(temps, fs, -20.0, 1000, half) != -388 / 16 + 20


def test_trimmed_error_takes_the_transfer_k2():
    # the model's continuous trimmed error with the transfer's own K2 (-9e-4): a straight line
    # reads K2 (T - 25)(T - 85) off, +0.81 C at 55 C and -4.2525 C at -20 C
    temps, fs = straight_sensor()
    assert bench.transfer.K2 == -9.0e-4
    errs = bench.trimmed_error(temps, fs, [55.0, -20.0])
    assert errs == pytest.approx([0.81, -4.2525], abs=1e-9)


# ---- the deck runner stubbed with written waveforms ---------------------------------------------

def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.15e}" for x in row) + "\n")


def ring_run_writer(folder, runs, hz_per_a, volts_of, tap_offset, vt, grid=25e-12):
    """A stand-in for blocks.run_deck on ring runs: writes {tag}.txt as a ring fed the run's
    stepped current would (its node, supply, vmid, the tap's two slow nodes): frequency
    hz_per_a x I, supply volts_of(I) with a ripple at 5 f, the tap's coupled node at the node's
    mean + tap_offset, its second node at vt."""
    def run_deck(_folder, name, _text, timeout=None):
        temp, levels, tstop, _v = runs[name]
        t = np.arange(0.0, tstop, grid)
        amps = np.full(t.size, levels[0][1])
        for (s0, a0), (s1, a1) in zip(levels[:-1], levels[1:]):
            amps = np.where(t >= s1, np.where(t < s1 + blocks.RAMP, a0 + (a1 - a0) * (t - s1) / blocks.RAMP, a1), amps)
        phase = np.concatenate(([0.0], np.cumsum((hz_per_a * amps[1:] + hz_per_a * amps[:-1]) / 2 * np.diff(t))))
        node = 0.35 + 0.35 * np.sin(2 * math.pi * phase)
        supply = volts_of(amps) + 0.01 * np.sin(2 * math.pi * 5 * phase)
        x = 0.35 + tap_offset + 0.002 * np.sin(2 * math.pi * phase)
        write_columns(os.path.join(folder, f"{name}.txt"), ["v(m1)", "v(msup)", "v(vmid)", "v(xls.x)", "v(xls.vt)"],
                      [t, node, supply, np.full(t.size, 0.6), x, np.full(t.size, vt)])
        return ""
    return run_deck


@pytest.mark.parametrize("tap_offset, vt", [(0.05, 0.31), (-0.07, 0.29)])
def test_ring_runs_and_tap_state_from_written_waveforms(tmp_path, monkeypatch, tap_offset, vt):
    runs = {}

    def deck_of(run, tag):
        runs[tag] = run
        return "deck"
    volts_of = lambda a: 0.30 + 8000.0 * a                   # 0.444 V at 18 uA
    monkeypatch.setattr(bench.blocks, "run_deck", ring_run_writer(str(tmp_path), runs, 2.5e12, volts_of, tap_offset, vt))
    currents = [17.28e-6, 18e-6, 18.72e-6]
    amps, hz, volts, records = bench.ring_runs(str(tmp_path), "ro2", deck_of, 27, currents,
                                               lambda a: (0.95 * 2.5e12 * a, 0.44))
    assert amps == currents
    assert hz == pytest.approx([2.5e12 * a for a in currents], rel=2e-6)
    assert volts == pytest.approx([volts_of(a) for a in currents], abs=2e-6)
    # the tap starts the next run at the last level's means: x less f2's mean (0.35), then vt
    state = bench.tap_state(max(records, key=lambda r: r[1]), 2)
    assert state == pytest.approx([tap_offset, vt], abs=1e-6)


class StubChip:
    text = ""

    def instances(self, used):
        return ""


@pytest.mark.parametrize("dv", [0.25e-3, -0.35e-3])
def test_ripple_shift_from_written_waveforms(tmp_path, monkeypatch, dv):
    # the amplifier's reads with ripple (vres - vfast = dv) less its DC offset (-0.1 mV at every
    # common mode): the shift is dv + 0.1 mV, above and below the DC point
    f1, f2 = 200e6, 45e6
    rec1 = ring_file(tmp_path / "r1.txt", f1, 0.70, periods=24)
    rec2 = ring_file(tmp_path / "r2.txt", f2, 0.45, periods=12)
    corner = bench.Corner.__new__(bench.Corner)
    corner.folder, corner.header, corner.netlist, corner.chip = str(tmp_path), "h", "n", StubChip()
    corner.log = lambda msg: None
    corner.records = ([17e-6, 18e-6, 19e-6], [None, (rec1, 2 / f1, 18 / f1), None], [None, (rec2, 1 / f2, 9 / f2), None])

    def run_deck(folder, name, text, timeout=None):
        t = np.arange(0.0, float(re.search(r"tran \S+ (\S+)", text).group(1)), 0.02e-9)
        vfast = 0.70 + 0.004 * np.sin(2 * math.pi * f2 * t)
        write_columns(os.path.join(folder, f"{name}.txt"), ["v(vres)", "v(vfast)"], [t, vfast + dv, vfast])
        return ""
    monkeypatch.setattr(bench.blocks, "run_deck", run_deck)
    amp = ([0.68, 0.70, 0.72], [-0.1e-3] * 3)
    assert corner.ripple_shift(27, 0.70, 0.456, amp) == pytest.approx(dv + 0.1e-3, abs=1e-9)


def test_ripple_shift_reads_that_differ_fail(tmp_path, monkeypatch):
    f2 = 45e6
    rec = ring_file(tmp_path / "r2.txt", f2, 0.45, periods=12)

    def run_deck(folder, name, text, timeout=None):
        t = np.arange(0.0, float(re.search(r"tran \S+ (\S+)", text).group(1)), 0.02e-9)
        drift = 100.0 * t                                 # vres - vfast moving 100 uV a microsecond: 18 uV a read
        write_columns(os.path.join(folder, f"{name}.txt"), ["v(vres)", "v(vfast)"], [t, 0.7 + drift, np.full(t.size, 0.7)])
        return ""
    monkeypatch.setattr(bench.blocks, "run_deck", run_deck)
    fast = bench.ripple_record(rec, 1 / f2, 9 / f2) + (8,)
    with pytest.raises(blocks.BlockError):
        bench.amp_ripple_run(str(tmp_path), "h", "n", StubChip(), 27, 0.7, 0.456, fast, fast)


def reference_point(path, f_slow, f1, drift=0.0, span=2.8e-6, grid=0.02e-9, beat_ppm=300.0):
    """A reference point's wave: f2 at f_slow whose phase is pulled by RO1 at the beat |f1 - 5 f2|
    (beat_ppm of frequency deviation), f1 at f1, the loop's means (vres 0.1 mV below vfast, PG
    0.62 V); drift: a relative frequency ramp over the run."""
    t = np.arange(0.0, span, grid)
    beat = abs(f1 - 5 * f_slow)
    f_inst = f_slow * (1 + drift * t / span + beat_ppm * 1e-6 * np.sin(2 * math.pi * beat * t))
    phase = np.concatenate(([0.0], np.cumsum((f_inst[1:] + f_inst[:-1]) / 2 * np.diff(t))))
    f2w = 0.25 + 0.25 * np.sin(2 * math.pi * phase)
    f1w = 0.35 + 0.35 * np.sin(2 * math.pi * f1 * t)
    ones = np.ones(t.size)
    write_columns(path, ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(xana.xo.vslow)",
                         "v(xana.xo.f1)"], [t, f2w, 0.6999 * ones, 0.7 * ones, 0.62 * ones, 0.456 * ones, f1w])
    return path


def test_reference_reads_over_whole_beat_periods(tmp_path):
    # the beat's 300 ppm of frequency deviation cancels over whole beat periods: the mean
    # frequency to 2 ppm, where a window of 23.4 beat periods would leave a few ppm
    path = reference_point(tmp_path / "p.txt", 45.3e6, 198.5e6)
    lines = []
    f, means = bench.reference_f(str(path), 1.2, lines.append)
    assert f == pytest.approx(45.3e6, rel=2e-6)
    assert means["v(xana.xo.vres)"] - means["v(xana.xo.vfast)"] == pytest.approx(-0.1e-3, abs=1e-9)
    beat_mhz = float(re.search(r"beat \|f1 - 5 f_slow\| (\S+) MHz", lines[0]).group(1))
    assert beat_mhz == pytest.approx(28.0, abs=1e-3)
    read = bench.beat_read(*[waves.read_wrdata(str(path), ["v(xana.xo.f1)", "v(xana.xo.f2)"])[k]
                             for k in ("time", "v(xana.xo.f1)", "v(xana.xo.f2)")])
    a, b = read["window"]
    assert (b - a) * read["beat"] == pytest.approx(2 * read["k"], rel=1e-9) and read["k"] == 10   # 21.8 in f2's edges


def test_reference_still_moving_or_wrong_state_is_not_accepted(tmp_path):
    with pytest.raises(waves.MeasureError):              # 0.3 % over the run: halves 4e-4 apart
        bench.reference_f(str(reference_point(tmp_path / "d.txt", 45.3e6, 198.5e6, drift=3e-3)), 1.2)
    with pytest.raises(waves.MeasureError):              # f2 at 10 MHz: not the correct state
        bench.reference_f(str(reference_point(tmp_path / "s.txt", 10e6, 48e6, span=6e-6, grid=0.05e-9)), 1.2)


@pytest.mark.parametrize("offsets", [(+0.2e6 * 0.02, -0.2e6 * 0.25), (-0.2e6 * 0.02, +0.2e6 * 0.25)])
def test_agreement_from_stubbed_reference_points(tmp_path, offsets):
    # the model 0.02 C above the reference at 27 C and 0.25 C below at 85 C, then the other way
    # round: the worst is the larger size, whatever its sign
    temps, fs = straight_sensor()
    model = {27: 45.4e6, 85: 57e6}
    for t, off in zip((27, 85), offsets):
        reference_point(tmp_path / f"point_t{t}.txt", model[t] - off, 198.5e6)
    refs = {t: bench.reference_f(str(tmp_path / f"point_t{t}.txt"), 1.2)[0] for t in (27, 85)}
    worst, errors = bench.agreement(model, refs, temps, fs)
    assert errors[27] == pytest.approx(offsets[0] / 0.2e6, abs=2e-3)
    assert errors[85] == pytest.approx(offsets[1] / 0.2e6, abs=2e-3)
    assert worst == pytest.approx(0.25, abs=2e-3)
    with pytest.raises(bm.ModelError):
        bench.agreement({27: 45.4e6}, refs, temps, fs)


def test_ring_devices_of_any_whole_number_of_rings():
    # a drawn RO2 of seven rings (the planted fault's core) is read as 35 + 35 devices, so that the
    # model still runs and its agreement shows the difference; unequal or broken rings fail
    nodes = ["f2", "b2", "b3", "b4", "b5"]

    def core(rings, extra_n=0):
        lines = []
        for r in range(rings):
            for k in range(5):
                a, b = nodes[k], nodes[(k + 1) % 5]
                lines.append(f"XN{r}_{k} {b} {a} vss vss sg13_lv_nmos w=1u l=0.13u")
                lines.append(f"XP{r}_{k} {b} {a} vslow vslow sg13_lv_pmos w=2u l=0.13u")
        lines += [f"XE{k} b2 b3 vss vss sg13_lv_nmos w=1u l=0.13u" for k in range(extra_n)]
        return lines

    assert len(blocks.ring_devices(core(7), nodes, "vslow", None)) == 70
    assert len(blocks.ring_devices(core(8), nodes, "vslow", 40)) == 80
    with pytest.raises(blocks.BlockError):
        blocks.ring_devices(core(7), nodes, "vslow", 40)
    with pytest.raises(blocks.BlockError):
        blocks.ring_devices(core(8, extra_n=1), nodes, "vslow", None)
    with pytest.raises(blocks.BlockError):
        blocks.ring_devices(core(0), nodes, "vslow", None)
