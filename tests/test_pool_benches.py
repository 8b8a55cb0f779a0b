"""The schedules of the bring-up's block runs (meas.characterise) and of the slew bench's point
(bench.slew.run) in the pool, on stand-in runs: every dependency kept, results and costs in the
one-by-one order, runs side by side, and a failed run failing the bench with its name."""
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bench import bringup, slew
from meas import characterise, ngspice
from meas import pool as run_pool
from meas.blocks import preamp, read, slicer, strobe, vref, write, xtalk
from meas.blocks.common import Corner, RunCost

ROOT = Path(__file__).resolve().parents[1]
WAIT_S = 20.0


def _corner(tmp_path):
    return Corner(name="tt", vdd=0.7, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice",
                  run_dir=tmp_path, root=ROOT)


def _fake_blocks(monkeypatch, calls, fail=None):
    """Stand-ins for every block run: each records its inputs; strobe waits until xtalk has run
    (so the rest ran beside it); the one named in fail raises."""
    xtalk_ran = threading.Event()

    def cost(name):
        if name == fail:
            raise ngspice.SimulationError(f"ngspice log: Error: {name} broke")
        return RunCost(name, float(len(calls)))

    def f_vref(c):
        calls.append("vref")
        return np.arange(64) * 0.01, cost("vref")

    def f_preamp(c):
        calls.append("preamp")
        return SimpleNamespace(tag="pp"), cost("preamp")

    def f_slicer(c):
        calls.append("slicer")
        return "SL", cost("slicer")

    def f_strobe(c):
        calls.append("strobe")
        if fail is None:
            assert xtalk_ran.wait(WAIT_S)
        return "ST", cost("strobe")

    def f_write(c, pu, pd):
        calls.append(("write", pu, pd))
        return ("WR", pu, pd), cost("write")

    def f_read(c, tpu, pu, pd, pp, level):
        calls.append(("read", tpu, pu, pd, pp.tag, level))
        pp.tag = "pp+filter"
        return ("RD", tpu), pp, cost("read")

    def f_kick(c, tpu, pu, pd, level):
        calls.append(("read_kick", tpu, level))
        return "KICK", cost("read_kick")

    def f_xtalk(c, rd, wr):
        calls.append(("xtalk", rd, wr))
        xtalk_ran.set()
        return ("XT", rd, wr), cost("xtalk")

    for mod, fn in ((vref, f_vref), (preamp, f_preamp), (slicer, f_slicer), (strobe, f_strobe),
                    (write, f_write), (xtalk, f_xtalk)):
        monkeypatch.setattr(mod, "measure", fn)
    monkeypatch.setattr(read, "measure_fit", f_read)
    monkeypatch.setattr(read, "measure_kick", f_kick)


def test_block_runs_keep_their_dependencies_and_the_one_by_one_order(tmp_path, monkeypatch):
    calls = []
    _fake_blocks(monkeypatch, calls)
    params, costs = characterise.characterise(_corner(tmp_path), 33, 31, 35)
    assert [c.name for c in costs] == ["vref", "preamp", "slicer", "strobe", "write", "read",
                                       "read_kick", "xtalk"]
    assert ("write", 33, 31) in calls
    assert ("read", 35, 33, 31, "pp", 0.24) in calls              # vref's level at code 24
    assert ("read_kick", 35, 0.24) in calls
    assert ("xtalk", ("RD", 35), ("WR", 33, 31)) in calls
    # xtalk ran while the strobe run was still going (the strobe stand-in waits for it)
    assert calls.index(("xtalk", ("RD", 35), ("WR", 33, 31))) > calls.index("strobe")
    assert params.strobe == "ST" and params.slicer == "SL" and params.kick == "KICK"
    assert params.preamp.tag == "pp+filter" and params.xtalk[0] == "XT"
    assert (params.pu, params.pd, params.tpu) == (33, 31, 35)


def test_block_runs_one_by_one_give_the_same(tmp_path, monkeypatch):
    calls = []
    _fake_blocks(monkeypatch, calls, fail="none")      # strobe does not wait: one worker
    p1, c1 = characterise.characterise(_corner(tmp_path), 33, 31, 35, workers=1)
    assert [c.name for c in c1][:4] == ["vref", "preamp", "slicer", "strobe"]
    assert p1.strobe == "ST" and p1.xtalk[0] == "XT"


@pytest.mark.parametrize("fail", ["strobe", "write", "read_kick", "xtalk"])
def test_a_failed_block_run_fails_with_its_name(tmp_path, monkeypatch, fail):
    _fake_blocks(monkeypatch, [], fail=fail)
    with pytest.raises(run_pool.JobError, match=rf"^{fail}: ngspice log: Error: {fail} broke"):
        characterise.characterise(_corner(tmp_path), 33, 31, 35)


