"""Crosstalk: the lane bench's neighbour offset, the crosstalk responses' deck and extraction, and
the lane model's superposition of each neighbour's edges (known answers, sign and magnitude)."""
import re
from pathlib import Path

import numpy as np
import pytest

from bench import lane
from model import prbs

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
CODES = {"pu": 33, "pd": 34, "tpu": 33, "vr": 24, "dl": 21}


def _lane_deck(offset_ui=0.0):
    return lane.deck(Path("h.spice"), Path("c.spice"), [ROOT / "ip/spice/dq_slice.sp"],
                     [Path("sources.sp"), Path("channel.sp"), Path("dram.sp")], VDD,
                     CODES, 1e-12, offset_ui)


def _pwl(deck_text, name):
    m = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", re.sub(r"\n\+", " ", deck_text), re.M)
    assert m, f"no PWL source {name}"
    x = np.array([float(v) for v in m.group(1).split()])
    return x[0::2], x[1::2]


def _bits_at(t, v, starts):
    """Levels of a PWL sampled in the middle of each bit window."""
    return [int(x > VDD / 2) for x in np.interp(np.asarray(starts) + lane.UI / 2, t, v)]


@pytest.mark.parametrize("offset", [0.0, 0.5, -0.25])
def test_lane_neighbours_shift_by_the_offset(offset):
    d = _lane_deck(offset)
    nw, nr = len(lane.write_stream()), len(lane.read_stream())
    for nb in ("a1", "a2"):
        for src, t0, n, seed in ((f"V{nb}c_data", lane.T_CK0, nw, lane.SEED_NEIGHBOURS[nb]),
                                 (f"V{nb}d_data", lane.T_R0, nr, lane.SEED_NEIGHBOURS_READ[nb])):
            t, v = _pwl(d, src)
            starts = t0 + (np.arange(n) + offset) * lane.UI
            assert _bits_at(t, v, starts) == prbs.prbs7(n, seed), (nb, src)
            # every edge is centred on a shifted bit boundary
            mid = 0.5 * (t[1::2] + t[2::2])[np.diff(v)[1::2] != 0]
            k = (mid - t0) / lane.UI - offset
            assert np.allclose(k, np.round(k), atol=1e-6), (nb, src)
    # the victim's own sources do not move
    t, v = _pwl(d, "Vdram_data")
    assert _bits_at(t, v, lane.T_R0 + np.arange(nr) * lane.UI) == lane.read_stream()
    t0, v0 = _pwl(_lane_deck(0.0), "Vd0")
    t1, v1 = _pwl(d, "Vd0")
    assert np.array_equal(t0, t1) and np.array_equal(v0, v1)


def test_lane_offset_out_of_range_fails():
    with pytest.raises(ValueError, match="outside"):
        _lane_deck(1.5)


# --- the model: superposition of each neighbour's edges ------------------------------------------

import json                                             # noqa: E402

from meas.blocks import common                           # noqa: E402
from meas.blocks import xtalk as C                       # noqa: E402
from model import eye                                    # noqa: E402
from model import lane_model as LM, superposition       # noqa: E402
from model.params import Crosstalk, EdgePair, LaneParams, ParamsError   # noqa: E402
from tests._synth import params                         # noqa: E402

DT = 1e-12
NX = 250                                                # samples of each synthetic record (2 UI)


def _pulse(amp, centre, sigma=8e-12, n=NX):
    tau = DT * np.arange(n)
    return amp * np.exp(-0.5 * ((tau - centre) / sigma) ** 2)


def _xt(read_a1=(-5e-3, 3e-3), write_a1=(-2e-3, 4e-3), centre=60e-12):
    """a1: rising and falling pulses of unequal size (read and write apart); a2 silent."""
    z = np.zeros(NX)
    return Crosstalk(dt=DT, neighbours=["a1", "a2"],
                     read_rise=np.array([_pulse(read_a1[0], centre), z]),
                     read_fall=np.array([_pulse(read_a1[1], centre), z]),
                     write_rise=np.array([_pulse(write_a1[0], centre), z]),
                     write_fall=np.array([_pulse(write_a1[1], centre), z]),
                     r_term=40.0, r_drive=40.0)


