import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from cpu_table import FINISHED, cpu_seconds, main, read_figures, run_figures, run_seconds  # noqa: E402

CASES = Path(__file__).parent / "cases"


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



def test_iterations_are_read(tmp_path, capsys):
    print("offset at tt as ngspice printed it, beside a copy with twice the iterations")
    log = (CASES / "rusage_offset_tt.txt").read_text()
    (tmp_path / "offset").mkdir()
    make_run(tmp_path / "offset" / "ss_cold", log.replace("Total iterations = 169715", "Total iterations = 339430"))
    make_run(tmp_path / "offset" / "tt", log)
    figures = read_figures(tmp_path / "offset" / "tt")
    assert (figures.iterations, figures.accepted, figures.rejected) == (169715, 36530, 8732)
    assert figures.seconds == pytest.approx(12.8196)
    assert read_figures(tmp_path / "offset" / "ss_cold").iterations == 339430

    print("the table gives each run its own iterations and their sum")
    assert main(["--runs", str(tmp_path), "offset"]) == 0
    table = [line for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    assert table[2] == "| offset | ss_cold | 13 | 339430 | 36530 | 8732 |"
    assert table[3] == "| offset | tt | 13 | 169715 | 36530 | 8732 |"
    assert table[4] == "| all | 2 of 2 runs measured | 26 | 509145 | 73060 | 17464 |"


@pytest.mark.parametrize("case", ["rusage_garbled.txt", "rusage_no_iterations.txt"])
def test_bad_iteration_line_fails(tmp_path, capsys, case):
    print(f"a finished run whose iteration line is wrong: {case}")
    (tmp_path / "offset").mkdir()
    make_run(tmp_path / "offset" / "tt", (CASES / case).read_text())
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "offset" / "tt")
    assert cpu_seconds(tmp_path / "offset" / "tt") == pytest.approx(12.8196)

    print("the table reports it as not measured and exits non-zero")
    assert main(["--runs", str(tmp_path), "offset"]) == 1
    table = [line for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    assert "not measured" in table[2]
    assert table[3].startswith("| all | 0 of 1 runs measured |")


def test_model_bench_counts_every_deck(tmp_path):
    print("the model bench with a fourth deck, aperture, beside stage, offset and noise")
    (tmp_path / "tt").mkdir()
    for deck, iterations in (("stage", 400000), ("offset", 170000), ("noise", 30000), ("aperture", 200000)):
        make_run(tmp_path / "tt" / deck, f"Total iterations = {iterations}\nTotal analysis time (seconds) = 10\n{FINISHED}\n")
    (tmp_path / "tt" / "model_32").mkdir()
    figures = run_figures(tmp_path / "tt")
    assert (figures.iterations, figures.seconds) == (800000, pytest.approx(40.0))

    print("a deck that was written but left no log")
    (tmp_path / "tt" / "aperture" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_figures(tmp_path / "tt")
