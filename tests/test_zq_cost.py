"""report.zq_cost: the device count of a flattened deck, the set's device-iterations and the
figures' verdicts, on small synthetic run folders with known answers; a missing file fails."""
import json
from pathlib import Path

import pytest

from report import zq_cost


def write_deck(folder: Path, name: str, iterations: int, points: int, extra_mos: int = 0):
    cells = folder / "cells.spice"
    cells.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=2\n"
                     "Nn y a vss vss nmos_lvt nfin=2\n.ends inv\n"
                     ".subckt two a y vdd vss\nx1 a m vdd vss inv\nx2 m y\n+ vdd vss inv\n"
                     "Cw m 0 1f\n.ends two\n")
    mos = "".join(f"Nx{k} o i 0 0 nmos_lvt nfin=1\n" for k in range(extra_mos))
    (folder / f"{name}.sp").write_text(
        f"* {name}\n.include {cells}\nxa i o vdd 0 two\nxb i o vdd 0 inv\n{mos}"
        ".control\nlet x = 1\n.endc\n.end\n")
    (folder / f"{name}.log").write_text(f"Total iterations = {iterations}\n"
                                        f"Transient timepoints = {points}\n")


def point(tmp: Path, name: str, iters: dict, figs: dict) -> Path:
    f = tmp / name
    f.mkdir()
    for deck, n in iters.items():
        write_deck(f, deck, n, n // 2)
    (f / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()) +
                                   "detail: cpu_s_point 12.5 (this command)\n")
    (f / "zq.json").write_text(json.dumps({"char": {"cpu_process_s": {"replica": 1.0}}}))
    return f


FIGS = {"pu_code": 33, "pd_code": 33, "tpu_code": 33, "drive_pu_ohm": 40.0, "drive_pd_ohm": 40.0,
        "term_ohm": 40.0, "cmp_offset_mv": -0.056, "cmp_hysteresis_mv": -0.003,
        "cmp_resolution_mv": 0.2}


def test_devices_flatten_nested_subcircuits_and_continuations(tmp_path):
    write_deck(tmp_path, "d", 10, 5, extra_mos=3)
    # xa: two inverters of 2 devices, xb: one inverter, 3 devices at the top: 4 + 2 + 3
    assert zq_cost.devices(tmp_path / "d.sp") == 9


def test_devices_unknown_subcircuit_or_missing_include_fails(tmp_path):
    (tmp_path / "a.sp").write_text("xa i o nothere\n")
    with pytest.raises(zq_cost.CostError, match="no subcircuit nothere"):
        zq_cost.devices(tmp_path / "a.sp")
    (tmp_path / "b.sp").write_text(f".include {tmp_path / 'gone.sp'}\n")
    with pytest.raises(zq_cost.CostError, match="missing"):
        zq_cost.devices(tmp_path / "b.sp")


def test_set_total_and_verdicts_in_both_directions(tmp_path):
    before = point(tmp_path, "b", {"zq_replica": 100, "zq_half": 10, "zq_cmp": 1000,
                                    "zq_driver": 50}, FIGS)
    after = point(tmp_path, "a", {"zq_replica": 100, "zq_half": 10, "zq_kick": 100,
                                   "zq_cmp": 200, "zq_driver": 50},
                  {**FIGS, "cmp_offset_mv": -0.007, "cmp_resolution_mv": 0.1})
    b, a = zq_cost.read_point(before, "c1"), zq_cost.read_point(after, "c2")
    assert b.set_total() == 6 * 1110 and a.set_total() == 6 * 410     # the driver deck is not in it
    text, ok = zq_cost.render([("tt", b, a)])
    assert ok and "-63.1 %" in text and "| tt | zq_kick | 6 | - |" in text
    # the other way round: the set grows and the resolution coarsens: neither is met
    text, ok = zq_cost.render([("tt", a, b)])
    assert not ok and "not met" in text
    bad = point(tmp_path, "x", {"zq_replica": 100, "zq_half": 10, "zq_cmp": 10, "zq_driver": 5},
                {**FIGS, "pd_code": 34})
    _, ok = zq_cost.render([("tt", b, zq_cost.read_point(bad, "c3"))])
    assert not ok


def test_missing_figure_or_file_fails(tmp_path):
    f = point(tmp_path, "p", {"zq_replica": 1, "zq_half": 1, "zq_cmp": 1, "zq_driver": 1},
              {k: v for k, v in FIGS.items() if k != "term_ohm"})
    with pytest.raises(zq_cost.CostError, match="term_ohm"):
        zq_cost.read_point(f, "c")
    g = point(tmp_path, "q", {"zq_replica": 1, "zq_half": 1, "zq_driver": 1}, FIGS)
    with pytest.raises(zq_cost.CostError, match="zq_cmp"):
        zq_cost.read_point(g, "c")
