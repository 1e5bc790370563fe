# ============================================================================
# tdc_linebias.py    line bias layout, replicas, amplifiers and decoupling
# ============================================================================

import sys

import klayout.db as db

from painter import HEAD, IMPLANT, Painter, snap

# unit counts and sizes, as cells/tdc_linebias.sp (um)
FEED_N = 36                 # VBN feed units into the PMOS replica, 2.25 I_REF
TAIL_N = 10                 # VBN tail units of the VBPL amplifier
FEED_P = 20                 # VBP feed units into the NMOS replica, 2.5 I_REF
TAIL_P = 5                  # VBP tail units of the VBNL amplifier
N_W, N_L = 1.0, 8.0
P_W, P_L = 4.0, 4.0
PAIR_N_W, PAIR_N_L = 4.0, 0.5       # VBPL amplifier input, NMOS lvt
PAIR_P_W, PAIR_P_L = 4.0, 0.35      # VBNL amplifier input, PMOS lvt
LOAD_N_W, LOAD_N_L = 1.0, 1.0
LOAD_P_W, LOAD_P_L = 2.0, 2.0
REPLICA_N_W, REPLICA_N_L = 0.42, 0.15
REPLICA_P_W, REPLICA_P_L = 0.84, 0.15
CHAINS, STACK = 3, 3        # replica array, chains in parallel of units in series
FINGERS = 2                 # input pair fingers, laid out ABBA
DIVIDER_L = 500.0           # each half of the divider
GATE_R_L = 2.0              # replica gate resistors
COMP_L = 80.0               # replica drain resistors
CAP_SIDE = 30.0
COMP_SIDE = 20.0

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
END = 0.29          # contacted region at a channel's end
ENDCAP = 0.13       # poly past diffusion
PAD = 0.32          # gate contact centre from the diffusion edge
GAP = 0.8           # diffusion to diffusion, room for one gate contact
TRACK = 0.3         # met1 track and met2 strap width
PITCH = 0.6         # met1 track pitch
SHARED = 0.25       # uncontacted diffusion between two gates of a chain
CHAIN_GAP = 0.4     # diffusion to diffusion inside a replica array

SEGMENT = 20.0


class LinebiasPainter(Painter):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.spans = {}

    def touch(self, net, y, x):
        """Note a connection at x on the net's met1 track at y."""
        low, high = self.spans.get((net, y), (x, x))
        self.spans[(net, y)] = (min(low, x), max(high, x))

    def reach(self, net, target, x, y):
        """li column from (x, y) to the net's track or rail."""
        kind, level = target
        if kind == "track":
            self.li_column(x, y, level + (0.085 if level > y else -0.085))
            self.mcon(x, level)
            self.touch(net, level, x)
        else:
            self.li_column(x, y, level + (0.1 if level > y else -0.1))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# A device is one diffusion island with one gate, channel length upright.
# Its source and drain contacts are li bars at the island's ends, from which
# li columns run to met1 tracks or a tap rail beyond the row, so the terminal
# whose net lies above the row takes the top bar. The gate contact sits in
# the gap to the island's right (left for the first of a group), at the gate
# track if that crosses the channel, or else beside the channel with an li
# column up or down to the track. A dummy has gate, source and drain on one
# li column, so it is shorted.

def device(paint, x, y0, width, length, nets, reach, side):
    gate, drain, source = nets
    height = 2 * END + length
    bottom, top = y0 + END / 2, y0 + height - END / 2
    paint.box("diff", x, y0, x + width, y0 + height)
    paint.box("poly", x - ENDCAP, y0 + END, x + width + ENDCAP, y0 + END + length)
    bars = {y: paint.licon_row(x, x + width, y) for y in (bottom, top)}

    # gate contact
    edge = x if side < 0 else x + width
    pad_x = edge + side * PAD
    dummy = gate == drain == source
    pad_y = y0 + END + length / 2
    if not dummy:
        level = reach[gate][1]
        if y0 + END + 0.165 <= level <= y0 + END + length - 0.165:
            pad_y = level
    stub = min(length, 0.33)
    paint.box("poly", edge, pad_y - stub / 2, pad_x + side * 0.135, pad_y + stub / 2)
    paint.poly_contact(pad_x, pad_y)

    if dummy:
        for y, (left, right) in bars.items():
            paint.box("li", min(left, pad_x - 0.085), y - 0.085,
                      max(right, pad_x + 0.085), y + 0.085)
        paint.li_column(pad_x, bottom - 0.085, top + 0.085)
        level = reach[source][1]
        paint.reach(source, reach[source], pad_x, top if level > top else bottom)
        return

    paint.reach(gate, reach[gate], pad_x, pad_y)
    middle = snap(x + width / 2)
    above = [net for net in (drain, source) if reach[net][1] > top]
    below = [net for net in (drain, source) if reach[net][1] < bottom]
    if len(above) != 1 or len(below) != 1:
        sys.exit(f"device {nets} needs one terminal above its row and one below")
    paint.reach(above[0], reach[above[0]], middle, top)
    paint.reach(below[0], reach[below[0]], middle, bottom)


