import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from cpu_table import FINISHED, cpu_seconds, run_seconds  # noqa: E402


def make_run(folder, log):
    folder.mkdir()
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(log)


def test_finished_run_is_timed(tmp_path):
    print("a run whose rusage gave 120.5 s")
    make_run(tmp_path / "ss_cold", f"Circuit\nTotal analysis time (seconds) = 120.5\n{FINISHED}\n")
    assert cpu_seconds(tmp_path / "ss_cold") == pytest.approx(120.5)


def test_last_rusage_counts(tmp_path):
    print("two rusage prints, 12 s after the first analysis and 30 s in all")
    log = f"Total analysis time (seconds) = 12\nTotal analysis time (seconds) = 30\n{FINISHED}\n"
    make_run(tmp_path / "tt", log)
    assert cpu_seconds(tmp_path / "tt") == pytest.approx(30.0)


def test_killed_run_fails(tmp_path):
    print("a run killed by its time-out")
    make_run(tmp_path / "ss_cold", "Circuit\nInitial Transient Solution\n")
    with pytest.raises(FileNotFoundError):
        cpu_seconds(tmp_path / "ss_cold")


def test_run_without_rusage_fails(tmp_path):
    print("a finished run that printed no rusage time")
    make_run(tmp_path / "tt", f"Circuit\nTotal analysis time (seconds) = \n{FINISHED}\n")
    with pytest.raises(FileNotFoundError):
        cpu_seconds(tmp_path / "tt")


def test_missing_folder_fails(tmp_path):
    print("a folder with no run")
    with pytest.raises(FileNotFoundError):
        cpu_seconds(tmp_path / "absent")


def test_model_bench_sums_its_decks(tmp_path):
    print("the model bench's stage, offset and noise decks, 600, 15 and 20 s")
    (tmp_path / "tt").mkdir()
    for deck, seconds in (("stage", 600), ("offset", 15), ("noise", 20)):
        make_run(tmp_path / "tt" / deck, f"Total analysis time (seconds) = {seconds}\n{FINISHED}\n")
    assert run_seconds(tmp_path / "tt") == pytest.approx(635.0)
    (tmp_path / "tt" / "noise" / "run.log").write_text("Circuit\n")
    with pytest.raises(FileNotFoundError):
        run_seconds(tmp_path / "tt")

