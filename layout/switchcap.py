import importlib
import os
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
importlib.import_module("sg13g2_pycell_lib")

LAYERS = {
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# capacitor array
PITCH = 14.43
# the two inner channels carry three tracks each, so both are widened by the same amount
# to keep the tracks apart and the array symmetric about c4
INNER_WIDENING = 1.6
HALF_PLATE = 5.315
HALF_TOP = 4.41
HALF_MIM = 4.715
COLUMN_X = {i: i * PITCH + (INNER_WIDENING if i > 0 else -INNER_WIDENING if i < 0 else 0.0) for i in range(-2, 3)}
ARRAY_EAST = COLUMN_X[2] + HALF_PLATE

# switch column
JUNCTION_F = 0.0
ROW_PITCH = 3.0
ROW_BASE = JUNCTION_F - 2.075 - 7 * ROW_PITCH
JOG_X = {net: ARRAY_EAST + 1.0 + 0.9 * k for k, net in enumerate("edcba")}
PTAP_X = ARRAY_EAST + 6.4
CONTROL_X = {"PH2": PTAP_X + 1.6, "PH1": PTAP_X + 2.3}
NMOS_EAST = PTAP_X + 5.5
GAP_X = NMOS_EAST + 1.2
PMOS_WEST = NMOS_EAST + 2.4
CONTROL_X.update({"RUN": PMOS_WEST + 5.5, "PH2B": PMOS_WEST + 6.2, "PH1B": PMOS_WEST + 6.9})
NTAP_X = PMOS_WEST + 8.6
EAST_EDGE = PMOS_WEST + 10.6
RAIL_SOUTH = -52.2
RAIL_NORTH = 52.2
RAIL_WIDTH = 2.2
WIRE = 0.2


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x1, x2, y, width=WIRE):
        return self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=WIRE):
        return self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, bottom, top):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            metal = METALS[level]
            if metal == "TopMetal1":
                self.square(metal, x, y, 1.64)
            elif metal == "Metal5" and high == 5:
                self.square(metal, x, y, 0.7)
            else:
                self.square(metal, x, y, 0.4)
        for level in range(low, high):
            cut = CUTS[level]
            self.square(cut, x, y, 0.42 if cut == "TopVia1" else 0.19)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} was not created")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, name, params, x, y, angle=0):
        cell = self.pcell(name, params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, False, x, y)))
        return cell


# capacitor array

# every group has one unit in each inner column, with its centroid on c4
UNITS = {
    (-1, 2): "c3", (0, 2): "c1", (1, 2): "dummy",
    (-1, 1): "c2", (0, 1): "c2", (1, 1): "dummy",
    (-1, 0): "dummy", (0, 0): "c4", (1, 0): "c1",
    (-1, -1): "dummy", (0, -1): "c3", (1, -1): "c3",
    (-1, -2): "c1", (0, -2): "dummy", (1, -2): "c2",
}
RING = [(i, j) for i in range(-2, 3) for j in range(-3, 4) if abs(i) == 2 or abs(j) == 3]

SIDES = {"E": (1, 0), "W": (-1, 0), "N": (0, 1), "S": (0, -1)}


def centre(unit):
    return COLUMN_X[unit[0]], unit[1] * PITCH


def along(unit, side, offset, distance):
    x, y = centre(unit)
    dx, dy = SIDES[side]
    if dx:
        return x + dx * distance, y + offset
    return x + offset, y + dy * distance


def side_rect(canvas, layer, unit, side, offset, inner, outer, half_width):
    x, y = centre(unit)
    dx, dy = SIDES[side]
    if dx:
        xa, xb = x + dx * inner, x + dx * outer
        return canvas.rect(layer, xa, y + offset - half_width, xb, y + offset + half_width)
    ya, yb = y + dy * inner, y + dy * outer
    return canvas.rect(layer, x + offset - half_width, ya, x + offset + half_width, yb)


def top_port(canvas, unit, side, offset, bottom="Metal3"):
    """Tab from the top plate onto a Metal5 island in the channel, and down to the routing metal."""
    side_rect(canvas, "TopMetal1", unit, side, offset, HALF_TOP - 0.41, HALF_PLATE + 1.28, 0.82)
    side_rect(canvas, "Metal5", unit, side, offset, HALF_PLATE + 0.3, HALF_PLATE + 1.0, 0.5)
    x, y = along(unit, side, offset, HALF_PLATE + 0.65)
    canvas.square("TopVia1", x, y, 0.42)
    canvas.stack(x, y, bottom, "Metal4")
    canvas.square("Via4", x, y, 0.19)
    return x, y


