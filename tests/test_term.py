"""The term bench's schedule, deck and crowbar at every termination code (bench/term.py), on
made-up waveforms with known answers: a factor of 2, a turnaround swapped or attributed to the
wrong edge, the worst missed in either order, a wrong sign or a missing vector fails here."""
import math
import re

import numpy as np
import pytest

from bench import term
from meas import ngspice

VD = 0.7
TAU_ON, TAU_OFF = 15e-12, 2e-12      # s, made-up turn-on and turn-off of a block's current
I_PD = 8.75e-3                        # A, the pull-downs' steady current into the far end's ODT


def _wf(cols: dict) -> ngspice.Waveforms:
    cols = dict(cols)
    t = cols.pop("time")
    return ngspice.Waveforms(names=["time"] + list(cols), data=np.column_stack([t] + list(cols.values())))


def _s(x: np.ndarray, tau: float) -> np.ndarray:
    """A step that settles with tau from x = 0."""
    return np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / tau), 0.0)


def _i_pu_ss(code: int) -> float:
    """A made-up steady termination current: VDDQ over 34 ohm plus 1 kohm / code."""
    return VD / (34.0 + 1000.0 / code)


def _pwl_at(src: str, t: float, vdd: float = VD) -> float:
    """Evaluate one of the bench's PWL strings at t."""
    body = src[src.index("(") + 1:src.rindex(")")].split()
    ts = [float(x) for x in body[0::2]]
    vs = [vdd if v == "{vdd}" else float(v) for v in body[1::2]]
    return float(np.interp(t, ts, vs))


def _ip_probes() -> term.Probes:
    return term.switch_probes("\n".join(open(f"ip/spice/{c}.sp").read()
                                        for c in ("tx_driver", "tx_leg_pu", "tx_leg_pd")))


PR = _ip_probes()


def _synthetic(p: term.Plan, peaks: dict, x: str = term.X, swap_en: bool = False) -> dict:
    """Columns of one driver through the plan: each turnaround's crowbar a Gaussian bump of
    peaks[(label, rising)] A on both blocks 60 ps after its edge, where the block it turns off
    is already off (from the edge, 2 ps) and the one it turns on well on (from 10 ps after a
    falling edge, 30 ps after a rising one, 15 ps); the pad steps to its level 10 ps after each
    edge and each step of the far end."""
    t = np.arange(0.0, p.t_stop + 0.5e-12, 1e-12)
    en = np.full_like(t, VD)
    for tr in p.turns:
        ramp = np.clip((t - tr.t_edge) / 20e-12, 0, 1)
        lo_to = (not tr.rising) != swap_en
        en = np.where(t >= tr.t_edge, VD * (1 - ramp) if lo_to else VD * ramp, en)
    # the pad: first order (15 ps) towards each level
    events = [(0.0, 1e-3)]
    for tr in p.turns:
        events += [(tr.t_edge + 10e-12, 0.35 if tr.rising else 0.32),
                   (tr.t_hold + 10e-12, 1e-3 if tr.rising else VD)]
    pad = np.empty_like(t)
    v0, (te0, tgt0) = 1e-3, events[0]
    pad[:] = tgt0
    for k, (te, tgt) in enumerate(events):
        nxt = events[k + 1][0] if k + 1 < len(events) else np.inf
        m = (t >= te) & (t < nxt)
        start = pad[np.nonzero(t < te)[0][-1]] if (t < te).any() else v0
        pad[m] = tgt + (start - tgt) * np.exp(-(t[m] - te) / 15e-12)
    i_pu = np.zeros_like(t)
    i_pd = np.zeros_like(t)
    bump = np.zeros_like(t)
    turns = list(p.turns)
    for k, tr in enumerate(turns):
        if not tr.rising:
            off = turns[k + 1].t_edge
            i_pu += _i_pu_ss(tr.code) * _s(t - tr.t_edge - 10e-12, TAU_ON) * (1 - _s(t - off, TAU_OFF))
        else:
            i_pd += I_PD * _s(t - tr.t_edge - 30e-12, TAU_ON) * (1 - _s(t - tr.t_hold, TAU_OFF))
        bump += peaks[(tr.label, tr.rising)] * np.exp(-((t - tr.t_edge - 60e-12) / 10e-12) ** 2)
    z = np.zeros_like(t)
    c = {"time": t, "v(vdd)": np.full_like(t, VD), f"v(en_{x})": en, f"v(pad_{x})": pad}
    # each block's whole current in its last switch and resistor (the largest leg), written in
    # the vector's own direction (a pull-up switch whose source is on vddq reads ids < 0)
    for probes, cur in ((PR.pu, i_pu + bump), (PR.pd, i_pd + bump), (PR.r_pu, i_pu), (PR.r_pd, i_pd)):
        for q in probes:
            c[q.vector] = cur / q.sign if q is probes[-1] else z
    return c


