# Eggref error amplifier

from itertools import groupby

from kit import (ENDCAP, HEAD, IMPLANT, POLY_HEAD, SD, SWITCH_L, SWITCH_SD, TAP, cut, cut_array, li_to_met3, mos_row, port_label, rect,
                 strap, switch_band, switch_levels, tap_strip, tm_inverter, transmission_gate, write_cell)


# Output source split between VREF and LATE
OUTPUT_UNITS = 22
EARLY_UNITS = 11

# Device dimensions (um)
TAP_GAP = 0.6  # poly end or diffusion to a tap
TAP_SPACE = 0.3  # diffusion to a tap beside it
MIRROR_W = 24.0  # a W=48 device is two fingers
MIRROR_L = 8.0
TAIL_W = 25.0  # a W=50 device is two fingers
TAIL_L = 2.0
OUTPUT_W = 8.0  # a W=16 unit is two fingers round its drain
OUTPUT_L = 4.0
LOGIC_W = 0.42
SWITCH_WIDTHS = (1.0, 4.0)  # PMOS and NMOS finger, doubled by two fingers to W=2 and W=8
FLOOR_N = (2.0, 4.0)  # W and L of the NBIAS-sized units
FLOOR_P = (4.0, 2.0)
FLOOR_REF = (12.0, 4.0)

# Miller capacitor and nulling resistor
CAP_SIDE = 45.0
PLATE = 0.3  # metal 3 beyond the capacitor
PLATE_FEED = 1.5  # metal 3 below the capacitor, so the feed clears it by the unrelated-metal rule
RZ_W = 1.0
RZ_L = 40.0  # marker length, which Magic extracts as l
RZ_HEAD = 2.08

# Mirror row: dummies, two driver islands, the mirror pair as A B B A, two driver islands, then the
# replica beside the drivers and a dummy at the row end. The taps above and below reach the middle
# of a W=24 finger, but the row keeps its islands of two fingers between substrate taps, so that
# every mirror, driver and replica finger has the same diffusion on each side. The left end holds
# two dummies to keep the row symmetric about the mirror.
DRIVER_ISLAND = ["VSS", "VREF", "VSS"]
MIRROR_ISLANDS = [["VSS", "VSS", "VSS"], DRIVER_ISLAND, DRIVER_ISLAND, ["MIRROR_1", "VSS", "MIRROR_2"],
                  ["MIRROR_2", "VSS", "MIRROR_1"], DRIVER_ISLAND, DRIVER_ISLAND, ["FLOOR_SENSE", "VSS", "VSS"]]  # strip nets
MIRROR_GATES = ["VSS"] * 2 + ["D2"] * 4 + ["D1"] * 4 + ["D2"] * 5 + ["VSS"]
MIRROR_BUSES = {"VREF": 6.0, "MIRROR_2": 12.0, "MIRROR_1": 18.0}  # above the diffusion's bottom edge
FLOOR_BUS = 1.0  # FLOOR_SENSE and FLOOR_PULL, above the diffusion's bottom edge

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

# swap band over the mirror row, from its top tap up, as the pair's switch strip
SWITCH_LEVELS = switch_levels(TOP_TAP_Y)
NMOS_TOP, PMOS_BOTTOM, BOTTOM_FAR_Y, BOTTOM_NEAR_Y, TOP_NEAR_Y, TOP_FAR_Y = SWITCH_LEVELS
NWELL_BOTTOM = NMOS_TOP + 0.5
BAND_TAP_Y = TOP_FAR_Y + 0.5
SWAP_BUS_Y = BAND_TAP_Y + TAP + 0.8
SWAP_TRUNK = 6.5  # mirror drain trunks either side of the row's centre

# Swap gates, from the centre out: (outer net, inner net, on with TM high)
# The right half mirrors the left with MIRROR_1 and MIRROR_2, D1 and D2 exchanged.
SWAPS_LEFT = [
    ("D1", "MIRROR_1", False),
    ("D2", "MIRROR_1", True),
]
SWAPS_RIGHT = [
    ("D2", "MIRROR_2", False),
    ("D1", "MIRROR_2", True),
]

# driver floor right of the mirror row: NMOS units on the bottom tap, PMOS in a well over them
FLOOR_X = 152.4
FLOOR_NETS_N = ["FLOOR_SENSE", "VSS", "FLOOR_PULL", "VSS", "FLOOR_PULL", "VSS"]  # diode, then four mirror units
FLOOR_NETS_P = ["FLOOR_PULL", "VDD", "D2", "VDD", "D2", "VDD"]  # diode, then four outputs
FLOOR_WELL_Y = MIRROR_Y + FLOOR_N[0] + 1.0
FLOOR_REF_Y = FLOOR_WELL_Y + 1.0
FLOOR_P_Y = FLOOR_REF_Y + FLOOR_REF[0] - FLOOR_P[0]
FLOOR_TAP_Y = FLOOR_REF_Y + FLOOR_REF[0] + POLY_HEAD + TAP_GAP

