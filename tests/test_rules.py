"""LU.b distance and wide-line spacing, on small layouts with known answers."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write_layout(path, shapes, texts=()):
    """A one-cell GDS from (layer, x1, y1, x2, y2) in um and (layer, text, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    for layer, text, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    """A substrate tie: P+ active with a contact, 0.5 um square at x, y."""
    return [(ACTIV, x, y, x + 0.5, y + 0.5), (PSD, x - 0.1, y - 0.1, x + 0.6, y + 0.6),
            (CONT, x + 0.17, y + 0.17, x + 0.33, y + 0.33)]


def nplus(x, y, width=0.3, height=0.3):
    return [(ACTIV, x, y, x + width, y + height)]


# Latch-up distance

def test_farthest_nplus_straight(tmp_path):
    path = write_layout(tmp_path / "a.gds", nplus(0, 0, 1.0, 0.3) + tie(11.0, -0.1))
    figures = rules.report(path)
    assert figures["lu_b_farthest_um"] == pytest.approx(11.0, abs=0.01)
    assert figures["lu_b_margin_um"] == pytest.approx(9.0, abs=0.01)


def test_farthest_nplus_is_euclidean(tmp_path):
    path = write_layout(tmp_path / "a.gds", nplus(0, 0) + tie(12.0, 16.0))
    assert rules.report(path)["lu_b_farthest_um"] == pytest.approx(20.0, abs=0.01)


def test_nplus_beyond_the_rule(tmp_path):
    path = write_layout(tmp_path / "a.gds", nplus(0, 0) + tie(25.0, 0))
    figures = rules.report(path)
    assert figures["lu_b_farthest_um"] == pytest.approx(25.0, abs=0.01)
    assert figures["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("near, far", [(3.0, 8.0), (8.0, 3.0)])
def test_farthest_of_two_areas(tmp_path, near, far):
    shapes = nplus(-near - 0.3, 0) + nplus(0.5 + far, 0) + tie(0, -0.1)
    path = write_layout(tmp_path / "a.gds", shapes)
    assert rules.report(path)["lu_b_farthest_um"] == pytest.approx(8.3, abs=0.01)


def test_nplus_in_a_well_and_untied_pplus_are_ignored(tmp_path):
    shapes = nplus(0, 0) + tie(5.3, 0)
    shapes += [(NWELL, 30, 0, 32, 2)] + nplus(30.5, 0.5)
    shapes += [(ACTIV, 0.6, 0, 1.1, 0.5), (PSD, 0.5, -0.1, 1.2, 0.6)]
    path = write_layout(tmp_path / "a.gds", shapes)
    assert rules.report(path)["lu_b_farthest_um"] == pytest.approx(5.3, abs=0.01)


def test_no_tie_fails(tmp_path):
    path = write_layout(tmp_path / "a.gds", nplus(0, 0))
    with pytest.raises(rules.RuleError):
        rules.report(path)


# Space beside a wide line

def lu_ok():
    return nplus(0, -5) + tie(1, -5)


def test_metal1_wide_space_holds(tmp_path):
    shapes = lu_ok() + [(METAL1, 0, 0, 3, 0.4), (METAL1, 0.5, 0.65, 2.5, 0.85)]
    figures = rules.report(write_layout(tmp_path / "a.gds", shapes))
    assert figures["metal1_wide_lines"] == 1
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.03, abs=1e-3)


def test_metal1_wide_space_breaks(tmp_path):
    shapes = lu_ok() + [(METAL1, 0, 0, 3, 0.4), (METAL1, 0.5, 0.6, 2.5, 0.8)]
    figures = rules.report(write_layout(tmp_path / "a.gds", shapes))
    assert figures["metal1_wide_space_um"] == pytest.approx(0.20, abs=1e-3)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-3)


def test_line_exactly_at_the_width_is_not_wide(tmp_path):
    shapes = lu_ok() + [(METAL1, 0, 0, 3, 0.3), (METAL1, 0.5, 0.5, 2.5, 0.7)]
    figures = rules.report(write_layout(tmp_path / "a.gds", shapes))
    assert figures["metal1_wide_lines"] == 0
    assert "wide_space_margin_um" not in figures


def test_short_run_is_not_counted(tmp_path):
    shapes = lu_ok() + [(METAL1, 0, 0, 3, 0.4), (METAL1, 0.5, 0.6, 1.3, 0.8)]
    figures = rules.report(write_layout(tmp_path / "a.gds", shapes))
    assert figures["metal1_wide_lines"] == 1
    assert "metal1_wide_space_um" not in figures


def test_metal1_ten_micron_tier(tmp_path):
    shapes = lu_ok() + [(METAL1, 0, 0, 12, 12), (METAL1, 0, 12.5, 12, 12.7)]
    figures = rules.report(write_layout(tmp_path / "a.gds", shapes))
    assert figures["metal1_wide_space_um"] == pytest.approx(0.5, abs=1e-3)
    assert figures["metal1_wide_margin_um"] == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("space_m1, space_m2", [(0.20, 0.30), (0.30, 0.22)])
def test_least_margin_over_layers(tmp_path, space_m1, space_m2):
    shapes = lu_ok()
    shapes += [(METAL1, 0, 0, 3, 0.4), (METAL1, 0.5, 0.4 + space_m1, 2.5, 0.6 + space_m1)]
    shapes += [(METAL2, 0, 5, 3, 5.4), (METAL2, 0.5, 5.4 + space_m2, 2.5, 5.6 + space_m2)]
    figures = rules.report(write_layout(tmp_path / "a.gds", shapes))
    expected = min(space_m1 - 0.22, space_m2 - 0.24)
    assert figures["wide_space_margin_um"] == pytest.approx(expected, abs=1e-3)


def test_topmetal2_wide_space(tmp_path):
    shapes = lu_ok() + [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 2, 10, 58, 12)]
    figures = rules.report(write_layout(tmp_path / "a.gds", shapes))
    assert figures["topmetal2_wide_space_um"] == pytest.approx(4.0, abs=1e-3)
    assert figures["topmetal2_wide_margin_um"] == pytest.approx(-1.0, abs=1e-3)


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no layout\x00\x01\x02")
    assert rules.main([str(path)]) == 2


def test_netlist_ports_must_be_labelled(tmp_path):
    shapes = lu_ok() + [(METAL1, 0, 0, 1, 0.2), (METAL1, 0, 1, 1, 1.2)]
    path = write_layout(tmp_path / "a.gds", shapes, [((8, 25), "A", 0.5, 0.1), ((8, 25), "B", 0.5, 1.1)])
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top A\n+ B\n.ends\n")
    assert rules.main([path, "--netlist", str(netlist)]) == 0
    netlist.write_text(".subckt top A B C\n.ends\n")
    assert rules.main([path, "--netlist", str(netlist)]) == 2
    netlist.write_text(".subckt other A B\n.ends\n")
    assert rules.main([path, "--netlist", str(netlist)]) == 2
