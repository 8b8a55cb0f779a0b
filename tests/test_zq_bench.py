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
    assert f"xdpu hi hi {codes} pad_dpu vddq vdd 0 tx_driver" in d
    assert f"xdpd lo hi {codes} pad_dpd vddq vdd 0 tx_driver" in d
    assert f"xdtm lo lo {codes} pad_dtm vddq vdd 0 tx_driver" in d
    assert "let z_pd = v_pd / (0 - i_pd)" in d and "let z_pu = (v_q - v_pu) / i_pu" in d
    with pytest.raises(ValueError):
        zq.bits(64)
