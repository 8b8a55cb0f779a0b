"""The zq bench's pieces: the state machine in Icarus on a made-up model (codes of closed form, a
flagged out-of-range case), and the driver deck's code wiring."""
import math
from pathlib import Path

import numpy as np
import pytest

from bench import zq
from bench.zq_fsm import run_fsm
from model.zq import ZqModel

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "ip/rtl/zq_cal.sv"


def table(r1x: float) -> np.ndarray:
    r = np.full(64, math.inf)
    r[1:] = r1x / np.arange(1, 64)
    return r


def test_fsm_on_model_finds_the_closed_form_codes(tmp_path):
    # pull-up: 8500 / c < 240 first at c = 36; pull-down at pu 36 (236.1 ohm): 7000 / c < 236.1
    # first at c = 30; a clean comparator gives c_dn = c_up - 1, so each pass's code is c_up
    m = ZqModel(r_pu=table(8500.0), r_pd=table(7000.0), vddq=0.7, offset=0.0)
    res = run_fsm(m, tmp_path / "fsm", RTL)
    assert (res.fail, res.fail_why) == (0, 0)
    assert (res.pu, res.pd) == (36, 30)


def test_fsm_on_model_flags_a_pull_up_out_of_range(tmp_path):
    # every pull-up code above 240 ohm (code 63: 1349 ohm): no flip over the whole range
    m = ZqModel(r_pu=table(85000.0), r_pd=table(7000.0), vddq=0.7, offset=0.0)
    res = run_fsm(m, tmp_path / "fsm", RTL)
    assert (res.fail, res.fail_why) == (1, 1)
    assert (res.pu, res.pd) == (0, 0)


def test_driver_deck_wires_each_code_bit_in_order():
    d = zq.driver_deck(Path("h"), Path("n"), [Path("tx_driver.sp")], Path("s"), 33, 34, 5)
    # 33 = 100001b, 34 = 100010b, 5 = 000101b (bit 0 first)
    assert "xpu0 pu0 0 bench_level level={1*vdd}" in d and "xpu1 pu1 0 bench_level level={0*vdd}" in d
    assert "xpu5 pu5 0 bench_level level={1*vdd}" in d
    assert "xpd0 pd0 0 bench_level level={0*vdd}" in d and "xpd1 pd1 0 bench_level level={1*vdd}" in d
    assert "xtp2 tp2 0 bench_level level={1*vdd}" in d and "xtp5 tp5 0 bench_level level={0*vdd}" in d
    codes = " ".join(f"{n}{k}" for n in ("pu", "pd", "tp") for k in range(6))
    # the slew code at 3 (hi hi), the lane's
    assert f"xdpu hi hi {codes} hi hi pad_dpu vddq vdd 0 tx_driver" in d
    assert f"xdpd lo hi {codes} hi hi pad_dpd vddq vdd 0 tx_driver" in d
    assert f"xdtm lo lo {codes} hi hi pad_dtm vddq vdd 0 tx_driver" in d
    assert "let z_pd = v_pd / (0 - i_pd)" in d and "let z_pu = (v_q - v_pu) / i_pu" in d
    with pytest.raises(ValueError):
        zq.bits(64)


def test_fsm_on_model_with_half_legs_finds_the_nearest_codes(tmp_path):
    # pull-up: 8290 / c against 240 ohm: position 34.54, nearest 35 (236.9 ohm against 243.8);
    # without the half leg as well 35 (the strong side). 8270: 34.46, nearest 34 (243.2 against
    # 236.3), where the strong side is 35. Pull-down at pu 34 (243.2 ohm): 7200 / c -> 29.6,
    # nearest 30 (240.0 ohm)
    m = ZqModel(r_pu=table(8270.0), r_pd=table(7200.0), vddq=0.7, offset=0.0,
                r_half_pu=2 * 8270.0, r_half_pd=2 * 7200.0)
    assert (m.best_pu(), m.best_pd(34)) == (34, 30)
    res = run_fsm(m, tmp_path / "fsm", RTL)
    assert (res.fail, res.fail_why) == (0, 0)
    assert (res.pu, res.pd) == (34, 30)
    plain = ZqModel(r_pu=table(8270.0), r_pd=table(7200.0), vddq=0.7, offset=0.0)
    res = run_fsm(plain, tmp_path / "fsm_plain", RTL)
    assert res.pu == 35                       # one code strong without the half legs


# ------------------------------------------------------------ the logic bench's walk reference
def _full_walk(pu_up, pu_dn, pd_up, pd_dn, pu_final):
    w = [(0, 0, 0), (1, 63, 0)]
    w += [(0, c, 0) for c in range(1, pu_up + 1)] + [(0, 63, 0)]
    w += [(0, c, 0) for c in range(62, pu_dn - 1, -1)]
    w += [(1, pu_final, 0)] + [(1, pu_final, c) for c in range(1, pd_up + 1)] + [(1, pu_final, 63)]
    w += [(1, pu_final, c) for c in range(62, pd_dn - 1, -1)]
    return w


def test_walk_reference_averages_each_pass_rounded_half_up():
    from bench.logic.tb_zq import expected_from_walk
    e = expected_from_walk(_full_walk(35, 32, 31, 29, 34), track=False)
    assert e["pu_flips"] == [35, 32] and e["pd_flips"] == [31, 29]
    assert (e["fail"], e["pu"], e["pd"]) == (0, 34, 30)       # (35+32+1)>>1 = 34, (31+29+1)>>1 = 30
    e = expected_from_walk(_full_walk(34, 33, 30, 27, 34), track=False)
    assert (e["pu"], e["pd"]) == (34, 29)                    # 33.5 -> 34; 28.5 -> 29


def test_walk_reference_flags_disagree_and_a_wrong_pull_down_code():
    from bench.logic.tb_zq import expected_from_walk
    w = [(0, 0, 0), (1, 63, 0)] + [(0, c, 0) for c in range(1, 38)] + [(0, 63, 0)] + \
        [(0, c, 0) for c in range(62, 31, -1)]               # flips 37 and 32: 5 apart
    e = expected_from_walk(w, track=False)
    assert (e["fail"], e["why"], e["pu"], e["pd"]) == (1, 4, 0, 0)
    with pytest.raises(AssertionError, match="pull-up code"):
        expected_from_walk(_full_walk(35, 32, 31, 29, 33), track=False)


def test_walk_reference_of_the_tracking_walk_both_directions():
    from bench.logic.tb_zq import expected_from_walk
    # stored 33 read weak: up to 36 (first flip), back down to 33 (second): (36+33+1)>>1 = 35;
    # pull-down stored 30 read strong: down to 27, back up to 29: (27+29+1)>>1 = 28
    w = [(0, 0, 0), (1, 63, 0)] + [(0, c, 0) for c in (33, 34, 35, 36, 35, 34, 33)]
    w += [(1, 35, 0)] + [(1, 35, c) for c in (30, 29, 28, 27, 28, 29)]
    e = expected_from_walk(w, track=True)
    assert e["pu_flips"] == [36, 33] and e["pd_flips"] == [27, 29]
    assert (e["fail"], e["pu"], e["pd"]) == (0, 35, 28)
    with pytest.raises(AssertionError, match="never turns"):
        expected_from_walk([(0, 0, 0), (1, 63, 0), (0, 30, 0), (0, 31, 0), (0, 32, 0)], track=True)
