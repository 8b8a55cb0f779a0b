"""Tests of the logic's harness: stand-in models, model loading, results parsing, port parsing,
training's results, the worst case's settle figures against the RTL's parameters, and short Icarus
runs (the reset test on a module with an unreset output; the ZQ FSM on the stand-in model, its full
and its tracking calibration)."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from bench.logic import models, ports, run, sim, standin, train
from model.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
HAVE_ICARUS = shutil.which("iverilog") is not None


# ---------------------------------------------------------------- stand-in models
def test_standin_zq_equations():
    m = standin.StandinZqModel()
    assert m.v_zq(0) == 0.0                                  # no leg on: the pin sits at ground
    r10 = m.r_pu[10]
    assert m.v_zq(10) == pytest.approx(0.7 * 240 / (240 + r10))
    assert m.cmp(0, 0, 0) == 0 and m.cmp(0, 63, 0) == 1      # more pull-up legs raise v_zq
    assert m.cmp(1, 30, 0) == 1 and m.cmp(1, 30, 63) == 0    # more pull-down legs lower zqmid
    assert m.v_zqmid(30, 30) < m.v_zqmid(30, 20)             # order of the two pull-downs
    back = standin.StandinZqModel.from_json(json.loads(json.dumps(m.to_json())))
    assert np.isinf(back.r_pu[0]) and np.allclose(back.r_pu[1:], m.r_pu[1:])


def test_standin_lane_stream():
    m = standin.StandinLaneModel()
    sent = prbs7(127, 0x7F)
    s = m.read_stream(30, 26, sent)
    off = m.read_offset_bits(26)
    assert len(s) % 4 == 0
    assert list(s[off:off + 127]) == sent
    assert list(s[off - 8:off]) == standin.PREAMBLE
    assert m.read_errors(30, 26, sent) == 0
    assert m.read_errors(60, 60, sent) > 0 and m.read_errors(0, 0, sent) > 0
    assert m.read_offset_bits(m.d_step) == m.read_offset_bits(m.d_step - 1) + 1
    with pytest.raises(ValueError):
        m.read_stream(30, 26, [0, 2, 1])


# ---------------------------------------------------------------- model loading
def test_models_standin_when_missing(tmp_path):
    spec = models.zq_spec(path=tmp_path / "none.json")
    assert spec["kind"] == "standin"
    assert models.lane_spec(path=tmp_path / "none.json")["kind"] == "standin"
    with pytest.raises(models.ModelError, match="missing"):
        models.zq_spec(require=True, path=tmp_path / "none.json")
    with pytest.raises(models.ModelError, match="missing"):
        models.lane_spec(require=True, path=tmp_path / "none.json")


def test_models_garbled_file_fails(tmp_path):
    p = tmp_path / "zq.json"
    p.write_text("{not json")
    with pytest.raises(models.ModelError, match="not valid JSON"):
        models.zq_spec(path=p)
    with pytest.raises(models.ModelError):
        models.load_zq({"kind": "other", "params": {}})


# ---------------------------------------------------------------- results and ports
def test_parse_results(tmp_path):
    x = tmp_path / "r.xml"
    x.write_text('<testsuites><testsuite name="s"><testcase name="a"/>'
                 '<testcase name="b"><failure message="m"/></testcase></testsuite></testsuites>')
    tests, failed, cases = sim.parse_results(x)
    assert (tests, failed, cases) == (2, 1, [("a", True), ("b", False)])
    with pytest.raises(sim.SimError, match="without its results"):
        sim.parse_results(tmp_path / "none.xml")
    x.write_text("<testsuites><testsuite>")
    with pytest.raises(sim.SimError, match="garbled"):
        sim.parse_results(x)
    x.write_text("<testsuites></testsuites>")
    with pytest.raises(sim.SimError, match="no test case"):
        sim.parse_results(x)


def test_ports_of_zq_cal_are_the_documented_ones():
    got = [(p.direction, p.name) for p in
           ports.module_ports((ROOT / "ip/rtl/zq_cal.sv").read_text())]
    want = [("input", n) for n in ("clk_i", "rst_ni", "start_i", "abort_i", "track_i",
                                    "pu_from_i", "pd_from_i", "cmp_i")] + \
           [("output", n) for n in ("cmp_en_o", "sel_pd_o", "pu_code_o", "pd_code_o", "busy_o",
                                    "done_o", "fail_o", "fail_why_o")]
    assert got == want


def test_ports_garbled():
    with pytest.raises(ValueError, match="not understood"):
        ports.module_ports("module m (\n  input logic a,\n  output wire b\n);\nendmodule")
    with pytest.raises(ValueError, match="no module"):
        ports.module_ports("nothing here")


def test_zq_range_resistors():
    class Z:
        r_pu = np.array([np.inf, 6000.0, 3000.0, 100.0])
    lo, hi = run.zq_range_resistors(Z())
    assert (lo, hi) == (50.0, 12000.0)


def test_train_result_parsing(tmp_path):
    with pytest.raises(train.TrainError, match="no result"):
        train.parse_result(tmp_path / "none.json")
    p = tmp_path / "r.json"
    p.write_text("{")
    with pytest.raises(train.TrainError, match="garbled"):
        train.parse_result(p)
    p.write_text(json.dumps({"trained": 1}))
    with pytest.raises(train.TrainError, match="lacks"):
        train.parse_result(p)
    res = {"trained": 0, "pu": 0, "pd": 0, "tpu": 0, "vref": 0, "delay": 0, "align_bits": 0,
           "deser_latency_cycles": -1, "zq_fail": 1, "zq_fail_why": 3, "fail_step": "zq",
           "trace": [["read centring", 1, 2, 3]]}
    t = train.to_trained(res)
    assert t.zq_fail and t.zq_fail_why == 3 and t.read_fail and t.fail_step == "zq"
    assert t.trace == [("read centring", 1, 2, 3)]


# ---------------------------------------------------------------- short Icarus runs
@pytest.mark.skipif(not HAVE_ICARUS, reason="iverilog not on PATH")
def test_reset_test_counts_unknown_outputs(tmp_path):
    src = str(ROOT / "tests/cases/rtl/unreset_out.sv")
    r = sim.run("unreset_out", [src], "tb_reset", tmp_path, {"rtl": src,
                                                              "out": str(tmp_path / "r.json")})
    res = json.loads((tmp_path / "r.json").read_text())
    assert r.failed == 1 and res["unknown_bits"] == 2 and res["unknown"] == {"q_o": [0, 1]}


@pytest.mark.skipif(not HAVE_ICARUS, reason="iverilog not on PATH")
def test_zq_cal_on_standin(tmp_path):
    spec = models.zq_spec(path=tmp_path / "none.json")
    case = {"zq": spec, "r_zq": None, "stuck": None, "expect": "good",
            "out": str(tmp_path / "r.json")}
    r = sim.run("zq_cal", ["zq_cal.sv"], "tb_zq", tmp_path, case)
    res = json.loads((tmp_path / "r.json").read_text())
    assert r.failed == 0 and res["fail"] == 0 and abs(res["pu"] - res["best_pu"]) <= 1


@pytest.mark.skipif(not HAVE_ICARUS, reason="iverilog not on PATH")
@pytest.mark.parametrize("r_zq, expect", [(None, "good"), (200.0, "good"), (20.0, "range"),
                                          (1e6, "range")])
def test_zq_cal_tracking_on_standin(tmp_path, r_zq, expect):
    """The tracking calibration from a full calibration's codes: the same codes as a full
    calibration at the same resistor (also after a drift within range), and a resistor out of
    range either way flagged with the codes at 0."""
    spec = models.zq_spec(path=tmp_path / "none.json")
    case = {"zq": spec, "r_zq": r_zq, "r_zq_before": None, "stuck": None, "track": True,
            "expect": expect, "out": str(tmp_path / "r.json")}
    r = sim.run("zq_cal", ["zq_cal.sv"], "tb_zq", tmp_path, case)
    res = json.loads((tmp_path / "r.json").read_text())
    assert r.failed == 0
    if expect == "good":
        assert (res["pu"], res["pd"]) == (res["full"]["pu"], res["full"]["pd"])
        assert res["cycles"] < res["full"]["cycles"]
    else:
        assert res["fail"] == 1 and res["why"] in (1, 2) and (res["pu"], res["pd"]) == (0, 0)


def test_worst_case_settle_figures_are_the_rtl_parameters():
    """The wake's detail line names the RTL's settle parameters: they must be the RTL's defaults."""
    import re
    from bench import worst_case
    src = {f: (ROOT / "ip/rtl" / f).read_text() for f in ("zq_cal.sv", "sequencer.sv")}
    def param(f, name):
        m = re.search(rf"parameter int unsigned {name}\s*=\s*(\d+)", src[f])
        assert m, f"{name} not found in {f}"
        return int(m.group(1))
    got = {k.split(" (")[0]: v for k, v in worst_case.SEQ_SETTLE.items()}
    assert got == {"zq_cal SettleCycles": param("zq_cal.sv", "SettleCycles"),
                   "sequencer BurstSettleCycles": param("sequencer.sv", "BurstSettleCycles"),
                   "sequencer BurstSettleLongCycles":
                       param("sequencer.sv", "BurstSettleLongCycles")}
    assert "over 4 codes" in next(k for k in worst_case.SEQ_SETTLE if "Long" in k)
    assert param("sequencer.sv", "SettleStepCodes") == 4


