"""Eye plots of a lane run: the read eye at the slicer input and the write eye at the DRAM pad.

Usage: python -m report.plots RUN_DIR [OUT_DIR] [--suffix tt]
Reads RUN_DIR/lane.dat and RUN_DIR/lane.json (written by bench.lane) and writes
OUT_DIR/read_eye_SUFFIX.png and OUT_DIR/write_eye_SUFFIX.png (OUT_DIR defaults to docs/plots).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import timing as lane
from meas import ngspice  # noqa: E402


def _fold(t, v, t_first, delay, n_bits, ui, span_ui=2.0, step=lane.STEP):
    """Traces of v, one per bit, from 1 UI before to 1 UI after each bit's sampling instant."""
    n = int(round(span_ui * ui / step))
    x = (np.arange(n) - n // 2) * step
    traces = []
    for i in range(n_bits):
        tc = t_first + i * ui + delay
        traces.append(np.interp(tc + x, t, v))
    return x / ui, np.array(traces)


def eye_png(path: Path, x_ui, traces, title: str, ylabel: str, hline: float | None,
            marks: dict | None = None, xlabel: str = "time from the sampling instant (UI)"
            ) -> None:
    """marks: {name: x in UI} drawn as labelled vertical lines (the slicers' real instants)."""
    fig, ax = plt.subplots(figsize=(4.0, 3.0), dpi=90)
    for tr in traces:
        ax.plot(x_ui, tr, color="tab:blue", lw=0.5, alpha=0.35)
    if hline is not None:
        ax.axhline(hline, color="tab:red", lw=0.8, ls="--")
    ax.axvline(0.0, color="0.4", lw=0.6, ls=":")
    for (name, x), colour in zip((marks or {}).items(), ("tab:green", "tab:orange")):
        ax.axvline(x, color=colour, lw=0.9, label=f"{name} slicer's instant")
    if marks:
        ax.legend(fontsize=6, loc="lower right")
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def read_eye_png(run_dir: Path, path: Path, label: str) -> Path:
    """The read eye at the slicer input of one lane point, folded about its best instant, with
    the median instants at which the even and odd slicers really sample (lane.json's
    read_slicers, when the point has them) as vertical lines."""
    run_dir, path = Path(run_dir), Path(path)
    res_file = run_dir / "lane.json"
    if not res_file.is_file():
        raise ngspice.SimulationError(f"{res_file} is missing: run the lane bench first")
    res = json.loads(res_file.read_text())
    wf = ngspice.read_wrdata(run_dir / "lane.dat", t_end=lane.T_STOP, step=lane.STEP)
    vdiff = wf["v(xdut.outp)"] - wf["v(xdut.outn)"]
    best = res["read_sample_delay_ps"] * 1e-12
    x, tr = _fold(wf.t, vdiff, lane.T_R_PRBS, best, lane.N_PRBS, lane.UI)
    marks = {name: (m["instant_ps"] * 1e-12 - best) / lane.UI
             for name, m in (res.get("read_slicers") or {}).items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    eye_png(path, x, tr * 1e3, f"read eye, {label}: {res['eye_height_mv']:.0f} mV, "
            f"{res['eye_width_ui']:.2f} UI", "outp - outn at the slicers (mV)", 0.0,
            marks, "time from the eye's best instant (UI)")
    return path


def plot_run(run_dir: Path, out_dir: Path, suffix: str = "tt") -> list[Path]:
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    res_file = run_dir / "lane.json"
    if not res_file.is_file():
        raise ngspice.SimulationError(f"{res_file} is missing: run the lane bench first")
    res = json.loads(res_file.read_text())
    wf = ngspice.read_wrdata(run_dir / "lane.dat", t_end=lane.T_STOP, step=lane.STEP)
    out_dir.mkdir(parents=True, exist_ok=True)
    t = wf.t
    vdiff = wf["v(xdut.outp)"] - wf["v(xdut.outn)"]
    x, tr = _fold(t, vdiff, lane.T_R_PRBS, res["read_sample_delay_ps"] * 1e-12, lane.N_PRBS, lane.UI)
    p_read = out_dir / f"read_eye_{suffix}.png"
    eye_png(p_read, x, tr * 1e3, f"read eye at the slicer input, {suffix}: "
            f"{res['eye_height_mv']:.0f} mV, {res['eye_width_ui']:.2f} UI", "outp - outn (mV)", 0.0)
    x, tr = _fold(t, wf["v(d_dq)"], lane.T_W_PRBS, res["write_phase_ps"] * 1e-12,
                  lane.N_PRBS, lane.UI)
    p_write = out_dir / f"write_eye_{suffix}.png"
    eye_png(p_write, x, tr, f"write eye at the DRAM, {suffix}: every bit {res['write_eye_height_mv']:.0f} mV "
            f"or more from VrefDQ, {res['write_eye_width_ui']:.2f} UI",
            "DRAM pad (V)", res["write_vrefdq_v"])
    return [p_read, p_write]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="eye plots of a lane run")
    ap.add_argument("run_dir")
    ap.add_argument("out_dir", nargs="?", default="docs/plots")
    ap.add_argument("--suffix", default="tt")
    a = ap.parse_args(argv)
    try:
        for p in plot_run(Path(a.run_dir), Path(a.out_dir), a.suffix):
            print(f"wrote {p} ({p.stat().st_size // 1024} kB)")
    except (ngspice.SimulationError, ValueError) as exc:
        print(f"plots: FAILED: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
