#!/usr/bin/env python3
"""kavos datasheet tables and plots"""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from kavos import benches  # noqa: E402
from kavos.conversions import find_conversions, stack_edges  # noqa: E402
from kavos.figures import settling_error  # noqa: E402
from kavos.fit import FitError, half_gains  # noqa: E402
from kavos.spectrum import SpectrumError, bin_powers, sfdr_db  # noqa: E402
from kavos.waves import WaveError, read_table  # noqa: E402

CONFIGS = ("kavos", "kavos_core")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_RATE = 20e6
PLOT_BYTES = 60_000
MODEL_CORNER = "tt"
MODEL_RECORD = "model_1024.txt"
SETTLE_READ = 5e-9
SETTLE_FLOOR_MV = 1e-3
AGREEMENT = 1e-5

# Benches that leave no SPICE netlist in their run folders: the model bench runs the
# real-number model, and the area row is read from the drawn core itself.
# the logic bench runs the RTL around the model; the flow times the routed sequencer with its extracted parasitics
FIXED_VIEWS = {"model": "model", "logic": "model", "flow": "extracted", "kavos_core": "extracted"}
# The standard cells are extracted in every bench, so a bench reads as extracted only where the drawn core is.
EXTRACTED_MARK = "* kavos_core, extracted by Magic"

DESCRIPTIONS = {
    "function_tt": "good conversions of 16, tt alone",
    "function": "good conversions of 16",
    "sfdr": "SFDR of the rebuilt 32-point sine at 9.375 MHz",
    "sfdr_mismatch": "SFDR with device mismatch",
    "sfdr_typical": "SFDR at tt",
    "gain": "gain G of each sign half",
    "settling": "residue error 5 ns after the stack edge",
    "snr": "SNR, .noise of the hold network and kT/C",
    "offset_sigma": "sign comparator offset",
    "power": "supply power, sine input",
    "node_range": "least margin of a stack node to -0.3 V and VDD + 0.3 V",
    "model_sfdr": "SFDR error of the model against the stage",
    "model_sndr": "SNDR of the model, 1024 points",
    "core_area": "bounding box of kavos_core",
    "logic_bench": "failures of the sequencer's RTL bench",
    "logic_reset": "unknown outputs after reset, RTL",
    "flow_violations": "violations of the routed sequencer",
    "flow_setup_slack": "worst setup slack of the routed sequencer",
    "flow_hold_slack": "worst hold slack of the routed sequencer",
    "core_gain": "gain of the drawn core alone, each half",
}

# printed figures: bench, name, label, unit, scale
PRINTED = [
    ("sfdr", "gain_dc", "G, mean slope of the halves over four DC conversions", "V/V", 1.0),
    ("sfdr", "shift_v", "S, from vd = 0 converted once each way", "mV", 1e3),
    ("function", "shift_v", "S, least-squares fit of 16 DC conversions", "mV", 1e3),
    ("function", "offset_mv", "residue offset, same fit", "mV", 1.0),
    ("sfdr", "hd3_dbc", "third harmonic of the rebuilt sine", "dBc", 1.0),
    ("sfdr", "power_mw", "supply power, sine input", "mW", 1.0),
    ("sfdr", "ref_power_mw", "power drawn from vcm and vhalf", "mW", 1.0),
    ("settle", "tau_ns", "time constant of the stacked network", "ns", 1.0),
    ("swing", "ready_drift_mv", "movement of the residue over ready, full-scale 9.375 MHz sine", "mV", 1.0),
    ("noise", "ktc_snr_db", "SNR of the frozen kT/C alone, 85 C", "dB", 1.0),
    ("noise", "hold_snr_db", "SNR of the hold network's noise alone, 85 C", "dB", 1.0),
]
PRINTED_LINE = re.compile(r"^(\w+) = (\S+)$")


class DatasheetError(ValueError):
    """A run that cannot give the datasheet."""


@dataclass
class Figure:
    where: str
    corner: str | None
    qualifier: str
    value: float
    netlist: str


@dataclass
class Row:
    name: str
    config: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    figures: list = field(default_factory=list)
    view: str | None = None


@dataclass
class Summary:
    label: str
    cells: dict
    low: float | None
    typical: float | None
    high: float | None
    status: str


def report(line):
    print(f"datasheet: {line}", flush=True)


def shown(path):
    # name a file relative to the project
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_limits(path):
    # read corners and rows
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = {corner["name"]: float(corner["vdd"]) for corner in data.get("corner", [])}
    specs = data.get("spec", [])
    if not corners or not specs:
        raise DatasheetError(f"{path} names no corner or no row")
    return corners, specs


