"""What the lane's energy per bit counts, as the README and the datasheet state it (docs/datasheet.md,
What the energy per bit counts): the currents of the slice's vdd and vddq sources and of the
DRAM's supply are the only ones the lane deck writes, each of those sources feeds only what the
pages say, and the bench's clock, data, enable, code and strobe sources stay out."""
import re
from pathlib import Path

from bench import lane

ROOT = Path(__file__).resolve().parent.parent
CODES = {"pu": 33, "pd": 34, "tpu": 33, "vr": 24, "dl": 21}


def _deck():
    text = lane.deck(Path("h.spice"), Path("c.spice"), [ROOT / "ip/spice/dq_slice.sp"],
                     [Path("sources.sp"), Path("channel.sp"), Path("dram.sp")], 0.7, CODES)
    return re.sub(r"\n\+", " ", text).splitlines()


def test_only_the_three_supplies_currents_are_written():
    currents = {w for w in lane.WAVES if w.startswith("i(")}
    assert currents == {"i(vvdd)", "i(vvddq)", "i(vdram)"}


def test_each_counted_source_feeds_what_the_pages_say():
    lines = _deck()
    source = {ln.split()[0].lower(): ln.split()[1] for ln in lines if ln and ln[0] in "Vv"}
    assert (source["vvdd"], source["vvddq"], source["vdram"]) == ("vdd", "vddq", "vddq_dram")
    users = {node: [ln.split()[0] for ln in lines if ln and ln[0] in "xX" and node in ln.split()[1:]]
             for node in ("vdd", "vddq", "vddq_dram")}
    assert users["vdd"] == ["xdut"] and users["vddq"] == ["xdut"]   # the slice alone
    assert users["vddq_dram"] == ["xdram"]                          # the DRAM's end alone
    dut = next(ln for ln in lines if ln.startswith("xdut "))
    assert dut.split()[-4:] == ["vddq", "vdd", "0", "dq_slice"]


def test_the_bench_sources_are_not_counted():
    lines = _deck()
    names = {ln.split()[0].lower() for ln in lines if ln and ln[0] in "VvXx"}
    # the serialiser's bits, the clock phases, the enables, the strobe driver's supply and the
    # neighbours' supplies are sources of the bench, none of whose currents is written
    for n in ("vd0", "vd1", "vd2", "vd3", "xck0", "xck90", "xck180", "xck270", "vtxen", "vrxen",
              "vdqs", "vnbc", "vnbd"):
        assert n in names, n
        assert f"i({n})" not in lane.WAVES
