"""report.faults: the planted faults' table from a sign-off run's report.json (a made-up one in
tests/cases/faults_run), and a clear failure on a missing or garbled input."""
import json
import shutil
from pathlib import Path

import pytest

from report import faults

CASE = Path(__file__).resolve().parent / "cases" / "faults_run"


def _rows(text):
    return [line for line in text.splitlines() if line.startswith("| `")]


def test_known_answer_in_the_configuration_order():
    text = faults.render(CASE, "abc1234")
    rows = _rows(text)
    assert [r.split("|")[1].strip() for r in rows] == [
        "`logic_unreset_word`", "`circuit_preamp_half_load`", "`circuit_zq_replica_no_spread`",
        "`flow_derate_slip`"]
    by_name = {r.split("|")[1].strip().strip("`"): [c.strip() for c in r.split("|")[2:-1]]
               for r in rows}
    # a fault that passed was caught; one that failed was not (the two must not swap)
    assert by_name["logic_unreset_word"][:2] == ["`spec:logic_reset`", "caught"]
    assert by_name["circuit_preamp_half_load"][:2] == ["`spec:model_eye_height`", "not caught"]
    # signoff's words are kept, a '|' in them written '/'
    assert by_name["circuit_zq_replica_no_spread"][2] == "caught by spec:zq_drive_pu: 44.66 ohm / 36 to 44, ss"
    assert "at commit abc1234; that run ended SIGNOFF OPEN, 3 of 4 planted faults caught. Do not edit." in text
    assert text.startswith(faults.BEGIN) and text.endswith(faults.END)


def test_written_between_the_markers_only(tmp_path):
    page = tmp_path / "faults.md"
    page.write_text(f"# head\n\n{faults.BEGIN}\nold\n{faults.END}\n\ntail\n")
    faults.write(CASE, "abc1234", page=page)
    text = page.read_text()
    assert text.startswith("# head\n\n" + faults.BEGIN) and text.endswith(faults.END + "\n\ntail\n")
    assert "old" not in text and len(_rows(text)) == 4


def test_missing_report_fails(tmp_path):
    with pytest.raises(faults.FaultsError, match="report.json is missing"):
        faults.render(tmp_path, "abc1234")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": {"faults": ')
    with pytest.raises(faults.FaultsError, match="garbled"):
        faults.render(tmp_path, "abc1234")


def test_run_without_faults_check_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PARTIAL", "checks": {}}))
    with pytest.raises(faults.FaultsError, match="no faults check"):
        faults.render(tmp_path, "abc1234")


def test_a_fault_the_run_did_not_judge_fails(tmp_path):
    report = json.loads((CASE / "report.json").read_text())
    report["checks"]["faults"]["items"].pop(0)       # flow_derate_slip
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(faults.FaultsError, match="judged no fault flow_derate_slip"):
        faults.render(tmp_path, "abc1234")


def test_an_unknown_status_fails(tmp_path):
    report = json.loads((CASE / "report.json").read_text())
    report["checks"]["faults"]["items"][0]["status"] = "skipped"
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(faults.FaultsError, match="status 'skipped'"):
        faults.render(tmp_path, "abc1234")


def test_page_without_markers_fails_and_is_left_alone(tmp_path):
    page = tmp_path / "faults.md"
    page.write_text("# no markers\n")
    with pytest.raises(faults.FaultsError, match="needs one"):
        faults.write(CASE, "abc1234", page=page)
    assert page.read_text() == "# no markers\n"


def test_the_project_page_has_its_markers():
    text = faults.PAGE.read_text()
    assert text.count(faults.BEGIN) == 1 and text.count(faults.END) == 1


def test_main_exits_1_with_a_message(tmp_path, capsys):
    assert faults.main([str(tmp_path), "abc1234"]) == 1
    assert "faults: " in capsys.readouterr().err
