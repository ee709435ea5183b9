"""Known-answer tests of the .noise estimate's arithmetic and checks (model/noise.py).

ngspice is not run here: a fake runner writes what the decks would write, so the window integral,
the operating-point check, R1's share and the readers of a missing or garbled output are tested
on numbers whose answer is known."""
import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import noise  # noqa: E402

T_W = noise.window_time(1000, 50e6)       # 20 us


# ---- the window integral ------------------------------------------------------------------------

def white(s0, f_lo=1.0, f_hi=1e9, n=181):
    freq = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    return freq, np.full(n, s0)


def test_the_window_is_nref_reference_cycles():
    assert T_W == pytest.approx(20e-6)
    assert noise.window_time(100, 50e6) == pytest.approx(2e-6)


def test_sinc2_is_one_at_dc_and_nil_at_each_multiple_of_one_over_the_window():
    assert noise.sinc2(0.0, T_W) == pytest.approx(1.0)
    assert noise.sinc2(np.array([1, 2, 7]) / T_W, T_W) == pytest.approx(np.zeros(3), abs=1e-20)
    assert noise.sinc2(0.5 / T_W, T_W) == pytest.approx((2 / math.pi) ** 2)


def test_a_white_frequency_noise_averages_to_s0_over_two_windows():
    """Averaging a white noise of one-sided density S0 over T gives variance S0 / (2 T), so the
    count over T has variance S0 T / 2."""
    s0 = 400.0                                     # Hz^2/Hz
    freq, s = white(s0)
    var = noise.averaged_variance(freq, s, T_W)
    assert var == pytest.approx(s0 / (2 * T_W), rel=2e-3)
    assert math.sqrt(var) * T_W == pytest.approx(math.sqrt(s0 * T_W / 2), rel=1e-3)


def test_a_factor_of_two_in_the_window_is_caught():
    s0 = 400.0
    freq, s = white(s0)
    var = noise.averaged_variance(freq, s, T_W)
    var2 = noise.averaged_variance(freq, s, 2 * T_W)
    assert var2 == pytest.approx(s0 / (4 * T_W), rel=2e-3)
    # the known answer at T_W is far from what a window twice as long (or half) would give
    assert abs(var / (s0 / (2 * T_W)) - 1) < 2e-3
    assert abs(var2 / (s0 / (2 * T_W)) - 1) > 0.4
    assert abs(noise.averaged_variance(freq, s, T_W / 2) / (s0 / (2 * T_W)) - 1) > 0.9


def test_a_noise_far_below_one_over_the_window_passes_whole():
    """A density of 1 from 10 Hz to 501 Hz (a point of the grid; f T_w <= 0.01), nil above: the
    average follows it, variance = the band (the log-log edge to the next point adds about 2)."""
    freq = np.logspace(0, 9, 181)
    edge = freq[54]                                  # 10^(54/20) = 501.2 Hz
    s = np.where(freq <= edge * 1.0001, 1.0, 1e-12)
    var = noise.averaged_variance(freq, s, T_W, f_lo=10.0)
    assert var == pytest.approx(edge - 10.0, rel=0.01)


def test_a_spectrum_that_does_not_cover_the_band_fails():
    freq, s = white(1.0, f_lo=100.0)
    with pytest.raises(noise.NoiseError):
        noise.averaged_variance(freq, s, T_W, f_lo=10.0)


def test_ring_frequency_noise_follows_its_formula():
    kt = noise.K_BOLTZMANN * 300.15
    expected = 16 / 3 * kt / (18e-6 * 0.45) * (0.45 / (4 * kt / noise.Q_ELECTRON)) * 45e6 ** 2
    assert noise.ring_frequency_noise(45e6, 18e-6, 0.45, 27.0) == pytest.approx(expected)
    # four times the power: a quarter of the noise
    assert noise.ring_frequency_noise(45e6, 72e-6, 0.45, 27.0) == pytest.approx(expected / 4)


def test_loop_gain_to_vslow_by_hand():
    # R1 = 13.4k, 1/g2 = 4.08k, 1/g1 = 9.68k: vslow moves by 1 / (g2 * 7.8k)
    assert noise.loop_gain_to_vslow(13.4e3, 1 / 9.68e3, 1 / 4.08e3) == pytest.approx(4.08 / 7.8, rel=1e-6)


