"""A block bench on the ZQ calibration's codes: runs the ZQ calibration at the corner, as the zq
bench does, then a block bench's deck with its driver codes set to the codes found.

    python -m bench.block_codes DECK

Steps, at the corner of $SIGNOFF_HEADER / $SIGNOFF_NETLIST, all in $SIGNOFF_DIR:
  1. the ZQ calibration (bench/zq.py): meas.zq_char.characterise (the replica and comparator on
     transistors -> model.zq.ZqModel), then the ZQ state machine (ip/rtl/zq_cal.sv) in Icarus on
     that model (bench.zq_fsm.run_fsm) -> the pull-up code pu and the pull-down code pd. A flagged
     calibration fails the bench.
  2. DECK (a plain ngspice deck of bench/blocks/) with its two code lines, `.param pu_c = ...` and
     `.param pd_c = ...` (each exactly once), set to pu and pd; the header and the netlist
     included ahead of it, as signoff runs a deck; run in $SIGNOFF_DIR/block.sp.
Printed: every `name = value` line that the deck printed (ngspice's own output), then pu_code,
pd_code and `detail: cpu_s_point`. A failed simulation, a deck without its two code lines, a
log without a figure or a flagged calibration exits non-zero.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from bench.zq_fsm import FsmError, run_fsm
from meas import ngspice, zq_char

CODE_LINE = {"pu_c": re.compile(r"^\.param\s+pu_c\s*=.*$", re.M | re.I),
             "pd_c": re.compile(r"^\.param\s+pd_c\s*=.*$", re.M | re.I)}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"\s*$", re.M)


class BlockCodesError(RuntimeError):
    """A deck without its code lines, or a run that printed no figure."""


def with_codes(deck_text: str, pu: int, pd: int) -> str:
    """The deck with `.param pu_c` and `.param pd_c` set to pu and pd; each line must be there
    exactly once, and each code within 0..63."""
    for name, code in (("pu_c", pu), ("pd_c", pd)):
        if not (isinstance(code, int) and 0 <= code <= 63):
            raise BlockCodesError(f"{name}: code {code!r} is not within 0..63")
        n = len(CODE_LINE[name].findall(deck_text))
        if n != 1:
            raise BlockCodesError(f"the deck has {n} `.param {name} = ...` lines, not one")
        deck_text = CODE_LINE[name].sub(f".param {name} = {code}", deck_text)
    return deck_text


def figures(log_text: str) -> list[tuple[str, str]]:
    """The `name = value` lines of an ngspice log, in order; none is an error."""
    out = FIGURE.findall(log_text)
    if not out:
        raise BlockCodesError("ngspice printed no `name = value` figure")
    return out


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m bench.block_codes DECK", file=sys.stderr)
        return 2
    root = Path.cwd()
    deck_file = root / argv[0]
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        print(f"block_codes: environment variable {exc} is not set (run through signoff)",
              file=sys.stderr)
        return 2
    rtl = root / "ip/rtl/zq_cal.sv"
    for f in (header, netlist, rtl, deck_file):
        if not f.is_file():
            print(f"block_codes: missing input file {f}", file=sys.stderr)
            return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        char = zq_char.characterise(header, netlist, run_dir / "zq", vdd, root=root)
        fsm = run_fsm(char.model, run_dir / "fsm", rtl)
    except (ngspice.SimulationError, FsmError, ValueError) as exc:
        print(f"block_codes: FAILED: the ZQ calibration: {exc}", file=sys.stderr)
        return 1
    if fsm.fail:
        print(f"block_codes: FAILED: the ZQ state machine flagged a failure ({fsm.fail_why})",
              file=sys.stderr)
        return 1
    print(f"detail: ZQ state machine (Icarus) on the ZQ model: codes pu {fsm.pu}, pd {fsm.pd}")
    try:
        text = with_codes(deck_file.read_text(), fsm.pu, fsm.pd)
        run = run_dir / "block.sp"
        title, _, body = text.partition("\n")
        run.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
        log = ngspice.run(run, run_dir / "block.log")
        found = figures(log)
    except (ngspice.SimulationError, BlockCodesError, OSError) as exc:
        print(f"block_codes: FAILED: {exc}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    print(f"pu_code = {fsm.pu}")
    print(f"pd_code = {fsm.pd}")
    print(ngspice.point_cost_lines("this command and every simulation it ran"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
