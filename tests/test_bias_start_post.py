"""Known-answer tests of bias_start's figures (benches/post/bias_start.py)."""
import math

import numpy as np
import pytest

import bias_start
import waves

EDGE = bias_start.EDGE


def rc_start(i_final, tau, t_end=2.5e-6, delay=0.0):
    """ib of a reference that starts delay after the edge and settles with time constant tau."""
    t = np.linspace(0, t_end, 25001)
    x = np.clip(t - EDGE - delay, 0, None)
    return t, np.where(t > EDGE + delay, i_final * (1 - np.exp(-x / tau)), 0.0)


def test_start_time_of_a_known_exponential():
    t, ib = rc_start(1e-6, 50e-9)
    t_start, started, final = bias_start.figures(t, ib)
    assert started == 1
    assert final == pytest.approx(1e-6, rel=1e-4)
    assert t_start == pytest.approx(50e-9 * math.log(10) * 1e6, rel=0.01)


def test_a_later_start_reads_later():
    t, ib = rc_start(1e-6, 50e-9, delay=0.3e-6)
    t_start, started, _ = bias_start.figures(t, ib)
    assert started == 1
    assert t_start == pytest.approx(0.3 + 50e-9 * math.log(10) * 1e6, rel=0.01)


def test_low_current_state_is_not_a_start():
    t, ib = rc_start(40e-9, 50e-9)     # the 40 nA state once seen at ff, 85 C
    t_start, started, _ = bias_start.figures(t, ib)
    assert started == 0
    assert t_start == bias_start.NOT_STARTED


def test_a_current_of_the_wrong_sign_is_not_a_start():
    t, ib = rc_start(-1e-6, 50e-9)
    assert bias_start.figures(t, ib)[1] == 0


def test_still_creeping_after_the_budget_is_not_started():
    t, ib = rc_start(1e-6, 0.6e-6)     # 90 % at 1.4 us: not within 3 % from 1 us on
    t_start, started, _ = bias_start.figures(t, ib)
    assert started == 0
    assert t_start > 1.0


def test_too_short_a_run_fails():
    t, ib = rc_start(1e-6, 50e-9, t_end=1.2e-6)
    with pytest.raises(waves.MeasureError):
        bias_start.figures(t, ib)


def test_missing_and_garbled_files_fail(tmp_path):
    names = ["i(vmib)"]
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(tmp_path / "bias_start.txt"), names)
    bad = tmp_path / "garbled.txt"
    bad.write_text("time i(vmib)\n0 1e-6\n1e-9 abc\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(bad), names)


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        bias_start.main()