def _plan(codes=(1, 8)):
    return term.plan([("zq", 33)] + [(f"c{c}", c) for c in codes])


def _peaks(p, values):
    return {(tr.label, tr.rising): v for tr, v in zip(p.turns, values)}


def test_plan_runs_every_code_both_ways_in_order():
    p = term.plan(term.entries(42))
    labels = [(tr.label, tr.code, tr.rising) for tr in p.turns]
    want = [("zq", 42)] + [(f"c{c}", c) for c in (1, 2, 4, 8, 16, 32, 63)]
    assert labels == [(lb, c, r) for lb, c in want for r in (False, True)]
    for a, b in zip(p.turns[:-1], p.turns[1:]):
        assert b.t_start - a.t_hold == pytest.approx(term.T_QUIET - term.T_PRE)   # no overlap
        assert a.t_edge < a.t_hold < b.t_start
    assert p.turns[0].t_edge == pytest.approx(term.T_TURN)
    assert p.turns[0].t_hold - p.turns[0].t_edge == pytest.approx(term.T_HOLD_ZQ)
    assert p.turns[2].t_hold - p.turns[2].t_edge == pytest.approx(term.T_HOLD)
    assert p.t_stop == pytest.approx(p.turns[-1].t_hold)
    with pytest.raises(ValueError):
        term.plan([("c64", 64)])
    with pytest.raises(ValueError):
        term.plan([])


def test_sources_step_the_code_and_far_end_between_turnarounds():
    p = term.plan(term.entries(33))
    src = term.sources(p)
    for tr in p.turns:
        before, after = tr.t_edge - 1e-12, tr.t_edge + 25e-12
        # tx_en: high before a falling edge and low after it; the other way at a rising one
        assert _pwl_at(src["en"], before) == pytest.approx(0 if tr.rising else VD)
        assert _pwl_at(src["en"], after) == pytest.approx(VD if tr.rising else 0)
        # the far end drives a 0 (drv high) through a falling turnaround, terminates through a
        # rising one, and holds over the whole window
        for when in (tr.t_start, tr.t_edge, tr.t_hold):
            assert _pwl_at(src["drv"], when) == pytest.approx(0 if tr.rising else VD)
        # the termination code is the entry's own over both of its turnarounds
        for when in (tr.t_start, tr.t_hold):
            code = sum(int(round(_pwl_at(src[f"tp{k}"], when) / VD)) << k for k in range(6))
            assert code == tr.code
    # the code steps only while tx_en is high (after a rising turnaround's hold)
    for k in range(6):
        body = src[f"tp{k}"][4:-1].split()
        for tt in [float(x) for x in body[2::2]]:
            assert _pwl_at(src["en"], tt) == pytest.approx(VD) and _pwl_at(src["en"], tt + 20e-12) == pytest.approx(VD)


