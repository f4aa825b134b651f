import os
import sys
from collections import namedtuple

import klayout.db as db


def load_kit():
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    for path in (python, os.path.join(python, "pycell4klayout-api/source/python")):
        if path not in sys.path:
            sys.path.insert(0, path)

    # the import registers the SG13_dev library
    import sg13g2_pycell_lib  # noqa: F401


LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal4.pin": (50, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal4.text": (50, 25),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "prBoundary": (189, 4),
}

# floorplan, in um
PIN_HEIGHTS = {"IBN": 5, "IBP": 7, "casc_n": 15}
PIN_COLUMNS = {"IBN": 0.8, "IBP": 1.6, "casc_n": 4.0}

# high-impedance nets come in on Metal4 at these heights and drop onto one Metal3 spine each.
# the class-ab spines stand at least 2 um apart, and the vss riser of xm_sense_p shields gate_p from float_bottom.
FEEDS = {
    "gate_n": 15.9, "float_bottom": 18.2, "fold_top_right": 23.0, "fold_bottom_right": 25.1,
    "casc_p": 28.5, "sense": 31.2, "float_top": 33.0, "gate_p": 35.3, "bias_top": 37.2,
}
FEED_WIDTH = 0.3

# feeds that step up on Metal3 just inside the west edge, away from their neighbours: (x, new height)
JOGS = {"gate_p": (6.5, 40.5)}
RAIL = 2.4
TRACK_PITCH = 0.55
TRACK_MARGIN = 0.95
DEVICE_GAP = 0.6
GROUP_GAP = 1.2
# wells on different nets, kept apart for the taps' nBuLay (NBL.c, NBL.d)
WELL_GAP = 3.6
X_START = 9.6

# rows: (instance, w, l, ng, drain, gate, source), bulk from the row
NMOS_ROW = [
    [("dummy_n_left", 3.5, 1, 1, "VSS", "VSS", "VSS"),
     ("xm_bias_n", 3.5, 1, 1, "IBP", "IBP", "VSS"),
     ("xm_sink_top", 3.5, 1, 1, "bias_top", "IBP", "VSS"),
     ("xm_sink_casc_p", 3.5, 1, 1, "casc_p", "IBP", "VSS"),
     ("xm_sink_stack_p", 3.5, 1, 1, "stack_p", "IBP", "VSS"),
     ("xm_sense_n", 3.5, 1, 1, "awake", "IBP", "VSS"),
     ("dummy_n_right", 3.5, 1, 1, "VSS", "VSS", "VSS")],
    [("xm_ref_casc_n", 1, 2.2, 1, "casc_n", "casc_n", "ref_casc_n")],
    [("xm_stack_n_lower", 0.6, 0.5, 1, "stack_n_mid", "stack_n_mid", "VSS"),
     ("xm_stack_n_upper", 2, 0.5, 1, "stack_n", "stack_n", "stack_n_mid"),
     ("xm_ab_n", 2, 0.5, 1, "gate_p", "stack_n", "gate_n"),
     ("xm_float_n", 2, 0.5, 1, "float_top", "stack_n", "float_bottom")],
    [("xm_sleep_stack_n", 1, 0.45, 1, "stack_n", "awake", "VSS"),
     ("xm_sleep_n", 1, 0.45, 1, "gate_n", "awake", "VSS"),
     ("xm_awake_n", 0.5, 0.45, 1, "awake_b", "awake", "VSS"),
     ("xm_run_n", 0.5, 0.45, 1, "run", "RUNB", "VSS"),
     ("xm_clamp", 4, 0.45, 1, "OUT", "RUNB", "VSS"),
     ("xm_out_n", 6, 0.5, 2, "OUT", "gate_n", "VSS")],
]

