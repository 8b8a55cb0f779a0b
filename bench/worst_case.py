"""The model bench's worst case at one corner: peak-distortion analysis, the receive path's noise and
jitter, the statistical eye, and the wake time, on the corner's block runs and trained codes.

  PDA      pda_height_mv: the PDA margin at the slicers' trained sampling instants (the smaller
           of the two), the worst one and zero there plus the kicks of the earlier decisions
           only (model.pda.read_at_instants); pda_width_ui and the check below on the PDA eye
           over every delay.
           model.pda on the model's own edge responses (the read path's at the pad through
           the preamp's Hammerstein model to the slicer input; the write path's at the DRAM
           pin), at the trained Vref code: with the neighbours' crosstalk at its worst,
           bit-aligned as in the lane bench, and the slicers' kickback at the trained delay code
           at its worst (figures); without crosstalk, and without the kick (details, and the
           budget's terms). The PDA eye must lie at or below the PRBS7 model eye at every delay
           (a worst case): else an error.
  noise    meas.noise at the trained codes: noise_mv_rms at the slicer input (the preamp's output
           noise through the slicer's aperture and the slicer's own, in rss), and the same
           referred to the pad over the preamp's gain at its bias point (a detail),
           jitter_ps_rms (the strobe delay line's own, from its stages' noise over their slews,
           and the assumed jitter of the DRAM's strobe driver, in rss).
  stateye  model.stateye on the PRBS7 model eye at the slicer input (the trained codes, the
           slicers' kickback) with that noise and jitter: the bathtub over the sampling phase
           against the slicer's trip point (the slicer run's offset); the margins left and
           right of each slicer's trained sampling instant at 1e-12 (the clock edge at the
           trained delay code plus the slicer's sampling instant, the instant at which the
           circuit samples), timing_margin_ui the smallest of them (timing_margin), and
           bathtub_opening_ui the bathtub's whole opening at 1e-12 wherever it lies. An
           estimate with that noise and jitter, over the 127 PRBS7 bits, not a count.
  wake     the warm start after training in the same simulation (bench.logic.train, tb_top's
           `wake` test): wake_us = its cycles of the 500 MHz controller clock counted in the RTL
           run x 2 ns. The analog settling that the sequence waits for is inside those cycles:
           zq_cal's SettleCycles after every ZQ code step (its tracking calibration on a warm
           start), the sequencer's settle wait after the codes of every burst are set
           (BurstSettleCycles, or BurstSettleLongCycles after a Vref step of more than
           SettleStepCodes and for the first burst of a start), and each burst's read latency (the
           bench's DRAM: 3 ns from rx_en to the strobe); nothing else is waited for.
SI units inside; the figures in mV, ps, UI and us.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from bench import lane as L
from meas import characterise, noise
from model import prbs
from meas.blocks import xtalk
from model import pda, preamp, stateye

CLK_S = 2e-9                 # s, the controller clock (500 MHz) that the sequencer counts
BER = 1e-12
SEQ_SETTLE = {"zq_cal SettleCycles": 8, "sequencer BurstSettleCycles": 9,
              "sequencer BurstSettleLongCycles (Vref steps over 4 codes)": 19}   # cycles (ip/rtl)
READ_LATENCY_S = 3e-9        # s, the bench's DRAM read latency (bench/logic/tb_top.py)


class WorstCaseError(RuntimeError):
    """A worst-case figure could not be made, or contradicts the model's own eye."""


@dataclass
class WorstCase:
    figures: dict                    # name -> value, printed as figures
    details: list                    # 'detail:' lines
    record: dict                     # for model.json
    bathtub: dict                    # for bathtub.json (the plot's data)
    cpu_s: dict = field(default_factory=dict)


