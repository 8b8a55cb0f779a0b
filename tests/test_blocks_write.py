"""The write block run's fitting pattern and deck (meas.blocks.write): the pattern's parts and
length, the deck's first bit window and stop time against them, the fit on that pattern recovering
known edges of either duty-cycle sign, and a record too short for it failing."""
import re
from pathlib import Path

import numpy as np
import pytest

from meas.blocks import common, edges, write
from model import prbs, superposition
from model import timing as lane

ROOT = Path(__file__).resolve().parents[1]


def _corner(tmp_path):
    cells = ROOT / "ip/spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / f"{c}.sp").read_text()
                                 for c in ["tx_mux4", "tx_leg_pu", "tx_leg_pd"]))
    return common.Corner("tt", 0.7, tmp_path / "header.spice", netlist, tmp_path, ROOT)


def test_pattern_is_two_ones_a_prbs7_period_of_its_own_seed_and_16_ones():
    b = write.WRITE_BITS
    assert len(b) == 2 + 127 + 16 == 145
    assert b[:2] == [1, 1] and b[-16:] == [1] * 16
    assert b[2:129] == prbs.prbs7(127, 0x35)
    # every 7-bit history but all zeros, once: the whole period
    hist = {tuple(b[2 + k:2 + k + 7]) for k in range(121)} | {
        tuple((b[2:129] * 2)[k:k + 7]) for k in range(121, 127)}
    assert len(hist) == 127 and (0,) * 7 not in hist
    # 145 bits and two UI more from 1.0 ns: 19.375 ns
    assert write.WRITE_T_STOP == pytest.approx(19.375e-9, abs=1e-15)
    # not the lane's burst: its bits start elsewhere in the PRBS7 cycle
    assert prbs.prbs7(127, write.FIT_SEED_WRITE) != prbs.prbs7(127, lane.SEED_WRITE)


def test_deck_stops_at_the_pattern_end_and_sends_its_first_bit_at_the_write_start(tmp_path):
    text = write.deck_write(_corner(tmp_path), 33, 33)
    m = re.search(r"^tran (\S+) (\S+) 0 (\S+) uic$", text, re.M)
    assert m and float(m.group(2)) == pytest.approx(write.WRITE_T_STOP, abs=1e-15)
    # bit 4n + k leaves serialiser input d_k two UI ahead of its window (the mux's timing);
    # bit 0's window is WRITE_T_START, so d0's first PWL change of level follows it
    pwl = re.search(r"^Vd0 d0_s 0 (.*)$", text, re.M).group(1)
    nums = [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", pwl)]
    times = nums[0::2]
    assert min(t for t in times if t > 0) >= write.WRITE_T_START - 2 * common.UI - 1e-15
    clk = re.search(r"^xck0 ck0 0 bench_clk per=(\S+) td=(\S+) ", text, re.M)
    assert float(clk.group(2)) == pytest.approx(write.WRITE_T_START - lane.T_CK
                                                - lane.TR_CLK / 2, abs=1e-15)


@pytest.mark.parametrize("dcd", [15e-12, -15e-12])
def test_fit_on_the_write_pattern_recovers_known_edges(dcd):
    from _synth import edges as synthetic_edges
    e = synthetic_edges(0.7, 0.35, 280e-12, 35e-12, dcd=dcd)
    tau = common.STEP * np.arange(e.s_rise.size)
    # a slow tail on both edges (the channel's), settled inside the 24 taps
    tail = 0.05 * (1 - np.exp(-np.clip(tau - 300e-12, 0, None) / 0.3e-9))
    e.s_rise = e.s_rise * (0.30 / 0.35) + tail
    e.s_fall = np.interp(tau - dcd, tau, -e.s_rise)
    t0 = write.WRITE_T_START
    n = int(round((write.WRITE_T_STOP + 1e-9) / common.STEP))
    t, v = superposition.v_pattern(e, write.WRITE_BITS, t0, common.UI, 0.0, n)
    fit = edges.fit_edge_pair(t, v, t0, write.WRITE_BITS, 1, common.N_TAPS)
    k = 16 * 125
    assert np.max(np.abs(fit.s_rise[:k] - e.s_rise[:k])) < 2e-3
    assert np.max(np.abs(fit.s_fall[:k] - e.s_fall[:k])) < 2e-3
    # the falling edge's 50 % point is dcd after the rising one's: a swapped pair fails here
    half_r = tau[np.argmax(fit.s_rise > 0.175)]
    half_f = tau[np.argmax(fit.s_fall < -0.175)]
    assert half_f - half_r == pytest.approx(dcd, abs=1.5e-12)
    assert (fit.v_hi, fit.v_lo) == (pytest.approx(0.7, abs=1e-3), pytest.approx(0.35, abs=1e-3))


def test_fit_fails_on_a_record_short_of_the_pattern():
    from _synth import edges as synthetic_edges
    e = synthetic_edges(0.7, 0.35, 280e-12, 35e-12)
    n = int(round((write.WRITE_T_STOP - 2e-9) / common.STEP))
    t, v = superposition.v_pattern(e, write.WRITE_BITS, write.WRITE_T_START, common.UI, 0.0, n)
    with pytest.raises(common.CharacterisationError):
        edges.fit_edge_pair(t, v, write.WRITE_T_START, write.WRITE_BITS, 1, common.N_TAPS)
