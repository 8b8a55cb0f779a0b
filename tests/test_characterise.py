"""Block characterisation: every block's deck, as meas.characterise runs them, includes the
corner and connects its blocks (each block's extraction is tested beside its module,
tests/test_blocks_*.py)."""
from pathlib import Path

from meas.blocks import common, preamp, read, slicer, strobe, vref, write

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def test_decks_include_the_corner_and_connect_the_blocks(tmp_path):
    cells = ROOT / "ip/spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / f"{c}.sp").read_text() for c in
                                 ["tx_mux4", "tx_leg_pu", "tx_leg_pd", "vref_dac", "rx_preamp",
                                  "rx_slicer", "rx_demux", "strobe_delay"]))
    c = common.Corner("tt", VDD, tmp_path / "header.spice", netlist, tmp_path, ROOT)
    for text in (write.deck_write(c, 35, 36), read.deck_read_fit(c, 35, 35, 36, 0.51),
                 read.deck_read_kick(c, 35, 35, 36, 0.51),
                 strobe.deck_strobe(c), vref.deck_vref(c), slicer.deck_slicer(c),
                 preamp.deck_preamp_dc(c)):
        assert f".include {c.header}" in text and f".include {netlist}" in text
        assert "set num_threads=1" in text
    assert "tx_driver.sp" in write.deck_write(c, 35, 36)
