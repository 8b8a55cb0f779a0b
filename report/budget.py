"""The datasheet's voltage and timing budget and the worst-case plots, from a sign-off run.

Generator: `python -m report.budget RUN_FOLDER COMMIT [--model CORNER=FOLDER@COMMIT ...]
[--plots CORNER]`, where RUN_FOLDER is the folder that `signoff run
signoff/dataslice.toml` leaves (build/signoff/dataslice) and COMMIT the commit it ran. It reads:

- spec/values.csv: the offset bench's slicer_offset and the delay bench's delay_step at each corner;
- spec/lane/CORNER/lane.json: the read slicers' trained instants against the read eye's centre
  (transistors), for the DQ-to-strobe skew that training leaves;
- spec/model/CORNER/model.json: the model's worst-case terms (bench.worst_case), and beside it
  bathtub.json and bringup.json for the plots. `--model CORNER=FOLDER@COMMIT` takes that corner's
  model files from FOLDER instead (a model bench run, `signoff sim signoff/dataslice.toml model
  --corner CORNER`, of the commit COMMIT), and the output says so.

It writes the part of docs/datasheet.head.md between `<!-- budget:begin -->` and
`<!-- budget:end -->` (so report.datasheet carries it into docs/datasheet.md), and, from the corner
--plots (default tt), docs/plots/bathtub.png and docs/plots/training_trace.png. A missing or garbled
input stops it with a message and writes nothing; a corner whose model.json holds no worst case (a
run from before it) shows '-' in its column, said under the table.

Voltage budget, at the slicer input (outp - outn), the margin of the worse side about the slicer's
threshold at the trained Vref, in mV: the eye with no ISI (the settled read levels through the
preamp's static transfer), less ISI (PDA over every pattern, without crosstalk or kickback), less
the crosstalk at its worst and the slicers' kickback at its worst (PDA), which leaves the PDA eye
height; less the slicer's offset after Vref training (the offset bench's worst seed), half a Vref
step (the DAC's step at the trained code times the preamp's gain there), and the noise at 1e-12
(Q = 7.03 times its rms). Timing budget, in UI, the margin of the worse side of the trained
sampling instant: half a UI, less half of each closing of the PDA eye's width (ISI, crosstalk,
kickback; each closing taken as shared by both sides), which leaves half the PDA eye width; less
half a delay step (the delay bench's largest step), the skew that training leaves (the lane's
trained instant's distance from the read eye's centre, the worse slicer), and the jitter at 1e-12
(Q times its rms). A line below each table sets the statistical eye beside it (the margins at the
trained instants, a model estimate on the PRBS7 bits with the same noise and jitter).
"""
from __future__ import annotations

import argparse
import csv
import datetime
import json
import sys
from pathlib import Path

from report.paths import shown

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- budget:begin -->", "<!-- budget:end -->"
CORNERS = ("tt", "ss", "ff")
UI_PS = 125.0


class BudgetError(RuntimeError):
    """An input of the generator is missing or garbled."""


def _json(path: Path) -> dict:
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise BudgetError(f"{path} is garbled: {e}") from None


def _values(run: Path) -> dict:
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise BudgetError(f"{path} is missing: run `signoff run signoff/dataslice.toml` first")
    out = {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise BudgetError(f"{path} is not the table of figures that signoff writes")
    for r in rows:
        try:
            out[(r["row"], r["where"])] = float(r["value"])
        except ValueError:
            raise BudgetError(f"{path}: a value that is not a number: {r}") from None
    return out


def _need(d: dict, key: tuple, what: str) -> float:
    if key not in d:
        raise BudgetError(f"the run holds no {what} ({key[0]} at {key[1]})")
    return d[key]


def gather(run: Path, models: dict[str, Path]) -> dict:
    """Every term of both budgets for each corner, with the folders they came from."""
    vals = _values(run)
    out = {}
    for c in CORNERS:
        mdir = models.get(c, run / "spec" / "model" / c)
        model = _json(mdir / "model.json")
        lane = _json(run / "spec" / "lane" / c / "lane.json")
        try:
            skew = max(abs(s["from_eye_centre_ps"]) for s in lane["read_slicers"].values())
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"lane.json of {c} holds no read slicers' instants") from None
        t = {"offset_mv": _need(vals, ("slicer_offset", c), "slicer offset"),
             "delay_step_ps": _need(vals, ("delay_step", c), "delay step"),
             "skew_ps": skew, "model_dir": mdir, "wc": model.get("worst_case")}
        out[c] = t
    return out


