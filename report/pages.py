"""Writing a generated part of a page: the text between its `<!-- PART:begin -->` and
`<!-- PART:end -->` markers, the rest of the page as it stands. In a file whose comments start
with a leader (a SPICE netlist's `* `), each marker line starts with it too
(`* <!-- PART:begin -->`): pass it as comment."""
from __future__ import annotations

from pathlib import Path


def markers(part: str, comment: str = "") -> tuple[str, str]:
    """The begin and end marker lines of part, each behind comment."""
    return f"{comment}<!-- {part}:begin -->", f"{comment}<!-- {part}:end -->"


def replace_part(page: Path, text: str, part: str, error: type[Exception],
                 comment: str = "") -> None:
    """Put text between the page's one begin marker of part and its one end marker after it;
    error(reason) when the page is missing or its markers are not so."""
    begin, end = markers(part, comment)
    try:
        src = page.read_text()
    except FileNotFoundError:
        raise error(f"missing {page}") from None
    if src.count(begin) != 1 or src.count(end) != 1 or src.index(begin) > src.index(end):
        raise error(f"{page}: needs one {begin} before one {end}")
    head, rest = src.split(begin)
    _, tail = rest.split(end)
    page.write_text(head + begin + "\n" + text + "\n" + end + tail)
