"""The kit's model cards: the parameters of one `.model` of an ngspice model card file.

The kit's ngspice cards (one file a corner under $PDK_ROOT's asap7 models, each included by the
header that signoff writes for the corner) hold `.model NAME bsimcmg_va type = ...` followed by
`+ key = value` continuation lines, with comment and blank lines between them. The project reads from them the drawn gate length `l` and the
fin's height and thickness (`hfin`, `tfin`), whose 2 hfin + tfin is a fin's width: the
constant-current threshold of the driver and mux benches is 100 nA x W/L a fin (bench/driver_edges.py).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

CARD_DIR = ("asap7", "models", "ngspice")


class CardError(RuntimeError):
    """A card or one of its parameters is missing or garbled."""


def card_files(pdk_root: str | None = None) -> list[Path]:
    """The kit's ngspice model card files (one a corner); none, or no $PDK_ROOT, is an error."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CardError("PDK_ROOT is not set: the kit's model cards cannot be found")
    folder = Path(root).joinpath(*CARD_DIR)
    files = sorted(folder.glob("*.pm"))
    if not files:
        raise CardError(f"no model card (*.pm) in the kit's ngspice models folder {folder}")
    return files


def params(text: str, model: str) -> dict[str, float]:
    """{key: value} of the one `.model MODEL ...` of a card's text, keys in lower case."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if re.match(rf"^\.model\s+{re.escape(model)}\s", line, re.I)]
    if len(starts) != 1:
        raise CardError(f"{len(starts)} `.model {model}` lines, not one")
    body = [lines[starts[0]].split(None, 3)[3] if len(lines[starts[0]].split()) > 3 else ""]
    for line in lines[starts[0] + 1:]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue            # ngspice reads a card's comments and blank lines between its `+` lines
        if not line.startswith("+"):
            break
        body.append(line[1:])
    text = " ".join(body)
    out = {}
    for key, raw in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", text):
        try:
            out[key.lower()] = float(raw)
        except ValueError:
            raise CardError(f"`.model {model}`: {key} = {raw!r} is not a number") from None
    return out


def fin_geometry(text: str, model: str) -> tuple[float, float]:
    """(W, L) in m of one fin of MODEL: W = 2 hfin + tfin, L = l."""
    p = params(text, model)
    missing = [k for k in ("l", "hfin", "tfin") if k not in p]
    if missing:
        raise CardError(f"`.model {model}` lacks {', '.join(missing)}")
    return 2 * p["hfin"] + p["tfin"], p["l"]
