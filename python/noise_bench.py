#!/usr/bin/env python3
"""kavos noise bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kavos.benches import noise  # noqa: E402
from kavos.netlist import NetlistError  # noqa: E402
from kavos.ngspice import simulate  # noqa: E402
from kavos.noise_deck import write_deck  # noqa: E402
from kavos.waves import WaveError  # noqa: E402

TEMPLATE = Path(__file__).resolve().parents[1] / "benches" / "noise.sp"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist, header = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # write the deck from the simulated netlist
    try:
        deck, units = write_deck(TEMPLATE.read_text(), netlist.resolve(), header.resolve())
    except NetlistError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    (folder / "run.sp").write_text(deck)
    for (plate, side), names in units.items():
        print(f"{plate.upper()} {side}: {len(names)} units, {' '.join(names[:3])}{' ...' * (len(names) > 3)}")

    # simulate, then print the figures
    if problems := simulate(folder, temperature):
        print(f"noise: ngspice failed in {folder / 'run.log'}: {'; '.join(problems[:3])}", file=sys.stderr)
        return 1
    try:
        results = noise(folder, vdd, temperature, print)
    except (WaveError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
