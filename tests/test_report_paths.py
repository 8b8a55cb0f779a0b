"""Generated pages name no folder outside the project (report.paths)."""
from report import paths


def test_inside_the_project_relative(tmp_path):
    root = tmp_path / "clone"
    (root / "build/signoff/dataslice/spec/lane/tt").mkdir(parents=True)
    assert paths.shown(root / "build/signoff/dataslice", root) == "build/signoff/dataslice"
    assert paths.shown(root / "build/signoff/dataslice/spec/lane/tt", root) == \
        "build/signoff/dataslice/spec/lane/tt"


def test_outside_the_project_named_run(tmp_path):
    root = tmp_path / "clone"
    root.mkdir()
    elsewhere = tmp_path / "runs" / "x"
    assert paths.shown(elsewhere, root) == "RUN"
    assert paths.shown(elsewhere / "spec" / "lane" / "tt", root) == "RUN/spec/lane/tt"
    assert paths.shown(elsewhere / "faults" / "f" / "run" / "spec" / "zq" / "ss", root) == \
        "RUN/faults/f/run/spec/zq/ss"   # from the first of them: a fault's rerun stays a fault's
    assert str(tmp_path) not in paths.shown(elsewhere / "spec", root)
