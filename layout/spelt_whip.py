# spelt_whip macro: the five drawn blocks placed as instances and wired by straight routes
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import LABELS, LAYERS, PINS, Cell, snap  # noqa: E402

# placement, in um
EDGE = 7.0  # left channel, from the macro's left edge to sw_dcfb
BOTTOM = 1.0
GAP = 3.0  # between sw_dcfb and sw_opamp, for vref
BIAS_OVERHANG = 3.0
LATCH_GAP = 4.0
FOLD_GAP = 2.2
PITCH = 1.2
STRIPE = 4.0
PORT = 2.0  # length of a port pin from the edge
KEEP = 1.0  # edge strip left out of the LEF obstructions
DAC_LEFT = {"vss": 0.8, "ncas": 2.4, "nbias": 3.6, "vdd": 5.4}  # drops left of the DAC

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3", "met5": "via4"}
ENCLOSURE = {"mcon": 0.06, "via1": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5, "met5": 1.6}

# port: (direction, use)
PORTS = {
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "inn": ("INPUT", "ANALOG"),
    "out": ("OUTPUT", "ANALOG"), "vref": ("INPUT", "ANALOG"), "clk": ("INPUT", "CLOCK"),
    "trim": ("INPUT", "SIGNAL"), "zero": ("INPUT", "SIGNAL"), "dec": ("OUTPUT", "SIGNAL"),
    "pd": ("INPUT", "SIGNAL"), **{f"code{bit}": ("INPUT", "SIGNAL") for bit in range(6)},
}

# The blocks are read from the folder of the output, or from blocks=FOLDER.
folder = globals().get("blocks") or os.path.dirname(os.path.abspath(output))
top = Cell("spelt_whip")
layout = top.layout
ports = {}


class Block:
    """One drawn block from its GDS, turned, then moved; its pins come from its labels."""

    def __init__(self, name, turn=db.DTrans.R0):
        layout.read(os.path.join(folder, f"{name}.gds"))
        self.cell = layout.cell(name)
        self.turn = db.DCplxTrans(db.DTrans(turn))
        self.dx = self.dy = 0.0
        self.local = self.read_pins()

    def read_pins(self):
        found = {}
        for metal in ["li", "met1", "met2", "met3", "met4"]:
            label = layout.find_layer(*LABELS[metal])
            if label is None:
                continue
            drawn = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
            pins = db.Region(self.cell.begin_shapes_rec(layout.layer(*PINS[metal])))
            for shape in self.cell.shapes(label).each():
                if not shape.is_text():
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                near = db.Region(db.Box(point.x - 500, point.y - 500, point.x + 500, point.y + 500))
                box = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()
                if box.empty():
                    # A label with no pin shape marks its metal; we take the piece within 0.5 um of it.
                    box = (drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))) & near).bbox()
                found.setdefault(shape.text.string, (metal, box.to_dtype(layout.dbu).transformed(self.turn)))
        return found

    def box(self):
        return self.cell.dbbox().transformed(self.turn).moved(db.DVector(self.dx, self.dy))

    def place(self, left=None, bottom=None, right=None, top=None):
        box = self.box()
        if left is not None or right is not None:
            self.dx += snap(left - box.left if left is not None else right - box.right)
        if bottom is not None or top is not None:
            self.dy += snap(bottom - box.bottom if bottom is not None else top - box.top)

    def pin(self, name):
        metal, box = self.local[name]
        return metal, box.moved(db.DVector(self.dx, self.dy))

    def at(self, name):
        box = self.pin(name)[1]
        return snap(box.center().x), snap(box.center().y)

    def insert(self):
        move = db.DCplxTrans(db.DVector(self.dx, self.dy)) * self.turn
        top.cell.insert(db.DCellInstArray(self.cell.cell_index(), move))


def wire(metal, width, *points):
    """Segments with square ends, cut flush where they reach the macro's edge."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box = db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half) & frame
        top.rect(metal, box.left, box.bottom, box.right, box.top)


def cuts(cut, x1, y1, x2, y2):
    if cut != "via4":
        return top.cuts(cut, x1, y1, x2, y2, ENCLOSURE[cut])
    count = [max(1, int((high - low - 2 * 0.31 - 0.8) // 1.6) + 1) for low, high in ((x1, x2), (y1, y2))]
    for column in range(count[0]):
        for row in range(count[1]):
            x = (x1 + x2) / 2 + (column - (count[0] - 1) / 2) * 1.6
            y = (y1 + y2) / 2 + (row - (count[1] - 1) / 2) * 1.6
            top.square("via4", x, y, 0.8)


def stack(x, y, low, high, width=0.0, height=0.0):
    """Pads and cuts from metal low up to metal high, over a width by height box at (x, y)."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        size = 1.2 if level == "met4" and high == "met5" else PAD[level]
        w, h = max(size, width), max(size, height)
        top.rect(level, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for level in levels[1:]:
        cut = CUT_BELOW[level]
        w, h = max(PAD[level], width), max(PAD[level], height)
        cuts(cut, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def port(name, metal, x1, y1, x2, y2):
    top.pin(metal, name, x1, y1, x2, y2)
    ports.setdefault(name, []).append((metal, db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))))


