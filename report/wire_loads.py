"""How each margin moves with every wire load doubled: docs/wire-loads.md, from a sign-off run.

Generator: `python -m report.wire_loads RUN [RUN ...] [--commit C] [--out docs/wire-loads.md]`.
RUN is a folder with spec/ as `signoff run signoff/dataslice.toml` leaves it (build/signoff/
dataslice) or `signoff sim ... --out`; a point spec/BENCH/POINT is taken from the first RUN that
holds it. For each corner (tt, ss, ff), at nominal wire load (POINT = corner, or
corner_cwire_1.5e-16 as `signoff sim --at cwire=0.15e-15` names it) and doubled
(corner_cwire_3e-16), side by side with the change, it reads:
  lane   lane.json (the bench's figures, its codes, the slicer's regeneration run) and
         model_params.json (the lane model's parameters from the point's own bring-up block runs);
  delay  run.log (the delay bench: one line a code, then its figures);
  term   command.log (settle_ns, term_ohm_est; crowbar_wr_ma, crowbar_rw_ma where printed).
A point folder without its file, or a file that does not parse, is an error (nothing is
written); a point no RUN holds, or a figure that an older lane.json lacks, is written as such.
With the corner PLOT_CORNER's lane points at hand it also writes the read eye of each load to
docs/plots/wire_read_eye_CORNER_1x.png and _2x.png (report.plots).
"""
from __future__ import annotations

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import ngspice
from report.paths import shown

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
# point folder names of each load: the sign-off run's, then those of `signoff sim --at cwire=...`
LOADS = [("1x", ("", "_cwire_1.5e-16")), ("2x", ("_cwire_3e-16",))]
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
M, T, MT = "model (block runs)", "transistors", "transistors, sampler from the model"


class WireLoadError(RuntimeError):
    """A point folder lacks its file, or the file does not parse."""


def two_pole_bandwidth(tau1: float, tau2: float) -> float:
    """-3 dB frequency (Hz) of 1 / ((1 + s tau1)(1 + s tau2)): with a = tau1^2, b = tau2^2,
    (1 + a w^2)(1 + b w^2) = 2, so a b w^4 + (a + b) w^2 - 1 = 0."""
    a, b = tau1 ** 2, tau2 ** 2
    if tau1 < 0 or tau2 < 0 or a + b == 0:
        raise ValueError(f"poles of {tau1:.3g} s and {tau2:.3g} s have no finite bandwidth")
    w2 = 1 / (a + b) if a * b == 0 else (-(a + b) + np.sqrt((a + b) ** 2 + 4 * a * b)) / (2 * a * b)
    return float(np.sqrt(w2) / (2 * np.pi))


def preamp_figures(p, v_ref: float, dv: float = 10e-3) -> tuple[float, float]:
    """(gain, bandwidth in Hz) of the model's preamp (model.params.PreampParams): the small-
    signal gain d(outp - outn)/d(pad) of its static transfer at pad = v_ref (the trained Vref),
    a central difference of +-dv, and the -3 dB bandwidth of its filter's two poles."""
    from model import preamp
    f = preamp.F(p, np.array([v_ref - dv, v_ref + dv]), v_ref)
    return float(f[1] - f[0]) / (2 * dv), two_pole_bandwidth(p.tau1, p.tau2)


def _read(path: Path) -> str:
    if not path.is_file():
        raise WireLoadError(f"{path} is missing")
    return path.read_text(errors="replace")


def strobe_figures(t_out, t_outb, code: int) -> dict:
    """Code-0 delay, mean and largest step, range (ps) of both edges, and the trained code's delay
    above code 0 and below code 63 on the even clock's edge (out)."""
    f = {}
    for edge, t in (("out", np.asarray(t_out, float)), ("outb", np.asarray(t_outb, float))):
        if t.shape != (64,) or not np.all(np.isfinite(t)):
            raise WireLoadError(f"strobe delays of {edge}: 64 finite values needed")
        f[f"d0_{edge}"], f[f"range_{edge}"] = t[0], t[63] - t[0]
        f[f"mean_{edge}"], f[f"step_{edge}"] = (t[63] - t[0]) / 63, float(np.max(np.diff(t)))
    t = np.asarray(t_out, float)
    f["above_0"], f["below_63"] = t[code] - t[0], t[63] - t[code]
    return f


