"""The model bench's worst case at one corner: peak-distortion analysis, the receive path's noise and
jitter, the statistical eye, and the wake time, on the corner's block runs and trained codes.

  PDA      model.pda on the model's own edge responses (the read path's at the pad through the
           preamp's Wiener model to the slicer input; the write path's at the DRAM pin), at the
           trained Vref code: with the neighbours' crosstalk at its worst, bit-aligned as in the
           lane bench, and the slicers' kickback at the trained delay code at its worst (figures);
           without crosstalk, and without the kick (details, and the budget's terms). The PDA eye
           must lie at or below the PRBS7 model eye at every delay (a worst case): else an error.
  noise    meas.noise at the trained codes: noise_mv_rms at the slicer input (the preamp's output
           noise through the slicer's aperture and the slicer's own, in rss), jitter_ps_rms (the
           strobe delay line's own, from its stages' noise over their slews, and the assumed
           jitter of the DRAM's strobe driver, in rss).
  stateye  model.stateye on the PRBS7 model eye at the slicer input (the trained codes, the
           slicers' kickback) with that noise and jitter: the bathtub over the sampling phase
           against the slicer's trip point (the slicer run's offset), timing_margin_ui its
           opening at 1e-12, and the margins left and right of each slicer's trained sampling
           instant (the clock edge at the trained delay code plus the slicer's sampling instant,
           the instant at which the circuit samples). An estimate with that noise and jitter, over
           the 127 PRBS7 bits, not a count.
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

from dataclasses import dataclass, field

import numpy as np

from bench import lane as L
from meas import characterise, noise, prbs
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


def _rate(x: float) -> str:
    return "below 1e-30" if x < 1e-30 else f"{x:.2g}"


def _fmt_eye(e) -> str:
    return f"{e.height * 1e3:.1f} mV x {e.width_ui:.3f} UI"


def evaluate(corner: characterise.Corner, bu, reye, reye_nokick, weye) -> WorstCase:
    """Every figure of the module's docstring at the corner, from the bring-up bu (bench.bringup)
    and the model's PRBS7 eyes on the trained codes (read with and without the kick, write)."""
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
    r1 = resource.getrusage(resource.RUSAGE_SELF)
    # --- noise and jitter
    x = p.xtalk
    r_pad = 1.0 / (1.0 / x.r_term + 1.0 / characterise.R_DRAM_ON)
    nz = noise.measure(corner, vref, delay, float(p.v_ref[vref]), r_pad,
                       float(p.strobe.t_out[delay]), float(p.strobe.t_outb[delay]))
    # --- statistical eye
    r2 = resource.getrusage(resource.RUSAGE_SELF)
    sent = prbs.prbs7(L.N_PRBS, L.SEED_READ)
    t, v = model.v_d_eye_waveform(vref, delay, sent)
    bt = stateye.bathtub(t, v, L.T_R_PRBS, model.ui, sent, reye.centre_delay, nz.noise_v_rms,
                         nz.jitter_s_rms, threshold=p.slicer.offset)
    span = bt.opening(BER)
    tm = 0.0 if span is None else (span[1] - span[0]) / model.ui
    inst = trained_instants(model, delay, reye.centre_delay)
    mg = {k: stateye.margins(bt, d, BER) for k, d in inst.items()}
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
    figures = {"pda_height_mv": pr.height * 1e3, "pda_width_ui": pr.width_ui,
               "timing_margin_ui": tm, "wake_us": wake_s * 1e6,
               "noise_mv_rms": nz.noise_v_rms * 1e3, "jitter_ps_rms": nz.jitter_s_rms * 1e12}
    pre = nz.preamp
    line = nz.line
    details = [
        f"detail: PDA read eye at the slicer input (model, worst case over every pattern, "
        f"double-edge; at the trained Vref code {vref}, threshold 0): {_fmt_eye(pr)} with the "
        f"neighbours' crosstalk at its worst (bit-aligned) and the slicers' kickback at delay code "
        f"{delay} at its worst; {_fmt_eye(pr_nk)} without the kick; {_fmt_eye(pr_nx)} without "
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
        f"detail: jitter {nz.jitter_s_rms * 1e12:.3f} ps rms = rss of the strobe delay line's own "
        f"at code {delay} (schematic, its stages' .noise over their slews: out "
        f"{line.sigma['out'] * 1e12:.3f} ps over {len(line.stages['out'])} stages, outb "
        f"{line.sigma['outb'] * 1e12:.3f} ps over {len(line.stages['outb'])}) and an ASSUMED "
        f"{nz.dram_jitter_s * 1e12:.2f} ps rms of the DRAM's strobe driver against its DQ drivers "
        f"(the bench's DRAM has no noise)",
        f"detail: statistical eye (model estimate with {nz.noise_v_rms * 1e3:.3f} mV rms of noise "
        f"and {nz.jitter_s_rms * 1e12:.3f} ps rms of jitter, over the {L.N_PRBS} PRBS7 bits, "
        f"threshold the slicer's trip point {p.slicer.offset * 1e3:.2f} mV): opening at 1e-12 "
        f"{tm:.3f} UI" + ("" if span is None else f" ({span[0] * 1e12:.1f} to "
                          f"{span[1] * 1e12:.1f} ps after the bit leaves the DRAM)")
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
        "pda": {k: {"height_mv": e.height * 1e3, "width_ui": e.width_ui,
                    "opening_mv": e.opening * 1e3, "centre_ps": e.centre_delay * 1e12}
                for k, e in (("read", pr), ("read_nokick", pr_nk), ("read_noxtalk", pr_nx),
                             ("read_noxtalk_nokick", pr_nx_nk), ("write", pw),
                             ("write_noxtalk", pw_nx), ("pad", pp))},
        "noise": {"noise_mv_rms": nz.noise_v_rms * 1e3,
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
