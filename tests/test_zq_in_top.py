"""The ZQ cells in the top: dq_slice instantiates zq_cal with its zq port wired to the slice's ZQ
pin, zq_cal holds the replica, zq_vref and the two comparators wired as docs/interfaces.md
describes, and the benches' ZQ decks (meas/zq_char.py, which the zq bench, the term bench, the
bring-up and bench/block_codes.py run) and the lane deck instantiate that same subcircuit."""
import re
from pathlib import Path

import pytest

from bench import block_codes, bringup, lane, term, zq
from meas import zq_char

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "ip/spice"


def _joined(text: str) -> str:
    return re.sub(r"\n\+", " ", text)


def _subckt(text: str, name: str) -> tuple[list[str], list[list[str]]]:
    """(ports, instance lines split into words) of subcircuit `name` in a netlist's text."""
    text = _joined(text)
    m = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise AssertionError(f"no subcircuit {name}")
    body = [line.split() for line in m.group(2).splitlines() if line[:1].lower() == "x"]
    return m.group(1).split(), body


def _instances(body: list[list[str]], cell: str) -> list[dict]:
    """Each instance of `cell` as {port of the cell: net}."""
    ports, _ = _subckt((SPICE / f"{cell}.sp").read_text(), cell)
    out = []
    for words in body:
        if words[-1] == cell:
            nets = words[1:-1]
            assert len(nets) == len(ports), (words[0], cell)
            out.append(dict(zip(ports, nets)))
    return out


def test_dq_slice_instantiates_zq_cal_on_its_zq_port():
    ports, body = _subckt((SPICE / "dq_slice.sp").read_text(), "dq_slice")
    for p in ("zq", "zq_cmp", "zq_en", "zq_sel", "zq_clk", *(f"zqpu{k}" for k in range(6)),
              *(f"zqpd{k}" for k in range(6))):
        assert p in ports, p
    (x,) = _instances(body, "zq_cal")
    assert x["zq"] == "zq"
    assert x["out"] == "zq_cmp" and x["sel_pd"] == "zq_sel" and x["clk"] == "zq_clk"
    # half and en both the logic's cmp_en
    assert x["half"] == "zq_en" and x["en"] == "zq_en"
    assert [x[f"pu{k}"] for k in range(6)] == [f"zqpu{k}" for k in range(6)]
    assert [x[f"pd{k}"] for k in range(6)] == [f"zqpd{k}" for k in range(6)]
    # the replica has its own buses, not the driver's
    driver = {f"{b}{k}" for b in ("pu", "pd", "tpu") for k in range(6)}
    assert not set(x.values()) & driver
    # zqmid stays inside the slice
    assert x["zqmid"] not in ports
    assert (x["vddq"], x["vdd"], x["vss"]) == ("vddq", "vdd", "vss")


def test_zq_cal_wires_replica_vref_and_both_comparators():
    ports, body = _subckt((SPICE / "zq_cal.sp").read_text(), "zq_cal")
    (rep,) = _instances(body, "zq_replica")
    (ref,) = _instances(body, "zq_vref")
    cmps = _instances(body, "zq_comparator")
    assert rep["zq"] == "zq" and rep["zqmid"] == "zqmid" and rep["half"] == "half"
    assert [rep[f"pd{k}"] for k in range(6)] == [f"pd{k}" for k in range(6)]
    # the pull-up code through the code gate, not straight from the ports
    assert all(rep[f"pu{k}"] not in ports for k in range(6))
    assert sorted(c["inp"] for c in cmps) == ["zq", "zqmid"]
    assert all(c["inn"] == ref["vref"] for c in cmps)
    # both comparators on one gated clock, which is not the ungated port
    assert len({c["clk"] for c in cmps}) == 1 and cmps[0]["clk"] not in ports
    # out is made here (the selection), not a comparator's own output
    assert all(c["out"] != "out" for c in cmps)
    text = (SPICE / "zq_cal.sp").read_text()
    assert re.search(r"^N\S* out \S+ vdd vdd pmos_lvt", text, re.M)
    assert re.search(r"^N\S* out \S+ vss vss nmos_lvt", text, re.M)


