"""The slicer's regeneration run: its deck, and its measurement on synthetic records with a known
time constant."""
from pathlib import Path

import numpy as np
import pytest

from meas.blocks import common as ch
from meas import ngspice, regeneration as rg

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
OFFSET = 2e-3
TAU, T0_RISE, T0_FALL = 3e-12, 25e-12, 20e-12


def _records(tau=TAU, skip=None, wrong=None):
    """clk, q and the differential input as the deck makes them, q crossing vdd/2 at
    t_edge + t0 + tau ln(1 V / |v|); skip: a decision whose q edge is missing; wrong: one whose
    input has the other sign."""
    v = rg.inputs(OFFSET)
    if wrong is not None:
        v[wrong] = OFFSET - (v[wrong] - OFFSET)
    n = len(v)
    t = np.arange(0, int(round(rg.t_stop(n) / 1e-12)) + 1) * 1e-12
    edges = rg.T0 + np.arange(n) * rg.PERIOD
    kt, kv = [0.0], [0.0]
    for e in edges:
        kt += [e - 2e-12, e + 2e-12, e + 123e-12, e + 127e-12]
        kv += [0.0, VDD, VDD, 0.0]
    clk = np.interp(t, kt + [t[-1] + 1], kv + [0.0])
    # stepwise input: each level from its change, T_LEAD before its edge
    idx = np.searchsorted(edges - rg.T_LEAD, t, side="right") - 1
    vd = np.asarray(v)[np.clip(idx, 0, n - 1)]
    qt, qv = [0.0], [0.0]
    level = 0.0
    for k, e in enumerate(edges):
        x = v[k] - OFFSET
        target = VDD if x > 0 else 0.0
        if k == skip or target == level:
            continue
        tc = e + (T0_RISE if x > 0 else T0_FALL) + tau * np.log(1.0 / abs(x))
        qt += [tc - 3e-12, tc + 3e-12]
        qv += [level, target]
        level = target
    q = np.interp(t, qt + [t[-1] + 1], qv + [level])
    return t, clk, q, vd, n


def test_inputs_alternate_about_the_trip_point():
    v = np.asarray(rg.inputs(OFFSET)) - OFFSET
    assert np.all(np.sign(v[1:]) != np.sign(v[:-1]))
    assert sorted(set(np.round(np.abs(v[rg.WARMUP:]) * 1e3, 6))) == sorted(
        m * 1e3 for m in rg.MAGNITUDES)


def test_known_time_constant():
    t, clk, q, vd, n = _records()
    r = rg.measure(t, clk, q, vd, VDD, OFFSET, n)
    assert r.tau == pytest.approx(TAU, rel=0.02)
    assert r.t_0 == pytest.approx(T0_RISE, abs=0.2e-12)          # the slower direction
    assert r.v_half_ui == pytest.approx(np.exp((T0_RISE - 62.5e-12) / TAU), rel=0.1)
    # clock-to-q at 5 mV: 25 ps + 3 ps x ln(200) = 40.9 ps, the rising edge the worse
    assert r.t_cq_by_mv["5"] == pytest.approx(25 + 3 * np.log(200), abs=0.2)
    assert r.t_cq_by_mv["100"] == pytest.approx(25 + 3 * np.log(10), abs=0.2)
    assert r.fit_rms < 0.2e-12


def test_time_constant_scales():
    t, clk, q, vd, n = _records(tau=6e-12)
    assert rg.measure(t, clk, q, vd, VDD, OFFSET, n).tau == pytest.approx(6e-12, rel=0.02)


def test_missing_q_edge_fails():
    t, clk, q, vd, n = _records(skip=rg.WARMUP + 4)
    with pytest.raises(ngspice.SimulationError, match="did not"):
        rg.measure(t, clk, q, vd, VDD, OFFSET, n)


def test_input_of_the_wrong_sign_fails():
    t, clk, q, vd, n = _records(wrong=rg.WARMUP + 3)
    with pytest.raises(ngspice.SimulationError):
        rg.measure(t, clk, q, vd, VDD, OFFSET, n)


def test_too_few_clock_edges_fail():
    t, clk, q, vd, n = _records()
    with pytest.raises(ngspice.SimulationError, match="clock rose"):
        rg.measure(t, np.where(t < 2e-9, clk, 0.0), q, vd, VDD, OFFSET, n)


def test_deck_connects_slicer_and_demux(tmp_path):
    c = ch.Corner(name="tt", vdd=VDD, header=Path("h.spice"), netlist=ROOT / "ip/spice/rx_slicer.sp",
                  run_dir=tmp_path, root=ROOT)
    text = (ROOT / "ip/spice/rx_slicer.sp").read_text() + (ROOT / "ip/spice/rx_demux.sp").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    c.netlist = netlist
    d = rg.deck(c, OFFSET)
    assert "xdut inp inn clk q qb vdd 0 rx_slicer" in d
    assert "xdmx q qb clk l0 l1 l2 l3 lclk2 en vdd 0 rx_demux" in d
    assert "Rinp inp_s inp 1k" in d and "Rinn inn_s inn 1k" in d
    # the first measured decision: +100 mV about the trip point, half on each side of 0.55 V
    m = [ln for ln in d.splitlines() if ln.startswith("Vinp")][0]
    levels = [float(x) for x in m[m.index("(") + 1:-1].split()][1::2]   # v0, then two a change
    assert levels[2 * rg.WARMUP + 2] == pytest.approx(0.55 + (OFFSET + 0.1) / 2)
