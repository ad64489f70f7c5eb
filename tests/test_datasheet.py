import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402
from kavos.waves import WaveError  # noqa: E402
from synthetic import stage_record, write_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXTRACTED = "* The cells of bench {bench}\n* kavos_core, extracted by Magic\n.subckt kavos_core inp inn\n.ends\n"
# the offset bench: the comparator's schematic, with the standard cells inside it extracted from the kit's layouts
SCHEMATIC = "* The cells of bench {bench}\n* sky130_fd_sc_hd__nand2_1, extracted by Magic\n.subckt sky130_fd_sc_hd__nand2_1 A B\n.ends\n"


def make_run(folder, values="datasheet_values.csv"):
    # a run folder with the known values and the netlists each bench left
    spec = folder / "kavos" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / values, spec / "values.csv")
    for bench in ("function", "sfdr", "settle", "swing"):
        for corner in ("tt", "ss_cold", "ff_hot"):
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "cells.spice").write_text(EXTRACTED.format(bench=bench))
    for corner in ("tt_temp_85", "ss_cold_temp_85", "ff_hot_temp_85"):
        (spec / "noise" / corner).mkdir(parents=True)
        (spec / "noise" / corner / "cells.spice").write_text(EXTRACTED.format(bench="noise"))
    for sample in range(1, 4):
        (spec / "offset" / f"tt_sample_{sample}").mkdir(parents=True)
        (spec / "offset" / f"tt_sample_{sample}" / "cells.spice").write_text(SCHEMATIC.format(bench="offset"))
    core = folder / "kavos_core" / "spec"
    (core / "core" / "tt").mkdir(parents=True)
    (core / "core" / "tt" / "cells.spice").write_text(EXTRACTED.format(bench="core"))
    shutil.copy(CASES / "datasheet_core_values.csv", core / "values.csv")
    return folder


def by_name(rows):
    return {row.name: row for row in rows}


