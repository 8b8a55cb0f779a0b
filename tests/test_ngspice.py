"""ngspice runner and readers: a real short run with a known answer; missing or garbled output."""
from pathlib import Path

import numpy as np
import pytest

from meas import ngspice

CASES = Path(__file__).parent / "cases"


def test_real_rc_run_known_answer(tmp_path):
    # 1 kohm into 1 pF from a 1 V step at 100 ps: v(b) = 1 - exp(-(t - 100 ps) / 1 ns)
    deck = tmp_path / "rc.sp"
    deck.write_text("""rc test
V1 a 0 pwl(0 0 99.5p 0 100.5p 1)
R1 a b 1k
C1 b 0 1p
.control
tran 1p 3n 0 1p
meas tran vb_at_1n1 find v(b) at=1.1e-9
linearize v(a) v(b) i(v1)
set wr_singlescale
set wr_vecnames
wrdata rc.dat v(a) v(b) i(v1)
quit
.endc
.end
""")
    text = ngspice.run(deck, tmp_path / "rc.log")
    vals = ngspice.parse_values(text, ["vb_at_1n1"])
    assert vals["vb_at_1n1"] == pytest.approx(1 - np.exp(-1.0), rel=2e-3)
    wf = ngspice.read_wrdata(tmp_path / "rc.dat", t_end=3e-9, step=1e-12)
    assert wf.t[-1] == pytest.approx(3e-9)
    k = int(round(2.1e-9 / 1e-12))
    assert wf["v(b)"][k] == pytest.approx(1 - np.exp(-2.0), rel=2e-3)
    # the source delivers the capacitor's current: i(v1) = -(1 - v(b)) / 1 kohm
    assert wf["i(v1)"][k] == pytest.approx(-(1 - wf["v(b)"][k]) / 1e3, rel=1e-2)


def test_deck_with_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nx1 a 0 no_such_subckt\nR1 a 0 1k\n.control\ntran 1p 10p\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "bad.log")


def test_aborted_log_fails_even_if_exit_code_was_0():
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.check_log((CASES / "ngspice_aborted.log").read_text())


def test_error_line_fails():
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.check_log((CASES / "ngspice_error.log").read_text())


def test_clean_log_passes_and_values_parse():
    text = (CASES / "ngspice_clean.log").read_text()
    ngspice.check_log(text)
    v = ngspice.parse_values(text, ["chan_flight_s", "Transient analysis time"])
    assert v == {"chan_flight_s": 2.5e-10, "Transient analysis time": 56.198}


def test_missing_value_fails():
    with pytest.raises(ngspice.SimulationError, match="no value for eye_x"):
        ngspice.parse_values("a = 1\n", ["eye_x"])


def test_garbled_value_fails():
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.parse_values("a = 1.2.3e\n", ["a"])


def test_ok_file_reads():
    wf = ngspice.read_wrdata(CASES / "ngspice_ok.dat", t_end=3e-12, step=1e-12)
    assert wf.names == ["time", "v(a)", "i(v1)"]
    assert wf["v(a)"][3] == pytest.approx(0.3)
    with pytest.raises(ngspice.SimulationError, match="no vector"):
        wf["v(zz)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_wrdata(tmp_path / "none.dat")


@pytest.mark.parametrize("name, msg", [("ngspice_garbled.dat", "not a number"),
                                       ("ngspice_ragged.dat", "columns"),
                                       ("ngspice_nan.dat", "not finite")])
def test_garbled_files_fail(name, msg):
    with pytest.raises(ngspice.SimulationError, match=msg):
        ngspice.read_wrdata(CASES / name)


def test_short_transient_fails():
    with pytest.raises(ngspice.SimulationError, match="before its end"):
        ngspice.read_wrdata(CASES / "ngspice_ok.dat", t_end=38e-9, step=1e-12)


def test_wrong_step_fails():
    with pytest.raises(ngspice.SimulationError, match="fixed"):
        ngspice.read_wrdata(CASES / "ngspice_ok.dat", step=2e-12)


def test_junction_geometry_scales_with_fins():
    """Two fins: area 2 x 27 nm x 33 nm, perimeter 2 x 27 nm, the same at drain and source."""
    j = ngspice.junction(2)
    parts = dict(p.split("=") for p in j.split())
    assert set(parts) == {"adej", "pdej", "asej", "psej"}
    assert float(parts["adej"]) == pytest.approx(1.782e-15, rel=1e-6)
    assert float(parts["asej"]) == pytest.approx(1.782e-15, rel=1e-6)
    assert float(parts["pdej"]) == pytest.approx(5.4e-8, rel=1e-6)
    assert float(parts["psej"]) == pytest.approx(5.4e-8, rel=1e-6)
    assert j.startswith(" ")
    # four times the fins, four times each figure (not twice: the perimeter is not the rectangle's)
    assert float(dict(p.split("=") for p in ngspice.junction(8).split())["pdej"]) == \
        pytest.approx(4 * 5.4e-8, rel=1e-6)


@pytest.mark.parametrize("bad", [0, -3, 2.5, "2", None])
def test_junction_geometry_rejects_a_bad_fin_count(bad):
    with pytest.raises(ValueError):
        ngspice.junction(bad)
