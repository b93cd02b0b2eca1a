#!/usr/bin/env python3
"""Setup and hold at the macro's pins"""
import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import FAIL_NS, MeasureError, crossing, last_crossing, load_wrdata, value_at, vector  # noqa: E402

SEARCH = 0.3e-9  # a pin's move is looked for this close to its planned time


def supply(waves):
    return float(vector(waves, "v(vsup)")[len(vector(waves, "time")) // 2])


def level(value, vdd):
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return None


def clock_at(waves, edge_ns, vdd):
    time = vector(waves, "time")
    found = crossing(time, vector(waves, "v(clk)"), vdd / 2, (edge_ns - 0.5) * 1e-9, (edge_ns + 0.5) * 1e-9, True)
    if found is None:
        raise MeasureError(f"no rising clock near {edge_ns} ns")
    return found


def outcomes(waves, plan, vdd):
    """(group, measured offset in ns, 'new', 'old' or 'neither') for every swept bit."""
    time = vector(waves, "time")
    found = []
    for cycle in plan["cycles"]:
        if cycle["kind"] != "sweep":
            continue
        clock = clock_at(waves, cycle["edge_ns"], vdd)
        sample = clock + plan["sample_ns"] * 1e-9
        for bit in cycle["bits"]:
            planned = clock + bit["offset_ns"] * 1e-9
            moved = crossing(time, vector(waves, f"v({bit['pin']})"), vdd / 2, planned - SEARCH,
                             planned + SEARCH, rising=bit["new"] == 1)
            if moved is None:
                raise MeasureError(f"{bit['pin']} does not move near {bit['offset_ns']} ns after {cycle['edge_ns']} ns")
            got = level(value_at(time, vector(waves, f"v({bit['output']})"), sample), vdd)
            verdict = "new" if got == bit["new"] else "old" if got == bit["old"] else "neither"
            found.append((bit["group"], (moved - clock) * 1e9, verdict))
    return found


def window(results):
    """Setup and hold in ns from one group's (offset, verdict) pairs.

    Hold is the earliest offset from which every later move keeps the old level, and setup the
    latest time before the edge ahead of which every move takes the new level. A required time
    below zero is given as 0, and a boundary that the grid does not reach as FAIL_NS.
    """
    ordered = sorted(results)
    if len(ordered) < 2:
        raise MeasureError("fewer than two swept moves")
    hold = FAIL_NS
    for index in range(len(ordered) - 1, -1, -1):
        if ordered[index][1] != "old":
            break
        hold = ordered[index][0]
    setup = FAIL_NS
    for offset, verdict in ordered:
        if verdict != "new":
            break
        setup = -offset
    hold = hold if hold == FAIL_NS else max(hold, 0.0)
    setup = setup if setup == FAIL_NS else max(setup, 0.0)
    return setup, hold


def pulsed(waves, name, start, stop, vdd):
    time = vector(waves, "time")
    return crossing(time, vector(waves, name), vdd / 2, start, stop, rising=True) is not None


def control_moves(waves, clock, vdd):
    """Offsets in ns of every move of CS, WE and SLEEP within half a nanosecond of an edge."""
    time = vector(waves, "time")
    offsets = []
    for pin in ("cs", "we", "sleep"):
        for rising in (True, False):
            hit = crossing(time, vector(waves, f"v({pin})"), vdd / 2, clock - 0.5e-9, clock + 0.5e-9, rising)
            if hit is not None:
                offsets.append((hit - clock) * 1e9)
    return offsets


def control_fails(waves, plan, vdd):
    """Wrong outcomes of the control cycles, and moves that landed outside the limits they test."""
    time = vector(waves, "time")
    setup, hold = plan["limits"]["setup_ns"], plan["limits"]["hold_ns"]
    fails = 0
    for cycle in plan["cycles"]:
        if cycle["kind"] != "control":
            continue
        clock = clock_at(waves, cycle["edge_ns"], vdd)
        sample = clock + plan["sample_ns"] * 1e-9
        half = clock + plan["period_ns"] * 0.5e-9
        offsets = control_moves(waves, clock, vdd)
        if not offsets:
            raise MeasureError(f"no control pin moves near the edge at {cycle['edge_ns']} ns")
        fails += sum(1 for offset in offsets if offset < -setup or offset > hold)
        for name, want in cycle["expect"].items():
            if name in ("wlgo", "we_p"):
                got = int(pulsed(waves, f"v({name})", clock, half, vdd))
            else:
                got = level(value_at(time, vector(waves, f"v({name})"), sample), vdd)
            if got != want:
                fails += 1
    return fails


def decode_margin(waves, plan, vdd):
    """Least time, in ns, from the last predecoder move to WLGO rising, over the control cycles
    whose ADDR moves at the setup limit."""
    time = vector(waves, "time")
    lines = [f"v(xdec.p{bank}{index})" for bank in "ab" for index in range(4)]
    least = None
    for cycle in plan["cycles"]:
        if not cycle.get("decode"):
            continue
        clock = clock_at(waves, cycle["edge_ns"], vdd)
        half = clock + plan["period_ns"] * 0.5e-9
        go = crossing(time, vector(waves, "v(wlgo)"), vdd / 2, clock, half, rising=True)
        if go is None:
            return -FAIL_NS
        moved = last_crossing(time, waves, lines, vdd / 2, clock, half)
        if moved is None:
            continue
        margin = (go - moved) * 1e9
        least = margin if least is None else min(least, margin)
    if least is None:
        raise MeasureError("no predecoder output moves in the decode cycles")
    return least


def figures(run, plan_path):
    path = Path(plan_path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        plan = json.loads(path.read_text())
    except ValueError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from None
    for key in ("cycles", "period_ns", "sample_ns", "limits"):
        if key not in plan:
            raise MeasureError(f"{path}: no {key}")
    waves = load_wrdata(Path(run) / "pins.dat")
    vdd = supply(waves)
    found = outcomes(waves, plan, vdd)
    values = {}
    for group in ("addr", "din"):
        setup, hold = window([(offset, verdict) for kind, offset, verdict in found if kind == group])
        values[f"setup_{group}_ns"] = setup
        values[f"hold_{group}_ns"] = hold
    values["setup_ns"] = max(values["setup_addr_ns"], values["setup_din_ns"])
    values["hold_ns"] = max(values["hold_addr_ns"], values["hold_din_ns"])
    values["control_fails"] = control_fails(waves, plan, vdd)
    values["decode_margin_ns"] = decode_margin(waves, plan, vdd)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup and hold at the macro's pins")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plan", default="benches/pins.json")
    args = parser.parse_args(argv)
    print(f"pin_timing: reading {args.dir}", file=sys.stderr)
    try:
        values = figures(args.dir, args.plan)
    except MeasureError as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