def split_where(where, corners):
    # split "tt sample 4" or "tt, sigma of 40 samples" into corner and qualifier
    head, _, rest = where.replace(",", " ", 1).partition(" ")
    if head not in corners:
        return None, ""
    qualifier = re.sub(r"temp=(-?[0-9.]+)", r"\1 C", rest.strip())
    return head, qualifier


def read_values(path, rows, corners):
    # read one values.csv, refusing anything garbled
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    count = 0
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, the header has {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row {name} is not in the limits")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the limits give {rows[name].unit!r}")
        corner, qualifier = split_where(where, corners)
        rows[name].figures.append(Figure(where, corner, qualifier, value, netlist))
        count += 1
    if count == 0:
        raise DatasheetError(f"{path} holds no figure")
    return count


def view_of(bench, spec_folder):
    # tell from the run folders' netlists what a bench simulated
    if bench in FIXED_VIEWS:
        return FIXED_VIEWS[bench]
    netlists = sorted((Path(spec_folder) / bench).glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"cannot tell what the {bench} bench simulated: no cells.spice under {spec_folder}/{bench}")
    extracted = [EXTRACTED_MARK in netlist.read_text(errors="replace") for netlist in netlists]
    if all(extracted):
        return "extracted"
    if not any(extracted):
        return "schematic"
    raise DatasheetError(f"the runs of the {bench} bench simulated the extracted core in some folders only")


def read_rows(build):
    # read both configurations and tag each row
    build = Path(build)
    rows, corners = {}, None
    for config in CONFIGS:
        config_corners, specs = read_limits(ROOT / "signoff" / f"{config}.limits.toml")
        if corners is not None and config_corners != corners:
            raise DatasheetError(f"the corners of {config} differ from those of {CONFIGS[0]}")
        corners = config_corners
        mine = {}
        for spec in specs:
            mine[spec["name"]] = Row(spec["name"], config, spec["figure"].split(".")[0], spec.get("unit", ""),
                                     spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
        report(f"reading {build / config / 'spec' / 'values.csv'}")
        count = read_values(build / config / "spec" / "values.csv", mine, corners)
        report(f"  {count} figures in {len(mine)} rows")
        for name, row in mine.items():
            if row.figures:
                row.view = view_of(row.bench, build / config / "spec")
                if any(figure.netlist == "layout" for figure in row.figures) and row.view != "extracted":
                    raise DatasheetError(f"row {name} was measured on the layout but reads as {row.view}")

            # keep a shared row once, and only if both agree
            if name in rows:
                earlier = [figure.value for figure in rows[name].figures]
                if earlier and row.figures and earlier != [figure.value for figure in row.figures]:
                    raise DatasheetError(f"row {name} differs between {rows[name].config} and {config}")
                if not earlier:
                    rows[name] = row
            else:
                rows[name] = row

    # put measured rows first
    ordered = sorted(rows.values(), key=lambda row: not row.figures)
    return corners, ordered


def read_pending(path):
    # read the open items' reasons
    path = Path(path)
    if not path.is_file():
        return {}
    reasons = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key:
            reasons[key] = reason.strip()
    return reasons


def number(value):
    # format to four significant digits
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value):,}" if abs(value) >= 1e4 else str(int(value))
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def cell(value):
    return number(value) if value is not None else ""


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.low is not None:
        return f"at least {number(row.low)}"
    if row.high is not None:
        return f"at most {number(row.high)}"
    return "none"


def summarize(row, corners):
    # summarize one row
    label = DESCRIPTIONS.get(row.name, row.name)
    qualifiers = sorted({figure.qualifier for figure in row.figures if figure.qualifier})
    samples = [q for q in qualifiers if re.fullmatch(r"sample \d+", q)]
    if samples and len(samples) == len(qualifiers):
        label += f", {len(samples)} samples"
    elif len(qualifiers) == 1:
        label += f", {qualifiers[0]}"
    if row.stretch:
        label += " (stretch)"
    if not row.figures:
        return Summary(label, {}, None, None, None, "not yet measured")

    cells = {}
    for corner in corners:
        mine = [figure for figure in row.figures if figure.corner == corner]
        values = [figure.value for figure in mine]
        if len({figure.where for figure in mine}) > 1:
            cells[corner] = f"{number(min(values))} to {number(max(values))}"
        elif values:
            cells[corner] = ", ".join(number(value) for value in values)

    # take the value at tt as typical, or the median of several
    values = [figure.value for figure in row.figures]
    nominal = [figure.value for figure in row.figures if figure.corner == "tt"] or \
        [figure.value for figure in row.figures if figure.corner is None]
    typical = float(np.median(nominal)) if nominal else None

    if row.low is None and row.high is None:
        status = "printed"
    else:
        met = all((row.low is None or value >= row.low) and (row.high is None or value <= row.high) for value in values)
        status = "met" if met else "not met"
    return Summary(label, cells, min(values), typical, max(values), status)


