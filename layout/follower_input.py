import os
import sys

pdk_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [pdk_python, os.path.join(pdk_python, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

CELL_NAME = "ulumap_follower_input"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

WIDTH = 71.0
HEIGHT = 52.8
RAIL = 2.4

# east edge stubs on Metal2, centre heights
STUBS = {"IBN": 5, "IBP": 7, "casc_n": 15}
STUB_HEIGHT = 0.5
TRACK_X0 = 61.4
TRACK_PITCH = 1.2

# high-impedance nets leave on Metal4 at their own lane heights, at least 1.8 um apart
EXITS = {
    "gate_n": 15.9, "float_bottom": 18.2, "fold_top_right": 23.0, "fold_bottom_right": 25.1,
    "casc_p": 28.5, "sense": 31.2, "float_top": 33.0, "gate_p": 35.3, "bias_top": 37.2,
}
EXIT_WIDTH = 0.3
INP_Y = 23.5


def um(value):
    return int(round(value * 1000))


class Part:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(CELL_NAME)
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}
        self.pin = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
        self.pins = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layer[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x1, x2, y, width=0.3, extend=0.15):
        return self.rect(layer, min(x1, x2) - extend, y - width / 2, max(x1, x2) + extend, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.3, extend=0.15):
        return self.rect(layer, x - width / 2, min(y1, y2) - extend, x + width / 2, max(y1, y2) + extend)

    def pcell(self, name, params, x, y, rotation=0):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"PCell {name} {params} was not created")
        trans = db.Trans(rotation, False, um(x), um(y))
        self.cell.insert(db.CellInstArray(device.cell_index(), trans))
        return device

    def via1(self, x, y, pad2=0.29):
        self.square("Metal1", x, y, 0.29)
        self.square("Via1", x, y, 0.19)
        self.square("Metal2", x, y, pad2)

    def via2(self, x, y, pad=0.4):
        self.square("Metal2", x, y, pad)
        self.square("Via2", x, y, 0.19)
        self.square("Metal3", x, y, pad)

    def via3(self, x, y, pad=0.4):
        self.square("Metal3", x, y, pad)
        self.square("Via3", x, y, 0.19)
        self.square("Metal4", x, y, pad)

    def stack(self, x, y):
        self.via1(x, y, pad2=0.4)
        self.via2(x, y)
        self.via3(x, y)

    def label(self, net, layer, box, pin=True):
        center = box.center()
        self.cell.shapes(self.text[layer]).insert(db.Text(net, db.Trans(center.x, center.y)))
        if pin:
            self.cell.shapes(self.pin[layer]).insert(box)
        self.pins.setdefault(net, []).append((layer, box))


# one sg13_hv transistor, active lower-left corner at (x, y)
class Mos:
    def __init__(self, part, kind, w, l, ng, x, y):
        self.part = part
        self.x = x
        self.bottom = y
        self.top = y + w / ng
        # strip and finger positions as the kit's PCell draws them
        pitch = l + 0.38
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.polys = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + l) for i in range(ng)]
        self.right = x + ng * pitch + 0.3
        part.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def gate_centers(self):
        return [(x1 + x2) / 2 for x1, x2 in self.polys]

    # poly strap and contacts beyond one end of the fingers, returns the bar height
    def gate(self, side):
        if side == "top":
            edge, sign = self.top, 1
        else:
            edge, sign = self.bottom, -1
        y_strap = edge + sign * 0.4
        for x1, x2 in self.polys:
            self.part.rect("GatPoly", x1, edge, x2, edge + sign * 0.55)
        self.part.rect("GatPoly", self.polys[0][0], y_strap - 0.15, self.polys[-1][1], y_strap + 0.15)
        centers = self.gate_centers()
        for xc in centers:
            self.part.square("Cont", xc, y_strap, 0.16)
        self.part.rect("Metal1", centers[0] - 0.18, y_strap - 0.13, centers[-1] + 0.18, y_strap + 0.13)
        return y_strap

    def strap(self, strips, y, x_from=None):
        for xs in strips:
            self.part.via1(xs, y)
        xs_all = list(strips) + ([x_from] if x_from is not None else [])
        self.part.hline("Metal2", min(xs_all), max(xs_all), y)

    def extend(self, strips, y):
        for xs in strips:
            self.part.rect("Metal1", xs - 0.08, min(y, self.bottom), xs + 0.08, max(y, self.top))


