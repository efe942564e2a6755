# Segmented driver layout

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from devices import Block, read_netlist, via3  # noqa: E402

# Sizes come from the schematic, so a resize needs only a rebuild
SCHEMATIC = "ip/heiss_drv.sp"
CELL = "heiss_drv"

# Pad and VDDQ buses on met3 and met4 together, for about 10 mA at the pad
BUS_WIDTH = 1.5
TRACK_GAP = 0.4


def tap_groups(devices, side):
    """Each tap's buffer, resistors and legs, in the order they stand in the row."""
    gate = {"u": "pug", "d": "pdg"}[side]
    groups = []
    for tap in range(6):
        buffers = [d for d in devices if re.match(r"X[AB]p%s[np]%d$" % (side, tap), d["name"])]
        resistors = [d for d in devices if re.match(r"XR\w*p%s%d$" % (side, tap), d["name"])]
        legs = [d for d in devices if d["name"] == "XLfp%s%d" % (side, tap)]
        for leg in devices:
            if leg["name"].startswith("XLp" + side) and leg["nets"][1] == "%s%d" % (gate, tap):
                legs.append(leg)
                enable = [d for d in devices if d["name"] == leg["name"].replace("XL", "XE", 1)]
                legs += enable
        groups.append(buffers + resistors + legs)
    return groups


def block_for(layout, name, groups, ports, heavy):
    wide = {net for group in groups for device in group for net in device["nets"]
            if re.match(r"(pug|pdg|pub|pdb)\d$", net)}
    block = Block(layout, name, wide=wide, gap=TRACK_GAP, heavy=heavy)
    block.rail_strap = True
    block.label_here = False
    for group in groups:
        start, end = block.add(group)
        print("placed %s: %d devices, x %.1f to %.1f um" % (name, len(group), start, end))
    nets = {net for group in groups for device in group for net in device["nets"]}
    block.build([net for net in ports if net in nets])
    return block


def main(out):
    ports, devices = read_netlist(SCHEMATIC, CELL)
    placed = [d["name"] for side in "ud" for group in tap_groups(devices, side) for d in group]
    left = sorted(set(d["name"] for d in devices) - set(placed))
    if left or len(placed) != len(set(placed)):
        raise RuntimeError("devices left out or placed twice: %s" % " ".join(left))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    # pull-up block above, pull-down block mirrored below, their pad buses face to face
    up = block_for(layout, CELL + "_pu", tap_groups(devices, "u"), ports,
                   {"vddq": BUS_WIDTH, "pad": BUS_WIDTH})
    down = block_for(layout, CELL + "_pd", tap_groups(devices, "d"), ports, {"pad": BUS_WIDTH})
    top.insert(db.DCellInstArray(up.sheet.cell.cell_index(), db.DTrans(0, 0)))
    shift = up.bottom + down.bottom - 0.6
    top.insert(db.DCellInstArray(down.sheet.cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, shift))))

    def flip(y):
        return shift - y

    # join the two pad buses across the gap between them
    index = {key: layout.layer(*pair) for key, pair in
             (("met3", (70, 20)), ("met4", (71, 20)), ("met1", (68, 20)), ("met2", (69, 20)),
              ("via1", (68, 44)), ("met1_label", (68, 5)), ("met3_label", (70, 5)))}
    y_up = up.placed[("pad", "down")]
    y_down = flip(down.placed[("pad", "down")])
    lo = max(up.bus_spans[("pad", "down")][0], down.bus_spans[("pad", "down")][0]) * 0.42
    hi = min(up.bus_spans[("pad", "down")][1], down.bus_spans[("pad", "down")][1]) * 0.42
    for layer in ("met3", "met4"):
        top.shapes(index[layer]).insert(db.DBox(lo, y_down, hi, y_up))

    # join the rails at the left edge
    for net, x in (("vss", -0.8), ("vdd", -1.9)):
        a, b = up.rails[net], flip(down.rails[net])
        top.shapes(index["met2"]).insert(db.DBox(x - 0.4, min(a, b) - 0.3, x + 0.4, max(a, b) + 0.3))
        for y in (a, b):
            for dx in (-0.16, 0.16):
                top.shapes(index["via1"]).insert(db.DBox(x + dx - 0.075, y - 0.075, x + dx + 0.075, y + 0.075))

    # port labels in the top cell
    done = set()
    for block, move in ((up, lambda y: y), (down, flip)):
        for net, x, y, layer in block.labels:
            if net not in done:
                top.shapes(index[layer]).insert(db.DText(net, db.DTrans(x, move(y))))
                done.add(net)
    # a port that the schematic leaves unconnected gets a lone pin at the left edge
    for n, net in enumerate(net for net in ports if net not in done):
        y = -2.0 - n * 0.8
        top.shapes(index["met1"]).insert(db.DBox(-6.0, y - 0.2, -5.0, y + 0.2))
        top.shapes(index["met1_label"]).insert(db.DText(net, db.DTrans(-5.5, y)))
        print("port %s has no device, drawn as a lone pin" % net)
    layout.write(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/heiss_drv.gds")
