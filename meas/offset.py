"""The slicers' offset after Vref training: trip points from a search at the pad, the preamp's
gain from its DC transfer, the Vref DAC's training, the residual referred to the slicer's input.

What the offset bench (bench/offset.py) hands over, all read from ngspice's own output:
  - the transient's waveforms: each slicer's clock at its pin, its q, and the pad;
  - the DC transfer of the preamp (pad swept, Vref fixed): v(outp) - v(outn) against v(pad).

Decisions: every rising edge of a slicer's clock (the 50 % crossing of vdd at its pin, the instant
the circuit samples) pairs the pad's voltage at that instant with the q that the slicer holds
READ_BEFORE ahead of its next rising edge (q holds a decision for a whole clock period). q must
read clearly 0 or 1 (below LOGIC_LO or above LOGIC_HI of vdd); an undecided q is an error.
A decision is used when the pad's source held its level for STEADY_WINDOW before the edge (the
bench moves the pad between the two slicers' edges; an edge that samples a moving pad is left out).

Trip points: a slicer's threshold depends on the other slicer's last decision (the other's
precharge kicks the shared preamp outputs as this one samples), so each slicer's decisions are
split by the other slicer's decision at its last edge before them. In each part, the trip is the
middle between the highest level decided 0 and the lowest decided 1 (levels in any order); their
overlap (the first less the second; negative when every 0 lies below every 1) shows decisions
that were not monotonic in the level. Each part needs a 0 and a 1, or the trip was not
bracketed: an error. The slicer's trip for random data is the mean of the two parts; their
difference (after a 0 less after a 1) is its hysteresis.

Training: the logic trains one Vref code for both slicers. With o_e, o_o the two slicers' trip
points at the pad less the Vref the search ran on (their pad-referred offsets), the trained code
is the one whose threshold for the pair, vref(c) + (o_e + o_o) / 2, is nearest the data's centre
v_c at the pad, vref(c) being the DAC's own level at code c as the bench simulated it (its grid
and INL), or, when no levels are given, the nominal grid VDDQ x (0.60 + 0.35 c / 63), c = 0..63. Each slicer's
residual at the pad is vref(c) + o_i - v_c (its threshold at the trained code less the centre the
training aims at), and at its own input that residual times the preamp's small-signal differential
gain at its trip point: the slope of a least-squares line through v(outp) - v(outn), GAIN_LEAD
ahead of each of the slicer's measuring edges, against the pad's level there (the levels of its
search, a few mV either side of its trip). The DC transfer's slope at the trip (gain_at, over
+- GAIN_DC_HALF_WIDTH) is kept for comparison only: in the DC sweep the slicers sit in precharge
with their tail nodes floating, and their input gates' leakage moved one seed's transfer (ss) by up
to 2 mV between sweep points.
Units: SI (V, s) unless a name ends in _mv.
"""
from __future__ import annotations

from dataclasses import dataclass, asdict
from typing import Sequence

import numpy as np

from meas.ngspice import SimulationError, Waveforms

LOGIC_HI = 0.8            # share of vdd above which q reads 1 ...
LOGIC_LO = 0.2            # ... and below which it reads 0
READ_BEFORE = 10e-12      # s, q is read this long before the slicer's next rising clock edge
GAIN_HALF_WIDTH = 1e-3    # V of pad voltage either side of a trip point for a DC transfer's line
GAIN_LEAD = 2e-12         # s, the preamp's output is taken this long before a measuring edge ...
GAIN_MIN_POINTS = 5       # ... at this many measuring edges at least,
GAIN_MIN_SPAN = 2e-3      # V, spread over this much pad voltage at least
N_CODES = 64
VREF_LO, VREF_SPAN = 0.60, 0.35   # the Vref DAC's grid: VDDQ x (0.60 + 0.35 code / 63)