def kick_figures(kick, t_sample: float) -> dict:
    """The slicers' kickback onto outp - outn (model.params.Kickback: a record after a clock edge
    for a decision of 1 and of 0), in mV: the largest excursion of each record, with its sign, and
    its value t_sample after the edge, where the slicer clocked at that edge decides."""
    grid = kick.dt * np.arange(kick.k_one.size)
    out = {}
    for name, rec in (("one", np.asarray(kick.k_one)), ("zero", np.asarray(kick.k_zero))):
        if rec.size == 0 or not np.all(np.isfinite(rec)):
            raise WireLoadError(f"kickback record for a {name} is empty or not finite")
        out[f"kick_peak_{name}_mv"] = float(rec[np.argmax(np.abs(rec))]) * 1e3
        out[f"kick_at_ts_{name}_mv"] = float(np.interp(t_sample, grid, rec)) * 1e3
    return out


def lane_point(folder: Path) -> dict:
    """Figures of a lane point folder (units as named: ps, mV, UI, ...)."""
    from model.params import LaneParams, ParamsError
    try:
        r = json.loads(_read(folder / "lane.json"))
        p = LaneParams.from_json(json.loads(_read(folder / "model_params.json")))
    except (json.JSONDecodeError, ParamsError) as exc:
        raise WireLoadError(f"{folder}: {exc}") from None
    try:
        code, vref = int(r["codes"]["dl"]), int(r["codes"]["vr"])
        f = {k: r[k] for k in ("eye_height_mv", "eye_width_ui", "model_eye_height_mv",
                               "model_eye_width_ui", "write_eye_height_mv", "write_eye_width_ui",
                               "write_mask_margin_mv", "write_mask_margin_ui",
                               "energy_pj_per_bit", "latency_ns", "errors", "bits")}
    except (KeyError, TypeError, ValueError) as exc:
        raise WireLoadError(f"{folder / 'lane.json'}: no {exc}") from None
    # figures that an older lane.json may lack: written "not in this run"
    for k in ("height_error_pct", "width_error_pct", "pad_skew_ps", "vref_pp_mv"):
        f[k] = r.get(k)
    f["code"], f["code_hi"] = code, 63 - code
    f.update({"m_" + k: v * 1e12 for k, v in
              strobe_figures(p.strobe.t_out, p.strobe.t_outb, code).items()})
    f["t_sample_ps"], f["offset_mv"] = p.slicer.t_sample * 1e12, p.slicer.offset * 1e3
    f.update(kick_figures(p.kick, p.slicer.t_sample))
    gain, bw = preamp_figures(p.preamp, float(p.v_ref[vref]))
    f["gain"], f["bw_ghz"] = gain, bw * 1e-9
    for k, v in (r.get("slicer_regen") or {}).items():
        if k == "t_cq_worst_ps_by_mv":
            f.update({f"tcq_{mv}": x for mv, x in v.items()})
        else:
            f["regen_" + k] = v
    for s, m in (r.get("read_slicers") or {}).items():
        f.update({f"{s}_{k}": v for k, v in m.items()})
    return f


def delay_point(folder: Path, code: int | None) -> dict:
    """Figures of a delay bench point (its run.log); the trained code's place from its code lines."""
    text = _read(folder / "run.log")
    rows = re.findall(rf"^code (\d+) out_ps {_NUM} outb_ps {_NUM} ", text, re.M)
    if [int(c) for c, *_ in rows] != list(range(64)):
        raise WireLoadError(f"{folder / 'run.log'}: {len(rows)} code lines, codes 0..63 needed")
    t_out = np.array([float(a) for _, a, _ in rows]) * 1e-12
    t_outb = np.array([float(b) for _, _, b in rows]) * 1e-12
    f = {"d_" + k: v * 1e12 for k, v in strobe_figures(t_out, t_outb, code or 0).items()}
    if code is None:
        del f["d_above_0"], f["d_below_63"]
    m = re.search(rf"^monotonic = {_NUM}", text, re.M)
    if not m:
        raise WireLoadError(f"{folder / 'run.log'}: no `monotonic = ` line")
    f["d_monotonic"] = float(m.group(1))
    return f


