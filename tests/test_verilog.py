import re
import shutil
import subprocess
from pathlib import Path

import pytest

from crivet import liberty, verilog
from test_liberty import LOADS, SLEWS, sample, with_mux
from test_sequential import with_latch

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["TAP", "FILL_1", "INV_2", "DFLAT_1"]


def project(tmp_path, names):
    """A project of the repository's cells of its own, with names as its library."""
    root = tmp_path / "project"
    for name in names:
        shutil.copytree(ROOT / "cells" / name, root / "cells" / name)
    (root / "cells" / "library.yaml").write_text(f"cells: [{', '.join(names)}]\n")
    return root


def written(tmp_path, library=None, edit=None, names=CELLS):
    text = liberty.write(library or with_latch())
    if edit:
        text = edit(text)
    lib = tmp_path / "sample.lib"
    lib.write_text(text)
    out = tmp_path / "crivet.v"
    verilog.write(project(tmp_path, names), lib, out)
    return out.read_text()


def test_specify_delays_are_the_tables_at_the_reference_point(tmp_path):
    text = written(tmp_path)
    load = 4 * 0.0159
    rise = 0.02 + 0.2 * 0.1 + 1.9 * load
    fall = 0.02 + 0.25 * 0.1 + 2.1 * load
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in text
    assert re.search(r"module TAP \(\);\s*endmodule", text)
    assert "assign Y = ~A;" in text


def mux_delays(library, point=(0.1, 4 * 0.0087)):
    arcs = library["cells"][3]["pins"][3]["timing"]
    return [[liberty.interpolate(SLEWS, LOADS, arc[table], *point) for table in ("cell_rise", "cell_fall")] for arc in arcs]


@pytest.mark.parametrize("slower", ["positive", "negative"])
def test_a_split_arc_takes_the_longer_delay_of_each_edge(tmp_path, slower):
    library = with_mux()
    arcs = library["cells"][3]["pins"][3]["timing"]
    positive, negative = arcs[2], arcs[3]
    # one group is slower on the rising output, the other on the falling one
    first, second = (positive, negative) if slower == "positive" else (negative, positive)
    first["cell_rise"] = [[value + 0.05 for value in row] for row in first["cell_rise"]]
    second["cell_fall"] = [[value + 0.07 for value in row] for row in second["cell_fall"]]
    text = written(tmp_path, library, names=CELLS[:3] + ["MUX2_1"])
    delays = mux_delays(library)
    rise = max(delays[2][0], delays[3][0])
    fall = max(delays[2][1], delays[3][1])
    assert rise == pytest.approx(delays[2 if slower == "positive" else 3][0])
    assert fall == pytest.approx(delays[3 if slower == "positive" else 2][1])
    assert f"(S => Y) = ({rise:.4f}, {fall:.4f});" in text
    assert f"(A0 => Y) = ({delays[0][0]:.4f}, {delays[0][1]:.4f});" in text
    assert "assign Y = (A0 & ~S) | (A1 & S);" in text


def test_a_split_arc_without_a_table_fails(tmp_path):
    def edit(text):
        start = text.index('when : "A0&!A1";')
        return text[:start] + re.sub(r"cell_fall \(delay\) \{.*?\n        \}\n", "", text[start:], count=1, flags=re.S)
    with pytest.raises(verilog.VerilogError, match="S to Y when A0&!A1 has no cell_fall table"):
        written(tmp_path, with_mux(), edit, names=CELLS[:3] + ["MUX2_1"])


def icarus(folder, bench):
    """Runs a bench against the written model in Icarus, which must print DONE and no FAIL."""
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(folder / "crivet.v"), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "DONE" in done.stdout and "FAIL" not in done.stdout, done.stdout


def test_icarus_runs_the_mux_with_the_longer_delays(tmp_path):
    library = with_mux()
    model = written(tmp_path, library, names=CELLS[:3] + ["MUX2_1"])
    rise, fall = (float(value) for value in re.search(r"\(S => Y\) = \(([\d.]+), ([\d.]+)\);", model).groups())
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg a0 = 0, a1 = 1, s = 0;
  wire y;
  MUX2_1 dut (.A0(a0), .A1(a1), .S(s), .Y(y));
  initial begin
    #5 s = 1;
    #{rise - 0.01:.3f} if (y !== 1'b0) $display("FAIL early rise");
    #0.020 if (y !== 1'b1) $display("FAIL late rise");
    #5 a0 = 1; a1 = 0;
    #5 if (y !== 1'b0) $display("FAIL A1 not selected");
    s = 0;
    #{rise - 0.01:.3f} if (y !== 1'b0) $display("FAIL early rise on a falling select");
    #0.020 if (y !== 1'b1) $display("FAIL late rise on a falling select");
    s = 1;
    #{fall - 0.01:.3f} if (y !== 1'b1) $display("FAIL early fall");
    #0.020 if (y !== 1'b0) $display("FAIL late fall");
    $display("DONE");
    $finish;
  end
