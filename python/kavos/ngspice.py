"""Batch runs of ngspice and the errors in their logs."""

import re
import subprocess

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such (command|vector)|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit|not \(yet\) supported|"
                    r"^Warning from checkvalid")


def simulate(folder, temperature):
    # run the deck and refuse a log with any error
    log = folder / "run.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [match[0].strip() for match in re.finditer(r"(?m)^.*$", text) if ERRORS.search(match[0])]
    if done.returncode:
        problems.append(f"ngspice exit code {done.returncode}")
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if used != {temperature}:
        problems.append(f"analyses ran at {sorted(used)} C, not {temperature} C")
    return problems
