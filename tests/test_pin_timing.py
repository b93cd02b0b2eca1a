"""Setup and hold at the pins, on waveforms with known answers."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pin_timing  # noqa: E402
from measure import FAIL_NS, MeasureError  # noqa: E402

VDD = 1.2
NS = 1e-9
STEP = 0.002 * NS
LIMITS = {"setup_ns": 0.3, "hold_ns": 0.15}


def step(time, at_ns, low, high):
    """A 20 ps ramp from low to high centred on at_ns."""
    return low + (high - low) * np.clip((time - at_ns * NS) / (0.02 * NS) + 0.5, 0.0, 1.0)


def sweep_waves(time, edge, bits, boundary):
    """Pins that move at their offsets; an output takes the new level if its pin moved before
    edge + boundary, else keeps the old one."""
    vectors = {"time": time, "v(vsup)": np.full_like(time, VDD), "v(clk)": step(time, edge, 0, VDD),
               "v(wlgo)": step(time, edge + 0.8, 0, VDD)}
    for bit in bits:
        old, new = bit["old"] * VDD, bit["new"] * VDD
        vectors[f"v({bit['pin']})"] = step(time, edge + bit["offset_ns"], old, new)
        kept = new if bit["offset_ns"] < boundary else old
        vectors[f"v({bit['output']})"] = step(time, edge + 0.4, old, kept)
    for bank in "ab":
        for index in range(4):
            vectors[f"v(xdec.p{bank}{index})"] = np.zeros_like(time)
    vectors["v(xdec.pa2)"] = step(time, edge + 0.55, 0, VDD)
    return vectors


def bits_at(group, offsets):
    output = "a_q" if group == "addr" else "d_q"
    return [{"pin": f"{group}{index}", "output": f"{output}{index}", "group": group, "offset_ns": offset,
             "old": index % 2, "new": 1 - index % 2} for index, offset in enumerate(offsets)]


def write_plan(folder, cycles):
    plan = {"period_ns": 10.0, "sample_ns": 3.0, "limits": LIMITS, "cycles": cycles}
    path = Path(folder) / "pins.json"
    path.write_text(json.dumps(plan))
    return path


def write_wrdata(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in table:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def control_vectors(time, edge, ready, moves):
    """A control cycle: READY level after the edge and CS moving at each given offset."""
    vectors = {"v(ready)": np.full_like(time, ready * VDD), "v(rd)": np.zeros_like(time),
               "v(we_p)": np.zeros_like(time), "v(we)": np.zeros_like(time), "v(sleep)": np.zeros_like(time)}
    cs = np.zeros_like(time)
    level = 0
    for offset in moves:
        cs = cs + step(time, edge + offset, 0, VDD) * (1 if level == 0 else -1)
        level = 1 - level
    vectors["v(cs)"] = cs
    return vectors


# Setup and hold from the outcomes

@pytest.mark.parametrize("reverse", [False, True])
def test_window_known_boundary_in_either_order(reverse):
    results = [(-0.30, "new"), (-0.20, "new"), (-0.10, "neither"), (0.00, "old"), (0.10, "old")]
    if reverse:
        results = results[::-1]
    setup, hold = pin_timing.window(results)
    assert setup == pytest.approx(0.20)
    assert hold == pytest.approx(0.0)


def test_window_late_boundary_gives_hold_and_no_setup():
    setup, hold = pin_timing.window([(-0.1, "new"), (0.05, "new"), (0.12, "old"), (0.2, "old")])
    assert hold == pytest.approx(0.12)
    assert setup == 0.0


def test_window_old_among_new_ends_the_run():
    setup, hold = pin_timing.window([(-0.3, "new"), (-0.2, "old"), (-0.1, "new"), (0.1, "old")])
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(0.1)


def test_window_beyond_the_grid_fails():
    assert pin_timing.window([(-0.2, "new"), (0.3, "new")])[1] == FAIL_NS
    assert pin_timing.window([(-0.2, "old"), (0.3, "old")])[0] == FAIL_NS
    with pytest.raises(MeasureError):
        pin_timing.window([(0.1, "old")])


# Whole figures from waveforms

def sweep_and_controls(tmp_path, boundary, ready_after_sleep=0, control_moves=(-0.25, 0.12)):
    time = np.arange(0, 40 * NS, STEP)
    addr = bits_at("addr", [-0.2, -0.1, 0.05, 0.15])
    din = bits_at("din", [-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35])
    vectors = sweep_waves(time, 5.0, addr + din, boundary)
    vectors.update(control_vectors(time, 25.0, ready_after_sleep, control_moves))
    vectors["v(clk)"] = vectors["v(clk)"] + step(time, 25.0, 0, VDD) - step(time, 15.0, 0, VDD)
    write_wrdata(tmp_path / "pins.dat", vectors)
    cycles = [{"edge_ns": 5.0, "kind": "sweep", "bits": addr + din, "decode": True},
              {"edge_ns": 25.0, "kind": "control", "expect": {"ready": 0, "we_p": 0}}]
    return write_plan(tmp_path, cycles)


def test_figures_known_answer(tmp_path):
    plan = sweep_and_controls(tmp_path, boundary=0.10)
    values = pin_timing.figures(tmp_path, plan)
    assert values["hold_addr_ns"] == pytest.approx(0.15, abs=0.005)
    assert values["setup_addr_ns"] == 0.0
    assert values["hold_din_ns"] == pytest.approx(0.15, abs=0.005)
    assert values["hold_ns"] == pytest.approx(0.15, abs=0.005)
    assert values["control_fails"] == 0
    assert values["decode_margin_ns"] == pytest.approx(0.25, abs=0.005)


def test_figures_early_boundary_gives_setup(tmp_path):
    plan = sweep_and_controls(tmp_path, boundary=-0.18)
    values = pin_timing.figures(tmp_path, plan)
    assert values["setup_din_ns"] == pytest.approx(0.25, abs=0.005)
    assert values["hold_din_ns"] == 0.0
    assert values["setup_ns"] == pytest.approx(0.25, abs=0.005)


def test_control_wrong_outcome_and_move_beyond_limit(tmp_path):
    plan = sweep_and_controls(tmp_path, boundary=0.1, ready_after_sleep=1)
    assert pin_timing.figures(tmp_path, plan)["control_fails"] == 1
    plan = sweep_and_controls(tmp_path, boundary=0.1, control_moves=(-0.35, 0.2))
    assert pin_timing.figures(tmp_path, plan)["control_fails"] == 2


def test_missing_or_garbled_input_fails(tmp_path):
    plan = sweep_and_controls(tmp_path, boundary=0.1)
    assert pin_timing.main(["--dir", str(tmp_path), "--plan", str(tmp_path / "none.json")]) == 2
    (tmp_path / "bad.json").write_text("{not json")
    assert pin_timing.main(["--dir", str(tmp_path), "--plan", str(tmp_path / "bad.json")]) == 2
    lines = (tmp_path / "pins.dat").read_text().splitlines()
    header = lines[0].replace("v(a_q2)", "v(other)")
    (tmp_path / "pins.dat").write_text("\n".join([header] + lines[1:]) + "\n")
    assert pin_timing.main(["--dir", str(tmp_path), "--plan", str(plan)]) == 2
    (tmp_path / "pins.dat").write_text("")
    assert pin_timing.main(["--dir", str(tmp_path), "--plan", str(plan)]) == 2
