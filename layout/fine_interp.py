"""Layout of fine_interp; writes build/layout/fine_interp.gds."""

import argparse
import os
import pathlib
import sys

import klayout.db as db

# unit and load sizes, as in blocks/fine_interp.spice
UNIT_ENABLE_PMOS_W = 0.7
UNIT_ENABLE_NMOS_W = 0.45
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

# rules and pitches, um
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
CHANNEL_GAP = 0.4
DEVICE_GAP = 0.4
WELL_GAP = 1.0
TAP_GAP = 0.8
GATE_Y = -0.45
ROW_GAP = 1.0
SELECT_GAP = 0.6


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

    def label(self, net, x, y, layer):
        half = 0.08 if layer == 1 else 0.1
        self.top.shapes(self.layout.layer(METAL[layer][0], 25)).insert(db.Text(net, db.Trans(um(x), um(y))))
        self.top.shapes(self.layout.layer(METAL[layer][0], 2)).insert(
            db.Box(um(x - half), um(y - half), um(x + half), um(y + half)))

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def load_kit():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.modules.setdefault("pya", db)
    sys.path += [str(root), str(root / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def band():
    """Band decode and load switches as (kind, w, fingers, drain, gate, source) lists."""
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


PORTS = {"vdd", "vss", "out", "b0", "b1"}
GROUP_NETS = ["e0", "e1", "e2", "o0", "o1", "o2"]


def local(prefix, devices):
    """Instance-local nets get the instance's prefix; ports keep their names."""
    def name(net):
        return net if net in PORTS else f"{prefix}.{net}"
    return [(kind, w, fingers, name(d), name(g), name(s)) for kind, w, fingers, d, g, s in devices]


class Row:
    """The band row: the kit's PCells in a line, with a channel of horizontal Metal3 tracks above them."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.name = name
        self.cell = drawing.layout.create_cell(name)
        drawing.cell = self.cell
        self.y = 0.0
        self.x = 0.0
        self.terminals = []     # (net, x, layer, y_start)
        self.top = 0.0
        self.nwell = []
        self.implant = []
        self.tops = []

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

        nets = [source, drain] if fingers == 1 else [source, drain, source]
        for (x1, y1, x2, y2), net in zip(strips, nets):
            cx = (x1 + x2) / 2000 + dx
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
        return cell

    def instance(self, nmos, pmos):
        self.tap("ptap1")
        for device in nmos:
            self.device(*device)
        self.x += WELL_GAP - DEVICE_GAP
        start = self.x
        for device in pmos:
            self.device(*device)
        self.implant.append((start - 0.18, self.x - DEVICE_GAP + 0.18))
        self.x += TAP_GAP - DEVICE_GAP
        self.tap("ntap1")
        self.nwell.append((start - 0.31, self.x - DEVICE_GAP + 0.31))
        self.x += WELL_GAP - DEVICE_GAP

    def cap(self, side, bottom_net):
        """MIM load: bottom plate down on Metal4 at its left, top plate over TopVia1 to a Metal5 pad at
        its right, which the caller wires; returns the pad's centre."""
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
        self.top = max(self.top, self.y + side + 0.82)
        self.tops.append((x - 0.5, tx + 0.82, self.y + side + 0.82))
        self.x = tx + 0.82 + 1.64
        return tx, cy

    def route(self, plan):
        """Pack each net's span onto a channel track and drop each terminal onto it. Out takes the
        lowest track, just above the devices under it."""
        d = self.drawing
        d.cell = self.cell
        spans = {}
        for net, x, _, _ in self.terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in list(spans):
            ends = plan.ends.get(net)
            if ends:
                spans[net] = (min(spans[net][0], *ends), max(spans[net][1], *ends))

        self.track_y = {}
        low_nets = [net for net in ("out",) if net in spans]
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
        self.channel_top = base + len(tracks) * TRACK_PITCH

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


# Unit array: the eight mixer units stacked in slots, every second one mirrored, with each group's
# gates on poly columns that run through all eight slots.
SLOT = 2.62
STACK_PITCH = 0.57
MIDDLE_PITCH = 0.9
Y_NMOS = 0.425
Y_LOW = 0.95
Y_HIGH = 1.43
Y_MIDDLE = 1.19
PMOS_BOTTOM = 1.65
Y_PMOS_VIA = 1.95
Y_OUT_VIA = 2.0
Y_VDD_CONTACT = 2.18
JOIN_PITCH = 1.0
# first join track well clear of the top slot's vss bar, which it runs beside for its whole length
JOIN_GAP = 1.2
# Stacks rotated so each group sits at every position: vss, three gates, en, three gates, vss, three
# gates, en. The pull-ups share the first three columns.
STACK_GATES = [2, 1, 0, 1, 2, 0, 1, 0, 2]
STACK_CONTACTS = {0: "vss", 3: "n", 6: "vss", 9: "n"}
PULLUP_CONTACTS = {0: "vdd", 1: "p", 2: "vdd", 3: "p"}
# Join track of each group, from the array up. Group 2 owns both edge columns and so couples least
# to the other groups; it takes the lowest track, which also sees the top slot's vss bar.
JOIN_ORDER = [2, 1, 0]


class UnitArray:
    def __init__(self, drawing):
        self.d = drawing
        self.columns = []       # (x, net)
        self.join_y = {}
        self.out_x = None
        self.top = None

    def poly_contact(self, x, y):
        self.d.square(POLY, x, y, 0.15)
        self.d.square(CONT, x, y, 0.08)
        self.d.box(METAL[1], x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def slot(self, y0, mirrored, weight):
        d = self.d

        def Y(y):
            return y0 - y if mirrored else y0 + y

        def box(layer, x1, y1, x2, y2):
            d.box(layer, x1, Y(y1), x2, Y(y2))

        def sd(x, y, net_via=False):
            d.square(CONT, x, Y(y), 0.08)
            if net_via:
                d.box(METAL[1], x - 0.155, Y(y - 0.15), x + 0.155, Y(y + 0.15))
                d.square(VIA[1], x, Y(y), 0.095)
            else:
                d.box(METAL[1], x - 0.08, Y(y - 0.13), x + 0.08, Y(y + 0.13))

        def pc(x, y, via=False):
            d.square(POLY, x, Y(y), 0.15)
            d.square(CONT, x, Y(y), 0.08)
            if via:
                d.box(METAL[1], x - 0.155, Y(y - 0.15), x + 0.155, Y(y + 0.15))
                d.square(VIA[1], x, Y(y), 0.095)
            else:
                d.box(METAL[1], x - 0.08, Y(y - 0.13), x + 0.08, Y(y + 0.13))

        pmos_top = PMOS_BOTTOM + UNIT_PULLUP_W
        for side, gaps in (("e", self.even_gaps), ("o", self.odd_gaps)):
            # stacks: 0.2 um strip, 0.3 um pads under the contacts
            lo, hi = min(gaps[0], gaps[9]), max(gaps[0], gaps[9])
            box(ACTIV, lo - 0.15, Y_NMOS - UNIT_STACK_W / 2, hi + 0.15, Y_NMOS + UNIT_STACK_W / 2)
            for index, net in STACK_CONTACTS.items():
                x = gaps[index]
                box(ACTIV, x - 0.15, Y_NMOS - 0.15, x + 0.15, Y_NMOS + 0.15)
                if net == "vss":
                    sd(x, Y_NMOS)
                    box(METAL[1], x - 0.08, 0.0, x + 0.08, Y_NMOS)
                else:
                    sd(x, Y_NMOS, net_via=True)
            # pull-ups on the first three columns
            lo, hi = min(gaps[0], gaps[3]), max(gaps[0], gaps[3])
            box(ACTIV, lo - 0.15, PMOS_BOTTOM, hi + 0.15, pmos_top)
            for index, net in PULLUP_CONTACTS.items():
                x = gaps[index]
                if net == "vdd":
                    sd(x, Y_VDD_CONTACT)
                    box(METAL[1], x - 0.08, Y_VDD_CONTACT, x + 0.08, SLOT)
                else:
                    sd(x, Y_PMOS_VIA, net_via=True)
            # en and ep to the middle on Metal2
            far = self.middle[0] if side == "e" else self.middle[2]
            outer = gaps[3]
            box(METAL[2], min(outer, far) - 0.145, Y_NMOS - 0.1, max(outer, far) + 0.145, Y_NMOS + 0.1)
            far = self.middle[0] if side == "e" else self.middle[2]
            outer = gaps[1]
            box(METAL[2], min(outer, far) - 0.145, Y_PMOS_VIA - 0.1, max(outer, far) + 0.145, Y_PMOS_VIA + 0.1)

        # Enable devices, the nmos (en | wb | out | w | on) under the pmos (ep | w | out | wb | op), so
        # both drains sit on out's column. Their gates cross over: the nmos gates are contacted on the
        # low row, the pmos gates on the high row, wb joins them on Metal1 round out's column and w on
        # Metal2.
        a0, a1, a2 = self.middle
        m0, m1 = a0 + MIDDLE_PITCH / 2, a1 + MIDDLE_PITCH / 2
        box(ACTIV, a0 - 0.15, 0.27, a2 + 0.15, 0.27 + UNIT_ENABLE_NMOS_W)
        box(ACTIV, a0 - 0.15, PMOS_BOTTOM, a2 + 0.15, pmos_top)
        for x in (a0, a1, a2):
            sd(x, Y_NMOS, net_via=True)
        sd(a0, Y_PMOS_VIA, net_via=True)
        sd(a2, Y_PMOS_VIA, net_via=True)
        sd(a1, Y_OUT_VIA, net_via=True)
        for y in (Y_NMOS, Y_OUT_VIA):
            d.square(METAL[2], a1, Y(y), 0.195)
            d.square(VIA[2], a1, Y(y), 0.095)
        for x in (m0, m1):
            box(POLY, x - LENGTH / 2, 0.27 - 0.18, x + LENGTH / 2, Y_LOW)
            box(POLY, x - LENGTH / 2, Y_HIGH, x + LENGTH / 2, pmos_top + 0.18)
        pc(m0, Y_LOW)
        pc(m1, Y_LOW, via=True)
        pc(m0, Y_HIGH, via=True)
        pc(m1, Y_HIGH)

        # weight inverter beside them: wb | w | vss and wb | w | vdd
        drain, gate, supply = self.inverter
        box(ACTIV, drain - 0.15, Y_NMOS - 0.15, supply + 0.15, Y_NMOS + 0.15)
        box(ACTIV, drain - 0.15, PMOS_BOTTOM, supply + 0.15, PMOS_BOTTOM + 0.6)
        box(POLY, gate - LENGTH / 2, Y_NMOS - 0.15 - 0.18, gate + LENGTH / 2, PMOS_BOTTOM + 0.6 + 0.18)
        pc(gate, Y_MIDDLE, via=True)
        sd(drain, Y_NMOS)
        sd(drain, Y_PMOS_VIA)
        box(METAL[1], drain - 0.08, Y_NMOS, drain + 0.08, Y_PMOS_VIA)
        sd(supply, Y_NMOS)
        box(METAL[1], supply - 0.08, 0.0, supply + 0.08, Y_NMOS)
        vdd_y = PMOS_BOTTOM + 0.6 - 0.15
        sd(supply, vdd_y)
        box(METAL[1], supply - 0.08, vdd_y, supply + 0.08, SLOT)

        # wb: nmos gate, round out's column, pmos gate, inverter
        box(METAL[1], m0, Y_LOW - 0.08, a1 + 0.08, Y_LOW + 0.08)
        box(METAL[1], a1 - 0.08, Y_LOW - 0.08, a1 + 0.08, Y_HIGH + 0.08)
        box(METAL[1], a1 - 0.08, Y_HIGH - 0.08, drain, Y_HIGH + 0.08)
        # w: nmos gate, pmos gate and inverter on Metal2
        box(METAL[2], m1 - 0.1, Y_LOW - 0.145, m1 + 0.1, Y_MIDDLE + 0.1)
        box(METAL[2], m0 - 0.1, Y_MIDDLE - 0.1, m0 + 0.1, Y_HIGH + 0.145)
        box(METAL[2], m0 - 0.1, Y_MIDDLE - 0.1, gate + 0.145, Y_MIDDLE + 0.1)
        d.label(weight, (a2 + drain) / 2, Y(Y_MIDDLE), 2)

        # supply bars: vss on the slot's own edge, vdd on the edge it shares with the next slot
        box(METAL[1], self.left, -0.08, self.right, 0.08)
        box(METAL[1], self.left, SLOT - 0.08, self.right, SLOT + 0.08)

    def place(self, x0):
        """Sets the array's columns from its left edge x0; returns its right edge."""
        self.left = x0
        self.even_gaps = [x0 + 1.3 + STACK_PITCH * index for index in range(10)]
        a0 = self.even_gaps[9] + 0.6
        self.middle = [a0, a0 + MIDDLE_PITCH, a0 + 2 * MIDDLE_PITCH]
        drain = self.middle[2] + 0.6
        self.inverter = [drain, drain + 0.45, drain + 0.75]
        start = self.inverter[2] + 0.6
        self.odd_gaps = [start + STACK_PITCH * (9 - index) for index in range(10)]
        self.taps = (x0 + 0.4, self.odd_gaps[0] + 1.0)
        self.right = self.taps[1] + 0.4
        self.out_x = self.middle[1]
        return self.right

    def draw(self, y0):
        """Draws the array with its lowest vss bar at y0."""
        d = self.d
        tap, right_tap = self.taps
        x0 = self.left
        self.bottom = y0
        for index in range(8):
            mirrored = index % 2 == 1
            y = y0 + SLOT * (index + 1) if mirrored else y0 + SLOT * index
            self.slot(y, mirrored, f"w{index}")
        top = y0 + 8 * SLOT

        # wells, implant and taps at both ends of every bar
        for index in range(9):
            y = y0 + SLOT * index
            for x in (tap, right_tap):
                d.square(ACTIV, x, y, 0.18)
                d.square(CONT, x, y, 0.08)
                if index % 2 == 0:
                    d.square(PSD, x, y, 0.26)
        for index in range(1, 8, 2):
            y = y0 + SLOT * index
            reach = SLOT - PMOS_BOTTOM + 0.31
            d.box(NWELL, x0 - 0.1, y - reach, self.right + 0.1, y + reach)
            reach = SLOT - PMOS_BOTTOM + 0.3
            d.box(PSD, tap + 0.5, y - reach, right_tap - 0.5, y + reach)

        # group columns, joined on Metal1 tracks above the array
        self.join_y = {}
        for side, gaps, sign in (("e", self.even_gaps, 1), ("o", self.odd_gaps, -1)):
            for group in range(3):
                self.join_y[f"{side}{group}"] = top + JOIN_GAP + JOIN_PITCH * JOIN_ORDER[group]
            for index, group in enumerate(STACK_GATES):
                x = gaps[index] + sign * STACK_PITCH / 2
                net = f"{side}{group}"
                d.box(POLY, x - LENGTH / 2, y0 - 0.2, x + LENGTH / 2, top + JOIN_GAP + JOIN_PITCH * 2 + 0.15)
                self.poly_contact(x, self.join_y[net])
                self.columns.append((x, net))
        self.top = top + JOIN_GAP + JOIN_PITCH * 2 + 0.3

        # out on Metal3 through every slot's enable drains, down past the foot of the array
        self.out_y = y0 - 0.6
        d.box(METAL[3], self.out_x - 0.1, self.out_y - 0.19, self.out_x + 0.1, top - Y_NMOS + 0.19)

    def height(self):
        return 8 * SLOT + JOIN_GAP + 2 * JOIN_PITCH + 1.0

    def join(self, net, low, high, node_x):
        """A group's join track from low to high, up to Metal3 under its select column's node."""
        y = self.join_y[net]
        self.d.box(METAL[1], low - 0.15, y - 0.13, high + 0.15, y + 0.13, net)
        self.stack(node_x, y, 3)

    def stack(self, x, y, layer):
        """Vias from Metal1 up to the given layer, with pads that meet the area rules."""
        self.d.box(METAL[1], x - 0.155, y - 0.15, x + 0.155, y + 0.15)
        for level in range(1, layer):
            self.d.square(VIA[level], x, y, 0.095)
            self.d.square(METAL[level + 1], x, y, 0.195)


# Tap selects: each group's three selects stacked in a column of slots, every second one mirrored.
# The keeper's three series devices are spread over the column, one beside each select, so each
# takes its gate from its own select.
SELECT_SLOT = 3.5
SELECT_PITCH = 0.51
SELECT_NMOS = (0.5, 1.0)
SELECT_PMOS = (2.22, 3.22)
KEEPER_PMOS = (2.42, 2.72)
INVERTER_NMOS = (0.6, 0.9)
INVERTER_PMOS = (2.22, 2.82)
Y_XN = 0.34
Y_SELECT_NMOS = 0.75
Y_SEL = 1.22
Y_TAP = 1.61
Y_SELB = 2.0
Y_SELECT_PMOS = 2.5
Y_XP = 2.91
Y_KEEPER_JOIN = 3.17


class SelectColumn:
    def __init__(self, drawing, x0):
        self.d = drawing
        self.left = x0
        self.gaps = [x0 + 0.5 + SELECT_PITCH * index for index in range(5)]
        g4 = self.gaps[4]
        self.keeper = [g4 + 0.6, g4 + 0.9, g4 + 1.2]
        i0 = self.keeper[2] + 0.6
        self.inverter = [i0, i0 + 0.3, i0 + 0.7]
        self.tap_x = self.inverter[2] + 0.8
        self.right = self.tap_x + 0.4
        self.node_x = self.gaps[2]

    def draw(self, y0, members, group_net):
        """members: (tap, sel) of the three selects, bottom slot first; a tap of None is the disabled cell."""
        d = self.d
        g = self.gaps
        # keeper source and drain in each slot, so that k0 and k1 each meet on one column
        roles = [("vdd", "k0"), ("k1", "k0"), ("k1", group_net)]
        for index, (tap, sel) in enumerate(members):
            mirrored = index % 2 == 1
            base = y0 + SELECT_SLOT * (index + 1) if mirrored else y0 + SELECT_SLOT * index

            def Y(y):
                return base - y if mirrored else base + y

            def box(layer, x1, y1, x2, y2, net=None):
                d.box(layer, x1, Y(y1), x2, Y(y2), net)

            def contact(x, y, via=False):
                d.square(CONT, x, Y(y), 0.08)
                if via:
                    box(METAL[1], x - 0.155, y - 0.15, x + 0.155, y + 0.15)
                    d.square(VIA[1], x, Y(y), 0.095)
                else:
                    box(METAL[1], x - 0.08, y - 0.13, x + 0.08, y + 0.13)

            def poly_contact(x, y):
                box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
                contact(x, y)

            # select nmos: vss | tap | xn | sel | node | sel | xn | tap | vss
            box(ACTIV, g[0] - 0.15, SELECT_NMOS[0], g[4] + 0.15, SELECT_NMOS[1])
            for x in (g[0], g[4]):
                contact(x, Y_SELECT_NMOS)
                box(METAL[1], x - 0.08, 0.0, x + 0.08, Y_SELECT_NMOS)
            for x in (g[1], g[3]):
                contact(x, Y_SELECT_NMOS)
                box(METAL[1], x - 0.08, Y_XN, x + 0.08, Y_SELECT_NMOS)
            box(METAL[1], g[1] - 0.08, Y_XN - 0.08, g[3] + 0.08, Y_XN + 0.08)
            contact(g[2], Y_SELECT_NMOS, via=True)

            # select pmos: vdd | tap | xp | selb | node | selb | xp | tap | vdd
            box(ACTIV, g[0] - 0.15, SELECT_PMOS[0], g[4] + 0.15, SELECT_PMOS[1])
            for x in (g[0], g[4]):
                contact(x, Y_SELECT_PMOS)
                box(METAL[1], x - 0.08, Y_SELECT_PMOS, x + 0.08, SELECT_SLOT)
            for x in (g[1], g[3]):
                contact(x, Y_SELECT_PMOS)
                box(METAL[1], x - 0.08, Y_SELECT_PMOS, x + 0.08, Y_XP)
            box(METAL[1], g[1] - 0.08, Y_XP - 0.08, g[3] + 0.08, Y_XP + 0.08)
            contact(g[2], Y_SELECT_PMOS, via=True)
            box(METAL[2], g[2] - 0.1, Y_SELECT_NMOS - 0.145, g[2] + 0.1, Y_SELECT_PMOS + 0.145)
            d.square(METAL[2], g[2], Y(Y_SELECT_PMOS), 0.195)
            d.square(VIA[2], g[2], Y(Y_SELECT_PMOS), 0.095)

            # gates: taps straight through, enables joined on bars beside the rows
            taps = [g[0] + SELECT_PITCH / 2, g[3] + SELECT_PITCH / 2]
            enables = [g[1] + SELECT_PITCH / 2, g[2] + SELECT_PITCH / 2]
            for x in taps:
                box(POLY, x - LENGTH / 2, SELECT_NMOS[0] - 0.18, x + LENGTH / 2, SELECT_PMOS[1] + 0.18)
                poly_contact(x, Y_TAP)
            for x in enables:
                box(POLY, x - LENGTH / 2, SELECT_NMOS[0] - 0.18, x + LENGTH / 2, Y_SEL)
                box(POLY, x - LENGTH / 2, Y_SELB, x + LENGTH / 2, SELECT_PMOS[1] + 0.18)
            box(POLY, enables[0] - 0.15, Y_SEL - 0.15, enables[1] + 0.15, Y_SEL + 0.15)
            box(POLY, enables[0] - 0.15, Y_SELB - 0.15, enables[1] + 0.15, Y_SELB + 0.15)
            contact(g[2], Y_SEL)
            contact(g[2], Y_SELB)

            # keeper device
            q0, kg, q1 = self.keeper
            box(ACTIV, q0 - 0.15, KEEPER_PMOS[0], q1 + 0.15, KEEPER_PMOS[1])
            box(POLY, kg - LENGTH / 2, Y_SEL, kg + LENGTH / 2, KEEPER_PMOS[1] + 0.18)
            poly_contact(kg, Y_SEL)
            source, drain = roles[index]
            keeper_y = (KEEPER_PMOS[0] + KEEPER_PMOS[1]) / 2
            for x, net in ((q0, source), (q1, drain)):
                if net == "vdd":
                    contact(x, keeper_y)
                    box(METAL[1], x - 0.08, keeper_y, x + 0.08, SELECT_SLOT)
                elif net == group_net:
                    # over k1's column on Metal3, above its end
                    contact(x, keeper_y, via=True)
                    box(METAL[2], x - 0.1, keeper_y - 0.145, x + 0.1, Y_KEEPER_JOIN + 0.145)
                    d.square(METAL[2], x, Y(Y_KEEPER_JOIN), 0.195)
                    d.square(VIA[2], x, Y(Y_KEEPER_JOIN), 0.095)
                    box(METAL[3], g[2] - 0.1, Y_KEEPER_JOIN - 0.1, x + 0.145, Y_KEEPER_JOIN + 0.1)
                else:
                    contact(x, keeper_y, via=True)
                    d.square(METAL[2], x, Y(keeper_y), 0.195)
                    d.square(VIA[2], x, Y(keeper_y), 0.095)

            # enable inverter: vss | sel | selb and vdd | sel | selb
            i0, ig, i1 = self.inverter
            box(ACTIV, i0 - 0.15, INVERTER_NMOS[0], i1 + 0.15, INVERTER_NMOS[1])
            box(ACTIV, i0 - 0.15, INVERTER_PMOS[0], i1 + 0.15, INVERTER_PMOS[1])
            box(POLY, ig - LENGTH / 2, INVERTER_NMOS[0] - 0.18, ig + LENGTH / 2, INVERTER_PMOS[1] + 0.18)
            poly_contact(ig, Y_SEL)
            nmos_y = (INVERTER_NMOS[0] + INVERTER_NMOS[1]) / 2
            pmos_y = (INVERTER_PMOS[0] + INVERTER_PMOS[1]) / 2
            contact(i0, nmos_y)
            box(METAL[1], i0 - 0.08, 0.0, i0 + 0.08, nmos_y)
            contact(i0, pmos_y)
            box(METAL[1], i0 - 0.08, pmos_y, i0 + 0.08, SELECT_SLOT)
            contact(i1, nmos_y)
            contact(i1, pmos_y)
            box(METAL[1], i1 - 0.08, nmos_y, i1 + 0.08, pmos_y)

            # sel and selb lines, and the tap line out to the column's left edge
            box(METAL[1], g[2], Y_SEL - 0.08, ig, Y_SEL + 0.08)
            box(METAL[1], g[2], Y_SELB - 0.08, i1, Y_SELB + 0.08)
            box(METAL[1], self.left, Y_TAP - 0.08, taps[1], Y_TAP + 0.08, tap)
            if tap is None:
                # disabled cell: tap and sel tied to vss
                box(METAL[1], self.left, 0.0, self.left + 0.16, Y_TAP + 0.08)
                box(METAL[1], self.left, Y_SEL - 0.08, g[2], Y_SEL + 0.08)
            else:
                d.label(tap, self.left + 0.1, Y(Y_TAP), 1)
                d.label(sel, g[2] + 0.5, Y(Y_SEL), 1)

            # supply bars, taps, well and implant
            box(METAL[1], self.left, -0.08, self.right, 0.08)
            box(METAL[1], self.left, SELECT_SLOT - 0.08, self.right, SELECT_SLOT + 0.08)
            d.square(ACTIV, self.tap_x, Y(0.0), 0.18)
            d.square(PSD, self.tap_x, Y(0.0), 0.26)
            d.square(CONT, self.tap_x, Y(0.0), 0.08)
            d.square(ACTIV, self.tap_x, Y(SELECT_SLOT), 0.18)
            d.square(CONT, self.tap_x, Y(SELECT_SLOT), 0.08)
            box(NWELL, self.left - SELECT_GAP, SELECT_PMOS[0] - 0.31, self.right + SELECT_GAP, SELECT_SLOT + 0.45)
            box(PSD, self.left + 0.1, SELECT_PMOS[0] - 0.3, self.tap_x - 0.35, SELECT_SLOT + 0.3)

        # node, k0 and k1 up the column on Metal3
        d.box(METAL[3], g[2] - 0.1, self.join_bottom - 0.195, g[2] + 0.1, y0 + 2 * SELECT_SLOT + Y_KEEPER_JOIN + 0.1,
              group_net)
        keeper_y = (KEEPER_PMOS[0] + KEEPER_PMOS[1]) / 2
        q0, _, q1 = self.keeper
        d.box(METAL[3], q1 - 0.1, y0 + keeper_y - 0.195, q1 + 0.1, y0 + 2 * SELECT_SLOT - keeper_y + 0.195)
        d.box(METAL[3], q0 - 0.1, y0 + 2 * SELECT_SLOT - keeper_y - 0.195, q0 + 0.1,
              y0 + 2 * SELECT_SLOT + keeper_y + 0.195)
        self.supply = [(y0 + SELECT_SLOT * index, "vss" if index % 2 == 0 else "vdd") for index in range(4)]


class Plan:
    """Where the vertical wires of the band row's nets run."""

    def __init__(self):
        self.x = {}
        self.ends = {}

    def vertical(self, net, x):
        self.x[net] = x


def build():
    load_kit()
    drawing = Drawing()
    array = UnitArray(drawing)
    array.place(0.0)

    # select columns above the array, even groups on the left and odd on the right
    probe = SelectColumn(drawing, 0.0)
    column_width = probe.right - probe.left + SELECT_GAP
    first = (array.left + array.right) / 2 - (6 * column_width - SELECT_GAP) / 2
    columns = {}
    for index, net in enumerate(GROUP_NETS):
        columns[net] = SelectColumn(drawing, first + column_width * index)

    # band decode and loads in a row under the array
    band_row = Row(drawing, "fine_interp_band")
    drawing.cell = band_row.cell
    band_row.x = array.left
    nmos, pmos = band()
    band_row.instance(local("band", nmos), local("band", pmos))
    loads = [band_row.cap(LOAD_CAP_SIDE[load], bottom)
             for load, bottom in (("load_6f", "band.bot1"), ("load_3f", "band.bot2"), ("load_24f", "band.bot3"))]

    left = min(columns["e0"].left, array.left, 0.0)
    right = max(columns["o2"].right, array.right, band_row.x)
    plan = Plan()
    plan.vertical("vss", left - 1.0)
    plan.vertical("vdd", right + 1.0)
    for net, x in plan.x.items():
        plan.ends[net] = [x]
    band_row.route(plan)

    # stack: selects on top, the array, the band row
    drawing.cell = drawing.top
    array.draw(0.0)
    select_bottom = array.top + 1.0
    for net, column in columns.items():
        group = int(net[1])
        if net[0] == "e":
            members = [(f"t{2 * (group + 3 * slot)}", f"se{group + 3 * slot}") for slot in range(3)]
        else:
            members = [(f"t{2 * (group + 3 * slot) + 1}", f"so{group + 3 * slot}") for slot in range(3)]
            if group == 2:
                # disabled cell, so o2 carries three drains like every group
                members[2] = (None, "vss")
        # every node column runs down to its side's lowest join track, so all have one length
        column.join_bottom = min(array.join_y[other] for other in GROUP_NETS if other[0] == net[0])
        column.draw(select_bottom, members, net)
    band_row.offset = array.bottom - ROW_GAP - band_row.channel_top
    drawing.place(band_row.cell, 0.0, band_row.offset)

    # Each side's three join tracks run over the same span, from its farthest select to its farthest column.
    for side in ("e", "o"):
        nets = [net for net in GROUP_NETS if net[0] == side]
        xs = [x for x, net in array.columns if net[0] == side] + [columns[net].node_x for net in nets]
        for net in nets:
            array.join(net, min(xs), max(xs), columns[net].node_x)

    # supplies: a strap of each on both sides, joined through every bar
    straps = {"vss": [left - 1.0, right + 2.0], "vdd": [left - 2.0, right + 1.0]}
    ys = {"vss": [], "vdd": []}
    bars = [(array.bottom + SLOT * index, "vss" if index % 2 == 0 else "vdd") for index in range(9)]
    bars += columns["e0"].supply
    for y, net in bars:
        low, high = straps[net]
        drawing.box(METAL[1], low - 0.2, y - 0.08, high + 0.2, y + 0.08)
        for x in straps[net]:
            array.stack(x, y, 3)
        ys[net].append(y)
    for net, xs in straps.items():
        for x in xs:
            # the band row's supply tracks reach only the plan's strap
            levels = ys[net] + ([band_row.offset + band_row.track_y[net]] if x == plan.x[net] else [])
            drawing.box(METAL[4], x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145, net)
            for y in levels:
                drawing.square(VIA[3], x, y, 0.095)

    # Out leaves the array's foot on Metal5 and drops to each load's top plate. It keeps out of the
    # band row's channel, where it ran beside the supply tracks.
    drawing.square(VIA[3], array.out_x, array.out_y, 0.095)
    drawing.square(METAL[4], array.out_x, array.out_y, 0.19)
    drawing.square(VIA[4], array.out_x, array.out_y, 0.095)
    far = max(x for x, _ in loads)
    drawing.box(METAL[5], min(array.out_x, far) - 0.2, array.out_y - 0.2, max(array.out_x, far) + 0.2,
                array.out_y + 0.2, "out")
    for x, y in loads:
        drawing.box(METAL[5], x - 0.2, band_row.offset + y, x + 0.2, array.out_y, "out")
    drawing.label("out", array.out_x, array.out_y, 5)

    # band row ports on its tracks
    for net, y in band_row.track_y.items():
        if "." in net:
            continue
        xs = [x for n, x, _, _ in band_row.terminals if n == net]
        drawing.label(net, min(xs) if xs else plan.x[net], band_row.offset + y, 3)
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