@pytest.mark.parametrize("make", [
    lambda: zq_char.replica_deck(Path("h"), Path("n"), Path("s"), [SPICE / "zq_cal.sp"]),
    lambda: zq_char.half_deck(Path("h"), Path("n"), Path("s"), [SPICE / "zq_cal.sp"]),
    lambda: zq_char.comparator_deck(Path("h"), Path("n"), Path("s"), 0.7, 0.35, [SPICE / "zq_cal.sp"]),
    lambda: zq_char.kick_deck(Path("h"), Path("n"), Path("s"), 0.7, [SPICE / "zq_cal.sp"]),
], ids=["replica", "half", "comparator", "kick"])
def test_zq_decks_instantiate_zq_cal_and_no_zq_leaf(make):
    deck = make()
    assert f".include {SPICE / 'zq_cal.sp'}" in deck
    cells = {[w for w in line.split() if "=" not in w][-1]
             for line in _joined(deck).splitlines() if line[:1].lower() == "x"}
    assert "zq_cal" in cells
    assert not cells & {"zq_replica", "zq_vref", "zq_comparator"}


def test_the_comparator_deck_wires_half_and_en_as_the_top_does():
    deck = zq_char.comparator_deck(Path("h"), Path("n"), Path("s"), 0.7, 0.35, [SPICE / "zq_cal.sp"])
    (line,) = [l.split() for l in deck.splitlines() if l.split()[-1:] == ["zq_cal"]]
    ports, _ = _subckt((SPICE / "zq_cal.sp").read_text(), "zq_cal")
    x = dict(zip(ports, line[1:-1]))
    assert x["half"] == x["en"]


def test_zq_char_characterise_includes_zq_cal(tmp_path):
    assert zq_char.parents(ROOT, "") == [SPICE / "zq_cal.sp"]


@pytest.mark.parametrize("mod", [zq, term, bringup, block_codes], ids=lambda m: m.__name__)
def test_every_zq_calibration_runs_through_zq_char(mod):
    src = Path(mod.__file__).read_text()
    # a direct call, or the pool's submit of the same function (bench.bringup)
    assert re.search(r"zq_char\.characterise\s*[(,]", src)
    # no ZQ leaf cell wired by the bench itself
    assert not re.search(r"\b(zq_replica|zq_comparator|zq_vref)\"", src)


def test_the_lane_deck_ties_the_zq_port_and_includes_zq_cal(tmp_path):
    deck = lane.deck(Path("h.spice"), Path("c.spice"),
                     [SPICE / "tx_driver.sp", SPICE / "zq_cal.sp", SPICE / "dq_slice.sp"],
                     [Path("sources.sp"), Path("channel.sp"), Path("dram.sp")], 0.7,
                     {"pu": 33, "pd": 34, "tpu": 33, "vr": 24, "dl": 21})
    assert "Rzq zq 0 240" in deck and "Cw_zq zq 0 {cwire}" in deck
    # idle: the calibrated codes held (33 = 100001b, 34 = 100010b), cmp_en and the clock low
    lv = dict(re.findall(r"^xl_(\w+) \w+ 0 bench_level level=\{vdd\*(\d)\}", deck, re.M))
    assert [lv[f"zqpu{k}"] for k in range(6)] == list("100001")
    assert [lv[f"zqpd{k}"] for k in range(6)] == list("010001")
    assert (lv["zq_en"], lv["zq_clk"], lv["zq_sel"]) == ("0", "0", "1")
    assert lane.parents(ROOT, "") == [SPICE / "tx_driver.sp", SPICE / "zq_cal.sp",
                                      SPICE / "dq_slice.sp"]
