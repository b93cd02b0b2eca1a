#!/usr/bin/env python3
"""Pinwake macro area estimate"""
import argparse
import json
import re
import sys
from pathlib import Path

GATE_PITCH_EXTRA_UM = 0.54  # contact and spacing beside each gate
DIFFUSION_ENDS_UM = 0.80  # diffusion beyond the channel, both ends
LAYOUT_FACTOR = 2.0  # wiring, wells and ties over the devices alone
SEQUENCER_UTILISATION = 0.70  # a dense block in the macro, against the flow's 40%
CORE_UM2 = 2149.2  # bounding box of build/layout/pw_array.gds (make layout)

# Undrawn periphery: leaf cell and how many the macro holds (pw_colio: 16 columns and the
# replica column's precharge, write driver and sense amplifier)
PERIPHERY = {"pw_pre": 17, "pw_wdrv": 17, "pw_sa": 17, "pw_dout": 16, "pw_predec": 2, "pw_wldrv": 16,
             "pw_rtim": 1, "pw_hdr": 1}
DEVICE = re.compile(r"^X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_[np]mos\s+(.*)$", re.I)
VALUE = re.compile(r"(\w+)=([0-9.eE+-]+)(u|n)?")


def parameters(text):
    scale = {"u": 1.0, "n": 1e-3, "": 1.0}
    return {name.lower(): float(number) * scale[unit] for name, number, unit in VALUE.findall(text)}


def device_area_um2(netlist):
    """Area of every MOS finger in a leaf cell's netlist, in um2.

    Each finger takes its contacted gate pitch by its width plus the diffusion ends. The caller
    doubles the sum for the wiring and wells of a periphery cell that is not drawn.
    """
    total, count = 0.0, 0
    for line in Path(netlist).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = parameters(match.group(1))
        if "w" not in values or "l" not in values:
            raise SystemExit(f"area_estimate: {netlist}: device without w or l: {line.strip()}")
        fingers = values.get("ng", 1.0)
        width = values["w"] / fingers
        total += fingers * (values["l"] + GATE_PITCH_EXTRA_UM) * (width + DIFFUSION_ENDS_UM)
        count += 1
    if count == 0:
        raise SystemExit(f"area_estimate: {netlist} has no MOS device")
    return total


def sequencer_cell_um2(flow):
    report = json.loads((Path(flow) / "logs/ihp-sg13g2/pw_seq/base/6_report.json").read_text())
    total = report["finish__design__instance__area"]
    fill = report.get("finish__design__instance__area__class:fill_cell", 0.0)
    return total - fill


def main(argv=None):
    parser = argparse.ArgumentParser(description="macro area estimate")
    parser.add_argument("--flow", default="build/flow", help="the folder that flow/run.sh filled")
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--core-um2", type=float, default=CORE_UM2, help="the drawn core's measured area")
    args = parser.parse_args(argv)

    print("area_estimate: drawn core %.0f um2 (measured)" % args.core_um2)
    cells = sequencer_cell_um2(args.flow)
    sequencer = cells / SEQUENCER_UTILISATION
    print("area_estimate: pw_seq cells %.0f um2 (routed flow), %.0f um2 at %.0f%% utilisation"
          % (cells, sequencer, 100 * SEQUENCER_UTILISATION))
    periphery = 0.0
    for cell, copies in PERIPHERY.items():
        area = LAYOUT_FACTOR * device_area_um2(Path(args.netlists) / f"{cell}.spice")
        periphery += copies * area
        print("area_estimate: %-9s %2d x %6.1f um2 (estimated from its devices)" % (cell, copies, area))
    total = args.core_um2 + sequencer + periphery
    print("area_estimate: periphery %.0f um2, macro %.0f um2 (estimated)" % (periphery, total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
