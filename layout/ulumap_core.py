import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import follower  # noqa: E402
import switchcap  # noqa: E402

CELL_NAME = "ulumap_core"
DEFAULT_OUTPUT = "build/gds/ulumap_core.gds"

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}
CUTS = {"Via2": 29, "Via3": 49}
PIN, TEXT = 2, 25

# switch network edge to follower
GAP = 1.5
CUT = 0.19
G_WIDTH = 0.6
G_DROP = 1.6
STRAP_WIDTH = 4.5
SWITCH_PORTS = ("PH1", "PH1B", "PH2", "PH2B", "RUN", "HB")
FOLLOWER_PORTS = {"IBN": "IBN", "IBP": "IBP", "RUNB": "RUNB", "FB": "INN"}


def um(value):
    return int(round(value * 1000))


def microns(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


class Top:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(CELL_NAME)

    def layer(self, name, purpose=0):
        number = LAYERS.get(name) or CUTS[name]
        return self.layout.layer(number, purpose)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def label(self, net, layer, box):
        self.cell.shapes(self.layer(layer, PIN)).insert(box)
        self.cell.shapes(self.layer(layer, TEXT)).insert(db.Text(net, db.Trans(box.center())))


def draw(layout):
    top = Top(layout)
    switch_cell, switch_pins = switchcap.draw(layout)
    follower_cell, follower_pins = follower.draw(layout)
    south = switch_cell.dbbox().bottom

    # follower placed with INP level with F
    f_pin = microns(follower.find(switch_pins, "F", "Metal3"))
    g_pin = microns(follower.find(switch_pins, "G", "Metal4"))
    inp = microns(follower.find(follower_pins, "INP", "Metal2"))
    f_y = (f_pin[1] + f_pin[3]) / 2
    g_y = (g_pin[1] + g_pin[3]) / 2
    east = f_pin[2]
    follower_x = east + GAP
    follower_y = f_y - (inp[1] + inp[3]) / 2
    top.place(switch_cell, 0, 0)
    top.place(follower_cell, follower_x, follower_y)

    def moved(box):
        x1, y1, x2, y2 = microns(box)
        return x1 + follower_x, y1 + follower_y, x2 + follower_x, y2 + follower_y

    # node f under the g shield
    f_half = (f_pin[3] - f_pin[1]) / 2
    via_x = follower_x + 0.5
    f_wire = top.rect("Metal3", f_pin[0], f_y - f_half, via_x + 0.3, f_y + f_half)
    top.square("Via2", via_x, f_y, CUT)
    top.label("VF", "Metal3", f_wire)
    g_half = (g_pin[3] - g_pin[1]) / 2
    top.rect("Metal4", g_pin[0], g_y - g_half, via_x + 0.7, g_y + g_half)

    # g down the gap and under the follower to OUT
    out = moved(follower.find(follower_pins, "OUT", "Metal2"))
    out_x = (out[0] + out[2]) / 2
    g_x = east + 0.9
    g_run = follower_y - G_DROP
    top.rect("Metal4", g_x - G_WIDTH / 2, g_run - G_WIDTH / 2, g_x + G_WIDTH / 2, g_y)
    top.rect("Metal4", g_x - G_WIDTH / 2, g_run - G_WIDTH / 2, out_x + G_WIDTH / 2, g_run + G_WIDTH / 2)
    top.square("Via3", out_x, g_run, CUT)
    top.square("Metal3", out_x, g_run, 0.4)
    top.square("Via2", out_x, g_run, CUT)
    top.rect("Metal2", out[0], south, out[2], out[3])
    top.label("VG", "Metal2", top.rect("Metal2", out[0], south, out[2], south + 1.0))

    # follower ports down to the south edge
    for port, net in FOLLOWER_PORTS.items():
        stub = moved(follower.find(follower_pins, net, "Metal2", lambda box: box.bottom == 0 and box.top < um(1)))
        top.rect("Metal2", stub[0], south, stub[2], stub[3])
        top.label(port, "Metal2", top.rect("Metal2", stub[0], south, stub[2], south + 1.0))

    # supply straps across the gap
    for net in ("VSS", "VDD"):
        rail = microns(follower.find(switch_pins, net, "Metal1"))
        part = moved(follower.find(follower_pins, net, "Metal1", lambda box: box.left == 0))
        west = rail[2] - 0.5
        low, high = min(rail[1], part[1]), max(rail[3], part[3])
        top.label(net, "Metal1", top.rect("Metal1", west, low, west + STRAP_WIDTH, high))

    # switch network ports
    for net in SWITCH_PORTS:
        box = follower.find(switch_pins, net, "Metal2")
        top.cell.shapes(top.layer("Metal2")).insert(box)
        top.label(net, "Metal2", box)
    return top.cell


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_OUTPUT
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    cell.write(output)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
