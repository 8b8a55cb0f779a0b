"""The pad's edges at the four slew settings, from one point of the slew bench (bench/slew.py).

Usage: python -m report.slew_plot RUN_DIR PNG --run "COMMAND" --commit COMMIT
Reads RUN_DIR/burst_sS/burst_sS.dat (S = 3, 2, 1, 0; the bursts the bench wrote, each run in a
folder of its own) and draws the pad
(schematic, transistors) around the rising edge that starts the burst's longest run of ones and the
falling edge that starts its longest run of zeros, one trace a setting, each labelled with that
setting's 20-80 % times by the bench's own measure (bench.slew.transition_times on the same file);
the figure's foot names the run (COMMAND at COMMIT). A missing or garbled input fails with a clear
error and writes nothing.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench import slew  # noqa: E402
from meas import ngspice  # noqa: E402
from model import timing as lane  # noqa: E402

COLOURS = {3: "tab:blue", 2: "tab:green", 1: "tab:orange", 0: "tab:red"}


class PlotError(RuntimeError):
    """The run folder does not hold what the plot needs."""


def corner_vdd(run_dir: Path) -> float:
    """The corner's vdd (V) from the point's header.spice (`.param vdd=...`, as signoff writes it):
    the pad's middle for the edges' search is 0.75 of it, as the bench takes it."""
    f = Path(run_dir) / "header.spice"
    if not f.is_file():
        raise PlotError(f"missing {f}")
    m = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", f.read_text(), re.M | re.I)
    if len(m) != 1:
        raise PlotError(f"{f}: expected one .param vdd line, found {len(m)}")
    return float(m[0])


def load(run_dir: Path, vdd: float) -> tuple[dict, dict]:
    """({setting: {rise_ps, fall_ps}} by the bench's measure, {setting: Waveforms of its burst})."""
    run_dir = Path(run_dir)
    waves, times = {}, {}
    for s in slew.SETTINGS:
        wf = ngspice.read_wrdata(run_dir / f"burst_s{s}" / f"burst_s{s}.dat", t_end=slew.T_STOP_BURST,
                                 step=lane.STEP)
        try:
            tr = slew.transition_times(wf.t, wf["v(pad)"], lane.T_CK0 - lane.UI, lane.UI,
                                       [1] + slew.SER, 0.75 * vdd)
        except slew.BenchError as exc:
            raise PlotError(f"burst_s{s}.dat: {exc}") from exc
        waves[s], times[s] = wf, {"rise_ps": tr.rise_ps, "fall_ps": tr.fall_ps}
    return times, waves


def _run_start(bits: list[int], value: int) -> int:
    """The boundary that starts the longest run of value (the earliest of equal runs)."""
    best, start, run = 0, -1, 0
    for i in range(1, len(bits)):
        run = run + 1 if bits[i] == value else 0
        if run > best:
            best, start = run, i - run + 1
    if best < 2 or start < 1:
        raise PlotError(f"the burst holds no run of two {'ones' if value else 'zeros'}")
    return start


def edge_boundaries() -> tuple[float, float]:
    """The mux window openings (s) of the rising edge that starts the burst's longest run of ones
    and of the falling edge that starts its longest run of zeros."""
    stream = [1] + slew.SER
    t_first = lane.T_CK0 - lane.UI
    return (t_first + _run_start(stream, 1) * lane.UI, t_first + _run_start(stream, 0) * lane.UI)


def draw(run_dir: Path, png: Path, run: str, commit: str, vdd: float) -> Path:
    bursts, waves = load(run_dir, vdd)
    tb_r, tb_f = edge_boundaries()
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=90, sharey=True)
    for ax, tb, kind in ((axes[0], tb_r, "rise"), (axes[1], tb_f, "fall")):
        for s in slew.SETTINGS:
            wf = waves[s]
            m = (wf.t >= tb + 0.75 * lane.UI) & (wf.t <= tb + 3.0 * lane.UI)
            ax.plot((wf.t[m] - tb) * 1e12, wf["v(pad)"][m], color=COLOURS[s], lw=1.0,
                    label=f"setting {s}: {bursts[s][kind + '_ps']:.1f} ps")
        ax.set_title(f"pad, {'rising' if kind == 'rise' else 'falling'} edge; 20-80 % time",
                     fontsize=8)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6, loc="lower right" if kind == "rise" else "upper right")
    axes[0].set_ylabel("pad (V)", fontsize=8)
    fig.supxlabel("time from the bit's mux window opening (ps)", fontsize=8, y=0.13)
    fig.text(0.01, 0.01, f"{run}\nat commit {commit}; schematic (transistors)", fontsize=5.5,
             va="bottom")
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the pad's edges at the four slew settings")
    ap.add_argument("run_dir")
    ap.add_argument("png")
    ap.add_argument("--run", required=True, help="the command that made the run")
    ap.add_argument("--commit", required=True, help="the commit it ran on")
    a = ap.parse_args(argv)
    try:
        p = draw(Path(a.run_dir), Path(a.png), a.run, a.commit, corner_vdd(Path(a.run_dir)))
    except (PlotError, ngspice.SimulationError, ValueError) as exc:
        print(f"slew_plot: FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {p} ({p.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
