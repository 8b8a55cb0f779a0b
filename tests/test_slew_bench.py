"""The slew bench's measures on synthetic waveforms with known answers (a factor of 2, a swapped
rising and falling edge or sign caught), the worst picked in both orders, its decks' wiring, and
garbled or missing input failing clearly."""
import re
from pathlib import Path

import numpy as np
import pytest

from bench import slew
from meas import ngspice
from meas.blocks.common import CharacterisationError, Corner
from model import params as model_params
from model import prbs
from model import timing as lane
from model.lane_model import QUIET, LaneModel, write_eye_quiet

ROOT = Path(__file__).resolve().parents[1]
UI = lane.UI
DT = 1e-12


# ---------------------------------------------------------------------------------------------
# synthetic pad waveforms

def pad_wave(bits, t_first, t_end, delay, ramp, v_hi=0.7, v_lo=0.35, isolated_ramp=None):
    """A pad that moves linearly from one level to the other over ramp[bit] (0 to 100 %) starting
    delay after each boundary where the bits change; an edge after a single bit uses isolated_ramp
    (when given) instead, so that a measure that takes it in is caught."""
    t = np.arange(0.0, t_end, DT)
    v = np.full(t.size, v_hi if bits[0] else v_lo)
    level = v[0]
    for i in range(1, len(bits)):
        if bits[i] == bits[i - 1]:
            continue
        target = v_hi if bits[i] else v_lo
        r = ramp[bits[i]]
        if isolated_ramp is not None and (i < 2 or bits[i - 2] != bits[i - 1]):
            r = isolated_ramp
        t0 = t_first + i * UI + delay
        m = t >= t0
        frac = np.clip((t[m] - t0) / r, 0.0, 1.0)
        v[m] = level + (target - level) * frac
        level = target
    return t, v


BITS = [1] + prbs.prbs7(40, 0x7F)    # runs of up to seven ones and six zeros


def expected_edges(bits):
    r = sum(1 for i in range(2, len(bits)) if bits[i - 2] == bits[i - 1] == 0 and bits[i] == 1)
    f = sum(1 for i in range(2, len(bits)) if bits[i - 2] == bits[i - 1] == 1 and bits[i] == 0)
    return r, f


def test_transition_times_known_answer_rising_and_falling_apart():
    # 0-100 % ramps of 30 ps (rising) and 50 ps (falling): 20-80 % times of 18 and 30 ps
    t, v = pad_wave(BITS, 1e-9, 1e-9 + (len(BITS) + 4) * UI, 100e-12, {1: 30e-12, 0: 50e-12},
                    isolated_ramp=80e-12)
    tr = slew.transition_times(t, v, 1e-9, UI, BITS, 0.525)
    assert tr.rise_ps == pytest.approx(18.0, abs=0.05)
    assert tr.fall_ps == pytest.approx(30.0, abs=0.05)
    assert (tr.rise_edges, tr.fall_edges) == expected_edges(BITS)
    assert tr.v_hi == pytest.approx(0.7) and tr.v_lo == pytest.approx(0.35)
    # the other way round: the measure follows the edges, not their order
    t, v = pad_wave(BITS, 1e-9, 1e-9 + (len(BITS) + 4) * UI, 100e-12, {1: 50e-12, 0: 30e-12})
    tr = slew.transition_times(t, v, 1e-9, UI, BITS, 0.525)
    assert (tr.rise_ps, tr.fall_ps) == (pytest.approx(30.0, abs=0.05), pytest.approx(18.0, abs=0.05))


def test_transition_times_fail_on_garbled_or_short_input():
    t, v = pad_wave(BITS, 1e-9, 1e-9 + (len(BITS) + 4) * UI, 100e-12, {1: 30e-12, 0: 50e-12})
    with pytest.raises(slew.BenchError, match="not finite"):
        slew.transition_times(t, np.where(t > 2e-9, np.nan, v), 1e-9, UI, BITS, 0.525)
    with pytest.raises(slew.BenchError, match="run of three"):
        slew.transition_times(t, v, 1e-9, UI, [1, 0, 1, 0, 1, 0], 0.525)
    with pytest.raises(slew.BenchError, match="crossing"):       # a pad that never moves
        slew.transition_times(t, np.full(t.size, 0.7), 1e-9, UI, BITS, 0.525)
    with pytest.raises(slew.BenchError):
        slew.transition_times(t[:-1], v, 1e-9, UI, BITS, 0.525)


