"""The noise and jitter measurement's parts on inputs with known answers, and on garbled ones."""
import re
from pathlib import Path

import numpy as np
import pytest

from meas import ngspice, noise

ROOT = Path(__file__).resolve().parent.parent


def test_a_deck_that_sets_klu_is_refused():
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.deck("* x\n.options klu\n.end\n")
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.deck("* x\n.option reltol=1e-3 klu\n.end\n")
    assert noise.deck("* x\n* no klu here\n.end\n")


def test_temperature_from_the_header(tmp_path):
    h = tmp_path / "h.sp"
    h.write_text("* ss\n.temp 100\n")
    assert noise.temperature_k(h) == pytest.approx(373.15)
    h.write_text("* no temperature\n")
    with pytest.raises(noise.NoiseError, match="temp"):
        noise.temperature_k(h)


LOG = """No. of Data Rows : 1
onoise_total = 2.0e-03
onoise_total_n.xpre.nin_pad = 1.2e-03
onoise_total_n.xpre.nin_pad_id = 1.1e-03
onoise_total_r.xpre.rload_p = 0.9e-03
onoise_total_n.xdac.nw1_0 = 0.5e-03
onoise_total_rpad = 0.3e-03
inoise_total = 0.8e-03
"""


def test_totals_and_blocks_add_in_quadrature_without_the_generators():
    t = noise.parse_totals(LOG)
    assert t["onoise_total"] == 2.0e-3 and t["inoise_total"] == 0.8e-3
    b = noise.blocks(t, {"preamp": ("xpre",), "vref_dac": ("xdac",), "pad": ("rpad",)})
    assert b["preamp"] == pytest.approx(np.hypot(1.2e-3, 0.9e-3))   # not the _id generator
    assert b["vref_dac"] == pytest.approx(0.5e-3) and b["pad"] == pytest.approx(0.3e-3)
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.parse_totals("onoise_total = 1.2.3e-4\n")


def test_slicer_sigma_closed_form_and_a_factor_of_two():
    k, temp, g = noise.K_B, 300.0, 2e-14
    s = noise.slicer_sigma(1.0, g, g, temp)
    assert s == pytest.approx(np.sqrt(4 * k * temp / g), rel=1e-12)
    assert noise.slicer_sigma(2.0, g, g, temp) == pytest.approx(np.sqrt(2) * s, rel=1e-12)
    assert noise.slicer_sigma(1.0, 2 * g, 2 * g, temp) == pytest.approx(s / np.sqrt(2), rel=1e-12)
    # unequal devices in both orders give one answer
    assert noise.slicer_sigma(1.0, g, 3 * g, temp) == noise.slicer_sigma(1.0, 3 * g, g, temp)
    with pytest.raises(noise.NoiseError):
        noise.slicer_sigma(1.0, 0.0, g, temp)


def test_aperture_of_a_box_is_a_sinc_and_band_rms_of_white_noise():
    t = np.linspace(0, 5e-12, 501)
    gm = np.full(t.size, 5e-3)
    f = np.array([1e6, 1e11, 2e11, 3e11])
    h = noise.aperture(t, gm, f)
    assert h[0] == pytest.approx(1.0, abs=1e-6)
    assert h[1] == pytest.approx(abs(np.sinc(1e11 * 5e-12)), rel=1e-3)
    assert h[2] == pytest.approx(0.0, abs=1e-3)                     # the first null at 1 / T
    ff = np.logspace(6, 10, 401)
    d = np.full(ff.size, 3e-9)
    assert noise.band_rms(ff, d) == pytest.approx(3e-9 * np.sqrt(1e10 - 1e6), rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.aperture(t, -gm, f)


def _wave(tmp_path, name, cols: dict):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    p = tmp_path / name
    p.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in data)
                 + "\n")
    return p