# blocks
dcfb, opamp, bias = Block("sw_dcfb"), Block("sw_opamp"), Block("sw_bias")
dac, latch = Block("sw_trimdac"), Block("sw_latch", db.DTrans.M0)

# sw_opamp sits on sw_dcfb with its inn over Cf's top plate, so inn is one straight met4 line.
dcfb.place(left=EDGE, bottom=BOTTOM)
opamp.place(bottom=dcfb.box().top + GAP)
opamp.dx += snap(dcfb.at("inn")[0] - opamp.at("inn")[0])
bias.place(left=dcfb.box().left - BIAS_OVERHANG, top=opamp.box().top - 1.0)
channel = snap(opamp.box().top + 0.6)
# sw_bias has its pins in one row, nbias to pd from the left, so each line turns right below its left neighbour.
levels = {net: channel + 0.3 + number * PITCH for number, net in enumerate(["pd", "pcas", "pbias", "ncas", "nbias"])}
stripes = {"vss": channel + STRIPE / 2, "vdd": channel + 1.5 * STRIPE + 1.6}
dac.place(right=opamp.at("foldp")[0] - FOLD_GAP, bottom=stripes["vdd"] + STRIPE / 2 + 0.6)
out_y = dcfb.at("out")[1]
latch.place(left=dcfb.box().right + LATCH_GAP, top=out_y - 0.9)
assert bias.box().bottom > dcfb.box().top + GAP, "sw_bias reaches down to the vref line"
assert opamp.pin("pd")[1].bottom < opamp.box().bottom + 1.0 and opamp.at("pd")[0] > dcfb.at("inn")[0] + 10, \
    "sw_opamp's pd is meant at its bottom edge, right of inn"
assert latch.box().bottom > dcfb.at("trim")[1] + 1.0, "the latch reaches down to the trim line"
for block in (dcfb, opamp, bias, dac, latch):
    block.insert()

right = snap(opamp.box().right + 2.0)
# out runs down next to vss, and the static lines keep to the far side.
column = {"out": right, "vss": right + 2.5, "vdd": right + 5.5, "trim": right + 8.0, "pd": right + 10.0}
width = snap(column["pd"] + 2.0)
height = snap(dac.box().top + 2.4)
frame = db.DBox(0, 0, width, height)

# inn: from the bottom edge up through sw_dcfb's inn metal to the pair
x, _ = dcfb.at("inn")
wire("met4", 0.6, (x, 0), (x, opamp.at("inn")[1]))
stack(x, opamp.at("inn")[1], "met3", "met4")
port("inn", "met4", x - 0.3, 0, x + 0.3, PORT)

# vref: one met5 line in the gap under sw_opamp, crossing inn once
vref_y = snap(dcfb.box().top + GAP / 2)
x, y = dcfb.at("vref")
wire("met4", 2.0, (x, y), (x, vref_y))
stack(x, vref_y, "met4", "met5")
x_inn = latch.at("inn")[0]
wire("met5", 1.6, (0, vref_y), (x_inn, vref_y))
port("vref", "met5", 0, vref_y - 0.8, PORT, vref_y + 0.8)
for block, name in ((opamp, "inp"), (latch, "inn")):
    x, y = block.at(name)
    stack(x, vref_y, "met4", "met5")
    wire("met4", 0.6, (x, vref_y), (x, y))
    stack(x, y, "met3", "met4")

# out: met5 over sw_opamp to the right channel, then down to Cf's plate and the latch
x, y = opamp.at("out")
stack(x, y, "met3", "met5")
wire("met5", 1.6, (x, y), (column["out"], y))
stack(column["out"], y, "met4", "met5")
wire("met4", 1.0, (column["out"], y), (column["out"], out_y))
stack(column["out"], out_y, "met3", "met4")
wire("met3", 1.0, (dcfb.pin("out")[1].left, out_y), (width, out_y))
port("out", "met3", width - PORT, out_y - 0.5, width, out_y + 0.5)
x, y = latch.at("inp")
wire("met3", 0.4, (x, latch.pin("inp")[1].bottom), (x, out_y))

