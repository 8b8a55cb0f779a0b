"""The model-against-transistors comparison on a lane record made from the model itself: no
difference, the same word offset; a record without a vector fails."""
import numpy as np
import pytest

from _synth import params
from bench import lane
from bench.model_compare import compare
from meas import ngspice
from model import prbs
from model.lane_model import LaneModel

VDD = 0.7


def _record(m: LaneModel, vref: int, delay: int, dv: float = 0.0) -> ngspice.Waveforms:
    t = np.arange(0.0, lane.T_STOP + lane.STEP / 2, lane.STEP)
    br = prbs.prbs7(lane.N_PRBS, lane.SEED_READ)
    bw = prbs.prbs7(lane.N_PRBS, lane.SEED_WRITE)
    tr, vd = m.v_d_eye_waveform(vref, delay, br)
    vd = np.interp(t, tr, vd) * (1 + dv)
    tw, vw = m.v_dq_write(bw)
    vw = np.interp(t, tw, vw)
    te = m.clock_edges(delay, lane.T_STOP)
    sclk = np.zeros(t.size)
    for a, b in zip(te[0::2], te[1::2]):
        sclk[(t >= a) & (t < b)] = VDD
    s = m.read_stream(vref, delay, br)
    q = np.zeros((4, t.size))
    clk2 = np.zeros(t.size)
    falls = te[1::2]
    for w in range(s.size // 4):
        tw_ = falls[2 * w] + 30e-12
        clk2[(t >= tw_) & (t < tw_ + 2 * lane.UI)] = VDD
        for k in range(4):
            q[k, (t >= tw_ - 250e-12) & (t < tw_ + 250e-12)] = s[4 * w + k] * VDD
    names = ["time", "v(xdut.outp)", "v(xdut.outn)", "v(d_dq)", "v(clk2)", "v(q0)", "v(q1)",
             "v(q2)", "v(q3)", "v(xdut.sclk)"]
    data = np.column_stack([t, 0.5 + vd / 2, 0.5 - vd / 2, vw, clk2, *q, sclk])
    return ngspice.Waveforms(names=names, data=data)


def _model():
    return LaneModel(params(v_hi=0.7, v_lo=0.3, t_out=60e-12 + 1e-12 * np.arange(64)))


def test_a_record_of_the_model_compares_equal():
    m = _model()
    r = compare(_record(m, 20, 12), m, 20, 12, VDD)
    assert r["height_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert r["width_error_pct"] == pytest.approx(0.0, abs=0.2)
    assert r["transistor_read_errors"] == 0 and r["model_read_errors"] == 0
    assert r["transistor_word_offset"] == r["model_word_offset"] == r["model_read_offset_bits"]
    assert abs(r["strobe_edge_model_minus_transistors_ps"]) < 1.0


def test_a_taller_transistor_eye_reads_as_the_right_error():
    m = _model()
    r = compare(_record(m, 20, 12, dv=0.25), m, 20, 12, VDD)
    assert r["height_error_pct"] == pytest.approx(100 * (1 - 1 / 1.25), rel=0.02)


def test_a_record_without_the_slicer_input_fails():
    m = _model()
    wf = _record(m, 20, 12)
    wf.names[1] = "v(other)"
    with pytest.raises(ngspice.SimulationError):
        compare(wf, m, 20, 12, VDD)
