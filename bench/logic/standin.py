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


PREAMBLE = [1, 0, 1, 0, 1, 0, 1, 0]
TAIL_BITS = 8            # idle bits after the read burst (its last bit, then the idle line)


@dataclass
class StandinLaneModel:
    """Stand-in of model.lane_model.LaneModel (the methods the logic uses); made-up passing region.

    Reads pass (no error) inside an ellipse of the (Vref code, delay code) plane, centred at
    (v0, d0) with semi-axes (av, ad) codes; outside it, a number of bits that grows with the distance
    are flipped, at positions drawn from a generator seeded by the point (fixed seeds). The read
    stream is a lead of idle ones and the preamble, the bits sent, one idle bit, and ones to the end
    of the last nibble; the idle prefix is lead0 bits, one more from delay code d_step up (made up, to make
    the alignment depend on the delay code). Writes come back as sent."""
    v0: float = 30.0
    d0: float = 26.0
    av: float = 9.5
    ad: float = 12.5
    lead0: int = 9
    d_step: int = 40
    ui: float = 125e-12
    standin: bool = True

    def read_offset_bits(self, delay_code: int) -> int:
        return self.lead0 + (1 if delay_code >= self.d_step else 0)

    def _radius(self, vref_code: int, delay_code: int) -> float:
        return float(np.hypot((vref_code - self.v0) / self.av, (delay_code - self.d0) / self.ad))

    def read_stream(self, vref_code: int, delay_code: int, sent: Sequence[int]) -> np.ndarray:
        for b in sent:
            if b not in (0, 1):
                raise ValueError(f"sent holds a value that is not a bit: {b!r}")
        off = self.read_offset_bits(delay_code)
        # The line idles high for TAIL_BITS after the burst, as the lane model's stream runs on
        # past it to the end of the lane's run (about 10 bits at tt).
        bits = [1] * (off - len(PREAMBLE)) + PREAMBLE + list(sent) + [1] * TAIL_BITS
        bits += [1] * ((-len(bits)) % 4)
        out = np.array(bits, dtype=np.int64)
        r = self._radius(vref_code, delay_code)
        if r > 1.0:
            n_err = int(min(len(out) // 2, max(1, round(40 * (r - 1.0)))))
            rng = np.random.default_rng(1000 + 64 * vref_code + delay_code)
            out[rng.choice(len(out), size=n_err, replace=False)] ^= 1
        return out

    def read_errors(self, vref_code: int, delay_code: int, sent: Sequence[int]) -> int:
        s = self.read_stream(vref_code, delay_code, sent)
        off = self.read_offset_bits(delay_code)
        return int(np.sum(s[off:off + len(sent)] != np.asarray(sent)))

    def read_error_map(self, sent: Sequence[int]) -> np.ndarray:
        m = np.zeros((N_CODES, N_CODES), dtype=np.int64)
        for v in range(N_CODES):
            for d in range(N_CODES):
                m[v, d] = self.read_errors(v, d, sent)
        return m

    def write_stream(self, sent: Sequence[int]) -> np.ndarray:
        return np.asarray(list(sent), dtype=np.int64)

    def to_json(self) -> dict:
        return {"v0": self.v0, "d0": self.d0, "av": self.av, "ad": self.ad,
                "lead0": self.lead0, "d_step": self.d_step, "ui": self.ui}

    @classmethod
    def from_json(cls, d: dict) -> "StandinLaneModel":
        return cls(**{k: d[k] for k in ("v0", "d0", "av", "ad", "lead0", "d_step", "ui")})