def bottom_port(canvas, unit, side, offset, bottom="Metal3"):
    x, y = along(unit, side, offset, HALF_PLATE - 0.3)
    canvas.square("Via4", x, y, 0.19)
    canvas.stack(x, y, bottom, "Metal4")
    return x, y


def bridge(canvas, first, second, offset, width=1.0, top=False):
    """Metal5 between the bottom plates of two neighbours, and with top also TopMetal1 between their top plates."""
    (x1, y1), (x2, y2) = centre(first), centre(second)
    if y1 == y2:
        xa, xb = min(x1, x2), max(x1, x2)
        canvas.rect("Metal5", xa + HALF_PLATE - 0.1, y1 + offset - width / 2, xb - HALF_PLATE + 0.1, y1 + offset + width / 2)
        if top:
            canvas.rect("TopMetal1", xa + HALF_TOP - 0.1, y1 - offset - 0.82, xb - HALF_TOP + 0.1, y1 - offset + 0.82)
    else:
        ya, yb = min(y1, y2), max(y1, y2)
        canvas.rect("Metal5", x1 + offset - width / 2, ya + HALF_PLATE - 0.1, x1 + offset + width / 2, yb - HALF_PLATE + 0.1)
        if top:
            canvas.rect("TopMetal1", x1 - offset - 0.82, ya + HALF_TOP - 0.1, x1 - offset + 0.82, yb - HALF_TOP + 0.1)


def tie(canvas, unit, side, offset, extend):
    """Short a dummy's top plate to its bottom plate, on an extension of the plate or on a bridge."""
    side_rect(canvas, "TopMetal1", unit, side, offset, HALF_TOP - 0.41, HALF_PLATE + 1.28, 0.82)
    if extend:
        side_rect(canvas, "Metal5", unit, side, offset, HALF_PLATE - 0.1, HALF_PLATE + 1.1, 0.5)
    x, y = along(unit, side, offset, HALF_PLATE + 0.65)
    canvas.square("TopVia1", x, y, 0.42)


def draw_array(canvas):
    for unit in list(UNITS) + RING:
        x, y = centre(unit)
        canvas.place("cmim", {"w": "9.43u", "l": "9.43u"}, x - HALF_MIM, y - HALF_MIM)

    # dummy ring
    for unit in RING:
        i, j = unit
        side = "W" if i == -2 else "E" if i == 2 else "N" if j == 3 else "S"
        tie(canvas, unit, side, 3.0 if unit == (2, 0) else 0.0, extend=True)
    # the ring stays open over the e and d exits and is narrow over the a, b and c exits
    order = [(i, 3) for i in range(-2, 3)] + [(2, j) for j in range(2, -4, -1)]
    order += [(i, -3) for i in range(1, -3, -1)] + [(-2, j) for j in range(-2, 4)]
    for first, second in zip(order, order[1:]):
        if {first, second} == {(2, 0), (2, -1)}:
            continue
        narrow = {first, second} == {(2, -1), (2, -2)}
        bridge(canvas, first, second, 0.0, width=0.5 if narrow else 1.0)

    # inner dummies onto the ring
    for unit, neighbour, side in [((1, 2), (2, 2), "E"), ((1, 1), (2, 1), "E"), ((-1, 0), (-2, 0), "W"),
                                  ((-1, -1), (-2, -1), "W"), ((0, -2), (0, -3), "S")]:
        bridge(canvas, unit, neighbour, 0.0)
        tie(canvas, unit, side, 0.0, extend=False)

    # vss bottom plates of c1 and c4
    bridge(canvas, (0, 2), (0, 3), 0.0)
    bridge(canvas, (-1, -2), (-2, -2), 0.0)
    bridge(canvas, (1, 0), (2, 0), 3.0)
    bridge(canvas, (0, 0), (1, 0), 3.0)

    # c2 and c3 pairs side by side
    bridge(canvas, (-1, 1), (0, 1), -2.5, top=True)
    bridge(canvas, (0, -1), (1, -1), -2.5, top=True)

    # vss down to the south rail
    for i in range(-2, 3):
        for offset in (-2.0, 2.0):
            x, y = centre((i, -3))
            y -= HALF_PLATE - 0.3
            x += offset
            canvas.square("Via4", x, y, 0.19)
            canvas.stack(x, y, "Metal1", "Metal4")
            canvas.vline("Metal1", x, RAIL_SOUTH + RAIL_WIDTH - 0.1, y, 0.4)

    def channel(i):
        return COLUMN_X[i] + HALF_PLATE, COLUMN_X[i + 1] - HALF_PLATE

    # e and d, c3 units
    west, east = channel(-1)
    e_track, d_track = west + 1.4, east - 1.4
    e1 = top_port(canvas, (-1, 2), "E", 2.0)
    d1 = bottom_port(canvas, (-1, 2), "E", -2.0)
    e2 = top_port(canvas, (0, -1), "W", 2.0)
    d2 = bottom_port(canvas, (0, -1), "W", -2.0)
    vertical_run(canvas, e_track, [e1, e2])
    vertical_run(canvas, d_track, [d1, d2])

    west, east = channel(1)
    e_far, d_far = west + 1.2, east - 1.2
    e_exit_y, d_exit_y = -0.5 * PITCH + 1.015, -0.5 * PITCH - 0.985
    e3 = top_port(canvas, (1, -1), "E", 2.0)
    d3 = bottom_port(canvas, (1, -1), "E", -2.0)
    vertical_run(canvas, e_far, [e3], exit_y=e_exit_y)
    vertical_run(canvas, d_far, [d3], exit_y=d_exit_y)

    # c and b, c2 units
    # a and b are shorted in phase 2, so b runs between a and c and takes the coupling from a
    west, east = channel(0)
    c_track, b_track, a_track = west + 1.2, east - 1.85, east - 1.2
    c_exit_y, b_exit_y = -1.5 * PITCH + 1.445, -1.5 * PITCH - 0.105
    c1 = top_port(canvas, (0, 1), "E", 2.0)
    b1 = bottom_port(canvas, (0, 1), "E", -2.0)
    c2 = top_port(canvas, (1, -2), "W", 2.0)
    b2 = bottom_port(canvas, (1, -2), "W", -2.0)
    vertical_run(canvas, c_track, [c1, c2], exit_y=c_exit_y)
    vertical_run(canvas, b_track, [b1, b2], exit_y=b_exit_y)

    # a, c1 units
    a1 = top_port(canvas, (0, 2), "E", 0.0)
    a2 = top_port(canvas, (1, 0), "W", -3.0)
    a3 = top_port(canvas, (-1, -2), "N", 2.0)
    vertical_run(canvas, a_track, [a1, a2], exit_y=a3[1])
    canvas.hline("Metal3", a3[0], a_track, a3[1])

    # f, c4 unit
    f1 = top_port(canvas, (0, 0), "E", 0.0, bottom="Metal2")

    exits = {
        "e": (e_far, e_exit_y),
        "d": (d_far, d_exit_y),
        "c": (c_track, c_exit_y),
        "b": (b_track, b_exit_y),
        "a": (a_track, a3[1]),
    }
    return exits, f1


