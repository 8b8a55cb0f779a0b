"""The delay bench's deck (bench/delay.sp) and the strobe block run: the demux's clock input that
stands for the whole demux as the load of out must be the demux's own (a change to rx_demux's
clock input fails here), the slicers' clock inputs in the strobe run their own clock buffers, and
the deck's code count must cover 64 codes of 750 ps."""
import re
from pathlib import Path

import pytest

from meas.blocks import common, strobe

ROOT = Path(__file__).resolve().parents[1]


def _devices(text: str) -> list[tuple[str, str, str, str, str, int]]:
    """(name, drain, gate, source, model, nfin) of every BSIM-CMG instance line of a text."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("N") or len(f) < 6:
            continue
        m = re.search(r"nfin=(\d+)", line)
        out.append((f[0], f[1].lower(), f[2].lower(), f[3].lower(), f[5].lower(),
                    int(m.group(1)) if m else 0))
    return out


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    assert m, f"no subcircuit {name}"
    return m.group(0)


def _clock_input(devs, gate: str) -> list[tuple[str, int]]:
    return sorted((d[4], d[5]) for d in devs if d[2] == gate)


def test_demux_clock_input_is_the_stand_in_of_both_decks(tmp_path):
    demux = _subckt((ROOT / "ip/spice/rx_demux.sp").read_text(), "rx_demux")
    own = _clock_input(_devices(demux), "clk")
    assert own == [("nmos_lvt", 2), ("pmos_lvt", 2)]
    bench = (ROOT / "bench/delay.sp").read_text()
    assert "rx_demux" not in [ln.split()[-1] for ln in bench.splitlines() if ln[:1] in "xX"]
    slicer = _devices(_subckt((ROOT / "ip/spice/rx_slicer.sp").read_text(), "rx_slicer"))
    # out loads the demux's clock input and the even slicer's clock buffer, outb the odd one's
    assert _clock_input(_devices(bench), "out") == sorted(own + _clock_input(slicer, "clk"))
    # the strobe block run: the same stand-in on sclk (its out)
    cells = ROOT / "ip/spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / f"{c}.sp").read_text()
                                 for c in ["rx_slicer", "rx_demux", "strobe_delay"]))
    c = common.Corner("tt", 0.7, tmp_path / "header.spice", netlist, tmp_path, ROOT)
    slicer = _subckt((cells / "rx_slicer.sp").read_text(), "rx_slicer")
    # on sclk: the demux's clock input and the even slicer's (its clock buffer's first inverter)
    assert _clock_input(_devices(strobe.deck_strobe(c)), "sclk") == sorted(
        own + _clock_input(_devices(slicer), "clk"))


def test_slicer_clock_input_is_the_slicers_own_buffer(tmp_path):
    text = (ROOT / "ip/spice/rx_slicer.sp").read_text()
    slicer = _devices(_subckt(text, "rx_slicer"))
    own = sorted((d[4], d[5]) for d in slicer if d[2] in ("clk", "clk_b"))
    assert own == [("nmos_lvt", 3), ("nmos_lvt", 16), ("pmos_lvt", 4), ("pmos_lvt", 24)]
    lines = strobe.slicer_clock_input(text, "se", "sclk")
    devs = _devices("\n".join(lines))
    assert sorted((d[4], d[5]) for d in devs) == own
    assert sorted((d[4], d[5]) for d in devs if d[2] == "sclk") == [("nmos_lvt", 3),
                                                                     ("pmos_lvt", 4)]
    # the junctions as the slicer's: 4 fins x 8.91e-16 m2 on the first pmos
    assert "adej=3.564e-15" in next(ln for ln in lines if ln.startswith("Nckb_p_se"))
    assert {ln.split()[1] for ln in lines if ln.startswith("Cw_")} == {"se_clk_b", "se_clk_i"}
    # a slicer whose clk pin reaches a drain, or that no device is gated by, fails
    bad = text.replace("Nckb_p clk_b clk vdd", "Nckb_p clk clk_b vdd", 1)
    with pytest.raises(common.CharacterisationError):
        strobe.slicer_clock_input(bad, "se", "sclk")
    with pytest.raises(common.CharacterisationError):
        strobe.slicer_clock_input(".subckt foo a\n.ends\n", "se", "sclk")


def test_delay_bench_counts_64_codes_of_750_ps():
    bench = (ROOT / "bench/delay.sp").read_text()
    periods = {}
    for line in bench.splitlines():
        m = re.match(r"^V(\d) c\1s 0 pulse\(0 \{vdd\} (\S+)p 20p 20p (\S+)p (\S+)p\)", line)
        if m:
            periods[int(m.group(1))] = (float(m.group(2)), float(m.group(4)))
    assert sorted(periods) == list(range(6))
    for k, (td, per) in periods.items():
        assert per == pytest.approx(2 ** (k + 1) * 750)
        assert td == pytest.approx(750 + 2 ** k * 750 - 10)     # bit k rises at code 2^k
    m = re.search(r"^tran 1p (\S+)n 0 (\S+)p$", bench, re.M)
    assert m and float(m.group(1)) == pytest.approx(0.75 + 64 * 0.75)
    assert float(m.group(2)) == pytest.approx(1.5)          # the largest step, ps
    # code n's edges: in's fall number 4 + 3 n (200 ps into its window, outb's sample) and its
    # rise number 5 + 3 n (325 ps, out's: after the decoder has settled)
    assert re.search(r"^\s*let n = 4 \+ 3 \* code$", bench, re.M)
    assert re.search(r"^\s*let nr = 5 \+ 3 \* code$", bench, re.M)
    assert re.search(r"^\s*meas tran tor when v\(out\) = \$&vh rise=\$&nr$", bench, re.M)
    assert re.search(r"^\s*meas tran tbr when v\(outb\) = \$&vh rise=\$&n$", bench, re.M)


def _geometry(line: str) -> tuple:
    return tuple(re.search(rf"\b{k}=(\S+)", line).group(1) for k in ("adej", "pdej", "asej", "psej"))


def test_each_slicer_is_its_own_clock_buffer_in_the_delay_bench():
    """The slicers' stand-in in bench/delay.sp: rx_slicer's two clock inverters (clk to clk_b,
    clk_b to clk_i), the same devices, fins and junction geometry, each internal net with its wire
    load; a change to rx_slicer's clock buffer fails here."""
    text = (ROOT / "ip/spice/rx_slicer.sp").read_text()
    sub = _subckt(text, "rx_slicer")
    ja, jp = (float(x) for x in re.search(r"\.param ja=(\S+) jp=(\S+)", sub).groups())
    own = {}
    for line in sub.splitlines():
        f = line.split()
        if f and f[0] in ("Nckb_p", "Nckb_n", "Ncki_p", "Ncki_n"):
            geo = []
            for k in ("adej", "pdej", "asej", "psej"):
                m = re.search(rf"\b{k}=\{{([0-9./*]+)\*(ja|jp)\}}", line)
                geo.append(eval(m.group(1)) * (ja if m.group(2) == "ja" else jp))
            own[f[0]] = (f[1], f[2], f[3], f[5], int(re.search(r"nfin=(\d+)", line).group(1)), geo)
    assert own["Nckb_p"][:3] == ("clk_b", "clk", "vdd") and own["Ncki_n"][:3] == ("clk_i", "clk_b", "vss")
    bench = (ROOT / "bench/delay.sp").read_text()
    assert "rx_slicer" not in [ln.split()[-1] for ln in bench.splitlines() if ln[:1] in "xX"]
    for side, clk in (("se", "out"), ("so", "outb")):
        ren = {"clk": clk, "clk_b": f"{side}_clk_b", "clk_i": f"{side}_clk_i", "vss": "0",
               "vdd": "vdd"}
        for name, (d, g, src, model, nfin, geo) in own.items():
            line = [l for l in bench.splitlines() if l.startswith(f"N{side}_{name[1:]} ")]
            assert len(line) == 1, name
            f = line[0].split()
            assert (f[1], f[2], f[3], f[5]) == (ren[d], ren[g], ren[src], model)
            assert int(re.search(r"nfin=(\d+)", line[0]).group(1)) == nfin
            assert [float(x) for x in _geometry(line[0])] == pytest.approx(geo, rel=1e-4)
        for net in (f"{side}_clk_b", f"{side}_clk_i"):
            assert re.search(rf"^Cw_{net} {net} 0 \{{cwire\}}$", bench, re.M)
