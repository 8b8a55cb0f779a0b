"""Write docs/datasheet.md and the README's results table from a whole sign-off run.

Generator: `python -m report.datasheet RUN_FOLDER [COMMIT]`, where RUN_FOLDER is the folder that
`signoff run signoff/dataslice.toml` leaves (build/signoff/dataslice). It reads the run's report.json
(its verdict), spec/table.md (every row of the specification with its worst figure) and spec/values.csv
(every figure at every corner), and writes:

- docs/datasheet.md: the blocks, ports and operating conditions (from docs/datasheet.head.md, written by
  hand) followed by the generated results;
- the part of README.md between the markers `<!-- results:begin -->` and `<!-- results:end -->`.

Both say which run made them (configuration, commit, date, verdict). A missing or garbled input stops it
with a message and writes nothing.
"""

from __future__ import annotations

import csv
import dataclasses
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"

# The rows the README shows, in order; the datasheet shows every row. Stretch rows (marked so in
# the table) and the flow's rows are in it too, each with its source.
README_ROWS = ["prbs_tt", "prbs_all", "prbs_all_wire2x", "prbs_write_bits", "prbs_read_bits",
               "lane_rate", "lane_trained", "eye_height", "eye_width", "eye_height_wire2x",
               "eye_width_wire2x", "energy", "energy_wire2x", "latency", "latency_wire2x",
               "model_height", "model_width", "model_height_wire2x", "model_width_wire2x",
               "model_eye_height", "model_eye_width", "channel_loss",
               "delay_step", "delay_monotonic", "delay_range", "delay_step_wire2x",
               "delay_monotonic_wire2x", "delay_range_wire2x", "term_settle",
               "term_settle_wire2x", "zq_drive_pu", "zq_drive_pd", "zq_term", "logic_failures",
               "logic_cases", "logic_zq_flagged", "logic_reset", "slicer_offset", "offset_seeds",
               "offset_sigma",
               "timing_margin", "noise_assumed", "jitter_assumed", "pda_height", "pda_width",
               "wake", "map_vref_margin", "map_delay_margin",
               "flow_setup_ss", "flow_hold_ss", "flow_setup_ff", "flow_hold_ff",
               "flow_violations", "flow_derate",
               # the specification's part two (its later work)
               "read_margin", "read_margin_wire2x", "model_centre", "model_centre_wire2x",
               "model_write_height", "model_write_width", "model_write_height_wire2x",
               "model_write_width_wire2x",
               "term_crowbar", "term_crowbar_wire2x", "term_overstress", "zq_overstress",
               "slew_write_errors", "slew_write_bits", "slew_monotonic", "slew_range",
               "slew_range_edges", "slew_impedance", "slew_ssn", "slew_overstress",
               "lane_overstress",
               "ddr3_prbs", "ddr3_write_bits", "ddr3_read_bits", "ddr3_rate", "ddr3_trained",
               "ddr3_drive_pu", "ddr3_drive_pd", "ddr3_ctt", "ddr3_vtt", "ddr3_vref_low",
               "ddr3_vref_high", "ddr3_eye_height", "ddr3_eye_width", "ddr3_energy", "ddr3_latency",
               "ddr3_model_height", "ddr3_model_width", "ddr3_overstress"]

# Where each bench's figures come from (every figure says so).
SOURCE = {"lane": "schematic, transistors (model_* rows: the model against them)", "channel": "bench model (RLGC)", "delay": "schematic, transistors",
          "term": "schematic, transistors", "zq": "codes on the model, impedance on transistors", "offset": "schematic, mismatch",
          "model": "model", "logic": "logic around the model",
          "slew": "schematic, transistors", "ddr3": "schematic, transistors",
          "flow": "the logic's layout (stock OpenROAD flow, the kit's slow and fast Liberty)"}


