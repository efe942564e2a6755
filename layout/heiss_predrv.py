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

# Tap slots from the left: first-node switches, the two loaded stages, second-node
# switches, then the restoring stage and the output. Every tap uses the same slots,
# so its node wires are the same whatever its load.
SLOTS = ["A:4", "A:3", "A:2", "A:1", "1", "2", "B:2", "B:3", "B:4", "3", "4"]
TRACK_GAP = 0.6


# Front end from the left: the pull-up gates with their outputs toward the pull-up taps,
# the two splitters with each output toward the gates it feeds, then the pull-down gates.
# The odt buffer stands at the right end, beside the pull-down gates that it feeds, so
# its minimum inverter settles them within a bit time when the termination ends.
FRONT = ["XGU5_", "XNU5", "XPU5", "XGU_", "XN1D", "XP1D", "XNT", "XPT", "XN0", "XP0", "XN0D", "XP0D",
         "XN1", "XP1", "XNTD", "XPTD", "XGD_", "XGD5_", "XND5", "XPD5", "XNO", "XPO"]
REVERSED = ("XGU5_", "XGU_")


def group_of(name):
    match = re.match(r"X(L?)([UD])(\d)", name)
    if match:
        return match.group(2) + match.group(3)
    if any(name == key or (key.endswith("_") and name.startswith(key)) for key in FRONT):
        return "front"
    return "static"


def front_order(members):
    ordered = []
    for key in FRONT:
        part = [d for d in members if d["name"] == key or (key.endswith("_") and d["name"].startswith(key))]
        ordered += part[::-1] if key in REVERSED else part
    return ordered


def tap_slots(side, k, members):
    """(n, p) device pairs of one tap in slot order, and its MIM columns."""
    named = {d["name"]: d for d in members}
    slots, columns = [], []
    for slot in SLOTS:
        if ":" in slot:
            node, plate = slot.split(":")
            prefix = "XL%s%d%s_X" % (side, k, node)
            slots.append((named.get(prefix + "N" + plate), named.get(prefix + "P" + plate)))
            columns.append(named.get(prefix + "C" + plate))
        else:
            prefix = "X%s%d_X" % (side, k)
            slots.append((named.get(prefix + "N" + slot), named.get(prefix + "P" + slot)))
            # fixed plates of the first and second nodes below the two loaded stages
            node = {"1": "A", "2": "B"}.get(slot)
            columns.append(named.get("XL%s%d%s_XC0" % (side, k, node)) if node else None)
    return slots, columns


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
    block = Block(layout, CELL, wide=wide, gap=TRACK_GAP)
    block.direct = {net for device in devices for net in device["nets"] if re.match(r"XL[UD]\d[AB]_plate\d$", net)}

    # slot pitch from the widest tap device or MIM
    mims = [d for d in devices if "cap_mim" in d["model"]]
    pitch = max(3.6, max(d["w"] for d in mims) + 1.4)
    reference = {}

    # static decoders, pull-up taps, front end, pull-down taps
    order = ["static", "U5", "U4", "U3", "U2", "U1", "U0", "front", "D0", "D1", "D2", "D3", "D4", "D5"]
    for name in order:
        members = groups[name]
        if name == "static":
            start, end = block.add(members)
        elif name == "front":
            start, end = block.add(front_order(members))
        else:
            side, k = name[0], int(name[1])
            slots, columns = tap_slots(side, k, members)
            start, end = block.add_slots(slots, pitch)
            for n, cap in enumerate(columns):
                if cap is not None:
                    block.mim_column(cap["nets"][0], start + n * pitch + (pitch - cap["w"]) / 2,
                                     cap["w"], cap["l"], cap["m"])
            # tap 0 carries no load, so its node wires are matched to the loaded taps'
            node_a, node_b = "n%s%da" % (side.lower(), k), "n%s%db" % (side.lower(), k)
            if k == 1:
                reference[side] = [(c["w"], c["l"]) for c in columns if c is not None and "XC0" in c["name"]]
            if k == 0:
                block.extend[node_a] = (start + 0.5, start + 6 * pitch - 0.5)
                block.extend[node_b] = (start + 5 * pitch + 0.5, start + 10 * pitch - 0.5)
        print("placed %s: %d devices, x %.1f to %.1f um" % (name, len(members), start, block.x))

    # matching straps for tap 0, as long as tap 1's fixed plates
    for side in ("U", "D"):
        start = block.groups[order.index(side + "0")][0]
        for slot, node in ((4, "a"), (5, "b")):
            w, length = reference[side][slot - 4]
            block.mim_column("n%s0%s" % (side.lower(), node), start + slot * pitch + (pitch - w) / 2, w, length, 0)

    block.build(ports)
    layout.write(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/heiss_predrv.gds")
