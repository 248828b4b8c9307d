import math

import pytest

from crivet import between, liberty

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "between"
ROW = ("Y", "A", "negative_unate", (0.3, 0.02), "delay", "rise")


def test_middles_are_geometric():
    assert between.middles([0.02, 0.5, 2.0]) == pytest.approx([0.1, 1.0])


@pytest.mark.parametrize("index", [[0.1], [0.1, 0.1], [0.5, 0.1], [0.0, 0.1]])
def test_an_index_that_is_no_rising_positive_list_fails(index):
    with pytest.raises(between.BetweenError, match="not a rising list"):
        between.middles(index)


@pytest.mark.parametrize("table, simulated, miss", [
    (1.0501, 1.0, True), (1.0499, 1.0, False), (0.9499, 1.0, True), (0.9501, 1.0, False),
    (0.0121, 0.010, True), (0.0119, 0.010, False), (-0.0021, 0.0, True), (-0.0019, 0.0, False)])
def test_a_point_just_past_five_percent_and_two_picoseconds_misses(table, simulated, miss):
    assert between.missed(table, simulated) is miss


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_the_largest_relative_error_in_either_order(order):
    rows = [(*ROW, 1.02, 1.0, False), (*ROW, 0.90, 1.0, True), (*ROW, 0.011, 0.010, False)]
    assert between.worst(rows[::order])[6] == 0.90
    with pytest.raises(between.BetweenError, match="no point"):
        between.worst([])


def test_opensta_looks_up_the_table_as_a_hand_interpolation(tmp_path):
    """At (0.3 ns, 20 fF) the rise delay lies a quarter of the way from 10 to 50 fF and half way from 0.1 to 0.5 ns:
    0.05 + 0.25 x 0.05 = 0.0625 and 0.08 + 0.25 x 0.06 = 0.095, half way 0.07875 ns."""
    found = between.lookup(CASES / "inverter.lib", "INV_2", ["A", "Y"], "Y", "A", [(0.3, 0.02), (1.0, 0.1)], tmp_path)
    assert found[0][("negative_unate", "fall")][0] == pytest.approx(0.07875, abs=1e-5)
    assert found[0][("negative_unate", "rise")][0] == pytest.approx(1.1 * 0.07875, abs=1e-5)
    group = liberty.read(CASES / "inverter.lib").child("cell", "INV_2").child("pin", "Y").child("timing")
    first, second, rows = liberty.table(group.child("rise_transition"), "case")
    assert found[1][("negative_unate", "fall")][1] == pytest.approx(liberty.interpolate(first, second, rows, 1.0, 0.1), abs=1e-5)


def test_a_garbled_or_missing_report_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="no arc"):
        between.parse_dcalc("Library: x\nnothing here\n", "A", "Y")
    with pytest.raises(between.BetweenError, match="unreadable block"):
        between.parse_dcalc("Arc sense: negative_unate\nA ^ -> Y v\nDelay = 0.1\n", "A", "Y")
    with pytest.raises(between.BetweenError, match="sta failed or warned"):
        between.lookup(CASES / "missing.lib", "INV_2", ["A", "Y"], "Y", "A", [(0.3, 0.02)], tmp_path)


def test_the_simulated_edge_is_taken_through_the_arcs_sense():
    group = ("Y", "A", "negative_unate", "", [{}])
    looked = [{("negative_unate", "fall"): (0.10, 0.20), ("negative_unate", "rise"): (0.12, 0.22)}]
    simulated = [{"rise": {"delay": 0.10, "slew": 0.20}, "fall": {"delay": 0.12, "slew": 0.30}}]
    rows = between.compare(group, [(0.3, 0.02)], looked, simulated)
    assert [(row[4], row[5], row[8]) for row in rows] == [("delay", "rise", False), ("transition", "rise", False),
                                                          ("delay", "fall", False), ("transition", "fall", True)]
    with pytest.raises(between.BetweenError, match="no positive_unate arc"):
        between.compare(("Y", "A", "positive_unate", "", [{}]), [(0.3, 0.02)], looked, simulated)


def test_a_cell_without_one_grid_or_without_logic_fails(tmp_path):
    text = (CASES / "inverter.lib").read_text().replace('index_2 ("0.01, 0.05, 0.2");\n          values', 'index_2 ("0.01, 0.05, 0.3");\n          values', 1)
    path = tmp_path / "two_grids.lib"
    path.write_text(text)
    with pytest.raises(between.BetweenError, match="2 table grids"):
        between.indices(liberty.read(path).child("cell", "INV_2"), "two_grids.lib")
    with pytest.raises(between.BetweenError, match="not a combinational cell"):
        between.check(ROOT, "DFLAT_1", {}, CASES / "inverter.lib", None, [], None, tmp_path)
    assert math.isclose(between.indices(liberty.read(CASES / "inverter.lib").child("cell", "INV_2"), "case")[1][2], 0.2)
