#!/usr/bin/env python3
"""Pinwake timed model characterisation."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "pinwake.sv"
BITS = 16
WORD = 0xA5C3
ROW = 9
NGSPICE_SECONDS = 1800
ICARUS_SECONDS = 120

# Path deck timing, ns: header on, clamp off, then a read
WAKE_AT = 1.0
CLAMP_OFF_AT = 0.8
ISO_OFF_AT = 7.0
READ_AT = 8.0
WLGO_AFTER = 0.5
PATH_STOP = 12.0

# Macro decks: the read's edge and how long after it the run goes on
SEQ_AFTER = 2.0
READ_AFTER = 4.7


class CharacteriseError(Exception):
    """A simulation, a waveform or the model run that gives no figure."""


# Waveform figures

def crossing_after(time, values, level, start, rising, stop=None, what="signal"):
    """First crossing of level after start, in s; a missing crossing is an error."""
    stop = time[-1] if stop is None else stop
    found = measure.crossing(time, values, level, start, stop, rising)
    if found is None:
        edge = "rise" if rising else "fall"
        raise CharacteriseError(f"{what} does not {edge} through {level:.3f} V after {start * 1e9:.3f} ns")
    return found


def delay_ns(time, source, target, level, start, source_rising=True, target_rising=True,
             names=("source", "target")):
    """From source crossing level after start to the next target crossing, in ns."""
    begin = crossing_after(time, source, level, start, source_rising, what=names[0])
    end = crossing_after(time, target, level, begin, target_rising, what=names[1])
    return (end - begin) * 1e9


def last_output_ns(time, outputs, word, vdd, start, stop):
    """From start to the last output bit's 50% crossing towards word, in ns.

    Every bit must hold its value of word at stop, and a bit that already held it at start
    does not count.
    """
    if len(outputs) != BITS:
        raise CharacteriseError(f"{len(outputs)} outputs, expected {BITS}")
    last = None
    for index, values in enumerate(outputs):
        want = (word >> index) & 1
        after = measure.value_at(time, values, stop)
        if (after > 0.7 * vdd) != bool(want) or 0.3 * vdd <= after <= 0.7 * vdd:
            raise CharacteriseError(f"DOUT{index} is {after:.3f} V at {stop * 1e9:.3f} ns, expected {want}")
        before = measure.value_at(time, values, start)
        if (before > vdd / 2) == bool(want):
            continue
        hit = crossing_after(time, values, vdd / 2, start, bool(want), stop, what=f"DOUT{index}")
        last = hit if last is None else max(last, hit)
    if last is None:
        raise CharacteriseError("no output toggles in the read")
    return (last - start) * 1e9


def settle_ns(time, values, level, start):
    """From start to the last rise through level, in ns; the signal must end above it."""
    if values[-1] < level:
        raise CharacteriseError(f"supply ends at {values[-1]:.3f} V, below {level:.3f} V")
    inside = time >= start
    below = np.nonzero(inside & (values < level))[0]
    if len(below) == 0:
        return 0.0
    k = below[-1]
    t = time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])
    return (t - start) * 1e9


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise CharacteriseError(f"transistor read access of {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def model_access(text):
    """The model bench's access_ns line from Icarus's output."""
    found = re.findall(r"^access_ns = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CharacteriseError(f"model bench printed {len(found)} access_ns lines")
    if not re.search(r"^failures = 0\s*$", text, re.MULTILINE):
        raise CharacteriseError("model bench reports failures")
    return float(found[0])


def check_log(path):
    """Fail on any ngspice error in a run's log."""
    if not path.is_file():
        raise CharacteriseError(f"{path}: no log")
    text = path.read_text(errors="replace")
    for pattern in (r"^\s*Error", r"timestep too small", r"simulation\(s\) aborted", r"run simulation\(s\) aborted",
                    r"doAnalyses: .*failed", r"no such vector"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise CharacteriseError(f"{path.name}: {match.group(0).strip()}")


# Deck text

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise CharacteriseError(f"deck placeholders left: {', '.join(sorted(set(left)))}")
    return text


def storage_name(netlist):
    """The array's storage node pattern, from the extracted or the schematic netlist."""
    text = Path(netlist).read_text(errors="replace")
    if re.search(r"\bxr0c0_q\b", text):
        return "xarray.xr{row}c{col}_{side}"
    if re.search(r"^\.subckt pw_array\b", text, re.MULTILINE | re.IGNORECASE) and "pw_bitcell" in text:
        return "xarray.xr{row}c{col}.{side}"
    raise CharacteriseError(f"{netlist}: no pw_array storage nodes found")


def array_ic(contents, pattern):
    lines = ["* array contents at t = 0"]
    for row in range(len(contents)):
        for col in range(BITS):
            one = (contents[row] >> col) & 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".ic v({pattern.format(row=row, col=col, side='q')})={q} "
                         f"v({pattern.format(row=row, col=col, side='qb')})={qb}")
    return "\n".join(lines) + "\n"