# ---- the operating-point check ------------------------------------------------------------------

TR = {"vfast": 0.70, "vres": 0.70, "vslow": 0.456, "pg": 0.621, "i_branch": 18.3e-6}


def test_an_operating_point_within_two_percent_passes():
    op = {k: v * 1.015 for k, v in TR.items()}
    lines, worst, bad = noise.check_op(op, TR)
    assert not bad and worst == pytest.approx(0.015) and len(lines) == 5


def test_an_operating_point_three_percent_off_fails():
    op = dict(TR, vslow=TR["vslow"] * 0.97)
    _, _, bad = noise.check_op(op, TR)
    assert bad == ["vslow"]


# ---- the core without rings ---------------------------------------------------------------------

def core_schematic(rings_ro2=8):
    lines = [".subckt ring5 vsup vss n1 n2 n3 n4 n5", "XM1 n2 n1 vss vss sg13_lv_nmos w=1u l=0.5u",
             ".ends ring5", ".subckt ts_core vdd vss pg vfast vres vslow f1 f2",
             "XMA vfast pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=1",
             "XMB vres pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=1",
             "XRO1 vfast vss f1 a2 a3 a4 a5 ring5"]
    lines += [f"XRO2{k} vslow vss f2 b2 b3 b4 b5 ring5" for k in range(rings_ro2)]
    lines += ["XR1a vres r1a vss rppd w=0.5u l=5u m=1 b=0", "XR1b r1a vslow vss rppd w=0.5u l=5u m=1 b=0",
              "XCF vfast vss cap_cmim w=11.6u l=11.6u m=1", "CW2a f2 vss 43f", ".ends ts_core"]
    return "\n".join(lines) + "\n"


def core_extracted():
    lines = [".subckt ts_core vdd vss pg vfast vres vslow f1 f2",
             "X0 vdd pg vfast vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=2u",
             "X1 vres pg vdd vdd sg13_lv_pmos ad=1p pd=8u as=1p",
             "+ ps=8u w=8u l=2u",
             "X2 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=2u"]
    k = 3
    ro1 = ("vfast", ["f1", "a2", "a3", "a4", "a5"])
    ro2 = ("vslow", ["f2", "b2", "b3", "b4", "b5"])
    for supply, nodes in [ro1] + [ro2] * 8:
        for i in range(5):
            g, d = nodes[i], nodes[(i + 1) % 5]
            lines.append(f"X{k} {d} {g} vss vss sg13_lv_nmos w=1.2u l=0.5u")
            lines.append(f"X{k + 1} {d} {g} {supply} {supply} sg13_lv_pmos w=2.4u l=0.5u")
            k += 2
    lines += ["X900 net_1 vslow vss rppd l=5u w=0.5u", "X901 vres net_1 vss rppd l=5u w=0.5u",
              "Cw0 a2 vfast 1f", "Cw1 net_9 vss 1f", "Rfloat0 net_9 0 1e15", ".ends ts_core"]
    return "\n".join(lines) + "\n"


def test_the_rings_come_out_of_an_extracted_core_and_the_pair_stays():
    text, info = noise.ring_free_core(core_extracted())
    assert info["removed"] == 90
    assert [inst for inst, _ in info["pair"]] == ["X0", "X1"]
    assert info["r1"] == [("X900", "net_1", "vslow"), ("X901", "vres", "net_1")]
    assert info["shunted"] == ["a2", "a3", "a4", "a5", "b2", "b3", "b4", "b5", "f1", "f2"]
    assert ".subckt ts_core_noring vdd vss pg vfast vres vslow f1 f2" in text
    assert "sg13_lv_nmos" not in text and "X2 vdd vdd vdd vdd" in text
    assert "Gshunt_f2 f2 vss f2 vss 1e-09" in text


def test_the_rings_come_out_of_a_schematic_core():
    text, info = noise.ring_free_core(core_schematic())
    assert info["removed"] == 90 and len(info["pair"]) == 2 and "ring5" not in text.split(".subckt")[1]


def test_a_core_with_a_ring_missing_fails():
    with pytest.raises(noise.NoiseError, match="80 ring transistors"):
        noise.ring_free_core(core_schematic(rings_ro2=7))


