"""The logic bench's measurement (tests/ctrl/run.py): known logs give their figures; a missing,
garbled or inconsistent log, or a simulator that fails, gives no figure and exit 1."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "ctrl"))
import run  # noqa: E402

GOOD = """vectors: tests/ctrl/vectors.txt: 3720 M, 22 C, 2 S lines
fslow   45.0 MHz win=0: count=90.0 code=400
MATH alone: 3720 vectors, 0 wrong
fail_count = 0
x_outputs = 0
done_us = 25.815
4222 passed, 0 failed
"""


def test_known_log():
    assert run.figures(GOOD) == {"fail_count": 0, "x_outputs": 0, "done_us": 25.815}


def test_failures_and_unknowns_are_counted():
    log = (GOOD.replace("fail_count = 0", "fail_count = 3").replace("x_outputs = 0", "x_outputs = 2")
           .replace("4222 passed, 0 failed", "4219 passed, 3 failed"))
    assert run.figures(log) == {"fail_count": 3, "x_outputs": 2, "done_us": 25.815}


@pytest.mark.parametrize("line", ["fail_count = 0", "x_outputs = 0", "done_us = 25.815",
                                  "4222 passed, 0 failed"])
def test_a_missing_line_fails(line):
    with pytest.raises(run.BenchError):
        run.figures(GOOD.replace(line + "\n", ""))


@pytest.mark.parametrize("bad", [
    GOOD.replace("x_outputs = 0", "x_outputs = x"),                 # garbled number
    GOOD.replace("done_us = 25.815", "done_us = nan"),
    GOOD + "fail_count = 0\n",                                      # twice
    GOOD.replace("4222 passed, 0 failed", "4222 passed, 1 failed"),  # disagrees with fail_count
    GOOD.replace("4222 passed", "0 passed"),                        # nothing checked
    GOOD + "FAIL: bench hung\n",                                    # summary not last
    "",
])
def test_garbled_log_fails(bad):
    with pytest.raises(run.BenchError):
        run.figures(bad)


def _fake_subprocess(monkeypatch, fail_on):
    real = subprocess.run

    def fake(cmd, **kw):
        if os.path.basename(cmd[0]) == fail_on:
            return subprocess.CompletedProcess(cmd, 1, "", f"{fail_on}: failed\n")
        return real(cmd, **kw)
    monkeypatch.setattr(run.subprocess, "run", fake)


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_a_failing_tool_gives_exit_1_and_no_figure(monkeypatch, capsys, tmp_path, tool):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _fake_subprocess(monkeypatch, tool)
    assert run.main() == 1
    out = capsys.readouterr()
    assert "=" not in out.out and f"{tool} failed" in out.err


def test_stale_vectors_are_seen(monkeypatch, tmp_path):
    cases = os.path.join(HERE, "cases", "ctrl")
    os.makedirs(cases, exist_ok=True)
    with open(run.VECTORS) as f:
        text = f.read()
    assert not run.vectors_stale(str(tmp_path))
    stale = os.path.join(cases, "vectors_stale.txt")
    with open(stale, "w") as f:                     # the header and an older fixed-point line
        f.write("\n".join(text.splitlines()[:1] + ["P 9 20 -900 13"]) + "\n")
    monkeypatch.setattr(run, "VECTORS", stale)
    assert run.vectors_stale(str(tmp_path))
