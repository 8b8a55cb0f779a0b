"""The driver's crowbar, dead-time and turnaround measures (bench/driver_edges.py, bench/term.py),
the mismatch page (bench/driver_mismatch_page.py) and the lane's pad skew, on made-up waveforms with
known answers: a swapped sign, a factor of 2 or a swapped edge fails here, and a missing or garbled
input fails with a clear error. The term bench's schedule and its crowbar at every termination
code: tests/test_term.py."""
import math

import numpy as np
import pytest

from bench import driver_edges as de
from bench import driver_mismatch_page as dmp
from bench import term
from meas import ngspice

import test_lane as tl


def _wf(cols: dict) -> ngspice.Waveforms:
    cols = dict(cols)
    t = cols.pop("time")
    return ngspice.Waveforms(names=["time"] + list(cols), data=np.column_stack([t] + list(cols.values())))


def _legs(t, x, ids_pu, ids_pd, r_pu=None, r_pd=None):
    """Columns of six legs, the current all in leg 5's main switch."""
    z = np.zeros_like(t)
    c = {"time": t}
    for k in range(6):
        c[f"@n.{x}.xpu{k}.nsp[ids]"] = ids_pu if k == 5 else z
        c[f"@n.{x}.xpu{k}.nsn[ids]"] = z
        c[f"@n.{x}.xpd{k}.nsn[ids]"] = ids_pd if k == 5 else z
        c[f"@n.{x}.xpd{k}.nsp[ids]"] = z
        c[f"@r.{x}.xpu{k}.r1[i]"] = (r_pu if r_pu is not None else z) if k == 5 else z
        c[f"@r.{x}.xpd{k}.r1[i]"] = (r_pd if r_pd is not None else z) if k == 5 else z
    return c


def test_block_currents_signs_and_crowbar_known_answer():
    t = np.linspace(0, 1e-9, 11)
    # a pull-up switch carrying 2 mA from VDDQ reads ids = -2 mA (drain to source, source on vddq);
    # a pull-down switch carrying 3 mA to vss reads ids = +3 mA
    wf = _wf(_legs(t, "xdrv", np.full_like(t, -2e-3), np.full_like(t, 3e-3)))
    i_pu, i_pd = de.block_currents(wf)
    assert i_pu == pytest.approx(np.full_like(t, 2e-3))
    assert i_pd == pytest.approx(np.full_like(t, 3e-3))
    # the crowbar is the smaller of the two, in either order
    assert de.crowbar(i_pu, i_pd) == pytest.approx(np.full_like(t, 2e-3))
    assert de.crowbar(i_pd, i_pu) == pytest.approx(np.full_like(t, 2e-3))
    # a block that carries current the other way is no crowbar (the old sign error read these)
    assert de.crowbar(-i_pu, i_pd) == pytest.approx(np.zeros_like(t))
    assert term.crowbar(i_pu, -i_pd) == pytest.approx(np.zeros_like(t))


def test_term_guard_catches_a_swapped_sign():
    term.guard("I_pu", 9.4e-3, 9.4e-3)
    with pytest.raises(term.BenchError, match="sign"):
        term.guard("I_pu", -9.4e-3, 9.4e-3)
    with pytest.raises(term.BenchError, match="sign"):
        term.guard("I_pu", 9.4e-3, -9.4e-3)
    with pytest.raises(term.BenchError):
        term.guard("I_pu", 2 * 9.4e-3, 9.4e-3)          # a factor of 2
    # the row's weakest code carries about 0.6 mA: its own floor, and the ZQ code's 1 mA floor
    term.guard("I_pu", 0.6e-3, 0.6e-3, term.GUARD_MIN_ROW_A)
    with pytest.raises(term.BenchError, match="sign"):
        term.guard("I_pu", 0.6e-3, 0.6e-3)


def test_settle_time_of_an_exponential():
    tau, t0, vf = 40e-12, 0.5e-9, 0.32
    t = np.arange(0, 3e-9, 0.1e-12)
    v = np.where(t < t0, 0.0, vf * (1 - np.exp(-(t - t0) / tau)))
    s, v_end = term.settle_time(t, v, t0)
    assert v_end == pytest.approx(vf, rel=1e-6)
    assert s == pytest.approx(tau * math.log(20), rel=0.01)        # within 5 % after ln 20 tau
    with pytest.raises(term.BenchError):
        term.settle_time(t, np.zeros_like(t), t0)


