"""Parameters of the lane model, as measured on the blocks at one corner (meas/characterise.py).

Every field is in SI units (s, V). Waveform records are sampled on a uniform grid of dt seconds.
LaneParams.to_json / from_json give a JSON-able dict; from_json checks every field and fails on a
missing or misshapen one.
"""
from __future__ import annotations

from dataclasses import MISSING, asdict, dataclass, fields

import numpy as np


class ParamsError(ValueError):
    """A parameter record is missing a field or holds a value of the wrong shape."""


@dataclass
class EdgePair:
    """Rising and falling edge responses of one path, on a grid of dt from the bit boundary at the
    source (tau = 0). s_rise goes from 0 to v_hi - v_lo, s_fall from 0 to v_lo - v_hi; past the
    end of the record each holds its last value."""
    dt: float                 # s
    s_rise: np.ndarray        # V
    s_fall: np.ndarray        # V
    v_hi: float               # V, settled level of a long run of ones
    v_lo: float               # V, settled level of a long run of zeros
    fit_rms: float = 0.0      # V, rms residual of the fit that made them (0: not fitted)


@dataclass
class Crosstalk:
    """Each neighbour's edges at the victim, on a grid of dt from the bit boundary at the
    neighbour's source (tau = 0), one row a neighbour in the order of `neighbours`: on reads at the
    slice's pad (the neighbour driven from its DRAM end), on writes at the DRAM pin (driven from
    its controller end). Each record starts and ends at 0 (a neighbour's level does not move the
    victim's settled level) and holds 0 past its end. Measured on the channel and the DRAM model
    with the slice's ends as resistors to VDDQ: r_term on reads, r_drive on writes."""
    dt: float                 # s
    neighbours: list          # names of the neighbours, one a row
    read_rise: np.ndarray     # V, (neighbours, samples)
    read_fall: np.ndarray     # V
    write_rise: np.ndarray    # V
    write_fall: np.ndarray    # V
    r_term: float             # ohm, the slice's termination's equivalent on reads
    r_drive: float            # ohm, the slice's driver's equivalent on writes
    own_read_rms: float = 0.0  # V, rms of the equivalent's own falling read edge less the read
                               # run's fitted one (the check of r_term; meas.characterise)


@dataclass
class PreampParams:
    """rx_preamp as a Hammerstein model: a static transfer v_d = F(v_pad, v_ref) (DC sweep, table
    over a grid) followed by a linear filter: delay t_d and two real poles tau1, tau2."""
    v_pad: np.ndarray         # V, grid of the pad voltage
    v_ref: np.ndarray         # V, grid of vref
    v_d: np.ndarray           # V, outp - outn, shape (len(v_ref), len(v_pad))
    tau1: float               # s
    tau2: float               # s
    t_d: float                # s
    fit_rms: float            # V, rms residual of the filter fit on the read edges


@dataclass
class Kickback:
    """The slicers' kickback onto outp - outn in the UI after a slicer's clock edge (the other
    slicer entering precharge at the same instant), relative to the undisturbed level, for a
    decision of 1 (k_one) and of 0 (k_zero); on a grid of dt from the clock's vdd/2 crossing."""
    dt: float                 # s
    k_one: np.ndarray         # V
    k_zero: np.ndarray        # V


@dataclass
class StrobeParams:
    """The strobe path, per code of strobe_delay: out rising after the strobe's rising edge and
    outb rising after its falling edge, from the 50 % instant of the DRAM strobe driver's input
    (the DRAM's launch of the edge) to vdd/2 at the slicer's clock pin: the driver, the strobe's
    line and strobe_delay together."""
    t_out: np.ndarray         # s, 64 codes
    t_outb: np.ndarray        # s, 64 codes


@dataclass
class SlicerParams:
    t_sample: float           # s, effective sampling instant after the clock's vdd/2 crossing
    offset: float             # V, input-referred trip point (decision 1 when v_d > offset)


@dataclass
class LaneParams:
    corner: str
    vdd: float                # V
    ui: float                 # s
    chan_flight: float        # s, DQ's pad-to-pad flight time (the channel model's), for the record
    strobe_flight: float      # s, the strobe's line's flight time; t_out and t_outb include it
    pu: int                   # ZQ codes the paths were characterised at
    pd: int
    tpu: int
    write: EdgePair           # at the DRAM pin (d_dq), from the mux's bit boundary
    read: EdgePair            # at the slice's pad, from the DRAM's bit boundary
    preamp: PreampParams
    kick: Kickback
    strobe: StrobeParams
    v_ref: np.ndarray         # V, vref_dac at each of the 64 codes
    slicer: SlicerParams
    xtalk: Crosstalk | None = None  # the neighbours' crosstalk (None: not measured)
    noise_v_rms: float = 0.0  # V, input-referred random noise assumed by the model (none)
    jitter_s_rms: float = 0.0  # s, random jitter assumed by the model (none)
    source: str = ""          # the command and run that made these parameters

    def to_json(self) -> dict:
        return _to_json(self)

    @classmethod
    def from_json(cls, d: dict) -> "LaneParams":
        return _from_json(cls, d)