def vertical_run(canvas, x, ports, exit_y=None):
    """Metal4 track in a channel, with Metal3 jogs from the ports and an optional exit."""
    ys = [y for _, y in ports] + ([exit_y] if exit_y is not None else [])
    canvas.vline("Metal4", x, min(ys) - 0.15, max(ys) + 0.15)
    for px, py in ports:
        reach = 0.15 if px < x else -0.15
        canvas.hline("Metal3", px, x + reach, py)
        canvas.square("Via3", x, py, 0.19)
    if exit_y is not None:
        canvas.hline("Metal3", x - 0.15, x + 0.15, exit_y)
        canvas.square("Via3", x, exit_y, 0.19)


# switch column

# south to north, each row's top strap shares its net with the next row's bottom strap
ROWS = [
    # nmos, width, gate, pmos, width, gate, bottom strap, top strap
    ("xnb", 1.0, "PH1", "xpb", 2.0, "PH1B", "HB", "b"),
    ("xnab", 2.0, "PH2", "xpab", 4.0, "PH2B", "b", "a"),
    ("xna", 2.0, "PH1", "xpa", 4.0, "PH1B", "a", "G"),
    ("xnc", 2.0, "PH1", "xpc", 4.0, "PH1B", "G", "c"),
    ("xncd", 0.6, "PH2", "xpcd", 1.2, "PH2B", "c", "d"),
    ("xnd", 0.3, "PH1", "xpd", 0.6, "PH1B", "d", "G"),
    ("xne", 0.3, "PH1", "xpe", 0.6, "PH1B", "G", "e"),
    ("xnef", 0.6, "PH2", "xpef", 1.2, "PH2B", "e", "F"),
    (None, 0.0, None, "xpre", 0.6, "RUN", "F", "VDD"),
]


def row_base(row):
    return ROW_BASE + row * ROW_PITCH


def junction(row):
    return row_base(row) + 2.075


