"""Known-answer tests of conv's figures (benches/post/conv.py) on made-up waveforms."""
import numpy as np
import pytest

import conv
import waves

VDD = 1.2


def made_run(f2=56e6, dv=0.5e-3, pg=0.62, t_end=5.2e-6, n=280001, ena_edge=3, done=True, i_ua=60.0):
    t = np.linspace(0, t_end, n)
    clk = np.where((t - 5e-9) % 20e-9 < 10e-9, VDD, 0.0) * (t >= 5e-9)
    t_ena = 5e-9 + ena_edge * 20e-9
    en_a = np.where(t >= t_ena + 0.1e-9, VDD, 0.0)
    t_close = 5e-9 + (ena_edge + conv.NSETTLE + conv.NREF) * 20e-9
    done_w = np.where((t > t_close + 0.2e-6) & done, VDD, 0.0)
    f2w = np.where((t * f2) % 1 < 0.5, 0.45, 0.0)
    vfast = np.full_like(t, 0.68)
    return {"time": t, "clk_b": clk, "en_a": en_a, "done": done_w, "v(xana.xo.f2)": f2w,
            "v(xana.xo.vres)": vfast + dv, "v(xana.xo.vfast)": vfast, "v(xana.pg)": np.full_like(t, pg),
            "i(vdda)": np.full_like(t, -i_ua * 1e-6)}


def test_known_conversion():
    out = conv.figures(made_run(), 112, VDD)
    # 56 MHz over 100 cycles of 20 ns: 112 edges
    assert out["edges"] == 112 and out["count_err"] == 0 and out["right_state"] == 1
    assert out["fslow_mhz"] == pytest.approx(56, rel=1e-3)
    assert out["i_conv_ua"] == pytest.approx(60, rel=1e-6)   # sign: current drawn is positive


def test_count_off_by_a_factor_of_two_is_seen():
    assert conv.figures(made_run(), 56, VDD)["count_err"] == 56
    assert conv.figures(made_run(), 224, VDD)["count_err"] == 112


@pytest.mark.parametrize("kwargs", [dict(dv=20e-3), dict(dv=-20e-3), dict(pg=0.05), dict(pg=1.15),
                                    dict(f2=5e6), dict(done=False)])
def test_wrong_state_gives_999(kwargs):
    out = conv.figures(made_run(**kwargs), 112, VDD)
    assert out["count_err"] == 999 and out["right_state"] == 0


def test_dead_ring_gives_999_not_a_crash():
    run = made_run()
    run["v(xana.xo.f2)"] = run["v(xana.xo.f2)"] * 0
    out = conv.figures(run, 0, VDD)
    assert out["count_err"] == 999 and out["edges"] == 0


def test_run_too_short_fails():
    run = made_run(t_end=4.5e-6, n=200001)   # the window would close at 4.57 us
    with pytest.raises(waves.MeasureError):
        conv.figures(run, 112, VDD)


EPRINT = """
**** Results Data ****

Time or Step
c12
c1
c0


0.000000000e+00    0s    0s    0s
8.160451000e-06    1s    0s    1s
**** Messages ****
Transient analysis load calls:              71869
"""


def test_read_count_takes_the_last_row_msb_first(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text(EPRINT)
    assert conv.read_count(path, bits=3) == 5


@pytest.mark.parametrize("text", ["", "**** Results Data ****\n", EPRINT.replace("1s    0s    1s", "1s    Us    1s")])
def test_read_count_garbled_or_unknown_fails(tmp_path, text):
    path = tmp_path / "c.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        conv.read_count(path, bits=3)
