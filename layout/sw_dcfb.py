# sw_dcfb layout, drawn from sky130 layers with klayout.db
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import Cell, snap  # noqa: E402

# sizes in um, as in spice/sw_dcfb.spice
RESERVOIR, RESERVOIR_GAP, RESERVOIR_MARGIN = 50.0, 1.0, 1.0
CF, CF_LENGTH, CF_MARGIN = 44.6, 44.6, 0.2
RF_W, RF_STRIP, RF_STRIPS, RF_PITCH = 0.35, 40.0, 25, 1.0
RESET_W, RESET_L = 1.0, 30.0
# Magic wants 2.16 um of contact head, takes 0.08 um of it from the poly.res marker and extracts l as the marker's length.
HEAD = 2.08
VIA3_PITCH = 2.0
# Magic counts met4 over a top plate as met4 to met3 on top of the MIM device, although capm shields it,
# so Cf's top plate is contacted by one strap to keep that false out-to-inn share small.
STRAP = 1.0
COLUMN_GAP = 1.5
TOP = 103.5

# rows of the switches and logic, from the substrate tap up
TAP_Y = 31.3
TRACK = 0.6
SD = 0.29

cell = Cell("sw_dcfb")
rect, square, cuts, via, pin = cell.rect, cell.square, cell.cuts, cell.via, cell.pin


def via1(x, y):
    square("via1", x, y, 0.15)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    square("via2", x, y, 0.2)