def _model(nb=None, **kw):
    p = params(v_hi=0.7, v_lo=0.3)
    p.xtalk = _xt(**kw)
    return LM.LaneModel(p, neighbours=nb)


def _edges_of(bits, idle=1):
    prev = [idle] + list(bits[:-1])
    return [(i, b) for i, (a, b) in enumerate(zip(prev, bits)) if a != b]


@pytest.mark.parametrize("path", ["read", "write"])
def test_each_neighbour_edge_gives_its_characterised_response(path):
    m = _model()
    sent = prbs.prbs7(127, lane.SEED_READ)
    t, v = (m.v_pad_read if path == "read" else m.v_dq_write)(sent)
    x = v - (m.with_neighbours(LM.QUIET).v_pad_read if path == "read"
             else m.with_neighbours(LM.QUIET).v_dq_write)(sent)[1]
    t_b = lane.T_R0 if path == "read" else lane.T_CK0
    seed = (lane.SEED_NEIGHBOURS_READ if path == "read" else lane.SEED_NEIGHBOURS)["a1"]
    nb_bits = prbs.prbs7(len(lane.PREAMBLE) + 127 + 1, seed)
    rise, fall = {"read": (-5e-3, 3e-3), "write": (-2e-3, 4e-3)}[path]
    edges = _edges_of(nb_bits)
    assert len(edges) > 50
    for i, b in edges:
        k = int(round((t_b + i * lane.UI - t[0]) / DT))
        seg = x[k:k + 125]                 # the UI after the edge, before the next can start
        want = _pulse(rise if b else fall, 60e-12)[:125]
        assert np.allclose(seg, want, atol=1e-9), (path, i, b)
    # nothing between the pulses: the records end at zero and a2 is silent
    assert np.max(np.abs(x)) == pytest.approx(max(abs(rise), abs(fall)), rel=1e-6)


def test_half_ui_offset_moves_every_pulse_62p5_ps_later():
    sent = prbs.prbs7(127, lane.SEED_READ)
    m0 = _model()
    m5 = m0.with_neighbours(LM.HALF_UI)
    q = m0.with_neighbours(LM.QUIET).v_pad_read(sent)[1]
    t, v0 = m0.v_pad_read(sent)
    x0 = v0 - q
    x5 = m5.v_pad_read(sent)[1] - q
    k0 = np.argmax(-x0)                          # the first rising edge's pulse, -5 mV
    w = slice(k0 - 30, k0 + 100)
    k5 = np.argmax(-x5[w]) + w.start
    # parabolic peak of the shifted pulse, off the 1 ps grid by half a sample
    y0, y1, y2 = -x5[k5 - 1], -x5[k5], -x5[k5 + 1]
    peak = k5 + 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    assert (peak - k0) * DT == pytest.approx(62.5e-12, abs=0.1e-12)
    assert np.min(x5) == pytest.approx(-5e-3, rel=0.01)
    assert np.max(x5) == pytest.approx(3e-3, rel=0.01)


def test_quiet_and_missing_crosstalk():
    p = params(v_hi=0.7, v_lo=0.3)
    assert p.xtalk is None
    m = LM.LaneModel(p)
    assert m.neighbours == LM.QUIET
    with pytest.raises(ValueError, match="no crosstalk"):
        LM.LaneModel(p, neighbours=LM.ALIGNED)
    p.xtalk = _xt()
    assert LM.LaneModel(p).neighbours == LM.ALIGNED
    with pytest.raises(ValueError, match="outside"):
        LM.LaneModel(p, neighbours=LM.Neighbours(offset_ui=2.0))
    q = LM.LaneModel(p, neighbours=LM.QUIET)
    assert not np.any(q.crosstalk("read", 0.0, 100, 10))
    with pytest.raises(ValueError):
        q.crosstalk("sideways", 0.0, 100, 10)


