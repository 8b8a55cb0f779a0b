"""meas.offset: trip points, gain, Vref training and the worst residual on synthetic waveforms with
known answers; both orders where a worst is picked; missing, garbled or unbracketed inputs fail."""
import numpy as np
import pytest

from meas import offset as om
from meas.ngspice import SimulationError, Waveforms

VDD = 0.7
DT = 1e-12
T_E0, T_CLK = 300e-12, 250e-12


def clock(t, first, tr=20e-12):
    """A 4 GHz clock whose rising edges cross vdd/2 at first + k T_CLK (linear 20 ps edges)."""
    ph = np.mod(t - first + tr / 2, T_CLK)
    up = np.clip(ph / tr, 0, 1)
    down = np.clip((ph - T_CLK / 2) / tr, 0, 1)
    return VDD * np.where(ph < T_CLK / 2, up, 1 - down) * (t >= first - tr / 2)


def synth(th_e, th_o, step=0.1e-3, span=1.2e-3, force=10e-3, pad_of=None, q_swap=False,
          gain=2.5):
    """A search like the bench's: the even slicer measures over a grid of levels around its trips,
    the odd one forced alternately low and high just ahead of each measuring edge, then the roles
    swap. th_e = (trip after the other's 0, after its 1) of the even slicer, th_o the odd's.
    Each slicer decides 1 when the pad at its edge lies above its threshold for the other
    slicer's last decision, and holds the decision on q from 40 ps after the edge."""
    def grid(th):
        k0, k1 = np.floor((min(th) - span) / step), np.ceil((max(th) + span) / step)
        return np.arange(k0, k1 + 1) * step
    grid_e, grid_o = grid(th_e), grid(th_o)
    plan = []          # (measuring side, level, forcing sign) a period
    for side, grid in (("e", grid_e), ("o", grid_o)):
        for lv in grid:
            for sign in (-1, +1):
                plan.append((side, lv, sign))
    n_per = len(plan) + 3
    t = np.arange(0, T_E0 + (n_per + 2) * T_CLK, DT)
    src = np.full_like(t, plan[0][1])
    # events: pad level changes at times, in order
    ev = []
    for k, (side, lv, sign) in enumerate(plan):
        m = T_E0 + (k + 1) * T_CLK + (T_CLK / 2 if side == "o" else 0.0)
        ev.append((m - 100e-12, lv))            # measuring level, 100 ps ahead
        ev.append((m + 85e-12, lv + sign * force))   # forcing the other slicer's next edge
    ev.sort()
    for tk, lv in ev:
        src[t >= tk] = lv
    pad = src if pad_of is None else pad_of(src)
    edges = {"e": T_E0 + T_CLK * np.arange(n_per + 2), "o": T_E0 + T_CLK / 2 + T_CLK * np.arange(n_per + 2)}
    allv = sorted([(x, "e") for x in edges["e"]] + [(x, "o") for x in edges["o"]])
    last = {"e": 0, "o": 0}
    q = {"e": np.zeros_like(t), "o": np.zeros_like(t)}
    th = {"e": th_e, "o": th_o}
    for x, side in allv:
        other = "o" if side == "e" else "e"
        v = np.interp(x, t, src)
        dcs = int(v > th[side][last[other]])
        q[side][t >= x + 40e-12] = VDD * dcs
        last[side] = dcs
    vd = gain * (src - 0.51)
    cols = {"v(outp)": 0.55 + vd / 2, "v(outn)": 0.55 - vd / 2, "v(pad)": pad, "v(pad_s)": src, "v(sclk)": clock(t, T_E0), "v(sclk_b)": clock(t, T_E0 + T_CLK / 2),
            "v(qe)": q["o"] if q_swap else q["e"], "v(qo)": q["e"] if q_swap else q["o"]}
    names = ["time"] + list(cols)
    return Waveforms(names=names, data=np.column_stack([t] + [cols[k] for k in names[1:]]))


def dc_line(gain=2.5, v0=0.51):
    pad = np.arange(0.48, 0.54, 0.25e-3)
    return pad, gain * (pad - v0)


# thresholds midway between levels of the grid (multiples of 0.1 mV)
TH_E = (0.51205, 0.51045)
TH_O = (0.50925, 0.50815)


def test_decisions_pair_each_edge_with_the_held_decision():
    wf = synth(TH_E, TH_O)
    e, v, d = om.decisions(wf.t, wf["v(sclk)"], wf["v(pad)"], wf["v(qe)"], VDD)
    assert e[0] == pytest.approx(T_E0, abs=0.5e-12)
    assert np.allclose(np.diff(e), T_CLK, atol=0.5e-12)
    assert set(np.unique(d)) == {0, 1}


