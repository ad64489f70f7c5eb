import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import block_config  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_core_becomes_its_schematic_and_cells_stay_extracted():
    print("signoff/kavos.toml rewritten for the block benches")
    text = block_config.schematic_core((ROOT / "signoff" / "kavos.toml").read_text())
    config = tomllib.loads(text)
    core = [cell for cell in config["cell"] if cell["name"] == "kavos_core"]
    assert len(core) == 1 and "layout" not in core[0] and core[0]["parasitics"] == ""
    assert core[0]["schematic"][0] == "spice/kavos_core.spice"
    assert config["library"]["parasitics"] == "c"
    assert config["bench"] == tomllib.loads((ROOT / "signoff" / "kavos.toml").read_text())["bench"]


def test_config_without_core_or_extracted_cells_is_refused():
    print("a configuration with no core entry, and one whose cells are not extracted")
    with pytest.raises(block_config.ConfigError, match="no \\[\\[cell\\]\\]"):
        block_config.schematic_core('[library]\ncells = []\nparasitics = "c"\n')
    plain = '[library]\ncells = []\n\n[[cell]]\nname = "kavos_core"\nlayout = "build/kavos_core.gds"\nparasitics = "c"\n'
    with pytest.raises(block_config.ConfigError, match="does not extract"):
        block_config.schematic_core(plain)
    with pytest.raises(block_config.ConfigError, match="single layout"):
        block_config.schematic_core('[library]\nparasitics = "c"\n\n[[cell]]\nname = "kavos_core"\nparasitics = "c"\n')
