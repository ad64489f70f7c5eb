#!/usr/bin/env python3
"""Run time of each stage bench at one corner, as a Markdown table."""

import argparse
import sys
from pathlib import Path

FINISHED = "Simulation executed from .control section"
BENCHES = ["function", "transfer", "sfdr", "settle", "noise", "offset", "swing"]


def run_seconds(folder):
    # time from the deck being written to the last log of the run
    deck = folder / "run.sp"
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).exists()]
    if not deck.exists() or not logs:
        raise FileNotFoundError(f"{folder} holds no finished run")
    if FINISHED not in (folder / "run.log").read_text(errors="replace"):
        raise FileNotFoundError(f"ngspice did not finish in {folder}")
    return max(log.stat().st_mtime for log in logs) - deck.stat().st_mtime


def corner_folder(bench_folder, corner):
    # a bench that runs at a fixed temperature names its folder after it
    for folder in sorted(bench_folder.glob(f"{corner}*")):
        if folder.name == corner or folder.name.startswith(f"{corner}_temp_"):
            return folder
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--runs", default="build/signoff/kavos/spec", help="spec folder of a whole signoff run")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    options = parser.parse_args()

    # read each bench's run folder at the corner
    rows = []
    for bench in options.benches:
        print(f"cpu: {bench} at {options.corner}", file=sys.stderr)
        folder = corner_folder(Path(options.runs) / bench, options.corner)
        if folder is None:
            rows.append((bench, None, "no run at this corner"))
            continue
        try:
            rows.append((bench, run_seconds(folder), folder.name))
        except FileNotFoundError as error:
            rows.append((bench, None, str(error)))

    # print the table
    print(f"| Bench | Run folder | Seconds at {options.corner} |")
    print("|---|---|---|")
    for bench, seconds, folder in rows:
        shown = f"{seconds:.0f}" if seconds is not None else "not measured"
        print(f"| {bench} | {folder} | {shown} |")
    return 0 if all(row[1] is not None for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
