"""Known-answer tests of the shared waveform measurements (benches/post/waves.py)."""
import numpy as np
import pytest

import waves


def square(f, t_end, vhigh=0.45, n=200001, delay=0.0):
    t = np.linspace(0, t_end, n)
    v = np.where(((t - delay) * f) % 1 < 0.5, vhigh, 0.0)
    v[t < delay] = 0.0
    return t, v


def test_crossings_rising_and_falling_are_told_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(t, v, 0.5).tolist() == [0.5]
    assert waves.crossings(t, v, 0.5, rising=False).tolist() == [2.5]


def test_edges_between_counts_a_known_clock():
    t, v = square(50e6, 2.1e-6)
    # 50 MHz over 2 us: 100 rising edges, not 50 or 200
    assert waves.edges_between(t, v, 0.225, 0.05e-6, 2.05e-6) == 100


def test_frequency_of_a_known_clock():
    t, v = square(37e6, 2e-6)
    assert waves.frequency(t, v, 0.2, 0.1e-6, 1.9e-6) == pytest.approx(37e6, rel=1e-3)


def test_mean_is_time_weighted():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 2.0])
    # trapezoids: (0 + 2)/2 * 1 + 2 * 2 = 5 over 3
    assert waves.mean(t, v, 0.0, 3.0) == pytest.approx(5 / 3)


@pytest.mark.parametrize("order", [1, -1])
def test_midlevel_takes_both_extremes_in_either_order(order):
    t = np.linspace(0, 1, 5)
    v = np.array([0.1, 0.9, 0.5, 0.3, 0.2])[::order]
    assert waves.midlevel(t, v, 0, 1) == pytest.approx(0.5)


def test_window_outside_the_run_fails():
    t, v = square(50e6, 1e-6)
    with pytest.raises(waves.MeasureError):
        waves.mean(t, v, 0.5e-6, 1.5e-6)


def test_too_few_edges_fail():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(waves.MeasureError):
        waves.frequency(t, np.zeros_like(t), 0.2, 0, 1e-6)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a) i(vdd)\n0 1 2\n1e-9 3 4\n")
    data = waves.read_wrdata(path, ["v(a)", "i(vdd)"])
    assert data["v(a)"].tolist() == [1, 3] and data["time"].tolist() == [0, 1e-9]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 nan\n", "time v(a)\n0 1\n1e-9 x\n",
                                  "time v(a)\n0 1 5\n", "v(a) v(b)\n0 1\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file_or_column_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path, ["v(b)"])


@pytest.mark.parametrize("f, dv, pg, ok", [(56e6, 1e-3, 0.62, True), (56e6, -1e-3, 0.62, True),
                                          (56e6, 6e-3, 0.62, False), (56e6, -6e-3, 0.62, False),
                                          (56e6, 0.0, 0.1, False), (56e6, 0.0, 1.1, False),
                                          (10e6, 0.0, 0.62, False), (200e6, 0.0, 0.62, False)])
def test_loop_right_band_edges_of_each_kind(f, dv, pg, ok):
    assert waves.loop_right(f, dv, pg, 1.2) is ok
