"""Known-answer tests of the flow's figures (flow/report.py) on report text as flow/sta.tcl and
the stock flow's detailed router write it."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import report  # noqa: E402


def sta_report(setup="0.3281", hold="0.1083", leak="2.368700e-07", check="", electrical=""):
    return f"""OpenROAD 26Q2
[INFO ORD-0030] Using 2 thread(s).
== check_setup
{check}== electrical
{electrical}== parasitics
Found 37 unannotated drivers.
Found 0 partially unannotated drivers.
== worst paths
Startpoint: fcnt[2]$_DFFE_PN0P_
             3.6176   slack (MET)
== slack
worst slack max {setup}
worst slack min {hold}
== power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.195504e-04 9.630016e-07 1.223651e-07 2.206358e-04  74.0%
Combinational        2.325562e-06 4.431658e-06 9.741824e-08 6.854638e-06   2.3%
Clock                3.755826e-05 3.297567e-05 2.467744e-08 7.055861e-05  23.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.594342e-04 3.837033e-05 {leak} 2.980490e-04 100.0%
                            87.0%        12.9%         0.1%
== end
"""


ROUTE_LOG = """[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 7 violations.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 5366 um.
"""


def test_known_reports_give_known_figures():
    out = report.figures(sta_report(), sta_report(setup="0.6548", hold="0.1083"), ROUTE_LOG,
                         sta_report(leak="1.5e-08"))
    assert out["slack_slow_ns"] == pytest.approx(0.1083)
    assert out["slack_fast_ns"] == pytest.approx(0.1083)
    assert out["drc_count"] == 0
    assert out["leakage_nw"] == pytest.approx(236.87)
    # the typical library's leakage from its own report, not the slow one's
    assert out["leakage_typ_nw"] == pytest.approx(15.0)


@pytest.mark.parametrize("setup,hold,worst", [
    ("0.3281", "1.2000", 0.3281),    # setup the smaller
    ("1.2000", "0.3281", 0.3281),    # hold the smaller
    ("-0.0420", "0.1000", -0.042),   # a violation stays negative
    ("0.1000", "-0.0420", -0.042),
])
def test_worst_of_unequal_slacks_in_either_order(setup, hold, worst):
    assert report.worst_slack(sta_report(setup=setup, hold=hold)) == pytest.approx(worst)


def test_last_violation_count_of_a_completed_route():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    assert report.drc_count(log) == 3


@pytest.mark.parametrize("text", [
    "",                                                        # empty report
    sta_report().replace("== end\n", ""),                      # cut short
    sta_report().replace("worst slack min 0.1083\n", ""),      # hold missing
    sta_report(hold="INF"),                                    # nothing constrained
    sta_report(setup="nan"),
    sta_report(setup="0.3x"),                                  # garbled
])
def test_garbled_or_short_timing_report_fails(text):
    with pytest.raises(report.ReportError):
        report.worst_slack(text)


def test_a_warning_in_the_timing_run_fails():
    text = sta_report().replace("== parasitics\n",
                                "[WARNING STA-0366] port 'trim_x' not found.\n== parasitics\n")
    with pytest.raises(report.ReportError):
        report.worst_slack(text)


def test_duplicate_slack_line_fails():
    text = sta_report().replace("worst slack min 0.1083\n",
                                "worst slack min 0.1083\nworst slack min 0.2\n")
    with pytest.raises(report.ReportError):
        report.worst_slack(text)


def test_unconstrained_endpoints_refuse_the_slack():
    text = sta_report(check="Warning: There are 3 unconstrained endpoints.\n  count[0]\n")
    with pytest.raises(report.ReportError):
        report.worst_slack(text)


def test_slew_capacitance_or_fanout_violators_refuse_the_slack():
    text = sta_report(electrical="max fanout\n\nPin  Limit  Fanout  Slack\n"
                                 "_123_/Y  8  9  -1 (VIOLATED)\n")
    with pytest.raises(report.ReportError):
        report.worst_slack(text)


@pytest.mark.parametrize("text", [
    sta_report().replace("Total ", "Totl  "),                  # no total row
    sta_report(leak="abc"),
    sta_report(leak="-1e-9"),
])
def test_garbled_power_table_fails(text):
    with pytest.raises(report.ReportError):
        report.leakage_nw(text)


@pytest.mark.parametrize("log", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),   # stopped early
    "[INFO DRT-0198] Complete detail routing.\n",                          # no count
])
def test_missing_or_incomplete_route_log_fails(log):
    with pytest.raises(report.ReportError):
        report.drc_count(log)


def test_missing_report_file_prints_nothing_and_fails(tmp_path, capsys):
    slow = tmp_path / "slow.rpt"
    slow.write_text(sta_report())
    route = tmp_path / "route.log"
    route.write_text(ROUTE_LOG)
    rc = report.main(["--slow", str(slow), "--fast", str(tmp_path / "none.rpt"), "--typ", str(slow),
                      "--route-log", str(route)])
    assert rc == 1
    assert capsys.readouterr().out == ""
    rc = report.main(["--slow", str(slow), "--fast", str(slow), "--typ", str(tmp_path / "none.rpt"),
                      "--route-log", str(route)])
    assert rc == 1
    assert capsys.readouterr().out == ""


def test_main_prints_exactly_the_five_figures(tmp_path, capsys):
    slow = tmp_path / "slow.rpt"
    slow.write_text(sta_report())
    fast = tmp_path / "fast.rpt"
    fast.write_text(sta_report(setup="0.6548", hold="0.1083"))
    route = tmp_path / "route.log"
    route.write_text(ROUTE_LOG)
    typ = tmp_path / "typ.rpt"
    typ.write_text(sta_report(leak="1.5e-08"))
    assert report.main(["--slow", str(slow), "--fast", str(fast), "--typ", str(typ), "--route-log", str(route)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.1083", "slack_fast_ns = 0.1083", "drc_count = 0", "leakage_nw = 236.87",
        "leakage_typ_nw = 15.00"]
