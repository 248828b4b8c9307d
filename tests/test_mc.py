import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from crivet import cli, lib, mc, spice

from conftest import ROOT, copy_project

TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}
KIT_SIGMA = 0.007  # the kit's sg13g2_hv_nmos_delvto_mm, in V at 1 um2


def threshold_shift(pdk_root, folder, seed, width=1.0, length=1.0):
    """delvto that the kit's mismatch section gives one thick-oxide NMOS in the sample of seed, in V."""
    deck = "\n".join(["* one device's mismatch", *mc.header(TYP, pdk_root, seed),
                      f"xdevice d g 0 0 sg13_hv_nmos w={width}u l={length}u ng=1 m=1", "vd d 0 0.1", "vg g 0 1.0", ".op",
                      ".control", "run", "print @n.xdevice.nsg13_hv_nmos[delvto]", ".endc", ".end"]) + "\n"
    lib.ngspice(folder, deck, pdk_root)
    found = re.search(r"\[delvto\] = ([-+0-9.eE]+)", (folder / "run.log").read_text())
    assert found, (folder / "run.log").read_text()
    return float(found[1])


def test_two_seeds_give_different_device_parameters_and_one_seed_the_same(tmp_path):
    pdk_root = lib.kit_root()
    first, again, second = (threshold_shift(pdk_root, tmp_path / name, seed)
                            for name, seed in (("first", 1001), ("again", 1001), ("second", 1002)))
    assert first == again
    assert first != second


def test_threshold_spread_against_the_kit_card_by_hand(tmp_path):
    """The card gives delvto a sigma of 7 mV over the root of W L in um2, so 7 mV for a 1 um2 thick-oxide NMOS and
    3.5 mV for a 4 um2 one; 40 samples of each must come within 25%."""
    pdk_root = lib.kit_root()
    for width, length, expected in ((1.0, 1.0, KIT_SIGMA), (2.0, 2.0, KIT_SIGMA / 2)):
        with ThreadPoolExecutor(max_workers=4) as pool:
            shifts = list(pool.map(lambda seed: threshold_shift(pdk_root, tmp_path / f"w{width}_{seed}", seed, width, length),
                                   mc.seeds(40)))
        assert statistics.stdev(shifts) == pytest.approx(expected, rel=0.25)


def test_the_same_seed_twice_gives_the_same_s(tmp_path):
    """A short search (four steps) on the schematic, twice on seed 1001 and once on 1002."""
    pdk_root = lib.kit_root()
    netlist = ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl"

    def one(run, seed):
        bench = mc.sample_bench(TYP, "DFLAT_1", netlist, tmp_path / run, pdk_root, seed, None)
        return mc.run_margin(bench, 2.0, mc.Sample(0, seed), steps=4).s

    with ThreadPoolExecutor(max_workers=3) as pool:
        first, again, other = pool.map(one, ("first", "again", "other"), (1001, 1001, 1002))
    assert first == again
    assert 1.0 < first < 2.5 and 1.0 < other < 2.5


# offsets and the model cards

def cut_kit(tmp_path):
    """A kit folder whose MOS model cards lack their mismatch sections, the rest linked to the real kit."""
    real = Path(lib.kit_root()) / "ihp-sg13g2"
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    (kit / "osdi").symlink_to(real / "libs.tech" / "ngspice" / "osdi")
    for path in (real / "libs.tech" / "ngspice" / "models").iterdir():
        target = kit / "models" / path.name
        if path.name in mc.MOS_LIBRARIES:
            text = re.sub(r"^\.LIB mos_\w+_mismatch$.*?^\.ENDL mos_\w+_mismatch$", "", path.read_text(), flags=re.M | re.S)
            assert "mismatch" not in re.findall(r"^\.LIB (\S+)", text, re.M)
            target.write_text(text)
        else:
            target.symlink_to(path)
    return tmp_path / "kit"


def test_a_card_without_mismatch_and_no_offsets_file_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="cornerMOSlv.lib has no section mos_tt_mismatch; give an offsets file"):
        mc.mismatch_models(TYP, cut_kit(tmp_path))


