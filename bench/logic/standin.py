"""STAND-INS for the models the logic's benches close their loops around.

These are made up: a resistance table and a passing region invented for developing the logic before the
real models (model.zq.ZqModel and model.lane_model.LaneModel, built from block simulations) exist. They
follow the interfaces of those models, and they judge nothing for sign-off: a bench that runs on them
prints a detail line saying so.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Sequence

import numpy as np

N_CODES = 64
STANDIN_NOTE = "stand-in model (made-up figures, judges nothing for sign-off)"


def _standin_r(r1_ohm: float, r_switch_ohm: float) -> np.ndarray:
    """Made-up replica resistance per code: binary legs of r1/w in series with a switch of rs/w."""
    r = np.full(N_CODES, np.inf)
    for code in range(1, N_CODES):
        r[code] = (r1_ohm + r_switch_ohm) / code
    return r


@dataclass
class StandinZqModel:
    """Stand-in of model.zq.ZqModel (same fields and methods); made-up resistances."""
    r_pu: np.ndarray = field(default_factory=lambda: _standin_r(6000.0, 900.0))
    r_pd: np.ndarray = field(default_factory=lambda: _standin_r(6000.0, 600.0))
    vddq: float = 0.7
    offset: float = 0.002
    r_zq: float = 240.0
    standin: bool = True

    def v_zq(self, pu_code: int) -> float:
        r = self.r_pu[pu_code]
        return 0.0 if np.isinf(r) else self.vddq * self.r_zq / (self.r_zq + r)

    def v_zqmid(self, pu_code: int, pd_code: int) -> float:
        rpu, rpd = self.r_pu[pu_code], self.r_pd[pd_code]
        if np.isinf(rpd):
            return self.vddq if not np.isinf(rpu) else self.vddq / 2
        if np.isinf(rpu):
            return 0.0
        return self.vddq * rpd / (rpu + rpd)

    def cmp(self, sel_pd: int, pu_code: int, pd_code: int) -> int:
        v = self.v_zqmid(pu_code, pd_code) if sel_pd else self.v_zq(pu_code)
        return int(v > self.vddq / 2 + self.offset)

    def to_json(self) -> dict:
        enc = lambda a: [None if np.isinf(x) else float(x) for x in a]
        return {"r_pu": enc(self.r_pu), "r_pd": enc(self.r_pd), "vddq": self.vddq,
                "offset": self.offset, "r_zq": self.r_zq}

    @classmethod
    def from_json(cls, d: dict) -> "StandinZqModel":
        dec = lambda a: np.array([np.inf if x is None else float(x) for x in a])
        return cls(r_pu=dec(d["r_pu"]), r_pd=dec(d["r_pd"]), vddq=float(d["vddq"]),
                   offset=float(d["offset"]), r_zq=float(d.get("r_zq", 240.0)))
