"""The bench's channel model: three coupled RLGC ladders (package, board trace, module connector) for DQ
and its two neighbours, and a single ladder of the same segments for the read strobe.

Generator: `python -m bench.models.channel` writes bench/models/channel.sp (the subcircuits `channel`
and `strobe_line`, `.param chan_flight` and `.param strobe_flight`) and, with `--plot`,
docs/plots/channel_loss.png from an .ac run of that file. `--fit-corners` runs the minimax search
that found SKIN_CORNERS and DIEL_CORNERS and prints its result (writing the netlist never searches).

Per-metre values. The package trace and the board trace are each a microstrip of one cross-section
(`Microstrip`: width w, copper thickness t, dielectric height h, the laminate's permittivity er and
loss tangent tan_d, copper's conductivity sigma, the copper's rms roughness Delta). From it:
  C, L_ext   quasi-static capacitance and external inductance from the microstrip formulas of
             Hammerstad and Jensen ("Accurate Models for Microstrip Computer-Aided Design": the
             impedance of the strip in air, the effective permittivity, the strip-thickness
             correction): C = sqrt(eeff) / (c Z_qs), L_ext = Z_air / c, Z_air the impedance of the
             same strip in air.
  R_dc       1 / (sigma w t), the strip alone (the ground plane's DC resistance, the return current
             spread over millimetres of plane, is left out).
  Z_int(f)   the conductor's internal impedance, R_dc [1 + m(f) (S(f) - 1)]:
             S(f) = (k t/2) coth(k t/2), k = (1 + j) / delta, delta = 1 / sqrt(pi f mu0 sigma): the
               internal impedance over R_dc of a plane strip of thickness t carrying its current on
               both faces; 1 at DC, (1 + j) t / (2 delta) at high frequency (the surface resistance
               R_s = 1 / (sigma delta) over 2 w), so that its real part leaves R_dc where the skin
               depth is half the thickness (f_skin) and follows the sqrt(f) law above;
             m(f) = 4 K_i K_r(f): Hammerstad and Jensen's high-frequency conductor loss, 2 R_s K_i K_r
               / w, over the strip's two faces' R_s / (2 w); K_i = exp(-1.2 (Z_air / eta0)^0.7), their
               current distribution factor (strip and ground plane together); K_r = 1 + (2/pi)
               atan(1.4 (Delta / delta)^2), their roughness factor, which rises from 1 where the skin
               depth is well above the roughness.
  R(f)       Re Z_int: R_dc at DC, the sqrt(f) law (times the roughness factor) from f_skin up.
  L_int(f)   the internal inductance: the reactance of the skin ladder fitted to R(f) (a causal
             network, so its reactance is the one its resistance implies), over omega. At DC the
             ladder's sum of L_k; the law's own Im Z_int / omega at DC, K_i mu0 t / (3 w), is printed
             beside it.
  G(f)       omega C tan_eff, tan_eff = tan_d (er / eeff) (eeff - 1) / (er - 1): the laminate's loss
             tangent weighted by the share of the field inside the laminate (the filling factor).
  Z0, T      at F_REF, from L_ext + L_int(F_REF) and C. Each cross-section's h was chosen
             (`height_for`, rounded to 0.1 um) so that Z0(F_REF) is its segment's target.
The connector (a pin and its vias, no trace) is given by lumped values (Z0, delay, R_dc, R_ac, tan d),
its skin resistance with the board's shape of R(f). The coupling to the neighbours (k_L, k_C) is
stated, not computed from the cross-section: k_L > k_C, as on every microstrip (part of the field is
in air), so far-end crosstalk is negative for a rising edge on the aggressor.

Ladder. Each line of each segment is cut into sections of equal delay, the nearest to 5 ps. A
section is a series branch (the segment's DC resistance in its first section only, one node a
segment instead of one a section; the skin ladder, a chain of parallel R-L pairs whose resistance
rises as (f/fk)^2 / (1 + (f/fk)^2) around each corner fk; the external inductance L0, K-coupled to
the neighbours' L0 so that the mutual inductance is k_L times the section's inductance at F_REF,
the internal inductance not coupling) and a shunt branch at its far node (capacitance to ground,
coupling capacitance to each neighbour, and dielectric-loss series R-C branches with the same shape
of conductance), with the shunt capacitances split half to each end node (a pi section). The pairs'
amplitudes are fitted (non-negative least squares, error relative to R(f)) to R(f) - R_dc over
f_skin / 4 to 20 GHz, the branches' to G(f) over 100 MHz to 20 GHz. At F_REF the section's
inductance is L_ext plus the victim's pairs' L_int (so L0 = L_ext for the victim), and its
capacitance is the cross-section's C (what the branches add there is taken off the main C). The
victim has three skin pairs and three dielectric branches a section, each neighbour
two of each: under a thousand nodes in all, so that a 40 ns transient at 1 ps steps stays light next
to the lane's transistors.

The strobe's line (`strobe_line`): one uncoupled line of the victim's segments and cross-sections,
with the board trace STROBE_EXTRA longer (a negative value: shorter), sections of about 10 ps (its
4 GHz clock has nothing above its third harmonic worth a 5 ps section), the victim's fits, 200 fF of
pad at each end. strobe_flight - chan_flight is the DQ-to-strobe skew of the routing: STROBE_EXTRA =
-4 mm, the strobe's trace 4 mm shorter than DQ's, 26 ps earlier. A routing choice: the DRAM's
pre-driver, which the ideal bench strobe this line replaces did not have (that one reached the pin
at chan_flight with a 20 ps edge), adds 22.7 ps to the strobe (tests/cases/channel_dqs_end.sp) and
the line's rounded edge a little more in strobe_delay's input stage; the 26 ps shorter flight keeps
the trained delay code near where it was (15 at tt, against 16 on the ideal strobe).

SI units throughout: ohm, henry, farad, siemens, second, hertz, metre.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "bench" / "models" / "channel.sp"
PLOT = ROOT / "docs" / "plots" / "channel_loss.png"

F_REF = 4e9  # Hz: the frequency at which Z0, delay and the loss row are defined
F_TOP = 20e9  # Hz: top of the band over which skin and dielectric loss follow their laws
F_DIEL = (100e6, F_TOP)  # Hz: the band of the dielectric fit
MU0 = 4e-7 * math.pi  # H/m
ETA0 = 376.730313668  # ohm, free-space wave impedance
C_LIGHT = 299_792_458.0  # m/s
# Copper: the International Annealed Copper Standard's conductivity (100 % IACS, 1.7241 uohm cm at
# 20 C). Deposited board copper may conduct a few % less; not modelled.
SIGMA_CU = 5.80e7  # S/m
T_SECTION = 5e-12  # s, delay of a section of the coupled channel
T_SECTION_STROBE = 10e-12  # s, delay of a section of the strobe's line


def skin_depth(f: float, sigma: float = SIGMA_CU) -> float:
    return 1.0 / math.sqrt(math.pi * f * MU0 * sigma)


def f_skin(t: float, sigma: float = SIGMA_CU) -> float:
    """The frequency at which the skin depth is half the thickness t."""
    return 4.0 / (math.pi * MU0 * sigma * t * t)


def z_air(u: float) -> float:
    """Hammerstad and Jensen: impedance of a zero-thickness microstrip of width/height u in air."""
    fu = 6.0 + (2 * math.pi - 6.0) * math.exp(-((30.666 / u) ** 0.7528))
    return ETA0 / (2 * math.pi) * math.log(fu / u + math.sqrt(1.0 + (2.0 / u) ** 2))


def e_eff0(u: float, er: float) -> float:
    """Hammerstad and Jensen: effective permittivity of a zero-thickness microstrip."""
    a = (1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    return (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)


def du_thickness(u: float, t_h: float, er: float) -> float:
    """Hammerstad and Jensen: the widening of u that a strip of thickness t_h = t/h stands for."""
    if t_h <= 0:
        return 0.0
    d1 = t_h / math.pi * math.log(1 + 4 * math.e / (t_h / math.tanh(math.sqrt(6.517 * u)) ** 2))
    return 0.5 * d1 * (1 + 1 / math.cosh(math.sqrt(er - 1)))


@dataclasses.dataclass(frozen=True)
class Microstrip:
    """One trace over its ground plane: w, t, h in m; er and tan_d of the laminate; rough: the
    copper's rms surface roughness (m); sigma: the copper's conductivity (S/m)."""

    w: float
    t: float
    h: float
    er: float
    tan_d: float
    rough: float
    sigma: float = SIGMA_CU

    def _z(self) -> tuple[float, float, float]:
        """(Z_qs, eeff, Z_air): quasi-static impedance and effective permittivity with the strip's
        thickness, and the impedance of the same strip in air."""
        u, th = self.w / self.h, self.t / self.h
        u1 = u + du_thickness(u, th, 1.0)
        ur = u + du_thickness(u, th, self.er)
        ee = e_eff0(ur, self.er) * (z_air(u1) / z_air(ur)) ** 2
        z_qs = z_air(ur) / math.sqrt(e_eff0(ur, self.er))
        return z_qs, ee, z_air(u1)

    @property
    def eeff(self) -> float:
        return self._z()[1]

    @property
    def C(self) -> float:
        """F/m."""
        z_qs, ee, _ = self._z()
        return math.sqrt(ee) / (C_LIGHT * z_qs)

    @property
    def L_ext(self) -> float:
        """H/m."""
        return self._z()[2] / C_LIGHT

    @property
    def R_dc(self) -> float:
        """ohm/m."""
        return 1.0 / (self.sigma * self.w * self.t)

    @property
    def f_skin(self) -> float:
        return f_skin(self.t, self.sigma)

    def k_current(self) -> float:
        """Hammerstad and Jensen's current distribution factor K_i."""
        return math.exp(-1.2 * (self._z()[2] / ETA0) ** 0.7)

    def k_rough(self, f):
        """Hammerstad and Jensen's roughness factor K_r at f (scalar or array)."""
        delta = 1.0 / np.sqrt(np.pi * np.asarray(f, dtype=float) * MU0 * self.sigma)
        return 1 + 2 / np.pi * np.arctan(1.4 * (self.rough / delta) ** 2)

    def z_int(self, f) -> np.ndarray:
        """The internal impedance Z_int(f) (ohm/m, complex) of the module's docstring."""
        f = np.asarray(f, dtype=float)
        delta = 1.0 / np.sqrt(np.pi * f * MU0 * self.sigma)
        x = (1 + 1j) * self.t / (2 * delta)
        S = x / np.tanh(x)
        m = 4 * self.k_current() * self.k_rough(f)
        return self.R_dc * (1 + m * (S - 1))

    def R(self, f) -> np.ndarray:
        """R(f), ohm/m."""
        return self.z_int(f).real

    @property
    def L_int_dc(self) -> float:
        """The law's internal inductance at DC, K_i mu0 t / (3 w) (H/m)."""
        return self.k_current() * MU0 * self.t / (3 * self.w)

    @property
    def tan_eff(self) -> float:
        """The loss tangent weighted by the filling factor."""
        ee = self.eeff
        return self.tan_d * self.er / ee * (ee - 1) / (self.er - 1)