# channel tracks over the swap band, bottom up, with D2 kept off VREF and D1
TRACKS = ["VREF", "LATE", "PBIAS", "D2", "TAIL", "D1", "PTAIL", "NBIAS", "EN", "PLATE", "TM"]
TRACK_Y = SWAP_BUS_Y + 1.2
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
MIRROR_TRUNKS = {"D2": (3, 12), "D1": (6, 9), "VREF": (2, 13)}  # gate columns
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
    """Mirror load, drivers and replica, a row of sixteen columns in islands between substrate taps."""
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
    row_right = x
    gate_x = [(x1 + x2) / 2 for x1, x2 in gates]
    mirror_gates = [gate for gate, net in zip(gates, MIRROR_GATES) if net == "D1"]
    centre = (mirror_gates[0][0] + mirror_gates[-1][1]) / 2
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

    # Run the drain buses, VREF up to its track and the mirror drains up to the swap band. Both mirror
    # buses span the whole mirror, so that each crosses the same D1 gates and strips.
    mirror_nets = ("MIRROR_1", "MIRROR_2")
    mirror = [x for x, net in zip(strips, nets) if net in mirror_nets]
    trunks = {
        "VREF": [(gate_x[column], track_y("VREF")) for column in MIRROR_TRUNKS["VREF"]],
        "MIRROR_1": [(centre - SWAP_TRUNK, SWAP_BUS_Y)],
        "MIRROR_2": [(centre + SWAP_TRUNK, SWAP_BUS_Y)],
    }
    for net, offset in MIRROR_BUSES.items():
        y = MIRROR_Y + offset
        taps = [x for x, strip_net in zip(strips, nets) if strip_net == net]
        ends = taps + [x for x, _ in trunks[net]] + (mirror if net in mirror_nets else [])
        bus(cell, y, min(ends) - 0.3, max(ends) + 0.3, taps)
        for x, end in trunks[net]:
            cut(cell, "via2", x, y)
            trunk(cell, x, y, end)
            cut(cell, "via2", x, end)

    # lift the gate heads to their tracks
    for net in ("D1", "D2"):
        for column in MIRROR_TRUNKS[net]:
            li_to_met3(cell, gate_x[column], head_y)
            trunk(cell, gate_x[column], head_y, track_y(net))
            cut(cell, "via2", gate_x[column], track_y(net))

    # strap the sources to the bottom tap, the outer ones to the top tap too
    for x, net in zip(strips, nets):
        if net == "VSS":
            strap(cell, x, BOTTOM_TAP_Y, top - 0.04)
    for x in (strips[0], strips[-1]):
        strap(cell, x, BOTTOM_TAP_Y, TOP_TAP_Y + TAP)

    # tap the substrate under the row and the floor, and over the row
    tap_strip(cell, RAIL_LEFT, BOTTOM_TAP_Y, RAIL_RIGHT, BOTTOM_TAP_Y + TAP, "psdm")
    tap_strip(cell, RAIL_LEFT, TOP_TAP_Y, row_right + TAP_SPACE, TOP_TAP_Y + TAP, "psdm")
    return centre, strips[nets.index("FLOOR_SENSE")]


def draw_switch(cell, x0, leftward, outer, inner, on_high):
    """A transmission gate of two fingers: PMOS over NMOS, straps shared by both. Returns its width and inner strip."""
    width = 3 * SWITCH_SD + 2 * SWITCH_L
    left = x0 - width if leftward else x0
    strips, nmos_bottom, _ = transmission_gate(cell, left, 2, SWITCH_WIDTHS, SWITCH_LEVELS, on_high)

    # strap the outer strips up to their track, the inner one to the swap bus
    for x, net in zip(strips, (outer, inner, outer)):
        y = SWAP_BUS_Y if net == inner else track_y(net)
        strap(cell, x, nmos_bottom + 0.04, y + 0.2)
        cut(cell, "via1", x, y)
    return width, strips[1]


def draw_inverter(cell, x0):
    """TM inverter, gate on TM, output strap on TM_B. Returns its VDD strip."""
    source, _ = tm_inverter(cell, x0, SWITCH_LEVELS)

    # NMOS source to the row's top tap
    strap(cell, source, TOP_TAP_Y, NMOS_TOP - 0.04)
    return source


