"""The channel's netlist against an independent cascade of its segment values, and its crosstalk.

The numpy side builds the three coupled lines (and the strobe's single line) as a chain of 6 x 6
(2 x 2) ABCD matrices, section by section, from the generator's element values (bench.models.channel
.section: skin pairs, L0, coupling factors, capacitances, dielectric branches, the pads), with no
ngspice; the ngspice side is an .ac of the generated netlist (bench/models/channel.sp). Both are put
in the 40 ohm reference of the `channel` bench: source on dq at the controller side, every other end
in 40 ohm.

The comparison holds S21 within 0.1 dB from 0.1 to 10 GHz and NEXT and FEXT as complex numbers; it
fails when the netlist writer swaps k_L and k_C (test_a_swapped_writer_is_caught, on a patched copy
of the generator in a temporary folder). The crosstalk test holds the sign and size of the far-end
crosstalk against the weak-coupling law; it fails when k_L and k_C are swapped in the segment values
(test_swapped_coupling_values_are_caught, on a patched copy in a temporary folder).
Every test runs ngspice in batch mode in a temporary folder with a kit-free .spiceinit; a missing
ngspice fails with a clear error.
"""

from __future__ import annotations

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.models import channel as ch  # noqa: E402

Z_REF = 40.0
F_CHECK = np.linspace(100e6, 10e9, 100)  # Hz: 0.1 to 10 GHz


@pytest.fixture(scope="module", autouse=True)
def need_ngspice():
    ch.ngspice()


# --- the numpy cascade -----------------------------------------------------------------------------

def _series(Z: np.ndarray) -> np.ndarray:
    n = Z.shape[0]
    M = np.eye(2 * n, dtype=complex)
    M[:n, n:] = Z
    return M


def _shunt(Y: np.ndarray) -> np.ndarray:
    n = Y.shape[0]
    M = np.eye(2 * n, dtype=complex)
    M[n:, :n] = Y
    return M


def _pair_z(R: float, L: float, w: float) -> complex:
    return R * 1j * w * L / (R + 1j * w * L)


def _diel_y(R: float, C: float, w: float) -> complex:
    return 1j * w * C / (1 + 1j * w * R * C)


def coupled_abcd(mod, chan, f: float) -> np.ndarray:
    """The 6 x 6 chain matrix (dq, a1, a2) of the channel at f, from the segment values alone."""
    w = 2 * math.pi * f
    lines = list(mod.LINES)
    idx = {ln: i for i, ln in enumerate(lines)}
    n_total = chan.n_sections
    Ynode = [np.zeros((3, 3), dtype=complex) for _ in range(n_total + 1)]
    for i in (0, n_total):
        for ln in lines:
            Ynode[i][idx[ln], idx[ln]] += 1j * w * chan.C_pad
    series = []
    j = 0
    for seg in chan.segments:
        sec = {ln: mod.section(seg, ln) for ln in lines}
        L_tot = seg.Z0 * seg.T / seg.n
        for i_sec in range(seg.n):
            j += 1
            Z = np.zeros((3, 3), dtype=complex)
            for ln in lines:
                s = sec[ln]
                z = 1j * w * s.L0 + sum(_pair_z(R, L, w) for R, L in s.skin)
                if i_sec == 0:
                    z += s.R_dc
                Z[idx[ln], idx[ln]] = z
                Ynode[j][idx[ln], idx[ln]] += sum(_diel_y(R, C, w) for R, C in s.diel)
            # mutual inductances: k_L of the section's whole inductance, between dq and each
            # neighbour, a third of it between the neighbours
            for a, b, k in (("dq", "a1", seg.k_L), ("dq", "a2", seg.k_L), ("a1", "a2", seg.k_L / 3)):
                Z[idx[a], idx[b]] = Z[idx[b], idx[a]] = 1j * w * k * L_tot
            series.append(Z)
            # capacitances, half to each end node: to ground and dq to each neighbour
            C_m = sec["dq"].C_m
            for end in (j - 1, j):
                Yc = np.zeros((3, 3), dtype=complex)
                Yc[0, 0] = sec["dq"].C_line - 2 * C_m
                for ln in ("a1", "a2"):
                    Yc[idx[ln], idx[ln]] = sec[ln].C_line - sec[ln].C_m
                for ln in ("a1", "a2"):
                    Yc[0, 0] += C_m
                    Yc[idx[ln], idx[ln]] += C_m
                    Yc[0, idx[ln]] -= C_m
                    Yc[idx[ln], 0] -= C_m
                Ynode[end] += 1j * w * Yc / 2
    M = _shunt(Ynode[0])
    for j in range(1, n_total + 1):
        M = M @ _series(series[j - 1]) @ _shunt(Ynode[j])
    return M