def trained_instants(model, delay_code: int, centre: float) -> dict:
    """Each slicer's sampling instant (s after the bit it samples leaves the DRAM) at the trained
    delay code: clock edge plus t_sample, for the read PRBS bits, the bit of each instant the one
    whose eye centre lies nearest it. {'even': s, 'odd': s}."""
    ts = model.sampling_instants(delay_code, L.T_STOP)
    out = {"even": [], "odd": []}
    for i in range(L.N_PRBS):
        t0 = L.T_R_PRBS + i * model.ui
        n = int(np.argmin(np.abs(ts - (t0 + centre))))
        out["even" if n % 2 == 0 else "odd"].append(ts[n] - t0)
    if not out["even"] or not out["odd"]:
        raise WorstCaseError("the trained instants do not fall on both slicers")
    return {k: float(np.mean(v)) for k, v in out.items()}


def timing_margin(mg: dict, ui: float) -> tuple[float, str]:
    """The timing margin (UI) at the trained instants: the smallest of the left and right margins
    of every slicer's trained instant at the target rate (as stateye.margins gives them: negative
    where the instant lies outside the opening, 0 where there is none), and which side it is
    ('even slicer, left')."""
    if not mg:
        raise WorstCaseError("no trained instant to take the timing margin at")
    side = [(m.left, f"{k} slicer, left") for k, m in mg.items()] + \
        [(m.right, f"{k} slicer, right") for k, m in mg.items()]
    v, at = min(side, key=lambda x: x[0])
    return float(v) / ui, at


def _rate(x: float) -> str:
    return "below 1e-30" if x < 1e-30 else f"{x:.2g}"


def _fmt_eye(e) -> str:
    return f"{e.height * 1e3:.1f} mV x {e.width_ui:.3f} UI"