def test_slicer_window_integrates_gm_while_in_saturation(tmp_path):
    t = 0.2e-12 * np.arange(600)
    clk = np.clip((t - 20e-12) / 8e-12, 0, 1) * 0.7
    on = (t >= 26e-12) & (t < 31e-12)                   # conducts from 26 ps
    gm = np.where(on, 4e-3, 1e-6)
    ids = np.where(on, 2e-4, 1e-9)
    vds = np.where(t < 29e-12, 0.5, 0.05)               # leaves saturation at 29 ps
    p = _wave(tmp_path, "s.dat", {"time": t, "v(sclk)": clk, "@n.xse.nin_p[gm]": gm,
                                  "@n.xse.nin_p[ids]": ids, "@n.xse.nin_p[vdssat]": 0.1 + 0 * t,
                                  "v(xse.xp)": vds, "v(xse.tail)": 0 * t})
    w = ngspice.read_wrdata(p)
    win = noise.slicer_window(w, noise.PairDevice("nin_p", "xp", "tail", 128))
    assert win.length == pytest.approx(2.8e-12, abs=0.21e-12)
    assert win.g == pytest.approx(4e-3 * win.length, rel=1e-6)
    p = _wave(tmp_path, "s2.dat", {"time": t, "v(sclk)": clk, "@n.xse.nin_p[gm]": gm,
                                   "@n.xse.nin_p[ids]": ids, "@n.xse.nin_p[vdssat]": 0.1 + 0 * t,
                                   "v(xse.xp)": 0.05 + 0 * t, "v(xse.tail)": 0 * t})
    with pytest.raises(noise.NoiseError, match="saturation"):
        noise.slicer_window(ngspice.read_wrdata(p), noise.PairDevice("nin_p", "xp", "tail", 128))


def test_gamma_needs_a_white_spectrum(tmp_path):
    temp, gm = 300.0, 5e-3
    s_id = 4 * noise.K_B * temp * 1.5 * gm
    f = np.logspace(np.log10(3e9), np.log10(3e10), 11)
    (tmp_path / "spectrum.dat").write_text(
        "frequency onoise_spectrum\n" + "\n".join(f"{x:.6e} {np.sqrt(s_id):.9e}" for x in f))
    r = noise.Run("gamma", "@n1[gm] = 5.0e-03\n", tmp_path, 0.0)
    assert noise.gamma_of(r, temp) == pytest.approx(1.5, rel=1e-6)
    (tmp_path / "spectrum.dat").write_text(
        "frequency onoise_spectrum\n" + "\n".join(f"{x:.6e} {np.sqrt(s_id) * x / 3e9:.9e}"
                                                  for x in f))
    with pytest.raises(noise.NoiseError, match="white"):
        noise.gamma_of(r, temp)


def test_preamp_bandwidth_of_a_single_pole(tmp_path):
    f = np.logspace(6, 12, 61)
    gain = 2.5 / np.sqrt(1 + (f / 20e9) ** 2)
    din = np.full(f.size, 2e-9)
    (tmp_path / "spectrum.dat").write_text(
        "frequency onoise_spectrum inoise_spectrum\n"
        + "\n".join(f"{a:.6e} {b * c:.9e} {b:.9e}" for a, b, c in zip(f, din, gain)))
    log = "v(pad) = 0.5\nv(vref) = 0.5\nv(outp) = 0.55\nv(outn) = 0.549\n" + LOG
    pr = noise.preamp_noise(noise.Run("preamp", log, tmp_path, 0.0))
    assert pr.f_3db == pytest.approx(20e9, rel=0.02)
    assert pr.gain == pytest.approx(2.5, rel=1e-3)
    assert pr.v_cm == pytest.approx(0.5495) and pr.v_d == pytest.approx(1e-3)
    with pytest.raises(noise.NoiseError, match="onoise_total"):
        noise.preamp_noise(noise.Run("preamp", log.replace("onoise_total =", "x ="), tmp_path, 0))


