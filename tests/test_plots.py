"""docs/plots.py's readers: known names give known points; a log with no figures fails."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import plots  # noqa: E402


def test_temperature_points_read_minus_signs_and_order(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("fslow_mhz_t25 = 45.1\nfslow_mhz_tm20 = 38.8\nfslow_mhz_t85 = 54.4\nk2_fit = -9e-4\n")
    pts = plots.temperature_points(plots.figures(str(log)), "fslow_mhz")
    assert list(pts) == [-20.0, 25.0, 85.0]
    assert pts[-20.0] == 38.8 and pts[85.0] == 54.4


def test_a_log_without_figures_or_folder_fails(tmp_path):
    empty = tmp_path / "post.log"
    empty.write_text("nothing here\n")
    with pytest.raises(plots.PlotError):
        plots.figures(str(empty))
    with pytest.raises(plots.PlotError):
        plots.figures(str(tmp_path / "missing.log"))
    with pytest.raises(plots.PlotError):
        plots.one_folder(str(tmp_path), "tcurve", "tt")
