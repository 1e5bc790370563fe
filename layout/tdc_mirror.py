# ============================================================================
# tdc_mirror.py    bias mirror layout, common-centroid NMOS and PMOS diode
# ============================================================================

import math
import sys

import klayout.db as db

from painter import CUT, HEAD, IMPLANT, Painter, snap

# unit counts and sizes, as cells/tdc_mirror.sp (um)
FIXED = 16          # VBN diode units to VSS
SWITCHED = 10       # VBN diode units behind the RANGE switch
FINE = 4            # fine units behind the RANGE switch
SERIES = 5          # units in series in a fine unit
COPY = 16           # NMOS copy units into the VBP diode
DIODE_P = 8         # VBP diode units
N_W, N_L = 1.0, 8.0
P_W, P_L = 4.0, 4.0
SWITCH_W, SWITCH_L = 4.0, 0.15
RES_L = 10.0

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
END = 0.29          # contacted region at a channel's end
ENDCAP = 0.13       # poly past diffusion
PAD = 0.32          # gate contact centre from the diffusion edge
GAP = 0.8           # diffusion to diffusion, room for one gate contact
POLY_SPACE = 0.21   # gate to gate over bare diffusion
FIELD_POLY = 0.075  # poly on field to diffusion
DIFF_SPACE = 0.27   # stack to stack
TRACK = 0.3         # met1 track and met2 strap width

# ----------------------------------------------------------------------------
# Unit rows
# ----------------------------------------------------------------------------
# A unit is one diffusion island with one gate, channel length upright. Its
# source and drain contacts are li bars at the island's ends, its gate contact
# sits in the gap to its right (left for the first island of a row), and li
# columns from the bars reach met1 tracks or a tap rail beyond the row.
# A dummy has gate, source and drain on one li column, so it is shorted.

def unit_row(paint, x0, y0, width, length, units, flip, reach, column_side):
    """units: (gate, drain, source) a column, left to right. reach: net ->
    ("track", y) or ("rail", y of the rail's near li edge); a gate net maps to
    its track y. flip puts the drain at the bottom. Returns the row's x span."""
    height = 2 * END + length
    pitch = width + GAP
    bottom, top = y0 + END / 2, y0 + height - END / 2
    source_y, drain_y = (top, bottom) if flip else (bottom, top)
    for number, (gate, drain, source) in enumerate(units):
        left = x0 + number * pitch
        right = left + width
        paint.box("diff", left, y0, right, y0 + height)
        paint.box("poly", left - ENDCAP, y0 + END, right + ENDCAP, y0 + END + length)
        bars = {}
        for net, y in ((source, source_y), (drain, drain_y)):
            bars[y] = paint.licon_row(left, right, y)

        # gate contact in the gap
        side = -1 if number == 0 else 1
        edge = left if side < 0 else right
        pad_x = edge + side * PAD
        dummy = gate == drain == source
        pad_y = y0 + height / 2 if dummy else reach[gate]
        paint.box("poly", edge, pad_y - 0.165, pad_x + side * 0.135, pad_y + 0.165)
        paint.poly_contact(pad_x, pad_y)

        if dummy:
            for y, (bar_left, bar_right) in bars.items():
                paint.box("li", min(bar_left, pad_x - 0.085), y - 0.085,
                          max(bar_right, pad_x + 0.085), y + 0.085)
            paint.li_column(pad_x, bottom - 0.085, top + 0.085)
            terminals = [(source, source_y)]
        else:
            paint.mcon(pad_x, pad_y)
            terminals = [(source, source_y), (drain, drain_y)]

        # li columns to the tracks and rails
        for net, y in terminals:
            kind, target = reach[net]
            side_of_bar = column_side if net == drain else "middle"
            x = {"left": left + 0.085, "right": right - 0.085,
                 "middle": snap((left + right) / 2)}[side_of_bar]
            if kind == "track":
                paint.li_column(x, min(y, target) - 0.085, max(y, target) + 0.085)
                paint.mcon(x, target)
            elif target < y:
                paint.li_column(x, target - 0.1, y)
            else:
                paint.li_column(x, y, target + 0.1)
    return x0 - PAD - 0.135, x0 + (len(units) - 1) * pitch + width + PAD + 0.135


