# SKY130 layout primitives

import math
import re

import klayout.db as db

# GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "capm": (89, 44), "rpm": (86, 20), "urpm": (79, 20),
    "polyres": (66, 13), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

GRID = 0.005
L_GATE = 0.15
SD = 0.29          # source and drain strip, licon plus 0.06 each side
PITCH = 0.42       # met2 column pitch; n-row pins on even columns, p-row pins on odd ones
STRAP = 0.32       # met1 strap height over an mcon row
YD = 2.1           # diffusion edge above the rail's lower edge
GROUP_GAP = 2.0    # between groups, where the p rails step


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Sheet:
    """A cell with shape helpers in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def place(self, other, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))


# Vias

def via1(sheet, x, y):
    x, y = snap(x), snap(y)
    sheet.square("via1", x, y, 0.15)
    sheet.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    sheet.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(sheet, x, y):
    x, y = snap(x), snap(y)
    sheet.square("via2", x, y, 0.2)
    sheet.box("met2", x - 0.14, y - 0.2, x + 0.14, y + 0.2)
    sheet.box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)


def via3(sheet, x, y):
    x, y = snap(x), snap(y)
    sheet.square("via3", x, y, 0.2)
    sheet.box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    sheet.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(sheet, x, y, top="met4"):
    """Vias from met1 up to met3 or met4 at one point."""
    via1(sheet, x, y)
    via2(sheet, x, y)
    if top == "met4":
        via3(sheet, x, y)


def mcon_row(sheet, x0, x1, y):
    """mcons along a li/met1 strip from x0 to x1, centred on y."""
    count = max(1, int((x1 - x0 - 0.17) / 0.36) + 1)
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for n in range(count):
        sheet.square("mcon", start + n * 0.36, y, 0.17)


# Transistors

class Mos:
    """One transistor drawn with its rail at y = 0 and its straps facing +y.

    Regions alternate source and drain from the left. A terminal on the row's own
    supply runs its li strips down to the rail, every other terminal gets a met1 strap
    whose column is chosen by the row.
    """

    def __init__(self, layout, name, kind, width, fingers, terminals, supply, min_width=3.2):
        self.kind = kind
        # on the 5 nm grid first, so the implant and the gate contact's npc keep their enclosures exactly
        width = snap(width)
        self.width = width
        self.fingers = fingers
        self.terminals = terminals          # {"d": net, "g": net, "s": net}
        sheet = Sheet(layout, name)
        self.sheet = sheet
        diff_width = fingers * L_GATE + (fingers + 1) * SD
        self.cell_width = snap(max(diff_width + 0.4, min_width))
        x_diff = snap((self.cell_width - diff_width) / 2)
        top = YD + width
        self.straps = {}

        # diffusion, implant and gates
        sheet.box("diff", x_diff, YD, x_diff + diff_width, top)
        sheet.box("nsdm" if kind == "n" else "psdm", x_diff - 0.125, YD - 0.125,
                  x_diff + diff_width + 0.125, top + 0.125)
        gates = [x_diff + SD + n * (L_GATE + SD) for n in range(fingers)]
        for x in gates:
            sheet.box("poly", x, YD - 0.13, x + L_GATE, top + 0.53)

        # gate contact bar
        centres = [x + L_GATE / 2 for x in gates]
        bar_lo, bar_hi = top + 0.2, top + 0.53
        sheet.box("poly", centres[0] - 0.165, bar_lo, centres[-1] + 0.165, bar_hi)
        for x in centres:
            sheet.square("licon", x, (bar_lo + bar_hi) / 2, 0.17)
            sheet.square("mcon", x, (bar_lo + bar_hi) / 2, 0.17)
        sheet.box("npc", centres[0] - 0.185, bar_lo - 0.02, centres[-1] + 0.185, bar_hi + 0.02)
        sheet.box("li", centres[0] - 0.165, bar_lo, centres[-1] + 0.165, bar_hi)
        self.straps["g"] = (bar_lo, bar_hi)

        # diffusion contacts and straps
        s_lo, d_lo = 1.0, 1.46
        rows = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        first = snap(YD + (width - (rows - 1) * 0.34) / 2)
        for region in range(fingers + 1):
            terminal = "s" if region % 2 == 0 else "d"
            x = x_diff + region * (SD + L_GATE) + SD / 2
            for row in range(rows):
                sheet.square("licon", x, first + row * 0.34, 0.17)
            if terminals[terminal] == supply:
                lo = 0.13
            else:
                lo = s_lo if terminal == "s" else d_lo
                sheet.square("mcon", x, lo + STRAP / 2, 0.17)
            sheet.box("li", x - 0.085, lo, x + 0.085, first + (rows - 1) * 0.34 + 0.165)
        for terminal, lo in (("s", s_lo), ("d", d_lo)):
            if terminals[terminal] != supply:
                self.straps[terminal] = (lo, lo + STRAP)
        # the row draws each strap from its contacts to its column
        self.reach = {"g": (centres[0] - 0.165, centres[-1] + 0.165)}
        for terminal, first_region in (("s", 0), ("d", 1)):
            xs = [x_diff + r * (SD + L_GATE) + SD / 2 for r in range(first_region, fingers + 1, 2)]
            self.reach[terminal] = (min(xs) - 0.145, max(xs) + 0.145)
        self.top = bar_hi
        self.diff_box = (x_diff, x_diff + diff_width)


class Row:
    """Transistors of one kind side by side on a shared rail and tap strip."""

    def __init__(self, kind):
        self.kind = kind
        self.items = []        # (x, Mos)

    def add(self, x, mos):
        self.items.append((x, mos))
        return x + mos.cell_width + 0.4

    def top(self):
        return max((mos.top for _, mos in self.items), default=YD)

    def max_width(self):
        return max((mos.width for _, mos in self.items), default=0.42)


def tap_strip(sheet, kind, x0, x1, y0, flip):
    """Rail with its tap strip; y0 is the rail's outer edge, flip draws it downward."""
    sign = -1 if flip else 1

    def box(layer, a, b, lo, hi):
        sheet.box(layer, a, y0 + sign * lo, b, y0 + sign * hi)

    box("met1", x0, x1, 0.0, 0.6)
    box("tap", x0 + 0.1, x1 - 0.1, 0.08, 0.52)
    box("li", x0 + 0.1, x1 - 0.1, 0.13, 0.47)
    box("psdm" if kind == "n" else "nsdm", x0 - 0.025, x1 + 0.025, -0.045, 0.645)
    count = int((x1 - x0 - 0.2 - 0.3) / 0.5)
    for n in range(count):
        x = x0 + 0.35 + n * 0.5
        sheet.square("licon", x, y0 + sign * 0.3, 0.17)
        sheet.square("mcon", x, y0 + sign * 0.3, 0.17)


