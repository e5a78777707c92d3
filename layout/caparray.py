# Capacitor array layout

import os
import sys

import klayout.db as db

OUTPUT = "build/layout/caparray.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Unit capacitor and grid
CAP = 15.66
GAP = 3.0
PITCH = CAP + GAP
PAD_INSET = 0.2
# Magic counts met4 over a capm as coupling to the bottom plate, although the
# capm shields it, so the top plate is contacted by a stripe, not a full pad.
STRIPE = 2.0
SHEET_MARGIN = 2.5
STRAP = 1.0

# Placement, top row first, columns -1 to 11. The ring, columns 0 and 10 and
# the centre column are dummies. Each side's history rows sit in two diagonal
# quadrants, so every history capacitor of both sides has its centroid at the
# array centre. The sampling row interleaves the sides, each CS next to or
# across the centre from its twin, and puts the centroid of each side's five
# units on the centre column. Five and five units in a row of ten cannot share
# a centroid, hence the centre dummy and the odd width.
PLACEMENT = """
D   D   D   D   D   D   D   D   D   D   D   D   D
D   D   H1P H1P H1P H1P D   H1N H1N H1N H1N D   D
D   D   H2P H2P H2P H2P D   H2N H2N H2N H2N D   D
D   D   H3P H3P H3P H3P D   H3N H3N H3N H3N D   D
D   D   H4P H4P H4P H4P D   H4N H4N H4N H4N D   D
D   D   H4N H4N H4N H4N D   H4P H4P H4P H4P D   D
D   D   H3N H3N H3N H3N D   H3P H3P H3P H3P D   D
D   D   H2N H2N H2N H2N D   H2P H2P H2P H2P D   D
D   D   H1N H1N H1N H1N D   H1P H1P H1P H1P D   D
D   S1P S1N S2N S2P S3N D   S3P S4P S4N S5P S5N D
D   D   D   D   D   D   D   D   D   D   D   D   D
"""
ROWS = [line.split() for line in PLACEMENT.strip().splitlines()]
TOP_ROW = len(ROWS) - 2
COLUMNS = len(ROWS[0]) - 2
CENTRE = COLUMNS // 2
HALVES = ((False, range(1, CENTRE)), (True, range(CENTRE + 1, COLUMNS - 1)))

# Switch bank, x from the bank's left edge, y from its VSS rail
TERMINAL_PITCH = 0.8
ISLANDS = [(1.2, ["ch1", 0, "cs", 1, "ch2"]),
           (5.6, ["ch3", 2, "cs", 3, "ch4"]),
           (10.0, ["rst", 4, "cs"])]
TAPS = [0.25, 12.55]
BANK_WIDTH = 12.8
STRAP_WIDTH = 0.23
NFET = {"w": 5.0, "l": 0.15, "sd": 0.65, "bottom": 5.8, "pad": 5.3}
PFET = {"w": 10.0, "l": 0.35, "sd": 0.45, "bottom": 12.0, "pad": 22.5}
NWELL = (11.4, 22.8)
VSS_RAIL = (0.0, 0.6)
PHASE_RAILS = [(1.0 + 0.8 * k, 1.4 + 0.8 * k) for k in range(5)]
PHASEB_RAILS = [(23.2 + 0.8 * k, 23.6 + 0.8 * k) for k in range(5)]
VDD_RAIL = (27.2, 27.8)
CS_BAR = (28.4, 28.8)
BUS_BOTTOM = 29.6
BUS_PITCH = 1.2
BUS_WIDTH = 0.6
BUS_ORDER = ["CH4P", "CH3P", "CH2P", "CH1P", "RST", "CH1N", "CH2N", "CH3N", "CH4N"]

# Trunks, innermost first on the left; the right side is the mirror image.
# Only the two sides of a stage or neighbouring stages of one side run side
# by side, because at 10 MHz CH1 carries about 54 dB more signal than CH4.
LEFT_TRUNKS = ["CH1P", "CH1N", "CH2N", "CH2P", "CH3P", "CH3N", "CH4N", "CH4P"]
TRUNK_PITCH = 1.4
TRUNK_WIDTH = 0.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("caparray")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_index = {name: layout.layer(*number) for name, number in LABELS.items()}


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer_index[layer]).insert(box)


def centred(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, text, x, y):
    top.shapes(label_index[layer]).insert(db.DText(text, x, y))


def column_x(column):
    return (column - CENTRE) * PITCH


def row_y(row):
    return row * PITCH


def unit_net(row, column):
    return ROWS[TOP_ROW - row][column + 1]


def opposite(net):
    return net[:-1] + {"P": "N", "N": "P"}[net[-1]]