def _v_rows(t: dict) -> list[float] | None:
    wc = t["wc"]
    if wc is None:
        return None
    p, b, n = wc["pda"], wc["budget_terms"], wc["noise"]
    q = wc["stateye"]["q"]
    ideal = b["ideal_mv"]
    isi = ideal - p["read_noxtalk_nokick"]["height_mv"]
    xt = p["read_noxtalk_nokick"]["height_mv"] - p["read_nokick"]["height_mv"]
    kick = p["read_nokick"]["height_mv"] - p["read"]["height_mv"]
    half_step = 0.5 * b["vref_step_mv"] * b["preamp_gain_at_vref"]
    noise = q * n["noise_mv_rms"]
    pda_h = p["read"]["height_mv"]
    left = pda_h - t["offset_mv"] - half_step - noise
    return [ideal, -isi, -xt, -kick, pda_h, -t["offset_mv"], -half_step, -noise, left]


def _t_rows(t: dict) -> list[float] | None:
    wc = t["wc"]
    if wc is None:
        return None
    p, n = wc["pda"], wc["noise"]
    q = wc["stateye"]["q"]
    w0 = p["read_noxtalk_nokick"]["width_ui"]
    isi = 0.5 * (1.0 - w0)
    xt = 0.5 * (w0 - p["read_nokick"]["width_ui"])
    kick = 0.5 * (p["read_nokick"]["width_ui"] - p["read"]["width_ui"])
    half_w = 0.5 * p["read"]["width_ui"]
    step = 0.5 * t["delay_step_ps"] / UI_PS
    skew = t["skew_ps"] / UI_PS
    jit = q * n["jitter_ps_rms"] / UI_PS
    left = half_w - step - skew - jit
    return [0.5, -isi, -xt, -kick, half_w, -step, -skew, -jit, left]


V_TERMS = [
    ("eye with no ISI: the settled read levels through the preamp at the trained Vref", "model"),
    ("less ISI, every pattern (PDA, no crosstalk, no kickback)", "model"),
    ("less the neighbours' crosstalk at its worst (PDA)", "model"),
    ("less the slicers' kickback at its worst (PDA)", "model"),
    ("= PDA eye height, over every delay (the row pda_height is the margin at the trained "
     "instants)", "model"),
    ("less the slicer's offset after Vref training, worst of the mismatch seeds "
     "(slicer_offset)", "offset bench, schematic with mismatch"),
    ("less half a Vref step: the DAC's step at the trained code x the preamp's gain / 2",
     "model (Vref and preamp block runs)"),
    ("less noise at 1e-12: Q = 7.03 x noise rms (noise_assumed)",
     "schematic (.noise, slicer window)"),
    ("= margin left", ""),
]
T_TERMS = [
    ("half a UI", ""),
    ("less half the ISI closing: (1 - PDA width, no crosstalk or kickback) / 2", "model"),
    ("less half the crosstalk's closing (PDA)", "model"),
    ("less half the kickback's closing (PDA)", "model"),
    ("= half the PDA eye width (pda_width / 2)", "model"),
    ("less half a delay step (delay_step / 2)", "delay bench, schematic"),
    ("less the DQ-to-strobe skew left after training: the trained instant from the read "
     "eye's centre, worse slicer", "lane, schematic"),
    ("less jitter at 1e-12: Q x jitter rms (jitter_assumed; the DRAM's part assumed)",
     "schematic (.noise, slews) and an assumption"),
    ("= margin left on the worse side", ""),
]


def _table(terms, cols: dict, fmt: str, unit: str) -> str:
    out = [f"| term ({unit}) | " + " | ".join(CORNERS) + " | from |",
           "|---|" + "---|" * len(CORNERS) + "---|"]
    for k, (name, src) in enumerate(terms):
        cells = []
        for c in CORNERS:
            v = cols[c]
            f = ("+" + fmt) if name.startswith("less") else fmt
            cells.append("-" if v is None else format(v[k], f))
        bold = name.startswith("=")
        nm = f"**{name}**" if bold else name
        out.append(f"| {nm} | " + " | ".join(cells) + f" | {src} |")
    return "\n".join(out)