endmodule
""")
    icarus(tmp_path, bench)


def test_icarus_runs_the_model_with_its_delays(tmp_path):
    model = written(tmp_path)
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg a = 0;
  wire y;
  INV_2 dut (.A(a), .Y(y));
  initial begin
    #5 a = 1;
    #0.170 if (y !== 1'b1) $display("FAIL early fall");
    #0.020 if (y !== 1'b0) $display("FAIL late fall");
    #5 a = 0;
    #0.150 if (y !== 1'b0) $display("FAIL early rise");
    #0.020 if (y !== 1'b1) $display("FAIL late rise");
    $display("DONE");
    $finish;
  end
endmodule
""")
    icarus(tmp_path, bench)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"        cell_rise \(delay\) \{.*?\n        \}\n", "", text, count=1, flags=re.S), "no cell_rise table"),
    (lambda text: re.sub(r"      timing \(\) \{.*?\n      \}\n", "", text, count=1, flags=re.S), "no timing arc from A"),
    (lambda text: text.replace("cell (INV_2)", "cell (INV_4)"), "no cell INV_2"),
    (lambda text: re.sub(r"      capacitance : [\d.e-]+;\n", "", text, count=1), "has no capacitance"),
    (lambda text: re.sub(r'(cell_rise \(delay\) \{\n\s*index_1 \(")', r"\1x", text, count=1), "not a list of numbers"),
])
def test_a_delay_missing_from_the_liberty_file_fails(tmp_path, edit, message):
    with pytest.raises(verilog.VerilogError, match=message):
        written(tmp_path, edit=edit)


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="unreadable"):
        verilog.write(ROOT, tmp_path / "none.lib", tmp_path / "crivet.v")


# the latch

def test_the_latch_takes_its_delays_at_four_times_its_data_capacitance(tmp_path):
    text = written(tmp_path)
    # the sample's planes at 0.1 ns into 4 x C(D), where C(D) is (6.2 + 7.3) / 2 fF
    load = 4 * (0.0062 + 0.0073) / 2
    rise, fall = 2.0 + 0.01 + 5 * load, 1.5 + 0.01 + 5 * load
    assert f"(posedge CLK => (Q +: D)) = ({rise:.4f}, {fall:.4f});" in text
    # D to Q of a rising D is that of the settled window runs, of a falling D that of the setup run
    assert f"(D => Q) = ({17.0 + 5 * load:.4f}, {4.6 + 5 * load:.4f});" in text
    # the larger of the two values at 0.1 ns, against the falling edge
    assert "$setuphold(negedge CLK, D, 4.4400, 0.2100);" in text
    assert "parameter real T_SETUP = 4.4400;" in text and "parameter real T_HOLD = 0.2100;" in text


def latch_bench(tmp_path, high, change, expected, after=None):
    """D is 0 through a stored 0 and 1 from the CLK low phase; the next window lasts high ns, D falls change ns
    after its opening edge (after its closing edge when after is given), and Q is read at the end of the window
    and after the next CLK low phase."""
    bench = tmp_path / "latch_bench.v"
    late = f"#{high:.3f} clk = 0;\n    #{after:.3f} d = 0;" if after is not None else f"#{change:.3f} d = 0;\n    #{high - change:.3f} clk = 0;"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg d = 0, clk = 0;
  wire q;
  DFLAT_1 dut (.D(d), .CLK(clk), .Q(q));
  initial begin
    #5 clk = 1;
    #5 clk = 0;
    #2.5 d = 1;
    #2.5 clk = 1;
    #2.140 if (q !== 1'b0) $display("FAIL early rise");
    #0.010 if (q !== 1'b1) $display("FAIL late rise");
    #2.850 clk = 0;
    #5 clk = 1;
    {late}
    #5 if (q !== 1'b{expected}) $display("FAIL after the window q=%b", q);
    $display("DONE");
    $finish;
  end
endmodule
""")
    return bench


@pytest.mark.parametrize("high, change, expected", [(5.0, 0.3, "0"), (5.0, 4.9, "x"), (20.0, 15.55, "0"),
                                                    (20.0, 15.57, "x"), (10.0, 5.0, "0")])
def test_icarus_runs_the_latch_against_its_closing_edge(tmp_path, high, change, expected):
    """The sample's setup is 4.44 ns, so a change 4.45 ns before the closing edge is stored and one 4.43 ns before is x."""
    written(tmp_path)
    icarus(tmp_path, latch_bench(tmp_path, high, change, expected))


@pytest.mark.parametrize("after, expected", [(0.2, "x"), (0.22, "1")])
def test_icarus_keeps_the_value_of_a_change_past_the_hold(tmp_path, after, expected):
    """The sample's hold is 0.21 ns, so D falling 0.22 ns after the closing edge leaves the stored 1."""
    written(tmp_path)
    icarus(tmp_path, latch_bench(tmp_path, 5.0, None, expected, after=after))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("timing_type : rising_edge;", "timing_type : falling_edge;"), "needs one rising_edge arc"),
    (lambda text: text.replace("timing_type : setup_falling;", "timing_type : setup_rising;"), "0 setup_falling groups"),
    (lambda text: re.sub(r'(hold_falling;\n\s*rise_constraint \(constraint\) \{\n\s*index_1 \(")', r"\1x", text),
     "not a list of numbers"),
    (lambda text: text.replace('related_pin : "D";\n        timing_sense : positive_unate;', 'related_pin : "CLK";\n        timing_sense : positive_unate;'),
     "one arc from D"),
])
def test_a_latch_with_a_broken_liberty_entry_fails(tmp_path, edit, message):
    with pytest.raises(verilog.VerilogError, match=message):
        written(tmp_path, edit=edit)
