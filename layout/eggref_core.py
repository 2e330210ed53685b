# Eggref bandgap core

import klayout.db as db

from kit import cut_array, kit_cell, pnp_ring_straps, port_label, rect, tap_ring, write_cell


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
            pnp_ring_straps(cell, x, y, PNP_SIZE / 2, whole=dummy)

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


if __name__ == "__main__":
    write_cell("eggref_core", draw_core, 360, 1200, __file__)
