import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import run_profile  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_runs_and_fault_reruns_are_timed_apart(tmp_path):
    make_run(tmp_path / "spec/amp/tt", 1000, 1090)
    make_run(tmp_path / "spec/amp/ss_cold", 1000, 1030)
    make_run(tmp_path / "faults/header_on/run/spec/pdown/tt", 2000, 2060)
    found = run_profile.runs(tmp_path)
    assert sorted(found[("amp", "")]) == [30, 90]
    assert found[("pdown", "header_on")] == [60]
    text = run_profile.table(found)
    assert "amp" in text and "2.0" in text and "3.0" in text


def test_a_link_to_an_older_build_is_not_timed(tmp_path):
    make_run(tmp_path / "spec/cal/tt", 1000, 1500)
    build = tmp_path / "logic.vvp"
    build.write_text("x")
    os.utime(build, (100, 100))
    (tmp_path / "spec/cal/tt/logic.vvp").symlink_to(build)
    assert run_profile.runs(tmp_path)[("cal", "")] == [500]


def test_a_run_folder_without_its_output_fails(tmp_path):
    folder = tmp_path / "spec/amp/tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x")
    with pytest.raises(SystemExit):
        run_profile.runs(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_profile.runs(tmp_path)