def array(paint, x, y0, width, length, nets, reach, side):
    """Replica array, CHAINS diffusion columns side by side, each STACK gates
    in series. Every gate line crosses all the columns and ends on one poly
    bar with the gate contact. Returns the array's width and height."""
    gate, drain, source = nets
    span = CHAINS * width + (CHAINS - 1) * CHAIN_GAP
    height = 2 * END + STACK * length + (STACK - 1) * SHARED
    bottom, top = y0 + END / 2, y0 + height - END / 2
    columns = [x + number * (width + CHAIN_GAP) for number in range(CHAINS)]
    lines = [y0 + END + number * (length + SHARED) for number in range(STACK)]

    # gate lines and the bar
    edge = x if side < 0 else x + span
    pad_x = edge + side * PAD
    left, right = min(x - ENDCAP, pad_x - 0.135), max(x + span + ENDCAP, pad_x + 0.135)
    for y in lines:
        paint.box("poly", left, y, right, y + length)
    paint.box("poly", pad_x - 0.135, lines[0], pad_x + 0.135, lines[-1] + length)
    pad_y = snap(lines[STACK // 2] + length / 2)
    paint.poly_contact(pad_x, pad_y)
    paint.reach(gate, reach[gate], pad_x, pad_y)

    # chains, ends contacted, inner nodes left bare
    above = [net for net in (drain, source) if reach[net][1] > top]
    below = [net for net in (drain, source) if reach[net][1] < bottom]
    if len(above) != 1 or len(below) != 1:
        sys.exit(f"array {nets} needs one terminal above its row and one below")
    for column in columns:
        paint.box("diff", column, y0, column + width, y0 + height)
        middle = snap(column + width / 2)
        for y, net in ((top, above[0]), (bottom, below[0])):
            paint.licon_row(column, column + width, y)
            paint.reach(net, reach[net], middle, y)
    return span, height


def group(paint, x0, y0, devices, reach, implant, lvt=False):
    """Devices (width, length, (gate, drain, source)) left to right from x0,
    an array where a fourth item is True. Returns the x extent including the
    gate contacts."""
    x, tallest = x0, 0.0
    for number, (width, length, nets, *kind) in enumerate(devices):
        side = -1 if number == 0 else 1
        if kind and kind[0]:
            span, height = array(paint, x, y0, width, length, nets, reach, side)
        else:
            device(paint, x, y0, width, length, nets, reach, side)
            span, height = width, 2 * END + length
        tallest = max(tallest, height)
        x += span + GAP
    right = x - GAP
    paint.box(implant, x0 - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + tallest + IMPLANT)
    left_edge, right_edge = x0 - PAD - 0.135, right + PAD + 0.135
    if lvt:
        paint.box("lvtn", left_edge - 0.25, y0 - 0.25, right_edge + 0.25, y0 + tallest + 0.25)
    return left_edge, right_edge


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


def pair(width, length, a, b, dummy):
    """ABBA input pair in fingers with a shorted dummy at each end."""
    finger = width / FINGERS
    order = [a] * (FINGERS // 2) + [b] * FINGERS + [a] * (FINGERS // 2)
    units = [(finger, length, nets) for nets in order]
    end = (finger, length, (dummy, dummy, dummy))
    return [end] + units + [end]


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
def drop(paint, net, head, level, track=True):
    """met2 from a resistor head to the net's met1 track or rail at level."""
    x, y = head
    paint.box("met2", x - TRACK / 2, min(y, level) - 0.13, x + TRACK / 2, max(y, level) + 0.13)
    paint.via(x, y)
    paint.via(x, level)
    if track:
        paint.touch(net, level, x)


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
def capacitor(paint, x, y, side):
    """capm over a met3 bottom plate, via3 array to a met4 top plate."""
    paint.box("capm", x, y, x + side, y + side)
    paint.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    paint.box("met4", x, y, x + side, y + side)
    count = int((side - 1.0) / 2.0) + 1
    start = (side - (count - 1) * 2.0) / 2
    for column in range(count):
        for row in range(count):
            paint.cut("via3", x + start + column * 2.0, y + start + row * 2.0, 0.2)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
# Every net that leaves its band runs on a met2 strap in a channel at the
# left edge. The six ports' straps come down to pads on the bottom edge.
PORTS = ["VSS", "VBN", "VBNL", "VBPL", "VBP", "VDD"]
INNER = ["drainn", "drainp", "tailn", "loadp", "half", "gaten", "gatep"]
STRAP_PITCH = 1.0
STRAP = {net: 0.3 + number * STRAP_PITCH for number, net in enumerate(PORTS + INNER)}
X_DEVICES = 15.0
PIN = (0.0, 1.0)
PIN_WIDTH = 0.6

# NMOS band, bottom to top (um)
VSS_RAIL = (1.6, 2.04)
PTAP = (1.7, 1.98)
TAILN_RAIL = (2.5, 2.94)
TAILN_TAP = (2.58, 2.86)
N_LOWER = {"loadp": 3.4, "VBPL": 4.0}
N_ROW = 4.7
N_TOP = N_ROW + 2 * END + N_L
N_UPPER = ["drainp", "tailp", "half", "loadn", "VBNL", "drainn", "gaten"]

# PMOS band
P_LOWER = ["drainn", "tailn", "loadp", "VBPL", "drainp", "gatep"]
P_LOWER_Y = snap(N_TOP + (len(N_UPPER) + 1) * PITCH + 0.6)
P_ROW = snap(P_LOWER_Y + len(P_LOWER) * PITCH + 0.2)
P_TOP = P_ROW + 2 * END + P_L
VDD_RAIL = (snap(P_TOP + 0.34), snap(P_TOP + 0.78))
NTAP = (VDD_RAIL[0] + 0.08, VDD_RAIL[1] - 0.08)
NWELL = (P_ROW - 0.4, NTAP[1] + 0.39)

# resistor band
R_LOWER = {net: snap(VDD_RAIL[1] + 0.65 + number * PITCH) for number, net
           in enumerate(["VSS", "VBNL", "VBPL", "drainn", "compn", "drainp", "compp"])}
R_BODY = snap(max(R_LOWER.values()) + 0.7 + HEAD)
R_UPPER = {"half": snap(R_BODY + SEGMENT + HEAD + 0.7),
           "gaten": snap(R_BODY + SEGMENT + HEAD + 1.3),
           "gatep": snap(R_BODY + SEGMENT + HEAD + 1.9)}

# capacitors, stacked over the devices
CAP_X = X_DEVICES
CAP_N_Y = 1.5
CAP_P_Y = CAP_N_Y + CAP_SIDE + 0.28 + 1.5
COMP_X = CAP_X + CAP_SIDE + 2.0


def linebias(path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(path)


def draw(layout):
    """Draw cell tdc_linebias into layout and return it."""
    cell = layout.create_cell("tdc_linebias")
    paint = LinebiasPainter(layout, cell)

    n_reach = {"VSS": ("rail", PTAP[1]), "tailn": ("rail", TAILN_TAP[1]),
               "VBN": ("track", snap(N_ROW + END + N_L / 2))}
    n_reach.update({net: ("track", y) for net, y in N_LOWER.items()})
    n_reach.update({net: ("track", snap(N_TOP + (number + 1) * PITCH))
                    for number, net in enumerate(N_UPPER)})
    p_reach = {"VDD": ("rail", NTAP[0]), "VBP": ("track", snap(P_ROW + END + P_L / 2))}
    p_reach.update({net: ("track", snap(P_LOWER_Y + number * PITCH))
                    for number, net in enumerate(P_LOWER)})

    # NMOS feed and tail units, one row
    kinds = {"feed": ("VBN", "drainp", "VSS"), "tail": ("VBN", "tailp", "VSS")}
    order = interleave([("feed", FEED_N), ("tail", TAIL_N)], FEED_N + TAIL_N)
    dummy_n = (N_W, N_L, ("VSS", "VSS", "VSS"))
    row = [dummy_n] + [(N_W, N_L, kinds[name]) for name in order] + [dummy_n]
    _, x = group(paint, X_DEVICES, N_ROW, row, n_reach, "nsdm")

    # VBPL amplifier input pair, then the VBNL amplifier loads and the NMOS replica
    devices = pair(PAIR_N_W, PAIR_N_L, ("drainp", "loadp", "tailp"), ("half", "VBPL", "tailp"), "VSS")
    _, x = group(paint, x + 1.2 + PAD + 0.135, N_ROW, devices, n_reach, "nsdm", lvt=True)
    devices = [(LOAD_N_W, LOAD_N_L, ("loadn", "loadn", "VSS")),
               (LOAD_N_W, LOAD_N_L, ("loadn", "VBNL", "VSS")),
               (REPLICA_N_W, REPLICA_N_L, ("gaten", "drainn", "VSS"), True)]
    _, n_right = group(paint, x + 1.2 + PAD + 0.135, N_ROW, devices, n_reach, "nsdm")
    paint.tap_strip(X_DEVICES - 0.5, n_right + 0.5, PTAP, "psdm")

    # VBNL amplifier input pair in its own well, tied to the tail
    devices = pair(PAIR_P_W, PAIR_P_L, ("drainn", "loadn", "tailn"), ("half", "VBNL", "tailn"), "tailn")
    well_left = n_right + 2.5
    left, right = group(paint, well_left + 0.5 + PAD + 0.135, N_ROW, devices, n_reach, "psdm", lvt=True)
    paint.tap_strip(left, right, TAILN_TAP, "nsdm")
    paint.box("nwell", well_left, TAILN_TAP[0] - 0.4, right + 0.5, N_ROW + 2 * END + PAIR_P_L + 0.4)

    # PMOS feed and tail units, one row, then the VBPL amplifier loads and the PMOS replica
    kinds = {"feed": ("VBP", "drainn", "VDD"), "tail": ("VBP", "tailn", "VDD")}
    order = interleave([("feed", FEED_P), ("tail", TAIL_P)], FEED_P + TAIL_P)
    dummy_p = (P_W, P_L, ("VDD", "VDD", "VDD"))
    row = [dummy_p] + [(P_W, P_L, kinds[name]) for name in order] + [dummy_p]
    _, x = group(paint, X_DEVICES, P_ROW, row, p_reach, "psdm", lvt=True)
    devices = [(LOAD_P_W, LOAD_P_L, ("loadp", "loadp", "VDD")),
               (LOAD_P_W, LOAD_P_L, ("loadp", "VBPL", "VDD")),
               (REPLICA_P_W, REPLICA_P_L, ("gatep", "drainp", "VDD"), True)]
    _, p_right = group(paint, x + 1.2 + PAD + 0.135, P_ROW, devices, p_reach, "psdm")
    paint.tap_strip(X_DEVICES - 0.5, p_right + 0.5, NTAP, "nsdm")
    paint.box("nwell", X_DEVICES - 1.0, NWELL[0], p_right + 1.0, NWELL[1])

    # Divider of two equal chains with half at the top link between them,
    # VDD and VSS at the outer bottom heads; gate resistors beside it
    segments = round(DIVIDER_L / SEGMENT)
    if segments % 2 == 0:
        sys.exit("each divider half needs an odd number of segments")
    x_res = X_DEVICES + 0.5
    heads = paint.resistor(x_res, R_BODY, SEGMENT, 2 * segments)
    drop(paint, "VDD", heads[0][0], sum(VDD_RAIL) / 2, track=False)
    drop(paint, "half", heads[segments - 1][1], R_UPPER["half"])
    drop(paint, "VSS", heads[-1][0], R_LOWER["VSS"])
    x_gate = heads[-1][0][0] + 3.0
    for number, (low, high) in enumerate((("VBNL", "gaten"), ("VBPL", "gatep"))):
        (bottom, top), = paint.resistor(x_gate + number * 2.5, R_BODY, GATE_R_L, 1)
        drop(paint, low, bottom, R_LOWER[low])
        drop(paint, high, top, R_UPPER[high])

    # replica drain resistors, both ends at the bottom heads
    segments = round(COMP_L / SEGMENT)
    if segments % 2:
        sys.exit("each drain resistor needs an even number of segments")
    x_comp = x_gate + 5.0
    for drain, middle in (("drainn", "compn"), ("drainp", "compp")):
        heads = paint.resistor(x_comp, R_BODY, SEGMENT, segments)
        drop(paint, drain, heads[0][0], R_LOWER[drain])
        drop(paint, middle, heads[-1][0], R_LOWER[middle])
        x_comp += segments - 1 + 2.5

    # capacitors, top plate first as in the schematic
    vias = {net: [] for net in STRAP}
    for (top, bottom), y in ((("VBNL", "VSS"), CAP_N_Y), (("VDD", "VBPL"), CAP_P_Y)):
        capacitor(paint, CAP_X, y, CAP_SIDE)
        tab = y + 1.0
        paint.box("met3", STRAP[bottom] - 0.2, tab - 0.5, CAP_X, tab + 0.5)
        paint.via2(STRAP[bottom], tab)
        vias[bottom].append(tab)
        tab = y + CAP_SIDE - 1.5
        paint.box("met4", STRAP[top] - 0.2, tab - 0.5, CAP_X + 0.5, tab + 0.5)
        paint.box("met3", STRAP[top] - 0.3, tab - 0.7, STRAP[top] + 0.3, tab + 0.7)
        paint.via3(STRAP[top], tab + 0.35)
        paint.via2(STRAP[top], tab - 0.35)
        vias[top].append(tab)

    # Drain network capacitors beside the big ones. Each shares a plate with
    # its neighbour (VSS at the bottom, VDD at the top), and its other plate
    # drops to its own track, which the strap channel does not reach.
    capacitor(paint, COMP_X, CAP_N_Y, COMP_SIDE)
    capacitor(paint, COMP_X, CAP_P_Y, COMP_SIDE)
    paint.box("met3", CAP_X + CAP_SIDE, CAP_N_Y, COMP_X, CAP_N_Y + COMP_SIDE)
    paint.box("met4", CAP_X + CAP_SIDE, CAP_P_Y, COMP_X, CAP_P_Y + COMP_SIDE)
    x = snap(COMP_X + COMP_SIDE / 2)
    for net, level in (("compn", R_LOWER["compn"]), ("compp", R_LOWER["compp"])):
        paint.via(x, level)
        paint.via2(x, level)
        paint.touch(net, level, x)
    level = R_LOWER["compn"]
    paint.box("met3", x - 0.3, level - 0.3, x + 0.3, level + 0.3)
    paint.via3(x, level)
    paint.box("met4", x - 0.5, CAP_N_Y + COMP_SIDE - 1.0, x + 0.5, level + 0.3)
    level = R_LOWER["compp"]
    paint.box("met3", x - 0.3, level - 0.3, x + 0.3, CAP_P_Y + 0.5)

    # rails to the channel
    paint.box("met1", STRAP["VSS"] - 0.16, VSS_RAIL[0], n_right + 0.5, VSS_RAIL[1])
    paint.box("met1", STRAP["VDD"] - 0.16, VDD_RAIL[0], p_right + 0.5, VDD_RAIL[1])
    paint.box("met1", STRAP["tailn"] - 0.16, TAILN_RAIL[0], right, TAILN_RAIL[1])
    for net, rail in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL), ("tailn", TAILN_RAIL)):
        paint.via(STRAP[net], sum(rail) / 2)
        vias[net].append(sum(rail) / 2)

    # tracks, each from its strap to its last connection
    for (net, y), (x1, x2) in paint.spans.items():
        if net in STRAP:
            x1 = min(x1, STRAP[net])
            paint.via(STRAP[net], y)
            vias[net].append(y)
        paint.box("met1", x1 - 0.16, y - TRACK / 2, x2 + 0.16, y + TRACK / 2)

    # straps, the ports' down to their pads
    for net, points in vias.items():
        x = STRAP[net]
        low = PIN[0] if net in PORTS else min(points) - 0.13
        paint.box("met2", x - TRACK / 2, low, x + TRACK / 2, max(points) + 0.2)
        if net in PORTS:
            paint.box("met2", x - PIN_WIDTH / 2, PIN[0], x + PIN_WIDTH / 2, PIN[1])
            paint.label("met2", net, x, sum(PIN) / 2)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tdc_linebias.py GDS")
    linebias(sys.argv[1])
