"""Tests of the crossings' judging (benches/post/crossings.py); the runs themselves are outside CI."""
import crossings


def good():
    return {"started": 1, "t_start_us": 0.2, "i_vdd_ua": 5.0, "i_pd_na": 1.0, "i_amp_ua": 7.0,
            "offset_mv": -0.4, "i_ma_ua": 4.4, "i_mb_ua": 4.4, "ratio_pct": 0.0, "f1_mhz": 195.0,
            "f2_mhz": 51.0, "i_ro1_ua": 4.0, "i_ro2_ua": 5.0, "fslow_mhz": 51.0, "duty_pct": 54.0,
            "i_vmid_ua": 7.0, "i_ls_ua": 6.0, "rel_max_v": 0.43, "arm_min_v": 0.19, "hyst_min_v": 0.14,
            "i_start_ua": 0.3}


def verdicts(figs):
    return {name: verdict for _, name, _, _, verdict in crossings.judge(crossings.derived(figs))}


def test_a_good_case_passes_everything():
    assert set(verdicts(good()).values()) == {"pass"}


def test_over_budget_fails_on_either_side():
    figs = good()
    figs["i_amp_ua"] = 30.0                # twice the 15 uA budget
    figs["duty_pct"] = 20.0                # under the lower bound
    out = verdicts(figs)
    assert out["i_amp_ua"] == "FAIL" and out["duty_pct"] == "FAIL"
    assert out["i_vdd_ua"] == "pass"


def test_offset_of_either_sign_is_judged_by_its_size():
    for offset in (6.0, -6.0):
        figs = good()
        figs["offset_mv"] = offset
        assert verdicts(figs)["abs_offset_mv"] == "FAIL"


def test_a_lost_edge_fails():
    figs = good()
    figs["fslow_mhz"] = figs["f2_mhz"] / 2    # the tap passes every other edge
    assert verdicts(figs)["edge_loss_pct"] == "FAIL"


def test_a_missing_or_garbled_figure_fails():
    figs = good()
    del figs["i_pd_na"]
    assert verdicts(figs)["i_pd_na"].startswith("FAIL")
    parsed = crossings.printed("offset_mv = -0.38\npg_v = garbage\ni_amp_ua = 6.98\n")
    assert parsed == {"offset_mv": -0.38, "i_amp_ua": 6.98}
    assert verdicts(parsed)["i_vdd_ua"].startswith("FAIL")


def test_deck_replaces_only_the_named_parameters(tmp_path):
    text = crossings.deck("amp_offset", "* head\n", {"vslow0": 0.4, "ib0": "0.75u"})
    assert ".param vfast0=0.68 vslow0=0.4 ib0=0.75u" in text
    assert ".include ../design/ts_core.spice" not in text


def test_a_late_release_or_a_high_rearm_fails():
    figs = good()
    figs["rel_max_v"] = 0.585              # N1's release at ff, 1.32 V, -20 C
    figs["arm_min_v"] = 0.05               # under the zero-current state's margin
    out = verdicts(figs)
    assert out["rel_max_v"] == "FAIL" and out["arm_min_v"] == "FAIL"
    assert out["hyst_min_v"] == "pass"