def evaluate(corner: characterise.Corner, bu, reye, reye_nokick, weye,
             fr: noise.Front | None = None) -> WorstCase:
    """Every figure of the module's docstring at the corner, from the bring-up bu (bench.bringup)
    and the model's PRBS7 eyes on the trained codes (read with and without the kick, write); fr
    the receive front's noise runs (noise.front) at the trained Vref code, when made already."""
    import resource
    model, p, tr = bu.model, bu.params, bu.trained
    vref, delay = tr.vref, tr.delay
    r0 = resource.getrusage(resource.RUSAGE_SELF)
    # --- PDA
    pr = pda.read_eye(model, vref, delay)
    pr_nk = pda.read_eye(model, vref)
    pr_nx = pda.read_eye(model, vref, delay, crosstalk=False)
    pr_nx_nk = pda.read_eye(model, vref, crosstalk=False)
    pw, pw_nx = pda.write_eye(model), pda.write_eye(model, crosstalk=False)
    pp = pda.pad_eye(model)
    for name, a, b in (("read, with the kick", pr, reye), ("read, without the kick", pr_nk,
                       reye_nokick), ("write", pw, weye)):
        if not np.allclose(a.delays, b.delays) or np.any(a.margin > b.margin + 1e-9):
            k = int(np.argmax(a.margin - b.margin))
            raise WorstCaseError(f"the PDA eye ({name}) lies above the PRBS7 model eye at "
                                 f"{a.delays[k] * 1e12:.0f} ps by "
                                 f"{(a.margin[k] - b.margin[k]) * 1e3:.3f} mV")
    inst = trained_instants(model, delay, reye.centre_delay)
    at = pda.read_at_instants(model, vref, delay, inst)
    at_nx = pda.read_at_instants(model, vref, delay, inst, crosstalk=False)
    pda_h = min(m.margin for m in at.values())
    r1 = resource.getrusage(resource.RUSAGE_SELF)
    # --- noise and jitter
    r_pad = r_pad_of(p)
    nz = noise.measure(corner, vref, delay, float(p.v_ref[vref]), r_pad,
                       float(p.strobe.t_out[delay]), float(p.strobe.t_outb[delay]), fr)
    # --- statistical eye
    r2 = resource.getrusage(resource.RUSAGE_SELF)
    sent = prbs.prbs7(L.N_PRBS, L.SEED_READ)
    t, v = model.v_d_eye_waveform(vref, delay, sent)
    bt = stateye.bathtub(t, v, L.T_R_PRBS, model.ui, sent, reye.centre_delay, nz.noise_v_rms,
                         nz.jitter_s_rms, threshold=p.slicer.offset)
    span = bt.opening(BER)
    opening = 0.0 if span is None else (span[1] - span[0]) / model.ui
    mg = {k: stateye.margins(bt, d, BER) for k, d in inst.items()}
    tm, tm_at = timing_margin(mg, model.ui)
    # --- wake
    wk = tr.wake
    if wk is None or "error" in wk:
        raise WorstCaseError(f"no wake time: {wk['error'] if wk else 'the warm start did not run'}")
    wake_s = wk["cycles"] * CLK_S
    r3 = resource.getrusage(resource.RUSAGE_SELF)
    # --- the budget's terms (model side)
    v_ref = model.v_ref(vref)
    f_hi, f_lo = preamp.F(p.preamp, np.array([p.read.v_hi, p.read.v_lo]), v_ref)
    gain = float((preamp.F(p.preamp, np.array([v_ref + 5e-3]), v_ref)[0]
                  - preamp.F(p.preamp, np.array([v_ref - 5e-3]), v_ref)[0]) / 10e-3)
    step = float(p.v_ref[vref + 1] - p.v_ref[vref]) if vref < 63 else \
        float(p.v_ref[vref] - p.v_ref[vref - 1])
    cpu = {"pda": (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime),
           "stateye and wake": (r3.ru_utime - r2.ru_utime) + (r3.ru_stime - r2.ru_stime)}
    cpu.update({f"noise {k}": v for k, v in nz.cpu_s.items()})
    figures = {"pda_height_mv": pda_h * 1e3, "pda_width_ui": pr.width_ui,
               "timing_margin_ui": tm, "bathtub_opening_ui": opening, "wake_us": wake_s * 1e6,
               "noise_mv_rms": nz.noise_v_rms * 1e3, "jitter_ps_rms": nz.jitter_s_rms * 1e12}
    pre = nz.preamp
    line = nz.line
    noise_pad = nz.noise_v_rms / pre.gain
    details = [
        f"detail: PDA read margin at the trained sampling instants (model, worst case over every "
        f"pattern, trained Vref code {vref}, delay code {delay}, threshold 0; the neighbours' "
        f"crosstalk at its worst and the kicks of the earlier decisions only, each at its worst; "
        f"pda_height_mv the smaller): " + "; ".join(
            f"{k} slicer at {m.instant * 1e12:.1f} ps {m.margin * 1e3:.1f} mV (worst one "
            f"{m.worst_one * 1e3:.1f} {m.kick_one * 1e3:+.1f}, worst zero "
            f"{m.worst_zero * 1e3:.1f} {m.kick_zero * 1e3:+.1f} mV of kicks; without crosstalk "
            f"{at_nx[k].margin * 1e3:.1f} mV)" for k, m in at.items()),
        f"detail: PDA read eye at the slicer input (model, worst case over every pattern, "
        f"double-edge; at the trained Vref code {vref}, threshold 0): {_fmt_eye(pr)} with the "
        f"neighbours' crosstalk at its worst (bit-aligned) and the slicers' kickback at delay code "
        f"{delay} at its worst (the own edge's kick before its decision in it; pda_width_ui its "
        f"width); {_fmt_eye(pr_nk)} without the kick; {_fmt_eye(pr_nx)} without "
        f"crosstalk; {_fmt_eye(pr_nx_nk)} without either; opening (worst 1 - worst 0) "
        f"{pr.opening * 1e3:.1f} mV at {pr.best_delay * 1e12:.0f} ps; PRBS7 model eye "
        f"{_fmt_eye(reye)} (at or above the PDA eye at every delay)",
        f"detail: PDA write eye at the DRAM pin (model, about its own centre): {_fmt_eye(pw)} "
        f"with crosstalk, {_fmt_eye(pw_nx)} without; PRBS7 model eye {_fmt_eye(weye)}; PDA at "
        f"the slice's pad (read, about its own centre) {_fmt_eye(pp)}",
        f"detail: noise at the slicer input (schematic, ngspice .noise and the slicer's window; "
        f"{nz.slicer.temp_k - 273.15:.0f} C) {nz.noise_v_rms * 1e3:.3f} mV rms = rss of the "
        f"preamp's output noise through the slicer's aperture {nz.preamp_aperture_rms * 1e3:.3f} mV "
        f"(1 MHz to 1 THz without the aperture {noise.band_rms(pre.f, pre.density) * 1e3:.3f} mV: "
        + ", ".join(f"{k} {v * 1e3:.3f}" for k, v in pre.by_block.items())
        + f"; preamp gain {pre.gain:.2f}, -3 dB at {pre.f_3db / 1e9:.1f} GHz with the slicers "
        f"precharging; pad at {p.v_ref[vref]:.4f} V behind {r_pad:.1f} ohm) and the slicer's own "
        f"{nz.slicer.sigma * 1e3:.3f} mV (input pair, gamma {nz.slicer.gamma:.2f}, window "
        f"{nz.slicer.window * 1e12:.1f} ps, integral of g_m {nz.slicer.g_int[0] * 1e15:.1f} fF, "
        f"peak g_m {nz.slicer.gm_peak * 1e3:.2f} mS)",
        f"detail: noise at the pad (schematic): {noise_pad * 1e3:.3f} mV rms, the slicer input's "
        f"{nz.noise_v_rms * 1e3:.3f} mV rms over the preamp's gain {pre.gain:.2f} at its bias "
        f"point; the preamp run's own input-referred total (ngspice, 1 MHz to 1 THz, no "
        f"aperture, no slicer noise) {pre.pad_rms * 1e3:.3f} mV rms",
        f"detail: jitter {nz.jitter_s_rms * 1e12:.3f} ps rms = rss of the strobe delay line's own "
        f"at code {delay} (schematic, its stages' .noise over their slews: out "
        f"{line.sigma['out'] * 1e12:.3f} ps over {len(line.stages['out'])} stages, outb "
        f"{line.sigma['outb'] * 1e12:.3f} ps over {len(line.stages['outb'])}) and an ASSUMED "
        f"{nz.dram_jitter_s * 1e12:.2f} ps rms of the DRAM's strobe driver against its DQ drivers "
        f"(the bench's DRAM has no noise)",
        f"detail: statistical eye (model estimate with {nz.noise_v_rms * 1e3:.3f} mV rms of noise "
        f"and {nz.jitter_s_rms * 1e12:.3f} ps rms of jitter, over the {L.N_PRBS} PRBS7 bits, "
        f"threshold the slicer's trip point {p.slicer.offset * 1e3:.2f} mV): timing margin at "
        f"1e-12 {tm:.3f} UI (the {tm_at}, the smallest side at a trained instant); bathtub "
        f"opening at 1e-12 {opening:.3f} UI"
        + ("" if span is None else f" ({span[0] * 1e12:.1f} to {span[1] * 1e12:.1f} ps after "
                                   "the bit leaves the DRAM)")
        + "; at the trained instants: " + "; ".join(
            f"{k} slicer {inst[k] * 1e12:.1f} ps, left {mg[k].left / model.ui:.3f} UI, right "
            f"{mg[k].right / model.ui:.3f} UI, estimate {_rate(mg[k].ber)}"
            for k in ("even", "odd")),
        f"detail: wake from idle to trained (logic around the model, warm start after training): "
        f"{wk['cycles']} cycles of the 500 MHz clock counted in the RTL run = "
        f"{wake_s * 1e6:.3f} us ({wk['bursts']} bursts; trained {wk['trained']} at Vref "
        f"{wk['vref']}, delay {wk['delay']}); the settling it waits for is in those cycles: "
        + ", ".join(f"{k} {v} cycles" for k, v in SEQ_SETTLE.items())
        + f", {READ_LATENCY_S * 1e9:.0f} ns of read latency a burst",
    ]
    record = {
        "pda_at_instants": {k: {"instant_ps": m.instant * 1e12, "margin_mv": m.margin * 1e3,
                                "worst_one_mv": m.worst_one * 1e3,
                                "worst_zero_mv": m.worst_zero * 1e3,
                                "kick_one_mv": m.kick_one * 1e3,
                                "kick_zero_mv": m.kick_zero * 1e3,
                                "margin_noxtalk_mv": at_nx[k].margin * 1e3}
                            for k, m in at.items()},
        "pda": {k: {"height_mv": e.height * 1e3, "width_ui": e.width_ui,
                    "opening_mv": e.opening * 1e3, "centre_ps": e.centre_delay * 1e12}
                for k, e in (("read", pr), ("read_nokick", pr_nk), ("read_noxtalk", pr_nx),
                             ("read_noxtalk_nokick", pr_nx_nk), ("write", pw),
                             ("write_noxtalk", pw_nx), ("pad", pp))},
        "noise": {"noise_mv_rms": nz.noise_v_rms * 1e3, "noise_pad_mv_rms": noise_pad * 1e3,
                  "preamp_pad_mv_rms_1mhz_1thz": pre.pad_rms * 1e3,
                  "preamp_aperture_mv_rms": nz.preamp_aperture_rms * 1e3,
                  "preamp_mv_rms_1mhz_1thz": noise.band_rms(pre.f, pre.density) * 1e3,
                  "preamp_by_block_mv_rms": {k: v * 1e3 for k, v in pre.by_block.items()},
                  "preamp_gain": pre.gain, "preamp_f3db_ghz": pre.f_3db / 1e9,
                  "slicer_mv_rms": nz.slicer.sigma * 1e3, "slicer_gamma": nz.slicer.gamma,
                  "slicer_window_ps": nz.slicer.window * 1e12, "r_pad_ohm": r_pad,
                  "line_jitter_ps_rms": {k: v * 1e12 for k, v in line.sigma.items()},
                  "line_stages": {k: [[a, b, vn * 1e3, sr * 1e-12, sj * 1e12]
                                      for a, b, vn, sr, sj in rows]
                                  for k, rows in line.stages.items()},
                  "dram_strobe_jitter_ps_rms_assumed": nz.dram_jitter_s * 1e12,
                  "jitter_ps_rms": nz.jitter_s_rms * 1e12},
        "stateye": {"ber": BER, "q": stateye.Q_1E12, "timing_margin_ui": tm,
                    "timing_margin_side": tm_at, "bathtub_opening_ui": opening,
                    "open_ps": None if span is None else [span[0] * 1e12, span[1] * 1e12],
                    "threshold_mv": p.slicer.offset * 1e3,
                    "instants": {k: {"instant_ps": inst[k] * 1e12,
                                     "left_ui": mg[k].left / model.ui,
                                     "right_ui": mg[k].right / model.ui, "ber": mg[k].ber}
                                 for k in inst},
                    "eye_centre_ps": reye.centre_delay * 1e12},
        "wake": {"cycles": wk["cycles"], "us": wake_s * 1e6, "bursts": wk["bursts"],
                 "sim_ns": wk["ns"], "clock_ns": CLK_S * 1e9},
        "budget_terms": {"ideal_mv": float(min(f_hi, -f_lo)) * 1e3,
                         "preamp_gain_at_vref": gain, "vref_step_mv": step * 1e3,
                         "vref_v": v_ref, "trained": {"vref": vref, "delay": delay}},
    }
    bath = {"delays_ps": (bt.delays * 1e12).tolist(), "ber": bt.ber.tolist(),
            "sigma_v_mv": bt.sigma_v * 1e3, "sigma_t_ps": bt.sigma_t * 1e12,
            "threshold_mv": bt.threshold * 1e3, "n_bits": bt.n_bits, "target": BER,
            "open_ps": record["stateye"]["open_ps"],
            "instants_ps": {k: v * 1e12 for k, v in inst.items()}, "corner": corner.name,
            "codes": {"vref": vref, "delay": delay}}
    return WorstCase(figures=figures, details=details, record=record, bathtub=bath, cpu_s=cpu)


