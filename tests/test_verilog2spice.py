"""Gate-level Verilog to SPICE, on small netlists"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "verilog2spice.py"
CASES = ROOT / "tests" / "cases" / "verilog2spice"
CELLS = CASES / "cells.spice"


def run(netlist, *extra, cells=CELLS):
    return subprocess.run(
        [sys.executable, str(TOOL), str(CASES / netlist), str(cells), *extra],
        capture_output=True, text=True,
    )


@pytest.mark.parametrize("name", ["small", "reordered"])
def test_known_netlist(name):
    result = run(f"{name}.v")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / f"{name}.expected.spice").read_text()


def test_pins_follow_spice_order_not_verilog_order():
    result = run("reordered.v")
    assert "Xu0 Z P Q R VDD VSS sg13g2_a21o_1" in result.stdout


def test_port_order_option():
    result = run("reordered.v", "--ports", "Z R Q P")
    assert result.returncode == 0, result.stderr
    assert ".subckt reordered Z R Q P VDD VSS" in result.stdout


def test_port_order_must_name_every_port():
    result = run("reordered.v", "--ports", "Z R Q")
    assert result.returncode != 0
    assert "missing ['P']" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("garbled.v", "expected ')'"),
    ("unknown_cell.v", "unknown cell sg13g2_inv_3"),
    ("unconnected.v", "pin B is not connected"),
    ("missing_pin.v", "pin B is not connected"),
    ("constant.v", "map constants to tie cells"),
])
def test_bad_input_fails(name, message):
    result = run(name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_kit_library_pin_order():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not kit.exists():
        pytest.skip("kit not installed")
    result = run("reordered.v", cells=kit)
    assert result.returncode == 0, result.stderr
    assert "Xu0 Z P Q R VDD VSS sg13g2_a21o_1" in result.stdout


def test_nets_differing_only_in_case_stay_apart():
    result = run("case_clash.v")
    assert result.returncode == 0, result.stderr
    assert "Xu0 y_1 A VDD VSS sg13g2_inv_1" in result.stdout
    assert "Xu1 Y y_1 VDD VSS sg13g2_inv_1" in result.stdout


def test_wire_capacitance_from_spef():
    result = run("small.v", "--spef", str(CASES / "small.spef"))
    assert result.returncode == 0, result.stderr
    caps = [line for line in result.stdout.splitlines() if line.startswith("Cw")]
    assert caps == [
        "Cw0 A0 VSS 2f",
        "Cw1 gclk VSS 10.5f",
        "Cw2 n_0 VSS 3.1f",
        "Cw3 n_1 VSS 0.9f",
    ]
    assert result.stdout.rstrip().endswith(".ends small")


@pytest.mark.parametrize("spef, message", [
    ("unknown_net.spef", "wire capacitance for nowhere"),
    ("garbled.spef", "'lots' is not a number"),
    ("no_unit.spef", "before *C_UNIT"),
    ("missing.spef", "No such file"),
])
def test_bad_spef_fails(spef, message):
    result = run("small.v", "--spef", str(CASES / spef))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cells_without_devices_are_dropped():
    cells = CASES / "filled_cells.spice"
    kept = run("filled.v", cells=cells)
    assert kept.returncode == 0, kept.stderr
    assert "Xfill0 VDD VSS sg13g2_fill_1" in kept.stdout
    dropped = run("filled.v", "--drop-empty", cells=cells)
    assert dropped.returncode == 0, dropped.stderr
    assert "sg13g2_fill_1" not in dropped.stdout
    assert "Xu0 Y A VDD VSS sg13g2_inv_1" in dropped.stdout
    assert "* instances of cells without devices left out: 1" in dropped.stdout
