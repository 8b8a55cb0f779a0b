"""The main job's exit status (`make lane`) and the other make targets that call `signoff sim`:
bench/sim_job.py on recorded outputs of signoff, and the Makefile's recipes themselves, run by make
with a stand-in for signoff that replays a recorded output with its exit status
(tests/cases/sim_job/, where each file's origin is written down)."""
import os
import stat
import subprocess
from pathlib import Path

import pytest

from bench import sim_job

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sim_job"
LANE_POINTS = ["--point", "tt", "--point", "tt cwire=3e-16"]


def _text(name):
    return (CASES / name).read_text()


# --- bench/sim_job.py on each kind of recorded output -------------------------------------------

def test_every_row_met_is_a_job_that_ran():
    got = sim_job.judge(_text("lane_all_met.log"), 0, "lane", ["tt", "tt cwire=3e-16"])
    assert [g.split(":")[0] for g in got] == ["lane tt", "lane tt cwire=3e-16"]
    assert "errors=0" in got[0]


def test_a_pending_row_not_measured_is_a_job_that_ran():
    text = _text("lane_pending_not_measured.log")
    assert "not measured" in text                    # the case is what it says
    got = sim_job.judge(text, 1, "lane", ["tt", "tt cwire=3e-16"])
    assert len(got) == 2


def test_a_lane_point_without_figures_is_a_job_that_did_not_run():
    with pytest.raises(sim_job.JobError, match="lane tt'.*exited with 2"):
        sim_job.judge(_text("lane_point_failed.log"), 1, "lane", ["tt", "tt cwire=3e-16"])


def test_one_point_failed_the_other_ran():
    """The doubled-wire point's figures line replaced by a failure: the job did not run, whichever
    point it is."""
    lines = _text("lane_all_met.log").splitlines()
    failed = _text("lane_point_failed.log").splitlines()
    for label in ("tt", "tt cwire=3e-16"):
        good = [ln for ln in lines if not ln.startswith(f"lane {label}:")]
        bad = [ln for ln in failed if ln.startswith(f"lane {label}:")]
        with pytest.raises(sim_job.JobError, match=f"'lane {label}'"):
            sim_job.judge("\n".join(bad + good), 1, "lane", ["tt", "tt cwire=3e-16"])


def test_a_missing_point_a_garbled_line_and_an_empty_log_fail():
    lines = _text("lane_all_met.log").splitlines()
    one = "\n".join(ln for ln in lines if not ln.startswith("lane tt cwire"))
    with pytest.raises(sim_job.JobError, match="printed no line"):
        sim_job.judge(one, 0, "lane", ["tt", "tt cwire=3e-16"])
    garbled = "\n".join(ln.replace("errors=0", "errors 0") for ln in lines)
    with pytest.raises(sim_job.JobError, match="not a figures line"):
        sim_job.judge(garbled, 0, "lane", ["tt", "tt cwire=3e-16"])
    with pytest.raises(sim_job.JobError, match="printed nothing"):
        sim_job.judge("", 0, "lane", ["tt"])


def test_signoff_stopped_is_a_job_that_did_not_run():
    """Exit 2 (a configuration signoff cannot read) or any status but 0 and 1, with the figures
    printed all the same."""
    for status in (2, 3, 124):
        with pytest.raises(sim_job.JobError, match=f"exited with {status}"):
            sim_job.judge(_text("lane_all_met.log"), status, "lane", ["tt", "tt cwire=3e-16"])


def test_points_by_count():
    text = _text("term_pending_not_measured.log")
    assert len(sim_job.judge(text, 1, "term", 2)) == 2
    with pytest.raises(sim_job.JobError, match="2 points printed a line, 1 expected"):
        sim_job.judge(text, 1, "term", 1)
    with pytest.raises(sim_job.JobError, match="0 points printed a line"):
        sim_job.judge(text, 1, "lane", 1)


def test_the_command_line_writes_figures_only_when_the_job_ran(tmp_path):
    out = tmp_path / "figures.txt"
    rc = sim_job.main([str(CASES / "lane_pending_not_measured.log"), "--status", "1", "--bench",
                       "lane", *LANE_POINTS, "--figures", str(out)])
    assert rc == 0 and out.read_text().count("\nlane ") == 1
    out.unlink()
    rc = sim_job.main([str(CASES / "lane_point_failed.log"), "--status", "1", "--bench", "lane",
                       *LANE_POINTS, "--figures", str(out)])
    assert rc == 1 and not out.exists()
    rc = sim_job.main([str(tmp_path / "none.log"), "--status", "0", "--bench", "lane",
                       *LANE_POINTS])
    assert rc == 1


# --- the Makefile's recipes with a stand-in for signoff ------------------------------------------

def _stand_in(tmp_path, log, status):
    """A `signoff` that prints a recorded output and exits with its recorded status."""
    exe = tmp_path / "signoff-replay"
    exe.write_text(f"#!/usr/bin/env bash\ncat '{CASES / log}'\nexit {status}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return exe


def _make(tmp_path, target, log, status):
    args = ["make", "--no-print-directory", "-C", str(ROOT), target,
            f"SIGNOFF={_stand_in(tmp_path, log, status)}",
            f"LANE_OUT={tmp_path / 'lane'}", f"LANE_LOG={tmp_path / 'lane-tt.log'}",
            f"LANE_PLOTS={tmp_path / 'plots'}", f"LOGS={tmp_path / 'logs'}"]
    env = dict(os.environ, MAKEFLAGS="")
    return subprocess.run(args, capture_output=True, text=True, env=env)


def _figures(tmp_path):
    return tmp_path / "lane/spec/lane/tt/figures.txt"


@pytest.mark.parametrize("log,status", [("lane_all_met.log", 0),
                                        ("lane_pending_not_measured.log", 1)])
def test_main_job_recipe_ends_0_when_both_points_ran(tmp_path, log, status):
    r = _make(tmp_path, str(_figures(tmp_path)), log, status)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "the job ran" in r.stdout
    assert _figures(tmp_path).read_text().startswith("lane tt: ")
    # signoff's rows are shown as it printed them, nothing filtered
    assert (tmp_path / "lane-tt.log").read_text() == _text(log)
    assert _text(log).splitlines()[-2] in r.stdout


def test_main_job_recipe_fails_when_a_lane_point_did_not_run(tmp_path):
    r = _make(tmp_path, str(_figures(tmp_path)), "lane_point_failed.log", 1)
    assert r.returncode != 0
    assert "the job did not run" in r.stderr
    assert not _figures(tmp_path).exists()


def test_main_job_fails_when_the_plots_fail(tmp_path):
    """Both points ran (as recorded) but the run folder holds no waveform: the plotting step fails,
    and so does `make lane`."""
    r = _make(tmp_path, "lane", "lane_all_met.log", 0)
    assert _figures(tmp_path).exists()
    assert r.returncode != 0
    assert not (tmp_path / "plots").exists() or not any((tmp_path / "plots").iterdir())


def test_model_recipe_judges_the_job_not_the_rows(tmp_path):
    r = _make(tmp_path, "model", "term_pending_not_measured.log", 1)
    # the term bench's output is no model point: the recipe says the job did not run
    assert r.returncode != 0 and "model" in r.stderr