def test_r1_silent_writes_noiseless_conductances():
    text, _ = noise.ring_free_core(core_extracted(), r1_conductances={"X900": 1 / 2680, "X901": 1 / 2690})
    assert "X900" not in text.replace("GX900_silent", "")
    assert "GX900_silent net_1 vslow net_1 vslow 0.0003731343284" in text
    with pytest.raises(noise.NoiseError, match="no conductance"):
        noise.ring_free_core(core_extracted(), r1_conductances={"X900": 1e-3})


# ---- readers ------------------------------------------------------------------------------------

def write_spectrum(path, freq, dens, header="frequency onoise_spectrum"):
    with open(path, "w") as handle:
        handle.write(f" {header}\n")
        for f, d in zip(freq, dens):
            handle.write(f" {f:.10e} {d:.10e}\n")


def test_a_good_spectrum_reads(tmp_path):
    freq = np.logspace(0, 9, 181)
    write_spectrum(tmp_path / "s.txt", freq, np.full(181, 1e-8))
    f, d = noise.read_spectrum(str(tmp_path / "s.txt"))
    assert f.size == 181 and d[0] == pytest.approx(1e-8)


@pytest.mark.parametrize("mutate", ["missing", "nan", "text", "header", "short", "band", "empty"])
def test_a_missing_or_garbled_spectrum_fails(tmp_path, mutate):
    freq, dens = np.logspace(0, 9, 181), np.full(181, 1e-8)
    path = tmp_path / "s.txt"
    if mutate == "nan":
        dens[40] = np.nan
    if mutate == "band":
        freq = np.logspace(2, 9, 181)
    if mutate == "short":
        freq, dens = freq[:5], dens[:5]
    if mutate != "missing":
        write_spectrum(path, freq, dens, header="frequency inoise_spectrum" if mutate == "header"
                       else "frequency onoise_spectrum")
    if mutate == "text":
        path.write_text(path.read_text().replace("1.0000000000e-08", "garbage", 1))
    if mutate == "empty":
        path.write_text("")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(path))


