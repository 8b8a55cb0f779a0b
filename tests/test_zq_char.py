"""meas.zq_char: the replica's resistance per code and the comparator's trip point, on synthetic
waveforms with known answers; swapped bits, wrong signs, undecided or missing outputs fail."""
import math
import re
import shutil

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


def cmp_waves(levels, th_up, th_dn, per=2e-9, undecided_at=None, t_read=0.3e-9):
    """A clock of period per (rising edges at zq_char.t_edge(k)), an input stepping to levels[k]
    (V against VDD/2) 0.35 ns after each edge k - 1, and an output that takes each edge's decision
    t_read after it, as a comparator with memory: 1 above th_up after a 0, above th_dn after a 1
    (the latches start at 0)."""
    dt = 10e-12
    n = len(levels)
    t = np.arange(0, zq_char.t_edge(n - 1) + 1.2e-9, dt)
    te = np.array([zq_char.t_edge(k) for k in range(n)])
    clk = np.zeros_like(t)
    for e in te:
        clk = np.maximum(clk, VDD * np.clip(((t - e) / 0.01e-9) + 0.5, 0, 1) *
                         (t < e + 0.5 * per))
    vin = np.full_like(t, levels[0])
    for k in range(1, n):
        vin[t >= te[k - 1] + 0.35e-9] = levels[k]
    out = np.zeros_like(t)
    prev = 0
    for k, v in enumerate(levels):
        dk = int(v > (th_up if prev == 0 else th_dn))
        level = VDD * dk
        if undecided_at is not None and k == undecided_at:
            level = VDD / 2
        out[t >= te[k] + t_read] = level
        prev = dk
    return t, clk, vin, out


def ramp(span=4e-3, step=0.2e-3):
    up = np.arange(-span, span + step / 2, step)
    return np.concatenate([up, up[::-1][1:]])


def test_trip_points_known_offset_and_sign():
    levels = ramp()
    t, clk, vin, out = cmp_waves(levels, 1.3e-3, 1.3e-3)
    e, v, d = zq_char.decisions(t, clk, vin, out, VDD)
    assert len(e) == len(levels) and np.allclose(v, levels)
    tr = zq_char.trip_points(v, d)
    assert tr.offset == pytest.approx(1.3e-3, abs=0.1e-3 + 1e-9)     # positive: not a swapped sign
    assert abs(tr.hysteresis) < 1e-9
    assert tr.resolution == pytest.approx(0.2e-3, rel=1e-6)
    # the bracket's edges: up 0 and 1 adjacent on the way up, down 1 and 0 on the way down
    i0, i1, j0, j1 = tr.bracket_edges
    assert v[i1] - v[i0] == pytest.approx(0.2e-3) and i1 == i0 + 1
    assert v[j1] - v[j0] == pytest.approx(0.2e-3) and j0 == j1 + 1


def test_trip_points_hysteresis_in_both_orders():
    levels = ramp()
    tr = zq_char.trip_points(*zq_char.decisions(*cmp_waves(levels, 2.05e-3, -0.95e-3), VDD)[1:])
    assert tr.trip_up == pytest.approx(2.1e-3, abs=1e-9)     # 2.0 decides 0, 2.2 decides 1
    assert tr.trip_down == pytest.approx(-0.9e-3, abs=1e-9)
    assert tr.hysteresis == pytest.approx(3.0e-3, abs=1e-9)
    # the other order: the trip after a 1 above the one after a 0 (the up ramp then toggles
    # between -1 and +2 mV)
    tr2 = zq_char.trip_points(*zq_char.decisions(*cmp_waves(levels, -0.95e-3, 2.05e-3), VDD)[1:])
    assert tr2.trip_up == pytest.approx(-0.9e-3, abs=1e-9)
    assert tr2.trip_down == pytest.approx(2.1e-3, abs=1e-9)
    assert tr2.hysteresis == pytest.approx(-3.0e-3, abs=1e-9)