def test_known_answer_trips_conditioned_on_the_other_slicer():
    wf = synth(TH_E, TH_O)
    dc_pad, dc_vd = dc_line()
    r = om.seed_result(1, wf, dc_pad, dc_vd, VDD, VDD, vref_run=0.511, code_run=25,
                       v_centre=0.5108)
    te, to = r.trip_even, r.trip_odd
    assert te.after0 == pytest.approx(TH_E[0], abs=1e-7)
    assert te.after1 == pytest.approx(TH_E[1], abs=1e-7)
    assert to.after0 == pytest.approx(TH_O[0], abs=1e-7)
    assert to.after1 == pytest.approx(TH_O[1], abs=1e-7)
    assert te.trip == pytest.approx(0.51125, abs=1e-7)
    assert te.hysteresis == pytest.approx(1.6e-3, abs=1e-7)
    assert te.resolution == pytest.approx(0.1e-3, abs=1e-7)
    assert r.gain_even == pytest.approx(2.5, rel=1e-6) and r.gain_odd == pytest.approx(2.5, rel=1e-6)
    assert r.gain_dc_even == pytest.approx(2.5, rel=1e-6)


def test_gain_from_the_sampling_instants_not_the_dc_line():
    """The referral takes the preamp's output at the slicers' sampling instants: a transfer of 2.0
    there against a DC line of 2.5 gives 2.0, and residuals scale with it."""
    wf = synth(TH_E, TH_O, gain=2.0)
    dc_pad, dc_vd = dc_line(gain=2.5)
    r = om.seed_result(1, wf, dc_pad, dc_vd, VDD, VDD, 0.511, 25, 0.5108)
    assert r.gain_even == pytest.approx(2.0, rel=1e-6) and r.gain_dc_even == pytest.approx(2.5)
    assert r.trained.residual_in[0] == pytest.approx(2.0 * r.trained.residual_pad[0])
    with pytest.raises(SimulationError, match="too few"):
        om.gain_from_samples([0.51, 0.5101, 0.5102], [0, 1e-4, 2e-4], "x")
    with pytest.raises(SimulationError, match="not positive"):
        om.gain_from_samples(np.linspace(0.505, 0.515, 9), -np.linspace(-1, 1, 9) * 0.02, "x")


def test_swapped_slicer_outputs_do_not_pass():
    """q of the two slicers swapped: the search no longer brackets, or the trips come out wrong."""
    wf = synth(TH_E, TH_O, q_swap=True)
    dc_pad, dc_vd = dc_line()
    try:
        r = om.seed_result(1, wf, dc_pad, dc_vd, VDD, VDD, 0.511, 25, 0.5108)
    except SimulationError:
        return
    assert abs(r.trip_even.trip - 0.51125) > 1e-3 or r.trip_even.resolution > 1e-3


def test_edges_on_a_moving_pad_are_left_out():
    """The forced edges sample a pad 40 ps after it moved: they must not set the trip."""
    wf = synth(TH_E, TH_O)
    e, v, d = om.decisions(wf.t, wf["v(sclk_b)"], wf["v(pad)"], wf["v(qo)"], VDD)
    ok = om.steady(wf.t, wf["v(pad_s)"], e, om.STEADY_WINDOW, om.STEADY_TOL)
    assert 0 < ok.sum() < len(ok)
    lv_forced = v[~ok][1:]
    # the odd slicer's forced levels lie 10 mV from the even slicer's grid
    assert np.all(np.abs(lv_forced - 0.511) > 5e-3)


def test_unbracketed_or_undecided_fails():
    wf = synth(TH_E, TH_O)
    e, v, d = om.decisions(wf.t, wf["v(sclk)"], wf["v(pad)"], wf["v(qe)"], VDD)
    with pytest.raises(SimulationError, match="not bracketed"):
        om.trip_from(v[d == 1], d[d == 1], "even")
    q = wf["v(qe)"].copy()
    q[(wf.t > 1.0e-9) & (wf.t < 1.3e-9)] = VDD / 2
    with pytest.raises(SimulationError, match="undecided"):
        om.decisions(wf.t, wf["v(sclk)"], wf["v(pad)"], q, VDD)
    with pytest.raises(SimulationError, match="no vector"):
        wf["v(xse.q)"]
    with pytest.raises(SimulationError, match="rising edges"):
        om.decisions(wf.t[:100], wf["v(sclk)"][:100], wf["v(pad)"][:100], wf["v(qe)"][:100], VDD)
    with pytest.raises(ValueError):
        om.trip_from([0.5, np.nan], [0, 1], "x")


