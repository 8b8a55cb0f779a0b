"""report.delay_step: the delay bench's before/after table from two signoff sim folders: the
counts and figures read from a log with known values, the devices of a nested deck, the largest
change of a code's delay taken in both orders, the verdict's bounds, and the failures on a
missing or garbled input."""
import numpy as np
import pytest

from report import delay_step as ds

DECK = """* a deck
.include cells.spice
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends inv
.subckt two a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends two
.subckt bench_level out vss params: level=0 rs=1k
V1 n vss {level}
R1 n out {rs}
.ends bench_level
xen en 0 bench_level level={vdd}
xa in out vdd 0 two
Nload z out 0 0 nmos_lvt nfin=3
.control
let n = 4
.endc
.end
"""
CELLS = ".subckt strobe_delay in out vdd vss\nNa out in vss vss nmos_lvt nfin=1\n.ends\n"


def _log(out, outb, step=4.8, rng=164.0, mono=1, iters=1000, points=500):
    lines = [f"code {k} out_ps {out[k]} outb_ps {outb[k]} skew_ps 1 duty_pct 50" for k in range(64)]
    figs = {"step_ps": step, "range_ps": rng, "monotonic": mono, "step_out_ps": 3.9,
            "step_min_out_ps": 1.4, "range_out_ps": 168.0, "step_outb_ps": step,
            "step_min_outb_ps": 1.7, "range_outb_ps": rng, "skew_ps": 5.7, "duty_min_pct": 49.2,
            "duty_max_pct": 51.3}
    lines += [f"{k} = {v}" for k, v in figs.items()]
    lines += [f"Total iterations = {iters}", f"Transient iterations = {iters - 5}",
              f"Transient timepoints = {points}"]
    return "\n".join(lines) + "\n"


def _point(folder, log):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)


def _cpu(path, user=100.0, sys_=2.5, status=0):
    path.write_text(f"\tUser time (seconds): {user}\n\tSystem time (seconds): {sys_}\n"
                    f"\tExit status: {status}\n")


def _run(tmp, name, **kw):
    out = 60 + 2.6 * np.arange(64)
    for p in ("tt", "tt_cwire_3e-16"):
        _point(tmp / name / "spec" / "delay" / p, _log(out, out - 1, **kw))
    _cpu(tmp / name / "cpu.txt")
    return f"{tmp / name}@abcdef1"


def test_count_devices_expands_nested_subcircuits():
    # two = 2 x inv = 4 transistors; bench_level none; one at the top; the .control's 'n' is none
    assert ds.count_devices(DECK) == 5
    assert ds.count_devices(DECK + CELLS.replace("in out", "a b") + "xd a b c 0 strobe_delay\n") \
        == 6
    with pytest.raises(ds.StepError, match="no subcircuit nope"):
        ds.count_devices("xq a b nope\n")
    with pytest.raises(ds.StepError, match="no .ends"):
        ds.count_devices(".subckt a x\nN1 x x 0 0 nmos_lvt\n")


def test_read_point_known_answer(tmp_path):
    out = 60 + 2.6 * np.arange(64)
    _point(tmp_path / "tt", _log(out, out + 0.5, step=4.82, rng=163.613, iters=86587,
                                 points=26910))
    p = ds.read_point(tmp_path / "tt")
    assert p.figures["step_ps"] == 4.82 and p.figures["range_ps"] == 163.613
    assert (p.points, p.iterations, p.devices) == (26910, 86587, 5)   # cells' strobe_delay unused
    assert p.device_iterations == 86587 * 5
    assert np.allclose(p.outb_ps - p.out_ps, 0.5)


def test_largest_change_in_both_orders():
    a = np.array([1.0, 2.0, 3.0])
    b = np.array([1.1, 1.7, 3.2])
    assert ds.largest_change(a, b) == (pytest.approx(-0.3), 1)
    assert ds.largest_change(b, a) == (pytest.approx(0.3), 1)


def test_verdict_bounds(tmp_path):
    b = ds.read_run(_run(tmp_path, "b", step=4.80, rng=164.0))
    a = ds.read_run(_run(tmp_path, "a", step=4.84, rng=164.0 * 0.994, iters=700))
    text, ok = ds.table([("tt", b, a)])
    assert ok and "| tt | 500 | 500 | 1,000 | 700 | 5 |" in text
    assert "(+0.040)" in text and "(-0.60 %)" in text
    # delay_step 0.06 ps further: does not hold; nor does delay_range 0.8 % lower, nor 0
    for kw in ({"step": 4.86}, {"rng": 164.0 * 0.992}, {"mono": 0}):
        a2 = ds.read_run(_run(tmp_path, f"a{len(kw)}{list(kw)[0]}", **kw))
        assert not ds.table([("tt", b, a2)])[1]
    assert "102.5" in text      # CPU: user plus system


def test_missing_and_garbled_inputs_fail(tmp_path):
    out = 60 + 2.6 * np.arange(64)
    good = _log(out, out)
    _point(tmp_path / "short", good.replace("code 63 ", "code 62 "))
    with pytest.raises(ds.StepError, match="codes 0 to 63"):
        ds.read_point(tmp_path / "short")
    _point(tmp_path / "noiter", good.replace("Total iterations", "Total itrs"))
    with pytest.raises(ds.StepError, match="Total iterations"):
        ds.read_point(tmp_path / "noiter")
    _point(tmp_path / "garbled", good.replace("step_ps = 4.8", "step_ps = x4.8"))
    with pytest.raises(ds.StepError, match="step_ps"):
        ds.read_point(tmp_path / "garbled")
    with pytest.raises(ds.StepError, match="missing"):
        ds.read_point(tmp_path / "none")
    _cpu(tmp_path / "cpu.txt", status=1)
    with pytest.raises(ds.StepError, match="status 1"):
        ds.read_cpu(tmp_path / "cpu.txt")
    with pytest.raises(ds.StepError, match="DIR@COMMIT"):
        ds.read_run(str(tmp_path))


def test_a_trial_s_tree_is_named_with_its_change(tmp_path):
    b = ds.read_run(_run(tmp_path, "b"))
    a = ds.read_run(_run(tmp_path, "a"))
    assert "after the same at commit abcdef1\n" in ds.table([("tt", b, a)])[0]
    text = ds.table([("tt", b, a)], "tran's largest step 2 ps")[0]
    assert "after the same on a tree of commit abcdef1 with tran's largest step 2 ps\n" in text