def term_point(folder: Path) -> dict:
    """The term bench's figures from its command's output (the bench is a command: command.log):
    settle_ns and term_ohm_est, which every term bench printed, and the crowbar peaks at both
    turnarounds (crowbar_wr_ma, crowbar_rw_ma, taken in uA), which an older one did not print
    (None: written "not in this run")."""
    text = _read(folder / "command.log")
    f = {}
    for k in ("settle_ns", "term_ohm_est"):
        m = re.findall(rf"^{k} = {_NUM}", text, re.M)
        if not m:
            raise WireLoadError(f"{folder / 'command.log'}: no `{k} = ` line")
        f[k] = float(m[-1])
    for k in ("crowbar_wr", "crowbar_rw"):
        m = re.findall(rf"^{k}_ma = {_NUM}", text, re.M)
        f[k + "_ua"] = float(m[-1]) * 1e3 if m else None
    return f


TERM_KEYS = ("settle_ns", "term_ohm_est", "crowbar_wr_ua", "crowbar_rw_ua")

# (group, figure, from, key, format); every key of the points above, in the report's order
ROWS = [
    ("Strobe delay line", "code-0 delay, out (even clock) / outb (odd), ps", M, ("m_d0_out", "m_d0_outb"), ".1f"),
    ("", "mean step, out / outb, ps", M, ("m_mean_out", "m_mean_outb"), ".2f"),
    ("", "largest step, out / outb, ps", M, ("m_step_out", "m_step_outb"), ".2f"),
    ("", "range (code 63 less code 0), out / outb, ps", M, ("m_range_out", "m_range_outb"), ".1f"),
    ("", "trained code; codes to code 0 / to code 63", "training on the model", ("code", "code_hi"), "d"),
    ("", "trained code's delay above code 0 / below code 63, out, ps", M, ("m_above_0", "m_below_63"), ".1f"),
    ("", "code-0 delay, out / outb, ps", "transistors (delay bench)", ("d_d0_out", "d_d0_outb"), ".1f"),
    ("", "mean step, out / outb, ps", "transistors (delay bench)", ("d_mean_out", "d_mean_outb"), ".2f"),
    ("", "largest step, out / outb, ps", "transistors (delay bench)", ("d_step_out", "d_step_outb"), ".2f"),
    ("", "range, out / outb, ps", "transistors (delay bench)", ("d_range_out", "d_range_outb"), ".1f"),
    ("", "trained code's delay above code 0 / below code 63, out, ps", "transistors (delay bench)", ("d_above_0", "d_below_63"), ".1f"),
    ("", "monotonic (1: every step adds delay)", "transistors (delay bench)", ("d_monotonic",), ".0f"),
    ("Slicers", "clock-to-q after 100 / 20 / 5 mV, ps", "transistors (regeneration run)", ("tcq_100", "tcq_20", "tcq_5"), ".1f"),
    ("", "regeneration time constant, ps", "transistors (regeneration run, fit)", ("regen_tau_ps",), ".2f"),
    ("", "smallest input resolved within half a UI, uV", "transistors (regeneration run, fit extrapolated)", ("regen_v_half_ui_uv",), ".3g"),
    ("", "sampling instant after the clock edge, ps", M, ("t_sample_ps",), ".1f"),
    ("", "trip point, mV", M, ("offset_mv",), ".2f"),
    ("", "kickback on outp - outn after a clock edge, largest for a decision 1 / 0, mV", M, ("kick_peak_one_mv", "kick_peak_zero_mv"), ".1f"),
    ("", "kickback at the sampling instant after that edge, for a 1 / 0, mV", M, ("kick_at_ts_one_mv", "kick_at_ts_zero_mv"), ".1f"),
    ("Preamp", "gain at the trained Vref, V/V", M, ("gain",), ".2f"),
    ("", "bandwidth (-3 dB), GHz", M, ("bw_ghz",), ".1f"),
    ("Read eye at the slicer input", "height at its best instant, mV", T, ("eye_height_mv",), ".1f"),
    ("", "width, UI", T, ("eye_width_ui",), ".3f"),
    ("", "height on the trained codes, mV", "model", ("model_eye_height_mv",), ".1f"),
    ("", "width on the trained codes, UI", "model", ("model_eye_width_ui",), ".3f"),
    ("", "even slicer (sclk): instant after the bit leaves the DRAM, ps; from the eye's centre, ps", T, ("even_instant_ps", "even_from_eye_centre_ps"), ".1f"),
    ("", "even slicer: timing margin left / right, UI", T, ("even_left_ui", "even_right_ui"), ".3f"),
    ("", "even slicer: voltage margin at its instant, mV", T, ("even_margin_mv",), ".1f"),
    ("", "odd slicer (sclk_b): instant after the bit leaves the DRAM, ps; from the eye's centre, ps", T, ("odd_instant_ps", "odd_from_eye_centre_ps"), ".1f"),
    ("", "odd slicer: timing margin left / right, UI", T, ("odd_left_ui", "odd_right_ui"), ".3f"),
    ("", "odd slicer: voltage margin at its instant, mV", T, ("odd_margin_mv",), ".1f"),
    ("", "even / odd slicer: voltage margin without the deciding slicer's own kick, mV", T, ("even_margin_nokick_mv", "odd_margin_nokick_mv"), ".1f"),
    ("", "model against transistors: height / width error (height_error_pct, width_error_pct), %", "model against transistors", ("height_error_pct", "width_error_pct"), ".2f"),
    ("Pad and Vref", "pad rise/fall skew (pad_skew_ps), ps", T, ("pad_skew_ps",), ".2f"),
    ("", "Vref peak to peak at the slicers' instants over the read (vref_pp_mv), mV", T, ("vref_pp_mv",), ".2f"),
    ("Write eye at the DRAM", "one-sided height: a bit's smallest distance from VrefDQ at the fixed phase, mV", MT, ("write_eye_height_mv",), ".1f"),
    ("", "width, UI", MT, ("write_eye_width_ui",), ".3f"),
    ("", "mask margin (mask 60 mV x 0.2 UI), mV", MT, ("write_mask_margin_mv",), ".1f"),
    ("", "mask margin, UI", MT, ("write_mask_margin_ui",), ".3f"),
    ("Termination", "settling after tx_en falls, ns", "transistors (term bench)", ("settle_ns",), ".3f"),
    ("", "termination, large-signal estimate, ohm", "transistors (term bench)", ("term_ohm_est",), ".1f"),
    ("", "crowbar peak at the turnarounds, write to read / read to write, uA", "transistors (term bench)", ("crowbar_wr_ua", "crowbar_rw_ua"), ".3g"),
    ("Energy and latency", "energy per bit, pJ/bit", T, ("energy_pj_per_bit",), ".3f"),
    ("", "pad-to-word latency, ns", "transistors and the RTL's cycles", ("latency_ns",), ".3f"),
    ("", "errors / bits compared (write and read)", T, ("errors", "bits"), "d"),
]


