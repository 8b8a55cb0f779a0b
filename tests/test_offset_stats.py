"""The offset bench's statistics over many seeds (meas.offset.offset_stats), the training on the
DAC's own levels, and the page generator (report.offset_stats): known answers, both orders where
a worst is picked, and missing or garbled inputs failing with a clear error."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from meas import offset as om
from report import offset_stats as rs

CASES = Path(__file__).parent / "cases" / "offset_stats"


def test_chi_square_bound_known_answer():
    # chi2 0.05 quantile, 19 degrees of freedom: 10.117 (tables); 20: 10.851
    assert om.chi2_lower_quantile(0.05, 19) == pytest.approx(10.117, abs=1e-3)
    assert om.sigma_upper(4.1e-3, 19) == pytest.approx(4.1e-3 * math.sqrt(19 / 10.117), rel=1e-4)
    assert om.sigma_upper(1.0, 200) == pytest.approx(math.sqrt(200 / 168.279), rel=1e-4)
    # more seeds, a tighter bound, never below the sigma itself
    assert 1.0 < om.sigma_upper(1.0, 200) < om.sigma_upper(1.0, 20)
    with pytest.raises(ValueError):
        om.sigma_upper(float("nan"), 20)
    with pytest.raises(ValueError):
        om.chi2_lower_quantile(0.05, 0)


def test_offset_stats_known_answer_and_both_orders():
    r = np.array([[3e-3, -1e-3], [-2e-3, -5e-3]])
    h = np.array([[1e-3, 2e-3], [0.5e-3, -4e-3]])       # a negative hysteresis counts by size
    st = om.offset_stats(r, h, [7, 8])
    assert (st.worst, st.worst_seed, st.worst_side) == (pytest.approx(5e-3), 8, "odd")
    assert st.worst_with_hyst == pytest.approx(7e-3)
    assert st.hyst_max == pytest.approx(4e-3)
    sigma = math.sqrt((9 + 1 + 4 + 25) / 4) * 1e-3
    assert st.sigma == pytest.approx(sigma)
    assert st.est_999 == pytest.approx(3.2905267 * sigma + 2e-3)
    assert st.sigma_u95 == pytest.approx(sigma * math.sqrt(2 / om.chi2_lower_quantile(0.05, 2)))
    assert st.est_999_u95 == pytest.approx(3.2905267 * st.sigma_u95 + 2e-3)
    # one slicer's sigma from the difference: (3 - -1) / sqrt 2 and (-2 - -5) / sqrt 2
    assert st.sigma_one == pytest.approx(math.sqrt((16 + 9) / 4) * 1e-3)
    # the other order of seeds and of slicers picks the same worst
    st2 = om.offset_stats(r[::-1, ::-1], h[::-1, ::-1], [8, 7])
    assert (st2.worst, st2.worst_seed, st2.worst_side) == (pytest.approx(5e-3), 8, "even")
    assert st2.sigma == pytest.approx(sigma) and st2.est_999 == pytest.approx(st.est_999)


def test_offset_stats_bad_inputs_fail():
    r = np.zeros((3, 2))
    with pytest.raises(ValueError):
        om.offset_stats(r, np.zeros((2, 2)), [1, 2, 3])
    with pytest.raises(ValueError):
        om.offset_stats(r, np.zeros((3, 2)), [1, 2])
    with pytest.raises(ValueError):
        om.offset_stats(r, np.zeros((3, 2)), [1, 1, 2])
    bad = r.copy()
    bad[1, 0] = np.nan
    with pytest.raises(ValueError):
        om.offset_stats(bad, np.zeros((3, 2)), [1, 2, 3])
    with pytest.raises(ValueError):
        om.offset_stats(np.zeros((1, 2)), np.zeros((1, 2)), [1])


def test_training_on_the_dacs_own_levels():
    vddq = 0.7
    grid = {c: float(om.vref_level(c, vddq)) for c in range(20, 27)}
    # on the nominal grid the pair (offsets +1 / +2 mV at the pad) trains the code nearest
    # v_c - 1.5 mV; the same levels given explicitly train the same code
    vc = float(om.vref_level(23, vddq)) + 1.5e-3
    t0 = om.train([1e-3, 2e-3], [2.0, 2.0], vc, vddq)
    t1 = om.train([1e-3, 2e-3], [2.0, 2.0], vc, vddq, grid)
    assert t0.code == t1.code == 23
    # an INL that lowers code 23's level by 3 mV (more than half a step) moves the code to 24
    inl = dict(grid)
    inl[23] -= 3e-3
    inl[24] -= 3e-3
    t2 = om.train([1e-3, 2e-3], [2.0, 2.0], vc + 1.5e-3, vddq, inl)
    t3 = om.train([1e-3, 2e-3], [2.0, 2.0], vc + 1.5e-3, vddq, grid)
    assert t3.code == 23 and t2.code == 24
    assert t2.vref == pytest.approx(inl[24])
    assert t2.residual_in[1] == pytest.approx((inl[24] + 2e-3 - vc - 1.5e-3) * 2.0)
    # the nearest at the edge of the levels given: a code beyond might be nearer
    with pytest.raises(ValueError):
        om.train([1e-3, 2e-3], [2.0, 2.0], float(om.vref_level(30, vddq)), vddq, grid)
    with pytest.raises(ValueError):
        om.train([1e-3, 2e-3], [2.0, 2.0], vc, vddq, {23: 0.5, 25: 0.51})
    with pytest.raises(ValueError):
        om.train([1e-3, 2e-3], [2.0, 2.0], vc, vddq, {22: 0.5, 23: 0.49, 24: 0.51})


def _seed(i, re_, ro, he, ho, g=2.0, code=23):
    return {"seed": i, "gain_even": g, "gain_odd": g,
            "trip_even": {"hysteresis": he / g}, "trip_odd": {"hysteresis": ho / g},
            "trained": {"code": code, "residual_in": [re_, ro]}}


def write_point(tmp: Path, seeds, log_lines) -> Path:
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "offset.json").write_text(json.dumps({"sigma_vt2": 0.012, "vdd": 0.665,
                                                 "seeds": seeds}))
    (tmp / "command.log").write_text("\n".join(log_lines) + "\n")
    return tmp


def test_page_from_a_point_known_answer(tmp_path):
    seeds = [_seed(1, 3e-3, -1e-3, 1e-3, 2e-3), _seed(2, -2e-3, -5e-3, 0.5e-3, 4e-3, code=24)]
    log = (CASES / "command.log").read_text().splitlines()
    p = write_point(tmp_path / "pt", seeds, log)
    out = tmp_path / "page.md"
    assert rs.main([str(p), "--commit", "abc1234", "--command", "make offset-200",
                    "--out", str(out)]) == 0
    text = out.read_text()
    assert "commit abc1234" in text and "`make offset-200`" in text
    assert "| worst residual at a slicer's input | 5.00 (seed 2, odd slicer) | mV |" in text
    assert "| 99.9 % estimate, 3.29 sigma + half the hysteresis | 12.27 | mV |" in text
    assert "| trained Vref codes | 23 to 24 | |" in text
    assert "schematic's" in text


def test_page_refuses_disagreeing_or_missing_inputs(tmp_path):
    seeds = [_seed(1, 3e-3, -1e-3, 1e-3, 2e-3), _seed(2, -2e-3, -5e-3, 0.5e-3, 4e-3)]
    log = (CASES / "command.log").read_text().replace("worst_mv = 5", "worst_mv = 2.5")
    p = write_point(tmp_path / "bad", seeds, log.splitlines())
    out = tmp_path / "page.md"
    assert rs.main([str(p), "--commit", "x", "--command", "c", "--out", str(out)]) == 1
    assert not out.exists()
    p2 = write_point(tmp_path / "nolog", seeds, ["seeds = 2"])
    assert rs.main([str(p2), "--commit", "x", "--command", "c", "--out", str(out)]) == 1
    (p2 / "offset.json").unlink()
    assert rs.main([str(p2), "--commit", "x", "--command", "c", "--out", str(out)]) == 1
    p3 = write_point(tmp_path / "short", [{"seed": 1}], (CASES / "command.log").read_text()
                     .splitlines())
    assert rs.main([str(p3), "--commit", "x", "--command", "c", "--out", str(out)]) == 1
    assert not out.exists()


def test_stopped_run_needs_its_header_and_complete_seeds(tmp_path):
    p = tmp_path / "stopped"
    p.mkdir()
    out = tmp_path / "page.md"
    # no header: an error, nothing written
    assert rs.main([str(p), "--commit", "x", "--command", "c", "--stopped", "200",
                    "--out", str(out)]) == 1
    (p / "header.spice").write_text("* ss\n.param vdd=0.665\n.param sigma_vt2=0.012\n")
    # a header but no complete seed (a log without its analysis time, no waveforms)
    (p / "offset_s01.log").write_text("ngspice output, cut short\n")
    assert rs.main([str(p), "--commit", "x", "--command", "c", "--stopped", "200",
                    "--out", str(out)]) == 1
    assert not out.exists()