def test_missing_verilator_fails(tmp_path, monkeypatch):
    """The logic bench's Verilator runs fail, never pass, without Verilator on PATH."""
    real = shutil.which
    monkeypatch.setattr(sim.shutil, "which",
                        lambda name, *a, **k: None if name == "verilator" else real(name, *a, **k))
    with pytest.raises(sim.SimError, match="verilator not on PATH"):
        sim.run("dq_logic_top", sim.RTL_FILES, "tb_top", tmp_path, {}, simulator="verilator")


def test_verilator_run_without_its_build_fails(tmp_path):
    """A run of a Verilator build that this process never made fails (no silent rebuild)."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator not on PATH")
    with pytest.raises(sim.SimError, match="build it first"):
        sim.run("dq_logic_top", sim.RTL_FILES, "tb_top", tmp_path, {}, simulator="verilator",
                build_dir=tmp_path / "none", build=False)


def test_verilator_plusargs():
    assert sim.verilator_plusargs(3) == ["+verilator+seed+3", "+verilator+rand+reset+2"]
    assert "--x-initial" in sim.VERILATOR_BUILD_ARGS
    assert sim.VERILATOR_BUILD_ARGS[sim.VERILATOR_BUILD_ARGS.index("--x-initial") + 1] == "unique"
    assert run.VERILATOR_SEEDS == (1, 2, 3, 4)
    assert set(run.VERILATOR_RESTART_SEEDS) <= set(run.VERILATOR_SEEDS)
    assert run.VERILATOR_RETRY_SEEDS and set(run.VERILATOR_RETRY_SEEDS) <= set(run.VERILATOR_SEEDS)


@pytest.mark.skipif(not HAVE_ICARUS, reason="iverilog not on PATH")
def test_missing_rtl_source_fails(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        sim.run("zq_cal", ["no_such.sv"], "tb_zq", tmp_path, {})


# ---------------------------------------------------------------- reference checker
def test_refcheck_known_answers():
    from bench.logic.refcheck import burst_counts
    s = [1] * 9 + prbs7(127, 0x7F) + [1] * 4
    assert burst_counts(s, 9) == (127, 0)
    bad = list(s)
    bad[9 + 0] ^= 1                           # the burst's first bit: compared (a known seed)
    bad[9 + 126] ^= 1                         # its last: compared
    bad[9 + 127] ^= 1                         # past the burst: not counted
    bad[9 - 1] ^= 1                           # before it: not counted
    assert burst_counts(bad, 9) == (127, 2)
    ones = sum(prbs7(127, 0x7F))
    assert burst_counts([0] * 200, 0) == (127, ones)          # a line stuck low
    assert burst_counts([1] * 200, 0) == (127, 127 - ones)    # stuck high
    assert burst_counts(s, 8)[1] > 40                         # one bit early: not PRBS7 from 0x7F
    with pytest.raises(ValueError, match="past the stream"):
        burst_counts(s[:135], 9)
    with pytest.raises(ValueError, match="not a bit"):
        burst_counts([2] * 200, 0)


def test_run_fails_when_models_cannot_load(tmp_path, monkeypatch, capsys):
    def refuse(require=False, path=None):
        raise models.ModelError("ZQ model parameters are missing")
    monkeypatch.setattr(models, "zq_spec", refuse)
    assert run.main(["--require-models", "--work", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "FAILED" in out.err and " = " not in out.out     # no figure printed


# ---------------------------------------------------------------- reset with every clock held
def test_noclk_wrong_bits_against_reset_value():
    """A known bit counts as wrong where it differs from the output's reset value (the slew
    code's 3, every other output's 0); unknown bits are counted apart."""
    from bench.logic import tb_reset_noclk as nc
    assert nc.RESET_VALUES == {"slew_o": 3}
    assert nc.wrong_bits(0, set(), 3) == {0, 1}          # cleared where it should be set
    assert nc.wrong_bits(3, set(), 3) == set()
    assert nc.wrong_bits(1, set(), 3) == {1}
    assert nc.wrong_bits(2, set(), 3) == {0}
    assert nc.wrong_bits(2, set(), 0) == {1}             # an output whose reset value is 0
    assert nc.wrong_bits(0, {1}, 3) == {0}               # bit 1 unknown: not also wrong
    assert nc.bits_of("1x") == ({0}, 2)


# ---------------------------------------------------------------- settling and the transmit start
def test_settle_need_known_answers():
    """1.5 times the Vref DAC's settling at ss: 14.3 ns up to a four-code step, 27.4 ns above,
    either sign of step; the sequencer's waits (22 and 42 ns to rx_en) and the top's mission wait
    (21 cycles) cover them."""
    from bench.logic import tb_top
    assert tb_top.settle_need_ps(0) == 21450 and tb_top.settle_need_ps(4) == 21450
    assert tb_top.settle_need_ps(-4) == 21450 and tb_top.settle_need_ps(5) == 41100
    assert tb_top.settle_need_ps(-63) == 41100
    assert (9 + 2) * tb_top.CLK_PS >= tb_top.settle_need_ps(4)
    assert (19 + 2) * tb_top.CLK_PS >= tb_top.settle_need_ps(63)
    assert tb_top.MISSION_SETTLE_CYCLES * tb_top.CLK_PS >= tb_top.settle_need_ps(63)
    assert (9 + 1) * tb_top.CLK_PS < tb_top.settle_need_ps(4)      # one cycle less would not


def test_mission_settle_is_the_rtl_parameter():
    """The bench's MISSION_SETTLE_CYCLES is dq_logic_top's ReadSettleCycles default, and the
    sequencer's settle parameters are those that the settle figures above assume."""
    import re
    from bench.logic import tb_top
    top = (ROOT / "ip/rtl/dq_logic_top.sv").read_text()
    seq = (ROOT / "ip/rtl/sequencer.sv").read_text()
    m = re.search(r"parameter int unsigned ReadSettleCycles\s*=\s*(\d+)", top)
    assert m and int(m.group(1)) == tb_top.MISSION_SETTLE_CYCLES
    for name, want in (("BurstSettleCycles", 9), ("BurstSettleLongCycles", 19),
                       ("SettleStepCodes", tb_top.SETTLE_STEP_CODES)):
        m = re.search(rf"parameter int unsigned {name}\s*=\s*(\d+)", seq)
        assert m and int(m.group(1)) == want, name