def benches_of(key: str) -> set[str]:
    """The points a figure needs (the delay bench's figures at the trained code need the lane's)."""
    if key in ("d_above_0", "d_below_63"):
        return {"delay", "lane"}
    return {"delay"} if key.startswith("d_") else {"term"} if key in TERM_KEYS else {"lane"}


def _cell(f: dict, keys, fmt: str) -> str:
    if not all(f["_" + b] for k in keys for b in benches_of(k)):
        return "no point"
    if any(f.get(k) is None for k in keys):
        return "not in this run"
    return " / ".join(format(f[k], fmt) for k in keys)


def _change(a: dict, b: dict, keys, fmt: str) -> str:
    if any(x.get(k) is None for x in (a, b) for k in keys):
        return "-"
    if fmt == "d":
        return " / ".join(f"{b[k] - a[k]:+d}" for k in keys)
    return " / ".join(format(b[k] - a[k], "+" + fmt) for k in keys)


def find(runs: list[Path], bench: str, points) -> Path | None:
    for run in runs:
        for point in points:
            p = run / "spec" / bench / point
            if p.is_dir():
                return p
    return None


def gather(runs: list[Path]) -> tuple[dict, dict]:
    """{(corner, load): figures, with "_lane", "_delay", "_term" true where that point was read},
    {(bench, corner, load): the folder read or None}."""
    figs, where = {}, {}
    for corner in CORNERS:
        for load, suffixes in LOADS:
            points = [corner + x for x in suffixes]
            folders = {b: find(runs, b, points) for b in ("lane", "delay", "term")}
            where.update({(b, corner, load): p for b, p in folders.items()})
            f = {"_" + b: p is not None for b, p in folders.items()}
            if folders["lane"] is not None:
                f.update(lane_point(folders["lane"]))
            if folders["delay"] is not None:
                f.update(delay_point(folders["delay"], f.get("code")))
            if folders["term"] is not None:
                f.update(term_point(folders["term"]))
            figs[(corner, load)] = f
    return figs, where


