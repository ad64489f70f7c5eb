#!/usr/bin/env python3
"""The stage's sign-off configuration with the core as its schematic, for the block benches."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = 'name = "kavos_core"\n'
LAYOUT = 'layout = "build/kavos_core.gds"\n'
CORE_PARASITICS = 'parasitics = "c"\n'


class ConfigError(Exception):
    """A configuration that this script cannot rewrite."""


def schematic_core(text):
    """Drop the core's layout and parasitics, and keep every standard cell extracted from the kit's layout.

    The block benches probe the switches' inner nodes, which the flat extracted core renames.
    """
    start = text.find("[[cell]]\n" + CORE)
    if start < 0:
        raise ConfigError("no [[cell]] entry for kavos_core")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    entry = text[start:end]
    if entry.count(LAYOUT) != 1 or entry.count(CORE_PARASITICS) != 1:
        raise ConfigError("the kavos_core entry has no single layout and parasitics line")
    entry = entry.replace(LAYOUT, "").replace(CORE_PARASITICS, 'parasitics = ""\n')
    if 'parasitics = "c"' not in text[:start]:
        raise ConfigError("the library does not extract the standard cells")
    return text[:start] + entry + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "kavos.toml")
    arguments = parser.parse_args(argv)
    try:
        text = schematic_core(arguments.config.read_text())
    except ConfigError as error:
        print(f"block_config: {arguments.config}: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"block_config: wrote {arguments.output}, the core as its schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