def vref_level(code: int | np.ndarray, vddq: float) -> float | np.ndarray:
    """V, the Vref DAC's level at code (0..63) on its own grid."""
    c = np.asarray(code)
    if np.any((c < 0) | (c >= N_CODES)):
        raise ValueError(f"Vref code {code} is not a 6-bit code")
    return vddq * (VREF_LO + VREF_SPAN * c / (N_CODES - 1))


def nearest_code(v_target: float, vddq: float) -> int:
    """The code whose grid level is nearest v_target (the lower one on a tie)."""
    levels = vref_level(np.arange(N_CODES), vddq)
    return int(np.argmin(np.abs(levels - v_target)))


def crossings(t: np.ndarray, x: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times at which x crosses level (rising or falling), linearly interpolated."""
    a, b = x[:-1] - level, x[1:] - level
    k = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def decisions(t: np.ndarray, clk: np.ndarray, pad: np.ndarray, q: np.ndarray, vdd: float
              ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(edge times, pad voltage at each rising clock edge, the decision held before the next edge)
    for every edge that has a next one. An undecided q is an error."""
    t = np.asarray(t, dtype=float)
    if not (len(t) == len(clk) == len(pad) == len(q)) or len(t) < 2:
        raise SimulationError("decisions: time, clock, pad and q must be equal arrays")
    edges = crossings(t, np.asarray(clk, dtype=float), vdd / 2, rising=True)
    if len(edges) < 4:
        raise SimulationError(f"slicer clock: {len(edges)} rising edges, too few to judge")
    e = edges[:-1]
    v = np.interp(e, t, pad)
    o = np.interp(edges[1:] - READ_BEFORE, t, q)
    bad = (o > LOGIC_LO * vdd) & (o < LOGIC_HI * vdd)
    if np.any(bad):
        k = int(np.nonzero(bad)[0][0])
        raise SimulationError(f"slicer q undecided ({o[k]:.3f} V) after the edge at {e[k]:.4g} s")
    return e, v, (o > vdd / 2).astype(int)


def steady(t: np.ndarray, src: np.ndarray, at: np.ndarray, window: float, tol: float
           ) -> np.ndarray:
    """For each instant in at: True when src stayed within tol over [at - window, at]."""
    t = np.asarray(t, dtype=float)
    src = np.asarray(src, dtype=float)
    out = np.zeros(len(at), dtype=bool)
    for k, e in enumerate(at):
        i0, i1 = np.searchsorted(t, e - window), np.searchsorted(t, e, side="right")
        seg = np.concatenate([np.interp([e - window, e], t, src), src[i0:i1]])
        out[k] = seg.max() - seg.min() <= tol
    return out


def previous(edges_x: np.ndarray, edges_y: np.ndarray, d_y: np.ndarray) -> np.ndarray:
    """For each edge of slicer x, the decision of slicer y at y's last edge before it (-1: none)."""
    k = np.searchsorted(np.asarray(edges_y), np.asarray(edges_x), side="left") - 1
    return np.where(k >= 0, np.asarray(d_y)[np.clip(k, 0, None)], -1)


def trip_from(v: Sequence[float], d: Sequence[int], name: str) -> tuple[float, float, int]:
    """(trip, overlap, decisions) from levels and decisions in any order: the middle between the
    highest level decided 0 and the lowest decided 1; overlap = the first less the second
    (negative when every 0 lies below every 1). Both a 0 and a 1 are needed."""
    v = np.asarray(v, dtype=float)
    d = np.asarray(d, dtype=int)
    if v.shape != d.shape or v.ndim != 1:
        raise ValueError(f"{name}: levels and decisions must be equal 1-d arrays")
    if not np.all(np.isfinite(v)) or not set(np.unique(d)) <= {0, 1}:
        raise ValueError(f"{name}: levels must be finite and decisions 0 or 1")
    zeros, ones = v[d == 0], v[d == 1]
    if len(zeros) == 0 or len(ones) == 0:
        raise SimulationError(f"{name}: the trip is not bracketed ({len(zeros)} decisions 0, "
                              f"{len(ones)} decisions 1)")
    v0, v1 = float(zeros.max()), float(ones.min())
    return 0.5 * (v0 + v1), v0 - v1, len(v)


@dataclass
class Trip:
    """One slicer's trip points at the pad, given the other slicer's last decision."""
    after0: float         # V, trip while the other slicer's last decision was 0
    after1: float         # V, ... was 1
    overlap0: float       # V, highest 0 less lowest 1 among those decisions (negative: clean)
    overlap1: float       # V
    spacing0: float       # V, gap between the two levels that bracket the trip (its resolution)
    spacing1: float       # V
    decisions: int        # steady decisions used

    @property
    def trip(self) -> float:
        """V, the trip for random data: the mean of the two (either last decision as likely)."""
        return 0.5 * (self.after0 + self.after1)

    @property
    def hysteresis(self) -> float:
        """V, how far the other slicer's last decision of 0 rather than 1 moves the trip up."""
        return self.after0 - self.after1

    @property
    def resolution(self) -> float:
        return max(self.spacing0, self.spacing1, self.overlap0, self.overlap1)


def slicer_trip(v: np.ndarray, d: np.ndarray, ok: np.ndarray, prev: np.ndarray, name: str
                ) -> Trip:
    """The trips of a slicer from its decisions d at pad levels v, using those with ok set,
    split by the other slicer's previous decision prev."""
    v, d, ok, prev = (np.asarray(x) for x in (v, d, ok, prev))
    out = {}
    for c in (0, 1):
        m = ok & (prev == c)
        trip, ov, n = trip_from(v[m], d[m], f"{name} after the other slicer's {c}")
        z, o = v[m][d[m] == 0], v[m][d[m] == 1]
        out[c] = (trip, ov, float(o.min() - z.max()) if ov < 0 else 0.0, n)
    return Trip(after0=out[0][0], after1=out[1][0], overlap0=out[0][1], overlap1=out[1][1],
                spacing0=out[0][2], spacing1=out[1][2], decisions=out[0][3] + out[1][3])


def gain_at(pad: Sequence[float], vd: Sequence[float], v_at: float,
            half_width: float = GAIN_HALF_WIDTH) -> float:
    """The slope d(vd)/d(pad) of a DC transfer at v_at: a least-squares line over the sweep's points
    within +- half_width. The sweep must rise in pad, cover the window and hold 3 points in it."""
    pad = np.asarray(pad, dtype=float)
    vd = np.asarray(vd, dtype=float)
    if pad.shape != vd.shape or pad.ndim != 1 or len(pad) < 3:
        raise SimulationError("gain_at: pad and vd must be equal 1-d arrays")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(vd))):
        raise SimulationError("gain_at: the DC transfer holds a value that is not finite")
    if np.any(np.diff(pad) <= 0):
        raise SimulationError("gain_at: the DC sweep's pad voltage does not rise")
    if not (pad[0] <= v_at - half_width and v_at + half_width <= pad[-1]):
        raise SimulationError(f"gain_at: {v_at:.5f} V +- {half_width:g} is outside the DC sweep "
                              f"({pad[0]:.5f} to {pad[-1]:.5f} V)")
    w = np.abs(pad - v_at) <= half_width * (1 + 1e-9)
    if w.sum() < 3:
        raise SimulationError(f"gain_at: {w.sum()} DC points within +- {half_width:g} V")
    slope = float(np.polyfit(pad[w], vd[w], 1)[0])
    if not slope > 0:
        raise SimulationError(f"gain_at: the preamp's gain at {v_at:.5f} V is {slope:.3g}: "
                              "not positive (swapped outputs?)")
    return slope