def spec_table(rows, corners, run):
    # tabulate every row at every corner
    corner_names = list(corners)
    lines = [f"Generated by `make datasheet` (scripts/datasheet.py) from the {run}, "
             "build/signoff/kavos/spec/values.csv and build/signoff/kavos_core/spec/values.csv.", "",
             "| Row | Parameter | Limit | " + " | ".join(corner_names) + " | Min | Typ | Max | Unit | View | Bench | Status |",
             "|---|---|---|" + "---|" * len(corner_names) + "---|---|---|---|---|---|---|"]
    for row in rows:
        summary = summarize(row, corners)
        cells = [summary.cells.get(corner, "") for corner in corner_names]
        bench = row.bench if row.bench not in CONFIGS else "layout"
        lines.append(f"| {row.name} | {summary.label} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {cell(summary.low)} | {cell(summary.typical)} | {cell(summary.high)} | {row.unit} | "
                     f"{row.view or ''} | {bench} | {summary.status} |")
    return "\n".join(lines)


def pending_list(rows, reasons):
    # list the unmeasured rows with their reasons
    by_bench = {}
    for row in rows:
        reason = reasons.get(f"{row.config}:spec:{row.name}")
        if reason:
            by_bench.setdefault(row.bench, reason)
    grouped = {}
    for row in rows:
        if not row.figures:
            reason = reasons.get(f"{row.config}:spec:{row.name}") or by_bench.get(row.bench) or \
                "this run gave no figure"
            grouped.setdefault(reason, []).append(row.name)
    if not grouped:
        return "Every row of the specification was measured in this run."
    lines = []
    for reason, names in grouped.items():
        text = ", ".join(f"`{name}`" for name in names)
        lines.append(f"- {text}: {reason}.")
    return "\n".join(lines)


def readme_table(rows, corners, run):
    # tabulate the README's summary
    lines = [f"Generated by `make datasheet` from the {run}. doc/datasheet.md gives every corner, "
             "the figures printed beside the rows and the plots.", "",
             "| Row | Limit | Min | Typ | Max | Unit | View | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        summary = summarize(row, corners)
        lines.append(f"| {row.name} | {limit_text(row)} | {cell(summary.low)} | {cell(summary.typical)} | "
                     f"{cell(summary.high)} | {row.unit} | {row.view or ''} | {summary.status} |")
    return "\n".join(lines)


def nominal_folders(bench_folder, corners):
    # find each corner's run folder, skipping mismatch samples
    found = {}
    for folder in sorted(Path(bench_folder).glob("*")):
        match = re.fullmatch(r"(\w+?)(?:_temp_-?\d+)?", folder.name)
        if folder.is_dir() and match and match.group(1) in corners:
            found[match.group(1)] = folder
    return found


def read_printed(folder):
    # collect the printed name = value lines
    logs = [folder / name for name in ("post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no post.log or command.log")
    printed = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = PRINTED_LINE.match(line.strip())
        if match:
            try:
                printed.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise DatasheetError(f"{logs[0]}: {line.strip()!r} is not a number") from None
    return printed


def printed_table(spec_folder, corners, run):
    # tabulate the printed figures
    corner_names = list(corners)
    lines = [f"Generated by `make datasheet` from the post.log and command.log files of the {run}. "
             "These figures are printed, not judged.", "",
             "| Figure | Bench | " + " | ".join(corner_names) + " | Unit |",
             "|---|---|" + "---|" * len(corner_names) + "---|"]
    cache = {}
    for bench, name, label, unit, scale in PRINTED:
        if bench not in cache:
            folders = nominal_folders(Path(spec_folder) / bench, corners)
            if not folders:
                raise DatasheetError(f"no run folder of the {bench} bench under {spec_folder}")
            cache[bench] = {corner: read_printed(folder) for corner, folder in folders.items()}
        cells = []
        for corner in corner_names:
            values = cache[bench].get(corner, {}).get(name)
            if corner in cache[bench] and values is None:
                raise DatasheetError(f"the {bench} bench at {corner} printed no {name}")
            cells.append(", ".join(number(value * scale) for value in values) if values else "")
        lines.append(f"| {label} | {bench} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines)


def figure_bytes(figure):
    # render to PNG
    # Leave out the version stamp, so an unchanged plot stays the same byte for byte.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > PLOT_BYTES:
        report(f"warning: a plot takes {len(data) / 1e3:.0f} kB, more than {PLOT_BYTES / 1e3:.0f} kB")
    return data


def agree(measured, recorded, what):
    # check that the waves give the recorded figure, or they belong to another run
    if not math.isclose(measured, recorded, rel_tol=AGREEMENT, abs_tol=1e-9):
        raise DatasheetError(f"{what}: the waves give {measured:.6g}, values.csv holds {recorded:.6g}")


def recorded(rows, name, corner):
    values = [figure.value for row in rows if row.name == name for figure in row.figures
              if figure.corner == corner and not figure.qualifier]
    if not values:
        raise DatasheetError(f"values.csv holds no {name} at {corner}")
    return values


def spectrum_levels(record, signal_bin=None):
    # level each bin against the tone
    power = bin_powers(record)
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:])) + 1
    levels = 10 * np.log10(np.maximum(power, power[signal_bin] * 1e-15) / power[signal_bin])
    return levels, signal_bin