def test_trip_points_on_a_search_sequence():
    # the deck's search at tt (grid 0.1 mV): the warm edge, the bisection, up, down
    n = [-40, 0, 20, 10, 5, 0, 1, 1]
    d = [0, 0, 1, 1, 1, 0, 1, 1]
    v = np.array(n) * 0.1e-3
    tr = zq_char.trip_points(v, np.array(d))
    assert tr.trip_up == pytest.approx(0.05e-3) and tr.trip_down == pytest.approx(0.05e-3)
    assert tr.resolution == pytest.approx(0.1e-3)
    assert tr.bracket_edges == (1, 6, 5, 7)
    # the same decisions with the inputs of edges 5 and 7 read 20 uV apart: not the same trip
    v2 = v.copy()
    v2[7] += 20e-6
    assert zq_char.trip_points(v2, np.array(d)).trip_down == pytest.approx(0.06e-3)


def test_trip_points_overlap_is_its_resolution():
    # a 1 after a 0 below a 0 after a 0 (a noisy comparator): the span is the resolution
    v = np.array([-4, 0, 1, -1, 2, 3, 3, 2]) * 0.1e-3
    d = np.array([0, 0, 1, 0, 0, 1, 1, 0])
    tr = zq_char.trip_points(v, d)
    assert tr.span_up == pytest.approx(0.1e-3)      # 0 at 0.2 mV, 1 at 0.1 mV, both after a 0
    assert tr.resolution == pytest.approx(0.1e-3)


def test_comparator_failures():
    with pytest.raises(SimulationError, match="up trip is not bracketed"):
        zq_char.trip_points(np.array([-4, -2, 0, 2]) * 1e-3, np.zeros(4, int))
    with pytest.raises(SimulationError, match="down trip is not bracketed"):
        zq_char.trip_points(np.array([-4, -2, 0, 2]) * 1e-3, np.array([0, 0, 0, 1]))
    with pytest.raises(SimulationError, match="undecided"):
        zq_char.decisions(*cmp_waves(ramp(), 0.0, 0.0, undecided_at=20), VDD)
    t, clk, vin, out = cmp_waves(ramp(), 0.0, 0.0)
    with pytest.raises(SimulationError, match="rising edges"):
        zq_char.decisions(t[:150], clk[:150], vin[:150], out[:150], VDD)
    with pytest.raises(ValueError):
        zq_char.trip_points(np.zeros(3), np.zeros(3))
    with pytest.raises(ValueError, match="neither 0 nor 1"):
        zq_char.trip_points(np.zeros(4), np.array([0, 1, 2, 0]))


def test_decisions_read_after_the_edge_not_before():
    # the output takes each decision 0.3 ns after its edge: read at T_READ_CMP it is this edge's,
    # read 0.1 ns after the edge it would still be the previous edge's
    levels = ramp()
    t, clk, vin, out = cmp_waves(levels, 0.05e-3, 0.05e-3)
    _, _, d = zq_char.decisions(t, clk, vin, out, VDD)
    _, _, d_early = zq_char.decisions(t, clk, vin, out, VDD, t_read=0.1e-9)
    assert np.array_equal(d_early[1:], d[:-1]) and not np.array_equal(d_early, d)


def settling(v_s, c, tau, n=6, per=2e-9):
    t = np.array([zq_char.t_edge(k) for k in range(n)])
    return t, v_s + c * np.exp(-t / tau)


def test_vref_settling_known_answer_both_signs():
    t, v = settling(0.35 - 155e-6, 200e-6, 10.4e-9)
    s = zq_char.vref_settling(t, v, v0=0.35)
    assert s.v_settled == pytest.approx(0.35 - 155e-6, abs=1e-12)
    assert s.tau == pytest.approx(10.4e-9, rel=1e-9)
    # started at v_ic, the node is v_s + (c + v_ic - v0) exp(-t / tau): settled from the start
    assert s.v_ic - 0.35 == pytest.approx(-200e-6, rel=1e-9)
    t, v = settling(0.35 + 50e-6, -80e-6, 6.7e-9)
    s = zq_char.vref_settling(t, v, v0=0.35)
    assert s.v_settled == pytest.approx(0.35 + 50e-6, abs=1e-12)
    assert s.v_ic - 0.35 == pytest.approx(80e-6, rel=1e-9)