def test_overlap_reports_non_monotonic_decisions():
    trip, ov, n = om.trip_from([0.500, 0.501, 0.502, 0.503], [0, 1, 0, 1], "x")
    assert trip == pytest.approx(0.5015) and ov == pytest.approx(1e-3) and n == 4
    trip, ov, n = om.trip_from([0.503, 0.500, 0.502, 0.501], [1, 0, 1, 0], "x")
    assert trip == pytest.approx(0.5015) and ov == pytest.approx(-1e-3)


def test_gain_known_answer_and_failures():
    pad, vd = dc_line(gain=2.5)
    assert om.gain_at(pad, vd, 0.505) == pytest.approx(2.5, rel=1e-9)
    # a limiting curve: the slope at the point, not the average
    vd2 = 0.05 * np.tanh(2.5 * (pad - 0.51) / 0.05)
    assert om.gain_at(pad, vd2, 0.51) == pytest.approx(2.5, rel=2e-3)
    assert om.gain_at(pad, vd2, 0.53) == pytest.approx(2.5 / np.cosh(1.0) ** 2, rel=2e-2)
    with pytest.raises(SimulationError, match="not positive"):
        om.gain_at(pad, -vd, 0.505)
    with pytest.raises(SimulationError, match="outside"):
        om.gain_at(pad, vd, 0.5395)
    with pytest.raises(SimulationError, match="does not rise"):
        om.gain_at(pad[::-1], vd[::-1], 0.505)
    bad = vd.copy()
    bad[3] = np.nan
    with pytest.raises(SimulationError, match="not finite"):
        om.gain_at(pad, bad, 0.505)


def test_vref_grid_and_training_known_answer():
    assert om.vref_level(0, 0.7) == pytest.approx(0.42)
    assert om.vref_level(63, 0.7) == pytest.approx(0.665)
    lsb = 0.7 * 0.35 / 63
    with pytest.raises(ValueError):
        om.vref_level(64, 0.7)
    vc = 0.7 * (1 + 34 / 74) / 2
    # offsets +3 and +5 mV at the pad: the pair's threshold wants vref = vc - 4 mV
    tr = om.train([3e-3, 5e-3], [2.5, 2.0], vc, 0.7)
    c = int(round((vc - 4e-3 - 0.42) / lsb))
    assert tr.code == c
    r_e = 0.42 + c * lsb + 3e-3 - vc
    assert tr.residual_pad[0] == pytest.approx(r_e, abs=1e-12)
    assert tr.residual_pad[1] == pytest.approx(r_e + 2e-3, abs=1e-12)
    assert tr.residual_in[0] == pytest.approx(2.5 * r_e, abs=1e-12)
    assert tr.residual_in[1] == pytest.approx(2.0 * (r_e + 2e-3), abs=1e-12)
    # the common part is trained away: a common shift moves the code, not the residuals' spread
    tr2 = om.train([3e-3 + 10 * lsb, 5e-3 + 10 * lsb], [2.5, 2.0], vc, 0.7)
    assert tr2.code == c - 10
    assert tr2.residual_pad[0] == pytest.approx(r_e, abs=1e-9)
    # the grid's end: a huge offset pins the code at 0, and the residual keeps it
    tr3 = om.train([0.2, 0.2], [2.5, 2.5], vc, 0.7)
    assert tr3.code == 0 and tr3.residual_pad[0] == pytest.approx(0.42 + 0.2 - vc)
    with pytest.raises(ValueError):
        om.train([1e-3], [2.5], vc, 0.7)
    with pytest.raises(ValueError):
        om.train([1e-3, 2e-3], [2.5, -1.0], vc, 0.7)


def _result(seed, r_in):
    tr = om.Trained(code=24, vref=0.51, residual_pad=tuple(x / 2.5 for x in r_in),
                    residual_in=tuple(r_in))
    t = om.Trip(0.51, 0.51, -1e-4, -1e-4, 1e-4, 1e-4, 10)
    return om.SeedResult(seed=seed, trip_even=t, trip_odd=t, vref_run=0.51, code_run=24,
                         gain_even=2.5, gain_odd=2.5, trained=tr)


def test_worst_in_both_orders_and_signs():
    a = _result(1, (2e-3, -7e-3))
    b = _result(2, (6e-3, 1e-3))
    for rs in ([a, b], [b, a]):
        w, seed, side = om.worst(rs)
        assert w == pytest.approx(7e-3) and seed == 1 and side == "odd"
    c = _result(3, (-9e-3, 8.9e-3))
    for rs in ([a, b, c], [c, b, a]):
        w, seed, side = om.worst(rs)
        assert w == pytest.approx(9e-3) and seed == 3 and side == "even"
    with pytest.raises(ValueError):
        om.worst([])