def via_stack(x, y, lowest, highest):
    """Stacked cuts from metal `lowest` up to metal `highest` (1 to 4)."""
    for level in range(lowest, highest):
        if level == 1:
            centred("via1", x, y, 0.15, 0.15)
            centred("met1", x, y, 0.26, 0.45)
            centred("met2", x, y, 0.45, 0.45)
        elif level == 2:
            centred("via2", x, y, 0.2, 0.2)
            centred("met2", x, y, 0.45, 0.45)
            centred("met3", x, y, 0.6, 0.6)
        else:
            centred("via3", x, y, 0.2, 0.2)
            centred("met3", x, y, 0.6, 0.6)
            centred("met4", x, y, 0.6, 0.6)


def via3_landing(x, y):
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            centred("via3", x + dx, y + dy, 0.2, 0.2)
    centred("met4", x, y, 1.0, 1.0)
    centred("met3", x, y, 1.0, 1.0)


def unit(x, y):
    """One 0.5 pF cap_mim_m3_1 centred at (x, y), contacted by a met4 stripe."""
    centred("capm", x, y, CAP, CAP)
    centred("met4", x, y, STRIPE, CAP - 2 * PAD_INSET)
    count = 19
    span = (count - 1) * 0.8
    for j in range(count):
        for dx in (-0.4, 0.4):
            centred("via3", x + dx, y - span / 2 + 0.8 * j, 0.2, 0.2)


def dummy_tie(x, y, direction):
    """Tie a dummy's top plate to the bottom-plate sheet beside it."""
    dx, dy = direction
    reach = CAP / 2 + 1.3
    tie_x, tie_y = x + dx * reach, y + dy * reach
    if dx:
        rect("met4", x, y - 0.5, tie_x, y + 0.5)
    else:
        rect("met4", x - 0.5, y, x + 0.5, tie_y)
    via3_landing(tie_x, tie_y)


def contact_column(x, y1, y2):
    """Licons, li, mcons and met1 along a diffusion or tap column."""
    count = int((y2 - y1 - 0.24 - 0.17) / 0.34) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.34 / 2
    last = first + 0.34 * (count - 1)
    for i in range(count):
        centred("licon", x, first + 0.34 * i, 0.17, 0.17)
    rect("li", x - 0.165, first - 0.165, x + 0.165, last + 0.165)
    mcons = int((last - first) / 0.36) + 1
    for i in range(mcons):
        centred("mcon", x, first + 0.36 * i, 0.17, 0.17)
    rect("met1", x - STRAP_WIDTH / 2, first - 0.145, x + STRAP_WIDTH / 2,
         first + 0.36 * (mcons - 1) + 0.145)


def gate_contact(x, y):
    centred("poly", x, y, 0.37, 0.37)
    centred("npc", x, y, 0.37, 0.37)
    centred("licon", x, y, 0.17, 0.17)
    centred("li", x, y, 0.33, 0.33)
    centred("mcon", x, y, 0.17, 0.17)
    centred("met1", x, y, STRAP_WIDTH, 0.29)


