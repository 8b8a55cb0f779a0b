"""meas.zq_char: the replica's resistance per code and the comparator's trip point, on synthetic
waveforms with known answers; swapped bits, wrong signs, undecided or missing outputs fail."""
import math

import numpy as np
import pytest

from meas import ngspice, zq_char
from meas.ngspice import SimulationError, Waveforms

VDD = 0.7
ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def replica_waves(r_of_code, pull="up", bit_order=range(6), i_off=0.0):
    """A counted code (bit k on c{bit_order[k]}) and the current of a replica of resistance
    r_of_code(n) with its pin forced to VDD/2."""
    t = np.arange(0, 64 * zq_char.T_CODE + 1e-15, zq_char.STEP_REPLICA)
    n = np.minimum((t // zq_char.T_CODE).astype(int), 63)
    cols = {"v(vddq)": np.full_like(t, VDD), "v(zqa)": np.full_like(t, VDD / 2)}
    for k, name in enumerate(bit_order):
        cols[f"v(c{name})"] = VDD * ((n >> k) & 1)
    r = np.array([r_of_code(c) for c in range(64)])
    i = np.where(n == 0, i_off, (VDD / 2) / r[n])
    cols["i(vfa)"] = i if pull == "up" else -i
    names = ["time"] + list(cols)
    return Waveforms(names=names, data=np.column_stack([t] + [cols[k] for k in names[1:]]))


def test_resistance_table_known_answer_both_pulls():
    r_true = lambda c: 8400.0 / c if c else math.inf
    r = zq_char.resistance_table(replica_waves(r_true), "i(vfa)", "v(zqa)", "up")
    assert math.isinf(r[0])
    assert r[35] == pytest.approx(240.0, rel=1e-9) and r[1] == pytest.approx(8400.0, rel=1e-9)
    rd = zq_char.resistance_table(replica_waves(r_true, "down"), "i(vfa)", "v(zqa)", "down")
    assert rd[12] == pytest.approx(700.0, rel=1e-9)


def test_resistance_table_fails_on_swapped_bits_sign_and_leak():
    r_true = lambda c: 8400.0 / c if c else math.inf
    with pytest.raises(SimulationError, match="code bits"):
        zq_char.resistance_table(replica_waves(r_true, bit_order=[1, 0, 2, 3, 4, 5]),
                                 "i(vfa)", "v(zqa)", "up")
    with pytest.raises(SimulationError, match="sign"):
        zq_char.resistance_table(replica_waves(r_true, "down"), "i(vfa)", "v(zqa)", "up")
    with pytest.raises(SimulationError, match="every leg off"):
        zq_char.resistance_table(replica_waves(r_true, i_off=1e-4), "i(vfa)", "v(zqa)", "up")
    with pytest.raises(SimulationError, match="no vector"):
        zq_char.resistance_table(replica_waves(r_true), "i(vfb)", "v(zqa)", "up")


def test_resistance_table_fails_where_a_code_bit_never_reaches_the_legs():
    # bit 5 dead: codes 32..63 carry the current of codes 0..31, so the table rises at 31 -> 32
    # (code 32 carries no current at all: that reads as no current)
    dead5 = lambda c: 8400.0 / (c & 31) if c & 31 else math.inf
    waves = replica_waves(dead5)
    waves.data[:, waves.names.index("i(vfa)")][
        (waves.t // zq_char.T_CODE).astype(int) == 32] = (VDD / 2) / 9000.0
    with pytest.raises(SimulationError, match="does not fall from code 31 to 32"):
        zq_char.resistance_table(waves, "i(vfa)", "v(zqa)", "up")
    # a table that is flat everywhere (every bit floating at the same level) fails at the first step
    flat = lambda c: 5e6 if c else math.inf
    with pytest.raises(SimulationError, match="does not fall from code 1 to 2"):
        zq_char.resistance_table(replica_waves(flat), "i(vfa)", "v(zqa)", "up")
    with pytest.raises(SimulationError, match="does not fall from code 1 to 2"):
        zq_char.resistance_table(replica_waves(flat, "down"), "i(vfa)", "v(zqa)", "down")


def cmp_waves(th_up, th_dn, span=4e-3, per=2e-9, n_cycles=90, undecided_at=None):
    """A clock of period per, an input ramping from -span to +span and back (one step a cycle), and
    an output that takes each edge's decision 0.3 ns after it: 1 above th_up on the way up, above
    th_dn on the way down."""
    dt = 10e-12
    t = np.arange(0, n_cycles * per, dt)
    ph = (t % per) / per
    clk = VDD * np.clip(np.where(ph < 0.5, ph / 0.01, (1.0 - ph) / 0.01), 0, 1)
    half = n_cycles // 2
    k = np.floor(t / per).astype(int)
    steps = np.where(k <= half, k, 2 * half - k)
    vin = -span + 2 * span * steps / half
    out = np.zeros_like(t)
    level = 0.0
    for c in range(n_cycles):
        v = -span + 2 * span * (c if c <= half else 2 * half - c) / half
        th = th_up if c <= half else th_dn
        level = VDD if v > th else 0.0
        if undecided_at is not None and c == undecided_at:
            level = VDD / 2
        m = (t >= c * per + 0.3e-9) & (t < (c + 1) * per + 0.3e-9)
        out[m] = level
    return t, clk, vin, out


def test_trip_points_known_offset_and_sign():
    t, clk, vin, out = cmp_waves(1.3e-3, 1.3e-3)
    v, d = zq_char.decisions(t, clk, vin, out, VDD)
    tr = zq_char.trip_points(v, d)
    step = 8e-3 / 45
    assert abs(tr.offset - 1.3e-3) <= step / 2 + 1e-9       # positive: not a swapped sign
    assert abs(tr.hysteresis) < 1e-9
    assert tr.resolution == pytest.approx(step, rel=1e-6)


def test_trip_points_hysteresis_in_both_orders():
    tr = zq_char.trip_points(*zq_char.decisions(*cmp_waves(2.0e-3, -1.0e-3), VDD))
    step = 8e-3 / 45
    assert abs(tr.trip_up - 2.0e-3) <= step / 2 + 1e-9
    assert abs(tr.trip_down + 1.0e-3) <= step / 2 + 1e-9
    assert tr.hysteresis == pytest.approx(3.0e-3, abs=step)
    tr2 = zq_char.trip_points(*zq_char.decisions(*cmp_waves(-1.0e-3, 2.0e-3), VDD))
    assert tr2.hysteresis == pytest.approx(-3.0e-3, abs=step)
    assert tr.offset == pytest.approx(tr2.offset, abs=step)


def test_comparator_failures():
    with pytest.raises(SimulationError, match="never flips"):
        zq_char.trip_points(*zq_char.decisions(*cmp_waves(9e-3, 9e-3), VDD))
    with pytest.raises(SimulationError, match="undecided"):
        zq_char.decisions(*cmp_waves(0.0, 0.0, undecided_at=20), VDD)
    t, clk, vin, out = cmp_waves(0.0, 0.0)
    with pytest.raises(SimulationError, match="rising edges"):
        zq_char.decisions(t[:100], clk[:100], vin[:100], out[:100], VDD)
    with pytest.raises(ValueError):
        zq_char.trip_points(np.zeros(3), np.zeros(3))


def _cells(deck: str) -> set:
    """The subcircuits that a deck's own instance lines (x...) name: none of the ZQ leaf cells
    wired by the bench."""
    return {line.split()[-1] if "=" not in line.split()[-1] else
            [w for w in line.split() if "=" not in w][-1]
            for line in deck.splitlines() if line[:1].lower() == "x"}


def test_decks_instantiate_zq_cal_and_the_sweep():
    from pathlib import Path
    par = [Path("zq_cal.sp")]
    rd = zq_char.replica_deck(Path("h.sp"), Path("n.sp"), Path("s.sp"), par)
    assert ".include zq_cal.sp" in rd
    assert "Vfa zqa 0 {vdd/2}" in rd and "Vfb zqmidb 0 {vdd/2}" in rd
    # zq_cal's ports: pu0..5 pd0..5 half en sel_pd clk out zq zqmid vddq vdd vss; the counted
    # codes with the code gate open (en = hi) and the half legs off (half = lo), clock low
    assert ("xra c0 c1 c2 c3 c4 c5 lo lo lo lo lo lo lo hi lo lo outa zqa zqmida vddq vdd 0 zq_cal"
            in rd)
    assert ("xrb lo lo lo lo lo lo c0 c1 c2 c3 c4 c5 lo hi lo lo outb zqb zqmidb vddq vdd 0 zq_cal"
            in rd)
    assert _cells(rd) == {"zq_cal", "bench_clk", "bench_level"}
    hd = zq_char.half_deck(Path("h.sp"), Path("n.sp"), Path("s.sp"), par)
    assert "xrh hi lo lo lo lo lo hi lo lo lo lo lo hi hi lo lo outh zqh zqmidh vddq vdd 0 zq_cal" in hd
    assert ("xrh0 hi lo lo lo lo lo hi lo lo lo lo lo lo hi lo lo outh0 zqh0 zqmidh0 vddq vdd 0 zq_cal"
            in hd)
    assert "Vfh zqh 0 {vdd/2}" in hd and "Vfhm zqmidh 0 {vdd/2}" in hd
    assert "Vfh0 zqh0 0 {vdd/2}" in hd and "Vfhm0 zqmidh0 0 {vdd/2}" in hd
    assert "let i_pu_off = i(vfh0)" in hd and "set num_threads=1" in hd
    assert "set num_threads=1" in rd
    cd = zq_char.comparator_deck(Path("h.sp"), Path("n.sp"), Path("s.sp"), VDD, par)
    # one zq_cal as dq_slice wires it: half and en on one net, sel_pd 0, the ramp on the pin
    assert ("xzq lo lo lo lo lo lo lo lo lo lo lo lo en en lo clk out inp inp2 vddq vdd 0 zq_cal"
            in cd)
    assert _cells(cd) == {"zq_cal", "bench_clk", "bench_level"}
    assert _cells(hd) == {"zq_cal", "bench_level"}
    assert "v(xzq.vref)" in cd and "v(xzq.xcu.q)=0" in cd and "v(xzq.xcd.qb)={vdd}" in cd
    assert "bench_clk per=2.000000e-09" in cd


def test_parents_include_zq_cal_unless_the_netlist_holds_it(tmp_path):
    from pathlib import Path
    with pytest.raises(SimulationError, match="missing"):
        zq_char.parents(tmp_path, "")
    (tmp_path / "ip/spice").mkdir(parents=True)
    (tmp_path / "ip/spice/zq_cal.sp").write_text("")
    assert zq_char.parents(tmp_path, ".subckt zq_replica a b\n") == [tmp_path / "ip/spice/zq_cal.sp"]
    assert zq_char.parents(tmp_path, ".SUBCKT zq_cal a b\n") == []
    assert zq_char.parents(Path(ROOT), "") == [Path(ROOT) / "ip/spice/zq_cal.sp"]


def test_latch_ic_names_both_comparators_of_each_instance():
    line = zq_char.latch_ic(".ic", ("ra", "rb"))
    assert line.startswith(".ic ")
    for n in ("ra", "rb"):
        for c in ("xcu", "xcd"):
            assert f"v(x{n}.{c}.q)=0 v(x{n}.{c}.qb)={{vdd}}" in line
    with pytest.raises(ValueError):
        zq_char.latch_ic(".options", ("ra",))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(tmp_path / "zq_cmp.dat")


def _ramp_inputs(pwl: str, n_edges: int) -> np.ndarray:
    """Inputs of a PWL text at the comparator deck's clock edges (50 % instants), mV."""
    f = pwl[len("pwl("):-1].split()
    t, v = np.array(f[0::2], float), np.array(f[1::2], float)
    per = 1 / zq_char.F_CLK
    edges = per / 2 + zq_char.TR_SRC / 2 + per * np.arange(n_edges)
    return np.interp(edges, t, v) * 1e3


def test_ramp_fine_window_meets_the_inputs_of_a_uniform_ramp():
    vdd = 0.7
    t0, t1, t2, t3, t_stop = zq_char.ramp_times()
    # a uniform ramp of RAMP_STEP a cycle over the whole span, up and down, with the same holds
    t_u = 2 * zq_char.RAMP_SPAN / zq_char.RAMP_STEP / zq_char.F_CLK
    lo, hi = vdd / 2 - zq_char.RAMP_SPAN, vdd / 2 + zq_char.RAMP_SPAN
    h = zq_char.T_HOLD
    uniform = (f"pwl(0 {lo} {h} {lo} {h + t_u} {hi} {2 * h + t_u} {hi} {2 * h + 2 * t_u} {lo})")
    n_new = int(t_stop * zq_char.F_CLK) - 1
    n_uni = int((3 * h + 2 * t_u) * zq_char.F_CLK) - 1
    a = _ramp_inputs(zq_char.ramp_pwl(vdd), n_new) - vdd / 2 * 1e3
    b = _ramp_inputs(uniform, n_uni) - vdd / 2 * 1e3
    lo_w, hi_w = zq_char.FINE_LO * 1e3, zq_char.FINE_HI * 1e3
    fine_a = np.round(a[(a > lo_w) & (a < hi_w)], 6)
    fine_b = np.round(b[(b > lo_w) & (b < hi_w)], 6)
    assert sorted(fine_a) == sorted(fine_b) and fine_a.size == 40
    # the up ramp up to FINE_HI: the same input at the same edge as the uniform ramp
    n_up = int(np.argmax(b > hi_w))
    assert np.allclose(a[:n_up], b[:n_up], atol=1e-6)
    assert t_stop < 0.7 * (3 * h + 2 * t_u)
    # both ramps reach the span's ends
    assert a.min() == pytest.approx(-4.0, abs=1e-6) and a.max() == pytest.approx(4.0, abs=1e-6)


def test_trip_step_is_the_ramp_step_at_the_trip():
    # fine steps of 0.2 mV around an up trip at -1.0 mV, coarse steps of 1 mV elsewhere
    up = np.concatenate([[-4.0], np.arange(-3.0, 1.0001, 0.2), [2.0, 3.0, 4.0]]) * 1e-3
    dn = up[::-1]
    v = np.concatenate([up, dn[1:]])
    d = (v > -1.05e-3).astype(int)
    tr = zq_char.trip_points(v, d)
    assert tr.step == pytest.approx(0.2e-3, rel=1e-6)
    assert tr.resolution == pytest.approx(0.2e-3, rel=1e-6)
    # a trip in the coarse part (+2.5 mV): its resolution is the coarse step
    d2 = (v > 2.5e-3).astype(int)
    tr2 = zq_char.trip_points(v, d2)
    assert tr2.trip_up == pytest.approx(2.5e-3, abs=1e-9)
    assert tr2.resolution == pytest.approx(1e-3, rel=1e-6)


def test_ramp_segment_not_a_whole_number_of_steps_fails(monkeypatch):
    monkeypatch.setattr(zq_char, "FINE_LO", -2.9e-3)
    with pytest.raises(ValueError, match="whole number"):
        zq_char.ramp_segments(up=False)
    monkeypatch.setattr(zq_char, "FINE_HI", 1.1e-3)
    with pytest.raises(ValueError, match="whole number"):
        zq_char.ramp_segments(up=True)


def test_trip_step_takes_the_coarser_ramp_in_both_orders():
    # up ramp fine around -1 mV, coarse above +1 mV; the down ramp the same inputs in reverse
    up = np.concatenate([np.arange(-4.0, 1.0001, 0.2), [2.0, 3.0, 4.0]]) * 1e-3
    v = np.concatenate([up, up[::-1][1:]])
    top = int(np.argmax(v))
    for th_up, th_dn in ((-1.05e-3, 2.5e-3), (2.5e-3, -1.05e-3)):
        d = np.where(np.arange(v.size) <= top, v > th_up, v > th_dn).astype(int)
        tr = zq_char.trip_points(v, d)
        assert tr.step == pytest.approx(1e-3, rel=1e-6)
        assert tr.trip_up == pytest.approx(th_up, abs=0.51e-3)
        assert tr.trip_down == pytest.approx(th_dn, abs=0.51e-3)


def half_values(r_up, r_down, r_1x=8000.0):
    """The half deck's values: pins at VDD/2; with half off the 1X legs' currents (on zqmid replica
    B's pull-up 1X leg against the pull-down's, which cancel but for 1 %), with half on those plus
    the half legs' of r_up (into the ZQ pin's source) and r_down (out of zqmid's source)."""
    i_up0 = (VDD / 2) / r_1x
    i_dn0 = -0.01 * (VDD / 2) / r_1x
    return {"v_q": VDD, "v_zqh": VDD / 2, "v_zqmidh": VDD / 2, "i_pu_on": i_up0 + (VDD / 2) / r_up,
            "i_pu_off": i_up0, "i_pd_on": i_dn0 - (VDD / 2) / r_down, "i_pd_off": i_dn0}


def test_half_resistances_known_answer_in_both_orders():
    assert zq_char.half_resistances(half_values(16000.0, 15000.0)) == \
        pytest.approx((16000.0, 15000.0), rel=1e-9)
    assert zq_char.half_resistances(half_values(15000.0, 16000.0)) == \
        pytest.approx((15000.0, 16000.0), rel=1e-9)


def test_half_resistances_fail_on_sign_swap_and_missing_value():
    v = half_values(16000.0, 15000.0)
    with pytest.raises(SimulationError, match="pull-up half leg"):      # on and off swapped
        zq_char.half_resistances({**v, "i_pu_on": v["i_pu_off"], "i_pu_off": v["i_pu_on"]})
    with pytest.raises(SimulationError, match="pull-down half leg"):    # a current of the wrong sign
        zq_char.half_resistances({**v, "i_pd_on": -v["i_pd_on"]})
    with pytest.raises(SimulationError, match="i_pd_off"):
        zq_char.half_resistances({k: x for k, x in v.items() if k != "i_pd_off"})
    with pytest.raises(SimulationError, match="V across"):
        zq_char.half_resistances({**v, "v_zqh": VDD})