def gain_from_samples(v_pad: Sequence[float], v_d: Sequence[float], name: str) -> float:
    """The slope d(vd)/d(pad) of a least-squares line through (pad, vd) pairs taken at a slicer's
    sampling instants. At least GAIN_MIN_POINTS pairs spanning GAIN_MIN_SPAN of pad voltage."""
    v_pad = np.asarray(v_pad, dtype=float)
    v_d = np.asarray(v_d, dtype=float)
    if v_pad.shape != v_d.shape or v_pad.ndim != 1:
        raise SimulationError(f"{name}: pad and vd samples must be equal 1-d arrays")
    if not (np.all(np.isfinite(v_pad)) and np.all(np.isfinite(v_d))):
        raise SimulationError(f"{name}: a sample that is not finite")
    if len(v_pad) < GAIN_MIN_POINTS or np.ptp(v_pad) < GAIN_MIN_SPAN:
        raise SimulationError(f"{name}: {len(v_pad)} samples over {np.ptp(v_pad) * 1e3:.3f} mV "
                              "of pad voltage, too few for the gain")
    slope = float(np.polyfit(v_pad, v_d, 1)[0])
    if not slope > 0:
        raise SimulationError(f"{name}: the preamp's gain is {slope:.3g}: not positive "
                              "(swapped outputs?)")
    return slope


