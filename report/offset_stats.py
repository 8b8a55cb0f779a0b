"""The slicers' offset over many mismatch seeds: docs/offset-statistics.md, from one run of the
offset bench (bench/offset.py) at a corner.

Generator: `python -m report.offset_stats POINT --commit C --command CMD [--out FILE]`. POINT is the
bench's point folder (build/signoff/offset_stats.sim.offset_stats/spec/offset_stats/ss as
`make offset-200` leaves it): its offset.json (every seed's trip points, gains, trained code and
residuals, as the bench wrote them) and command.log (the figures the bench printed). C is the
commit the run was made at and CMD the command that ran it; the page names both.
The statistics are meas.offset.offset_stats (its comment block: the sigma, the 99.9 % estimate
with half the hysteresis, the sigma's upper 95 % bound). The figures the bench printed (seeds,
worst_mv, rms_mv, hysteresis_mv) must agree with those computed here from offset.json, or
nothing is written. A missing file, a seed the json lacks or a figure the log lacks is an error.
With --stopped N (a run stopped before its end, which wrote no offset.json), the page is made from
the seeds 1, 2, ... whose own files are complete (the seed's ngspice log with its analysis time,
and both waveform files), up to the first that is not, each read by bench.offset.read_seed (the
bench's own reading and checks of a seed) on the DAC's levels that the run's levels decks printed
(offset_levels_*.log), at the header's vdd and sigma_vt2; N is the seed count
the run was started with, and the page says that it was stopped and how many seeds it holds.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from meas import offset as om
from report.paths import shown

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 15.0          # the specification's slicer offset limit (slicer_offset)
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class StatsError(RuntimeError):
    """The run cannot be read into the page."""


def read_point(point: Path) -> tuple[dict, dict]:
    """(offset.json, the printed figures) of a point folder."""
    j, log = point / "offset.json", point / "command.log"
    for f in (j, log):
        if not f.is_file():
            raise StatsError(f"{shown(f)} is missing")
    try:
        data = json.loads(j.read_text())
    except json.JSONDecodeError as exc:
        raise StatsError(f"{shown(j)}: {exc}") from exc
    text = log.read_text()
    figs = {}
    for name in ("seeds", "worst_mv", "rms_mv", "hysteresis_mv", "cpu_s", "sigma_vt2_mv"):
        hits = re.findall(rf"^{name} = {_NUM}\s*$", text, re.M)
        if not hits:
            raise StatsError(f"{shown(log)} holds no figure {name}")
        figs[name] = float(hits[-1])
    return data, figs


def read_stopped(point: Path) -> tuple[dict, dict]:
    """(offset.json's content, figures) rebuilt from the complete seeds of a stopped run."""
    from bench import offset as bo
    head = point / "header.spice"
    if not head.is_file():
        raise StatsError(f"{shown(head)} is missing")
    htext = head.read_text()
    mv = re.findall(rf"^\s*\.param\s+vdd\s*=\s*{_NUM}", htext, re.M | re.I)
    sigma = bo.header_sigma(htext)
    if not mv or sigma is None:
        raise StatsError(f"{shown(head)} gives no vdd or no sigma_vt2")
    vdd = float(mv[-1])
    try:
        levels = bo.levels_from_logs(point, vdd)
    except (bo.ngspice.SimulationError, ValueError, OSError) as exc:
        raise StatsError(f"the DAC's levels: {exc}") from exc
    seeds, cpu = [], 0.0
    k = bo.SEED0
    while True:
        log = point / f"offset_s{k:02d}.log"
        dat, dc = point / f"offset_s{k:02d}.dat", point / f"offset_s{k:02d}_dc.dat"
        if not (log.is_file() and dat.is_file() and dc.is_file()):
            break
        text = log.read_text()
        if "Total analysis time" not in text:
            break
        try:
            res, c, _ = bo.read_seed(k, text, point, vdd, sigma, levels)
        except (bo.ngspice.SimulationError, ValueError) as exc:
            raise StatsError(f"seed {k}: {exc}") from exc
        seeds.append(res.to_json())
        cpu += c
        k += 1
    if len(seeds) < 2:
        raise StatsError(f"{shown(point)}: {len(seeds)} complete seeds")
    return ({"sigma_vt2": sigma, "vdd": vdd, "seeds": seeds},
            {"seeds": float(len(seeds)), "cpu_s": cpu, "sigma_vt2_mv": sigma * 1e3})


def arrays(data: dict) -> tuple[np.ndarray, np.ndarray, list[int], list[int]]:
    """(residuals at the inputs, hysteresis at the inputs, seeds, trained codes) from offset.json."""
    try:
        seeds = data["seeds"]
        r = [[s["trained"]["residual_in"][0], s["trained"]["residual_in"][1]] for s in seeds]
        h = [[s["trip_even"]["hysteresis"] * s["gain_even"],
              s["trip_odd"]["hysteresis"] * s["gain_odd"]] for s in seeds]
        ids = [int(s["seed"]) for s in seeds]
        codes = [int(s["trained"]["code"]) for s in seeds]
    except (KeyError, IndexError, TypeError) as exc:
        raise StatsError(f"offset.json: a seed lacks {exc}") from exc
    return np.array(r, dtype=float), np.array(h, dtype=float), ids, codes


def check_agrees(st: om.OffsetStats, r: np.ndarray, figs: dict) -> None:
    """The printed figures against those computed from offset.json."""
    pairs = [("seeds", st.seeds, figs["seeds"], 0.0),
             ("worst_mv", st.worst * 1e3, figs["worst_mv"], 1e-3),
             ("rms_mv", float(np.sqrt(np.mean(r ** 2))) * 1e3, figs["rms_mv"], 1e-3),
             ("hysteresis_mv", st.hyst_max * 1e3, figs["hysteresis_mv"], 1e-3)]
    for name, mine, printed, tol in pairs:
        if abs(mine - printed) > tol * max(1.0, abs(printed)):
            raise StatsError(f"{name}: {mine:.6g} from offset.json, {printed:.6g} printed")


def render(st: om.OffsetStats, first20: om.OffsetStats | None, codes: list[int], figs: dict,
           corner: str, command: str, commit: str, point: str, stopped: int | None = None) -> str:
    mv = lambda v: f"{v * 1e3:.2f}"
    est_ok = st.est_999_u95 * 1e3 <= LIMIT_MV
    L = [f"# Slicer offset over {st.seeds} mismatch seeds ({corner})", "",
         f"Generated by `python -m report.offset_stats` from the run `{command}` at commit "
         f"{commit} (its point folder {point}). Do not edit by hand. Every figure is the "
         "schematic's (transistors, with threshold mismatch drawn by the bench on every device of "
         "the preamp and both slicers), not the model's.", ""]
    if stopped is not None:
        L += [f"The run was started for {stopped} seeds and stopped before its end: it wrote no "
              f"final figures, so this page holds the seeds 1 to {st.seeds} whose own files were "
              "complete, each read by bench.offset.read_seed (the bench's own reading and checks "
              "of a seed). Its count is that of those seeds, not of the run as started.", ""]
    L += [

         "The bench (bench/offset.py) finds each slicer's trip point at the pad with both slicers "
         "clocked, after the other slicer's 0 and after its 1, with Vref from the Vref DAC at its "
         "code; trains one code for the pair on the DAC's own levels; and refers each residual to "
         "the slicer's own input by the preamp's gain in the same transient. The statistics are "
         "those of meas.offset.offset_stats: sigma is the rms of every residual at the input "
         "(both slicers, every seed); the 99.9 % estimate is 3.29 sigma (|r| beyond it with a "
         "chance of 0.1 % for a normal residual) plus half the largest hysteresis; the upper "
         f"bound is sigma's one-sided 95 % chi-square bound with {st.seeds} degrees of freedom "
         "(the seeds).", "",
         "| figure | value | unit |", "|---|---|---|",
         f"| seeds simulated | {st.seeds} | |",
         f"| two-fin threshold sigma drawn | {figs['sigma_vt2_mv']:g} | mV |",
         f"| worst residual at a slicer's input | {mv(st.worst)} (seed {st.worst_seed}, "
         f"{st.worst_side} slicer) | mV |",
         f"| worst residual plus half that slicer's hysteresis | {mv(st.worst_with_hyst)} | mV |",
         f"| largest hysteresis at a slicer's input | {mv(st.hyst_max)} | mV |",
         f"| sigma of the residual at the input | {mv(st.sigma)} | mV |",
         f"| one slicer's own sigma (the two slicers' difference / sqrt 2) | {mv(st.sigma_one)} | mV |",
         f"| 99.9 % estimate, 3.29 sigma + half the hysteresis | {mv(st.est_999)} | mV |",
         f"| sigma's upper 95 % bound | {mv(st.sigma_u95)} | mV |",
         f"| 99.9 % estimate on the upper bound | {mv(st.est_999_u95)} | mV |",
         f"| trained Vref codes | {min(codes)} to {max(codes)} | |",
         f"| ngspice analysis time over every seed | {figs['cpu_s']:.0f} | s |", ""]
    if first20 is not None:
        L += [f"The first 20 seeds of this run are the sign-off bench's 20 (the same seeds, the "
              f"same draws): worst {mv(first20.worst)} mV, sigma {mv(first20.sigma)} mV, "
              f"99.9 % estimate {mv(first20.est_999)} mV, on the upper bound "
              f"{mv(first20.est_999_u95)} mV.", ""]
    L += [f"Against the specification's {LIMIT_MV:g} mV (slicer_offset): the 99.9 % estimate on "
          f"the upper bound is {mv(st.est_999_u95)} mV, "
          + ("within it." if est_ok else "over it."), ""]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("point", type=Path, help="the offset bench's point folder")
    ap.add_argument("--commit", required=True, help="the commit the run was made at")
    ap.add_argument("--command", required=True, help="the command that made the run")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "offset-statistics.md")
    ap.add_argument("--stopped", type=int, default=None,
                    help="the run was stopped: the seed count it was started with")
    a = ap.parse_args(argv)
    try:
        if a.stopped is None:
            data, figs = read_point(a.point)
        else:
            data, figs = read_stopped(a.point)
        r, h, ids, codes = arrays(data)
        st = om.offset_stats(r, h, ids)
        if a.stopped is None:
            check_agrees(st, r, figs)
        k20 = [i for i, s in enumerate(ids) if s <= 20]
        first20 = (om.offset_stats(r[k20], h[k20], [ids[i] for i in k20])
                   if len(ids) > 20 and len(k20) == 20 else None)
    except (StatsError, ValueError) as exc:
        print(f"offset_stats: {exc}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(render(st, first20, codes, figs, a.corner, a.command, a.commit,
                            shown(a.point), a.stopped))
    print(f"wrote {shown(a.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