def write_raw(path, vectors):
    names = list(vectors)
    n = len(next(iter(vectors.values())))
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for i in range(n):
        for k, name in enumerate(names):
            lines.append(f"{i if k == 0 else ''}\t{vectors[name][i]:.10e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_a_truncated_raw_file_fails(tmp_path):
    freq = np.logspace(0, 9, 181)
    write_raw(tmp_path / "r.raw", {"frequency": freq, "onoise_spectrum": np.ones(181)})
    text = (tmp_path / "r.raw").read_text()
    (tmp_path / "r.raw").write_text(text[: len(text) // 2])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(tmp_path / "r.raw"))


def test_contributions_that_do_not_add_up_fail():
    freq = np.logspace(0, 9, 181)
    vectors = {"frequency": freq, "onoise_spectrum": np.full(181, 2.0),
               "onoise_n.xa.xm1.nsg13_lv_nmos": np.ones(181),
               "onoise_n.xa.xm1.nsg13_lv_nmos_flicker": np.ones(181)}
    info = {"pair": [], "r1": []}
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.group_contributions(vectors, info, vectors["onoise_spectrum"])
    vectors["onoise_spectrum"] = np.ones(181)
    groups = noise.group_contributions(vectors, info, vectors["onoise_spectrum"])
    assert groups["amp"] == pytest.approx(np.ones(181)) and not np.any(groups["r1"])


# ---- the whole estimate, with a fake ngspice ----------------------------------------------------

AMP_NV, DFDV, SLOPE = 50e-9, 470e6, 0.137
R_SEG = 2680.0
IB = 1.02e-6


def bias_runner(a, b, extra=""):
    """A stand-in for ngspice on the bias deck: prints the two halves' ib."""
    def run(deck, log_path):
        with open(log_path, "w") as handle:
            handle.write(f"Using SPARSE 1.3 as Direct Linear Solver\nbias_ib_a = {a}\nbias_ib_b = {b}\n{extra}")
        return 0
    return run


def fake_runner(op_scale=1.0, write_noise=True, r1_density=None):
    """A stand-in for ngspice: prints the operating point (TR, scaled) and writes white spectra,
    the amplifier's AMP_NV plus, in the deck with R1 noisy, r1_density."""
    def run(deck, log_path):
        text = open(deck).read()
        folder = os.path.dirname(deck)
        if os.path.basename(deck) == "bias.sp":
            return bias_runner(IB, IB)(deck, log_path)
        silent = "r1silent" in os.path.basename(deck)
        n_seg = len(re.findall(r"^let op_r1seg_", text, re.MULTILINE))
        i_op = TR["i_branch"] * op_scale
        log = ["Using SPARSE 1.3 as Direct Linear Solver"]
        log += [f"op_{k} = {TR[k] * op_scale:.10g}" for k in ("vfast", "vres", "vslow", "pg")]
        log += [f"op_i_r1 = {i_op:.10g}", f"op_i_ro1 = {i_op:.10g}"]
        log += [f"op_r1seg_{k} = {(-1) ** k * i_op * R_SEG:.10g}" for k in range(n_seg)]
        if write_noise:
            freq = np.logspace(0, 9, 181)
            r1 = 0.0 if silent else r1_density
            total = np.sqrt(AMP_NV ** 2 + r1 ** 2) * np.ones(181)
            spectrum = re.search(r"^wrdata (\S+) onoise_spectrum", text, re.MULTILINE).group(1)
            write_spectrum(os.path.join(folder, spectrum), freq, total)
            raw = re.search(r"^write (\S+)", text, re.MULTILINE)
            if raw:
                write_raw(os.path.join(folder, raw.group(1)), {
                    "frequency": freq, "onoise_spectrum": total,
                    "onoise_n.xa.xm3.nsg13_lv_pmos": np.full(181, AMP_NV),
                    "onoise_n.xa.xm3.nsg13_lv_pmos_flicker": np.full(181, AMP_NV),
                    "onoise_n.xc.x900.nr1": np.full(181, r1),
                    "onoise_n.xc.x900.nr1_body thermal noise": np.full(181, r1)})
            log.append("noise_written = 1")
        with open(log_path, "w") as handle:
            handle.write("\n".join(log) + "\n")
        return 0
    return run


def r1_thermal_on_vslow():
    r1 = 2 * R_SEG
    kt = noise.K_BOLTZMANN * 300.15
    return noise.loop_gain_to_vslow(r1, 103e-6, 245e-6) * math.sqrt(4 * kt * r1)


def estimate(tmp_path, runner, **kw):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_extracted())
    args = dict(vfast=TR["vfast"], vres=TR["vres"], vslow=TR["vslow"], pg=TR["pg"],
                i_branch=TR["i_branch"], g_ro1=103e-6, g_ro2=245e-6, dfdv_ro2=DFDV, f_slow=45e6,
                slope_mhz_per_c=SLOPE, ib=IB, out=lambda line: None)
    args.update(kw)
    return noise.noise_estimate(str(tmp_path / "run"), str(header), str(netlist), runner=runner, **args)


def test_the_estimate_of_a_known_white_loop_noise(tmp_path):
    r1n = r1_thermal_on_vslow()
    fig = estimate(tmp_path, fake_runner(r1_density=r1n))
    s_f = DFDV ** 2 * (AMP_NV ** 2 + r1n ** 2)
    sigma_f = math.sqrt(s_f / (2 * T_W))
    assert fig["count_noise_loop_rms"] == pytest.approx(sigma_f * T_W, rel=3e-3)
    assert fig["noise_loop_c_rms"] == pytest.approx(sigma_f / (SLOPE * 1e6), rel=3e-3)
    share = r1n ** 2 / (AMP_NV ** 2 + r1n ** 2)
    assert fig["r1_noise_share"] == pytest.approx(share, rel=1e-3)
    assert fig["r1_noise_share_devices"] == pytest.approx(share, rel=1e-3)
    assert fig["amp_noise_share"] == pytest.approx(1 - share, rel=1e-3)
    assert fig["rppd_noise_seen"] == 1
    assert fig["r1_kohm"] == pytest.approx(2 * R_SEG / 1e3)
    ring = noise.ring_frequency_noise(45e6, TR["i_branch"], TR["vslow"], 27.0)
    assert fig["count_noise_ring_rms"] == pytest.approx(math.sqrt(ring * T_W / 2), rel=1e-9)
    count_ring = math.sqrt(ring * T_W / 2)
    assert fig["count_noise_rms"] == pytest.approx(math.hypot(sigma_f * T_W, count_ring), rel=3e-3)
    lsb = 1 / (SLOPE * 1e6 * T_W)
    # one quantization: a count at a random phase, variance frac (1 - frac), 1/6 LSB^2 on average
    assert fig["quant_c_rms"] == pytest.approx(lsb / math.sqrt(6))
    assert fig["resolution_c_rms"] == pytest.approx(math.hypot(lsb / math.sqrt(6), fig["noise_c_rms"]))
    assert fig["resolution_c_rms_worst"] == pytest.approx(math.hypot(lsb / 2, fig["noise_c_rms"]))
    # the trim windows (8 T_w): a white frequency noise gives count variance S_f T / 2, 8 times
    assert fig["count_noise_trim_rms"] == pytest.approx(fig["count_noise_rms"] * math.sqrt(8), rel=3e-3)
    assert fig["ib_ua"] == pytest.approx(IB * 1e6)


def test_the_estimate_at_nref_2000_halves_the_frequency_variance(tmp_path):
    r1n = r1_thermal_on_vslow()
    a = estimate(tmp_path, fake_runner(r1_density=r1n))
    b = estimate(tmp_path, fake_runner(r1_density=r1n), nref=2000)
    assert b["noise_loop_c_rms"] == pytest.approx(a["noise_loop_c_rms"] / math.sqrt(2), rel=3e-3)
    assert b["count_noise_loop_rms"] == pytest.approx(a["count_noise_loop_rms"] * math.sqrt(2), rel=3e-3)


def test_an_operating_point_off_the_transient_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="more than 2 %"):
        estimate(tmp_path, fake_runner(op_scale=1.03, r1_density=r1_thermal_on_vslow()))


def test_a_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        estimate(tmp_path, fake_runner(write_noise=False, r1_density=r1_thermal_on_vslow()))


def test_a_silent_rppd_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="rppd made no noise"):
        estimate(tmp_path, fake_runner(r1_density=0.0))


