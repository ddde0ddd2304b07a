# sw_opamp layout, drawn from sky130 layers with klayout.db
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130  # noqa: E402

# total W, L and finger width in um, as in spice/sw_opamp.spice
DEVICES = {
    "xm1": dict(w=200, l=0.5, finger=5),
    "xm2": dict(w=200, l=0.5, finger=5),
    "xmt": dict(w=1600, l=0.5, finger=20),
    "xmtd": dict(w=120, l=0.5, finger=20),
    "xmtp": dict(w=40, l=1, finger=20),
    "xmp1": dict(w=400, l=1, finger=20),
    "xmp2": dict(w=400, l=1, finger=20),
    "xmc1": dict(w=120, l=0.5, finger=20),
    "xmc2": dict(w=120, l=0.5, finger=20),
    "xmn3": dict(w=60, l=0.5, finger=10),
    "xmn4": dict(w=60, l=0.5, finger=10),
    "xmn1": dict(w=60, l=1, finger=10),
    "xmn2": dict(w=60, l=1, finger=10),
    "xmn5": dict(w=100, l=0.5, finger=10),
    "xmp5": dict(w=600, l=1, finger=20),
}
CAP = dict(w=59, l=59)
RESISTOR = dict(w=1, l=3)
PULLDOWN = dict(w=0.42, l=0.5)

# placement, in um
ISLAND_GAP = 0.6
DUMMY_GAP = 0.4
CAP_GAP = 3.0
TRUNK_PITCH = 1.6
TRUNK_WIDTH = {"vdd": 2.0, "vss": 2.0, "out": 1.2, "tail": 1.0, "foldp": 1.0, "foldn": 1.0}