PMOS_ROW = [
    [("dummy_p_left", 7, 1, 1, "VDD", "VDD", "VDD"),
     ("xm_bias_p", 7, 1, 1, "IBN", "IBN", "VDD"),
     ("xm_source_casc_n", 7, 1, 1, "casc_n", "IBN", "VDD"),
     ("xm_source_stack_n", 7, 1, 1, "stack_n", "IBN", "VDD"),
     ("dummy_p_right", 7, 1, 1, "VDD", "VDD", "VDD")],
    [("xm_ref_top", 10, 1, 1, "bias_top", "bias_top", "ref_top")],
    [("xm_stack_p_upper", 1.6, 0.5, 1, "stack_p_mid", "stack_p_mid", "VDD"),
     ("xm_sleep_stack_p", 1, 0.4, 1, "stack_p", "awake_b", "VDD"),
     ("xm_awake_p", 1, 0.4, 1, "awake_b", "awake", "VDD"),
     ("xm_run_p", 1, 0.4, 1, "run", "RUNB", "VDD"),
     ("xm_park_p", 4, 0.4, 1, "gate_p", "run", "VDD"),
     ("xm_sleep_p", 1, 0.4, 1, "gate_p", "awake_b", "VDD"),
     ("xm_out_p", 16, 0.5, 2, "OUT", "gate_p", "VDD")],
]

# pmos devices with a well of their own, tied to the source
WELL_ROW = [
    ("xm_ref_casc_p", 2.5, 1, 1, "casc_p", "casc_p", "ref_casc_p"),
    ("xm_stack_p_lower", 4, 0.5, 1, "stack_p", "stack_p", "stack_p_mid"),
    ("xm_ab_p", 4, 0.5, 1, "gate_n", "stack_p", "gate_p"),
    ("xm_float_p", 8, 0.5, 1, "float_bottom", "stack_p", "float_top"),
]

SENSE_P = ("xm_sense_p", 0.3, 40, 1, "awake", "VSS", "VDD")

# rppd references: (instance, l, start x, end nets from west to east)
REFERENCES = [
    ("xr_ref_casc_n", 30, 10.1, ("ref_casc_n", "VSS")),
    ("xr_ref_casc_p", 60, 10.1, ("ref_casc_p", "VDD")),
    ("xr_ref_top", 60, 11.1, ("ref_top", "VDD")),
]

# divider row from west to east: (instance, bottom net, top net)
# the twenty bottom units snake away from the top unit, ten on each side
DIVIDER = [("dummy_r_left", "VSS", "VSS")]
for index in range(10, 0, -1):
    upper = "sense" if index == 1 else "divider%d" % (index - 1)
    lower = "divider%d" % index
    DIVIDER.append(("xr_gain_bottom%d" % index, *((lower, upper) if index % 2 else (upper, lower))))
DIVIDER.append(("xr_gain_top", "INN", "sense"))
for index in range(11, 21):
    upper = "divider%d" % (index - 1)
    lower = "VSS" if index == 20 else "divider%d" % index
    DIVIDER.append(("xr_gain_bottom%d" % index, *((lower, upper) if index % 2 else (upper, lower))))
DIVIDER.append(("dummy_r_right", "VSS", "VSS"))
DIVIDER_PITCH = 1.35
DIVIDER_X = 11.6
DIVIDER_EXITS = {"xr_gain_top", "xr_gain_bottom10", "xr_gain_bottom11", "dummy_r_left", "dummy_r_right"}
SENSE_X = 13.8
CAP_X = 38.5
CAP_Y = 0.3
MILLER_SIDE = 12.0
CAP_PITCH = MILLER_SIDE + 3.2
WIDTH = 72.5

# spine columns, gate_n on the riser from the xm_ab_p drain and the fold nodes on the capacitor risers
SPINES = {
    "casc_p": 16.0, "bias_top": 21.5, "sense": 26.0,
    "gate_n": 28.65, "gate_p": 32.9, "float_bottom": 35.0, "float_top": 38.9,
    "fold_top_right": CAP_X - 1.1, "fold_bottom_right": CAP_X + CAP_PITCH - 1.1,
}

# bottom plates go to the fold spines, the joined top plates to channel E
MILLER = [("xc_miller_top", "fold_top_right"), ("xc_miller_bottom", "fold_bottom_right")]