# MIM capacitor

def mim(sheet, x, y, width, length, strap=0.5):
    """Top plate of a sky130_fd_pr__cap_mim_m3_1 with lower left corner at x, y.

    The met3 bottom plate is the caller's sheet. Returns the via column's centre.
    """
    sheet.box("capm", x, y, x + width, y + length)
    centre = x + width / 2
    count = max(1, int((length - 0.4 - 0.2) / 0.4) + 1)
    start = y + length / 2 - (count - 1) * 0.4 / 2
    for n in range(count):
        sheet.square("via3", centre, start + n * 0.4, 0.2)
    sheet.box("met4", centre - strap / 2, y + 0.1, centre + strap / 2, y + length - 0.1)
    return centre


# Poly resistors

def poly_resistor(sheet, x, y, length, kind="high", width=0.35):
    """A sky130_fd_pr__res_high_po (or xhigh) body from y up, centred on x.

    Each head holds a 0.19 x 2.0 licon slot under li and a met1 pad. Returns the
    met1 pad centres of the lower and upper heads.
    """
    marker = "rpm" if kind == "high" else "urpm"
    head, half = 2.0, width / 2
    lo, hi = y, y + length
    sheet.box("poly", x - half, lo - head - 0.08, x + half, hi + head + 0.08)
    sheet.box("polyres", x - half, lo, x + half, hi)
    sheet.box(marker, x - max(0.635, half + 0.29), lo - head - 0.28, x + max(0.635, half + 0.29), hi + head + 0.28)
    sheet.box("psdm", x - half - 0.11, lo - head - 0.19, x + half + 0.11, hi + head + 0.19)
    sheet.box("npc", x - half - 0.095, lo - head - 0.175, x + half + 0.095, hi + head + 0.175)
    pads = []
    for a, b in ((lo - head, lo), (hi, hi + head)):
        sheet.box("licon", x - 0.095, a, x + 0.095, b)
        sheet.box("li", x - half, a - 0.08, x + half, b + 0.08)
        count = 4
        for n in range(count):
            sheet.square("mcon", x, a + 0.3 + n * (head - 0.6) / (count - 1), 0.17)
        sheet.box("met1", x - 0.16, a - 0.08, x + 0.16, b + 0.08)
        pads.append((x, (a + b) / 2))
    return pads