def test_monotonic_needs_both_edges_growing_at_every_step():
    rise = {3: 17.0, 2: 22.0, 1: 28.0, 0: 35.0}
    fall = {3: 15.0, 2: 20.0, 1: 26.0, 0: 33.0}
    assert slew.monotonic(rise, fall) == 1
    assert slew.monotonic(rise, {**fall, 1: 19.0}) == 0      # falling edges out of order
    assert slew.monotonic({**rise, 0: 27.0}, fall) == 0      # rising edges out of order
    assert slew.monotonic(fall, rise) == 1
    # the order 3 -> 0 is the one judged: the reversed record is not monotonic
    assert slew.monotonic({s: rise[3 - s] for s in rise}, fall) == 0
    with pytest.raises(slew.BenchError, match="setting"):
        slew.monotonic({3: 17.0, 2: 22.0, 1: 28.0}, fall)
    with pytest.raises(slew.BenchError, match="positive"):
        slew.monotonic({**rise, 2: float("nan")}, fall)


def test_edge_ratio_is_slowest_over_fastest_mean_of_both_edges():
    rise = {3: 10.0, 2: 15.0, 1: 20.0, 0: 30.0}
    fall = {3: 20.0, 2: 25.0, 1: 30.0, 0: 40.0}
    assert slew.edge_ratio(rise, fall) == pytest.approx(70.0 / 30.0)
    assert slew.edge_ratio(fall, rise) == pytest.approx(70.0 / 30.0)
    with pytest.raises(slew.BenchError):
        slew.edge_ratio({3: 10.0}, fall)


def test_impedance_error_picks_the_worst_in_either_order():
    z = {"z_pu_ohm_s3": 42.0, "z_pd_ohm_s0": 37.0, "z_pu_ohm_s0": 40.5}
    assert slew.impedance_error_pct(z) == (pytest.approx(7.5), "z_pd_ohm_s0")
    z2 = dict(reversed(list(z.items())))
    assert slew.impedance_error_pct(z2) == (pytest.approx(7.5), "z_pd_ohm_s0")
    z3 = {"a": 37.0, "b": 44.0}           # above 40 beats below it when further away
    assert slew.impedance_error_pct(z3) == (pytest.approx(10.0), "b")
    assert slew.impedance_error_pct(dict(reversed(list(z3.items())))) == (pytest.approx(10.0), "b")
    with pytest.raises(slew.BenchError, match="resistance"):
        slew.impedance_error_pct({"a": -40.0})
    with pytest.raises(slew.BenchError):
        slew.impedance_error_pct({})


def test_impedances_from_the_log_with_their_signs():
    lines = ["v_q = 7.000000e-01"]
    for s in slew.SETTINGS:
        # pull-up pushes 8.75 mA into the pad's source (positive), the pull-down draws it (negative)
        lines += [f"i_u{s} = {0.35 / (40 + s):.6e}", f"v_u{s} = 3.500000e-01",
                  f"i_d{s} = {-0.35 / (41 + s):.6e}", f"v_d{s} = 3.500000e-01"]
    z = slew.impedances("\n".join(lines))
    for s in slew.SETTINGS:
        assert z[f"z_pu_ohm_s{s}"] == pytest.approx(40 + s, rel=1e-5)
        assert z[f"z_pd_ohm_s{s}"] == pytest.approx(41 + s, rel=1e-5)
    with pytest.raises(ngspice.SimulationError, match="i_d0"):
        slew.impedances("\n".join(x for x in lines if not x.startswith("i_d0")))
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        slew.impedances("\n".join(x if not x.startswith("v_q") else "v_q = abc" for x in lines))
    # a sign the wrong way round gives a negative resistance, which the judgement refuses
    flipped = "\n".join(x.replace("i_d3 = -", "i_d3 = ") for x in lines)
    with pytest.raises(slew.BenchError, match="resistance"):
        slew.impedance_error_pct(slew.impedances(flipped))


