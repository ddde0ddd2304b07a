# sky130 layer numbers and the few drawing steps that every block script repeats
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44), "rpm": (86, 20),
    "urpm": (79, 20), "poly_res_id": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size, spacing and the enclosure of the metal above it
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}
# Square pads, large enough for the enclosure of the cuts on both sides and for met3's minimum area.
LANDING = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}


def snap(value):
    """Onto the 5 nm manufacturing grid."""
    return round(value * 200) / 200


class Cell:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x1, y1, x2, y2, margin=0.0):
        """As many cuts as fit in the box, centred in it, at least margin from its edges."""
        size, space = CUTS[layer]

        def places(low, high):
            count = max(1, int((high - low - 2 * margin - size) // (size + space)) + 1)
            start = snap((low + high - count * size - (count - 1) * space) / 2)
            return [start + number * (size + space) + size / 2 for number in range(count)]

        for x in places(x1, x2):
            for y in places(y1, y2):
                self.square(layer, x, y, size)

    def via(self, x, y, low, high):
        """Cuts and landing pads from layer low up to layer high at one point."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for level in levels:
            self.square(level, x, y, LANDING[level])
        for level in levels[1:]:
            self.square(VIA_BELOW[level], x, y, CUTS[VIA_BELOW[level]][0])

    def pin(self, layer, name, x1, y1, x2, y2):
        """A port: its metal, the pin shape over it and the label in its middle."""
        self.rect(layer, x1, y1, x2, y2)
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.DText(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))

    def write(self, path):
        self.layout.write(path)