def test_an_ngspice_error_line_fails(tmp_path):
    def run(deck, log_path):
        fake_runner(r1_density=r1_thermal_on_vslow())(deck, log_path)
        with open(log_path, "a") as handle:
            handle.write("Error: no such vector onoise_spectrum\n")
        return 0
    with pytest.raises(noise.NoiseError, match="failed"):
        estimate(tmp_path, run)


# ---- ts_amp's bias from ts_bias -----------------------------------------------------------------

def header_and_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_extracted())
    return str(header), str(netlist)


def test_the_bias_is_the_mean_of_the_two_halves_and_the_deck_is_the_macros(tmp_path):
    header, netlist = header_and_netlist(tmp_path)
    ib = noise.bias_current(str(tmp_path / "b"), header, netlist, vfast=0.7009, vres=0.7008, pg=0.6216,
                            runner=bias_runner(1.0010e-6, 1.0000e-6))
    assert ib == pytest.approx(1.0005e-6, rel=1e-9)
    deck = (tmp_path / "b" / "bias.sp").read_text()
    # ts_bias's ib output through the meter into ts_amp's ib pin; inputs at vres (+) and vfast (-)
    assert "XB vdd 0 en ibo ibs ibv ibk ts_bias" in deck and "Vmib ibo iba 0" in deck
    assert "XA vdd 0 inp inn out iba hold ts_amp" in deck
    assert "Vinp inp 0 0.700800" in deck and "Vinn inn 0 0.700900" in deck
    assert "option temp=27" in deck and "as=" in deck.split("XDS", 1)[1].splitlines()[0]


@pytest.mark.parametrize("a, b, why", [(1.0e-6, 1.0015e-6, "not settled"), (-1.0e-6, -1.0e-6, "positive"),
                                       (0.0, 0.0, "positive"), (1.0e-6, -1.0e-6, "positive")])
def test_a_bias_that_is_unsettled_or_of_the_wrong_sign_fails(tmp_path, a, b, why):
    header, netlist = header_and_netlist(tmp_path)
    with pytest.raises(noise.NoiseError, match=why):
        noise.bias_current(str(tmp_path / "b"), header, netlist, vfast=0.7, vres=0.7, pg=0.62,
                           runner=bias_runner(a, b))


