"""The lane bench: its deck's wiring and sequence, and its measurements on synthetic waveforms
with known answers."""
import re
from pathlib import Path

import numpy as np
import pytest

from bench import lane
from meas import ngspice, prbs

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def _deck():
    return lane.deck(Path("h.spice"), Path("c.spice"), [ROOT / "ip/spice/dq_slice.sp"],
                     [Path("sources.sp"), Path("channel.sp"), Path("dram.sp")], VDD,
                     lane.CODES_BY_CORNER["tt"])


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
    for k, b in enumerate([1, 1, 0, 0, 0, 1]):           # 35
        assert f"xl_pu{k} pu{k} 0 bench_level level={{vdd*{b}}}" in d
    for k, b in enumerate([0, 0, 0, 1, 1, 0]):           # 24
        assert f"xl_vr{k} vr{k} 0 bench_level level={{vdd*{b}}}" in d
    t, v = _pwl_of(d, "Vtxen")
    assert v[0] == VDD and v[-1] == 0.0 and t[-1] - t[-2] == pytest.approx(50e-12)
    assert lane.T_W_PRBS + 127 * lane.UI < lane.T_TX_EN_FALL < lane.T_DRV_ON < lane.T_R0
    assert "+chan_flight}" in re.search(r"^xstrobe .*$", d, re.M).group(0)
    assert "per=2.500000e-10" in re.search(r"^xstrobe .*$", d, re.M).group(0)
    assert lane.T_STOP <= 40e-9
    assert re.search(r"^tran 1\.000e-12 ", d, re.M)
    for codes in lane.CODES_BY_CORNER.values():
        assert set(codes) == {"pu", "pd", "tpu", "vr", "dl"}
        assert all(0 <= c < 64 for c in codes.values())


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
WORD_OFFSET = 9      # index of the first PRBS read bit in the demux stream


def _nrz(t, bits, t0, lag, hi, lo, edge=20e-12):
    kt, kv = [0.0], [hi]
    for k, b in enumerate(bits):
        tb = t0 + k * lane.UI + lag
        kt += [tb - edge / 2, tb + edge / 2]
        kv += [kv[-1], hi if b else lo]
    kt.append(t[-1] + 1e-9)
    kv.append(kv[-1])
    return np.interp(t, kt, kv)


def _synthetic(flip_write=None, flip_read=None):
    t = np.arange(0, int(round(lane.T_STOP / lane.STEP)) + 1) * lane.STEP
    bw = prbs.prbs7(127, lane.SEED_WRITE)
    br = prbs.prbs7(127, lane.SEED_READ)
    bw_sent = list(bw)
    if flip_write is not None:
        bw_sent[flip_write] ^= 1
    d_dq = _nrz(t, bw_sent, lane.T_W_PRBS, W_LAG, 0.7, 0.38)
    pad = _nrz(t, br, lane.T_R_PRBS, P_LAG, 0.7, 0.32)
    vd = _nrz(t, br, lane.T_R_PRBS, D_LAG, 0.2, -0.2)
    # demux: words of 4 bits at clk2 rising edges every 500 ps from 0.7 ns after T_R0
    stream = [1] * WORD_OFFSET + list(br) + [1] * 8
    if flip_read is not None:
        stream[WORD_OFFSET + flip_read] ^= 1
    n_words = len(stream) // 4
    edges = lane.T_R0 + 0.7e-9 + np.arange(n_words) * 500e-12
    clk2 = np.zeros_like(t)
    q = [np.zeros_like(t) for _ in range(4)]
    for j, te in enumerate(edges):
        clk2[(t >= te) & (t < te + 250e-12)] = VDD
        sel = (t >= te - 250e-12) & (t < te + 250e-12)
        for k in range(4):
            q[k][sel] = VDD * stream[4 * j + k]
    cols = {"time": t, "v(d_dq)": d_dq, "v(pad)": pad, "v(xdut.outp)": 0.45 + vd / 2,
            "v(xdut.outn)": 0.45 - vd / 2, "v(q0)": q[0], "v(q1)": q[1], "v(q2)": q[2],
            "v(q3)": q[3], "v(clk2)": clk2, "v(strobe)": np.zeros_like(t),
            "v(xdut.sclk)": np.zeros_like(t),
            "i(vvdd)": np.full_like(t, -1e-3), "i(vvddq)": np.full_like(t, -2e-3),
            "i(vdram)": np.full_like(t, -3e-3)}
    wf = ngspice.Waveforms(names=list(cols), data=np.column_stack(list(cols.values())))
    log = "chan_flight_s = 2.5e-10\nTransient analysis time = 50.8\n"
    return wf, log, edges


def test_measure_known_answers():
    wf, log, edges = _synthetic()
    r = lane.measure(wf, log, VDD)
    assert (r.errors, r.write_errors, r.read_errors) == (0, 0, 0)
    assert (r.bits, r.write_bits, r.read_bits) == (254, 127, 127)
    assert r.rate_gbps == pytest.approx(8.0)
    assert r.trained_codes == 0
    assert r.eye_height_mv == pytest.approx(200.0, rel=0.01)
    assert r.eye_width_ui == pytest.approx(1.0, abs=0.02)   # ideal edges cross at the boundary
    assert r.write_vref_v == pytest.approx((0.7 + 0.38) / 2, abs=0.003)
    assert r.write_sample_delay_ps == pytest.approx((W_LAG + lane.UI / 2) * 1e12, abs=2)
    assert r.read_align_offset_bits == WORD_OFFSET
    # energy: 0.7 V x (1 mA + 2 mA) x 2 bursts + 0.7 V x 3 mA x 1 burst, over 254 bits
    e = 0.7 * (3e-3 * 2 + 3e-3) * 127 * lane.UI / 254 * 1e12
    assert r.energy_pj_per_bit == pytest.approx(e, rel=1e-3)
    # latency: the last word's bits; the worst is its first bit (earliest at the pad)
    lat = max(edges[(WORD_OFFSET + i) // 4] - (lane.T_R_PRBS + i * lane.UI + P_LAG + lane.UI / 2)
              for i in range(127))
    assert r.latency_pad_to_demux_ns == pytest.approx(lat * 1e9, abs=0.003)
    assert r.cpu_s_per_bit == pytest.approx(50.8 / 254)
    assert r.chan_flight_ps == pytest.approx(250.0)


@pytest.mark.parametrize("k", [0, 126])
def test_one_write_error_counted(k):
    wf, log, _ = _synthetic(flip_write=k)
    r = lane.measure(wf, log, VDD)
    assert (r.write_errors, r.read_errors, r.errors) == (1, 0, 1)


@pytest.mark.parametrize("k", [0, 126])
def test_one_read_error_counted(k):
    wf, log, _ = _synthetic(flip_read=k)
    r = lane.measure(wf, log, VDD)
    assert (r.write_errors, r.read_errors, r.errors) == (0, 1, 1)


def test_missing_vector_fails():
    wf, log, _ = _synthetic()
    wf = ngspice.Waveforms(names=[n for n in wf.names if n != "v(clk2)"],
                           data=np.delete(wf.data, wf.names.index("v(clk2)"), axis=1))
    with pytest.raises(ngspice.SimulationError, match="clk2"):
        lane.measure(wf, log, VDD)


def test_missing_log_value_fails():
    wf, _, _ = _synthetic()
    with pytest.raises(ngspice.SimulationError, match="chan_flight_s"):
        lane.measure(wf, "Transient analysis time = 1\n", VDD)