def test_ssn_droop_and_its_reduction_known_answer_and_sign():
    t = np.arange(0.0, 10e-9, DT)
    v = np.full(t.size, 0.7)
    v[(t > 3e-9) & (t < 3.2e-9)] = 0.6           # a 100 mV dip at 3 ns
    v[(t > 0.1e-9) & (t < 0.2e-9)] = 0.5         # before the window: not counted
    d, ref, at = slew.ssn_droop(t, v, 1e-9, 0.4e-9, 9e-9)
    assert d == pytest.approx(0.1) and ref == pytest.approx(0.7)
    assert 3e-9 < at < 3.2e-9
    assert slew.ssn_reduction_pct(0.1, 0.06) == pytest.approx(40.0)
    assert slew.ssn_reduction_pct(0.06, 0.1) == pytest.approx(-66.6667, rel=1e-4)
    with pytest.raises(slew.BenchError, match="no droop"):
        slew.ssn_reduction_pct(0.0, 0.05)
    with pytest.raises(slew.BenchError):
        slew.ssn_droop(t, v, 12e-9, 0.4e-9, 13e-9)   # windows outside the record
    with pytest.raises(slew.BenchError):
        slew.ssn_droop(t, np.where(t > 5e-9, np.inf, v), 1e-9, 0.4e-9, 9e-9)


def test_dead_times_known_answer_and_a_lost_bit():
    # dout: 0 -> 1 at 1.0 ns, 1 -> 0 at 1.5 ns, 0 -> 1 at 2.0 ns
    t = np.arange(0.0, 3.5e-9, DT)
    dout = np.where((t > 1.0e-9) & (t < 1.5e-9) | (t > 2.0e-9), 0.7, 0.0)
    # pull-down conducts until 10 ps after each rising dout edge; the pull-up from 40 ps after it
    # until 5 ps after the falling edge; the pull-down again from 30 ps after the falling edge
    pu_on = ((t > 1.04e-9) & (t < 1.505e-9)) | (t > 2.04e-9)
    pd_on = (t < 1.01e-9) | ((t > 1.53e-9) & (t < 2.01e-9))
    d = slew.dead_times(t, dout, np.where(pu_on, 0.1, -0.1), np.where(pd_on, 0.1, -0.1), 0.7,
                        0.5e-9, 3.0e-9, 2, 1)
    assert d.dead_rise_ps == pytest.approx(30.0, abs=1.5)
    assert d.dead_fall_ps == pytest.approx(25.0, abs=1.5)
    assert d.overlap_ps == pytest.approx(0.0, abs=1e-9) and d.edges == 3
    # the second pull-up turning on 12 ps before the pull-down is off: overlap, no dead time there
    pu_early = ((t > 1.04e-9) & (t < 1.505e-9)) | (t > 1.998e-9)
    d2 = slew.dead_times(t, dout, np.where(pu_early, 0.1, -0.1), np.where(pd_on, 0.1, -0.1), 0.7,
                         0.5e-9, 3.0e-9, 2, 1)
    assert d2.overlap_ps == pytest.approx(12.0, abs=1.5)
    assert d2.dead_rise_ps == pytest.approx(0.0, abs=1.5) and d2.dead_fall_ps == pytest.approx(25.0, abs=1.5)
    with pytest.raises(slew.BenchError, match="lost"):
        slew.dead_times(t, dout, pu_on - 0.5, pd_on - 0.5, 0.7, 0.5e-9, 3.0e-9, 3, 1)


def _pulse(text, t):
    """Values of an ngspice pulse(v1 v2 td tr tf pw per) source at times t (an evaluator of the
    source the deck writes, for the test)."""
    m = re.search(r"pulse\(([^)]*)\)", text)
    f = m.group(1).split()
    lv = {"0": 0.0, "{vdd}": 0.7}
    v1, v2 = lv[f[0]], lv[f[1]]
    td, tr, tf, pw, per = (float(x) for x in f[2:])
    x = np.where(t < td, -1.0, (t - td) % per)
    out = np.full(t.size, v1)
    up = (x >= 0) & (x < tr)
    out[up] = v1 + (v2 - v1) * x[up] / tr
    out[(x >= tr) & (x < tr + pw)] = v2
    dn = (x >= tr + pw) & (x < tr + pw + tf)
    out[dn] = v2 + (v1 - v2) * (x[dn] - tr - pw) / tf
    return out


@pytest.mark.parametrize("t_rise", [0.54e-9, 0.665e-9, 0.79e-9, 0.915e-9])
def test_running_clock_runs_since_before_zero(t_rise):
    per, tr = 500e-12, 20e-12
    src, res = slew.running_clock("ck", t_rise, per, tr)
    assert res == "Rck ck_s ck 100"
    t = np.arange(0.0, 3e-9, 0.25e-12)
    v = _pulse(src, t)
    # the endless clock: high from tr after each rising edge's start for per/2 - tr
    x = (t - t_rise) % per
    want = np.where(x < tr, 0.7 * x / tr, np.where(x < per / 2, 0.7,
                    np.where(x < per / 2 + tr, 0.7 * (1 - (x - per / 2) / tr), 0.0)))
    assert np.max(np.abs(v - want)) < 1e-6
    with pytest.raises(ValueError, match="inside"):
        slew.running_clock("ck", -5e-12, per, tr)          # t = 0 inside a rising edge
    with pytest.raises(ValueError, match="inside"):
        slew.running_clock("ck", 245e-12, per, tr)         # inside a falling edge


