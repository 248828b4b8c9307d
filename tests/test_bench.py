import pytest

from crivet import bench


def set_environment(monkeypatch, tmp_path, vdd="3.3"):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")


def test_environment_of_a_run(monkeypatch, tmp_path):
    set_environment(monkeypatch, tmp_path)
    header, netlist, folder, corner = bench.environment()
    assert (header.name, netlist.name, folder, corner) == ("header.spice", "netlist.spice", tmp_path, {"name": "typ", "vdd": 3.3})


def test_missing_variable_fails(monkeypatch, tmp_path):
    set_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.environment()


def test_garbled_supply_and_missing_file_fail(monkeypatch, tmp_path):
    set_environment(monkeypatch, tmp_path, vdd="3.3V")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.environment()
    set_environment(monkeypatch, tmp_path)
    (tmp_path / "netlist.spice").unlink()
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.environment()