def single_abcd(mod, segments, C_pad: float, f: float) -> np.ndarray:
    """The 2 x 2 chain matrix of the strobe's line at f, from its segment values alone."""
    w = 2 * math.pi * f
    M = np.array([[1, 0], [1j * w * C_pad, 1]], dtype=complex)
    for seg in segments:
        s = mod.section(seg, "dqs")
        y_half = 1j * w * s.C_line / 2
        for i_sec in range(seg.n):
            z = 1j * w * s.L0 + sum(_pair_z(R, L, w) for R, L in s.skin) + (s.R_dc if i_sec == 0 else 0)
            y = sum(_diel_y(R, C, w) for R, C in s.diel)
            M = M @ np.array([[1, 0], [y_half, 1]]) @ np.array([[1, z], [0, 1]]) \
                @ np.array([[1, 0], [y_half + y, 1]])
    return M @ np.array([[1, 0], [1j * w * C_pad, 1]], dtype=complex)


def reference_responses(M: np.ndarray) -> tuple[complex, complex, complex]:
    """(S21, NEXT, FEXT) = 2 V / V_s at d_dq, c_a1, d_a1 for the 40 ohm reference."""
    n = M.shape[0] // 2
    A, B, C, D = M[:n, :n], M[:n, n:], M[n:, :n], M[n:, n:]
    R = Z_REF * np.eye(n)
    e = np.zeros(n)
    e[0] = 1.0
    # near end: V1 = e Vs - R I1; far end: V2 = R I2; [V1; I1] = M [V2; I2]
    K = A @ R + B + R @ (C @ R + D)
    I2 = np.linalg.solve(K, e)
    V2 = R @ I2
    V1 = (A @ R + B) @ I2
    return 2 * V2[0], 2 * V1[1], 2 * V2[1]


def cascade(mod, chan, f: np.ndarray) -> dict[str, np.ndarray]:
    out = np.array([reference_responses(coupled_abcd(mod, chan, x)) for x in f])
    return {"S21": out[:, 0], "NEXT": out[:, 1], "FEXT": out[:, 2]}


def strobe_s21(mod, chan, f: np.ndarray) -> np.ndarray:
    out = []
    for x in f:
        A, B, C, D = single_abcd(mod, chan.strobe_segments, chan.C_pad, x).ravel()
        out.append(2 / (A + B / Z_REF + C * Z_REF + D))
    return np.array(out)


# --- the ngspice side -------------------------------------------------------------------------------

def ngspice_sweep(netlist: Path, workdir: Path) -> dict[str, np.ndarray]:
    sw = ch.ac_sweep(netlist, f"lin {F_CHECK.size} {F_CHECK[0]:.6g} {F_CHECK[-1]:.6g}", workdir)
    assert np.allclose(sw.f, F_CHECK, rtol=1e-9)
    return {"S21": sw.S21, "NEXT": sw.NEXT, "FEXT": sw.FEXT}


def ngspice_strobe_s21(netlist: Path, workdir: Path) -> np.ndarray:
    deck = "\n".join([
        "strobe_line S21 in a 40 ohm reference",
        f".include {Path(netlist).resolve()}",
        "Vs src 0 dc 0 ac 1", "Rs src c_dqs 40", "Rl d_dqs 0 40", "Xs c_dqs d_dqs strobe_line",
        ".control",
        f"ac lin {F_CHECK.size} {F_CHECK[0]:.6g} {F_CHECK[-1]:.6g}",
        "wrdata s21.txt real(v(d_dqs)) imag(v(d_dqs))",
        ".endc", ".end", ""])
    ch.run_ngspice(deck, workdir)
    d = ch.read_wrdata(workdir / "s21.txt", 2)
    assert np.allclose(d[:, 0], F_CHECK, rtol=1e-9)
    return 2 * (d[:, 1] + 1j * d[:, 2])


