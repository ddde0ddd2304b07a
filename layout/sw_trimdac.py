# sw_trimdac layout, drawn from sky130 layers with klayout.db
import math

import klayout.db as db

# sizes in um
BITS = 6
UNIT_W, UNIT_L = 1.0, 2.0
CASCODE_L = 0.5
UNIT_SWITCH_W, SWITCH_FINGER_W, SWITCH_L = 0.5, 1.0, 0.15
INVERTER_NW, INVERTER_PW, INVERTER_L = 0.42, 1.0, 0.15
EDGE_DUMMIES = 2
COLUMN_GAP = 0.3
NBIAS_GAP = 0.78  # fits the nbias poly contact between dummies and units
BUS_PITCH = 0.5
SWITCH_GAP = 2.0
SLICE_GAP = 1.5
INVERTER_PITCH = 1.38

NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
SD = 0.29

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sw_trimdac")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    x1, x2, y1, y2 = sorted((x1, x2)) + sorted((y1, y2))
    top.shapes(layout.layer(*layer)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))


def spread(low, high, pitch=0.34, size=0.17):
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = snap((low + high - (count - 1) * pitch - size) / 2)
    return [snap(start + n * pitch) for n in range(count)]


def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(MET3, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def wire(layer, points, width=0.26):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def tap_strip(x1, x2, y, implant, metal=True):
    rect(TAP, x1, y, x2, y + 0.34)
    rect(implant, x1 - 0.14, y - 0.14, x2 + 0.14, y + 0.48)
    for x in spread(x1 + 0.12, x2 - 0.12):
        rect(LICON, x, y + 0.085, x + 0.17, y + 0.255)
    rect(LI, x1 + 0.04, y + 0.085, x2 - 0.04, y + 0.255)
    if metal:
        rect(MET1, x1, y + 0.025, x2, y + 0.315)
        for x in spread(x1 + 0.6, x2 - 0.6, 0.5):
            rect(MCON, x, y + 0.085, x + 0.17, y + 0.255)


def mos(x, y, w, l, fingers):
    """An nfet with its diffusion's lower left at (x, y): gates joined below, sources strapped below, drains above."""
    step, length = l + SD, fingers * (l + SD) + SD
    rect(DIFF, x, y, x + length, y + w)
    rect(NSDM, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    rect(POLY, x - 0.44, y - 0.47, x + length - SD, y - 0.2)
    for finger in range(fingers):
        gate = x + SD + finger * step
        rect(POLY, gate, y - 0.47, gate + l, y + w + 0.13)

    # gate contact and its via to met2
    rect(LICON, x - 0.36, y - 0.42, x - 0.19, y - 0.25)
    rect(MCON, x - 0.36, y - 0.42, x - 0.19, y - 0.25)
    rect(NPC, x - 0.46, y - 0.52, x - 0.09, y - 0.15)
    rect(LI, x - 0.36, y - 0.5, x - 0.19, y - 0.17)
    rect(MET1, x - 0.75, y - 0.48, x - 0.13, y - 0.16)
    via1(x - 0.565, y - 0.32)

    rows = spread(y + 0.04, y + w - 0.04)
    sources, drains = [], []
    for strip in range(fingers + 1):
        left = x + strip * step + 0.06
        for row in rows:
            rect(LICON, left, row, left + 0.17, row + 0.17)
        if strip % 2 == 0:
            rect(LI, left, y - 0.87, left + 0.17, rows[-1] + 0.25)
            rect(MCON, left, y - 0.87, left + 0.17, y - 0.7)
            sources.append(left + 0.085)
        else:
            rect(LI, left, rows[0] - 0.08, left + 0.17, y + w + 0.37)
            rect(MCON, left, y + w + 0.2, left + 0.17, y + w + 0.37)
            drains.append(left + 0.085)
    rect(MET1, sources[0] - 0.145, y - 0.9, sources[-1] + 0.145, y - 0.67)
    rect(MET1, drains[0] - 0.145, y + w + 0.17, drains[-1] + 0.145, y + w + 0.4)
    return sources, drains, length


INVERTER_PAD = INVERTER_NW + 0.39
INVERTER_PFET = INVERTER_PAD + 0.39
INVERTER_NTAP = INVERTER_PFET + INVERTER_PW + 0.28


def inverter(x, y):
    """A code inverter with its nfet at y and its input and output pads on met1 at y + INVERTER_PAD."""
    drain = x + SD + INVERTER_L
    pad, pfet = y + INVERTER_PAD, y + INVERTER_PFET
    rect(DIFF, x, y, drain + SD, y + INVERTER_NW)
    rect(DIFF, x, pfet, drain + SD, pfet + INVERTER_PW)
    rect(POLY, x + SD, y - 0.13, drain, pfet + INVERTER_PW + 0.13)
    rect(POLY, x, pad - 0.17, drain, pad + 0.17)
    rect(LICON, x + 0.08, pad - 0.085, x + 0.25, pad + 0.085)
    rect(MCON, x + 0.08, pad - 0.085, x + 0.25, pad + 0.085)
    rect(NPC, x - 0.02, pad - 0.185, x + 0.35, pad + 0.185)
    rect(LI, x, pad - 0.11, x + 0.33, pad + 0.11)
    rect(MET1, x + 0.05, pad - 0.145, x + 0.28, pad + 0.145)
    low, high = [], []
    for bottom, width in ((y, INVERTER_NW), (pfet, INVERTER_PW)):
        rows = spread(bottom + 0.04, bottom + width - 0.04)
        low.append(rows[0])
        high.append(rows[-1])
        for row in rows:
            rect(LICON, x + 0.06, row, x + 0.23, row + 0.17)
            rect(LICON, drain + 0.06, row, drain + 0.23, row + 0.17)

    # sources to the rails, drains joined as the output
    rect(LI, x + 0.06, y - 0.535, x + 0.23, high[0] + 0.25)
    rect(LI, x + 0.06, low[1] - 0.08, x + 0.23, y + INVERTER_NTAP + 0.255)
    rect(LI, drain + 0.06, low[0] - 0.08, drain + 0.23, high[1] + 0.25)
    rect(MCON, drain + 0.06, pad - 0.085, drain + 0.23, pad + 0.085)
    rect(MET1, drain + 0.03, pad - 0.145, drain + 0.26, pad + 0.145)


# unit columns: dummies, 2**BITS units, dummies
columns, x = [], 0.0
for group in (None, "units", None):
    for index in range(2 ** BITS if group else EDGE_DUMMIES):
        columns.append((snap(x), index if group else None))
        x += UNIT_W + COLUMN_GAP
    x += NBIAS_GAP - COLUMN_GAP
units = [(x, index) for x, index in columns if index is not None]
first, last = columns[0][0], columns[-1][0] + UNIT_W
left_spine, right_spine = first - 0.9, last + 0.6
left_edge, right_edge = left_spine - 0.6, right_spine + 0.9


def unit_bit(index):
    """Bits are spread in mirrored pairs about the centre, so every bit's centroid lies there."""
    half = 2 ** (BITS - 1)
    distance = index - half if index >= half else half - 1 - index
    if distance == 0:
        return 0 if index < half else "t"
    return BITS - (distance & -distance).bit_length()


# array rows, bottom up: vss contact, dummy gate, vss contact, nbias gate, drain contact, then the top dummies
gate_rows = [SD, 2 * SD + UNIT_L]
contact_rows = [0.0, SD + UNIT_L, 2 * SD + 2 * UNIT_L]
top_dummy = 3 * SD + 2 * UNIT_L + 0.3
array_top = top_dummy + 2 * SD + UNIT_L
for x, index in columns:
    rect(DIFF, x, 0, x + UNIT_W, contact_rows[2] + SD)
    rect(DIFF, x, top_dummy, x + UNIT_W, array_top)
    for row in contact_rows + [top_dummy, top_dummy + SD + UNIT_L]:
        for cut in spread(x + 0.04, x + UNIT_W - 0.04):
            rect(LICON, cut, row + 0.06, cut + 0.17, row + 0.23)
    for row in contact_rows[:2]:
        rect(MCON, x + UNIT_W / 2 - 0.085, row + 0.06, x + UNIT_W / 2 + 0.085, row + 0.23)
rect(NSDM, first - 0.125, -0.14, last + 0.125, array_top + 0.125)
tap_strip(left_spine, right_spine + 0.3, -0.62, PSDM)

# vss rows and the dummy contacts, on li to the spines
for row in contact_rows[:2]:
    rect(LI, left_spine, row + 0.06, right_spine + 0.3, row + 0.23)
    rect(MET1, left_spine, row, right_spine + 0.3, row + SD)
for row in (top_dummy, top_dummy + SD + UNIT_L):
    rect(LI, left_spine, row + 0.06, right_spine + 0.3, row + 0.23)
drain_row = contact_rows[2]
rect(LI, left_spine, drain_row + 0.06, units[0][0] - NBIAS_GAP + 0.005, drain_row + 0.23)
rect(LI, units[-1][0] + UNIT_W + NBIAS_GAP - 0.005, drain_row + 0.06, right_spine + 0.3, drain_row + 0.23)

# The vss straps are tied in every column gap to cut the IR drop that the centre units would see.
for (x, _), (after, _) in zip(columns, columns[1:]):
    gap = (x + UNIT_W + after) / 2
    rect(MET1, gap - 0.13, -0.595, gap + 0.13, contact_rows[1] + SD)


def poly_contact(x, y, to_spine=None):
    """A poly contact centred at (x, y), on li that runs to a spine if one is given."""
    rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if to_spine is None:
        rect(LI, x - 0.125, y - 0.165, x + 0.125, y + 0.165)
    else:
        rect(LI, min(x - 0.085, to_spine), y - 0.165, max(x + 0.085, to_spine), y + 0.165)


# Poly rows. The dummy gates go to vss at the spines, so the nbias row is cut beside the edge dummies and
# contacted in the wider gaps there.
start, end = units[0][0], units[-1][0] + UNIT_W
nbias_row = gate_rows[1]
for bottom in (gate_rows[0], top_dummy + SD):
    rect(POLY, first - 0.44, bottom, last + 0.44, bottom + UNIT_L)
rect(POLY, start - 0.44, nbias_row, end + 0.44, nbias_row + UNIT_L)
rect(POLY, first - 0.44, nbias_row, start - NBIAS_GAP + 0.13, nbias_row + UNIT_L)
rect(POLY, end + NBIAS_GAP - 0.13, nbias_row, last + 0.44, nbias_row + UNIT_L)
for bottom in (gate_rows[0], nbias_row, top_dummy + SD):
    poly_contact(first - 0.275, bottom + UNIT_L / 2, left_spine)
    poly_contact(last + 0.275, bottom + UNIT_L / 2, right_spine + 0.3)
nbias_taps = [(start - 0.275, nbias_row + UNIT_L / 2), (end + 0.275, nbias_row + UNIT_L / 2)]

# buses above the array: nbias, then one cas net for each bit
bus_bits = ["t"] + list(range(BITS))
bus_y = {bit: snap(array_top + 0.35 + BUS_PITCH * (track + 1)) for track, bit in enumerate(bus_bits)}
bus_y["nbias"] = snap(array_top + 0.35)
bus_ends = {bit: [] for bit in bus_y}
for x, y in nbias_taps:
    poly_contact(x, y)
    rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(MET1, x - 0.13, y - 0.145, x + 0.13, bus_y["nbias"])
    via1(x, bus_y["nbias"])
    bus_ends["nbias"].append(x)
for x, index in units:
    centre, bit = x + UNIT_W / 2, unit_bit(index)
    cuts = spread(x + 0.04, x + UNIT_W - 0.04)
    rect(LI, cuts[0] - 0.08, drain_row + 0.06, cuts[-1] + 0.25, drain_row + 0.23)
    rect(MCON, centre - 0.085, drain_row + 0.06, centre + 0.085, drain_row + 0.23)
    rect(MET1, centre - 0.13, drain_row, centre + 0.13, bus_y[bit] + 0.16)
    via1(centre, bus_y[bit])
    bus_ends[bit].append(centre)

# taps between the buses and the cascodes
middle_tap = snap(bus_y[bus_bits[-1]] + 0.75)
tap_strip(left_spine, right_spine + 0.3, middle_tap, PSDM, metal=False)

# bit slices: cascode, switch pair and inverter pair above each bit's bus
cascode_y = snap(middle_tap + 1.4)
switch_y = snap(cascode_y + UNIT_W + 1.5)
switch_top = switch_y + SWITCH_FINGER_W + 0.4
fold_y = {"foldn": snap(switch_top + 0.5), "foldp": snap(switch_top + 1.3)}
jog_y = snap(switch_top + 1.9)
inverter_y = snap(switch_top + 2.4)
pad_y, vdd_y = inverter_y + INVERTER_PAD, inverter_y + INVERTER_NTAP + 0.17
pin_y = snap(inverter_y + INVERTER_NTAP + 1.0)
gaps = [x + UNIT_W + COLUMN_GAP / 2 for x, _ in units[:-1]]
cursor, ncas_end, fold_start = units[0][0], 0.0, right_edge
for bit in [BITS - 1 - n for n in range(BITS)] + ["t"]:
    trim = bit == "t"
    count = 1 if trim else 2 ** bit
    switch_w = count * UNIT_SWITCH_W
    fingers = math.ceil(switch_w / SWITCH_FINGER_W - 1e-9)
    # The trim slice leaves room left of its off switch for the via that takes its drain to vdd.
    shift = 0.6 if trim else 0.0
    reach = max(0.75, 1.23 - shift) if trim else 0.75
    drop = next(gap for gap in gaps if gap - 0.145 - reach >= cursor)
    cascode_x = drop - 0.145

    # cascode, its drop to the cas bus and its gate on the ncas line
    _, cascode_drains, cascode_length = mos(cascode_x, cascode_y, UNIT_W, CASCODE_L, count)
    rect(MET1, drop - 0.13, bus_y[bit] - 0.16, drop + 0.13, cascode_y - 0.67)
    via1(drop, bus_y[bit])
    bus_ends[bit].append(drop)
    ncas_end = cascode_x - 0.565

    # switches: off steers to foldn (vdd for the trim unit), on to foldp (foldn for the trim unit)
    off_x = snap(cascode_x + shift)
    _, off_drains, off_length = mos(off_x, switch_y, switch_w / fingers, SWITCH_L, fingers)
    on_x = snap(off_x + off_length + SWITCH_GAP)
    _, on_drains, on_length = mos(on_x, switch_y, switch_w / fingers, SWITCH_L, fingers)
    right = max(cascode_x + cascode_length, on_x + on_length)

    # steer net from the cascode's drains to both switches, switch drains up to the fold nets
    rect(MET1, min(cascode_drains[0] - 0.145, off_x), cascode_y + UNIT_W + 0.17,
         right, switch_y - 0.67)
    drain_top = switch_y + switch_w / fingers
    for drains, net in ((off_drains, "vdd" if trim else "foldn"), (on_drains, "foldn" if trim else "foldp")):
        if net == "vdd":
            vdd_x = off_x - 1.1
            rect(MET1, vdd_x - 0.13, drain_top + 0.17, drains[0], drain_top + 0.4)
            via1(vdd_x, drain_top + 0.285)
            wire(MET2, [(vdd_x, drain_top + 0.285), (vdd_x, vdd_y)])
            via1(vdd_x, vdd_y)
            continue
        riser = drains[-1]
        rect(MET1, riser - 0.13, drain_top + 0.17, riser + 0.13, fold_y[net] + 0.16)
        via1(riser, fold_y[net])
        via2(riser, fold_y[net])
        fold_start = min(fold_start, riser - 0.3)

    # inverter pair centred between the switches' gate routes, which jog on met2 above the fold nets
    middle = (off_x + on_x) / 2 - 0.565
    first_inverter = snap(max(middle - 1.48, vdd_x + 0.6) if trim else middle - 1.48)
    second_inverter = snap(first_inverter + INVERTER_PITCH)
    inverter(first_inverter, inverter_y)
    inverter(second_inverter, inverter_y)
    drain_offset = SD + INVERTER_L
    rect(MET1, first_inverter + drain_offset + 0.03, pad_y - 0.145, second_inverter + 0.28, pad_y + 0.145)
    off_route = snap(first_inverter + (drain_offset + SD + INVERTER_PITCH) / 2)
    on_route = second_inverter + drain_offset + 0.145
    for route, switch in ((off_route, off_x), (on_route, on_x)):
        via1(route, pad_y)
        wire(MET2, [(route, pad_y), (route, jog_y), (switch - 0.565, jog_y), (switch - 0.565, switch_y - 0.32)])
    code = first_inverter + 0.165
    via1(code, pad_y)
    wire(MET2, [(code, pad_y), (code, pin_y)])
    label(MET2, "trim" if trim else f"code{bit}", code, pin_y)
    cursor = right + SLICE_GAP

# bus wires
for bit, ends in bus_ends.items():
    low = left_edge if bit == "nbias" else min(ends) - 0.13
    rect(MET2, low, bus_y[bit] - 0.13, max(ends) + 0.13, bus_y[bit] + 0.13)
label(MET2, "nbias", left_edge + 0.1, bus_y["nbias"])
rect(MET2, left_edge, cascode_y - 0.48, ncas_end + 0.13, cascode_y - 0.16)
label(MET2, "ncas", left_edge + 0.1, cascode_y - 0.32)
for net, y in fold_y.items():
    rect(MET3, fold_start, y - 0.2, right_edge, y + 0.2)
    label(MET3, net, right_edge - 0.1, y)

# inverter row rails and wells, spines from the bottom taps to the vss rail
tap_strip(left_spine, right_spine + 0.3, inverter_y - 0.62, PSDM)
tap_strip(left_spine, right_spine + 0.3, inverter_y + INVERTER_NTAP, NSDM)
rect(NSDM, left_spine - 0.14, inverter_y - 0.14, right_spine + 0.44, inverter_y + INVERTER_NW + 0.125)
rect(PSDM, left_spine - 0.14, inverter_y + INVERTER_PFET - 0.125, right_spine + 0.44, inverter_y + INVERTER_NTAP - 0.14)
rect(NWELL, left_spine - 0.31, inverter_y + INVERTER_PFET - 0.18, right_spine + 0.61, inverter_y + INVERTER_NTAP + 0.52)
label(MET1, "vdd", left_spine + 0.15, vdd_y)
for spine in (left_spine, right_spine):
    rect(LI, spine, -0.535, spine + 0.3, inverter_y - 0.365)
    rect(MET1, spine, -0.595, spine + 0.3, inverter_y - 0.305)
    for y in spread(-0.5, inverter_y - 0.4, 0.5):
        rect(MCON, spine + 0.065, y, spine + 0.235, y + 0.17)
label(MET1, "vss", left_spine + 0.15, 1.0)

layout.write(output)
