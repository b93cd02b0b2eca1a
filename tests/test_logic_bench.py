"""Counts of the logic bench, read from known logs in tests/cases/logic/."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from logic_bench import LogicBenchError, figures, parse_log, read_log  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


def run(bench_mismatches=0, bench_checks=1000, complaints=0, x_outputs=0):
    """Counts of one view: the logic testbench's and the two reset tests'."""
    return ({"checks": bench_checks, "mismatches": bench_mismatches, "complaints": complaints},
            {"checks": 500, "x_outputs": x_outputs, "complaints": 0},
            {"checks": 500, "x_outputs": 0, "complaints": 0})


def results(first, second):
    counts = {}
    for view, views_counts in (("rtl", first), ("netlist", second)):
        counts[("pw_logic_tb", view, "")] = views_counts[0]
        counts[("pw_reset_tb", view, "clock_low")] = views_counts[1]
        counts[("pw_reset_tb", view, "clock_high")] = views_counts[2]
    return counts


# Known logs
def test_clean_log():
    counts = parse_log(text("bench_clean.log"), "pw_logic_tb")
    assert counts == {"checks": 30251, "mismatches": 0, "complaints": 0}


def test_log_with_mismatches_and_a_model_complaint():
    counts = parse_log(text("bench_mismatches.log"), "pw_logic_tb")
    assert counts == {"checks": 1200, "mismatches": 2, "complaints": 1}


def test_reset_log_with_unknown_outputs():
    counts = parse_log(text("reset_unknown.log"), "pw_reset_tb")
    assert counts == {"checks": 18480, "x_outputs": 3, "complaints": 0}


def test_log_of_the_other_bench_fails():
    with pytest.raises(LogicBenchError):
        parse_log(text("reset_unknown.log"), "pw_logic_tb")


# Broken logs
def test_cut_off_log_fails():
    lines = text("bench_clean.log").splitlines()
    cut = "\n".join(lines[:lines.index("pw_logic_tb: mismatches = 0")])
    with pytest.raises(LogicBenchError, match="done line"):
        parse_log(cut, "pw_logic_tb")


def test_log_without_count_lines_fails():
    lines = [line for line in text("bench_clean.log").splitlines() if " = " not in line]
    with pytest.raises(LogicBenchError, match="no count line"):
        parse_log("\n".join(lines), "pw_logic_tb")


def test_empty_log_fails():
    with pytest.raises(LogicBenchError):
        parse_log("", "pw_logic_tb")


@pytest.mark.parametrize("garbled", ["pw_logic_tb: checks = 30x89",
                                     "pw_logic_tb: checks = -3",
                                     "pw_logic_tb: checks = ",
                                     "pw_logic_tb: checked = 30251"])
def test_garbled_count_fails(garbled):
    log = text("bench_clean.log").replace("pw_logic_tb: checks = 30251", garbled)
    with pytest.raises(LogicBenchError, match="not a count"):
        parse_log(log, "pw_logic_tb")


def test_count_given_twice_fails():
    log = text("bench_clean.log").replace("pw_logic_tb: done",
                                          "pw_logic_tb: mismatches = 0\npw_logic_tb: done")
    with pytest.raises(LogicBenchError, match="twice"):
        parse_log(log, "pw_logic_tb")


def test_count_that_disagrees_with_its_lines_fails():
    log = text("bench_mismatches.log").replace("mismatches = 2", "mismatches = 1")
    with pytest.raises(LogicBenchError, match="lines start with MISMATCH"):
        parse_log(log, "pw_logic_tb")


def test_text_after_the_done_line_fails():
    log = text("bench_clean.log") + "MISMATCH at 99999.50 ns: pw_seq.READY expected 1, seen 0\n"
    with pytest.raises(LogicBenchError, match="follows the done line"):
        parse_log(log, "pw_logic_tb")


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="cannot read"):
        read_log(tmp_path / "absent.log", "pw_logic_tb")


# Figures over the four runs
def test_figures_add_every_run_in_either_order():
    one = run(bench_mismatches=3, bench_checks=1000, x_outputs=2)
    other = run(bench_mismatches=0, bench_checks=2500, x_outputs=0)
    expected = {"mismatches": 3, "checks": 3500, "x_outputs": 2}
    assert figures(results(one, other)) == expected
    assert figures(results(other, one)) == expected


def test_model_complaint_counts_as_a_mismatch():
    assert figures(results(run(complaints=2), run()))["mismatches"] == 2


def test_figures_without_every_run_fail():
    partial = results(run(), run())
    del partial[("pw_reset_tb", "netlist", "clock_high")]
    with pytest.raises(LogicBenchError, match="no result"):
        figures(partial)


# The script as signoff runs it
def script(tmp_path, **environment):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "logic_bench.py"),
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **environment})


def test_script_fails_without_the_kit(tmp_path):
    result = script(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_script_fails_without_icarus(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    result = script(tmp_path, PATH=str(tmp_path))
    assert result.returncode != 0
    assert "not installed" in result.stderr
    assert " = " not in result.stdout