def interleave(groups, slots):
    """Spread each group's units evenly over the slots (largest deficit first)."""
    total = sum(count for _, count in groups)
    placed = {name: 0 for name, _ in groups}
    order = []
    for slot in range(slots):
        name = max(groups, key=lambda group: (slot + 1) * group[1] / total - placed[group[0]])[0]
        placed[name] += 1
        order.append(name)
    return order


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
# rows, bottom to top (um)
VSS_RAIL = (0.0, 0.44)
PTAP = (0.10, 0.38)
SHARE_LOW = 0.9
ROW1 = 1.5
N_HEIGHT = 2 * END + N_L
IREF_DRAIN = ROW1 + N_HEIGHT + 0.62
VBP_DRAIN = IREF_DRAIN + 0.6
ROW2 = VBP_DRAIN + 0.6
SHARE_HIGH = ROW2 + N_HEIGHT + 0.62
VSS_RAIL_2 = (SHARE_HIGH + 0.5, SHARE_HIGH + 0.94)
PTAP_2 = (VSS_RAIL_2[0] + 0.08, VSS_RAIL_2[1] - 0.08)
NWELL_BOTTOM = VSS_RAIL_2[1] + 0.46
VBP_DIODE = NWELL_BOTTOM + 0.6
ROW_P = VBP_DIODE + 0.6
P_HEIGHT = 2 * END + P_L
VDD_RAIL = (ROW_P + P_HEIGHT + 0.34, ROW_P + P_HEIGHT + 0.78)
NTAP = (VDD_RAIL[0] + 0.08, VDD_RAIL[1] - 0.08)
NWELL_TOP = NTAP[1] + 0.39

X_SWITCH = 1.5
X_ARRAY = 3.5
X_P = 1.5
VSS_STRAP = 0.6

# fine strip under the lower rail, stacks top to bottom
FINE_TOP = -0.8
STACK_PITCH = N_W + DIFF_SPACE
FINE_BOTTOM = FINE_TOP - (FINE - 1) * STACK_PITCH - N_W
GATE_BAR = (FINE_BOTTOM - 0.75, FINE_BOTTOM - ENDCAP)
IREF_FINE = FINE_BOTTOM - 0.44
SHARE_FINE = snap((FINE_TOP + FINE_BOTTOM) / 2)
VSS_RAIL_0 = (IREF_FINE - 1.05, IREF_FINE - 0.61)
PTAP_0 = (VSS_RAIL_0[0] + 0.08, VSS_RAIL_0[1] - 0.08)
DUMMY_W = 0.5


def gate_tracks(y0, height):
    middle = y0 + height / 2
    return {"IREF": snap(middle - 0.5), "VBN": snap(middle + 0.5)}


def tap_rail(paint, x1, x2, rail, tap, implant):
    paint.box("met1", x1, rail[0], x2, rail[1])
    paint.tap_strip(x1, x2, tap, implant)


def strap(paint, x, points):
    """met2 strap at x through the given y, a via at each."""
    paint.box("met2", x - TRACK / 2, min(points) - 0.13, x + TRACK / 2, max(points) + 0.13)
    for y in points:
        paint.via(x, y)