def section(terms: dict, run: Path, commit: str, models: dict) -> str:
    """The generated section; models: {corner: (folder, commit)} of the model runs used."""
    vc = {c: _v_rows(terms[c]) for c in CORNERS}
    tc = {c: _t_rows(terms[c]) for c in CORNERS}
    missing = [c for c in CORNERS if terms[c]["wc"] is None]
    today = datetime.date.today().isoformat()
    src = (f"the sign-off run `signoff run signoff/dataslice.toml` of commit {commit} "
           f"({shown(run)}: the offset, delay and lane figures")
    if models:
        src += "; the model's figures of " + ", ".join(
            f"{c} from `signoff sim signoff/dataslice.toml model --corner {c} -j 1` at commit "
            f"{models[c][1]} ({shown(models[c][0])})" for c in CORNERS if c in models)
        rest = [c for c in CORNERS if c not in models]
        if rest:
            src += "; those of " + ", ".join(rest) + " from the sign-off run"
    else:
        src += " and the model's"
    src += ")"
    lines = [BEGIN,
             f"Generated by `python -m report.budget` on {today} from {src}. Do not edit by hand.",
             "", "Voltage, at the slicer input (outp - outn), the worse side's margin about the "
             "slicer's threshold:", "", _table(V_TERMS, vc, ".1f", "mV"), "",
             "Timing, the worse side's margin about the trained sampling instant (the instant "
             "the slicers really sample):", "", _table(T_TERMS, tc, ".3f", "UI"), ""]
    se = []
    for c in CORNERS:
        wc = terms[c]["wc"]
        if wc is None:
            continue
        s, n = wc["stateye"], wc["noise"]
        inst = s["instants"]
        worst = min(min(v["left_ui"], v["right_ui"]) for v in inst.values())
        opening = s.get("bathtub_opening_ui")
        if opening is None:
            raise BudgetError(f"{c}: the worst case's statistical eye states no bathtub_opening_ui")
        se.append(f"{c}: {opening:.3f} UI open at 1e-12, the worse side at the "
                  f"trained instants {worst:.3f} UI, with {n['noise_mv_rms']:.2f} mV and "
                  f"{n['jitter_ps_rms']:.2f} ps rms")
    if se:
        lines += ["The statistical eye on the PRBS7 model eye (a model estimate over its 127 bits "
                  "with the noise and jitter above, not a count): " + "; ".join(se) + ". The "
                  "budget's PDA terms are a worst case over every pattern, the statistical eye "
                  "takes the PRBS7 bits only, so the budget's margins lie below its."]
    if missing:
        lines += ["", "'-': the model point of " + ", ".join(missing) + " in this run holds no "
                  "worst-case figures (a run from before they were built)."]
    lines += ["", "No spread of the DQ-to-strobe skew (length matching, the two drivers' "
              "mismatch) is in the bench's channel and DRAM, so none is in the timing budget; "
              "the half Vref step overlaps the offset bench's figure, which already holds the "
              "DAC's step after its training, so the voltage budget counts it twice. No "
              "compliance with a standard is claimed.", "",
              "![bathtub](plots/bathtub.png) ![training trace](plots/training_trace.png)", END]
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# plots

