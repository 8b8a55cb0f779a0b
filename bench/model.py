"""The model bench: measure the blocks at the corner, train the codes on the model, and give the
model's read eye at the slicer input on the trained codes.

Steps (one corner, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST):
  1. ZQ codes (pu, pd, tpu).  INTERIM: the codes nearest 40 ohm from the driver's block bench
     (the table of bench/lane.py), until the ZQ calibration on the model (meas.zq_char) lands:
     swap zq_codes() for it.
  2. Block runs at those codes (meas.characterise): the write and read paths, the preamp's
     transfer, the strobe line at every code, the Vref DAC at every code, the slicers' sampling
     instant and offset. Their parameters go to model_params.json in the run folder.
  3. Training: the Vref and delay codes.  INTERIM: a search in Python over the model's error map
     (the read burst's PRBS7 at every Vref x delay code; the code pair deepest inside the
     error-free region), until the logic's read centring in Icarus (bench.logic.train.train)
     lands: swap train_codes() for it.
  4. The model's eye at the slicer input on those codes (the lane's PRBS7 read bits, the
     slicers clocked at the trained delay code, so with their kickback), by meas.eye.
Prints (figures, from the model on block runs of this corner): eye_height_mv, eye_width_ui,
map_vref_margin_codes, map_delay_margin_codes, noise_mv_rms, jitter_ps_rms (both 0: the model
assumes no random noise or jitter); and 'detail:' lines (not figures) with the codes, whether
they are interim, the write eye at the DRAM pin and the cost of each block run.
Exit 1 when a block run fails or gives no usable answer, 2 when run outside signoff.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import lane
from meas import characterise, ngspice, prbs
from model.lane_model import LaneModel
from model.params import LaneParams


@dataclass
class Codes:
    pu: int
    pd: int
    tpu: int
    vref: int
    delay: int
    zq_interim: bool
    train_interim: bool
    vref_margin: int        # codes from the trained point to the nearest erring Vref code
    delay_margin: int       # codes from the trained point to the nearest erring delay code


def zq_codes(corner: str) -> tuple[int, int, int]:
    """INTERIM: the driver block bench's codes nearest 40 ohm at VDDQ/2 at this corner (the table
    in bench/lane.py), not a ZQ calibration. To be replaced by the ZQ calibration on the ZQ
    model: meas.zq_char.characterise_zq(...) and the logic's FSM (Trained.pu, .pd, .tpu)."""
    c = lane.CODES_BY_CORNER[corner]
    return c["pu"], c["pd"], c["tpu"]


def centre_of_map(errors: np.ndarray) -> tuple[int, int, int, int]:
    """(vref, delay, vref_margin, delay_margin): the error-free cell whose distance to the
    nearest erring cell (or the map's edge), along its row and along its column, is largest in
    the smaller of the two directions, then in their sum; ties to the lower codes. A margin is
    the count of codes from the cell to the nearest erring code on either side (a side with no
    erring code counts to the map's end plus one)."""
    e = np.asarray(errors)
    if e.ndim != 2 or e.size == 0:
        raise ValueError("error map must be a 2-D array")
    nv, nd = e.shape
    best = None
    for v in range(nv):
        for d in range(nd):
            if e[v, d] != 0:
                continue
            mv = _run_margin(e[:, d], v)
            md = _run_margin(e[v, :], d)
            key = (min(mv, md), mv + md)
            if best is None or key > best[0]:
                best = (key, v, d, mv, md)
    if best is None:
        raise ValueError("the error map has no error-free cell")
    return best[1], best[2], best[3], best[4]


def _run_margin(line: np.ndarray, k: int) -> int:
    n = line.size
    lo = next((k - j for j in range(k - 1, -1, -1) if line[j] != 0), k + 1)
    hi = next((j - k for j in range(k + 1, n) if line[j] != 0), n - k)
    return int(min(lo, hi))