def test_vref_settling_failures():
    t, v = settling(0.35, 200e-6, 10e-9)
    with pytest.raises(SimulationError, match="one time constant"):
        zq_char.vref_settling(t, 0.35 + 1e-6 * np.array([0, 1, 2, 4, 8, 16.0]), v0=0.35)
    with pytest.raises(SimulationError, match="one time constant"):     # steps that do not shrink
        zq_char.vref_settling(t, 0.35 + 1e-6 * np.array([0, 1, 2, 3, 4, 5.0]), v0=0.35)
    with pytest.raises(SimulationError, match="one time constant"):     # steps that alternate
        zq_char.vref_settling(t, 0.35 + 1e-6 * np.array([0, 1, 0, 1, 0, 1.0]), v0=0.35)
    with pytest.raises(SimulationError, match="evenly spaced"):
        zq_char.vref_settling(t[[0, 1, 2, 3, 5]], v[[0, 1, 2, 3, 5]], v0=0.35)
    with pytest.raises(SimulationError, match="fewer than three"):
        zq_char.vref_settling(t[:2], v[:2], v0=0.35)
    with pytest.raises(SimulationError, match="mV away"):
        zq_char.vref_settling(*settling(0.35, 20e-3, 10e-9), v0=0.35)
    s = zq_char.vref_settling(t, np.full(6, 0.34), v0=0.35)     # a node that does not move
    assert s.v_settled == 0.34 and s.v_ic == 0.35


def test_search_log_reads_the_lines_and_fails_on_garbled_ones():
    text = ("zq_search: edge 0 level -40 decision 0\n Reference value : 1e-9"
            "zq_search: edge 1 level 0 decision 1\n")
    assert zq_char.search_log(text) == [(0, -40, 0), (1, 0, 1)]
    with pytest.raises(SimulationError, match="no search line"):
        zq_char.search_log("nothing\n")
    with pytest.raises(SimulationError, match="out of order"):
        zq_char.search_log("zq_search: edge 1 level 0 decision 0\n")
    with pytest.raises(SimulationError, match="garbled"):
        zq_char.search_log("zq_search: edge 0 level 2 2 2 decision 1\n")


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
    cd = zq_char.comparator_deck(Path("h.sp"), Path("n.sp"), Path("s.sp"), VDD, 0.3497667, par)
    kd = zq_char.kick_deck(Path("h.sp"), Path("n.sp"), Path("s.sp"), VDD, par)
    for deck in (cd, kd):
        # one zq_cal as dq_slice wires it: half and en on one net, sel_pd 0, the input on the pin
        assert ("xzq lo lo lo lo lo lo lo lo lo lo lo lo en en lo clk out inp inp2 vddq vdd 0 zq_cal"
                in deck)
        assert _cells(deck) == {"zq_cal", "bench_clk", "bench_level"}
        assert "v(xzq.vref)" in deck and "v(xzq.xcu.q)=0" in deck and "v(xzq.xcd.qb)={vdd}" in deck
        assert "bench_clk per=2.000000e-09" in deck and "Rin inp_s inp 120" in deck
    assert _cells(hd) == {"zq_cal", "bench_level"}
    # the kick deck holds the input at the window's foot; the comparator deck starts vref at v_ic
    # and searches with its source's PWL
    assert "Vin inp_s 0 0.346" in kd and ".ic v(xzq.vref)" not in kd
    assert ".ic v(xzq.vref)=0.3497667" in cd and "alter @vin[pwl]" in cd
    assert "Vin inp_s 0 pwl(0 0.346 " in cd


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


