"""The overstress measure (meas.overstress): the flattener against ngspice's own expansion, known
answers on a two-device netlist, the worst picked in either order, and loud failures."""
from pathlib import Path

import numpy as np
import pytest

from bench import lane
from meas import ngspice
from meas import overstress as o

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

TWO = o.Source("two.sp", """* two devices under xdut
.subckt pair a b vdd vss
Nn1 mid a vss vss nmos_lvt nfin=2
Np1 mid b vdd vdd pmos_lvt nfin=2
.ends pair
xdut in1 in2 vdd 0 pair
.end
""")


def _waves(t, v):
    names = ["time"] + [f"v({k})" for k in v]
    return ngspice.Waveforms(names=names, data=np.column_stack([t] + list(v.values())))


def test_names_as_ngspice_lists_them():
    # the small deck's expansion by ngspice itself (`listing e`), generated beside it
    listed = o.listing_devices((CASES / "overstress_names.listing").read_text())
    deck = CASES / "overstress_names.sp"
    devs = o.flatten([deck], "xdut")
    assert len(devs) == 7
    o.check_listing(devs, listed, "xdut")
    o.check_listing(o.flatten([deck], "xdut.xl2"), listed, "xdut.xl2")
    byname = {d.name: d for d in devs}
    # a net made in a nested instance, a port to a top net, gnd as 0, a .global net
    assert byname["n.xdut.xl1.ngnd"].d == "0" and byname["n.xdut.xl1.ngnd"].s == "xdut.xl1.mid"
    assert byname["n.xdut.xl2.n1"].g == "xdut.inner"
    assert byname["n.xdut.xl1.np2"].s == "vbias"
    assert "n.xother.n1" not in byname and "nouter" not in byname


def test_check_listing_catches_a_wrong_net():
    listed = o.listing_devices((CASES / "overstress_names.listing").read_text())
    devs = o.flatten([CASES / "overstress_names.sp"], "xdut")
    bad = [o.Device(d.name, d.model, d.s, d.g, d.d, d.b, d.where) if d.name == "n.xdut.ntop"
           else d for d in devs]                                    # drain and source swapped
    with pytest.raises(o.OverstressError, match="n.xdut.ntop"):
        o.check_listing(bad, listed, "xdut")
    with pytest.raises(o.OverstressError, match="not in ngspice's listing"):
        o.check_listing(devs + [o.Device("n.xdut.extra", "nmos_lvt", "a", "b", "0", "0", "x")],
                        listed, "xdut")


def test_known_answer_two_devices():
    devs = o.flatten([TWO], "xdut")
    assert [(d.name, d.d, d.g, d.s) for d in devs] == [
        ("n.xdut.nn1", "xdut.mid", "in1", "0"), ("n.xdut.np1", "xdut.mid", "in2", "vdd")]
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    # nn1: gs = in1 = 0.5 at most; gd = in1 - mid: -0.6 at 2 ns (its |.| 0.6); ds = mid, 0.62
    # np1: gs = in2 - vdd: -0.75 at 3 ns (|.| 0.75, the worst); gd = in2 - mid; ds = mid - vdd
    w = _waves(t, {"in1": np.array([0.0, 0.5, 0.02, 0.0]), "in2": np.array([0.7, 0.7, 0.3, -0.05]),
                   "xdut.mid": np.array([0.0, 0.1, 0.62, 0.3]), "vdd": np.full(4, 0.7)})
    s = o.worst(devs, w)
    top = s[0]
    assert top.device == "n.xdut.np1" and top.pair == "gs"
    assert top.v == pytest.approx(0.75)            # not 1.5, 0.375 or the signed -0.75
    assert top.t == pytest.approx(3e-9)
    assert (top.node_a, top.node_b) == ("in2", "vdd")      # gate first, then source
    assert (top.v_a, top.v_b) == (pytest.approx(-0.05), pytest.approx(0.7))
    assert s[1].device == "n.xdut.nn1" and s[1].pair == "ds" and s[1].v == pytest.approx(0.62)
    assert s[1].pairs["gd"] == pytest.approx(0.6) and s[1].pairs["gs"] == pytest.approx(0.5)
    assert o.figure_line(s) == "overstress_v = 0.75"
    lines = o.detail_lines(s)
    assert lines[1].startswith("detail: overstress 1: n.xdut.np1 (pmos_lvt) |vgs| 0.7500 V at "
                               "3.0000 ns: v(in2) -0.0500 V, v(vdd) 0.7000 V")
    assert all("=" not in line for line in lines)          # details, not figures