# Rows of a bench whose figure comes from elsewhere than the bench's usual source.
ROW_SOURCE = {"noise_assumed": "schematic (.noise of the preamp, the slicer's window)",
              "jitter_assumed": "schematic (the strobe delay line's stages) and an assumed DRAM "
                                "strobe jitter",
              "timing_margin": "model estimate (statistical eye, stated noise and jitter)",
              "pda_height": "model (peak-distortion analysis)",
              "pda_width": "model (peak-distortion analysis)",
              "wake": "logic around the model",
              "map_vref_margin": "the logic's self-test map in Icarus around the model",
              "map_delay_margin": "the logic's self-test map in Icarus around the model"}


class DatasheetError(RuntimeError):
    """An input of the generator is missing or garbled."""


@dataclasses.dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str
    bench: str
    stretch: bool = False     # a stretch row of the specification (its own target, not binding)


def read_run(folder: Path) -> tuple[str, list[Row]]:
    """The verdict and the rows of one sign-off run folder."""
    report, table = folder / "report.json", folder / "spec" / "table.md"
    for path in (report, table):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run `signoff run signoff/dataslice.toml` first")
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"{report} holds no verdict: {error}") from None
    limits = _limits()
    by_about = {row["about"]: row for row in limits}
    rows = []
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst"):
        raise DatasheetError(f"{table} is not the table of rows that signoff writes")
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{table}: a row with {len(cells)} cells, not 8: {line}")
        about, limit, worst, unit, where, _least, _greatest, status = cells
        spec = by_about.get(about)
        if spec is None:
            raise DatasheetError(f"{table}: the row '{about}' is not in the locked limits")
        rows.append(Row(spec["name"], about, limit, worst, unit, where, status,
                        spec["figure"].split(".")[0], bool(spec.get("stretch"))))
    return verdict, rows


def _limits() -> list[dict]:
    """The rows of the locked limits, read with the standard library's TOML reader."""
    import tomllib
    with open(ROOT / "signoff" / "dataslice.limits.toml", "rb") as handle:
        return tomllib.load(handle)["spec"]


def stamp(verdict: str, commit: str) -> str:
    today = datetime.date.today().isoformat()
    return (f"Generated by `python -m report.datasheet` from the run `signoff run signoff/dataslice.toml` "
            f"at commit {commit}, {today}; that run ended SIGNOFF {verdict}. Do not edit by hand.")


def table(rows: list[Row], names: list[str] | None = None) -> str:
    chosen = rows if names is None else [row for name in names for row in rows if row.name == name]
    out = ["| row | what | limit | worst | unit | corner | status | from |", "|---|---|---|---|---|---|---|---|"]
    for row in chosen:
        name = f"{row.name} (stretch)" if row.stretch else row.name
        out.append(f"| {name} | {row.about.replace('|', '/')} | {row.limit} | {row.worst or '-'} | {row.unit} | "
                   f"{row.where or '-'} | {row.status} | "
                   f"{ROW_SOURCE.get(row.name, SOURCE.get(row.bench, row.bench))} |")
    return "\n".join(out)


def write(folder: Path, commit: str) -> None:
    verdict, rows = read_run(folder)
    head = ROOT / "docs" / "datasheet.head.md"
    readme = ROOT / "README.md"
    if not head.is_file():
        raise DatasheetError(f"{head} is missing")
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError(f"README.md needs one {BEGIN} and one {END}")
    note = stamp(verdict, commit)
    sheet = f"{head.read_text().rstrip()}\n\n## Results\n\n{note}\n\n{table(rows)}\n"
    short = f"{BEGIN}\n{note}\n\n{table(rows, README_ROWS)}\n{END}"
    (ROOT / "docs" / "datasheet.md").write_text(sheet)
    readme.write_text(text[:text.index(BEGIN)] + short + text[text.index(END) + len(END):])


def main(argv: list[str]) -> int:
    if not 1 <= len(argv) <= 2:
        print("usage: python -m report.datasheet RUN_FOLDER [COMMIT]", file=sys.stderr)
        return 2
    commit = argv[1] if len(argv) == 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    try:
        write(Path(argv[0]), commit or "unknown")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
