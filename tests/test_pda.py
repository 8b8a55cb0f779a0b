"""Peak-distortion analysis: known cursors, unequal edges in both orders against every pattern,
the lane model's eyes, and garbled input."""
import itertools

import numpy as np
import pytest

from _synth import params
from bench import lane
from model import pda, superposition
from model.lane_model import LaneModel, QUIET
from model.params import EdgePair, load_case

DT = 1e-12
UI_S = 10e-12             # a short UI (10 samples) keeps the search over every pattern small
K = 10


def staircase(cursors, n_ui=None):
    """Symmetric edges whose pulse response is c_m over [m UI, (m + 1) UI): s_rise(t) =
    sum over m' <= t / UI of c_m', s_fall = -s_rise."""
    c = np.asarray(cursors, dtype=float)
    n_ui = n_ui or c.size + 1
    steps = np.cumsum(np.concatenate([c, np.zeros(n_ui - c.size)]))
    s = np.repeat(steps, K)
    return EdgePair(dt=DT, s_rise=s, s_fall=-s, v_hi=float(c.sum()), v_lo=0.0)


@pytest.mark.parametrize("pre, main, post", [(0.05, 0.8, 0.12), (-0.05, 0.8, 0.12),
                                             (0.05, 0.8, -0.12), (-0.05, 0.8, -0.12)])
def test_two_known_cursors_give_main_less_both(pre, main, post):
    e = staircase([pre, main, post])
    t = DT * np.arange(K, 2 * K)                      # the main cursor's UI
    one, _ = pda.extremes(e, UI_S, t, 1)
    _, zero = pda.extremes(e, UI_S, t, 0)
    assert np.allclose(one - zero, main - abs(pre) - abs(post), atol=1e-12)
    # the worst one: main plus each negative cursor; the worst zero: the positive ones
    assert np.allclose(one, main + min(pre, 0) + min(post, 0), atol=1e-12)
    assert np.allclose(zero, max(pre, 0) + max(post, 0), atol=1e-12)


def test_a_swapped_cursor_sign_keeps_the_worst_opening():
    t = DT * np.arange(K, 2 * K)
    a = [pda.extremes(staircase(c), UI_S, t, b) for c in ([0.07, 0.7, 0.2], [-0.07, 0.7, 0.2])
         for b in (1, 0)]
    open_a = a[0][0] - a[1][1]
    open_b = a[2][0] - a[3][1]
    assert np.allclose(open_a, open_b, atol=1e-12)
    assert np.allclose(open_a, 0.7 - 0.07 - 0.2, atol=1e-12)


def smooth(tau_r, tau_f, lat=6e-12, n_ui=5, v_hi=0.7, v_lo=0.3):
    """Unequal exponential edges (the fall with its own time constant), settling within the
    record to the level step exactly."""
    tau = DT * np.arange(n_ui * K)
    sw = v_hi - v_lo

    def edge(tc):
        x = np.clip(tau - lat, 0.0, None)
        s = 1.0 - np.exp(-x / tc) * (1.0 + 0.6 * np.sin(x / tc))  # an overshooting edge
        s = s - (s[-1] - 1.0) * tau / tau[-1]                      # ends exactly at 1
        return s
    return EdgePair(dt=DT, s_rise=sw * edge(tau_r), s_fall=-sw * edge(tau_f), v_hi=v_hi,
                    v_lo=v_lo)


def brute(e: EdgePair, t: np.ndarray, cursor: int, n_before: int, n_after: int):
    """Least and greatest v(t) over every pattern (n_before bits before the cursor, n_after after,
    the line resting at the first bit's level before it) by direct superposition."""
    n = n_before + 1 + n_after
    k0 = n_before
    lo, hi = np.full(t.size, np.inf), np.full(t.size, -np.inf)
    t_first = -k0 * UI_S
    n_s = max(int(round((t[-1] - t_first) / DT)), n * K) + 1
    for bits in itertools.product((0, 1), repeat=n):
        if bits[k0] != cursor:
            continue
        tt, v = superposition.v_pattern(e, bits, t_first, UI_S, t_first, n_s, idle=bits[0])
        vs = np.interp(t, tt, v)
        lo, hi = np.minimum(lo, vs), np.maximum(hi, vs)
    return lo, hi