def spectrum_plot(record, signal_bin, title):
    # plot one coherent record's spectrum
    levels, signal_bin = spectrum_levels(record, signal_bin)
    frequency = np.arange(len(levels)) * SAMPLE_RATE / len(record) / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2))
    shown = slice(1, None)
    axes.vlines(frequency[shown], -160, levels[shown], color="tab:blue", linewidth=1.2 if len(record) <= 64 else 0.6)
    if len(record) <= 64:
        axes.plot(frequency[shown], levels[shown], "o", color="tab:blue", markersize=3)
    spurs = np.delete(np.arange(len(levels)), [0, signal_bin])
    worst = spurs[np.argmax(levels[spurs])]
    axes.annotate(f"largest spur {levels[worst]:.1f} dBc", (frequency[worst], levels[worst]),
                  xytext=(6, 6), textcoords="offset points", ha="left", fontsize=8)
    axes.set_ylim(max(-160, levels[shown].min() - 10), 10)
    axes.set_xlim(0, SAMPLE_RATE / 2e6 * 1.03)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure_bytes(figure), float(-levels[worst])


def sfdr_part(spec_folder, rows, corners):
    # plot the rebuilt sine at the corner of least SFDR
    values = {corner: recorded(rows, "sfdr", corner)[0] for corner in corners}
    corner = min(values, key=values.get)
    path = Path(spec_folder) / "sfdr" / corner / "waves.txt"
    report(f"reading {path}")
    table = read_table(path, required=benches.WAVE_SIGNALS)
    _, rebuilt, measured = benches.sfdr_record(table, corners[corner], lambda line: None)
    agree(sfdr_db(rebuilt, benches.SFDR_SIGNAL_BIN), values[corner], f"sfdr at {corner}")
    title = (f"rebuilt input at {corner}, {len(rebuilt)} points, G {measured.gain:.4f}, "
             f"S {measured.shift * 1e3:.2f} mV")
    png, sfdr = spectrum_plot(rebuilt, benches.SFDR_SIGNAL_BIN, title)
    return png, corner, sfdr, path


def function_part(spec_folder, rows, corners):
    # plot the function bench's DC conversions
    figure, axes = plt.subplots(figsize=(6, 3.6))
    sources = []
    for corner, color in zip(corners, ("tab:blue", "tab:red", "tab:green", "tab:purple")):
        path = Path(spec_folder) / "function" / corner / "waves.txt"
        report(f"reading {path}")
        conversions = find_conversions(read_table(path, required=benches.WAVE_SIGNALS), corners[corner])
        if len(conversions) != 16:
            raise DatasheetError(f"{path}: {len(conversions)} conversions, the function deck makes 16")
        vd = np.array([c.vd for c in conversions])
        residue = np.array([c.residue for c in conversions])
        d1 = np.array([c.d1 for c in conversions])
        slopes = half_gains(vd, residue, d1)
        for measured, value in zip((slopes["positive"], slopes["negative"]), recorded(rows, "gain", corner)):
            agree(measured, value, f"gain at {corner}")
        for sign, marker, face in ((1, "o", color), (-1, "s", "none")):
            half = d1 == sign
            order = np.argsort(vd[half])
            axes.plot(vd[half][order], residue[half][order], marker=marker, markerfacecolor=face, color=color,
                      markersize=4, linewidth=0.8, label=f"{corner}, D1 = {sign:+d}")
        sources.append(path)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.axvline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("input vd (V)")
    axes.set_ylabel("residue r (V)")
    axes.set_title("residue of the 16 DC conversions of the function bench", fontsize=9)
    axes.legend(fontsize=6, ncol=3, loc="upper left")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure_bytes(figure), sources


