"""Layout of fine_interp from the kit's PCells; writes build/layout/fine_interp.gds."""

import argparse
import os
import pathlib
import re
import sys

import klayout.db as db

UNIT_DATA_PMOS_W = 0.7
UNIT_DATA_NMOS_W = 0.3
UNIT_DATA_LENGTH = 0.13
UNIT_ENABLE_PMOS_W = 0.7
UNIT_ENABLE_NMOS_W = 0.45
MERGE_PULLUP_W = 1.5
MERGE_STACK_W = 2.0
DRIVER_PMOS_W = 3.0
DRIVER_NMOS_W = 1.5
LOAD_SWITCH_W = {"load_6f": 0.9, "load_3f": 0.45, "load_24f": 3.6}
LOAD_CAP_SIDE = {"load_6f": 2.0, "load_3f": 1.41, "load_24f": 4.0}

LENGTH = 0.13

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
NWELL = (31, 0)
PSD = (14, 0)
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
PIN_TEXT = (30, 25)
PIN = (30, 2)

# rules and pitches, um
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
CHANNEL_GAP = 0.4
DEVICE_GAP = 0.4
WELL_GAP = 1.0
TAP_GAP = 0.8
GATE_Y = -0.45
# at most nine nmos between ptaps
PTAP_EVERY = 9
ROW_GAP = 1.0
STRAP_PITCH = 0.6
STRAP_MARGIN = 0.8
# room for the three merge straps between the merge nmos and pmos
MERGE_SPACE = 1.6
# an M4 strap keeps this far from any M4 gate column it passes
STRAP_CLEARANCE = 0.5


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fine_interp")
        self.cell = self.top
        self.pcells = {}
        self.wire = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
        if net is not None and layer in (METAL[2], METAL[3], METAL[4], METAL[5]):
            self.wire[net] = self.wire.get(net, 0.0) + max(abs(x2 - x1), abs(y2 - y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = {(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in cell.each_shape(index))}
        return sorted(found)

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def load_kit():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.modules.setdefault("pya", db)
    sys.path += [str(root), str(root / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


# Devices are (kind, w, fingers, drain, gate, source[, length]); a one-finger device's contact strips
# run source then drain from left to right.

def select(tap, sel, node):
    return [
        ("n", ("nmos", 0.3, 1, "selb", sel, "vss")),
        ("n", ("nmos", 1.0, 1, "xn", tap, "vss")),
        ("n", ("nmos", 1.0, 2, node, sel, "xn")),
        ("p", ("pmos", 2.0, 2, node, "selb", "xp")),
        ("p", ("pmos", 2.0, 1, "xp", tap, "vdd")),
        ("p", ("pmos", 0.6, 1, "selb", sel, "vdd")),
    ]


def keeper(s0, s1, s2, node):
    return [
        ("p", ("pmos", 0.3, 1, node, s2, "k1")),
        ("p", ("pmos", 0.3, 1, "k1", s1, "k0")),
        ("p", ("pmos", 0.3, 1, "k0", s0, "vdd")),
    ]


def merge_stack(group):
    """Group g's devices of its side's merge: its pull-up and its place in the nmos stack."""
    drain, source = [("m", "x0"), ("x0", "x1"), ("x1", "vss")][group]
    return [("n", ("nmos", MERGE_STACK_W, 1, drain, f"g{group}", source))], \
        [("p", ("pmos", MERGE_PULLUP_W, 1, "m", f"g{group}", "vdd"))]


def driver():
    return [("n", ("nmos", DRIVER_NMOS_W, 2, "bus", "m", "vss"))], \
        [("p", ("pmos", DRIVER_PMOS_W, 2, "bus", "m", "vdd"))]


def unit(weight):
    """Each data device faces its enable device, so their inner node is joined on Metal1, and the
    four enable devices meet at out in the middle of their well's side."""
    data_n = ("nmos", UNIT_DATA_NMOS_W, 1)
    data_p = ("pmos", UNIT_DATA_PMOS_W, 1)
    return [
        "ptap",
        ("n", ("nmos", 0.3, 1, "wb", weight, "vss")),
        ("n", data_n + ("en", "ea", "vss", UNIT_DATA_LENGTH)),
        ("n", ("nmos", UNIT_ENABLE_NMOS_W, 1, "out", "wb", "en")),
        ("n", ("nmos", UNIT_ENABLE_NMOS_W, 1, "on", weight, "out")),
        ("n", data_n + ("vss", "oa", "on", UNIT_DATA_LENGTH)),
        ("p", data_p + ("ep", "ea", "vdd", UNIT_DATA_LENGTH)),
        ("p", ("pmos", UNIT_ENABLE_PMOS_W, 1, "out", weight, "ep")),
        ("p", ("pmos", UNIT_ENABLE_PMOS_W, 1, "op", "wb", "out")),
        ("p", data_p + ("vdd", "oa", "op", UNIT_DATA_LENGTH)),
        ("p", ("pmos", 0.6, 1, "wb", weight, "vdd")),
    ]


def swapped(items):
    """A unit with its even and odd devices trading places."""
    return items[:2] + mirrored(items[2:6]) + mirrored(items[6:10]) + items[10:]


def band():
    return [
        "ptap",
        ("n", ("nmos", LOAD_SWITCH_W["load_6f"], 1, "bot1", "load1", "vss")),
        ("n", ("nmos", LOAD_SWITCH_W["load_3f"], 1, "bot2", "b1", "vss")),
        ("n", ("nmos", LOAD_SWITCH_W["load_24f"], 1, "bot3", "load3", "vss")),
        ("n", ("nmos", 0.3, 1, "nor", "b0", "vss")),
        ("n", ("nmos", 0.3, 1, "nor", "b1", "vss")),
        ("n", ("nmos", 0.3, 1, "load1", "nor", "vss")),
        ("n", ("nmos", 0.3, 1, "nand", "b0", "xa")),
        ("n", ("nmos", 0.3, 1, "xa", "b1", "vss")),
        ("n", ("nmos", 0.3, 1, "load3", "nand", "vss")),
        ("p", ("pmos", 0.6, 1, "xo", "b0", "vdd")),
        ("p", ("pmos", 0.6, 1, "nor", "b1", "xo")),
        ("p", ("pmos", 0.6, 1, "load1", "nor", "vdd")),
        ("p", ("pmos", 0.6, 1, "nand", "b0", "vdd")),
        ("p", ("pmos", 0.6, 1, "nand", "b1", "vdd")),
        ("p", ("pmos", 0.6, 1, "load3", "nand", "vdd")),
        "ntap",
    ]


def mirrored(items):
    """Reversed placement; drain and source swap, so facing strips still face."""
    result = []
    for item in reversed(items):
        if isinstance(item, tuple) and item[0] in "np":
            kind, w, fingers, drain, gate, source, *rest = item[1]
            item = (item[0], (kind, w, fingers, source, gate, drain, *rest))
        result.append(item)
    return result


PORTS = {"vdd", "vss", "out", "b0", "b1", "ea", "oa"}


def local(prefix, items, names=None):
    """Instance-local nets get the instance's prefix; ports keep their names, and names maps the
    instance's own port names onto the block's nets."""
    names = names or {}

    def name(net):
        if net in names:
            return names[net]
        if net in PORTS or re.fullmatch(r"(t|w|se|so)\d+|[eo]\d", net):
            return net
        return f"{prefix}.{net}"
    result = []
    for item in items:
        if isinstance(item, tuple) and item[0] in "np":
            kind, w, fingers, drain, gate, source, *rest = item[1]
            item = (item[0], (kind, w, fingers, name(drain), name(gate), name(source), *rest))
        result.append(item)
    return result


def jumpered(net):
    """Inner nodes of a unit, joined on Metal1 between facing strips."""
    return re.search(r"^unit\d\.[eo][np]$", net) is not None


class Row:
    """One row of devices with a channel of horizontal Metal3 tracks above it."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.name = name
        self.cell = drawing.layout.create_cell(name)
        self.y = 0.0
        self.x = 0.0
        self.terminals = []     # (net, x, layer, y_start)
        self.jumpers = {}
        self.top = 0.0
        self.nwell = []
        self.implant = []
        self.tops = []
        self.last = None        # side of the last item placed: "n" or "p"
        self.well_low = None
        self.implant_low = None
        self.since_ptap = 0
        self.run_ptap = True
        self.marks = {}

    def device(self, kind, w, fingers, drain, gate, source, length=LENGTH):
        d = self.drawing
        d.cell = self.cell
        cell = d.pcell(kind, w=f"{w:g}u", l=f"{length:g}u", ng=fingers)
        activ = cell.bbox_per_layer(d.layout.layer(*ACTIV))
        strips = d.shapes(cell, METAL[1])
        strips = [s for s in strips if not any(o != s and o[0] <= s[0] and o[2] >= s[2] and o[1] <= s[1]
                                               and o[3] >= s[3] for o in strips)]
        fingers_poly = d.shapes(cell, POLY)
        dx = self.x - activ.left / 1000
        dy = self.y - activ.bottom / 1000
        d.place(cell, dx, dy)

        # PCell fingers under 0.3 um off the 10 nm grid come without contacts
        if not d.shapes(cell, CONT):
            for x1, y1, x2, y2 in strips:
                d.square(CONT, (x1 + x2) / 2000 + dx, self.y + 0.15, 0.08)

        nets = [source, drain] if fingers == 1 else [source, drain, source]
        for (x1, y1, x2, y2), net in zip(strips, nets):
            cx = (x1 + x2) / 2000 + dx
            if jumpered(net):
                self.jumpers.setdefault(net, []).append((x1 / 1000 + dx, y1 / 1000 + dy, x2 / 1000 + dx,
                                                         y2 / 1000 + dy))
                continue
            vy = y2 / 1000 + dy - 0.145
            d.box(METAL[1], cx - 0.105, vy - 0.145, cx + 0.105, vy + 0.305)
            d.square(VIA[1], cx, vy, 0.095)
            self.terminals.append((net, cx, 2, vy - 0.145))

        # gate contact below the active, poly joined across fingers
        left = min(p[0] for p in fingers_poly) / 1000 + dx
        right = max(p[2] for p in fingers_poly) / 1000 + dx
        bottom = min(p[1] for p in fingers_poly) / 1000 + dy
        gx = round((left + right) / 2 * 200) / 200
        gy = self.y + GATE_Y
        for x1, _, x2, _ in fingers_poly:
            d.box(POLY, x1 / 1000 + dx, gy - 0.15, x2 / 1000 + dx, bottom + 0.01)
        d.box(POLY, min(left, gx - 0.15), gy - 0.15, max(right, gx + 0.15), gy + 0.15)
        d.square(CONT, gx, gy, 0.08)
        d.square(METAL[1], gx, gy, 0.16)
        d.square(VIA[1], gx, gy, 0.095)
        d.square(METAL[2], gx, gy, 0.19)
        d.square(VIA[2], gx, gy, 0.095)
        d.square(METAL[3], gx, gy, 0.19)
        d.square(VIA[3], gx, gy, 0.095)
        self.terminals.append((gate, gx, 4, gy - 0.19))

        self.top = max(self.top, self.y + activ.height() / 1000)
        self.tops.append((self.x, self.x + activ.width() / 1000, self.y + activ.height() / 1000))
        self.x += activ.width() / 1000
        return cell

    def tap(self, kind):
        d = self.drawing
        d.cell = self.cell
        size = 0.78 if kind == "ptap1" else 1.0
        cell = d.pcell(kind, w=f"{size:g}u", l=f"{size:g}u")
        d.place(cell, self.x, self.y)
        cx, cy = self.x + size / 2, self.y + size / 2
        d.square(VIA[1], cx, cy, 0.095)
        self.terminals.append(("vss" if kind == "ptap1" else "vdd", cx, 2, cy - 0.145))
        self.top = max(self.top, self.y + size)
        self.tops.append((self.x, self.x + size, self.y + size))
        self.x += size
        return cx

    def close_implant(self):
        if self.implant_low is not None:
            self.implant.append((self.implant_low, self.x + 0.18))
            self.implant_low = None

    def close_well(self):
        self.close_implant()
        if self.well_low is not None:
            self.nwell.append((self.well_low, self.x + 0.31))
            self.well_low = None

    def place(self, items):
        """Place devices and taps left to right with the spacing each pair of neighbours needs.
        Consecutive pmos and ntaps share one well, and each run of pmos one pSD."""
        for item in items:
            if isinstance(item, tuple) and item[0] == "space":
                if self.last and self.last[0] == "p":
                    self.close_well()
                self.x += item[1]
                continue
            name = item if isinstance(item, str) else None
            side = "p" if name == "ntap" or (name is None and item[0] == "p") else "n"
            pmos = name is None and side == "p"
            previous = self.last
            if side == "n" and (previous is None or previous[0] != "n"):
                self.since_ptap, self.run_ptap = 0, False
            if previous is not None and previous[0] == "n" and side != "n":
                self.check_ptap()
            if previous is None:
                pass
            elif previous[0] != side:
                self.close_well()
                self.x += WELL_GAP
            elif previous == ("p", True) and not pmos or previous == ("p", False) and pmos:
                self.close_implant()
                self.x += TAP_GAP
            else:
                self.x += DEVICE_GAP
            if side == "p" and self.well_low is None:
                self.well_low = self.x - 0.31
            if pmos and self.implant_low is None:
                self.implant_low = self.x - 0.18
            if name == "ptap":
                self.tap("ptap1")
                self.since_ptap, self.run_ptap = 0, True
            elif name == "ntap":
                self.tap("ntap1")
            else:
                self.device(*item[1])
                if side == "n":
                    self.since_ptap += 1
                    if self.since_ptap > PTAP_EVERY:
                        raise RuntimeError(f"{self.name}: nmos at {self.x:.2f} too far from a ptap")
            self.last = (side, pmos)

    def check_ptap(self):
        if not self.run_ptap:
            raise RuntimeError(f"{self.name}: nmos without a ptap before {self.x:.2f}")

    def mark(self, name):
        self.marks[name] = self.x

    def finish_place(self):
        if self.last and self.last[0] == "n":
            self.check_ptap()
        self.close_well()
        self.x += WELL_GAP

    def cap(self, side, node, bottom_net):
        """MIM load: bottom plate down on Metal4 at its left, top plate over TopVia1 at its right."""
        d = self.drawing
        d.cell = self.cell
        cell = d.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        x = self.x + 0.6
        d.place(cell, x, self.y)
        cy = self.y + side / 2
        d.square(VIA[4], x - 0.3, cy, 0.095)
        d.square(METAL[4], x - 0.3, cy, 0.19)
        self.terminals.append((bottom_net, x - 0.3, 4, cy - 0.19))
        tx = x + side + 1.15
        d.square(TOP_VIA, tx, cy, 0.21)
        d.square(METAL[5], tx, cy, 0.31)
        plate = cell.dbbox_per_layer(d.layout.layer(*TOP_METAL))
        d.box(TOP_METAL, x + plate.left, min(cy - 0.82, self.y + plate.bottom), tx + 0.82,
              max(cy + 0.82, self.y + plate.top))
        d.square(VIA[4], tx, cy, 0.095)
        d.square(METAL[4], tx, cy, 0.19)
        self.terminals.append((node, tx, 4, cy - 0.19))
        self.top = max(self.top, self.y + side + 0.82)
        self.tops.append((x - 0.5, tx + 0.82, self.y + side + 0.82))
        self.x = tx + 0.82 + 1.64

    def route(self, plan):
        """Pack each net's span onto a channel track and drop each terminal onto it. The nets in each
        set of plan.equal share one span, so each sees the same length of track."""
        d = self.drawing
        d.cell = self.cell

        for net, strips in self.jumpers.items():
            if len(strips) != 2:
                raise RuntimeError(f"{net} in {self.name} joins {len(strips)} strips")
            (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) = sorted(strips)
            if bx1 - ax2 > DEVICE_GAP + 0.5:
                raise RuntimeError(f"{net} in {self.name}: its strips do not face each other")
            d.box(METAL[1], ax1, max(ay1, by1), bx2, min(ay2, by2))

        spans = {}
        for net, x, _, _ in self.terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in list(spans):
            ends = plan.ends.get(net)
            if ends:
                spans[net] = (min(spans[net][0], *ends), max(spans[net][1], *ends))
        for nets in plan.equal:
            present = [net for net in nets if net in spans]
            if present:
                low = min(spans[net][0] for net in present)
                high = max(spans[net][1] for net in present)
                for net in present:
                    spans[net] = (low, high)

        # Out, the taps and the group nodes take the lowest tracks, each just above the devices
        # under it, so their columns rise beside their neighbours' for as short a way as possible.
        self.track_y = {}
        taps = [net for net in spans if net[:1] == "t" and net[1:].isdigit()]
        groups = [net for net in spans if re.fullmatch(r"[eo]\d", net)]
        low_nets = [net for net in ["out"] + taps + groups if net in spans]
        placed = []
        for net in low_nets:
            low, high = spans[net]
            y = max([top for x1, x2, top in self.tops if x2 > low - 0.2 and x1 < high + 0.2] + [0.0]) + CHANNEL_GAP
            for other_low, other_high, other_y in placed:
                if other_high + 0.8 >= low and other_low - 0.8 <= high and abs(other_y - y) < TRACK_PITCH:
                    y = other_y + TRACK_PITCH
            placed.append((low, high, y))
            self.track_y[net] = y
        base = max([self.top + CHANNEL_GAP] + [y + TRACK_PITCH for _, _, y in placed])

        tracks = []
        for net in sorted((net for net in spans if net not in low_nets), key=lambda net: spans[net][0]):
            low, high = spans[net]
            for index, end in enumerate(tracks):
                if end + 0.8 < low:
                    tracks[index] = high
                    self.track_y[net] = base + index * TRACK_PITCH
                    break
            else:
                tracks.append(high)
                self.track_y[net] = base + (len(tracks) - 1) * TRACK_PITCH
        top = base + len(tracks) * TRACK_PITCH

        for net, (low, high) in spans.items():
            y = self.track_y[net]
            d.box(METAL[3], low - 0.15, y - TRACK_WIDTH / 2, high + 0.15, y + TRACK_WIDTH / 2, net)
        for net, x, layer, start in self.terminals:
            y = self.track_y[net]
            d.box(METAL[layer], x - 0.1, start, x + 0.1, y + 0.145, net)
            d.square(VIA[2] if layer == 2 else VIA[3], x, y, 0.095)

        for low, high in self.nwell:
            d.box(NWELL, low, self.y - 0.7, high, self.top + 0.31)
        for low, high in self.implant:
            d.box(PSD, low, self.y - 0.3, high, self.top + 0.3)
        self.bottom = GATE_Y - 0.3
        self.channel_top = top


class Plan:
    """Where the vertical wires run, and which nets must see the same length of track."""

    def __init__(self):
        self.x = {}
        self.ends = {}
        self.equal = []

    def vertical(self, net, x):
        self.x[net] = x
        self.ends[net] = [x]


ROWS = 4
GROUP_ROWS = 3
BAND_ROW = 3


def side_row(side, group):
    """Row `group` of a side: the group's three selects with its keeper between the first two, its
    part of the merge between the second and third, and in the middle row the bus driver."""
    prefix = f"s{side}"
    node = f"{side}{group}"
    members = [group, group + 3, group + 6]
    parts = []
    for index in members:
        if side == "o" and index == 8:
            # disabled cell, so o2 carries three drains like every group
            parts.append(local("so_dummy", select("vss", "vss", node)))
        else:
            tap = 2 * index if side == "e" else 2 * index + 1
            parts.append(local(f"{prefix}{index}", select(f"t{tap}", f"{prefix}{index}", node)))
    selects = [f"{prefix}{index}" if not (side == "o" and index == 8) else "vss" for index in members]
    first, second, third = parts
    merge = f"m{side}"
    names = {f"g{group}": node, "bus": f"{side}a"}
    stack_n, stack_p = merge_stack(group)
    stack_n, stack_p = local(merge, stack_n, names), local(merge, stack_p, names)
    items = ["ptap"] + first + local(f"k{side}{group}", keeper(*selects, node)) + ["ntap"]
    items += mirrored(second) + ["ptap"] + stack_n + [("space", MERGE_SPACE), ("mark", "merge")] + stack_p
    items += ["ntap"] + mirrored(third) + ["ptap"]
    if group == 1:
        drive_n, drive_p = driver()
        items += [("mark", "driver")] + local(merge, drive_n, names) + local(merge, drive_p, names) + ["ntap"]
    return items


def place_items(row, items):
    plain = []
    for item in items:
        if isinstance(item, tuple) and item[0] == "mark":
            row.place(plain)
            plain = []
            row.mark(item[1])
        else:
            plain.append(item)
    row.place(plain)
    row.finish_place()


def build():
    load_kit()
    drawing = Drawing()
    rows = [Row(drawing, f"fine_interp_row{index}") for index in range(ROWS)]
    plan = Plan()

    # even side, its merge straps in the space left in each row
    for group in range(GROUP_ROWS):
        place_items(rows[group], side_row("e", group))
    merge_x = rows[0].marks["merge"] - MERGE_SPACE
    for index, net in enumerate(("me.m", "me.x0", "me.x1")):
        plan.vertical(net, merge_x + 0.7 + STRAP_PITCH * index)
    x = max(row.x for row in rows[:GROUP_ROWS]) - WELL_GAP + STRAP_MARGIN
    plan.vertical("ea", x)
    unit_x = x + STRAP_MARGIN

    # Units, two a row about the well tap they share, where out rises. The second is the mirror image
    # of the first with its halves swapped, so the even bus reaches as far into the row as the odd one.
    out_x = None
    for index, row in enumerate(rows):
        row.x = unit_x
        row.last = None
        first = local(f"unit{2 * index}", unit(f"w{2 * index}"))
        second = local(f"unit{2 * index + 1}", swapped(unit(f"w{2 * index + 1}")))
        row.place(first + ["ntap"])
        out_x = row.x - 0.5
        row.last = ("p", False)
        row.place(mirrored(second))
        row.finish_place()
    x = max(row.x for row in rows) - WELL_GAP + STRAP_MARGIN
    plan.vertical("out", out_x)
    plan.vertical("oa", x)
    odd_x = x + STRAP_MARGIN

    # odd side, the mirror image of the even side, its driver first in the middle row
    for group in (1, 0, 2):
        row = rows[group]
        row.x = odd_x if group == 1 else rows[1].marks["driver"] + WELL_GAP
        row.last = None
        place_items(row, mirrored(side_row("o", group)))
    merge_x = rows[0].marks["merge"] + MERGE_SPACE + WELL_GAP
    for index, net in enumerate(("mo.m", "mo.x0", "mo.x1")):
        plan.vertical(net, merge_x - 0.7 - STRAP_PITCH * index)

    # band decode and loads under the odd side
    band_row = rows[BAND_ROW]
    band_row.x = odd_x
    for load, bottom in (("load_6f", "band.bot1"), ("load_3f", "band.bot2"), ("load_24f", "band.bot3")):
        band_row.cap(LOAD_CAP_SIDE[load], "out", bottom)
    band_row.last = None
    band_row.place(local("band", band()))
    band_row.finish_place()
    width = max(row.x for row in rows)

    plan.vertical("vss", -1.0)
    plan.vertical("vdd", width + 1.0)
    plan.equal = [("ea", "oa")]

    for row in rows:
        row.route(plan)

    # Stack the rows, the first on top.
    drawing.cell = drawing.top
    cursor = 0.0
    for row in rows:
        row.offset = cursor - row.channel_top
        drawing.place(row.cell, 0.0, row.offset)
        cursor = row.offset + row.bottom - ROW_GAP

    # Vertical wires, each checked against the gate columns of the rows it crosses
    for net, x in plan.x.items():
        hits = [(row, row.offset + row.track_y[net]) for row in rows if net in row.track_y]
        if not hits:
            raise RuntimeError(f"no row carries {net}")
        ys = [y for _, y in hits]
        low, high = min(ys), max(ys)
        for row in rows:
            if row.offset + row.bottom > high or row.offset + row.channel_top < low:
                continue
            for other, column, layer, _ in row.terminals:
                if layer == 4 and other != net and abs(column - x) < STRAP_CLEARANCE:
                    raise RuntimeError(f"gate column of {other} under the {net} strap in {row.name}")
        if net == "out":
            drawing.box(METAL[5], x - 0.2, low - 0.2, x + 0.2, high + 0.2, net)
            for y in ys:
                drawing.square(VIA[3], x, y, 0.095)
                drawing.square(METAL[4], x, y, 0.19)
                drawing.square(VIA[4], x, y, 0.095)
            continue
        drawing.box(METAL[4], x - 0.1, low - 0.145, x + 0.1, high + 0.145, net)
        for y in ys:
            drawing.square(VIA[3], x, y, 0.095)

    # port labels on the tracks
    ports = {"vdd", "vss", "out", "b0", "b1"}
    labelled = set()
    text_layer = drawing.layout.layer(*PIN_TEXT)
    for row in rows:
        for net, y in row.track_y.items():
            port = net in ports or re.fullmatch(r"(t|w|se|so)\d+", net)
            if not port or net in labelled:
                continue
            xs = [x for n, x, _, _ in row.terminals if n == net]
            x = min(xs) if xs else plan.x[net]
            y = row.offset + y
            drawing.top.shapes(text_layer).insert(db.Text(net, db.Trans(um(x), um(y))))
            drawing.box(PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            labelled.add(net)
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/fine_interp.gds")
    parser.add_argument("--lengths", action="store_true", help="print the wire length of each shared net")
    args = parser.parse_args(argv)
    drawing = build()
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    if args.lengths:
        for net in sorted(drawing.wire):
            if "." not in net or net.startswith(("me.", "mo.")):
                print(f"{net} {drawing.wire[net]:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