def test_from_an_instant_on():
    devs = o.flatten([TWO], "xdut")
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    w = _waves(t, {"in1": np.array([0.0, 0.5, 0.02, 0.0]), "in2": np.array([0.7, 0.7, 0.3, -0.05]),
                   "xdut.mid": np.array([0.0, 0.1, 0.62, 0.3]), "vdd": np.full(4, 0.7)})
    # up to 2 ns only counts from 2 ns: np1's gs at 3 ns (0.75) stays, nn1's ds at 2 ns (0.62)
    # stays, nn1's gs of 0.5 at 1 ns is left out (0.02 at 2 ns)
    s = o.worst(devs, w, chunk=2, t_from=2e-9)
    assert s[0].v == pytest.approx(0.75) and s[1].pairs["gs"] == pytest.approx(0.02)
    assert o.detail_lines(s, 1, "from 2 ns")[1].startswith("detail: overstress from 2 ns 1: ")
    with pytest.raises(o.OverstressError, match="no time point"):
        o.worst(devs, w, t_from=4e-9)


def test_pairs_are_not_swapped():
    # one device, each pair peaking at its own value: gs 0.3, gd 0.5, ds 0.4 (swapping d and s, or
    # g with either, moves the worst pair's name)
    devs = o.flatten([TWO], "xdut")[:1]                     # nn1: d xdut.mid, g in1, s 0
    t = np.array([0.0, 1e-9, 2e-9])
    w = _waves(t, {"in1": np.array([0.3, 0.1, 0.1]), "xdut.mid": np.array([0.0, -0.4, 0.4]),
                   "in2": np.zeros(3), "vdd": np.full(3, 0.7)})
    s = o.worst(devs, w)[0]
    assert s.pairs == {"gs": pytest.approx(0.3), "gd": pytest.approx(0.5), "ds": pytest.approx(0.4)}
    assert s.pair == "gd" and s.t == pytest.approx(1e-9)
    assert (s.node_a, s.node_b) == ("in1", "xdut.mid")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order(order):
    lines = ["Na d1 g1 0 0 nmos_lvt", "Nb d2 g2 0 0 nmos_lvt"]
    text = ".subckt two d1 g1 d2 g2\n" + "\n".join(lines[k] for k in order) + \
        "\n.ends\nxdut d1 g1 d2 g2 two\n"
    devs = o.flatten([o.Source("t.sp", text)], "xdut")
    t = np.array([0.0, 1e-9, 2e-9])
    w = _waves(t, {"d1": np.array([0.0, 0.70, 0.1]), "g1": np.zeros(3),
                   "d2": np.array([0.0, 0.1, 0.76]), "g2": np.zeros(3)})
    s = o.worst(devs, w)
    assert s[0].device == "n.xdut.nb" and s[0].v == pytest.approx(0.76)
    assert s[1].device == "n.xdut.na" and s[1].v == pytest.approx(0.70)


def test_missing_net_fails_clearly():
    devs = o.flatten([TWO], "xdut")
    t = np.array([0.0, 1e-9])
    w = _waves(t, {"in1": np.zeros(2), "in2": np.zeros(2), "vdd": np.zeros(2)})   # no xdut.mid
    with pytest.raises(o.OverstressError, match=r"n\.xdut\.nn1.*drain net xdut\.mid is not in"):
        o.worst(devs, w)


def test_value_not_finite_fails():
    devs = o.flatten([TWO], "xdut")
    t = np.array([0.0, 1e-9])
    w = _waves(t, {"in1": np.array([0.0, np.nan]), "in2": np.zeros(2), "xdut.mid": np.zeros(2),
                   "vdd": np.zeros(2)})
    with pytest.raises(o.OverstressError, match="not finite"):
        o.worst(devs, w)


@pytest.mark.parametrize("line, what", [
    ("Nn1 mid a vss nmos_lvt nfin=2", "garbled"),                      # a terminal missing
    ("Nn1 mid a vss", "garbled device line"),
    ("Nn1 mid a vss vss nmos_lvx nfin=2", "not one of"),               # model misspelt
    ("Nn1 mid a vss vss nmos_lvt nfin={2", "unbalanced"),
    ("Nn1 mid a vss vss nmos_lvt nfin", "garbled parameter"),
    ("Nn1 mid a=1 vss vss nmos_lvt", "garbled net"),
    ("Nn1 mid a{ vss} vss nmos_lvt", "garbled device line"),
    ("x1 w=2", "garbled instance"),
    ("M1 mid a vss vss nch", "does not read"),                         # another kind of transistor
])
def test_garbled_netlist_line_fails(line, what):
    text = f".subckt pair a b vdd vss\n{line}\n.ends pair\nxdut in1 in2 vdd 0 pair\n"
    with pytest.raises(o.OverstressError, match=what):
        o.flatten([o.Source("bad.sp", text)], "xdut")


