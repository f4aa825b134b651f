import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import follower_input  # noqa: E402
import follower_output  # noqa: E402

CELL_NAME = "ulumap_follower"

LAYERS = {"Metal1": 8, "Metal2": 10}
BRIDGE_LAYERS = {"Metal4": 50}
DRAWING, PIN, TEXT = 0, 2, 25

# the wells on both sides of the gap are more than 18 um apart, so the gap is set by the joins alone
GAP = 2.0
OUTPUT_X = follower_input.WIDTH + GAP
STUB_HEIGHT = 0.5
OVERLAP = 1.0
SOUTH_PORTS = ("INN", "OUT", "RUNB", "IBN", "IBP")


def um(value):
    return int(round(value * 1000))


class Top:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(CELL_NAME)
        self.pins = {}

    def layer(self, name, purpose=DRAWING):
        return self.layout.layer(LAYERS.get(name) or BRIDGE_LAYERS[name], purpose)

    def add(self, layer, box):
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def rect(self, layer, x1, y1, x2, y2):
        return self.add(layer, db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def label(self, net, layer, box):
        self.cell.shapes(self.layer(layer, PIN)).insert(box)
        self.cell.shapes(self.layer(layer, TEXT)).insert(db.Text(net, db.Trans(box.center())))
        self.record(net, layer, box)

    def record(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer, box))


def find(pins, net, layer, test=lambda box: True):
    boxes = [box for pin_layer, box in pins[net] if pin_layer == layer and test(box)]
    if len(boxes) != 1:
        raise RuntimeError(f"expected one {layer} pin of {net}, found {len(boxes)}")
    return boxes[0]


def draw(layout):
    top = Top(layout)
    input_cell, input_pins = follower_input.draw(layout)
    output_cell, output_pins = follower_output.draw(layout)
    top.place(input_cell, 0, 0)
    top.place(output_cell, OUTPUT_X, 0)
    shift = db.Trans(um(OUTPUT_X), 0)
    west = follower_input.WIDTH

    # shared nets across the gap
    for net, y in follower_input.STUBS.items():
        stub = find(output_pins, net, "Metal2", lambda box: box.left == 0)
        if stub.center().y != um(y):
            raise RuntimeError(f"{net} leaves the output part at {stub.center().y / 1000} um, not {y} um")
        top.rect("Metal2", west - OVERLAP, y - STUB_HEIGHT / 2, OUTPUT_X + OVERLAP, y + STUB_HEIGHT / 2)

    # high-impedance nets across the gap on Metal4
    if set(follower_input.EXITS) != set(follower_output.FEEDS):
        raise RuntimeError("the parts disagree on the Metal4 nets")
    for net, y in follower_input.EXITS.items():
        feed = find(output_pins, net, "Metal4", lambda box: box.left == 0)
        if feed.center().y != um(y):
            raise RuntimeError(f"{net} enters the output part at {feed.center().y / 1000} um, not {y} um")
        half = follower_output.FEED_WIDTH / 2
        top.rect("Metal4", west - OVERLAP, y - half, OUTPUT_X + OVERLAP, y + half)

    # rails
    for layer in LAYERS:
        low = find(input_pins, "VSS", layer)
        vss = top.rect(layer, west - OVERLAP, low.bottom / 1000, OUTPUT_X + OVERLAP, low.top / 1000)
        top.label("VSS", layer, vss)

        low = find(input_pins, "VDD", layer)
        high = find(output_pins, "VDD", layer, lambda box: box.width() > um(follower_output.WIDTH) - 1)
        low_bottom, low_top = low.bottom / 1000, low.top / 1000
        high_bottom, high_top = high.bottom / 1000, high.top / 1000
        top.rect(layer, west - OVERLAP, low_bottom, OUTPUT_X, low_top)
        top.rect(layer, west, high_bottom, OUTPUT_X + OVERLAP, high_top)
        top.label("VDD", layer, top.rect(layer, west, low_bottom, OUTPUT_X, high_top))

    # the parts' rails, for the level above
    for net in ("VSS", "VDD"):
        for layer, box in input_pins[net]:
            top.record(net, layer, box)
        for layer, box in output_pins[net]:
            top.record(net, layer, box.transformed(shift))

    # ports
    top.label("INP", "Metal2", top.add("Metal2", find(input_pins, "INP", "Metal2")))
    for net in SOUTH_PORTS:
        stub = find(output_pins, net, "Metal2", lambda box: box.bottom == 0 and box.height() < um(1))
        top.label(net, "Metal2", top.add("Metal2", stub.transformed(shift)))
    return top.cell, top.pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, pins = draw(layout)
    output = sys.argv[1] if len(sys.argv) > 1 else "build/try_follower/ulumap_follower.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    cell.write(output)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um")
