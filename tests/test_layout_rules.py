import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def write(tmp_path, shapes, name="case"):
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


def figures(path, capsys):
    assert rules.main(path) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


# latch-up tie distance

@pytest.mark.parametrize("gap, passes", [(19.9, True), (20.1, False)])
def test_tie_distance_on_both_sides_of_the_limit(tmp_path, gap, passes):
    path = write(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(gap, 0, gap + 1, 1))
    worst = rules.latchup_worst(rules.read_layers(path))
    assert worst == pytest.approx(gap, abs=0.01)
    assert (worst <= rules.LATCHUP_DISTANCE) is passes


def test_tie_distance_is_euclidean_at_a_corner(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(13, 13, 14, 14))
    assert rules.latchup_worst(rules.read_layers(path)) == pytest.approx((13**2 + 13**2) ** 0.5, abs=0.01)


@pytest.mark.parametrize("gap", [0.3, 0.5])
def test_farthest_point_between_two_ties(tmp_path, gap):
    shapes = [(ACTIV, (0, 0, 40, 1))] + tie(-1 - gap, 0, -gap, 1) + tie(40 + gap, 0, 41 + gap, 1)
    assert rules.latchup_worst(rules.read_layers(write(tmp_path, shapes))) == pytest.approx(20 + gap, abs=0.03)


def test_active_inside_a_well_is_not_n_plus_outside(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))] + tie(50, 0, 51, 1)
    assert rules.latchup_worst(rules.read_layers(write(tmp_path, shapes))) == 0.0


def test_a_tie_inside_a_well_does_not_count(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (4, -1, 7, 2))] + tie(5, 0, 6, 1) + tie(30, 0, 31, 1)
    assert rules.latchup_worst(rules.read_layers(write(tmp_path, shapes))) == pytest.approx(30, abs=0.01)


def test_n_plus_without_any_tie_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.latchup_worst(rules.read_layers(write(tmp_path, [(ACTIV, (0, 0, 1, 1))])))


# space beside a wide line

def count(tmp_path, shapes):
    return len(rules.wide_space_violations(rules.read_layers(write(tmp_path, shapes))))


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, gap, expected):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.5 + gap, 0, 0.66 + gap, 5))]
    assert count(tmp_path, shapes) == expected


@pytest.mark.parametrize("width, expected", [(0.3, 0), (0.31, 1)])
def test_metal1_line_counts_as_wide_only_above_the_width(tmp_path, width, expected):
    shapes = [(METAL1, (0, 0, width, 5)), (METAL1, (width + 0.2, 0, width + 0.36, 5))]
    assert count(tmp_path, shapes) == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run_decides(tmp_path, run, expected):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 2, 0.86, 2 + run))]
    assert count(tmp_path, shapes) == expected


@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_space_beside_a_wide_line(tmp_path, gap, expected):
    shapes = [(METAL2, (0, 0, 0.4, 5)), (METAL2, (0.4 + gap, 0, 0.6 + gap, 5))]
    assert count(tmp_path, shapes) == expected


@pytest.mark.parametrize("gap, expected", [(0.59, 1), (0.61, 0)])
def test_metal1_space_beside_a_line_over_ten_um(tmp_path, gap, expected):
    shapes = [(METAL1, (0, 0, 10.5, 12)), (METAL1, (10.5 + gap, 0, 10.66 + gap, 11))]
    assert count(tmp_path, shapes) == expected


@pytest.mark.parametrize("run, expected", [(9.9, 0), (10.1, 1)])
def test_ten_um_rule_needs_a_ten_um_run(tmp_path, run, expected):
    shapes = [(METAL1, (0, 0, 10.5, 12)), (METAL1, (11.0, 0, 11.16, run))]
    assert count(tmp_path, shapes) == expected


@pytest.mark.parametrize("gap, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, gap, expected):
    shapes = [(TOPMETAL2, (0, 0, 5.5, 60)), (TOPMETAL2, (5.5 + gap, 0, 7.5 + gap, 55))]
    assert count(tmp_path, shapes) == expected


@pytest.mark.parametrize("gap, expected", [(0.2, 1), (0.25, 0)])
def test_line_inside_a_wide_ring(tmp_path, gap, expected):
    ring = [(METAL1, (0, 0, 10, 0.5)), (METAL1, (0, 9.5, 10, 10)),
            (METAL1, (0, 0, 0.5, 10)), (METAL1, (9.5, 0, 10, 10))]
    shapes = ring + [(METAL1, (0.5 + gap, 2, 0.66 + gap, 8))]
    assert count(tmp_path, shapes) == expected


def test_metal_between_the_lines_clears_the_space(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.86, 5)), (METAL1, (0.4, 0, 0.8, 5))]
    assert count(tmp_path, shapes) == 0


# the script's figures and its failures

def test_clean_layout_prints_both_figures(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(5, 0, 6, 1) + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (1, 0, 1.16, 5))]
    assert figures(write(tmp_path, shapes), capsys) == {"lu_b_worst_um": 5.0, "wide_space_violations": 0}


def test_missing_gds_fails(tmp_path):
    assert rules.main(tmp_path / "absent.gds") == 1


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file")
    assert rules.main(path) == 1


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    library.add(gdstk.Cell("one"), gdstk.Cell("two"))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    assert rules.main(path) == 1


def test_ports_of_the_simulated_netlist_must_be_labelled(tmp_path, capsys):
    cell = gdstk.Cell("core")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    cell.add(gdstk.Label("a", (0.5, 0.5), layer=8, texttype=25))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "core.gds"
    library.write_gds(str(path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a\n.ends core\n")
    assert rules.main(path, netlist, "core") == 0
    netlist.write_text(".subckt core a\n+ b\n.ends core\n")
    assert rules.main(path, netlist, "core") == 1
    netlist.write_text(".subckt other a\n.ends other\n")
    assert rules.main(path, netlist, "core") == 1


# the kit's LVS bench

def test_kit_lvs_reads_its_outcome():
    import kit_lvs

    assert kit_lvs.outcome("| Outcome | Comparison mode: PASS (netlists match). |") is True
    assert kit_lvs.outcome("| Outcome | Comparison mode: FAIL (netlists do not match). |") is False
    with pytest.raises(SystemExit):
        kit_lvs.outcome("Klayout did not generate any db results")


def test_kit_lvs_netlist_has_kit_elements(tmp_path):
    import kit_lvs

    schematic = tmp_path / "core.spice"
    schematic.write_text(".subckt core a b vss\n"
                         "xm1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 ; one finger\n"
                         "xr1 a b vss rppd w=2e-6 l=10e-6 b=0\n"
                         ".ends core\n")
    lines = kit_lvs.kit_netlist(schematic).splitlines()
    assert lines[1] == "Mm1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1"
    assert lines[2].startswith("Rr1 a b vss rppd")
    schematic.write_text(".subckt core a\nxu1 a core_inner\n.ends core\n")
    with pytest.raises(SystemExit):
        kit_lvs.kit_netlist(schematic)
