"""The datasheet generator reads a sign-off run folder and fails clearly on a missing or garbled one."""
import json

import pytest

from report import datasheet


def _run(tmp_path, table, verdict="OPEN"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict}))
    (tmp_path / "spec" / "table.md").write_text(table)
    return tmp_path


HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_rows_read_with_their_names(tmp_path):
    folder = _run(tmp_path, HEAD + "| bit rate of the lane transient | at least 8 | 8 | Gb/s | tt | 8 | 8 | met |\n"
                  "| insertion loss \\|S21\\| at 4 GHz, pad to pad with the 200 fF at each end, in a 40 ohm "
                  "reference | 5 to 6 | 5.47 | dB | tt | 5.47 | 5.47 | met |\n")
    verdict, rows = datasheet.read_run(folder)
    assert verdict == "OPEN"
    assert [(r.name, r.worst, r.bench) for r in rows] == [("lane_rate", "8", "lane"), ("channel_loss", "5.47", "channel")]


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        datasheet.read_run(tmp_path)


def test_garbled_table_fails(tmp_path):
    folder = _run(tmp_path, "| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(datasheet.DatasheetError, match="not the table"):
        datasheet.read_run(folder)


def test_unknown_row_fails(tmp_path):
    folder = _run(tmp_path, HEAD + "| a row of no limit | at most 1 | 0 | x | tt | 0 | 0 | met |\n")
    with pytest.raises(datasheet.DatasheetError, match="not in the locked limits"):
        datasheet.read_run(folder)


def test_a_model_row_from_the_schematic_says_so():
    rows = [datasheet.Row("noise_assumed", "noise", "", "2.1", "mV", "tt", "measured", "model"),
            datasheet.Row("model_eye_height", "eye", "at least 100", "171", "mV", "ss", "met",
                          "model")]
    t = datasheet.table(rows)
    assert "| schematic (.noise of the preamp, the slicer's window) |" in t
    assert t.splitlines()[-1].endswith("| model |")


def test_readme_rows_are_rows_of_the_limits_with_stretch_and_flow():
    names = [row["name"] for row in datasheet._limits()]
    assert set(datasheet.README_ROWS) <= set(names)
    assert len(set(datasheet.README_ROWS)) == len(datasheet.README_ROWS)
    stretch = [row["name"] for row in datasheet._limits() if row.get("stretch")]
    flow = [n for n in names if n.startswith("flow_")]
    assert stretch and flow
    assert set(stretch) | set(flow) <= set(datasheet.README_ROWS)


def test_stretch_and_flow_rows_name_their_source(tmp_path):
    folder = _run(tmp_path, HEAD +
                  "| worst setup slack after routing, slow Liberty corner, 5 % derate | at least 0 "
                  "| -0.262 | ns | tt | -0.262 | -0.262 | failed |\n")
    _, rows = datasheet.read_run(folder)
    assert [(r.name, r.bench, r.stretch) for r in rows] == [("flow_setup_ss", "flow", False)]
    t = datasheet.table(rows + [datasheet.Row("timing_margin", "t", "at least 0.3", "0.4", "UI",
                                              "ss", "met", "model", True)])
    assert "| flow_setup_ss |" in t and "stock OpenROAD flow" in t
    assert "| timing_margin (stretch) |" in t
    assert t.splitlines()[-1].endswith("| model estimate (statistical eye, stated noise and jitter) |")


def test_every_row_of_the_limits_is_in_the_readme_table():
    # A row locked later (the lock of 2026-12-21 added eight) must reach the README's table too.
    names = [row["name"] for row in datasheet._limits()]
    assert sorted(set(names) - set(datasheet.README_ROWS)) == []
