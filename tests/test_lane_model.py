"""The lane model on made-up parameters whose eyes and streams have closed-form answers."""
import json

import numpy as np
import pytest

from _synth import UI, params
from bench import lane
from model import prbs
from model.lane_model import FramingRule, LaneModel
from model.params import LaneParams, ParamsError

SENT = prbs.prbs7(127, 0x7F)


def test_read_eye_height_and_width_closed_form():
    m = LaneModel(params(v_hi=0.7, v_lo=0.3, tr=40e-12, gain=2.0))
    e = m.read_eye(20)                       # vref 0.5 V, the middle: a = 0.5
    assert e.height == pytest.approx(2.0 * 0.2, abs=1e-6)
    assert e.width_ui == pytest.approx(1.0, abs=0.01)
    e = m.read_eye(10)                       # vref 0.45 V: a = 0.375
    assert e.height == pytest.approx(2.0 * 0.15, abs=1e-6)
    assert e.width_ui == pytest.approx((UI - 0.25 * 40e-12) / UI, abs=0.01)


@pytest.mark.parametrize("dcd", [12e-12, -12e-12])
def test_known_dcd_narrows_the_eye_and_moves_its_centre_by_half(dcd):
    e0 = LaneModel(params(v_hi=0.7, v_lo=0.3)).read_eye(20)
    e1 = LaneModel(params(v_hi=0.7, v_lo=0.3, dcd=dcd)).read_eye(20)
    assert e1.width_ui == pytest.approx(1.0 - abs(dcd) / UI, abs=0.01)
    shift = (e1.centre_delay - e0.centre_delay + UI / 2) % UI - UI / 2
    assert shift == pytest.approx(dcd / 2, abs=1.5e-12)


def test_kickback_lowers_the_eye_by_its_size_when_clocked():
    m = LaneModel(params(v_hi=0.7, v_lo=0.3, kick=0.05,
                         t_out=60e-12 + 1e-12 * np.arange(64)))
    assert m.read_eye(20).height == pytest.approx(0.4, abs=1e-6)
    assert m.read_eye(20, 12).height == pytest.approx(0.35, abs=2e-3)


def _centred():
    # bits reach the slicer input lat = chan_flight after they leave; the eye (a = 0.5, tr 40 ps)
    # is open from 20 to 145 ps after that; code 12 samples at 60 + 12 + 10 = 82 ps
    return LaneModel(params(v_hi=0.7, v_lo=0.3, t_out=60e-12 + 1e-12 * np.arange(64)))


def test_read_stream_holds_sent_at_the_models_offset():
    m = _centred()
    s = m.read_stream(20, 12, SENT)
    off = m.read_offset_bits(12, 20)
    assert off == len(lane.PREAMBLE) + 5       # b(8) holds sent[0]; stream[i] = b(i - 5)
    assert list(s[off:off + len(SENT)]) == SENT
    assert list(s[off - 8:off]) == lane.PREAMBLE
    assert m.read_errors(20, 12, SENT) == 0


def test_framing_rule_is_a_shift_by_two_bits_per_divider_state():
    for p in (0, 1):
        f = FramingRule(p)
        assert f.stream_index_of(0) == 5 - 2 * p
        assert all(f.decision_of(f.stream_index_of(n)) == n for n in range(-6, 40))
    m1 = LaneModel(_centred().p, FramingRule(1))
    assert m1.read_offset_bits(12, 20) == len(lane.PREAMBLE) + 3
    assert m1.read_errors(20, 12, SENT) == 0


def test_error_map_is_clean_at_the_centre_and_errs_outside_the_swing():
    m = _centred()
    emap = m.read_error_map(SENT)
    assert emap.shape == (64, 64)
    assert emap[20, 12] == 0
    assert emap[63, 12] == sum(SENT)            # vref above the high level: every 1 read as 0
    assert emap[20, 12] == m.read_errors(20, 12, SENT)
    assert emap[40, 30] == m.read_errors(40, 30, SENT)


def test_write_stream_and_eye():
    m = _centred()
    assert list(m.write_stream(SENT)) == SENT
    w = m.write_eye()
    assert w.height == pytest.approx(0.2, abs=1e-6)   # half the 0.4 V swing about its centre
    assert w.threshold == pytest.approx(0.5, abs=1e-6)


def test_params_json_round_trip_and_bad_records():
    p = params()
    d = json.loads(json.dumps(p.to_json()))
    q = LaneParams.from_json(d)
    assert np.array_equal(q.read.s_rise, p.read.s_rise)
    assert q.slicer.t_sample == p.slicer.t_sample
    assert LaneModel(q).read_eye(20).height == pytest.approx(LaneModel(p).read_eye(20).height)
    bad = json.loads(json.dumps(d))
    del bad["strobe"]
    with pytest.raises(ParamsError):
        LaneParams.from_json(bad)
    bad = json.loads(json.dumps(d))
    bad["strobe"]["t_out"] = bad["strobe"]["t_out"][:10]
    with pytest.raises(ParamsError):
        LaneParams.from_json(bad)
    bad = json.loads(json.dumps(d))
    bad["typo"] = 1
    with pytest.raises(ParamsError):
        LaneParams.from_json(bad)


def test_bad_codes_fail():
    m = _centred()
    with pytest.raises(ValueError):
        m.read_stream(64, 12, SENT)
    with pytest.raises(ValueError):
        m.read_stream(20, -1, SENT)
    with pytest.raises(ValueError):
        m.read_stream(20, 12, [0, 1, 2])