def test_mismatch_draws_scale_with_fins_and_reach_every_leg():
    drv = open("ip/spice/tx_driver.sp").read()
    cells = open("ip/spice/tx_leg_pu.sp").read() + open("ip/spice/tx_leg_pd.sp").read()
    text, dv = de.mismatch_cells(drv, cells, 7, 0.012)
    assert sorted(dv) == sorted(["xdrv", "xsu", "xsd", "xdd"] + [f"xpu{k}" for k in range(6)]
                                + [f"xpd{k}" for k in range(6)])
    # the pull-down leg's slew footer, rounded to whole fins: 7.2 x 32 -> 230 fins at w = 32
    assert dv["xpd5"]["nfd"] == pytest.approx(0.012 * math.sqrt(2 / 230) * de.draw(7, "xdrv.xpd5.nfd"),
                                              rel=1e-9)
    # every device line of the copies carries its draw, and the driver calls the legs' copies
    dev_lines = [l for l in text.splitlines() if l[:1] in ("N", "n")]
    assert dev_lines and all("delvtrand=" in l for l in dev_lines)
    assert "tx_leg_pd_mm_xpd5" in text and "tx_driver_mm" in text
    # sigma = sigma_vt2 x sqrt(2 / nfin): the 32X pull-down switch has 18 x 32 fins
    z = de.draw(7, "xdrv.xpd5.nsn")
    assert dv["xpd5"]["nsn"] == pytest.approx(0.012 * math.sqrt(2 / 576) * z, rel=1e-9)
    # the same seed draws the same, another seed differently
    _, dv2 = de.mismatch_cells(drv, cells, 7, 0.012)
    _, dv3 = de.mismatch_cells(drv, cells, 8, 0.012)
    assert dv2 == dv and dv3 != dv
    with pytest.raises(de.BenchError):
        de.mismatch_cells(drv.replace("tx_leg_pd w=32", "tx_leg_px w=32"), cells, 7, 0.012)


def test_data_pwl_puts_each_bit_in_its_window():
    for k in range(4):
        pts = de.data_pwl(k).split()
        times = [float(x) for x in pts[0::2]]
        vals = [int(x.strip("{}").split("*")[0]) for x in pts[1::2]]
        for j in range(k, len(de.STREAM), 4):
            mid = de.t_open(j) + de.UI / 2
            assert vals[int(np.searchsorted(times, mid, side="right")) - 1] == de.STREAM[j]


def test_crossings_and_threshold():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t / 2)            # rises through 0 at 0 (left out), 2; falls at 1, 3
    r, f = de.crossings(t, v, 0.0, 0.5)
    assert r == pytest.approx([2.0], abs=1e-3) and f == pytest.approx([1.0, 3.0], abs=1e-3)
    r, f = de.crossings(t, v, 0.0, 0.5, 2.5)
    assert f == pytest.approx([1.0], abs=1e-3)
    vg = np.linspace(0, 0.7, 701)
    i_d = 1e-9 * np.exp(vg / 0.04)
    assert de.threshold(vg, i_d) == pytest.approx(0.04 * math.log(100 * 70.5 / 21), abs=1e-3)
    with pytest.raises(de.BenchError):
        de.threshold(vg, np.zeros_like(vg))


def _page_run(tmp_path, corner, seeds=2, dead=(20.0, 40.0), overlap=0.0):
    line = (f"drv_edges {corner} cwire=3e-16: seeds={seeds}, nominal_dead_rise_ps={dead[0]}, "
            f"worst_dead_rise_ps={dead[0] - 1}, nominal_dead_fall_ps={dead[1]}, "
            f"worst_dead_fall_ps={dead[1] - 1}, worst_overlap_ps={overlap}, worst_crowbar_ma=0.0002, "
            "nominal_pad_skew_ps=2.5, worst_pad_skew_ps=3.5, nominal_pad_rise_delay_ps=140, "
            "nominal_pad_fall_delay_ps=142.5, cpu_s=600")
    (tmp_path / f"{corner}.log").write_text(line + "\n")
    (tmp_path / f"{corner}.commit").write_text("abc1234\n")
    d = tmp_path / corner / "spec/drv_edges" / f"{corner}_cwire_3e-16"
    d.mkdir(parents=True)
    (d / "command.log").write_text("".join(f"detail: seed {s}: x\n" for s in range(seeds + 1)))


def test_mismatch_page_known_and_failing(tmp_path):
    _page_run(tmp_path, "tt")
    _page_run(tmp_path, "ss", dead=(4.5, 40.0))
    out = tmp_path / "page.md"
    assert dmp.main(["--logs", str(tmp_path), "--corners", "tt", "ss", "--seeds", "2",
                     "--run", "make x", "--out", str(out)]) == 0
    text = out.read_text()
    tt_row = [l for l in text.splitlines() if l.startswith("| tt ")][0]
    ss_row = [l for l in text.splitlines() if l.startswith("| ss ")][0]
    assert tt_row.endswith("| met |") and "20.0 / 19.0" in tt_row
    assert ss_row.endswith("| not met |")                 # 3.5 ps worst rise, under 5
    # a seed count that is not the one asked for, or a missing corner, fails
    assert "tt at commit abc1234" in text
    assert dmp.main(["--logs", str(tmp_path), "--corners", "tt", "--seeds", "3", "--run", "x",
                     "--out", str(out)]) == 1
    assert dmp.main(["--logs", str(tmp_path), "--corners", "ff", "--seeds", "2", "--run", "x",
                     "--out", str(out)]) == 1
    (tmp_path / "tt.commit").unlink()
    assert dmp.main(["--logs", str(tmp_path), "--corners", "tt", "--seeds", "2", "--run", "x",
                     "--out", str(out)]) == 1


def test_lane_pad_skew_is_the_magnitude():
    wf, log, _ = tl._synthetic()
    r = tl._measure(wf, log)
    assert r.pad_rise_delay_ps == pytest.approx(100.0, abs=0.05)
    assert r.pad_skew_ps == pytest.approx(40.0, abs=0.1)
    assert "pad_skew_ps = " in "\n".join(tl.lane.figure_lines(r))