def test_measure_known_peaks_per_code_and_turnaround():
    p = _plan()
    vals = [150e-6, 40e-6, 7e-6, 220e-6, 90e-6, 310e-6]     # zq fall, zq rise, c1 ..., c8 rise
    r = term.measure(_wf(_synthetic(p, _peaks(p, vals))), VD, p, PR)
    got = {(q.turn.label, q.turn.rising): q.crowbar_ua for q in r.peaks}
    for (key, v) in _peaks(p, vals).items():
        assert got[key] == pytest.approx(v * 1e6, rel=1e-3), key       # uA, not mA or twice
    assert r.crowbar_all_codes_ua == pytest.approx(310.0, rel=1e-3)
    assert r.crowbar_worst_code == 8 and r.worst.turn.rising
    # the ZQ code's figures as the bench printed them before: mA, each turnaround its own
    assert r.crowbar_wr_ma == pytest.approx(0.150, rel=1e-3)
    assert r.crowbar_rw_ma == pytest.approx(0.040, rel=1e-3)
    assert r.crowbar_peak_ma == pytest.approx(0.150, rel=1e-3)
    assert r.guard_pu_ma == pytest.approx(_i_pu_ss(33) * 1e3, rel=1e-3)
    assert r.guard_pd_ma == pytest.approx(I_PD * 1e3, rel=1e-3)
    # the pad reaches 0.32 V 10 ps after the crossing with tau = 15 ps: within 5 % after
    # 15 ps x ln((0.32 - 0.001) / (0.05 x 0.32)); read to write from 0.7 V to 0.35 V
    assert r.settle_ns == pytest.approx(15e-3 * math.log(0.319 / 0.016), abs=0.0015)
    assert r.settle_rw_ns == pytest.approx(15e-3 * math.log(0.35 / 0.0175), abs=0.0015)
    assert r.pad_final_mv == pytest.approx(320.0, abs=0.1)
    assert r.pad_final_rw_mv == pytest.approx(350.0, abs=0.1)
    assert r.crowbar_steps_ua < 1e-3
    figs = dict(r.figures())
    assert figs["crowbar_c8_rise_ua"] == pytest.approx(310.0, rel=1e-3)
    assert figs["crowbar_c1_fall_ua"] == pytest.approx(7.0, rel=1e-3)
    lines = term.report(r, 33, 33, 33)
    assert "crowbar_all_codes_ua = 310" in "\n".join(lines)
    assert any("worst crowbar" in ln and "code 8" in ln and "rising" in ln for ln in lines)


def test_measure_picks_the_worst_in_either_order():
    p = _plan()
    up = [1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 60e-6]          # worst last: c8 rising
    down = [60e-6, 5e-6, 4e-6, 3e-6, 2e-6, 1e-6]        # worst first: the ZQ code falling
    r = term.measure(_wf(_synthetic(p, _peaks(p, up))), VD, p, PR)
    assert r.crowbar_all_codes_ua == pytest.approx(60.0, rel=1e-3)
    assert (r.crowbar_worst_code, r.worst.turn.label, r.worst.turn.rising) == (8, "c8", True)
    r = term.measure(_wf(_synthetic(p, _peaks(p, down))), VD, p, PR)
    assert r.crowbar_all_codes_ua == pytest.approx(60.0, rel=1e-3)
    assert (r.crowbar_worst_code, r.worst.turn.label, r.worst.turn.rising) == (33, "zq", False)
    # one code's two turnarounds swapped in value: the worst follows the edge
    mid = [1e-6, 2e-6, 80e-6, 3e-6, 4e-6, 5e-6]
    r = term.measure(_wf(_synthetic(p, _peaks(p, mid))), VD, p, PR)
    assert (r.crowbar_worst_code, r.worst.turn.rising) == (1, False)
    mid = [1e-6, 2e-6, 3e-6, 80e-6, 4e-6, 5e-6]
    r = term.measure(_wf(_synthetic(p, _peaks(p, mid))), VD, p, PR)
    assert (r.crowbar_worst_code, r.worst.turn.rising) == (1, True)


def test_the_smaller_block_current_is_the_crowbar():
    """A block current twice the other: the crowbar is the smaller, not the larger or the sum."""
    p = _plan(codes=(1,))
    c = _synthetic(p, _peaks(p, [0, 0, 0, 0]))
    t = c["time"]
    tr = p.turns[2]                                    # code 1, tx_en falling
    extra = np.exp(-((t - tr.t_edge - 60e-12) / 10e-12) ** 2)
    up, dn = PR.pu[-1], PR.pd[-1]
    c[up.vector] = c[up.vector] + 2 * 50e-6 * extra / up.sign
    c[dn.vector] = c[dn.vector] + 50e-6 * extra / dn.sign
    r = term.measure(_wf(c), VD, p, PR)
    q = [q for q in r.peaks if q.turn is tr][0]
    assert q.crowbar_ua == pytest.approx(50.0, rel=1e-2)


