"""The self-test map's five transistor points: docs/selftest-map.md and docs/plots/selftest_map.png.

Usage: python -m report.selftest_map RUN [RUN ...] --commit SHA [--out PAGE] [--plot PNG]
Each RUN is the --out folder of one lane point of `make selftest-map`, `signoff sim
signoff/dataslice.toml lane --corner tt --at cwire=0.15e-15 -j 1 -D map_point=NAME --out RUN` (tt
at its own wire load, one point): its spec/lane/tt_cwire_1.5e-16/map_point.json (written by
bench.lane through bench.selftest_map.MapPoint) and command.log.cmd (signoff's command line of
the bench); for each point whose transistor run ended, also lane.dat (the lane's waveforms) and
model_params.json (the bring-up's model): the read bits that err, on the transistors (the demux's
words at the trained alignment, bench.lane.demux_stream, recounted against map_point.json's
count) and on the model (at the point and at the first erring code beyond an edge point along its
line). The five points (centre,
vref_low, vref_high, delay_low, delay_high) must each come once, from bring-ups that found the
same model map, trained point and points. Every point is listed, a failed transistor run or a
count that differs from the model's among them. A missing or garbled run folder, file or field is
an error, and then nothing is written (page and plot are written to temporary files first and
moved into place only when both are made).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from bench.selftest_map import N_CODES, POINT_WHAT, POINTS
from report.paths import shown

POINT_DIR = Path("spec/lane/tt_cwire_1.5e-16")      # tt, cwire 0.15 fF: tt's own wire load
POINT_FILE = POINT_DIR / "map_point.json"
CMD_FILE = POINT_DIR / "command.log.cmd"
REQUIRED = {"name": str, "vref": int, "delay": int, "trained_vref": int, "trained_delay": int,
            "align_bits": int, "points": dict, "vref_run": list, "delay_run": list,
            "at_range_end": bool, "model_read_errors": int, "model_map_errors": int,
            "model_map": list, "read_bits": int, "status": str, "reason": str, "date": str}
DONE_FIELDS = {"transistor_read_errors": int, "transistor_write_errors": int,
               "eye_height_mv": (int, float), "eye_width_ui": (int, float),
               "model_eye_height_mv": (int, float), "model_eye_width_ui": (int, float),
               "cpu_s_point": (int, float)}


class ReportError(RuntimeError):
    """A run folder, file or field is missing or garbled."""


def _typed(d: dict, key: str, typ, where: str):
    if key not in d:
        raise ReportError(f"{where}: no {key!r}")
    v = d[key]
    types = typ if isinstance(typ, tuple) else (typ,)
    if not isinstance(v, types) or (isinstance(v, bool) and bool not in types):
        raise ReportError(f"{where}: {key!r} is {v!r}, not {' or '.join(t.__name__ for t in types)}")
    return v


def load_point(run: Path) -> dict:
    """map_point.json of one run folder, checked field by field, with the bench's command."""
    run = Path(run)
    if not run.is_dir():
        raise ReportError(f"run folder {run} does not exist")
    f = run / POINT_FILE
    if not f.is_file():
        raise ReportError(f"{run}: no {POINT_FILE} (the lane bench did not reach its map point)")
    try:
        d = json.loads(f.read_text())
    except json.JSONDecodeError as exc:
        raise ReportError(f"{f} is garbled: {exc}") from exc
    if not isinstance(d, dict):
        raise ReportError(f"{f} holds no record")
    for k, t in REQUIRED.items():
        _typed(d, k, t, str(f))
    if d["name"] not in POINTS:
        raise ReportError(f"{f}: point {d['name']!r} is not one of {', '.join(POINTS)}")
    if d["status"] not in ("running", "done", "failed"):
        raise ReportError(f"{f}: status {d['status']!r}")
    if d["status"] == "done":
        for k, t in DONE_FIELDS.items():
            _typed(d, k, t, str(f))
    m = np.asarray(d["model_map"])
    if m.shape != (N_CODES, N_CODES) or m.dtype.kind not in "iu" or np.any(m < 0):
        raise ReportError(f"{f}: the model's map is not {N_CODES} x {N_CODES} error counts")
    for k in POINTS:
        p = d["points"].get(k)
        if not (isinstance(p, list) and len(p) == 2 and all(isinstance(x, int) and
                                                           0 <= x < N_CODES for x in p)):
            raise ReportError(f"{f}: point {k!r} is {p!r}, not two codes")
    if d["points"][d["name"]] != [d["vref"], d["delay"]]:
        raise ReportError(f"{f}: the run's codes {d['vref']}, {d['delay']} are not its point's")
    c = run / CMD_FILE
    if not c.is_file():
        raise ReportError(f"{run}: no {CMD_FILE}")
    cmd = c.read_text().strip()
    mp = re.search(r"--map-point\s+(\w+)", cmd)
    if not mp:
        raise ReportError(f"{c}: the bench's command has no --map-point")
    if mp.group(1) != d["name"]:
        raise ReportError(f"{c}: the command ran --map-point {mp.group(1)}, its map_point.json "
                          f"is {d['name']!r}")
    d["run"] = str(run)
    d["bench_command"] = cmd
    return d