def bank(x0, y0, sample, side):
    """Five transmission gates of one sampling capacitor, drawn from layers."""

    def box(layer, x1, y1, x2, y2):
        rect(layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    def bar(layer, x, y1, y2, width):
        box(layer, x - width / 2, y1, x + width / 2, y2)

    def stack(x, y, lowest, highest):
        via_stack(x0 + x, y0 + y, lowest, highest)

    # Taps: substrate to VSS, well to VDD
    for tap_x in TAPS:
        for fet, implant, rail in ((NFET, "psdm", VSS_RAIL), (PFET, "nsdm", VDD_RAIL)):
            bottom, w = fet["bottom"], fet["w"]
            bar("tap", tap_x, bottom, bottom + w, 0.5)
            bar(implant, tap_x, bottom - 0.125, bottom + w + 0.125, 0.75)
            contact_column(x0 + tap_x, y0 + bottom, y0 + bottom + w)
            rail_y = sum(rail) / 2
            if fet is NFET:
                bar("met1", tap_x, rail_y - 0.2, bottom + 0.5, STRAP_WIDTH)
            else:
                bar("met1", tap_x, bottom + w - 0.5, rail_y + 0.2, STRAP_WIDTH)
            stack(tap_x, rail_y, 1, 2)
    box("nwell", TAPS[0] - 0.55, NWELL[0], TAPS[1] + 0.55, NWELL[1])

    # Device rows
    for fet, implant in ((NFET, "nsdm"), (PFET, "psdm")):
        bottom, w, sd, length = fet["bottom"], fet["w"], fet["sd"], fet["l"]
        first = ISLANDS[0][0] - sd / 2
        last = ISLANDS[-1][0] + TERMINAL_PITCH * (len(ISLANDS[-1][1]) - 1) + sd / 2
        box(implant, first - 0.125, bottom - 0.125, last + 0.125, bottom + w + 0.125)
        box("lvtn", first - 0.18, bottom - 0.18, last + 0.18, bottom + w + 0.18)
        for start, terminals in ISLANDS:
            end = start + TERMINAL_PITCH * (len(terminals) - 1)
            box("diff", start - sd / 2, bottom, end + sd / 2, bottom + w)
            for i, terminal in enumerate(terminals):
                x = start + TERMINAL_PITCH * i
                if isinstance(terminal, str):
                    contact_column(x0 + x, y0 + bottom, y0 + bottom + w)
                    continue
                phase = (terminal + sample - 1) % 5
                if fet is NFET:
                    bar("poly", x, fet["pad"], bottom + w + 0.13, length)
                    rail_y = sum(PHASE_RAILS[phase]) / 2
                    bar("met1", x, rail_y - 0.2, fet["pad"], STRAP_WIDTH)
                else:
                    bar("poly", x, bottom - 0.13, fet["pad"], length)
                    rail_y = sum(PHASEB_RAILS[phase]) / 2
                    bar("met1", x, fet["pad"], rail_y + 0.2, STRAP_WIDTH)
                gate_contact(x0 + x, y0 + fet["pad"])
                stack(x, rail_y, 1, 2)

    # Sampling terminals to their bar, history terminals to their buses
    link_x = -(PITCH - BANK_WIDTH) / 2
    cs_y = sum(CS_BAR) / 2
    cs_last = ISLANDS[-1][0] + TERMINAL_PITCH * (len(ISLANDS[-1][1]) - 1)
    box("met2", link_x - 0.3, CS_BAR[0], cs_last + 0.3, CS_BAR[1])
    stack(link_x, cs_y, 2, 3)
    for start, terminals in ISLANDS:
        for i, terminal in enumerate(terminals):
            if not isinstance(terminal, str):
                continue
            x = start + TERMINAL_PITCH * i
            low = NFET["bottom"] + 0.05
            if terminal == "cs":
                bar("met1", x, low, cs_y + 0.2, STRAP_WIDTH)
                stack(x, cs_y, 1, 2)
                continue
            net = "RST" if terminal == "rst" else terminal.upper() + side
            bus_y = bus_center(net) - y0
            bar("met1", x, low, bus_y + 0.2, STRAP_WIDTH)
            stack(x, bus_y, 1, 4)
    return x0 + link_x, y0 + cs_y


BANK_Y = None


def bus_center(net):
    return BANK_Y + BUS_BOTTOM + BUS_PITCH * BUS_ORDER.index(net) + BUS_WIDTH / 2


def main():
    global BANK_Y
    print("caparray: placing units")
    sheet_bottom = row_y(-1) - CAP / 2 - SHEET_MARGIN
    sheet_top = row_y(TOP_ROW) + CAP / 2 + SHEET_MARGIN
    sheet_left = column_x(-1) - CAP / 2 - SHEET_MARGIN
    BANK_Y = sheet_bottom - 2.0 - (BUS_BOTTOM + BUS_PITCH * (len(BUS_ORDER) - 1) + BUS_WIDTH)
    rect("met3", sheet_left, sheet_bottom, -sheet_left, sheet_top)

    # Report the centroids, and those of each side's five sampling units
    groups = {net: [net] for row in ROWS for net in row if net != "D"}
    for side in "PN":
        groups["S" + side] = [f"S{j}{side}" for j in range(1, 6)]
    for group, nets in sorted(groups.items()):
        places = [(c, r) for r in range(-1, TOP_ROW + 1) for c in range(-1, COLUMNS + 1)
                  if unit_net(r, c) in nets]
        cx = sum(column_x(c) for c, _ in places) / len(places)
        cy = sum(row_y(r) for _, r in places) / len(places)
        print(f"caparray: {group} {len(places)} units, centroid ({cx:.2f}, {cy:.2f}) um")

    # Units and dummy ties
    for row in range(-1, TOP_ROW + 1):
        for column in range(-1, COLUMNS + 1):
            x, y = column_x(column), row_y(row)
            unit(x, y)
            if unit_net(row, column) != "D":
                continue
            if row == -1:
                direction = (0, -1)
            elif row == TOP_ROW:
                direction = (0, 1)
            else:
                direction = (-1, 0) if column <= 0 else (1, 0)
            dummy_tie(x, y, direction)

    # History straps, one per row and half, in the channel above the row
    print("caparray: routing history capacitors")
    straps = {}
    for row in range(1, TOP_ROW):
        for mirror, columns in HALVES:
            nets = [unit_net(row, column) for column in columns]
            straps[(row, mirror)] = "C" + max(nets, key=nets.count)
    for row in range(1, TOP_ROW):
        for mirror, columns in HALVES:
            for column in columns:
                net = "C" + unit_net(row, column)
                x, y = column_x(column), row_y(row)
                if straps.get((row, mirror)) == net:
                    rect("met4", x - 1.0, y, x + 1.0, y + PITCH / 2)
                elif straps.get((row - 1, mirror)) == net:
                    rect("met4", x - 1.0, y - PITCH / 2, x + 1.0, y)
                else:
                    sys.exit(f"caparray: no strap for {net} at row {row}, column {column}")

    trunk_x = {}
    for index, net in enumerate(LEFT_TRUNKS):
        x = sheet_left - 1.0 - TRUNK_PITCH * index
        trunk_x[(net, False)] = x
        trunk_x[(opposite(net), True)] = -x
    trunk_top = {}
    for (row, mirror), net in straps.items():
        y = row_y(row) + PITCH / 2
        x_trunk = trunk_x[(net, mirror)]
        inner = column_x(CENTRE - 1) + 1.0
        if mirror:
            rect("met4", -inner, y - STRAP / 2, x_trunk, y + STRAP / 2)
        else:
            rect("met4", x_trunk, y - STRAP / 2, inner, y + STRAP / 2)
        via3_landing(x_trunk, y)
        trunk_top[(net, mirror)] = max(trunk_top.get((net, mirror), y), y)

    # Buses across the switch banks, trunks down to them
    for net in BUS_ORDER:
        y = bus_center(net)
        if net == "RST":
            left, right = column_x(0) - PITCH / 2 - 1.0, column_x(COLUMNS - 1) + PITCH / 2 + 1.0
        else:
            left, right = trunk_x[(net, False)], trunk_x[(net, True)]
            for mirror in (False, True):
                x = trunk_x[(net, mirror)]
                rect("met3", x - TRUNK_WIDTH / 2, y - 0.3, x + TRUNK_WIDTH / 2, trunk_top[(net, mirror)] + 0.5)
                via3_landing(x, y)
        rect("met4", left - 0.5, y - BUS_WIDTH / 2, right + 0.5, y + BUS_WIDTH / 2)
        label("met4", net, left, y)

    # Switch banks below their sampling capacitors
    print("caparray: drawing switch banks")
    for column in range(COLUMNS):
        name = unit_net(0, column)
        if name == "D":
            continue
        sample, side = int(name[1]), name[2]
        x = column_x(column) - BANK_WIDTH / 2
        link_x, link_y = bank(x, BANK_Y, sample, side)

        # Sampling node: stripe, channel, down between the ring dummies
        cap_left = column_x(column) - CAP / 2
        channel_x = cap_left - GAP / 2
        channel_y = row_y(0) - CAP / 2 - GAP / 2
        neck_x = column_x(column)
        rect("met4", neck_x - 0.5, channel_y - 0.5, neck_x + 0.5, row_y(0))
        rect("met4", channel_x - 0.5, channel_y - 0.5, neck_x + 0.5, channel_y + 0.5)
        rect("met4", channel_x - 0.5, sheet_bottom - 1.5, channel_x + 0.5, channel_y + 0.5)
        via3_landing(link_x, sheet_bottom - 1.0)
        rect("met3", link_x - 0.3, link_y, link_x + 0.3, sheet_bottom - 1.0)

    # Rails across all banks
    left, right = column_x(0) - PITCH / 2 - 1.0, column_x(COLUMNS - 1) + PITCH / 2 + 1.0
    rails = [("VSS", VSS_RAIL), ("VDD", VDD_RAIL)]
    rails += [(f"P{k + 1}", PHASE_RAILS[k]) for k in range(5)]
    rails += [(f"P{k + 1}B", PHASEB_RAILS[k]) for k in range(5)]
    for name, (low, high) in rails:
        rect("met2", left, BANK_Y + low, right, BANK_Y + high)
        label("met2", name, left + 0.5, BANK_Y + (low + high) / 2)

    # Tie the bottom-plate sheet to VSS at the centre
    rect("met1", -0.145, BANK_Y + VSS_RAIL[0] + 0.1, 0.145, sheet_bottom + 1.2)
    via_stack(0, BANK_Y + sum(VSS_RAIL) / 2, 1, 2)
    via_stack(0, sheet_bottom + 1.0, 1, 3)

    bounds = top.dbbox()
    rect("boundary", bounds.left, bounds.bottom, bounds.right, bounds.top)
    print(f"caparray: {bounds.width():.1f} um x {bounds.height():.1f} um, "
          f"{bounds.width() * bounds.height() / 1e6:.4f} mm2")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"caparray: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
