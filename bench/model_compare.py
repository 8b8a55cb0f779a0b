"""The model against the transistors: the read eye at the slicer input and the write eye at the
DRAM pin of one lane run, beside the model's on the same codes, pattern, bits and definitions.

    python -m bench.model_compare LANE_RUN_DIR MODEL_RUN_DIR [--vref N --delay N]
                                  [--neighbours aligned|quiet|OFFSET_UI]

LANE_RUN_DIR holds lane.dat (bench/lane.py, the whole slice as transistors); MODEL_RUN_DIR holds
model_params.json (bench/model.py, block runs at the same corner). The codes default to the lane
run's own codes (the trained codes in its lane.json). Prints height_error_pct and width_error_pct
(|model - transistors| / transistors, read eye) and details: both eyes, both write eyes, the
read stream's word offset on both, and the delayed strobe's edges of the lane against the
model's. --neighbours sets the model's neighbours (model.lane_model.Neighbours): bit-aligned
(default, as the lane bench drives them unless it ran with --neighbour-offset-ui), quiet, or both
offset by OFFSET_UI UI; a parameter record without crosstalk takes only quiet.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from bench import lane
from meas import ngspice
from model import eye, prbs
from model.lane_model import ALIGNED, QUIET, LaneModel, Neighbours
from model.params import LaneParams


def compare(wf: ngspice.Waveforms, model: LaneModel, vref: int, delay: int, vdd: float) -> dict:
    t = wf.t
    delays = np.arange(0.0, lane.MAX_DELAY, lane.STEP)
    bits_r = prbs.prbs7(lane.N_PRBS, lane.SEED_READ)
    bits_w = prbs.prbs7(lane.N_PRBS, lane.SEED_WRITE)
    vdiff = wf["v(xdut.outp)"] - wf["v(xdut.outn)"]
    r_tr = eye.differential_eye(t, vdiff, lane.T_R_PRBS, lane.UI, bits_r, delays)
    w_tr = eye.single_ended_eye(t, wf["v(d_dq)"], lane.T_W_PRBS, lane.UI, bits_w, delays)
    r_mo = model.read_eye(vref, delay)
    r_mo0 = model.read_eye(vref)
    w_mo = model.write_eye()
    # the demux stream of the transistors, as the lane bench reads it
    edges = eye.rising_edges(t, wf["v(clk2)"], vdd / 2)
    edges = edges[edges > lane.T_R0]
    stream = [int(eye.sample(t, wf[q], np.array([te]))[0] > vdd / 2)
              for te in edges for q in ("v(q0)", "v(q1)", "v(q2)", "v(q3)")]
    al = prbs.align(stream, bits_r, lane.MAX_ALIGN_BITS)
    m_stream = model.read_stream(vref, delay, bits_r)
    m_al = prbs.align(list(m_stream), bits_r, lane.MAX_ALIGN_BITS)
    # delayed strobe edges: transistors against the model
    sclk = eye.rising_edges(t, wf["v(xdut.sclk)"], vdd / 2)
    sclk = sclk[(sclk > lane.T_R0) & (sclk < lane.T_R_PRBS + lane.N_PRBS * lane.UI)]
    m_edges = model.clock_edges(delay, lane.T_STOP)[0::2]
    k = np.searchsorted(m_edges, sclk)
    k = np.clip(k, 1, m_edges.size - 1)
    near = np.where(np.abs(m_edges[k] - sclk) < np.abs(m_edges[k - 1] - sclk), m_edges[k],
                    m_edges[k - 1])
    return {
        "height_error_pct": abs(r_mo.height - r_tr.height) / abs(r_tr.height) * 100,
        "width_error_pct": abs(r_mo.width_ui - r_tr.width_ui) / r_tr.width_ui * 100,
        "transistor_read_eye_mv": r_tr.height * 1e3, "transistor_read_eye_ui": r_tr.width_ui,
        "model_read_eye_mv": r_mo.height * 1e3, "model_read_eye_ui": r_mo.width_ui,
        "model_read_eye_nokick_mv": r_mo0.height * 1e3, "model_read_eye_nokick_ui": r_mo0.width_ui,
        "transistor_read_centre_ps": r_tr.centre_delay * 1e12,
        "model_read_centre_ps": r_mo.centre_delay * 1e12,
        "transistor_write_eye_mv": w_tr.height * 1e3, "transistor_write_eye_ui": w_tr.width_ui,
        "model_write_eye_mv": w_mo.height * 1e3, "model_write_eye_ui": w_mo.width_ui,
        "transistor_write_centre_ps": w_tr.centre_delay * 1e12,
        "model_write_centre_ps": w_mo.centre_delay * 1e12,
        "write_height_error_pct": abs(w_mo.height - w_tr.height) / abs(w_tr.height) * 100,
        "write_width_error_pct": abs(w_mo.width_ui - w_tr.width_ui) / w_tr.width_ui * 100,
        "transistor_read_errors": al.errors, "transistor_word_offset": al.offset,
        "model_read_errors": m_al.errors, "model_word_offset": m_al.offset,
        "model_read_offset_bits": model.read_offset_bits(delay, vref),
        "strobe_edge_model_minus_transistors_ps": float(np.median(near - sclk) * 1e12),
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lane_run", type=Path)
    ap.add_argument("model_run", type=Path)
    ap.add_argument("--vref", type=int)
    ap.add_argument("--delay", type=int)
    ap.add_argument("--neighbours", default="aligned",
                    help="the model's neighbours: aligned, quiet or an offset in UI")
    a = ap.parse_args(argv)
    try:
        params = LaneParams.from_json(json.loads((a.model_run / "model_params.json").read_text()))
        codes = json.loads((a.lane_run / "lane.json").read_text())["codes"]
        vref = codes["vr"] if a.vref is None else a.vref
        delay = codes["dl"] if a.delay is None else a.delay
        wf = ngspice.read_wrdata(a.lane_run / "lane.dat", t_end=lane.T_STOP, step=lane.STEP)
        if a.neighbours == "aligned":
            nbs = ALIGNED
        elif a.neighbours == "quiet":
            nbs = QUIET
        else:
            nbs = Neighbours(offset_ui=float(a.neighbours))
        res = compare(wf, LaneModel(params, neighbours=nbs), vref, delay, params.vdd)
    except (OSError, ValueError, ngspice.SimulationError) as exc:
        print(f"model_compare: FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"height_error_pct = {res.pop('height_error_pct'):.4g}")
    print(f"width_error_pct = {res.pop('width_error_pct'):.4g}")
    print(f"detail: corner {params.corner}, vref code {vref}, delay code {delay}, model with "
          f"{nbs.describe()}; " +
          ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                    for k, v in res.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
