from pathlib import Path

import pytest

from crivet import cover
from crivet.cover import CoverError, Pin

from conftest import ROOT

CASES = Path(__file__).parent / "cases"


def spans():
    return cover.index_spans(CASES / "cover_inv2.lib")


def found(slew_low=0.1e-9, slew_high=1.0e-9, load_low=0.01e-12, load_high=0.1e-12):
    pins = [Pin("low", slew_low, 0.5e-9, load_low), Pin("high", 0.5e-9, slew_high, load_high)]
    return cover.extremes(pins)


def test_spans_of_every_table():
    assert spans()["slew"].low == pytest.approx(0.02e-9)
    assert spans()["slew"].high == pytest.approx(2e-9)
    assert spans()["load"].low == pytest.approx(0.004e-12)
    assert spans()["load"].high == pytest.approx(0.15e-12)


def test_spans_in_other_units():
    other = cover.index_spans(CASES / "cover_inv2_ps.lib")
    for quantity in ("slew", "load"):
        assert other[quantity].low == pytest.approx(spans()[quantity].low)
        assert other[quantity].high == pytest.approx(spans()[quantity].high)


def test_inside_passes():
    assert cover.misses(found(), spans(), "case") == []
    assert cover.misses(found(0.02e-9, 2e-9, 0.004e-12, 0.15e-12), spans(), "case") == []


@pytest.mark.parametrize("values, words", [
    ({"slew_high": 2.002e-9}, "slew 2.002 ns at high/A is above the greatest index 2 ns"),
    ({"load_high": 0.1502e-12}, "load 0.1502 pF at high/Y is above the greatest index 0.15 pF"),
    ({"slew_low": 0.01998e-9}, "slew 0.01998 ns at low/A is below the least index 0.02 ns"),
    ({"load_low": 0.003996e-12}, "load 0.003996 pF at low/Y is below the least index 0.004 pF"),
])
def test_just_past_each_limit_fails(values, words):
    assert cover.misses(found(**values), spans(), "case") == [f"{words} of case"]


def test_extremes_in_either_order():
    first = Pin("first", 0.3e-9, 0.1e-9, 0.05e-12)
    second = Pin("second", 0.2e-9, 0.4e-9, 0.02e-12)
    for pins in ([first, second], [second, first]):
        assert cover.extremes(pins) == {"slew": ((0.1e-9, "first"), (0.4e-9, "second")),
                                        "load": ((0.02e-12, "second"), (0.05e-12, "first"))}


def test_report_read():
    pins = cover.read_pins(CASES / "cover_pins.txt")
    assert [pin.instance for pin in pins] == ["chain0_inv1", "star_inv0", "tree_leaf8"]
    assert cover.extremes(pins)["load"][1] == (9.9e-14, "star_inv0")


@pytest.mark.parametrize("case, words", [
    ("cover_pins_garbled.txt", "cover_pins_garbled.txt:3: cannot read 'star_inv0 3.1e-10 Error: no slew 9.9e-14'"),
    ("cover_pins_cut_off.txt", "cut off before its end line"),
    ("no_such_report.txt", "no report of the block's pins"),
    ("cover_inv2.lib", "no header line"),
])
def test_bad_report_fails(case, words):
    with pytest.raises(CoverError, match=words):
        cover.read_pins(CASES / case)


@pytest.mark.parametrize("case, words", [
    ("cover_cut_off.lib", "ends inside a group|is not closed"),
    ("no_such.lib", "no Liberty file"),
    ("cover_pins.txt", "starts with .library."),
])
def test_bad_liberty_fails(case, words):
    with pytest.raises(CoverError, match=words):
        cover.index_spans(CASES / case)
