# Staggered predriver layout

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from devices import Block, read_netlist  # noqa: E402

# Sizes come from the schematic, so a resize needs only a rebuild
SCHEMATIC = "ip/heiss_predrv.sp"
CELL = "heiss_predrv"


def group_of(name):
    match = re.match(r"X(L?)([UD])(\d)", name)
    return match.group(2) + match.group(3) if match else "logic"


def main(out):
    ports, devices = read_netlist(SCHEMATIC, CELL)
    groups = {}
    for device in devices:
        groups.setdefault(group_of(device["name"]), []).append(device)

    # tap nodes, tap inputs and outputs get wide tracks
    wide = {net for device in devices for net in device["nets"]
            if re.match(r"(n[ud]\d[ab]|upa|up5|dna|dn5|put\d|pdt\d)$", net)}
    layout = db.Layout()
    layout.dbu = 0.001
    block = Block(layout, CELL, wide=wide)

    # pull-up taps, front end, pull-down taps
    order = ["U5", "U4", "U3", "U2", "U1", "U0", "logic", "D0", "D1", "D2", "D3", "D4", "D5"]
    for name in order:
        members = groups[name]
        transistors = [d for d in members if "fet" in d["model"]]
        start, end = block.add(transistors)
        columns = [(d["nets"][0], d["w"], d["l"], d["m"]) for d in members if "cap_mim" in d["model"]]
        if columns:
            block.x = max(end, block.mim_columns(start, columns))
        print("placed %s: %d devices, x %.1f to %.1f um" % (name, len(members), start, block.x))

    block.build(ports)
    layout.write(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/heiss_predrv.gds")