# folding nodes: side by side from the DAC's right end down to the pair's trunks
for name in ("foldn", "foldp"):
    x, y = opamp.at(name)
    start = dac.pin(name)[1]
    level = snap(start.center().y)
    wire("met3", 0.4, (start.left, level), (x, level))
    stack(x, level, "met3", "met4")
    wire("met4", 0.5, (x, level), (x, y))
    stack(x, y, "met3", "met4")

# bias lines: up from sw_bias into the channel, then right to sw_opamp
for net, level in levels.items():
    if net == "pd":
        continue
    x, y = bias.at(net)
    wire("met3", 0.6, (x, y), (x, level))
    if net == "nbias":
        # nbias feeds the DAC alone, since the op-amp's tail has its own reference.
        wire("met3", 0.6, (x, level), (snap(dac.box().left - DAC_LEFT[net]), level))
        continue
    end = opamp.at(net)[0]
    wire("met3", 0.6, (x, level), (end, level))
    stack(end, level, "met3", "met4")
    x, y = opamp.at(net)
    wire("met4", 0.6, (end, level), (x, y))
    stack(x, y, "met3", "met4")

# and up to the DAC's left end
for net in ("nbias", "ncas"):
    metal, box = dac.pin(net)
    x, y = snap(dac.box().left - DAC_LEFT[net]), snap(box.center().y)
    stack(x, levels[net], "met3", "met4")
    wire("met4", 0.5, (x, levels[net]), (x, y))
    stack(x, y, metal, "met4")
    wire(metal, 0.3, (x, y), (box.right, y))

# supplies: two met5 stripes over the channel, each dropped to its blocks
for net in ("vss", "vdd"):
    y = stripes[net]
    wire("met5", STRIPE, (0, y), (column[net] + 1.0, y))
    port(net, "met5", 0, y - STRIPE / 2, PORT, y + STRIPE / 2)
    stack(column[net], y, "met4", "met5", 2.0, STRIPE)
    x, pin_y = opamp.at(net)
    stack(x, y, "met4", "met5", 2.0, STRIPE)
    wire("met4", 2.0, (x, y), (x, pin_y))
    stack(x, pin_y, "met3", "met4", 2.0, 1.0)

    x, pin_y = bias.at(net)
    drop = snap(x - 0.3) if net == "vss" else x
    stack(x, pin_y, "met3", "met4")
    wire("met4", 0.6, (x, pin_y), (x, y))
    stack(drop, y, "met4", "met5")

    metal, box = dac.pin(net)
    x, pin_y = snap(dac.box().left - DAC_LEFT[net]), snap(box.center().y)
    stack(x, y, "met4", "met5")
    wire("met4", 0.6, (x, y), (x, pin_y))
    stack(x, pin_y, metal, "met4")
    wire(metal, 0.3, (x, pin_y), (box.right, pin_y))

# sw_dcfb's vss plate from the left channel
x, y = dcfb.at("vss")
x_left = snap(dcfb.box().left - BIAS_OVERHANG - 1.5)
wire("met3", 1.0, (x, y), (x_left, y))
stack(x_left, y, "met3", "met4", 0.8, 1.0)
wire("met4", 0.8, (x_left, y), (x_left, stripes["vss"]))
stack(x_left, stripes["vss"], "met4", "met5")

# right region: the latch and sw_dcfb's pins on its right side
low = {"vss": snap(BOTTOM + 30.0), "vdd": snap(BOTTOM + 32.0), "dec": snap(BOTTOM + 35.0), "clk": snap(BOTTOM + 37.0)}
for net in ("vss", "vdd"):
    wire("met4", 2.0, (column[net], stripes[net]), (column[net], low[net]))
    stack(column[net], low[net], "met3", "met4", 2.0, 0.6)
x_vdd = snap(dcfb.box().right + 2.0)
wire("met3", 0.6, (x_vdd, low["vdd"]), (column["vdd"], low["vdd"]))
wire("met3", 0.6, (latch.at("vss")[0], low["vss"]), (column["vss"], low["vss"]))
metal, box = dcfb.pin("vdd")
y = snap(box.center().y)
wire(metal, 0.4, (box.left, y), (x_vdd, y))
stack(x_vdd, y, metal, "met4")
wire("met4", 0.6, (x_vdd, y), (x_vdd, low["vdd"]))
stack(x_vdd, low["vdd"], "met3", "met4")
for net in ("vss", "vdd"):
    x, y = latch.at(net)
    stack(x, y, "met3", "met4")
    wire("met4", 0.6, (x, y), (x, low[net]))
    stack(x, low[net], "met3", "met4")

