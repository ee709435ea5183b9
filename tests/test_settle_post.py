"""Known-answer tests of settle's figures (benches/post/settle.py)."""
import numpy as np
import pytest

import settle
import waves


def edges_with_step(f_early, f_late, t_step, t_end):
    times, t = [], 0.0
    while t < t_end:
        times.append(t)
        t += 1 / (f_early if t < t_step else f_late)
    return np.array(times)


def test_settle_time_of_a_known_step():
    edges = edges_with_step(50e6, 56e6, 2e-6, 7e-6)
    t, final = settle.settle_time(edges, 6e-6)
    assert final == pytest.approx(56e6, rel=1e-6)
    # the 8-period average is off until its window has left the 50 MHz part
    assert 2e-6 <= t <= 2e-6 + 9 / 56e6


def test_settle_takes_the_last_excursion_in_either_order():
    late = edges_with_step(56e6, 56e6, 0, 7e-6)
    bump = late.copy()
    bump[50:] += 2e-10      # one period 0.2 ns long near 0.9 us
    bump[200:] += 2e-10     # and another near 3.6 us
    t, _ = settle.settle_time(bump, 6e-6)
    assert t == pytest.approx(bump[207], abs=1e-12)
    bump2 = late.copy()
    bump2[200:] += 2e-10
    bump2[50:] += 2e-10
    assert settle.settle_time(bump2, 6e-6)[0] == pytest.approx(t, abs=1e-12)


def test_within_tolerance_is_settled_at_once():
    edges = edges_with_step(56e6 * (1 + 2e-4), 56e6, 2e-6, 7e-6)
    t, _ = settle.settle_time(edges, 6e-6)
    assert t < 0.2e-6


def test_still_moving_at_the_end_fails():
    edges = edges_with_step(50e6, 56e6, 6.5e-6, 7e-6)
    with pytest.raises(waves.MeasureError):
        settle.settle_time(edges, 6e-6)


def test_intended_states():
    assert settle.intended(1, 1.2) == (0.0, 1.2, 1.2, 1.2)
    assert settle.intended(2, 1.2) == (0.6, 0.6, 0.6, 0.6)
    assert settle.intended(settle.WAKE, 1.2) == (1.2, 0.0, 0.0, 0.0)
    with pytest.raises(KeyError):
        settle.intended(4, 1.2)


def made_wave(start, pg0, vf0, vs0=None, t_move=5e-9):
    """A run whose start state (pg0, vf0, vf0, vs0) holds until t_move, then the correct state."""
    t = np.linspace(0, 7e-6, 700001)
    f2 = np.where((t * 56e6) % 1 < 0.5, 0.45, 0.0)
    pg = np.where(t < t_move, pg0, 0.62)
    vf = np.where(t < t_move, vf0, 0.68)
    vs = np.where(t < t_move, vf0 if vs0 is None else vs0, 0.45)
    return quiet({"time": t, "v(xana.xo.f2)": f2, "v(xana.pg)": pg, "v(xana.xo.vfast)": vf, "v(xana.xo.vres)": vf + 1e-4,
                  "v(xana.xo.vslow)": vs})


def quiet(wave):
    """The wave with ts_start's kick and the amplifier's hold low all through."""
    t = wave["time"]
    return {**wave, "v(xana.xo.xstart.kick)": np.zeros_like(t), "v(xana.xo.hold)": np.zeros_like(t)}


def test_start_state_kept_and_lost():
    assert settle.figures(made_wave(1, 0.0, 1.2), 1, 1.2)["right_state"] == 1
    # PG 100 mV off the overdriven state at the edge: the start was not set
    assert settle.figures(made_wave(1, 0.1, 1.2), 1, 1.2)["right_state"] == 0
    # vslow 100 mV off the half-charged state at the edge
    assert settle.figures(made_wave(2, 0.6, 0.6, vs0=0.5), 2, 1.2)["right_state"] == 0


