# Eggref error amplifier

from itertools import groupby

from kit import ENDCAP, HEAD, POLY_HEAD, SD, TAP, cut, cut_array, li_to_met3, mos_row, port_label, rect, strap, tap_strip, write_cell


# Output source split between VREF and LATE
OUTPUT_UNITS = 22
EARLY_UNITS = 11

# Device dimensions (um)
TAP_GAP = 0.6  # poly end or diffusion to a tap
TAP_SPACE = 0.3  # diffusion to a tap beside it
MIRROR_W = 36.0  # a W=72 device is two fingers
MIRROR_L = 12.0
TAIL_W = 25.0  # a W=50 device is two fingers
TAIL_L = 2.0
OUTPUT_W = 8.0  # a W=16 unit is two fingers round its drain
OUTPUT_L = 4.0
LOGIC_W = 0.42

# Miller capacitor and nulling resistor
CAP_SIDE = 45.0
PLATE = 0.3  # metal 3 beyond the capacitor
PLATE_FEED = 1.5  # metal 3 below the capacitor, so the feed clears it by the unrelated-metal rule
RZ_W = 1.0
RZ_L = 40.0  # marker length, which Magic extracts as l
RZ_HEAD = 2.08

# Mirror row: dummy, two drivers, the mirror pair as A B B A, two drivers, dummy. A W=36 finger's
# middle is beyond the 15 um latch-up reach of the taps above and below it, so the row is split into
# islands of at most two columns with a substrate tap between neighbouring islands.
MIRROR_GATES = ["VSS"] + ["D2"] * 4 + ["D1"] * 4 + ["D2"] * 4 + ["VSS"]
DRIVER_ISLAND = ["VSS", "VREF", "VSS"]
MIRROR_ISLANDS = [["VSS", "VSS"], DRIVER_ISLAND, DRIVER_ISLAND, ["D1", "VSS", "D2"], ["D2", "VSS", "D1"],
                  DRIVER_ISLAND, DRIVER_ISLAND, ["VSS", "VSS"]]  # strip nets
MIRROR_BUSES = {"VREF": 9.0, "D2": 18.0, "D1": 27.0}  # above the diffusion's bottom edge

# Tail row: dummy, three units, the diode, three units, dummy, two fingers each
TAIL_UNITS = ["TAIL"] * 3 + ["PTAIL"] + ["TAIL"] * 3
OUTPUT_ROWS = 4
OUTPUT_SLOTS = 6

# Floor plan (um)
CELL_RIGHT = 190.55
RAIL_LEFT = 0.3
RAIL_RIGHT = CELL_RIGHT - 0.3
MIRROR_X = 1.0
BOTTOM_TAP_Y = 0.3
MIRROR_Y = BOTTOM_TAP_Y + TAP + TAP_GAP + ENDCAP
TOP_TAP_Y = MIRROR_Y + MIRROR_W + POLY_HEAD + TAP_GAP

# channel tracks over the mirror row, bottom up, with D2 kept off VREF and D1
TRACKS = ["VREF", "LATE", "PBIAS", "D2", "TAIL", "D1", "PTAIL", "NBIAS", "EN", "PLATE"]
TRACK_Y = TOP_TAP_Y + TAP + 0.95
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# upper half: tail and logic on the left, resistor and capacitor in the middle, output source right
WELL_Y = 50.0
REGION_TAP_Y = 50.5
TAIL_X = 2.0
LEFT_TAP_X = (1.2, 45.0)
RZ_X = 60.5
CAP_X = 63.5
OUTPUT_X = 112.5
RIGHT_TAP_X = (111.8, RAIL_RIGHT)
ROW_PITCH = TAP + TAP_GAP + POLY_HEAD + OUTPUT_W + POLY_HEAD + TAP_GAP

# metal 3 trunks (x)
MIRROR_TRUNKS = {"D2": (1, 12), "D1": (6, 7), "VREF": (3, 10)}  # gate columns
LEFT_TRUNKS = {"EN": 8.0, "VREF": 16.5, "NBIAS": 20.6, "PTAIL": 24.0, "PLATE": 32.0, "TAIL": 34.8}
# Each gate trunk stands on a gate of its own net.
OUTPUT_TRUNKS = {"PLATE": 1, "VREF": 2, "PBIAS": 3, "LATE": 5}  # gate columns
OUTPUT_GATES = {"VREF": "PBIAS", "LATE": "PLATE", "PLATE": "PLATE", "VDD": "VDD"}  # slot to gate net