# ---------------------------------------------------------------------------------------------
# the worst case at every delay code of one corner, and the page of those sweeps

SWEEP_PAGE = Path("docs/worst-case-codes.md")


def r_pad_of(p) -> float:
    """The pad's source resistance in the noise runs (ohm): the slice's termination and the
    DRAM's driver in parallel."""
    return 1.0 / (1.0 / p.xtalk.r_term + 1.0 / xtalk.R_DRAM_ON)


def load_run(run_dir: Path, root: Path):
    """The model bench's run folder of one corner (`signoff sim ... model --corner C`): its header,
    netlist, block parameters and training, as a bring-up (bench.bringup.BringUp's fields that
    evaluate reads). An error names what is missing."""
    from types import SimpleNamespace
    from model.lane_model import LaneModel
    from model.params import LaneParams
    run_dir = Path(run_dir)
    need = ["header.spice", "cells.spice", "model_params.json", "bringup.json"]
    miss = [n for n in need if not (run_dir / n).is_file()]
    if miss:
        raise WorstCaseError(f"{run_dir}: no {', '.join(miss)} (run the model bench first)")
    params = LaneParams.from_json(json.loads((run_dir / "model_params.json").read_text()))
    tr = json.loads((run_dir / "bringup.json").read_text()).get("trained")
    if not isinstance(tr, dict) or not {"vref", "delay", "wake"} <= set(tr):
        raise WorstCaseError(f"{run_dir}/bringup.json holds no trained codes and wake")
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", (run_dir / "header.spice").read_text(),
                  re.M | re.I)
    if not m:
        raise WorstCaseError(f"{run_dir}/header.spice sets no vdd")
    corner = characterise.Corner(name=params.corner, vdd=float(m.group(1)),
                                 header=run_dir / "header.spice", netlist=run_dir / "cells.spice",
                                 run_dir=run_dir, root=root)
    bu = SimpleNamespace(params=params, model=LaneModel(params),
                         trained=SimpleNamespace(vref=int(tr["vref"]), delay=int(tr["delay"]),
                                                 wake=tr["wake"]))
    return corner, bu


