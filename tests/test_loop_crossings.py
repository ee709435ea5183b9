"""Tests of the closed-loop crossings record (benches/post/loop_crossings.py) on made-up logs."""
import pytest

import loop_crossings as lx

GOOD = "settle_us=0.48, right_state=1, start_kept=1, loop_right=1, fslow_mhz=58.6, vres_vfast_mv=-0.36, pg_v=0.387, ma_vsd_v=0.231"


def log(cases):
    return "\n".join(cases)


def test_known_log_is_tabled_and_judged():
    text = log([f"wake ss_bcs temp=85.0 vdd=1.08: {GOOD}",
                f"settle ss_bcs start=1.0 temp=85.0 vdd=1.08: {GOOD.replace('0.48', '6.2')}",
                "row settle_time, missed on the schematic: 6.2 us (at most 5) at ss_bcs"])
    rows = lx.judge(lx.parse(text), lx.expected_cases(["ss_bcs"], ["1.08"], ["85"], starts=[1]))
    assert [r[-1] for r in rows] == ["pass", "FAIL"]       # 0.48 us passes, 6.2 us fails
    assert rows[0][4]["ma_vsd_v"] == pytest.approx(0.231)
    assert "| 0.231 |" in lx.table(rows)


def test_wrong_state_fails_even_when_fast():
    text = f"wake ff_wcs temp=-20.0 vdd=1.32: {GOOD.replace('right_state=1', 'right_state=0')}"
    runs = lx.parse(text)
    case = ("wake", "ff_wcs", (("temp", -20.0), ("vdd", 1.32)))
    assert lx.judge(runs, [case])[0][-1] == "FAIL"


def test_missing_case_or_figure_fails():
    text = f"wake ss_bcs temp=85.0 vdd=1.08: {GOOD}"
    with pytest.raises(lx.RecordError):      # the settle case is missing
        lx.judge(lx.parse(text), lx.expected_cases(["ss_bcs"], ["1.08"], ["85"], starts=[1]))
    with pytest.raises(lx.RecordError):      # ma_vsd_v is missing
        lx.judge(lx.parse(f"wake ss_bcs temp=85.0 vdd=1.08: {GOOD.replace(', ma_vsd_v=0.231', '')}"),
                 [("wake", "ss_bcs", (("temp", 85.0), ("vdd", 1.08)))])


def test_garbled_or_repeated_line_fails():
    with pytest.raises(lx.RecordError):
        lx.parse(f"wake ss_bcs temp=85.0 vdd=1.08: {GOOD.replace('pg_v=0.387', 'pg_v=abc')}")
    line = f"wake ss_bcs temp=85.0 vdd=1.08: {GOOD}"
    with pytest.raises(lx.RecordError):
        lx.parse(log([line, line]))


def test_main_exit_codes(tmp_path, capsys):
    good = tmp_path / "good.log"
    good.write_text(log([f"wake ss_bcs temp=85.0 vdd=1.1: {GOOD}", f"settle ss_bcs start=1.0 temp=85.0 vdd=1.1: {GOOD}"]))
    args = ["--corners", "ss_bcs", "--vdd", "1.1", "--temp", "85", "--starts", "1"]
    assert lx.main([str(good)] + args) == 0
    # the same log against all three starts: starts 0 and 2 are missing
    assert lx.main([str(good)] + args[:-2]) == 1
    assert lx.main([str(tmp_path / "none.log")] + args) == 1


def test_every_start_is_expected_and_named():
    cases = lx.expected_cases(["ff_wcs"], ["1.32"], ["-20"])
    assert [c[2][0] for c in cases[1:]] == [("start", 0.0), ("start", 1.0), ("start", 2.0)]
    text = log([f"wake ff_wcs temp=-20.0 vdd=1.32: {GOOD}"] +
               [f"settle ff_wcs start={s}.0 temp=-20.0 vdd=1.32: {GOOD}" for s in (0, 1)] +
               [f"settle ff_wcs start=2.0 temp=-20.0 vdd=1.32: {GOOD.replace('settle_us=0.48', 'settle_us=999')}"])
    rows = lx.judge(lx.parse(text), cases)
    assert [r[0] for r in rows] == ["power-down (wake)", "zero (settle, start 0)", "overdriven (settle, start 1)",
                                    "half-charged (settle, start 2)"]
    assert [r[-1] for r in rows] == ["pass", "pass", "pass", "FAIL"]    # the half start never settled
