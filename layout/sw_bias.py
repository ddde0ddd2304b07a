# sw_bias layout, drawn from sky130 layers with klayout.db
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import LAYERS, Cell  # noqa: E402

# resistor chains as in spice/sw_bias.spice: first net, last net, strips, strip length
XR1 = ("core_r", "vss", 6, 19.285)
XR2 = ("ncas_src", "vss", 12, 18.91)
RES_W, RES_GAP, RES_HEAD = 1.41, 0.48, 2.08
CHAIN_W, CHAIN_L = 0.42, 20.0

# placement, in um
SD = 0.29
DUMMY_GAP = 0.1
ISLAND_GAP = 0.6
STARTUP_GAP = 4.0
STRAP = 0.6
TAP = 0.34
TRACK = 0.5
TRUNK_PITCH, TRUNK_WIDTH = 1.1, 0.6
# vss and vdd take the two outer trunks, which the taps reach under every other trunk
PORTS = ["vss", "vdd", "nbias", "ncas", "pbias", "pcas", "pd"]
SWITCH_W, SWITCH_L = 0.42, 0.5

top = Cell("sw_bias")
merged = {name: db.Region() for name in ("nsdm", "psdm", "lvtn", "nwell")}


def implant(name, x1, y1, x2, y2, grow):
    merged[name].insert(db.Box(*(round(value * 1000) for value in (x1 - grow, y1 - grow, x2 + grow, y2 + grow))))


# islands

def mos(strips, gates, length, width, lvt=False, startup=False):
    """Fingers side by side: source or drain nets (None for an uncontacted series node) and gate nets."""
    lengths = length if isinstance(length, list) else [length] * len(gates)
    return dict(kind="mos", strips=strips, gates=gates, lengths=lengths, w=width, lvt=lvt, startup=startup,
                width=SD * len(strips) + sum(lengths))


def chain(first, last, gate):
    """Three long-channel devices in series, as horizontal strips under one gate."""
    return dict(kind="chain", ends=[first, last], gates=[gate], w=3 * CHAIN_W + 0.54, lvt=False, startup=True,
                lengths=[CHAIN_L], width=CHAIN_L + 2 * SD)


def resistors(*chains):
    """Straight res_high_po strips, joined alternately at the bottom and top heads, with dummy poly at each end."""
    strips = [dict(net=None, length=chains[0][3], dummy=True)]
    for first, last, count, length in chains:
        for number in range(count):
            net = first if number == 0 else last if number == count - 1 else None
            # strip n joins strip n + 1 at the bottom when n is even, at the top when odd
            strips.append(dict(net=net, length=length, dummy=False, join=None if number == count - 1 else number % 2))
    strips.append(dict(net=None, length=chains[-1][3], dummy=True))
    height = 2 * RES_HEAD + max(strip["length"] for strip in strips)
    return dict(kind="res", strips=strips, w=height, lvt=False, startup=False,
                width=len(strips) * (RES_W + RES_GAP) - RES_GAP)


def runs(island):
    """Consecutive gates on one net: (first gate, last gate, net)."""
    found = []
    for number, net in enumerate(island.get("gates", [])):
        if found and found[-1][2] == net:
            found[-1][1] = number
        else:
            found.append([number, number, net])
    return found


def rise_nets(island):
    """The nets that an island takes up to the channel above it."""
    if island["kind"] == "mos":
        return [net for net in island["strips"] if net]
    if island["kind"] == "chain":
        return island["ends"]
    return [strip["net"] for strip in island["strips"] if strip["net"]]


