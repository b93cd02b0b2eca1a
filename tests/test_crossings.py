"""Figure reading and judging of the crossings runs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402


def test_reads_figures_in_order():
    text = "note: something\nt_access_ns = 2.5\nbl_swing_frac = 0.31\n"
    assert crossings.read_figures(text) == {"t_access_ns": 2.5, "bl_swing_frac": 0.31}


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("t_access_ns = fast\n")


def test_judge_min_and_max_both_ways():
    row_max = {"name": "read_access", "max": 5.0}
    row_min = {"name": "bl_diff", "min": 100.0}
    assert crossings.judge(4.9, row_max) == "met"
    assert crossings.judge(5.1, row_max) == "missed"
    assert crossings.judge(101.0, row_min) == "met"
    assert crossings.judge(99.0, row_min) == "missed"
    assert crossings.judge(3.5, {"name": "read_access_tt", "max": 3.0, "stretch": True}) == "missed (stretch)"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.load_rows(tmp_path / "nokit.toml")


def test_rows_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "read.x"\nmax = 1\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "b"\nfigure = "read.y"\nmin = 2\n')
    names = sorted(row["name"] for row in crossings.load_rows(tmp_path / "top.toml"))
    assert names == ["a", "b"]
