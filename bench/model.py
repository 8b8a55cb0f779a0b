"""The model bench: measure the blocks at the corner, train the codes by the logic on the model,
and give the model's read eye at the slicer input on the trained codes.

Steps (one corner, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST): bench.bringup.bring_up, that is
  1. the ZQ model from the replica's and comparator's transistor decks, and the ZQ codes (pu, pd;
     tpu = pu) from the ZQ state machine (ip/rtl/zq_cal.sv) in Icarus on that model;
  2. block runs at those codes (meas.characterise): the write and read paths, the preamp's
     transfer, the strobe line at every code, the Vref DAC at every code, the slicers' sampling
     instant and offset, and each neighbour's crosstalk (the channel and the DRAM model alone);
     their parameters go to model_params.json in the run folder;
  3. training: the whole logic (ip/rtl/dq_logic_top.sv) in Icarus around both models finds the
     Vref and delay codes and the word alignment, then, in the same simulation, starts again warm
     (a wake from idle);
then 4. the model's eye at the slicer input on those codes (the lane's PRBS7 read bits, the
slicers clocked at the trained delay code, so with their kickback), by model.eye, and the
self-test error map over every (Vref, delay) code pair (bench.selftest_map: the logic's error_map
in Icarus around the model after training, held to the model's Python map at every code pair)
with the margins of the trained point in it;
5. the worst case (bench.worst_case): peak-distortion analysis of the read and write paths, the
receive path's noise and jitter (ngspice .noise and transients of the preamp, the slicer and the
strobe delay line at the trained codes), the statistical eye and the wake time.
Prints (figures, from the model on block runs of this corner, all with the neighbours bit-aligned
as in the lane bench): eye_height_mv, eye_width_ui, map_vref_margin_codes,
map_delay_margin_codes (from the logic's self-test map); pda_height_mv, pda_width_ui (PDA at the
slicer input, trained Vref, crosstalk and kickback at their worst), noise_mv_rms (at the slicer
input, schematic), jitter_ps_rms (the strobe delay line's, schematic, with an assumed DRAM strobe
jitter), timing_margin_ui (the statistical eye's smaller side, left or right, at the slicers'
trained sampling instants at 1e-12: a model estimate with that noise and jitter),
bathtub_opening_ui (the same bathtub's whole opening at 1e-12), wake_us (the warm start's cycles in the RTL run at 500 MHz); and 'detail:'
lines (not figures) with the codes, the read eye with the neighbours bit-aligned, with both
offset by half a UI and with both quiet, the crosstalk responses' peaks, the write eye at the
DRAM pin, the self-test map's checks, the worst case's parts and the cost of each block run. The
model's own eyes assume no noise or jitter.
Exit 1 when a block run or a simulation of the logic or a worst-case run fails, training flags a
failure, the self-test map differs from the model's Python map or the PDA eye lies above the
PRBS7 eye, 2 when run outside signoff.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import bringup, selftest_map, worst_case
from meas import characterise, ngspice, noise
from meas.blocks import xtalk
from model import pda, stateye
from model.lane_model import ALIGNED, HALF_UI, QUIET, LaneModel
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
    for f in (corner.header, corner.netlist):
        if not f.is_file():
            print(f"model: missing input file {f}", file=sys.stderr)
            return 2
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    try:
        bu = bringup.bring_up(corner, wake=True)
    except bringup.BringUpError as exc:
        print(f"model: FAILED: {exc}", file=sys.stderr)
        return 1
    params, model, tr = bu.params, bu.model, bu.trained
    pu, pd, tpu, vref, delay = tr.pu, tr.pd, tr.tpu, tr.vref, tr.delay
    try:
        smap = selftest_map.model_map(bu.zq, model, tr, corner.run_dir, bringup.WIDTH)
    except (selftest_map.MapError, ValueError) as exc:
        print(f"model: FAILED: the self-test map: {exc}", file=sys.stderr)
        return 1
    mv, md = smap.vref_margin, smap.delay_margin
    codes = Codes(pu, pd, tpu, vref, delay, zq_interim=False, train_interim=False,
                  vref_margin=mv, delay_margin=md)
    if model.neighbours != ALIGNED:
        print(f"model: FAILED: the model runs with {model.neighbours.describe()}, not bit-aligned "
              "as the lane bench drives them", file=sys.stderr)
        return 1
    reye = model.read_eye(vref, delay)
    reye_nokick = model.read_eye(vref)
    weye = model.write_eye()
    cases = {"aligned": ALIGNED, "half_ui": HALF_UI, "quiet": QUIET}
    xeyes = {k: (model.with_neighbours(n).read_eye(vref, delay),
                 model.with_neighbours(n).write_eye()) for k, n in cases.items()}
    try:
        wc = worst_case.evaluate(corner, bu, reye, reye_nokick, weye)
    except (worst_case.WorstCaseError, noise.NoiseError, ngspice.SimulationError,
            pda.PdaError, stateye.StatEyeError) as exc:
        print(f"model: FAILED: worst case: {exc}", file=sys.stderr)
        return 1
    res = {
        "eye_height_mv": reye.height * 1e3, "eye_width_ui": reye.width_ui,
        "map_vref_margin_codes": mv, "map_delay_margin_codes": md,
        **wc.figures,
    }
    (corner.run_dir / "bathtub.json").write_text(json.dumps(wc.bathtub))
    (corner.run_dir / "model.json").write_text(json.dumps(
        {**res, "codes": codes.__dict__, "write_eye_height_mv": weye.height * 1e3,
         "write_eye_width_ui": weye.width_ui, "read_centre_delay_ps": reye.centre_delay * 1e12,
         "read_offset_bits": model.read_offset_bits(delay, vref),
         "neighbours": {k: {"offset_ui": cases[k].offset_ui, "quiet": cases[k].quiet,
                            "read_eye_height_mv": r.height * 1e3, "read_eye_width_ui": r.width_ui,
                            "write_eye_height_mv": w.height * 1e3,
                            "write_eye_width_ui": w.width_ui}
                        for k, (r, w) in xeyes.items()},
         "costs_cpu_s": bu.cpu_s, "worst_case": wc.record, "worst_case_cpu_s": wc.cpu_s},
        indent=1))
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    wd = tr.wake_drift
    if not isinstance(wd, list) or not wd:
        print(f"model: FAILED: no drifted wake: {wd.get('error') if isinstance(wd, dict) else wd}",
              file=sys.stderr)
        return 1
    print(f"wake_drift_us = {max(w['cycles'] for w in wd) * worst_case.CLK_S * 1e6:.6g}")
    print("detail: wake_drift_us, the longer of two warm starts with the lane model's passing "
          "region moved after training (logic around the model, cycles of the 500 MHz clock "
          "counted in the RTL run): " + "; ".join(
              f"moved to ({w['dv']:+d} Vref, {w['dd']:+d} delay) codes from the trained model "
              f"(from the centre ({w['from_vref']}, {w['from_delay']})): "
              f"{w['cycles'] * worst_case.CLK_S * 1e6:.3f} us, {w['bursts']} bursts, trained "
              f"{w['trained']} at ({w['vref']}, {w['delay']}), {w['model_errors']} model errors"
              for w in wd)
          + f"; read centring with {tr.codes_per_ui_q4 / 4:.2f} strobe delay codes per UI "
          f"(the line's delays at every code, block run), delay centre found by "
          f"{['the middle of its run', 'the crossing to the next eye less half a UI', 'the crossing to the last eye plus half a UI', '?'][tr.centre_how if tr.centre_how is not None else 3]} (the undrifted wake's)")
    print(f"detail: codes pu {pu} pd {pd} tpu {tpu} (ZQ state machine on the ZQ model), vref {vref} "
          f"delay {delay}, word alignment {tr.align_bits} bits (the logic's training in Icarus on "
          f"the model: {tr.bursts} bursts, {tr.train_ns / 1e3:.2f} us simulated); the model's own "
          f"offset of the first bit {model.read_offset_bits(delay, vref)}")
    print(f"detail: model read eye {reye.height * 1e3:.1f} mV x {reye.width_ui:.3f} UI with the "
          f"slicers' kickback at delay code {delay}, {reye_nokick.height * 1e3:.1f} mV x "
          f"{reye_nokick.width_ui:.3f} UI without; write eye at the DRAM pin "
          f"{weye.height * 1e3:.1f} mV x {weye.width_ui:.3f} UI; no noise or jitter assumed "
          "in the eyes (the statistical eye below takes them)")
    print("detail: model read eye at the slicer input on the trained codes, with the slicers' "
          "kickback: " + "; ".join(f"{cases[k].describe()} {r.height * 1e3:.1f} mV x "
                                   f"{r.width_ui:.3f} UI" for k, (r, _) in xeyes.items())
          + "; write eye at the DRAM pin: " + "; ".join(
              f"{cases[k].describe()} {w.height * 1e3:.1f} mV x {w.width_ui:.3f} UI"
              for k, (_, w) in xeyes.items()) + " (model; no noise or jitter assumed)")
    x = params.xtalk
    peaks = []
    for path in ("read", "write"):
        for i, nb in enumerate(x.neighbours):
            r, f = getattr(x, f"{path}_rise")[i], getattr(x, f"{path}_fall")[i]
            peaks.append(f"{path} {nb} {r[np.argmax(np.abs(r))] * 1e3:+.2f} / "
                         f"{f[np.argmax(np.abs(f))] * 1e3:+.2f} mV")
    print(f"detail: crosstalk at the victim, peak of each neighbour's rising / falling edge (at the "
          f"pad on reads, the DRAM pin on writes): {', '.join(peaks)}; the slice's ends as "
          f"{x.r_term:.1f} ohm (termination) and {x.r_drive:.1f} ohm (driver) to VDDQ, whose own "
          f"read edge differs from the read run's by {x.own_read_rms * 1e3:.1f} mV rms over "
          f"{xtalk.XTALK_OWN_UI} UI")
    print(f"detail: slicer sampling instant {params.slicer.t_sample * 1e12:.1f} ps after its "
          f"clock, offset {params.slicer.offset * 1e3:.2f} mV; strobe out delay code 0 "
          f"{params.strobe.t_out[0] * 1e12:.1f} ps, code 63 {params.strobe.t_out[63] * 1e12:.1f} "
          f"ps; preamp filter {params.preamp.tau1 * 1e12:.1f} / {params.preamp.tau2 * 1e12:.1f} "
          f"ps, delay {params.preamp.t_d * 1e12:.1f} ps, fit rms "
          f"{params.preamp.fit_rms * 1e3:.1f} mV")
    for line in smap.details + wc.details:
        print(line)
    print("detail: block runs CPU s " + ", ".join(f"{k} {v:.1f}" for k, v in bu.cpu_s.items())
          + f", total {sum(bu.cpu_s.values()):.1f}")
    print("detail: worst-case CPU s " + ", ".join(f"{k} {v:.1f}" for k, v in wc.cpu_s.items())
          + f", total {sum(wc.cpu_s.values()):.1f}")
    print(ngspice.point_cost_lines("this command and every simulation it ran"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