def draw_swap(cell, centre):
    """Mirror drain swap gates mirrored about the row's centre, the TM inverter between them."""
    inverter_x = centre - 1.55
    vdd_x = draw_inverter(cell, inverter_x)
    tm_x = centre + 0.8
    strap(cell, tm_x, BOTTOM_FAR_Y - 0.2, track_y("TM") + 0.2)
    cut(cell, "mcon", tm_x, BOTTOM_FAR_Y)
    cut(cell, "mcon", tm_x, TOP_NEAR_Y)
    cut(cell, "via1", tm_x, track_y("TM"))
    inner = {}
    for swaps, leftward in ((SWAPS_LEFT, True), (SWAPS_RIGHT, False)):
        x = centre - 2.5 if leftward else centre + 2.5
        for outer, net, on_high in swaps:
            width, strip = draw_switch(cell, x, leftward, outer, net, on_high)
            inner.setdefault(net, []).append(strip)
            x = x - width - 1.5 if leftward else x + width + 1.5
        if leftward:
            left_edge = x + 1.5
        else:
            right_edge = x - 1.5

    # gate buses, implants and nitride cut of the band
    switch_band(cell, left_edge, right_edge, SWITCH_WIDTHS, SWITCH_LEVELS)

    # Tap the well in li only, so that the straps cross it in metal 1. The inverter's VDD strap contacts it.
    tap_left, tap_right = left_edge - 0.3, right_edge + 0.3
    rect(cell, "tap", tap_left, BAND_TAP_Y, tap_right, BAND_TAP_Y + TAP)
    rect(cell, "nsdm", tap_left - IMPLANT, BAND_TAP_Y - IMPLANT, tap_right + IMPLANT, BAND_TAP_Y + TAP + IMPLANT)
    cut_array(cell, "licon", tap_left + 0.1, BAND_TAP_Y + 0.14, tap_right - 0.1, BAND_TAP_Y + TAP - 0.14)
    rect(cell, "li", tap_left, BAND_TAP_Y, tap_right, BAND_TAP_Y + TAP)
    cut(cell, "mcon", vdd_x, BAND_TAP_Y + TAP / 2)
    rect(cell, "nwell", left_edge - 0.6, NWELL_BOTTOM, right_edge + 0.6, BAND_TAP_Y + TAP + 0.3)

    # join each mirror drain's switches on its own half of the swap bus
    for net, sign in (("MIRROR_1", -1), ("MIRROR_2", 1)):
        ends = inner[net] + [centre + sign * SWAP_TRUNK]
        rect(cell, "met2", min(ends) - 0.3, SWAP_BUS_Y - TRACK_WIDTH / 2, max(ends) + 0.3, SWAP_BUS_Y + TRACK_WIDTH / 2)
        port_label(cell, "met2", net, centre + sign * SWAP_TRUNK, SWAP_BUS_Y, pin=False)
    return vdd_x


