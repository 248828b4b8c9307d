import os
import subprocess
from pathlib import Path

import pytest

from crivet import block, project
from crivet.template import load

from conftest import ROOT, copy_project

CASES = Path(__file__).parent / "cases"
NAMES = project.cells(ROOT)

# the block's floor plan with the flow's taps; CRIVET_DROP removes the first inner TAP of ROW_1 and checks again
TAPS = """
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(CRIVET_LEF)
read_verilog $::env(CRIVET_NETLIST)
link_design inverter_block
initialize_floorplan -die_area {0 0 105.6 57.12} -core_area {4.8 7.14 100.8 49.98} -site CrivetSite
source $::env(CRIVET_FLOW)/tapcell.tcl

set block [ord::get_db_block]
foreach row [$block getRows] {
  set box [$row getBBox]
  set found {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] eq "TAP" && [[$inst getBBox] yMin] == [$box yMin] } {
      lappend found [[$inst getBBox] xMin]
    }
  }
  puts "row [$box xMin] [$box xMax] [lsort -integer $found]"
}
if { $::env(CRIVET_DROP) ne "" } {
  set row [lindex [$block getRows] 1]
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if { [[$inst getMaster] getName] eq "TAP" && [$box yMin] == [[$row getBBox] yMin]
         && [$box xMin] > [[$row getBBox] xMin] && [$box xMax] < [[$row getBBox] xMax] } {
      odb::dbInst_destroy $inst
      break
    }
  }
  source $::env(CRIVET_FLOW)/tap_check.tcl
}
"""


def test_crivet_cells_pass():
    assert block.library_cells(CASES / "block_crivet_cells.v", NAMES) == {"INV_2": 2, "TAP": 1, "FILL_1": 1}


@pytest.mark.parametrize("case, words", [
    ("block_kit_cell.v", "1 sg13g2_inv_1 not of the library"),
    ("block_garbled.v", "cannot read 'INV_2 second"),
    ("no_such_netlist.v", "no netlist"),
    ("template_garbled.yaml", "not a netlist of one Verilog module"),
])
def test_bad_netlist_fails(case, words):
    with pytest.raises(block.BlockError, match=words):
        block.library_cells(CASES / case, NAMES)


def test_inserted_inverters_fail():
    with pytest.raises(block.BlockError, match="2 instances added .*rebuffer1, rebuffer2"):
        block.same_logic(CASES / "block_crivet_cells.v", CASES / "block_added_inverter.v")


def test_same_netlist_passes():
    block.same_logic(CASES / "block_crivet_cells.v", CASES / "block_crivet_cells.v")


def test_platform_takes_pitch_and_rail_from_template(tmp_path):
    root = copy_project(tmp_path / "project")
    (root / "flow").mkdir()
    for name in ("platform.mk", "pdn.tcl", "tapcell.tcl", "tap_check.tcl"):
        (root / "flow" / name).write_text((ROOT / "flow" / name).read_text())
    template = (root / "template.yaml").read_text().replace("pitch: 40.0", "pitch: 35.5")
    (root / "template.yaml").write_text(template)
    libraries = {"typ": tmp_path / "typ.lib", "slow": tmp_path / "slow.lib"}
    folder = block.platform(root, load(root / "template.yaml"), libraries, tmp_path / "orfs")
    config = (folder / "config.mk").read_text()
    assert "export CRIVET_TAP_PITCH = 35.5\n" in config
    assert "export CRIVET_RAIL_WIDTH = 0.62\n" in config
    assert config.endswith((ROOT / "flow" / "platform.mk").read_text())
    assert sorted(path.name for path in folder.iterdir()) == ["config.mk", "pdn.tcl", "setRC.tcl", "tap_check.tcl", "tapcell.tcl"]


def test_missing_flow_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(block.BlockError, match="FLOW_HOME"):
        block.tools()


def test_missing_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(block.BlockError, match="PDK_ROOT/ihp-sg13g2"):
        block.tools()


def test_missing_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("CRIVET_TYP_LIB", str(tmp_path / "none.lib"))
    with pytest.raises(block.BlockError, match="no typ Liberty"):
        block.liberty(ROOT)


def test_main_fails_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.chdir(copy_project(tmp_path / "project"))
    assert block.main() == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("crivet: missing")


def place_taps(tmp_path, lef, drop=False):
    script = tmp_path / "taps.tcl"
    script.write_text(TAPS)
    environment = {**os.environ, "CRIVET_LEF": str(lef), "CRIVET_NETLIST": str(ROOT / block.NETLIST),
                   "CRIVET_FLOW": str(ROOT / "flow"), "CRIVET_TAP_PITCH": f"{load(ROOT / 'template.yaml').tap_pitch:g}",
                   "CRIVET_DROP": "1" if drop else ""}
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


def test_taps_at_most_one_pitch_apart(tmp_path, built):
    done = place_taps(tmp_path, built[1])
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [list(map(int, line.split()[1:])) for line in done.stdout.splitlines() if line.startswith("row ")]
    assert len(rows) == 6
    for start, end, *taps in rows:
        centres = [start - 20000] + [x + 240 for x in taps] + [end + 20000]
        assert max(right - left for left, right in zip(centres, centres[1:])) <= 40000
        assert taps[0] == start and taps[-1] == end - 480


def test_missing_tap_fails(tmp_path, built):
    done = place_taps(tmp_path, built[1], drop=True)
    assert done.returncode != 0
    assert "ROW_1 has 79.68 um between TAP centres, past the 40 um pitch" in done.stdout + done.stderr
