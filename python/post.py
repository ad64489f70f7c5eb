#!/usr/bin/env python3
"""Print the figures of one kavos bench from its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kavos.benches import BENCHES  # noqa: E402


def main(argv):
    # find the bench, the run folder and the supply
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # measure and print each figure as name = value
    results = BENCHES[argv[1]](folder, vdd, temperature, print)
    for name, value in results.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