def sweep_codes(run_dir: Path, out_dir: Path, codes: list[int], root: Path,
                record: Path | None = None) -> dict:
    """evaluate at each delay code in codes (the trained Vref code kept) on the run folder's
    corner, each code's runs in out_dir/code<d>; the receive front's runs made once. Each code's
    record holds its figures, or the error that stopped it (a failure is recorded, not
    skipped); with record, the record so far is written there after every code, so that a
    stop keeps the codes done ('done': false until the last)."""
    corner, bu = load_run(run_dir, root)
    model, p, tr = bu.model, bu.params, bu.trained
    out_dir = Path(out_dir)
    c0 = replace(corner, run_dir=out_dir / "front")
    c0.run_dir.mkdir(parents=True, exist_ok=True)
    fr = noise.front(c0, tr.vref, float(p.v_ref[tr.vref]), r_pad_of(p))
    weye = model.write_eye()
    reye_nokick = model.read_eye(tr.vref)
    rows = []
    for d in codes:
        c = replace(corner, run_dir=out_dir / f"code{d}")
        c.run_dir.mkdir(parents=True, exist_ok=True)
        bud = replace_trained(bu, d)
        row = {"code": d}
        try:
            reye = model.read_eye(tr.vref, d)
            wc = evaluate(c, bud, reye, reye_nokick, weye, fr)
            row.update({"ok": True, "figures": wc.figures,
                        "cpu_s": {k: v for k, v in wc.cpu_s.items()
                                  if k not in {f"noise {q}" for q in fr.cpu_s}},
                        "eye_height_mv": reye.height * 1e3, "eye_width_ui": reye.width_ui})
        except (WorstCaseError, noise.NoiseError) + ngspice_errors() as exc:
            row.update({"ok": False, "error": f"{type(exc).__name__}: {exc}"})
        print(f"worst_case {corner.name} code {d}: "
              + ("ok " + " ".join(f"{k} {v:.4g}" for k, v in row["figures"].items())
                 if row["ok"] else "FAILED " + row["error"]), flush=True)
        rows.append(row)
        rec = {"corner": corner.name, "trained": {"vref": tr.vref, "delay": tr.delay},
               "front_cpu_s": fr.cpu_s, "codes": rows, "done": d == codes[-1]}
        if record is not None:
            Path(record).parent.mkdir(parents=True, exist_ok=True)
            Path(record).write_text(json.dumps(rec, indent=1))
    return rec