@pytest.mark.parametrize("tau_r, tau_f", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_unequal_edges_match_every_pattern_in_both_orders(tau_r, tau_f):
    e = smooth(tau_r, tau_f)
    t = DT * np.arange(0, 3 * K)
    n_before = e.s_rise.size // K + 1
    for cursor in (1, 0):
        lo, hi = pda.extremes(e, UI_S, t, cursor)
        b_lo, b_hi = brute(e, t, cursor, n_before, 3)
        assert np.allclose(lo, b_lo, atol=1e-12)
        assert np.allclose(hi, b_hi, atol=1e-12)


def test_swapping_rise_and_fall_mirrors_the_worst_one_and_zero():
    e = smooth(4e-12, 9e-12)
    m = EdgePair(dt=DT, s_rise=-e.s_fall, s_fall=-e.s_rise, v_hi=e.v_hi, v_lo=e.v_lo)
    t = DT * np.arange(0, 3 * K)
    one_m, _ = pda.extremes(m, UI_S, t, 1)
    _, zero_e = pda.extremes(e, UI_S, t, 0)
    assert np.allclose(one_m, e.v_hi + e.v_lo - zero_e, atol=1e-12)
    one_e, _ = pda.extremes(e, UI_S, t, 1)
    assert not np.allclose(one_m, one_e, atol=1e-4)      # the two orders differ


def test_a_neighbour_with_its_own_offset_matches_every_pattern():
    x = smooth(5e-12, 7e-12)
    x = EdgePair(dt=DT, s_rise=0.03 * np.sin(np.linspace(0, np.pi, x.s_rise.size)),
                 s_fall=-0.05 * np.sin(np.linspace(0, np.pi, x.s_rise.size)), v_hi=0.0, v_lo=0.0)
    t = DT * np.arange(0, 2 * K)
    lo, hi = pda.extremes(x, UI_S, t, None, start=0.0, offset=3 * DT)
    b_lo, b_hi = np.full(t.size, np.inf), np.full(t.size, -np.inf)
    n = x.s_rise.size // K + 4
    for bits in itertools.product((0, 1), repeat=n):
        tt, v = superposition.v_pattern(x, bits, -(n - 3) * UI_S + 3 * DT, UI_S,
                                        -(n - 3) * UI_S, (n + 2) * K, idle=bits[0])
        vs = np.interp(t, tt, v)
        b_lo, b_hi = np.minimum(b_lo, vs), np.maximum(b_hi, vs)
    assert np.allclose(lo, b_lo, atol=1e-12) and np.allclose(hi, b_hi, atol=1e-12)


def test_read_eye_without_isi_equals_the_prbs_eye():
    """Ramp edges that settle within a UI leave no ISI: the worst case over every pattern is the
    PRBS7 eye (closed form: 2 x 0.2 V at the middle Vref, 1 UI), and the kick lowers both alike."""
    m = LaneModel(params(v_hi=0.7, v_lo=0.3, tr=40e-12, gain=2.0))
    e = pda.read_eye(m, 20)
    assert e.height == pytest.approx(0.4, abs=1e-6)
    assert e.width_ui == pytest.approx(1.0, abs=0.01)
    assert e.opening == pytest.approx(0.8, abs=1e-6)
    mk = LaneModel(params(v_hi=0.7, v_lo=0.3, kick=0.05, t_out=60e-12 + 1e-12 * np.arange(64)))
    assert pda.read_eye(mk, 20, 12).height == pytest.approx(mk.read_eye(20, 12).height, abs=2e-3)


def test_pda_eye_lies_at_or_below_the_prbs7_eye_on_the_measured_case():
    m = LaneModel(load_case("tests/cases/lane_model_tt.json"))
    v = m.mid_vref_code()
    for delay in (None, 14):
        pe = pda.read_eye(m, v, delay)
        pr = m.read_eye(v, delay)
        assert np.all(pe.margin <= pr.margin + 1e-9)
        assert pe.height <= pr.height and pe.width_ui <= pr.width_ui + 1e-9
    pw, rw = pda.write_eye(m), m.write_eye()
    assert np.all(pw.margin <= rw.margin + 1e-9)
    # crosstalk at its worst closes the eye further; quiet neighbours add nothing
    assert pda.read_eye(m, v, crosstalk=False).height > pda.read_eye(m, v).height
    q = m.with_neighbours(QUIET)
    assert pda.read_eye(q, v).height == pytest.approx(pda.read_eye(m, v, crosstalk=False).height)


def test_garbled_input_fails_clearly_and_changes_nothing():
    e = smooth(4e-12, 9e-12)
    keep = e.s_rise.copy()
    t = DT * np.arange(10)
    bad = EdgePair(dt=DT, s_rise=np.where(np.arange(e.s_rise.size) == 7, np.nan, e.s_rise),
                   s_fall=e.s_fall, v_hi=e.v_hi, v_lo=e.v_lo)
    with pytest.raises(pda.PdaError, match="finite"):
        pda.single_ended_eye(bad, UI_S, t)
    short = EdgePair(dt=DT, s_rise=0.5 * e.s_rise, s_fall=e.s_fall, v_hi=e.v_hi, v_lo=e.v_lo)
    with pytest.raises(pda.PdaError, match="step"):
        pda.single_ended_eye(short, UI_S, t)
    with pytest.raises(pda.PdaError, match="grid"):
        pda.extremes(e, UI_S, t + 0.3 * DT, 1)
    with pytest.raises(pda.PdaError, match="grid"):
        pda.extremes(e, 10.5e-12, t, 1)
    with pytest.raises(pda.PdaError, match="cursor"):
        pda.extremes(e, UI_S, t, 2)
    assert np.array_equal(e.s_rise, keep)
    m = LaneModel(params())
    with pytest.raises(pda.PdaError, match="6-bit"):
        pda.read_eye(m, 20, 64)
    assert lane.MAX_DELAY > 0


def test_earlier_kicks_leave_out_the_own_edge_and_take_each_earlier_one_at_its_worst():
    """Kick records of 125 ps (one UI): k_one a ramp from -10 mV at the edge to 0, k_zero +20 mV.
    At an instant t_sample after its own edge the earlier edge lies UI + t_sample before it: its
    kick there (the ramp's value, or the +20 mV) counts; the own edge's does not."""
    from model.params import Kickback
    p = params(t_out=60e-12 + np.zeros(64), t_sample=10e-12)
    n = 125
    p.kick = Kickback(dt=1e-12, k_one=-0.010 * (1 - np.arange(n) / n), k_zero=np.full(n, 0.020))
    m = LaneModel(p)
    s = 200e-12
    add1, add0 = pda.earlier_kicks(m, 5, "even", s)
    tau = 125e-12 + 10e-12                    # the earlier edge's age at s: past its record
    assert add1 == 0.0 and add0 == 0.0
    p.kick = Kickback(dt=1e-12, k_one=-0.010 * (1 - np.arange(2 * n) / (2 * n)),
                      k_zero=np.full(2 * n, 0.020))
    add1, add0 = pda.earlier_kicks(m, 5, "even", s)
    assert add1 == pytest.approx(-0.010 * (1 - tau / 250e-12), abs=1e-6)   # worst for a one
    assert add0 == pytest.approx(0.020)                                      # worst for a zero
    p.kick = Kickback(dt=1e-12, k_one=np.full(2 * n, 0.020),                # the roles swapped
                      k_zero=-0.010 * (1 - np.arange(2 * n) / (2 * n)))
    add1, add0 = pda.earlier_kicks(m, 5, "odd", s)
    assert add1 == pytest.approx(-0.010 * (1 - tau / 250e-12), abs=1e-6)
    assert add0 == pytest.approx(0.020)
    with pytest.raises(pda.PdaError):
        pda.earlier_kicks(m, 64, "even", s)
    with pytest.raises(pda.PdaError):
        pda.earlier_kicks(m, 5, "both", s)


def test_margin_at_the_instants_adds_only_earlier_kicks():
    """No ISI (ramps settle within a UI), kick records of 1 UI: at an instant t_sample after the
    own edge no earlier kick is left, so the margin is the kick-free bound there."""
    m = LaneModel(params(v_hi=0.7, v_lo=0.3, kick=0.05, t_out=60e-12 + 1e-12 * np.arange(64)))
    from bench import worst_case
    e = m.read_eye(30, 20)
    inst = worst_case.trained_instants(m, 20, e.centre_delay)
    at = pda.read_at_instants(m, 30, 20, inst, crosstalk=False)
    d, one, zero = pda.read_bounds(m, 30, crosstalk=False)
    for k, mg in at.items():
        assert mg.kick_one == 0.0 and mg.kick_zero == 0.0
        assert mg.margin == pytest.approx(min(np.interp(mg.instant, d, one),
                                              -np.interp(mg.instant, d, zero)))
    with pytest.raises(pda.PdaError, match="outside"):
        pda.read_at_instants(m, 30, 20, {"even": -1e-9}, crosstalk=False)