INV_CHAIN = """
.subckt chain in out outb vdd vss
Na_p a in vdd vdd pmos_lvt nfin=2
Na_n a in vss vss nmos_lvt nfin=2
Nb_p b a vdd vdd pmos_lvt nfin=2
Nb_n b a vss vss nmos_lvt nfin=2
Ntg_n b vdd c vss nmos_lvt nfin=2
Ntg_p b vss c vdd pmos_lvt nfin=2
Nu_n u ct b vss nmos_lvt nfin=2
Nk u cb vss vss nmos_lvt nfin=1
No_p out b vdd vdd pmos_lvt nfin=2
No_n out b vss vss nmos_lvt nfin=2
Nq_p outb c vdd vdd pmos_lvt nfin=2
Nq_n outb c vss vss nmos_lvt nfin=2
.ends chain
"""


def test_stages_and_paths_of_a_small_chain():
    sts = noise.stages(INV_CHAIN, "chain")
    by = {frozenset(s.nets): s for s in sts}
    assert frozenset({"b", "c", "u"}) in by                  # a TG and a switched load join b
    p = noise.path(sts, "in", "out")
    assert [(x, y) for _, x, y in p] == [("in", "a"), ("a", "b"), ("b", "out")]
    q = noise.path(sts, "in", "outb")
    assert [(x, y) for _, x, y in q] == [("in", "a"), ("a", "c"), ("c", "outb")]
    with pytest.raises(noise.NoiseError, match="no chain"):
        noise.path(sts, "in", "nowhere")
    with pytest.raises(noise.NoiseError, match="subcircuit"):
        noise.stages(INV_CHAIN, "strobe_delay")


def test_strobe_delay_chains_and_decks_cover_every_stage_once():
    text = (ROOT / "ip/spice/strobe_delay.sp").read_text()
    sts = noise.stages(text)
    chains = [noise.path(sts, "in", o) for o in ("out", "outb")]
    assert [y for _, _, y in chains[0]] == ["n0", "n1", "n2", "n3", "n4", "n5", "n6", "n7", "n8",
                                           "a1", "a2", "out"]
    assert [y for _, _, y in chains[1]][-3:] == ["b1", "b2", "outb"]
    groups = noise.stage_groups(chains)
    measured = [m for g in groups for m in g["measure"]]
    want = {(x, y) for ch_ in chains for _, x, y in ch_}
    assert len(measured) == len(set(measured)) and set(measured) == want
    for g in groups:                      # no free chain of three stages after a held input
        held = {x for x, _ in g["measure"]}
        for ch_ in chains:
            depth = None
            for _, x, y in ch_:
                depth = 0 if x in held else (None if x in g["rail"] else depth)
                if depth is not None:
                    depth += 1
                    assert depth < 3 or y in held or y in g["rail"]
                    if y in g["rail"]:
                        depth = None


def test_chain_slews_follow_the_edge_down_the_chain(tmp_path):
    t = 1e-12 * np.arange(400)
    a = 0.7 * np.clip((t - 100e-12) / 10e-12, 0, 1)          # rises, 0.07 V/ps
    b = 0.7 - 0.7 * np.clip((t - 120e-12) / 20e-12, 0, 1)    # then falls, 0.035 V/ps
    p = _wave(tmp_path, "e.dat", {"time": t, "v(xdly.a)": a, "v(xdly.b)": b})
    w = ngspice.read_wrdata(p)
    chain = [(None, "in", "a"), (None, "a", "b")]
    sl = noise.chain_slews(w, chain, 50e-12, 0.7)
    assert sl[0] == pytest.approx(0.07e12, rel=1e-6) and sl[1] == pytest.approx(0.035e12,
                                                                                 rel=1e-6)
    with pytest.raises(noise.NoiseError, match="does not cross"):
        noise.chain_slews(w, chain, 300e-12, 0.7)