@dataclass
class Trained:
    code: int                   # the trained Vref code
    vref: float                 # V, its level
    residual_pad: tuple         # V, each slicer's residual at the pad (even, odd)
    residual_in: tuple          # V, the same referred to each slicer's input


def train(offsets_pad: Sequence[float], gains: Sequence[float], v_centre: float, vddq: float,
          levels: dict | None = None) -> Trained:
    """The code the logic trains for the pair, and each slicer's residual (see the module's text).
    levels: {code: V}, the DAC's own levels (its grid and INL, as simulated) at the codes the
    training may pick; without it the nominal grid. The trained code is the one of those whose
    threshold for the pair is nearest v_centre; one at the edge of the levels given (unless it is
    code 0 or 63) is an error, since a code beyond might be nearer."""
    o = np.asarray(offsets_pad, dtype=float)
    g = np.asarray(gains, dtype=float)
    if o.shape != g.shape or len(o) != 2:
        raise ValueError("train: two offsets and two gains (even, odd)")
    if not (np.all(np.isfinite(o)) and np.all(np.isfinite(g)) and np.all(g > 0)):
        raise ValueError("train: offsets must be finite and gains finite and positive")
    if levels is None:
        code = nearest_code(v_centre - float(o.mean()), vddq)
        vr = float(vref_level(code, vddq))
    else:
        if not levels:
            raise ValueError("train: no DAC levels")
        codes = sorted(int(c) for c in levels)
        if any(not 0 <= c < N_CODES for c in codes):
            raise ValueError(f"train: a DAC level at a code outside 0..{N_CODES - 1}")
        if codes != list(range(codes[0], codes[-1] + 1)):
            raise ValueError(f"train: the DAC's levels skip a code ({codes})")
        lv = np.array([float(levels[c]) for c in codes])
        if not np.all(np.isfinite(lv)) or np.any(np.diff(lv) <= 0):
            raise ValueError("train: the DAC's levels do not rise with the code")
        k = int(np.argmin(np.abs(lv + float(o.mean()) - v_centre)))
        code = codes[k]
        if (k == 0 and code != 0) or (k == len(codes) - 1 and code != N_CODES - 1):
            raise ValueError(f"train: the nearest code {code} is the last of the levels given "
                             f"({codes[0]}..{codes[-1]}); one beyond may be nearer")
        vr = float(lv[k])
    r = vr + o - v_centre
    return Trained(code=code, vref=vr, residual_pad=tuple(float(x) for x in r),
                   residual_in=tuple(float(x) for x in r * g))


@dataclass
class SeedResult:
    seed: int
    trip_even: Trip
    trip_odd: Trip
    vref_run: float            # V, Vref the search ran on
    code_run: int
    gain_even: float
    gain_odd: float
    trained: Trained
    gain_dc_even: float = float("nan")   # the DC transfer's slope at the trip, for comparison
    gain_dc_odd: float = float("nan")

    @property
    def worst_in(self) -> float:
        """V, the larger magnitude of the two residuals at the slicers' inputs."""
        return float(max(abs(x) for x in self.trained.residual_in))

    def to_json(self) -> dict:
        d = asdict(self)
        for k in ("trip_even", "trip_odd"):
            tr = getattr(self, k)
            d[k].update(trip=tr.trip, hysteresis=tr.hysteresis, resolution=tr.resolution)
        return d