# rows, bottom to top; the start-up devices sit on the right, the chain at the end of the top row
core_b = ["core_r", "core_p", "core_r", "core_p", "core_r"]
ROWS = [
    dict(type="n", islands=[resistors(XR1, XR2)]),
    dict(type="n", dummies=True, islands=[
        mos(["pcas", "vss"], ["core_n"], 2, 20, lvt=True),
        mos(core_b, ["core_n"] * 4, 2, 20, lvt=True),
        mos(["vss", "core_n"], ["core_n"], 2, 20, lvt=True),
        mos(core_b, ["core_n"] * 4, 2, 20, lvt=True),
        mos(["vss", "pcas"], ["core_n"], 2, 20, lvt=True),
        mos(["start", "vss"], ["core_n"], 2, 20, lvt=True, startup=True)]),
    dict(type="n", islands=[
        mos(["nbias", None, "vss", None, "pbias"], ["ncas", "nbias", "nbias", "ncas"], [0.5, 1, 1, 0.5], 2),
        mos(["ncas", "ncas_src"], ["ncas"], 0.5, 1),
        mos(["core_n", "vss", "start"], ["pd", "pd"], SWITCH_L, SWITCH_W),
        mos(["nbias", "vss", "ncas"], ["pd", "pd"], SWITCH_L, SWITCH_W),
        mos(["pd_b", "vss"], ["pd"], SWITCH_L, SWITCH_W),
        mos(["core_p", "core_n"], ["start"], 1, 1, startup=True)]),
    dict(type="p", dummies=True, islands=[
        mos(["vdd", "nbias", "vdd", "ncas"], ["core_p"] * 3, 2, 4),
        mos(["core_n", "vdd", "core_p"], ["core_p"] * 2, 2, 4),
        mos(["ncas", "vdd", "nbias", "vdd"], ["core_p"] * 3, 2, 4)]),
    dict(type="p", islands=[
        mos(["vdd", None, "pbias"], ["pbias", "pcas"], [1, 0.5], 4, lvt=True),
        mos(["vdd", "pcas_src"], ["pcas"], 1.2, 1, lvt=True),
        mos(["pcas_src", "pcas"], ["pcas"], 0.5, 2, lvt=True),
        mos(["core_p", "vdd", "pbias"], ["pd_b", "pd_b"], SWITCH_L, SWITCH_W),
        mos(["pcas", "vdd", "pd_b"], ["pd_b", "pd"], SWITCH_L, SWITCH_W),
        chain("vdd", "start", "vss")]),
]


# y places: each row's tap and tracks lie in the channel above it, and the gates of the row above drop to it
channels = []
y = 0.0
for number, row in enumerate(ROWS):
    row["y"] = y
    top_edge = y + max(island["w"] for island in row["islands"])
    rises = list(dict.fromkeys(net for island in row["islands"] for net in rise_nets(island)))
    above = ROWS[number + 1]["islands"] if number + 1 < len(ROWS) else []
    drops = list(dict.fromkeys(run[2] for island in above for run in runs(island)))
    tap = top_edge + (0.9 if row["islands"][0]["kind"] == "res" else 0.5) + TAP / 2
    tracks = {(net, "rise"): tap + 0.6 + TRACK * index for index, net in enumerate(rises)}
    tracks.update({(net, "drop"): tap + 0.6 + TRACK * (len(rises) + index) for index, net in enumerate(drops)})
    channels.append(dict(tap=tap, type=row["type"], tracks=tracks, reach={key: [] for key in tracks},
                         split=tap + 0.6 + TRACK * (len(rises) - 0.5)))
    y = max(tracks.values()) + 0.16 + 0.4 + STRAP + 0.2
top_y = max(channels[-1]["tracks"].values()) + 1.2

# x places: trunks on the left, then the rows, then the start-up column
keys = [key for channel in channels for key in channel["tracks"]]
trunk_nets = PORTS + [net for net in dict.fromkeys(net for net, _ in keys)
                      if net not in PORTS and sum(other == net for other, _ in keys) > 1]
trunk_x = {net: TRUNK_PITCH * (number + 0.5) for number, net in enumerate(trunk_nets)}
left = TRUNK_PITCH * len(trunk_nets) + 1.0


def dummy_room(row, island):
    return DUMMY_GAP + island["lengths"][0] if row.get("dummies") and not island["startup"] else 0.0


for row in ROWS:
    x = left
    for number, island in enumerate(item for item in row["islands"] if not item["startup"]):
        room = dummy_room(row, island)
        x += room if number == 0 else room + DUMMY_GAP if room else ISLAND_GAP
        island["x"] = x
        x += island["width"]
startup_x = max(island["x"] + island["width"] + dummy_room(row, island)
                for row in ROWS for island in row["islands"] if not island["startup"]) + STARTUP_GAP
startup = [island for row in ROWS for island in row["islands"] if island["startup"]]
for island in startup:
    island["x"] = startup_x
right = max(island["x"] + island["width"] for island in startup if island["kind"] != "chain")
for island in startup:
    if island["kind"] == "chain":
        island["x"] = right - island["width"]
edge = right + 1.0


# drawing

