"""The transistor count of a deck (meas.devcount) against ngspice's own expansion, and its errors."""
import re
from pathlib import Path

import pytest

from meas import devcount

CASES = Path(__file__).parent / "cases" / "rusage"


def _listed(log: Path) -> list[str]:
    """The N elements of ngspice's `listing e` in a log (tests/cases/make_rusage_logs.sh)."""
    return re.findall(r"^\s*\d+\s*:\s*(n\S*)\s", log.read_text(), re.M | re.I)


def test_count_is_ngspices_own():
    listed = _listed(CASES / "devcount.log")
    assert len(listed) == len(set(listed)) == 19          # the deck's own count, by its header
    assert devcount.count_deck(CASES / "devcount.sp") == len(listed)


def test_chain_of_the_rusage_decks():
    # two buffers of two inverters and one inverter: 10 devices, not 5 (one a cell) or 20
    assert devcount.count_deck(CASES / "rusage_multi.sp") == 10


def test_relative_include_from_another_working_folder(tmp_path):
    # the run's working folder does not hold the include: found beside the including file
    assert devcount.count_deck(CASES / "devcount.sp", workdir=tmp_path) == 19


def _deck(tmp_path, body, name="d.sp"):
    p = tmp_path / name
    p.write_text("t\n" + body + "\n.end\n")
    return p


def test_missing_include_fails(tmp_path):
    with pytest.raises(devcount.DeviceCountError, match="no_such.sp"):
        devcount.count_deck(_deck(tmp_path, ".include no_such.sp"))
    with pytest.raises(devcount.DeviceCountError, match="missing"):
        devcount.count_deck(tmp_path / "none.sp")


def test_lib_and_self_include_fail(tmp_path):
    with pytest.raises(devcount.DeviceCountError, match=r"\.lib"):
        devcount.count_deck(_deck(tmp_path, ".lib models.lib tt"))
    with pytest.raises(devcount.DeviceCountError, match="includes itself"):
        devcount.count_deck(_deck(tmp_path, ".include d.sp"))


@pytest.mark.parametrize("body, what", [
    ("x1 a b nowhere", "not defined"),
    (".subckt c a b\nN1 a b 0 0 nmos_lvt nfin=1\n.ends\nx1 a c", "ports"),
    ("M1 d g s b nch", "transistor"),
    (".subckt c a\nM1 a a 0 0 nch\n.ends\nx1 a c", "transistor"),
    ("N1 d g s nmos_lvt", "garbled"),
    ("N1 d g s b nch nfin=1", "model"),
])
def test_netlist_errors_fail(tmp_path, body, what):
    with pytest.raises(devcount.DeviceCountError, match=what):
        devcount.count_deck(_deck(tmp_path, body))


def test_a_deck_without_devices_counts_zero(tmp_path):
    assert devcount.count_deck(_deck(tmp_path, "R1 a 0 1k\nV1 a 0 1")) == 0