# gate and strips of a dummy joined on one side
def dummy_tie(part, mos, side, x_to=None, y_to=None):
    y_bar = mos.gate(side)
    y_edge = mos.bottom if side == "bottom" else mos.top
    y_far = y_bar - 0.13 if side == "bottom" else y_bar + 0.13
    x1 = mos.strips[0] - 0.08
    x2 = mos.strips[-1] + 0.08
    part.rect("Metal1", x1, y_edge, x2, y_far if y_to is None else y_to)
    if x_to is not None:
        part.rect("Metal1", min(x1, x_to), y_bar - 0.13, max(x2, x_to), y_bar + 0.13)
    return y_bar


# rppd lying east-west, returns the x of its west and east heads
def resistor(part, w, l, x_west, y):
    part.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, x_west + l, y, rotation=1)
    return x_west - 0.28, x_west + l + 0.28


def draw(layout):
    part = Part(layout)

    # rails
    vss_m1 = part.rect("Metal1", 0, 0, WIDTH, RAIL)
    vss_m2 = part.rect("Metal2", 0, 0, WIDTH, RAIL)
    vdd_m1 = part.rect("Metal1", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    vdd_m2 = part.rect("Metal2", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for index in range(6):
        part.pcell("ptap1", {"w": "10u", "l": "1u"}, 0.8 + index * 11.6, 0.7)
    for index in range(int(WIDTH)):
        for y in (RAIL / 2, HEIGHT - RAIL / 2):
            part.via1(index + 0.5, y)

    # supply columns on the west edge
    part.rect("Metal1", 0.4, 0, 2.87, 17.4)
    part.rect("Metal1", 0.4, 34.06, 2.87, HEIGHT)

    # bottom degeneration resistors, dummy at each end
    rows = [3.4, 6.4, 9.4, 12.4]
    for y in rows:
        _, east = resistor(part, 2, 30, 3.0, y)
    part.rect("Metal1", east - 0.15, RAIL, east + 0.15, rows[0] + 0.1)
    part.via1(east, rows[3] + 1.0)
    part.via1(2.72, rows[3] + 1.0)
    part.hline("Metal2", 2.72, east, rows[3] + 1.0)

    # bottom sources, dummy at each end
    y_bottom = 3.6
    bottom_dummy_west = Mos(part, "nmosHV", 10, 1, 1, 35.0, y_bottom)
    bottom_left = Mos(part, "nmosHV", 40, 1, 4, 37.48, y_bottom)
    bottom_right = Mos(part, "nmosHV", 40, 1, 4, 44.10, y_bottom)
    bottom_dummy_east = Mos(part, "nmosHV", 10, 1, 1, 50.72, y_bottom)
    for dummy in (bottom_dummy_west, bottom_dummy_east):
        dummy_tie(part, dummy, "bottom", y_to=RAIL)
    part.via1(east, rows[1] + 1.0)
    bottom_left.strap(bottom_left.sources(), rows[1] + 1.0, x_from=east)
    part.via1(east, rows[2] + 1.0)
    bottom_right.strap(bottom_right.sources(), rows[2] + 1.0, x_from=east)
    y_fold_bottom = 12.6
    bottom_left.strap(bottom_left.drains(), y_fold_bottom)
    bottom_right.strap(bottom_right.drains(), y_fold_bottom)
    y_float_bottom = bottom_left.gate("top")
    bottom_right.gate("top")
    part.rect("Metal1", bottom_left.gate_centers()[0] - 0.18, y_float_bottom - 0.13,
           bottom_right.gate_centers()[-1] + 0.18, y_float_bottom + 0.13)

    # bottom cascodes over the sources
    y_casc_bottom = 15.2
    casc_bottom_left = Mos(part, "nmosHV", 10, 0.5, 2, 39.0, y_casc_bottom)
    casc_bottom_right = Mos(part, "nmosHV", 10, 0.5, 2, 45.6, y_casc_bottom)
    y_casc_bottom_strap = 15.6
    casc_bottom_left.strap(casc_bottom_left.sources(), y_casc_bottom_strap)
    casc_bottom_right.strap(casc_bottom_right.sources(), y_casc_bottom_strap)
    x_fold_bottom_left, x_fold_bottom_right = 41.0, 47.6
    part.vline("Metal2", x_fold_bottom_left, y_fold_bottom, y_casc_bottom_strap, extend=0)
    part.vline("Metal2", x_fold_bottom_right, y_fold_bottom, y_casc_bottom_strap, extend=0)
    x_float_bottom = casc_bottom_left.drains()[0]
    part.rect("Metal1", x_float_bottom - 0.08, y_float_bottom, x_float_bottom + 0.08, y_casc_bottom)
    y_casc_n = casc_bottom_left.gate("top")
    casc_bottom_right.gate("top")
    part.rect("Metal1", casc_bottom_left.gate_centers()[0] - 0.18, y_casc_n - 0.13,
           casc_bottom_right.gate_centers()[-1] + 0.18, y_casc_n + 0.13)
    part.rect("ThickGateOx", 34.7, y_bottom - 0.9, 52.7, casc_bottom_left.top + 0.9)

    # nmos pair, dummy and halves in common centroid
    y_n_pair = 17.4
    x_n_pair = [2.35 + i * 2.98 for i in range(6)]
    n_pair = [Mos(part, "nmosHV", 2.75, 1.5, 1, x, y_n_pair) for x in x_n_pair]
    n_pair_dummy_west, in_n_pos_west, in_n_neg_west, in_n_neg_east, in_n_pos_east, n_pair_dummy_east = n_pair
    tail_n = Mos(part, "nmosHV", 14, 1, 4, 20.0, y_n_pair)
    part.pcell("ptap1", {"w": "20u", "l": "1u"}, 3.5, 15.2)
    part.rect("Metal1", 0.4, 15.4, 25.9, 16.0)
    dummy_tie(part, n_pair_dummy_west, "bottom", x_to=2.87)
    y_tail_n_bus = dummy_tie(part, n_pair_dummy_east, "bottom", x_to=tail_n.strips[-1] + 0.08)
    tail_n.extend(tail_n.sources(), y_tail_n_bus - 0.13)
    part.rect("Metal1", 25.5, 15.7, 25.9, y_tail_n_bus)
    y_n_pair_source, y_n_pair_pos_drain, y_n_pair_neg_drain = 17.9, 18.78, 19.65
    n_pair_sources = [device.strips[0] for device in n_pair[1:5]]
    in_n_pos_west.strap(n_pair_sources + tail_n.drains(), y_n_pair_source)
    in_n_pos_west.strap([in_n_pos_west.strips[1], in_n_pos_east.strips[1]], y_n_pair_pos_drain)
    in_n_neg_west.strap([in_n_neg_west.strips[1], in_n_neg_east.strips[1]], y_n_pair_neg_drain)
    y_n_pair_inp = in_n_pos_west.gate("top")
    in_n_pos_east.gate("top")
    part.rect("Metal1", in_n_pos_west.gate_centers()[0] - 0.18, y_n_pair_inp - 0.13,
           in_n_pos_east.gate_centers()[0] + 0.18, y_n_pair_inp + 0.13)
    y_n_pair_sense = in_n_neg_west.gate("bottom")
    in_n_neg_east.gate("bottom")
    part.rect("Metal1", in_n_neg_west.gate_centers()[0] - 0.18, y_n_pair_sense - 0.13,
           in_n_neg_east.gate_centers()[0] + 0.18, y_n_pair_sense + 0.13)
    y_ibp = tail_n.gate("top")
    part.rect("ThickGateOx", 1.7, y_n_pair - 0.7, tail_n.right + 0.4, tail_n.top + 0.9)

    # pmos pair in its own well
    y_p = 26.8
    x_p_pair = [3.1 + i * 2.48 for i in range(6)]
    p_pair = [Mos(part, "pmosHV", 4, 1, 1, x, y_p) for x in x_p_pair]
    p_pair_dummy_west, in_p_pos_west, in_p_neg_west, in_p_neg_east, in_p_pos_east, p_pair_dummy_east = p_pair
    x_pair_tap = 1.6
    part.pcell("ntap1", {"w": "1u", "l": "4u"}, x_pair_tap, y_p)
    part.rect("NWell", x_pair_tap - 0.62, y_p - 0.62,
              p_pair_dummy_east.right + 0.62, in_p_pos_west.top + 0.62)
    # these dummies sit in the tail_p well, so they are tied to tail_p. A p+ diffusion on VDD in
    # this well would forward-bias into it.
    for dummy in (p_pair_dummy_west, p_pair_dummy_east):
        dummy_tie(part, dummy, "top")
    y_p_pair_source, y_p_pair_pos_drain, y_p_pair_neg_drain = 27.3, 28.5, 29.7

    # tail_p and the top sources in the VDD well
    tail_p = Mos(part, "pmosHV", 28, 1, 4, 20.8, y_p)
    x_vdd_tap = 27.2
    part.pcell("ntap1", {"w": "1u", "l": "7u"}, x_vdd_tap, y_p)
    p_pair_sources = [device.strips[0] for device in p_pair]
    p_pair_dummy_drains = [p_pair_dummy_west.strips[1], p_pair_dummy_east.strips[1]]
    p_pair_tail = p_pair_sources + p_pair_dummy_drains + [x_pair_tap + 0.5] + tail_p.drains()
    in_p_pos_west.strap(p_pair_tail, y_p_pair_source)
    in_p_pos_west.strap([in_p_pos_west.strips[1], in_p_pos_east.strips[1]], y_p_pair_pos_drain)
    in_p_neg_west.strap([in_p_neg_west.strips[1], in_p_neg_east.strips[1]], y_p_pair_neg_drain)
    y_p_pair_inp = in_p_pos_west.gate("bottom")
    in_p_pos_east.gate("bottom")
    part.rect("Metal1", in_p_pos_west.gate_centers()[0] - 0.18, y_p_pair_inp - 0.13,
           in_p_pos_east.gate_centers()[0] + 0.18, y_p_pair_inp + 0.13)
    y_p_pair_sense = in_p_neg_west.gate("top")
    in_p_neg_east.gate("top")
    part.rect("Metal1", in_p_neg_west.gate_centers()[0] - 0.18, y_p_pair_sense - 0.13,
           in_p_neg_east.gate_centers()[0] + 0.18, y_p_pair_sense + 0.13)
    y_ibn = tail_p.gate("bottom")
    y_vdd_bus = tail_p.top + 0.4
    tail_p.extend(tail_p.sources(), y_vdd_bus + 0.15)
    part.rect("Metal1", 0.4, y_vdd_bus - 0.15, tail_p.strips[-1] + 0.08, y_vdd_bus + 0.15)

    top_dummy_west = Mos(part, "pmosHV", 10, 1, 1, 28.7, y_p)
    top_left = Mos(part, "pmosHV", 40, 1, 4, 31.18, y_p)
    top_right = Mos(part, "pmosHV", 40, 1, 4, 37.80, y_p)
    top_dummy_east = Mos(part, "pmosHV", 10, 1, 1, 44.42, y_p)
    tail_p.extend([tail_p.strips[-1]], y_p - 0.53)
    y_vdd_patch = dummy_tie(part, top_dummy_west, "bottom", x_to=tail_p.strips[-1] - 0.08)
    # the tap's own Metal1 starts 0.14 um into its active
    part.rect("Metal1", x_vdd_tap + 0.08, y_vdd_patch - 0.13, x_vdd_tap + 0.92, y_p + 0.5)
    dummy_tie(part, top_dummy_east, "bottom")
    x_vdd_left = top_dummy_west.strips[0] + 0.69
    x_vdd_right = top_dummy_east.strips[0] + 0.69
    part.via1(x_vdd_left, y_vdd_patch)
    part.via1(x_vdd_right, y_vdd_patch)
    part.hline("Metal2", x_vdd_left, x_vdd_right, y_vdd_patch)
    part.rect("NWell", tail_p.x - 0.62, y_p - 0.62, top_dummy_east.right + 0.62, top_left.top + 0.62)

    # top cascodes, one well each
    casc_top_left = Mos(part, "pmosHV", 20, 0.5, 2, 49.24, y_p)
    casc_top_right = Mos(part, "pmosHV", 20, 0.5, 2, 56.22, y_p)
    for cascode in (casc_top_left, casc_top_right):
        x_tap = cascode.right + 0.5
        part.pcell("ntap1", {"w": "1u", "l": "10u"}, x_tap, y_p)
        part.rect("NWell", cascode.x - 0.62, y_p - 0.62, x_tap + 1.62, cascode.top + 0.62)
    y_fold_top_left, y_fold_top_right = 29.0, 30.2
    folds = ((top_left, casc_top_left, y_fold_top_left), (top_right, casc_top_right, y_fold_top_right))
    for top, cascode, y in folds:
        top.strap(top.drains() + cascode.sources() + [cascode.right + 1.0], y)
    y_deg_top = 35.5
    top_left.strap(top_left.sources(), y_deg_top)
    top_right.strap(top_right.sources(), y_deg_top)
    y_bias_top = top_left.gate("top")
    top_right.gate("top")
    part.rect("Metal1", top_left.gate_centers()[0] - 0.18, y_bias_top - 0.13,
           top_right.gate_centers()[-1] + 0.18, y_bias_top + 0.13)
    y_casc_p = casc_top_left.gate("bottom")
    casc_top_right.gate("bottom")
    part.rect("Metal1", casc_top_left.gate_centers()[0] - 0.18, y_casc_p - 0.13,
           casc_top_right.gate_centers()[-1] + 0.18, y_casc_p + 0.13)
    part.rect("ThickGateOx", x_pair_tap - 0.7, y_p - 0.9, casc_top_right.right + 2.2, top_left.top + 0.9)

    # top degeneration resistors, dummy at each end
    top_rows = [38.6, 41.6, 44.6, 47.6]
    for y in top_rows:
        _, east_top = resistor(part, 2, 60, 3.0, y)
    part.rect("Metal1", east_top - 0.15, top_rows[3] + 1.9, east_top + 0.15, HEIGHT - RAIL)
    part.via1(east_top, top_rows[0] + 1.0)
    part.via1(2.72, top_rows[0] + 1.0)
    part.hline("Metal2", 2.72, east_top, top_rows[0] + 1.0)
    x_deg_left, x_deg_right = 34.5, 41.0
    y_deg_left, y_deg_right = 38.1, 37.5
    x_down_left, x_down_right = east_top + 1.0, east_top + 1.8
    part.via1(east_top, top_rows[1] + 1.0)
    part.hline("Metal2", east_top, x_down_left, top_rows[1] + 1.0)
    part.vline("Metal2", x_down_left, top_rows[1] + 1.0, y_deg_left)
    part.hline("Metal2", x_deg_left, x_down_left, y_deg_left)
    part.vline("Metal2", x_deg_left, y_deg_left, y_deg_top)
    part.via1(east_top, top_rows[2] + 1.0)
    part.hline("Metal2", east_top, x_down_right, top_rows[2] + 1.0)
    part.vline("Metal2", x_down_right, top_rows[2] + 1.0, y_deg_right)
    part.hline("Metal2", x_deg_right, x_down_right, y_deg_right)
    part.vline("Metal2", x_deg_right, y_deg_right, y_deg_top)

    # INP from the west edge
    x_inp = in_n_pos_west.gate_centers()[0]
    part.vline("Metal1", x_inp, y_n_pair_inp, y_p_pair_inp, extend=0.13)
    part.via1(x_inp, INP_Y)
    inp_stub = part.rect("Metal2", 0, INP_Y - 0.25, x_inp + 0.15, INP_Y + 0.25)
    part.label("INP", "Metal2", inp_stub)

    # pair drains to the fold nodes
    def route(x_a, y_a, x_b, y_b, y_lane):
        part.via2(x_a, y_a)
        part.vline("Metal3", x_a, y_a, y_lane, extend=0)
        part.via3(x_a, y_lane)
        part.hline("Metal4", x_a, x_b, y_lane)
        part.via3(x_b, y_lane)
        part.vline("Metal3", x_b, y_lane, y_b, extend=0)
        part.via2(x_b, y_b)

    lanes = {}
    route(11.2, y_n_pair_neg_drain, 33.6, y_fold_top_left, 22.3)
    route(14.7, y_n_pair_pos_drain, 40.2, y_fold_top_right, 23.0)
    lanes["fold_top_right"] = [(14.7, 23.0)]
    route(10.8, y_p_pair_neg_drain, x_fold_bottom_left, 14.5, 24.4)
    route(12.9, y_p_pair_pos_drain, x_fold_bottom_right, 14.5, 25.1)
    lanes["fold_bottom_right"] = [(12.9, 25.1)]

    # sense joins the two pairs on Metal3 and leaves once
    part.via1(9.8, y_n_pair_sense, pad2=0.4)
    part.via2(9.8, y_n_pair_sense)
    part.vline("Metal3", 9.8, y_n_pair_sense, y_p_pair_sense, width=0.4, extend=0)

    # nets to the east edge
    def lane(net, x, y, y_lane=None):
        if y_lane is None:
            part.stack(x, y)
        else:
            part.via1(x, y, pad2=0.4)
            part.via2(x, y)
            part.vline("Metal3", x, y, y_lane, width=0.4, extend=0)
            part.via3(x, y_lane)
            y = y_lane
        lanes.setdefault(net, []).append((x, y))

    lane("IBN", 23.5, y_ibn, 25.8)
    lane("IBP", 23.0, y_ibp)
    lane("sense", 9.5, y_p_pair_sense)
    lane("bias_top", 32.3, y_bias_top)
    lane("casc_p", 53.9, y_casc_p, EXITS["casc_p"])
    lane("casc_n", 44.0, y_casc_n)
    lane("float_top", casc_top_left.drains()[0], EXITS["float_top"])
    lane("float_bottom", casc_bottom_left.drains()[0], EXITS["float_bottom"])
    lane("gate_p", casc_top_right.drains()[0], EXITS["gate_p"])
    lane("gate_n", casc_bottom_right.drains()[0], 19.0, EXITS["gate_n"])

    for net, y_exit in EXITS.items():
        (x, y), = lanes[net]
        if abs(y - y_exit) > 0.01:
            raise RuntimeError(f"{net} lane at {y} um does not meet its exit at {y_exit} um")
        low, high = y_exit - EXIT_WIDTH / 2, y_exit + EXIT_WIDTH / 2
        part.rect("Metal4", x, low, WIDTH, high)
        part.label(net, "Metal4", part.rect("Metal4", WIDTH - 0.5, low, WIDTH, high))

    for index, (net, y_stub) in enumerate(STUBS.items()):
        x_track = TRACK_X0 + index * TRACK_PITCH
        ys = [y for _, y in lanes[net]]
        for x, y in lanes[net]:
            part.hline("Metal4", x, x_track, y, extend=0.2)
            part.via3(x_track, y)
        part.vline("Metal3", x_track, min(ys + [y_stub]), max(ys + [y_stub]), extend=0)
        part.via2(x_track, y_stub)
        stub = part.rect("Metal2", x_track - 0.2, y_stub - STUB_HEIGHT / 2, WIDTH, y_stub + STUB_HEIGHT / 2)
        part.label(net, "Metal2", stub)

    for layer, box in (("Metal1", vss_m1), ("Metal2", vss_m2)):
        part.label("VSS", layer, box)
    for layer, box in (("Metal1", vdd_m1), ("Metal2", vdd_m2)):
        part.label("VDD", layer, box)
    return part.cell, part.pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, pins = draw(layout)
    out = sys.argv[1] if len(sys.argv) > 1 else "build/try_input/ulumap_follower_input.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um")