# routing channels from the bottom: A under the nmos row, B over it, C under the own wells,
# D between the pmos rows, E under the vdd rail
# (channel, net): Metal2 track, counted from the bottom of the channel
# trunks of port nets keep 0.6 um clear of the other nets' west stubs
TRACKS = {
    ("A", "bias_top"): 0, ("A", "stack_n_mid"): 0, ("A", "stack_n"): 0, ("A", "OUT"): 0,
    ("A", "casc_p"): 1, ("A", "float_top"): 2, ("A", "float_bottom"): 3, ("A", "gate_p"): 4,
    ("A", "gate_n"): 5, ("A", "ref_casc_n"): 6,
    ("B", "casc_n"): 0, ("B", "RUNB"): 0, ("B", "stack_n"): 1, ("B", "IBP"): 2, ("B", "awake"): 3,
    ("C", "sense"): 0, ("C", "divider10"): 1, ("C", "casc_p"): 2, ("C", "stack_p"): 3,
    ("D", "IBN"): 0, ("D", "stack_p_mid"): 0, ("D", "awake_b"): 0, ("D", "bias_top"): 1, ("D", "run"): 1,
    ("D", "float_top"): 2, ("D", "float_bottom"): 3, ("D", "gate_p"): 4,
    ("D", "RUNB"): 5, ("D", "ref_casc_p"): 6, ("D", "awake"): 6,
    ("E", "casc_n"): 0, ("E", "OUT"): 0, ("E", "ref_top"): 2,
}

# south ports: x of the stub and the channel of its trunk
SOUTH = {
    "IBN": (8.2, "D"), "IBP": (9.0, "B"), "OUT": (49.2, "A"), "RUNB": (44.7, "B"),
    "INN": (DIVIDER_X + 11 * DIVIDER_PITCH + 0.25, None),
}

# extra Metal3 between two trunks of one net: (net, channel, channel, x)
CONNECTORS = [("OUT", "A", "E", 49.2), ("RUNB", "B", "D", 45.9), ("awake", "B", "D", 46.5)]


def snap(value):
    return round(value * 200) / 200


def dbu(value):
    return round(snap(value) * 1000)


# facing is +1 or -1 for the side that a terminal leaves from, 0 for a resistor end
Terminal = namedtuple("Terminal", "net x y facing kind")


class Part:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.shapes = []
        self.pins = {}
        self.channels = {}
        self.points = {}
        self.facing = []
        self.loose = []
        self.rails = {}
        self.anchors = {}

    # shapes, each Metal one tagged with its net
    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.layers[layer]).insert(shape)
        self.shapes.append((layer, shape, net))
        return shape

    def note(self, net, x1, y1, x2, y2):
        self.shapes.append(("Metal1", db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)), net))

    def square(self, layer, x, y, half, net=None):
        return self.box(layer, x - half, y - half, x + half, y + half, net)

    def device(self, name, params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError("no PCell %s %s" % (name, params))
        return device

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        device = self.device(name, params)
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, mirror, dbu(x), dbu(y))))

    def via1(self, x, y, net):
        self.square("Metal1", x, y, 0.145, net)
        self.square("Via1", x, y, 0.095)
        self.square("Metal2", x, y, 0.15, net)

    def via2(self, x, y, net):
        self.square("Metal2", x, y, 0.15, net)
        self.square("Via2", x, y, 0.095)
        self.square("Metal3", x, y, 0.15, net)

    def via3(self, x, y, net):
        self.square("Metal3", x, y, 0.2, net)
        self.square("Via3", x, y, 0.095)
        self.square("Metal4", x, y, 0.2, net)

    def stack(self, x, y, net):
        self.via1(x, y, net)
        self.via2(x, y, net)
        self.box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15, net)

    def vertical(self, layer, x, y1, y2, net):
        self.box(layer, x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15, net)

    def label(self, net, layer, shape):
        self.cell.shapes(self.layers[layer + ".pin"]).insert(shape)
        self.cell.shapes(self.layers[layer + ".text"]).insert(db.Text(net, db.Trans(shape.center())))
        self.pins.setdefault(net, []).append((layer, shape))

    # channels and their trunks
    def open_channel(self, name, low):
        used = [index for (channel, net), index in TRACKS.items() if channel == name]
        tracks = max(used) + 1 if used else 1
        self.channels[name] = (low, low + 2 * TRACK_MARGIN + (tracks - 1) * TRACK_PITCH)
        return self.channels[name][1]

    def track_y(self, channel, net):
        if channel in self.rails:
            return self.rails[channel]
        return self.channels[channel][0] + TRACK_MARGIN + TRACKS[(channel, net)] * TRACK_PITCH

    def reach(self, channel, net, x):
        if channel not in self.rails:
            self.points.setdefault((channel, net), []).append(x)

    def drop(self, terminal, y, half):
        self.box("Metal1", terminal.x - half, terminal.y, terminal.x + half, y, terminal.net)

    def riser(self, net, x, y, channel):
        end = self.track_y(channel, net)
        self.vertical("Metal3", x, y, end, net)
        self.via2(x, end, net)
        self.reach(channel, net, x)


