import os
import shutil
from pathlib import Path

import pytest

from crivet import datasheet, function, lib

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ["PDK_ROOT"]
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}


@pytest.mark.parametrize("table, direct, expected", [
    (105.0, 100.0, True), (105.01, 100.0, False), (95.0, 100.0, True), (94.99, 100.0, False),
])
def test_agreement_within_five_percent_either_way(table, direct, expected):
    assert datasheet.agrees(table, direct) is expected


def test_kit_inverter_by_hand():
    # sg13g2_inv_2 of the kit's typical Liberty: A is 5.67488 fF, so four of them are 22.69952 fF; the
    # 0.1 ns slew lies between the rows at 0.0966 and 0.174 ns and the load between the columns at 1 and 46.8 fF
    tx = (0.1 - 0.0966) / (0.174 - 0.0966)
    ty = (0.02269952 - 0.001) / (0.0468 - 0.001)

    def corner_mix(a, b, c, d):
        return (1 - tx) * (1 - ty) * a + (1 - tx) * ty * b + tx * (1 - ty) * c + tx * ty * d

    rise = corner_mix(0.0336635, 0.126716, 0.0413265, 0.160105)
    fall = corner_mix(0.0342181, 0.117249, 0.0429622, 0.15119)
    peer = datasheet.peer_figures(PDK_ROOT, "sg13g2_inv_2")
    assert peer["area"] == 7.2576
    assert peer["load"] == pytest.approx(0.02269952)
    assert peer["delay"] == pytest.approx((rise + fall) / 2, rel=1e-6)


def test_direct_check_agrees_with_the_characteriser_edge_by_edge(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "INV_2" / "INV_2.cdl", tmp_path / "build" / "extracted" / "INV_2.spice")
    cell = function.load(ROOT, "INV_2")
    rise, fall = datasheet.direct_delay(tmp_path, cell, TYP, "Y", "A", 0.0636, tmp_path / "direct")
    point = {"corner": TYP, "cell": "INV_2", "pins": ["A", "Y", "VDD", "VSS"], "netlist": tmp_path / "build" / "extracted" / "INV_2.spice",
             "models": lib.models(TYP, PDK_ROOT), "pdk_root": PDK_ROOT, "output": "Y", "input": "A", "side": {},
             "rises_first": False, "slew": 0.1, "load": 0.0636, "folder": tmp_path / "table",
             "window": lib.window_ns(TYP, 0.0636, 0.1 / 0.6)}
    table = lib.run_transition(point)
    assert rise == pytest.approx(table["rise"]["delay"], rel=0.02)
    assert fall == pytest.approx(table["fall"]["delay"], rel=0.02)
    assert abs(rise - fall) > 0.1 * fall


def test_run_name_outside_git(tmp_path):
    assert datasheet.run_name(tmp_path) == "an unversioned tree"
