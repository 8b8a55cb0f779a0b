"""Loading the models the logic's benches close their loops around.

The real models' parameters come from tests/cases/zq_model_tt.json and tests/cases/lane_model_tt.json
(generated from block simulations at tt by the models' own generators). While a file is missing, the
bench runs on the stand-in of bench/logic/standin.py and says so (`require=True` makes a missing file an
error instead). A file that exists but does not load is always an error."""
from __future__ import annotations

import json
from pathlib import Path

from bench.logic import standin
from bench.logic.sim import ROOT

ZQ_JSON = ROOT / "tests" / "cases" / "zq_model_tt.json"
LANE_JSON = ROOT / "tests" / "cases" / "lane_model_tt.json"


class ModelError(RuntimeError):
    pass


def _unwrap(d):
    """The parameters of a generated case file ({"generated": note, "params": {...}}), or d."""
    if isinstance(d, dict) and "generated" in d and "params" in d:
        return d["params"]
    return d


def zq_spec(require: bool = False, path: Path = ZQ_JSON) -> dict:
    """{'kind': 'real'|'standin', 'params': ..., 'source': ...} for passing into a simulation."""
    if path.is_file():
        try:
            params = _unwrap(json.loads(path.read_text()))
        except json.JSONDecodeError as e:
            raise ModelError(f"{path} is not valid JSON: {e}") from e
        load_zq({"kind": "real", "params": params})   # fails here, clearly, if it does not load
        return {"kind": "real", "params": params, "source": str(path.relative_to(ROOT))}
    if require:
        raise ModelError(f"ZQ model parameters {path} are missing")
    return {"kind": "standin", "params": standin.StandinZqModel().to_json(),
            "source": "bench/logic/standin.py"}


def load_zq(spec: dict):
    if spec["kind"] == "real":
        try:
            from model.zq import ZqModel
        except ImportError as e:
            raise ModelError(f"model.zq.ZqModel does not import: {e}") from e
        return ZqModel.from_json(spec["params"])
    if spec["kind"] == "standin":
        return standin.StandinZqModel.from_json(spec["params"])
    raise ModelError(f"unknown model kind {spec['kind']!r}")


def lane_spec(require: bool = False, path: Path = LANE_JSON) -> dict:
    """As zq_spec, for the lane model (model.lane_model.LaneModel built from LaneParams)."""
    if path.is_file():
        try:
            params = _unwrap(json.loads(path.read_text()))
        except json.JSONDecodeError as e:
            raise ModelError(f"{path} is not valid JSON: {e}") from e
        load_lane({"kind": "real", "params": params})
        return {"kind": "real", "params": params, "source": str(path.relative_to(ROOT))}
    if require:
        raise ModelError(f"lane model parameters {path} are missing")
    return {"kind": "standin", "params": standin.StandinLaneModel().to_json(),
            "source": "bench/logic/standin.py"}


def load_lane(spec: dict):
    if spec["kind"] == "real":
        try:
            from model import lane_model
        except ImportError as e:
            raise ModelError(f"model.lane_model does not import: {e}") from e
        params_cls = getattr(lane_model, "LaneParams", None)
        if params_cls is None:
            raise ModelError("model.lane_model has no LaneParams")
        p = params_cls.from_json(spec["params"]) if hasattr(params_cls, "from_json") \
            else params_cls(**spec["params"])
        return lane_model.LaneModel(p)
    if spec["kind"] == "standin":
        return standin.StandinLaneModel.from_json(spec["params"])
    raise ModelError(f"unknown model kind {spec['kind']!r}")


def spec_object(spec: dict):
    """A model object from a spec of either kind (zq or lane, by its parameters' keys)."""
    return load_zq(spec) if "r_pu" in spec["params"] else load_lane(spec)
