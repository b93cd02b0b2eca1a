"""Read current of the core's far cells, on waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import read_current  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
NS = 1e-9


def write_run(folder, bl_ua, blb_ua, baseline_ua=0.0, rise_ns=1.0, stop_ns=4.0, falling=False,
              replica_ua=140.0):
    """A word line rising at rise_ns over 0.1 ns, and the two sources drawing their baseline
    before it and their read current after it, as ngspice signs a current out of a source."""
    time = np.linspace(0.0, stop_ns * NS, 801)
    fraction = np.clip((time - rise_ns * NS) / (0.1 * NS), 0.0, 1.0)
    word_line = VDD * (1.0 - fraction) if falling else VDD * fraction
    columns = {"time": time, "v(wl15)": word_line}
    for name, read_ua in (("i(vbl15)", bl_ua), ("i(vblb14)", blb_ua), ("i(vrbl)", replica_ua)):
        columns[name] = -1e-6 * (baseline_ua + read_ua * fraction)
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.9e}" for name in names) for row in range(len(time))]
    (Path(folder) / "array_read.dat").write_text("\n".join(lines) + "\n")


def test_known_current(tmp_path):
    write_run(tmp_path, 20.0, 20.0)
    values = read_current.figures(tmp_path)
    assert values["i_read_ua"] == pytest.approx(20.0, abs=0.05)


def test_baseline_is_taken_off(tmp_path):
    write_run(tmp_path, 12.0, 12.0, baseline_ua=3.0)
    assert read_current.figures(tmp_path)["i_read_ua"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("bl_ua, blb_ua", [(11.0, 17.0), (17.0, 11.0)])
def test_least_of_the_two_sides(tmp_path, bl_ua, blb_ua):
    write_run(tmp_path, bl_ua, blb_ua)
    values = read_current.figures(tmp_path)
    assert values["i_read_bl_ua"] == pytest.approx(bl_ua, abs=0.05)
    assert values["i_read_blb_ua"] == pytest.approx(blb_ua, abs=0.05)
    assert values["i_read_ua"] == pytest.approx(11.0, abs=0.05)


def test_falling_word_line_fails(tmp_path):
    write_run(tmp_path, 20.0, 20.0, falling=True)
    with pytest.raises(MeasureError):
        read_current.figures(tmp_path)


def test_run_too_short_fails(tmp_path):
    write_run(tmp_path, 20.0, 20.0, rise_ns=1.0, stop_ns=1.5)
    with pytest.raises(MeasureError):
        read_current.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    assert read_current.main(["--dir", str(tmp_path)]) == 2


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, 20.0, 20.0)
    data = tmp_path / "array_read.dat"
    lines = data.read_text().splitlines()
    lines[100] = "0.1 word line"
    data.write_text("\n".join(lines) + "\n")
    assert read_current.main(["--dir", str(tmp_path)]) == 2


def test_missing_vector_fails(tmp_path):
    write_run(tmp_path, 20.0, 20.0)
    data = tmp_path / "array_read.dat"
    text = data.read_text().replace("i(vblb14)", "i(vblb13)", 1)
    data.write_text(text)
    assert read_current.main(["--dir", str(tmp_path)]) == 2


def test_prints_figures(tmp_path, capsys):
    write_run(tmp_path, 14.0, 16.0)
    assert read_current.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["i_read_ua"]) == pytest.approx(14.0, abs=0.05)
    assert float(printed["i_read_blb_ua"]) == pytest.approx(16.0, abs=0.05)


@pytest.mark.parametrize("bl_ua, blb_ua", [(18.0, 22.0), (22.0, 18.0)])
def test_replica_ratio_against_the_mean_cell(tmp_path, bl_ua, blb_ua):
    write_run(tmp_path, bl_ua, blb_ua, replica_ua=130.0)
    values = read_current.figures(tmp_path)
    assert values["i_replica_ua"] == pytest.approx(130.0, abs=0.1)
    assert values["replica_ratio"] == pytest.approx(6.5, abs=0.01)


def test_replica_that_draws_nothing(tmp_path):
    write_run(tmp_path, 20.0, 20.0, replica_ua=0.0)
    assert read_current.figures(tmp_path)["replica_ratio"] == pytest.approx(0.0, abs=0.01)


def test_missing_replica_vector_fails(tmp_path):
    write_run(tmp_path, 20.0, 20.0)
    data = tmp_path / "array_read.dat"
    data.write_text(data.read_text().replace("i(vrbl)", "i(vrblb)", 1))
    assert read_current.main(["--dir", str(tmp_path)]) == 2