def mismatch(ng: dict[str, np.ndarray], np_: dict[str, np.ndarray]) -> dict[str, float]:
    """Worst |S21| difference in dB, and worst complex difference of NEXT and FEXT relative to
    the cascade's own largest magnitude over the band."""
    db = lambda x: 20 * np.log10(np.abs(x))  # noqa: E731
    out = {"S21_db": float(np.max(np.abs(db(ng["S21"]) - db(np_["S21"]))))}
    for k in ("NEXT", "FEXT"):
        out[k] = float(np.max(np.abs(ng[k] - np_[k])) / np.max(np.abs(np_[k])))
    return out


S21_TOL_DB = 0.1
XT_TOL = 0.01  # of the crosstalk's largest magnitude


def check_against_cascade(mod, chan, netlist: Path, workdir: Path) -> dict[str, float]:
    m = mismatch(ngspice_sweep(netlist, workdir), cascade(mod, chan, F_CHECK))
    assert m["S21_db"] < S21_TOL_DB, m
    assert m["NEXT"] < XT_TOL and m["FEXT"] < XT_TOL, m
    return m


def test_netlist_matches_the_cascade_of_its_segments(tmp_path):
    m = check_against_cascade(ch, ch.DEFAULT, ch.NETLIST, tmp_path)
    # the two sides are the same network: only the netlist's 6 significant digits part them
    assert m["S21_db"] < 1e-3 and m["NEXT"] < 1e-3 and m["FEXT"] < 1e-3, m


def test_strobe_line_matches_its_cascade(tmp_path):
    ng = ngspice_strobe_s21(ch.NETLIST, tmp_path)
    nc = strobe_s21(ch, ch.DEFAULT, F_CHECK)
    assert np.max(np.abs(20 * np.log10(np.abs(ng) / np.abs(nc)))) < 1e-3
    # its loss is the DQ line's within the 4 mm it lacks of board (0.13 dB/mm at 4 GHz, both
    # from the cascade)
    dq = cascade(ch, ch.DEFAULT, np.array([ch.F_REF]))["S21"][0]
    st = strobe_s21(ch, ch.DEFAULT, np.array([ch.F_REF]))[0]
    assert 0.2 < 20 * math.log10(abs(st) / abs(dq)) < 0.8


def test_the_cascade_knows_a_factor_of_two_and_a_sign():
    """The reference solve itself: a matched 40 ohm line of zero length (the identity) gives
    S21 = 1 and no crosstalk; a series 40 ohm resistor in dq gives S21 = 2/3 (not 1/3)."""
    s21, nxt, fxt = reference_responses(np.eye(6, dtype=complex))
    assert s21 == pytest.approx(1.0) and abs(nxt) < 1e-12 and abs(fxt) < 1e-12
    Z = np.zeros((3, 3))
    Z[0, 0] = 40.0
    s21, _, _ = reference_responses(_series(Z))
    assert s21 == pytest.approx(2 / 3)


# --- the patched copies ----------------------------------------------------------------------------

def patched_copy(tmp: Path, name: str, old: str, new: str):
    """Import a copy of the generator with old replaced by new (exactly once)."""
    src = (ROOT / "bench/models/channel.py").read_text()
    assert src.count(old) == 1, f"the patch's text occurs {src.count(old)} times"
    path = tmp / f"{name}.py"
    path.write_text(src.replace(old, new))
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def test_a_swapped_writer_is_caught(tmp_path):
    """A copy of the generator whose netlist writer puts k_C into the K elements and k_L into the
    coupling capacitances (the segment values untouched): the cascade comparison fails, on FEXT
    most of all (its sign turns)."""
    mod = patched_copy(
        tmp_path, "channel_swapped_writer",
        "        C_m=seg.k_C * C_tot,\n        k_L=seg.k_L,\n",
        "        C_m=seg.k_L * C_tot,\n        k_L=seg.k_C,\n")
    # the cascade's own segment values, from the unpatched generator
    bad = tmp_path / "swapped.sp"
    bad.write_text(mod.netlist(mod.DEFAULT))
    m = mismatch(ngspice_sweep(bad, tmp_path / "ac"), cascade(ch, ch.DEFAULT, F_CHECK))
    assert m["FEXT"] > 20 * XT_TOL and m["NEXT"] > XT_TOL
    with pytest.raises(AssertionError):
        check_against_cascade(ch, ch.DEFAULT, bad, tmp_path / "ac2")