def place_mos(part, kind, entry, x, bottom, facing_gate):
    name, w, l, ng, drain, gate, source = entry
    width = w / ng
    top = bottom + width
    params = {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng}
    if facing_gate < 0:
        part.pcell(kind, params, x, bottom)
    else:
        part.pcell(kind, params, x, top, mirror=True)
    pitch = l + 0.38
    strips = [x + 0.15 + index * pitch for index in range(ng + 1)]
    nets = [source if index % 2 == 0 else drain for index in range(ng + 1)]
    for strip, net in zip(strips, nets):
        part.note(net, strip - 0.08, bottom, strip + 0.08, top)

    # gate bar, contacts and pad
    side = facing_gate
    edge = bottom if side < 0 else top
    part.box("GatPoly", x + 0.34, edge + side * 0.18, x + 0.34 + (ng - 1) * pitch + l, edge + side * 0.48)
    centres = [x + 0.34 + index * pitch + l / 2 for index in range(ng)]
    for centre in centres:
        part.square("Cont", centre, edge + side * 0.33, 0.08)
    pad = (min(centres) - 0.13, edge + side * 0.20, max(centres) + 0.13, edge + side * 0.46)
    part.box("Metal1", *pad, gate)

    # diode connection and dummies
    if gate in nets:
        strip = strips[nets.index(gate)]
        part.box("Metal1", min(pad[0], strip - 0.08), pad[1], max(pad[2], strip + 0.08), pad[3], gate)
        part.box("Metal1", strip - 0.08, edge - side * 0.1, strip + 0.08, pad[3], gate)

    terminals = [Terminal(gate, (pad[0] + pad[2]) / 2, pad[3], side, "gate")]
    for strip, net in zip(strips, nets):
        terminals.append(Terminal(net, strip, top if side < 0 else bottom, -side, "strip"))
    return {"name": name, "x": x, "right": x + 0.68 + (ng - 1) * pitch + l, "top": top,
            "terminals": terminals, "gate_edge": pad[3]}


def place_row(part, kind, groups, bottom, facing_gate, below, above):
    devices = []
    x = X_START
    for group in groups:
        for entry in group:
            device = place_mos(part, kind, entry, x, bottom, facing_gate)
            part.facing.append((device, below, above))
            devices.append(device)
            x = device["right"] + DEVICE_GAP
        x += GROUP_GAP - DEVICE_GAP
    return devices


def place_tap(part, kind, x, y, width, height, net):
    part.pcell(kind, {"w": "%gu" % width, "l": "%gu" % height}, x, y)
    part.note(net, x + 0.08, y + 0.03, x + width - 0.08, y + height - 0.03)


def draw_nmos(part):
    bottom = part.open_channel("A", RAIL)
    nmos = place_row(part, "nmosHV", NMOS_ROW, bottom, +1, "A", "B")
    top = max(device["top"] for device in nmos)
    part.box("ThickGateOx", nmos[0]["x"] - 0.27, bottom - 0.52, nmos[-1]["right"] + 0.27, top + 0.52)
    return part.open_channel("B", max(device["gate_edge"] for device in nmos))