def test_start_is_read_at_the_edge_not_later():
    # the circuit moves every node 0.2 ns after the edge: the start was still set at the edge
    out = settle.figures(made_wave(1, 0.0, 1.2, t_move=0.2e-9), 1, 1.2)
    assert out["start_kept"] == 1 and out["pg_start"] == pytest.approx(0.0) and out["vslow_start"] == pytest.approx(1.2)
    # the same run judged as a zero start: vfast, vres and vslow are 1.2 V off at the edge
    assert settle.figures(made_wave(1, 0.0, 1.2, t_move=0.2e-9), 0, 1.2)["start_kept"] == 0


def test_run_starting_after_the_edge_fails():
    wave = made_wave(1, 0.0, 1.2)
    wave = {k: v[10:] for k, v in wave.items()}
    with pytest.raises(waves.MeasureError):
        settle.figures(wave, 1, 1.2)


def test_wake_measures_from_its_own_edge():
    t = np.linspace(0, 7.5e-6, 750001)
    on = t >= settle.WAKE_EDGE + 3e-9
    f2 = np.where(on & (((t - settle.WAKE_EDGE) * 56e6) % 1 < 0.5), 0.45, 0.0)
    wave = quiet({"time": t, "v(xana.xo.f2)": f2, "v(xana.pg)": np.where(on, 0.62, 1.2),
                  "v(xana.xo.vfast)": np.where(on, 0.68, 0.0), "v(xana.xo.vres)": np.where(on, 0.6801, 0.0),
                  "v(xana.xo.vslow)": np.where(on, 0.45, 0.0)})
    out = settle.figures(wave, settle.WAKE, 1.2)
    assert out["right_state"] == 1 and out["start_kept"] == 1
    # first averaged frequency ends 8 periods after the edge, measured from the edge, not from 0
    assert out["settle_us"] == pytest.approx(8 / 56e6 * 1e6 + 3e-3, abs=5e-3)


def test_dead_ring_is_not_settled_and_wrong():
    wave = made_wave(1, 0.0, 1.2)
    wave["v(xana.xo.f2)"] = wave["v(xana.xo.f2)"] * 0
    out = settle.figures(wave, 1, 1.2)
    assert out["settle_us"] == pytest.approx(settle.NOT_SETTLED) and out["right_state"] == 0 and out["loop_right"] == 0


def test_end_means_are_read_over_whole_periods():
    # vres ripples at f2's rate, a sawtooth 0..100 mV (mean 50 mV over whole periods). The last
    # 0.5 us holds 28.5 periods of 57 MHz: the plain window reads 0.4 mV off, whole periods do not.
    t = np.linspace(0, 7e-6, 1400001)
    phase = (t * 57e6) % 1
    f2 = np.where(phase < 0.5, 0.45, 0.0)
    vf = np.full_like(t, 0.68)
    wave = {"time": t, "v(xana.xo.f2)": f2, "v(xana.pg)": np.full_like(t, 0.62), "v(xana.xo.vfast)": vf,
            "v(xana.xo.vres)": vf + 0.1 * phase, "v(xana.xo.vslow)": np.full_like(t, 0.45)}
    plain = waves.mean(t, 0.1 * phase, 7e-6 - settle.FINAL_S, 7e-6)
    assert abs(plain - 50e-3) > 0.2e-3
    _, _, dv, _, _ = settle.end_state(wave, 1.2)
    assert dv == pytest.approx(50e-3, abs=0.05e-3)
    levels = settle.end_levels(wave, 1.2)
    assert levels["vres_pp_mv"] == pytest.approx(100, abs=0.2) and levels["vfast_pp_mv"] == pytest.approx(0, abs=1e-9)
    assert levels["ma_vsd_v"] == pytest.approx(1.2 - 0.68) and levels["vfast_v"] == pytest.approx(0.68)


def test_final_window_is_whole_periods_and_falls_back_when_dead():
    edges = np.arange(0, 7e-6, 1 / 56e6)
    a, b = settle.final_window(None, edges, 7e-6)
    n = round((b - a) * 56e6)
    assert abs((b - a) * 56e6 - n) < 1e-6 and a >= 7e-6 - settle.FINAL_S
    assert settle.final_window(None, np.array([1e-6]), 7e-6) == (7e-6 - settle.FINAL_S, 7e-6)