def shape(f: np.ndarray, f_k: float) -> np.ndarray:
    """Real part of a parallel R-L pair over its R, or of a series R-C branch over its 1/R."""
    x = (np.asarray(f) / f_k) ** 2
    return x / (1 + x)


def pair_reactance(f, f_k: float) -> np.ndarray:
    """Imaginary part of a parallel R-L pair over its R (L = R / (2 pi f_k))."""
    y = np.asarray(f, dtype=float) / f_k
    return y / (1 + y * y)


def fit_amplitudes(target: np.ndarray, f: np.ndarray, corners: tuple[float, ...],
                   scale: np.ndarray | None = None) -> np.ndarray:
    """Non-negative amplitudes a_k with sum a_k shape(f, f_k) ~ target, the error weighted by
    1 / scale (default: the target itself, a relative error)."""
    A = np.array([shape(f, fk) for fk in corners]).T
    w = 1.0 / (target if scale is None else scale)
    a, _ = nnls(A * w[:, None], target * w)
    return a


# Every trace is 12 um copper, so one skin band serves all.
T_COPPER = 12e-6  # m
F_SKIN = (f_skin(T_COPPER) / 4, F_TOP)  # Hz: the band of the skin fit
SKIN_GRID = np.logspace(math.log10(F_SKIN[0]), math.log10(F_SKIN[1]), 300)
DIEL_GRID = np.logspace(math.log10(F_DIEL[0]), math.log10(F_DIEL[1]), 300)

