"""Tests of the settled-state table (benches/post/states.py, benches/state_lookup.ctl)."""
import os
import shutil
import subprocess

import pytest

import states

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
TT = "kp=1.208 kr=260 vdd=1.2 temp=-20"
SS = "kp=0.4939 kr=286 vdd=1.08 temp=-20"


def write(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text + "\n")


def test_offset_is_the_largest_node_difference_either_way(tmp_path):
    # PG 3 mV off, vslow 7 mV off: 7 mV; then the other way round: still the larger one
    write(tmp_path, "state_start.txt", f"{TT} found=1 pg=0.600 vfast=0.700 vres=0.700 vslow=0.450 o1=0.9")
    write(tmp_path, "state_end.txt", f"{TT} pg=0.603 vfast=0.700 vres=0.700 vslow=0.443 o1=0.9")
    assert states.start_offset(tmp_path)["start_off_mv"] == pytest.approx(7.0)
    write(tmp_path, "state_end.txt", f"{TT} pg=0.593 vfast=0.700 vres=0.700 vslow=0.447 o1=0.9")
    assert states.start_offset(tmp_path)["start_off_mv"] == pytest.approx(7.0)
    # o1 is a start value only: a difference there is not a stale state
    write(tmp_path, "state_end.txt", f"{TT} pg=0.600 vfast=0.700 vres=0.700 vslow=0.450 o1=0.5")
    assert states.start_offset(tmp_path)["start_off_mv"] == pytest.approx(0.0)


def test_a_woken_run_prints_no_offset(tmp_path):
    write(tmp_path, "state_start.txt", f"{TT} found=0")
    assert states.start_offset(tmp_path) == {}


def test_missing_garbled_or_mismatched_files_fail(tmp_path):
    with pytest.raises(states.StateError):          # no files at all
        states.start_offset(tmp_path)
    write(tmp_path, "state_start.txt", f"{TT} found=1 pg=0.6 vfast=0.7 vres=0.7 vslow=0.45 o1=0.9")
    with pytest.raises(states.StateError):          # no state_end.txt
        states.start_offset(tmp_path)
    write(tmp_path, "state_end.txt", f"{TT} pg=0.6 vfast=abc vres=0.7 vslow=0.45 o1=0.9")
    with pytest.raises(states.StateError):          # a garbled number
        states.start_offset(tmp_path)
    write(tmp_path, "state_end.txt", f"{TT} pg=0.6 vres=0.7 vslow=0.45 o1=0.9")
    with pytest.raises(states.StateError):          # vfast missing
        states.start_offset(tmp_path)
    write(tmp_path, "state_end.txt", f"{SS} pg=0.6 vfast=0.7 vres=0.7 vslow=0.45 o1=0.9")
    with pytest.raises(states.StateError):          # another corner's end
        states.start_offset(tmp_path)
    write(tmp_path, "state_start.txt", f"{TT} found=1 pg=0.6")
    with pytest.raises(states.StateError):          # found, but no state
        states.start_offset(tmp_path)


def test_collect_merges_equal_keys_and_refuses_disagreeing_ones(tmp_path):
    for run in ("ss_1", "ss_2", "tt_1"):
        write(tmp_path / "a" / run, "state_checked.txt", "checked")
    write(tmp_path / "a" / "ss_1", "state_end.txt", f"{SS} pg=0.481 vfast=0.702 vres=0.702 vslow=0.496 o1=0.9")
    write(tmp_path / "a" / "ss_2", "state_end.txt", f"{SS} pg=0.4815 vfast=0.702 vres=0.702 vslow=0.496 o1=0.9")
    write(tmp_path / "a" / "tt_1", "state_end.txt", f"{TT} pg=0.62 vfast=0.70 vres=0.70 vslow=0.45 o1=0.8")
    table = states.collect([str(tmp_path / "a")])
    assert len(table) == 2
    assert table[(0.4939, 286.0, 1.08, -20.0)]["pg"] in (0.481, 0.4815)
    write(tmp_path / "a" / "ss_2", "state_end.txt", f"{SS} pg=0.490 vfast=0.702 vres=0.702 vslow=0.496 o1=0.9")
    with pytest.raises(states.StateError):          # 9 mV apart under one key
        states.collect([str(tmp_path / "a")])
    write(tmp_path / "b", "state_end.txt", f"{TT} pg=0.62 vfast=0.70 vres=0.70 vslow=0.45 o1=0.8")
    with pytest.raises(states.StateError):          # a run that did not pass its check
        states.collect([str(tmp_path / "b")])
    with pytest.raises(states.StateError):          # nothing to collect
        states.collect([str(tmp_path / "none")])


def test_main_writes_nothing_on_error(tmp_path):
    out = tmp_path / "states.ctl"
    assert states.main(["--write", str(out), str(tmp_path / "none")]) == 1
    assert not out.exists()


def test_ngspice_finds_the_right_entry(tmp_path):
    # the generated table and the deck's lookup in ngspice itself: the key of the ss entry finds
    # the ss state, not tt's, and a key that is in no entry finds nothing
    table = {(1.208, 260.0, 1.2, -20.0): {"pg": 0.62, "vfast": 0.70, "vres": 0.70, "vslow": 0.45, "o1": 0.8},
             (0.4939, 286.0, 1.08, -20.0): {"pg": 0.48, "vfast": 0.71, "vres": 0.71, "vslow": 0.50, "o1": 0.9}}
    (tmp_path / "states.ctl").write_text(states.control_text(table, "a test"))
    shutil.copy(os.path.join(BENCHES, "state_lookup.ctl"), tmp_path)
    results = {}
    for name, (kp, kr, v, t) in {"ss": (0.4939, 286, 1.08, -20), "none": (0.4939, 286, 1.08, 85)}.items():
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"""* lookup test
.param sg13g2_lv_nmos_ctl={kp} rsh_rppd={kr}
.include {os.path.join(BENCHES, "state_key.spice")}
Vd vdda_s 0 {v}
Rd vdda_s 0 1k
.control
op
let st_v = v(vdda_s)
let st_t = {t}
.include state_lookup.ctl
.endc
.end
""")
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60, check=True)
        results[name] = states.read_state(str(tmp_path / "state_start.txt"))
    assert results["ss"]["found"] == 1 and results["ss"]["pg"] == pytest.approx(0.48)
    assert results["ss"]["vslow"] == pytest.approx(0.50) and results["ss"]["kp"] == pytest.approx(0.4939)
    assert results["none"]["found"] == 0
