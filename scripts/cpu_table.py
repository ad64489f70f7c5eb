#!/usr/bin/env python3
"""CPU seconds of every stage bench run of a whole sign-off run, as a Markdown table."""

import argparse
import re
import sys
from pathlib import Path

FINISHED = "Simulation executed from .control section"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
BENCHES = ["function", "sfdr", "settle", "noise", "offset", "swing", "model"]
# the model bench runs three decks, each in a folder of its own
MODEL_DECKS = ["stage", "offset", "noise"]


def cpu_seconds(folder):
    # analysis CPU time of the deck's last rusage, which counts every analysis before it
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{folder} holds no run log")
    text = log.read_text(errors="replace")
    if FINISHED not in text:
        raise FileNotFoundError(f"ngspice did not finish in {folder}")
    times = ANALYSIS.findall(text)
    if not times:
        raise FileNotFoundError(f"{folder} has no rusage time in its log")
    return float(times[-1])


def run_seconds(folder):
    # one deck's run, or the sum of the model bench's decks
    if (folder / "run.log").is_file() or not (folder / MODEL_DECKS[0]).is_dir():
        return cpu_seconds(folder)
    return sum(cpu_seconds(folder / deck) for deck in MODEL_DECKS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/kavos/spec", help="spec folder of a whole signoff run")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    options = parser.parse_args()

    # read every run folder of each bench: corners, samples and temperatures
    rows = []
    for bench in options.benches:
        print(f"cpu: {bench}", file=sys.stderr)
        folders = sorted(path for path in (Path(options.runs) / bench).glob("*") if path.is_dir())
        if not folders:
            rows.append((bench, "no run", None))
        for folder in folders:
            try:
                rows.append((bench, folder.name, run_seconds(folder)))
            except FileNotFoundError as error:
                rows.append((bench, str(error), None))

    # print the table and the sum of what was measured
    print("| Bench | Run | CPU seconds |")
    print("|---|---|---|")
    for bench, run, seconds in rows:
        print(f"| {bench} | {run} | {f'{seconds:.0f}' if seconds is not None else 'not measured'} |")
    measured = [seconds for _, _, seconds in rows if seconds is not None]
    print(f"| all | {len(measured)} of {len(rows)} runs measured | {sum(measured):.0f} |")
    return 0 if len(measured) == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
