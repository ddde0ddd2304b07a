# sw_latch layout, drawn from sky130 layers with klayout.db
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import Cell, snap  # noqa: E402

# geometry in um
SD = 0.34
ISLAND_GAP = 0.5
DUMMY_GAP = 0.1
REACH = 0.35
TRACK_PITCH = 0.5
TRACK_GAP = 0.4
TRUNK = 0.4
TRUNK_PITCH = 0.8
TAP = 0.53
TAP_GAP = 0.3


def island(sd, gates, w):
    """Strip nets left to right, gates as (net, l), and the width of the diffusion."""
    return dict(sd=sd, gates=gates, w=w)


def logic(gates, n_sd, p_sd, wn, wp):
    """One logic gate as an nfet island and a pfet island with the same poly columns."""
    gates = [(net, 0.15) for net in gates]
    return island(n_sd, gates, wn), island(p_sd, gates, wp)


# The matched rows are mirrored about x = 0, with xp, sn and inp on the left.
ROWS = {
    "pair": dict(type="n", lvt=True, sd_side="up", dummies=True, islands=[
        island(["xp", "tail", "xn"], [("inp", 0.5), ("inn", 0.5)], 1.0)]),
    "latch_n": dict(type="n", sd_side="down", dummies=True, islands=[
        island(["sb", "vss"], [("sn", 0.15)], 0.42),
        island(["vss", "vss"], [("xp", 1.0)], 1.5),
        island(["xp", "sn"], [("rn", 0.3)], 1.0),
        island(["tail", "vss"], [("ck", 4.0)], 0.42),
        island(["rn", "xn"], [("sn", 0.3)], 1.0),
        island(["vss", "vss"], [("xn", 1.0)], 1.5),
        island(["vss", "rb"], [("rn", 0.15)], 0.42)]),
    "latch_p": dict(type="p", sd_side="down", dummies=True, islands=[
        island(["sb", "vdd"], [("sn", 0.15)], 0.84),
        island(["xp", "vdd", "sn", "vdd", "rn", "vdd", "xn"],
               [("ck", 0.15), ("ck", 0.15), ("rn", 0.3), ("sn", 0.3), ("ck", 0.15), ("ck", 0.15)], 1.0),
        island(["vdd", "rb"], [("rn", 0.15)], 0.84)]),
}
CELLS = [
    logic(["sb"], ["vss", "sd"], ["vdd", "sd"], 0.42, 0.84),
    logic(["qbi", "sd"], ["qi", "smid", "vss"], ["vdd", "qi", "vdd"], 0.84, 0.84),
    logic(["qi"], ["vss", "qd"], ["vdd", "qd"], 0.5, 1.0),
    logic(["qd"], ["vss", "q"], ["vdd", "q"], 1.0, 2.0),
    logic(["clk", "en"], ["ckb", "gmid", "vss"], ["vdd", "ckb", "vdd"], 1.0, 1.0),
    logic(["ckb"], ["ck", "vss"], ["ck", "vdd"], 1.5, 3.0),
    logic(["qi", "rd"], ["qbi", "rmid", "vss"], ["vdd", "qbi", "vdd"], 0.84, 0.84),
    logic(["rb"], ["rd", "vss"], ["rd", "vdd"], 0.42, 0.84),
]
# The logic rows share one gate channel, and the nfet poly runs on to the pfet's contacts.
ROWS["logic_p"] = dict(type="p", sd_side="down", islands=[p for _, p in CELLS])
ROWS["logic_n"] = dict(type="n", sd_side="up", contacts=False, islands=[n for n, _ in CELLS])

STACK = [("tap", "vss"), ("channel", "pair_gates"), ("row", "pair"), ("channel", "pair_sd"), ("tap", "vss"),
         ("channel", "latch_n_sd"), ("row", "latch_n"), ("channel", "latch_n_gates"), ("tap", "vss"),
         ("channel", "cross"), ("tap", "vdd"), ("channel", "latch_p_sd"), ("row", "latch_p"),
         ("channel", "latch_p_gates"), ("tap", "vdd"), ("channel", "logic_p_sd"), ("row", "logic_p"),
         ("channel", "logic_gates"), ("row", "logic_n"), ("channel", "logic_n_sd"), ("tap", "vss")]
for name, row in ROWS.items():
    row.setdefault("gates_channel", "logic_gates" if name.startswith("logic") else name + "_gates")
    row["sd_channel"] = name + "_sd"
PINS = {"inp": "bottom", "inn": "bottom", "clk": "top", "en": "top", "q": "top"}
# sn and rn each get a trunk on both sides, and the two cross once, in their own channel.
SPLIT = ["sn", "rn"]
PAIRS = [("inp", "inn"), ("xp", "xn"), ("sn", "rn~"), ("rn", "sn~"), ("sb", "rb")]
MIRROR = {left: right for left, right in PAIRS} | {right: left for left, right in PAIRS}
AXIS = ["ck", "tail"]