def column(net, x, y_from, channel, side):
    """A met1 column from a terminal to its net's track, with the via1 there."""
    track = channel["tracks"][(net, side)]
    low, high = sorted((y_from, track + (0.16 if side == "rise" else -0.16)))
    top.rect("met1", x - 0.13, low, x + 0.13, high)
    top.square("via1", x, track, 0.15)
    channel["reach"][(net, side)].append(x)


def gate_runs(island, gates, y0, below):
    ys = y0 - STRAP
    for first, last, net in runs(island):
        x1, x2 = gates[first][0], gates[last][1]
        top.rect("poly", x1, ys - 0.2, x2, ys + 0.2)
        top.cuts("licon", x1, ys - 0.085, x2, ys + 0.085, margin=0.08)
        top.rect("li", x1, ys - 0.165, x2, ys + 0.165)
        top.cuts("mcon", x1, ys - 0.085, x2, ys + 0.085, margin=0.06)
        top.rect("met1", x1, ys - 0.145, x2, ys + 0.145)
        if below:
            column(net, (x1 + x2) / 2, ys, below, "drop")


def draw_mos(row, island, y0, above, below):
    x, w = island["x"], island["w"]
    centres, gates = [], []
    for number, net in enumerate(island["strips"]):
        centres.append(x + SD / 2)
        x += SD
        if number < len(island["gates"]):
            gates.append((x, x + island["lengths"][number]))
            x += island["lengths"][number]
    top.rect("diff", island["x"], y0, x, y0 + w)
    for centre, net in zip(centres, island["strips"]):
        if net:
            top.cuts("licon", centre - 0.085, y0 + 0.12, centre + 0.085, y0 + w - 0.12)
            top.rect("li", centre - 0.085, y0 + 0.04, centre + 0.085, y0 + w - 0.04)
            top.cuts("mcon", centre - 0.085, y0 + 0.1, centre + 0.085, y0 + w - 0.1)
            column(net, centre, y0 + 0.04, above, "rise")
    for x1, x2 in gates:
        top.rect("poly", x1, y0 - STRAP, x2, y0 + w + 0.13)
    gate_runs(island, gates, y0, below)
    implant("nsdm" if row["type"] == "n" else "psdm", island["x"], y0, x, y0 + w, 0.125)
    if island["lvt"]:
        implant("lvtn", island["x"], y0, x, y0 + w, 0.18)
    room = dummy_room(row, island)
    if room:
        length = island["lengths"][0]
        for x1 in (island["x"] - room, x + DUMMY_GAP):
            top.rect("poly", x1, y0 - 0.13, x1 + length, y0 + w + 0.13)


def draw_chain(row, island, y0, above, below):
    x0, gate = island["x"], island["x"] + SD
    sides = (x0 + SD / 2, gate + CHAIN_L + SD / 2)
    centres = [y0 + CHAIN_W / 2 + number * (CHAIN_W + 0.27) for number in range(3)]
    for centre in centres:
        top.rect("diff", x0, centre - CHAIN_W / 2, gate + CHAIN_L + SD, centre + CHAIN_W / 2)
        for x in sides:
            top.square("licon", x, centre, 0.17)
            top.rect("li", x - 0.085, centre - 0.18, x + 0.085, centre + 0.18)
    # The middle strip turns the current back, so its ends join the outer strips' ends on li.
    top.rect("li", sides[1] - 0.085, centres[0], sides[1] + 0.085, centres[1])
    top.rect("li", sides[0] - 0.085, centres[1], sides[0] + 0.085, centres[2])
    for (x, centre), net in zip(((sides[0], centres[0]), (sides[1], centres[2])), island["ends"]):
        top.square("mcon", x, centre, 0.17)
        column(net, x, centre - 0.145, above, "rise")
    top.rect("poly", gate, y0 - STRAP, gate + CHAIN_L, centres[2] + CHAIN_W / 2 + 0.13)
    gate_runs(island, [(gate, gate + CHAIN_L)], y0, below)
    implant("psdm", x0, y0, gate + CHAIN_L + SD, centres[2] + CHAIN_W / 2, 0.125)


