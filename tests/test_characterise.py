"""Block characterisation: the extraction of each run on records with known answers, and the
failures on missing or garbled input."""
from pathlib import Path

import numpy as np
import pytest

from meas import characterise as C
from meas import ngspice
from model import preamp

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def test_ports_are_connected_by_name_and_a_new_port_fails():
    text = ".subckt foo a b\n+ c vdd vss params: w=1\n.ends\n"
    assert C.subckt_ports(text, "foo") == ["a", "b", "c", "vdd", "vss"]
    line = C.instance("x1", "foo", {"c": "n3", "a": "n1", "b": "n2", "vdd": "vdd", "vss": "0"},
                      text)
    assert line == "x1 n1 n2 n3 vdd 0 foo"
    with pytest.raises(C.CharacterisationError):
        C.instance("x1", "foo", {"a": "n1", "b": "n2", "vdd": "vdd", "vss": "0"}, text)
    with pytest.raises(C.CharacterisationError):
        C.instance("x1", "foo", {"a": "1", "b": "2", "c": "3", "en": "4", "vdd": "v", "vss": "0"},
                   text)
    with pytest.raises(C.CharacterisationError):
        C.subckt_ports(text, "bar")


def _ramp_record(v_hi, v_lo, lat_f, lat_r, tr, t_fall, t_rise, t_end):
    t = np.arange(0.0, t_end, C.STEP)
    v = np.full(t.size, v_hi)
    f = np.clip((t - t_fall - lat_f) / tr, 0, 1)
    r = np.clip((t - t_rise - lat_r) / tr, 0, 1)
    return t, v - (v_hi - v_lo) * f + (v_hi - v_lo) * r


def test_edge_pair_recovers_both_edges_and_their_difference():
    t_f, t_r = 2e-9, 4e-9
    t, v = _ramp_record(0.7, 0.3, 330e-12, 300e-12, 30e-12, t_f, t_r, 6.2e-9)
    e = C.edge_pair(t, v, t_f, t_r, 16)
    assert (e.v_hi, e.v_lo) == (pytest.approx(0.7), pytest.approx(0.3))
    tau = C.STEP * np.arange(e.s_rise.size)
    half_r = tau[np.argmax(e.s_rise > 0.2)]
    half_f = tau[np.argmax(e.s_fall < -0.2)]
    assert half_r == pytest.approx(315e-12, abs=1.5e-12)
    assert half_f - half_r == pytest.approx(30e-12, abs=1.5e-12)   # the falling edge is later
    assert e.s_rise[-1] == pytest.approx(0.4) and e.s_fall[-1] == pytest.approx(-0.4)


def test_edge_pair_fails_on_an_unsettled_or_missing_edge():
    t_f, t_r = 2e-9, 4e-9
    t, v = _ramp_record(0.7, 0.3, 330e-12, 300e-12, 30e-12, t_f, t_r, 6.2e-9)
    v_slow = v + 0.1 * np.sin(2 * np.pi * t / 3e-9) * (t > t_f)
    with pytest.raises(C.CharacterisationError):
        C.edge_pair(t, v_slow, t_f, t_r, 16)
    with pytest.raises(C.CharacterisationError):
        C.edge_pair(t, np.full(t.size, 0.5), t_f, t_r, 16)
    with pytest.raises(C.CharacterisationError):
        C.edge_pair(t[:4000], v[:4000], t_f, t_r, 16)   # record too short


def _square(t, rises, falls):
    v = np.zeros(t.size)
    ev = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    for x, lev in ev:
        v[t >= x] = lev * VDD
    return v


def test_strobe_delays_per_code_out_and_outb():
    t = np.arange(0.0, C.STROBE_T_STOP, C.STEP)
    d_out = 80e-12 + 3e-12 * np.arange(64) + 0.3e-12
    d_outb = d_out + 1.5e-12
    rises, falls, rb, fb = [], [], [], []
    # the warm-up's periods before the first code window: edges that must not be counted as its
    for k in range(C.STROBE_WARM, 0, -1):
        tr = C.STROBE_T0 - k * 2 * C.UI
        rises.append(tr + 90e-12)
        falls.append(tr + C.UI + 90e-12)
        fb.append(tr + 91e-12)
        rb.append(tr + C.UI + 91e-12)
    for n in range(64):
        tr, tf = C.strobe_edge_times(n)
        rises.append(tr + d_out[n])
        falls.append(tf + d_out[n])
        fb.append(tr + d_outb[n] - 0.0)
        rb.append(tf + d_outb[n])
        # the window's later periods
        for j in range(1, C.STROBE_PERIODS_PER_CODE):
            rises.append(tr + 2 * j * C.UI + d_out[n])
            falls.append(tf + 2 * j * C.UI + d_out[n])
            fb.append(tr + 2 * j * C.UI + d_outb[n])
            rb.append(tf + 2 * j * C.UI + d_outb[n])
    sclk = _square(t, rises, falls)
    sclkb = _square(t, rb, [0.3e-9] + fb)
    sclkb[t < 0.3e-9] = VDD
    s = C.strobe_delays(t, sclk, sclkb, VDD)
    assert np.allclose(s.t_out, d_out, atol=1.01e-12)
    assert np.allclose(s.t_outb, d_outb, atol=1.01e-12)
    with pytest.raises(C.CharacterisationError):
        C.strobe_delays(t, np.zeros(t.size), sclkb, VDD)


