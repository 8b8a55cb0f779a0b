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


def zq_spec(require: bool = False, path: Path = ZQ_JSON) -> dict:
    """{'kind': 'real'|'standin', 'params': ..., 'source': ...} for passing into a simulation."""
    if path.is_file():
        try:
            params = json.loads(path.read_text())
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