def mos(canvas, kind, width, west, base, gate_side):
    """HV transistor turned so that its source and drain strips run east-west."""
    length = 0.45 if kind == "nmosHV" else 0.4
    span = 0.68 + length
    canvas.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}, west, base + span, 270)
    east = west + width
    gate_y = base + 0.34 + length / 2
    if gate_side == "W":
        canvas.rect("GatPoly", west - 0.7, base + 0.34, west, base + 0.34 + length)
        canvas.square("Cont", west - 0.52, gate_y, 0.16)
        canvas.rect("Metal1", west - 0.65, gate_y - 0.13, west - 0.39, gate_y + 0.13)
        pad_x = west - 0.52
    else:
        canvas.rect("GatPoly", east, base + 0.34, east + 0.7, base + 0.34 + length)
        canvas.square("Cont", east + 0.52, gate_y, 0.16)
        canvas.rect("Metal1", east + 0.39, gate_y - 0.13, east + 0.65, gate_y + 0.13)
        pad_x = east + 0.52
    return {"east": east, "gate": (pad_x, gate_y)}


def draw_switches(canvas):
    gates = {name: [] for name in CONTROL_X}
    top_row = len(ROWS) - 1
    for row, (nname, nwidth, ngate, _, pwidth, pgate, _, _) in enumerate(ROWS):
        base = row_base(row)
        devices = []
        if nname:
            devices.append((mos(canvas, "nmosHV", nwidth, NMOS_EAST - nwidth, base, "W"), ngate))
        devices.append((mos(canvas, "pmosHV", pwidth, PMOS_WEST, base, "E"), pgate))
        for device, gate in devices:
            x, y = device["gate"]
            control = CONTROL_X[gate]
            canvas.rect("Metal1", min(x, control - 0.145), y - 0.13, max(x, control + 0.145), y + 0.13)
            canvas.square("Via1", control, y, 0.19)
            gates[gate].append(y)

        # straps across the gap
        west = devices[0][0]["east"] - 0.2 if nname else GAP_X - 0.15
        east = PMOS_WEST + 0.2
        canvas.rect("Metal1", west, base + 0.07, east, base + 0.23)
        if row == top_row:
            canvas.rect("Metal1", GAP_X + 0.5, base + 0.85, PMOS_WEST + 0.2, base + 1.01)
        else:
            canvas.rect("Metal1", west, base + 0.85, east, base + 1.06)

        # link to the next row
        if row < top_row:
            canvas.vline("Metal1", GAP_X, base + 0.85, row_base(row + 1) + 0.23, 0.3)

    # control lines down to the south edge
    for name, x in CONTROL_X.items():
        canvas.vline("Metal2", x, RAIL_SOUTH, max(gates[name]) + 0.15, 0.3)

    # hb from the south edge onto the bottom strap
    base = row_base(0)
    canvas.vline("Metal2", GAP_X, RAIL_SOUTH, base + 0.15 + 0.2, 0.3)
    canvas.square("Metal1", GAP_X, base + 0.15, 0.4)
    canvas.square("Via1", GAP_X, base + 0.15, 0.19)

    # wells, implant and thick oxide
    first, last = row_base(0), row_base(top_row) + 1.08
    canvas.rect("ThickGateOx", NMOS_EAST - 2.0 - 1.2, first - 0.7, PMOS_WEST + 4.0 + 1.2, last + 0.7)
    canvas.rect("NWell", PMOS_WEST - 0.7, first - 0.8, NTAP_X + 1.0, last + 0.8)

    # substrate and well taps
    tap_ys = [first - 0.2 + 6.0 * k for k in range(5)]
    for y in tap_ys:
        canvas.place("ptap1", {"w": "1u", "l": "1u"}, PTAP_X - 0.5, y)
        canvas.place("ntap1", {"w": "1u", "l": "1u"}, NTAP_X - 0.5, y)
    canvas.rect("Metal1", PTAP_X - 0.42, RAIL_SOUTH + RAIL_WIDTH - 0.1, PTAP_X + 0.42, tap_ys[-1] + 0.97)
    canvas.rect("Metal1", NTAP_X - 0.42, tap_ys[0] + 0.03, NTAP_X + 0.42, RAIL_NORTH - RAIL_WIDTH + 0.1)

    # preset source to vdd
    base = row_base(top_row)
    y = base + 0.93
    canvas.rect("Metal1", GAP_X + 0.5, y - 0.2, GAP_X + 0.9, y + 0.2)
    canvas.stack(GAP_X + 0.7, y, "Metal1", "Metal3")
    canvas.hline("Metal3", GAP_X + 0.7, NTAP_X, y, 0.3)
    canvas.stack(NTAP_X, y, "Metal1", "Metal3")


