"""Known-answer tests of the start-up rows' figures (benches/post/startup.py)."""
import numpy as np
import pytest

import settle
import startup
import waves

VDD = 1.2
F = 56e6
DT = 0.1e-9


def ring(t, on, f=F, high=0.45):
    """A sine between 0 and high at f where on is true (rising through its middle at whole periods
    from t = 0), 0 elsewhere: smooth, so that the interpolated edges carry no jitter of the grid."""
    return np.where(on, high / 2 * (1 + np.sin(2 * np.pi * f * t)), 0.0)


def wave(t, vdda, on, pg_on=0.62, pg_off=None, vf_on=0.68):
    pg_off = VDD if pg_off is None else pg_off
    vf = np.where(on, vf_on, 0.0)
    return {"time": t, "v(xana.xo.f2)": ring(t, on), "v(xana.pg)": np.where(on, pg_on, np.minimum(pg_off, vdda)),
            "v(xana.xo.vfast)": vf, "v(xana.xo.vres)": vf + 1e-4, "v(xana.xo.vslow)": np.where(on, 0.45, 0.0),
            "v(vdda)": vdda}


def ramp_wave(t_ramp=1e-6, t_on=2e-6, t_end=4.5e-6):
    t = np.arange(0, t_end, DT)
    vdda = np.minimum(t / t_ramp, 1.0) * VDD
    return wave(t, vdda, t >= t_on)


def brownout_wave(t_end=6.6e-6, t_on_again=4.5e-6, low=0.5):
    t = np.arange(0, t_end, DT)
    vdda = np.interp(t, [0, 0.6e-6, 1.6e-6, 2.6e-6, 3.6e-6], [VDD, VDD, low, low, VDD])
    on = (t < 0.9e-6) | (t >= t_on_again)
    return wave(t, vdda, on)


def test_supply_return_of_a_ramp():
    t = np.arange(0, 4.5e-6, DT)
    vdda = np.minimum(t / 1e-6, 1.0) * VDD
    assert startup.supply_return(t, vdda, VDD) == pytest.approx(1e-6 * (1 - startup.RETURN_TOL / VDD), abs=1e-12)


def test_supply_return_after_the_lowest_point_not_before():
    # the supply is at VDD at first, dips, and returns: the return is the second crossing
    t = np.arange(0, 6e-6, DT)
    vdda = np.interp(t, [0, 1e-6, 2e-6, 3e-6, 4e-6], [VDD, VDD, 0.5, 0.5, VDD])
    assert startup.supply_return(t, vdda, VDD) == pytest.approx(4e-6, abs=2e-9)


def test_supply_that_never_leaves_or_never_returns_fails():
    t = np.arange(0, 1e-6, DT)
    with pytest.raises(waves.MeasureError):
        startup.supply_return(t, np.full_like(t, VDD), VDD)
    with pytest.raises(waves.MeasureError):
        startup.supply_return(t, np.minimum(t / 2e-6, 1.0) * VDD, VDD)


def test_ramp_known_answer():
    out = startup.figures(ramp_wave(), VDD, "ramp")
    assert out["right_state"] == 1 and out["start_kept"] == 1 and out["loop_right"] == 1
    assert out["fslow_mhz"] == pytest.approx(F / 1e6, rel=1e-4)
    # RO2 starts at 2 us; the first 8-period average ends 8 periods later; counted from the
    # ramp's end at 1 us (less the 0.5 mV tolerance's share of the ramp)
    expected = (2e-6 + 8 / F - 1e-6 * (1 - startup.RETURN_TOL / VDD)) * 1e6
    assert out["settle_us"] == pytest.approx(expected, abs=5e-3)
    # a later start is a longer settle_us, by the same amount
    later = startup.figures(ramp_wave(t_on=2.5e-6), VDD, "ramp")
    assert later["settle_us"] - out["settle_us"] == pytest.approx(0.5, abs=5e-3)


def test_ramp_with_a_node_charged_at_t0_is_not_a_ramp():
    w = ramp_wave()
    w["v(xana.xo.vfast)"][:10] = 0.1
    out = startup.figures(w, VDD, "ramp")
    assert out["start_kept"] == 0 and out["right_state"] == 0 and out["loop_right"] == 1


def test_ramp_ending_in_runaway_is_wrong():
    w = ramp_wave()
    on = w["time"] >= 2e-6
    w["v(xana.pg)"] = np.where(on, 0.0, w["v(xana.pg)"])
    out = startup.figures(w, VDD, "ramp")
    assert out["loop_right"] == 0 and out["right_state"] == 0


def test_settled_before_the_return_prints_zero():
    # RO2 runs all along at its final frequency: settled before the supply's return
    t = np.arange(0, 4.5e-6, DT)
    vdda = np.minimum(t / 1e-6, 1.0) * VDD
    out = startup.figures(wave(t, vdda, t >= 0.1e-6), VDD, "ramp")
    assert out["settle_us"] == 0.0


def test_brownout_known_answer():
    out = startup.figures(brownout_wave(), VDD, "brownout")
    assert out["pre_right"] == 1 and out["start_kept"] == 1 and out["right_state"] == 1
    assert out["vdda_min_v"] == pytest.approx(0.5)
    assert out["t_return_us"] == pytest.approx(3.6, abs=2e-3)
    # the last 8-period average that is off spans the dip: from the last edge before it to the
    # seventh period after RO2 restarts (its first edge at 4.5 us, a whole number of periods)
    assert out["settle_us"] == pytest.approx(4.5 - 3.6 + 7 / F * 1e6, abs=5e-3)


def test_brownout_not_deep_enough_or_not_running_before():
    shallow = startup.figures(brownout_wave(low=0.7), VDD, "brownout")
    assert shallow["start_kept"] == 0 and shallow["right_state"] == 0 and shallow["pre_right"] == 1
    w = brownout_wave()
    early = w["time"] < 0.9e-6
    w["v(xana.pg)"] = np.where(early, 0.0, w["v(xana.pg)"])   # runaway before the dip
    out = startup.figures(w, VDD, "brownout")
    assert out["pre_right"] == 0 and out["right_state"] == 0 and out["loop_right"] == 1


def test_never_settled_prints_999():
    w = brownout_wave(t_on_again=6.3e-6)   # RO2 restarts inside the final window
    out = startup.figures(w, VDD, "brownout")
    assert out["settle_us"] == settle.NOT_SETTLED and out["right_state"] == 0


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "startup_wave.txt"
    path.write_text("time v(xana.xo.f2) v(xana.xo.vres)\n0 0 0\n1e-9 0.1 0.2\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(path), startup.NAMES)
    with pytest.raises(ValueError):
        startup.figures(ramp_wave(), VDD, "sideways")