def load_runs(runs: list[Path]) -> dict[str, dict]:
    """The five points by name, from bring-ups that agree (same map, trained point, points)."""
    got: dict[str, dict] = {}
    for r in runs:
        d = load_point(r)
        if d["name"] in got:
            raise ReportError(f"point {d['name']} comes twice: {got[d['name']]['run']} and {r}")
        got[d["name"]] = d
    missing = [k for k in POINTS if k not in got]
    if missing:
        raise ReportError(f"no run of the point(s) {', '.join(missing)}")
    ref = got["centre"]
    for k, d in got.items():
        for key in ("model_map", "points", "trained_vref", "trained_delay", "align_bits",
                    "vref_run", "delay_run"):
            if d[key] != ref[key]:
                raise ReportError(f"the bring-ups of {k} ({d['run']}) and centre ({ref['run']}) "
                                  f"differ in {key}: the points were not picked from one map")
    for d in got.values():
        if d["status"] == "done":
            d["error_bits"] = error_bits(d)
    return got


def _model(point_dir: Path):
    from model.lane_model import LaneModel
    from model.params import LaneParams
    f = point_dir / "model_params.json"
    if not f.is_file():
        raise ReportError(f"{point_dir}: no model_params.json")
    try:
        return LaneModel(LaneParams.from_json(json.loads(f.read_text())))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise ReportError(f"{f} does not load: {exc}") from exc


def _bad_bits(stream, first: int, sent: list) -> list:
    got = [int(b) for b in stream[first:first + len(sent)]]
    if len(got) != len(sent):
        raise ReportError(f"the stream of {len(stream)} bits holds no {len(sent)} read bits from "
                          f"{first}")
    return [i for i in range(len(sent)) if got[i] != sent[i]]


def error_bits(d: dict) -> dict:
    """The erring read bits (positions in the 127 sent bits) of a point whose transistor run
    ended: 'transistors', 'model', and 'beyond': (code pair, bits) of the model at the first
    erring code beyond an edge point along its line (None for the centre or a range end)."""
    from bench import lane
    from meas import ngspice
    from model import prbs
    point_dir = Path(d["run"]) / POINT_DIR
    sent = prbs.prbs7(lane.N_PRBS, lane.SEED_READ)
    model = _model(point_dir)
    try:
        wf = ngspice.read_wrdata(point_dir / "lane.dat", t_end=lane.T_STOP, step=lane.STEP)
        _, stream = lane.demux_stream(wf, model.p.vdd)
    except ngspice.SimulationError as exc:
        raise ReportError(f"{point_dir}: the lane's waveforms: {exc}") from exc
    t_bits = _bad_bits(stream, d["align_bits"], sent)
    if len(t_bits) != d["transistor_read_errors"]:
        raise ReportError(f"{point_dir}: lane.dat gives {len(t_bits)} read errors, map_point.json "
                          f"{d['transistor_read_errors']}")
    m_bits = _bad_bits(model.read_stream(d["vref"], d["delay"], sent), d["align_bits"], sent)
    if len(m_bits) != d["model_read_errors"]:
        raise ReportError(f"{point_dir}: the model gives {len(m_bits)} read errors, "
                          f"map_point.json {d['model_read_errors']}")
    beyond = None
    step = {"vref_low": (-1, 0), "vref_high": (1, 0), "delay_low": (0, -1),
            "delay_high": (0, 1)}.get(d["name"])
    if step and not d["at_range_end"]:
        v, dl = d["vref"] + step[0], d["delay"] + step[1]
        if 0 <= v < N_CODES and 0 <= dl < N_CODES:
            beyond = ((v, dl), _bad_bits(model.read_stream(v, dl, sent), d["align_bits"], sent))
    return {"transistors": t_bits, "model": m_bits, "beyond": beyond}


def _bits(b: list) -> str:
    return ", ".join(str(i) for i in b) if b else "none"


def _bench_part(cmd: str) -> str:
    """The bench's own command inside signoff's `cd ... && bash ... -c '...'` line."""
    m = re.search(r"-c '(.*)'\s*$", cmd)
    return m.group(1) if m else cmd


def agreement(d: dict) -> str:
    if d["status"] == "failed":
        return "no result: the transistor run failed"
    if d["status"] == "running":
        return "no result: the run ended before the transistor run's result"
    t, m = d["transistor_read_errors"], d["model_read_errors"]
    return "agree" if t == m else f"differ ({t - m:+d})"