GAIN_DC_HALF_WIDTH = 5e-3  # V, the DC transfer's line for the comparison: +- 5 mV at the trip
STEADY_WINDOW = 90e-12    # s, a decision counts when the pad's source held its level this long
STEADY_TOL = 1e-9         # V, ... within this


def seed_result(seed: int, wf: Waveforms, dc_pad: np.ndarray, dc_vd: np.ndarray, vdd: float,
                vddq: float, vref_run: float, code_run: int, v_centre: float,
                names: dict | None = None, levels: dict | None = None) -> SeedResult:
    """One seed's figures from its transient and DC transfer (names: the waveform columns)."""
    n = {"clk_even": "v(sclk)", "clk_odd": "v(sclk_b)", "q_even": "v(qe)", "q_odd": "v(qo)",
         "pad": "v(pad)", "pad_src": "v(pad_s)", "outp": "v(outp)", "outn": "v(outn)"}
    n.update(names or {})
    dec = {}
    for side in ("even", "odd"):
        dec[side] = decisions(wf.t, wf[n[f"clk_{side}"]], wf[n["pad"]], wf[n[f"q_{side}"]], vdd)
    trips, gains = [], []
    vd = wf[n["outp"]] - wf[n["outn"]]
    for x, y in (("even", "odd"), ("odd", "even")):
        e, v, d = dec[x]
        ok = steady(wf.t, wf[n["pad_src"]], e, STEADY_WINDOW, STEADY_TOL)
        prev = previous(e, dec[y][0], dec[y][2])
        trips.append(slicer_trip(v, d, ok, prev, f"{x} slicer"))
        m = ok & (prev >= 0)
        gains.append(gain_from_samples(v[m], np.interp(e[m] - GAIN_LEAD, wf.t, vd),
                                       f"{x} slicer's input"))
    gains_dc = [gain_at(dc_pad, dc_vd, tr.trip, GAIN_DC_HALF_WIDTH) for tr in trips]
    offsets = [tr.trip - vref_run for tr in trips]
    tr = train(offsets, gains, v_centre, vddq, levels)
    return SeedResult(seed=seed, trip_even=trips[0], trip_odd=trips[1], vref_run=vref_run,
                      code_run=code_run, gain_even=gains[0], gain_odd=gains[1], trained=tr,
                      gain_dc_even=gains_dc[0], gain_dc_odd=gains_dc[1])


def worst(results: Sequence[SeedResult]) -> tuple[float, int, str]:
    """(V, seed, slicer) of the largest residual magnitude at a slicer's input over the seeds."""
    if not results:
        raise ValueError("worst: no seeds")
    best = (-1.0, -1, "")
    for r in results:
        for side, x in zip(("even", "odd"), r.trained.residual_in):
            if abs(x) > best[0]:
                best = (abs(x), r.seed, side)
    return best


# ---------------------------------------------------------------------------------------------
# statistics over many seeds
#
# The residual r of a slicer (at its input) is taken as normal about zero with sigma the rms of
# every residual of the run (both slicers, every seed: the slicers' own mismatch and the trained
# code's step together). The 99.9 % estimate is the level that |r| exceeds with a chance of 0.1 %,
# Z_999 x sigma (Z_999 the two-sided 99.9 % point of the standard normal), plus half the largest
# hysteresis of the run: the threshold for random data sits midway between a slicer's two
# conditional trips, so a decision after the unfavourable previous bit sees half the hysteresis
# more. The sigma's upper 95 % bound: sigma x sqrt(nu / chi2_0.05(nu)), nu = the seed count (a
# seed's two residuals share the trained code, so the seeds, not the residuals, are counted as
# the independent draws), and the estimate on it.

