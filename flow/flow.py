#!/usr/bin/env python3
"""Sequencer place and route with OpenROAD-flow-scripts, and its sign-off figures."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# One corner at a time on the final design, with its own Liberty, the SDC's derates and the extracted parasitics
TIMING = """\
read_liberty {liberty}
read_db {results}/6_final.odb
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "constraints_clean [check_setup -verbose]"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_violations [check_antennas -report_file {folder}/antenna.{corner}.log]"
"""


class FlowError(Exception):
    pass


def read_number(text, name):
    # the one value printed as "name X"
    found = re.findall(rf"(?m)^{name} (\S+)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"{name} printed {len(found)} times, not once")
    # An unconstrained design reports an infinite slack, which must not pass.
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is {found[0]}, so no path was timed")
    return value


def read_corners(config):
    # the Liberty file of each corner, as config.mk gives it to the flow
    corners = {}
    for corner in ("slow", "fast"):
        found = re.findall(rf"(?m)^export {corner.upper()}_LIB_FILES = \$\(KAVOS_LIB\)/(\S+\.lib)\s*$", config)
        if len(found) != 1:
            raise FlowError(f"config.mk gives {len(found)} Liberty files for the {corner} corner, not one")
        corners[corner] = LIBRARY / found[0]
    return corners


def count_drc(report):
    # violations left by the detailed router, one "violation type" block each
    if not report.is_file():
        raise FlowError(f"no routing DRC report at {report}")
    return len(re.findall(r"(?m)^\s*violation type:", report.read_text()))


def run(command, log, **options):
    # run one tool, keeping its output in the log
    with log.open("w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exit code {done.returncode}, see {log}:\n{tail}")
    return log.read_text(errors="replace")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    results = folder / "results/sky130hd/sequencer/base"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    start, cpu = time.monotonic(), os.times()

    try:
        # place and route in the build folder
        print(f"flow: OpenROAD-flow-scripts in {folder}", flush=True)
        run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
             f"WORK_HOME={folder}", f"KAVOS_ROOT={ROOT}"], folder / "flow.log", cwd=folder)
        drc = count_drc(folder / "reports/sky130hd/sequencer/base/5_route_drc.rpt")
        print(f"flow: {drc} routing DRC violations", flush=True)

        # time each corner alone
        slacks, antenna = {"setup_slack": [], "hold_slack": []}, 0
        for corner, liberty in read_corners((ROOT / "flow/config.mk").read_text()).items():
            script = folder / f"timing.{corner}.tcl"
            script.write_text(TIMING.format(liberty=liberty, results=results, sdc=ROOT / "flow/sequencer.sdc",
                                            folder=folder, corner=corner))
            text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], folder / f"timing.{corner}.log",
                       cwd=folder)
            if read_number(text, "constraints_clean") != 1:
                raise FlowError(f"check_setup finds unconstrained or unclocked paths at the {corner} corner, see {folder}")
            for name in slacks:
                slacks[name].append(read_number(text, name))
            antenna = max(antenna, int(read_number(text, "antenna_violations")))
            print(f"flow: {corner} corner, setup slack {slacks['setup_slack'][-1]:.4f} ns, "
                  f"hold slack {slacks['hold_slack'][-1]:.4f} ns", flush=True)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = os.times()
    print(f"flow: {time.monotonic() - start:.0f} s, {used.children_user + used.children_system - cpu.children_user - cpu.children_system:.0f} s of CPU")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {min(slacks['setup_slack']):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold_slack']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