def test_a_failed_run_reports_the_first_in_the_one_by_one_order(tmp_path, monkeypatch):
    # slicer comes before write in the one-by-one order: its failure is the one reported, even
    # though write's result is awaited first
    _fake_blocks(monkeypatch, [], fail="write")
    orig = slicer.measure

    def f_slicer(c):
        orig(c)
        raise ngspice.SimulationError("ngspice log: Error: slicer broke")
    monkeypatch.setattr(slicer, "measure", f_slicer)
    with pytest.raises(run_pool.JobError, match="^slicer: "):
        characterise.characterise(_corner(tmp_path), 33, 31, 35)


def test_bringup_names_the_failed_step_and_run(tmp_path, monkeypatch):
    _fake_blocks(monkeypatch, [], fail="none")
    fsm = SimpleNamespace(fail=0, fail_why=0, pu=33, pd=31)
    monkeypatch.setattr(bringup.zq_char, "characterise",
                        lambda *a, **k: SimpleNamespace(model="ZQ", cpu_process_s={}))
    monkeypatch.setattr(bringup, "run_fsm", lambda *a: fsm)
    def stop(self):
        raise bringup.BringUpError(f"stop here at the codes {self.pu}, {self.pd}, {self.tpu}")
    monkeypatch.setattr(bringup.LaneParams, "to_json", stop)
    with pytest.raises(bringup.BringUpError, match="stop here at the codes 33, 31, 33"):
        bringup.bring_up(_corner(tmp_path))
    _fake_blocks(monkeypatch, [], fail="read")
    with pytest.raises(bringup.BringUpError, match="^block characterisation: read: ngspice log"):
        bringup.bring_up(_corner(tmp_path))

    def zq_fails(*a, **k):
        raise ngspice.SimulationError("ngspice log: Error: replica broke")
    monkeypatch.setattr(bringup.zq_char, "characterise", zq_fails)
    with pytest.raises(bringup.BringUpError, match="^ZQ characterisation: ngspice log: Error: rep"):
        bringup.bring_up(_corner(tmp_path))


def _fake_slew(monkeypatch, fail=(), late=None):
    """Stand-ins for the slew point's ZQ decks and its runs: each run returns its name; those in
    fail raise; the run named late waits until every other has started."""
    monkeypatch.setattr(slew.zq_char, "characterise",
                        lambda *a, **k: SimpleNamespace(model="ZQ", cpu_s={"replica": 1.0}))
    monkeypatch.setattr(slew, "run_fsm", lambda *a: SimpleNamespace(fail=0, fail_why=0, pu=33,
                                                                    pd=31))
    started = []

    def stand_in(name):
        started.append(name)
        if name == late:
            for _ in range(2000):
                if len(started) == 11:
                    break
                threading.Event().wait(0.01)
        if name in fail:
            raise ngspice.SimulationError(f"ngspice log: Error: {name} broke")
        return name

    monkeypatch.setattr(slew, "write_run", lambda c, pu, pd, s: stand_in(f"write_s{s}"))
    monkeypatch.setattr(slew, "burst_run", lambda c, pu, pd, s, m: stand_in(f"burst_s{s}"))
    monkeypatch.setattr(slew, "ssn_run", lambda c, pu, pd, s, m: stand_in(f"ssn_s{s}"))
    monkeypatch.setattr(slew, "impedance_run", lambda c, pu, pd: stand_in("impedance"))
    return started


def test_slew_point_submits_every_run_longest_first_with_the_codes(tmp_path):
    jobs = slew.point_jobs(_corner(tmp_path), 33, 31, 2e-12)
    names = [n for n, _, _ in jobs]
    assert names == ["ssn_s3", "ssn_s0", "write_s3", "write_s2", "write_s1", "write_s0",
                     "burst_s3", "burst_s2", "burst_s1", "burst_s0", "impedance"]
    assert all(args[1:3] == (33, 31) for _, _, args in jobs)


def test_slew_point_fails_with_the_first_failed_run_in_the_one_by_one_order(tmp_path, monkeypatch):
    # ssn_s3 fails first (it starts first, burst_s1 waits for every run to start), but the
    # one-by-one order meets burst_s1 first (setting 1's burst comes before the SSN runs)
    started = _fake_slew(monkeypatch, fail=("ssn_s3", "burst_s1"), late="burst_s1")
    with pytest.raises(run_pool.JobError, match=r"^burst_s1: ngspice log: Error: burst_s1 broke"):
        slew.run(_corner(tmp_path), 2e-12)
    assert sorted(started) == sorted(n for n, _, _ in slew.point_jobs(_corner(tmp_path), 1, 1, 1))


def test_slew_main_prints_the_failed_runs_name_and_exits_1(tmp_path, monkeypatch, capsys):
    _fake_slew(monkeypatch, fail=("impedance",))
    for k, v in {"SIGNOFF_HEADER": tmp_path / "h", "SIGNOFF_NETLIST": tmp_path / "n",
                 "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_VDD": "0.7",
                 "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(k, str(v))
    (tmp_path / "h").write_text("*\n")
    (tmp_path / "n").write_text("*\n")
    monkeypatch.chdir(ROOT)
    assert slew.main([]) == 1
    assert "slew: FAILED: impedance: ngspice log: Error: impedance broke" in capsys.readouterr().err
