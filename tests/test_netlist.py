import os
import re
import subprocess
from pathlib import Path

import pytest

from flat_core import flatten
from kavos.netlist import Element, NetlistError, find_capacitors, node_path, read_netlist
from kavos.noise_deck import CORE, OUTPUT_TRIMS, PLATES, capacitor_lines, write_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATICS = [ROOT / "spice" / f"{name}.spice" for name in ("kavos_core", "bootstrap_switch", "vcm_switch")]
KNOWN_FF = {("c1", "p"): 200, ("c2", "p"): 300, ("cx", "p"): 400, ("c1", "n"): 150, ("c2", "n"): 100, ("cx", "n"): 250}


def schematic(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join(file.read_text() for file in SCHEMATICS))
    return path


def flat(folder):
    netlist = {}
    for file in SCHEMATICS:
        netlist |= read_netlist(file)
    path = folder / "flat.spice"
    path.write_text(flatten(netlist, CORE))
    return path


def test_units_are_found_by_their_nets():
    print("known core: units by nets, either plate first, pieces of a net, wiring and trims left out")
    units = find_capacitors(read_netlist(CASES / "core_units.spice"), CORE, PLATES, OUTPUT_TRIMS)
    assert units[("c1", "p")] == ["xc1p0", "xc1p1"]
    assert units[("c2", "p")] == ["xc2p0", "xc2p1"]
    assert units[("cx", "p")] == ["xcxp0", "xcxp1"]
    assert [len(units[key]) for key in (("c1", "n"), ("c2", "n"), ("cx", "n"))] == [3, 1, 1]


def test_known_units_give_known_sums(tmp_path):
    print("known core: ngspice sums the units of each capacitor")
    units = find_capacitors(read_netlist(CASES / "core_units.spice"), CORE, PLATES, OUTPUT_TRIMS)
    deck = ["known sums", f".include {CASES / 'mim_stub.spice'}", f".include {CASES / 'core_units.spice'}",
            "Xa inp inn outp outn 0 kavos_core", ".option rshunt=1e9", ".control", "op", *capacitor_lines(units, "xa", "sums.txt"), ".endc", ".end"]
    (tmp_path / "sums.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "sums.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    lines = (tmp_path / "sums.txt").read_text().split("\n")[:-1]
    femtofarads = {(plate, side): float(value) * 1e15 for plate, side, value in map(str.split, lines)}
    assert femtofarads == pytest.approx(KNOWN_FF, rel=1e-9)


@pytest.mark.parametrize("case, message", [("core_wrong_net.spice", "xc1p1 joins b2p and outp"),
                                           ("core_missing_net.spice", "no net b1n")])
def test_miswired_or_missing_capacitor_fails(case, message):
    print(f"{case} must be refused")
    with pytest.raises(NetlistError, match=message):
        find_capacitors(read_netlist(CASES / case), CORE, PLATES, OUTPUT_TRIMS)


def test_capacitor_with_no_unit_fails():
    print("a capacitor whose nets are there but which has no unit")
    netlist = read_netlist(CASES / "core_units.spice")
    netlist[CORE].elements = [element for element in netlist[CORE].elements if element.name != "xc2n0"]
    netlist[CORE].elements.append(Element("r9", ["t2n", "b2n"], "", ["1k"]))
    with pytest.raises(NetlistError, match="no unit between t2n and b2n"):
        find_capacitors(netlist, CORE, PLATES, OUTPUT_TRIMS)


def test_inner_nodes_resolve_in_schematic_and_flat_netlists(tmp_path):
    print("xssp/bt is xssp.bt in the schematic and xssp_bt when flat; a port takes the net above")
    hierarchical = read_netlist(CASES / "core_units.spice")
    assert node_path(hierarchical, CORE, "xssp/bt") == "xssp.bt"
    assert node_path(hierarchical, CORE, "xssp/out") == "b1p"
    assert node_path(hierarchical, CORE, "b1p") == "b1p"
    assert node_path(read_netlist(flat(tmp_path)), CORE, "xdnvp/bt") == "xdnvp_bt"
    for missing in ("xssp/nowhere", "xnone/bt", "b3p"):
        with pytest.raises(NetlistError, match="has no node"):
            node_path(hierarchical, CORE, missing)


@pytest.mark.parametrize("form, bootstrap_node", [("schematic", "xa.xssp.bt"), ("flat", "xa.xssp_bt")])
def test_deck_of_the_real_core(tmp_path, form, bootstrap_node):
    print(f"noise deck from the {form} core")
    path = schematic(tmp_path) if form == "schematic" else flat(tmp_path)
    deck, units = write_deck((ROOT / "benches" / "noise.sp").read_text(), path, tmp_path / "header.spice")
    assert {key: len(names) for key, names in units.items()} == {key: 16 if key[0] == "cx" else 8 for key in PLATES}
    assert f"Xpa7 {bootstrap_node} pa7 pin" in deck
    assert not re.search(r"@[A-Z]+@", deck)
    named = {name for names in units.values() for name in names}
    assert len(named) == 64 and (form == "flat") != ("xc1p0" in named)
