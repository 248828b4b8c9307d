from pathlib import Path

from crivet import block, cover, project

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "build" / "block"
LIBERTY = [ROOT / "build" / "lib" / "crivet_typ_3p30V_25C.lib", ROOT / "build" / "lib" / "crivet_slow_3p00V_125C.lib"]


def test_routed_block_holds_only_crivet_cells():
    names = project.cells(ROOT)
    counts = block.library_cells(BLOCK / "6_final.v", names)
    # DFLAT_1 has no Liberty yet, so the inverter block places every other row cell
    assert set(counts) == set(names) - {"DFLAT_1"}
    block.same_logic(ROOT / block.NETLIST, BLOCK / "6_final.v")


def test_routed_block_inside_the_tables():
    measured = cover.extremes(cover.read_pins(BLOCK / "inv2_pins.txt"))
    for path in LIBERTY:
        assert cover.misses(measured, cover.index_spans(path), path.name) == []