def read_sequence():
    """Reset, one idle edge for READY, and the read of WORD from ROW."""
    contents = [stimulus.pattern_word(n) for n in range(16)]
    contents[ROW] = WORD
    sequence = stimulus.Sequence()
    sequence.add("idle")
    sequence.add("read", addr=ROW, data=WORD)
    return stimulus.with_din(sequence), contents


def path_sources():
    """Bench sources of the read path deck, in the sequencer's order."""
    edge = READ_AT
    sources = [
        stimulus.pwl("vddp_dis", [(0.0, 1), (CLAMP_OFF_AT, 0)]),
        stimulus.pwl("hdr_n", [(0.0, 1), (WAKE_AT, 0)]),
        stimulus.pwl("iso", [(0.0, 1), (ISO_OFF_AT, 0)]),
        stimulus.pwl("pre_i", [(0.0, 1), (edge, 0)]),
        stimulus.pwl("rd", [(0.0, 0), (edge, 1)]),
        stimulus.pwl("wlgo", [(0.0, 0), (edge + WLGO_AFTER, 1)]),
        stimulus.pwl("we_p", [(0.0, 0)]),
        stimulus.pwl("d", [(0.0, 0)]),
    ]
    for bit in range(4):
        sources.append(stimulus.pwl(f"a_q{bit}", [(0.0, (ROW >> bit) & 1)]))
    sources.append(f".param tstop={PATH_STOP:.3f}n")
    return "\n".join(sources) + "\n"


def columns_seq():
    lines = []
    for i in range(BITS):
        lines.append(f"xpre{i} bl{i} blb{i} pre_n vddp pw_pre")
        lines.append(f"xwdrv{i} bl{i} blb{i} we_p d_q{i} vddp 0 pw_wdrv")
        lines.append(f"cd_q{i} d_q{i} 0 4f")
    return "\n".join(lines)


def columns_path():
    lines = []
    for i in range(BITS):
        lines.append(f"xcol{i} bl{i} blb{i} pre_n we_p d sae iso dout{i} vddp vdd_macro 0 pw_colio")
        lines.append(f"cdout{i} dout{i} 0 5f")
        lines.append(f"xload{i} dout{i}_n dout{i} vbench 0 sg13g2_inv_1")
        lines.append(f"cload{i} dout{i} 0 10f")
    return "\n".join(lines)


def pin_buffers():
    lines = [f"xbaddr{i} addr{i} addr{i}_src vbench 0 sg13g2_buf_1" for i in range(4)]
    lines += [f"xbdin{i} din{i} din{i}_src vbench 0 sg13g2_buf_1" for i in range(BITS)]
    return "\n".join(lines)


# Runs

def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = time.monotonic()
    cpu = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{name}: ngspice ran past {NGSPICE_SECONDS} s") from None
    used = os.times()
    child = (used.children_user - cpu.children_user) + (used.children_system - cpu.children_system)
    print(f"characterise: {name} deck: {time.monotonic() - started:.1f} s wall, {child:.1f} s CPU", flush=True)
    if result.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice exit {result.returncode}")
    check_log(log)
    return measure.load_wrdata(folder / f"{name}.dat")