def test_slew_bits_lsb_first_and_range():
    assert [slew.sr_bits(s) for s in (3, 2, 1, 0)] == [[1, 1], [0, 1], [1, 0], [0, 0]]
    for bad in (4, -1, 1.0):
        with pytest.raises(ValueError):
            slew.sr_bits(bad)


# ---------------------------------------------------------------------------------------------
# decks

CELLS = """
.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss
.ends tx_mux4
.subckt tx_driver din tx_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 sr0 sr1 pad vddq vdd vss params: ntrunk=40
.ends tx_driver
"""


def _corner(tmp_path, cells=CELLS):
    net = tmp_path / "cells.spice"
    net.write_text(cells)
    return Corner(name="tt", vdd=0.7, header=tmp_path / "header.spice", netlist=net,
                  run_dir=tmp_path, root=ROOT)


def test_burst_deck_wires_the_slew_code_and_the_lane_stream(tmp_path):
    c = _corner(tmp_path)
    d = slew.deck_burst(c, 33, 34, 2)
    m = re.search(r"^xdrv (.*) tx_driver$", d, re.M).group(1).split()
    assert m == (["dout", "tx_en"] + [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)]
                 + [f"pu{k}" for k in range(6)] + ["sr0", "sr1", "pad", "vddq", "vdd", "0"])
    # setting 2 = sr1 sr0 = 10
    assert "xl_sr0 sr0 0 bench_level level={vdd*0}" in d
    assert "xl_sr1 sr1 0 bench_level level={vdd*1}" in d
    assert "xl_pu0 pu0 0 bench_level level={vdd*1}" in d and "xl_pd1 pd1 0 bench_level level={vdd*1}" in d
    assert ".options klu" in d and f"tran 1.000e-12 {slew.T_STOP_BURST:.6e} 0 2.000e-12 uic" in d
    assert "wrdata burst_s2.dat" in d
    # the enabled legs' gates, and none of the others (33 = 100001b, 34 = 100010b)
    assert "xdrv.gpb0" in d and "xdrv.gpb5" in d and "xdrv.gpb1" not in d
    assert "xdrv.on1" in d and "xdrv.on5" in d and "xdrv.on0" not in d
    # the serialiser sources carry the lane's write stream
    out = []
    for n in range(len(slew.BURST) // 4):
        for k in range(4):
            f = re.search(rf"^Vd{k} d{k}_s 0 pwl\(([^)]*)\)", d, re.M).group(1).split()
            x = np.array([float(v) for v in f])
            start = lane.T_CK0 + n * lane.T_CK + k * UI
            out.append(int(np.interp(start + UI / 2, x[0::2], x[1::2]) > 0.35))
    assert out == slew.BURST == lane.PREAMBLE + prbs.prbs7(127, lane.SEED_WRITE) + [1]


def test_burst_deck_fails_on_a_driver_without_the_slew_code(tmp_path):
    c = _corner(tmp_path, CELLS.replace(" sr0 sr1", ""))
    with pytest.raises(CharacterisationError, match="sr0"):
        slew.deck_burst(c, 33, 34, 3)
    with pytest.raises(CharacterisationError):
        slew.impedance_deck(c, 33, 34)


def test_impedance_deck_has_both_blocks_at_every_setting(tmp_path):
    d = slew.impedance_deck(_corner(tmp_path), 33, 34)
    for s in slew.SETTINGS:
        b0, b1 = s & 1, s >> 1
        assert f"xl_s{s}_0 s{s}_0 0 bench_level level={{vdd*{b0}}}" in d
        assert f"xl_s{s}_1 s{s}_1 0 bench_level level={{vdd*{b1}}}" in d
        for kind, din in (("u", "hi"), ("d", "lo")):
            line = re.search(rf"^x{kind}{s} (.*) tx_driver$", d, re.M).group(1).split()
            assert line[:2] == [din, "hi"] and line[20:25] == [f"s{s}_0", f"s{s}_1", f"pad_{kind}{s}",
                                                               "vddq", "vdd"]
            assert f"V{kind}{s} pad_{kind}{s} 0 {{vdd/2}}" in d
            assert f"meas tran i_{kind}{s} find i(v{kind}{s})" in d


def test_ssn_deck_shares_one_package_path_and_feeds_the_predrivers_from_vddq(tmp_path):
    d = slew.ssn_deck(_corner(tmp_path), 33, 34, 0)
    assert "Rpkg_q vddq_brd pkg_q 0.05" in d and "Lpkg_q pkg_q vddq_die 5e-10" in d
    assert "Vvddq_brd vddq_brd 0 {vdd}" in d and "Vvdd vdd vss_die {vdd}" in d
    # the core side rides on the slices' VSS: codes, clocks and data from it
    assert "xl_pu0 pu0 vss_die bench_level level={vdd*1}" in d and "xtxen tx_en vss_die" in d
    assert re.search(r"^Vs0_ck0 s0_ck0_s vss_die pulse\(", d, re.M)
    assert re.search(r"^Vs3_d2 s3_d2_s vss_die pwl\(", d, re.M)
    assert "Rpkg_s vss_die pkg_s 0.05" in d and "Lpkg_s pkg_s 0 5e-10" in d
    assert "Cdecap vddq_die vss_die 2e-11" in d
    assert " uic" not in d                               # from the operating point
    for j in range(slew.N_SLICES):
        drv = re.search(rf"^xdrv{j} (.*) tx_driver$", d, re.M).group(1).split()
        assert drv[22:] == [f"s{j}_pad", "vddq_die", "vddq_die", "vss_die"]
        assert drv[20:22] == ["sr0", "sr1"]
        mux = re.search(rf"^xmux{j} (.*) tx_mux4$", d, re.M).group(1).split()
        assert mux[-2:] == ["vdd", "vss_die"]
        assert f"xch{j} s{j}_pad " in d and f"xdram{j} s{j}_d_dq dram_data dram_drv vddq_dram 0 pod_end" in d
    assert "xl_sr0 sr0 vss_die bench_level level={vdd*0}" in d
    assert "xl_sr1 sr1 vss_die bench_level level={vdd*0}" in d
    assert len(set(slew.SSN_SEEDS)) == slew.N_SLICES
    for seed in slew.SSN_SEEDS:
        assert f"PRBS7 seed 0x{seed:02X}" in d
    assert slew.ssn_stream(0x25)[:slew.SSN_BITS] == prbs.prbs7(slew.SSN_BITS, 0x25) and len(slew.ssn_stream(1)) % 4 == 0


# ---------------------------------------------------------------------------------------------
# the model's write eye with quiet neighbours

def test_write_eye_quiet_is_the_models_write_eye_without_neighbours():
    p = model_params.load_case(ROOT / "tests/cases/lane_model_tt.json")
    e1 = write_eye_quiet(p.write)
    e2 = LaneModel(p, neighbours=QUIET).write_eye()
    assert (e1.height, e1.width_ui, e1.centre_delay, e1.threshold) == \
        (e2.height, e2.width_ui, e2.centre_delay, e2.threshold)
    assert e1.height > 0.05 and 0.5 < e1.width_ui < 1.0
    with pytest.raises(ValueError):
        write_eye_quiet(p.write, [0, 2, 1])


def test_decks_connect_the_real_driver_and_mux_by_name(tmp_path):
    # the netlist holds tx_mux4 (a leaf cell); tx_driver comes from ip/spice as the decks include it
    c = Corner(name="tt", vdd=0.7, header=tmp_path / "h.spice", netlist=ROOT / "ip/spice/tx_mux4.sp",
               run_dir=tmp_path, root=ROOT)
    for d in (slew.deck_burst(c, 33, 33, 0), slew.impedance_deck(c, 33, 33),
              slew.ssn_deck(c, 33, 33, 3)):
        assert f".include {ROOT / 'ip/spice/tx_driver.sp'}" in d
    wave = slew.gate_waves(33, 33)
    text = (ROOT / "ip/spice/tx_driver.sp").read_text()
    # the nets the dead time reads exist in the driver: gpbK and onK of the enabled legs
    for w in wave[0] + wave[1]:
        net = w[len("v(xdrv."):-1]
        assert re.search(rf"^x(pu|pd)\d .*\b{net}\b", text, re.M), net