# The board trace: a fine-line microstrip on an FR-4-class laminate. At the lane's flight time (221
# ps of board, 34 mm) FR-4's loss tangent gives some 0.4 dB at 4 GHz; the rest of the 5 to 6 dB of
# the channel_loss row must be the conductor's, about 1.2 kohm/m at 4 GHz, which a 40 ohm microstrip
# reaches only as a narrow line over a thin laminate, as on a fine-line build-up (HDI) layer.
#   w = 27 um, a fine-line width (a design value, set with the length for the loss row);
#   t = 12 um: a 12 um foil (the copper thickness sets f_skin = 121 MHz);
#   er = 4.2, tan_d = 0.02 at a few GHz: typical of standard epoxy-glass FR-4-class laminates (design
#     values, not a maker's data sheet);
#   rough = 1.0 um rms: between reverse-treated and standard electro-deposited foil (a design value);
#   h: the height at which Z0(4 GHz) is 40 ohm (height_for, rounded to 0.1 um).
BOARD = Microstrip(w=27e-6, t=T_COPPER, h=9.8e-6, er=4.2, tan_d=0.02, rough=1.0e-6)
# The controller's package trace: a line on a package substrate's build-up dielectric, 45 ohm (a
# little mismatched, as a package is).
#   w = 20 um, t = 12 um (plated substrate copper); er = 3.4, tan_d = 0.01: values for an epoxy
#   build-up film (design values); rough = 0.4 um rms (smoother plated copper); h for 45 ohm at
#   4 GHz.
PACKAGE = Microstrip(w=20e-6, t=T_COPPER, h=7.9e-6, er=3.4, tan_d=0.01, rough=0.4e-6)
TRACES = {"package": PACKAGE, "board": BOARD}
LINES = ("dq", "a1", "a2")  # victim first, then its two neighbours

# Corner frequencies of the R-L pairs and R-C branches: minimax sets (`--fit-corners`, a Nelder-Mead
# search over log-corners) for each trace's R(f) - R_dc over F_SKIN and for f over F_DIEL. The victim
# and the strobe's line have three of each, each neighbour, which only carries the aggressors'
# signals, two of each, to keep the transient light. Worst errors in SKIN_ERR and DIEL_ERR.
SKIN_CORNERS = {
    ("board", "dq"): (661.649e6, 3.775e9, 17.8626e9), ("board", "a"): (849.03e6, 8.9179e9),
    ("package", "dq"): (628.248e6, 3.57402e9, 20.536e9), ("package", "a"): (782.921e6, 11.3138e9),
}
DIEL_CORNERS = {"dq": (134.6e6, 1.414e9, 14.86e9), "a": (256.5e6, 7.797e9)}
SKIN_ERR = {("board", "dq"): 0.005, ("board", "a"): 0.063, ("package", "dq"): 0.006, ("package", "a"): 0.062}
DIEL_ERR = {"dq": 0.052, "a": 0.235}


