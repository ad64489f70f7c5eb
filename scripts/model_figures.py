#!/usr/bin/env python3
"""Model figures of several model bench runs, side by side as a Markdown table."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ["model_gain", "model_shift_v", "model_offset_mv", "model_a3", "model_m1_mv", "model_k1_mv_ns", "model_k0_mv_ns",
           "model_k2_mv_ns", "comparator_offset_mv", "noise_rms_mv", "model_sfdr_db", "model_hd2_dbc", "model_hd3_dbc", "sndr_db"]
LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def figures(folder):
    # the name = value lines of one run's command log
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"{folder} holds no command log")
    found = {name: value for name, value in LINE.findall(log.read_text(errors="replace"))}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{log} lacks {', '.join(missing)}; the bench failed there")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=FOLDER", help="a label and a model run folder (spec/model/CORNER)")
    arguments = parser.parse_args(argv)
    try:
        runs = [run.split("=", 1) for run in arguments.runs]
        if any(len(run) != 2 for run in runs):
            raise ValueError("each run is given as LABEL=FOLDER")
        tables = [(label, figures(folder)) for label, folder in runs]
    except (OSError, ValueError) as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1

    # print one row a figure, one column a run
    print("| Figure | " + " | ".join(label for label, _ in tables) + " |")
    print("|---|" + "---|" * len(tables))
    for name in FIGURES:
        print(f"| {name} | " + " | ".join(values[name] for _, values in tables) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