def test_tx_phases_straddle_coincidence_and_the_window():
    """The transmit start's case covers both sides of coincidence (the old boundary) and both
    ends of its window (half a clk_tx_i period either way), each past-the-window phase beyond
    250 ps."""
    from bench.logic import tb_top
    ph = tb_top.TX_PHASES_PS
    assert 0 in ph and any(-5 <= p < 0 for p in ph) and any(0 < p <= 5 for p in ph)
    assert all(abs(p) < tb_top.CLK_TX_PS // 2 for p in ph)
    assert min(ph) < -200 and max(ph) > 200
    assert sorted(tb_top.TX_PHASES_OUT_PS) == [-260, 260]
    assert (tb_top.TX_FIRST_EDGE, tb_top.TX_STOP_EDGE) == (4, 3)


def test_verilator_cases_have_icarus_references():
    """Every Verilator case names an Icarus case of the bench and a seed of VERILATOR_SEEDS."""
    for table in (run.VERILATOR_FAIL_SEEDS, run.VERILATOR_ZQ_SEEDS):
        assert set(table.values()) <= set(run.VERILATOR_SEEDS)
    assert set(run.VERILATOR_FAIL_SEEDS) == {"zq_low", "zq_high", "cmp_stuck_1", "cmp_stuck_0",
                                             "strobe_dead"}
    assert set(run.VERILATOR_ZQ_SEEDS) == {"zq_track", "zq_track_drift", "zq_track_low",
                                           "zq_track_high"}
    assert set(run.VERILATOR_MISSION_SEEDS) <= set(run.VERILATOR_SEEDS)
    assert "map" in run.MISSION_KEYS and "wake_cycles" in run.MISSION_KEYS
