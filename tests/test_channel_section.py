"""One section of the channel netlist against its laws, and the cross-section's formulas.

The section test runs an .ac of one board section of the victim, its elements taken from the
generated netlist (bench/models/channel.sp): a 1 A source into the series branch (skin pairs and
L0, its far end grounded) gives R(f) = Re V, and into the dielectric branches at the section's far
node gives G(f) = Re (1 / V); both against the generator's laws (R(f) of the board's cross-section,
G(f) = omega C tan d) over the fits' bands, within the fit errors the generator states. The
formula tests hold the cross-section's pieces against known answers (the parallel-plate limit, the
skin depth of copper, the strip's DC resistance, the laws' limits), each tight enough to catch a
factor of 2.
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.models import channel as ch  # noqa: E402


@pytest.fixture(scope="module", autouse=True)
def need_ngspice():
    ch.ngspice()


def board_section_index() -> int:
    """A section of the board in the middle of the line (not the segment's first, which holds
    the segment's R_dc)."""
    segs = ch.DEFAULT.segments
    assert segs[1].name == "board"
    return segs[0].n + segs[1].n // 2


def section_elements(text: str, j: int) -> dict[str, list[str]]:
    """The element lines of victim section j: the series branch and the dielectric branches."""
    series = [ln for ln in text.splitlines()
              if re.match(rf"^(R|L)dqs{j}_\d+ ", ln) or re.match(rf"^Ldq{j} ", ln)]
    diel = [ln for ln in text.splitlines() if re.match(rf"^(R|C)dqd{j}_\d+ ", ln)]
    if not series or not diel:
        raise AssertionError(f"section {j} of dq is not in the netlist")
    return {"series": series, "diel": diel}


def section_ac(netlist: Path, j: int, f: np.ndarray, workdir: Path
               ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(f, R(f), G(f)) of victim section j of netlist, from one ngspice .ac (f as ngspice ran it,
    its ends rounded to 6 digits)."""
    el = section_elements(netlist.read_text(), j)
    a, b = f"dq_{j - 1}", f"dq_{j}"
    lines = ["one section of dq: series branch and dielectric branches, 1 A each"]
    for ln in el["series"]:
        name, n1, n2, val = ln.split()
        lines.append(f"{name} {('sa' if n1 == a else n1)} {('0' if n2 == b else n2)} {val}")
    for ln in el["diel"]:
        name, n1, n2, val = ln.split()
        lines.append(f"{name} {('sb' if n1 == b else n1)} {n2} {val}")
    lines += ["Ia 0 sa dc 0 ac 1", "Ib 0 sb dc 0 ac 1", "Rsb sb 0 1e12", ".control",
              f"ac lin {f.size} {f[0]:.6g} {f[-1]:.6g}",
              "wrdata sec.txt real(v(sa)) imag(v(sa)) real(v(sb)) imag(v(sb))",
              ".endc", ".end", ""]
    ch.run_ngspice("\n".join(lines), workdir)
    d = ch.read_wrdata(workdir / "sec.txt", 4)
    assert np.allclose(d[:, 0], f, rtol=1e-5)
    zs = d[:, 1] + 1j * d[:, 2]
    y = 1 / (d[:, 3] + 1j * d[:, 4]) - 1e-12
    return d[:, 0], zs.real, y.real


def test_board_section_follows_its_laws(tmp_path):
    seg = ch.DEFAULT.segments[1]
    j = board_section_index()
    f, R_ng, G_ng = section_ac(ch.NETLIST, j, np.linspace(ch.F_SKIN[0], ch.F_TOP, 400), tmp_path)
    f = np.clip(f, ch.F_SKIN[0], ch.F_TOP)
    # R: the ladder's part plus the section's share of R_dc, against R(f) length / n
    R_law = ch.segment_R(seg, f) / seg.n
    err_r = np.abs((R_ng + seg.R_dc / seg.n) / R_law - 1)
    assert err_r.max() < ch.SKIN_ERR[("board", "dq")] + 1e-4
    g = f >= ch.F_DIEL[0]
    G_law = ch.segment_G(seg, f) / seg.n
    err_g = np.abs(G_ng[g] / G_law[g] - 1)
    assert err_g.max() < ch.DIEL_ERR["dq"] + 1e-4
    # the laws themselves at 4 GHz: R from the cross-section, G from tan d
    i4 = np.argmin(np.abs(f - ch.F_REF))
    xs = ch.BOARD
    assert R_law[i4] == pytest.approx(float(xs.R(f[i4])) * seg.length / seg.n, rel=1e-9)
    assert G_law[i4] == pytest.approx(2 * math.pi * f[i4] * xs.C * xs.tan_eff * seg.length / seg.n,
                                      rel=0.02)
    # the section's R rises from its DC share to R(4 GHz): about 22 times R_dc per metre
    assert 15 < R_law[i4] * seg.n / seg.R_dc < 30


def test_a_section_law_check_fails_on_a_doubled_skin_resistance(tmp_path):
    """The same check on a netlist whose skin pairs of that section carry twice their resistance
    (and a quarter of it): it must fail, both ways."""
    seg = ch.DEFAULT.segments[1]
    j = board_section_index()
    text = ch.NETLIST.read_text()
    for factor in (2.0, 0.25):
        def scale(m):
            return f"{m.group(1)} {float(m.group(2)) * factor:.6g}"
        bad = re.sub(rf"^(Rdqs{j}_\d+ \S+ \S+) (\S+)$", scale, text, flags=re.M)
        p = tmp_path / f"bad_{factor}.sp"
        p.write_text(bad)
        f, R_ng, _ = section_ac(p, j, np.linspace(ch.F_SKIN[0], ch.F_TOP, 100), tmp_path / f"run_{factor}")
        err = np.abs((R_ng + seg.R_dc / seg.n) / (ch.segment_R(seg, f) / seg.n) - 1)
        assert err.max() > 0.2


# --- the cross-section's formulas ----------------------------------------------------------------

def test_microstrip_formulas_know_their_limits():
    # a very wide strip is a parallel-plate line: Z_air -> eta0 h / w, eeff -> er
    assert ch.z_air(200.0) * 200.0 / ch.ETA0 == pytest.approx(1.0, abs=0.03)
    assert ch.e_eff0(200.0, 4.2) == pytest.approx(4.2, rel=0.03)
    # a narrow strip sits half in air: eeff near (er + 1) / 2
    assert ch.e_eff0(0.05, 4.2) == pytest.approx(2.6, rel=0.1)
    # the textbook 50 ohm strip on er = 4.2: w / h of about 1.95
    xs = ch.Microstrip(w=1.95e-3, t=1e-9, h=1e-3, er=4.2, tan_d=0.0, rough=0.0)
    z_qs = ch.z_air(1.95) / math.sqrt(ch.e_eff0(1.95, 4.2))
    assert z_qs == pytest.approx(50.0, abs=1.0)
    assert xs.C * xs.L_ext == pytest.approx(xs.eeff / ch.C_LIGHT ** 2, rel=1e-9)
    # a thicker strip is a wider strip: lower impedance
    thick = ch.Microstrip(w=1.95e-3, t=50e-6, h=1e-3, er=4.2, tan_d=0.0, rough=0.0)
    assert thick.L_ext < xs.L_ext and thick.C > xs.C


def test_copper_and_the_strip_at_dc():
    assert ch.skin_depth(4e9) == pytest.approx(1.045e-6, rel=2e-3)
    assert ch.skin_depth(1e6) == pytest.approx(66.1e-6, rel=2e-3)
    # f_skin: where the skin depth is half the thickness
    assert ch.skin_depth(ch.f_skin(12e-6)) == pytest.approx(6e-6, rel=1e-9)
    assert ch.f_skin(12e-6) == pytest.approx(121.3e6, rel=2e-3)
    xs = ch.BOARD
    assert xs.R_dc == pytest.approx(1 / (5.8e7 * 27e-6 * 12e-6), rel=1e-9)  # 53.2 ohm/m
    assert float(xs.R(1e3)) == pytest.approx(xs.R_dc, rel=1e-6)


def test_internal_impedance_law():
    xs = ch.BOARD
    # high frequency: Hammerstad and Jensen's 2 R_s K_i K_r / w, less (m - 1) R_dc
    f = 100e9
    r_s = 1 / (xs.sigma * ch.skin_depth(f))
    m = 4 * xs.k_current() * float(xs.k_rough(f))
    hf = 2 * r_s * xs.k_current() * float(xs.k_rough(f)) / xs.w
    assert float(xs.R(f)) == pytest.approx(hf - (m - 1) * xs.R_dc, rel=1e-3)
    # a skin-effect impedance: the strip's (1 + j) t / (2 delta), real and imaginary parts equal
    z = complex(xs.z_int(f))
    assert z.imag == pytest.approx(z.real - xs.R_dc + m * xs.R_dc, rel=1e-3)
    # the law's internal inductance at low frequency is K_i mu0 t / (3 w)
    f0 = 1e5
    assert complex(xs.z_int(f0)).imag / (2 * math.pi * f0) == pytest.approx(xs.L_int_dc, rel=1e-3)
    # it leaves R_dc around f_skin: a quarter up there, about twice R_dc at 2 f_skin
    assert float(xs.R(xs.f_skin)) / xs.R_dc == pytest.approx(1.25, abs=0.05)
    assert 1.6 < float(xs.R(2 * xs.f_skin)) / xs.R_dc < 2.3
    # Hammerstad's roughness factor: 1 for smooth copper, 2 at most
    smooth = ch.Microstrip(w=xs.w, t=xs.t, h=xs.h, er=xs.er, tan_d=xs.tan_d, rough=0.0)
    assert float(smooth.k_rough(4e9)) == 1.0
    assert 1.0 < float(xs.k_rough(4e9)) < 2.0 and float(xs.k_rough(1e13)) == pytest.approx(2.0, abs=1e-3)


def test_filling_factor_and_heights():
    xs = ch.BOARD
    # the loss tangent weighted by the share of the field in the laminate: between tan_d (er / eeff)
    # (eeff - 1) / (er - 1) limits 0 (all in air) and tan_d (all in the laminate)
    assert 0.5 * xs.tan_d < xs.tan_eff < xs.tan_d
    # each cross-section's h is the one the generator states for its Z0 (rounded to 0.1 um)
    assert ch.height_for("board", 40.0) == pytest.approx(ch.BOARD.h, abs=0.06e-6)
    assert ch.height_for("package", 45.0) == pytest.approx(ch.PACKAGE.h, abs=0.06e-6)
    assert ch.DEFAULT.segments[1].Z0 == pytest.approx(40.0, abs=0.2)


def test_fits_are_within_their_stated_errors():
    for key, err in ch.SKIN_ERR.items():
        assert ch.fit_error(key, "skin") < err
    for key, err in ch.DIEL_ERR.items():
        assert ch.fit_error(key, "diel") < err


def test_impedance_over_the_band():
    """sqrt(L(f)/C(f)) of the board line: 40 ohm at 4 GHz, within 10 % of it from 1 to 10 GHz,
    and within 20 % at DC, where the internal inductance of the narrow trace adds most."""
    seg = ch.DEFAULT.segments[1]
    z = ch.z0_lossless(seg, np.array([1e6, 1e8, 1e9, 4e9, 10e9]))
    assert z[3] == pytest.approx(40.0, abs=0.2)
    assert np.all(np.abs(z[2:] / 40.0 - 1) < 0.10)
    assert np.all(np.abs(z / 40.0 - 1) < 0.20)