def draw_sense(part, low):
    bottom = low + 0.46
    sense = place_mos(part, "pmosHV", SENSE_P, SENSE_X, bottom, -1)
    part.facing.append((sense, "B", None))

    # the tap runs along the whole 40 um gate for LU.a
    tap_y = bottom + 1.4
    place_tap(part, "ntap1", SENSE_X + 0.8, tap_y, 39.0, 1.0, "VDD")
    part.box("Metal1", SENSE_X + 0.07, tap_y + 0.1, SENSE_X + 1.4, tap_y + 0.9, "VDD")
    part.box("Metal1", SENSE_X + 0.07, bottom, SENSE_X + 0.23, tap_y + 0.9, "VDD")
    part.box("NWell", SENSE_X - 0.62, bottom - 0.62, sense["right"] + 0.62, tap_y + 1.24)
    return tap_y + 1.24


def draw_references(part, low):
    y = low + 1.0
    for name, length, x, nets in REFERENCES:
        part.pcell("rppd", {"w": "0.5u", "l": "%gu" % length}, x + length, y, rotation=1)
        for end, net in ((x - 0.28, nets[0]), (x + length + 0.28, nets[1])):
            part.note(net, end - 0.15, y + 0.02, end + 0.15, y + 0.48)
            part.loose.append(Terminal(net, end, y + 0.25, 0, "end"))
        y += 1.6
    return y - 0.9


def draw_divider(part, low):
    row = low + 1.41
    pads = []
    for index, (name, lower, upper) in enumerate(DIVIDER):
        x = DIVIDER_X + index * DIVIDER_PITCH
        part.pcell("rhigh", {"w": "0.5u", "l": "1u"}, x, row)
        pads.append((x + 0.25, lower, upper))
        part.box("Metal1", x + 0.02, row - 0.41, x + 0.48, row - 0.15, lower)
        part.box("Metal1", x + 0.02, row + 1.15, x + 0.48, row + 1.41, upper)

    # series links, and the dummies tied on their outer side
    for index, (x, lower, upper) in enumerate(pads):
        if index + 1 < len(pads):
            right, right_lower, right_upper = pads[index + 1]
            if right_lower == lower:
                part.box("Metal1", x, row - 0.41, right, row - 0.15, lower)
            if right_upper == upper:
                part.box("Metal1", x, row + 1.15, right, row + 1.41, upper)
        if lower == upper:
            side = -1 if index == 0 else 1
            part.box("Metal1", x + side * 0.55, row - 0.41, x + side * 0.23, row + 1.41, lower)
            part.box("Metal1", x + side * 0.55, row - 0.41, x, row - 0.15, lower)
            part.box("Metal1", x + side * 0.55, row + 1.15, x, row + 1.41, upper)

    for (x, lower, upper), (name, _, _) in zip(pads, DIVIDER):
        if name in DIVIDER_EXITS:
            part.loose.append(Terminal(upper, x, row + 1.41, +1, "pad"))
        if lower == "INN":
            part.loose.append(Terminal(lower, x, row - 0.41, -1, "pad"))
    return part.open_channel("C", row + 1.41)


def draw_wells(part, low):
    bottom = low + 0.46
    wells = []
    x = X_START + 2.24
    for entry in WELL_ROW:
        device = place_mos(part, "pmosHV", entry, x, bottom, -1)
        part.facing.append((device, "C", "D"))
        width, source = entry[1], entry[6]
        place_tap(part, "ntap1", x - 2.0, bottom, 1.0, min(max(width, 1.0), 2.0), source)
        part.box("Metal1", x - 1.5, bottom + 0.1, x + 0.15, bottom + min(width, 1.0) - 0.1, source)
        part.box("NWell", x - 2.24, bottom - 0.62, device["right"] + 0.62, device["top"] + 0.62)
        wells.append(device)
        x = device["right"] + 0.62 + WELL_GAP + 2.24
    return part.open_channel("D", max(device["top"] for device in wells) + 0.1)


