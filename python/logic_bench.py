#!/usr/bin/env python3
"""kavos sequencer logic bench and reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {
    "logic_tb": (["rtl/sequencer.sv", "model/kavos.sv", "benches/logic_tb.sv"], "failures"),
    "reset_tb": (["rtl/sequencer.sv", "benches/reset_tb.sv"], "unknown_outputs"),
}


class BenchError(Exception):
    pass


def read_figure(text, name):
    # the one count printed as "name = N" on a line of its own
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, not once")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"{name} is not a count: {found[0].strip()!r}")
    return int(found[0])


def run_bench(top, sources, name, folder, root=ROOT):
    # compile with Icarus, run, and echo the bench's own report
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", top, *sources],
                              cwd=root, capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=root, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    for line in ran.stdout.splitlines():
        if not line.startswith(f"{name} = "):
            print(line, flush=True)
    if ran.returncode:
        raise BenchError(f"vvp exit code {ran.returncode} on {top}:\n{ran.stderr}")
    if "$finish called" not in ran.stdout + ran.stderr:
        raise BenchError(f"{top} stopped before its end")
    return read_figure(ran.stdout, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # run both benches before printing either figure
    figures = {}
    try:
        for top, (sources, name) in BENCHES.items():
            print(f"logic_bench: {top}", flush=True)
            figures[name] = run_bench(top, sources, name, folder)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
