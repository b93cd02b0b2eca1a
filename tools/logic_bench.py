#!/usr/bin/env python3
"""Pinwake logic bench in Icarus"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = "model/pinwake.sv"
VIEWS = {"rtl": "rtl/pw_seq.sv", "netlist": "build/flow/results/ihp-sg13g2/pw_seq/base/6_final.v"}
BENCHES = {
    "pw_logic_tb": ("benches/logic/pw_logic_tb.sv", ("checks", "mismatches"), "MISMATCH "),
    "pw_reset_tb": ("benches/logic/pw_reset_tb.sv", ("checks", "x_outputs"), "UNKNOWN "),
}
# Each run: testbench, view of pw_seq, and the reset test's clock level at power-up
RUNS = [(bench, view, start) for view in VIEWS
        for bench, start in (("pw_logic_tb", ""), ("pw_reset_tb", "clock_low"),
                             ("pw_reset_tb", "clock_high"))]
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TIMEOUT_S = 300

# The kit's cell models carry specify blocks that Icarus declines with this line each.
KNOWN_COMPILE_NOTE = "sorry: ifnone with an edge-sensitive path is not supported"


class LogicBenchError(Exception):
    pass


def parse_log(text, bench):
    """Counts of one testbench log, with the model's complaints at the pins.

    The log must end with the bench's done line, give each of its counts exactly once, and list
    exactly as many failure lines as its failure count says."""
    _, names, failure_mark = BENCHES[bench]
    prefix = f"{bench}: "
    counts = {}
    failures = 0
    complaints = 0
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if done:
            if line.strip() and "$finish called" not in line:
                raise LogicBenchError(f"{bench}: line {number} follows the done line: {line!r}")
            continue
        if line.startswith(failure_mark):
            failures += 1
        elif line.startswith("pinwake "):
            complaints += 1
        if not line.startswith(prefix):
            continue
        body = line[len(prefix):].strip()
        if body == "done":
            done = True
            continue
        if "=" not in body:
            continue
        match = re.fullmatch(r"([a-z_]+) = ([0-9]+)", body)
        if not match or match.group(1) not in names:
            raise LogicBenchError(f"{bench}: line {number} is not a count: {line!r}")
        if match.group(1) in counts:
            raise LogicBenchError(f"{bench}: {match.group(1)} is given twice")
        counts[match.group(1)] = int(match.group(2))
    if not done:
        raise LogicBenchError(f"{bench}: the log stops before its done line")
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicBenchError(f"{bench}: no count line for {', '.join(missing)}")
    if counts[names[1]] != failures:
        raise LogicBenchError(f"{bench}: {names[1]} = {counts[names[1]]} but {failures} "
                              f"lines start with {failure_mark.strip()}")
    counts["complaints"] = complaints
    return counts


def read_log(path, bench):
    """Counts of a log file; a missing file fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicBenchError(f"{bench}: cannot read {path}: {error}") from error
    return parse_log(text, bench)


def figures(results):
    """The bench's figures from the counts of every run in RUNS.

    A complaint of the model at its pins counts as a mismatch, because the stimulus broke the
    timing that the model assumes."""
    missing = [run for run in RUNS if run not in results]
    if missing:
        raise LogicBenchError(f"no result for {missing}")
    bench_runs = [results[run] for run in RUNS if run[0] == "pw_logic_tb"]
    reset_runs = [results[run] for run in RUNS if run[0] == "pw_reset_tb"]
    return {
        "mismatches": sum(run["mismatches"] + run["complaints"] for run in bench_runs)
        + sum(run["complaints"] for run in reset_runs),
        "checks": sum(run["checks"] for run in bench_runs),
        "x_outputs": sum(run["x_outputs"] for run in reset_runs),
    }


def cell_models():
    """The kit's Verilog models of its standard cells, read where the kit keeps them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicBenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicBenchError(f"no cell models at {path}")
    return [str(path) for path in paths]


def run_tool(command, log_path):
    """Run one tool with its output in log_path; a failure or a time-out raises."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise LogicBenchError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise LogicBenchError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{' '.join(command[:2])} exited with {result.returncode}, "
                              f"see {log_path}")
    return result


def simulate(bench, view, start, out, cells):
    """Compile and run one testbench on one view of pw_seq, and return its counts."""
    source = BENCHES[bench][0]
    files = [source, VIEWS[view], MODEL]
    for path in files:
        if not (ROOT / path).is_file():
            raise LogicBenchError(f"{path} is missing (make all writes it)")
    name = ".".join(part for part in (bench, view, start) if part)
    image = out / f"{name}.vvp"

    # Compile; the only diagnostics allowed are the kit's specify notes
    compiled = run_tool(["iverilog", "-g2012", "-s", bench, "-o", str(image), *files, *cells],
                        out / f"{name}.compile.log")
    notes = [line for line in (compiled.stdout + compiled.stderr).splitlines()
             if line.strip() and KNOWN_COMPILE_NOTE not in line]
    if notes:
        raise LogicBenchError(f"iverilog on {bench} ({view}): {notes[0]}")

    # Run and count
    log = out / f"{name}.log"
    plusargs = [f"+view={view}"] + ([f"+{start}"] if start else [])
    run_tool(["vvp", "-n", str(image), *plusargs], log)
    return read_log(log, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pinwake logic bench and reset test in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder for the compiled benches and their logs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)

    try:
        cells = cell_models()
        results = {}
        for run in RUNS:
            bench, view, start = run
            started = time.monotonic()
            counts = simulate(bench, view, start, out, cells)
            results[run] = counts
            summary = ", ".join(f"{counts[name]} {name}" for name in BENCHES[bench][1])
            condition = f", {start.replace('_', ' ')} at power-up" if start else ""
            print(f"logic: {bench} on the {view} of pw_seq{condition}: {summary}, "
                  f"{counts['complaints']} complaints of the model "
                  f"({time.monotonic() - started:.1f} s)", file=sys.stderr)
        totals = figures(results)
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
