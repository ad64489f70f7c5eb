"""The noise deck, written from the netlist that is simulated."""

import re
from pathlib import Path

from .netlist import NetlistError, find_capacitors, node_path, read_netlist

CORE = "kavos_core"
ROOT = Path(__file__).resolve().parents[2]
PLATES = {
    ("c1", "p"): ("outp", "b1p"), ("c2", "p"): ("t2p", "b2p"), ("cx", "p"): ("xpp", "xnp"),
    ("c1", "n"): ("outn", "b1n"), ("c2", "n"): ("t2n", "b2n"), ("cx", "n"): ("xpn", "xnn"),
}
OUTPUT_TRIMS = [("outp", "vss"), ("outn", "vss")]

# The kit's MIM subcircuit holds one capacitor of this name.
MIM_ELEMENT = "c1"

# core instance of the deck, and its inner nodes that float in hold
HELD = {
    "a": ["b1p", "b1n", "b2p", "b2n", "xssp/bt", "xssn/bt", "xdnvp/bt", "xupvn/bt"],
    "c": ["b1p", "b1n", "b2p", "b2n", "xssp/bt", "xssn/bt", "xupvp/bt", "xdnvn/bt"],
}
CAPACITOR_CORE = "a"


def pinned_nodes(netlist):
    # name each floating node as this netlist has it
    return {core: [f"outp{core}", f"outn{core}", *(f"x{core}.{node_path(netlist, CORE, node)}" for node in nodes)]
            for core, nodes in HELD.items()}


def pin_lines(pinned):
    lines = []
    for core, nodes in pinned.items():
        lines += [f"Vp{core}{number} p{core}{number} 0 0" for number in range(1, len(nodes) + 1)]
        lines += [f"Xp{core}{number} {node} p{core}{number} pin" for number, node in enumerate(nodes, start=1)]
    return lines


def hold_lines(pinned):
    # set each pin's source to the node's last transient value
    lines = []
    for core, nodes in pinned.items():
        for number, node in enumerate(nodes, start=1):
            lines += [f"let value = v({node})[last]", f"alter vp{core}{number} dc = $&value"]
    return lines


def capacitor_lines(units, instance, output="noise.txt"):
    # sum each capacitor's units as the kit's model gives them at this corner
    lines = []
    for (plate, side), names in units.items():
        lines.append("let total = 0")
        lines += [f"let total = total + @c.{instance}.{name}.{MIM_ELEMENT}[capacitance]" for name in names]
        lines.append(f'echo "{plate} {side} $&total" >> {output}')
    return lines


def fill(template, fields):
    for key, text in fields.items():
        if f"@{key}@" not in template:
            raise NetlistError(f"the deck template has no @{key}@")
        template = template.replace(f"@{key}@", text)
    if left := re.findall(r"@[A-Z]+@", template):
        raise NetlistError(f"the deck template leaves {', '.join(left)} unfilled")
    return template


def write_deck(template, netlist_path, header_path):
    """The deck text, and the units of each capacitor that it sums."""
    netlist = read_netlist(netlist_path)
    units = find_capacitors(netlist, CORE, PLATES, OUTPUT_TRIMS)
    pinned = pinned_nodes(netlist)
    saved = " ".join(f"v({node})" for nodes in pinned.values() for node in nodes)
    deck = fill(template, {
        "HEADER": str(header_path), "NETLIST": str(netlist_path), "ROOT": str(ROOT),
        "PINS": "\n".join(pin_lines(pinned)), "SAVE": f"save {saved}",
        "HOLD": "\n".join(hold_lines(pinned)), "CAPACITORS": "\n".join(capacitor_lines(units, f"x{CAPACITOR_CORE}")),
    })
    return deck, units
