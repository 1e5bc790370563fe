# ============================================================================
# painter.py    drawing helpers shared by the layouts of the drawn blocks
# ============================================================================

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "met1.label": (68, 5), "met2.label": (69, 5),
}

GRID = 0.005
CUT = 0.17          # licon and mcon
IMPLANT = 0.125     # select enclosure of diffusion and tap (nsd.5a, psd.5a)

# Precision resistor heads. The contact is the kit's 0.19 x 2.0 um cut, and
# the head poly runs 2.2 um past the resistor marker so that Magic's terminal
# keeps its 2.16 um minimum.
RES_W = 0.35
HEAD = 2.2
RES_CUT = (0.19, 2.0)
RES_PITCH = 1.0


def snap(value):
    return round(value / GRID) * GRID


class Painter:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.DBox(
            snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def mcon(self, x, y):
        self.cut("mcon", x, y)
        self.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via(self, x, y):
        self.cut("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.cut("via3", x, y, 0.2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def poly_contact(self, x, y):
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.cut("licon", x, y)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def licon_row(self, x1, x2, y):
        """Row of diffusion contacts across [x1, x2], li bar over them.
        Returns the bar's x extent."""
        count = max(1, int((x2 - x1 - 0.14 + 0.17) / 0.34 + 1e-6))
        span = count * 0.34 - 0.17
        first = snap((x1 + x2) / 2 - span / 2) + CUT / 2
        for number in range(count):
            self.cut("licon", first + number * 0.34, y)
        left, right = first - CUT / 2 - 0.08, first + span - CUT / 2 + 0.08
        self.box("li", left, y - 0.085, right, y + 0.085)
        return left, right

    def tap_strip(self, x1, x2, tap, implant):
        """Tap over [x1, x2] between tap = (y1, y2), li over it, licon and
        mcon every 0.5 um; the select encloses it on all four sides."""
        self.box("tap", x1, tap[0], x2, tap[1])
        self.box(implant, x1 - IMPLANT, tap[0] - IMPLANT, x2 + IMPLANT, tap[1] + IMPLANT)
        self.box("li", x1, tap[0], x2, tap[1])
        x = x1 + 0.3
        while x < x2 - 0.3:
            self.cut("licon", x, sum(tap) / 2)
            self.cut("mcon", x, sum(tap) / 2)
            x += 0.5

    def li_column(self, x, y1, y2):
        self.box("li", x - 0.085, min(y1, y2), x + 0.085, max(y1, y2))

    def resistor(self, x, y1, piece, segments):
        """res_high_po segments of one length side by side from x, in series
        through met1 links alternately at the top and the bottom. Returns
        each segment's (bottom head, top head) centres."""
        ends = []
        for number in range(segments):
            centre = x + number * RES_PITCH
            left, right = centre - RES_W / 2, centre + RES_W / 2
            y2 = y1 + piece
            self.box("polyres", left, y1, right, y2)
            self.box("poly", left, y1 - HEAD, right, y2 + HEAD)
            heads = []
            for tip, inward in ((y1 - HEAD, 1), (y2 + HEAD, -1)):
                cut_y1 = tip + inward * 0.08
                cut_y2 = cut_y1 + inward * RES_CUT[1]
                self.box("licon", centre - RES_CUT[0] / 2, cut_y1, centre + RES_CUT[0] / 2, cut_y2)
                self.box("li", left, tip, right, cut_y2 + inward * 0.08)
                count = int((RES_CUT[1] - CUT) / 0.36) + 1
                middle = (cut_y1 + cut_y2) / 2
                start = snap(middle - (count - 1) * 0.18)
                for index in range(count):
                    self.cut("mcon", centre, start + index * 0.36)
                self.box("met1", centre - 0.145, start - 0.145, centre + 0.145,
                         start + (count - 1) * 0.36 + 0.145)
                heads.append((centre, snap(middle)))
            ends.append(heads)

        # series links
        for number in range(segments - 1):
            end = 1 if number % 2 == 0 else 0
            (xa, ya), (xb, _) = ends[number][end], ends[number + 1][end]
            self.box("met1", xa - 0.145, ya - 0.15, xb + 0.145, ya + 0.15)

        # implant, npc and marker over the whole resistor
        x2 = x + (segments - 1) * RES_PITCH
        y2 = y1 + piece
        self.box("psdm", x - RES_W / 2 - 0.11, y1 - HEAD - 0.11, x2 + RES_W / 2 + 0.11, y2 + HEAD + 0.11)
        self.box("npc", x - RES_W / 2 - 0.095, y1 - HEAD - 0.095, x2 + RES_W / 2 + 0.095, y2 + HEAD + 0.095)
        self.box("rpm", x - 0.635, y1 - HEAD - 0.2, x2 + 0.635, y2 + HEAD + 0.2)
        return ends