def run_model(folder, parameters):
    lines = [f"localparam real {key} = {value:.4f};" for key, value in parameters.items()]
    (folder / "parameters.svh").write_text("// generated by tools/characterise.py\n" + "\n".join(lines) + "\n")
    image = folder / "access.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image),
                                str(MODEL), str(DECKS / "access_tb.sv")],
                               capture_output=True, text=True, timeout=ICARUS_SECONDS)
    except FileNotFoundError:
        raise CharacteriseError("iverilog is not installed") from None
    if built.returncode != 0 or built.stderr.strip():
        raise CharacteriseError(f"iverilog: {built.stderr.strip() or built.returncode}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=ICARUS_SECONDS)
    (folder / "access.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise CharacteriseError(f"vvp exit {ran.returncode}: {ran.stdout[-500:]}")
    return model_access(ran.stdout)


def characterise(folder, header, netlist):
    for path in (folder, header, netlist):
        if not path.exists():
            raise CharacteriseError(f"{path}: no such file or folder")
    values = {"HEADER": str(header), "NETLIST": str(netlist), "ROOT": str(ROOT)}
    sequence, contents = read_sequence()
    read_cycle = sequence.cycles[-1]
    pattern = storage_name(netlist)
    (folder / "array_ic.spice").write_text(array_ic(contents, pattern))
    figures = {}

    # Sequencer: clock pin to WLGO at the read's edge, to READY at the idle edge
    edge = read_cycle["edge_ns"]
    (folder / "seq_stimulus.spice").write_text(
        stimulus.macro_sources(sequence) + f".param tstop={edge + SEQ_AFTER:.3f}n\n")
    din = " ".join(f"din{i}" for i in range(BITS))
    d_q = " ".join(f"d_q{i}" for i in range(BITS))
    seq = run_ngspice(folder, "seq", fill((DECKS / "seq.sp").read_text(), {
        **values, "PIN_BUFFERS": pin_buffers(), "DIN": din, "D_Q": d_q, "COLUMNS": columns_seq()}))
    t = measure.vector(seq, "time")
    vdd = measure.supply(seq)
    clk, wlgo = measure.vector(seq, "v(clk)"), measure.vector(seq, "v(wlgo)")
    figures["t_clk_wlgo_ns"] = delay_ns(t, clk, wlgo, vdd / 2, (edge - 0.5) * 1e-9, names=("CLK", "WLGO"))
    first = sequence.cycles[0]["edge_ns"]
    figures["t_clk_ready_ns"] = delay_ns(t, clk, measure.vector(seq, "v(ready)"), vdd / 2, (first - 0.5) * 1e-9,
                                         names=("CLK", "READY"))

    # Read path: header on from asleep, then WLGO to SAE and SAE to the last DOUT
    saves = ["v(vsup)", "v(hdr_n_in)", "v(vddp)", "v(wlgo)", "v(sae)", f"v(wl{ROW})"]
    saves += [f"v(dout{i})" for i in range(BITS)]
    (folder / "path_stimulus.spice").write_text(path_sources())
    path = run_ngspice(folder, "path", fill((DECKS / "path.sp").read_text(), {
        **values, "COLUMNS": columns_path(), "SAVES": " ".join(saves)}))
    t = measure.vector(path, "time")
    vdd = measure.supply(path)
    hdr = crossing_after(t, measure.vector(path, "v(hdr_n_in)"), vdd / 2, CLAMP_OFF_AT * 1e-9, False, what="HDR_N")
    asleep = measure.value_at(t, measure.vector(path, "v(vddp)"), hdr)
    if asleep > 0.1 * vdd:
        raise CharacteriseError(f"VDDP is {asleep:.3f} V as the header turns on, not asleep")
    before_read = t <= ISO_OFF_AT * 1e-9
    figures["t_wake_ns"] = settle_ns(t[before_read], measure.vector(path, "v(vddp)")[before_read], 0.95 * vdd, hdr)
    if hdr + figures["t_wake_ns"] * 1e-9 > ISO_OFF_AT * 1e-9:
        raise CharacteriseError(f"VDDP settles {figures['t_wake_ns']:.2f} ns after the header turns on, "
                                f"after the path deck releases the clamps")
    wlgo = measure.vector(path, "v(wlgo)")
    sae = measure.vector(path, "v(sae)")
    start = (READ_AT - 0.2) * 1e-9
    figures["t_wlgo_wl_ns"] = delay_ns(t, wlgo, measure.vector(path, f"v(wl{ROW})"), vdd / 2, start,
                                       names=("WLGO", "word line"))
    figures["t_wlgo_sae_ns"] = delay_ns(t, wlgo, sae, vdd / 2, start, names=("WLGO", "SAE"))
    sae_at = crossing_after(t, sae, vdd / 2, start, True, what="SAE")
    outputs = [measure.vector(path, f"v(dout{i})") for i in range(BITS)]
    figures["t_sae_dout_ns"] = last_output_ns(t, outputs, WORD, vdd, sae_at, t[-1])

    # Model in Icarus with these delays
    parameters = {
        "T_CLK_WLGO": figures["t_clk_wlgo_ns"],
        "T_WLGO_SAE": figures["t_wlgo_sae_ns"],
        "T_SAE_DOUT": figures["t_sae_dout_ns"],
        "T_SETUP": 0.30,
        "T_HOLD": 0.15,
        "T_CLK_READY": figures["t_clk_ready_ns"],
        "T_WAKE": figures["t_wake_ns"],
    }
    figures["access_ns"] = run_model(folder, parameters)
    print(f"characterise: model read access {figures['access_ns']:.4f} ns", flush=True)

    # Whole macro on the extracted core, one read
    saves = ["v(vsup)", "v(clk)", "v(xmacro.wlgo)", "v(xmacro.sae)"] + [f"v(dout{i})" for i in range(BITS)]
    (folder / "read_stimulus.spice").write_text(
        stimulus.macro_sources(sequence) + f".param tstop={edge + READ_AFTER:.3f}n\n")
    read = run_ngspice(folder, "read", fill((DECKS / "read.sp").read_text(), {**values, "SAVES": " ".join(saves)}))
    t = measure.vector(read, "time")
    vdd = measure.supply(read)
    clk = measure.vector(read, "v(clk)")
    clock_at = crossing_after(t, clk, vdd / 2, (edge - 0.5) * 1e-9, True, what="CLK")
    outputs = [measure.vector(read, f"v(dout{i})") for i in range(BITS)]
    figures["read_access_ns"] = last_output_ns(t, outputs, WORD, vdd, clock_at, t[-1])
    wlgo = measure.vector(read, "v(xmacro.wlgo)")
    sae = measure.vector(read, "v(xmacro.sae)")
    figures["read_clk_wlgo_ns"] = delay_ns(t, clk, wlgo, vdd / 2, (edge - 0.5) * 1e-9, names=("CLK", "WLGO"))
    figures["read_wlgo_sae_ns"] = delay_ns(t, wlgo, sae, vdd / 2, clock_at, names=("WLGO", "SAE"))
    sae_at = crossing_after(t, sae, vdd / 2, clock_at, True, what="SAE")
    figures["read_sae_dout_ns"] = last_output_ns(t, outputs, WORD, vdd, sae_at, t[-1])

    figures["access_error_pct"] = error_pct(figures["access_ns"], figures["read_access_ns"])
    return figures


SOURCES = {
    "t_clk_wlgo_ns": "schematic: pw_seq with its loads",
    "t_clk_ready_ns": "schematic: pw_seq with its loads",
    "t_wake_ns": "schematic: pw_hdr with the periphery and the extracted core on VDDP",
    "t_wlgo_wl_ns": "extracted core with the schematic decoder",
    "t_wlgo_sae_ns": "extracted core with the schematic pw_rtim and decoder",
    "t_sae_dout_ns": "schematic: pw_sa and pw_dout on the extracted bitlines",
    "access_ns": "model in Icarus",
    "read_access_ns": "whole macro, extracted core",
    "read_clk_wlgo_ns": "whole macro, extracted core",
    "read_wlgo_sae_ns": "whole macro, extracted core",
    "read_sae_dout_ns": "whole macro, extracted core",
    "access_error_pct": "model against the whole macro",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist"):
        if not getattr(args, name):
            print(f"characterise: no {name} (run under signoff, or give --{name})", file=sys.stderr)
            return 2
    folder = Path(args.dir).resolve()
    try:
        figures = characterise(folder, Path(args.header).resolve(), Path(args.netlist).resolve())
    except (CharacteriseError, MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"# {name}: {SOURCES[name]}")
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
