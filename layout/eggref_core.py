# Eggref drawn cells

import os
import struct
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_GDS = PDK / "libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
LAYER_PROPERTIES = PDK / "libs.tech/klayout/tech/sky130A.lyp"

# layer table
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}
LABEL_NUMBERS = {"li": 67, "met1": 68, "met2": 69, "met3": 70}

# cut size and spacing (um)
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
}
GRID = 0.005


def rect(cell, name, x1, y1, x2, y2):
    target = cell.layout().layer(*LAYERS[name])
    cell.shapes(target).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_array(cell, name, x1, y1, x2, y2, margin=0.0):
    """Fill a box with as many cuts as fit, centred, at least margin inside its edges."""
    size, space = CUTS[name]
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = round(((x1 + x2) - (columns - 1) * pitch - size) / 2 / GRID) * GRID
    bottom = round(((y1 + y2) - (rows - 1) * pitch - size) / 2 / GRID) * GRID
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, name, x, y, x + size, y + size)


def cut(cell, name, x, y):
    """One cut centred on (x, y)."""
    size = CUTS[name][0]
    cut_array(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port_label(cell, metal, text, x, y, pin=True):
    """Label a net on metal; the pin purpose makes it a port of the cell."""
    target = cell.layout().layer(LABEL_NUMBERS[metal], 16 if pin else 5)
    if pin:
        cell.shapes(target).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(target).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def tap_ring(cell, x1, y1, x2, y2, width):
    """P+ substrate ring around a box, strapped in li and metal 1."""
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for index, (a, b, c, d) in enumerate(sides):
        for name in ("tap", "li", "met1"):
            rect(cell, name, a, b, c, d)
        # keep the side cuts clear of the corner cuts
        if index >= 2:
            b, d = b + 0.2, d - 0.2
        cut_array(cell, "licon", a, b, c, d, margin=0.1)
        cut_array(cell, "mcon", a, b, c, d, margin=0.1)
    rect(cell, "psdm", x1 - width - 0.13, y1 - width - 0.13, x2 + width + 0.13, y2 + width + 0.13)


def kit_cell(layout, name):
    """Copy one of the kit's fixed cells into the layout."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


# Bandgap core

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7
# At 6.44 um the tap and PSDM rings of neighbours merge and the n-wells sit exactly 1.27 um apart.
PNP_PITCH = 6.44
PNP_GRID = 7
PNP_CENTRE = 3

RES_PITCH_X = 2.6
RES_PITCH_Y = 18.7
RES_COLUMNS = 19
RES_ROWS = 7
RES_CENTRE = 9
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3

# R1 and R2 units a row, as offsets from the centre column. Each has zero sum,
# so with R3 on the centre column every string has its centroid on the centre unit.
NINE = (-8, -6, -4, -2, 1, 2, 4, 6, 7)
SEVEN = (-8, -6, -4, 2, 4, 5, 7)


def mirrored(offsets):
    return tuple(sorted(-offset for offset in offsets))


def resistor_rows():
    """Return the string of every unit, a dictionary by column for each row."""
    # Counts of 9 and 7 alternate so that R1 and R2 also balance from row to row.
    plan = [
        ("R1", NINE),
        ("R2", mirrored(NINE)),
        ("R2", NINE),
        ("R1", SEVEN),
        ("R1", mirrored(NINE)),
        ("R1", NINE),
        ("R2", mirrored(NINE)),
    ]
    rows = []
    for row, (owner, offsets) in enumerate(plan):
        r3 = {0} if row != RES_ROWS // 2 else {-1, 0, 1}
        other = "R2" if owner == "R1" else "R1"
        strings = {}
        for offset in range(-8, 9):
            if offset in r3:
                strings[RES_CENTRE + offset] = "R3"
            else:
                strings[RES_CENTRE + offset] = owner if offset in offsets else other
        rows.append(strings)
    return rows


def resistor_unit(cell, x, y):
    """One res_high_po unit 2 um wide, its marker 10 um long from y."""
    # Magic trims 0.08 um off each end of the marker for the heads and adds 0.16 um back, so l = 10.
    rect(cell, "poly", x - 1.0, y - 2.08, x + 1.0, y + 12.08)
    rect(cell, "polyres", x - 1.0, y, x + 1.0, y + 10.0)
    for head in (y - 2.0, y + 10.0):
        for offset in (-0.71, 0.0, 0.71):
            rect(cell, "licon", x + offset - 0.095, head, x + offset + 0.095, head + 2.0)
        rect(cell, "li", x - 0.885, head, x + 0.885, head + 2.0)
        cut_array(cell, "mcon", x - 0.885, head + 0.4, x + 0.885, head + 1.6, margin=0.08)
        rect(cell, "met1", x - 0.9, head, x + 0.9, head + 2.0)


def string_path(rows, string):
    """Units of one string in order, each row entered at the bottom and left at the top."""
    path = []
    for row, strings in enumerate(rows):
        columns = sorted(column for column, owner in strings.items() if owner == string)
        assert len(columns) % 2 == 1, (string, row)
        if row % 2:
            columns.reverse()
        path += [(column, row) for column in columns]
    return path


def string_nodes(path):
    """The two heads, as (column, row, side), that each inner node of a string joins."""
    nodes = []
    side = "bottom"
    for (column, row), (next_column, next_row) in zip(path, path[1:]):
        exit_side = "top" if side == "bottom" else "bottom"
        if next_row == row:
            nodes.append(((column, row, exit_side), (next_column, row, exit_side)))
            side = exit_side
        else:
            assert exit_side == "top" and next_row == row + 1
            nodes.append(((column, row, "top"), (next_column, next_row, "bottom")))
            side = "bottom"
    return nodes


def pnp_grounds(cell, x, y, dummy):
    """Strap a pnp unit's base and collector rings to ground, and its emitter too if a dummy."""
    half = PNP_SIZE / 2
    if dummy:
        rect(cell, "met1", x - half + 0.13, y - half + 0.13, x + half - 0.13, y + half - 0.13)
    else:
        for a, b, c, d in ring_sides(x, y, half - 0.13, half - 1.305):
            rect(cell, "met1", a, b, c, d)

    # contact the collector and base li rings along their middles
    for distance in (half - 0.3775, half - 1.125):
        for a, b, c, d in ring_sides(x, y, distance + 0.085, distance - 0.085, inset=0.2):
            cut_array(cell, "mcon", a, b, c, d)


def ring_sides(x, y, outer, inner, inset=0.0):
    """Bottom and top of a square ring at full width, then its left and right sides."""
    return [
        (x - outer, y - outer, x + outer, y - inner),
        (x - outer, y + inner, x + outer, y + outer),
        (x - outer, y - inner + inset, x - inner, y + inner - inset),
        (x + inner, y - inner + inset, x + outer, y + inner - inset),
    ]


def draw_core(layout):
    cell = layout.create_cell("eggref_core")
    pnp = kit_cell(layout, PNP_CELL)
    column_x = [3.3 + column * RES_PITCH_X for column in range(RES_COLUMNS)]
    centre_x = column_x[RES_CENTRE]

    # pnp grid with Q1 under the centre resistor column
    pnp_x0 = centre_x - PNP_CENTRE * PNP_PITCH - PNP_SIZE / 2
    pnp_span = (PNP_GRID - 1) * PNP_PITCH + PNP_SIZE

    def pnp_centre(column, row):
        return (pnp_x0 + column * PNP_PITCH + PNP_SIZE / 2, row * PNP_PITCH + PNP_SIZE / 2)

    for column in range(PNP_GRID):
        for row in range(PNP_GRID):
            x, y = pnp_centre(column, row)
            origin = db.DVector(x - PNP_SIZE / 2, y - PNP_SIZE / 2)
            cell.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(origin)))
            dummy = column in (0, PNP_GRID - 1) or row in (0, PNP_GRID - 1)
            pnp_grounds(cell, x, y, dummy)

    # Q2 emitters onto metal 2 row buses, open round Q1
    first_q2, last_q2 = 1, PNP_GRID - 2
    for row in range(first_q2, last_q2 + 1):
        if row == PNP_CENTRE:
            segments = [(first_q2, PNP_CENTRE - 1), (PNP_CENTRE + 1, last_q2)]
        else:
            segments = [(first_q2, last_q2)]
        for first, last in segments:
            x1, y = pnp_centre(first, row)
            x2, _ = pnp_centre(last, row)
            rect(cell, "met2", x1 - 1.5, y - 0.6, x2 + 1.5, y + 0.6)
            for column in range(first, last + 1):
                x, _ = pnp_centre(column, row)
                cut_array(cell, "via1", x - 1.4, y - 0.45, x + 1.4, y + 0.45)

    # row buses tied in metal 3 at both outer Q2 columns
    feed_y = pnp_span + 1.2
    for column in (first_q2, last_q2):
        x, bottom = pnp_centre(column, first_q2)
        _, top = pnp_centre(column, last_q2)
        top = feed_y + 0.3 if column == last_q2 else top + 0.6
        rect(cell, "met3", x - 0.4, bottom - 0.6, x + 0.4, top)
        for row in range(first_q2, last_q2 + 1):
            _, y = pnp_centre(column, row)
            cut_array(cell, "via2", x - 0.3, y - 0.5, x + 0.3, y + 0.5)
    feed_x, _ = pnp_centre(last_q2, 0)

    # Q1 emitter up to metal 3
    q1_x, q1_y = pnp_centre(PNP_CENTRE, PNP_CENTRE)
    rect(cell, "met2", q1_x - 1.5, q1_y - 0.6, q1_x + 1.5, q1_y + 0.6)
    cut_array(cell, "via1", q1_x - 1.4, q1_y - 0.45, q1_x + 1.4, q1_y + 0.45)
    cut_array(cell, "via2", q1_x - 0.2, q1_y - 0.5, q1_x + 0.2, q1_y + 0.5)

    # channel tracks, bottom to top; channel k lies above resistor row k
    channels = {-1: ["X", "Y", "R1_hi", "R2_hi", "R3_hi"]}
    for channel in range(RES_ROWS - 1):
        channels[channel] = ["R1_lo", "R2_lo", "R3_lo", "R1_hi", "R2_hi", "R3_hi"]
    channels[RES_ROWS - 1] = ["R1_lo", "R2_lo", "R3_lo", "VREF", "emitter2"]
    ring_y1 = pnp_span + 3.3
    row_y0 = ring_y1 + 0.55 + (len(channels[-1]) - 1) * TRACK_PITCH + 2.6

    def unit_y(row):
        return row_y0 + row * RES_PITCH_Y

    def track_y(channel, name):
        index = channels[channel].index(name)
        if channel == -1:
            return unit_y(0) - 2.6 - (len(channels[-1]) - 1 - index) * TRACK_PITCH
        return unit_y(channel) + 12.6 + index * TRACK_PITCH

    # resistor units, dummies in the end columns
    rows = resistor_rows()
    for row in range(RES_ROWS):
        for column in range(RES_COLUMNS):
            resistor_unit(cell, column_x[column], unit_y(row))

    # implant, marker and nitride cut over the whole array
    left = column_x[0] - 1.0
    right = column_x[-1] + 1.0
    bottom = unit_y(0) - 2.08
    top = unit_y(RES_ROWS - 1) + 12.08
    rect(cell, "npc", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    rect(cell, "rpm", left - 0.3, bottom - 0.3, right + 0.3, top + 0.3)

    # guard ring round the resistors and their channels
    ring_x1 = left - 1.5
    ring_x2 = right + 1.5
    ring_y2 = track_y(RES_ROWS - 1, "emitter2") + 1.15
    tap_ring(cell, ring_x1, ring_y1, ring_x2, ring_y2, 0.6)

    # dummy heads to the ring
    for row in range(RES_ROWS):
        for head in (unit_y(row) - 2.0, unit_y(row) + 10.0):
            rect(cell, "met1", ring_x1, head, column_x[0], head + 2.0)
            rect(cell, "met1", column_x[-1], head, ring_x2, head + 2.0)

    # ring to the pnp grid's ground metal
    rect(cell, "met1", pnp_x0 + 0.13, pnp_span - 0.5, pnp_x0 + pnp_span - 0.13, ring_y1)

    def head_stub(column, row, side, y):
        """Metal 1 from a head to a track: left of centre above a row, right of centre below it."""
        x = column_x[column]
        if side == "top":
            stub_x = x - 0.65
            rect(cell, "met1", stub_x - 0.25, unit_y(row) + 12.0, stub_x + 0.25, y + 0.25)
        else:
            stub_x = x + 0.65
            rect(cell, "met1", stub_x - 0.25, y - 0.25, stub_x + 0.25, unit_y(row) - 2.0)
        rect(cell, "via1", stub_x - 0.075, y - 0.075, stub_x + 0.075, y + 0.075)
        return stub_x

    def track(xs, y):
        rect(cell, "met2", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)

    def channel_of(row, side):
        return row if side == "top" else row - 1

    # series nodes: straps within a row, links between rows
    spans = {}
    ends = {}
    for string in ("R1", "R2", "R3"):
        path = string_path(rows, string)
        ends[string] = (path[0] + ("bottom",), path[-1] + ("top",))
        for first, second in string_nodes(path):
            channel = channel_of(first[1], first[2])
            assert channel == channel_of(second[1], second[2])

            # a link straight up needs no track
            if first[1] != second[1] and first[0] == second[0]:
                x = column_x[first[0]]
                rect(cell, "met1", x - 0.9, unit_y(first[1]) + 12.0, x + 0.9, unit_y(second[1]) - 2.0)
                continue

            # a strap takes its row's track, a link whichever of the two is free
            if first[1] == second[1]:
                names = [string + ("_lo" if first[2] == "top" else "_hi")]
            else:
                names = [string + "_lo", string + "_hi"]
            span = sorted(column_x[column] + (-0.65 if side == "top" else 0.65) for column, _, side in (first, second))
            for name in names:
                taken = spans.setdefault((channel, name), [])
                if all(span[1] + 0.6 < low or span[0] - 0.6 > high for low, high in taken):
                    break
            else:
                raise AssertionError(f"no free track for {string} in channel {channel}")
            taken.append(span)
            y = track_y(channel, name)
            track([head_stub(column, row, side, y) for column, row, side in (first, second)], y)

    # X: R1 bottom end, down in metal 3 to Q1
    y = track_y(-1, "X")
    stub = head_stub(*ends["R1"][0], y)
    track([stub, centre_x], y)
    cut_array(cell, "via2", centre_x - 0.2, y - 0.1, centre_x + 0.2, y + 0.1)
    rect(cell, "met3", centre_x - 0.3, q1_y - 0.65, centre_x + 0.3, y + 0.3)
    port_label(cell, "met2", "X", stub, y)

    # Y: R2 and R3 bottom ends
    y = track_y(-1, "Y")
    stubs = [head_stub(*ends[string][0], y) for string in ("R2", "R3")]
    track(stubs, y)
    port_label(cell, "met2", "Y", stubs[0], y)

    # VREF: R1 and R2 top ends
    y = track_y(RES_ROWS - 1, "VREF")
    stubs = [head_stub(*ends[string][1], y) for string in ("R1", "R2")]
    track(stubs, y)
    port_label(cell, "met2", "VREF", stubs[0], y)

    # emitter2: R3 top end, down the ring's right side to the Q2 buses
    y = track_y(RES_ROWS - 1, "emitter2")
    side_x = ring_x2 + 0.3
    stub = head_stub(*ends["R3"][1], y)
    track([stub, side_x], y)
    cut_array(cell, "via2", side_x - 0.2, y - 0.1, side_x + 0.2, y + 0.1)
    rect(cell, "met3", side_x - 0.3, feed_y - 0.3, side_x + 0.3, y + 0.3)
    rect(cell, "met3", feed_x - 0.4, feed_y - 0.3, side_x + 0.3, feed_y + 0.3)
    port_label(cell, "met2", "emitter2", stub, y, pin=False)

    port_label(cell, "met1", "VSS", ring_x1 - 0.3, (ring_y1 + ring_y2) / 2)
    return cell


# Input pair

# Device dimensions (um)
PAIR_L = 2.8
PAIR_W = 26.5
PAIR_SD = 0.6
PAIR_PITCH = PAIR_SD + PAIR_L
UNIT_FINGERS = 4
SWITCH_L = 0.5
SWITCH_SD = 0.6
INVERTER_L = 0.15
TAP = 0.45
IMPLANT = 0.125

# Floor plan (um)
CELL_LEFT = 0.0
RING_LEFT = 0.25
ARRAY_X = 1.5
ARRAY_FINGERS = 4 * UNIT_FINGERS + 2  # a dummy at each end
ARRAY_LENGTH = (ARRAY_FINGERS + 1) * PAIR_SD + ARRAY_FINGERS * PAIR_L
CENTRE_X = ARRAY_X + ARRAY_LENGTH / 2
RING_RIGHT = ARRAY_X + ARRAY_LENGTH + 1.25
CELL_RIGHT = RING_RIGHT + 0.25

# switch strip, from the substrate tap up
PTAP_Y = 0.25
BOTTOM_FAR_Y = PTAP_Y + 1.15
BOTTOM_NEAR_Y = PTAP_Y + 1.85
NMOS_TOP = PTAP_Y + 6.4
NWELL_BOTTOM = NMOS_TOP + 0.5
PMOS_BOTTOM = NWELL_BOTTOM + 0.4
TOP_NEAR_Y = PMOS_BOTTOM + 1.6
TOP_FAR_Y = TOP_NEAR_Y + 0.7
BUS_Y = TOP_FAR_Y + 0.7
BUS_PITCH = 0.8
BUS_WIDTH = 0.4
BUNDLE = ["TM", "D2", "D1", "Y", "X", "GATE_B", "GATE_A", "DRAIN_B", "DRAIN_A", "TAIL"]
PORTS = ["X", "Y", "TAIL", "D1", "D2", "TM", "VDD", "VSS"]

# pair array, mirrored about AXIS_Y
RING_BOTTOM = BUS_Y + len(BUNDLE) * BUS_PITCH + 0.1
PAIR_NEAR = TAP / 2 + 0.5 + 0.8
AXIS_Y = RING_BOTTOM + TAP + 0.5 + 0.8 + PAIR_W + PAIR_NEAR
RING_TOP = AXIS_Y + PAIR_NEAR + PAIR_W + 0.8 + 0.5 + TAP
CELL_TOP = RING_TOP + 0.3

# trunks over the array, on gate centres and mirrored about CENTRE_X
TRUNKS = [(net, gates * PAIR_PITCH) for net, gates in
          (("TAIL", -0.5), ("TAIL", 0.5), ("GATE_A", -1.5), ("GATE_B", 1.5), ("DRAIN_A", -2.5), ("DRAIN_B", 2.5))]

# Swap gates, from the centre out: (name, fingers, outer net, inner net, on with TM high)
# The right half mirrors the left with A and B, X and Y, D1 and D2 exchanged.
SWITCHES_LEFT = [
    ("gate_a_y", 1, "Y", "GATE_A", False),
    ("gate_a_x", 1, "X", "GATE_A", True),
    ("drain_a_1", 2, "D1", "DRAIN_A", False),
    ("drain_a_2", 2, "D2", "DRAIN_A", True),
]
SWITCHES_RIGHT = [
    ("gate_b_x", 1, "X", "GATE_B", False),
    ("gate_b_y", 1, "Y", "GATE_B", True),
    ("drain_b_2", 2, "D2", "DRAIN_B", False),
    ("drain_b_1", 2, "D1", "DRAIN_B", True),
]

# PMOS and NMOS finger widths (um), doubled by the drain switches' two fingers to W=2 and W=8
SWITCH_WIDTH = {"gate": (1.0, 1.0), "drain": (1.0, 4.0)}


def bus_y(net):
    return BUS_Y + BUNDLE.index(net) * BUS_PITCH + BUS_WIDTH / 2


def sd_contacts(cell, x, y1, y2):
    """Contact a source or drain strip centred on x between y1 and y2."""
    cut_array(cell, "licon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1)
    rect(cell, "li", x - 0.145, y1 + 0.01, x + 0.145, y2 - 0.01)
    cut_array(cell, "mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1)


def strap(cell, x, y1, y2):
    rect(cell, "met1", x - 0.16, y1, x + 0.16, y2)


def via1_on_bus(cell, x, net):
    cut(cell, "via1", x, bus_y(net))


def li_to_met3(cell, x, y):
    cut(cell, "mcon", x, y)
    rect(cell, "met1", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
    cut(cell, "via1", x, y)
    rect(cell, "met2", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
    cut(cell, "via2", x, y)


def tap_strip(cell, x1, y1, x2, y2, implant, contact_from=None, contact_to=None):
    """A tap with licon, li, mcon and met1 along its length."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    horizontal = x2 - x1 > y2 - y1
    if horizontal:
        start = x1 + 0.1 if contact_from is None else contact_from
        end = x2 - 0.1 if contact_to is None else contact_to
        cut_array(cell, "licon", start, y1 + 0.14, end, y2 - 0.14)
        cut_array(cell, "mcon", start, y1 + 0.14, end, y2 - 0.14)
    else:
        start = y1 + 0.1 if contact_from is None else contact_from
        end = y2 - 0.1 if contact_to is None else contact_to
        cut_array(cell, "licon", x1 + 0.14, start, x2 - 0.14, end)
        cut_array(cell, "mcon", x1 + 0.14, start, x2 - 0.14, end)
    rect(cell, "li", x1, y1, x2, y2)
    rect(cell, "met1", x1, y1, x2, y2)


def draw_row(cell, sign, order):
    """One row of four units, drawn on the side of the axis given by sign."""
    near = AXIS_Y + sign * PAIR_NEAR
    far = AXIS_Y + sign * (PAIR_NEAR + PAIR_W)
    pitch = PAIR_PITCH

    def y(offset):
        return AXIS_Y + sign * offset

    def strip_x(index):
        return ARRAY_X + index * pitch + PAIR_SD / 2

    def gate_x(index):
        return ARRAY_X + PAIR_SD + index * pitch

    # name the strips and gates
    strip_nets = ["TAIL"] * (ARRAY_FINGERS + 1)
    gate_nets = ["TAIL"] * ARRAY_FINGERS
    for unit, side in enumerate(order):
        for finger in range(UNIT_FINGERS):
            gate_nets[1 + unit * UNIT_FINGERS + finger] = "GATE_" + side
            if finger % 2 == 0:
                strip_nets[2 + unit * UNIT_FINGERS + finger] = "DRAIN_" + side

    # diffusion, implants and threshold marker
    rect(cell, "diff", ARRAY_X, near, ARRAY_X + ARRAY_LENGTH, far)
    rect(cell, "psdm", ARRAY_X - IMPLANT, near - sign * IMPLANT,
         ARRAY_X + ARRAY_LENGTH + IMPLANT, far + sign * IMPLANT)
    rect(cell, "lvtn", ARRAY_X - 0.25, near - sign * 0.25,
         ARRAY_X + ARRAY_LENGTH + 0.25, far + sign * 0.25)

    # draw the gates with a head on each side
    for index in range(ARRAY_FINGERS):
        x = gate_x(index)
        rect(cell, "poly", x, y(PAIR_NEAR - 0.8), x + PAIR_L, y(PAIR_NEAR + PAIR_W + 0.8))

    # contact sources and drains
    for index in range(len(strip_nets)):
        x = strip_x(index)
        sd_contacts(cell, x, min(near, far), max(near, far))
        strap(cell, x, min(near, far) + 0.04, max(near, far) - 0.04)

    # run the row buses and drop the straps onto them
    buses = {
        "DRAIN_" + order[1]: PAIR_NEAR + 4.0,
        "TAIL": PAIR_NEAR + PAIR_W / 2,
        "DRAIN_" + order[0]: PAIR_NEAR + PAIR_W - 4.0,
    }
    for net, offset in buses.items():
        rect(cell, "met2", ARRAY_X, y(offset) - 0.3, ARRAY_X + ARRAY_LENGTH, y(offset) + 0.3)
        for index, strip_net in enumerate(strip_nets):
            if strip_net == net:
                cut(cell, "via1", strip_x(index), y(offset) - 0.16)
                cut(cell, "via1", strip_x(index), y(offset) + 0.16)
        for trunk, trunk_x in TRUNKS:
            if trunk == net:
                cut(cell, "via2", CENTRE_X + trunk_x, y(offset))

    # contact the gate heads, outer bus for the first unit's side
    first = gate_x(1)
    last = gate_x(ARRAY_FINGERS - 2) + PAIR_L
    for net, offset in (("GATE_" + order[0], PAIR_NEAR + PAIR_W + 0.6), ("GATE_" + order[1], PAIR_NEAR - 0.6)):
        rect(cell, "li", first, y(offset) - 0.2, last, y(offset) + 0.2)
        rect(cell, "npc", gate_x(0) - 0.1, y(offset) - 0.185, gate_x(ARRAY_FINGERS - 1) + PAIR_L + 0.1, y(offset) + 0.185)
        for index, gate_net in enumerate(gate_nets):
            if gate_net == net:
                x = gate_x(index)
                cut_array(cell, "licon", x + 0.1, y(offset) - 0.085, x + PAIR_L - 0.1, y(offset) + 0.085)
        for trunk, trunk_x in TRUNKS:
            if trunk == net:
                li_to_met3(cell, CENTRE_X + trunk_x, y(offset))

    # tie each dummy gate to its outer strip on TAIL
    offset = PAIR_NEAR + PAIR_W + 0.6
    for index, strip in ((0, 0), (ARRAY_FINGERS - 1, ARRAY_FINGERS)):
        x = gate_x(index)
        cut_array(cell, "licon", x + 0.1, y(offset) - 0.085, x + PAIR_L - 0.1, y(offset) + 0.085)
        rect(cell, "li", strip_x(strip), y(offset) - 0.2, x + PAIR_L if index == 0 else x, y(offset) + 0.2)
        rect(cell, "li", strip_x(strip) - 0.145, y(offset), strip_x(strip) + 0.145, y(PAIR_NEAR + PAIR_W - 0.02))


def draw_switch(cell, x0, leftward, kind, fingers, outer, inner, on_high):
    """A transmission gate: PMOS over NMOS, straps shared by both."""
    pmos_w, nmos_w = SWITCH_WIDTH[kind]
    width = (fingers + 1) * SWITCH_SD + fingers * SWITCH_L
    pitch = SWITCH_SD + SWITCH_L
    left = x0 - width if leftward else x0
    nmos_bottom = NMOS_TOP - nmos_w
    pmos_top = PMOS_BOTTOM + pmos_w

    # order the strips from the outer edge
    nets = [outer, inner, outer][: fingers + 1]
    if not leftward:
        nets = nets[::-1]

    # draw both devices
    rect(cell, "diff", left, nmos_bottom, left + width, NMOS_TOP)
    rect(cell, "diff", left, PMOS_BOTTOM, left + width, pmos_top)

    # The near buses carry TM over the PMOS and TM_B under the NMOS, the far buses the reverse.
    if on_high:
        pmos_gate, nmos_gate = TOP_FAR_Y, BOTTOM_FAR_Y
    else:
        pmos_gate, nmos_gate = TOP_NEAR_Y, BOTTOM_NEAR_Y
    for finger in range(fingers):
        x = left + SWITCH_SD + finger * pitch
        rect(cell, "poly", x, PMOS_BOTTOM - 0.13, x + SWITCH_L, pmos_gate + 0.2)
        cut_array(cell, "licon", x + 0.1, pmos_gate - 0.085, x + SWITCH_L - 0.1, pmos_gate + 0.085)
        rect(cell, "poly", x, nmos_gate - 0.2, x + SWITCH_L, NMOS_TOP + 0.13)
        cut_array(cell, "licon", x + 0.1, nmos_gate - 0.085, x + SWITCH_L - 0.1, nmos_gate + 0.085)

    # strap each net from the NMOS to its bus
    for index, net in enumerate(nets):
        x = left + index * pitch + SWITCH_SD / 2
        sd_contacts(cell, x, nmos_bottom, NMOS_TOP)
        sd_contacts(cell, x, PMOS_BOTTOM, pmos_top)
        strap(cell, x, nmos_bottom + 0.04, bus_y(net) + 0.2)
        via1_on_bus(cell, x, net)
    return width


def draw_inverter(cell, x0):
    """TM inverter on the axis, gate on TM, output strap on TM_B."""
    width = 2 * SWITCH_SD + INVERTER_L
    nmos_bottom = NMOS_TOP - 0.42
    pmos_top = PMOS_BOTTOM + 0.84
    rect(cell, "diff", x0, nmos_bottom, x0 + width, NMOS_TOP)
    rect(cell, "diff", x0, PMOS_BOTTOM, x0 + width, pmos_top)

    # gate from the bottom TM bus to the top TM bus
    x = x0 + SWITCH_SD
    centre = x + INVERTER_L / 2
    rect(cell, "poly", x, BOTTOM_FAR_Y - 0.2, x + INVERTER_L, TOP_NEAR_Y + 0.2)
    for bus in (BOTTOM_FAR_Y, TOP_NEAR_Y):
        rect(cell, "poly", centre - 0.185, bus - 0.2, centre + 0.185, bus + 0.2)
        cut(cell, "licon", centre, bus)

    # sources to the rails
    source = x0 + SWITCH_SD / 2
    sd_contacts(cell, source, nmos_bottom, NMOS_TOP)
    sd_contacts(cell, source, PMOS_BOTTOM, pmos_top)
    strap(cell, source, PTAP_Y, NMOS_TOP - 0.04)
    strap(cell, source, PMOS_BOTTOM + 0.04, RING_BOTTOM + TAP)

    # output to the TM_B buses
    drain = x0 + width - SWITCH_SD / 2
    sd_contacts(cell, drain, nmos_bottom, NMOS_TOP)
    sd_contacts(cell, drain, PMOS_BOTTOM, pmos_top)
    strap(cell, drain, BOTTOM_NEAR_Y - 0.2, TOP_FAR_Y + 0.2)
    cut(cell, "mcon", drain, BOTTOM_NEAR_Y)
    cut(cell, "mcon", drain, TOP_FAR_Y)
    port_label(cell, "met1", "TM_B", drain, (NMOS_TOP + PMOS_BOTTOM) / 2, pin=False)
    return width


def draw_pair(layout):
    cell = layout.create_cell("eggref_pair")

    # pair rows, ABBA over BAAB
    print("drawing the pair rows")
    draw_row(cell, +1, "ABBA")
    draw_row(cell, -1, "BAAB")

    # well tap ring and the bar on the axis
    print("drawing the taps")
    tap_strip(cell, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + TAP, "nsdm")
    tap_strip(cell, RING_LEFT, RING_TOP - TAP, RING_RIGHT, RING_TOP, "nsdm")
    for x in (RING_LEFT, RING_RIGHT - TAP):
        tap_strip(cell, x, RING_BOTTOM, x + TAP, RING_TOP, "nsdm",
                  RING_BOTTOM + TAP + 0.1, RING_TOP - TAP - 0.1)
    tap_strip(cell, RING_LEFT, AXIS_Y - TAP / 2, RING_RIGHT, AXIS_Y + TAP / 2, "nsdm",
              RING_LEFT + TAP + 0.1, RING_RIGHT - TAP - 0.1)
    tap_strip(cell, RING_LEFT, PTAP_Y, RING_RIGHT, PTAP_Y + TAP, "psdm")
    rect(cell, "nwell", CELL_LEFT, NWELL_BOTTOM, CELL_RIGHT, CELL_TOP)

    # swap gates, mirrored about the axis, inverter between them
    print("drawing the swap gates")
    inverter_x = CENTRE_X - 1.55
    draw_inverter(cell, inverter_x)
    tm_x = CENTRE_X + 0.8
    strap(cell, tm_x, BOTTOM_FAR_Y - 0.2, bus_y("TM") + 0.2)
    cut(cell, "mcon", tm_x, BOTTOM_FAR_Y)
    cut(cell, "mcon", tm_x, TOP_NEAR_Y)
    via1_on_bus(cell, tm_x, "TM")
    left_edge = right_edge = None
    for switches, leftward in ((SWITCHES_LEFT, True), (SWITCHES_RIGHT, False)):
        x = CENTRE_X - 2.5 if leftward else CENTRE_X + 2.5
        for name, fingers, outer, inner, on_high in switches:
            width = draw_switch(cell, x, leftward, name.split("_")[0], fingers, outer, inner, on_high)
            x = x - width - 1.5 if leftward else x + width + 1.5
        if leftward:
            left_edge = x + 1.5
        else:
            right_edge = x - 1.5

    # gate buses, implants and nitride cut of the swap strip
    for bus in (BOTTOM_FAR_Y, BOTTOM_NEAR_Y, TOP_NEAR_Y, TOP_FAR_Y):
        rect(cell, "li", left_edge - 0.5, bus - 0.2, right_edge + 0.5, bus + 0.2)
    rect(cell, "npc", left_edge - 0.3, BOTTOM_FAR_Y - 0.185, right_edge + 0.3, BOTTOM_NEAR_Y + 0.185)
    rect(cell, "npc", left_edge - 0.3, TOP_NEAR_Y - 0.185, right_edge + 0.3, TOP_FAR_Y + 0.185)
    pmos_w, nmos_w = SWITCH_WIDTH["drain"]
    rect(cell, "nsdm", left_edge - IMPLANT, NMOS_TOP - nmos_w - IMPLANT, right_edge + IMPLANT, NMOS_TOP + IMPLANT)
    rect(cell, "psdm", left_edge - IMPLANT, PMOS_BOTTOM - IMPLANT, right_edge + IMPLANT, PMOS_BOTTOM + pmos_w + IMPLANT)

    # bus bundle and the trunks that feed it
    print("routing the buses and trunks")
    for net in BUNDLE:
        rect(cell, "met2", RING_LEFT, bus_y(net) - BUS_WIDTH / 2, RING_RIGHT, bus_y(net) + BUS_WIDTH / 2)
        port_label(cell, "met2", net, RING_LEFT + 0.3, bus_y(net), pin=net in PORTS)
    trunk_top = AXIS_Y + PAIR_NEAR + PAIR_W + 0.8
    for net, offset in TRUNKS:
        x = CENTRE_X + offset
        rect(cell, "met3", x - 0.3, bus_y(net) - 0.2, x + 0.3, trunk_top)
        cut(cell, "via2", x, bus_y(net))

    # supply labels
    port_label(cell, "met1", "VDD", RING_LEFT + TAP / 2, AXIS_Y)
    port_label(cell, "met1", "VSS", RING_LEFT + 1.0, PTAP_Y + TAP / 2)
    return cell


def write_picture(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)

    # name the generator in a tEXt chunk after IHDR
    data = png.read_bytes()
    text = f"Comment\0Generated by {Path(__file__).resolve().relative_to(ROOT)}".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    png.write_bytes(data[:33] + chunk + data[33:])


# cells with their picture sizes in pixels
CELLS = {
    "eggref_core": (draw_core, 360, 1200),
    "eggref_pair": (draw_pair, 640, 800),
}


def main():
    for name, (draw, width, height) in CELLS.items():
        print(f"drawing {name}")
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        box = cell.dbbox()
        print(f"{name} is {box.width():.2f} um by {box.height():.2f} um")

        # layout into build, picture into doc
        gds = ROOT / "build/layout" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        cell.write(str(gds))
        print(f"wrote {gds.relative_to(ROOT)}")
        png = ROOT / "doc" / f"{name}.png"
        write_picture(gds, png, width, height)
        print(f"wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