cell = Cell("sw_latch")
rect, square = cell.rect, cell.square
where = {entry[1]: number for number, entry in enumerate(STACK) if entry[0] in ("row", "channel")}


def spread(low, high, size, space):
    """Centres of as many cuts as fit between low and high, centred."""
    count = max(1, int((high - low - size) // (size + space) + 1e-9) + 1)
    start = (low + high - count * size - (count - 1) * space) / 2
    return [snap(start + number * (size + space) + size / 2) for number in range(count)]


def alias(net, x):
    return net + "~" if net in SPLIT and x > 0 else net


# columns of each island

def place(item, x):
    item["x"] = x
    item["strips"], item["columns"] = [], []
    for number, net in enumerate(item["sd"]):
        item["strips"].append(x + SD / 2)
        if number < len(item["gates"]):
            length = item["gates"][number][1]
            item["columns"].append((x + SD, x + SD + length))
            x += SD + length
    return x + SD


uses = {}
for row in ROWS.values():
    x = 0.0
    for number, item in enumerate(row["islands"]):
        x = place(item, x + (ISLAND_GAP if number else 0))
        for net in item["sd"] + [net for net, _ in item["gates"]]:
            uses[net] = uses.get(net, 0) + 1
    shift = -x / 2
    for item in row["islands"]:
        place(item, item["x"] + shift)
    first, last = row["islands"][0], row["islands"][-1]
    row["left"], row["right"] = first["x"], last["x"] + len(last["sd"]) * SD + sum(l for _, l in last["gates"])
    if row.get("dummies"):
        row["left"] -= DUMMY_GAP + first["gates"][0][1]
        row["right"] += DUMMY_GAP + last["gates"][-1][1]
    row["height"] = max(item["w"] for item in row["islands"])
    row["supply"] = "vss" if row["type"] == "n" else "vdd"

# connection points: the strips and the gate contacts of each net, by channel
points = {}
for row in ROWS.values():
    for item in row["islands"]:
        for x, net in zip(item["strips"], item["sd"]):
            if net != row["supply"] and uses[net] > 1:
                points.setdefault(alias(net, x), []).append((row["sd_channel"], x))
        if row.get("contacts", True):
            for (x1, x2), (net, _) in zip(item["columns"], item["gates"]):
                points.setdefault(alias(net, (x1 + x2) / 2), []).append((row["gates_channel"], (x1 + x2) / 2))


# trunks: one met3 column for each net that spans channels or has a pin
def span(net):
    rows = [where[channel] for channel, _ in points[net]]
    low, high = min(rows), max(rows)
    if net.rstrip("~") in SPLIT:
        low, high = min(low, where["cross"]), max(high, where["cross"])
    if PINS.get(net) == "bottom":
        low = -1
    if PINS.get(net) == "top":
        high = len(STACK)
    return low, high


column_use = {}


def free(column, extent):
    return all(extent[1] < low or extent[0] > high for low, high in column_use.get(column, []))


def take(column, extent):
    column_use.setdefault(column, []).append(extent)


def nearest(wanted, test):
    for step in range(200):
        for column in (wanted + step, wanted - step):
            if test(column):
                return column
    raise RuntimeError("no free trunk column")


trunk_nets = [net for net in points if len({channel for channel, _ in points[net]}) > 1 or net in PINS]
trunks = {}
for left, right in PAIRS:
    wanted = min(-1, round(sum(x for _, x in points[left]) / len(points[left]) / TRUNK_PITCH))
    column = nearest(wanted, lambda k: k < 0 and free(k, span(left)) and free(-k, span(right)))
    for net, k in ((left, column), (right, -column)):
        take(k, span(net))
        trunks[net] = k * TRUNK_PITCH
for net in AXIS + sorted(set(trunk_nets) - set(trunks) - set(AXIS), key=lambda net: (span(net)[0] - span(net)[1], net)):
    wanted = 0 if net in AXIS else round(sum(x for _, x in points[net]) / len(points[net]) / TRUNK_PITCH)
    column = nearest(wanted, lambda k: free(k, span(net)))
    take(column, span(net))
    trunks[net] = column * TRUNK_PITCH

# tracks: one met2 segment for each net in each channel, reaching its points and its trunk
order = [net for pair in PAIRS for net in pair] + AXIS
segments = {}
for net, found in points.items():
    for channel in sorted({channel for channel, _ in found}):
        xs = [x for other, x in found if other == channel]
        if net in trunks:
            xs.append(trunks[net])
        if len(xs) > 1 or net in trunks:
            segments.setdefault(channel, []).append([net, min(xs) - 0.2, max(xs) + 0.2, None])


def fits(entry, track, taken):
    return not any(track == other[3] and not (entry[2] + TRACK_GAP < other[1] or entry[1] > other[2] + TRACK_GAP)
                   for other in taken)


# Segments that cross the axis go first, then each left segment takes the lowest track that is free for
# it and for its mirror image, so that the mirrored nets see the same neighbours.
tracks = {}
for channel, found in segments.items():
    found.sort(key=lambda entry: (order.index(entry[0]) if entry[0] in order else len(order), entry[1]))
    middle = [entry for entry in found if entry[1] < 0 < entry[2]]
    taken = []
    for entry in middle + [entry for entry in found if entry not in middle]:
        if entry[3] is not None:
            continue
        partner = next((other for other in found if entry[2] <= 0 and other[0] == MIRROR.get(entry[0])), None)
        track = 0
        while not fits(entry, track, taken) or (partner and not fits(partner, track, taken)):
            track += 1
        for item in (entry, partner) if partner else (entry,):
            item[3] = track
            taken.append(item)
    tracks[channel] = 1 + max(entry[3] for entry in found)
segments["cross"] = []
for track, net in enumerate(SPLIT):
    low, high = sorted((trunks[net], trunks[net + "~"]))
    segments["cross"] += [[net, low - 0.2, high + 0.2, track], [net + "~", low - 0.2, high + 0.2, track]]
tracks["cross"] = len(SPLIT)


# heights, bottom to top
def channel_height(name):
    count = tracks.get(name, 0)
    if name.endswith("_gates"):
        return REACH + TRACK_PITCH * count + 0.45
    if name == "cross":
        return 0.9 + TRACK_PITCH * (count - 1)
    return 0.35 + TRACK_PITCH * max(count, 1)


channels, taps = {}, []
y = 0.0
for number, (kind, name) in enumerate(STACK):
    if kind == "tap":
        taps.append(dict(net=name, y=y + TAP_GAP + TAP / 2, index=number))
        y += TAP + 2 * TAP_GAP
    elif kind == "channel":
        channels[name] = dict(bottom=y, top=y + channel_height(name), index=number)
        y += channel_height(name)
    else:
        ROWS[name]["bottom"] = y
        y += ROWS[name]["height"]
        ROWS[name]["top"] = y
block_top = y + 0.3

owners = {}
for name, row in ROWS.items():
    owners[row["sd_channel"]] = name
    if row.get("contacts", True):
        owners[row["gates_channel"]] = name
channels["cross"]["tracks"] = [channels["cross"]["bottom"] + 0.45 + TRACK_PITCH * k for k in range(len(SPLIT))]
for name, channel in channels.items():
    if name == "cross":
        continue
    owner = ROWS[owners[name]]
    channel["up"] = where[owners[name]] < channel["index"]
    edge = owner["top"] if channel["up"] else owner["bottom"]
    step = 1 if channel["up"] else -1
    if name.endswith("_gates"):
        channel["contact"] = edge + step * REACH
        channel["tracks"] = [channel["contact"] + step * TRACK_PITCH * (k + 1) for k in range(tracks.get(name, 0))]
    else:
        channel["tracks"] = [edge + step * (0.4 + TRACK_PITCH * k) for k in range(tracks.get(name, 0))]
track_y = {(channel, entry[0]): channels[channel]["tracks"][entry[3]] for channel, found in segments.items()
           for entry in found}

# block extent, with the supply trunks outside every other column
low_x = min(min(row["left"] for row in ROWS.values()), min(trunks.values()) - TRUNK / 2)
high_x = max(max(row["right"] for row in ROWS.values()), max(trunks.values()) + TRUNK / 2)
trunks["vss"], trunks["vdd"] = snap(low_x - 1.0), snap(high_x + 1.0)
left_edge, right_edge = trunks["vss"] - 0.6, trunks["vdd"] + 0.6


# transistors

def supply_tap(row):
    index = channels[row["sd_channel"]]["index"]
    return next(tap for tap in taps if abs(tap["index"] - index) == 1)


def draw_row(row):
    up = row["sd_side"] == "up"
    gates = channels[row["gates_channel"]]
    implant = "nsdm" if row["type"] == "n" else "psdm"
    rect(implant, row["left"] - 0.125, row["bottom"] - 0.125, row["right"] + 0.125, row["top"] + 0.125)
    if row.get("lvt"):
        rect("lvtn", row["left"] - 0.18, row["bottom"] - 0.18, row["right"] + 0.18, row["top"] + 0.18)
    for item in row["islands"]:
        bottom = row["top"] - item["w"] if up else row["bottom"]
        top = bottom + item["w"]
        sd_edge = top if up else bottom
        right = item["strips"][-1] + SD / 2
        rect("diff", item["x"], bottom, right, top)

        # strips
        cuts = spread(bottom + 0.1, top - 0.1, 0.17, 0.17)
        li_low, li_high = min(cuts[0] - 0.165, bottom + 0.04), max(cuts[-1] + 0.165, top - 0.04)
        for x, net in zip(item["strips"], item["sd"]):
            for cut in cuts:
                square("licon", x, cut, 0.17)
            rect("li", x - 0.085, li_low, x + 0.085, li_high)
            if net == row["supply"]:
                rect("li", x - 0.085, li_low if up else li_high, x + 0.085, supply_tap(row)["y"])
            elif uses[net] > 1:
                contacts = spread(li_low, li_high, 0.17, 0.19)
                for contact in contacts:
                    square("mcon", x, contact, 0.17)
                level = track_y[(row["sd_channel"], alias(net, x))]
                far = contacts[0] - 0.145 if up else contacts[-1] + 0.145
                rect("met1", x - 0.13, far, x + 0.13, level + (0.16 if up else -0.16))
                square("via1", x, level, 0.15)

        # gates, with their contacts in the gate channel
        for (x1, x2), (net, length) in zip(item["columns"], item["gates"]):
            rect("poly", x1, sd_edge + (0.13 if up else -0.13), x2, gates["contact"])
            if not row.get("contacts", True):
                continue
            x, contact = (x1 + x2) / 2, gates["contact"]
            width = max(length, 0.27)
            rect("poly", x - width / 2, contact - 0.165, x + width / 2, contact + 0.165)
            square("licon", x, contact, 0.17)
            rect("li", x - 0.085, contact - 0.165, x + 0.085, contact + 0.165)
            square("mcon", x, contact, 0.17)
            level = track_y[(row["gates_channel"], alias(net, x))]
            step = 1 if gates["up"] else -1
            rect("met1", x - 0.13, contact - step * 0.145, x + 0.13, level + step * 0.16)
            square("via1", x, level, 0.15)
        if row.get("contacts", True):
            rect("npc", row["left"], gates["contact"] - 0.185, row["right"], gates["contact"] + 0.185)

    # dummy poly beyond the row ends, so that the end gates see the same neighbours as the inner ones
    if row.get("dummies"):
        low, high = row["bottom"] - 0.13, row["top"] + 0.13
        first, last = row["islands"][0], row["islands"][-1]
        rect("poly", row["left"], low, first["x"] - DUMMY_GAP, high)
        rect("poly", last["strips"][-1] + SD / 2 + DUMMY_GAP, low, row["right"], high)


for row in ROWS.values():
    draw_row(row)

# taps and the n-well
for tap in taps:
    y = tap["y"]
    rect("tap", left_edge, y - TAP / 2, right_edge, y + TAP / 2)
    rect("psdm" if tap["net"] == "vss" else "nsdm", left_edge - 0.125, y - TAP / 2 - 0.125, right_edge + 0.125,
         y + TAP / 2 + 0.125)
    for x in spread(left_edge + 0.06, right_edge - 0.06, 0.17, 0.17):
        square("licon", x, y, 0.17)
    rect("li", left_edge, y - 0.165, right_edge, y + 0.165)
    for x in spread(left_edge + 0.06, right_edge - 0.06, 0.17, 0.19):
        square("mcon", x, y, 0.17)
    rect("met1", left_edge, y - 0.2, right_edge, y + 0.2)
    cell.via(trunks[tap["net"]], y, "met1", "met3")
well_taps = [tap["y"] for tap in taps if tap["net"] == "vdd"]
rect("nwell", left_edge - 0.18, min(well_taps) - TAP / 2 - 0.18, right_edge + 0.18, ROWS["logic_p"]["top"] + 0.3)

# met2 tracks, met3 trunks and pins
for channel, found in segments.items():
    for net, low, high, _ in found:
        level = track_y[(channel, net)]
        rect("met2", low, level - 0.15, high, level + 0.15)
        if net in trunks:
            square("via2", trunks[net], level, 0.2)
for net, x in trunks.items():
    levels = [level for (channel, other), level in track_y.items() if other == net]
    levels += [tap["y"] for tap in taps if tap["net"] == net]
    if net.rstrip("~") in SPLIT:
        levels.append(channels["cross"]["tracks"][-1])
    low, high = min(levels) - 0.25, max(levels) + 0.25
    side = "top" if net in ("vdd", "vss") else PINS.get(net)
    if side == "bottom":
        low = -0.3
        cell.pin("met3", net, x - TRUNK / 2, low, x + TRUNK / 2, low + 1.0)
    elif side == "top":
        high = block_top
        cell.pin("met3", net, x - TRUNK / 2, high - 1.0, x + TRUNK / 2, high)
    rect("met3", x - TRUNK / 2, low, x + TRUNK / 2, high)

cell.write(output)
