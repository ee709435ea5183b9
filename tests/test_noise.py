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


def fake_runner(op_scale=1.0, write_noise=True, r1_density=None):
    """A stand-in for ngspice: prints the operating point (TR, scaled) and writes white spectra,
    the amplifier's AMP_NV plus, in the deck with R1 noisy, r1_density."""
    def run(deck, log_path):
        text = open(deck).read()
        folder = os.path.dirname(deck)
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
                slope_mhz_per_c=SLOPE, out=lambda line: None)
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
    assert fig["quant_c_rms"] == pytest.approx(lsb / math.sqrt(12))
    assert fig["resolution_c_rms"] == pytest.approx(math.hypot(lsb / math.sqrt(12), fig["noise_c_rms"]))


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
