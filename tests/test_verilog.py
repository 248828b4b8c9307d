import re
import subprocess
from pathlib import Path

import pytest

from crivet import liberty, verilog
from test_liberty import sample

ROOT = Path(__file__).resolve().parents[1]


def written(tmp_path, library=None, edit=None):
    text = liberty.write(library or sample())
    if edit:
        text = edit(text)
    lib = tmp_path / "sample.lib"
    lib.write_text(text)
    out = tmp_path / "crivet.v"
    verilog.write(ROOT, lib, out)
    return out.read_text()


def test_specify_delays_are_the_tables_at_the_reference_point(tmp_path):
    text = written(tmp_path)
    load = 4 * 0.0159
    rise = 0.02 + 0.2 * 0.1 + 1.9 * load
    fall = 0.02 + 0.25 * 0.1 + 2.1 * load
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in text
    assert re.search(r"module TAP \(\);\s*endmodule", text)
    assert "assign Y = ~A;" in text
    # a latch waits for its own timing model
    assert "module DFLAT_1" not in text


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
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(tmp_path / "crivet.v"), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "DONE" in done.stdout and "FAIL" not in done.stdout, done.stdout


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"        cell_rise \(delay_5x5\) \{.*?\n        \}\n", "", text, count=1, flags=re.S), "no cell_rise table"),
    (lambda text: re.sub(r"      timing \(\) \{.*?\n      \}\n", "", text, count=1, flags=re.S), "no timing arc from A"),
    (lambda text: text.replace("cell (INV_2)", "cell (INV_4)"), "no cell INV_2"),
    (lambda text: re.sub(r"      capacitance : [\d.e-]+;\n", "", text, count=1), "has no capacitance"),
    (lambda text: re.sub(r'(cell_rise \(delay_5x5\) \{\n\s*index_1 \(")', r"\1x", text, count=1), "not a list of numbers"),
])
def test_a_delay_missing_from_the_liberty_file_fails(tmp_path, edit, message):
    with pytest.raises(verilog.VerilogError, match=message):
        written(tmp_path, edit=edit)


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="unreadable"):
        verilog.write(ROOT, tmp_path / "none.lib", tmp_path / "crivet.v")