def test_stage_noise_reads_each_output_and_checks_its_level(tmp_path):
    group = {"measure": [("n3", "n4"), ("a1", "a2")], "rail": []}
    log = ("Circuit: * strobe_delay stage noise\noutputs\nv(xdly.n4) = 3.52e-01\n"
           "v(xdly.a2) = 3.40e-01\nend outputs\nstage n3 n4\nonoise_total = 4.7e-03\nend n3 n4\n"
           "stage a1 a2\nonoise_total = 6.8e-03\nend a1 a2\n")
    out = noise.stage_noise(noise.Run("s", log, tmp_path, 0.0), group, 0.7)
    assert out == {("n3", "n4"): 4.7e-3, ("a1", "a2"): 6.8e-3}
    bad = log.replace("v(xdly.a2) = 3.40e-01", "v(xdly.a2) = 6.90e-01")
    with pytest.raises(noise.NoiseError, match="not at vdd/2"):
        noise.stage_noise(noise.Run("s", bad, tmp_path, 0.0), group, 0.7)
    with pytest.raises(noise.NoiseError, match="no output"):
        noise.stage_noise(noise.Run("s", log.replace("stage a1 a2\n", ""), tmp_path, 0.0), group,
                          0.7)


def _corner(tmp_path):
    from meas.blocks import common as ch
    net = tmp_path / "cells.spice"
    net.write_text("\n".join((ROOT / f"ip/spice/{b}.sp").read_text()
                             for b in ("strobe_delay", "rx_slicer")))
    return ch.Corner("tt", 0.7, tmp_path / "header.spice", net, tmp_path, ROOT)


def test_follower_rails_hold_the_stage_after_each_measured_one():
    text = (ROOT / "ip/spice/strobe_delay.sp").read_text()
    sts = noise.stages(text)
    chains = [noise.path(sts, "in", o) for o in ("out", "outb")]
    for g in noise.stage_groups(chains):
        fol = noise.follower_rails(chains, g)
        held = {x for x, _ in g["measure"]}
        outs = {y for _, y in g["measure"]}
        assert not set(fol) & (held | outs | set(g["rail"]))
        for ch_ in chains:                  # each measured output drives a held, railed or end net
            ys = [y for _, _, y in ch_]
            for k, (_, x, y) in enumerate(ch_[:-1]):
                if (x, y) in g["measure"]:
                    z = ys[k + 1]
                    assert z in fol or z in held or z in outs or z in g["rail"]
    g = {"measure": [("n0", "n1"), ("n3", "n4")], "rail": []}
    chain = [(None, "in", "n0"), (None, "n0", "n1"), (None, "n1", "n2"), (None, "n2", "n3"),
             (None, "n3", "n4"), (None, "n4", "out")]
    assert noise.follower_rails([chain], g) == ["n2", "out"]


def test_stage_decks_hold_followers_only_while_the_levels_are_found(tmp_path):
    c = _corner(tmp_path)
    g = {"measure": [("n0", "n1"), ("n3", "n4")], "rail": ["n6"]}
    lv = noise.deck_stage_levels(c, 5, g, ["n2", "n5"])
    assert "Vr1 xdly.n2 0 dc 0" in lv and "Vr2 xdly.n5 0 dc 0" in lv and "Vr0 xdly.n6" in lv
    assert "meas dc vh0 when v(xdly.n1)=0.35 cross=1" in lv
    op = noise.deck_stage_op(c, 5, g, [0.30, 0.36])
    assert "xdly.n2 0" not in op and "Vr0 xdly.n6 0 dc 0" in op
    assert "Vh1 xdly.n3 hb dc 0.06 ac 1" in op           # its level less the first one's
    assert re.search(r"^dc Vb \S+ 0\.3 ", op, re.M) and "wrnodev nodes.txt" in op
    nz = noise.deck_stages(c, 5, g, [0.30, 0.36], [".nodeset v(x)=0.1"])
    assert "Vb hb 0 dc 0.3" in nz and "xdly.n2 0" not in nz
    with pytest.raises(noise.NoiseError, match="no level"):
        noise.stage_levels(noise.Run("s", "vh0 = 3.1e-01\n", tmp_path, 0.0), g)
    assert noise.stage_levels(noise.Run("s", "vh0 = 3.1e-01\nvh1 = 3.3e-01\n", tmp_path, 0.0),
                              g) == [0.31, 0.33]
