"""bench.offset with the Vref DAC in its deck: the DAC instantiated as dq_slice instantiates it,
the code bits (known answers, the order of the bits), the control lines that set a code, the
DAC's levels read back from ngspice's output (a clipped code printed twice must agree), and the
seed count and runs at once as parameters."""
import re
from pathlib import Path

import pytest

from bench import offset as bo
from meas import offset as om
from meas.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def test_code_bits_least_significant_first():
    assert bo.code_bits(0) == [0] * 6
    assert bo.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert bo.code_bits(38) == [0, 1, 1, 0, 0, 1]
    assert bo.code_bits(63) == [1] * 6
    with pytest.raises(ValueError):
        bo.code_bits(64)
    with pytest.raises(ValueError):
        bo.code_bits(-1)


def test_set_code_lines_walk_the_bits_in_order():
    lines = bo.set_code_lines("$c1s")
    assert lines[0] == "let cw = $c1s"
    alters = [l for l in lines if l.startswith("alter")]
    assert alters == [f"alter vb{k} dc = $vbs" for k in range(6)]
    # each bit: the remainder of cw by 2, then cw halved (the least significant bit first)
    assert lines[1:3] == ["let bk = cw - 2 * floor(cw / 2)", "let cw = floor(cw / 2)"]


def test_deck_instantiates_the_dac_as_dq_slice_does(tmp_path):
    d = bo.deck(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "s.sp",
                ROOT / "ip" / "spice" / "vref_dac.sp", 0.7, 5)
    slice_line = [l for l in (ROOT / "ip" / "spice" / "dq_slice.sp").read_text().splitlines()
                  if l.startswith("xvref ")]
    assert len(slice_line) == 1
    want = slice_line[0].split()
    got = [l for l in d.splitlines() if l.startswith("xvref ")]
    assert len(got) == 1
    g = got[0].split()
    # the same ports in the same order (the slice's vss is the deck's ground)
    assert g[1:8] == want[1:8] and g[-1] == want[-1] == "vref_dac" and g[9] == "0"
    assert f".include {ROOT / 'ip' / 'spice' / 'vref_dac.sp'}" in d
    # no bench source on vref any more; the code bits from sources behind the bench impedance
    assert not re.search(r"^[Vv]\S*\s+vref", d, re.M)
    c0 = om.nearest_code(bo.data_centre(0.7), 0.7)
    for k, b in enumerate(bo.code_bits(c0)):
        assert f"Vb{k} vr{k}_s 0 dc {{vdd*{b}}}" in d
        assert f"Rb{k} vr{k}_s vr{k} {bo.R_CODE:g}" in d
    assert "Cw_vref vref 0 {cwire}" in d


def _levels_text(codes, volts):
    out = []
    for (nc, nv), c, v in zip(bo.level_names(), codes, volts):
        out += [f"{nc} = {c:.10e}", f"{nv} = {v:.10e}"]
    return "\n".join(out)


def test_dac_levels_read_back_and_clipped_codes_agree():
    n = 2 * bo.N_LEVELS + 1
    codes = list(range(20, 20 + n))
    volts = [0.47 + 0.0037 * k for k in range(n)]
    from meas import ngspice
    names = [x for p in bo.level_names() for x in p]
    v = ngspice.parse_values(_levels_text(codes, volts), names)
    lv = bo.dac_levels(v)
    assert sorted(lv) == codes and lv[20 + n - 1] == pytest.approx(volts[-1])
    # clipped at code 0: the same code printed for several offsets, with the same level
    v2 = dict(v)
    for k, (nc, nv) in enumerate(bo.level_names()[:3]):
        v2[nc], v2[nv] = 0.0, 0.42
    assert bo.dac_levels(v2)[0] == pytest.approx(0.42)
    v2[bo.level_names()[1][1]] = 0.43
    with pytest.raises(SimulationError):
        bo.dac_levels(v2)
    v3 = dict(v)
    v3[bo.level_names()[0][0]] = 20.5
    with pytest.raises(SimulationError):
        bo.dac_levels(v3)


def test_seed_count_and_jobs_are_parameters():
    a = bo.parse_args([])
    assert (a.seeds, a.jobs) == (bo.N_SEEDS, 1) and bo.N_SEEDS == 20
    a = bo.parse_args(["--seeds", "200", "-j", "3"])
    assert (a.seeds, a.jobs) == (200, 3)
    for bad in (["--seeds", "0"], ["-j", "0"], ["--seeds", "2.5"]):
        with pytest.raises(SystemExit):
            bo.parse_args(bad)