# --- crosstalk: sign and size ----------------------------------------------------------------------

def fext_run(netlist: Path, workdir: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """A 0.7 V step of 30 ps (0-100 %) launched on dq (40 ohm source, every end in 40 ohm):
    t, v(d_dq), v(d_a1) (far end) and v(c_a1) (near end) on a 1 ps grid."""
    deck = "\n".join([
        "channel crosstalk, rising edge on dq",
        f".include {Path(netlist).resolve()}",
        ch.reference_terminations("Vs src 0 pwl(0 0 50p 0 80p 1.4)"),
        ".control",
        "tran 1p 1.5n 0 1p",
        "linearize v(d_dq) v(d_a1) v(c_a1)",
        "wrdata xt.txt v(d_dq) v(d_a1) v(c_a1)",
        ".endc", ".end", ""])
    ch.run_ngspice(deck, workdir)
    d = ch.read_wrdata(workdir / "xt.txt", 3)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3]


def fext_coefficient(chan) -> float:
    """The weak-coupling law of far-end crosstalk: v_fext(t) = K_f dv_victim(t)/dt at the far end,
    K_f = sum over segments of T (k_C - k_L) / 2 (s): negative when the inductive coupling is the
    larger, as on a microstrip."""
    return sum(s.T * (s.k_C - s.k_L) / 2 for s in chan.segments)


def check_crosstalk(chan, netlist: Path, workdir: Path) -> dict[str, float]:
    t, vic, fext, nxt = fext_run(netlist, workdir)
    pred = fext_coefficient(chan) * np.gradient(vic, t)
    k = np.argmax(np.abs(pred))
    # the law's peak and the simulated peak: same sign, within 35 % (the law ignores loss,
    # the mismatched package and connector, and the pads)
    got = fext[np.argmax(np.abs(fext[t < t[k] + 60e-12]))]
    assert got < 0, f"far-end crosstalk {got * 1e3:.1f} mV is not negative"
    assert got == pytest.approx(pred[k], rel=0.35), (got, pred[k])
    # near-end crosstalk is positive and a few % of the step
    assert 0.01 < nxt.max() / vic[-1] < 0.06
    return {"fext_mv": got * 1e3, "law_mv": pred[k] * 1e3, "next_pct": 100 * nxt.max() / vic[-1]}


def test_far_end_crosstalk_is_negative_and_as_the_law(tmp_path):
    assert fext_coefficient(ch.DEFAULT) < 0
    check_crosstalk(ch.DEFAULT, ch.NETLIST, tmp_path)


def test_swapped_coupling_values_are_caught(tmp_path):
    """A copy of the generator with k_L and k_C swapped in the board's segment values: its
    far-end crosstalk turns positive and the crosstalk check fails."""
    mod = patched_copy(
        tmp_path, "channel_swapped_values",
        'Segment.trace("board", "board", length=34e-3, k_L=0.07, k_C=0.05)',
        'Segment.trace("board", "board", length=34e-3, k_L=0.05, k_C=0.07)')
    bad = tmp_path / "swapped.sp"
    bad.write_text(mod.netlist(mod.DEFAULT))
    t, vic, fext, _ = fext_run(bad, tmp_path / "run")
    assert fext.max() > -fext.min()  # positive far-end crosstalk dominates
    with pytest.raises(AssertionError):
        check_crosstalk(ch.DEFAULT, bad, tmp_path / "run2")
