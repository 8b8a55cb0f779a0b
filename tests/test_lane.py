"""The lane bench: its deck's wiring and sequence, and its measurements on synthetic waveforms
with known answers."""
import re
from pathlib import Path

import numpy as np
import pytest

from bench import lane
from meas import ngspice
from model import prbs

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


CODES = {"pu": 33, "pd": 34, "tpu": 33, "vr": 24, "dl": 21}   # as training hands them over


def _deck(max_step=1e-12):
    return lane.deck(Path("h.spice"), Path("c.spice"), [ROOT / "ip/spice/dq_slice.sp"],
                     [Path("sources.sp"), Path("channel.sp"), Path("dram.sp")], VDD,
                     CODES, max_step)


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def _pwl_of(deck_text, name):
    m = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", _joined(deck_text), re.M)
    assert m, f"no PWL source {name}"
    x = np.array([float(v) for v in m.group(1).split()])
    return x[0::2], x[1::2]


def test_dut_ports_match_dq_slice():
    src = _joined((ROOT / "ip/spice/dq_slice.sp").read_text())
    ports = re.search(r"^\.subckt dq_slice (.*)$", src, re.M).group(1).split()
    line = re.search(r"^xdut (.*)$", _deck(), re.M).group(1).split()
    assert line[-1] == "dq_slice"
    assert len(line) - 1 == len(ports)
    # the bench's node names are the port names (supplies: vddq vdd and ground for vss)
    assert line[:-1] == ports[:-1] + ["0"]


