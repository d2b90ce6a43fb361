"""Layout canvas of the AURIM blocks"""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "res_marker": (66, 13), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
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


def contact_row(canvas, x1, x2, y, metal=None):
    """Draw a diffusion contact row with its li1, and mcon and met1 over the metal span or the whole row."""
    lx1, ly1, lx2, ly2 = canvas.cuts("licon", x1, y[0], x2, y[1], LICON)
    canvas.box("li1", lx1 - 80, ly1, lx2 + 80, ly2)
    metal = metal or (lx1 - 80, lx2 + 80)
    mx1, my1, mx2, my2 = canvas.cuts("mcon", metal[0], ly1, metal[1], ly2, MCON)
    canvas.box("met1", mx1 - 60, my1 - 30, mx2 + 60, my2 + 30)
    return mx1 - 60, my1 - 30, mx2 + 60, my2 + 30