def test_known_values_give_min_typ_max_and_views(tmp_path):
    print("known values.csv of both configurations")
    corners, rows = datasheet.read_rows(make_run(tmp_path))
    assert corners == {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
    rows = by_name(rows)

    gain = datasheet.summarize(rows["gain"], corners)
    assert (gain.low, gain.typical, gain.high) == pytest.approx((1.85, 1.91, 2.01))
    assert gain.cells == {"tt": "1.9, 1.92", "ss_cold": "1.85, 1.86", "ff_hot": "1.95, 2.01"}
    assert gain.status == "not met"

    mismatch = datasheet.summarize(rows["sfdr_mismatch"], corners)
    assert (mismatch.low, mismatch.typical, mismatch.high) == pytest.approx((61.5, 66.0, 70.0))
    assert mismatch.cells == {"tt": "61.5 to 70"}
    assert "3 samples" in mismatch.label

    snr = datasheet.summarize(rows["snr"], corners)
    assert (snr.typical, snr.status) == (75.0, "met")
    assert "85 C" in snr.label
    settling = datasheet.summarize(rows["settling"], corners)
    assert settling.typical is None and settling.high == 0.5
    assert datasheet.summarize(rows["function"], corners).status == "not met"
    assert datasheet.summarize(rows["core_area"], corners).status == "printed"
    assert datasheet.summarize(rows["model_sfdr"], corners).status == "not yet measured"

    views = {name: row.view for name, row in rows.items()}
    assert views["gain"] == views["snr"] == views["core_gain"] == views["core_area"] == "extracted"
    assert views["offset_sigma"] == "schematic"
    assert views["model_sfdr"] is None


def test_table_rows_and_order(tmp_path):
    print("the generated table holds every row, measured ones first")
    corners, rows = datasheet.read_rows(make_run(tmp_path))
    table = datasheet.spec_table(rows, corners, "test run")
    lines = [line for line in table.splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    names = [line.split("|")[1].strip() for line in lines]
    assert len(names) == 20
    assert names.index("core_gain") < names.index("model_sfdr")
    gain = lines[names.index("gain")]
    assert "| 1.8 to 2 | 1.9, 1.92 | 1.85, 1.86 | 1.95, 2.01 | 1.85 | 1.91 | 2.01 | V/V | extracted | function | not met |" in gain
    assert "test run" in table


def test_pending_reasons_cover_every_unmeasured_row(tmp_path):
    print("rows without a figure are listed with their reason")
    _, rows = datasheet.read_rows(make_run(tmp_path))
    text = datasheet.pending_list(rows, {"kavos:spec:model_sfdr": "the model is not built yet"})
    assert "`model_sfdr`, `model_sndr`: the model is not built yet." in text
    assert "`logic_bench`" in text and "`flow_hold_slack`" in text


@pytest.mark.parametrize("case", ["datasheet_values_garbled.csv", "garbled_waves.txt", "no_such_file.csv"])
def test_bad_values_file_fails(tmp_path, case):
    print(f"values.csv from {case}")
    spec = tmp_path / "kavos" / "spec"
    spec.mkdir(parents=True)
    if (CASES / case).exists():
        shutil.copy(CASES / case, spec / "values.csv")
    with pytest.raises(DatasheetError):
        datasheet.read_rows(tmp_path)


def test_values_file_without_figures_fails(tmp_path):
    print("a values.csv with its header alone")
    make_run(tmp_path)
    (tmp_path / "kavos" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no figure"):
        datasheet.read_rows(tmp_path)


def test_unknown_row_and_wrong_unit_fail(tmp_path):
    print("a row the limits do not name, and a unit they do not give")
    make_run(tmp_path)
    values = tmp_path / "kavos" / "spec" / "values.csv"
    text = values.read_text()
    values.write_text(text + "sfdr_best,tt,90.0,dB,schematic\n")
    with pytest.raises(DatasheetError, match="not in the limits"):
        datasheet.read_rows(tmp_path)
    values.write_text(text.replace("settling,ss_cold,0.5,mV", "settling,ss_cold,0.5,V"))
    with pytest.raises(DatasheetError, match="unit"):
        datasheet.read_rows(tmp_path)


def copy_documents(folder):
    root = Path(datasheet.ROOT)
    shutil.copy(root / "doc" / "datasheet.md", folder / "datasheet.md")
    shutil.copy(root / "README.md", folder / "README.md")
    return {name: (folder / name).read_text() for name in ("datasheet.md", "README.md")}


def run_main(run, documents):
    return datasheet.main(["--run", "test run", "--build", str(run), "--datasheet", str(documents / "datasheet.md"),
                           "--readme", str(documents / "README.md"), "--plots", str(documents)])


@pytest.mark.parametrize("waves", [None, "garbled_waves.txt", "short_row_waves.txt"])
def test_bad_waves_write_nothing(tmp_path, waves):
    print(f"sfdr waves at the worst corner: {waves or 'missing'}")
    run = make_run(tmp_path / "run")
    if waves:
        shutil.copy(CASES / waves, run / "kavos" / "spec" / "sfdr" / "ss_cold" / "waves.txt")
    documents = tmp_path / "doc"
    documents.mkdir()
    before = copy_documents(documents)
    assert run_main(run, documents) == 1
    assert {name: (documents / name).read_text() for name in before} == before
    assert not list(documents.glob("*.png"))


def test_model_record_plots(tmp_path):
    print("a short synthetic model record")
    spec = tmp_path / "spec"
    (spec / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "model_record.txt", spec / "model" / "tt" / "model_1024.txt")
    assert len(datasheet.read_model_record(CASES / "model_record.txt")) == 64
    png, text = datasheet.model_part(spec, "test run")
    assert png.startswith(b"\x89PNG") and len(png) < datasheet.PLOT_BYTES
    assert "64-point spectrum" in text and "test run" in text


def test_missing_model_record_is_said(tmp_path):
    print("no model bench, then a model bench without its record")
    png, text = datasheet.model_part(tmp_path / "spec", "test run", "the model is not built yet")
    assert png is None
    assert "is missing" in text and "the model is not built yet" in text
    (tmp_path / "spec" / "model").mkdir(parents=True)
    png, text = datasheet.model_part(tmp_path / "spec", "test run")
    assert png is None and "wrote no model_1024.txt" in text


def test_garbled_model_record_fails():
    print("a model record with several values on a line")
    with pytest.raises(DatasheetError):
        datasheet.read_model_record(CASES / "garbled_waves.txt")


def test_parts_between_markers():
    print("only the text between one pair of markers is rewritten")
    text = f"intro\n{datasheet.marker('spec')}\nold\n{datasheet.marker('spec', end=True)}\noutro\n"
    new = datasheet.replace_part(text, "spec", "new table", "test.md")
    assert new == f"intro\n{datasheet.marker('spec')}\nnew table\n{datasheet.marker('spec', end=True)}\noutro\n"
    with pytest.raises(DatasheetError):
        datasheet.replace_part("no markers here\n", "spec", "table", "test.md")
    with pytest.raises(DatasheetError):
        datasheet.replace_part(text + text, "spec", "table", "test.md")


def test_waves_of_another_run_fail():
    print("a figure from the waves that values.csv does not hold")
    datasheet.agree(77.17041, 77.1704, "sfdr at ss_cold")
    with pytest.raises(DatasheetError, match="sfdr at ss_cold"):
        datasheet.agree(76.9, 77.1704, "sfdr at ss_cold")


# half gains of datasheet_values.csv, positive half first
GAINS = {"tt": (1.90, 1.92), "ss_cold": (1.85, 1.86), "ff_hot": (1.95, 2.01)}
FUNCTION_VD = 2 * np.array([0.010, -0.025, 0.050, -0.080, 0.110, -0.140, 0.170, -0.200,
                            0.230, -0.260, 0.290, -0.320, 0.350, -0.375, 0.390, -0.400])


def write_function_waves(spec, gains=GAINS):
    # write each corner's function record with the half gains values.csv holds
    d1 = np.where(FUNCTION_VD > 0, 1, -1)
    for corner, (positive, negative) in gains.items():
        residue = np.where(d1 > 0, positive, negative) * FUNCTION_VD - d1 * 0.64 + 0.002
        write_table(spec / "function" / corner / "waves.txt", stage_record(FUNCTION_VD, residue, d1))


def test_function_residue_plots_at_every_corner(tmp_path):
    print("function records whose half gains match values.csv")
    run = make_run(tmp_path)
    spec = run / "kavos" / "spec"
    write_function_waves(spec)
    corners, rows = datasheet.read_rows(run)
    png, sources = datasheet.function_part(spec, rows, corners)
    assert png.startswith(b"\x89PNG") and len(png) < datasheet.PLOT_BYTES
    assert sources == [spec / "function" / corner / "waves.txt" for corner in corners]


def test_function_residue_of_another_run_fails(tmp_path):
    print("function records with the halves swapped at ss_cold")
    run = make_run(tmp_path)
    spec = run / "kavos" / "spec"
    write_function_waves(spec, dict(GAINS, ss_cold=(1.86, 1.85)))
    corners, rows = datasheet.read_rows(run)
    with pytest.raises(DatasheetError, match="gain at ss_cold"):
        datasheet.function_part(spec, rows, corners)


@pytest.mark.parametrize("waves", [None, "garbled_waves.txt"])
def test_bad_function_waves_fail(tmp_path, waves):
    print(f"function waves at ff_hot: {waves or 'missing'}")
    run = make_run(tmp_path)
    spec = run / "kavos" / "spec"
    write_function_waves(spec)
    (spec / "function" / "ff_hot" / "waves.txt").unlink()
    if waves:
        shutil.copy(CASES / waves, spec / "function" / "ff_hot" / "waves.txt")
    corners, rows = datasheet.read_rows(run)
    with pytest.raises(WaveError):
        datasheet.function_part(spec, rows, corners)


def test_printed_fit_comes_from_the_function_bench(tmp_path):
    print("shift_v and offset_mv from the function bench's post.log, ready_drift_mv from the swing bench's")
    spec = tmp_path / "spec"
    logs = {"function": "shift_v = 0.63318\noffset_mv = -1.55449\n",
            "sfdr": "gain_dc = 1.866\nshift_v = 0.6335\nhd3_dbc = -84.1\npower_mw = 0.454\nref_power_mw = 0.0306\n",
            "settle": "tau_ns = 0.316\n",
            "noise": "ktc_snr_db = 82.6\nhold_snr_db = 76.0\n",
            "swing": "margin_v = 0.0986\nready_drift_mv = 10.14\n"}
    for bench, text in logs.items():
        (spec / bench / ("tt_temp_85" if bench == "noise" else "tt")).mkdir(parents=True)
        (spec / bench / ("tt_temp_85" if bench == "noise" else "tt") / "post.log").write_text(text)
    table = datasheet.printed_table(spec, {"tt": 1.8}, "test run")
    assert "| S, least-squares fit of 16 DC conversions | function | 633.2 | mV |" in table
    assert "| residue offset, same fit | function | -1.554 | mV |" in table
    assert "| movement of the residue over ready, full-scale 9.375 MHz sine | swing | 10.14 | mV |" in table

    # a swing log from before the drift was printed
    (spec / "swing" / "tt" / "post.log").write_text("margin_v = 0.0986\n")
    with pytest.raises(DatasheetError, match="printed no ready_drift_mv"):
        datasheet.printed_table(spec, {"tt": 1.8}, "test run")
    (spec / "swing" / "tt" / "post.log").write_text(logs["swing"])

    # a function log without the fit
    (spec / "function" / "tt" / "post.log").write_text("good = 16\n")
    with pytest.raises(DatasheetError, match="printed no shift_v"):
        datasheet.printed_table(spec, {"tt": 1.8}, "test run")
