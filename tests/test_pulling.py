"""Known-answer tests of the pulling check's measures (benches/pulling.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pulling  # noqa: E402
import waves  # noqa: E402

DT = 0.1e-9


def test_lock_point_whole_ratio_in_both_orders():
    # tt of the first cut (design review F6): 4.10 at -20 C, 3.52 at 85 C: 4 is crossed, 3.5 is not
    t, r = pulling.lock_point(-20, 4.10, 85, 3.52)
    assert r == 4.0 and t == pytest.approx(-20 + 0.10 * 105 / 0.58, abs=0.05)
    assert pulling.lock_point(85, 3.52, -20, 4.10) == (t, r)


def test_lock_point_takes_a_half_only_without_a_whole():
    t, r = pulling.lock_point(-20, 3.86, 85, 3.45)
    assert r == 3.5 and t == pytest.approx(-20 + 0.36 * 105 / 0.41, abs=0.05)


def test_lock_point_of_two_whole_ratios_is_the_one_nearest_the_middle():
    # 5.6 -> 3.9: crosses 5 at 17.1 C and 4 at 78.8 C; the middle is 32.5 C
    t, r = pulling.lock_point(-20, 5.6, 85, 3.9)
    assert r == 5.0 and t == pytest.approx(-20 + 0.6 * 105 / 1.7, abs=0.05)
    assert pulling.lock_point(85, 3.9, -20, 5.6) == (t, r)


def test_lock_point_with_nothing_crossed_fails():
    with pytest.raises(waves.MeasureError):
        pulling.lock_point(-20, 4.1, 85, 4.3)
    with pytest.raises(waves.MeasureError):
        pulling.lock_point(-20, 4.1, -20, 3.5)


def fm_edges(f0, depth, f_beat, n):
    """Rising edges of a ring at f0 whose frequency is modulated by depth (relative) at f_beat."""
    edges, t = [0.0], 0.0
    for _ in range(n):
        t += 1 / (f0 * (1 + depth * np.sin(2 * np.pi * f_beat * t)))
        edges.append(t)
    return np.array(edges)


def test_modulation_known_answer():
    assert pulling.modulation(fm_edges(50e6, 0, 0, 200))[0] == pytest.approx(0, abs=1e-12)
    # a slow beat: the 8-period average follows it, p-p = 2 x depth x sinc(8 f_beat / f0)
    f0, depth, fb = 50e6, 1e-3, 50e6 / 200
    expected = 2 * depth * np.sinc(8 * fb / f0)
    assert pulling.modulation(fm_edges(f0, depth, fb, 800))[0] == pytest.approx(expected, rel=0.02)
    # twice the depth is twice the modulation
    assert pulling.modulation(fm_edges(f0, 2 * depth, fb, 800))[0] == pytest.approx(2 * expected, rel=0.02)


def test_modulation_needs_edges():
    with pytest.raises(waves.MeasureError):
        pulling.modulation(np.arange(10) * 20e-9)


def test_line_deviation_known_answer_and_order():
    temps = [26.0, 27.0, 28.0]
    line = [50.0e6, 50.1e6, 50.2e6]
    assert pulling.line_deviation(temps, line) == pytest.approx(0, abs=1e-12)
    bumped = [50.0e6, 50.1e6 + 30e3, 50.2e6]
    # least squares puts the middle 2/3 of the bump above the line, the outer points 1/3 below
    assert pulling.line_deviation(temps, bumped) == pytest.approx(20e3 / np.mean(bumped), rel=1e-6)
    assert pulling.line_deviation(temps[::-1], bumped[::-1]) == pytest.approx(20e3 / np.mean(bumped), rel=1e-6)
    with pytest.raises(waves.MeasureError):
        pulling.line_deviation([27.0, 27.0, 28.0], bumped)


def made_wave(f2, ratio, tstop, vdd=1.2, f2_late=None, t_late=None):
    """The six columns of pulling.sp for rings at f2 and ratio x f2 (sines), in the correct state."""
    t = np.arange(0, tstop, DT)
    phase2 = f2 * t
    if f2_late is not None:
        phase2 = np.where(t < t_late, f2 * t, f2 * t_late + f2_late * (t - t_late))
    return {"time": t, "v(xana.xo.f1)": 0.35 * (1 + np.sin(2 * np.pi * ratio * f2 * t)),
            "v(xana.xo.f2)": 0.25 * (1 + np.sin(2 * np.pi * phase2)), "v(xana.xo.vres)": np.full_like(t, 0.6801),
            "v(xana.xo.vfast)": np.full_like(t, 0.68), "v(xana.pg)": np.full_like(t, vdd - 0.6),
            "v(xana.xo.vslow)": np.full_like(t, 0.5)}


def test_measure_known_answer():
    got = pulling.measure(made_wave(50e6, 4.1, 2.5e-6), 1e-6, 1.2)
    assert got["f_slow"] == pytest.approx(50e6, rel=2e-5)
    assert got["ratio"] == pytest.approx(4.1, rel=2e-5)
    assert got["mod"] < 1e-5 and got["settled"] and got["loop_right"]
    assert got["state"]["pg"] == pytest.approx(0.6) and got["state"]["vslow"] == pytest.approx(0.5)


def test_a_drift_inside_the_window_is_not_settled():
    # f_slow 0.05 % higher in the second half of the read window
    got = pulling.measure(made_wave(50e6, 4.1, 2.5e-6, f2_late=50e6 * 1.0005, t_late=1.75e-6), 1e-6, 1.2)
    assert not got["settled"] and got["halves"] < 0


def test_point_runs_again_longer_when_not_settled(tmp_path):
    asked = []

    def run_sim(where, temp, state, tstop):
        asked.append(tstop)
        if len(asked) == 1:
            return made_wave(50e6, 4.1, tstop, f2_late=50e6 * 1.001, t_late=2.0e-6)
        return made_wave(50e6, 4.1, tstop)

    got = pulling.point(str(tmp_path), run_sim, 27.0, {"pg": 0.6, "vfast": 0.68, "vslow": 0.5}, 1.2)
    assert asked == [pulling.T_STOP, 2 * pulling.T_STOP] and got["runs"] == 2 and got["settled"]


def test_run_corner_writes_table_and_plot(tmp_path):
    def run_sim(where, temp, state, tstop):
        return made_wave(50e6 * (1 + 0.005 * (temp - 27)), 4.10 - 0.58 * (temp + 20) / 105, tstop)

    figures = pulling.run_corner(str(tmp_path), "tt", 1.2, run_sim)
    assert figures["ratio_lock"] == 4.0 and figures["t_lock_c"] == pytest.approx(-1.9, abs=0.05)
    assert figures["pulling_pass"] == 1 and figures["dev_line_pct"] < 1e-3
    assert (tmp_path / "pulling.png").stat().st_size > 1000
    assert "PASS" in (tmp_path / "table.md").read_text()


def test_beat_of_whole_and_half_ratios():
    assert pulling.beat(180.1e6, 45e6, 4.0) == pytest.approx(0.1e6)
    assert pulling.beat(179.9e6, 45e6, 4.0) == pytest.approx(0.1e6)
    # 3.5 = 7/2: the beat of 2 f1 against 7 f_slow
    assert pulling.beat(157.55e6, 45e6, 3.5) == pytest.approx(0.1e6)
