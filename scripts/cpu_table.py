#!/usr/bin/env python3
"""CPU seconds and Newton iterations of every stage bench run of a whole sign-off run, as a Markdown table."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FINISHED = "Simulation executed from .control section"
ANALYSIS = "Total analysis time (seconds)"
ITERATIONS = "Total iterations"
ACCEPTED = "Accepted timepoints"
REJECTED = "Rejected timepoints"
BENCHES = ["function", "sfdr", "settle", "noise", "offset", "swing", "model"]


@dataclass
class Figures:
    seconds: float
    iterations: int
    accepted: int | None = None
    rejected: int | None = None

    def __add__(self, other):
        def total(mine, theirs):
            return None if mine is None or theirs is None else mine + theirs
        return Figures(self.seconds + other.seconds, self.iterations + other.iterations,
                       total(self.accepted, other.accepted), total(self.rejected, other.rejected))


def last_value(text, label, kind):
    # take the last line of the label, since rusage counts every analysis before it
    lines = re.findall(rf"^{re.escape(label)}(?!\w).*$", text, re.MULTILINE)
    if not lines:
        return None
    match = re.fullmatch(rf"{re.escape(label)} = ([0-9.eE+-]+)\s*", lines[-1])
    try:
        return kind(match[1])
    except (TypeError, ValueError):
        raise FileNotFoundError(f"garbled line in the log: {lines[-1].strip()!r}") from None


def log_text(folder):
    # the log of one finished ngspice run
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{folder} holds no run log")
    text = log.read_text(errors="replace")
    if FINISHED not in text:
        raise FileNotFoundError(f"ngspice did not finish in {folder}")
    return text


def required(text, label, kind, missing):
    value = last_value(text, label, kind)
    if value is None:
        raise FileNotFoundError(missing)
    return value


def cpu_seconds(folder):
    return required(log_text(folder), ANALYSIS, float, f"{folder} has no rusage time in its log")


def read_figures(folder):
    # one run's analysis CPU time and Newton iterations, and its timepoints where ngspice gave them
    text = log_text(folder)
    return Figures(required(text, ANALYSIS, float, f"{folder} has no rusage time in its log"),
                   required(text, ITERATIONS, int, f"{folder} has no Newton iterations in its log"),
                   last_value(text, ACCEPTED, int), last_value(text, REJECTED, int))


def deck_folders(folder):
    # a run folder of its own, or the model bench's decks, one a subfolder
    if (folder / "run.log").is_file():
        return [folder]
    decks = sorted(path for path in folder.glob("*") if (path / "run.log").is_file() or (path / "run.sp").is_file())
    return decks or [folder]


def run_figures(folder):
    decks = deck_folders(folder)
    figures = read_figures(decks[0])
    for deck in decks[1:]:
        figures += read_figures(deck)
    return figures


def run_seconds(folder):
    return sum(cpu_seconds(deck) for deck in deck_folders(folder))


def run_name(folder):
    decks = deck_folders(folder)
    if decks == [folder]:
        return folder.name
    return f"{folder.name} ({', '.join(deck.name for deck in decks)})"


def count(value):
    return "" if value is None else f"{value}"


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/kavos/spec", help="spec folder of a whole signoff run")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    options = parser.parse_args(arguments)

    # read every run folder of each bench: corners, samples and temperatures
    rows = []
    for bench in options.benches:
        print(f"cpu: {bench}", file=sys.stderr)
        folders = sorted(path for path in (Path(options.runs) / bench).glob("*") if path.is_dir())
        if not folders:
            rows.append((bench, "no run", None))
        for folder in folders:
            try:
                rows.append((bench, run_name(folder), run_figures(folder)))
            except FileNotFoundError as error:
                rows.append((bench, str(error), None))

    # print the table and the sums of what was measured
    print("| Bench | Run | CPU seconds | Newton iterations | Accepted timepoints | Rejected timepoints |")
    print("|---|---|---|---|---|---|")
    for bench, run, figures in rows:
        if figures is None:
            print(f"| {bench} | {run} | not measured | not measured | | |")
        else:
            print(f"| {bench} | {run} | {figures.seconds:.0f} | {figures.iterations} | "
                  f"{count(figures.accepted)} | {count(figures.rejected)} |")
    measured = [figures for _, _, figures in rows if figures is not None]
    total = sum(measured[1:], measured[0]) if measured else Figures(0.0, 0, 0, 0)
    print(f"| all | {len(measured)} of {len(rows)} runs measured | {total.seconds:.0f} | {total.iterations} | "
          f"{count(total.accepted)} | {count(total.rejected)} |")
    return 0 if len(measured) == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