def test_measure_fails_on_a_swapped_turnaround_a_sign_a_gap_or_a_missing_vector():
    p = _plan()
    vals = [1e-6] * 6
    with pytest.raises(term.BenchError, match="schedule"):
        term.measure(_wf(_synthetic(p, _peaks(p, vals), swap_en=True)), VD, p, PR)
    c = _synthetic(p, _peaks(p, vals))
    c2 = dict(c)
    c2[PR.pu[-1].vector] = -c[PR.pu[-1].vector]
    with pytest.raises(term.BenchError, match="sign"):
        term.measure(_wf(c2), VD, p, PR)
    c2 = dict(c)
    c2[PR.pd[-1].vector] = -c[PR.pd[-1].vector]
    with pytest.raises(term.BenchError, match="sign"):
        term.measure(_wf(c2), VD, p, PR)
    # the pad still moving before an edge: the state before that turnaround is not steady
    c2 = dict(c)
    tr = p.turns[3]
    c2[f"v(pad_{term.X})"] = c[f"v(pad_{term.X})"] + np.where(
        (c["time"] > tr.t_start) & (c["time"] < tr.t_edge), 5e-3, 0.0)
    with pytest.raises(term.BenchError, match="steady"):
        term.measure(_wf(c2), VD, p, PR)
    # a run that stopped short, and a vector that is not there
    short = {k: v[: len(v) // 2] for k, v in c.items()}
    with pytest.raises(term.BenchError, match="stopped"):
        term.measure(_wf(short), VD, p, PR)
    for name in (f"v(pad_{term.X})", PR.pd[3].vector, PR.r_pu[0].vector):
        c2 = dict(c)
        c2.pop(name)
        with pytest.raises(ngspice.SimulationError, match="no vector"):
            term.measure(_wf(c2), VD, p, PR)


def test_driver_ports_and_their_nets():
    text = open("ip/spice/tx_driver.sp").read()
    ports = term.driver_ports(text)
    assert ports[:2] == ["din", "tx_en"] and ports[-4:] == ["pad", "vddq", "vdd", "vss"]
    nets = term.port_nets(ports)
    assert nets["tpu3"] == "tp3" and nets["vss"] == "0" and nets["din"] == "lo"
    new = ("din tx_en " + " ".join(f"pu{k}" for k in range(6)) + " " + " ".join(f"pd{k}" for k in range(6))
           + " " + " ".join(f"tpu{k}" for k in range(6)) + " sr0 sr1 pad vddq vdd vss").split()
    got = term.driver_ports(".subckt tx_driver " + " ".join(new[:10]) + "\n+ " + " ".join(new[10:])
                            + " params: ntrunk=40\n.ends\n")
    assert got == new
    assert term.port_nets(got)["sr1"] == "sr1"
    with pytest.raises(term.BenchError, match="does not know"):
        term.port_nets(new + ["mode"])
    with pytest.raises(term.BenchError, match="no port tx_en"):
        term.port_nets([q for q in new if q != "tx_en"])
    with pytest.raises(term.BenchError, match="no .subckt tx_driver"):
        term.driver_ports(".subckt tx_leg_pu a b\n.ends\n")


def test_deck_wires_the_driver_in_its_port_order(tmp_path):
    new = ("din tx_en " + " ".join(f"pu{k}" for k in range(6)) + " " + " ".join(f"pd{k}" for k in range(6))
           + " " + " ".join(f"tpu{k}" for k in range(6)) + " sr0 sr1 pad vddq vdd vss").split()
    p = term.plan(term.entries(33))
    d = term.deck(tmp_path / "h.sp", tmp_path / "n.sp", [], tmp_path / "s.sp", tmp_path / "d.sp",
                  new, PR, 33, 41, p, "out.dat")
    joined = re.sub(r"\n\+", " ", d)                   # continuation lines joined
    inst = [ln for ln in joined.splitlines() if ln.startswith(f"{term.X} ")]
    assert len(inst) == 1
    assert inst[0].split()[1:-1] == [term.port_nets(new)[q] for q in new]
    assert inst[0].split()[-1] == "tx_driver"
    assert "xsr0 sr0 0 bench_level level={vdd}" in d and "xsr1 sr1 0 bench_level level={vdd}" in d
    # pd code 41 = 0b101001, pu 33 = 0b100001
    assert "xpd0 pd0 0 bench_level level={1*vdd}" in d and "xpd3 pd3 0 bench_level level={1*vdd}" in d
    assert "xpd1 pd1 0 bench_level level={0*vdd}" in d and "xpu3 pu3 0 bench_level level={0*vdd}" in d
    assert re.search(rf"^xfar pad_{term.X} fdata drv vddq 0 pod_end ron=34 rtt=40$", d, re.M)
    assert f"tran 1p {p.t_stop:.5e}" in d
    # every continuation line of the long PWLs stays short and the deck names no vector twice
    assert all(len(ln) <= 110 for ln in d.splitlines() if not ln.startswith(("save", "wrdata", ".include")))
    assert len(set(term.saves(PR))) == len(term.saves(PR))
    assert f"save {' '.join(term.saves(PR))}" in d


MINI = """
.subckt tx_driver din tx_en pad vddq vdd vss
xpu0 g pad vddq vss tx_leg_pu
xpu1 g pad vddq vss tx_leg_pu
xpd0 g pad vss tx_leg_pd
xsu g vddq vddq vss tx_leg_pu
xsd g vss vss tx_leg_pd
Nx a b vss vss nmos_lvt nfin=2
.ends tx_driver
.subckt tx_leg_pu g pad vddq vss
Nsp sw g vddq vddq pmos_lvt nfin=24
Nsn vddq g sw vss nmos_lvt nfin=6
R1 sw pad 1k
.ends tx_leg_pu
.subckt tx_leg_pd g pad vss
Npre a g vss vss nmos_lvt nfin=2
Nsn sw g vss vss nmos_lvt nfin=18
R1 pad sw 1k
.ends tx_leg_pd
"""


def test_switch_probes_read_the_netlist_in_its_own_directions():
    pr = term.switch_probes(MINI, "xt")
    # a source on vddq reads -ids from VDDQ, a drain on vddq +ids; the pre-driver's device on vss
    # is no switch (no pad resistor on its node); the dummies xsu and xsd, their pads on their
    # own rails, carry nothing through the pad and are left out
    assert pr.pu == (term.Probe("@n.xt.xpu0.nsp[ids]", -1.0), term.Probe("@n.xt.xpu0.nsn[ids]", 1.0),
                     term.Probe("@n.xt.xpu1.nsp[ids]", -1.0), term.Probe("@n.xt.xpu1.nsn[ids]", 1.0))
    assert pr.pd == (term.Probe("@n.xt.xpd0.nsn[ids]", 1.0),)
    # R1 sw pad reads + into the pad; R1 pad sw reads + from the pad
    assert pr.r_pu == (term.Probe("@r.xt.xpu0.r1[i]", 1.0), term.Probe("@r.xt.xpu1.r1[i]", 1.0))
    assert pr.r_pd == (term.Probe("@r.xt.xpd0.r1[i]", 1.0),)
    # a leg whose pad goes elsewhere, a device on vddq the bench cannot place, no pull-down leg,
    # or a missing cell fails
    with pytest.raises(term.BenchError, match="not to the driver's own pad"):
        term.switch_probes(MINI.replace("xpu1 g pad vddq", "xpu1 g padx vddq"))
    with pytest.raises(term.BenchError, match="not to the driver's own pad"):
        term.switch_probes(MINI.replace("xsd g vss vss", "xsd g vddq vss"))
    with pytest.raises(term.BenchError, match="not to the driver's own vddq"):
        term.switch_probes(MINI.replace("xpu1 g pad vddq", "xpu1 g pad vdd"))
    with pytest.raises(term.BenchError, match="joins vddq"):
        term.switch_probes(MINI.replace("R1 sw pad 1k\n.ends tx_leg_pu", "R1 sw pad 1k\nNk k g vddq vddq pmos_lvt nfin=1\n.ends tx_leg_pu"))
    with pytest.raises(term.BenchError, match="no tx_leg_pu or no tx_leg_pd"):
        term.switch_probes(MINI.replace("xpd0 g pad vss tx_leg_pd", ""))
    with pytest.raises(term.BenchError, match="definitions of tx_leg_pd"):
        term.switch_probes(MINI.split(".subckt tx_leg_pd")[0])


def test_switch_probes_of_the_ip_cover_every_leg():
    insts = {q.vector.split(".")[2] for q in PR.pu + PR.pd}
    assert insts == {f"xpu{k}" for k in range(6)} | {f"xpd{k}" for k in range(6)}   # no dummy
    for k in range(6):
        assert any(q.vector.startswith(f"@r.{term.X}.xpu{k}.") for q in PR.r_pu)
        assert any(q.vector.startswith(f"@r.{term.X}.xpd{k}.") for q in PR.r_pd)
    assert all(q.sign in (1.0, -1.0) for q in PR.pu + PR.pd + PR.r_pu + PR.r_pd)


def test_the_ip_driver_has_the_slew_code_and_the_bench_ties_it_to_3():
    ports = term.driver_ports(open("ip/spice/tx_driver.sp").read())
    assert ports.index("sr0") == ports.index("tpu5") + 1 and ports.index("sr1") == ports.index("sr0") + 1
    nets = term.port_nets(ports)
    assert nets["sr0"] == "sr0" and nets["sr1"] == "sr1"
