from pathlib import Path

import pytest

from crivet import function

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("text, state, value", [
    ("!A", {"A": 0}, True), ("!A", {"A": 1}, False),
    ("A&B|C", {"A": 1, "B": 0, "C": 0}, False), ("A&B|C", {"A": 0, "B": 0, "C": 1}, True),
    ("A^B", {"A": 1, "B": 1}, False), ("!(A&B)", {"A": 1, "B": 0}, True),
])
def test_expressions_evaluate(text, state, value):
    assert function.Expression(text).value(state) is value


@pytest.mark.parametrize("text", ["A&", "(A|B", "A B", "A+B", ""])
def test_garbled_expressions_fail(text):
    with pytest.raises(function.FunctionError):
        function.Expression(text)


def test_senses_and_side_states():
    inverter = function.CellFunction("INV", functions={"Y": "!A"})
    assert inverter.arcs() == [("Y", "A", "negative_unate", [{}])]
    gate = function.CellFunction("AND", functions={"Y": "A&B"})
    assert gate.arcs()[0] == ("Y", "A", "positive_unate", [{"B": 1}])
    xor = function.CellFunction("XOR", functions={"Y": "A^B"})
    assert xor.arcs()[0] == ("Y", "A", "non_unate", [{"B": 0}, {"B": 1}])
    mux = function.CellFunction("MUX", functions={"Y": "S&A1|!S&A0"})
    arcs = {pin: (sense, sides) for _, pin, sense, sides in mux.arcs()}
    assert arcs["A1"] == ("positive_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}])
    assert arcs["S"][0] == "non_unate"


def test_verilog_expression():
    assert function.Expression("!A").verilog() == "~A"
    assert function.Expression("S&A1|!S&A0").verilog() == "(S & A1) | (~S & A0)"
    assert function.Expression("(A0&!S) | (A1&S)").verilog() == "(A0 & ~S) | (A1 & S)"
    assert function.Expression("!(A&B)").verilog() == "~(A & B)"


def test_the_mux_declares_its_arcs():
    mux = function.load(ROOT, "MUX2_1")
    assert mux.inputs == ["A0", "A1", "S"] and mux.outputs == ["Y"]
    assert mux.arcs() == [("Y", "A0", "positive_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
                          ("Y", "A1", "positive_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
                          ("Y", "S", "non_unate", [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}])]
    for state in mux.states():
        assert mux.functions["Y"].value(state) is bool(state["A1"] if state["S"] else state["A0"])


def test_the_library_cells_declare_their_roles():
    assert function.load(ROOT, "TAP").role == "tap"
    assert function.load(ROOT, "FILL_1").role == "filler"
    assert function.load(ROOT, "INV_2").outputs == ["Y"]


def test_the_latch_names_its_storage_nodes_and_its_window():
    latch = function.load(ROOT, "DFLAT_1")
    assert (latch.role, latch.storage) == ("latch", ["SB", "RB", "SQ", "RQ"])
    assert latch.window == {"clock": "CLK", "data": "D", "output": "Q", "phase": "high", "branches": "CLKI"}
    assert function.load(ROOT, "INV_2").window is None
    assert function.load(ROOT, "INV_2").storage == []
    assert function.load(ROOT, "TAP").storage == []


@pytest.mark.parametrize("text, role, outputs, storage", [
    ("role: latch\nstorage: [SB, RB]\nwindow: {clock: CLK, data: D, output: Q, phase: high}\n", "latch", [], ["SB", "RB"]),
    ("storage: [X1]\nfunction: {Y: '!A'}\n", None, ["Y"], ["X1"]),
])
def test_storage_beside_role_or_function(tmp_path, text, role, outputs, storage):
    folder = tmp_path / "cells" / "X"
    folder.mkdir(parents=True)
    (folder / "cell.yaml").write_text(text)
    cell = function.load(tmp_path, "X")
    assert (cell.role, cell.outputs, cell.storage) == (role, outputs, storage)


@pytest.mark.parametrize("text, message", [
    (None, "missing"), ("role: anchor\n", "not one of"), ("role: tap\nfunction: {Y: A}\n", "either"),
    ("function: {Y: '!A&'}\n", "ends too early"), ("function: {A: '!A'}\n", "both an input and an output"),
    ("function: [Y]\n", "map each output"), ("function: {Y: '!A'\n", "unreadable"),
    ("role: latch\nhold: [SB]\n", "either"), ("storage: [SB, RB]\n", "either"),
    ("role: latch\nfunction: {Y: A}\nstorage: [SB]\n", "either"),
    ("role: latch\nstorage: SB\n", "'storage' must list"), ("role: latch\nstorage: []\n", "'storage' must list"),
    ("role: latch\nstorage:\n", "'storage' must list"), ("role: latch\nstorage: [SB, 2]\n", "'storage' must list"),
    ("role: latch\nstorage: [SB, R B]\n", "'storage' must list"),
    ("role: latch\nstorage: {SB: RB}\n", "'storage' must list"),
    ("role: latch\nstorage: [SB, RB, SB]\n", "names SB twice"), ("role: latch\nstorage: [SB, VSS]\n", "supply VSS"),
    ("role: latch\n", "must name its 'window'"), ("role: tap\nwindow: {clock: CLK, data: D, output: Q, phase: high}\n", "a tap has no window"),
    ("function: {Y: '!A'}\nwindow: {clock: CLK, data: D, output: Q, phase: high}\n", "a function has no window"),
    ("role: latch\nwindow: {clock: CLK, data: D, output: Q}\n", "must give exactly"),
    ("role: latch\nwindow: {clock: CLK, data: D, output: Q, phase: high, edge: rise}\n", "must give exactly"),
    ("role: latch\nwindow: [CLK, D, Q, high]\n", "must give exactly"),
    ("role: latch\nwindow: {clock: CLK, data: CLK, output: Q, phase: high}\n", "three pin names"),
    ("role: latch\nwindow: {clock: CLK, data: 2, output: Q, phase: high}\n", "three pin names"),
    ("role: latch\nwindow: {clock: CLK, data: D, output: Q, phase: rising}\n", "high or low"),
    ("role: latch\nwindow: {clock: CLK, data: D, output: Q, phase: high, branches: CLK}\n", "an inner net name"),
    ("role: latch\nwindow: {clock: CLK, data: D, output: Q, phase: high, branches: [CLKI]}\n", "an inner net name"),
])
def test_bad_cell_files_fail(tmp_path, text, message):
    folder = tmp_path / "cells" / "X"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "cell.yaml").write_text(text)
    with pytest.raises(function.FunctionError, match=message) as error:
        function.load(tmp_path, "X")
    assert str(error.value).startswith("cells/X/cell.yaml: ") and "\n" not in str(error.value)