def draw_pmos(part, low):
    bottom = low + 0.46
    pmos = place_row(part, "pmosHV", PMOS_ROW, bottom, -1, "D", "E")
    top = max(device["top"] for device in pmos)
    left, right = pmos[0]["x"], pmos[-1]["right"]
    part.box("ThickGateOx", left - 0.62, bottom - 0.62, right + 0.62, top + 0.62)
    part.box("pSD", left - 0.18, bottom - 0.4, right + 0.18, top + 0.4)
    vdd_low = part.open_channel("E", top)
    place_tap(part, "ntap1", left, vdd_low + 0.7, right - left, 1.0, "VDD")
    part.box("NWell", left - 0.62, bottom - 0.62, right + 0.62, vdd_low + 1.94)
    return vdd_low


def draw_rails(part, vdd_low):
    place_tap(part, "ptap1", 0.5, 0.7, WIDTH - 1.0, 1.0, "VSS")
    part.rails = {"VSS": RAIL / 2, "VDD": vdd_low + RAIL / 2}

    # the vss Metal2 rail opens where the south stubs leave
    for net, low, high in (("VSS", 0, RAIL), ("VDD", vdd_low, vdd_low + RAIL)):
        part.label(net, "Metal1", part.box("Metal1", 0, low, WIDTH, high, net))
        pieces = [0]
        for x in sorted(x for x, channel in SOUTH.values()) if net == "VSS" else []:
            if x - 0.55 <= pieces[-1] + 0.5:
                pieces[-1] = x + 0.55
            else:
                pieces += [x - 0.55, x + 0.55]
        pieces.append(WIDTH)
        for start, end in zip(pieces[::2], pieces[1::2]):
            shape = part.box("Metal2", start, low, end, high, net)
            if end - start > 2.0:
                part.label(net, "Metal2", shape)
            x = start + 0.5
            while x < end - 0.4:
                for y in (low + 0.6, low + RAIL / 2, high - 0.6):
                    part.square("Via1", x, y, 0.095)
                x += 1.0


def route_terminals(part, vdd_low):
    loose = []
    for device, below, above in part.facing:
        done = set()
        for terminal in device["terminals"]:
            channel = below if terminal.facing < 0 else above
            if terminal.net == "VSS" and channel == "A":
                part.drop(terminal, 0.5, 0.08)
                done.add(terminal.net)
            elif terminal.net == "VDD" and channel == "E":
                part.drop(terminal, vdd_low + 0.5, 0.08)
                done.add(terminal.net)
            elif (channel, terminal.net) in TRACKS:
                y = part.track_y(channel, terminal.net)
                part.drop(terminal, y, 0.13 if terminal.kind == "gate" else 0.08)
                part.via1(terminal.x, y, terminal.net)
                part.reach(channel, terminal.net, terminal.x)
                done.add(terminal.net)
            else:
                loose.append((terminal, done))

    # a terminal that faces no trunk of its net rises on Metal3 to the nearest one
    for terminal in [terminal for terminal, done in loose if terminal.net not in done] + part.loose:
        net = terminal.net
        if terminal.kind == "pad" and ("C", net) in TRACKS:
            y = part.track_y("C", net)
            part.drop(terminal, y, 0.13)
            part.via1(terminal.x, y, net)
            part.reach("C", net, terminal.x)
            continue
        y = terminal.y + terminal.facing * 0.35
        if terminal.facing:
            part.drop(terminal, y, 0.08 if terminal.kind == "strip" else 0.13)
        part.stack(terminal.x, y, net)
        if net in SOUTH and SOUTH[net][1] is None:
            part.vertical("Metal3", terminal.x, y, 0.6, net)
            continue
        options = [channel for channel, other in TRACKS if other == net]
        if net in part.rails:
            options.append(net)
        if not options:
            raise RuntimeError("no trunk for %s at x = %.2f" % (net, terminal.x))
        part.riser(net, terminal.x, y, min(options, key=lambda name: abs(part.track_y(name, net) - y)))

    for net, first, second, x in CONNECTORS:
        part.via2(x, part.track_y(first, net), net)
        part.reach(first, net, x)
        part.riser(net, x, part.track_y(first, net), second)


