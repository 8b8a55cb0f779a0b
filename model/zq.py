"""ZQ calibration's analog side as equations: the replica dividers and the comparator's decision.

The replica's resistances per code and its half-weight legs' resistances come from the ZQ
characterisation (meas/zq_char.py, transistors at the corner); here they are only combined.
SI units: ohm, volt, siemens.

The half-weight legs (R_h,pu on the ZQ pin, R_h,pd on zqmid; on while calibration runs and their
side's code is not 0) sit in parallel with the code's legs of the compared side; legs between the
same two nodes add their currents, so at the pin voltage where they were measured the conductances
add:
  R_a(pu)     = R_pu(pu) || R_h,pu          the ZQ pin's pull-up (inf at code 0: the half leg is off)
  R_b(pd)     = R_pd(pd) || R_h,pd          zqmid's pull-down (replica B, the pull-up over it, has none)
Comparator convention: cmp = 1 when the selected node is above VDDQ/2 + offset.
  Pull-up pass (sel_pd = 0):   v_zq    = VDDQ * R_zq / (R_zq + R_a(pu))        (more legs raise it)
  Pull-down pass (sel_pd = 1): v_zqmid = VDDQ * R_b(pd) / (R_pu(pu) + R_b(pd)) (more pd legs lower it)
So with offset 0 the pull-up pass reads 1 from the first code with G_pu(c) > 1/R_zq - G_h,pu, and
with G_h = G(1)/2 (half the 1X leg) that code is the one nearest to 1/R_zq in conductance.
A code whose legs are all off has R = inf (and R_h = inf: no half leg): its side of the divider is open.
The model's best codes (best_pu, best_pd) are the nearest in resistance: |R_pu(c) - R_zq| least.
ZqComparator adds hysteresis and seeded noise to the decision, for the logic's benches.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

N_CODES = 64


def _encode(a: np.ndarray) -> list:
    return [None if math.isinf(float(x)) else float(x) for x in a]


def _decode(a: list, name: str) -> np.ndarray:
    if not isinstance(a, list) or len(a) != N_CODES:
        raise ValueError(f"ZqModel: {name} must be a list of {N_CODES} values")
    return np.array([math.inf if x is None else float(x) for x in a])


@dataclass
class ZqModel:
    r_pu: np.ndarray      # ohm, replica pull-up resistance near VDDQ/2, codes 0..63 (code 0: inf)
    r_pd: np.ndarray      # ohm, replica pull-down resistance near VDDQ/2, codes 0..63 (code 0: inf)
    vddq: float           # V
    offset: float         # V, comparator trip point minus VDDQ/2 (input-referred)
    r_zq: float = 240.0   # ohm, the bench resistor on the ZQ pin
    r_half_pu: float = math.inf   # ohm, the half-weight pull-up leg on the ZQ pin (inf: none)
    r_half_pd: float = math.inf   # ohm, the half-weight pull-down leg on zqmid (inf: none)

    def __post_init__(self) -> None:
        self.r_pu = np.asarray(self.r_pu, dtype=float)
        self.r_pd = np.asarray(self.r_pd, dtype=float)
        for name, r in (("r_pu", self.r_pu), ("r_pd", self.r_pd)):
            if r.shape != (N_CODES,):
                raise ValueError(f"ZqModel: {name} has shape {r.shape}, not ({N_CODES},)")
            if np.any(np.isnan(r)) or np.any(r <= 0):
                raise ValueError(f"ZqModel: {name} holds a value that is not a positive resistance")
        if not (self.vddq > 0 and self.r_zq > 0 and math.isfinite(self.offset)):
            raise ValueError("ZqModel: vddq and r_zq must be positive and offset finite")
        self.r_half_pu = float(self.r_half_pu)
        self.r_half_pd = float(self.r_half_pd)
        for name, r in (("r_half_pu", self.r_half_pu), ("r_half_pd", self.r_half_pd)):
            if math.isnan(r) or r <= 0:
                raise ValueError(f"ZqModel: {name} = {r} is not a positive resistance (inf: none)")

    @staticmethod
    def parallel(r1: float, r2: float) -> float:
        """ohm, two legs between the same nodes; inf is an open leg."""
        if math.isinf(r1):
            return r2
        if math.isinf(r2):
            return r1
        return r1 * r2 / (r1 + r2)

    def r_a(self, pu_code: int) -> float:
        """ohm, the ZQ pin's pull-up: the code's legs of replica A with the half leg, which is off
        (with every leg) at code 0."""
        r = float(self.r_pu[self._code(pu_code)])
        return r if math.isinf(r) else self.parallel(r, self.r_half_pu)

    def r_b(self, pd_code: int) -> float:
        """ohm, zqmid's pull-down: the code's legs of the pull-down replica with the half leg, off
        at code 0."""
        r = float(self.r_pd[self._code(pd_code)])
        return r if math.isinf(r) else self.parallel(r, self.r_half_pd)

    @property
    def half_weight_pu(self) -> float:
        """The pull-up half leg's conductance over the 1X leg's (code 1): 0.5 by design."""
        return float(self.r_pu[1]) / self.r_half_pu

    @property
    def half_weight_pd(self) -> float:
        """The pull-down half leg's conductance over the 1X leg's: 0.5 by design."""
        return float(self.r_pd[1]) / self.r_half_pd

    @staticmethod
    def nearest(r: np.ndarray, target: float) -> int:
        """The code (1..63) whose resistance is nearest to target, ohm; the weaker on a tie."""
        if not target > 0 or math.isinf(target):
            raise ValueError(f"ZqModel: target {target} ohm is not a finite resistance")
        err = np.abs(np.asarray(r[1:], dtype=float) - target)
        return 1 + int(np.argmin(err))

    def best_pu(self) -> int:
        """The model's best pull-up code: |R_pu(c) - R_zq| least (the driver's code legs alone)."""
        return self.nearest(self.r_pu, self.r_zq)

    def best_pd(self, pu_code: int) -> int:
        """The model's best pull-down code against the pull-up at pu_code: |R_pd(c) - R_pu| least."""
        return self.nearest(self.r_pd, float(self.r_pu[self._code(pu_code)]))

    @staticmethod
    def _code(code: int) -> int:
        c = int(code)
        if not 0 <= c < N_CODES:
            raise ValueError(f"ZqModel: code {code} is not a 6-bit code")
        return c

    def v_zq(self, pu_code: int) -> float:
        """V, the ZQ pin: pull-up replica with its half leg over R_zq to ground (0 V at code 0)."""
        r = self.r_a(pu_code)
        if math.isinf(r):
            return 0.0
        return self.vddq * self.r_zq / (self.r_zq + r)

    def v_zqmid(self, pu_code: int, pd_code: int) -> float:
        """V, zqmid: the second pull-up replica over the pull-down replica with its half leg. One
        side open pulls the node to the other side's rail; both open leave it floating, taken here
        as VDDQ/2 (the comparator's answer there means nothing, and the state machine never asks
        it)."""
        rpu = float(self.r_pu[self._code(pu_code)])
        rpd = self.r_b(pd_code)
        if math.isinf(rpu) and math.isinf(rpd):
            return self.vddq / 2
        if math.isinf(rpd):
            return self.vddq
        if math.isinf(rpu):
            return 0.0
        return self.vddq * rpd / (rpu + rpd)

    def cmp(self, sel_pd: int, pu_code: int, pd_code: int) -> int:
        """The comparator's decision on the selected node: 1 when it is above VDDQ/2 + offset."""
        if sel_pd not in (0, 1):
            raise ValueError(f"ZqModel: sel_pd must be 0 or 1, not {sel_pd!r}")
        return int(self.node(sel_pd, pu_code, pd_code) > self.v_trip)

    @property
    def v_trip(self) -> float:
        """V, the comparator's trip point: VDDQ/2 + offset."""
        return self.vddq / 2 + self.offset

    def node(self, sel_pd: int, pu_code: int, pd_code: int) -> float:
        """V, the node that sel_pd selects: zqmid (1) or the ZQ pin (0)."""
        if sel_pd not in (0, 1):
            raise ValueError(f"ZqModel: sel_pd must be 0 or 1, not {sel_pd!r}")
        return self.v_zqmid(pu_code, pd_code) if sel_pd else self.v_zq(pu_code)

    def to_json(self) -> dict:
        return {"r_pu": _encode(self.r_pu), "r_pd": _encode(self.r_pd), "vddq": float(self.vddq),
                "offset": float(self.offset), "r_zq": float(self.r_zq),
                "r_half_pu": None if math.isinf(self.r_half_pu) else float(self.r_half_pu),
                "r_half_pd": None if math.isinf(self.r_half_pd) else float(self.r_half_pd)}

    @classmethod
    def from_json(cls, d: dict) -> "ZqModel":
        try:
            return cls(r_pu=_decode(d["r_pu"], "r_pu"), r_pd=_decode(d["r_pd"], "r_pd"),
                       vddq=float(d["vddq"]), offset=float(d["offset"]),
                       r_zq=float(d.get("r_zq", 240.0)),
                       r_half_pu=_half(d["r_half_pu"]), r_half_pd=_half(d["r_half_pd"]))
        except KeyError as exc:
            raise ValueError(f"ZqModel: JSON lacks {exc}") from exc