def test_netlist_structure_errors():
    with pytest.raises(o.OverstressError, match="not defined"):
        o.flatten([o.Source("a.sp", "xdut a b nothere\n")], "xdut")
    with pytest.raises(o.OverstressError, match="is not in the deck's top level"):
        o.flatten([TWO], "xdoesnt")
    with pytest.raises(o.OverstressError, match="has no .ends"):
        o.flatten([o.Source("a.sp", ".subckt s a\nN1 a a a a nmos_lvt\n")], "xdut")
    with pytest.raises(o.OverstressError, match="ports"):
        o.flatten([o.Source("a.sp", ".subckt s a b\nN1 a b a a nmos_lvt\n.ends\nxdut q s\n")], "xdut")
    with pytest.raises(o.OverstressError, match="missing"):
        o.flatten([ROOT / "tests/cases/no_such_file.sp"], "xdut")
    with pytest.raises(o.OverstressError, match="no transistor"):
        o.flatten([o.Source("a.sp", ".subckt s a\nR1 a 0 1k\n.ends\nxdut q s\n")], "xdut")


def _raw(path, names, data, points=None):
    head = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {points or data.shape[0]}\nVariables:\n"
            + "".join(f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}\n"
                      for k, n in enumerate(names)) + "Binary:\n")
    path.write_bytes(head.encode() + np.asarray(data, dtype="<f8").tobytes())


def test_raw_file_read_and_measured(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    cols = np.column_stack([t, [0, 0.5, 0.02, 0], [0.7, 0.7, 0.3, -0.05], [0, 0.1, 0.62, 0.3],
                            np.full(4, 0.7)])
    p = tmp_path / "s.raw"
    _raw(p, ["time", "v(in1)", "v(in2)", "v(xdut.mid)", "v(vdd)"], cols)
    w = o.read_raw(p)
    assert w.names[3] == "v(xdut.mid)" and w.data.shape == (4, 5)
    s = o.overstress([TWO], "xdut", w)
    assert s[0].device == "n.xdut.np1" and s[0].v == pytest.approx(0.75)
    _raw(p, ["time", "v(in1)"], cols[:, :2], points=9)                 # promises more points
    with pytest.raises(o.OverstressError, match="truncated"):
        o.read_raw(p)
    p.write_bytes(b"Title: t\nNo. Points: 3\n")
    with pytest.raises(o.OverstressError, match="Binary"):
        o.read_raw(p)
    with pytest.raises(o.OverstressError, match="missing"):
        o.read_raw(tmp_path / "none.raw")


def test_lane_deck_saves_every_device_net_and_writes_the_raw_file():
    # the slice's own netlists (the leaf cells, then the levels above them)
    cells = ["tx_mux4", "tx_leg_pu", "tx_leg_pd", "vref_dac", "rx_preamp", "rx_slicer", "rx_demux",
             "strobe_delay", "zq_replica", "zq_comparator", "zq_vref", "tx_driver", "zq_cal",
             "dq_slice"]
    net, *pars = [ROOT / f"ip/spice/{c}.sp" for c in cells]
    codes = {"pu": 33, "pd": 34, "tpu": 33, "vr": 24, "dl": 21}
    args = (Path("h.spice"), net, pars, [Path("s.sp"), Path("c.sp"), Path("d.sp")], 0.7, codes)
    d0 = lane.deck(*args)
    devs = lane.stress_devices(net, pars, Path("run.sp"), d0)
    assert len(devs) > 800
    # every device net is inside the slice or a port net of its instance line
    ports = set(next(l for l in d0.splitlines() if l.startswith("xdut ")).split()[1:-1])
    assert all(n.startswith("xdut.") or n in ports for n in o.nets(devs))
    extra = lane.stress_saves(devs)
    d1 = lane.deck(*args, stress_saves=extra)
    lines = d1.splitlines()
    saved = set()
    for line in lines:
        if line.startswith("save "):
            saved.update(line.split()[1:])
    assert set(o.nets(devs)) <= saved
    k_tran = next(i for i, l in enumerate(lines) if l.startswith("tran "))
    k_write = lines.index(f"write {lane.STRESS_RAW}")
    k_lin = next(i for i, l in enumerate(lines) if l.startswith("linearize "))
    assert max(i for i, l in enumerate(lines) if l.startswith("save ")) < k_tran < k_write < k_lin
    # without the measure's saves the deck is as before
    assert [l for l in lines if l not in extra + o.raw_write_lines(lane.STRESS_RAW)] == \
        d0.splitlines()