def train_codes(model: LaneModel) -> tuple[int, int, int, int, np.ndarray]:
    """INTERIM: read centring as a Python search over the model's error map (the read burst's
    PRBS7), to be replaced by bench.logic.train.train(zq, lane, work) (the logic in Icarus)."""
    sent = prbs.prbs7(lane.N_PRBS, lane.SEED_READ)
    emap = model.read_error_map(sent)
    v, d, mv, md = centre_of_map(emap)
    return v, d, mv, md, emap


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    root = Path.cwd()
    try:
        corner = characterise.Corner(
            name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
            header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            run_dir=Path(os.environ["SIGNOFF_DIR"]), root=root)
    except KeyError as exc:
        print(f"model: environment variable {exc} is not set (run through signoff)",
              file=sys.stderr)
        return 2
    if corner.name not in lane.CODES_BY_CORNER:
        print(f"model: no ZQ codes for the corner {corner.name!r}", file=sys.stderr)
        return 2
    for f in (corner.header, corner.netlist):
        if not f.is_file():
            print(f"model: missing input file {f}", file=sys.stderr)
            return 2
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    # Where the interim parts go (steps 1 and 3 of the docstring). Once meas.zq_char and
    # bench.logic.train exist:
    #     zq = meas.zq_char.characterise_zq(...)              # ZqModel of this corner
    #     pu, pd, tpu = the ZQ FSM's codes on zq (train()'s ZQ calibration: Trained.pu, .pd, .tpu)
    #     params = characterise.characterise(corner, pu, pd, tpu); model = LaneModel(params)
    #     tr = bench.logic.train.train(zq, model, corner.run_dir / "train")
    #     vref, delay = tr.vref, tr.delay   (and the margins from model.read_error_map)
    # and the two INTERIM flags below become False.
    pu, pd, tpu = zq_codes(corner.name)
    try:
        params, costs = characterise.characterise(corner, pu, pd, tpu)
    except (ngspice.SimulationError, characterise.CharacterisationError, ValueError) as exc:
        print(f"model: FAILED: {exc}", file=sys.stderr)
        return 1
    try:
        where = corner.run_dir.resolve().relative_to(root.resolve())
    except ValueError:
        where = corner.run_dir
    params.source = (f"python -m bench.model (signoff sim signoff/dataslice.toml model, corner "
                     f"{corner.name}), run folder {where}")
    (corner.run_dir / "model_params.json").write_text(json.dumps(params.to_json()))
    model = LaneModel(params)
    vref, delay, mv, md, emap = train_codes(model)
    np.savetxt(corner.run_dir / "error_map.txt", emap, fmt="%d",
               header="read errors of the model, rows Vref code 0..63, columns delay code 0..63")
    codes = Codes(pu, pd, tpu, vref, delay, zq_interim=True, train_interim=True,
                  vref_margin=mv, delay_margin=md)
    reye = model.read_eye(vref, delay)
    reye_nokick = model.read_eye(vref)
    weye = model.write_eye()
    res = {
        "eye_height_mv": reye.height * 1e3, "eye_width_ui": reye.width_ui,
        "map_vref_margin_codes": mv, "map_delay_margin_codes": md,
        "noise_mv_rms": params.noise_v_rms * 1e3, "jitter_ps_rms": params.jitter_s_rms * 1e12,
    }
    (corner.run_dir / "model.json").write_text(json.dumps(
        {**res, "codes": codes.__dict__, "write_eye_height_mv": weye.height * 1e3,
         "write_eye_width_ui": weye.width_ui, "read_centre_delay_ps": reye.centre_delay * 1e12,
         "read_offset_bits": model.read_offset_bits(delay, vref),
         "costs_cpu_s": {c.name: c.cpu_s for c in costs}}, indent=1))
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"detail: codes pu {pu} pd {pd} tpu {tpu} vref {vref} delay {delay}; ZQ codes INTERIM "
          "(the driver block bench's codes nearest 40 ohm, not a ZQ calibration); vref and delay "
          "INTERIM (a Python search over the model's error map, not the logic's read centring)")
    print(f"detail: model read eye {reye.height * 1e3:.1f} mV x {reye.width_ui:.3f} UI with the "
          f"slicers' kickback at delay code {delay}, {reye_nokick.height * 1e3:.1f} mV x "
          f"{reye_nokick.width_ui:.3f} UI without; write eye at the DRAM pin "
          f"{weye.height * 1e3:.1f} mV x {weye.width_ui:.3f} UI; no noise or jitter assumed")
    print(f"detail: slicer sampling instant {params.slicer.t_sample * 1e12:.1f} ps after its "
          f"clock, offset {params.slicer.offset * 1e3:.2f} mV; strobe out delay code 0 "
          f"{params.strobe.t_out[0] * 1e12:.1f} ps, code 63 {params.strobe.t_out[63] * 1e12:.1f} "
          f"ps; preamp filter {params.preamp.tau1 * 1e12:.1f} / {params.preamp.tau2 * 1e12:.1f} "
          f"ps, delay {params.preamp.t_d * 1e12:.1f} ps, fit rms "
          f"{params.preamp.fit_rms * 1e3:.1f} mV")
    print("detail: block runs CPU s " + ", ".join(f"{c.name} {c.cpu_s:.1f}" for c in costs)
          + f", total {sum(c.cpu_s for c in costs):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