def draw_nodes(canvas, exits):
    targets = {row[7]: junction(index) for index, row in enumerate(ROWS[:-1])}
    for net, (x, y) in exits.items():
        target, jog = targets[net], JOG_X[net]
        canvas.hline("Metal3", x - 0.15, jog, y)
        # a jog shorter than two via stacks is one bar, which leaves no notch
        if abs(y - target) < 1.0:
            canvas.vline("Metal3", jog, min(y, target) - 0.2, max(y, target) + 0.2, 0.4)
        else:
            canvas.vline("Metal4", jog, min(y, target) - 0.1, max(y, target) + 0.1)
            canvas.stack(jog, y, "Metal3", "Metal4")
            canvas.stack(jog, target, "Metal3", "Metal4")
        canvas.hline("Metal3", jog, GAP_X, target)
        canvas.stack(GAP_X, target, "Metal1", "Metal3")

    # g onto its two junctions and up to the shield
    g_rows = [index for index, row in enumerate(ROWS[:-1]) if row[7] == "G"]
    for row in g_rows:
        canvas.stack(GAP_X, junction(row), "Metal1", "Metal4")
    canvas.vline("Metal4", GAP_X, junction(g_rows[0]) - 0.2, JUNCTION_F, 0.4)


def draw_f(canvas, start):
    """F from c4 to the east edge inside a g shield, Metal1 to Metal3 in the array and Metal4 over Metal3 beyond it."""
    x0, y0 = start
    transition = ARRAY_EAST + 0.6
    shield_west = x0 + 0.45
    canvas.hline("Metal2", x0, transition + 0.2, y0, 0.3)
    canvas.stack(transition, y0, "Metal2", "Metal3")
    canvas.hline("Metal3", transition, EAST_EDGE, y0, 0.3)
    canvas.stack(GAP_X, y0, "Metal1", "Metal3")

    canvas.hline("Metal1", shield_west, transition - 0.5, y0, 1.5)
    for side in (-0.6, 0.6):
        canvas.hline("Metal2", shield_west, transition - 0.5, y0 + side, 0.3)
    canvas.hline("Metal3", shield_west, transition - 0.45, y0, 1.5)
    canvas.hline("Metal4", transition - 1.5, EAST_EDGE, y0, 1.5)
    x = shield_west + 0.3
    while x < transition - 0.8:
        for side in (-0.6, 0.6):
            canvas.square("Via1", x, y0 + side, 0.19)
            canvas.square("Via2", x, y0 + side, 0.19)
        x += 4.0
    for side in (-0.5, 0.5):
        canvas.square("Via3", transition - 1.0, y0 + side, 0.19)


def label(canvas, pins, net, layer, box):
    number = LAYERS[layer][0]
    pin_layer = canvas.layout.layer(number, 2)
    text_layer = canvas.layout.layer(number, 25)
    canvas.cell.shapes(pin_layer).insert(box)
    canvas.cell.shapes(text_layer).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))
    pins.setdefault(net, []).append((layer, box.to_itype(canvas.layout.dbu)))


def draw(layout):
    cell = layout.create_cell("ulumap_switchcap")
    canvas = Canvas(layout, cell)
    exits, f_start = draw_array(canvas)
    draw_switches(canvas)
    draw_nodes(canvas, exits)
    draw_f(canvas, f_start)

    # rails
    west = COLUMN_X[-2] - HALF_PLATE - 1.5
    pins = {}
    south = canvas.rect("Metal1", west, RAIL_SOUTH, EAST_EDGE, RAIL_SOUTH + RAIL_WIDTH)
    north = canvas.rect("Metal1", west, RAIL_NORTH - RAIL_WIDTH, EAST_EDGE, RAIL_NORTH)
    label(canvas, pins, "VSS", "Metal1", south)
    label(canvas, pins, "VDD", "Metal1", north)

    # pins on the east and south edges
    label(canvas, pins, "F", "Metal3", db.DBox(EAST_EDGE - 1.0, JUNCTION_F - 0.15, EAST_EDGE, JUNCTION_F + 0.15))
    label(canvas, pins, "G", "Metal4", db.DBox(EAST_EDGE - 1.0, JUNCTION_F - 0.75, EAST_EDGE, JUNCTION_F + 0.75))
    for net, x in list(CONTROL_X.items()) + [("HB", GAP_X)]:
        label(canvas, pins, net, "Metal2", db.DBox(x - 0.15, RAIL_SOUTH, x + 0.15, RAIL_SOUTH + 1.0))
    return cell, pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top, _ = draw(layout)
    top.write(sys.argv[1])
