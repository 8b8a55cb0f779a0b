"""The README as a newcomer reads it, and the generators that write into it.

Its order (what the IP is, the results, the two commands, the tools, the layout), its generated
parts between their markers, the make targets and the CI step that its Use section names, the
project files it names, and the sections of Known limits and History of the runs that the pages
cite. The generators report.datasheet and report.perf run on a copy of the README and must leave
every line outside their markers as it stands."""
import json
import re
import shutil
from pathlib import Path

import pytest

from report import datasheet, perf

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
# The sections a newcomer reads first, in this order; the rest follow them.
FIRST = ["Results", "Use", "Tools this project needs", "Layout of the project"]


def headings(text: str, level: str = "## ") -> list[str]:
    """The headings of one level, outside fenced blocks."""
    out, fenced = [], False
    for line in text.splitlines():
        if line.startswith("```"):
            fenced = not fenced
        elif not fenced and line.startswith(level):
            out.append(line[len(level):].strip())
    return out


def section(text: str, title: str) -> str:
    """The body of one `## ` section: from its heading to the next `## ` heading."""
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if m is None:
        raise AssertionError(f"no section '## {title}'")
    return m.group(1)


def test_headings_reads_only_level_two_and_skips_fences():
    text = "# t\n## A\n```\n## not a heading\n```\n### B\n## C\n"
    assert headings(text) == ["A", "C"]
    assert section(text, "C") == ""
    with pytest.raises(AssertionError, match="no section"):
        section(text, "D")


def test_the_first_sections_come_first_in_order():
    text = README.read_text()
    got = headings(text)
    assert got[:len(FIRST)] == FIRST, got
    # the diagram stands before the results, under the one paragraph that says what the IP is
    assert text.index("```\n controller logic") < text.index("## Results")


@pytest.mark.parametrize("begin, end, title", [
    (datasheet.BEGIN, datasheet.END, "Results"),
    (perf.BEGIN, perf.END, "Performance")])
def test_each_generated_part_once_in_its_section(begin, end, title):
    text = README.read_text()
    assert text.count(begin) == 1 and text.count(end) == 1, begin
    assert text.index(begin) < text.index(end)
    body = section(text, title)
    assert begin in body and end in body, title


def test_every_marker_in_the_readme_is_a_pair_a_generator_writes():
    text = README.read_text()
    parts = re.findall(r"<!-- ([a-z_]+):(begin|end) -->", text)
    assert sorted(parts) == sorted([("results", "begin"), ("results", "end"),
                                    ("perf", "begin"), ("perf", "end")]), parts


def test_the_use_section_names_the_two_commands_that_the_makefile_and_ci_run():
    use = section(README.read_text(), "Use")
    assert "### `make lane`: the main job" in use
    assert "### `make check`: the test command" in use
    makefile = (ROOT / "Makefile").read_text()
    for target in ("lane", "check", "help", "plots"):
        assert re.search(rf"^{target}:", makefile, re.M), target
    assert re.search(r"^make check\b", (ROOT / ".ci" / "run").read_text(), re.M)


def test_the_tools_section_names_signoff_and_its_verdict():
    tools = " ".join(section(README.read_text(), "Tools this project needs").split())
    assert "`signoff`, the project's sign-off command" in tools
    assert "only `SIGNOFF PASS` is signed off" in tools
    assert "`signoff/pending`" in tools


PATH = re.compile(r"`((?:docs|ip|bench|meas|model|report|signoff|tests|flow)/[A-Za-z0-9_./-]+)`")
# Paths that the README names with a placeholder (a corner C) or that a run writes.
PLACEHOLDERS = {"docs/plots/slew_edges_C.png"}


def test_every_project_path_the_readme_names_is_there():
    missing = [p for p in PATH.findall(README.read_text())
               if p not in PLACEHOLDERS and not (ROOT / p.rstrip("/")).exists()]
    assert missing == []


def cited_sections(text: str, title: str) -> set[str]:
    """The sections of the page `title` that a text cites as "TITLE, Section" (whitespace and a
    SPICE comment's leading `*` taken out), up to the citation's closing ), ;, a comma or a full
    stop (no section title holds one)."""
    flat = re.sub(r"\s*\n\*?\s*", " ", text)
    return {m.strip() for m in re.findall(rf"{re.escape(title)}, ([^);.,]+)", flat)}


