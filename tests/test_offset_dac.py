"""bench.offset with the Vref DAC in its deck: the DAC instantiated as dq_slice instantiates it,
the code bits (known answers, the order of the bits), the control lines that set a code, the
DAC's levels deck (each code set and read back in order, garbled output fails), the codes whose
levels are simulated, a seed's Vref against the levels deck's, the seed deck's own Vref readings,
the two searches' common cells, and the seed count and runs at once as parameters."""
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


def _levels_text(codes, volts, vdd=0.7):
    out = []
    for k, (c, v) in enumerate(zip(codes, volts)):
        out += [f"lvl_code_{k} = {c:.10e}", f"lvl_vref_{k} = {v:.10e}", f"lvl_vdd_{k} = {vdd:.10e}"]
    return "\n".join(out) + "\n"


def test_levels_deck_sets_each_code_and_reads_back(tmp_path):
    d = bo.levels_deck(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "s.sp",
                       ROOT / "ip" / "spice" / "vref_dac.sp", 0.7, [38, 1], "first")
    lines = d.splitlines()
    # the same circuit as a seed's deck, nominal cells
    seed = bo.deck(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "s.sp",
                   ROOT / "ip" / "spice" / "vref_dac.sp", 0.7, 5)
    circuit = lambda t: [l for l in t.splitlines()[1:t.splitlines().index(".control")]]
    assert circuit(d) == circuit(seed)
    # code 38 = bits 0,1,1,0,0,1 (LSB first) on vb0..vb5, then an operating point; then code 1
    k = lines.index("let lvl_code_0 = 38")
    assert lines[k - 7:k] == [f"alter vb{j} dc = {0.7 * b:.9g}" for j, b in
                              enumerate([0, 1, 1, 0, 0, 1])] + ["op"]
    assert "alter vb1 dc = 0.7" in lines[k - 7:k] and "alter vb0 dc = 0" in lines[k - 7:k]
    k1 = lines.index("let lvl_code_1 = 1")
    assert lines[k1 - 7:k1 - 1] == [f"alter vb{j} dc = {0.7 * b:.9g}" for j, b in
                                    enumerate([1, 0, 0, 0, 0, 0])]
    with pytest.raises(ValueError):
        bo.levels_deck(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "s.sp",
                       ROOT / "ip" / "spice" / "vref_dac.sp", 0.7, [3, 3], "x")
    lv = bo.read_levels(_levels_text([38, 1], [0.5757, 0.4238]), [38, 1], 0.7)
    assert lv == {38: pytest.approx(0.5757), 1: pytest.approx(0.4238)}
    # the other order: the printed k-th level belongs to the k-th code asked
    with pytest.raises(SimulationError, match="code 1 for its level 0"):
        bo.read_levels(_levels_text([1, 38], [0.4238, 0.5757]), [38, 1], 0.7)
    with pytest.raises(SimulationError, match="vdd"):
        bo.read_levels(_levels_text([38, 1], [0.5757, 0.4238], vdd=0.665), [38, 1], 0.7)
    with pytest.raises(SimulationError):
        bo.read_levels(_levels_text([38], [0.5757]), [38, 1], 0.7)


def test_the_codes_whose_levels_are_simulated():
    c0 = om.nearest_code(bo.data_centre(0.7), 0.7)
    assert c0 == 23
    assert bo.levels_first(0.7) == list(range(23 - bo.LEVELS_FIRST, 23 + bo.LEVELS_FIRST + 1))
    assert bo.codes_for(25) == [22, 23, 24, 25, 26, 27, 28]
    assert bo.codes_for(1) == [0, 1, 2, 3, 4]              # clipped at the ends
    assert bo.codes_for(62) == [59, 60, 61, 62, 63]
    lv = {c: 0.42 + 0.0039 * c for c in range(16, 31)}
    assert sorted(bo.levels_about(lv, 25)) == [22, 23, 24, 25, 26, 27, 28]
    with pytest.raises(SimulationError, match=r"\[31\]"):
        bo.levels_about(lv, 28)


def test_a_seeds_vref_against_the_levels_deck():
    lv = {c: 0.42 + 0.0039 * c for c in range(16, 31)}
    v = {"c1": 25, "vref_c0": lv[23] + 3e-6, "vr1": lv[25] - 3e-6}
    assert sorted(bo.check_levels(7, v, lv, 0.7)) == list(range(22, 29))
    for name, code in (("vr1", 25), ("vref_c0", 23)):
        for sign in (+1, -1):
            bad = dict(v, **{name: lv[code] + sign * 11e-6})
            with pytest.raises(SimulationError, match=f"code {code} read"):
                bo.check_levels(7, bad, lv, 0.7)
    with pytest.raises(SimulationError, match="no simulated DAC level at code 31"):
        bo.check_levels(7, dict(v, c1=31, vr1=0.54), lv, 0.7)