def track_y(net):
    return TRACK_Y + TRACKS.index(net) * TRACK_PITCH



def poly_gate(cell, gate, y0, width, head_below):
    x1, x2 = gate
    below, above = (POLY_HEAD, ENDCAP) if head_below else (ENDCAP, POLY_HEAD)
    rect(cell, "poly", x1, y0 - below, x2, y0 + width + above)


def gate_contact(cell, gate, y):
    x1, x2 = gate
    cut_array(cell, "licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085)


def head_bus(cell, gates, y):
    """Contact a run of gates at y and join them in li."""
    for gate in gates:
        gate_contact(cell, gate, y)
    rect(cell, "li", gates[0][0], y - 0.2, gates[-1][1], y + 0.2)


def nitride(cell, x1, x2, y):
    rect(cell, "npc", x1, y - 0.185, x2, y + 0.185)


def tie_to_tap(cell, gate, head_y, tap_edge):
    """Contact a dummy gate and run li from its head onto a tap."""
    gate_contact(cell, gate, head_y)
    rect(cell, "li", gate[0], min(head_y - 0.2, tap_edge), gate[1], max(head_y + 0.2, tap_edge))


def bus(cell, y, x1, x2, taps):
    """A metal 2 bus across a row, with a pair of via1 onto each strap in taps."""
    rect(cell, "met2", x1, y - 0.3, x2, y + 0.3)
    for x in taps:
        cut(cell, "via1", x, y - 0.16)
        cut(cell, "via1", x, y + 0.16)


def trunk(cell, x, y1, y2):
    rect(cell, "met3", x - 0.3, min(y1, y2) - 0.3, x + 0.3, max(y1, y2) + 0.3)


def met1_to_met3(cell, x, y):
    """via1 and via2 side by side in y on one metal 2 pad, the via2 at (x, y)."""
    cut(cell, "via1", x, y - 0.4)
    rect(cell, "met2", x - 0.3, y - 0.7, x + 0.3, y + 0.3)
    cut(cell, "via2", x, y)


def draw_mirror(cell):
    """Mirror load and drivers, a row of fourteen columns in islands between substrate taps."""
    top = MIRROR_Y + MIRROR_W
    head_y = top + HEAD
    strips, gates, nets = [], [], []
    x = MIRROR_X
    for index, island in enumerate(MIRROR_ISLANDS):
        lengths = [MIRROR_L] * (len(island) - 1)
        island_strips, island_gates = mos_row(cell, x, MIRROR_Y, MIRROR_W, lengths, "nsdm", nets=island)
        strips += island_strips
        gates += island_gates
        nets += island
        x = island_strips[-1] + SD / 2
        if index == len(MIRROR_ISLANDS) - 1:
            break

        # tap the substrate between islands, up from the bottom tap
        tap_left = x + TAP_SPACE
        tap_strip(cell, tap_left, BOTTOM_TAP_Y + TAP, tap_left + TAP, top, "psdm", contact_from=BOTTOM_TAP_Y + TAP + 0.2)
        x = tap_left + TAP + TAP_SPACE
    gate_x = [(x1 + x2) / 2 for x1, x2 in gates]
    for gate in gates:
        poly_gate(cell, gate, MIRROR_Y, MIRROR_W, False)

    # contact the heads in one run a net, the dummies onto the top tap
    index = 0
    for net, run in groupby(MIRROR_GATES):
        run = gates[index:index + len(list(run))]
        index += len(run)
        if net == "VSS":
            for gate in run:
                tie_to_tap(cell, gate, head_y, TOP_TAP_Y)
        else:
            head_bus(cell, run, head_y)
    nitride(cell, gates[0][0] - 0.1, gates[-1][1] + 0.1, head_y)

    # run the drain buses and their trunks to the channel
    for net, offset in MIRROR_BUSES.items():
        y = MIRROR_Y + offset
        taps = [x for x, strip_net in zip(strips, nets) if strip_net == net]
        ends = taps + [gate_x[column] for column in MIRROR_TRUNKS[net]]
        bus(cell, y, min(ends) - 0.3, max(ends) + 0.3, taps)
        for column in MIRROR_TRUNKS[net]:
            cut(cell, "via2", gate_x[column], y)
            trunk(cell, gate_x[column], y, track_y(net))
            cut(cell, "via2", gate_x[column], track_y(net))

    # lift the gate heads to the trunks
    for net in ("D1", "D2"):
        for column in MIRROR_TRUNKS[net]:
            li_to_met3(cell, gate_x[column], head_y)

    # strap the sources to the bottom tap, the outer ones to the top tap too
    for x, net in zip(strips, nets):
        if net == "VSS":
            strap(cell, x, BOTTOM_TAP_Y, top - 0.04)
    for x in (strips[0], strips[-1]):
        strap(cell, x, BOTTOM_TAP_Y, TOP_TAP_Y + TAP)

    # tap the substrate under and over the row
    tap_strip(cell, RAIL_LEFT, BOTTOM_TAP_Y, RAIL_RIGHT, BOTTOM_TAP_Y + TAP, "psdm")
    tap_strip(cell, RAIL_LEFT, TOP_TAP_Y, RAIL_RIGHT, TOP_TAP_Y + TAP, "psdm")


def draw_tail(cell):
    """Tail diode in the middle of its six units, PTAIL heads below, dummies tied to the top tap."""
    y0 = REGION_TAP_Y + TAP + TAP_GAP + POLY_HEAD
    top = y0 + TAIL_W
    gate_nets = ["VDD"] + [net for net in TAIL_UNITS for _ in range(2)] + ["VDD"]
    nets = ["VDD", "VDD"]
    for net in TAIL_UNITS:
        nets += [net, "VDD"]
    nets.append("VDD")
    strips, gates = mos_row(cell, TAIL_X, y0, TAIL_W, [TAIL_L] * len(gate_nets), "psdm", nets=nets)
    head_y = y0 - HEAD
    tap_y = top + POLY_HEAD + TAP_GAP
    for gate, net in zip(gates, gate_nets):
        poly_gate(cell, gate, y0, TAIL_W, net != "VDD")
    head_bus(cell, gates[1:-1], head_y)
    nitride(cell, gates[1][0] - 0.1, gates[-2][1] + 0.1, head_y)
    for gate in (gates[0], gates[-1]):
        tie_to_tap(cell, gate, top + HEAD, tap_y)
        nitride(cell, gate[0] - 0.1, gate[1] + 0.1, top + HEAD)

    # tie the diode's drain strip to the gate heads in li
    diode = strips[nets.index("PTAIL")]
    rect(cell, "li", diode - 0.145, head_y, diode + 0.145, y0 + 0.02)

    # strap the sources to the well tap and the drains onto the TAIL bus
    for x, net in zip(strips, nets):
        if net == "VDD":
            strap(cell, x, top - 0.04, tap_y + TAP)
    tail_y = y0 + TAIL_W / 2
    taps = [x for x, net in zip(strips, nets) if net == "TAIL"]
    bus(cell, tail_y, taps[0] - 0.3, taps[-1] + 0.3, taps)
    cut(cell, "via2", LEFT_TRUNKS["TAIL"], tail_y)
    trunk(cell, LEFT_TRUNKS["TAIL"], tail_y, track_y("TAIL"))
    cut(cell, "via2", LEFT_TRUNKS["TAIL"], track_y("TAIL"))
    li_to_met3(cell, LEFT_TRUNKS["PTAIL"], head_y)

    # tap the well under and over the row
    tap_strip(cell, LEFT_TAP_X[0], REGION_TAP_Y, LEFT_TAP_X[1], REGION_TAP_Y + TAP, "nsdm")
    tap_strip(cell, LEFT_TAP_X[0], tap_y, LEFT_TAP_X[1], tap_y + TAP, "nsdm")
    return tap_y


def draw_logic(cell, tap_y):
    """Enable inverter and tail switch over the tail tap, the NMOS over them outside the well."""
    pmos_y = tap_y + TAP + TAP_GAP
    en_y = pmos_y + LOGIC_W + HEAD
    well_top = en_y + 0.5
    nmos_y = well_top + 0.7
    ptap_y = nmos_y + 2.0 + POLY_HEAD + TAP_GAP

    # draw XMENP and XMTAILOFF on one VDD strip, XMENN under XMENP's gate
    p_strips, p_gates = mos_row(cell, 10.0, pmos_y, LOGIC_W, [1.0, 0.5], "psdm", nets=["EN_B", "VDD", "PTAIL"])
    n_strips, _ = mos_row(cell, 10.0, nmos_y, LOGIC_W, [1.0], "nsdm", nets=["EN_B", "VSS"])
    enable, tail_off = p_gates
    rect(cell, "poly", enable[0], pmos_y - ENDCAP, enable[1], nmos_y + LOGIC_W + ENDCAP)
    rect(cell, "poly", tail_off[0], pmos_y - ENDCAP, tail_off[1], pmos_y + LOGIC_W + POLY_HEAD)
    for gate in p_gates:
        gate_contact(cell, gate, en_y)
    rect(cell, "li", LEFT_TRUNKS["EN"] - 0.3, en_y - 0.2, tail_off[1], en_y + 0.2)
    nitride(cell, enable[0] - 0.1, tail_off[1] + 0.1, en_y)
    li_to_met3(cell, LEFT_TRUNKS["EN"], en_y)
    strap(cell, p_strips[0], pmos_y + 0.04, nmos_y + LOGIC_W - 0.04)
    strap(cell, p_strips[1], tap_y, pmos_y + LOGIC_W - 0.04)

    # draw XMLATEOFF on its own strips, its gate on the EN strip
    late_strips, late_gates = mos_row(cell, 26.0, pmos_y, LOGIC_W, [0.5], "psdm", nets=["VDD", "PLATE"])
    late_off = late_gates[0]
    poly_gate(cell, late_off, pmos_y, LOGIC_W, False)
    gate_contact(cell, late_off, en_y)
    rect(cell, "li", tail_off[1], en_y - 0.2, late_off[1], en_y + 0.2)
    nitride(cell, late_off[0] - 0.1, late_off[1] + 0.1, en_y)
    strap(cell, late_strips[0], tap_y, pmos_y + LOGIC_W - 0.04)

    # draw XMOFF, its gate on EN_B in li from the inverter output
    off_strips, off_gates = mos_row(cell, 14.0, nmos_y, 1.0, [0.5], "nsdm", nets=["VREF", "VSS"])
    off_y = nmos_y + 1.0 + HEAD
    poly_gate(cell, off_gates[0], nmos_y, 1.0, False)
    gate_contact(cell, off_gates[0], off_y)
    nitride(cell, off_gates[0][0] - 0.1, off_gates[0][1] + 0.1, off_y)
    x = n_strips[0]
    rect(cell, "li", x - 0.145, nmos_y + LOGIC_W - 0.02, x + 0.145, off_y + 0.2)
    rect(cell, "li", x - 0.145, off_y - 0.2, off_gates[0][1], off_y + 0.2)
    cut(cell, "via1", off_strips[0], nmos_y + 0.5)
    rect(cell, "met2", off_strips[0] - 0.3, nmos_y + 0.2, LEFT_TRUNKS["VREF"] + 0.3, nmos_y + 0.8)
    cut(cell, "via2", LEFT_TRUNKS["VREF"], nmos_y + 0.5)

    # draw XMTAILFEED and XMLATEFEED, one NBIAS unit each on one head strip
    feed_strips, feed_gates = mos_row(cell, 18.0, nmos_y, 2.0, [4.0], "nsdm", nets=["VSS", "PTAIL"])
    late_feed_strips, late_feed_gates = mos_row(cell, 26.0, nmos_y, 2.0, [4.0], "nsdm", nets=["VSS", "PLATE"])
    feed_y = nmos_y + 2.0 + HEAD
    for gate in feed_gates + late_feed_gates:
        poly_gate(cell, gate, nmos_y, 2.0, False)
    head_bus(cell, feed_gates + late_feed_gates, feed_y)
    nitride(cell, feed_gates[0][0] - 0.1, late_feed_gates[0][1] + 0.1, feed_y)
    li_to_met3(cell, LEFT_TRUNKS["NBIAS"], feed_y)

    # take PTAIL from both drains to its trunk
    x = feed_strips[1]
    cut(cell, "via1", x, nmos_y + 1.0)
    rect(cell, "met2", x - 0.3, nmos_y + 0.7, LEFT_TRUNKS["PTAIL"] + 0.3, nmos_y + 1.3)
    cut(cell, "via2", LEFT_TRUNKS["PTAIL"], nmos_y + 1.0)
    x = p_strips[2]
    y = pmos_y + LOGIC_W / 2
    cut(cell, "via1", x, y)
    rect(cell, "met2", x - 0.3, y - 0.2, LEFT_TRUNKS["PTAIL"] + 0.3, y + 0.2)
    cut(cell, "via2", LEFT_TRUNKS["PTAIL"], y)

    # take PLATE from both drains to its trunk
    x = late_feed_strips[1]
    cut(cell, "via1", x, nmos_y + 1.0)
    rect(cell, "met2", x - 0.3, nmos_y + 0.7, LEFT_TRUNKS["PLATE"] + 0.3, nmos_y + 1.3)
    cut(cell, "via2", LEFT_TRUNKS["PLATE"], nmos_y + 1.0)
    x = late_strips[1]
    cut(cell, "via1", x, y)
    rect(cell, "met2", x - 0.3, y - 0.2, LEFT_TRUNKS["PLATE"] + 0.3, y + 0.2)
    cut(cell, "via2", LEFT_TRUNKS["PLATE"], y)

    # strap the sources to the substrate tap
    for x in (n_strips[1], off_strips[1], feed_strips[0], late_feed_strips[0]):
        strap(cell, x, nmos_y + 0.04, ptap_y + TAP)
    tap_strip(cell, RAIL_LEFT, ptap_y, 43.5, ptap_y + TAP, "psdm")
    strap(cell, RAIL_LEFT + 0.16, TOP_TAP_Y, ptap_y + TAP)

    # run the trunks from the channel
    tops = {"EN": en_y, "VREF": nmos_y + 0.5, "NBIAS": feed_y, "PTAIL": nmos_y + 1.0, "PLATE": nmos_y + 1.0}
    for net, top in tops.items():
        trunk(cell, LEFT_TRUNKS[net], track_y(net), top)
        cut(cell, "via2", LEFT_TRUNKS[net], track_y(net))
    return well_top


def output_slots():
    """Net of each output slot, row by row: early and late units interleaved, the late diode and dummies after them."""
    late = OUTPUT_UNITS - EARLY_UNITS
    units = []
    for index in range(OUTPUT_UNITS):
        early_due = (index + 1) * EARLY_UNITS // OUTPUT_UNITS - index * EARLY_UNITS // OUTPUT_UNITS
        units.append("VREF" if early_due else "LATE")
    assert units.count("LATE") == late
    spare = OUTPUT_ROWS * OUTPUT_SLOTS - OUTPUT_UNITS - 1
    units += ["PLATE"] + ["VDD"] * spare
    return [units[row * OUTPUT_SLOTS:(row + 1) * OUTPUT_SLOTS] for row in range(OUTPUT_ROWS)]


def draw_outputs(cell):
    """Output source: rows of two-finger units between dummies, PBIAS heads below each row, PLATE heads above."""
    for row, slots in enumerate(output_slots()):
        tap_y = REGION_TAP_Y + row * ROW_PITCH
        y0 = tap_y + TAP + TAP_GAP + POLY_HEAD
        top = y0 + OUTPUT_W
        gate_nets = ["VDD"] + [OUTPUT_GATES[net] for net in slots for _ in range(2)] + ["VDD"]
        nets = ["VDD", "VDD"]
        for net in slots:
            nets += [net, "VDD"]
        nets.append("VDD")
        strips, gates = mos_row(cell, OUTPUT_X, y0, OUTPUT_W, [OUTPUT_L] * len(gate_nets), "psdm", nets=nets)
        next_tap = tap_y + ROW_PITCH
        heads = {"PBIAS": y0 - HEAD, "PLATE": top + HEAD}
        live = {"PBIAS": [], "PLATE": []}
        for gate, net in zip(gates, gate_nets):
            poly_gate(cell, gate, y0, OUTPUT_W, net == "PBIAS")
            if net == "VDD":
                tie_to_tap(cell, gate, top + HEAD, next_tap)
                nitride(cell, gate[0] - 0.1, gate[1] + 0.1, top + HEAD)
            else:
                live[net].append(gate)
                gate_contact(cell, gate, heads[net])

        # join each gate net's heads in li, over the other net's poly
        for net, run in live.items():
            rect(cell, "li", run[0][0], heads[net] - 0.2, run[-1][1], heads[net] + 0.2)
            nitride(cell, run[0][0] - 0.1, run[-1][1] + 0.1, heads[net])

        # tie the diode's drain strip to the PLATE heads in li
        for x, net in zip(strips, nets):
            if net == "PLATE":
                rect(cell, "li", x - 0.145, top - 0.02, x + 0.145, heads["PLATE"])

        # strap the sources to the next tap and the drains onto the VREF and LATE buses
        for x, net in zip(strips, nets):
            if net == "VDD":
                strap(cell, x, top - 0.04, next_tap + TAP)
        gate_x = [(x1 + x2) / 2 for x1, x2 in gates]
        for net, offset in (("VREF", 2.5), ("LATE", 5.5)):
            taps = [x for x, strip_net in zip(strips, nets) if strip_net == net]
            x = gate_x[OUTPUT_TRUNKS[net]]
            bus(cell, y0 + offset, min(taps + [x]) - 0.3, max(taps + [x]) + 0.3, taps)
            cut(cell, "via2", x, y0 + offset)
        for net, head_y in heads.items():
            li_to_met3(cell, gate_x[OUTPUT_TRUNKS[net]], head_y)
        tap_strip(cell, RIGHT_TAP_X[0], tap_y, RIGHT_TAP_X[1], tap_y + TAP, "nsdm")
    last_tap = REGION_TAP_Y + OUTPUT_ROWS * ROW_PITCH
    tap_strip(cell, RIGHT_TAP_X[0], last_tap, RIGHT_TAP_X[1], last_tap + TAP, "nsdm")

    # run the trunks from the channel to the top row
    x0 = OUTPUT_X + SD + OUTPUT_L / 2
    ends = {"PLATE": heads["PLATE"], "VREF": y0 + 2.5, "PBIAS": heads["PBIAS"], "LATE": y0 + 5.5}
    for net, column in OUTPUT_TRUNKS.items():
        x = x0 + column * (SD + OUTPUT_L)
        trunk(cell, x, track_y(net), ends[net])
        cut(cell, "via2", x, track_y(net))
    return last_tap + TAP


def draw_compensation(cell):
    """MIM capacitor with its nulling resistor along its left side."""
    cap_y = WELL_Y + PLATE_FEED
    x1, y1, x2, y2 = CAP_X, cap_y, CAP_X + CAP_SIDE, cap_y + CAP_SIDE
    rect(cell, "capm", x1, y1, x2, y2)
    rect(cell, "met3", x1 - PLATE, y1 - PLATE_FEED, x2 + PLATE, y2 + PLATE)
    for band in range(9):
        bx = x1 + 1.0 + band * (CAP_SIDE - 3.0) / 8
        cut_array(cell, "via3", bx, y1 + 1.0, bx + 1.0, y2 - 1.0)
    rect(cell, "met4", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)

    # feed the bottom plate down to VREF
    feed_x = x1 + 6.0
    rect(cell, "met3", feed_x - 1.0, track_y("VREF") - 0.3, feed_x + 1.0, y1 - PLATE_FEED)
    for dx in (-0.6, 0.0, 0.6):
        cut(cell, "via2", feed_x + dx, track_y("VREF"))

    # draw the resistor leg with licon slots in each head
    rz_y = cap_y + (CAP_SIDE - RZ_L) / 2
    left, right = RZ_X - RZ_W / 2, RZ_X + RZ_W / 2
    rect(cell, "poly", left, rz_y - RZ_HEAD, right, rz_y + RZ_L + RZ_HEAD)
    rect(cell, "polyres", left, rz_y, right, rz_y + RZ_L)
    heads = []
    for head in (rz_y - 2.0, rz_y + RZ_L):
        for dx in (-0.25, 0.25):
            rect(cell, "licon", RZ_X + dx - 0.095, head, RZ_X + dx + 0.095, head + 2.0)
        rect(cell, "li", left, head, right, head + 2.0)
        cut_array(cell, "mcon", left, head, right, head + 2.0, margin=0.1)
        rect(cell, "met1", left - 0.1, head - 0.08, right + 0.1, head + 2.08)
        heads.append(head + 1.0)
    rect(cell, "npc", left - 0.1, rz_y - RZ_HEAD - 0.1, right + 0.1, rz_y + RZ_L + RZ_HEAD + 0.1)
    rect(cell, "psdm", left - 0.11, rz_y - RZ_HEAD - 0.11, right + 0.11, rz_y + RZ_L + RZ_HEAD + 0.11)
    rect(cell, "rpm", left - 0.3, rz_y - RZ_HEAD - 0.3, right + 0.3, rz_y + RZ_L + RZ_HEAD + 0.3)

    # take the lower head down to D2
    met1_to_met3(cell, RZ_X, heads[0])
    trunk(cell, RZ_X, track_y("D2"), heads[0])
    cut(cell, "via2", RZ_X, track_y("D2"))

    # take the upper head across to the top plate in metal 4
    met1_to_met3(cell, RZ_X, heads[1])
    rect(cell, "met3", RZ_X - 0.3, heads[1] - 1.1, RZ_X + 0.3, heads[1] + 0.3)
    cut(cell, "via3", RZ_X, heads[1] - 0.8)
    rect(cell, "met4", RZ_X - 0.4, heads[1] - 1.3, x1 + 1.0, heads[1] - 0.3)
    port_label(cell, "met4", "MILLER", RZ_X + 1.5, heads[1], pin=False)
    return y2 + PLATE


def draw_amp(layout):
    cell = layout.create_cell("eggref_amp")

    print("drawing the mirror and driver row")
    draw_mirror(cell)
    print("drawing the tail row and the enable logic")
    tail_tap = draw_tail(cell)
    well_top = draw_logic(cell, tail_tap)
    rect(cell, "nwell", LEFT_TAP_X[0] - 0.4, WELL_Y, LEFT_TAP_X[1] + 0.5, well_top)
    print("drawing the output source")
    output_top = draw_outputs(cell)
    rect(cell, "nwell", RIGHT_TAP_X[0] - 0.4, WELL_Y, CELL_RIGHT, output_top + 0.3)
    print("drawing the Miller capacitor and nulling resistor")
    cap_top = draw_compensation(cell)

    # run the channel tracks with the ports at the left edge
    print("routing the channel")
    for net in TRACKS:
        y = track_y(net)
        rect(cell, "met2", RAIL_LEFT, y - TRACK_WIDTH / 2, RAIL_RIGHT, y + TRACK_WIDTH / 2)
        port_label(cell, "met2", net, RAIL_LEFT + 1.5, y, pin=net != "PLATE")

    # join both wells with a VDD rail over the top
    rail_y = max(cap_top, output_top) + 0.3
    rect(cell, "met1", LEFT_TAP_X[1] - 0.3, rail_y, RAIL_RIGHT, rail_y + 0.45)
    strap(cell, LEFT_TAP_X[1] - 0.16, REGION_TAP_Y, rail_y + 0.45)
    strap(cell, RAIL_RIGHT - 0.16, REGION_TAP_Y, rail_y + 0.45)

    port_label(cell, "met1", "VDD", RAIL_RIGHT - 5.0, rail_y + 0.225)
    port_label(cell, "met1", "VSS", RAIL_LEFT + 5.0, BOTTOM_TAP_Y + TAP / 2)
    return cell


if __name__ == "__main__":
    write_cell("eggref_amp", draw_amp, 900, 500, __file__)
