import math
import subprocess
from pathlib import Path

import pytest

from crivet import liberty

CASES = Path(__file__).resolve().parent / "cases" / "lib"
SLEWS = [0.02, 0.1, 0.3, 0.8, 2.0]
LOADS = [0.002, 0.01, 0.03, 0.08, 0.2]


def plane(base, per_slew, per_load):
    return [[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]


def sample():
    """A library of the three cells with tables that rise linearly in slew and load."""
    arc = {"related": "A", "sense": "negative_unate",
           "cell_rise": plane(0.02, 0.2, 1.9), "cell_fall": plane(0.02, 0.25, 2.1),
           "rise_transition": plane(0.01, 0.1, 3.4), "fall_transition": plane(0.01, 0.1, 3.6)}
    power = {"related": "A", "rise_power": plane(0.13, 0.01, 0.1), "fall_power": plane(-0.07, 0.01, 0.1)}
    inverter = {"name": "INV_2", "area": 17.136, "leakage": [("!A", 0.77), ("A", 2.34)],
                "pins": [{"name": "A", "direction": "input", "capacitance": 0.0159, "rise_capacitance": 0.0159,
                          "fall_capacitance": 0.0159},
                         {"name": "Y", "direction": "output", "function": "!A", "timing": [arc], "power": [power]}]}
    return {"name": "sample_typ", "corner": {"name": "typ", "vdd": 3.3, "temp": 25}, "slews": SLEWS, "loads": LOADS,
            "cells": [{"name": "TAP", "area": 3.4272, "role": "tap"}, {"name": "FILL_1", "area": 3.4272, "role": "filler"},
                      inverter]}


def sta_complaints(path):
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line for line in (done.stdout + done.stderr).splitlines() if "Warning" in line or "Error" in line]


def test_opensta_reads_the_written_file_with_no_warning(tmp_path):
    path = tmp_path / "sample.lib"
    path.write_text(liberty.write(sample()))
    assert sta_complaints(path) == []


def test_opensta_complains_of_a_garbled_table(tmp_path):
    text = liberty.write(sample())
    row = '"' + ", ".join(liberty.number(value) for value in plane(0.02, 0.2, 1.9)[0]) + '"'
    assert row in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(row, row.rsplit(",", 1)[0] + '"', 1))
    assert sta_complaints(path)
    group = liberty.read(path).child("cell", "INV_2").child("pin", "Y").child("timing").child("cell_rise")
    with pytest.raises(liberty.LibertyError, match="table of 5 rows"):
        liberty.table(group, "garbled")


def test_written_file_reads_back_with_its_tables(tmp_path):
    library = liberty.parse(liberty.write(sample()))
    cell = library.child("cell", "INV_2")
    assert float(cell.get("area")) == 17.136
    first, second, rows = liberty.table(cell.child("pin", "Y").child("timing").child("cell_fall"), "sample")
    assert first == SLEWS and second == LOADS
    assert rows[2][3] == pytest.approx(0.02 + 0.25 * 0.3 + 2.1 * 0.08, rel=1e-5)
    assert library.child("cell", "TAP").get("dont_use") == "true"


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc["cell_rise"].pop(), "rows for 5 x 5"),
    (lambda arc: arc["cell_fall"][1].pop(), "rows for 5 x 5"),
    (lambda arc: arc["rise_transition"][0].__setitem__(2, math.nan), "not a finite"),
    (lambda arc: arc["fall_transition"][0].__setitem__(0, -0.001), "not a finite, positive"),
    (lambda arc: arc["cell_rise"][3].__setitem__(4, arc["cell_rise"][3][3] - 1e-4), "falls as the load grows"),
    (lambda arc: arc.pop("cell_fall"), "has no cell_fall"),
])
def test_writer_refuses_a_garbled_table(change, message):
    library = sample()
    change(library["cells"][2]["pins"][1]["timing"][0])
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write(library)


def test_writer_takes_a_table_that_rises_by_one_step():
    library = sample()
    rows = library["cells"][2]["pins"][1]["timing"][0]["cell_rise"]
    rows[3][4] = rows[3][3]
    liberty.write(library)


@pytest.mark.parametrize("index", [[0.02, 0.02, 0.3], [0.3, 0.1], [0.0, 0.1], [0.1]])
def test_writer_refuses_an_index_that_does_not_rise(index):
    library = sample()
    library["slews"] = index
    with pytest.raises(liberty.LibertyError, match="index"):
        liberty.write(library)


def test_input_without_capacitance_is_refused():
    library = sample()
    library["cells"][2]["pins"][0]["capacitance"] = 0
    with pytest.raises(liberty.LibertyError, match="capacitance"):
        liberty.write(library)


@pytest.mark.parametrize("name, message", [("garbled_table.lib", None), ("unclosed.lib", "not closed|ends inside"),
                                           ("stray_token.lib", "followed by")])
def test_reader_refuses_garbled_files(name, message):
    if message is None:
        group = liberty.read(CASES / name).child("cell", "INV_2").child("pin", "Y").child("timing").child("cell_rise")
        with pytest.raises(liberty.LibertyError, match="table of 2 rows for 2 x 2"):
            liberty.table(group, name)
    else:
        with pytest.raises(liberty.LibertyError, match=message):
            liberty.read(CASES / name)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="unreadable"):
        liberty.read(tmp_path / "none.lib")


def test_reader_takes_indices_from_the_template():
    text = """library (t) {
      lu_table_template (grid) { variable_1 : input_net_transition; index_1 ("1, 2"); index_2 ("10, 20"); }
      cell (X) { pin (Y) { timing () { cell_rise (grid) { values ("1, 2", "3, 4"); } } } }
    }"""
    library = liberty.parse(text)
    group = library.child("cell", "X").child("pin", "Y").child("timing").child("cell_rise")
    assert liberty.table(group, "t", library.child("lu_table_template", "grid")) == ([1, 2], [10, 20], [[1, 2], [3, 4]])


def test_interpolation_on_the_grid_between_and_beyond():
    first, second, rows = [1.0, 2.0, 4.0], [10.0, 20.0], [[1.0, 3.0], [2.0, 5.0], [4.0, 9.0]]
    assert liberty.interpolate(first, second, rows, 2.0, 20.0) == 5.0
    assert liberty.interpolate(first, second, rows, 1.5, 15.0) == pytest.approx((1 + 3 + 2 + 5) / 4)
    assert liberty.interpolate(first, second, rows, 3.0, 10.0) == pytest.approx(3.0)
    assert liberty.interpolate(first, second, rows, 8.0, 10.0) == pytest.approx(8.0)
    assert liberty.interpolate(first, second, rows, 1.0, 30.0) == pytest.approx(5.0)