def render(figs: dict, where: dict, command: str, commit: str, plots: list[str],
           plot_corner: str) -> str:
    today = datetime.date.today().isoformat()
    L = ["# Wire loads: every margin at nominal and at doubled wire load", "",
         f"Generated by `{command}` at commit {commit}, {today}. Do not edit by hand.", "",
         "Nothing analog of the slice is drawn on this kit; every wire load doubled (cwire 0.15 fF "
         "to 0.30 fF on every local net) stands in for layout. Each corner's table sets the "
         "point at nominal load (1x) beside the point at doubled load (2x) and the change (2x "
         "less 1x); a column says where each figure comes from: the transistors (the lane "
         "transient, the delay, term and regeneration runs) or the model (the lane model's "
         "parameters from the point's own bring-up block runs, and training on it). The read "
         "margins are taken at the instants at which each slicer really samples: its clock's "
         "rising edge in the lane transient plus the slicer block run's sampling delay, each bit "
         "on the slicer that the trained word alignment gives it, against the block run's trip "
         "point (timing: how far every instant could move before a bit crosses it; voltage: the "
         "least |outp - outn| over the bits at their instants). A lane point compares 254 bits; "
         "an error count over them proves no low error rate, and neither the model nor the "
         "transient carries random noise or jitter.", "",
         "The trip point is the fit of the bring-up's slicer run and moves by some mV between "
         "points (the design failures page, rx_slicer).", "",
         "| bench | corner | 1x point read | 2x point read |", "|---|---|---|---|"]
    for bench in ("lane", "delay", "term"):
        for corner in CORNERS:
            cells = [f"`{shown(where[(bench, corner, load)])}`" if where[(bench, corner, load)] else
                     "none in these runs" for load, _ in LOADS]
            L.append(f"| {bench} | {corner} | " + " | ".join(cells) + " |")
    for corner in CORNERS:
        a, b = figs[(corner, "1x")], figs[(corner, "2x")]
        L += ["", f"## {corner}", ""]
        if not any(x["_" + k] for x in (a, b) for k in ("lane", "delay", "term")):
            L.append(f"No point at {corner} in these runs.")
            continue
        L += ["| group | figure | from | 1x | 2x | change |", "|---|---|---|---|---|---|"]
        for group, label, src, keys, fmt in ROWS:
            L.append(f"| {group} | {label} | {src} | {_cell(a, keys, fmt)} | {_cell(b, keys, fmt)} "
                     f"| {_change(a, b, keys, fmt)} |")
    L += ["", "'no point': no run read holds the point of that bench; 'not in this run': the "
          "point's lane.json was written by a lane bench that did not measure that figure yet; "
          "'-': no change without both."]
    L += ["", f"## Read eye at the slicer input, {plot_corner}", ""]
    L += [f"![{Path(p).stem}](plots/{Path(p).name})" for p in plots] or [
        f"No lane point at {plot_corner} in these runs, so no plot."]
    if plots:
        L += ["", "Each plot folds the read burst's 127 bits about the eye's best instant; the "
              "vertical lines are the median instants at which the even and odd slicers sample."]
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", type=Path, help="run folders holding spec/, first wins")
    ap.add_argument("--commit", help="the commit the runs were made at (default: HEAD)")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "wire-loads.md")
    ap.add_argument("--plot-corner", default="ss")
    a = ap.parse_args(argv)
    for r in a.runs:
        if not (r / "spec").is_dir():
            print(f"wire_loads: {r} holds no spec/ folder", file=sys.stderr)
            return 2
    commit = a.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                        capture_output=True, text=True).stdout.strip() or "unknown"
    try:
        figs, where = gather(a.runs)
        plots = []
        from report import plots as pl
        for load, _ in LOADS:
            p = where[("lane", a.plot_corner, load)]
            if p is not None:
                out = a.out.parent / "plots" / f"wire_read_eye_{a.plot_corner}_{load}.png"
                pl.read_eye_png(p, out, f"{a.plot_corner}, wire load {load}")
                plots.append(str(out))
    except (WireLoadError, ngspice.SimulationError, ValueError, OSError) as exc:
        print(f"wire_loads: {exc}", file=sys.stderr)
        return 1
    command = "python -m report.wire_loads " + " ".join(shown(r) for r in a.runs)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(render(figs, where, command, commit, plots, a.plot_corner))
    print(f"wrote {a.out}" + "".join(f", {p}" for p in plots))
    return 0


if __name__ == "__main__":
    sys.exit(main())
