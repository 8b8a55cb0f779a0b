"""ZQ calibration's analog side as equations: the replica dividers and the comparator's decision.

The replica's resistances per code come from the ZQ characterisation (meas/zq_char.py, transistors at
the corner); here they are only combined. SI units: ohm, volt.

Comparator convention: cmp = 1 when the selected node is above VDDQ/2 + offset.
  Pull-up pass (sel_pd = 0):   v_zq    = VDDQ * R_zq / (R_zq + R_pu(pu))      (more legs raise it)
  Pull-down pass (sel_pd = 1): v_zqmid = VDDQ * R_pd(pd) / (R_pu(pu) + R_pd(pd)) (more pd legs lower it)
A code whose legs are all off has R = inf: its side of the divider is open.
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

    @staticmethod
    def _code(code: int) -> int:
        c = int(code)
        if not 0 <= c < N_CODES:
            raise ValueError(f"ZqModel: code {code} is not a 6-bit code")
        return c

    def v_zq(self, pu_code: int) -> float:
        """V, the ZQ pin: pull-up replica over R_zq to ground (0 V with every leg off)."""
        r = self.r_pu[self._code(pu_code)]
        if math.isinf(r):
            return 0.0
        return self.vddq * self.r_zq / (self.r_zq + r)

    def v_zqmid(self, pu_code: int, pd_code: int) -> float:
        """V, zqmid: the second pull-up replica over the pull-down replica. One side open pulls the
        node to the other side's rail; both open leave it floating, taken here as VDDQ/2 (the
        comparator's answer there means nothing, and the state machine never asks it)."""
        rpu = self.r_pu[self._code(pu_code)]
        rpd = self.r_pd[self._code(pd_code)]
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
        v = self.v_zqmid(pu_code, pd_code) if sel_pd else self.v_zq(pu_code)
        return int(v > self.vddq / 2 + self.offset)

    def to_json(self) -> dict:
        return {"r_pu": _encode(self.r_pu), "r_pd": _encode(self.r_pd), "vddq": float(self.vddq),
                "offset": float(self.offset), "r_zq": float(self.r_zq)}

    @classmethod
    def from_json(cls, d: dict) -> "ZqModel":
        try:
            return cls(r_pu=_decode(d["r_pu"], "r_pu"), r_pd=_decode(d["r_pd"], "r_pd"),
                       vddq=float(d["vddq"]), offset=float(d["offset"]),
                       r_zq=float(d.get("r_zq", 240.0)))
        except KeyError as exc:
            raise ValueError(f"ZqModel: JSON lacks {exc}") from exc
