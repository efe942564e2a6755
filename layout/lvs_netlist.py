#!/usr/bin/env python3
"""Schematic of a drawn block for LVS, without its wire estimates"""

import sys
from pathlib import Path


def lvs_lines(lines):
    """The subcircuit's lines less its ideal capacitors and the comments that label them."""
    kept = []
    for line in lines:
        if line[:1] in ("C", "c"):
            while kept and kept[-1].startswith("*") and "wire estimate" in kept[-1]:
                kept.pop()
            continue
        kept.append(line)
    return kept


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lvs_netlist.py SCHEMATIC OUT")
    source, out = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source} holds no subcircuit")
    kept = lvs_lines(lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    print(f"lvs_netlist: {source} to {out}, {len(lines) - len(kept)} lines of wire estimate left out")


if __name__ == "__main__":
    main()