_NESTED = {"write": EdgePair, "read": EdgePair, "preamp": PreampParams, "kick": Kickback,
           "strobe": StrobeParams, "slicer": SlicerParams, "xtalk": Crosstalk}
_OPTIONAL = {"xtalk"}        # nested records that may be None (older records: not measured)
_ARRAYS = {"s_rise", "s_fall", "v_pad", "v_ref", "v_d", "k_one", "k_zero", "t_out", "t_outb",
           "read_rise", "read_fall", "write_rise", "write_fall"}


def _to_json(obj) -> dict:
    out = {}
    for f in fields(obj):
        v = getattr(obj, f.name)
        if f.name in _NESTED:
            out[f.name] = None if v is None and f.name in _OPTIONAL else _to_json(v)
        elif isinstance(v, np.ndarray):
            out[f.name] = v.tolist()
        elif isinstance(v, (np.floating, np.integer)):
            out[f.name] = v.item()
        else:
            out[f.name] = v
    return out


def _from_json(cls, d: dict):
    if not isinstance(d, dict):
        raise ParamsError(f"{cls.__name__}: expected an object, got {type(d).__name__}")
    kw = {}
    for f in fields(cls):
        if f.name not in d:
            if f.default is not MISSING or f.default_factory is not MISSING:
                continue
            raise ParamsError(f"{cls.__name__}: missing field {f.name}")
        v = d[f.name]
        if f.name in _NESTED and cls is LaneParams:
            if not (v is None and f.name in _OPTIONAL):
                v = _from_json(_NESTED[f.name], v)
        elif f.name in _ARRAYS:
            try:
                v = np.asarray(v, dtype=float)
            except (TypeError, ValueError) as exc:
                raise ParamsError(f"{cls.__name__}.{f.name}: not an array of numbers") from exc
            if v.size == 0 or not np.all(np.isfinite(v)):
                raise ParamsError(f"{cls.__name__}.{f.name}: empty or not finite")
        kw[f.name] = v
    extra = set(d) - {f.name for f in fields(cls)}
    if extra:
        raise ParamsError(f"{cls.__name__}: unknown fields {sorted(extra)}")
    obj = cls(**kw)
    _check(obj)
    return obj


def _check(obj) -> None:
    if isinstance(obj, EdgePair):
        if obj.s_rise.shape != obj.s_fall.shape or obj.s_rise.ndim != 1 or obj.dt <= 0:
            raise ParamsError("EdgePair: s_rise and s_fall must be 1-D records of one length")
    if isinstance(obj, PreampParams):
        if obj.v_d.shape != (obj.v_ref.size, obj.v_pad.size):
            raise ParamsError(f"PreampParams: v_d has shape {obj.v_d.shape}, grid is "
                              f"({obj.v_ref.size}, {obj.v_pad.size})")
    if isinstance(obj, StrobeParams):
        if obj.t_out.shape != (64,) or obj.t_outb.shape != (64,):
            raise ParamsError("StrobeParams: t_out and t_outb need 64 codes each")
    if isinstance(obj, Kickback):
        if obj.k_one.shape != obj.k_zero.shape:
            raise ParamsError("Kickback: k_one and k_zero differ in length")
    if isinstance(obj, Crosstalk):
        names = list(obj.neighbours) if isinstance(obj.neighbours, (list, tuple)) else None
        if not names or len(set(names)) != len(names) or obj.dt <= 0:
            raise ParamsError("Crosstalk: neighbours must be a list of distinct names, dt > 0")
        obj.neighbours = names
        shape = obj.read_rise.shape
        if len(shape) != 2 or shape[0] != len(names) or any(
                a.shape != shape for a in (obj.read_fall, obj.write_rise, obj.write_fall)):
            raise ParamsError(f"Crosstalk: every record must have shape ({len(names)}, samples)")
        if not (obj.r_term > 0 and obj.r_drive > 0):
            raise ParamsError("Crosstalk: r_term and r_drive must be positive")
    if isinstance(obj, LaneParams):
        if obj.v_ref.shape != (64,):
            raise ParamsError("LaneParams: v_ref needs 64 codes")


def as_dict(p: LaneParams) -> dict:
    return asdict(p)


def load_case(path) -> LaneParams:
    """LaneParams from a case file written by bench.model_case ({"generated": ..., "params":
    {...}}) or from a plain parameter record."""
    import json
    from pathlib import Path
    d = json.loads(Path(path).read_text())
    if isinstance(d, dict) and "params" in d and "generated" in d:
        d = d["params"]
    return LaneParams.from_json(d)