def draw_resistors(row, island, y0, above, below):
    pitch = RES_W + RES_GAP
    tallest = max(strip["length"] for strip in island["strips"])
    for number, strip in enumerate(island["strips"]):
        x, length = island["x"] + number * pitch, strip["length"]
        ends = (y0, y0 + RES_HEAD + length)
        top.rect("poly", x, y0, x + RES_W, y0 + 2 * RES_HEAD + length)
        if strip["dummy"]:
            continue
        top.rect("polyres", x, y0 + RES_HEAD, x + RES_W, y0 + RES_HEAD + length)
        for end in ends:
            top.rect("li", x, end, x + RES_W, end + RES_HEAD)
            # Contacts on the resistor's heads are the kit's 0.19 by 2.0 um slots, two across the strip.
            for slot in (0.255, 0.965):
                bottom = end + 0.08 if end == y0 else end
                top.rect("licon", x + slot, bottom, x + slot + 0.19, bottom + 2.0)
        if strip["net"]:
            top.cuts("mcon", x, ends[1], x + RES_W, ends[1] + RES_HEAD, margin=0.12)
            top.rect("met1", x + 0.05, ends[1] + 0.05, x + RES_W - 0.05, ends[1] + RES_HEAD - 0.05)
            column(strip["net"], x + RES_W / 2, ends[1] + 0.1, above, "rise")
        if strip["join"] is not None:
            end = ends[strip["join"]]
            top.rect("li", x, end, x + pitch + RES_W, end + RES_HEAD)
    # The dummy strips are bare poly, outside the resistor implant, so they add no device.
    right_edge = island["x"] + island["width"]
    height = 2 * RES_HEAD + tallest
    top.rect("rpm", island["x"] + pitch - 0.2, y0 - 0.2, right_edge - pitch + 0.2, y0 + height + 0.2)
    top.rect("npc", island["x"] - 0.2, y0 - 0.2, right_edge + 0.2, y0 + height + 0.2)
    implant("psdm", island["x"], y0, right_edge, y0 + height, 0.2)


DRAW = {"mos": draw_mos, "chain": draw_chain, "res": draw_resistors}
for number, row in enumerate(ROWS):
    below = channels[number - 1] if number else None
    for island in row["islands"]:
        DRAW[island["kind"]](row, island, row["y"], channels[number], below)
    # one nitride cut along each row of gate contacts, since cuts per run would be closer than npc.2 allows
    if any(runs(island) for island in row["islands"]):
        top.rect("npc", left - 0.2, row["y"] - STRAP - 0.185, right + 0.2, row["y"] - STRAP + 0.185)


# taps, tracks and trunks
ends = {net: [] for net in trunk_nets}
for channel in channels:
    net = "vss" if channel["type"] == "n" else "vdd"
    x1, x2, y = trunk_x[net] - 0.4, edge, channel["tap"]
    top.rect("tap", x1, y - TAP / 2, x2, y + TAP / 2)
    top.cuts("licon", x1, y - 0.085, x2, y + 0.085, margin=0.12)
    top.rect("li", x1, y - 0.165, x2, y + 0.165)
    implant("psdm" if net == "vss" else "nsdm", x1, y - TAP / 2, x2, y + TAP / 2, 0.125)
    top.via(trunk_x[net], y, "li", "met3")
    ends[net].append(y)
    for (net, side), y in channel["tracks"].items():
        reach = channel["reach"][(net, side)]
        if net in trunk_x:
            reach = reach + [trunk_x[net]]
            top.square("via2", trunk_x[net], y, 0.2)
            ends[net].append(y)
        top.rect("met2", min(reach) - 0.25, y - 0.16, max(reach) + 0.25, y + 0.16)

for net, x in trunk_x.items():
    high = top_y if net in PORTS else max(ends[net]) + 0.4
    top.rect("met3", x - TRUNK_WIDTH / 2, min(ends[net]) - 0.4, x + TRUNK_WIDTH / 2, high)
    if net in PORTS:
        top.pin("met3", net, x - TRUNK_WIDTH / 2, top_y - 1.0, x + TRUNK_WIDTH / 2, top_y)

# wells and implants, with gaps under their spacing rules closed
well_bottom = next(channel["split"] for channel, row in zip(channels, ROWS[1:]) if row["type"] == "p")
implant("nwell", trunk_x["vdd"] - 0.9, well_bottom, edge + 0.4, top_y, 0)
for name, region in merged.items():
    top.cell.shapes(top.layout.layer(*LAYERS[name])).insert(region.merged().sized(200).sized(-200))

top.write(output)