@pytest.mark.parametrize("a, extra", [("garbage", ""), ("nan", ""), ("1e-6", "Error: no such vector\n")])
def test_a_garbled_bias_log_fails(tmp_path, a, extra):
    header, netlist = header_and_netlist(tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.bias_current(str(tmp_path / "b"), header, netlist, vfast=0.7, vres=0.7, pg=0.62,
                           runner=bias_runner(a, 1e-6, extra))


def test_a_bias_log_without_its_figure_fails(tmp_path):
    header, netlist = header_and_netlist(tmp_path)

    def run(deck, log_path):
        with open(log_path, "w") as handle:
            handle.write("Using SPARSE 1.3 as Direct Linear Solver\nbias_ib_a = 1e-6\n")
        return 0
    with pytest.raises(noise.NoiseError, match="bias_ib_b"):
        noise.bias_current(str(tmp_path / "b"), header, netlist, vfast=0.7, vres=0.7, pg=0.62, runner=run)


# ---- the resolution about the model's state -----------------------------------------------------

class Loop:
    """The model's ring curves, written: RO1's supply v1(I) = 0.5 + a1 I^2 and RO2's v2(I) =
    0.3 + a2 I^2 (dV/dI = 2 a I, which a central difference gives exactly), RO2's frequency
    f2(I) = c I^2 (df/dV = c / a2 at every current)."""
    A1, A2, C = 2.7e8, 1.1e8, 5.2e16       # about 103 and 245 uS, 473 MHz/V at 18 uA (tt)

    def v1(self, i):
        return 0.5 + self.A1 * i * i

    def v2(self, i):
        return 0.3 + self.A2 * i * i

    def f2(self, i):
        return self.C * i * i


# the model's state, every value unequal to its neighbour: MA's current is not MB's, vres not vfast
STATE = {"vfast": 0.7012, "vres": 0.7004, "vslow": 0.4561, "pg": 0.6214, "i_ma": 18.0e-6,
         "i_mb": 18.6e-6, "f_slow": 45.3e6}


def state_runner(state, ib=IB, op_scale=1.0, r1_density=None):
    """ngspice's stand-in for the resolution: the bias deck prints ib; the noise decks print the
    state's operating point (scaled) and white spectra, as fake_runner."""
    if r1_density is None:
        g1, g2, _ = noise.ring_slopes(Loop(), state["i_ma"], state["i_mb"])
        r1 = 2 * R_SEG
        r1_density = noise.loop_gain_to_vslow(r1, g1, g2) * math.sqrt(4 * noise.K_BOLTZMANN * 300.15 * r1)

    def run(deck, log_path):
        if os.path.basename(deck) == "bias.sp":
            return bias_runner(ib, ib)(deck, log_path)
        saved = dict(TR)
        TR.update({"vfast": state["vfast"], "vres": state["vres"], "vslow": state["vslow"],
                   "pg": state["pg"], "i_branch": state["i_mb"]})
        try:
            return fake_runner(op_scale=op_scale, r1_density=r1_density)(deck, log_path)
        finally:
            TR.clear()
            TR.update(saved)
    return run


def resolve(tmp_path, state=STATE, loop=None, slope=SLOPE * 1e6, runner=None):
    header, netlist = header_and_netlist(tmp_path)
    return noise.resolution(str(tmp_path / "res"), header, netlist, state, loop or Loop(), slope,
                            runner=runner or state_runner(state), out=lambda line: None)


def test_the_rings_slopes_are_taken_at_each_rings_own_current_both_ways():
    loop = Loop()
    g1, g2, dfdv = noise.ring_slopes(loop, 18.0e-6, 18.6e-6)
    assert g1 == pytest.approx(1 / (2 * Loop.A1 * 18.0e-6), rel=1e-9)
    assert g2 == pytest.approx(1 / (2 * Loop.A2 * 18.6e-6), rel=1e-9)
    assert dfdv == pytest.approx(Loop.C / Loop.A2, rel=1e-9)
    h1, h2, _ = noise.ring_slopes(loop, 18.6e-6, 18.0e-6)     # the currents swapped
    assert h1 == pytest.approx(1 / (2 * Loop.A1 * 18.6e-6), rel=1e-9) and abs(h1 / g1 - 1) > 0.03
    assert h2 == pytest.approx(1 / (2 * Loop.A2 * 18.0e-6), rel=1e-9) and abs(h2 / g2 - 1) > 0.03


def deck_loads(text):
    """(I0 of RO1's load, I0 of RO2's load, ib) from a noise deck: I = I_k + g V0 at V0."""
    g1 = float(re.search(r"^G1 l1 0 l1 0 (\S+)", text, re.M).group(1))
    i1 = float(re.search(r"^I1 l1 0 (\S+)", text, re.M).group(1))
    g2 = float(re.search(r"^G2 l2 0 l2 0 (\S+)", text, re.M).group(1))
    i2 = float(re.search(r"^I2 l2 0 (\S+)", text, re.M).group(1))
    ib = float(re.search(r"^Iib vdd ib (\S+)", text, re.M).group(1))
    return i1 + g1 * STATE["vfast"], i2 + g2 * STATE["vslow"], g1, g2, ib


def test_the_resolution_is_taken_about_the_models_state_and_ts_bias_current(tmp_path):
    fig = resolve(tmp_path)
    text = (tmp_path / "res" / "noise_all.sp").read_text()
    i_ro1, i_ro2, g1, g2, ib = deck_loads(text)
    # MA's current into RO1's load, MB's into RO2's: unequal, and not swapped
    assert i_ro1 == pytest.approx(STATE["i_ma"], rel=1e-7) and i_ro2 == pytest.approx(STATE["i_mb"], rel=1e-7)
    assert g1 == pytest.approx(1 / (2 * Loop.A1 * STATE["i_ma"]), rel=1e-8)
    assert g2 == pytest.approx(1 / (2 * Loop.A2 * STATE["i_mb"]), rel=1e-8)
    # ib is what the bias run printed, not a typed 1 uA
    assert ib == pytest.approx(IB) and fig["ib_ua"] == pytest.approx(IB * 1e6)
    bias = (tmp_path / "res" / "bias" / "bias.sp").read_text()
    assert f"Vinp inp 0 {STATE['vres']:.6f}" in bias and f"Vinn inn 0 {STATE['vfast']:.6f}" in bias
    assert f"Vout out 0 {STATE['pg']:.6f}" in bias


def test_the_resolutions_arithmetic_catches_a_factor_of_two(tmp_path):
    fig = resolve(tmp_path)
    dfdv = Loop.C / Loop.A2
    g1, g2, _ = noise.ring_slopes(Loop(), STATE["i_ma"], STATE["i_mb"])
    r1n = noise.loop_gain_to_vslow(2 * R_SEG, g1, g2) * math.sqrt(4 * noise.K_BOLTZMANN * 300.15 * 2 * R_SEG)
    s_f = dfdv ** 2 * (AMP_NV ** 2 + r1n ** 2)
    ring = noise.ring_frequency_noise(STATE["f_slow"], STATE["i_mb"], STATE["vslow"], 27.0)
    noise_c = math.sqrt(s_f / (2 * T_W) + ring / (2 * T_W)) / (SLOPE * 1e6)
    lsb = 1 / (SLOPE * 1e6 * T_W)
    expected = math.hypot(lsb / math.sqrt(6), noise_c)
    assert fig["noise_c_rms"] == pytest.approx(noise_c, rel=3e-3)
    assert fig["resolution_c_rms"] == pytest.approx(expected, rel=3e-3)
    # what a factor of two (or LSB / sqrt(12), sqrt 2 of the quantization) would give is far off
    for wrong in (math.hypot(lsb / math.sqrt(12), noise_c), math.hypot(lsb / math.sqrt(6), 2 * noise_c),
                  math.hypot(2 * lsb / math.sqrt(6), noise_c)):
        assert abs(fig["resolution_c_rms"] / wrong - 1) > 0.05
    # twice the slope: half the LSB and half the noise in C
    fig2 = resolve(tmp_path, slope=2 * SLOPE * 1e6)
    assert fig2["resolution_c_rms"] == pytest.approx(expected / 2, rel=3e-3)


def test_a_falling_ring_curve_or_slope_fails(tmp_path):
    class Falling(Loop):
        def f2(self, i):
            return 60e6 - self.C * i * i
    with pytest.raises(noise.NoiseError, match="rise with its supply"):
        resolve(tmp_path, loop=Falling())
    with pytest.raises(noise.NoiseError, match="rise with temperature"):
        resolve(tmp_path, slope=-SLOPE * 1e6)


@pytest.mark.parametrize("key, value", [("vslow", None), ("i_mb", float("nan")), ("pg", -0.6), ("f_slow", "45e6")])
def test_a_missing_or_garbled_state_fails(tmp_path, key, value):
    state = dict(STATE)
    if value is None:
        del state[key]
    else:
        state[key] = value
    with pytest.raises(noise.NoiseError, match=key):
        resolve(tmp_path, state=state, runner=state_runner(STATE))


def test_a_noise_deck_off_the_models_state_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="more than 2 %"):
        resolve(tmp_path, runner=state_runner(STATE, op_scale=1.03))