def draw_miller(part):
    cap_y = part.channels["D"][1] + CAP_Y
    for index, (name, net) in enumerate(MILLER):
        x = CAP_X + index * CAP_PITCH
        part.pcell("cmim", {"w": f"{MILLER_SIDE}u", "l": f"{MILLER_SIDE}u"}, x, cap_y)
        part.box("Metal5", x - 1.6, cap_y + 2.0, x - 0.6, cap_y + 3.0)
        part.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                   x - 1.1, cap_y + 2.5)
        part.anchors.setdefault(net, []).append(cap_y + 2.5)

    # top plates joined, OUT taken down between the capacitors
    part.box("TopMetal1", CAP_X + 0.11, cap_y + MILLER_SIDE - 2.3, CAP_X + CAP_PITCH + MILLER_SIDE - 0.11, cap_y + MILLER_SIDE - 0.11)
    out_x = CAP_X + (MILLER_SIDE + CAP_PITCH) / 2
    part.box("TopMetal1", out_x - 0.82, cap_y + MILLER_SIDE - 2.3, out_x + 0.82, cap_y + MILLER_SIDE + 3.2)
    part.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                             "vt1_columns": 1, "vt1_rows": 1}, out_x, cap_y + MILLER_SIDE + 2.4)
    part.riser("OUT", out_x, cap_y + MILLER_SIDE + 2.4, "E")


def draw_ports(part):
    # west ports: every trunk of the net meets its Metal3 column
    for net, pin in PIN_HEIGHTS.items():
        x = PIN_COLUMNS[net]
        ends = [pin]
        for channel, other in list(TRACKS):
            if other == net:
                ends.append(part.track_y(channel, net))
                if abs(ends[-1] - pin) > 0.45:
                    part.via2(x, ends[-1], net)
                part.reach(channel, net, x)
        part.vertical("Metal3", x, min(ends), max(ends), net)
        part.via2(x, pin, net)
        part.label(net, "Metal2", part.box("Metal2", 0, pin - 0.25, x + 0.15, pin + 0.25, net))

    # feeds and spines
    for net, y in FEEDS.items():
        x = SPINES[net]
        half = FEED_WIDTH / 2
        part.label(net, "Metal4", part.box("Metal4", 0, y - half, 0.5, y + half, net))
        x_from = 0
        if net in JOGS:
            x_from, y_jog = JOGS[net]
            part.box("Metal4", 0, y - half, x_from, y + half, net)
            part.via3(x_from, y, net)
            part.vertical("Metal3", x_from, y, y_jog, net)
            part.via3(x_from, y_jog, net)
            y = y_jog
        part.box("Metal4", x_from, y - half, x, y + half, net)
        part.via3(x, y, net)

        ends = [y] + part.anchors.get(net, [])
        for channel, other in list(TRACKS):
            if other == net:
                ends.append(part.track_y(channel, net))
                part.via2(x, ends[-1], net)
                part.reach(channel, net, x)
        part.vertical("Metal3", x, min(ends), max(ends), net)

    for net, (x, channel) in SOUTH.items():
        if channel is not None:
            part.riser(net, x, 0.6, channel)
        part.via2(x, 0.6, net)
        part.label(net, "Metal2", part.box("Metal2", x - 0.25, 0, x + 0.25, 0.9, net))


def build(layout):
    load_kit()
    part = Part(layout, "ulumap_follower_output")
    top = draw_nmos(part)
    top = draw_sense(part, top)
    top = draw_references(part, top)
    top = draw_divider(part, top)
    top = draw_wells(part, top)
    vdd_low = draw_pmos(part, top)
    draw_rails(part, vdd_low)
    route_terminals(part, vdd_low)
    draw_miller(part)
    draw_ports(part)

    for (channel, net), xs in sorted(part.points.items()):
        y = part.track_y(channel, net)
        part.box("Metal2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15, net)
    part.box("prBoundary", 0, 0, WIDTH, vdd_low + RAIL)
    return part


def draw(layout):
    part = build(layout)
    return part.cell, part.pins


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, pins = draw(layout)
    output = sys.argv[1] if len(sys.argv) > 1 else "build/try_output/ulumap_follower_output.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    cell.write(output)


if __name__ == "__main__":
    main()
