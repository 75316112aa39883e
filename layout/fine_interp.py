"""Layout of fine_interp from the kit's PCells; writes build/layout/fine_interp.gds."""

import argparse
import os
import pathlib
import re
import sys

import klayout.db as db

# output side, read by a later change to the output edge
UNIT_ENABLE_PMOS_W = 0.7
UNIT_ENABLE_NMOS_W = 0.45
UNIT_ENABLE_FINGERS = 2
UNIT_PULLUP_W = 0.7
UNIT_STACK_W = 0.2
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
# a ptap after nine nmos, which never splits a unit's stacks
PTAP_EVERY = 9
ROW_GAP = 1.0
STRAP_PITCH = 2.0
STRAP_MARGIN = 0.8
ZONE_PITCH = 1.0
ZONE_TRACKS = 3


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
        if net is not None and layer in (METAL[2], METAL[3], METAL[4]):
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

    def place_mirrored(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, um(x), um(y))))


def load_kit():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.modules.setdefault("pya", db)
    sys.path += [str(root), str(root / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


# Subcircuits as device lists: (kind, w, fingers, drain, gate, source)

def select(tap, sel, node):
    return [
        ("nmos", 0.3, 1, "selb", sel, "vss"),
        ("nmos", 1.0, 1, "xn", tap, "vss"),
        ("nmos", 1.0, 2, node, sel, "xn"),
    ], [
        ("pmos", 2.0, 2, node, "selb", "xp"),
        ("pmos", 2.0, 1, "xp", tap, "vdd"),
        ("pmos", 0.6, 1, "selb", sel, "vdd"),
    ]


def keeper(s0, s1, s2, node):
    return [
        ("pmos", 0.3, 1, node, s2, "k1"),
        ("pmos", 0.3, 1, "k1", s1, "k0"),
        ("pmos", 0.3, 1, "k0", s0, "vdd"),
    ]


def unit(weight):
    """Even part, middle and odd part of a unit, each a (nmos, pmos) pair."""
    parts = {}
    for side in ("e", "o"):
        groups = [f"{side}0", f"{side}1", f"{side}2"]
        pullups = [("pmos", UNIT_PULLUP_W, 1, f"{side}p", group, "vdd") for group in groups]
        stacks = []
        # Stacks rotated so each group sits at every position. Each is drawn bottom device first,
        # so its inner nodes sit on facing strips and are joined on Metal1.
        for stack in range(3):
            order = groups[stack:] + groups[:stack]
            top, middle = f"{side}s{stack}0", f"{side}s{stack}1"
            stacks += [
                ("nmos", UNIT_STACK_W, 1, middle, order[2], "vss"),
                ("nmos", UNIT_STACK_W, 1, top, order[1], middle),
                ("nmos", UNIT_STACK_W, 1, f"{side}n", order[0], top),
            ]
        parts[side] = (stacks, pullups)
    # weight inverter outside the enable devices, so out's track spans only the short enable devices
    middle = ([
        ("nmos", 0.3, 1, "wb", weight, "vss"),
        ("nmos", UNIT_ENABLE_NMOS_W, UNIT_ENABLE_FINGERS, "out", "wb", "en"),
        ("nmos", UNIT_ENABLE_NMOS_W, UNIT_ENABLE_FINGERS, "out", weight, "on"),
    ], [
        ("pmos", UNIT_ENABLE_PMOS_W, UNIT_ENABLE_FINGERS, "out", weight, "ep"),
        ("pmos", UNIT_ENABLE_PMOS_W, UNIT_ENABLE_FINGERS, "out", "wb", "op"),
        ("pmos", 0.6, 1, "wb", weight, "vdd"),
    ])
    even_stacks, even_pullups = parts["e"]
    odd_stacks, odd_pullups = parts["o"]
    return [([], even_pullups), (even_stacks + middle[0], middle[1]), (odd_stacks, odd_pullups)]


def band():
    return [
        ("nmos", 0.3, 1, "nor", "b0", "vss"),
        ("nmos", 0.3, 1, "nor", "b1", "vss"),
        ("nmos", 0.3, 1, "load1", "nor", "vss"),
        ("nmos", 0.3, 1, "nand", "b0", "xa"),
        ("nmos", 0.3, 1, "xa", "b1", "vss"),
        ("nmos", 0.3, 1, "load3", "nand", "vss"),
        ("nmos", LOAD_SWITCH_W["load_6f"], 1, "bot1", "load1", "vss"),
        ("nmos", LOAD_SWITCH_W["load_3f"], 1, "bot2", "b1", "vss"),
        ("nmos", LOAD_SWITCH_W["load_24f"], 1, "bot3", "load3", "vss"),
    ], [
        ("pmos", 0.6, 1, "xo", "b0", "vdd"),
        ("pmos", 0.6, 1, "nor", "b1", "xo"),
        ("pmos", 0.6, 1, "load1", "nor", "vdd"),
        ("pmos", 0.6, 1, "nand", "b0", "vdd"),
        ("pmos", 0.6, 1, "nand", "b1", "vdd"),
        ("pmos", 0.6, 1, "load3", "nand", "vdd"),
    ]


PORTS = {"vdd", "vss", "out", "b0", "b1", "e0", "e1", "e2", "o0", "o1", "o2"}
GROUP_NETS = ["e0", "e1", "e2", "o0", "o1", "o2"]


def local(prefix, devices):
    """Instance-local nets get the instance's prefix; ports and group nodes keep their names."""
    def name(net):
        if net in PORTS or net[:1] in "tw" and net[1:].isdigit() or net[:2] in ("se", "so") and net[2:].isdigit():
            return net
        return f"{prefix}.{net}"
    return [(kind, w, fingers, name(d), name(g), name(s)) for kind, w, fingers, d, g, s in devices]


def jumpered(net):
    """Inner nodes of a unit's stacks, joined on Metal1 beside their devices."""
    return re.search(r"\.[eo]s\d\d$", net) is not None


ROWS = 9
ODD_DUMMY_ROW = 8
KEEPER_ROWS = (6, 7, 8)


def select_part(side, row):
    """Row r holds select r of its side, in group r % 3; rows 6 to 8 add their group's keeper."""
    node = f"{side}{row % 3}"
    if side == "o" and row == ODD_DUMMY_ROW:
        # disabled cell, so o2 carries three drains like every group
        nmos, pmos = select("vss", "vss", node)
        nmos, pmos = local("so_dummy", nmos), local("so_dummy", pmos)
    else:
        tap = 2 * row if side == "e" else 2 * row + 1
        name = f"s{side}{row}"
        nmos, pmos = select(f"t{tap}", name, node)
        nmos, pmos = local(name, nmos), local(name, pmos)
    if row in KEEPER_ROWS:
        group = row % 3
        members = [f"s{side}{index}" for index in (group, group + 3, group + 6)]
        if side == "o" and group == 2:
            members[2] = "vss"
        # keeper at the outer end, so the tap's wire spans the same devices in every row
        pmos = pmos + local(f"k{side}{group}", keeper(*members, node))
    return nmos, pmos


class Row:
    """One row of devices with a channel of horizontal Metal3 tracks above it and, in unit rows, a zone
    of group tracks below it that it shares with the mirrored row beneath."""

    def __init__(self, drawing, name, mirrored):
        self.drawing = drawing
        self.name = name
        self.mirrored = mirrored
        self.cell = drawing.layout.create_cell(name)
        drawing.cell = self.cell
        self.y = 0.0
        self.x = 0.0
        self.terminals = []     # (net, x, layer, y_start)
        self.zone_terminals = []
        self.jumpers = {}
        self.top = 0.0
        self.nwell = []
        self.implant = []
        self.since_ptap = 0
        self.last_well = False
        self.well_starts = []
        self.zone_y = {}
        self.tops = []
        self.zone_rotation = 0

    def device(self, kind, w, fingers, drain, gate, source):
        d = self.drawing
        cell = d.pcell(kind, w=f"{w:g}u", l=f"{LENGTH:g}u", ng=fingers)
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
        if gate in GROUP_NETS:
            self.zone_terminals.append((gate, gx))
        else:
            self.terminals.append((gate, gx, 4, gy - 0.19))

        self.top = max(self.top, self.y + activ.height() / 1000)
        self.tops.append((self.x, self.x + activ.width() / 1000, self.y + activ.height() / 1000))
        self.x += activ.width() / 1000 + DEVICE_GAP
        return cell

    def tap(self, kind):
        d = self.drawing
        size = 0.78 if kind == "ptap1" else 1.0
        cell = d.pcell(kind, w=f"{size:g}u", l=f"{size:g}u")
        d.place(cell, self.x, self.y)
        cx, cy = self.x + size / 2, self.y + size / 2
        d.square(VIA[1], cx, cy, 0.095)
        self.terminals.append(("vss" if kind == "ptap1" else "vdd", cx, 2, cy - 0.145))
        self.top = max(self.top, self.y + size)
        self.tops.append((self.x, self.x + size, self.y + size))
        self.x += size + DEVICE_GAP
        self.since_ptap = 0 if kind == "ptap1" else self.since_ptap
        return cell

    def nmos_group(self, nmos, tap_last=False):
        if not tap_last:
            self.tap("ptap1")
        for device in nmos:
            if self.since_ptap >= PTAP_EVERY:
                self.tap("ptap1")
            self.device(*device)
            self.since_ptap += 1
        if tap_last:
            self.tap("ptap1")

    def pmos_group(self, pmos, tap_first=False):
        low = self.x - 0.31
        if tap_first:
            self.tap("ntap1")
            self.x += TAP_GAP - DEVICE_GAP
        start = self.x
        self.well_starts.append(start)
        for device in pmos:
            self.device(*device)
        self.implant.append((start - 0.18, self.x - DEVICE_GAP + 0.18))
        if not tap_first:
            low = start - 0.31
            self.x += TAP_GAP - DEVICE_GAP
            self.tap("ntap1")
        self.nwell.append((low, self.x - DEVICE_GAP + 0.31))

    def instance(self, nmos, pmos):
        if nmos:
            self.nmos_group(nmos)
            self.x += WELL_GAP - DEVICE_GAP
        self.pmos_group(pmos)
        self.x += WELL_GAP - DEVICE_GAP

    def instance_pmos_first(self, nmos, pmos):
        """The mirror image of instance: well and tap first, so the nmos drains end the part."""
        self.pmos_group(list(reversed(pmos)), tap_first=True)
        self.x += WELL_GAP - DEVICE_GAP
        self.nmos_group(list(reversed(nmos)), tap_last=True)
        self.x += WELL_GAP - DEVICE_GAP

    def cap(self, side, node, bottom_net):
        """MIM load: bottom plate down on Metal4 at its left, top plate over TopVia1 at its right."""
        d = self.drawing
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
        """Pack each net's span onto a channel track and drop each terminal onto it; drop each group
        gate onto its zone track.

        Out takes the first track: with it on top, its columns ran beside the enable sources' columns
        over the whole channel. A side's group tracks all run from its farthest strap to its farthest
        gate or drain, so every group node sees the same length."""
        d = self.drawing
        d.cell = self.cell

        for net, strips in self.jumpers.items():
            if len(strips) != 2:
                raise RuntimeError(f"{net} in {self.name} joins {len(strips)} strips")
            (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) = sorted(strips)
            d.box(METAL[1], ax1, max(ay1, by1), bx2, min(ay2, by2))

        spans = {}
        for net, x, _, _ in self.terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in list(spans):
            ends = plan.ends.get(net)
            if ends:
                spans[net] = (min(spans[net][0], *ends), max(spans[net][1], *ends))
        for side in ("e", "o"):
            nets = [net for net in spans if net in GROUP_NETS and net[0] == side]
            if nets:
                low = min(spans[net][0] for net in nets)
                high = max(spans[net][1] for net in nets)
                for net in nets:
                    spans[net] = (low, high)

        # Out, the taps and the group drains take the lowest tracks, each just above the devices under
        # it, so their columns run beside their neighbours' for as short a rise as possible. The taps
        # come before the group drains, which sit higher only in the keepers' rows, one for each group.
        self.track_y = {}
        taps = [net for net in spans if net[:1] == "t" and net[1:].isdigit()]
        low_nets = [net for net in ["out"] + taps + GROUP_NETS if net in spans]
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

        # group zone: the mirrored row beneath takes the tracks in the opposite order
        gy = self.y + GATE_Y
        for side in ("e", "o"):
            gates = [(net, x) for net, x in self.zone_terminals if net[0] == side]
            if not gates:
                continue
            xs = [x for _, x in gates] + plan.straps[side]
            low, high = min(xs), max(xs)
            for net in sorted({net for net, _ in gates}):
                depth = (int(net[1]) + self.zone_rotation) % ZONE_TRACKS
                if self.mirrored:
                    depth = ZONE_TRACKS - 1 - depth
                y = gy - ZONE_PITCH * (depth + 1)
                self.zone_y[net] = y
                d.box(METAL[3], low - 0.15, y - TRACK_WIDTH / 2, high + 0.15, y + TRACK_WIDTH / 2, net)
            for net, x in gates:
                y = self.zone_y[net]
                d.box(METAL[4], x - 0.1, y - 0.145, x + 0.1, gy + 0.145, net)
                d.square(VIA[3], x, y, 0.095)

        for low, high in self.nwell:
            d.box(NWELL, low, self.y - 0.7, high, self.top + 0.31)
        for low, high in self.implant:
            d.box(PSD, low, self.y - 0.3, high, self.top + 0.3)
        if self.zone_terminals:
            self.bottom = GATE_Y - ZONE_PITCH * (ZONE_TRACKS + 1) / 2
        else:
            self.bottom = GATE_Y - 0.3
        self.channel_top = top


class Plan:
    """Where the vertical wires run: group straps, supply spines, out, and the joins of select nets
    whose keeper sits in another row."""

    def __init__(self):
        self.straps = {"e": [], "o": []}
        self.x = {}
        self.ends = {}

    def vertical(self, net, x, side=None):
        self.x[net] = x
        if side:
            self.straps[side].append(x)


def build():
    load_kit()
    drawing = Drawing()
    rows = [Row(drawing, f"fine_interp_row{index}", index % 2 == 1) for index in range(ROWS)]

    # even selects, pmos first so their group drains face the straps
    for index, row in enumerate(rows):
        drawing.cell = row.cell
        row.instance_pmos_first(*select_part("e", index))
    plan = Plan()
    x = max(row.x for row in rows) + DEVICE_GAP
    for index in range(3):
        plan.vertical(f"e{index}", x + STRAP_PITCH * index, "e")
    unit_x = x + STRAP_PITCH * 2 + STRAP_MARGIN

    # units in rows 0 to 7, band and loads in row 8
    out_x = None
    for index, row in enumerate(rows):
        drawing.cell = row.cell
        row.x = unit_x
        if index < ROWS - 1:
            even, middle, odd = [tuple(local(f"unit{index}", half) for half in part) for part in unit(f"w{index}")]
            row.instance(*even)
            row.instance(*middle)
            # over the gap before the middle well, where no gate column rises
            out_x = row.well_starts[-1] - WELL_GAP / 2
            row.instance(*odd)
        else:
            nmos, pmos = band()
            row.instance(local("band", nmos), local("band", pmos))
    band_row = rows[-1]
    drawing.cell = band_row.cell
    band_row.x = max(band_row.x, out_x + 2.0)
    for load, bottom in (("load_6f", "band.bot1"), ("load_3f", "band.bot2"), ("load_24f", "band.bot3")):
        band_row.cap(LOAD_CAP_SIDE[load], "out", bottom)
    plan.vertical("out", out_x)

    x = max(row.x for row in rows) + DEVICE_GAP - WELL_GAP + DEVICE_GAP
    for index in range(3):
        plan.vertical(f"o{index}", x + STRAP_MARGIN + STRAP_PITCH * index, "o")
    odd_x = x + STRAP_MARGIN + STRAP_PITCH * 2 + STRAP_MARGIN
    for index, row in enumerate(rows):
        drawing.cell = row.cell
        row.x = odd_x
        row.instance(*select_part("o", index))
    width = max(row.x for row in rows)

    # supplies and the joined select nets outside the selects
    plan.vertical("vss", -1.0)
    plan.vertical("vdd", width + 1.0)
    joins = {}
    for row in rows:
        for net, _, _, _ in row.terminals:
            if net[:2] in ("se", "so") and net[2:].isdigit():
                joins.setdefault(net, set()).add(row.name)
    joined = sorted((net for net in joins if len(joins[net]) > 1), key=lambda net: (net[:2], int(net[2:])))
    for side, edge, step in (("se", -1.0, -STRAP_PITCH), ("so", width + 1.0, STRAP_PITCH)):
        for index, net in enumerate(net for net in joined if net[:2] == side):
            plan.vertical(net, edge + step * (index + 1))
    for net, x in plan.x.items():
        plan.ends[net] = [x]
    for side in ("e", "o"):
        for net in GROUP_NETS:
            if net[0] == side:
                plan.ends[net] = plan.straps[side]

    # The middle zone track couples to both its neighbours, so each pair of rows puts another group there.
    for index, row in enumerate(rows):
        row.zone_rotation = (index // 2) % ZONE_TRACKS
    for row in rows:
        for net, x, layer, _ in row.terminals:
            if layer == 4 and net != "out" and abs(x - out_x) < 0.5:
                raise RuntimeError(f"gate column of {net} under the out strap in {row.name}")
        row.route(plan)

    # Stack the rows, the first on top. Each odd row is mirrored under the row before it, so the two
    # share one zone of group tracks between their gates.
    drawing.cell = drawing.top
    cursor = 0.0
    for index, row in enumerate(rows):
        if not row.mirrored:
            row.offset = cursor - row.channel_top
            drawing.place(row.cell, 0.0, row.offset)
            cursor = row.offset + row.bottom - ROW_GAP
        else:
            above = rows[index - 1]
            row.offset = above.offset + 2 * GATE_Y - ZONE_PITCH * (ZONE_TRACKS + 1)
            drawing.place_mirrored(row.cell, 0.0, row.offset)
            cursor = row.offset - row.channel_top - ROW_GAP

    def absolute(row, y):
        return row.offset - y if row.mirrored else row.offset + y

    # Vertical wires. A side's three straps all span the same rows, the union of their own.
    side_span = {}
    for side in ("e", "o"):
        ys = [absolute(row, ys[net]) for row in rows for ys in (row.track_y, row.zone_y) for net in ys
              if net in GROUP_NETS and net[0] == side]
        side_span[side] = (min(ys), max(ys))
    for net, x in plan.x.items():
        ys = [absolute(row, ys[net]) for row in rows for ys in (row.track_y, row.zone_y) if net in ys]
        low, high = side_span[net[0]] if net in GROUP_NETS else (min(ys), max(ys))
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
    labelled = set()
    text_layer = drawing.layout.layer(*PIN_TEXT)
    for row in rows:
        for net, y in row.track_y.items():
            if "." in net or net in labelled:
                continue
            xs = [x for n, x, _, _ in row.terminals if n == net]
            x = min(xs) if xs else plan.x[net]
            y = absolute(row, y)
            drawing.top.shapes(text_layer).insert(db.Text(net, db.Trans(um(x), um(y))))
            drawing.box(PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            labelled.add(net)
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/fine_interp.gds")
    parser.add_argument("--lengths", action="store_true", help="print the wire length of each tap and group net")
    args = parser.parse_args(argv)
    drawing = build()
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    if args.lengths:
        for net in sorted(drawing.wire):
            if "." not in net:
                print(f"{net} {drawing.wire[net]:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