# ---- one conversion with the count noise --------------------------------------------------------

def straight(t):
    """f_slow of a straight sensor: 45 MHz at 27 C, 0.137 MHz/C."""
    return 45.0e6 + 0.137e6 * (t - 27.0)


def test_a_noiseless_conversion_is_the_benchs_own(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
    import bench  # noqa: E402
    temps = [-20, 0, 25, 27, 45, 85]
    fs = [straight(t) for t in temps]
    f_at = bench.bm.Curve(temps, fs, "f")
    for phases in ((0.5, 0.5, 0.5), (0.1, 0.9, 0.3), (0.0, 0.999, 0.7)):
        assert noise.conversion_error(f_at, 27.0, 1000, phases) == bench.conversion_error(temps, fs, 27.0, 1000, phases)


def test_the_count_noise_moves_the_code_by_its_counts_with_its_sign():
    phases = (0.5, 0.5, 0.5)
    base = noise.conversion_error(straight, 27.0, 1000, phases)
    lsb = 1 / (0.137e6 * T_W)                      # 0.365 C a count
    up = noise.conversion_error(straight, 27.0, 1000, phases, (0.0, 0.0, 3.0))
    down = noise.conversion_error(straight, 27.0, 1000, phases, (0.0, 0.0, -3.0))
    assert up - base == pytest.approx(3 * lsb, abs=0.1) and base - down == pytest.approx(3 * lsb, abs=0.1)
    # a trim count read high by 24 of its counts (8 x 1000 window: 3 of the conversion's): at 85 C
    # the span 25..85 C (164.4 counts) looks 3 counts wider, so 75 C reads 50 / 60 of 3 LSB low
    # (a flipped sign would read high); at 25 C the offset moves 3 counts up and the span 3
    # narrower, so 27 C reads 3 LSB (58 / 60 of it, through the gain) low
    span = 60 * 0.137e6 * T_W
    base75 = noise.conversion_error(straight, 75.0, 1000, phases)
    hi85 = noise.conversion_error(straight, 75.0, 1000, phases, (0.0, 24.0, 0.0))
    hi25 = noise.conversion_error(straight, 27.0, 1000, phases, (24.0, 0.0, 0.0))
    assert hi85 - base75 == pytest.approx(-60 * (50 / 60 * span) * (1 / span - 1 / (span + 3)), abs=0.1)
    assert hi85 - base75 < -0.6
    assert hi25 - base == pytest.approx(-3 * lsb * 58 / 60, abs=0.1)


def test_the_count_noise_draws_are_the_sigmas_times_the_rngs_normals():
    class Rng:
        def standard_normal(self, n):
            return np.array([1.0, -2.0, 0.5])[:n]
    figs = {"count_noise_trim_rms": 0.8, "count_noise_rms": 0.3}
    assert noise.count_noise_draws(figs, Rng()) == pytest.approx((0.8, -1.6, 0.15))
    a = noise.count_noise_draws(figs, np.random.default_rng(7))
    assert a == noise.count_noise_draws(figs, np.random.default_rng(7))


def test_the_decks_run_at_the_states_temperature_not_the_headers(tmp_path):
    """A corner's header holds its own .temp (ff: 85 C); the resolution at 27 C sets 27 C in the
    .noise decks and the bias deck, and kT is taken at 27 C."""
    header, netlist = header_and_netlist(tmp_path)
    with open(header, "w") as handle:
        handle.write(".temp 85\n.param vdd=1.32\n")
    noise.resolution(str(tmp_path / "res"), header, netlist, STATE, Loop(), SLOPE * 1e6,
                     runner=state_runner(STATE), out=lambda line: None)
    for deck in ("noise_all.sp", "noise_r1silent.sp", os.path.join("bias", "bias.sp")):
        text = (tmp_path / "res" / deck).read_text()
        assert "option temp=27\n" in text and "option temp=85" not in text
