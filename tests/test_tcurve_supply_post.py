"""Known-answer tests of tcurve's and supply's figures and of the shared transfer (trim/transfer.py)."""
import numpy as np
import pytest

import points
import supply
import tcurve
import transfer
import waves

TEMPS = tcurve.TEMPS


def test_linear_sensor_has_no_error_and_its_slope():
    freqs = [50e6 + 0.25e6 * (t - 25) for t in TEMPS]
    out = tcurve.figures(TEMPS, freqs, k2=0.0)
    assert out["slope_min_mhz_per_c"] == pytest.approx(0.25)
    assert out["err_max_c"] == pytest.approx(0.0, abs=1e-9)
    assert out["k2_fit"] == pytest.approx(0.0, abs=1e-12)


def test_curvature_is_fitted_and_removed():
    # a sensor whose linear reading is off by k(T-25)(T-85): K2 takes it out
    k = 2e-4
    t_lin = [t - k * (t - 25) * (t - 85) for t in TEMPS]
    freqs = [50e6 + 0.25e6 * (tl - 25) for tl in t_lin]
    out = tcurve.figures(TEMPS, freqs, k2=0.0)
    assert out["err_max_c"] == pytest.approx(max(abs(k * (t - 25) * (t - 85)) for t in TEMPS), rel=1e-6)
    assert out["k2_fit"] == pytest.approx(k, rel=0.1)
    assert tcurve.figures(TEMPS, freqs, k2=out["k2_fit"])["err_max_c"] < 0.1 * out["err_max_c"]


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_of_either_sign(sign):
    freqs = [50e6 + 0.25e6 * (t - 25) for t in TEMPS]
    freqs[0] += sign * 0.25e6    # 1 C off at -20 C
    out = tcurve.figures(TEMPS, freqs, k2=0.0)
    assert out["err_max_c"] == pytest.approx(1.0, rel=1e-6)
    assert out["err_worst_signed_c"] == pytest.approx(sign * 1.0, rel=1e-6)


def test_smallest_slope_in_either_order():
    for lo_at_cold in (True, False):
        freqs = [50e6 + 0.25e6 * (t - 25) for t in TEMPS]
        if lo_at_cold:
            freqs[0] = freqs[1] - 0.05e6 * 20
        else:
            freqs[-1] = freqs[-2] + 0.05e6 * 15
        assert tcurve.figures(TEMPS, freqs, k2=0.0)["slope_min_mhz_per_c"] == pytest.approx(0.05)


def test_tcurve_without_trim_point_fails():
    with pytest.raises(ValueError):
        tcurve.figures([-20, 0, 20, 40, 55, 70, 85], [1, 2, 3, 4, 5, 6, 7])


def test_transfer_hits_both_trim_points_for_any_k2():
    assert transfer.temperature(100, 100, 160, k2=0.01) == pytest.approx(25)
    assert transfer.temperature(160, 100, 160, k2=0.01) == pytest.approx(85)
    assert transfer.temperature(130, 100, 160, k2=0.0) == pytest.approx(55)
    with pytest.raises(ValueError):
        transfer.t_lin(1, 5, 5)


def test_supply_sensitivity_known_answer():
    f = {1.08: 50.0e6, 1.2: 50.03e6, 1.32: 50.09e6}
    out = supply.figures(f, 49.0e6, 51.5e6, 22, 32)
    # slope 0.25 MHz/C; upper half: 60 kHz / 0.25 MHz/C / 0.12 V = 2 C/V, lower 1 C/V
    assert out["slope_mhz_per_c"] == pytest.approx(0.25)
    assert out["psrr_c_per_v"] == pytest.approx(2.0) and out["psrr_low_c_per_v"] == pytest.approx(1.0)
    f_swapped = {1.08: 50.0e6, 1.2: 50.06e6, 1.32: 50.09e6}
    assert supply.figures(f_swapped, 49.0e6, 51.5e6, 22, 32)["psrr_c_per_v"] == pytest.approx(2.0)


def test_supply_with_falling_slope_or_bad_temperatures_fails():
    f = {1.08: 50e6, 1.2: 50e6, 1.32: 50e6}
    with pytest.raises(waves.MeasureError):
        supply.figures(f, 51e6, 49e6, 22, 32)
    with pytest.raises(waves.MeasureError):
        supply.figures(f, 49e6, 51e6, 32, 22)


def test_supply_temps_file(tmp_path):
    (tmp_path / "s.txt").write_text("-20 -10\n")
    assert supply.read_temps(tmp_path / "s.txt") == (-20.0, -10.0)
    (tmp_path / "b.txt").write_text("x\n")
    with pytest.raises(waves.MeasureError):
        supply.read_temps(tmp_path / "b.txt")


def point_wave(f=56e6, drift=0.0, dv=0.0):
    t = np.linspace(0, 2.8e-6, 560001)
    phase = f * t * (1 + drift * t / 2.8e-6)
    return {"time": t, "v(xana.xo.f2)": np.where(phase % 1 < 0.5, 0.45, 0.0), "v(xana.xo.vres)": np.full_like(t, 0.68 + dv),
            "v(xana.xo.vfast)": np.full_like(t, 0.68), "v(xana.pg)": np.full_like(t, 0.62)}


def test_point_reads_its_frequency():
    assert points.fslow(point_wave(), 1.2) == pytest.approx(56e6, rel=1e-4)


def test_point_still_moving_or_wrong_state_fails():
    with pytest.raises(waves.MeasureError):
        points.fslow(point_wave(drift=0.01), 1.2)
    with pytest.raises(waves.MeasureError):
        points.fslow(point_wave(dv=0.02), 1.2)


def test_settled_reads_means_and_a_tighter_bound_rejects_a_slow_drift():
    f, means = points.settled(point_wave(), 1.2, 0.8e-6, 2e-4)
    assert f == pytest.approx(56e6, rel=1e-4)
    assert means["v(xana.pg)"] == pytest.approx(0.62) and means["v(xana.xo.vres)"] == pytest.approx(0.68)
    # a drift of 0.2 % over the run (instantaneous frequency 0.4 %) moves the halves of a 0.6 us
    # window apart by 0.043 % and of a 0.8 us window by 0.057 %:
    # within tcurve's 0.05 %, outside the model reference's 0.02 %
    points.settled(point_wave(drift=0.002), 1.2)
    with pytest.raises(waves.MeasureError):
        points.settled(point_wave(drift=0.002), 1.2, 0.8e-6, 2e-4)