for net, name in (("dec", "q"), ("clk", "clk")):
    x, y = latch.at(name)
    stack(x, y, "met3", "met4")
    wire("met4", 0.5, (x, y), (x, low[net]))
    stack(x, low[net], "met3", "met4")
    wire("met3", 0.5, (x, low[net]), (width, low[net]))
    port(net, "met3", width - PORT, low[net] - 0.25, width, low[net] + 0.25)

x_stub = snap(dcfb.box().right + 1.0)
for net in ("zero", "trim"):
    metal, box = dcfb.pin(net)
    y = snap(box.center().y)
    wire(metal, 0.3, (box.left, y), (x_stub, y))
    stack(x_stub, y, metal, "met3")
    wire("met3", 0.4, (x_stub, y), (width if net == "zero" else column["trim"], y))
zero_y = dcfb.at("zero")[1]
port("zero", "met3", width - PORT, zero_y - 0.2, width, zero_y + 0.2)

# trim: from the DAC's top over to the right channel, down to sw_dcfb and the latch
trim_y = dcfb.at("trim")[1]
x, y = latch.at("en")
wire("met3", 0.4, (x, latch.pin("en")[1].top), (x, trim_y))
x, y = dac.at("trim")
level = snap(dac.box().top + 1.2)
wire("met2", 0.26, (x, y), (x, level))
stack(x, level, "met2", "met3")
wire("met3", 0.4, (x, height), (x, level), (column["trim"], level))
port("trim", "met3", x - 0.2, height - PORT, x + 0.2, height)
stack(column["trim"], level, "met3", "met4")
wire("met4", 0.5, (column["trim"], level), (column["trim"], trim_y))
stack(column["trim"], trim_y, "met3", "met4")

# pd: along the channel to the right, down, and back in the gap to sw_opamp and sw_dcfb
x, y = bias.at("pd")
level, gap_y = levels["pd"], vref_y
x_down = snap(dcfb.box().right + 3.2)
wire("met3", 0.6, (x, y), (x, level), (column["pd"], level))
stack(column["pd"], level, "met3", "met4")
wire("met4", 0.5, (column["pd"], level), (column["pd"], gap_y))
stack(column["pd"], gap_y, "met3", "met4")
x, y = opamp.at("pd")
wire("met3", 0.4, (x, opamp.pin("pd")[1].top), (x, gap_y))
# The gap line starts at whichever is further left, sw_opamp's pd or sw_dcfb's climb at x_down.
wire("met3", 0.4, (min(x, x_down), gap_y), (width, gap_y))
port("pd", "met3", width - PORT, gap_y - 0.2, width, gap_y + 0.2)
metal, box = dcfb.pin("pd")
y = snap(box.center().y)
# sw_dcfb's pd lies between zero and trim, too close to zero's met3 for a via, so it climbs on met2 first.
turn = snap((zero_y + trim_y) / 2)
wire(metal, 0.3, (box.left, y), (x_down, y), (x_down, turn))
stack(x_down, turn, metal, "met4")
stack(x_down, gap_y, "met3", "met4")
wire("met4", 0.5, (x_down, turn), (x_down, gap_y))

# code bus: straight up to the top edge
for bit in range(6):
    x, y = dac.at(f"code{bit}")
    wire("met2", 0.3, (x, y), (x, height))
    port(f"code{bit}", "met2", x - 0.15, height - PORT, x + 0.15, height)

top.write(output)

# LEF abstract: the ports' pins, and every metal inside under one obstruction per layer
inside = (KEEP, KEEP, width - KEEP, height - KEEP)
lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO spelt_whip", "  CLASS BLOCK ;",
         "  FOREIGN spelt_whip ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
for name, shapes in ports.items():
    direction, use = PORTS[name]
    lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
    for metal, box in shapes:
        lines += [f"      LAYER {LEF_LAYER[metal]} ;",
                  f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
    lines += ["    END", f"  END {name}"]
lines.append("  OBS")
for metal in METALS:
    lines += [f"    LAYER {LEF_LAYER[metal]} ;", "      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*inside)]
lines += ["  END", "END spelt_whip", "END LIBRARY", ""]
os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
with open(lef, "w") as file:
    file.write("\n".join(lines))