def settle_part(spec_folder, rows, corners, corner="ss_cold"):
    # plot the error after each stack edge
    path = Path(spec_folder) / "settle" / corner / "waves.txt"
    report(f"reading {path}")
    table = read_table(path, required=benches.WAVE_SIGNALS + ("clk", "stack"))
    conversions = find_conversions(table, corners[corner])
    if len(conversions) != 8:
        raise DatasheetError(f"{path}: {len(conversions)} conversions, the settle deck makes 8")
    edges = stack_edges(table, corners[corner], conversions)
    reads = [c.read_time for c in conversions]
    worst, _ = settling_error(table, edges, reads, delay=SETTLE_READ)
    agree(worst * 1e3, recorded(rows, "settling", corner)[0], f"settling at {corner}")

    figure, axes = plt.subplots(figsize=(6, 3.4))
    time, residue = table["time"], table["out_p"] - table["out_n"]
    colors = plt.get_cmap("tab10")
    for index, (conversion, edge, read) in enumerate(zip(conversions, edges, reads)):
        inside = (time >= edge) & (time <= read)
        error = np.abs(residue[inside] - np.interp(read, time, residue)) * 1e3
        forced = conversion.d1 != (1 if conversion.vd > 0 else -1)
        label = f"vd {conversion.vd * 1e3:+.0f} mV, D1 {conversion.d1:+d}" + (" (forced)" if forced else "")
        axes.semilogy((time[inside] - edge) * 1e9, np.maximum(error, SETTLE_FLOOR_MV), color=colors(index),
                      linewidth=0.9, label=label)
    axes.axhline(1.0, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(SETTLE_READ * 1e9, color="black", linestyle=":", linewidth=0.8)
    axes.set_ylim(SETTLE_FLOOR_MV, 2e3)
    axes.set_xlabel("time after the clock edge that begins stack (ns)")
    axes.set_ylabel("|r - final r| (mV)")
    axes.set_title(f"settle bench at {corner}: 1 mV limit at 5 ns", fontsize=9)
    axes.legend(fontsize=6, ncol=2, loc="upper right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure_bytes(figure), worst * 1e3, path


def read_model_record(path):
    # read a header line, then one value a line
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no model record {path}")
    lines = path.read_text().splitlines()
    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            values.append(float(line))
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: {line!r} is not a number") from None
    if len(values) < 8 or len(values) % 2 or not np.all(np.isfinite(values)):
        raise DatasheetError(f"{path} needs an even number of at least 8 finite values after its header")
    return np.array(values)


def model_plot(path):
    record = read_model_record(path)
    png, _ = spectrum_plot(record, None, f"model at {MODEL_CORNER}, {len(record)} points")
    return png, len(record)


def plots_part(spec_folder, rows, corners, run, plot_folder, reason=None):
    # make every plot and its sentence
    spec_folder = Path(spec_folder)
    images, lines, removed = {}, [], []

    png, corner, sfdr, path = sfdr_part(spec_folder, rows, corners)
    images["sfdr_spectrum.png"] = png
    lines += ["![Spectrum of the rebuilt sine](sfdr_spectrum.png)", "",
              f"The 32-point spectrum of the input rebuilt as (r + D1 S)/G at {corner}, the corner of least SFDR "
              f"({sfdr:.2f} dB), with G and S measured in the same run on the extracted core. Source: {shown(path)} "
              f"of the {run}.", ""]

    png, sources = function_part(spec_folder, rows, corners)
    images["function_residue.png"] = png
    lines += ["![Residue against the input](function_residue.png)", "",
              f"The residue of the 16 DC conversions of the function bench against the input, both halves at every "
              f"corner, on the extracted core. Source: waves.txt under {shown(sources[0].parent.parent)} of the "
              f"{run}.", ""]

    png, worst, path = settle_part(spec_folder, rows, corners)
    images["settling.png"] = png
    lines += ["![Settling after the stack edge](settling.png)", "",
              f"The residue's distance from its final value after the clock edge that begins stack, for the eight "
              f"conversions of the settle bench at ss_cold on the extracted core (at most {worst:.3f} mV at 5 ns). "
              f"Source: {shown(path)} of the {run}.", ""]

    png, text = model_part(spec_folder, run, reason)
    if png is None:
        removed.append(Path(plot_folder) / "model_spectrum.png")
    else:
        images["model_spectrum.png"] = png
    lines.append(text)
    return images, "\n".join(lines).rstrip("\n"), removed


def model_part(spec_folder, run, reason=None):
    # plot the model's record, or say why it is missing
    record = Path(spec_folder) / "model" / MODEL_CORNER / MODEL_RECORD
    if record.is_file():
        report(f"reading {record}")
        png, points = model_plot(record)
        return png, ("![Spectrum of the model](model_spectrum.png)\n\n"
                     f"The {points}-point spectrum of the real-number model at {MODEL_CORNER}. "
                     f"Source: {shown(record)} of the {run}.")
    report(f"no {shown(record)}, the model's spectrum is left out")
    if record.parent.parent.is_dir():
        why = f"The model bench of that run wrote no {MODEL_RECORD} at {MODEL_CORNER}."
    elif reason:
        why = f"That run has no model bench, as {reason}."
    else:
        why = "That run has no model bench."
    return None, f"The model's 1024-point spectrum is missing, because the {run} holds no {shown(record)}. {why}"


def marker(name, end=False):
    if end:
        return f"<!-- end of the part generated by scripts/datasheet.py ({name}) -->"
    return f"<!-- generated by scripts/datasheet.py ({name}); make datasheet rewrites this part -->"


def replace_part(text, name, body, path):
    # rewrite one marked part
    begin, end = marker(name), marker(name, end=True)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path} lacks one pair of markers for the part {name}")
    start = text.index(begin) + len(begin)
    return text[:start] + "\n" + body.rstrip("\n") + "\n" + text[text.index(end):]


def build_outputs(build, run, datasheet, readme, plot_folder):
    # read and check every input before writing
    build = Path(build)
    corners, rows = read_rows(build)
    spec_folder = build / "kavos" / "spec"
    reasons = read_pending(ROOT / "signoff" / "pending")
    images, plots, removed = plots_part(spec_folder, rows, corners, run, plot_folder, reasons.get("kavos:spec:model_sfdr"))
    report("reading the figures the benches printed")
    printed = printed_table(spec_folder, corners, run)

    texts = {}
    for path in (datasheet, readme):
        if not Path(path).is_file():
            raise DatasheetError(f"no file {path}")
    text = Path(datasheet).read_text()
    text = replace_part(text, "spec", spec_table(rows, corners, run), datasheet)
    text = replace_part(text, "pending", pending_list(rows, reasons), datasheet)
    text = replace_part(text, "printed", printed, datasheet)
    text = replace_part(text, "plots", plots, datasheet)
    texts[Path(datasheet)] = text
    texts[Path(readme)] = replace_part(Path(readme).read_text(), "results", readme_table(rows, corners, run), readme)
    files = {Path(plot_folder) / name: data for name, data in images.items()}
    return texts, files, removed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from one sign-off run.")
    parser.add_argument("--run", required=True, help='label of the run, e.g. "CI run of 2026-12-23"')
    parser.add_argument("--build", default=ROOT / "build" / "signoff", type=Path, help="signoff's build folder of the run")
    parser.add_argument("--datasheet", default=ROOT / "doc" / "datasheet.md", type=Path)
    parser.add_argument("--readme", default=ROOT / "README.md", type=Path)
    parser.add_argument("--plots", default=ROOT / "doc", type=Path, help="folder of the PNG plots")
    options = parser.parse_args(argv)
    run = " ".join(options.run.split())
    if not run or "|" in run:
        parser.error("the run label must be one line of text without '|'")

    try:
        texts, files, removed = build_outputs(options.build, run, options.datasheet, options.readme, options.plots)
    except (DatasheetError, WaveError, FitError, SpectrumError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        print("datasheet: nothing was written", file=sys.stderr)
        return 1

    # write only after every input has been read
    for path, data in files.items():
        path.write_bytes(data)
        report(f"wrote {path} ({len(data) / 1e3:.1f} kB)")
    for path in removed:
        if path.exists():
            path.unlink()
            report(f"removed {path}, which this run cannot make")
    for path, text in texts.items():
        path.write_text(text)
        report(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