LAYERS = dict(sky130.LAYERS, met3_label=sky130.LABELS["met3"], met3_pin=sky130.PINS["met3"])
PORTS = ["vdd", "vss", "inp", "inn", "out", "ncas", "pbias", "pcas", "foldp", "foldn", "pd"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sw_opamp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def grid(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(layer, x, y1, y2, size, space, margin):
    """Cuts of one size centred on x, spread evenly between y1 and y2."""
    room = y2 - y1 - 2 * margin
    count = max(1, int((room - size) // (size + space)) + 1)
    start = grid(y1 + (y2 - y1 - count * size - (count - 1) * space) / 2)
    for number in range(count):
        square(layer, x, start + number * (size + space) + size / 2, size)


def row_of(layer, y, x1, x2, size, space, margin):
    room = x2 - x1 - 2 * margin
    count = max(1, int((room - size) // (size + space)) + 1)
    start = grid(x1 + (x2 - x1 - count * size - (count - 1) * space) / 2)
    for number in range(count):
        square(layer, start + number * (size + space) + size / 2, y, size)


def field(layer, x1, y1, x2, y2, size, space, margin):
    room = x2 - x1 - 2 * margin
    count = max(1, int((room - size) // (size + space)) + 1)
    start = grid(x1 + (x2 - x1 - count * size - (count - 1) * space) / 2)
    for number in range(count):
        column(layer, start + number * (size + space) + size / 2, y1, y2, size, space, margin)


def stack(x, y, low, high):
    """Vias from metal `low` up to metal `high` at one point, with landing pads between."""
    for level in range(low, high):
        if level == 1:
            square("via1", x, y, 0.15)
        elif level == 2:
            square("via2", x, y, 0.2)
        elif level == 3:
            square("via3", x, y, 0.2)
        if level + 1 < high:
            square(f"met{level + 1}", x, y, 0.5)


# fingers

def pairs(groups, source):
    """Gate and source/drain nets of finger pairs that share a drain; groups are (gate, drain, pair count)."""
    sd, gates = [source], []
    for gate, drain, count in groups:
        for _ in range(count):
            sd += [drain, source]
            gates += [gate, gate]
    return sd, gates


def fingers(name):
    device = DEVICES[name]
    count = device["w"] / device["finger"]
    assert count == int(count) and count % 2 == 0, name
    return int(count)


def alternate(first, second, gate, source, drains):
    """Pairs of two devices taken in turn, as for a mirror or the folding sources."""
    count = fingers(first) // 2
    assert fingers(second) // 2 == count
    groups = []
    for _ in range(count):
        groups += [(gate, drains[0], 1), (gate, drains[1], 1)]
    return pairs(groups, source)


def island(name, sd, gates, dummy=False):
    device = DEVICES[name]
    return dict(device=name, l=device["l"], w=device["finger"], sd=sd, gates=gates, dummy=dummy)


def dummy(name):
    return island(name, ["vss", "vss"], ["vss"], dummy=True)


# rows, bottom to top, with the side on which each gate net is strapped
assert fingers("xm1") == fingers("xm2") and fingers("xm1") % 8 == 0
quarter = fingers("xm1") // 8
pair_top = pairs([("inp", "foldp", quarter), ("inn", "foldn", 2 * quarter), ("inp", "foldp", quarter)], "tail")
pair_bottom = pairs([("inn", "foldn", quarter), ("inp", "foldp", 2 * quarter), ("inn", "foldn", quarter)], "tail")
ROWS = [
    dict(name="pair_bottom", type="n", lvt=True, buses=["tail", "foldp", "foldn"],
         straps={"inn": "top", "inp": "bottom", "vss": "bottom"},
         islands=[dummy("xm1"), island("xm1", *pair_bottom), dummy("xm1")]),
    dict(name="pair_top", type="n", lvt=True, buses=["tail", "foldp", "foldn"],
         straps={"inp": "top", "inn": "bottom", "vss": "top"},
         islands=[dummy("xm1"), island("xm1", *pair_top), dummy("xm1")]),
    dict(name="tail", type="n", buses=["vss", "tail", "ntail"], straps={"ntail": "bottom"},
         islands=[island("xmt", *pairs([("ntail", "tail", fingers("xmt") // 2)], "vss")),
                  island("xmtd", *pairs([("ntail", "ntail", fingers("xmtd") // 2)], "vss"))]),
    dict(name="mirror", type="n", buses=["vss", "out", "first", "sinkp", "sinkn", "mirror"],
         straps={"ncas": "top", "first": "bottom", "mirror": "bottom"},
         islands=[island("xmn5", *pairs([("first", "out", fingers("xmn5") // 2)], "vss")),
                  island("xmn3", *pairs([("ncas", "first", fingers("xmn3") // 2)], "sinkp")),
                  island("xmn1", *alternate("xmn1", "xmn2", "mirror", "vss", ["sinkp", "sinkn"])),
                  island("xmn4", *pairs([("ncas", "mirror", fingers("xmn4") // 2)], "sinkn"))]),
    dict(name="cascode", type="p", lvt=True, buses=["foldp", "first", "foldn", "mirror", "vdd", "out"],
         straps={"pcas": "top", "pbias": "bottom"},
         islands=[island("xmc1", *pairs([("pcas", "first", fingers("xmc1") // 2)], "foldp")),
                  island("xmc2", *pairs([("pcas", "mirror", fingers("xmc2") // 2)], "foldn")),
                  island("xmp5", *pairs([("pbias", "out", fingers("xmp5") // 2)], "vdd"))]),
    dict(name="source", type="p", lvt=True, buses=["vdd", "foldp", "foldn", "ntail"], straps={"pbias": "bottom"},
         islands=[island("xmp1", *alternate("xmp1", "xmp2", "pbias", "vdd", ["foldp", "foldn"])),
                  island("xmtp", *pairs([("pbias", "ntail", fingers("xmtp") // 2)], "vdd"))]),
]
STACK = ["tap", "pair_bottom", "pair_top", "tap", "tail", "tap", "mirror", "tap", "well",
         "tap", "cascode", "tap", "source", "tap"]

# vertical geometry of a row, in um from its diffusion edges
STRAP_GAP = 0.35
STRAP = 0.4
TAP_GAP = 0.4
TAP = 0.53
ROW_GAP = 0.5
WELL_GAP = 1.5

# a contacted source or drain is one licon and its clearance to the gates on both sides
CONTACT = 0.17
SD = CONTACT + 2 * 0.06


def island_width(item):
    return len(item["gates"]) * (item["l"] + SD) + SD


def strap_y(row, side):
    if side == "top":
        return row["y"] + row["height"] + STRAP_GAP + STRAP / 2
    return row["y"] - STRAP_GAP - STRAP / 2


# places
rows = {row["name"]: row for row in ROWS}
for row in ROWS:
    x = 0.0
    for number, item in enumerate(row["islands"]):
        if number:
            x += DUMMY_GAP if item["dummy"] or row["islands"][number - 1]["dummy"] else ISLAND_GAP
        item["x"] = x
        x += island_width(item)
    row["width"] = x
    row["height"] = max(item["w"] for item in row["islands"])

taps = []
y = 0.0
for number, entry in enumerate(STACK):
    if entry == "well":
        y += WELL_GAP
    elif entry == "tap":
        y += TAP_GAP
        near = [rows[STACK[other]] for other in (number - 1, number + 1) if 0 <= other < len(STACK) and STACK[other] in rows]
        taps.append(dict(y=y + TAP / 2, type=near[0]["type"], rows=near))
        y += TAP + TAP_GAP
    else:
        if STACK[number - 1] in rows:
            y += ROW_GAP
        row = rows[entry]
        row["y"] = y + STRAP_GAP + STRAP
        y = row["y"] + row["height"] + STRAP_GAP + STRAP
column_width = max(row["width"] for row in ROWS)


# transistors

def draw_island(row, item):
    l, w, x0, y0 = item["l"], row["height"], item["x"], row["y"]
    strip_x = [x0 + 0.06 + CONTACT / 2 + number * (l + SD) for number in range(len(item["sd"]))]
    rect("diff", x0, y0, x0 + island_width(item), y0 + w)
    for x, net in zip(strip_x, item["sd"]):
        column("licon", x, y0 + 0.12, y0 + w - 0.12, CONTACT, 0.17, 0)
        rect("li", x - CONTACT / 2, y0 + 0.04, x + CONTACT / 2, y0 + w - 0.04)
        if item["dummy"]:
            continue
        column("mcon", x, y0 + 0.1, y0 + w - 0.1, 0.17, 0.19, 0)
        rect("met1", x - 0.13, y0 + 0.04, x + 0.13, y0 + w - 0.04)
        level = row["levels"][net]
        column("via1", x, level[0], level[1], 0.15, 0.17, 0.085)

    # gates, straps and their contacts
    for side in ("top", "bottom"):
        runs = []
        for number, net in enumerate(item["gates"]):
            if row["straps"][net] != side:
                continue
            if runs and runs[-1][2] == net and runs[-1][1] == number - 1:
                runs[-1][1] = number
            else:
                runs.append([number, number, net])
        strap = strap_y(row, side)
        for start, end, net in runs:
            x1 = x0 + SD + start * (l + SD)
            x2 = x0 + SD + end * (l + SD) + l
            rect("poly", x1, strap - STRAP / 2, x2, strap + STRAP / 2)
            centres = [x0 + SD + number * (l + SD) + l / 2 for number in range(start, end + 1)]
            for x in centres:
                square("licon", x, strap, CONTACT)
                if not item["dummy"]:
                    square("mcon", x, strap, 0.17)
            rect("npc", centres[0] - 0.185, strap - 0.185, centres[-1] + 0.185, strap + 0.185)
            rect("li", centres[0] - 0.165, strap - 0.165, centres[-1] + 0.165, strap + 0.165)
            if item["dummy"]:
                # Dummies are tied to vss through their own li, up or down to the next substrate tap.
                rect("li", strip_x[0] - CONTACT / 2, strap - 0.165, strip_x[-1] + CONTACT / 2, strap + 0.165)
                for x in strip_x:
                    rect("li", x - CONTACT / 2, strap, x + CONTACT / 2, y0 + w / 2)
                tap = min((tap for tap in taps if row in tap["rows"]), key=lambda tap: abs(tap["y"] - strap))
                rect("li", strip_x[0] - CONTACT / 2, strap, strip_x[0] + CONTACT / 2, tap["y"])
    for number, net in enumerate(item["gates"]):
        x1 = x0 + SD + number * (l + SD)
        side = row["straps"][net]
        top_end = strap_y(row, "top") + STRAP / 2 if side == "top" else y0 + w + 0.13
        bottom_end = strap_y(row, "bottom") - STRAP / 2 if side == "bottom" else y0 - 0.13
        rect("poly", x1, bottom_end, x1 + l, top_end)


def bus_levels(row):
    count = len(row["buses"])
    low, high = row["y"] + 0.3, row["y"] + row["height"] - 0.3
    space = 0.5
    height = min(1.5, grid((high - low - (count - 1) * space) / count))
    spread = (high - low - count * height) / max(1, count - 1)
    levels = {}
    for number, net in enumerate(row["buses"]):
        bottom = grid(low + number * (height + spread))
        levels[net] = (bottom, bottom + height)
    return levels


for row in ROWS:
    row["levels"] = bus_levels(row)
    for item in row["islands"]:
        draw_island(row, item)
    for net, (bottom, top_edge) in row["levels"].items():
        rect("met2", 0, bottom, row["width"], top_edge)

    # implants and wells
    implant = "nsdm" if row["type"] == "n" else "psdm"
    rect(implant, -0.125, row["y"] - 0.125, row["width"] + 0.125, row["y"] + row["height"] + 0.125)
    if row.get("lvt"):
        rect("lvtn", -0.18, row["y"] - 0.18, row["width"] + 0.18, row["y"] + row["height"] + 0.18)

    # gate straps in met1, across the row where a side holds one net
    for side in ("top", "bottom"):
        nets = {net for item in row["islands"] if not item["dummy"]
                for net in item["gates"] if row["straps"][net] == side}
        strap = strap_y(row, side)
        row.setdefault("strap_spans", {})
        for net in nets:
            if len(nets) == 1:
                spans = [(0, row["width"])]
            else:
                spans = [(item["x"], item["x"] + island_width(item)) for item in row["islands"]
                         if net in item["gates"] and not item["dummy"]]
            for x1, x2 in spans:
                rect("met1", x1, strap - 0.145, x2, strap + 0.145)
            row["strap_spans"].setdefault(net, []).extend((x1, x2, strap) for x1, x2 in spans)

# substrate and well taps
for tap in taps:
    width = max(row["width"] for row in tap["rows"])
    rect("tap", 0, tap["y"] - TAP / 2, width, tap["y"] + TAP / 2)
    rect("psdm" if tap["type"] == "n" else "nsdm", -0.125, tap["y"] - TAP / 2 - 0.125, width + 0.125,
         tap["y"] + TAP / 2 + 0.125)
    row_of("licon", tap["y"], 0, width, CONTACT, 0.17, 0.06)
    rect("li", 0, tap["y"] - 0.165, width, tap["y"] + 0.165)
    row_of("mcon", tap["y"], 0, width, 0.17, 0.19, 0.06)
    rect("met1", 0, tap["y"] - 0.2, width, tap["y"] + 0.2)
    tap["net"] = "vss" if tap["type"] == "n" else "vdd"

well_rows = [row for row in ROWS if row["type"] == "p"]
well_taps = [tap for tap in taps if tap["type"] == "p"]
well_bottom = min(tap["y"] for tap in well_taps) - TAP / 2 - 0.4
well_top = max(tap["y"] for tap in well_taps) + TAP / 2 + 0.4
rect("nwell", -0.4, well_bottom, max(row["width"] for row in well_rows) + 0.4, well_top)


# Miller resistor, beside the mirror row
resistor_x = max(row["width"] for row in ROWS if row["type"] == "n") + 2.0
resistor_y = rows["mirror"]["y"] - RESISTOR["l"]
rw, rl = RESISTOR["w"], RESISTOR["l"]
rect("poly", resistor_x, resistor_y - 0.6, resistor_x + rw, resistor_y + rl + 0.6)
rect("polyres", resistor_x, resistor_y, resistor_x + rw, resistor_y + rl)
resistor_ends = {"comp": resistor_y - 0.33, "first": resistor_y + rl + 0.33}
for net, end in resistor_ends.items():
    row_of("licon", end, resistor_x, resistor_x + rw, CONTACT, 0.17, 0.08)
    rect("npc", resistor_x - 0.1, end - 0.185, resistor_x + rw + 0.1, end + 0.185)
    rect("li", resistor_x, end - 0.165, resistor_x + rw, end + 0.165)
    row_of("mcon", end, resistor_x, resistor_x + rw, 0.17, 0.19, 0.08)
    rect("met1", resistor_x, end - 0.145, resistor_x + rw, end + 0.145)
    stack(resistor_x + rw / 2, end, 1, 3 if net == "comp" else 4)

# Miller capacitor: met3 bottom plate (comp), capm, via3 field, met4 top plate (out)
# It clears the rows, the resistor and the pull-downs right of it, whose pd pin is met3.
pw, pl = PULLDOWN["w"], PULLDOWN["l"]
down_x = resistor_x + rw + 1.2
cap_x = max(column_width, down_x + 2 * SD + pl + 0.125) + CAP_GAP
cap_y = 0.0
capm = (cap_x, cap_y, cap_x + CAP["w"], cap_y + CAP["l"])
rect("capm", *capm)
rect("met3", cap_x - 0.2, cap_y - 0.2, cap_x + CAP["w"] + 0.2, cap_y + CAP["l"] + 0.2)
rect("met4", *capm)
for number in range(int((CAP["w"] - 1.0) // 1.0) + 1):
    row_of("via3", cap_y + 0.5 + 0.1 + number * 1.0, cap_x, cap_x + CAP["w"], 0.2, 0.8, 0.4)
comp = resistor_ends["comp"]
rect("met3", resistor_x + rw / 2 - 0.3, comp - 0.3, cap_x, comp + 0.3)


# power-down pull-downs on first and ntail, right of the Miller resistor, gates on one met2 line to the pd pin


def pulldown(x, y):
    """An NMOS of PULLDOWN size with its gate pad below it, on the pd line.

    Returns the drain and source contact x, the centre y, and the gate pad's x and y."""
    drain_x, source_x, gate_x, middle = x + SD / 2, x + SD * 1.5 + pl, x + SD, y + pw / 2
    rect("diff", x, y, x + 2 * SD + pl, y + pw)
    rect("nsdm", x - 0.125, y - 0.125, x + 2 * SD + pl + 0.125, y + pw + 0.125)
    for contact_x in (drain_x, source_x):
        square("licon", contact_x, middle, CONTACT)
        square("mcon", contact_x, middle, 0.17)
        rect("li", contact_x - CONTACT / 2, y + 0.04, contact_x + CONTACT / 2, y + pw - 0.04)
    pad_x, pad_y = gate_x - 0.05, y - 0.51
    rect("poly", gate_x, pad_y - 0.2, gate_x + pl, y + pw + 0.13)
    rect("poly", pad_x - 0.25, pad_y - 0.2, gate_x + pl, pad_y + 0.2)
    rect("li", pad_x - 0.085, pad_y - 0.165, pad_x + 0.085, pad_y + 0.165)
    for layer, size in (("licon", CONTACT), ("npc", 0.37), ("mcon", 0.17), ("met1", 0.32), ("via1", 0.15)):
        square(layer, pad_x, pad_y, size)
    return drain_x, source_x, middle, pad_x, pad_y


down_y = resistor_ends["first"] - pw / 2
drain_x, source_x, middle, pad_x, pad_y = pulldown(down_x, down_y)
rail_y = min((tap["y"] for tap in taps if tap["type"] == "n"), key=lambda y: abs(y - down_y))
rect("met1", resistor_x + rw / 2, middle - 0.145, drain_x + 0.13, middle + 0.145)
rect("met1", source_x - 0.13, rail_y - 0.2, source_x + 0.13, middle + 0.145)
rect("met1", rows["mirror"]["width"] - 0.1, rail_y - 0.2, source_x + 0.13, rail_y + 0.2)

# The ntail pull-down sits level with the tail row's ntail bus, which is carried past the row to meet its drain.
ntail_bus = rows["tail"]["levels"]["ntail"]
ntail_y = (ntail_bus[0] + ntail_bus[1]) / 2
ntail_drain, ntail_source, ntail_middle, _, _ = pulldown(down_x, ntail_y - pw / 2)
via_x = rows["tail"]["width"] + 0.6
rect("met2", rows["tail"]["width"] - 0.1, ntail_bus[0], via_x + 0.2, ntail_bus[1])
square("via1", via_x, ntail_middle, 0.15)
rect("met1", via_x - 0.16, ntail_middle - 0.145, ntail_drain + 0.13, ntail_middle + 0.145)
rect("met1", ntail_source - 0.13, ntail_middle - 0.145, ntail_source + 0.13, rail_y + 0.2)

edge = cap_y - 0.2
rect("met2", pad_x - 0.15, edge, pad_x + 0.15, pad_y + 0.16)
square("via2", pad_x, edge + 0.5, 0.2)
for layer in ("met3", "met3_pin"):
    rect(layer, pad_x - 0.25, edge, pad_x + 0.25, edge + 1.0)
top.shapes(index["met3_label"]).insert(db.Text("pd", db.Trans(db.Point(nm(pad_x), nm(edge + 0.5)))))


# trunks
# Each net has one vertical met3 line, joined to every bus, strap and tap of that net that it crosses.
def connections(net):
    found = []
    for row in ROWS:
        if net in row["levels"]:
            found.append(("bus", row, row["levels"][net]))
        for x1, x2, strap in row.get("strap_spans", {}).get(net, []):
            found.append(("strap", (x1, x2), strap))
    for tap in taps:
        if tap["net"] == net:
            found.append(("tap", max(row["width"] for row in tap["rows"]), tap["y"]))
    return found


def reach(net):
    """The x range that a trunk may take to cross every bus, strap and tap of its net."""
    low, high = 0.0, column_width
    for kind, where, _ in connections(net):
        if kind == "bus":
            high = min(high, where["width"])
        elif kind == "strap":
            low, high = max(low, where[0]), min(high, where[1])
        else:
            high = min(high, where)
    return low, high


order = ["first", "vss", "foldp", "foldn", "tail", "out", "inp", "inn", "ntail", "ncas", "mirror",
         "pbias", "pcas", "vdd"]
trunks = {}
x = 0.0
for net in order:
    width = TRUNK_WIDTH.get(net, 0.8)
    low, high = reach(net)
    x = max(x, low) + width / 2 + 0.3
    assert x + width / 2 < high, f"no room for the {net} trunk"
    trunks[net] = (x, width)
    x += width / 2 + TRUNK_PITCH - 0.8

for net, (x, width) in trunks.items():
    points = []
    for kind, where, place in connections(net):
        if kind == "bus":
            field("via2", x - width / 2, place[0], x + width / 2, place[1], 0.2, 0.2, 0.085)
            points += [place[0], place[1]]
        else:
            stack(x, place, 1, 3)
            points.append(place)
    if net == "first":
        points.append(resistor_ends["first"])
    if net == "out":
        points.append(rows["mirror"]["levels"]["out"][1] + 1.0)
    low, high = min(points) - 0.4, max(points) + 0.4
    rect("met3", x - width / 2, low, x + width / 2, high)
    if net in PORTS:
        rect("met3_pin", x - width / 2, high - 1.0, x + width / 2, high)
        top.shapes(index["met3_label"]).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(high - 0.5)))))

# met4 links to the resistor and the top plate
first_x = trunks["first"][0]
end = resistor_ends["first"]
rect("met4", first_x - 0.3, end - 0.3, resistor_x + rw / 2 + 0.3, end + 0.3)
stack(first_x, end, 3, 4)
out_x = trunks["out"][0]
out_y = rows["mirror"]["levels"]["out"][1] + 0.7
assert out_y + 0.5 < cap_y + CAP["l"] and abs(out_y - end) > 1.0
rect("met4", out_x - 0.3, out_y - 0.5, cap_x, out_y + 0.5)
square("via3", out_x, out_y, 0.2)

layout.write(output)
