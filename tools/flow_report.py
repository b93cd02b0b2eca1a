#!/usr/bin/env python3
"""Figures of the routed pw_seq"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

STAGE = Path("results/ihp-sg13g2/pw_seq/base")
ROUTE_LOG = Path("logs/ihp-sg13g2/pw_seq/base/5_2_route.log")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(Exception):
    """A report that is missing, cut short or garbled."""


def route_violations(text):
    """The router's final violation count: the last DRT-0199 line of its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("the route log has no violation count (DRT-0199)")
    return int(counts[-1])


def parse_sta(text):
    """Worst setup and hold slack (ns) and the early and late derates from one corner's report."""
    if "pw_sta: end" not in text:
        raise ReportError("the timing report is cut short (no 'pw_sta: end')")
    figures = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise ReportError(f"the timing report has {len(found)} 'worst slack {kind}' lines")
        try:
            figures[key] = float(found[0])
        except ValueError:
            raise ReportError(f"worst {key} slack {found[0]!r} is not a number")
        if not math.isfinite(figures[key]):
            raise ReportError(f"worst {key} slack is {found[0]}: no path was timed")
    for edge in ("early", "late"):
        found = re.findall(rf"^pw_sta: derate set_timing_derate -{edge} (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise ReportError(f"the timing report has {len(found)} {edge} derates (one expected, on every delay)")
        try:
            figures[edge] = float(found[0])
        except ValueError:
            raise ReportError(f"{edge} derate {found[0]!r} is not a number")
    return figures


def derate_pct(corners):
    """The smallest derate in percent over every corner, early and late."""
    if not corners:
        raise ReportError("no corner was timed")
    least = None
    for figures in corners.values():
        for value in ((1.0 - figures["early"]) * 100.0, (figures["late"] - 1.0) * 100.0):
            least = value if least is None else min(least, value)
    return least


def run_sta(work, corner, sdc, script, timeout=300):
    """One corner in OpenSTA; returns its report text and keeps it beside the flow's results."""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / CORNERS[corner]
    results = work / STAGE
    for needed in (library, results / "6_final.v", results / "6_final.spef", sdc, script):
        if not needed.exists():
            raise ReportError(f"{needed} is missing")
    environment = dict(os.environ, PW_CORNER=corner, PW_LIB=str(library), PW_RESULTS=str(results),
                       PW_SDC=str(sdc), PW_OUT=str(work))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"OpenSTA at {corner}: {error}")
    text = done.stdout + done.stderr
    (work / f"sta_{corner}.txt").write_text(text)
    if done.returncode != 0:
        raise ReportError(f"OpenSTA at {corner} exited with {done.returncode}; see {work}/sta_{corner}.txt")
    return text


def main(argv=None):
    args = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    args.add_argument("work", help="the folder that flow/run.sh filled")
    args.add_argument("--sdc", default="flow/pw_seq.sdc")
    args.add_argument("--sta-script", default="flow/sta.tcl")
    opts = args.parse_args(argv)
    work = Path(opts.work).resolve()
    try:
        # Read the router's count
        log = work / ROUTE_LOG
        if not log.exists():
            raise ReportError(f"{log} is missing")
        violations = route_violations(log.read_text())
        print(f"flow: {violations} violations after detailed routing", file=sys.stderr)

        # Time each corner on its own
        corners = {}
        for corner in CORNERS:
            print(f"flow: timing the {corner} corner", file=sys.stderr)
            text = run_sta(work, corner, Path(opts.sdc).resolve(), Path(opts.sta_script).resolve())
            corners[corner] = parse_sta(text)
    except (ReportError, OSError, KeyError) as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate_pct(corners):.3f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
