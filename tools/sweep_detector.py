#!/usr/bin/env python3
"""RBL detector over the corners and crossings"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("trip_frac", "det_ps", "kill_ps", "wl_off_ps", "sae_ps")
# the crossings that no corner covers: slow and cold, fast and hot at the low supply
CROSSINGS = [("ss_cold", "ss", 1.08, -40), ("ff_hot_low", "ff", 1.08, 105), ("fs_low", "fs", 1.08, 105)]
LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$")


def conditions():
    limits = tomllib.loads((ROOT / "signoff" / "pinwake.limits.toml").read_text())
    found = [(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits["corner"]]
    if not found:
        raise SystemExit("sweep_detector: no corners in signoff/pinwake.limits.toml")
    return found + CROSSINGS


def netlist():
    """The pw_rtim netlist with its top .subckt restored and no .end."""
    path = ROOT / "build" / "xschem" / "pw_rtim.spice"
    if not path.is_file():
        raise SystemExit(f"sweep_detector: {path} is missing; run make netlists")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(name, process, vdd, temp, out, kit):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    (folder / "models.spice").write_text(f".lib {models} mos_{process}\n.temp {temp}\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(netlist())
    shutil.copy(ROOT / "benches" / "detector.sp", folder / "detector.sp")
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "detector.sp"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.M):
        raise SystemExit(f"sweep_detector: {name}: ngspice failed, see {folder / 'run.log'}")
    values = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise SystemExit(f"sweep_detector: {name}: no {', '.join(missing)} in {folder / 'run.log'}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="the RBL detector at every corner and crossing")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings" / "detector"))
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    out = Path(args.out)
    rows = []
    for name, process, vdd, temp in conditions():
        print(f"sweep_detector: {name} ({process}, {vdd} V, {temp} C)", file=sys.stderr)
        rows.append((name, process, vdd, temp, run(name, process, vdd, temp, out, kit)))
    print("| condition | process | VDD (V) | T (C) | trip (VDD) | trip to DET (ps) | to WLEN (ps) "
          "| to word line off (ps) | to SAE (ps) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, process, vdd, temp, values in rows:
        print(f"| {name} | {process} | {vdd:.2f} | {temp} | {values['trip_frac']:.3f} | {values['det_ps']:.0f} "
              f"| {values['kill_ps']:.0f} | {values['wl_off_ps']:.0f} | {values['sae_ps']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