OFFSETS = """# gate-referred threshold sigma at 1 um2, an assumption
sigma:
  sg13_hv_nmos: 0.007
  sg13_hv_pmos: 0.0045
fixed:
  1002: {XNS1: 0.9, XPS: 0.2}
"""


def test_a_failing_sample_is_listed_and_never_dropped(tmp_path, monkeypatch, capsys):
    """On the cut-down card with an offsets file that takes 0.9 V off the set stack's D transistor in seed 1002,
    the 5.0 ns window fails only that sample, which is listed with its seed and cases, and the command exits 1."""
    monkeypatch.setenv("PDK_ROOT", str(cut_kit(tmp_path)))
    root = copy_project(tmp_path / "project")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    offsets = tmp_path / "offsets.yaml"
    offsets.write_text(OFFSETS)
    monkeypatch.chdir(root)
    assert cli.main(["mc", "DFLAT_1", "-n", "3", "--corner", "typ", "--window", "5n", "--schematic",
                     "--offsets", str(offsets), "--jobs", "3"]) == 1
    out = capsys.readouterr().out
    assert "rejects 2 ns at its start and end in 2 of 3 samples" in out
    assert re.search(r"sample 1 \(seed 1002\) does not reject: 1 stored against a pulse at 0 of the window", out)
    assert f"offsets from {offsets}, an assumption" in out.splitlines()[0]
    rows = (root / "build" / "mc" / "DFLAT_1" / "samples.csv").read_text().splitlines()
    assert len(rows) == 4 and rows[2].startswith("typ,1,1002,0,")


def test_offsets_shift_each_device_by_its_own_draw(tmp_path):
    offsets = tmp_path / "offsets.yaml"
    offsets.write_text(OFFSETS)
    found = mc.read_offsets(offsets)
    netlist = ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl"
    first = mc.offset_netlist(netlist, "DFLAT_1", found, 1001, tmp_path / "first.spice")
    again = mc.offset_netlist(netlist, "DFLAT_1", found, 1001, tmp_path / "again.spice")
    fixed = mc.offset_netlist(netlist, "DFLAT_1", found, 1002, tmp_path / "fixed.spice")
    assert first == again and len(first) == 34
    assert fixed["XNS1"] == 0.9 and fixed["XPS"] == 0.2 and fixed["XNS2"] != first["XNS2"]
    text = (tmp_path / "fixed.spice").read_text()
    # a higher NMOS threshold is a lower gate as the device sees it, a higher PMOS threshold a higher one
    assert "XNS1 SB DI__XNS1 XS VSS sg13_hv_nmos" in text and "Voffset_XNS1 DI__XNS1 DI -0.9" in text
    assert "XPS SB CLKI__XPS VDD VDD sg13_hv_pmos" in text and "Voffset_XPS CLKI__XPS CLKI 0.2" in text


@pytest.mark.parametrize("text, message", [
    (None, "no offsets file"),
    ("sigma: [1, 2]\n", "'sigma' must give each model"),
    ("sigma: {sg13_hv_nmos: -0.1}\n", "'sigma' must give each model"),
    ("fixed: {1: {XNS1: 0.1}}\n", "holds 'sigma'"),
    ("sigma: {sg13_hv_nmos: 0.007}\nfixed: {first: {XNS1: 0.1}}\n", "'fixed' must map a seed"),
    ("sigma: {sg13_hv_nmos: 0.007\n", "unreadable offsets file"),
])
def test_a_missing_or_garbled_offsets_file_fails(tmp_path, text, message):
    path = tmp_path / "offsets.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.read_offsets(path)


def test_a_fixed_offset_of_a_device_the_cell_lacks_fails(tmp_path):
    offsets = tmp_path / "offsets.yaml"
    offsets.write_text(OFFSETS.replace("XNS1", "XNS9"))
    with pytest.raises(mc.MonteCarloError, match="seed 1002 fixes XNS9, which DFLAT_1 does not hold"):
        mc.offset_netlist(ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl", "DFLAT_1", mc.read_offsets(offsets), 1002,
                          tmp_path / "out.spice")


