import tomllib
from pathlib import Path

from kavos.model import subcircuit_names

ROOT = Path(__file__).resolve().parents[1]


def instantiated(paths):
    # standard cells that the circuits and benches place
    cells = set()
    for path in paths:
        cells |= {name for name in subcircuit_names(path.read_text())[1] if name.startswith("sky130_fd_sc_hd__")}
    return cells


def extracted_cells():
    config = tomllib.loads((ROOT / "signoff" / "kavos.toml").read_text())
    assert config["library"]["parasitics"] == "c"
    return set(config["library"]["cells"])


def test_every_placed_standard_cell_is_simulated_extracted():
    print("standard cells of spice/, benches/ and the synthesized sequencer against the extracted list")
    sequencer = ROOT / "build" / "sequencer.spice"
    assert sequencer.exists(), "build/sequencer.spice is missing: run make all first"
    paths = [*sorted((ROOT / "spice").glob("*.spice")), *sorted((ROOT / "benches").glob("*.sp")),
             *sorted((ROOT / "benches").glob("*.inc")), sequencer]
    placed = instantiated(paths)
    assert "sky130_fd_sc_hd__dfrtp_1" in placed and "sky130_fd_sc_hd__buf_1" in placed
    missing = sorted(placed - extracted_cells())
    assert not missing, f"not simulated from the kit's layout: {', '.join(missing)}"


def test_cell_pattern_reads_instances_only(tmp_path):
    print("instances with and without a trailing comment; a subcircuit line is no instance")
    deck = tmp_path / "deck.sp"
    deck.write_text("* uses sky130_fd_sc_hd__inv_8 in a comment\n"
                    ".subckt sky130_fd_sc_hd__buf_16 A X\n"
                    "Xa a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n"
                    "Xb a 0 0 vdd vdd y sky130_fd_sc_hd__buf_1 $ drives the strobe\n")
    assert instantiated([deck]) == {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"}


def test_crossings_extract_the_same_cells():
    print("crossings/crossings.toml against the sign-off's extracted list")
    crossings = tomllib.loads((ROOT / "crossings" / "crossings.toml").read_text())
    assert crossings["library"]["parasitics"] == "c"
    assert set(crossings["library"]["cells"]) == extracted_cells()
    schematics = {cell["name"]: cell["parasitics"] for cell in crossings["cell"]}
    assert schematics == {"bootstrap_switch": "", "vcm_switch": "", "kavos_core": ""}
