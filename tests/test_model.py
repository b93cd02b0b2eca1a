"""Timed model in Icarus"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "pinwake.sv"
BEHAVIOUR = ROOT / "tests" / "cases" / "model_behaviour_tb.sv"


def compile_model(tmp_path, *sources):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True, timeout=60)
    return result, image


def test_model_compiles_without_warning(tmp_path):
    result, _ = compile_model(tmp_path, MODEL)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "" and result.stderr.strip() == ""


def test_model_behaviour(tmp_path):
    result, image = compile_model(tmp_path, MODEL, BEHAVIOUR)
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    print(run.stdout)
    assert run.returncode == 0
    assert "failures = 0" in run.stdout
    checks = [line for line in run.stdout.splitlines() if line.startswith("checks = ")]
    assert checks and int(checks[0].split("=")[1]) >= 20
    # the two planted timing violations are reported by pin
    assert "setup violation on ADDR" in run.stdout
    assert "hold violation on DIN" in run.stdout


def test_missing_source_fails(tmp_path):
    result, _ = compile_model(tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0
