"""bench.offset: the mismatch written into the bench's copy of the cells (sigma per fin count, the
same draw for a device whatever its size, every device reached or an error), the data's centre,
and the check of ngspice's pause messages."""
import math

import numpy as np
import pytest

from bench import offset as bo
from meas.ngspice import SimulationError

CELLS = """* two cells
.subckt rx_preamp pad vref en outp outn vdd vss
Nin_pad outn pad tail vss nmos_lvt nfin=12
Nin_ref outp vref tail vss nmos_lvt nfin=48
Rload_p vdd outp {1k*rspread}
.ends rx_preamp

.subckt rx_slicer inp inn clk q qb vdd vss
Nin_p xp inp tail vss nmos_lvt nfin=2
Nin_n xn inn tail vss nmos_lvt nfin=8 m=2
+ 
Cw_xp xp 0 {cwire}
.ends rx_slicer
"""


def test_sigma_follows_the_fins_and_the_draw_the_name():
    text, devs = bo.mismatch_netlist(CELLS, seed=3, sigma_vt2=0.012)
    pre = {n: (f, dv) for n, f, dv in devs["xpre"]}
    z12 = bo.draw(3, "xpre.nin_pad")
    assert pre["Nin_pad"][1] == pytest.approx(0.012 * math.sqrt(2 / 12) * z12, rel=1e-12)
    assert pre["Nin_ref"][1] == pytest.approx(0.012 * math.sqrt(2 / 48) * bo.draw(3, "xpre.nin_ref"))
    se = {n: (f, dv) for n, f, dv in devs["xse"]}
    assert se["Nin_n"][0] == 16          # nfin x m
    assert se["Nin_n"][1] == pytest.approx(0.012 * math.sqrt(2 / 16) * bo.draw(3, "xse.nin_n"))
    # the two slicer copies draw apart; the same seed draws the same
    so = {n: dv for n, f, dv in devs["xso"]}
    assert so["Nin_p"] != se["Nin_p"][1]
    assert bo.mismatch_netlist(CELLS, 3, 0.012)[0] == text
    assert bo.mismatch_netlist(CELLS, 4, 0.012)[0] != text
    assert ".subckt rx_slicer_me " in text and ".subckt rx_slicer_mo " in text
    assert ".subckt rx_preamp_mm " in text and "Rload_p vdd outp {1k*rspread}" in text
    assert text.count("delvtrand=") == 6


def test_draws_are_standard_normal():
    z = np.array([bo.draw(s, f"x.n{k}") for s in range(1, 41) for k in range(50)])
    assert abs(z.mean()) < 0.05 and abs(z.std() - 1) < 0.05


def test_unreachable_devices_fail():
    with pytest.raises(bo.NetlistError, match="subcircuit call"):
        bo.mismatch_netlist(CELLS.replace("Cw_xp xp 0 {cwire}", "Xinv a b inv"), 1, 0.012)
    with pytest.raises(bo.NetlistError, match="no nfin"):
        bo.mismatch_netlist(CELLS.replace("nfin=2", "w=2"), 1, 0.012)
    with pytest.raises(bo.NetlistError, match="already"):
        bo.mismatch_netlist(CELLS.replace("nfin=2", "nfin=2 delvtrand=0.01"), 1, 0.012)
    with pytest.raises(bo.NetlistError, match="not a BSIM-CMG"):
        bo.mismatch_netlist(CELLS.replace("Nin_p xp", "Min_p xp"), 1, 0.012)
    with pytest.raises(bo.NetlistError, match="0 definitions"):
        bo.mismatch_netlist(CELLS.replace("rx_slicer", "rx_other"), 1, 0.012)
    with pytest.raises(bo.NetlistError, match="no .ends"):
        bo.mismatch_netlist(CELLS.replace(".ends rx_slicer", ""), 1, 0.012)


def test_header_sigma_and_data_centre():
    assert bo.header_sigma(".param vdd=0.7\n.param sigma_vt2=0.012\n") == pytest.approx(0.012)
    assert bo.header_sigma(".param vdd=0.7\n") is None
    assert bo.data_centre(0.7) == pytest.approx(0.7 * (1 + 34 / 74) / 2)


LOG_OK = """12: condition met: stop  when time > 3.85e-10
doAnalyses: Too many iterations without convergence

tran simulation interrupted
13: condition met: stop  when time > 4.5e-10
doAnalyses: pause requested
simulation interrupted
"""


def test_pause_messages():
    bo.check_pauses(LOG_OK)
    bo.check_pauses(LOG_OK.replace("doAnalyses: Too many iterations without convergence\n", ""))
    with pytest.raises(SimulationError):
        bo.check_pauses(LOG_OK + "doAnalyses: Too many iterations without convergence\n")
    with pytest.raises(SimulationError, match="not at the first pause"):
        bo.check_pauses("doAnalyses: Too many iterations without convergence\n" + LOG_OK.split("\n", 3)[3])
    with pytest.raises(SimulationError, match="0 pauses"):
        bo.check_pauses("no pause at all\n")