# arguments

@pytest.mark.parametrize("arguments, message", [
    (["-n", "0"], "argument -n: 0: at least one sample"),
    (["-n", "many"], "argument -n: 'many' is not a whole number"),
    (["--seed", "1e3"], "seed '1e3' is not a whole number"),
    (["--seed", "0"], "seed 0 must be positive"),
    (["--window", "five"], "width 'five' is not a positive time"),
    (["--window", "5n", "--clock-slew", "0"], "--clock-slew '0' is not a positive time"),
    (["--window", "5n", "--data-slew", "101n"], "--data-slew '101n' is longer than 100 ns"),
])
def test_bad_arguments_fail_in_one_line(arguments, message, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    try:
        code = cli.main(["mc", "DFLAT_1", *arguments])
    except SystemExit as done:
        code = done.code
    assert code in (1, 2)
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and message in error[0]


def test_seeds_are_fixed_and_counted():
    assert mc.seeds(3) == [1001, 1002, 1003]
    for count in (0, -1, True, 2.0):
        with pytest.raises(mc.MonteCarloError, match="at least one sample"):
            mc.seeds(count)


# the report

def samples_of(values):
    return [mc.Sample(number, mc.FIRST_SEED + number, s=value, worst="1 stored against a pulse at 1 of the window")
            for number, value in enumerate(values)]


@pytest.mark.parametrize("values", [[2.1, 2.501, 2.3], [2.501, 2.3, 2.1]])
def test_a_sample_just_past_the_design_window_is_listed_in_either_order(values):
    results = {"slow": samples_of(values)}
    lines = mc.report("DFLAT_1", results, 2.0, None, "the kit's mismatch sections")
    assert "least 2.100, mean 2.300, sigma 0.2005, greatest 2.501" in lines[0]
    listed = [line for line in lines if "S = " in line]
    assert len(listed) == 1 and "S = 2.501" in listed[0] and f"seed {mc.FIRST_SEED + values.index(2.501)}" in listed[0]
    assert mc.failing(results, None) == [sample for sample in results["slow"] if sample.s == 2.501]


def test_a_sample_at_the_design_window_passes():
    results = {"typ": samples_of([2.5, 2.4])}
    assert mc.failing(results, None) == []
    assert "0 samples with S above 2.5" in "\n".join(mc.report("DFLAT_1", results, 2.0, None, "label"))


def test_the_histogram_holds_every_sample():
    values = [2.1, 2.2, 2.2, 2.3, 2.45]
    rows = mc.histogram(values)
    assert len(rows) == mc.BINS and sum(int(row.split()[3]) for row in rows) == len(values)


# the reject bench

def reject_bench(tmp_path, netlist, header_lines):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(header_lines) + "\n")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(spice.spiceinit(lib.kit_root()))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_VDD="3.3", SPICE_USERINIT_DIR=str(init))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dflat_reject.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)


def test_the_reject_bench_prints_a_stuck_latch_as_not_rejecting(tmp_path):
    """Q never rises, so both cases that store 1 fail; the lines stand 3.3 V the wrong way round for a stored 1."""
    done = reject_bench(tmp_path, ROOT / "tests" / "cases" / "mc" / "stuck_lines.cdl", lib.models(TYP, lib.kit_root()))
    assert done.returncode == 0, done.stderr
    assert "rejected = 0" in done.stdout
    assert float(re.search(r"discrimination_v = (\S+)", done.stdout)[1]) == pytest.approx(-3.3, abs=0.01)
    assert done.stdout.count("not rejected: 1 stored") == 2


def test_the_reject_bench_fails_on_missing_and_garbled_input(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    missing = subprocess.run([sys.executable, str(ROOT / "benches" / "dflat_reject.py")], env=environment,
                             capture_output=True, text=True, cwd=tmp_path)
    assert missing.returncode == 1 and "lacks" in missing.stderr
    done = reject_bench(tmp_path, ROOT / "tests" / "cases" / "margin" / "garbled.cdl", lib.models(TYP, lib.kit_root()))
    assert done.returncode == 1 and "rejected" not in done.stdout
