"""Known-answer tests of the Middlebrook loop measurement (benches/post/loop.py)."""
import numpy as np
import pytest

import loop
import waves


def test_phasor_of_a_known_tone_on_uneven_steps():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0, 4e-6], rng.uniform(0, 4e-6, 40000)]))
    v = 0.3 + 2e-3 * np.cos(2 * np.pi * 3e6 * t + 0.7) + 1e-3 * np.cos(2 * np.pi * 8e6 * t)
    p = loop.phasor(t, v, 3e6, 1.5e-6, 3.5e-6)
    assert abs(p) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(p) == pytest.approx(0.7, abs=2e-3)   # sign of the phase is kept


def test_phasor_needs_whole_periods():
    t = np.linspace(0, 4e-6, 1000)
    with pytest.raises(waves.MeasureError):
        loop.phasor(t, np.sin(t), 0.3e6, 1.5e-6, 3.5e-6)


def test_combine_recovers_the_loop_gain_from_both_injections():
    # T: integrator with unity gain at wu and an output pole at 0.5 wu; Z1/Z2 = a(jw)
    wu = 2 * np.pi * 5e6
    f = np.array(loop.TONES)
    s = 2j * np.pi * f
    t_true = wu / s / (1 + s / (0.5 * wu))
    a = s / (0.5 * wu)
    tv = t_true * (1 + a) + a
    ti = t_true * (1 + 1 / a) + 1 / a
    assert np.allclose(loop.combine(tv, ti), t_true)


def test_crossover_of_a_known_loop():
    # two poles: T = T0 / ((1 + s/p1)(1 + s/p2)), 60 degrees margin region checked against numpy
    f = np.geomspace(0.5e6, 24e6, 60)
    s = 2j * np.pi * f
    gain = 1e3 / ((1 + s / (2 * np.pi * 5e3)) * (1 + s / (2 * np.pi * 8e6)))
    ugf, pm = loop.crossover(f, gain)
    fine = np.geomspace(1e6, 20e6, 200001)
    sf = 2j * np.pi * fine
    g = 1e3 / ((1 + sf / (2 * np.pi * 5e3)) * (1 + sf / (2 * np.pi * 8e6)))
    k = np.argmin(abs(abs(g) - 1))
    assert ugf == pytest.approx(fine[k], rel=0.02)
    assert pm == pytest.approx(180 + np.degrees(np.angle(g[k])), abs=1.0)
    assert 55 < pm < 68   # a factor of two in either pole would move it out of this band


def test_no_crossover_fails():
    f = np.array(loop.TONES)
    with pytest.raises(waves.MeasureError):
        loop.crossover(f, np.full(f.size, 10.0 + 0j))


def test_voltage_injection_alone_reads_high():
    # the case of the plan's second review: Tv alone overstates the margin
    wu = 2 * np.pi * 5e6
    f = np.geomspace(0.5e6, 24e6, 400)
    s = 2j * np.pi * f
    t_true = wu / s / (1 + s / (0.5 * wu))
    a = s / (0.5 * wu)
    pm_true = loop.crossover(f, t_true)[1]
    pm_v = loop.crossover(f, t_true * (1 + a) + a)[1]
    assert pm_true == pytest.approx(38.7, abs=1.5) and pm_v > 80


def made_run(t, tones, ratio, num, den, start):
    """A run of the loop bench: den carries each tone (1 mV), num = -ratio(f) x den, both exact
    from `start` on and garbage before it (the run's own settling); the loop in its correct state."""
    d = sum(1e-3 * np.cos(2 * np.pi * f * t + 0.3 * k) for k, f in enumerate(tones))
    n = sum(-1e-3 * abs(ratio(f)) * np.cos(2 * np.pi * f * t + 0.3 * k + np.angle(ratio(f))) for k, f in enumerate(tones))
    junk = t < start
    run = {"time": t, "v(xo.vres)": np.full_like(t, 0.7001), "v(xo.vfast)": np.full_like(t, 0.70),
           "v(pg)": np.full_like(t, 0.6), "v(pg_a)": np.zeros_like(t), "i(vma)": np.zeros_like(t),
           "i(vmb)": np.zeros_like(t), "v(xo.f2)": np.where((t * 45e6) % 1 < 0.5, 0.45, 0.0),
           "i(vib)": np.full_like(t, 1e-6)}
    run[num] = np.where(junk, 0.7, n)
    run[den] = run[den] + np.where(junk, -0.04, d)
    return run


def test_each_run_is_read_over_its_own_window():
    # the voltage run wakes from power-down and settles until 1.5 us, the current run (from the
    # settled state) until 0.5 us and ends at 2.5 us: each read over its own window gives the true
    # margin
    wu = 2 * np.pi * 5e6

    def t_true(f):
        s = 2j * np.pi * f
        return wu / s / (1 + s / (0.5 * wu))

    def a(f):
        return 2j * np.pi * f / (0.5 * wu)

    tones = loop.TONES
    tv = lambda f: t_true(f) * (1 + a(f)) + a(f)          # noqa: E731
    ti = lambda f: t_true(f) * (1 + 1 / a(f)) + 1 / a(f)  # noqa: E731
    tvr = np.linspace(0, 3.5e-6, 350001)
    tir = np.linspace(0, 2.5e-6, 250001)
    vrun = made_run(tvr, tones, tv, "v(pg_a)", "v(pg)", loop.WOKEN_WINDOW[0])
    irun = made_run(tir, tones, ti, "i(vma)", "i(vmb)", loop.SETTLED_WINDOW[0])
    out = loop.figures(vrun, irun, 1.2, loop.WOKEN_WINDOW)
    ugf, pm = loop.crossover(np.array(tones), np.array([t_true(f) for f in tones]))
    assert out["pm_deg"] == pytest.approx(pm, abs=0.2) and out["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=1e-3)
    # the woken voltage run read over the settled window takes its own settling in: no crossing
    # is found there, or another margin
    try:
        assert loop.figures(vrun, irun, 1.2, loop.SETTLED_WINDOW)["pm_deg"] != pytest.approx(pm, abs=1)
    except waves.MeasureError:
        pass
    # the runs given the other way round: the current run ends inside the woken window
    with pytest.raises(waves.MeasureError):
        loop.figures(irun, vrun, 1.2, loop.WOKEN_WINDOW)
