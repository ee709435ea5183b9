"""Known-answer tests of detector's figures (benches/post/detector.py), on written sweeps."""
import numpy as np
import pytest

import detector
import waves

STEP = 0.002   # V, the deck's sweep step


def kick_curve(vfast, trip, vdd):
    """A kick that is high below trip and low above it (an inverter's edge 3 mV wide)."""
    return vdd / (1 + np.exp((np.asarray(vfast) - trip) / 0.003))


def sweeps(release, rearm, vdd, i_conv=0.4e-6, i_kick=2e-6, ibk=0.2e-6):
    """The two sweeps of one point, as read_wrdata returns them: up with the kick released at
    release, down with it re-armed at rearm (hysteresis: high below rearm on the way down)."""
    up_v = np.arange(0, 0.8 + STEP / 2, STEP)
    down_v = up_v[::-1]

    def wave(v, kick):
        i_vds = np.where(kick > vdd / 2, -i_kick, -i_conv)
        return {detector.SCALE: v, "v(vfast)": v, "v(xs.kick)": kick, "v(vdd)": np.full_like(v, vdd),
                "i(vds)": i_vds, "i(vmibk)": np.full_like(v, ibk)}
    return wave(up_v, kick_curve(up_v, release, vdd)), wave(down_v, kick_curve(down_v, rearm, vdd))


def write(folder, vdd, temp, up, down):
    for way, wave in (("up", up), ("down", down)):
        names = [detector.SCALE] + detector.NAMES
        rows = np.column_stack([wave[n] for n in names])
        with open(folder / f"detector_{vdd}_{temp}_{way}.txt", "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, rows, fmt="%.10e")


def test_release_and_rearm_of_a_known_point():
    up, down = sweeps(0.431, 0.247, 1.08)
    p = detector.point(up, down, 1.08)
    assert p["rel"] == pytest.approx(0.431, abs=1e-3)
    assert p["arm"] == pytest.approx(0.247, abs=1e-3)
    assert p["i_start"] == pytest.approx(0.4e-6)
    assert p["i_kick"] == pytest.approx(2e-6)
    assert p["ibk"] == pytest.approx(0.2e-6)


def test_a_sweep_read_the_wrong_way_fails():
    up, down = sweeps(0.431, 0.247, 1.08)
    with pytest.raises(waves.MeasureError):
        detector.point(down, up, 1.08)       # the edges swapped: the down sweep as the up one


def test_a_kick_that_rises_on_the_way_up_fails():
    up, down = sweeps(0.431, 0.247, 1.08)
    up["v(xs.kick)"] = 1.08 - up["v(xs.kick)"]
    with pytest.raises(waves.MeasureError):
        detector.trip(up["v(vfast)"], up["v(xs.kick)"], 1.08, upward=True)


def test_a_kick_that_chatters_fails():
    up, _ = sweeps(0.431, 0.247, 1.08)
    kick = up["v(xs.kick)"].copy()
    kick[(up["v(vfast)"] > 0.5) & (up["v(vfast)"] < 0.52)] = 1.08    # requested again for 20 mV
    with pytest.raises(waves.MeasureError):
        detector.trip(up["v(vfast)"], kick, 1.08, upward=True)


def test_no_release_in_the_sweep_fails():
    up, _ = sweeps(0.9, 0.247, 1.08)      # trips above the sweep's 0.8 V
    with pytest.raises(waves.MeasureError):
        detector.trip(up["v(vfast)"], up["v(xs.kick)"], 1.08, upward=True)


def test_a_file_of_the_other_supply_fails():
    up, down = sweeps(0.431, 0.247, 1.32)
    with pytest.raises(waves.MeasureError):
        detector.point(up, down, 1.08)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_of_unequal_points_in_either_order(order):
    a = detector.point(*sweeps(0.40, 0.20, 1.08), 1.08)    # hysteresis 0.20
    b = detector.point(*sweeps(0.46, 0.30, 1.32), 1.32)    # hysteresis 0.16
    items = [(("1.08", "-20"), a), (("1.32", "85"), b)]
    f = detector.figures(dict(items if order == 0 else items[::-1]))
    assert f["rel_max_v"] == pytest.approx(0.46, abs=1e-3)
    assert f["rel_min_v"] == pytest.approx(0.40, abs=1e-3)
    assert f["arm_max_v"] == pytest.approx(0.30, abs=1e-3)
    assert f["arm_min_v"] == pytest.approx(0.20, abs=1e-3)
    # at one point, not the least release against the highest re-arm (0.10)
    assert f["hyst_min_v"] == pytest.approx(0.16, abs=2e-3)
    assert f["rel_1v08_m20c_v"] == pytest.approx(0.40, abs=1e-3)
    assert f["arm_1v32_85c_v"] == pytest.approx(0.30, abs=1e-3)


def test_currents_pick_their_worst():
    a = detector.point(*sweeps(0.40, 0.20, 1.08, i_conv=0.3e-6, i_kick=2.5e-6, ibk=0.25e-6), 1.08)
    b = detector.point(*sweeps(0.46, 0.30, 1.32, i_conv=0.5e-6, i_kick=1.5e-6, ibk=0.15e-6), 1.32)
    for items in ([(("1.08", "-20"), a), (("1.32", "85"), b)], [(("1.32", "85"), b), (("1.08", "-20"), a)]):
        f = detector.figures(dict(items))
        assert f["i_start_ua"] == pytest.approx(0.5)
        assert f["i_kick_ua"] == pytest.approx(2.5)
        assert f["ibk_min_ua"] == pytest.approx(0.15)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    for k, (vdd, temp) in enumerate(detector.POINTS):
        write(tmp_path, vdd, temp, *sweeps(0.40 + 0.01 * k, 0.25 - 0.01 * k, float(vdd)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    detector.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["rel_max_v"]) == pytest.approx(0.43, abs=1e-3)
    assert float(printed["arm_min_v"]) == pytest.approx(0.22, abs=1e-3)
    assert float(printed["hyst_min_v"]) == pytest.approx(0.15, abs=2e-3)


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    for vdd, temp in detector.POINTS[:-1]:
        write(tmp_path, vdd, temp, *sweeps(0.40, 0.25, float(vdd)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        detector.main()


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    for vdd, temp in detector.POINTS:
        write(tmp_path, vdd, temp, *sweeps(0.40, 0.25, float(vdd)))
    bad = tmp_path / "detector_1.32_85_down.txt"
    lines = bad.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    bad.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        detector.main()
