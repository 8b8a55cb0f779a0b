"""The gate length and fin width that the benches' constant-current threshold takes (100 nA x W/L
a fin, bench/driver_edges.py and the decks bench/blocks/tx_mux4.sp and tx_driver.sp) against the
kit's own model cards nmos_lvt and pmos_lvt at every corner, the card reader's known answers and
failures, and no project text that gives the kit's devices an L of 20 nm."""
import re
from pathlib import Path

import pytest

from bench import driver_edges as de
from meas import model_card

ROOT = Path(__file__).resolve().parent.parent
CARD = """* a made-up card
.model nmos_x bsimcmg_va type = 1
*******
*  geometry
+l       = 2.1e-008        xl      = 1e-009

+hfin    = 3.2e-008        tfin    = 6.5e-009
.model pmos_x bsimcmg_va type = -1
+l       = 4.2e-008        hfin    = 1.6e-008        tfin    = 6.5e-009
"""


def test_card_reader_known_answers():
    assert model_card.fin_geometry(CARD, "nmos_x") == pytest.approx((70.5e-9, 21e-9))
    # the other model of the same text: its own l (twice) and hfin (half), not the first's
    assert model_card.fin_geometry(CARD, "pmos_x") == pytest.approx((38.5e-9, 42e-9))
    assert model_card.params(CARD, "nmos_x")["type"] == 1


@pytest.mark.parametrize("text, model, message", [
    (CARD, "nmos_y", "0 `.model nmos_y` lines"),
    (CARD + CARD, "nmos_x", "2 `.model nmos_x` lines"),
    (CARD.replace("+hfin    = 3.2e-008", "+hfin    = 3.2e-0x8"), "nmos_x", "not a number"),
    (CARD.replace("tfin    = 6.5e-009\n.model pmos_x", "\n.model pmos_x"), "nmos_x", "lacks tfin"),
    (CARD.replace("\n+hfin    = 3.2e-008", "\n.param x = 1\n+hfin    = 3.2e-008"), "nmos_x",
     "lacks hfin, tfin"),
])
def test_card_reader_fails_clearly(text, model, message):
    with pytest.raises(model_card.CardError, match=re.escape(message)):
        model_card.fin_geometry(text, model)


def test_no_cards_fails(tmp_path):
    with pytest.raises(model_card.CardError, match="no model card"):
        model_card.card_files(str(tmp_path))
    with pytest.raises(model_card.CardError, match="PDK_ROOT is not set"):
        model_card.card_files("")


def test_threshold_current_is_the_cards():
    """Every card of the kit (tt, ss, ff) gives nmos_lvt and pmos_lvt the L that I_VT takes, and
    the typical card its W (the slow and fast cards' fins differ: the criterion keeps the typical)."""
    files = model_card.card_files()
    assert len(files) >= 3, [f.name for f in files]
    typical = [f for f in files if "TT" in f.name.upper()]
    assert len(typical) == 1, [f.name for f in files]
    for f in files:
        text = f.read_text()
        for model in ("nmos_lvt", "pmos_lvt"):
            w, l = model_card.fin_geometry(text, model)
            assert l == pytest.approx(de.L_GATE, rel=1e-9), (f.name, model)
            assert l == pytest.approx(21e-9, rel=1e-9), (f.name, model)
            if f in typical:
                assert w == pytest.approx(de.W_FIN, rel=1e-9), (f.name, model)
    assert de.I_VT == pytest.approx(335.714e-9, rel=1e-5)      # 352.5 nA with an L of 20 nm


@pytest.mark.parametrize("deck", ["bench/blocks/tx_mux4.sp", "bench/blocks/tx_driver.sp"])
def test_decks_carry_the_same_threshold_current(deck):
    text = (ROOT / deck).read_text()
    found = re.findall(r"when\s+id[np]\s*=\s*([0-9.eE+-]+)", text)
    assert len(found) == 2, found
    for raw in found:
        assert float(raw) == pytest.approx(de.I_VT, rel=2e-4), (deck, raw)


def test_no_text_gives_the_devices_20_nm():
    pattern = re.compile(r"\bl\s*=\s*20\s*nm", re.I)
    hits = []
    for folder in ("ip", "bench", "meas", "model", "docs", "report", "signoff", "flow"):
        for p in (ROOT / folder).rglob("*"):
            if p.is_file() and p.suffix in (".sp", ".py", ".md", ".toml", ".sv", ".tcl", ".mk"):
                for n, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
                    if pattern.search(line):
                        hits.append(f"{p.relative_to(ROOT)}:{n}")
    for line_no, line in enumerate((ROOT / "README.md").read_text().splitlines(), 1):
        if pattern.search(line):
            hits.append(f"README.md:{line_no}")
    assert hits == []