def skin_target(trace: str, f: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(unit target, unit scale) of a trace's skin fit: (R(f) - R_dc) / R_ac and R(f) / R_ac, with
    R_ac = R(F_REF) - R_dc."""
    xs = TRACES[trace]
    r_ac = float(xs.R(F_REF)) - xs.R_dc
    R = xs.R(f)
    return (R - xs.R_dc) / r_ac, R / r_ac


def unit_skin(trace: str, k: str) -> np.ndarray:
    target, scale = skin_target(trace, SKIN_GRID)
    return fit_amplitudes(target, SKIN_GRID, SKIN_CORNERS[(trace, k)], scale)


def fit_error(trace_or_kind: str | tuple[str, str], law: str) -> float:
    """Worst error of a fit over its band: law 'skin' (key (trace, kind), error relative to R(f))
    or 'diel' (key kind, relative to G(f))."""
    if law == "skin":
        target, scale = skin_target(trace_or_kind[0], SKIN_GRID)
        c, a = SKIN_CORNERS[trace_or_kind], SKIN_UNIT[trace_or_kind]
        model = sum(ak * shape(SKIN_GRID, fk) for ak, fk in zip(a, c))
        return float(np.max(np.abs((model - target) / scale)))
    f, c, a = DIEL_GRID, DIEL_CORNERS[trace_or_kind], DIEL_UNIT[trace_or_kind]
    target = f / F_REF
    model = sum(ak * shape(f, fk) for ak, fk in zip(a, c))
    return float(np.max(np.abs(model / target - 1)))


def search_corners(key, law: str, start: tuple[float, ...]) -> tuple[tuple[float, ...], float]:
    """Minimax corners (Hz) from start, for the skin fit of key = (trace, kind) or the dielectric
    fit of key = kind: the search behind SKIN_CORNERS and DIEL_CORNERS."""
    from scipy.optimize import minimize

    if law == "skin":
        f = SKIN_GRID
        target, scale = skin_target(key[0], f)
    else:
        f = DIEL_GRID
        target = scale = f / F_REF

    def worst(logc):
        c = tuple(10 ** x for x in logc)
        a = fit_amplitudes(target, f, c, scale)
        return float(np.max(np.abs((sum(ak * shape(f, fk) for ak, fk in zip(a, c)) - target) / scale)))

    r = minimize(worst, np.log10(start), method="Nelder-Mead",
                 options={"xatol": 1e-5, "fatol": 1e-7, "maxiter": 8000})
    return tuple(float(10 ** x) for x in r.x), float(r.fun)


# Unit fits (amplitudes for R_ac = 1 at F_REF, and for G(F_REF) = 1), shared by every section of a
# trace and kind of line.
SKIN_UNIT = {key: unit_skin(*key) for key in SKIN_CORNERS}
DIEL_UNIT = {k: fit_amplitudes(DIEL_GRID / F_REF, DIEL_GRID, c) for k, c in DIEL_CORNERS.items()}


def kind(line: str) -> str:
    """'dq' for the victim (and the strobe's line), 'a' for a neighbour."""
    return "a" if line in ("a1", "a2") else "dq"


def ladder_L_int(trace: str, line: str, r_ac: float, f) -> np.ndarray:
    """Internal inductance (H, or H/m for r_ac in ohm/m) at f of the skin ladder for an R_ac of
    r_ac."""
    k = kind(line)
    x = sum(a * pair_reactance(f, fk) for a, fk in zip(SKIN_UNIT[(trace, k)], SKIN_CORNERS[(trace, k)]))
    return r_ac * x / (2 * np.pi * np.asarray(f, dtype=float))


def z0_of(xs_name: str, f=F_REF, h: float | None = None) -> float:
    """sqrt((L_ext + L_int(f)) / C) of a trace (ohm), with the victim's ladder; h overrides the
    trace's height."""
    xs = TRACES[xs_name] if h is None else dataclasses.replace(TRACES[xs_name], h=h)
    r_ac = float(xs.R(F_REF)) - xs.R_dc
    return float(np.sqrt((xs.L_ext + ladder_L_int(xs_name, "dq", r_ac, f)) / xs.C))


def height_for(xs_name: str, z0: float) -> float:
    """The height h (m) at which the trace's Z0(F_REF) is z0 (bisection; the ladder's fit held)."""
    w = TRACES[xs_name].w
    lo, hi = 0.05 * w, 20 * w
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if z0_of(xs_name, h=mid) > z0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


@dataclasses.dataclass(frozen=True)
class Segment:
    """One uniform piece of the three coupled lines.

    Z0: victim impedance at F_REF with the neighbours quiet (ohm); T: delay (s); R_dc: DC resistance of
    one line (ohm); R_ac: skin resistance of one line at F_REF above R_dc (ohm); tan_d: loss tangent
    (for a microstrip, the filling-factor weighted one); k_L: inductive coupling factor to each
    neighbour (mutual over self inductance at F_REF); k_C: coupling capacitance as a share of a
    line's total capacitance, to each neighbour;
    n: number of sections; length: physical length (m); law: the trace whose R(f) shape the skin
    ladder follows (and whose cross-section gives every value, unless the segment is lumped).
    """

    name: str
    length: float
    Z0: float
    T: float
    R_dc: float
    R_ac: float
    tan_d: float
    k_L: float
    k_C: float
    n: int
    law: str = "board"
    lumped: bool = True

    @classmethod
    def trace(cls, name: str, law: str, length: float, k_L: float, k_C: float,
              t_section: float = T_SECTION) -> "Segment":
        """A segment of a microstrip trace: every value from its cross-section and length."""
        xs = TRACES[law]
        r_ac = float(xs.R(F_REF)) - xs.R_dc
        L = xs.L_ext + float(ladder_L_int(law, "dq", r_ac, F_REF))
        T = length * math.sqrt(L * xs.C)
        return cls(name=name, length=length, Z0=math.sqrt(L / xs.C), T=T, R_dc=xs.R_dc * length,
                   R_ac=r_ac * length, tan_d=xs.tan_eff, k_L=k_L, k_C=k_C,
                   n=max(1, round(T / t_section)), law=law, lumped=False)


STROBE_EXTRA = -4e-3  # m: the strobe's board trace against DQ's (see the docstring)


@dataclasses.dataclass(frozen=True)
class Channel:
    """The three segments in series, controller side first, the pad capacitance at each end, and
    how much longer the strobe's board trace is than DQ's (m, negative: shorter)."""

    segments: tuple[Segment, ...]
    C_pad: float = 200e-15
    strobe_extra: float = 0.0

    @property
    def chan_flight(self) -> float:
        """Pad-to-pad flight time of the victim (s): the segments' delays, plus the delay each pad
        capacitance adds in the 40 ohm reference (Z0 C / 2 with Z0 = 40 ohm at each end)."""
        return sum(s.T for s in self.segments) + 2 * 0.5 * 40.0 * self.C_pad

    @property
    def n_sections(self) -> int:
        return sum(s.n for s in self.segments)

    @property
    def strobe_segments(self) -> tuple[Segment, ...]:
        """The strobe's line: the victim's segments, the board trace strobe_extra longer, 10 ps
        sections, no coupling."""
        out = []
        for s in self.segments:
            if not s.lumped:
                length = s.length + (self.strobe_extra if s.name == "board" else 0.0)
                out.append(Segment.trace(s.name, s.law, length, 0.0, 0.0, T_SECTION_STROBE))
            else:
                out.append(dataclasses.replace(s, k_L=0.0, k_C=0.0,
                                               n=max(1, round(s.T / T_SECTION_STROBE))))
        return tuple(out)

    @property
    def strobe_flight(self) -> float:
        """Pad-to-pad flight time of the strobe's line (s), defined as chan_flight."""
        return sum(s.T for s in self.strobe_segments) + 2 * 0.5 * 40.0 * self.C_pad


def _default() -> Channel:
    return Channel(
        segments=(
            Segment.trace("package", "package", length=4e-3, k_L=0.07, k_C=0.05),
            Segment.trace("board", "board", length=34e-3, k_L=0.07, k_C=0.05),
            # the module connector: a pin and its vias, lumped: 48 ohm, 15 ps, 0.05 ohm DC and
            # 0.5 ohm of skin resistance at 4 GHz (the board's shape of R(f)), tan d 0.01
            Segment("connector", length=2.5e-3, Z0=48.0, T=15e-12, R_dc=0.05, R_ac=0.5, tan_d=0.01,
                    k_L=0.08, k_C=0.06, n=3, law="board"),
        ),
        strobe_extra=STROBE_EXTRA,
    )


DEFAULT = _default()


@dataclasses.dataclass(frozen=True)
class Section:
    """Element values of one section of one line."""

    R_dc: float
    L0: float
    skin: tuple[tuple[float, float], ...]  # (R_k, L_k) of each parallel pair
    C_line: float  # total shunt capacitance of the line at F_REF (ground plus coupling)
    diel: tuple[tuple[float, float], ...]  # (R_k, C_k) of each series branch
    C_m: float  # coupling capacitance to each neighbour
    k_L: float


def section(seg: Segment, line: str = "dq") -> Section:
    """Element values of one section of a segment, for the victim (or the strobe's line) or a
    neighbour. R_dc is the segment's whole DC resistance, which the netlist puts in the segment's
    first section only."""
    w = 2 * math.pi * F_REF
    L_tot = seg.Z0 * seg.T / seg.n
    C_tot = seg.T / seg.Z0 / seg.n
    skin = []
    L_int = 0.0
    key = (seg.law, kind(line))
    for a, fk in zip(SKIN_UNIT[key], SKIN_CORNERS[key]):
        if a <= 0:
            continue  # a corner the fit left unused
        R_k = a * seg.R_ac / seg.n
        L_k = R_k / (2 * math.pi * fk)
        skin.append((R_k, L_k))
        L_int += L_k / (1 + (w * L_k / R_k) ** 2)  # what the pair adds to the inductance at F_REF
    G_ref = w * C_tot * seg.tan_d  # conductance at F_REF
    diel = []
    C_ext = 0.0
    for a, fk in zip(DIEL_UNIT[kind(line)], DIEL_CORNERS[kind(line)]):
        if a <= 0:
            continue
        G_k = a * G_ref
        R_k = 1 / G_k
        C_k = G_k / (2 * math.pi * fk)
        diel.append((R_k, C_k))
        C_ext += C_k / (1 + (w * R_k * C_k) ** 2)  # what the branch adds to the capacitance at F_REF
    if L_int >= L_tot or C_ext >= C_tot:
        raise ValueError(f"segment {seg.name}: loss branches exceed the line's L or C")
    return Section(
        R_dc=seg.R_dc,
        L0=L_tot - L_int,
        skin=tuple(skin),
        C_line=C_tot - C_ext,
        diel=tuple(diel),
        C_m=seg.k_C * C_tot,
        k_L=seg.k_L,
    )


def series_z(s: Section, f: np.ndarray, with_dc: bool = False) -> np.ndarray:
    """Series impedance of one section (the skin pairs and L0; R_dc too when with_dc)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z = 1j * w * s.L0 + sum(R * 1j * w * L / (R + 1j * w * L) for R, L in s.skin)
    return z + (s.R_dc if with_dc else 0.0)


def shunt_y(s: Section, f: np.ndarray) -> np.ndarray:
    """Shunt admittance of one section to ground with the neighbours held at the victim's voltage
    (C_line and the dielectric branches)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * s.C_line + sum(1j * w * C / (1 + 1j * w * R * C) for R, C in s.diel)


def z0_lossless(seg: Segment, f: np.ndarray, line: str = "dq") -> np.ndarray:
    """sqrt(L(f) / C(f)) of a segment's line: its impedance without the losses' own R and G, with
    the internal inductance and the dielectric branches' capacitance (ohm)."""
    s = section(seg, line)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return np.sqrt(series_z(s, f).imag / shunt_y(s, f).imag)


def segment_R(seg: Segment, f) -> np.ndarray:
    """The law of a segment's series resistance (ohm, one line): R_dc + R_ac U(f), U the unit shape
    of its trace's R(f) - R_dc (for a trace segment, R(f) of its cross-section times its length)."""
    target, _ = skin_target(seg.law, np.asarray(f, dtype=float))
    return seg.R_dc + seg.R_ac * target


def segment_G(seg: Segment, f) -> np.ndarray:
    """The law of a segment's shunt conductance (S, one line): omega C tan d."""
    return 2 * np.pi * np.asarray(f, dtype=float) * seg.T / seg.Z0 * seg.tan_d


def loss_split_db(seg: Segment) -> tuple[float, float]:
    """(conductor, dielectric) loss of a segment at F_REF in dB, as a matched continuous line:
    alpha_c = R / (2 Z0), alpha_d = G Z0 / 2."""
    R = seg.R_dc + seg.R_ac
    G = 2 * math.pi * F_REF * seg.T / seg.Z0 * seg.tan_d
    return 20 / math.log(10) * R / (2 * seg.Z0), 20 / math.log(10) * G * seg.Z0 / 2


def k_element(seg: Segment, s1: Section, s2: Section, k: float) -> float:
    """The K element's factor between two lines' L0 for a coupling factor k of the lines'
    inductance at F_REF: the mutual inductance is k L_tot (L_tot = Z0 T / n, external and internal),
    and only the external inductances L0 couple (the internal inductance is inside each conductor),
    so K = k L_tot / sqrt(L0_1 L0_2)."""
    L_tot = seg.Z0 * seg.T / seg.n
    return k * L_tot / math.sqrt(s1.L0 * s2.L0)


def fmt(x: float) -> str:
    return f"{x:.6g}"


def _ladder(body: list[str], ln: str, j: int, a: str, b: str, s: Section, first: bool) -> int:
    """The series branch and the dielectric branches of section j of line ln, from node a to node b;
    returns the count of new internal nodes."""
    nodes = 0
    chain = [f"{ln}_{j}s{k}" for k in range(len(s.skin))]
    if first:
        body.append(f"R{ln}dc{j} {a} {ln}_{j}r {fmt(s.R_dc)}")
        a = f"{ln}_{j}r"
        nodes += 1
    chain = [a] + chain
    nodes += len(s.skin)
    for k, (R_k, L_k) in enumerate(s.skin):
        body.append(f"R{ln}s{j}_{k} {chain[k]} {chain[k + 1]} {fmt(R_k)}")
        body.append(f"L{ln}s{j}_{k} {chain[k]} {chain[k + 1]} {fmt(L_k)}")
    body.append(f"L{ln}{j} {chain[-1]} {b} {fmt(s.L0)}")
    for k, (R_k, C_k) in enumerate(s.diel):
        mid = f"{ln}_{j}d{k}"
        nodes += 1
        body.append(f"R{ln}d{j}_{k} {b} {mid} {fmt(R_k)}")
        body.append(f"C{ln}d{j}_{k} {mid} 0 {fmt(C_k)}")
    return nodes


def channel_body(ch: Channel) -> tuple[list[str], int]:
    """The element lines of the subcircuit `channel` and its count of internal nodes."""
    n_total = ch.n_sections
    node_count = 0

    def node(line: str, j: int) -> str:
        if j == 0:
            return f"c_{line}"
        if j == n_total:
            return f"d_{line}"
        return f"{line}_{j}"

    body: list[str] = []
    # shunt capacitance to ground at each node, gathered from the halves of the adjacent sections
    c_ground = {ln: [0.0] * (n_total + 1) for ln in LINES}
    c_couple = {ln: [0.0] * (n_total + 1) for ln in ("a1", "a2")}
    j = 0
    for seg in ch.segments:
        sec = {ln: section(seg, ln) for ln in LINES}
        body.append(f"* {seg.name}: {seg.n} sections of {fmt(seg.T / seg.n)} s")
        for i_sec in range(seg.n):
            j += 1
            for ln in LINES:
                s = sec[ln]
                node_count += _ladder(body, ln, j, node(ln, j - 1), node(ln, j), s, i_sec == 0)
                n_nb = 2 if ln == "dq" else 1
                c_g = s.C_line - n_nb * s.C_m
                c_ground[ln][j - 1] += c_g / 2
                c_ground[ln][j] += c_g / 2
            s = sec["dq"]
            for nb in ("a1", "a2"):
                c_couple[nb][j - 1] += s.C_m / 2
                c_couple[nb][j] += s.C_m / 2
                body.append(f"K{nb}{j} Ldq{j} L{nb}{j} {fmt(k_element(seg, sec['dq'], sec[nb], s.k_L))}")
            # the two neighbours, two pitches apart, couple by a third of the adjacent factor
            body.append(f"Kaa{j} La1{j} La2{j} {fmt(k_element(seg, sec['a1'], sec['a2'], s.k_L / 3))}")
    for i in range(n_total + 1):
        for ln in LINES:
            body.append(f"C{ln}g{i} {node(ln, i)} 0 {fmt(c_ground[ln][i])}")
        for nb in ("a1", "a2"):
            body.append(f"C{nb}m{i} {node('dq', i)} {node(nb, i)} {fmt(c_couple[nb][i])}")
    node_count += 3 * (n_total + 1) - 6  # the six ports are not internal
    return body, node_count


def strobe_body(ch: Channel) -> tuple[list[str], int]:
    """The element lines of the subcircuit `strobe_line` (ports c_dqs, d_dqs) and its count of
    internal nodes."""
    segs = ch.strobe_segments
    n_total = sum(s.n for s in segs)

    def node(j: int) -> str:
        return "c_dqs" if j == 0 else "d_dqs" if j == n_total else f"dqs_{j}"

    body: list[str] = []
    c_ground = [0.0] * (n_total + 1)
    nodes = 0
    j = 0
    for seg in segs:
        s = section(seg, "dqs")
        body.append(f"* {seg.name}: {seg.n} sections of {fmt(seg.T / seg.n)} s")
        for i_sec in range(seg.n):
            j += 1
            nodes += _ladder(body, "dqs", j, node(j - 1), node(j), s, i_sec == 0)
            c_ground[j - 1] += s.C_line / 2
            c_ground[j] += s.C_line / 2
    for i in range(n_total + 1):
        body.append(f"Cdqsg{i} {node(i)} 0 {fmt(c_ground[i])}")
    return body, nodes + n_total - 1


def _segment_table(out: list[str], segs: tuple[Segment, ...]) -> None:
    out.append("* segment   | mm    | Z0 ohm | delay ps | sections | R_dc ohm | R_ac(4 GHz) ohm | tan d  | k_L  | k_C")
    for seg in segs:
        out.append(
            f"* {seg.name:<9} | {seg.length * 1e3:5.2f} | {seg.Z0:6.2f} | {seg.T * 1e12:8.2f} | {seg.n:8d} |"
            f" {seg.R_dc:8.3f} | {seg.R_ac:15.2f} | {seg.tan_d:6.4f} | {seg.k_L:4.2f} | {seg.k_C:4.2f}"
        )


def header(ch: Channel, n_channel: int, n_strobe: int) -> list[str]:
    out = [
        "* Generated by bench/models/channel.py (python -m bench.models.channel); do not edit by hand.",
        "* The bench's own model of the DQ lane's channel, controller pads to DRAM pads, and of the read",
        "* strobe's line. Not IP: fixed element values, no spreads, no corner.",
        "*",
        "* channel: three coupled RLGC ladders (victim dq between neighbours a1 and a2), with skin-effect",
        "* R-L ladders and dielectric-loss R-C branches in every section, and 200 fF of pad and ESD at",
        "* each end of each line. Ports: c_dq c_a1 c_a2 (controller-side pads), d_dq d_a1 d_a2 (DRAM-side",
        "* pads); ground is 0.",
        "* strobe_line: one uncoupled ladder of the same segments and cross-sections, 200 fF at each end.",
        "* Ports: c_dqs (controller side: the slice's strobe pin), d_dqs (the DRAM's strobe pin).",
        "* Section (each line): series [R_dc, first section of a segment] - skin R-L pairs - L0 (K-coupled",
        "* to the neighbours' L0: K = k_L L_tot / L0, the mutual k_L times the section's whole inductance),",
        "* shunt C and coupling C split half to each end node, dielectric R-C branches at the far node.",
        "*",
        "* Cross-sections (microstrip; h chosen for Z0 at 4 GHz; values and sources in the generator):",
        "* trace   | w um | t um | h um | er  | tan d | rough um | eeff  | f_skin MHz | K_i   | K_r 1/4/10 GHz",
    ]
    for name, xs in TRACES.items():
        out.append(
            f"* {name:<7} | {xs.w * 1e6:4.1f} | {xs.t * 1e6:4.1f} | {xs.h * 1e6:4.1f} | {xs.er:3.1f} |"
            f" {xs.tan_d:5.3f} | {xs.rough * 1e6:8.2f} | {xs.eeff:5.3f} | {xs.f_skin / 1e6:10.1f} |"
            f" {xs.k_current():5.3f} | {xs.k_rough(1e9):.2f} / {xs.k_rough(F_REF):.2f} / {xs.k_rough(10e9):.2f}"
        )
    out.append("* per metre | L_ext nH/m | C pF/m | R_dc ohm/m | R(f_skin) | R(1 GHz) | R(4 GHz) ohm/m | R(4 GHz)/R_dc"
               " | L_int(DC) nH/m law, ladder | tan_eff | ps/mm")
    for name, xs in TRACES.items():
        r_ac = float(xs.R(F_REF)) - xs.R_dc
        l_lad = float(ladder_L_int(name, "dq", r_ac, 1.0))
        out.append(
            f"* {name:<9} | {xs.L_ext * 1e9:10.1f} | {xs.C * 1e12:6.1f} | {xs.R_dc:10.1f} |"
            f" {float(xs.R(xs.f_skin)):9.1f} | {float(xs.R(1e9)):8.1f} | {float(xs.R(F_REF)):14.0f} |"
            f" {float(xs.R(F_REF)) / xs.R_dc:13.1f} | {xs.L_int_dc * 1e9:6.0f}, {l_lad * 1e9:.0f}"
            f" {'':12} | {xs.tan_eff:7.4f} |"
            f" {math.sqrt((xs.L_ext + float(ladder_L_int(name, 'dq', r_ac, F_REF))) * xs.C) * 1e9:5.2f}"
        )
    out.append("* channel (dq, a1, a2):")
    _segment_table(out, ch.segments)
    out.append("* Z0 of dq, sqrt(L(f)/C(f)) with the internal inductance, ohm, at DC* / 0.1 / 1 / 4 / 10 GHz"
               " (*: 1 MHz); loss at 4 GHz as a matched line, conductor + dielectric, dB:")
    f = np.array([1e6, 1e8, 1e9, 4e9, 10e9])
    for seg in ch.segments:
        z = z0_lossless(seg, f)
        lc, ld = loss_split_db(seg)
        out.append(f"*   {seg.name:<9} | " + " / ".join(f"{x:.1f}" for x in z) + f" | {lc:.2f} + {ld:.2f}")
    out.append("* strobe_line (dqs):")
    _segment_table(out, ch.strobe_segments)
    for k, who in (("dq", "victim dq and strobe dqs"), ("a", "neighbours a1, a2")):
        skin = "; ".join(f"{t} {', '.join(f'{x / 1e9:.3g}' for x in SKIN_CORNERS[(t, k)])}" for t in TRACES)
        out.append(f"* {who}: skin pairs at {skin} GHz;"
                   f" dielectric branches at {', '.join(f'{x / 1e9:.3g}' for x in DIEL_CORNERS[k])} GHz")
    out.append(f"* {n_channel} nodes inside the subcircuit channel; {ch.n_sections} sections per line;"
               f" {n_strobe} inside strobe_line.")
    out.append("* chan_flight, strobe_flight: pad-to-pad flight times of dq and of the strobe's line"
               " (segment delays plus 40 ohm x 100 fF at each end);")
    out.append(f"* strobe_flight - chan_flight = {(ch.strobe_flight - ch.chan_flight) * 1e12:.2f} ps, the"
               f" strobe's board trace {ch.strobe_extra * 1e3:+.2f} mm against DQ's.")
    out.append(f".param chan_flight = {fmt(ch.chan_flight)}")
    out.append(f".param strobe_flight = {fmt(ch.strobe_flight)}")
    return out


def netlist(ch: Channel = DEFAULT) -> str:
    """The SPICE text of bench/models/channel.sp."""
    body, n_channel = channel_body(ch)
    sbody, n_strobe = strobe_body(ch)
    out = header(ch, n_channel, n_strobe)
    out.append("")
    out.append(".subckt channel c_dq c_a1 c_a2 d_dq d_a1 d_a2")
    for ln in LINES:
        out.append(f"Cpad_c{ln} c_{ln} 0 {fmt(ch.C_pad)}")
        out.append(f"Cpad_d{ln} d_{ln} 0 {fmt(ch.C_pad)}")
    out.extend(body)
    out.append(".ends channel")
    out.append("")
    out.append(".subckt strobe_line c_dqs d_dqs")
    out.append(f"Cpad_cdqs c_dqs 0 {fmt(ch.C_pad)}")
    out.append(f"Cpad_ddqs d_dqs 0 {fmt(ch.C_pad)}")
    out.extend(sbody)
    out.append(".ends strobe_line")
    return "\n".join(out) + "\n"


def write_netlist(ch: Channel = DEFAULT, path: Path = NETLIST) -> Path:
    path.write_text(netlist(ch))
    return path


def ngspice() -> str:
    """Path of ngspice, or a clear error."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice is not on PATH: the channel's checks run `ngspice -b`")
    return exe


def run_ngspice(deck: str, workdir: Path) -> str:
    """Run a deck in batch mode in workdir (with a kit-free .spiceinit); return its output, or raise
    on an ngspice error."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "run.sp").write_text(deck)
    proc = subprocess.run([ngspice(), "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / "run.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {workdir}:\n{log[-2000:]}")
    return log


def read_wrdata(path: Path, n_vectors: int) -> np.ndarray:
    """Columns of an ngspice `wrdata` file (x, y pairs for each vector): x, then each y."""
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * n_vectors or len(data) < 1:
        raise RuntimeError(f"{path.name} is garbled: shape {data.shape}")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(n_vectors)])


def reference_terminations(source: str = "Vs src 0 dc 0 ac 1") -> str:
    """The 40 ohm reference: source on dq at the controller side, every other pad to ground in 40 ohm."""
    return "\n".join([
        source,
        "Rs src c_dq 40",
        "Rca1 c_a1 0 40",
        "Rca2 c_a2 0 40",
        "Rl d_dq 0 40",
        "Rda1 d_a1 0 40",
        "Rda2 d_a2 0 40",
        "Xch c_dq c_a1 c_a2 d_dq d_a1 d_a2 channel",
    ])


@dataclasses.dataclass(frozen=True)
class Sweep:
    """An ngspice .ac sweep of the channel in the 40 ohm reference: frequency (Hz), S21 of the
    victim, NEXT and FEXT into neighbour a1 (each 2 V / V(src), complex), and the DC ratio H0 =
    V(d_dq) / V(src) from the operating point (a source of 1 V DC)."""

    f: np.ndarray
    S21: np.ndarray
    NEXT: np.ndarray
    FEXT: np.ndarray
    H0: float


def ac_sweep(include: Path, sweep: str, workdir: Path) -> Sweep:
    """Run `ac <sweep>` (e.g. "lin 400 20e6 8e9") on the subcircuit `channel` in `include`."""
    deck = "\n".join([
        "channel S21 in a 40 ohm reference",
        f".include {Path(include).resolve()}",
        reference_terminations("Vs src 0 dc 1 ac 1"),
        ".control",
        "op",
        "print v(d_dq)",
        f"ac {sweep}",
        "wrdata s21.txt real(v(d_dq)) imag(v(d_dq)) real(v(c_a1)) imag(v(c_a1))"
        " real(v(d_a1)) imag(v(d_a1))",
        ".endc",
        ".end",
        "",
    ])
    log = run_ngspice(deck, workdir)
    m = re.search(r"^v\(d_dq\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if m is None:
        raise RuntimeError(f"no operating point of v(d_dq) in the ngspice output in {workdir}")
    d = read_wrdata(workdir / "s21.txt", 6)
    return Sweep(
        f=d[:, 0],
        S21=2 * (d[:, 1] + 1j * d[:, 2]),
        NEXT=2 * (d[:, 3] + 1j * d[:, 4]),
        FEXT=2 * (d[:, 5] + 1j * d[:, 6]),
        H0=float(m.group(1)),
    )


def plot_loss(path: Path = PLOT, include: Path = NETLIST) -> Path:
    """docs/plots/channel_loss.png: |S21| in dB against frequency to 16 GHz, from an ngspice .ac run
    of the generated netlist, with 4 GHz marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as tmp:
        sw = ac_sweep(include, "lin 320 50e6 16e9", Path(tmp))
    f, nxt, fxt = sw.f, sw.NEXT, sw.FEXT
    db = 20 * np.log10(np.abs(sw.S21))
    at4 = float(np.interp(F_REF, f, db))
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.plot(f / 1e9, db, lw=1.4, label="|S21|, dq")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(nxt)), lw=0.9, label="NEXT, dq to a1")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(fxt)), lw=0.9, label="FEXT, dq to a1")
    ax.axvline(F_REF / 1e9, color="k", lw=0.7, ls="--")
    ax.plot([F_REF / 1e9], [at4], "ko", ms=4)
    ax.annotate(f"{at4:.2f} dB at 4 GHz", (F_REF / 1e9, at4), xytext=(5.0, at4 + 3), fontsize=8)
    ax.set_xlim(0, 16)
    ax.set_ylim(-50, 1)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title("channel, pad to pad, 40 ohm reference (ngspice .ac)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--plot", action="store_true", help="also write docs/plots/channel_loss.png")
    p.add_argument("--fit-corners", action="store_true",
                   help="run the minimax search of the fits' corner frequencies, print it, write nothing")
    args = p.parse_args(argv)
    if args.fit_corners:
        for law, corners in (("skin", SKIN_CORNERS), ("diel", DIEL_CORNERS)):
            for k, start in corners.items():
                c, err = search_corners(k, law, start)
                print(f"{law} {k}: corners {', '.join(f'{x:.6g}' for x in c)} Hz; worst error {err:.4f}")
        return 0
    print(f"wrote {write_netlist()}")
    if args.plot:
        print(f"wrote {plot_loss()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