def bathtub_png(model_dir: Path, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    b = _json(model_dir / "bathtub.json")
    try:
        d = np.asarray(b["delays_ps"], dtype=float)
        ber = np.asarray(b["ber"], dtype=float)
        inst = b["instants_ps"]
    except (KeyError, TypeError, ValueError):
        raise BudgetError(f"{model_dir / 'bathtub.json'} is garbled") from None
    if d.shape != ber.shape or d.size < 10:
        raise BudgetError(f"{model_dir / 'bathtub.json'}: delays and rates differ in length")
    fig, ax = plt.subplots(figsize=(4.0, 3.0), dpi=90)
    ax.semilogy(d, np.maximum(ber, 1e-40), color="tab:blue", lw=1.0)
    ax.axhline(b["target"], color="tab:red", lw=0.8, ls="--", label="1e-12")
    for (name, x), colour in zip(sorted(inst.items()), ("tab:green", "tab:orange")):
        ax.axvline(x, color=colour, lw=0.9, label=f"{name} slicer's instant")
    ax.set_ylim(1e-40, 1.0)
    ax.set_xlabel("instant after the bit leaves the DRAM (ps)", fontsize=8)
    ax.set_ylabel("bit error rate (estimate)")
    ax.set_title(f"bathtub, model, {b['corner']}: {b['sigma_v_mv']:.2f} mV, "
                 f"{b['sigma_t_ps']:.2f} ps rms", fontsize=8)
    ax.legend(fontsize=6, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def training_png(model_dir: Path, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bu = _json(model_dir / "bringup.json")
    try:
        tr = bu["trained"]
        trace = [t for t in tr["trace"]]
        vref, delay = int(tr["vref"]), int(tr["delay"])
    except (KeyError, TypeError, ValueError):
        raise BudgetError(f"{model_dir / 'bringup.json'} holds no training trace") from None
    if not trace or any(len(t) < 4 for t in trace):
        raise BudgetError(f"{model_dir / 'bringup.json'}: the trace is empty or garbled")
    cen = [(i, t) for i, t in enumerate(trace) if t[0] == "read centring"]
    if not cen:
        raise BudgetError(f"{model_dir / 'bringup.json'}: no read-centring burst in the trace")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=90)
    ok = [t for _, t in cen if t[3] == 0]
    bad = [t for _, t in cen if t[3] != 0]
    a1.scatter([t[2] for t in bad], [t[1] for t in bad], s=6, color="tab:red", label="errors")
    a1.scatter([t[2] for t in ok], [t[1] for t in ok], s=6, color="tab:green", label="0 errors")
    a1.plot(delay, vref, marker="*", ms=10, color="k", ls="none", label="trained")
    a1.set_xlabel("strobe delay code")
    a1.set_ylabel("Vref code")
    a1.set_xlim(-1, 64)
    a1.set_ylim(-1, 64)
    a1.legend(fontsize=6, loc="upper right")
    a1.set_title("read centring: every burst's codes", fontsize=8)
    idx = list(range(len(trace)))
    a2.plot(idx, [t[1] for t in trace], lw=0.8, label="Vref code")
    a2.plot(idx, [t[2] for t in trace], lw=0.8, label="delay code")
    steps = []
    for i, t in enumerate(trace):
        if not steps or steps[-1][0] != t[0]:
            steps.append([t[0], i, i])
        steps[-1][2] = i
    for k, (name, i0, i1) in enumerate(steps):
        a2.axvspan(i0 - 0.5, i1 + 0.5, color="0.88" if k % 2 else "0.96", lw=0)
        if i1 - i0 + 1 >= 0.1 * len(trace):          # the one-burst steps go unlabelled
            a2.text(0.5 * (i0 + i1), 66, name.replace("read ", ""), fontsize=6, ha="center")
    a2.set_ylim(-1, 70)
    a2.set_xlabel("burst")
    a2.set_ylabel("code")
    a2.legend(fontsize=6, loc="center right")
    a2.set_title(f"the logic's codes, {len(trace)} bursts", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write(run: Path, commit: str, models: dict, plots: str) -> None:
    """models: {corner: (folder, commit)}."""
    terms = gather(run, {c: Path(f) for c, (f, _) in models.items()})
    head = ROOT / "docs" / "datasheet.head.md"
    text = head.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise BudgetError(f"{head} needs one {BEGIN} and one {END}")
    body = section(terms, run, commit, models)
    mdir = terms[plots]["model_dir"]
    if terms[plots]["wc"] is None:
        raise BudgetError(f"the model point of {plots} holds no worst case to plot")
    out = ROOT / "docs" / "plots"
    tmp_b, tmp_t = out / ".bathtub.png", out / ".training_trace.png"
    try:
        bathtub_png(mdir, tmp_b)
        training_png(mdir, tmp_t)
        tmp_b.replace(out / "bathtub.png")
        tmp_t.replace(out / "training_trace.png")
    finally:
        for f in (tmp_b, tmp_t):
            f.unlink(missing_ok=True)
    head.write_text(text[:text.index(BEGIN)] + body + text[text.index(END) + len(END):])


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m report.budget", description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("commit")
    ap.add_argument("--model", action="append", default=[], metavar="CORNER=FOLDER@COMMIT")
    ap.add_argument("--plots", default="tt", choices=CORNERS)
    a = ap.parse_args(argv)
    models = {}
    for m in a.model:
        c, sep, rest = m.partition("=")
        folder, at, com = rest.rpartition("@")
        if not sep or c not in CORNERS or not at or not folder or not com:
            print(f"budget: --model {m!r} is not CORNER=FOLDER@COMMIT with a corner of "
                  f"{CORNERS}", file=sys.stderr)
            return 2
        models[c] = (folder, com)
    try:
        write(a.run, a.commit, models, a.plots)
    except BudgetError as e:
        print(f"budget: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
