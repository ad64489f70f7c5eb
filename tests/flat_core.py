#!/usr/bin/env python3
"""Flat copy of a cell, named as an extraction names it."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from kavos.netlist import read_netlist  # noqa: E402


def _expand(netlist, circuit, nets, prefix, found):
    # replace each instance of a subcircuit by its elements, inner nets as x1_n
    for element in circuit.elements:
        nodes = [nets.get(node) or f"{prefix}{node}" for node in element.nodes]
        if element.model in netlist:
            child = netlist[element.model]
            _expand(netlist, child, dict(zip(child.ports, nodes)), f"{prefix}{element.name}_", found)
        else:
            found.append((element, nodes))


def flatten(netlist, cell):
    """The cell as one .subckt of kit devices and plain elements, renumbered in another order."""
    top = netlist[cell]
    found = []
    _expand(netlist, top, {port: port for port in top.ports} | {"0": "0"}, "", found)

    # number devices and wires apart, sorted by model and nodes rather than by name
    found.sort(key=lambda item: (item[0].model, item[1]))
    counts, lines = {}, []
    for element, nodes in found:
        letter = "Cw" if element.name[0] == "c" and not element.model else element.name[0].upper()
        number = counts[letter] = counts.get(letter, -1) + 1
        lines.append(" ".join([f"{letter}{number}", *nodes, *([element.model] if element.model else []), *element.values]))
    return "\n".join([f"* {cell}, flattened", f".subckt {cell} {' '.join(top.ports)}", *lines, f".ends {cell}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("output", type=Path)
    parser.add_argument("netlists", nargs="+", type=Path)
    options = parser.parse_args()

    # read every file into one netlist
    netlist = {}
    for path in options.netlists:
        netlist |= read_netlist(path)
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(flatten(netlist, options.cell))
    print(f"flat {options.cell} written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
