"""Known-answer tests of ring_tap's figures (benches/post/ring_tap.py)."""
import numpy as np
import pytest

import ring_tap
import waves


def square(freq, duty, t_end=120e-9, high=1.2, phase=0.0, n=120001):
    t = np.linspace(0, t_end, n)
    return t, np.where(((t * freq + phase) % 1) < duty, high, 0.0)


def test_duty_of_a_known_square_wave():
    t, v = square(50e6, 0.3)
    assert ring_tap.duty(t, v, 0.6, 20e-9, 120e-9) == pytest.approx(0.3, abs=2e-3)


def test_inverted_wave_reads_the_other_side():
    t, v = square(50e6, 0.3)
    assert ring_tap.duty(t, 1.2 - v, 0.6, 20e-9, 120e-9) == pytest.approx(0.7, abs=2e-3)


def test_too_few_periods_fail():
    t, v = square(10e6, 0.5)
    with pytest.raises(waves.MeasureError):
        ring_tap.duty(t, v, 0.6, 20e-9, 120e-9)


def test_a_glitch_inside_a_period_fails():
    t, v = square(50e6, 0.5)
    v[(t > 73e-9) & (t < 74e-9)] = 1.2    # one extra pulse in a low half (70 to 80 ns)
    with pytest.raises(waves.MeasureError):
        ring_tap.duty(t, v, 0.6, 20e-9, 120e-9)


def made_wave(f1=200e6, f2=50e6, duty=0.55, vdd=1.2):
    t, f1w = square(f1, 0.5, high=0.68)
    _, f2w = square(f2, 0.5, high=0.45)
    _, fs = square(f2, duty, high=vdd, phase=0.1)
    return {"time": t, "v(f1)": f1w, "v(f2)": f2w, "v(fslow)": fs,
            "v(vmid)": np.full_like(t, 0.66), "v(vfast)": np.full_like(t, 0.68), "v(vslow)": np.full_like(t, 0.45),
            "i(vmf)": np.full_like(t, 4e-6), "i(vmr)": np.full_like(t, 4.4e-6), "i(vms)": np.full_like(t, -1e-6),
            "i(vdv)": np.full_like(t, -7e-6), "i(vdl)": np.where(fs > 0.6, -8e-6, -4e-6)}


def test_figures_of_a_known_run():
    out = ring_tap.figures(made_wave(), 1.2)
    assert out["f1_mhz"] == pytest.approx(200, rel=2e-3)
    assert out["f2_mhz"] == pytest.approx(50, rel=2e-3)
    assert out["fslow_mhz"] == pytest.approx(50, rel=2e-3)
    assert out["duty_pct"] == pytest.approx(55, abs=0.3)
    assert out["vmid_mv"] == pytest.approx(-20, abs=1e-6)
    assert out["vslow_v"] == pytest.approx(0.45)
    assert out["i_ro1_ua"] == pytest.approx(4.0)
    assert out["i_ro2_ua"] == pytest.approx(3.4)      # 4.4 uA through R1, 1 uA of it back into vslow's source
    assert out["i_vmid_ua"] == pytest.approx(7.0)
    assert out["i_ls_ua"] == pytest.approx(6.2, rel=0.01)   # 8 uA for 55 % of the time, 4 uA for 45 %


def test_a_dead_tap_fails():
    wave = made_wave()
    wave["v(fslow)"] = np.zeros_like(wave["time"])
    with pytest.raises(waves.MeasureError):
        ring_tap.figures(wave, 1.2)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        ring_tap.main(["--dir", str(tmp_path), "--vdd", "1.2"])
    (tmp_path / "ring_tap.txt").write_text("time v(f1)\n0 0.1\n")
    with pytest.raises(waves.MeasureError):
        ring_tap.main(["--dir", str(tmp_path), "--vdd", "1.2"])