def via3_field(x1, y1, x2, y2):
    def places(low, high):
        count = int((high - low - 1.0) // VIA3_PITCH) + 1
        start = snap((low + high - (count - 1) * VIA3_PITCH) / 2)
        return [start + number * VIA3_PITCH for number in range(count)]

    for x in places(x1, x2):
        for y in places(y1, y2):
            square("via3", x, y, 0.2)


def mim(x, y, side, margin, strap=None, length=None):
    """A MIM on a square met3 plate, with met4 over the whole top plate or as one strap centred on x = strap.
    A shorter length keeps the top plate at the plate's upper edge."""
    length = length or side
    bottom = y + side - length
    rect("capm", x, bottom, x + side, y + side)
    rect("met3", x - margin, y - margin, x + side + margin, y + side + margin)
    if strap is None:
        rect("met4", x, bottom, x + side, y + side)
        via3_field(x, bottom, x + side, y + side)
        return
    rect("met4", strap - STRAP / 2, y, strap + STRAP / 2, y + side)
    via3_field(strap - 0.5, bottom, strap + 0.5, y + side)


# vref reservoir: four squares on one vss plate, top plates joined in met4
step = RESERVOIR + RESERVOIR_GAP
for column in range(2):
    for row in range(2):
        corner = RESERVOIR_MARGIN + column * step, RESERVOIR_MARGIN + row * step
        rect("capm", *corner, corner[0] + RESERVOIR, corner[1] + RESERVOIR)
        via3_field(*corner, corner[0] + RESERVOIR, corner[1] + RESERVOIR)
plate = 2 * RESERVOIR_MARGIN + step + RESERVOIR
reservoir_edge = plate - RESERVOIR_MARGIN
rect("met3", 0, 0, plate, plate)
rect("met4", RESERVOIR_MARGIN, RESERVOIR_MARGIN, reservoir_edge, reservoir_edge)
pin("met3", "vss", 0, 50, RESERVOIR_MARGIN, 53)
pin("met4", "vref", 20, reservoir_edge - 0.5, 22, TOP)

# Cf: met3 bottom plate on out, met4 top plate on inn
X0 = plate + COLUMN_GAP
INN_X = X0 + 8.7
cf_x, cf_y = X0 + CF_MARGIN * 2, plate - CF_MARGIN - CF
mim(cf_x, cf_y, CF, CF_MARGIN, strap=INN_X, length=CF_LENGTH)
cf_right = cf_x + CF + CF_MARGIN
pin("met4", "inn", INN_X - STRAP / 2, cf_y + CF - 0.5, INN_X + STRAP / 2, TOP)


# poly resistors

def resistor(x, y, w, body):
    """A strip along x with its body from x to x + body; returns its two contact heads."""
    rect("poly", x - HEAD, y - w / 2, x + body + HEAD, y + w / 2)
    rect("polyres", x, y - w / 2, x + body, y + w / 2)
    heads = []
    for inner, outer in ((x, x - HEAD), (x + body, x + body + HEAD)):
        end = outer + (0.08 if outer < inner else -0.08)
        rect("licon", inner, y - 0.095, end, y + 0.095)
        rect("li", inner, y - 0.175, outer, y + 0.175)
        heads.append((snap((inner + outer) / 2), y))
    return heads


def head_contact(head, top="met1"):
    square("mcon", *head, 0.17)
    rect("met1", head[0] - 0.3, head[1] - 0.145, head[0] + 0.3, head[1] + 0.145)
    if top != "met1":
        via(*head, "met1", top)


def bridge(first, second):
    rect("li", first[0] - HEAD / 2, min(first[1], second[1]) - 0.175, first[0] + HEAD / 2,
         max(first[1], second[1]) + 0.175)


# The out head sits under the out trunk, at the right edge of Cf's plate.
out_x = cf_right - 0.5
rf_x = out_x - HEAD / 2 - RF_STRIP
strips = [resistor(rf_x, 1.0 + number * RF_PITCH, RF_W, RF_STRIP) for number in range(RF_STRIPS + 2)]
dummies, active = [strips[0], strips[-1]], strips[1:-1][::-1]
for number, (left, right) in enumerate(active[:-1]):
    following = active[number + 1]
    bridge(*((left, following[0]) if number % 2 == 0 else (right, following[1])))
rf_out, rf_gate = active[0][1], active[-1][0]

# dummies tied to vss at both ends, and a vss rail on the left
rail_x = rf_x - HEAD - 0.7
for left, right in dummies:
    head_contact(left)
    head_contact(right)
    rect("met1", rail_x, left[1] - 0.15, right[0], left[1] + 0.15)
rect("met1", rail_x - 0.2, dummies[0][0][1] - 0.15, rail_x + 0.2, dummies[1][0][1] + 0.15)

# reset resistor, inn head under the inn trunk
reset_y = dummies[1][0][1] + 1.5
reset_inn, reset_end = resistor(INN_X + HEAD / 2, reset_y, RESET_W, RESET_L)
RESET_X = reset_end[0]
resistor_box = (rf_x - HEAD, 1.0 - RF_W / 2, rf_x + RF_STRIP + HEAD, reset_y + RESET_W / 2)
for layer, margin in (("rpm", 0.3), ("psdm", 0.2), ("npc", 0.15)):
    rect(layer, resistor_box[0] - margin, resistor_box[1] - margin, resistor_box[2] + margin,
         resistor_box[3] + margin)
right_edge = snap(resistor_box[2] + 0.3)


# switch and logic rows
L = {1: TAP_Y + 2.0, 2: TAP_Y + 1.4, 3: TAP_Y + 0.8}
YN = L[1] + 5.0 + TRACK
YP = YN + 6.7
U = {1: YP + 5.0 + TRACK, 2: YP + 5.0 + 2 * TRACK, 3: YP + 5.0 + 3 * TRACK}
WELL_TAP_Y = U[3] + 0.8
# pd and pd_b share the heights of trim_b and decide_b, to the right of where those end
GATE_TRACKS = {"zero": 1.3, "trim_b": 1.9, "decide": 2.5, "decide_b": 4.3, "trim": 4.9, "zero_b": 5.5,
               "pd": 1.9, "pd_b": 4.3}
PINNED = ("trim", "zero", "pd")
LOW, HIGH = YN + 3.1, YN + 3.7
channel, lower, upper = {}, {}, {}


def mos(kind, x, w, l, fingers):
    """Diffusion, fingers and strip contacts; N devices hang from YN and P devices stand on YP."""
    y1 = YN - w if kind == "n" else YP
    length = fingers * (l + SD) + SD
    rect("diff", x, y1, x + length, y1 + w)
    strips = [snap(x + SD / 2 + number * (l + SD)) for number in range(fingers + 1)]
    gates = [snap(x + SD + number * (l + SD)) for number in range(fingers)]
    for gate in gates:
        rect("poly", gate, y1 - 0.13, gate + l, y1 + w + 0.13)
    for strip in strips:
        cuts("licon", strip - 0.085, y1, strip + 0.085, y1 + w, margin=0.1)
        rect("li", strip - 0.085, y1 - 0.05, strip + 0.085, y1 + w + 0.05)
    return strips, gates, y1, length


def poly_contact(x, y, x1, x2, net):
    """A gate pad at (x, y) on a poly bar from x1 to x2, joined to the channel track of net."""
    rect("poly", x1, y - 0.15, x2, y + 0.15)
    square("licon", x, y, 0.17)
    square("npc", x, y, 0.37)
    rect("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    square("mcon", x, y, 0.17)
    rect("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
    channel.setdefault(net, []).append((x, y))


def switch(kind, x, w, l, fingers, nets, gate, lvt=True):
    """A pass device: its gate bar faces the channel, its strips run out to their source and drain tracks."""
    strips, gates, y1, length = mos(kind, x, w, l, fingers)
    tracks, levels = (lower, L) if kind == "n" else (upper, U)
    for number, strip in enumerate(strips):
        net, level = nets[number % 2]
        cuts("mcon", strip - 0.085, y1, strip + 0.085, y1 + w, margin=0.1)
        track = levels[level]
        rect("met1", strip - 0.13, min(track - 0.16, y1), strip + 0.13, max(track + 0.16, y1 + w))
        via1(strip, track)
        tracks.setdefault(net, {"level": level, "x": []})["x"].append(strip)
    bar = (YN + 0.35, YN + 0.75) if kind == "n" else (YP - 0.75, YP - 0.35)
    centre = snap((gates[0] + gates[-1] + l) / 2)
    x1, x2 = min(gates[0], centre - 0.175), max(gates[-1] + l, centre + 0.175)
    for gate_x in gates:
        rect("poly", gate_x, min(bar[0], y1), gate_x + l, max(bar[1], y1 + w))
    rect("poly", x1, bar[0], x2, bar[1])
    poly_contact(centre, (bar[0] + bar[1]) / 2, x1, x2, gate)
    if lvt:
        rect("lvtn", x - 0.18, y1 - 0.18, x + length + 0.18, y1 + w + 0.18)
    return x + length


def rail(strip, y1, w, kind):
    """A logic source strip on li, down to the substrate tap or up to the well tap."""
    if kind == "n":
        rect("li", strip - 0.085, TAP_Y, strip + 0.085, y1 + w)
    else:
        rect("li", strip - 0.085, y1, strip + 0.085, WELL_TAP_Y)


def logic(x, nw, pw, fingers):
    """Gates shared by both rows, as in a standard cell."""
    n_strips, gates, ny, _ = mos("n", x, nw, 0.15, fingers)
    p_strips, _, py, length = mos("p", x, pw, 0.15, fingers)
    for gate in gates:
        rect("poly", gate, ny + nw, gate + 0.15, py)
    rail(n_strips[0], ny, nw, "n")
    rail(p_strips[0], py, pw, "p")
    return n_strips, p_strips, gates, ny, py, x + length


def output_pad(x, y, net):
    square("mcon", x, y, 0.17)
    rect("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
    channel.setdefault(net, []).append((x, y))


def inverter(x, nw, pw, nets, input_y, output_y):
    n_strips, p_strips, gates, ny, py, right = logic(x, nw, pw, 1)
    rect("li", n_strips[1] - 0.085, ny, n_strips[1] + 0.085, py + pw)
    poly_contact(n_strips[0], input_y, n_strips[0] - 0.165, gates[0] + 0.15, nets[0])
    output_pad(n_strips[1], output_y, nets[1])
    return right


def nor(x, input_y, output_y):
    """decide from trim_b and zero: N fingers in parallel about the middle strip, P fingers in series."""
    n_strips, p_strips, gates, ny, py, right = logic(x, 0.42, 2.0, 2)
    rail(n_strips[2], ny, 0.42, "n")
    rect("li", n_strips[1] - 0.085, ny, n_strips[1] + 0.085, output_y + 0.085)
    rect("li", p_strips[2] - 0.085, output_y - 0.085, p_strips[2] + 0.085, py + 2.0)
    rect("li", n_strips[1] - 0.085, output_y - 0.085, p_strips[2] + 0.085, output_y + 0.085)
    poly_contact(n_strips[0], input_y, n_strips[0] - 0.165, gates[0] + 0.15, "trim_b")
    poly_contact(n_strips[2], input_y, gates[1], n_strips[2] + 0.165, "zero")
    output_pad(n_strips[1], output_y, "decide")
    return right


# pass gates: inn to vref, the Rf gate, the reset gate
ref_x = X0 + 2.6
switch("n", ref_x, 5.0, 0.15, 8, [("vref", 2), ("inn", 1)], "decide")
switch("p", ref_x, 5.0, 0.35, 8, [("vref", 2), ("inn", 1)], "decide_b")
rf_gate_x = INN_X + 0.9
switch("n", rf_gate_x, 1.0, 0.15, 1, [("inn", 1), ("rfgate", 3)], "trim_b")
right = switch("p", rf_gate_x, 2.0, 0.35, 1, [("inn", 1), ("rfgate", 3)], "trim")
reset_gate_x = RESET_X + 0.9
switch("n", reset_gate_x, 1.0, 0.15, 1, [("reset", 2), ("out", 1)], "zero", lvt=False)
reset_right = switch("p", reset_gate_x, 2.0, 0.35, 1, [("reset", 2), ("out", 1)], "zero_b")

# gate drive
right = inverter(right + 1.0, 0.42, 1.0, ("trim", "trim_b"), LOW, LOW)
right = nor(right + 0.7, LOW, HIGH)
right = inverter(right + 0.7, 0.84, 2.0, ("decide", "decide_b"), HIGH, HIGH)
right = inverter(right + 0.7, 0.42, 1.0, ("zero", "zero_b"), LOW, HIGH)
right = inverter(right + 0.7, 0.42, 1.0, ("pd", "pd_b"), LOW, HIGH)

# power-down gate, out to vref
down_x = right + 0.9
switch("n", down_x, 1.0, 0.15, 1, [("vref", 2), ("out", 1)], "pd", lvt=False)
switch("p", down_x, 2.0, 0.35, 1, [("vref", 2), ("out", 1)], "pd_b")

# channel: one met2 track for each gate net, with met1 risers from the pads
for net, offset in GATE_TRACKS.items():
    y = YN + offset
    xs = [x for x, _ in channel[net]]
    for x, pad_y in channel[net]:
        rect("met1", x - 0.13, min(pad_y, y) - 0.16, x + 0.13, max(pad_y, y) + 0.16)
        via1(x, y)
    end = right_edge if net in PINNED else max(xs) + 0.2
    rect("met2", min(xs) - 0.2, y - 0.15, end, y + 0.15)
    if net in PINNED:
        pin("met2", net, right_edge - 0.8, y - 0.15, right_edge, y + 0.15)

# source and drain tracks, and the met3 trunks that join them
RF_TRUNK, VREF_TRUNK = X0 + 0.5, X0 + 1.6
TRUNKS = {"rfgate": RF_TRUNK, "vref": VREF_TRUNK, "inn": INN_X, "reset": RESET_X, "out": out_x}
for tracks, levels in ((lower, L), (upper, U)):
    for net, track in tracks.items():
        y, xs = levels[track["level"]], track["x"] + [TRUNKS[net]]
        rect("met2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        via2(TRUNKS[net], y)


def trunk(x, y1, y2):
    rect("met3", x - 0.3, y1, x + 0.3, y2)


# rfgate: down the left side to the last strip of Rf
trunk(RF_TRUNK, rf_gate[1] - 0.25, U[3] + 0.3)
rect("met3", RF_TRUNK - 0.3, rf_gate[1] - 0.25, rf_gate[0] + 0.25, rf_gate[1] + 0.25)
head_contact(rf_gate, "met3")

# vref: met4 strap from the reservoir's top plates
vref_y = U[3] + 0.7
trunk(VREF_TRUNK, L[2] - 0.3, vref_y + 0.3)
rect("met4", reservoir_edge - 0.5, vref_y - 0.3, VREF_TRUNK + 0.3, vref_y + 0.3)
square("via3", VREF_TRUNK, vref_y, 0.2)

# inn: from the reset resistor up to a met4 strap from the top plate of Cf
# The strap crosses only Cf's 0.2 um plate margin, and the trunk stays 1.34 um from the MIM (capm.11).
inn_y = cf_y - CF_MARGIN - 2.5
trunk(INN_X, reset_y - 0.25, inn_y + 0.3)
rect("met4", INN_X - 0.3, inn_y - 0.3, INN_X + 0.3, cf_y + 0.5)
square("via3", INN_X, inn_y, 0.2)
head_contact(reset_inn, "met3")

# reset and out
trunk(RESET_X, reset_y - 0.25, U[2] + 0.3)
head_contact(reset_end, "met3")
rect("met3", out_x - 0.5, rf_out[1] - 0.25, out_x + 0.5, cf_y)
head_contact(rf_out, "met3")
pin("met3", "out", cf_right - 0.5, cf_y + 20, right_edge, cf_y + 22)


# taps, wells and implants
def tap_strip(x1, x2, y, implant):
    rect("tap", x1, y - 0.25, x2, y + 0.25)
    rect(implant, x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
    cuts("licon", x1, y - 0.085, x2, y + 0.085, margin=0.1)
    rect("li", x1, y - 0.17, x2, y + 0.17)
    cuts("mcon", x1, y - 0.085, x2, y + 0.085, margin=0.1)
    rect("met1", x1, y - 0.2, x2, y + 0.2)


tap_strip(X0 + 1.0, reset_right + 0.6, TAP_Y, "psdm")
well_right = reset_right + 1.0
tap_strip(X0 + 2.2, well_right - 0.4, WELL_TAP_Y, "nsdm")
rect("nwell", X0 + 1.8, YN + 4.0, well_right, WELL_TAP_Y + 0.6)
rect("met1", well_right - 0.4, WELL_TAP_Y - 0.2, right_edge, WELL_TAP_Y + 0.2)
pin("met1", "vdd", right_edge - 0.8, WELL_TAP_Y - 0.2, right_edge, WELL_TAP_Y + 0.2)
rect("nsdm", ref_x - 0.125, YN - 5.125, reset_right + 0.125, YN + 0.125)
rect("psdm", ref_x - 0.125, YP - 0.125, reset_right + 0.125, YP + 5.125)

# vss: the tap rail and the dummies' rail into the reservoir's plate
for x, y in ((X0 + 1.2, TAP_Y), (rail_x, 14.0)):
    via1(x, y)
    rect("met2", reservoir_edge + 0.4, y - 0.15, x + 0.13, y + 0.15)
    via2(reservoir_edge + 0.6, y)

cell.write(output)
