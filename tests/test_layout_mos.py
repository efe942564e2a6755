"""Implant and npc enclosures of the drawn transistor, at finger widths on and off the 5 nm grid"""

import klayout.db as db
import pytest

# as layout.devices from the root that conftest.py puts on the path, apart from bench's devices module
from layout import devices

DBU = 0.001
# every finger width from 0.42 to 3 um in 2.5 nm steps: half of them lie halfway between grid points,
# as the driver's W / nf often does (2.245 / 2, 2.375 / 2)
WIDTHS = [k * 0.0025 for k in range(168, 1201)]


def region(sheet, layer):
    return db.Region(sheet.cell.begin_shapes_rec(sheet.index[layer])).merged()


def misses(kind, width, fingers):
    layout = db.Layout()
    layout.dbu = DBU
    mos = devices.Mos(layout, "m", kind, width, fingers, {"d": "d", "g": "g", "s": "s"},
                      "vss" if kind == "n" else "vdd")
    diff = region(mos.sheet, "diff")
    implant = region(mos.sheet, "nsdm" if kind == "n" else "psdm")
    npc = region(mos.sheet, "npc")
    poly_licon = region(mos.sheet, "licon") & region(mos.sheet, "poly")
    found = []
    if diff.count() != 1 or poly_licon.count() != fingers:
        found.append("shapes")
    for layer in ("diff", "nsdm", "psdm", "poly", "licon", "npc", "li", "mcon"):
        for polygon in region(mos.sheet, layer).each():
            if any(p.x % 5 or p.y % 5 for p in polygon.each_point_hull()):
                found.append("off grid " + layer)
    # 0.125 um of implant round the diffusion, 0.1 um of npc round each gate contact
    if not (diff - implant).is_empty() or not implant.enclosing_check(diff, 125).is_empty():
        found.append("implant enclosure")
    if not (poly_licon - npc).is_empty() or not npc.enclosing_check(poly_licon, 100).is_empty():
        found.append("npc enclosure")
    # the drawn finger is the schematic's within half a grid step
    if abs(diff.bbox().height() * DBU - width) > 0.0025 + 1e-9:
        found.append("width")
    return found


@pytest.mark.parametrize("kind", ["n", "p"])
def test_implant_and_npc_enclose_by_the_kit_minimum(kind):
    failed = {}
    for width in WIDTHS:
        for fingers in (1, 2, 3):
            found = misses(kind, width, fingers)
            if found:
                failed[(round(width, 4), fingers)] = found
    assert not failed, "%d of %d drawings: %s" % (len(failed), 3 * len(WIDTHS), list(failed.items())[:5])
