"""Layout of fine_interp from the kit's PCells; writes build/layout/fine_interp.gds."""

import argparse
import os
import pathlib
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
CHANNEL_GAP = 1.0
DEVICE_GAP = 0.4
WELL_GAP = 1.0
TAP_GAP = 0.8
GATE_Y = -0.45
PTAP_EVERY = 8
ROW_GAP = 2.0
SPINE_PITCH = 4.0
GROUP_PITCH = 1.0

GROUP_NETS = ["e0", "e1", "e2", "o0", "o1", "o2"]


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


def load_kit():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.modules.setdefault("pya", db)
    sys.path += [str(root), str(root / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


# Subcircuits as device lists: (kind, w, fingers, drain, gate, source)

def select(tap, sel, node):
    return [
        ("nmos", 0.3, 1, "selb", sel, "vss"),
        ("nmos", 1.0, 2, node, sel, "xn"),
        ("nmos", 1.0, 1, "xn", tap, "vss"),
    ], [
        ("pmos", 0.6, 1, "selb", sel, "vdd"),
        ("pmos", 2.0, 2, node, "selb", "xp"),
        ("pmos", 2.0, 1, "xp", tap, "vdd"),
    ]


def keeper(s0, s1, s2, node):
    return [], [
        ("pmos", 0.3, 1, "k0", s0, "vdd"),
        ("pmos", 0.3, 1, "k1", s1, "k0"),
        ("pmos", 0.3, 1, node, s2, "k1"),
    ]


def unit(weight):
    """Even part, middle and odd part of a unit, each a (nmos, pmos) pair, the odd part mirrored."""
    parts = {}
    for side in ("e", "o"):
        groups = [f"{side}0", f"{side}1", f"{side}2"]
        pullups = [("pmos", UNIT_PULLUP_W, 1, f"{side}p", group, "vdd") for group in groups]
        stacks = []
        # stacks rotated so each group sits at every position
        for stack in range(3):
            order = groups[stack:] + groups[:stack]
            top, middle = f"{side}s{stack}0", f"{side}s{stack}1"
            stacks += [
                ("nmos", UNIT_STACK_W, 1, f"{side}n", order[0], top),
                ("nmos", UNIT_STACK_W, 1, top, order[1], middle),
                ("nmos", UNIT_STACK_W, 1, middle, order[2], "vss"),
            ]
        parts[side] = (stacks, pullups)
    middle = ([
        ("nmos", UNIT_ENABLE_NMOS_W, UNIT_ENABLE_FINGERS, "out", "wb", "en"),
        ("nmos", 0.3, 1, "wb", weight, "vss"),
        ("nmos", UNIT_ENABLE_NMOS_W, UNIT_ENABLE_FINGERS, "out", weight, "on"),
    ], [
        ("pmos", UNIT_ENABLE_PMOS_W, UNIT_ENABLE_FINGERS, "out", weight, "ep"),
        ("pmos", 0.6, 1, "wb", weight, "vdd"),
        ("pmos", UNIT_ENABLE_PMOS_W, UNIT_ENABLE_FINGERS, "out", "wb", "op"),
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


def local(prefix, devices):
    """Instance-local nets get the instance's prefix; ports and group nodes keep their names."""
    def name(net):
        if net in PORTS or net[:1] in "tw" and net[1:].isdigit() or net[:2] in ("se", "so") and net[2:].isdigit():
            return net
        return f"{prefix}.{net}"
    return [(kind, w, fingers, name(d), name(g), name(s)) for kind, w, fingers, d, g, s in devices]


EVEN_GROUPS = [("e0", (0, 3, 6)), ("e1", (1, 4, 7)), ("e2", (2, 5, 8))]
ODD_GROUPS = [("o0", (0, 3, 6)), ("o1", (1, 4, 7)), ("o2", (2, 5, None))]


def select_row(side, group):
    """A group's three selects, then its keeper."""
    node, members = (EVEN_GROUPS if side == "e" else ODD_GROUPS)[group]
    instances = []
    selects = []
    for index in members:
        if index is None:
            # disabled cell, so o2 carries three drains like every group
            nmos, pmos = select("vss", "vss", node)
            instances.append((local("so_dummy", nmos), local("so_dummy", pmos)))
            selects.append("vss")
            continue
        tap = 2 * index if side == "e" else 2 * index + 1
        name = f"s{side}{index}"
        nmos, pmos = select(f"t{tap}", name, node)
        instances.append((local(name, nmos), local(name, pmos)))
        selects.append(name)
    _, pmos = keeper(*selects, node)
    instances.append(([], local(f"k{side}{group}", pmos)))
    return instances


class Row:
    """One row of devices with a channel of horizontal Metal3 tracks above it."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        drawing.cell = self.cell
        self.y = 0.0
        self.x = 0.0
        self.terminals = []     # (net, x, layer, y_start)
        self.top = 0.0
        self.nwell = []
        self.implant = []
        self.since_ptap = 0
        self.reverse = False
        self.last_well = False
        self.well_starts = []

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
        self.x += size + DEVICE_GAP
        self.since_ptap = 0 if kind == "ptap1" else self.since_ptap
        return cell

    def instance(self, nmos, pmos):
        if nmos:
            self.last_well = False
            self.tap("ptap1")
            for device in nmos:
                if self.since_ptap >= PTAP_EVERY:
                    self.tap("ptap1")
                self.device(*device)
                self.since_ptap += 1
            self.x += WELL_GAP - DEVICE_GAP
        shared = not nmos and self.nwell and self.last_well
        if shared:
            # a keeper shares the well and the tap of the select before it
            low, _ = self.nwell.pop()
            self.x += TAP_GAP - WELL_GAP
        start = self.x
        self.well_starts.append(start)
        for device in pmos:
            self.device(*device)
        self.implant.append((start - 0.18, self.x - DEVICE_GAP + 0.18))
        if not shared:
            low = start - 0.31
            self.x += TAP_GAP - DEVICE_GAP
            self.tap("ntap1")
        self.nwell.append((low, self.x - DEVICE_GAP + 0.31))
        self.x += WELL_GAP - DEVICE_GAP
        self.last_well = bool(pmos)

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
        self.x = tx + 0.82 + 1.64

    def route(self, spines):
        """Pack each net's span onto a track, then drop each terminal onto its net's track.

        Group nets run from their spine to the far end of their side's devices, all three alike,
        on a wider pitch next to the devices. Out takes the first track: with it on top, its columns
        ran beside the enable sources' columns over the whole channel, some 90 fF in all."""
        d = self.drawing
        d.cell = self.cell
        spans = {}
        for net, x, _, _ in self.terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for side in ("e", "o"):
            nets = [net for net in spans if net in GROUP_NETS and net[0] == side]
            if nets:
                ends = [spines[f"{side}{index}"] for index in range(3)]
                low = min(min(spans[net][0] for net in nets), *ends)
                high = max(max(spans[net][1] for net in nets), *ends)
                for net in nets:
                    spans[net] = (low, high)
        for net in ("vdd", "vss"):
            spans[net] = (min(spans[net][0], spines[net]), max(spans[net][1], spines[net]))
        if "out" in spans:
            spans["out"] = (min(spans["out"][0], spines["out"]), max(spans["out"][1], spines["out"]))

        base = self.top + CHANNEL_GAP
        self.track_y = {}
        if "out" in spans:
            self.track_y["out"] = base
            base += GROUP_PITCH
        groups = [net for net in GROUP_NETS if net in spans]
        if self.reverse:
            groups.reverse()
        for index, net in enumerate(groups):
            self.track_y[net] = base + index * GROUP_PITCH
        y = base + len(groups) * GROUP_PITCH

        def rank(net):
            return (0 if net[:1] == "t" and net[1:].isdigit() else 1, spans[net][0])

        tracks = []
        for net in sorted((net for net in spans if net not in groups and net != "out"), key=rank):
            low, high = spans[net]
            for index, end in enumerate(tracks):
                if end + 0.8 < low:
                    tracks[index] = high
                    self.track_y[net] = y + index * TRACK_PITCH
                    break
            else:
                tracks.append(high)
                self.track_y[net] = y + (len(tracks) - 1) * TRACK_PITCH
        top = y + len(tracks) * TRACK_PITCH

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
        self.height = top - self.bottom


def build():
    load_kit()
    drawing = Drawing()

    # rows top to bottom: even groups, units, odd groups, band and loads
    contents = [(f"e{group}", select_row("e", group)) for group in range(3)]
    contents += [(f"unit{k}", [tuple(local(f"unit{k}", half) for half in part) for part in unit(f"w{k}")])
                 for k in range(8)]
    contents += [(f"o{group}", select_row("o", group)) for group in range(3)]
    contents.append(("band", None))

    rows = []
    for name, instances in contents:
        row = Row(drawing, f"fine_interp_{name}")
        if instances is None:
            nmos, pmos = band()
            row.instance(local("band", nmos), local("band", pmos))
        else:
            for nmos, pmos in instances:
                row.instance(nmos, pmos)
        row.name = name
        rows.append(row)

    # Spines: even groups and vss on the left, odd groups and vdd on the right, out on Metal5
    # over the gap before each unit's middle well, where no gate column rises.
    width = max(row.x for row in rows)
    spines = {"vss": -1.0, "vdd": width + 1.0}
    for index in range(3):
        spines[f"e{index}"] = -1.0 - SPINE_PITCH * (index + 1)
        spines[f"o{index}"] = width + 1.0 + SPINE_PITCH * (index + 1)
    spines["out"] = rows[3].well_starts[1] - WELL_GAP / 2

    band_row = rows[-1]
    drawing.cell = band_row.cell
    band_row.x = max(band_row.x, spines["out"] + 2.0)
    for load, bottom in (("load_6f", "band.bot1"), ("load_3f", "band.bot2"), ("load_24f", "band.bot3")):
        band_row.cap(LOAD_CAP_SIDE[load], "out", bottom)

    for row in rows:
        for net, x, layer, _ in row.terminals:
            if layer == 4 and net != "out" and abs(x - spines["out"]) < 0.5:
                raise RuntimeError(f"gate column of {net} under the out spine in {row.name}")
    for index, row in enumerate(rows):
        row.reverse = row.name.startswith("unit") and index % 2 == 1
        row.route(spines)

    # stack the rows, the first on top
    drawing.cell = drawing.top
    y = 0.0
    for row in rows:
        y -= row.height + ROW_GAP
        row.offset = y - row.bottom
        drawing.place(row.cell, 0.0, row.offset)

    # Group spines all span every select row of their side and every unit row, so each sees
    # the same length whichever row its own selects sit in.
    units = [row for row in rows if row.name.startswith("unit")]
    for net, x in spines.items():
        ys = [row.offset + row.track_y[net] for row in rows if net in row.track_y]
        if net in GROUP_NETS:
            side = [row for row in rows if row.name[0] == net[0] and not row.name.startswith("unit")]
            span = [row.offset + row.track_y[f"{net[0]}0"] for row in side + units if f"{net[0]}0" in row.track_y]
            span += [row.offset + row.track_y[net[0] + "2"] for row in side + units if net[0] + "2" in row.track_y]
            low, high = min(span + ys), max(span + ys)
        else:
            low, high = min(ys), max(ys)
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
            x = min(xs) if xs else spines[net]
            y += row.offset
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