class Res:
    """A poly resistor standing in the n row, its heads reached like a transistor's straps."""

    def __init__(self, layout, name, model, length, terminals, min_width=3.2):
        self.kind = "n"
        sheet = Sheet(layout, name)
        self.sheet = sheet
        width = float("0." + re.search(r"0p(\d+)", model).group(1))
        self.cell_width = min_width
        x = min_width / 2
        poly_resistor(sheet, x, YD + 2.0, length, "xhigh" if "xhigh" in model else "high", width)
        self.terminals = terminals          # {"s": lower head, "d": upper head}
        self.straps = {"s": (YD + 0.84, YD + 1.16), "d": (YD + 2.0 + length + 0.84, YD + 2.0 + length + 1.16)}
        self.reach = {"s": (x - 0.16, x + 0.16), "d": (x - 0.16, x + 0.16)}
        self.top = YD + 4.0 + length + 0.2
        self.width = self.top - YD - 0.53


# Netlist

def _value(text, params):
    text = text.strip().strip("{}'")
    for key, number in params.items():
        text = re.sub(r"\b%s\b" % key, repr(number), text)
    return float(eval(text, {"__builtins__": {}}, {}))


def read_netlist(path, top):
    """Flatten a SPICE subcircuit into kit devices with their nets and sizes."""
    subckts, lines = {}, []
    for raw in open(path):
        line = raw.split(";")[0].rstrip() if not raw.startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=") for w in words[2:] if "=" in w)
            current = subckts[words[1]] = {"ports": ports, "defaults": defaults, "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)

    devices = []

    def expand(name, nets, params, prefix):
        sub = subckts[name]
        mapping = dict(zip(sub["ports"], nets))
        local = {k: _value(v, params) for k, v in sub["defaults"].items()}
        local.update(params)
        for words in sub["body"]:
            if not words[0].upper().startswith("X"):
                continue
            plain = [w for w in words[1:] if "=" not in w]
            keys = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model = plain[-1]
            pins = plain[:-1]
            mapped = [mapping.get(n, n if n in ("vdd", "vss") else prefix + n) for n in pins]
            if model in subckts:
                expand(model, mapped, {k: _value(v, local) for k, v in keys.items()},
                       prefix + words[0] + "_")
            else:
                values = {k.lower(): _value(v, local) for k, v in keys.items()}
                devices.append({"name": prefix + words[0], "model": model, "nets": mapped,
                                "w": values.get("w"), "l": values.get("l"),
                                "nf": int(values.get("nf", 1)), "m": int(values.get("m", 1))})

    expand(top, subckts[top]["ports"], {}, "")
    return subckts[top]["ports"], devices


# Block of two rows facing a channel

class Block:
    """An n row on a vss rail and a p row on a vdd rail, facing a channel of met1 tracks.

    Every terminal reaches its net's track on a met2 column of its own: n-row
    terminals on even columns, p-row terminals and rail ties on odd or even columns
    by side. MIM columns hang below the n row on a shared met3 bottom plate and reach
    the channel on met4.
    """

    def __init__(self, layout, name, wide=(), vdd="vdd", vss="vss", gap=0.5, heavy=None):
        self.layout = layout
        self.sheet = Sheet(layout, name)
        self.rows = {"n": Row("n"), "p": Row("p")}
        self.vdd, self.vss = vdd, vss
        self.wide = set(wide)
        self.x = 3.0               # room for the bottom-plate ties
        self.count = 0
        self.mims = []             # (net, x, y, width, length)
        self.groups = []
        self.gap = gap
        self.extend = {}           # net: (x0, x1) of matching wire on its track
        self.direct = set()        # MIM plates run on met4 straight to their two switches
        self.heavy = heavy or {}   # bus net: width, drawn on met1, met3 and met4; first ones nearest the rail
        self.rail_strap = False    # met3 over the vss rail, for a block that sinks the pad current
        self.labels = []           # (net, x, y, layer) of every port label
        self.label_here = True     # False when a top cell above places the labels

    def add(self, devices):
        """Place one group of transistors and MIM units; returns its x range."""
        start = self.x
        x = {"n": start, "p": start}
        for device in devices:
            kind, mos = self.transistor(device)
            x[kind] = self.rows[kind].add(x[kind], mos)
        self.x = max(x.values())
        self.groups.append((start, self.x))
        self.x += GROUP_GAP
        return start, self.x - GROUP_GAP

    def transistor(self, device):
        if device["model"].startswith("sky130_fd_pr__res"):
            self.count += 1
            r0, r1 = device["nets"][:2]
            return "n", Res(self.layout, "%s_%d" % (self.sheet.cell.name, self.count), device["model"],
                            device["l"], {"s": r0, "d": r1})
        kind = "n" if device["model"].startswith("sky130_fd_pr__nfet") else "p"
        d, g, s = device["nets"][:3]
        self.count += 1
        return kind, Mos(self.layout, "%s_%d" % (self.sheet.cell.name, self.count), kind,
                         device["w"] / device["nf"], device["nf"] * device["m"],
                         {"d": d, "g": g, "s": s}, self.vss if kind == "n" else self.vdd)

    def add_slots(self, slots, pitch):
        """Place (n device, p device) pairs at a fixed pitch, so that groups repeat exactly."""
        start = self.x
        for n, pair in enumerate(slots):
            for device in pair:
                if device is not None:
                    kind, mos = self.transistor(device)
                    if mos.cell_width > pitch - 0.4:
                        raise RuntimeError("slot pitch %.2f is too small for %s" % (pitch, device["name"]))
                    self.rows[kind].add(start + n * pitch, mos)
        self.x = start + len(slots) * pitch
        self.groups.append((start, self.x))
        self.x += GROUP_GAP
        return start, self.x - GROUP_GAP

    def mim_column(self, net, x, width, length, count):
        """k MIM units stacked below the n row from x; count 0 draws the strap alone."""
        for n in range(max(count, 1)):
            self.mims.append((net, x, -1.5 - n * (length + 1.0) - length, width, length, count > 0))

    def mim_columns(self, x0, columns):
        """MIM columns below the n row from x0: (net, width, length, count) each."""
        x = x0
        for net, width, length, count in columns:
            for n in range(count):
                self.mims.append((net, x, -1.5 - n * (length + 1.0) - length, width, length, True))
            x += width + 1.2
        return x

    def build(self, ports):
        sheet = self.sheet
        width = self.x + 3.0
        n_row, p_row = self.rows["n"], self.rows["p"]

        def group_of(x):
            for index, (start, end) in enumerate(self.groups):
                if start - 1.0 <= x <= end + 1.0:
                    return index
            raise RuntimeError("x %.2f lies in no group" % x)

        # n row, pins face up
        for x, mos in n_row.items:
            sheet.place(mos.sheet, x, 0.0)
        stack_y = n_row.top() + 0.9

        # columns
        used = {0: set(), 1: set()}
        pins = []   # (net, column, kind, strap)
        straps_drawn = []

        def column(parity, lo, hi, prefer=None):
            candidates = [c for c in range(int(math.ceil(lo / PITCH)), int(hi / PITCH) + 1)
                          if (parity is None or c % 2 == parity) and c not in used[c % 2]]
            if not candidates:
                raise RuntimeError("no free column in %.2f..%.2f" % (lo, hi))
            if prefer is not None:
                candidates.sort(key=lambda c: abs(c * PITCH - prefer))
            used[candidates[0] % 2].add(candidates[0])
            return candidates[0]

        for kind, parity in (("n", 0), ("p", 1)):
            for x, mos in self.rows[kind].items:
                for terminal in ("g", "d", "s"):
                    if terminal in mos.straps:
                        c = column(parity, x + 0.25, x + mos.cell_width - 0.25)
                        pins.append((mos.terminals[terminal], c, kind, mos.straps[terminal]))
                        reach = mos.reach[terminal]
                        straps_drawn.append((kind, min(x + reach[0], c * PITCH - 0.13),
                                             max(x + reach[1], c * PITCH + 0.13), mos.straps[terminal]))

        # MIM straps
        straps = {}
        for net, x, y, w, length, real in self.mims:
            straps.setdefault((net, x), []).append((y, w, length))
        mim_pins = []
        for (net, x), units in sorted(straps.items(), key=lambda item: item[0][1]):
            w = units[0][1]
            if net in self.direct:
                c = next(c for n, c, kind, _ in pins if n == net and kind == "n")
            else:
                c = column(0, x - 2.5, x + w + 2.5, prefer=x + w / 2)
            mim_pins.append((net, c, x + w / 2, min(y for y, _, _ in units)))
        direct_pins = [pin for pin in pins if pin[0] in self.direct]
        pins = [pin for pin in pins if pin[0] not in self.direct]

        # nets that leave their group run on the bus above the p rails
        reach = {}
        for net, c, *_ in pins + mim_pins:
            reach.setdefault(net, set()).add(group_of(c * PITCH))
        bus = {net for net, groups in reach.items() if len(groups) > 1 and net not in (self.vdd, self.vss)}

        # rail ties for gates on a supply, in each group that has them
        for net, parity, kind in ((self.vss, 0, "rail-n"), (self.vdd, 1, "rail-p")):
            for index, (start, end) in enumerate(self.groups):
                where = [c for n, c, *_ in pins if n == net and group_of(c * PITCH) == index]
                if where:
                    c = column(parity, start, end, prefer=min(where) * PITCH)
                    pins.append((net, c, kind, None))

        # in each group, a lower track for a net's n side and an upper one for its p side
        sides = {"n": "low", "rail-n": "low", "p": "high", "rail-p": "high"}
        spans = {}
        for net, c, kind, _ in pins:
            if net in bus:
                continue
            key = (net, sides[kind], group_of(c * PITCH))
            lo, hi = spans.get(key, (c, c))
            spans[key] = (min(lo, c), max(hi, c))
        for net, c, *_ in mim_pins:
            if net in self.direct:
                continue
            key = (net, "low", group_of(c * PITCH))
            lo, hi = spans.get(key, (c, c))
            spans[key] = (min(lo, c), max(hi, c))
        for net, (x0, x1) in self.extend.items():
            for key in list(spans):
                if key[0] == net:
                    lo, hi = spans[key]
                    spans[key] = (min(lo, int(round(x0 / PITCH))), max(hi, int(round(x1 / PITCH))))

        # one free column joins the two tracks of a net
        joins = {}
        for key in sorted(spans):
            net, side, index = key
            if side != "low" or (net, "high", index) not in spans:
                continue
            low, high = spans[key], spans[(net, "high", index)]
            centre = (max(low[0], high[0]) + min(low[1], high[1])) / 2 * PITCH
            start, end = self.groups[index]
            c = column(None, start, end, prefer=centre)
            joins[(net, index)] = c
            spans[key] = (min(low[0], c), max(low[1], c))
            spans[(net, "high", index)] = (min(high[0], c), max(high[1], c))

        def pack(keys):
            tracks = []     # [end column, height, [keys]]
            for key in sorted(keys, key=lambda key: spans[key]):
                lo, hi = spans[key]
                height = 0.5 if key[0] in self.wide else 0.3
                for track in tracks:
                    if track[0] + 2 < lo and track[1] == height:
                        track[0] = hi
                        track[2].append(key)
                        break
                else:
                    tracks.append([hi, height, [key]])
            return tracks

        # channel and p row of each group
        placed = {}
        p_rails = []
        for index, (start, end) in enumerate(self.groups):
            y = stack_y + 0.8
            for side in ("low", "high"):
                for _, height, keys in pack([k for k in spans if k[1] == side and k[2] == index]):
                    for key in keys:
                        placed[key] = y + height / 2
                    y += height + self.gap
                y += 0.6
            tops = [mos.top for x, mos in p_row.items if start <= x < end]
            widths = [mos.width for x, mos in p_row.items if start <= x < end]
            p_rail = y + max(tops, default=YD + 1.0)
            p_rails.append(p_rail)
            for x, mos in p_row.items:
                if start <= x < end:
                    sheet.place(mos.sheet, x, p_rail, mirror=True)
            tap_strip(sheet, "p", start - 0.5, end + 0.5, p_rail, True)
            sheet.box("met1", start - 1.3, p_rail - 0.6, end + 1.3, p_rail)
            sheet.box("nwell", start - 1.1, p_rail + 0.2, end + 1.1, p_rail - YD - max(widths, default=0.42) - 0.3)
        for index in range(len(self.groups) - 1):
            x = self.groups[index][1] + 1.0
            low, high = sorted((p_rails[index], p_rails[index + 1]))
            sheet.box("met1", x - 0.3, low - 0.6, x + 0.3, high)
            sheet.box("nwell", x - 0.6, low - 3.0, x + 0.6, high + 0.2)

        # buses: n-side pins drop below the n rail, p-side pins rise above the p rails,
        # so that no bus wire crosses a channel but one join a net
        bus_spans = {}
        for net, c, kind, _ in pins:
            if net in bus:
                key = (net, "down" if kind == "n" else "up")
                lo, hi = bus_spans.get(key, (c, c))
                bus_spans[key] = (min(lo, c), max(hi, c))
        bus_joins = {}
        for net in sorted(bus):
            if (net, "down") in bus_spans and (net, "up") in bus_spans:
                low, high = bus_spans[(net, "down")], bus_spans[(net, "up")]
                centre = (max(low[0], high[0]) + min(low[1], high[1])) / 2 * PITCH
                c = column(None, min(low[0], high[0]) * PITCH, max(low[1], high[1]) * PITCH, prefer=centre)
                bus_joins[net] = c
                bus_spans[(net, "down")] = (min(low[0], c), max(low[1], c))
                bus_spans[(net, "up")] = (min(high[0], c), max(high[1], c))
        heavy = list(self.heavy)

        def bus_order(key):
            return (heavy.index(key[0]) if key[0] in heavy else len(heavy), bus_spans[key])

        def track_width(net):
            return self.heavy.get(net, 0.5 if net in self.wide else 0.3)

        for side, y, sign in (("down", -3.4 if self.rail_strap else -0.6, -1), ("up", max(p_rails) + 1.0, 1)):
            tracks = []
            for key in sorted((k for k in bus_spans if k[1] == side), key=bus_order):
                lo, hi = bus_spans[key]
                height = track_width(key[0])
                for track in tracks:
                    if track[0] + 2 < lo and track[1] == height and key[0] not in heavy:
                        track[0] = hi
                        track[2].append(key)
                        break
                else:
                    tracks.append([hi, height, [key]])
            for _, height, keys in tracks:
                for key in keys:
                    placed[key] = y + sign * height / 2
                y += sign * (height + max(self.gap, 1.5 if height > 1 else 0))
            if side == "down":
                bus_bottom = y
        top = y

        # rails and the n-side taps
        tap_strip(sheet, "n", 0.0, width, 0.0, False)

        # tracks and their joins
        for key, (lo, hi) in list(spans.items()) + list(bus_spans.items()):
            half = (self.heavy.get(key[0]) if key in bus_spans else None) or (0.5 if key[0] in self.wide else 0.3)
            half /= 2
            if not (key in bus_spans and key[0] in self.heavy):
                sheet.box("met1", lo * PITCH - 0.2, placed[key] - half, hi * PITCH + 0.2, placed[key] + half)
            if key in bus_spans and key[0] in self.heavy:
                for layer in ("met3", "met4"):
                    sheet.box(layer, lo * PITCH - 0.2, placed[key] - half, hi * PITCH + 0.2, placed[key] + half)
        for (net, index), c in joins.items():
            x, y0, y1 = c * PITCH, placed[(net, "low", index)], placed[(net, "high", index)]
            via1(sheet, x, y0)
            via1(sheet, x, y1)
            sheet.box("met2", x - 0.13, y0 - 0.16, x + 0.13, y1 + 0.16)

        for net, c in bus_joins.items():
            x, y0, y1 = c * PITCH, placed[(net, "down")], placed[(net, "up")]
            via1(sheet, x, y0)
            via1(sheet, x, y1)
            sheet.box("met2", x - 0.13, y0 - 0.16, x + 0.13, y1 + 0.16)

        # terminals down or up to their tracks
        for net, c, kind, strap in pins:
            x = c * PITCH
            index = group_of(x)
            p_rail = p_rails[index]
            if net in bus:
                target = placed[(net, "down" if kind == "n" else "up")]
            else:
                target = placed[(net, sides[kind], index)]
            if kind == "rail-n":
                y0 = 0.3
            elif kind == "rail-p":
                y0 = p_rail - 0.3
            elif kind == "n":
                y0 = (strap[0] + strap[1]) / 2
            else:
                y0 = p_rail - (strap[0] + strap[1]) / 2
            via1(sheet, x, y0)
            if not (net in bus and net in self.heavy):
                via1(sheet, x, target)
            sheet.box("met2", x - 0.13, min(y0, target) - 0.16, x + 0.13, max(y0, target) + 0.16)
            if net in bus and net in self.heavy:
                sheet.square("via2", x, target, 0.2)
                sheet.box("met2", x - 0.14, target - 0.2, x + 0.14, target + 0.2)
                sheet.square("via3", x, target, 0.2)

        # vss strap over the n rail, tied down at free columns
        if self.rail_strap:
            sheet.box("met3", 0.0, -1.8, width, 0.6)
            for c in range(int(1.0 / PITCH), int((width - 1.0) / PITCH)):
                if c not in used[c % 2] and c - 1 not in used[(c - 1) % 2] and c + 1 not in used[(c + 1) % 2] \
                        and c % 4 == 0:
                    sheet.box("met1", c * PITCH - 0.13, -1.8, c * PITCH + 0.13, 0.3)
                    via1(sheet, c * PITCH, -1.2)
                    via2(sheet, c * PITCH, -1.2)

        # MIM units on one bottom plate tied to vss at both ends
        if self.mims:
            bottom = min(m[2] for m in self.mims) - 0.5
            sheet.box("met3", 0.0, bottom, width, -0.7)
            for x0 in (0.0, width - 2.6):
                sheet.box("met1", x0, bottom, x0 + 2.6, 0.6)
                sheet.box("met2", x0, bottom, x0 + 2.6, -0.2)
                for i in range(5):
                    for j in range(int((-1.0 - bottom) / 0.6)):
                        sheet.square("via1", x0 + 0.5 + i * 0.4, -0.5 - j * 0.6, 0.15)
                        if j > 0:
                            sheet.square("via2", x0 + 0.5 + i * 0.4, -0.5 - j * 0.6 - 0.3, 0.2)
            for net, x, y, w, length, real in self.mims:
                if real:
                    mim(sheet, x, y, w, length)
                else:
                    sheet.box("met4", x + w / 2 - 0.25, y + 0.1, x + w / 2 + 0.25, y + length - 0.1)
            for net, c, centre, low in mim_pins:
                x = c * PITCH
                sheet.box("met4", centre - 0.25, low + 0.1, centre + 0.25, -1.2)
                sheet.box("met4", min(centre, x) - 0.25, -1.45, max(centre, x) + 0.25, -0.95)
                if net in self.direct:
                    ends = {}
                    for pin_net, pin_column, kind, strap in direct_pins:
                        if pin_net == net:
                            middle = (strap[0] + strap[1]) / 2
                            y = middle if kind == "n" else p_rails[group_of(pin_column * PITCH)] - middle
                            ends[kind] = (pin_column * PITCH, y)
                            stack(sheet, pin_column * PITCH, y)
                    (xn, yn), (xp, yp) = ends["n"], ends["p"]
                    turn = stack_y + 0.6
                    sheet.box("met4", xn - 0.25, -1.45, xn + 0.25, turn + 0.25)
                    sheet.box("met4", min(xn, xp) - 0.25, turn - 0.25, max(xn, xp) + 0.25, turn + 0.25)
                    sheet.box("met4", xp - 0.25, turn - 0.25, xp + 0.25, yp + 0.25)
                    continue
                target = placed[(net, "low", group_of(x))]
                sheet.box("met4", x - 0.25, -1.45, x + 0.25, stack_y + 0.25)
                via3(sheet, x, stack_y)
                via2(sheet, x, stack_y)
                via1(sheet, x, target)
                sheet.box("met2", x - 0.13, stack_y, x + 0.13, target + 0.16)

        # straps from the contacts to the columns
        for kind, x0, x1, (lo, hi) in straps_drawn:
            if kind == "n":
                sheet.box("met1", x0, lo, x1, hi)
            else:
                p_rail = p_rails[group_of((x0 + x1) / 2)]
                sheet.box("met1", x0, p_rail - hi, x1, p_rail - lo)

        # rails reach the left edge, where a block above or below can join them
        sheet.box("met1", -2.5, 0.0, 0.0, 0.6)
        sheet.box("met1", -2.5, p_rails[0] - 0.6, self.groups[0][0], p_rails[0])
        self.rails = {self.vss: 0.3, self.vdd: p_rails[0] - 0.3}

        # port labels on their metal
        for net in ports:
            if net == self.vss:
                self.labels.append((net, 1.0, 0.3, "met1_label"))
            elif net == self.vdd:
                self.labels.append((net, self.groups[0][0], p_rails[0] - 0.3, "met1_label"))
            else:
                key = next(k for k in list(spans) + list(bus_spans) if k[0] == net)
                span = spans[key] if key in spans else bus_spans[key]
                layer = "met3_label" if key in bus_spans and net in self.heavy else "met1_label"
                self.labels.append((net, span[0] * PITCH, placed[key], layer))
        if self.label_here:
            for net, x, y, layer in self.labels:
                sheet.label(layer, net, x, y)
        self.placed = placed
        self.bus_spans = bus_spans
        self.bottom, self.top = bus_bottom, top
        sheet.box("boundary", -2.5, min([m[2] - 1.0 for m in self.mims] + [bus_bottom - 0.5]),
                  width + 0.5, top + 0.5)
        return sheet
