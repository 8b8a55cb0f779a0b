"""The DRAM's write receiver as the lane bench judges the write burst with it.

A DRAM samples its DQ pad at a phase set by its own clocking (write levelling and the DQS-to-DQ
path) against VrefDQ, a level it trains once and then holds; neither moves with the waveform being
judged. So the sampler here takes both from outside the waveform it judges:
  phase    s, from a bit's start at the controller's mux (t_first + i x UI) to the sampling
           instant at the DRAM pad (the channel's flight and the transmitter's delay included);
  VrefDQ   one of the DRAM's steps: VDDQ x (0.60 + 0.0065 x code), code 0..50 (60 % to 92.5 % of
           VDDQ in steps of 0.65 %; the only range modelled).
A bit passes only when the pad stays on the bit's side of VrefDQ and outside the band
VrefDQ +- h/2 over the whole aperture phase +- a/2 (the receiver's mask: h for its offset, Vref
error and noise, a for its aperture and the DQS jitter); else it is an error, so a bit that is
decided right but inside the mask still counts. The mask (h, a) is the bench's choice, stated where
the bench sets it.

Figures, for bits b_i (s_i = +1 for a 1, -1 for a 0) and the pad v(t):
  m(x)            = min_i s_i (v(t_first + i UI + phase + x) - VrefDQ)      (V)
  eye_height      = m(0): the smallest distance of any bit from VrefDQ, on its own side, at the
                    sampling instant (the project's eye-height definition, taken at the DRAM's
                    fixed phase and level); negative when a bit is on the wrong side
  eye_width_ui    = the span of x holding x = 0 over which m(x) > 0, ends interpolated (0 when
                    m(0) <= 0), in UI
  margin_v        = 2 min over |x| <= a/2 of m(x) - h: how far the mask's height could grow
                    before a bit breaks it (negative when broken)
  margin_ui       = (W - a) / UI, W = 2 x the smallest |x| with m(x) <= h/2 (interpolated):
                    how far the mask's width could grow (negative when broken; -a/UI when a bit
                    is inside the band at the sampling instant itself)
  errors          = bits i with min over |x| <= a/2 of s_i (v - VrefDQ) <= h/2
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from model import eye

VREFDQ_MIN = 0.60        # share of VDDQ at code 0
VREFDQ_STEP = 0.0065     # share of VDDQ a code
VREFDQ_CODES = 51        # codes 0..50: 60 % .. 92.5 %


def vrefdq(code: int, vddq: float) -> float:
    """VrefDQ (V) of a code."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < VREFDQ_CODES):
        raise ValueError(f"VrefDQ code {code!r} is not one of 0..{VREFDQ_CODES - 1}")
    if not vddq > 0:
        raise ValueError(f"VDDQ must be positive, got {vddq!r}")
    return vddq * (VREFDQ_MIN + VREFDQ_STEP * int(code))


@dataclass(frozen=True)
class Mask:
    height: float        # V, h: the band VrefDQ +- h/2 a bit must stay outside
    width: float         # s, a: the aperture, sampling instant +- a/2

    def __post_init__(self):
        if not (self.height > 0 and self.width > 0):
            raise ValueError(f"mask height and width must be positive, got {self}")


@dataclass
class WriteJudgement:
    decisions: list[int]   # the sampler's decisions at the sampling instant (pad > VrefDQ)
    errors: int            # bits that break the mask (or lie on the wrong side)
    eye_height: float      # V, m(0)
    eye_width_ui: float    # UI
    margin_v: float        # V
    margin_ui: float       # UI
    worst_bit: int         # index of the bit closest to the band over the aperture
    vrefdq: float          # V
    phase: float           # s


def _offsets(half: float, step: float) -> np.ndarray:
    """A symmetric grid over [-half, half] holding 0 and both ends, no coarser than step."""
    return np.linspace(-half, half, 2 * max(1, int(np.ceil(half / step))) + 1)


def judge(t, v, t_first: float, ui: float, bits, phase: float, vref: float, mask: Mask,
          step: float = 0.25e-12) -> WriteJudgement:
    """Judge a burst of bits at the DRAM pad with a sampler of fixed phase and VrefDQ and mask."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a non-empty 1-D record of 0 and 1")
    if not (ui > 0 and step > 0 and np.isfinite(phase) and np.isfinite(vref)):
        raise ValueError("ui and step must be positive, phase and vref finite")
    s = 2.0 * b - 1.0
    starts = t_first + np.arange(b.size) * ui + phase

    def signed(x: np.ndarray) -> np.ndarray:   # [len(x), bits]
        times = starts[None, :] + np.asarray(x)[:, None]
        return s[None, :] * (eye.sample(t, v, times.ravel()).reshape(times.shape) - vref)

    # the aperture: per bit, its closest approach to VrefDQ over phase +- a/2
    ap = signed(_offsets(mask.width / 2, step)).min(axis=0)
    errors = int(np.count_nonzero(ap <= mask.height / 2))
    margin_v = 2.0 * float(ap.min()) - mask.height

    # m(x) over +- one UI about the sampling instant
    x = _offsets(ui, step)
    m = signed(x).min(axis=1)
    k0 = x.size // 2                       # x[k0] = 0
    at_phase = eye.sample(t, v, starts)
    m0 = float((s * (at_phase - vref)).min())

    def edge(direction: int, level: float) -> float:
        """x (signed) where m first falls to level walking from x = 0 in one direction,
        interpolated; the end of the grid when it never does. Needs m(0) > level."""
        k = k0
        while 0 <= k + direction < x.size and m[k + direction] > level:
            k += direction
        j = k + direction
        if not 0 <= j < x.size:
            return float(x[k])
        return float(x[k] + (m[k] - level) / (m[k] - m[j]) * (x[j] - x[k]))

    width = (edge(1, 0.0) - edge(-1, 0.0)) / ui if m0 > 0 else 0.0
    h2 = mask.height / 2
    reach = min(edge(1, h2), -edge(-1, h2)) if m0 > h2 else 0.0
    margin_ui = (2.0 * reach - mask.width) / ui
    decisions = [int(y > vref) for y in at_phase]
    return WriteJudgement(decisions=decisions, errors=errors, eye_height=m0, eye_width_ui=width,
                          margin_v=margin_v, margin_ui=margin_ui, worst_bit=int(np.argmin(ap)),
                          vrefdq=float(vref), phase=float(phase))
