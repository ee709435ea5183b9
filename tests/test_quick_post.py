"""Known-answer tests of quick's figures (benches/post/quick.py) on made-up waveforms."""
import numpy as np
import pytest

import quick
import waves

VDD = 1.2


def made_run(f2=56e6, fs=None, dv=0.5e-3, pg=0.62, fs_low=0.0, fs_high=VDD):
    t = np.linspace(0, 2.1e-6, 210001)
    f2w = np.where((t * f2) % 1 < 0.5, 0.45, 0.0)
    fs = f2 if fs is None else fs
    fsw = np.where(((t + 0.3e-9) * fs) % 1 < 0.5, fs_high, fs_low) if fs > 0 else np.zeros_like(t)
    vf = np.full_like(t, 0.68)
    return {"time": t, "v(xana.xo.f2)": f2w, "v(xana.xo.vres)": vf + dv, "v(xana.xo.vfast)": vf,
            "v(xana.pg)": np.full_like(t, pg), "v(fslow_b)": fsw}


def test_known_answer():
    out = quick.figures(made_run(), VDD)
    assert out["ok"] == 1
    assert out["f2_mhz"] == pytest.approx(56, rel=1e-3) and out["fslow_mhz"] == pytest.approx(56, rel=1e-3)
    assert out["f2_edges"] == 28 and abs(out["fslow_edges"] - 28) <= 1


def test_output_at_half_the_rate_fails_in_either_order():
    # a divide-by-two at the output, and an output twice as fast as RO2's node
    assert quick.figures(made_run(fs=28e6), VDD)["ok"] == 0
    assert quick.figures(made_run(f2=28e6, fs=56e6), VDD)["ok"] == 0


def test_dead_output_fails():
    out = quick.figures(made_run(fs=0), VDD)
    assert out["ok"] == 0 and out["fslow_mhz"] == 0


def test_output_not_reaching_a_rail_fails():
    assert quick.figures(made_run(fs_low=0.3), VDD)["ok"] == 0
    assert quick.figures(made_run(fs_high=0.9), VDD)["ok"] == 0


def test_wrong_loop_state_fails():
    assert quick.figures(made_run(dv=20e-3), VDD)["ok"] == 0     # vres not held at vfast
    assert quick.figures(made_run(pg=0.05), VDD)["ok"] == 0      # runaway: PG near VSS


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "quick_wave.txt"
    path.write_text("time v(xana.xo.f2)\n0 0.1\n1e-9 abc\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(path), quick.NAMES)