def test_read_eye_closes_by_the_crosstalk_times_the_gain():
    """A rectangular crosstalk over the whole flat part of each victim bit (pad edge: 300 ps
    latency, 40 ps ramp, flat from 340 to 425 ps): a1 rising takes 6 mV off, falling adds 4 mV; the preamp's gain is 2, so the worst
    bit (a 1 under a rising a1) loses 12 mV of margin (the eye's height falls by 12 mV)."""
    p = params(v_hi=0.7, v_lo=0.3, gain=2.0)
    n = 500
    tau = DT * np.arange(n)
    box = ((tau >= 330e-12) & (tau < 435e-12)).astype(float)
    z = np.zeros(n)
    p.xtalk = Crosstalk(dt=DT, neighbours=["a1", "a2"], read_rise=np.array([-6e-3 * box, z]),
                        read_fall=np.array([4e-3 * box, z]), write_rise=np.array([z, z]),
                        write_fall=np.array([z, z]), r_term=40.0, r_drive=40.0)
    vref = int(np.argmin(np.abs(0.4 + 5e-3 * np.arange(64) - 0.5)))
    quiet = LM.LaneModel(p, neighbours=LM.QUIET).read_eye(vref)
    aligned = LM.LaneModel(p).read_eye(vref)
    assert quiet.height - aligned.height == pytest.approx(12e-3, abs=0.2e-3)
    # the opposite signs hurt the zeros instead: 2 x 6 mV again, now under a falling a1
    p.xtalk.read_rise, p.xtalk.read_fall = -p.xtalk.read_fall * 1.0, -p.xtalk.read_rise * 1.0
    swapped = LM.LaneModel(p).read_eye(vref)
    assert quiet.height - swapped.height == pytest.approx(12e-3, abs=0.2e-3)


def test_v_pattern_at_on_and_off_the_grid():
    e = EdgePair(dt=DT, s_rise=_pulse(1.0, 30e-12, n=100), s_fall=_pulse(-0.5, 30e-12, n=100),
                 v_hi=0.0, v_lo=0.0)
    bits = [1, 0, 1]
    t, a = superposition.v_pattern(e, bits, 10e-12, 125e-12, 0.0, 600, idle=0)
    t, b = superposition.v_pattern_at(e, bits, 10e-12, 125e-12, 0.0, 600, idle=0)
    assert np.array_equal(a, b)
    t, c = superposition.v_pattern_at(e, bits, 10.25e-12, 125e-12, 0.0, 600, idle=0)
    assert np.allclose(c[1:], 0.75 * a[1:] + 0.25 * a[:-1])


def test_params_with_crosstalk_round_trip_and_bad_records():
    p = params()
    p.xtalk = _xt()
    d = json.loads(json.dumps(p.to_json()))
    q = LaneParams.from_json(d)
    assert np.array_equal(q.xtalk.read_rise, p.xtalk.read_rise)
    assert q.xtalk.neighbours == ["a1", "a2"]
    # a record from before crosstalk was measured: no field, or None
    old = {k: v for k, v in d.items() if k != "xtalk"}
    assert LaneParams.from_json(old).xtalk is None
    assert LaneParams.from_json({**d, "xtalk": None}).xtalk is None
    for mutate in (lambda x: x["xtalk"].pop("write_fall"),
                   lambda x: x["xtalk"].update(read_rise=x["xtalk"]["read_rise"][:1]),
                   lambda x: x["xtalk"].update(read_fall=[[0.0, "a"], [1.0]]),
                   lambda x: x["xtalk"].update(neighbours=["a1", "a1"]),
                   lambda x: x["xtalk"].update(r_term=-1.0),
                   lambda x: x["xtalk"].update(extra=1)):
        bad = json.loads(json.dumps(d))
        mutate(bad)
        with pytest.raises(ParamsError):
            LaneParams.from_json(bad)


# --- the crosstalk run: deck, equivalents and extraction ------------------------------------------

