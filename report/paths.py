"""How a generated page names a folder: never by a path outside the project.

A run folder inside the project (build/signoff/dataslice, as `make datasheet` passes it) is named
relative to the project's root; one kept elsewhere is named RUN, and a folder inside it RUN/ and
its part from the first `spec` or `faults` folder of its path on (RUN/spec/lane/tt), since a folder outside
the project is no evidence a reader can open: the page cites the run by its command and commit.
"""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = "RUN"
_RUN_PARTS = ("spec", "faults")


def shown(path: Path | str, root: Path = ROOT) -> str:
    """path as a project file may print it (see the module's docstring)."""
    p = Path(path)
    full = p if p.is_absolute() else (Path.cwd() / p)
    try:
        return full.resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        pass
    parts = full.parts
    for i in range(len(parts)):
        if parts[i] in _RUN_PARTS:
            return "/".join((RUN,) + parts[i:])
    return RUN