def _shown_arg(arg: str) -> str:
    """A command-line word as the page prints it: a path (a word with a '/') by report.paths.shown."""
    return shown(arg) if "/" in arg else arg


def page(pts: dict[str, dict], commit: str, out_png: str, argv: list[str]) -> str:
    c = pts["centre"]
    emap = np.asarray(c["model_map"])
    tv, td = c["trained_vref"], c["trained_delay"]
    dates = sorted({d["date"] for d in pts.values() if d["date"]})
    n_agree = sum(1 for d in pts.values() if agreement(d) == "agree")
    n_done = sum(1 for d in pts.values() if d["status"] == "done")
    cmds = sorted({_bench_part(d["bench_command"]).replace(f"--map-point {k}", "--map-point NAME")
                   for k, d in pts.items()})
    L = [
        "# Self-test map at five transistor points (tt)",
        "",
        f"Generated by `python -m report.selftest_map {' '.join(_shown_arg(x) for x in argv)}` (`make selftest-map`) from "
        f"the five lane runs below, made at commit {commit}; do not edit by hand.",
        "",
        "Each point is one run of the lane bench at the typical corner and its own wire load, "
        "`signoff sim signoff/dataslice.toml lane --corner tt --at cwire=0.15e-15 -j 1 -D "
        "map_point=NAME --out RUN`: its own "
        "bring-up on the model (ZQ, block runs, the logic's training in Icarus), the model's error "
        "map of that bring-up over every (Vref, delay) code pair (`model.read_error_map`: read "
        "errors over the 127 read bits of the PRBS7 burst), five points picked from it "
        "(`bench.selftest_map.pick_points`), then the whole slice as transistors through pads, "
        "channel and DRAM model at the point's Vref and delay codes, with the trained ZQ codes and "
        "the trained word alignment. The transistors' read errors are counted over the 127 read "
        "bits at that alignment (no search), and the model's over the same bits at the same "
        "alignment. The bench's command, as signoff ran it (each run's command.log.cmd): "
        + "; ".join(f"`{c}`" for c in cmds) + ".",
        "",
        f"Runs: {', '.join(shown(d['run']) for d in pts.values())}; ended {', '.join(dates) or 'unknown'}.",
        "",
        "| point | how it was picked | Vref code | delay code | transistors: read errors (of 127 "
        "bits) | model: read errors, same bits | model's map there | agreement | erring bits, "
        "transistors; model | read eye at the slicer input, transistors / model | CPU min | run "
        "folder |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for k in POINTS:
        d = pts[k]
        what = POINT_WHAT[k] + ("; the code range ends there" if d["at_range_end"] else "")
        if d["status"] == "done":
            t = str(d["transistor_read_errors"])
            eyes = (f"{d['eye_height_mv']:.1f} mV x {d['eye_width_ui']:.3f} UI / "
                    f"{d['model_eye_height_mv']:.1f} mV x {d['model_eye_width_ui']:.3f} UI")
            cpu = f"{d['cpu_s_point'] / 60:.1f}"
            eb = d["error_bits"]
            bits = f"{_bits(eb['transistors'])}; {_bits(eb['model'])}"
        else:
            t = "FAILED: " + (d["reason"] or "the run ended before its result")
            eyes, cpu, bits = "none", "none", "none"
        L.append(f"| {k} | {what} | {d['vref']} | {d['delay']} | {t} | {d['model_read_errors']} "
                 f"| {d['model_map_errors']} | {agreement(d)} | {bits} | {eyes} | {cpu} | "
                 f"{shown(d['run'])} |")
    mv = min(tv - c["vref_run"][0] + 1, c["vref_run"][1] - tv + 1)
    md = min(td - c["delay_run"][0] + 1, c["delay_run"][1] - td + 1)
    L += [
        "",
        f"{n_done} of 5 transistor runs gave a result; at {n_agree} of 5 points the "
        "transistors' count equals the model's. Erring bits are positions in the 127 read bits "
        "(0 first). The write burst of each run (the trained ZQ codes at every point) had "
        + ", ".join(f"{k} {pts[k]['transistor_write_errors']}" for k in POINTS
                    if pts[k]["status"] == "done")
        + " errors of 127 bits on the transistors. CPU of the five points: "
        + f"{sum(d['cpu_s_point'] for d in pts.values() if d['status'] == 'done') / 60:.1f} "
        "minutes (each point's own bring-up and transient; `make selftest-map` runs two at a "
        "time).",
        "",
    ]
    for k in POINTS:
        d = pts[k]
        if d["status"] != "done" or d["error_bits"]["beyond"] is None:
            continue
        (v, dl), bb = d["error_bits"]["beyond"]
        L.append(f"- {k}: the model's first code pair beyond it along its line, Vref {v}, delay "
                 f"{dl}, errs at bit{'s' if len(bb) != 1 else ''} {_bits(bb)} (the model).")
    L += [
        "",
        f"The model's map at tt (this bring-up): the trained point is Vref {tv}, delay {td} "
        f"(word alignment {c['align_bits']} bits); the passing run through it is Vref "
        f"{c['vref_run'][0]}..{c['vref_run'][1]} along the trained delay and delay "
        f"{c['delay_run'][0]}..{c['delay_run'][1]} along the trained Vref, so its margins to the "
        f"nearest erring code (or one past the code range's end) are {mv} Vref and {md} delay "
        f"codes; {int(np.sum(emap == 0))} of {emap.size} code pairs have no error. Each edge "
        "point is the last passing code of that run; where the run reaches code 0 or 63 the "
        "point is the range's end and no erring edge lies beyond it.",
        "",
        f"![the model's error map at tt with the five points]({out_png})",
        "",
        "The plot: the model's read errors at every code pair (white: none; log scale), the "
        "edges of the passing regions in blue, the trained point (x) and the five points, green "
        "where the transistors read the 127 bits with no error and red where they did not or "
        "gave no result.",
        "",
        "127 read bits a point prove no low error rate: each count is a count over those bits, "
        "from the schematic (transistors) or the model, as its column says. The model's counts "
        "assume no random noise or jitter.",
        "",
    ]
    return "\n".join(L)


def plot(pts: dict[str, dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import LogNorm
    c = pts["centre"]
    emap = np.asarray(c["model_map"], dtype=float)
    fig, ax = plt.subplots(figsize=(4.4, 4.0), dpi=90)
    shown = np.where(emap > 0, emap, np.nan)
    im = ax.imshow(shown, origin="lower", cmap="Reds", norm=LogNorm(vmin=1, vmax=127),
                   interpolation="nearest", aspect="auto")
    cb = fig.colorbar(im, ax=ax, ticks=[1, 10, 100])
    cb.ax.set_yticklabels(["1", "10", "100"])
    cb.set_label("model's read errors (of 127)", fontsize=7)
    ax.contour(np.arange(N_CODES), np.arange(N_CODES), (emap == 0).astype(float), levels=[0.5],
               colors="tab:blue", linewidths=0.8)
    marks = {"centre": "o", "vref_low": "v", "vref_high": "^", "delay_low": "<",
             "delay_high": ">"}
    for k in POINTS:
        d = pts[k]
        ok = d["status"] == "done" and d["transistor_read_errors"] == 0
        ax.plot(d["delay"], d["vref"], marks[k], ms=6, mfc="tab:green" if ok else "tab:red",
                mec="black", mew=0.6, label=k)
    ax.plot(c["trained_delay"], c["trained_vref"], "x", color="black", ms=8, mew=1.2,
            label="trained")
    ax.set_xlabel("strobe delay code")
    ax.set_ylabel("Vref code")
    ax.set_title("model's read error map, tt; points: transistors\n(green 0 errors, red otherwise)",
                 fontsize=8)
    ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=3,
              framealpha=0.9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write(pts: dict[str, dict], commit: str, out: Path, png: Path, argv: list[str]) -> None:
    """Make both files in temporary files next to their targets, then move both into place."""
    out, png = Path(out), Path(png)
    for p in (out, png):
        if not p.parent.is_dir():
            raise ReportError(f"folder {p.parent} does not exist")
    rel = os.path.relpath(png, out.parent)
    text = page(pts, commit, rel, argv)
    fd1, t_png = tempfile.mkstemp(suffix=".png", dir=png.parent)
    fd2, t_md = tempfile.mkstemp(suffix=".md", dir=out.parent)
    os.close(fd1)
    os.close(fd2)
    try:
        plot(pts, Path(t_png))
        Path(t_md).write_text(text)
        for t in (t_png, t_md):
            os.chmod(t, 0o644)
        os.replace(t_png, png)
        os.replace(t_md, out)
    finally:
        for t in (t_png, t_md):
            if os.path.exists(t):
                os.unlink(t)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", type=Path, help="the five lane runs' --out folders")
    ap.add_argument("--commit", required=True, help="the commit the runs were made at")
    ap.add_argument("--out", type=Path, default=Path("docs/selftest-map.md"))
    ap.add_argument("--plot", type=Path, default=Path("docs/plots/selftest_map.png"))
    args = ap.parse_args(argv)
    try:
        pts = load_runs(args.runs)
        write(pts, args.commit, args.out, args.plot, argv)
    except ReportError as exc:
        print(f"selftest_map: {exc}; nothing written", file=sys.stderr)
        return 1
    print(f"wrote {args.out} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