def _corner(tmp_path):
    for f in ("bench/models/sources.sp", "bench/models/channel.sp", "bench/models/dram.sp"):
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / f).write_text("* stand-in\n")
    return common.Corner(name="tt", vdd=VDD, header=tmp_path / "h.spice",
                    netlist=tmp_path / "cells.spice", run_dir=tmp_path, root=tmp_path)


def test_slice_equivalents_known_answers():
    def ep(v_lo):
        return EdgePair(dt=DT, s_rise=np.zeros(3), s_fall=np.zeros(3), v_hi=VDD, v_lo=v_lo)
    # read: 34 ohm against 30 ohm; write: 50 ohm against the DRAM's 40 ohm
    r_term, r_drive = C.slice_equivalents(ep(VDD * 34 / 64), ep(VDD * 50 / 90), VDD)
    assert r_term == pytest.approx(30.0, rel=1e-9)
    assert r_drive == pytest.approx(50.0, rel=1e-9)
    with pytest.raises(common.CharacterisationError):
        C.slice_equivalents(ep(0.0), ep(0.35), VDD)
    with pytest.raises(common.CharacterisationError, match="plausible"):
        C.slice_equivalents(ep(0.69), ep(0.35), VDD)


def test_crosstalk_deck_wiring(tmp_path):
    d = C.deck_crosstalk(_corner(tmp_path), 37.5, 41.25)
    assert "cells.spice" not in d                       # no transistors
    assert not re.search(r"^N", d, re.M)
    assert re.search(r"^xchr pad_r c_a1_r c_a2_r d_dq_r d_a1_r d_a2_r channel$", d, re.M)
    assert re.search(r"^xchw pad_w c_a1_w c_a2_w d_dq_w d_a1_w d_a2_w channel$", d, re.M)
    assert re.search(r"^Rterm_r pad_r vddq 37\.5$", d, re.M)
    assert re.search(r"^Rdrv_w pad_w vddq 41\.25$", d, re.M)
    # reads: victim DRAM end drives, neighbours driven at the DRAM end, terminated at the controller
    assert re.search(r"^xdram_r d_dq_r dq_r_data on vddq 0 pod_end ron=34 rtt=40$", d, re.M)
    assert re.search(r"^xa1d_r d_a1_r a1_r_data on vddq 0 pod_end ron=34", d, re.M)
    assert re.search(r"^xa1c_r c_a1_r one off vddq 0 pod_end ron=40 rtt=40$", d, re.M)
    # writes: victim DRAM end terminates, neighbours driven at the controller end (40 ohm)
    assert re.search(r"^xdram_w d_dq_w one off vddq 0 pod_end", d, re.M)
    assert re.search(r"^xa2c_w c_a2_w a2_w_data on vddq 0 pod_end ron=40 rtt=40$", d, re.M)
    assert re.search(r"^xa2d_w d_a2_w one off vddq 0 pod_end", d, re.M)
    # each neighbour's source: falling then rising edge in its own slots, centred on them
    for nb, k0 in (("a1", 0), ("a2", 2)):
        for copy in ("r", "w"):
            t, v = _pwl(d, f"V{nb}_{copy}_data")
            assert v[0] == pytest.approx(VDD)
            mids = 0.5 * (t[1::2] + t[2::2])
            assert np.allclose(mids, [C.xtalk_edge_time(k0), C.xtalk_edge_time(k0 + 1)])
            assert list(v[2::2]) == [0.0, VDD]
    t, v = _pwl(d, "Vdq_r_data")
    assert np.allclose(0.5 * (t[1::2] + t[2::2]), [C.XTALK_T_OWN]) and v[-1] == 0.0
    assert re.search(r"^tran 1\.000e-12 \S+ 0 2\.000e-12$", d, re.M)   # from the operating point
    assert re.search(r"^wrdata xtalk\.dat v\(pad_r\) v\(d_dq_w\)$", d, re.M)


