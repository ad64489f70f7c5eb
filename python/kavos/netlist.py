"""SPICE netlists as ngspice reads them."""

import dataclasses
import re
from pathlib import Path

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3, "j": 3}


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    values: list

    def text(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.values])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: list
    elements: list = dataclasses.field(default_factory=list)

    @property
    def nets(self):
        return {*self.ports, *(node for element in self.elements for node in element.nodes)}

    def element(self, name):
        return next((element for element in self.elements if element.name == name), None)


def _logical_lines(path, seen=()):
    # join continuations, drop comments and read .include files in place
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    lines = []
    for raw in path.read_text(errors="replace").split("\n"):
        line = re.sub(r"(\s\$\s.*|\s\$$|;.*)$", "", raw).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for line in lines:
        include = re.match(r"""(?i)\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line)
        if include:
            other = Path(include[1])
            yield from _logical_lines(other if other.is_absolute() else path.parent / other, (*seen, path))
        else:
            yield line


def _element(words):
    # split one element line into nodes, model and values
    name, rest = words[0], [word for word in words[1:] if word != "params:"]
    positional = []
    for word in rest:
        if "=" in word:
            break
        positional.append(word)
    values = rest[len(positional):]
    if name[0] == "x":
        if len(positional) < 2:
            raise NetlistError(f"instance {name} names no subcircuit")
        return Element(name, positional[:-1], positional[-1], values)
    count = NODE_COUNTS.get(name[0], 2)
    return Element(name, positional[:count], "", positional[count:] + values)


def read_netlist(path):
    """Every subcircuit of the file and the files it includes, by lower-case name."""
    found, inside = {}, None
    for line in _logical_lines(Path(path)):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"{path}: '{line}' is no subcircuit of its own")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            inside = Subcircuit(words[1], ports, [word for word in words[2:] if "=" in word])
        elif words[0] == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends without .subckt")
            found[inside.name] = inside
            inside = None
        elif inside and words[0][0] != ".":
            inside.elements.append(_element(words))
    if inside:
        raise NetlistError(f"{path}: .subckt {inside.name} has no .ends")
    return found


def _plain(node):
    # with resistance extracted, a net's other pieces are NET__n
    return node.split("__")[0]


def find_capacitors(netlist, cell, plates, loads=()):
    """The MIM units of each capacitor in plates ({key: (net, net)}), found by the nets they join.

    Every unit with a plate on one of those nets must join a pair in plates or in loads, so a unit
    wired to a wrong net is an error, as is a net or a capacitor that is missing.
    """
    if cell not in netlist:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    circuit = netlist[cell]
    nets = {_plain(node) for node in circuit.nets}
    wanted = {frozenset(pair): key for key, pair in plates.items()}
    allowed = {frozenset(pair) for pair in loads}
    watched = {net for pair in plates.values() for net in pair}
    if missing := sorted(watched - nets):
        raise NetlistError(f"{cell} has no net {', '.join(missing)}")

    # sort each unit by the pair of nets it joins
    units = {key: [] for key in plates}
    for element in circuit.elements:
        if element.model not in MIM_MODELS:
            continue
        joined = frozenset(_plain(node) for node in element.nodes[:2])
        if joined in wanted:
            units[wanted[joined]].append(element.name)
        elif joined & watched and joined not in allowed:
            raise NetlistError(f"{cell}: the unit {element.name} joins {' and '.join(sorted(joined))}, a pair that no capacitor has")
    if empty := [plates[key] for key, found in units.items() if not found]:
        raise NetlistError(f"{cell} has no unit between {empty[0][0]} and {empty[0][1]}")
    return units


def node_path(netlist, cell, path):
    """The ngspice name, inside an instance of cell, of the node path x1/x2/n.

    A schematic gives x1.x2.n, and a flat extracted netlist the net x1_x2_n.
    """
    parts, names, above = path.lower().split("/"), [], []
    circuit = netlist.get(cell)
    if circuit is None:
        raise NetlistError(f"the netlist has no .subckt {cell}")

    # descend through the instances that are still there
    while len(parts) > 1:
        instance = circuit.element(parts[0])
        if instance is None or instance.model not in netlist:
            break
        above.append((circuit, instance))
        names.append(parts.pop(0))
        circuit = netlist[instance.model]
    net = "_".join(parts)
    if net not in circuit.nets:
        raise NetlistError(f"{cell} has no node {path} (looked for {'.'.join([*names, net])})")

    # a port of a subcircuit is named by the net it meets above
    while above and net in circuit.ports:
        circuit, instance = above.pop()
        net = instance.nodes[netlist[instance.model].ports.index(net)]
        names.pop()
    return ".".join([*names, net])