def test_vref_levels_and_preamp_table_check_their_grids():
    vc = np.arange(64.0)
    assert np.allclose(C.vref_levels(vc, 0.4 + vc * 1e-3), 0.4 + vc * 1e-3)
    with pytest.raises(C.CharacterisationError):
        C.vref_levels(vc[:63], vc[:63])
    with pytest.raises(C.CharacterisationError):
        C.vref_levels(vc[::-1].copy(), vc)
    p0, p1, dp = C.PREAMP_PAD
    r0, r1, dr = C.PREAMP_VREF
    vp = np.arange(p0, p1 + dp / 2, dp)
    vr = np.arange(r0, r1 + dr / 2, dr)
    P, R = np.meshgrid(vp, vr)
    g_p, g_r, tab = C.preamp_table(P.ravel(), R.ravel(), 3 * (P - R).ravel())
    assert np.allclose(tab, 3 * (P - R)) and g_p.size == vp.size and g_r.size == vr.size
    with pytest.raises(C.CharacterisationError):
        C.preamp_table(P.ravel()[:-1], R.ravel()[:-1], P.ravel()[:-1])


def test_preamp_filter_fit_recovers_known_poles_and_delay():
    t = np.arange(0.0, 3e-9, C.STEP)
    pad = 0.5 + 0.2 * np.clip((t - 1e-9) / 30e-12, 0, 1) - 0.4 * np.clip((t - 2e-9) / 30e-12, 0, 1)

    def f(x):
        return 0.3 * np.tanh((x - 0.55) / 0.08)
    y = preamp.lowpass2(f(pad), C.STEP, 14e-12, 4e-12, 6e-12)
    tau1, tau2, td, rms = C.fit_preamp_filter(t, pad, y, f, 0.5e-9, 2.9e-9)
    assert sorted([tau1, tau2]) == [pytest.approx(4e-12, abs=0.3e-12),
                                    pytest.approx(14e-12, abs=0.3e-12)]
    assert td == pytest.approx(6e-12, abs=0.3e-12)
    assert rms < 1e-3


class _WF(dict):
    pass


def _slicer_record(t_sample, offset):
    t = np.arange(0.0, C.SLICER_T_STOP, C.STEP)
    w = 2 * np.pi / C.SLICER_SINE_PERIOD
    vd = C.SLICER_SINE_AMP * np.exp(-C.SLICER_THETA * t) * np.sin(w * t)
    wf = _WF()
    wf["v(inp)"] = 0.55 + vd / 2
    wf["v(inn)"] = 0.55 - vd / 2
    for ck, q, t0 in (("v(sclk)", "v(even)", C.SLICER_T0), ("v(sclk_b)", "v(odd)",
                                                              C.SLICER_T0 + C.UI)):
        edges = t0 + 2 * C.UI * np.arange(int((C.SLICER_T_STOP - t0) / (2 * C.UI)) + 1)
        wf[ck] = _square(t, edges, edges + C.UI)
        qv = np.zeros(t.size)
        for te in edges:
            x = te + t_sample
            d = np.exp(-C.SLICER_THETA * x) * C.SLICER_SINE_AMP * np.sin(w * x) > offset
            qv[t >= te + 40e-12] = d * VDD
        wf[q] = qv
    return t, wf


@pytest.mark.parametrize("t_sample, offset", [(14e-12, 2e-3), (-6e-12, -1.5e-3)])
def test_slicer_timing_recovers_sampling_instant_and_offset(t_sample, offset):
    t, wf = _slicer_record(t_sample, offset)
    s = C.slicer_timing(t, wf, VDD)
    assert s.t_sample == pytest.approx(t_sample, abs=1.5e-12)
    assert s.offset == pytest.approx(offset, abs=0.5e-3)


def test_slicer_timing_fails_on_outputs_that_fit_no_sampling_instant():
    t, wf = _slicer_record(14e-12, 0.0)
    rng = np.random.default_rng(3)
    edges = C.SLICER_T0 + 2 * C.UI * np.arange(70)
    wf["v(even)"] = _square(t, [], [])
    for te in edges:
        wf["v(even)"][t >= te + 40e-12] = rng.integers(0, 2) * VDD
    with pytest.raises(C.CharacterisationError):
        C.slicer_timing(t, wf, VDD)


