import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from cpu_table import FINISHED, run_seconds  # noqa: E402


def make_run(folder, log, start, end):
    folder.mkdir()
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(log)
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_finished_run_is_timed(tmp_path):
    print("a run that took 120 s")
    make_run(tmp_path / "ss_cold", f"Circuit\n{FINISHED}\n", 1000.0, 1120.0)
    assert run_seconds(tmp_path / "ss_cold") == pytest.approx(120.0)


def test_killed_run_fails(tmp_path):
    print("a run killed by its time-out")
    make_run(tmp_path / "ss_cold", "Circuit\nInitial Transient Solution\n", 1000.0, 1052.0)
    with pytest.raises(FileNotFoundError):
        run_seconds(tmp_path / "ss_cold")


def test_missing_folder_fails(tmp_path):
    print("a folder with no run")
    with pytest.raises(FileNotFoundError):
        run_seconds(tmp_path / "absent")