def switch(paint):
    """RANGE switch, channel across, left of the array. Returns the RANGE pad."""
    x1, y1 = X_SWITCH, ROW1
    source_x, gate_x, drain_x = x1 + END / 2, x1 + END + SWITCH_L / 2, x1 + 1.5 * END + SWITCH_L
    x2 = x1 + 2 * END + SWITCH_L
    paint.box("diff", x1, y1, x2, y1 + SWITCH_W)
    paint.box("nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + SWITCH_W + IMPLANT)
    pad_y = y1 + SWITCH_W + 0.8
    paint.box("poly", gate_x - SWITCH_L / 2, y1 - ENDCAP, gate_x + SWITCH_L / 2, pad_y)
    paint.poly_contact(gate_x, pad_y)
    paint.cut("mcon", gate_x, pad_y)
    paint.box("met1", gate_x - 0.2, pad_y - 0.2, gate_x + 0.2, pad_y + 0.2)
    for x in (source_x, drain_x):
        count = max(1, int((SWITCH_W - 0.14 + 0.17) / 0.34 + 1e-6))
        first = snap(y1 + SWITCH_W / 2 - (count * 0.34 - 0.17) / 2) + CUT / 2
        for number in range(count):
            paint.cut("licon", x, first + number * 0.34)
    paint.li_column(source_x, PTAP[1] - 0.1, y1 + SWITCH_W)
    paint.li_column(drain_x, SHARE_LOW - 0.085, y1 + SWITCH_W)
    paint.mcon(drain_x, SHARE_LOW)
    return drain_x, (gate_x, pad_y)


def fine_strip(paint, x0):
    """Fine units, each one diffusion across with SERIES gates and no
    contacts between them. The gates run on through every stack into a poly
    bar below. Returns the x of the IREF and share li columns."""
    length = 2 * END + SERIES * N_L + (SERIES - 1) * POLY_SPACE
    x1 = x0 + length
    for number in range(FINE):
        top = FINE_TOP - number * STACK_PITCH
        paint.box("diff", x0, top - N_W, x1, top)
        for x in (x0 + END / 2, x1 - END / 2):
            for row in range(3):
                paint.cut("licon", x, top - N_W / 2 + (row - 1) * 0.34)
    paint.box("nsdm", x0 - IMPLANT, FINE_BOTTOM - IMPLANT, x1 + IMPLANT, FINE_TOP + IMPLANT)

    # gates and the bar, with dummy poly at both ends
    gate_top = FINE_TOP + ENDCAP
    for number in range(SERIES):
        left = x0 + END + number * (N_L + POLY_SPACE)
        paint.box("poly", left, GATE_BAR[0], left + N_L, gate_top)
        paint.poly_contact(left + N_L / 2, IREF_FINE)
        paint.mcon(left + N_L / 2, IREF_FINE)
    outer = FIELD_POLY + DUMMY_W
    paint.box("poly", x0 - outer, GATE_BAR[0], x0 - FIELD_POLY, gate_top)
    paint.box("poly", x1 + FIELD_POLY, GATE_BAR[0], x1 + outer, gate_top)
    paint.box("poly", x0 - outer, GATE_BAR[0], x1 + outer, GATE_BAR[1])

    # drains down to the IREF track, sources to the share track
    iref_x, share_x = x0 + END / 2, x1 - END / 2
    paint.li_column(iref_x, IREF_FINE - 0.165, FINE_TOP + 0.1)
    paint.mcon(iref_x, IREF_FINE)
    paint.li_column(share_x, FINE_BOTTOM - 0.1, FINE_TOP + 0.1)
    paint.mcon(share_x, SHARE_FINE)
    return iref_x, share_x


def mirror(path):
    layout = db.Layout()
    layout.dbu = 0.001
    paint = Painter(layout, layout.create_cell("tdc_mirror"))

    # NMOS units, two rows, the upper one the mirror image of the lower
    kinds = {
        "fixed": ("IREF", "IREF", "VSS"),
        "switched": ("IREF", "IREF", "share"),
        "copy": ("VBN", "VBP", "VSS"),
    }
    groups = [("fixed", FIXED), ("switched", SWITCHED), ("copy", COPY)]
    if any(count % 2 for _, count in groups):
        sys.exit("every NMOS group needs an even count for two mirrored rows")
    row = interleave([(name, count // 2) for name, count in groups], (FIXED + SWITCHED + COPY) // 2)
    dummy_n = ("VSS", "VSS", "VSS")
    lower = [dummy_n] + [kinds[name] for name in row] + [dummy_n]
    upper = [dummy_n] + [kinds[name] for name in reversed(row)] + [dummy_n]

    gates_1 = gate_tracks(ROW1, N_HEIGHT)
    gates_2 = gate_tracks(ROW2, N_HEIGHT)
    reach_1 = dict(gates_1, VSS=("rail", PTAP[1]), share=("track", SHARE_LOW))
    reach_2 = dict(gates_2, VSS=("rail", PTAP_2[0]), share=("track", SHARE_HIGH))
    # a drain's net and its gate's net share a name, so drains are looked up apart
    drains = {"IREF": ("track", IREF_DRAIN), "VBP": ("track", VBP_DRAIN)}
    n_left, n_right = draw_row(paint, X_ARRAY, ROW1, N_W, N_L, lower, False, reach_1, drains, "left")
    draw_row(paint, X_ARRAY, ROW2, N_W, N_L, upper, True, reach_2, drains, "right")
    for y0 in (ROW1, ROW2):
        paint.box("nsdm", X_ARRAY - IMPLANT, y0 - IMPLANT,
                  n_right - PAD - 0.135 + IMPLANT, y0 + N_HEIGHT + IMPLANT)

    # RANGE switch and fine units
    share_x, range_pad = switch(paint)
    fine_iref_x, fine_share_x = fine_strip(paint, X_ARRAY)

    # PMOS diode row in the n-well
    dummy_p = ("VDD", "VDD", "VDD")
    row_p = [dummy_p] + [("VBP", "VBP", "VDD")] * DIODE_P + [dummy_p]
    vbp_gate = snap(ROW_P + P_HEIGHT / 2)
    reach_p = {"VDD": ("rail", NTAP[0]), "VBP": vbp_gate}
    p_left, p_right = draw_row(paint, X_P, ROW_P, P_W, P_L, row_p, True, reach_p,
                               {"VBP": ("track", VBP_DIODE)}, "middle")
    paint.box("psdm", X_P - IMPLANT, ROW_P - IMPLANT, p_right - PAD - 0.135 + IMPLANT,
              ROW_P + P_HEIGHT + IMPLANT)
    paint.box("lvtn", X_P - 0.6, ROW_P - 0.25, p_right + 0.2, ROW_P + P_HEIGHT + 0.2)

    # straps right of the NMOS rows
    x_share = n_right + 0.7
    x_iref, x_vbn, x_vbp = x_share + 0.6, x_share + 1.2, x_share + 1.8
    x_res = x_vbp + 1.6

    # Resistor, IREF at the bottom head and VBN at the top. The upper VBN gate
    # track runs on over the top heads to the last one, so a long resistor is
    # cut into an odd number of segments that stay below that track.
    body_y = snap(PTAP[1] + 0.8 + HEAD)
    room = gates_2["VBN"] - 0.6 - HEAD - body_y
    segments = math.ceil(RES_L / room)
    segments += 1 - segments % 2
    ends = paint.resistor(x_res, body_y, snap(RES_L / segments), segments)
    (res_x1, res_y1), (res_x2, res_y2) = ends[0][0], ends[-1][1]
    res_right = res_x2 + 0.145

    # tracks
    width = max(p_right, res_right + 0.6) + 0.5
    paint.box("met1", share_x, SHARE_LOW - TRACK / 2, x_share + 0.16, SHARE_LOW + TRACK / 2)
    paint.box("met1", X_ARRAY, SHARE_HIGH - TRACK / 2, x_share + 0.16, SHARE_HIGH + TRACK / 2)
    paint.box("met1", fine_share_x, SHARE_FINE - TRACK / 2, x_share + 0.16, SHARE_FINE + TRACK / 2)
    paint.box("met1", fine_iref_x, IREF_FINE - TRACK / 2, x_iref + 0.16, IREF_FINE + TRACK / 2)
    for y, x2 in ((IREF_DRAIN, x_iref + 0.16), (VBP_DRAIN, x_vbp + 0.16),
                  (gates_1["IREF"], x_iref + 0.16), (gates_2["IREF"], x_iref + 0.16),
                  (gates_1["VBN"], x_vbn + 0.16), (gates_2["VBN"], res_right)):
        paint.box("met1", n_left, y - TRACK / 2, x2, y + TRACK / 2)
    for y in (VBP_DIODE, vbp_gate):
        paint.box("met1", p_left, y - TRACK / 2, p_right, y + TRACK / 2)
    paint.box("met1", x_iref - 0.16, res_y1 - TRACK / 2, res_x1, res_y1 + TRACK / 2)
    paint.box("met1", res_x2 - 0.145, res_y2, res_right, gates_2["VBN"])

    strap(paint, x_share, [SHARE_FINE, SHARE_LOW, SHARE_HIGH])
    strap(paint, x_iref, [IREF_FINE, res_y1, gates_1["IREF"], IREF_DRAIN, gates_2["IREF"]])
    strap(paint, x_vbn, [gates_1["VBN"], gates_2["VBN"]])
    strap(paint, x_vbp, [VBP_DRAIN, VBP_DIODE, vbp_gate])
    strap(paint, VSS_STRAP, [sum(VSS_RAIL_0) / 2, sum(VSS_RAIL) / 2, sum(VSS_RAIL_2) / 2])

    # tap rails and the n-well
    tap_rail(paint, 0, width, VSS_RAIL_0, PTAP_0, "psdm")
    tap_rail(paint, 0, width, VSS_RAIL, PTAP, "psdm")
    tap_rail(paint, 0, width, VSS_RAIL_2, PTAP_2, "psdm")
    tap_rail(paint, 0, width, VDD_RAIL, NTAP, "nsdm")
    paint.box("nwell", -0.25, NWELL_BOTTOM, width + 0.25, NWELL_TOP)

    # ports
    paint.label("met1", "VSS", 1.0, sum(VSS_RAIL) / 2)
    paint.label("met1", "VDD", 1.0, sum(VDD_RAIL) / 2)
    paint.label("met1", "RANGE", *range_pad)
    paint.label("met2", "IREF", x_iref, IREF_DRAIN)
    paint.label("met2", "VBN", x_vbn, gates_1["VBN"])
    paint.label("met2", "VBP", x_vbp, VBP_DIODE)
    layout.write(path)


def draw_row(paint, x0, y0, width, length, units, flip, reach, drains, column_side):
    """unit_row with gate and drain nets of the same name told apart."""
    renamed, table = [], dict(reach)
    for gate, drain, source in units:
        if gate == drain == source:
            renamed.append((gate, drain, source))
            continue
        table["drain:" + drain] = drains[drain]
        renamed.append((gate, "drain:" + drain, source))
    return unit_row(paint, x0, y0, width, length, renamed, flip, table, column_side)


if __name__ == "__main__":
    mirror(sys.argv[1])