def _half(x) -> float:
    return math.inf if x is None else float(x)


class ZqComparator:
    """A comparator with memory and noise around a ZqModel, for the logic's benches.

    Each call is one clocked decision on the node that sel_pd selects:
      d = 1 when v_node + n > v_trip - h/2 after a decision of 1, > v_trip + h/2 after a 0,
    with h the hysteresis (V) and n a draw of N(0, noise_rms^2) from a generator seeded once
    (seed), so a run is repeated exactly by its seed and its count of decisions. h = 0 and
    noise_rms = 0 give the model's own decision. `last` is the decision the comparator starts from.
    """

    def __init__(self, model: ZqModel, hysteresis: float = 0.0, noise_rms: float = 0.0,
                 seed: int = 1, last: int = 0) -> None:
        if not (hysteresis >= 0 and noise_rms >= 0 and math.isfinite(hysteresis + noise_rms)):
            raise ValueError("ZqComparator: hysteresis and noise_rms must be finite and >= 0")
        if last not in (0, 1):
            raise ValueError(f"ZqComparator: last must be 0 or 1, not {last!r}")
        self.model = model
        self.hysteresis = float(hysteresis)
        self.noise_rms = float(noise_rms)
        self.last = last
        self.decisions = 0
        self._rng = np.random.default_rng(seed)

    def __call__(self, sel_pd: int, pu_code: int, pd_code: int) -> int:
        m = self.model          # any model with v_zq, v_zqmid, vddq and offset (the stand-in too)
        if sel_pd not in (0, 1):
            raise ValueError(f"ZqComparator: sel_pd must be 0 or 1, not {sel_pd!r}")
        v = m.v_zqmid(pu_code, pd_code) if sel_pd else m.v_zq(pu_code)
        if self.noise_rms > 0:
            v += float(self._rng.normal(0.0, self.noise_rms))
        trip = m.vddq / 2 + m.offset + (-0.5 if self.last else 0.5) * self.hysteresis
        self.last = int(v > trip)
        self.decisions += 1
        return self.last
