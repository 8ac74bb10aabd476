#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bringup_netlist.py
# Mixed netlist of transistor and behavioural blocks
# ------------------------------------------------------------------------------------------------
"""Writes a netlist with the named blocks as transistors and the rest behavioural.

Used to close the loop on behavioural blocks and swap in one transistor block at a time. The
stand-ins are XSPICE primitives, in behavioural/blocks.sp.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("dco", "tdc", "divider", "ref_buffer", "out_buffer")


def behavioural_sections():
    text = (ROOT / "behavioural/blocks.sp").read_text()
    models = text[:text.index(".subckt")]
    sections = {}
    for match in re.finditer(r"^\.subckt (\w+).*?^\.ends \1$", text, re.M | re.S):
        sections[match.group(1)] = match.group(0)
    return models, sections


def main(target, transistor_blocks):
    unknown = set(transistor_blocks) - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks: {sorted(unknown)}")
    models, sections = behavioural_sections()
    parts = ["* mixed bring-up netlist: transistors for " + (", ".join(transistor_blocks) or "none"),
             models]
    for block in BLOCKS:
        if block in transistor_blocks:
            parts.append((ROOT / "circuits" / f"{block}.sp").read_text())
        else:
            parts.append(sections[block])
    Path(target).write_text("\n".join(parts) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: bringup_netlist.py TARGET [BLOCK ...]")
    main(sys.argv[1], sys.argv[2:])