def test_modulated_but_right_is_not_settled_yet_in_the_right_state():
    # f_slow modulated +-0.1 % at 2 MHz to the end (RO1 beating RO2): settle_us 999, but the loop
    # is in its correct state, and the state is judged on the mean over the last 0.5 us.
    t = np.linspace(0, 3e-6, 600001)
    phase = 31.2e6 * t + 0.001 * 31.2e6 / (2 * np.pi * 2e6) * np.sin(2 * np.pi * 2e6 * t)
    f2 = np.where(phase % 1 < 0.5, 0.45, 0.0)
    wave = quiet({"time": t, "v(xana.xo.f2)": f2, "v(xana.pg)": np.full_like(t, 0.48),
                  "v(xana.xo.vfast)": np.full_like(t, 0.70), "v(xana.xo.vres)": np.full_like(t, 0.7002),
                  "v(xana.xo.vslow)": np.full_like(t, 0.50)})
    out = settle.figures(wave, 1, 1.08)
    assert out["settle_us"] == pytest.approx(settle.NOT_SETTLED) and out["loop_right"] == 1
    assert out["fslow_mhz"] == pytest.approx(31.2, rel=2e-4)
    # the same run in runaway (PG at VSS) is wrong as before
    wave["v(xana.pg)"] = np.full_like(t, 0.01)
    assert settle.figures(wave, 1, 1.08)["loop_right"] == 0


def test_kick_toggling_through_the_end_is_not_the_right_state():
    # N1's relaxation cycle: the loop's means look right, but kick and hold toggle rail to rail
    # every 100 ns to the end of the run. Not the correct state, whatever the loop's means say.
    wave = made_wave(2, 0.6, 0.6)
    t = wave["time"]
    toggling = np.where((t // 100e-9) % 2 == 1, 1.2, 0.0)
    for name in settle.KICK_NODES:
        out = settle.figures({**wave, name: toggling}, 2, 1.2)
        assert out["loop_right"] == 1 and out["kick_quiet"] == 0 and out["right_state"] == 0
    assert settle.figures(wave, 2, 1.2)["right_state"] == 1


def test_kick_only_before_the_final_window_is_quiet():
    # the kick acts at start-up (the first 1 us) and is low through the final window: right
    wave = made_wave(0, 0.0, 0.0)
    t = wave["time"]
    early = np.where(t < 1e-6, 1.2, 0.0)
    out = settle.figures({**wave, "v(xana.xo.xstart.kick)": early, "v(xana.xo.hold)": early}, 0, 1.2)
    assert out["kick_quiet"] == 1 and out["right_state"] == 1 and out["kick_max_v"] == pytest.approx(0.0)


def test_kick_highest_is_read_in_the_final_window_both_ways():
    # one kick pulse inside the final window (0.7 V, above VDD/2) and hold quiet, then the other
    # way round: each is caught on its own node, and its highest value is the pulse's
    wave = made_wave(0, 0.0, 0.0)
    t = wave["time"]
    pulse = np.where((t > 6.8e-6) & (t < 6.81e-6), 0.7, 0.0)
    out = settle.figures({**wave, "v(xana.xo.xstart.kick)": pulse}, 0, 1.2)
    assert out["kick_max_v"] == pytest.approx(0.7) and out["hold_max_v"] == pytest.approx(0.0)
    assert out["kick_quiet"] == 0
    out = settle.figures({**wave, "v(xana.xo.hold)": pulse}, 0, 1.2)
    assert out["hold_max_v"] == pytest.approx(0.7) and out["kick_max_v"] == pytest.approx(0.0)
    assert out["kick_quiet"] == 0
    # below VDD/2 (0.5 V of 1.2) is quiet
    assert settle.figures({**wave, "v(xana.xo.hold)": pulse * 0.5 / 0.7}, 0, 1.2)["kick_quiet"] == 1


def test_a_wave_file_without_kick_fails(tmp_path):
    path = tmp_path / "settle_wave.txt"
    path.write_text(" time v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow)\n"
                    " 0 0 0 0 0 0\n 1e-9 0 0 0 0 0\n")
    names = ["v(xana.xo.f2)", "v(xana.xo.vres)", "v(xana.xo.vfast)", "v(xana.pg)", "v(xana.xo.vslow)", *settle.KICK_NODES]
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(path), names)
