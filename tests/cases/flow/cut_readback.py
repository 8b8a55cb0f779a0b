"""Cut a floorplan derate read-back (2_derate.rpt, flow/floorplan_derate.tcl) down to a test case.

    python tests/cases/flow/cut_readback.py 2_derate.rpt readback_real_cut.rpt [--paths 1]

Keeps the units and derate sections whole, the first N paths of each 'applied' section that hold a
cell stage (each path from its Startpoint line to the next), and the dcalc sections of those
paths' stages alone;
every kept line is the report's own, unchanged. The generator of readback_real_cut.rpt.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path


def sections(text: str) -> list[tuple[str, list[str]]]:
    out: list[tuple[str, list[str]]] = []
    for line in text.splitlines():
        if line.startswith("== "):
            out.append((line[3:].strip(), []))
        elif out:
            out[-1][1].append(line)
    return out


def cut(text: str, paths: int) -> str:
    secs = sections(text)
    if not secs or secs[-1][0] != "end":
        raise SystemExit("cut_readback: the report has no end line")
    keep_stages: set = set()
    out: list[str] = []
    applied: dict = {}
    for title, lines in secs:
        if title.startswith("applied"):
            side, corner = title.split()[1:]
            chunks: list[list[str]] = []
            for line in lines:
                if line.startswith("Startpoint:"):
                    chunks.append([])
                if chunks:
                    chunks[-1].append(line)
            kept: list[str] = []
            n = 0
            for chunk in chunks:
                arrival = next((i for i, line in enumerate(chunk) if "data arrival time" in line), len(chunk))
                pins = [m.group(1) for m in (re.search(r"[\^v] (\S+) \(\S+\)\s*$", line)
                                             for line in chunk[:arrival]) if m]
                stages = [f"dcalc {side} {corner} {a} {b}" for a, b in zip(pins, pins[1:])
                          if "/" in a and a.rpartition("/")[0] == b.rpartition("/")[0]]
                if stages and n < paths:
                    kept += chunk
                    keep_stages.update(stages)
                    n += 1
            applied[title] = kept
    for title, lines in secs:
        if title.startswith("applied"):
            out += [f"== {title}"] + applied[title]
        elif title.startswith("dcalc"):
            if title in keep_stages:
                out += [f"== {title}"] + lines
        else:
            out += [f"== {title}"] + lines
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("report", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--paths", type=int, default=1, help="paths kept of each applied section")
    args = ap.parse_args(argv)
    args.out.write_text(cut(args.report.read_text(), args.paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