def test_kickback_by_decision():
    t = np.arange(0.0, C.READ_T_STOP, C.STEP)
    vd = np.where(t < C.READ_T_LOW + 0.1e-9, 0.3, -0.3)
    ck, ckb = [], []
    for t_clk in (C.READ_T_CLK, C.READ_T_CLK_LO):
        for n in range(C.KICK_PERIODS):
            ck.append(t_clk + 2 * C.UI * n + 2e-12)
            ckb.append(t_clk + 2 * C.UI * n + C.UI + 2e-12)
    for te in ck + ckb:
        sign = -1 if te < C.READ_T_LOW else 1
        sel = (t >= te + 5e-12) & (t < te + 25e-12)
        vd = vd + sign * 0.04 * sel
    sclk = _square(t, ck, [x + C.UI for x in ck])
    sclkb = _square(t, ckb, [x + C.UI for x in ckb])
    k1, k0 = C.kickback(t, vd, sclk, sclkb, VDD)
    assert k1.min() == pytest.approx(-0.04, abs=1e-6) and k1.max() == pytest.approx(0, abs=1e-6)
    assert k0.max() == pytest.approx(0.04, abs=1e-6)
    assert np.argmin(k1) == pytest.approx(5, abs=2)


def test_chan_flight_is_read_from_the_channel_file(tmp_path):
    assert 1e-10 < C.chan_flight(ROOT) < 1e-9
    assert 1e-10 < C.strobe_flight(ROOT) < 1e-9
    (tmp_path / "bench/models").mkdir(parents=True)
    (tmp_path / "bench/models/channel.sp").write_text("* no parameter here\n")
    with pytest.raises(C.CharacterisationError, match="chan_flight"):
        C.chan_flight(tmp_path)
    with pytest.raises(C.CharacterisationError, match="strobe_flight"):
        C.strobe_flight(tmp_path)


def test_read_table_fails_on_ragged_or_missing(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text("v-sweep a b\n0 1 2\n1 2 3\n0 4 5\n")
    assert C.read_table(p).data.shape == (3, 3)
    p.write_text("v-sweep a b\n0 1 2\n1 2\n0 4 5\n")
    with pytest.raises(ngspice.SimulationError):
        C.read_table(p)
    p.write_text("v-sweep a b\n0 1 2\n1 2 nan\n0 4 5\n")
    with pytest.raises(ngspice.SimulationError):
        C.read_table(p)
    with pytest.raises(ngspice.SimulationError):
        C.read_table(tmp_path / "none.dat")


def test_decks_include_the_corner_and_connect_the_blocks(tmp_path):
    cells = ROOT / "ip/spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / f"{c}.sp").read_text() for c in
                                 ["tx_mux4", "tx_leg_pu", "tx_leg_pd", "vref_dac", "rx_preamp",
                                  "rx_slicer", "rx_demux", "strobe_delay"]))
    c = C.Corner("tt", VDD, tmp_path / "header.spice", netlist, tmp_path, ROOT)
    for text in (C.deck_write(c, 35, 36), C.deck_read(c, 35, 35, 36, 0.51), C.deck_strobe(c),
                 C.deck_vref(c), C.deck_slicer(c), C.deck_preamp_dc(c)):
        assert f".include {c.header}" in text and f".include {netlist}" in text
        assert "set num_threads=1" in text
    assert "tx_driver.sp" in C.deck_write(c, 35, 36)


@pytest.mark.parametrize("dcd", [15e-12, -15e-12])
def test_fit_edge_pair_recovers_known_edges_from_a_prbs_record(dcd):
    from _synth import edges
    from meas import prbs
    from model import superposition
    e = edges(0.7, 0.33, 280e-12, 35e-12, dcd=dcd)
    # a slow tail on both edges, settled inside the taps
    tau = C.STEP * np.arange(e.s_rise.size)
    tail = 0.06 * (1 - np.exp(-np.clip(tau - 300e-12, 0, None) / 0.2e-9))
    e.s_rise = e.s_rise * 0.85 + tail * (0.37 * 0.15 / 0.06)
    e.s_fall = -e.s_rise.copy()
    e.s_fall = np.interp(tau - dcd, tau, e.s_fall)
    bits = [1] * 8 + prbs.prbs7(127, 0x4B) + [1] * 16
    t, v = superposition.v_pattern(e, bits, 2e-9, C.UI, 0.0, int(round((2e-9 + 160 * C.UI) / C.STEP)))
    fit = C.fit_edge_pair(t, v, 2e-9, bits, 1, 16)
    n = 16 * 125
    assert np.max(np.abs(fit.s_rise[:n] - e.s_rise[:n])) < 2e-3
    assert np.max(np.abs(fit.s_fall[:n] - e.s_fall[:n])) < 2e-3
    assert fit.v_hi == pytest.approx(0.7, abs=1e-3)
    assert fit.fit_rms < 1e-3
    # the fitted pair reproduces the record
    t2, v2 = superposition.v_pattern(fit, bits, 2e-9, C.UI, 0.0, t.size)
    assert np.max(np.abs(v2 - v)) < 3e-3


def test_fit_edge_pair_fails_on_a_record_too_short():
    from meas import prbs
    bits = [1] * 8 + prbs.prbs7(127, 0x4B)
    t = np.arange(0.0, 5e-9, C.STEP)
    with pytest.raises(C.CharacterisationError):
        C.fit_edge_pair(t, np.zeros(t.size), 2e-9, bits, 1, 24)
