import math
import subprocess
from pathlib import Path

import pytest

from crivet import liberty

CASES = Path(__file__).resolve().parent / "cases" / "lib"
SLEWS = [0.02, 0.1, 0.5, 2.0, 10.0]
LOADS = [0.002, 0.01, 0.05, 0.2, 1.0]


def plane(base, per_slew, per_load):
    return [[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]


def timing(related, sense, when, base, per_load):
    return {"related": related, "sense": sense, "when": when,
            "cell_rise": plane(base, 0.2, per_load), "cell_fall": plane(base + 0.01, 0.25, per_load + 0.2),
            "rise_transition": plane(0.01, 0.1, per_load * 1.8), "fall_transition": plane(0.01, 0.1, per_load * 1.9)}


def energy(related, when):
    return {"related": related, "when": when, "rise_power": plane(0.13, 0.01, 0.1), "fall_power": plane(-0.07, 0.01, 0.1)}


def inputs(*names):
    return [{"name": name, "direction": "input", "capacitance": 0.0087, "rise_capacitance": 0.0088,
             "fall_capacitance": 0.0086} for name in names]


def mux():
    """MUX2_1 as crivet lib writes it: S to Y split by the side states that make it follow S or oppose it."""
    arcs = [timing("A0", "positive_unate", "!S", 0.3, 5.0), timing("A1", "positive_unate", "S", 0.3, 5.1),
            timing("S", "positive_unate", "!A0&A1", 0.35, 5.0), timing("S", "negative_unate", "A0&!A1", 0.4, 5.0)]
    powers = [energy("A0", "!S"), energy("A1", "S"), energy("S", "!A0&A1"), energy("S", "A0&!A1")]
    return {"name": "MUX2_1", "area": 47.98, "leakage": [("!A0&!A1&!S", 4.4), ("A0&A1&S", 3.9)],
            "pins": [*inputs("A0", "A1", "S"), {"name": "Y", "direction": "output", "function": "(A0&!S) | (A1&S)",
                                                "timing": arcs, "power": powers}]}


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


def with_mux():
    library = sample()
    library["cells"].append(mux())
    return library


def sta_complaints(path):
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line for line in (done.stdout + done.stderr).splitlines() if "Warning" in line or "Error" in line]


def yosys_complaints(path):
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 or "ERROR" in done.stdout + done.stderr, done.stdout + done.stderr
    return [line for line in (done.stdout + done.stderr).splitlines() if "Warning" in line or "ERROR" in line]


def test_opensta_and_yosys_read_the_written_file_with_no_warning(tmp_path):
    path = tmp_path / "sample.lib"
    path.write_text(liberty.write(with_mux()))
    assert sta_complaints(path) == []
    assert yosys_complaints(path) == []


def test_yosys_complains_of_an_unclosed_group(tmp_path):
    path = tmp_path / "unclosed.lib"
    path.write_text(liberty.write(with_mux()).rsplit("}", 1)[0])
    assert yosys_complaints(path)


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


def test_every_cell_has_its_supplies_and_the_header_its_voltages():
    library = liberty.parse(liberty.write(with_mux()))
    assert library.every("voltage_map") == [["VDD", "3.3"], ["VSS", "0"]]
    assert (library.get("default_max_capacitance"), library.get("default_max_transition")) == ("1", "10")
    for cell in library.children("cell"):
        supplies = {group.args[0]: (group.get("voltage_name"), group.get("pg_type")) for group in cell.children("pg_pin")}
        assert supplies == {"VDD": ("VDD", "primary_power"), "VSS": ("VSS", "primary_ground")}, cell.args
        for pin in cell.children("pin"):
            assert (pin.get("related_power_pin"), pin.get("related_ground_pin")) == ("VDD", "VSS")
    assert library.child("cell", "INV_2").child("pin", "Y").get("max_capacitance") == "1"


def test_timing_and_power_groups_carry_their_when():
    cell = liberty.parse(liberty.write(with_mux())).child("cell", "MUX2_1")
    pin = cell.child("pin", "Y")
    found = [(group.get("related_pin"), group.get("timing_sense"), group.get("when")) for group in pin.children("timing")]
    assert found == [("A0", "positive_unate", "!S"), ("A1", "positive_unate", "S"), ("S", "positive_unate", "!A0&A1"),
                     ("S", "negative_unate", "A0&!A1")]
    assert [group.get("when") for group in pin.children("internal_power")] == ["!S", "S", "!A0&A1", "A0&!A1"]
    inverter = liberty.parse(liberty.write(sample())).child("cell", "INV_2").child("pin", "Y")
    assert inverter.child("timing").get("when") is None and inverter.child("internal_power").get("when") is None


@pytest.mark.parametrize("when, message", [("A0&!B", "names B"), ("!S&A1", "names S"), ("A0&", "ends too early"),
                                           ("A0 A1", "cannot read")])
def test_a_when_off_the_side_inputs_is_refused(when, message):
    library = with_mux()
    library["cells"][3]["pins"][3]["timing"][2]["when"] = when
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write(library)
    library = with_mux()
    library["cells"][3]["pins"][3]["power"][3]["when"] = when
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write(library)


@pytest.mark.parametrize("value, good", [(1.0, True), (0.2, True), (1.0 * (1 + 1e-6), False), (0.3, False), (2.0, False)])
def test_max_capacitance_must_be_a_characterised_load(value, good):
    library = sample()
    library["cells"][2]["pins"][1]["max_capacitance"] = value
    if good:
        text = liberty.write(library)
        assert liberty.parse(text).child("cell", "INV_2").child("pin", "Y").get("max_capacitance") == liberty.number(value)
    else:
        with pytest.raises(liberty.LibertyError, match="max_capacitance"):
            liberty.write(library)


def test_a_delay_may_be_negative_and_a_transition_may_not():
    library = with_mux()
    arc = library["cells"][3]["pins"][3]["timing"][2]
    arc["cell_rise"][4] = [value - arc["cell_rise"][4][2] - 0.1 for value in arc["cell_rise"][4]]
    assert arc["cell_rise"][4][0] < 0
    liberty.write(library)
    arc["rise_transition"][4][0] = -1e-6
    with pytest.raises(liberty.LibertyError, match="not a finite, positive time"):
        liberty.write(library)
    arc["rise_transition"][4][0] = 0.01
    arc["cell_rise"][4][0] = math.inf
    with pytest.raises(liberty.LibertyError, match="not a finite time"):
        liberty.write(library)


def test_written_file_reads_back_with_its_tables(tmp_path):
    library = liberty.parse(liberty.write(sample()))
    cell = library.child("cell", "INV_2")
    assert float(cell.get("area")) == 17.136
    first, second, rows = liberty.table(cell.child("pin", "Y").child("timing").child("cell_fall"), "sample")
    assert first == SLEWS and second == LOADS
    assert rows[2][3] == pytest.approx(0.02 + 0.25 * SLEWS[2] + 2.1 * LOADS[3], rel=1e-5)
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