Z_999 = 3.2905267        # P(|N(0, 1)| > Z_999) = 0.001
CONFIDENCE = 0.95        # the sigma's one-sided upper bound


def chi2_lower_quantile(p: float, nu: int) -> float:
    """The p quantile of the chi-square distribution with nu degrees of freedom."""
    from scipy.stats import chi2
    if not 0 < p < 1 or nu < 1 or int(nu) != nu:
        raise ValueError(f"chi-square quantile: p = {p}, nu = {nu}")
    return float(chi2.ppf(p, int(nu)))


def sigma_upper(sigma: float, nu: int, confidence: float = CONFIDENCE) -> float:
    """The one-sided upper confidence bound on a sigma estimated with nu degrees of freedom."""
    if not (np.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"sigma_upper: sigma = {sigma}")
    return float(sigma * np.sqrt(nu / chi2_lower_quantile(1.0 - confidence, nu)))


def one_slicer_sigma(residuals_in: np.ndarray) -> float:
    """V, one slicer's own sigma from the two slicers' difference of each seed (rows: even, odd):
    the rms of (r_e - r_o) / sqrt(2), the part that the common training cannot remove."""
    r = np.asarray(residuals_in, dtype=float)
    if r.ndim != 2 or r.shape[1] != 2 or r.shape[0] < 2:
        raise ValueError("one_slicer_sigma: an (n, 2) array of residuals, n >= 2")
    d = (r[:, 0] - r[:, 1]) / np.sqrt(2.0)
    return float(np.sqrt(np.mean(d ** 2)))


@dataclass
class OffsetStats:
    seeds: int
    worst: float            # V, the largest |residual| at a slicer's input
    worst_seed: int
    worst_side: str
    worst_with_hyst: float  # V, the largest |residual| + half that slicer's hysteresis
    hyst_max: float         # V, the largest hysteresis at a slicer's input
    sigma: float            # V, rms of every residual at the input
    sigma_one: float        # V, one slicer's own sigma (the slicers' difference)
    est_999: float          # V, Z_999 x sigma + hyst_max / 2
    sigma_u95: float        # V, sigma's upper 95 % bound
    est_999_u95: float      # V, the estimate on it


def offset_stats(residuals_in: Sequence[Sequence[float]], hysteresis_in: Sequence[Sequence[float]],
                 seeds: Sequence[int]) -> OffsetStats:
    """The run's statistics (the block above) from each seed's (even, odd) residuals and
    hysteresis at the slicers' inputs."""
    r = np.asarray(residuals_in, dtype=float)
    h = np.abs(np.asarray(hysteresis_in, dtype=float))
    s = list(seeds)
    if r.ndim != 2 or r.shape[1] != 2 or r.shape != h.shape or len(s) != r.shape[0]:
        raise ValueError("offset_stats: residuals and hysteresis as (n, 2), one seed each")
    if r.shape[0] < 2:
        raise ValueError("offset_stats: at least two seeds")
    if len(set(s)) != len(s):
        raise ValueError("offset_stats: a seed given twice")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(h))):
        raise ValueError("offset_stats: a value that is not finite")
    k, j = np.unravel_index(int(np.argmax(np.abs(r))), r.shape)
    sigma = float(np.sqrt(np.mean(r ** 2)))
    hmax = float(h.max())
    su = sigma_upper(sigma, r.shape[0])
    return OffsetStats(seeds=r.shape[0], worst=float(abs(r[k, j])), worst_seed=int(s[k]),
                       worst_side=("even", "odd")[j],
                       worst_with_hyst=float(np.max(np.abs(r) + h / 2)), hyst_max=hmax,
                       sigma=sigma, sigma_one=one_slicer_sigma(r),
                       est_999=Z_999 * sigma + hmax / 2, sigma_u95=su,
                       est_999_u95=Z_999 * su + hmax / 2)
