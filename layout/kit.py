"""Layout canvas of the AURIM blocks"""

import pathlib
import re

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "res_marker": (66, 13), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "text": (83, 44),
}

# Cut sizes and spaces, in nm
LICON = (170, 170)
MCON = (170, 190)
VIA1 = (150, 170)
VIA2 = (200, 200)


class Canvas:
    """One top cell, drawn in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y, layer="met1_label"):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, x1, y1, x2, y2, cut):
        """Fill a box with a centred grid of square cuts on the 5 nm grid; returns the cuts' extent."""
        size, space = cut
        spans = []
        for low, high in ((x1, x2), (y1, y2)):
            count = (high - low + space) // (size + space)
            if count < 1:
                raise ValueError(f"no room for a {layer} cut in {low}..{high}")
            used = count * size + (count - 1) * space
            start = low + (high - low - used) // 10 * 5
            spans.append([start + i * (size + space) for i in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.box(layer, x, y, x + size, y + size)
        return spans[0][0], spans[1][0], spans[0][-1] + size, spans[1][-1] + size

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.cell.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


def res_high_po(canvas, x, y, width, length, head=2080):
    """Draw one res_high_po segment upwards from its body's lower left corner; returns its two ends' met1 boxes.

    The marker 66/13 is the body, so LVS reads l as its length. Each head carries one licon slot against
    the marker's edge, under li1, mcon and met1.
    """
    canvas.box("res_marker", x, y, x + width, y + length)
    canvas.box("poly", x, y - head, x + width, y + length + head)

    # Implants over body and heads, rpm at least 1.27 um wide
    middle = x + width // 2
    rpm_half = max(width // 2 + 200, 635)
    canvas.box("rpm", middle - rpm_half, y - head - 200, middle + rpm_half, y + length + head + 200)
    canvas.box("psdm", x - 110, y - head - 110, x + width + 110, y + length + head + 110)
    canvas.box("npc", x - 95, y - head - 95, x + width + 95, y + length + head + 95)

    # Contact slot of each head
    ends = []
    for low, high in ((y - 2000, y), (y + length, y + length + 2000)):
        canvas.box("licon", middle - 95, low, middle + 95, high)
        canvas.box("li1", middle - 175, low, middle + 175, high)
        mx1, my1, mx2, my2 = canvas.cuts("mcon", middle - 85, low, middle + 85, high, MCON)
        canvas.box("met1", mx1 - 60, my1 - 30, mx2 + 60, my2 + 30)
        ends.append((mx1 - 60, my1 - 30, mx2 + 60, my2 + 30))
    return ends[0], ends[1]


def cap_mim_m3_1(canvas, x, y, width, length):
    """Draw one cap_mim_m3_1 from its capm's lower left corner; returns its met4 top and met3 bottom plates."""
    canvas.box("capm", x, y, x + width, y + length)
    bottom = (x - 500, y - 500, x + width + 500, y + length + 500)
    canvas.box("met3", *bottom)
    canvas.cuts("via3", x + 600, y + 600, x + width - 600, y + length - 600, (200, 800))
    top = (x + 300, y + 300, x + width - 300, y + length - 300)
    canvas.box("met4", *top)
    return top, bottom


def contact_row(canvas, x1, x2, y, metal=None):
    """Draw a diffusion contact row with its li1, and mcon and met1 over the metal span or the whole row."""
    lx1, ly1, lx2, ly2 = canvas.cuts("licon", x1, y[0], x2, y[1], LICON)
    canvas.box("li1", lx1 - 80, ly1, lx2 + 80, ly2)
    metal = metal or (lx1 - 80, lx2 + 80)
    mx1, my1, mx2, my2 = canvas.cuts("mcon", metal[0], ly1, metal[1], ly2, MCON)
    canvas.box("met1", mx1 - 60, my1 - 30, mx2 + 60, my2 + 30)
    return mx1 - 60, my1 - 30, mx2 + 60, my2 + 30


# MOS fingers, in nm: each contact column's diffusion is 0.3 um wide, its cut 0.07 um from the gate
CONTACT_REGION = 300
GATE_GAP = 70
DIFFUSION_SPACE = 270
GATE_PAD = 500
IMPLANTS = {"nfet": ("nsdm", "psdm"), "pfet": ("psdm", "nsdm")}


def contact_column(canvas, x, y1, y2, metal=None):
    """Draw a diffusion contact column centred at x over y1..y2; returns its met1 box.

    Its li1 runs the whole column, its mcon and met1 only over the metal span when one is given.
    """
    lx1, ly1, lx2, ly2 = canvas.cuts("licon", x - 85, y1, x + 85, y2, LICON)
    canvas.box("li1", lx1, ly1 - 80, lx2, ly2 + 80)
    metal = metal or (ly1, ly2)
    mx1, my1, mx2, my2 = canvas.cuts("mcon", x - 85, metal[0], x + 85, metal[1], MCON)
    canvas.box("met1", mx1 - 45, my1 - 60, mx2 + 45, my2 + 60)
    return mx1 - 45, my1 - 60, mx2 + 45, my2 + 60


def finger_pitch(length):
    return 2 * CONTACT_REGION + length + DIFFUSION_SPACE


def mos_finger(canvas, kind, x, y, width, length, gate_top, mirrored=False, drain_metal=None):
    """Draw one finger from its diffusion's lower left corner with its gate up to gate_top; returns its source and drain met1.

    The source column is on the left, or on the right when mirrored. Each finger has its own diffusion,
    so its junctions are those of a lone device, as the schematic's ad and as give them. The drain's
    met1 covers only drain_metal when given.
    """
    right = x + 2 * CONTACT_REGION + length
    canvas.box("diff", x, y, right, y + width)
    canvas.box(IMPLANTS[kind][0], x - 125, y - 125, right + 125, y + width + 125)
    gate = x + CONTACT_REGION
    canvas.box("poly", gate, y - 130, gate + length, gate_top)
    source_x, drain_x = gate - GATE_GAP - 85, gate + length + GATE_GAP + 85
    if mirrored:
        source_x, drain_x = drain_x, source_x
    source = contact_column(canvas, source_x, y + 60, y + width - 60)
    drain = contact_column(canvas, drain_x, y + 60, y + width - 60, drain_metal)
    return source, drain


def mos_device(canvas, kind, x, y, fingers, width, length):
    """Draw a device of equal fingers, its gates joined by a poly strap above them with the contact at the left end.

    Every second finger is mirrored, so that drains face drains and sources face sources across the gaps.
    x is the gate contact's left edge and y the diffusion's bottom. Returns the fingers' (source, drain)
    met1 boxes, the gate contact's met1 box and the device's right edge.
    """
    strap = y + width + 150
    first = x + GATE_PAD
    columns = []
    for index in range(fingers):
        columns.append(mos_finger(canvas, kind, first + index * finger_pitch(length), y, width, length, strap + 330,
                                  mirrored=index % 2 == 1))
    right = first + fingers * finger_pitch(length) - DIFFUSION_SPACE

    # Strap and its contact
    canvas.box("poly", x, strap, right - CONTACT_REGION, strap + 330)
    canvas.box("licon", x + 80, strap + 80, x + 250, strap + 250)
    canvas.box("npc", x - 20, strap - 20, x + 350, strap + 350)
    canvas.box("li1", x + 80, strap, x + 250, strap + 330)
    canvas.box("mcon", x + 80, strap + 80, x + 250, strap + 250)
    gate = (x + 35, strap + 20, x + 295, strap + 310)
    canvas.box("met1", *gate)
    return columns, gate, right


def tap_strip(canvas, kind, x1, x2, y1, y2):
    """Draw the body tap strip of a row of kind's devices with its contact row; returns the row's met1 box."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box(IMPLANTS[kind][1], x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    return contact_row(canvas, x1 + 120, x2 - 120, (y1 + 120, y2 - 120))


# Wired canvas

# Least spacing in nm of two nets' boxes on each metal that a wired canvas checks
SPACING = {"met1": 140, "met2": 140, "met3": 300, "met4": 300}


class WiredCanvas(Canvas):
    """A canvas that keeps the net of each metal box, so that a script can refuse its own shorts."""

    def __init__(self, name, spacing=SPACING):
        super().__init__(name)
        self.spacing = spacing
        self.net = None
        self.metal = []

    def on(self, net):
        self.net = net
        return self

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, x1, y1, x2, y2)
        if layer in self.spacing:
            self.metal.append([layer, self.net, (x1, y1, x2, y2)])

    def retag(self, box, net, layer="met1"):
        """Give the box that a device drew on layer its terminal's net."""
        for item in self.metal:
            if item[0] == layer and item[2] == tuple(box):
                item[1] = net

    def check_shorts(self):
        """Raise if boxes of two nets on one metal come closer than its spacing."""
        for layer, space in self.spacing.items():
            boxes = sorted((box, net) for name, net, box in self.metal if name == layer)
            for index, (box, net) in enumerate(boxes):
                for other, other_net in boxes[index + 1:]:
                    if other[0] >= box[2] + space:
                        break
                    if other_net != net and other[1] < box[3] + space and box[1] < other[3] + space:
                        raise ValueError(f"{layer}: {net} at {box} and {other_net} at {other} are too close")


def schematic_devices(netlist, skip=None):
    """Devices of a block's schematic as {name: (model, nets, width, length)}, sizes in nm, less those that skip matches."""
    found = {}
    body = pathlib.Path(netlist).read_text().split(".subckt", 1)[1]
    for line in body.splitlines()[1:]:
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X") or (skip and re.match(skip, words[0])):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        size = dict(re.findall(r"\b(w|l)=([\d.]+)", line.lower()))
        found[words[0]] = (model, words[1:words.index(model)], round(float(size["w"]) * 1000),
                           round(float(size["l"]) * 1000))
    return found
