"""The delay bench's deck (bench/delay.sp) and the strobe block run: the demux's clock input that
stands for the whole demux as the load of out must be the demux's own (a change to rx_demux's
clock input fails here), and the deck's code count must cover 64 codes of 750 ps."""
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
    assert _clock_input(_devices(bench), "out") == own
    # the strobe block run: the same stand-in on sclk (its out)
    cells = ROOT / "ip/spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / f"{c}.sp").read_text()
                                 for c in ["rx_slicer", "rx_demux", "strobe_delay"]))
    c = common.Corner("tt", 0.7, tmp_path / "header.spice", netlist, tmp_path, ROOT)
    assert _clock_input(_devices(strobe.deck_strobe(c)), "sclk") == own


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
    m = re.search(r"^tran 1p (\S+)n", bench, re.M)
    assert m and float(m.group(1)) == pytest.approx(0.75 + 64 * 0.75)
    # code n's edges: in's fall number 4 + 3 n (200 ps into its window, outb's sample) and its
    # rise number 5 + 3 n (325 ps, out's: after the decoder has settled)
    assert re.search(r"^\s*let n = 4 \+ 3 \* code$", bench, re.M)
    assert re.search(r"^\s*let nr = 5 \+ 3 \* code$", bench, re.M)
    assert re.search(r"^\s*meas tran tor when v\(out\) = \$&vh rise=\$&nr$", bench, re.M)
    assert re.search(r"^\s*meas tran tbr when v\(outb\) = \$&vh rise=\$&n$", bench, re.M)
