# ============================================================================
# tdc_line.py    delay line layout, elements 0 to 17 and line bias
# ============================================================================

import sys

import klayout.db as db

import tdc_linebias
from painter import CUT, IMPLANT, Painter, snap

UNITS = 9           # starving units a stage, as cells/tdc_delay.sp
ELEMENTS = 18

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

GATE = 0.15         # channel length
INNER = 0.28        # contacted region between two gates
END = 0.29          # contacted region at a strip's end
GAP = 0.27          # diffusion to diffusion
ENDCAP = 0.13       # poly past diffusion


class LinePainter(Painter):
    def licons(self, x, y1, y2):
        """Column of diffusion contacts on one region, li over them."""
        count = max(1, int((y2 - y1 - 0.08 + 0.17) // 0.34))
        span = count * 0.34 - 0.17
        first = (y1 + y2) / 2 - span / 2 + CUT / 2
        for number in range(count):
            self.cut("licon", x, first + number * 0.34)
        self.box("li", x - 0.085, y1, x + 0.085, y2)

    # ------------------------------------------------------------------------
    # Transistor strip
    # ------------------------------------------------------------------------
    def strip(self, x0, y0, width, gates, kind):
        """Diffusion strip with the given number of gates, bottom left at
        (x0, y0). Returns the region centres and the gate centres."""
        regions, centres = [], []
        x = x0
        for number in range(gates + 1):
            size = END if number in (0, gates) else INNER
            regions.append(x + (0.145 if number == 0 else size / 2 if number < gates else END - 0.145))
            x += size
            if number < gates:
                centres.append(x + GATE / 2)
                self.box("poly", x, y0 - ENDCAP, x + GATE, y0 + width + ENDCAP)
                x += GATE
        self.box("diff", x0, y0, x, y0 + width)
        self.box("nsdm" if kind == "n" else "psdm",
                 x0 - IMPLANT, y0 - IMPLANT, x + IMPLANT, y0 + width + IMPLANT)
        for centre in regions:
            self.licons(centre, y0 + 0.0, y0 + width)
        return regions, centres, x


# ----------------------------------------------------------------------------
# Delay element
# ----------------------------------------------------------------------------
PITCH = 7.4

# rows, bottom to top (um)
VSS_RAIL = (0.0, 0.44)
PTAP = (0.10, 0.38)
VBN_BUS = (0.60, 0.90)
BIAS_CUT_N = 0.75
N_BAR = (1.00, 1.17)
N_Y0 = 1.30
NS_STRAP = (2.10, 2.40)
TRACK = 3.445
OUT_TRACK = (3.32, 3.57)
NWELL = (3.85, 7.65)
PS_STRAP = (4.10, 4.40)
P_BAR = (4.20, 4.37)
P_TOP = 6.20
VBP_BAR = (6.33, 6.50)
BIAS_CUT_P = 6.75
VBP_BUS = (6.60, 6.90)
NTAP = (7.14, 7.42)
VDD_RAIL = (7.06, 7.50)


def element(paint, x, last=False):
    """One delay element with its left edge at x. Returns the pin points
    (IN pad, MID pad, OUT track end)."""
    # NMOS: switch (NS, IN, MID) and the starving strip with XMN2 at its end
    n1_regions, n1_gates, n1_right = paint.strip(x + 0.5, N_Y0, 1.7, 1, "n")
    x_in = n1_gates[0]
    ns_sw, mid_n = n1_regions
    a_x0 = x + 6.67 - (2 * END + UNITS * INNER + (UNITS + 1) * GATE)
    a_regions, a_gates, _ = paint.strip(a_x0, N_Y0, 0.42, UNITS + 1, "n")
    x_g = a_gates[-1]
    x_out = a_regions[-1]
    paint.box("poly", a_gates[0] - GATE / 2, N_BAR[0], a_gates[UNITS - 1] + GATE / 2, N_BAR[1])

    # PMOS: reset pull-up (VDD, IN, MID), starving strip, switch (PS, MID, OUT, MID, PS)
    p1_regions, p1_gates, _ = paint.strip(x + 0.5, P_TOP - 0.42, 0.42, 1, "p")
    vdd_reset, mid_p = p1_regions
    s_x0 = x_g - GATE / 2 - END - GAP - (2 * END + (UNITS - 1) * INNER + UNITS * GATE)
    s_regions, s_gates, _ = paint.strip(s_x0, P_TOP - 0.84, 0.84, UNITS, "p")
    paint.box("poly", s_gates[0] - GATE / 2, VBP_BAR[0], s_gates[-1] + GATE / 2, VBP_BAR[1])
    w_regions, w_gates, _ = paint.strip(x_g - GATE / 2 - END, P_TOP - 1.7, 1.7, 2, "p")
    paint.box("poly", w_gates[0] - GATE / 2, P_BAR[0], w_gates[1] + GATE / 2, P_BAR[1])

    # implants, one box a row
    paint.box("nsdm", x, N_Y0 - IMPLANT, x + PITCH, N_Y0 + 1.7 + IMPLANT)
    paint.box("psdm", x, P_TOP - 1.7 - IMPLANT, x + PITCH, P_TOP + IMPLANT)

    # IN: one poly line through both gates, contact on a stub to the left
    paint.box("poly", x_in - GATE / 2, N_Y0 + 1.7, x_in + GATE / 2, P_TOP - 0.42)
    paint.box("poly", x_in - 0.35, TRACK - 0.165, x_in, TRACK + 0.165)
    paint.poly_contact(x_in - 0.35, TRACK)
    paint.mcon(x_in - 0.35, TRACK)
    paint.box("met1", x, OUT_TRACK[0], x_in - 0.35, OUT_TRACK[1])

    # MID: drains joined by one li column, gates of XMN2 and XMP2 by one poly line
    paint.box("li", mid_n - 0.085, N_Y0, mid_n + 0.085, P_TOP)
    paint.box("poly", x_g - GATE / 2, N_Y0 + 0.42, x_g + GATE / 2, P_BAR[1])
    paint.box("poly", x_g - 0.35, TRACK - 0.165, x_g, TRACK + 0.165)
    paint.poly_contact(x_g - 0.35, TRACK)
    paint.box("li", mid_n, TRACK - 0.085, x_g - 0.35, TRACK + 0.085)
    paint.mcon(mid_n, PS_STRAP[0] + 0.15)
    paint.box("met1", mid_n - 0.115, PS_STRAP[0] - 0.05, mid_n + 0.115, PS_STRAP[1] + 0.05)

    # OUT: drains joined by one li column, met1 track to the next element
    paint.box("li", x_out - 0.085, N_Y0, x_out + 0.085, P_TOP)
    paint.mcon(x_out, TRACK)
    paint.box("met1", x_out, OUT_TRACK[0], x + PITCH, OUT_TRACK[1])

    # NS: starving drains and the switch source on a met1 strap
    ns_columns = [ns_sw] + a_regions[0:UNITS:2]
    for column in a_regions[0:UNITS:2]:
        paint.box("li", column - 0.085, N_Y0, column + 0.085, NS_STRAP[1])
    for column in ns_columns:
        paint.mcon(column, sum(NS_STRAP) / 2)
    paint.box("met1", ns_columns[0] - 0.115, NS_STRAP[0], ns_columns[-1] + 0.115, NS_STRAP[1])

    # PS: starving drains and the switch sources on a met1 strap
    ps_columns = s_regions[1::2] + [w_regions[0], w_regions[2]]
    for column in ps_columns:
        paint.box("li", column - 0.085, PS_STRAP[0], column + 0.085, P_TOP)
        paint.mcon(column, sum(PS_STRAP) / 2)
    paint.box("met1", ps_columns[0] - 0.115, PS_STRAP[0], ps_columns[-1] + 0.115, PS_STRAP[1])

    # VSS and VDD columns to the tap strips
    for column in a_regions[1:UNITS + 1:2]:
        paint.box("li", column - 0.085, PTAP[0], column + 0.085, N_Y0 + 0.42)
    for column in [vdd_reset] + s_regions[0::2]:
        paint.box("li", column - 0.085, P_TOP - 0.84 if column != vdd_reset else P_TOP - 0.42,
                  column + 0.085, NTAP[1])

    # bias taps: VBN under an NS region, VBP over a PS region
    tap_n = a_regions[2]
    paint.box("poly", tap_n - 0.135, BIAS_CUT_N, tap_n + 0.135, N_BAR[1])
    paint.poly_contact(tap_n, BIAS_CUT_N)
    paint.mcon(tap_n, BIAS_CUT_N)
    paint.via(tap_n, BIAS_CUT_N)
    tap_p = s_regions[1]
    paint.box("poly", tap_p - 0.135, VBP_BAR[0], tap_p + 0.135, BIAS_CUT_P)
    paint.poly_contact(tap_p, BIAS_CUT_P)
    paint.mcon(tap_p, BIAS_CUT_P)
    paint.via(tap_p, BIAS_CUT_P)

    return (x_in - 0.35, TRACK), (mid_n, PS_STRAP[0] + 0.15), (x + PITCH - 0.2, TRACK)


def rails(paint, x1, x2):
    """Supply rails, tap strips, bias buses and the n-well over [x1, x2]."""
    paint.box("met1", x1, VSS_RAIL[0], x2, VSS_RAIL[1])
    paint.box("met1", x1, VDD_RAIL[0], x2, VDD_RAIL[1])
    paint.box("met2", x1, VBN_BUS[0], x2, VBN_BUS[1])
    paint.box("met2", x1, VBP_BUS[0], x2, VBP_BUS[1])
    paint.box("nwell", x1 - 0.25, NWELL[0], x2 + 0.25, NWELL[1])
    paint.tap_strip(x1, x2, PTAP, "psdm")
    paint.tap_strip(x1, x2, NTAP, "nsdm")


def row(paint):
    """Elements 0 to 17 side by side. Labels ARM, MID0..MID16 and
    TAP0..TAP16 on metal."""
    x = 0.0
    for number in range(ELEMENTS):
        pin_in, pin_mid, pin_out = element(paint, x)
        if number == 0:
            paint.label("met1", "ARM", *pin_in)
        if number <= 16:
            paint.label("met1", f"MID{number}", *pin_mid)
            paint.label("met1", f"TAP{number}", *pin_out)
        x += PITCH
    rails(paint, 0, x)
    paint.label("met1", "VSS", 1.0, sum(VSS_RAIL) / 2)
    paint.label("met1", "VDD", 1.0, sum(VDD_RAIL) / 2)
    return x


# ----------------------------------------------------------------------------
# Line bias over the middle of the row
# ----------------------------------------------------------------------------
# tdc_linebias has its pins on met2 pads along its bottom edge, 1 um apart.
# Each drops on met3 to its rail or bus in the row.
BIAS_Y = 10.0
BIAS_PINS = {"VSS": 0.3, "VBN": 1.3, "VBNL": 2.3, "VBPL": 3.3, "VBP": 4.3, "VDD": 5.3}
PIN_Y = 0.5
LANDINGS = {"VSS": (sum(VSS_RAIL) / 2, True), "VBNL": (sum(VBN_BUS) / 2, False),
            "VBPL": (sum(VBP_BUS) / 2, False), "VDD": (sum(VDD_RAIL) / 2, True)}


def via2(paint, x, y):
    paint.cut("via2", x, y, 0.2)
    paint.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    paint.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def bias(paint, layout, length):
    """The line bias centred over the row. Where it is wider than the row,
    the rails and bias buses run on under its pins."""
    cell = tdc_linebias.draw(layout)
    box = cell.dbbox()
    x0 = snap((length - box.width()) / 2 - box.left)
    if x0 < 0.5:
        rails(paint, x0 - 0.5, 0)
    paint.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, BIAS_Y)))
    for net, offset in BIAS_PINS.items():
        x = x0 + offset
        top = BIAS_Y + PIN_Y
        if net in LANDINGS:
            y, to_met1 = LANDINGS[net]
            via2(paint, x, top)
            via2(paint, x, y)
            paint.box("met3", x - 0.2, y, x + 0.2, top)
            if to_met1:
                paint.box("met2", x, y - 0.2, x + 0.6, y + 0.2)
                paint.via(x + 0.6, y)
        else:
            paint.label("met2", net, x, top)


def line(path):
    layout = db.Layout()
    layout.dbu = 0.001
    paint = LinePainter(layout, layout.create_cell("tdc_line"))
    length = row(paint)
    bias(paint, layout, length)
    layout.write(path)


def single_element(path):
    layout = db.Layout()
    layout.dbu = 0.001
    paint = LinePainter(layout, layout.create_cell("tdc_delay"))
    rails(paint, 0, PITCH)
    pin_in, pin_mid, pin_out = element(paint, 0)
    paint.label("met1", "IN", *pin_in)
    paint.label("met1", "MID", *pin_mid)
    paint.label("met1", "OUT", *pin_out)
    paint.label("met1", "VSS", 1.0, sum(VSS_RAIL) / 2)
    paint.label("met1", "VDD", 1.0, sum(VDD_RAIL) / 2)
    paint.label("met2", "VBN", 1.0, sum(VBN_BUS) / 2)
    paint.label("met2", "VBP", 1.0, sum(VBP_BUS) / 2)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tdc_line.py GDS")
    line(sys.argv[1])