def test_serialiser_sources_give_the_write_stream():
    d = _deck()
    w = lane.write_stream()
    out = []
    for n in range(len(w) // 4):
        for k in range(4):
            t, v = _pwl_of(d, f"Vd{k}")
            start = lane.T_CK0 + n * lane.T_CK + k * lane.UI
            vals = np.interp([start - 115e-12, start + lane.UI / 2, start + lane.UI + 115e-12], t, v)
            # steady 125 ps (less half the 20 ps edge) on either side of its window
            assert np.ptp(vals) < 1e-6, (n, k)
            out.append(int(vals[1] > VDD / 2))
    assert out == w
    assert w[len(lane.PREAMBLE):len(lane.PREAMBLE) + 127] == prbs.prbs7(127, lane.SEED_WRITE)


def test_data_edges_are_20ps_and_change_250ps_into_the_window():
    t, v = _pwl_of(_deck(), "Vd0")
    edges = t[1:][np.diff(v) != 0]
    starts = t[:-1][np.diff(v) != 0]
    assert np.allclose(edges - starts, 20e-12)
    # every change is centred 250 ps after a window start of d0 (ck0 rise + n x 500 ps)
    phase = ((starts + 10e-12) - (lane.T_CK0 - 2 * lane.UI)) % lane.T_CK
    assert np.allclose(np.minimum(phase, lane.T_CK - phase), 0.0, atol=1e-15)


def test_codes_and_sequence():
    d = _deck()
    for k, b in enumerate([1, 0, 0, 0, 0, 1]):           # 33
        assert f"xl_pu{k} pu{k} 0 bench_level level={{vdd*{b}}}" in d
    for k, b in enumerate([0, 0, 0, 1, 1, 0]):           # 24
        assert f"xl_vr{k} vr{k} 0 bench_level level={{vdd*{b}}}" in d
    t, v = _pwl_of(d, "Vtxen")
    assert v[0] == VDD and v[-1] == 0.0 and t[-1] - t[-2] == pytest.approx(50e-12)
    assert lane.T_W_PRBS + 127 * lane.UI < lane.T_TX_EN_FALL < lane.T_DRV_ON < lane.T_R0
    # the read strobe: launched at T_R0 by the DRAM's strobe driver, through its own line
    xs = re.search(r"^xstrobe .*$", d, re.M).group(0)
    assert xs.startswith("xstrobe dqs_data 0 bench_clk ") and "per=2.500000e-10" in xs
    assert f"td={lane.T_R0 - lane.TR_CLK / 2:.6e}" in xs
    assert re.search(r"^xdqs d_dqs dqs_data vddq_dqs 0 dqs_end ron=40$", d, re.M)
    assert re.search(r"^xsline strobe d_dqs strobe_line$", d, re.M)
    # rx_en rises after the write's energy window; the run covers the read eye's delay search
    assert lane.T_W_PRBS + 127 * lane.UI < lane.T_RX_EN < lane.T_TX_EN_FALL
    assert lane.T_R_PRBS + (lane.N_PRBS - 1) * lane.UI + lane.MAX_DELAY < lane.T_STOP
    assert lane.T_STOP <= 40e-9
    assert re.search(r"^tran 1\.000e-12 ", d, re.M)
    # every code bit of the trained codes reaches its port: pu 33 = 100001b, dl 21 = 010101b
    for name, code in CODES.items():
        for k in range(6):
            lvl = re.search(rf"^xl_{name}{k} {name}{k} 0 bench_level level={{vdd\*(\d)}}$", d, re.M)
            assert lvl and int(lvl.group(1)) == (code >> k) & 1, (name, k)


def test_cost_options_and_saved_vectors():
    d = _deck()
    assert re.search(r"^\.options klu reltol=5e-3 abstol=1e-10$", d, re.M)
    saved = re.search(r"^save (.*)$", d, re.M).group(1).split()
    # exactly what the bench writes, plus the node it measures chan_flight on
    assert saved == ["flight"] + [lane.saved(w) for w in lane.WAVES]
    assert "vvdd#branch" in saved and "xdut.outp" in saved and "xdut.vref" in saved
    written = re.search(r"^wrdata lane\.dat (.*)$", d, re.M).group(1).split()
    assert written == lane.WAVES
    # tstep (the written grid) stays 1 ps whatever the largest step
    assert re.search(r"^tran 1\.000e-12 3\.765000e-08 0 1\.000e-12 uic$", d, re.M)
    assert re.search(r"^tran 1\.000e-12 3\.765000e-08 0 2\.000e-12 uic$", _deck(2e-12), re.M)


def test_saved_names():
    assert lane.saved("v(xdut.outp)") == "xdut.outp"
    assert lane.saved("i(vvddq)") == "vvddq#branch"
    for bad in ("xdut.outp", "q(x)", "v(x"):
        with pytest.raises(ValueError):
            lane.saved(bad)


def test_vref_dac_starts_powered_down_with_the_lane():
    # no .ic: the DAC rides the VDDQ ramp through its vddq-side decoupling; its own operating point
    # (vref_op_deck) is only the reference that the bench compares Vref with
    assert not re.search(r"^\.ic ", _deck(), re.M)
    op = lane.vref_op_deck(Path("h.spice"), Path("c.spice"), Path("sources.sp"), 24)
    assert "xvref vr0 vr1 vr2 vr3 vr4 vr5 vref vddq 0 vref_dac" in op
    for k, b in enumerate([0, 0, 0, 1, 1, 0]):           # 24
        assert f"xl_vr{k} vr{k} 0 bench_level level={{vdd*{b}}}" in op
    assert re.search(r"^op$", op, re.M) and re.search(r"^print all$", op, re.M)


def test_vref_op_nodes_read_from_the_log():
    log = ("No. of Data Rows : 1\nn.xvref.ncb0_n#di = 1.2e-13\nvref = 5.1333167785e-01\n"
           "vr0 = 0.0e+00\nxvref.cb0 = 6.9999909756e-01\nxvref.S5_1 = 6.3777564840e-01\n"
           "xl_vr0.n = 0\n")
    assert lane.vref_op_nodes(log) == {"vref": 0.51333167785, "cb0": 0.69999909756,
                                       "s5_1": 0.6377756484}
    with pytest.raises(ngspice.SimulationError, match="no node"):
        lane.vref_op_nodes("vref = 0.5\n")
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        lane.vref_op_nodes("vref = 0.5\nxvref.t0 = 0.4x\n")


def test_parents(tmp_path):
    (tmp_path / "ip/spice").mkdir(parents=True)
    (tmp_path / "ip/spice/dq_slice.sp").write_text("")
    assert lane.parents(tmp_path, "") == [tmp_path / "ip/spice/dq_slice.sp"]
    (tmp_path / "ip/spice/tx_driver.sp").write_text("")
    assert lane.parents(tmp_path, ".subckt tx_leg_pu a b\n") == [
        tmp_path / "ip/spice/tx_driver.sp", tmp_path / "ip/spice/dq_slice.sp"]
    assert lane.parents(tmp_path, ".SUBCKT tx_driver din\n") == [tmp_path / "ip/spice/dq_slice.sp"]


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert lane.main([]) == 2
    assert "SIGNOFF_" in capsys.readouterr().err


# ---- measure() on synthetic waveforms with known answers ----------------------------------------
W_LAG = 300e-12      # mux window to DRAM pad
P_LAG = 260e-12      # DRAM source to controller pad
D_LAG = 280e-12      # DRAM source to slicer input
FLIGHT = 250e-12
PAD_RISE, PAD_FALL = 100e-12, 140e-12   # mux window to the controller pad's mid-swing, by edge
ALIGN = 1            # index in the demux stream of the read burst's first (preamble) bit
W_HI, W_LO = 0.7, 0.38
SAMPLER = lane.WriteSampler(phase=W_LAG + lane.UI / 2, vrefdq_code=23)   # VrefDQ 0.52465 V
VREF_OP = 0.5133317
VREF_SAG, VREF_TAU = 4e-3, 5e-9
# write currents by supply, each only inside its own window (A, into the source's + node)
I_VDD_W, I_VDDQ_W, I_VDD_R, I_VDDQ_R, I_DRAM = -1.0e-3, -2.0e-3, -1.5e-3, -2.5e-3, -3.0e-3
# and other currents outside those windows, so that a window at the wrong place gains or loses
I_VDD_OUT, I_VDDQ_OUT, I_DRAM_OUT = -0.3e-3, -0.6e-3, -7.0e-3


def _nrz(t, bits, t0, lag, hi, lo, edge=20e-12, fall_extra=0.0):
    kt, kv = [0.0], [hi]
    for k, b in enumerate(bits):
        tb = t0 + k * lane.UI + lag + (fall_extra if (not b and kv[-1] == hi) else 0.0)
        kt += [tb - edge / 2, tb + edge / 2]
        kv += [kv[-1], hi if b else lo]
    kt.append(t[-1] + 1e-9)
    kv.append(kv[-1])
    return np.interp(t, kt, kv)


def _window(t, t1, t2, level):
    return np.where((t >= t1 - 1e-15) & (t <= t2 + 1e-15), level, 0.0)


def _outside(t, windows, level):
    inside = np.zeros(t.shape, dtype=bool)
    for t1, t2 in windows:
        inside |= (t >= t1 - 1e-15) & (t <= t2 + 1e-15)
    return np.where(inside, 0.0, level)


T_SAMPLE = 14e-12    # the slicers' sampling delay after their clock edge (block run)
DE, DO = 10e-12, -15e-12   # the even and odd slicers' instants against the bit centre


def _clock(t, rises, high=60e-12, edge=4e-12):
    """A clock of 0 and VDD rising through VDD/2 at rises, high for `high`."""
    kt, kv = [0.0], [0.0]
    for r in rises:
        kt += [r - edge / 2, r + edge / 2, r + high - edge / 2, r + high + edge / 2]
        kv += [0.0, VDD, VDD, 0.0]
    return np.interp(t, kt + [t[-1] + 1e-9], kv + [0.0])


def _strobes(t, late=None, t_sample=T_SAMPLE):
    """xdut.sclk and xdut.sclk_b for decisions b(n) at bit n - 4's centre at the slicer input
    (ALIGN = 1: PRBS bit i is decision i + 1 + 8 - 5), the even ones DE late, the odd ones DO;
    late = (n, s): decision n's clock edge s later. sclk_b also rises when rx_en does (its
    strobe is low then), as the delay line's outb."""
    shift = {} if late is None else {late[0]: late[1]}
    def edge(n):
        return (lane.T_R_PRBS + (n - 4) * lane.UI + D_LAG + lane.UI / 2
                + (DE if n % 2 == 0 else DO) - t_sample + shift.get(n, 0.0))
    even = [edge(2 * j) for j in range(70)]
    odd = [edge(2 * j + 1) for j in range(69)]
    sclk_b = np.maximum(_clock(t, odd), np.where((t > lane.T_RX_EN) & (t < even[0]), VDD, 0.0))
    return _clock(t, even), sclk_b


def _synthetic(flip_write=None, flip_read=None, late_word=None, late_edge=None, weak=None):
    t = np.arange(0, int(round(lane.T_STOP / lane.STEP)) + 1) * lane.STEP
    bw = prbs.prbs7(127, lane.SEED_WRITE)
    br = prbs.prbs7(127, lane.SEED_READ)
    bw_sent = list(bw)
    if flip_write is not None:
        bw_sent[flip_write] ^= 1
    d_dq = _nrz(t, bw_sent, lane.T_W_PRBS, W_LAG, W_HI, W_LO)
    # the controller pad: the driver's write burst (its falling edges later), then the read burst
    pad_w = _nrz(t, lane.write_stream(), lane.T_CK0, PAD_RISE, 0.7, 0.35,
                 fall_extra=PAD_FALL - PAD_RISE)
    pad = np.where(t < lane.T_TX_EN_FALL, pad_w, _nrz(t, br, lane.T_R_PRBS, P_LAG, 0.7, 0.32))
    vd = _nrz(t, br, lane.T_R_PRBS, D_LAG, 0.2, -0.2)
    if weak is not None:                      # (PRBS index, factor): one bit's level scaled
        i, f = weak
        mid = lane.T_R_PRBS + i * lane.UI + D_LAG + lane.UI / 2
        vd = np.where(np.abs(t - mid) < 40e-12, vd * f, vd)
    sclk, sclk_b = _strobes(t, late_edge)
    # demux: words of 4 bits at clk2 rising edges every 500 ps from 0.7 ns after T_R0
    stream = [1] * ALIGN + lane.read_stream() + [1] * 8
    if flip_read is not None:
        stream[ALIGN + len(lane.PREAMBLE) + flip_read] ^= 1
    n_words = len(stream) // 4
    edges = lane.T_R0 + 0.7e-9 + np.arange(n_words) * 500e-12
    if late_word is not None:                 # (word index, delay): one clk2 edge comes late
        edges[late_word[0]] += late_word[1]
    clk2 = np.zeros_like(t)
    q = [np.zeros_like(t) for _ in range(4)]
    for j, te in enumerate(edges):
        clk2[(t >= te) & (t < te + 250e-12)] = VDD
        sel = (t >= te - 250e-12) & (t < te + 250e-12)
        for k in range(4):
            q[k][sel] = VDD * stream[4 * j + k]
    tw1, tw2 = lane.T_W_PRBS, lane.T_W_PRBS + 127 * lane.UI
    tr1, tr2 = lane.T_R_PRBS + FLIGHT, lane.T_R_PRBS + FLIGHT + 127 * lane.UI
    cols = {"time": t, "v(d_dq)": d_dq, "v(pad)": pad, "v(xdut.outp)": 0.45 + vd / 2,
            "v(xdut.outn)": 0.45 - vd / 2, "v(q0)": q[0], "v(q1)": q[1], "v(q2)": q[2],
            "v(q3)": q[3], "v(clk2)": clk2, "v(strobe)": np.zeros_like(t),
            "v(xdut.sclk)": sclk, "v(xdut.sclk_b)": sclk_b,
            "v(xdut.vref)": VREF_OP - VREF_SAG * np.exp(-t / VREF_TAU),
            "i(vvdd)": _window(t, tw1, tw2, I_VDD_W) + _window(t, tr1, tr2, I_VDD_R)
            + _outside(t, [(tw1, tw2), (tr1, tr2)], I_VDD_OUT),
            "i(vvddq)": _window(t, tw1, tw2, I_VDDQ_W) + _window(t, tr1, tr2, I_VDDQ_R)
            + _outside(t, [(tw1, tw2), (tr1, tr2)], I_VDDQ_OUT),
            "i(vdram)": _window(t, tw1 + FLIGHT, tw2 + FLIGHT, I_DRAM)
            + _outside(t, [(tw1 + FLIGHT, tw2 + FLIGHT)], I_DRAM_OUT)}
    wf = ngspice.Waveforms(names=list(cols), data=np.column_stack(list(cols.values())))
    log = "chan_flight_s = 2.5e-10\nTransient analysis time = 50.8\n"
    return wf, log, edges


TRANSIENT_CPU_S = 40.64      # s, the lane transient's ngspice process (as run_costed gives it)


def _measure(wf, log, align=ALIGN, cycles=None, sampler=SAMPLER, t_sample=T_SAMPLE, thr=0.0):
    return lane.measure(wf, log, VDD, sampler, align, VREF_OP, t_sample, thr, cycles,
                        transient_cpu_s=TRANSIENT_CPU_S)


def test_measure_known_answers():
    wf, log, _ = _synthetic()
    r = _measure(wf, log)
    assert (r.errors, r.write_errors, r.read_errors) == (0, 0, 0)
    assert (r.bits, r.write_bits, r.read_bits) == (254, 127, 127)
    assert r.rate_gbps == pytest.approx(8.0)
    assert r.trained_codes == 0
    assert r.eye_height_mv == pytest.approx(200.0, rel=0.01)
    assert r.eye_width_ui == pytest.approx(1.0, abs=0.02)   # ideal edges cross at the boundary
    assert r.read_align_bits == ALIGN
    # the transient process's own CPU (os.wait4), not the log's `Transient analysis time` (50.8,
    # a wall clock): 40.64 s over 254 bits
    assert r.cpu_s_per_bit == pytest.approx(TRANSIENT_CPU_S / 254)
    assert r.cpu_s_per_bit != pytest.approx(50.8 / 254)
    assert r.chan_flight_ps == pytest.approx(250.0)
    assert r.vref_error_0p5ns_mv == pytest.approx(-4.0 * np.exp(-0.1), abs=1e-3)
    assert r.vref_error_rx_en_mv == pytest.approx(-4.0 * np.exp(-lane.T_RX_EN * 1e9 / 5), abs=1e-3)
    # over the read PRBS at the pad, from T_R_PRBS + flight for 127 UI (20.25 .. 36.125 ns):
    # lowest at its start, highest at its end
    t_rd = lane.T_R_PRBS + 0.25e-9
    assert r.vref_read_low_mv == pytest.approx(-4.0 * np.exp(-t_rd * 1e9 / 5), abs=1e-3)
    assert r.vref_read_high_mv == pytest.approx(
        -4.0 * np.exp(-(t_rd + 127 * lane.UI) * 1e9 / 5), abs=1e-4)


def test_write_sampler_fixed_phase_and_vrefdq():
    wf, log, _ = _synthetic()
    r = _measure(wf, log)
    vref = 0.7 * (0.60 + 0.0065 * 23)                      # 0.52465 V
    assert r.write_vrefdq_v == pytest.approx(vref)
    assert r.write_phase_ps == pytest.approx(362.5)
    # height: the nearer level from VrefDQ (the 0s, 144.65 mV; the 1s are 175.35 mV away)
    assert r.write_eye_height_mv == pytest.approx((vref - W_LO) * 1e3, abs=0.01)
    # width: 20 ps linear edges of 320 mV cross VrefDQ 0.96 ps off each boundary
    x0 = (0.54 - vref) / 0.32 * 20e-12
    assert r.write_eye_width_ui == pytest.approx((lane.UI - 2 * x0) / lane.UI, abs=1e-3)
    # mask 60 mV x 25 ps: height margin 2 x 144.65 - 60; width: the zeros after a one reach
    # VrefDQ - 30 mV 2.83 ps after the boundary
    assert r.write_mask_margin_mv == pytest.approx(2 * (vref - W_LO) * 1e3 - 60, abs=0.02)
    x30 = (0.54 - (vref - 0.03)) / 0.32 * 20e-12
    assert r.write_mask_margin_ui == pytest.approx((lane.UI - 2 * x30 - 25e-12) / lane.UI,
                                                   abs=1e-3)
    # the write eye's own centre (detail) sits at the lag plus half a UI, its level mid-swing
    assert r.write_centre_own_ps == pytest.approx(362.5, abs=1.0)
    assert r.write_level_own_v == pytest.approx(0.54, abs=1e-3)


def test_pad_edges_by_direction():
    wf, log, _ = _synthetic()
    r = _measure(wf, log)
    # 0.75 VDDQ is the middle of 0.7 V and 0.35 V: the crossings sit at the edges' centres
    assert r.pad_rise_delay_ps == pytest.approx(100.0, abs=0.05)
    assert r.pad_fall_delay_ps == pytest.approx(140.0, abs=0.05)


def test_edge_delays_known_and_failing():
    t = np.arange(0, 3001) * 1e-12
    bits = [1, 0, 0, 1, 0, 1, 1, 0]
    v = _nrz(t, bits, 0.5e-9, 30e-12, 0.7, 0.35, fall_extra=-10e-12)
    rise, fall = lane.edge_delays(t, v, 0.5e-9, lane.UI, bits, 0.525)
    assert (rise, fall) == (pytest.approx(30e-12, abs=1e-14), pytest.approx(20e-12, abs=1e-14))
    with pytest.raises(ValueError, match="crossing"):
        lane.edge_delays(t, np.full_like(t, 0.7), 0.5e-9, lane.UI, bits, 0.525)
    with pytest.raises(ValueError, match="both"):
        lane.edge_delays(t, v, 0.5e-9, lane.UI, [1, 0, 0, 0], 0.525)


def test_write_sampler_late_phase_breaks_the_mask():
    wf, log, _ = _synthetic()
    late = lane.WriteSampler(phase=SAMPLER.phase + 60e-12, vrefdq_code=23)
    r = _measure(wf, log, sampler=late)
    assert r.write_errors > 20 and r.write_mask_margin_mv < 0 and r.write_mask_margin_ui < 0
    early = lane.WriteSampler(phase=SAMPLER.phase - 40e-12, vrefdq_code=23)
    r = _measure(wf, log, sampler=early)
    assert r.write_errors == 0
    assert r.write_mask_margin_ui == pytest.approx(
        (2 * (lane.UI / 2 - 40e-12 - (0.54 - (0.52465 - 0.03)) / 0.32 * 20e-12) - 25e-12)
        / lane.UI, abs=1e-3)


@pytest.mark.parametrize("k", [0, 126])
def test_one_write_error_counted(k):
    wf, log, _ = _synthetic(flip_write=k)
    r = _measure(wf, log)
    assert (r.write_errors, r.read_errors, r.errors) == (1, 0, 1)
    assert r.write_worst_bit == k and r.write_eye_height_mv < 0


@pytest.mark.parametrize("k", [0, 126])
def test_one_read_error_counted(k):
    wf, log, _ = _synthetic(flip_read=k)
    r = _measure(wf, log)
    assert (r.write_errors, r.read_errors, r.errors) == (0, 1, 1)


def test_read_checked_at_the_given_alignment_without_search():
    wf, log, _ = _synthetic()
    # one bit off: the bench checks there, finds no better offset itself
    assert _measure(wf, log, align=ALIGN + 1).read_errors > 30
    assert _measure(wf, log, align=ALIGN - 1).read_errors > 30
    with pytest.raises(ValueError, match="outside the demux stream"):
        _measure(wf, log, align=-len(lane.PREAMBLE) - 1)
    with pytest.raises(ValueError, match="outside the demux stream"):
        _measure(wf, log, align=40)


def test_energy_each_term_by_supply_and_window():
    wf, log, _ = _synthetic()
    r = _measure(wf, log)
    burst = 127 * lane.UI
    want = {"slice_vdd_write": -0.7 * I_VDD_W * burst, "slice_vddq_write": -0.7 * I_VDDQ_W * burst,
            "slice_vdd_read": -0.7 * I_VDD_R * burst, "slice_vddq_read": -0.7 * I_VDDQ_R * burst,
            "dram_term_write": -0.7 * I_DRAM * burst}
    assert set(r.energy_pj) == set(want)
    for k, v in want.items():
        # the currents stand only in their own (flight-shifted) windows: a swapped supply or an
        # unshifted window (250 ps of 15.875 ns, 1.6 %) is outside this tolerance
        assert r.energy_pj[k] == pytest.approx(v * 1e12, rel=2e-3), k
    total = -0.7 * (I_VDD_W + I_VDDQ_W + I_VDD_R + I_VDDQ_R + I_DRAM) * burst
    assert r.energy_pj_per_bit == pytest.approx(total / 254 * 1e12, rel=2e-3)   # 0.4375 pJ


def test_latency_closed_form():
    wf, log, _ = _synthetic()
    # the first bit of each word is the worst (its word's clk2 edge is the same as for the later
    # bits, its centre at the pad the earliest): clk2 edge j at T_R0 + 0.7 ns + j x 4 UI holds the
    # stream's bits 4j..4j+3; PRBS bit i sits at stream index ALIGN + 8 + i and its centre reaches
    # the pad at T_R0 + (8 + i) UI + P_LAG + UI/2, so for 4j = ALIGN + 8 + i the latency is
    # 0.7 ns + ALIGN x UI - P_LAG - UI/2 = 0.7 + 0.125 - 0.26 - 0.0625 = 0.5025 ns.
    r = _measure(wf, log)
    assert r.latency_pad_to_demux_ns == pytest.approx(0.5025, abs=0.002)
    assert r.latency_ns is None
    lines = lane.figure_lines(r)
    assert any(x.startswith("latency_pad_to_demux_ns = 0.50") for x in lines)
    assert not any(x.startswith("latency_ns") for x in lines)
    r = _measure(wf, log, cycles=3)                      # + 3 x 500 ps
    assert r.latency_ns == pytest.approx(2.0025, abs=0.002)
    lines = lane.figure_lines(r)
    assert any(x.startswith("latency_ns = 2.00") for x in lines)
    assert not any(x.startswith("latency_pad_to_demux_ns") for x in lines)
    with pytest.raises(ValueError, match="cycles"):
        _measure(wf, log, cycles=-1)


@pytest.mark.parametrize("word", [3, 33])    # the first and the last whole word of the PRBS
def test_latency_worst_word_either_end(word):
    # one clk2 edge 30 ps late (less than the 250 ps its pulse is high): that word is the worst,
    # whether it comes first or last
    wf, log, _ = _synthetic(late_word=(word, 30e-12))
    assert _measure(wf, log).latency_pad_to_demux_ns == pytest.approx(0.5325, abs=0.002)


def test_figures_printed():
    wf, log, _ = _synthetic()
    names = [x.split(" = ")[0] for x in lane.figure_lines(_measure(wf, log))]
    for n in ("errors", "bits", "write_bits", "read_bits", "rate_gbps", "trained_codes",
              "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "write_eye_height_mv",
              "write_eye_width_ui", "write_mask_margin_mv", "write_mask_margin_ui",
              "write_sampler_from_model", "cpu_s_per_bit"):
        assert n in names


def test_missing_vector_fails():
    wf, log, _ = _synthetic()
    wf = ngspice.Waveforms(names=[n for n in wf.names if n != "v(clk2)"],
                           data=np.delete(wf.data, wf.names.index("v(clk2)"), axis=1))
    with pytest.raises(ngspice.SimulationError, match="clk2"):
        _measure(wf, log)


def test_cpu_per_bit_needs_the_transients_process_cpu():
    wf, log, _ = _synthetic()
    for bad in (None, 0.0):
        with pytest.raises(ValueError, match="process CPU"):
            lane.measure(wf, log, VDD, SAMPLER, ALIGN, VREF_OP, T_SAMPLE, 0.0, None,
                         transient_cpu_s=bad)


def test_missing_log_value_fails():
    wf, _, _ = _synthetic()
    with pytest.raises(ngspice.SimulationError, match="chan_flight_s"):
        _measure(wf, "Transient analysis time = 1\n")


def test_garbled_write_waveform_fails():
    wf, log, _ = _synthetic()
    wf.data[wf.data.shape[0] // 3, wf.names.index("v(d_dq)")] = np.nan
    with pytest.raises(ValueError, match="finite"):
        _measure(wf, log)


def test_write_sampler_from_the_model_eye():
    from model import eye as E
    vdd = 0.7
    def e(h, w, centre, thr):
        return E.Eye(height=h, width_ui=w, best_delay=centre, centre_delay=centre, threshold=thr,
                     delays=np.zeros(1), margin=np.zeros(1))
    # VrefDQ = 0.7 V x (0.60 + 0.0065 k): k = 28 gives 0.5474 V
    s = lane.write_sampler(e(0.08, 0.8, 444e-12, 0.5474), vdd)
    assert (s.phase, s.vrefdq_code) == (444e-12, 28)
    # rounding to the nearer code, either side
    assert lane.write_sampler(e(0.08, 0.8, 1e-10, 0.7 * (0.60 + 0.0065 * 10.4)), vdd).vrefdq_code == 10
    assert lane.write_sampler(e(0.08, 0.8, 1e-10, 0.7 * (0.60 + 0.0065 * 10.6)), vdd).vrefdq_code == 11
    # beyond the range: the end codes
    assert lane.write_sampler(e(0.08, 0.8, 1e-10, 0.30), vdd).vrefdq_code == 0
    assert lane.write_sampler(e(0.08, 0.8, 1e-10, 0.69), vdd).vrefdq_code == 50
    with pytest.raises(ValueError, match="closed"):
        lane.write_sampler(e(-0.01, 0.0, 1e-10, 0.55), vdd)


# ---- margins at the slicers' real instants ---------------------------------------------------
def test_framing_lag_is_the_models():
    from model.lane_model import FramingRule
    assert FramingRule().decision_of(0) == -lane.FRAME_LAG


def test_slicer_margins_known_answers():
    wf, log, _ = _synthetic()
    r = _measure(wf, log)
    ev, od = r.read_slicers["even"], r.read_slicers["odd"]
    assert (ev["bits"], od["bits"]) == (64, 63)       # PRBS bit i is decision i + 4
    assert r.read_t_sample_ps == pytest.approx(14.0) and r.read_threshold_mv == 0.0
    # instants: D_LAG + UI / 2 after each bit leaves the DRAM, plus DE or DO
    assert ev["instant_ps"] == pytest.approx(280 + 62.5 + 10, abs=0.01)
    assert od["instant_ps"] == pytest.approx(280 + 62.5 - 15, abs=0.01)
    assert ev["instant_max_ps"] - ev["instant_min_ps"] == pytest.approx(0.0, abs=0.01)
    # 20 ps linear edges cross 0 at the bit boundaries: the even slicer, 10 ps late, has
    # 72.5 ps to the left and 52.5 ps to the right; the odd one, 15 ps early, 47.5 and 77.5 ps
    assert ev["left_ui"] == pytest.approx(72.5 / 125, abs=2e-3)
    assert ev["right_ui"] == pytest.approx(52.5 / 125, abs=2e-3)
    assert od["left_ui"] == pytest.approx(47.5 / 125, abs=2e-3)
    assert od["right_ui"] == pytest.approx(77.5 / 125, abs=2e-3)
    assert ev["margin_mv"] == pytest.approx(200.0, abs=0.01)
    assert od["margin_mv"] == pytest.approx(200.0, abs=0.01)
    # the read eye's centre is the middle of the bit (D_LAG + UI / 2)
    assert ev["from_eye_centre_ps"] == pytest.approx(10.0, abs=0.6)
    assert od["from_eye_centre_ps"] == pytest.approx(-15.0, abs=0.6)


def test_slicer_margins_follow_the_sampling_delay():
    # the same clock edges with a sampling delay 10 ps longer: every instant 10 ps later
    wf, log, _ = _synthetic()
    ev = _measure(wf, log, t_sample=T_SAMPLE + 10e-12).read_slicers["even"]
    assert ev["instant_ps"] == pytest.approx(280 + 62.5 + 20, abs=0.01)
    assert ev["right_ui"] == pytest.approx(42.5 / 125, abs=2e-3)
    assert ev["left_ui"] == pytest.approx(82.5 / 125, abs=2e-3)


@pytest.mark.parametrize("thr, level", [(0.05, 1), (-0.05, 0)])
def test_slicer_margins_against_the_trip_point(thr, level):
    # a trip point of +50 mV leaves the ones 150 mV, the zeros 250 mV (and -50 mV the reverse);
    # the 20 ps edges of 400 mV cross it 2.5 ps off the boundary, on the side of the worse bits
    wf, log, _ = _synthetic()
    r = _measure(wf, log, thr=thr)
    br = prbs.prbs7(127, lane.SEED_READ)
    for name, dt in (("even", 10.0), ("odd", -15.0)):
        m = r.read_slicers[name]
        assert m["margin_mv"] == pytest.approx(150.0, abs=0.01)
        assert br[m["margin_bit"]] == level
        assert m["right_ui"] == pytest.approx((62.5 - dt - 2.5) / 125, abs=2e-3)
        assert m["left_ui"] == pytest.approx((62.5 + dt - 2.5) / 125, abs=2e-3)


@pytest.mark.parametrize("i", [0, 126, 1, 125])   # first and last bits of each slicer
def test_slicer_worst_bit_either_end(i):
    # one weak bit (30 % of the level) sets its slicer's voltage margin wherever it lies; the
    # other slicer keeps 200 mV
    wf, log, _ = _synthetic(weak=(i, 0.3))
    r = _measure(wf, log)
    name, other = ("even", "odd") if (i + 4) % 2 == 0 else ("odd", "even")
    assert r.read_slicers[name]["margin_mv"] == pytest.approx(60.0, abs=0.01)
    assert r.read_slicers[name]["margin_bit"] == i
    assert r.read_slicers[other]["margin_mv"] == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("i", [6, 124])
def test_slicer_late_edge_sets_the_right_margin(i):
    # one clock edge 30 ps late (a bit followed by a change: 6 and 124 are both followed by
    # one): that bit's right margin is the even slicer's, 52.5 - 30 ps, and its left margin grows
    br = prbs.prbs7(127, lane.SEED_READ)
    assert br[i] != br[i + 1]
    wf, log, _ = _synthetic(late_edge=(i + 4, 30e-12))
    ev = _measure(wf, log).read_slicers["even"]
    assert ev["right_ui"] == pytest.approx(22.5 / 125, abs=2e-3)
    assert ev["right_bit"] == i
    assert ev["instant_max_ps"] - ev["instant_min_ps"] == pytest.approx(30.0, abs=0.01)


def test_slicer_bit_wrong_at_its_instant():
    # bit 2 (the even slicer's) on its wrong side around its instant: its margin is negative and
    # both timing margins are 0
    wf, log, _ = _synthetic(weak=(2, -1.0))
    ev = _measure(wf, log).read_slicers["even"]
    assert ev["margin_mv"] == pytest.approx(-200.0, abs=0.01) and ev["margin_bit"] == 2
    assert ev["left_ui"] == 0.0 and ev["right_ui"] == 0.0


def test_missing_complement_strobe_fails():
    wf, log, _ = _synthetic()
    k = wf.names.index("v(xdut.sclk_b)")
    wf = ngspice.Waveforms(names=wf.names[:k] + wf.names[k + 1:], data=np.delete(wf.data, k, 1))
    with pytest.raises(ngspice.SimulationError, match="sclk_b"):
        _measure(wf, log)


def test_read_instants_need_edges_in_turn():
    t = np.arange(0, int(round(lane.T_STOP / lane.STEP)) + 1) * lane.STEP
    sclk, sclk_b = _strobes(t)
    with pytest.raises(ngspice.SimulationError, match="rose 0 times|never rose"):
        lane.read_instants(t, np.zeros_like(t), sclk_b, VDD, ALIGN, T_SAMPLE)
    short = np.where(t < 30e-9, sclk_b, 0.0)
    with pytest.raises(ngspice.SimulationError, match="xdut.sclk_b rose"):
        lane.read_instants(t, sclk, short, VDD, ALIGN, T_SAMPLE)
    # the odd clock on the even clock's edges: they do not alternate
    with pytest.raises(ngspice.SimulationError, match="in turn"):
        lane.read_instants(t, sclk, sclk, VDD, ALIGN, T_SAMPLE)


def test_vref_op_deck_prints_its_iteration_count():
    # meas.ngspice fails a run whose log has no iteration line after its last analysis
    from pathlib import Path as _P
    ctl = lane.vref_op_deck(_P("h.spice"), _P("c.spice"), _P("s.sp"), 5).split(".control", 1)[1]
    lines = [l.strip() for l in ctl.splitlines()]
    assert lines.index("rusage all") > lines.index("op")
