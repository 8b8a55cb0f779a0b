"""Writing a generated part of a page: the text between its `<!-- PART:begin -->` and
`<!-- PART:end -->` markers, the rest of the page as it stands."""
from __future__ import annotations

from pathlib import Path


def replace_part(page: Path, text: str, part: str, error: type[Exception]) -> None:
    """Put text between the page's one begin marker of part and its one end marker after it;
    error(reason) when the page is missing or its markers are not so."""
    begin, end = f"<!-- {part}:begin -->", f"<!-- {part}:end -->"
    try:
        src = page.read_text()
    except FileNotFoundError:
        raise error(f"missing {page}") from None
    if src.count(begin) != 1 or src.count(end) != 1 or src.index(begin) > src.index(end):
        raise error(f"{page}: needs one {begin} before one {end}")
    head, rest = src.split(begin)
    _, tail = rest.split(end)
    page.write_text(head + begin + "\n" + text + "\n" + end + tail)
