"""Figures of the model's characterisation bench, on waveforms of known answer."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import characterise as ch  # noqa: E402
from characterise import CharacteriseError  # noqa: E402

VDD = 1.2
NS = 1e-9
TIME = np.linspace(0, 10 * NS, 10001)


def ramp(at_ns, rising=True, width_ns=0.1):
    """A full-swing edge centred on at_ns."""
    level = np.clip((TIME - at_ns * NS) / (width_ns * NS) + 0.5, 0, 1) * VDD
    return level if rising else VDD - level


def test_delay_known_answer():
    source, target = ramp(2.0), ramp(2.3)
    assert ch.delay_ns(TIME, source, target, VDD / 2, 0) == pytest.approx(0.3, abs=0.002)


def test_delay_sees_the_edge_asked_for():
    source, target = ramp(2.0), ramp(2.3, rising=False)
    assert ch.delay_ns(TIME, source, target, VDD / 2, 0, target_rising=False) == pytest.approx(0.3, abs=0.002)
    with pytest.raises(CharacteriseError):
        ch.delay_ns(TIME, source, target, VDD / 2, 0, target_rising=True)


def test_delay_target_before_source_fails():
    # a target that moved ahead of its cause is not a delay
    with pytest.raises(CharacteriseError):
        ch.delay_ns(TIME, ramp(3.0), ramp(2.0), VDD / 2, 0)


def test_last_output_picks_the_latest_bit_in_either_order():
    word = 0x0003
    for late in (0, 1):
        outputs = [np.zeros_like(TIME) for _ in range(16)]
        outputs[late] = ramp(4.0)
        outputs[1 - late] = ramp(3.0)
        assert ch.last_output_ns(TIME, outputs, word, VDD, 2 * NS, 9 * NS) == pytest.approx(2.0, abs=0.002)


def test_last_output_counts_falling_bits():
    word = 0x0001
    outputs = [np.full_like(TIME, VDD) for _ in range(16)]
    outputs[0] = np.full_like(TIME, VDD)
    for index in range(1, 16):
        outputs[index] = ramp(2.5 + 0.1 * index, rising=False)
    assert ch.last_output_ns(TIME, outputs, word, VDD, 2 * NS, 9 * NS) == pytest.approx(2.0, abs=0.002)


def test_last_output_wrong_word_fails():
    outputs = [np.zeros_like(TIME) for _ in range(16)]
    outputs[0] = ramp(3.0)
    with pytest.raises(CharacteriseError):
        ch.last_output_ns(TIME, outputs, 0x0002, VDD, 2 * NS, 9 * NS)


def test_last_output_needs_a_toggle_and_sixteen_bits():
    outputs = [np.zeros_like(TIME) for _ in range(16)]
    with pytest.raises(CharacteriseError):
        ch.last_output_ns(TIME, outputs, 0x0000, VDD, 2 * NS, 9 * NS)
    with pytest.raises(CharacteriseError):
        ch.last_output_ns(TIME, outputs[:15], 0x0000, VDD, 2 * NS, 9 * NS)


def test_settle_known_answer():
    supply = VDD * (1 - np.exp(-np.clip(TIME - 1 * NS, 0, None) / (0.5 * NS)))
    # 95% of the way after three time constants
    assert ch.settle_ns(TIME, supply, 0.95 * VDD, 1 * NS) == pytest.approx(1.5 * np.log(20) / 3, abs=0.005)


def test_settle_takes_the_last_dip():
    supply = np.full_like(TIME, VDD)
    supply[(TIME > 2 * NS) & (TIME < 4 * NS)] = 0.5 * VDD
    assert ch.settle_ns(TIME, supply, 0.95 * VDD, 1 * NS) == pytest.approx(3.0, abs=0.002)


def test_settle_never_reached_fails():
    with pytest.raises(CharacteriseError):
        ch.settle_ns(TIME, np.full_like(TIME, 0.9 * VDD), 0.95 * VDD, 0)


def test_error_is_absolute_in_both_orders():
    assert ch.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert ch.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert ch.error_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(CharacteriseError):
        ch.error_pct(2.0, 0.0)


def test_model_access_parsed():
    assert ch.model_access("model read\naccess_ns = 1.9300\nfailures = 0\n") == pytest.approx(1.93)


@pytest.mark.parametrize("text", [
    "",
    "access_ns = 1.93\n",
    "access_ns = 1.93\nfailures = 2\n",
    "access_ns = 1.93\naccess_ns = 1.95\nfailures = 0\n",
    "access_ns = fast\nfailures = 0\n",
])
def test_model_access_garbled_fails(text):
    with pytest.raises(CharacteriseError):
        ch.model_access(text)


def test_storage_names(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt pw_array WL0 BL0\nX0 VSS xr0c0_q xr0c0_qb VSS sg13_lv_nmos\n.ends\n")
    assert ch.storage_name(extracted).format(row=3, col=4, side="q") == "xarray.xr3c4_q"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt pw_array WL0 BL0\nxr0c0 BL0 BLB0 WL0 VDD VSS pw_bitcell\n.ends\n")
    assert ch.storage_name(schematic).format(row=3, col=4, side="qb") == "xarray.xr3c4.qb"
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* nothing here\n")
    with pytest.raises(CharacteriseError):
        ch.storage_name(garbled)


def test_fill_leaves_no_placeholder():
    assert ch.fill("a @X@ b", {"X": "1"}) == "a 1 b"
    with pytest.raises(CharacteriseError):
        ch.fill("a @X@ @Y@", {"X": "1"})


def test_check_log(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Circuit: deck\nNo. of Data Rows : 100\n")
    ch.check_log(good)
    for text in ("Error: no such subcircuit\n", "doAnalyses: TRAN:  Timestep too small\n",
                 "run simulation(s) aborted\n"):
        bad = tmp_path / "bad.log"
        bad.write_text(text)
        with pytest.raises(CharacteriseError):
            ch.check_log(bad)
    with pytest.raises(CharacteriseError):
        ch.check_log(tmp_path / "absent.log")


def test_main_without_inputs_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert ch.main([]) != 0
    absent = tmp_path / "absent.spice"
    assert ch.main(["--dir", str(tmp_path), "--header", str(absent), "--netlist", str(absent)]) != 0