def _synthetic_run(amps, tail=0.0):
    """Victim records with a pulse after each edge of XTALK_EDGES (amps[(path, nb, d)] in V),
    an optional slow tail, and the victim's own falling edge."""
    t = np.arange(0.0, C.XTALK_T_STOP + 2e-12, DT)
    out = {}
    for path in ("read", "write"):
        v = np.full(t.size, 0.7)
        for k, (nb, d) in enumerate(C.XTALK_EDGES):
            tau = t - C.xtalk_edge_time(k)
            on = tau >= 0
            v[on] += amps[(path, nb, d)] * np.exp(-0.5 * ((tau[on] - 270e-12) / 15e-12) ** 2)
            v[on] += tail * np.exp(-tau[on] / 1e-9)
        if path == "read":
            tau = t - C.XTALK_T_OWN
            v[tau >= 0] -= 0.36 * np.clip((tau[tau >= 0] - 250e-12) / 50e-12, 0, 1)
        out[path] = v
    return t, out["read"], out["write"]


AMPS = {("read", "a1", 0): 6.8e-3, ("read", "a1", 1): -6.1e-3, ("read", "a2", 0): 5.0e-3,
        ("read", "a2", 1): -4.0e-3, ("write", "a1", 0): 6.4e-3, ("write", "a1", 1): -3.0e-3,
        ("write", "a2", 0): 2.0e-3, ("write", "a2", 1): -1.0e-3}


def test_crosstalk_responses_known_answer():
    t, vr, vw = _synthetic_run(AMPS)
    x, own = C.crosstalk_responses(t, vr, vw, 37.0, 40.0)
    assert x.neighbours == ["a1", "a2"] and x.r_term == 37.0 and x.r_drive == 40.0
    for path in ("read", "write"):
        for i, nb in enumerate(x.neighbours):
            for d, name in ((1, "rise"), (0, "fall")):
                rec = getattr(x, f"{path}_{name}")[i]
                assert rec.size == C.XTALK_N_UI * 125
                k = int(np.argmax(np.abs(rec)))
                assert k == 270, (path, nb, d)                   # from the source's boundary
                assert rec[k] == pytest.approx(AMPS[(path, nb, d)], rel=1e-6), (path, nb, d)
                assert rec[-1] == pytest.approx(0.0, abs=1e-12)
    assert own.size == C.XTALK_OWN_UI * 125
    assert own[-1] == pytest.approx(-0.36, abs=1e-9)
    # against a read edge of the same shape, nothing; against one 10 % larger, its rms
    ramp = -0.36 * np.clip((DT * np.arange(3000) - 250e-12) / 50e-12, 0, 1)
    ep = EdgePair(dt=DT, s_rise=-ramp, s_fall=ramp, v_hi=0.7, v_lo=0.34)
    assert C.own_edge_rms(own, ep) == pytest.approx(0.0, abs=1e-9)
    ep2 = EdgePair(dt=DT, s_rise=-1.1 * ramp, s_fall=1.1 * ramp, v_hi=0.7, v_lo=0.304)
    assert C.own_edge_rms(own, ep2) == pytest.approx(
        0.1 * np.sqrt(np.mean(ramp[:own.size] ** 2)), rel=1e-6)


def test_crosstalk_small_tail_is_ramped_out_and_a_large_one_fails():
    t, vr, vw = _synthetic_run(AMPS, tail=0.1e-3)           # 0.1 mV a neighbour edge, 1 ns decay
    x, _ = C.crosstalk_responses(t, vr, vw, 37.0, 40.0)
    assert np.all(x.read_rise[:, -1] == 0) and np.all(x.write_fall[:, -1] == 0)
    t, vr, vw = _synthetic_run(AMPS, tail=20e-3)
    with pytest.raises(common.CharacterisationError, match="not settled"):
        C.crosstalk_responses(t, vr, vw, 37.0, 40.0)


def test_crosstalk_responses_short_record_fails():
    t, vr, vw = _synthetic_run(AMPS)
    n = int(0.8 * t.size)
    with pytest.raises(common.CharacterisationError):
        C.crosstalk_responses(t[:n], vr[:n], vw[:n], 37.0, 40.0)