STANDIN = ROOT / "tests" / "cases" / "zq_cal_standin.sp"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def standin_run(tmp_path, trip, hyst, ikick=4e-6):
    """The kick and comparator decks as characterise writes them, on the stand-in for zq_cal
    (tests/cases/zq_cal_standin.sp; the logic's input inverter replaced by a resistor, the
    stand-in having no transistors), run by ngspice. (settling, vref error, trip, vref's distance
    from its settled level at the bracket edges)."""
    hdr = tmp_path / "header.sp"
    hdr.write_text(".param vdd=0.7 cwire=0.15e-15 rspread=1 cspread=1\n"
                   f".param sti_trip={trip:.9g} sti_hyst={hyst:.9g} sti_ikick={ikick:.9g}\n")
    cells = tmp_path / "cells.sp"
    cells.write_text("* no cells: the stand-in holds zq_cal\n")
    src = ROOT / "bench" / "models" / "sources.sp"

    def no_mos(deck):
        out = re.sub(r"^Nl1_(p|n) .*$", lambda m: f"Rl1_{m.group(1)} outl out 1meg", deck,
                     flags=re.M)
        assert out.count("Rl1_") == 2
        return out
    kd = tmp_path / "zq_kick.sp"
    kd.write_text(no_mos(zq_char.kick_deck(hdr, cells, src, VDD, [STANDIN])))
    ngspice.run(kd, tmp_path / "zq_kick.log")
    settle, err = zq_char.kick_result(tmp_path / "zq_kick.dat", VDD)
    cd = tmp_path / "zq_cmp.sp"
    cd.write_text(no_mos(zq_char.comparator_deck(hdr, cells, src, VDD, settle.v_ic, [STANDIN])))
    text = ngspice.run(cd, tmp_path / "zq_cmp.log")
    trip_r, dev = zq_char.comparator_result(text, tmp_path / "zq_cmp.dat", VDD, settle)
    return settle, err, trip_r, dev


def standin_settled(ikick=4e-6, tau=10e-9, c=10e-12):
    """V against VDD/2: the stand-in's vref at its rising edges once settled (its header)."""
    q = ikick * 51e-12
    return -(q / c) * math.exp(-1.81e-9 / tau) / (1 - math.exp(-2e-9 / tau))


@needs_ngspice
def test_search_on_the_standin_known_trips_in_both_orders(tmp_path):
    v_s = standin_settled()
    # positive and negative hysteresis, and (the third) a trip on a grid input with a hysteresis
    # that straddles it: that input decides 0 after a 0 and 1 after a 1 (the search at ss)
    cases = ((0.3e-3, 0.2e-3), (0.3e-3, -0.2e-3), (-v_s, 20e-6))
    for k, (trip, hyst) in enumerate(cases):
        run = tmp_path / f"h{k}"
        run.mkdir()
        settle, err, tr, dev = standin_run(run, trip, hyst)
        assert settle.v_settled - VDD / 2 == pytest.approx(v_s, abs=1e-6)
        assert settle.tau == pytest.approx(10e-9, rel=0.01)
        assert abs(err) < 1e-7 and dev < 1e-6
        # inp-referred: the stand-in's threshold against vref, plus vref's settled level
        up, down = v_s + trip + hyst / 2, v_s + trip - hyst / 2
        assert abs(tr.trip_up - up) <= 0.05e-3 + 1e-6
        assert abs(tr.trip_down - down) <= 0.05e-3 + 1e-6
        assert tr.hysteresis == pytest.approx(hyst, abs=0.1e-3 + 1e-6)
        assert tr.trip_up > tr.trip_down if hyst > 0 else tr.trip_up < tr.trip_down
        assert tr.resolution == pytest.approx(zq_char.SEARCH_STEP, rel=0.01)
        assert tr.edges <= 16


@needs_ngspice
def test_search_on_the_standin_fails_outside_its_window(tmp_path):
    for k, trip in enumerate((5e-3, -5e-3)):
        run = tmp_path / f"o{k}"
        run.mkdir()
        with pytest.raises(SimulationError, match="outside"):
            standin_run(run, trip, 0.0)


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
