#!/usr/bin/env python3
"""Plot one read of the read bench for the datasheet: clock, word line, replica bitline,
sense enable, one column's bitlines and its output.

    python3 tools/plot_read.py RUN_FOLDER OUT.png [--title TEXT]
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--title", default="Read of word 6 after word 9, tt 1.20 V 27 C (schematic)")
    args = parser.parse_args(argv)
    waves = measure.load_wrdata(Path(args.run) / "read.dat")
    time = waves["time"] * 1e9
    window = (time >= 24.5) & (time <= 29.0)
    traces = [
        ("v(clk)", "CLK"), ("v(xmacro.wl6)", "WL6"), ("v(xmacro.rbl)", "RBL"),
        ("v(xmacro.sae)", "SAE"), ("v(xmacro.bl0)", "BL0"), ("v(xmacro.blb0)", "BLB0"), ("v(dout0)", "DOUT0"),
    ]
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for name, label in traces:
        axis.plot(time[window] - 25.0, waves[name][window], label=label, linewidth=1.2)
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_read: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