def test_levels_from_the_run_folders_logs(tmp_path):
    for tag, codes, volts in (("first", [22, 23], [0.5055, 0.5094]), ("more", [24], [0.5133])):
        (tmp_path / f"offset_levels_{tag}.sp").write_text("\n".join(
            f"let lvl_code_{k} = {c}" for k, c in enumerate(codes)) + "\n")
        (tmp_path / f"offset_levels_{tag}.log").write_text(_levels_text(codes, volts))
    assert bo.levels_from_logs(tmp_path, 0.7) == {22: pytest.approx(0.5055),
                                                  23: pytest.approx(0.5094),
                                                  24: pytest.approx(0.5133)}
    (tmp_path / "offset_levels_more.sp").write_text("let lvl_code_0 = 23\n")
    (tmp_path / "offset_levels_more.log").write_text(_levels_text([23], [0.5095]))
    with pytest.raises(SimulationError, match="read twice"):
        bo.levels_from_logs(tmp_path, 0.7)
    with pytest.raises(SimulationError, match="no levels deck"):
        bo.levels_from_logs(tmp_path / "none", 0.7)
    assert bo.seed_code("c1 = 2.5000000000e+01\n") == 25
    with pytest.raises(SimulationError):
        bo.seed_code("c1 = 2.5500000000e+01\n")


def test_seed_deck_reads_vref_at_the_data_centre_and_runs_no_op(tmp_path):
    d = bo.deck(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "s.sp",
                ROOT / "ip" / "spice" / "vref_dac.sp", 0.7, 5)
    lines = d.splitlines()
    assert "op" not in lines            # the sweeps' first points are the operating points
    vc = bo.data_centre(0.7)
    sweeps = [l.split() for l in lines if l.startswith("dc vlvl ")]
    assert len(sweeps) == 2
    for (_, _, a, b, st), name in zip(sweeps, ("vref_c0", "vr1")):
        k = int(re.search(rf"^let {name} = v\(vref\)\[(\d+)\]$", d, re.M).group(1))
        assert float(a) + k * float(st) == pytest.approx(vc, abs=1e-9)
        assert float(a) + 2 * k * float(st) == pytest.approx(float(b), abs=1e-9)
    # the code c1 set before the second sweep, which reads vr1
    i_c1 = lines.index('set c1s = "$&c1"')
    assert lines[i_c1 + 1] == "let cw = $c1s"
    assert lines.index("dc " + " ".join(sweeps[1][1:])) > i_c1


def test_both_searches_cut_the_same_cells():
    cell0 = 2 * bo.B0 / 2 ** bo.N_BISECT
    cell1 = 2 * bo.B1 / 2 ** bo.N_BISECT1
    assert cell0 == pytest.approx(0.1875e-3) and cell1 == pytest.approx(cell0)
    d = bo.deck(Path("h"), Path("c"), Path("s"), ROOT / "ip" / "spice" / "vref_dac.sp", 0.7, 1)
    assert f"            let nbmax = {bo.N_BISECT1}" in d.splitlines()
    assert f"            let lo0 = c2 - {bo.B1:.6e}" in d.splitlines()


def test_nominal_cells_carry_no_mismatch():
    text = (ROOT / "ip" / "spice" / "rx_preamp.sp").read_text() + \
        (ROOT / "ip" / "spice" / "rx_slicer.sp").read_text()
    nom = bo.nominal_netlist(text)
    assert "delvtrand" not in nom
    for new in ("rx_preamp_mm", "rx_slicer_me", "rx_slicer_mo"):
        assert re.search(rf"^\.subckt {new} ", nom, re.M)
    mm, _ = bo.mismatch_netlist(text, 3, 0.012)
    strip = lambda t: [re.sub(r" delvtrand=\S+", "", l) for l in t.splitlines()[1:]]
    assert strip(nom) == strip(mm)


def test_seed_count_and_jobs_are_parameters():
    a = bo.parse_args([])
    assert (a.seeds, a.jobs) == (bo.N_SEEDS, 1) and bo.N_SEEDS == 20
    a = bo.parse_args(["--seeds", "200", "-j", "3"])
    assert (a.seeds, a.jobs) == (200, 3)
    for bad in (["--seeds", "0"], ["-j", "0"], ["--seeds", "2.5"]):
        with pytest.raises(SystemExit):
            bo.parse_args(bad)


def test_renamed_cells_close_under_their_new_names_and_count(tmp_path):
    # The clean-clone sign-off run of commit 5fcfdd0 stopped the offset bench at every corner:
    # the renamed blocks kept `.ends rx_preamp`, which the project's deck reader (meas.devcount)
    # refuses as closing `.subckt rx_preamp_mm`.
    from meas import devcount
    text = (ROOT / "ip" / "spice" / "rx_preamp.sp").read_text() + \
        (ROOT / "ip" / "spice" / "rx_slicer.sp").read_text()
    n_pre = len(re.findall(r"^N\S*\s", "\n".join(bo.subckt_block(text, "rx_preamp")), re.M | re.I))
    n_sl = len(re.findall(r"^N\S*\s", "\n".join(bo.subckt_block(text, "rx_slicer")), re.M | re.I))
    assert n_pre > 0 and n_sl > 0
    for cells in (bo.nominal_netlist(text), bo.mismatch_netlist(text, 3, 0.012)[0]):
        for new in ("rx_preamp_mm", "rx_slicer_me", "rx_slicer_mo"):
            assert not re.search(r"^\s*\.ends\s+(rx_preamp|rx_slicer)\s*$", cells, re.M | re.I)
        (tmp_path / "cells.sp").write_text(cells)
        (tmp_path / "deck.sp").write_text(
            "* deck\n.include cells.sp\n"
            "xpre pad vref en outp outn vdd 0 rx_preamp_mm\n"
            "xse outp outn clk qe qbe vdd 0 rx_slicer_me\n"
            "xso outp outn clkb qo qbo vdd 0 rx_slicer_mo\n.end\n")
        assert devcount.count_deck(tmp_path / "deck.sp", tmp_path) == n_pre + 2 * n_sl
