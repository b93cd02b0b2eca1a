"""Figures of the routed pw_seq, on small reports"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow_report"


def read(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_one():
    assert flow_report.route_violations(read("route.log")) == 3
    assert flow_report.route_violations(read("route_clean.log")) == 0


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n", None])
def test_route_log_without_count_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(read("route_garbled.log") if text is None else text)


def test_known_slacks_and_derate():
    figures = flow_report.parse_sta(read("sta_slow.txt"))
    assert figures["setup"] == pytest.approx(-0.1267)
    assert figures["hold"] == pytest.approx(0.0075)
    assert figures["early"] == pytest.approx(0.95)
    assert figures["late"] == pytest.approx(1.05)


@pytest.mark.parametrize("name", ["sta_cut.txt", "sta_garbled.txt", "sta_no_derate.txt"])
def test_bad_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_sta(read(name))


def test_derate_is_the_least_in_both_orders():
    slow = flow_report.parse_sta(read("sta_slow.txt"))
    fast = flow_report.parse_sta(read("sta_fast.txt"))
    assert flow_report.derate_pct({"slow": slow, "fast": fast}) == pytest.approx(2.0)
    assert flow_report.derate_pct({"fast": fast, "slow": slow}) == pytest.approx(2.0)
    assert flow_report.derate_pct({"slow": slow}) == pytest.approx(5.0)


def test_early_and_late_are_both_taken():
    late_only = {"early": 1.0, "late": 1.05}
    early_only = {"early": 0.95, "late": 1.0}
    assert flow_report.derate_pct({"a": late_only}) == pytest.approx(0.0)
    assert flow_report.derate_pct({"a": early_only}) == pytest.approx(0.0)


def test_missing_flow_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "flow_report.py"), str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "missing" in result.stderr