def test_cited_sections_reads_a_wrapped_citation():
    text = "(a, Known limits, the ZQ block in\n*   the top) and (Known limits, Kickback, and b)"
    assert cited_sections(text, "Known limits") == {"the ZQ block in the top", "Kickback"}


@pytest.mark.parametrize("page, title", [("docs/known-limits.md", "Known limits"),
                                         ("docs/history.md", "History of the runs")])
def test_every_cited_section_of_the_moved_pages_is_there(page, title):
    text = (ROOT / page).read_text()
    assert text.startswith(f"# {title}\n")
    have = {h.lower() for h in headings(text)}
    citing = [README, ROOT / "docs" / "known-limits.md", ROOT / "docs" / "history.md",
              ROOT / "docs" / "failures.md", ROOT / "ip" / "spice" / "zq_cal.sp"]
    cited = set()
    for path in citing:
        cited |= {(path.name, s) for s in cited_sections(path.read_text(), title)}
    missing = sorted((name, s) for name, s in cited if s.lower() not in have)
    assert missing == []
    if title == "Known limits":     # the citations this page must keep answering
        assert {"the zq block in the top", "kickback", "what the energy rows count",
                "the driver's break-before-make", "the slew code"} <= have


# ------------------------------------------------------------------ the generators on a copy

TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")


def _copy(tmp_path: Path) -> Path:
    root = tmp_path / "root"
    (root / "docs").mkdir(parents=True)
    (root / "signoff").mkdir()
    shutil.copy(README, root / "README.md")
    shutil.copy(ROOT / "docs" / "datasheet.head.md", root / "docs" / "datasheet.head.md")
    shutil.copy(ROOT / "signoff" / "dataslice.limits.toml", root / "signoff" / "dataslice.limits.toml")
    return root


def _outside(text: str, begin: str, end: str) -> tuple[str, str]:
    return text[:text.index(begin)], text[text.index(end) + len(end):]


def test_the_datasheet_generator_writes_between_its_markers_only(tmp_path, monkeypatch):
    root = _copy(tmp_path)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (run / "spec" / "table.md").write_text(
        TABLE_HEAD + "| bit rate of the lane transient | at least 8 | 8 | Gb/s | tt | 8 | 8 | met |\n")
    monkeypatch.setattr(datasheet, "ROOT", root)
    before = (root / "README.md").read_text()
    datasheet.write(run, "abc1234")
    after = (root / "README.md").read_text()
    assert _outside(after, datasheet.BEGIN, datasheet.END) == \
        _outside(before, datasheet.BEGIN, datasheet.END)
    inside = after[after.index(datasheet.BEGIN):after.index(datasheet.END)]
    assert "at commit abc1234" in inside and "ended SIGNOFF OPEN" in inside
    assert "| lane_rate |" in inside and "| prbs_tt |" not in inside


def test_the_perf_generator_writes_between_its_markers_only(tmp_path, monkeypatch):
    root = _copy(tmp_path)
    run = tmp_path / "run"
    d = run / "spec" / "lane" / "tt"
    d.mkdir(parents=True)
    (d / "command.log").write_text(
        "cpu_s_per_bit = 3.25\ndetail: cpu_s_point 1800.0 (this command)\n"
        "detail: dev_iter_point 71486000 (30 ngspice runs)\n"
        "detail: ngspice_cpu_s_point 1700.0 (the ngspice processes' own CPU)\n"
        "detail: outside_cpu_s_point 100.0 (cpu_s_point less ngspice's)\n"
        "detail: wall_s_point 1200.0 (since this command's process started)\n")
    monkeypatch.setattr(perf, "ROOT", root)
    monkeypatch.setattr(perf, "fault_names", lambda config: [])
    before = (root / "README.md").read_text()
    assert perf.main([str(run), "abc1234"]) == 0
    after = (root / "README.md").read_text()
    assert _outside(after, perf.BEGIN, perf.END) == _outside(before, perf.BEGIN, perf.END)
    inside = after[after.index(perf.BEGIN):after.index(perf.END)]
    assert "at commit abc1234" in inside and "| spec | lane | tt | 71.49 | 1,800.0 | 100.0 | 1,200.0 |" in inside
