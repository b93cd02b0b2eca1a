#!/usr/bin/env python3
"""Read current of the core's far cells and of its replica column, from the array_read bench."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, load_wrdata, vector  # noqa: E402

SOURCES = {"bl": "i(vbl15)", "blb": "i(vblb14)", "replica": "i(vrbl)"}
DATA_SIDES = ("bl", "blb")
WORD_LINE = "v(wl15)"
SETTLE_S = 0.5e-9  # after the word line reaches 90%, before the current is averaged
MIN_WINDOW_S = 0.5e-9


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    rule = getattr(np, "trapezoid", None) or np.trapz
    return float(rule(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def read_currents(waves):
    """Each source's current once the word line is up, less its current before the word line
    rose, in uA, so only the current that the word line turns on is counted."""
    time = vector(waves, "time")
    word_line = vector(waves, WORD_LINE)
    high = float(word_line.max())
    low = float(word_line[0])
    if high - low < 0.5:
        raise MeasureError(f"the word line never rose (from {low:.3f} V to at most {high:.3f} V)")
    rising = np.nonzero(word_line >= low + 0.1 * (high - low))[0]
    risen = np.nonzero(word_line >= low + 0.9 * (high - low))[0]
    start = time[risen[0]] + SETTLE_S
    if time[-1] - start < MIN_WINDOW_S:
        raise MeasureError("the run ends before the read current has settled")
    before = time[rising[0]]
    if before - time[0] < MIN_WINDOW_S:
        raise MeasureError("the word line rises before a baseline can be taken")
    currents = {}
    for side, name in SOURCES.items():
        current = vector(waves, name)
        baseline = mean_over(time, current, time[0], before)
        reading = mean_over(time, current, start, time[-1])
        currents[side] = abs(reading - baseline) * 1e6
    return currents


def figures(run):
    currents = read_currents(load_wrdata(Path(run) / "array_read.dat"))
    values = {f"i_read_{side}_ua": currents[side] for side in DATA_SIDES}
    values["i_read_ua"] = min(values.values())
    cell_mean = sum(currents[side] for side in DATA_SIDES) / len(DATA_SIDES)
    values["i_replica_ua"] = currents["replica"]
    values["replica_ratio"] = currents["replica"] / cell_mean
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="read current of the core's far cells")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        values = figures(args.dir)
    except MeasureError as error:
        print(f"read_current: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
