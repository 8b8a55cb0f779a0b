"""Every device of every block and bench deck carries its source/drain junction geometry (the
house style's junction rule, docs/house-style.md); a device line without it fails."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(ROOT.glob("ip/spice/*.sp")) + sorted(ROOT.glob("bench/**/*.sp"))
DEVICE = re.compile(r"^N\S*\s.*\b[np]mos_lvt\b", re.I)
PARAMS = ("adej", "pdej", "asej", "psej")
# Devices left bare on purpose, with the reason: the junction bench's reference devices, against
# which it measures what the geometry adds.
BARE = {"bench/blocks/junction.sp": {"Ngn3", "Ngn48", "Ngp3"}}


def devices_without_junctions(text: str) -> list[str]:
    """The device lines (BSIM-CMG instances, names starting with N) that lack one of the four
    junction parameters."""
    return [line for line in text.splitlines()
            if DEVICE.match(line) and not all(re.search(rf"\b{p}=", line) for p in PARAMS)]


def test_the_reader_finds_a_bare_device():
    text = ("Nok d g s b nmos_lvt nfin=2 adej=1 pdej=1 asej=1 psej=1\n"
            "Nbare d g s b pmos_lvt nfin=2 adej=1 pdej=1\n* Nnot a comment nmos_lvt\n")
    assert devices_without_junctions(text) == ["Nbare d g s b pmos_lvt nfin=2 adej=1 pdej=1"]


def test_the_decks_are_there():
    assert len(DECKS) > 10


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: str(p.relative_to(ROOT)))
def test_every_device_carries_its_junction_geometry(deck):
    bare = BARE.get(str(deck.relative_to(ROOT)), set())
    missing = [line for line in devices_without_junctions(deck.read_text())
               if line.split()[0] not in bare]
    assert missing == []
