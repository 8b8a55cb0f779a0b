"""The pad's edges at the four slew settings, from one point of the slew bench (bench/slew.py).

Usage: python -m report.slew_plot RUN_DIR PNG --run "COMMAND" --commit COMMIT
Reads RUN_DIR/slew.json and RUN_DIR/burst_sS.dat (S = 3, 2, 1, 0; written by the bench) and draws
the pad (schematic, transistors) around the rising edge that ends the burst's longest run of zeros
and the falling edge that ends its longest run of ones, one trace a setting, each labelled with the
bench's 20-80 % times of that setting; the figure's foot names the run (COMMAND at COMMIT). A
missing or garbled input fails with a clear error and writes nothing.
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

from bench import slew  # noqa: E402
from meas import ngspice  # noqa: E402
from model import timing as lane  # noqa: E402

COLOURS = {3: "tab:blue", 2: "tab:green", 1: "tab:orange", 0: "tab:red"}


class PlotError(RuntimeError):
    """The run folder does not hold what the plot needs."""


def load(run_dir: Path) -> tuple[dict, dict]:
    """(slew.json's record, {setting: Waveforms of its burst})."""
    run_dir = Path(run_dir)
    f = run_dir / "slew.json"
    if not f.is_file():
        raise PlotError(f"{f} is missing: run the slew bench first")
    try:
        res = json.loads(f.read_text())
        bursts = {int(s): b for s, b in res["bursts"].items()}
    except (ValueError, KeyError, TypeError) as exc:
        raise PlotError(f"{f} is not a slew bench record: {exc}") from exc
    if sorted(bursts) != sorted(slew.SETTINGS):
        raise PlotError(f"{f} holds settings {sorted(bursts)}, not {sorted(slew.SETTINGS)}")
    waves = {s: ngspice.read_wrdata(run_dir / f"burst_s{s}.dat", t_end=slew.T_STOP_BURST,
                                    step=lane.STEP) for s in slew.SETTINGS}
    return bursts, waves


def edge_boundaries() -> tuple[float, float]:
    """The mux window openings (s) of the rising edge that ends the burst's longest run of zeros
    and of the falling edge that ends its longest run of ones."""
    stream = [1] + slew.BURST
    t_first = lane.T_CK0 - lane.UI
    _, i_rise = slew._runs(stream, 0)
    _, i_fall = slew._runs(stream, 1)
    return t_first + i_rise * lane.UI, t_first + i_fall * lane.UI


def draw(run_dir: Path, png: Path, run: str, commit: str) -> Path:
    bursts, waves = load(run_dir)
    tb_r, tb_f = edge_boundaries()
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=90, sharey=True)
    for ax, tb, kind in ((axes[0], tb_r, "rise"), (axes[1], tb_f, "fall")):
        for s in slew.SETTINGS:
            wf = waves[s]
            m = (wf.t >= tb - 0.25 * lane.UI) & (wf.t <= tb + 2.5 * lane.UI)
            ax.plot((wf.t[m] - tb) * 1e12, wf["v(pad)"][m], color=COLOURS[s], lw=1.0,
                    label=f"setting {s}: {bursts[s][kind + '_ps']:.1f} ps")
        ax.set_xlabel("time from the mux window's opening (ps)")
        ax.set_title(f"pad, {'rising' if kind == 'rise' else 'falling'} edge (20-80 %)", fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, loc="center right" if kind == "rise" else "upper right")
    axes[0].set_ylabel("pad (V)")
    fig.text(0.01, 0.01, f"{run} at commit {commit}; schematic (transistors)", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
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
        p = draw(Path(a.run_dir), Path(a.png), a.run, a.commit)
    except (PlotError, ngspice.SimulationError, ValueError) as exc:
        print(f"slew_plot: FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {p} ({p.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