def draw_floor(cell, replica_x):
    """Driver floor: the NMOS diode and mirror on the bottom tap, the reference and PMOS mirror over them."""
    n_w, n_l = FLOOR_N
    p_w, p_l = FLOOR_P
    ref_w, ref_l = FLOOR_REF
    n_strips, n_gates = mos_row(cell, FLOOR_X, MIRROR_Y, n_w, [n_l] * 5, "nsdm", nets=FLOOR_NETS_N)
    ref_strips, ref_gates = mos_row(cell, FLOOR_X, FLOOR_REF_Y, ref_w, [ref_l], "psdm", nets=["FLOOR_SENSE", "VDD"])
    p_strips, p_gates = mos_row(cell, n_strips[2] - SD / 2, FLOOR_P_Y, p_w, [p_l] * 5, "psdm", nets=FLOOR_NETS_P)

    # contact the NMOS heads above the row and tie them to the diode's drain
    n_head = MIRROR_Y + n_w + HEAD
    for gate in n_gates:
        poly_gate(cell, gate, MIRROR_Y, n_w, False)
        gate_contact(cell, gate, n_head)
    x = n_strips[0]
    rect(cell, "li", x - 0.145, n_head - 0.2, n_gates[-1][1], n_head + 0.2)
    rect(cell, "li", x - 0.145, MIRROR_Y + n_w - 0.02, x + 0.145, n_head)
    nitride(cell, n_gates[0][0] - 0.1, n_gates[-1][1] + 0.1, n_head)

    # contact the PMOS heads below their row and tie them to the diode's drain
    p_head = FLOOR_P_Y - HEAD
    for gate in p_gates:
        poly_gate(cell, gate, FLOOR_P_Y, p_w, True)
        gate_contact(cell, gate, p_head)
    x = p_strips[0]
    rect(cell, "li", x - 0.145, p_head - 0.2, p_gates[-1][1], p_head + 0.2)
    rect(cell, "li", x - 0.145, p_head, x + 0.145, FLOOR_P_Y + 0.02)
    nitride(cell, p_gates[0][0] - 0.1, p_gates[-1][1] + 0.1, p_head)

    # take the reference's PBIAS head up to its track
    ref_head = FLOOR_REF_Y + ref_w + HEAD
    poly_gate(cell, ref_gates[0], FLOOR_REF_Y, ref_w, False)
    head_bus(cell, ref_gates, ref_head)
    nitride(cell, ref_gates[0][0] - 0.1, ref_gates[0][1] + 0.1, ref_head)
    x = (ref_gates[0][0] + ref_gates[0][1]) / 2
    li_to_met3(cell, x, ref_head)
    trunk(cell, x, ref_head, track_y("PBIAS"))
    cut(cell, "via2", x, track_y("PBIAS"))

    # join FLOOR_SENSE from the replica and FLOOR_PULL between the rows
    bus_y = MIRROR_Y + FLOOR_BUS
    bus(cell, bus_y, replica_x - 0.3, n_strips[0] + 0.3, [replica_x, n_strips[0]])
    port_label(cell, "met2", "FLOOR_SENSE", (replica_x + n_strips[0]) / 2, bus_y, pin=False)
    bus(cell, bus_y, n_strips[2] - 0.3, n_strips[4] + 0.3, [n_strips[2], n_strips[4]])
    port_label(cell, "met2", "FLOOR_PULL", (n_strips[2] + n_strips[4]) / 2, bus_y, pin=False)
    strap(cell, n_strips[0], MIRROR_Y + n_w - 0.04, FLOOR_REF_Y + 0.04)
    strap(cell, n_strips[2], MIRROR_Y + n_w - 0.04, FLOOR_P_Y + 0.04)

    # take the outputs' drains onto D2 and up to its track
    taps = [x for x, net in zip(p_strips, FLOOR_NETS_P) if net == "D2"]
    x = p_strips[3]
    y = FLOOR_P_Y + p_w / 2
    bus(cell, y, taps[0] - 0.3, taps[-1] + 0.3, taps)
    cut(cell, "via2", x, y)
    trunk(cell, x, y, track_y("D2"))
    cut(cell, "via2", x, track_y("D2"))

    # strap the sources to their taps and tap the well
    for x, net in zip(n_strips, FLOOR_NETS_N):
        if net == "VSS":
            strap(cell, x, BOTTOM_TAP_Y, MIRROR_Y + n_w - 0.04)
    top = FLOOR_REF_Y + ref_w
    for x, net in list(zip(p_strips, FLOOR_NETS_P)) + [(ref_strips[1], "VDD")]:
        if net == "VDD":
            strap(cell, x, top - 0.04, FLOOR_TAP_Y + TAP)
    tap_strip(cell, FLOOR_X, FLOOR_TAP_Y, RAIL_RIGHT, FLOOR_TAP_Y + TAP, "nsdm")
    rect(cell, "nwell", FLOOR_X - 0.6, FLOOR_WELL_Y, CELL_RIGHT, FLOOR_TAP_Y + TAP + 0.3)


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

    print("drawing the mirror, driver and replica row")
    centre, replica_x = draw_mirror(cell)
    print("drawing the mirror swap gates")
    band_vdd_x = draw_swap(cell, centre)
    print("drawing the driver floor")
    draw_floor(cell, replica_x)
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

    # join every well to a VDD rail over the top
    rail_y = max(cap_top, output_top) + 0.3
    rect(cell, "met1", LEFT_TAP_X[1] - 0.3, rail_y, RAIL_RIGHT, rail_y + 0.45)
    strap(cell, LEFT_TAP_X[1] - 0.16, REGION_TAP_Y, rail_y + 0.45)
    strap(cell, RAIL_RIGHT - 0.16, FLOOR_TAP_Y, rail_y + 0.45)
    strap(cell, band_vdd_x, PMOS_BOTTOM + 0.04, rail_y + 0.45)

    port_label(cell, "met1", "VDD", RAIL_RIGHT - 5.0, rail_y + 0.225)
    port_label(cell, "met1", "VSS", RAIL_LEFT + 5.0, BOTTOM_TAP_Y + TAP / 2)
    return cell


if __name__ == "__main__":
    write_cell("eggref_amp", draw_amp, 900, 500, __file__)