def ngspice_errors():
    from meas import ngspice
    from model import pda
    return (ngspice.SimulationError, pda.PdaError, stateye.StatEyeError, ValueError)


def replace_trained(bu, delay: int):
    from types import SimpleNamespace
    return SimpleNamespace(params=bu.params, model=bu.model,
                           trained=SimpleNamespace(vref=bu.trained.vref, delay=delay,
                                                   wake=bu.trained.wake))


def per_corner(values: list[str], corners: list[str], what: str) -> dict:
    """{corner: value} from values given either once for every corner ('x') or as 'corner=x'."""
    if len(values) == 1 and not re.match(r"^(tt|ss|ff)=", values[0]):
        return {c: values[0] for c in corners}
    out = {}
    for v in values:
        m = re.match(r"^(tt|ss|ff)=(.+)$", v)
        if not m:
            raise ValueError(f"{what} {v!r}: give one for every corner, or corner=value each")
        out[m.group(1)] = m.group(2)
    miss = [c for c in corners if c not in out]
    if miss:
        raise ValueError(f"no {what} for {', '.join(miss)}")
    return out


def page(sweeps: list[dict], run: dict, commit: dict) -> str:
    """docs/worst-case-codes.md from the sweeps (one a corner): a table a corner, a row a code;
    run and commit: {corner: the command and the commit of its run}."""
    made = sorted({(run[s["corner"]], commit[s["corner"]]) for s in sweeps})
    L = ["# The worst case at every delay code", "",
         "Generated by `python -m bench.worst_case page` from the run"
         + ("s " if len(made) > 1 else " ")
         + "; ".join(f"`{r}` at commit {c} ("
                     + ", ".join(s["corner"] for s in sweeps
                                 if (run[s["corner"]], commit[s["corner"]]) == (r, c)) + ")"
                     for r, c in made) + ". Do not edit by hand.", "",
         "Each corner's model bench (`signoff sim signoff/dataslice.toml model --corner C -j 1`) "
         "measured the blocks and trained the codes; then the model bench's worst case "
         "(bench.worst_case.evaluate: peak-distortion analysis, the receive path's noise and "
         "jitter, the statistical eye) ran at every delay code of the strobe delay line with "
         "the trained Vref code, each code's strobe delay line noise runs (meas.noise) on the "
         "schematic at that code; the preamp's and slicer's noise runs, which no delay code "
         "touches, ran once a corner. Eye figures are the model's (the model's PRBS7 eye and "
         "its PDA, with the slicers' kickback at that code), noise and jitter the schematic's "
         "(ngspice .noise), the timing margin a model estimate over 127 PRBS7 bits, not a count. "
         "Off the trained code the eye and margins are those of a lane held there, not trained "
         "to it. A failed code is listed with the error that stopped it.", ""]
    ran = [s["corner"] for s in sweeps]
    L += ["Corners run: " + ", ".join(ran) + "; not run: "
          + (", ".join(c for c in ("tt", "ss", "ff") if c not in ran) or "none") + ".", ""]
    for s in sweeps:
        if "missing" in s:
            L += [f"## {s['corner']}", "", f"Failed: {s['missing']}.", ""]
            continue
        rows = s["codes"]
        bad = [r for r in rows if not r["ok"]]
        L += [f"## {s['corner']}", "",
              f"Trained Vref code {s['trained']['vref']}, delay code {s['trained']['delay']}; "
              f"{len(rows)} codes run, {len(rows) - len(bad)} ended with their figures, "
              f"{len(bad)} failed" + (": codes " + ", ".join(str(r["code"]) for r in bad)
                                      if bad else "") + ".", "",
              "| code | result | model eye mV x UI | PDA mV x UI | noise mV rms | jitter ps rms "
              "| timing margin UI | bathtub opening UI |", "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            mark = " (trained)" if r["code"] == s["trained"]["delay"] else ""
            if not r["ok"]:
                err = r["error"].replace("|", "/").replace("\n", " ")
                L.append(f"| {r['code']}{mark} | failed: {err} | | | | | | |")
                continue
            f = r["figures"]
            L.append(f"| {r['code']}{mark} | ok | {r['eye_height_mv']:.1f} x "
                     f"{r['eye_width_ui']:.3f} | {f['pda_height_mv']:.1f} x "
                     f"{f['pda_width_ui']:.3f} | {f['noise_mv_rms']:.3f} | "
                     f"{f['jitter_ps_rms']:.3f} | {f['timing_margin_ui']:.3f} | "
                     f"{f['bathtub_opening_ui']:.3f} |")
        L.append("")
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the model bench's worst case at every delay code")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a1 = sub.add_parser("sweep", help="the worst case at every code on one model run folder")
    a1.add_argument("run_dir", type=Path, help="the model bench's run folder of one corner")
    a1.add_argument("--out", type=Path, required=True, help="the sweep's JSON record")
    a1.add_argument("--codes", default="0-63", help="first-last delay codes")
    a2 = sub.add_parser("page", help=f"write {SWEEP_PAGE} from sweep records")
    a2.add_argument("--corners", nargs="+", required=True, choices=("tt", "ss", "ff"))
    a2.add_argument("--records", type=Path, required=True,
                    help="the folder of the records, <corner>.json each")
    a2.add_argument("--run", required=True, action="append",
                    help="the command that made the records (once, or corner=command each)")
    a2.add_argument("--commit", required=True, action="append",
                    help="its commit (once, or corner=commit each)")
    a2.add_argument("--page", type=Path, default=SWEEP_PAGE)
    a = ap.parse_args(argv)
    if a.cmd == "sweep":
        m = re.fullmatch(r"(\d+)-(\d+)", a.codes)
        if not m or not 0 <= int(m.group(1)) <= int(m.group(2)) <= 63:
            print(f"worst_case: --codes must be first-last within 0-63, not {a.codes!r}",
                  file=sys.stderr)
            return 2
        spice = Path(a.run_dir).resolve().parents[2] / "spice"
        if not (spice / ".spiceinit").is_file():
            print(f"worst_case: no {spice}/.spiceinit beside the run folder", file=sys.stderr)
            return 2
        os.environ["SPICE_USERINIT_DIR"] = str(spice)
        try:
            rec = sweep_codes(a.run_dir, a.out.with_suffix(""), list(range(int(m.group(1)),
                                                                            int(m.group(2)) + 1)),
                              Path.cwd(), a.out)
        except (WorstCaseError, noise.NoiseError, OSError) + ngspice_errors() as exc:
            print(f"worst_case: FAILED: {exc}", file=sys.stderr)
            return 1
        bad = [r["code"] for r in rec["codes"] if not r["ok"]]
        print(f"worst_case {rec['corner']}: {len(rec['codes'])} codes, failed {len(bad)}"
              + (f": {bad}" if bad else ""))
        return 0
    try:
        runs = per_corner(a.run, a.corners, "--run")
        commits = per_corner(a.commit, a.corners, "--commit")
    except ValueError as exc:
        print(f"worst_case: {exc}", file=sys.stderr)
        return 2
    sweeps = []
    for c in a.corners:
        r = a.records / f"{c}.json"
        if not r.is_file():
            sweeps.append({"corner": c, "missing": f"no record: the model bench or the sweep "
                           f"stopped (its logs {c}.model.log and {c}.log)"})
            continue
        try:
            s = json.loads(r.read_text())
            if not {"corner", "trained", "codes"} <= set(s) or s["corner"] != c:
                raise ValueError(f"not a sweep record of the corner {c}")
        except (OSError, ValueError) as exc:
            print(f"worst_case: {r} could not be read: {exc}", file=sys.stderr)
            return 1
        sweeps.append(s)
    a.page.write_text(page(sweeps, runs, commits) + "\n")
    print(f"wrote {a.page}")
    return 1 if any("missing" in s for s in sweeps) else 0


if __name__ == "__main__":
    sys.exit(main())
