# Eggref beta-multiplier bias

from kit import ENDCAP, HEAD, IMPLANT, POLY_HEAD, SD, TAP, cut, cut_array, li_to_met3, mos_row, port_label, rect, strap, tap_strip, write_cell


# Device dimensions (um)
MIRROR_W = 8.0  # XMP1 and XMP2 as two fingers each
MIRROR_L = 4.0
UNIT_W = 2.0  # XMN1 and the K units
UNIT_L = 4.0
LOGIC_W = 0.42

# res_high_po legs: Magic takes 0.08 um off each end of the marker for the heads and adds 0.16 um
# back to the body, so l is the marker's length.
LEG_W = 0.35
LEG_L = 15.5
LEG_HEAD = 2.08  # poly beyond the marker; the contact region reaches 2.16 um into the leg
LEG_PITCH = 1.0

# Floor plan (um)
VSS_TRUNK_X = 0.6
WS_TRUNK_X = 1.5
ARRAY_X = 2.5
NBIAS_TRUNK_X = 31.4
PBIAS_TRUNK_X = 32.4
LOGIC_X = 33.5
CELL_RIGHT = 40.2
RAIL_LEFT = 0.3
RAIL_RIGHT = CELL_RIGHT - 0.3

BOTTOM_TAP_Y = 0.3
LEG_Y0 = 2.0  # centre of the lowest leg
MIDDLE_TAP_Y = 8.0
K_BOTTOM_Y = 9.6  # diffusion bottoms of the NMOS rows
DIODE_Y = 13.5
K_TOP_Y = 17.4
NWELL_Y = 20.3
MIRROR_Y = 21.3
TOP_TAP_Y = 30.0
CELL_TOP = 30.75

# enable logic rows either side of the well edge, gate contacts between them
LOGIC_N_Y = 18.9
DISABLE_Y = LOGIC_N_Y + LOGIC_W + 0.45
ENABLE_Y = DISABLE_Y + 0.8
LOGIC_P_Y = ENABLE_Y + 0.45
EN_Y = LOGIC_N_Y - HEAD



def gate_contacts(cell, x1, x2, y):
    cut_array(cell, "licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085)


def head_bus(cell, gates, y, x_end=None):
    """An li bus over gate heads at y, with its nitride cut; it runs on to x_end if given."""
    first, last = gates[0][0], gates[-1][1]
    for x1, x2 in gates:
        gate_contacts(cell, x1, x2, y)
    rect(cell, "li", first, y - 0.2, max(last, x_end or last), y + 0.2)
    rect(cell, "npc", first - 0.1, y - 0.185, last + 0.1, y + 0.185)


def bus(cell, y, x1, x2, taps):
    """A metal 2 bus across a row, dropped onto the strips listed in taps."""
    rect(cell, "met2", x1, y - 0.15, x2, y + 0.15)
    for x in taps:
        cut(cell, "via1", x, y)


def via2_on(cell, x, y):
    cut(cell, "via2", x, y)


def unit_row(cell, y0, nets, tied, buses):
    """NMOS row of W=2 L=4 units, the gates in tied held on top to their outer strips: the strips of each bus."""
    lengths = [UNIT_L] * (len(nets) - 1)
    strips, gates = mos_row(cell, ARRAY_X + (4 - len(lengths)) / 2 * (SD + UNIT_L), y0, UNIT_W, lengths, "nsdm")
    top = y0 + UNIT_W
    bottom = y0

    # contact the NBIAS gates below and run them to the trunk
    live = [gate for gate, dummy in zip(gates, tied) if not dummy]
    for x1, x2 in gates:
        contacted = (x1, x2) in live
        rect(cell, "poly", x1, bottom - (POLY_HEAD if contacted else ENDCAP),
             x2, top + (ENDCAP if contacted else POLY_HEAD))
    head_bus(cell, live, bottom - HEAD, NBIAS_TRUNK_X + 0.3)
    li_to_met3(cell, NBIAS_TRUNK_X, bottom - HEAD)

    # tie each dummy gate on top to its outer strip
    for index, (x1, x2) in enumerate(gates):
        if not tied[index]:
            continue
        outer = strips[0] if index == 0 else strips[-1]
        y = top + HEAD
        gate_contacts(cell, x1, x2, y)
        rect(cell, "npc", x1 - 0.1, y - 0.185, x2 + 0.1, y + 0.185)
        rect(cell, "li", min(outer - 0.145, x1), y - 0.2, max(outer + 0.145, x2), y + 0.2)
        rect(cell, "li", outer - 0.145, top - 0.02, outer + 0.145, y)

    return [[x for x, net in zip(strips, nets) if net == name] for name in buses]


def draw_units(cell):
    """XMN1 in the middle row, the four K units two over it and two under it, so both centroids meet."""
    k_nets = ["WIDE_SOURCE", "WIDE_SOURCE", "PBIAS", "WIDE_SOURCE", "WIDE_SOURCE"]
    for y0 in (K_BOTTOM_Y, K_TOP_Y):
        low, high = unit_row(cell, y0, k_nets, [True, False, False, True], ("PBIAS", "WIDE_SOURCE"))
        bus(cell, y0 + 0.5, low[0] - 0.2, PBIAS_TRUNK_X + 0.3, low)
        via2_on(cell, PBIAS_TRUNK_X, y0 + 0.5)
        bus(cell, y0 + 1.5, WS_TRUNK_X - 0.3, high[-1] + 0.2, high)
        via2_on(cell, WS_TRUNK_X, y0 + 1.5)

    # place the diode between a VSS dummy and an NBIAS dummy on the NBIAS heads
    d_nets = ["VSS", "VSS", "NBIAS", "NBIAS"]
    low, high = unit_row(cell, DIODE_Y, d_nets, [True, False, False], ("NBIAS", "VSS"))
    bus(cell, DIODE_Y + 0.5, low[0] - 0.2, NBIAS_TRUNK_X + 0.3, low)
    via2_on(cell, NBIAS_TRUNK_X, DIODE_Y + 0.5)
    bus(cell, DIODE_Y + 1.5, VSS_TRUNK_X - 0.2, high[-1] + 0.2, high)
    cut(cell, "via1", VSS_TRUNK_X, DIODE_Y + 1.5)


def draw_mirror(cell):
    """XMP1 (A) and XMP2 (B) as A B B A, PBIAS dummies at the ends, all gates on PBIAS."""
    nets = ["PBIAS", "PBIAS", "VDD", "NBIAS", "VDD", "PBIAS", "PBIAS"]
    strips, gates = mos_row(cell, ARRAY_X, MIRROR_Y, MIRROR_W, [MIRROR_L] * 6, "psdm")
    top = MIRROR_Y + MIRROR_W
    for x1, x2 in gates:
        rect(cell, "poly", x1, MIRROR_Y - POLY_HEAD, x2, top + ENDCAP)
    head_bus(cell, gates, MIRROR_Y - HEAD, PBIAS_TRUNK_X + 0.3)
    li_to_met3(cell, PBIAS_TRUNK_X, MIRROR_Y - HEAD)

    # take the drains to the trunks and the sources up to the well tap
    pbias = [x for x, net in zip(strips, nets) if net == "PBIAS"]
    nbias = [x for x, net in zip(strips, nets) if net == "NBIAS"]
    bus(cell, MIRROR_Y + 3.0, nbias[0] - 0.2, NBIAS_TRUNK_X + 0.3, nbias)
    via2_on(cell, NBIAS_TRUNK_X, MIRROR_Y + 3.0)
    bus(cell, MIRROR_Y + 5.0, pbias[0] - 0.2, PBIAS_TRUNK_X + 0.3, pbias)
    via2_on(cell, PBIAS_TRUNK_X, MIRROR_Y + 5.0)
    for x, net in zip(strips, nets):
        if net == "VDD":
            strap(cell, x, top - 0.04, TOP_TAP_Y + TAP / 2)


def draw_leg(cell, x0, y):
    """One res_high_po leg along x, its marker from x0."""
    x1 = x0 + LEG_L
    rect(cell, "poly", x0 - LEG_HEAD, y - LEG_W / 2, x1 + LEG_HEAD, y + LEG_W / 2)
    rect(cell, "polyres", x0, y - LEG_W / 2, x1, y + LEG_W / 2)
    for head in (x0 - 2.0, x1):
        rect(cell, "licon", head, y - 0.095, head + 2.0, y + 0.095)
        rect(cell, "li", head, y - LEG_W / 2, head + 2.0, y + LEG_W / 2)
        cut_array(cell, "mcon", head, y - LEG_W / 2, head + 2.0, y + LEG_W / 2, margin=0.05)
        rect(cell, "met1", head - 0.08, y - 0.2, head + 2.08, y + 0.2)


def draw_legs(cell):
    """Four legs side by side between two dummies, in series WIDE_SOURCE to VSS."""
    x0 = ARRAY_X + LEG_HEAD
    x1 = x0 + LEG_L
    ys = [LEG_Y0 + index * LEG_PITCH for index in range(6)]
    for y in ys:
        draw_leg(cell, x0, y)
    left = (x0 - 2.08, x0)
    right = (x1, x1 + 2.08)

    def bar(ends, y_low, y_high):
        rect(cell, "met1", ends[0], y_low - 0.2, ends[1], y_high + 0.2)

    # join the legs, from the top: dummy, XR1 to XR4, dummy
    bar(right, ys[3], ys[4])  # RES_1
    bar(left, ys[2], ys[3])  # RES_2
    bar(right, ys[1], ys[2])  # RES_3
    bar(left, BOTTOM_TAP_Y, ys[1])  # XR4 and the lower dummy to VSS
    bar(right, BOTTOM_TAP_Y, ys[0])
    bar(left, ys[5], MIDDLE_TAP_Y + TAP / 2)  # the upper dummy to VSS
    bar(right, ys[5], MIDDLE_TAP_Y + TAP / 2)

    # lift XR1's free end to the WIDE_SOURCE trunk
    rect(cell, "met1", WS_TRUNK_X - 0.3, ys[4] - 0.2, left[0] + 0.1, ys[4] + 0.2)
    cut(cell, "via1", WS_TRUNK_X, ys[4])
    rect(cell, "met2", WS_TRUNK_X - 0.3, ys[4] - 0.2, WS_TRUNK_X + 0.3, ys[4] + 0.2)
    via2_on(cell, WS_TRUNK_X, ys[4])

    # cover the legs and heads with implant, marker and nitride cut
    x_left, x_right = left[0], right[1]
    y_low, y_high = ys[0] - LEG_W / 2, ys[-1] + LEG_W / 2
    rect(cell, "npc", x_left - 0.1, y_low - 0.1, x_right + 0.1, y_high + 0.1)
    rect(cell, "psdm", x_left - 0.11, y_low - 0.11, x_right + 0.11, y_high + 0.11)
    rect(cell, "rpm", x_left - 0.3, y_low - 0.3, x_right + 0.3, y_high + 0.3)
    return ys[4]


def draw_logic(cell):
    """Enable buffer and clamps: NMOS over PMOS, the two inverters' gates shared."""
    # draw clamp and buffer in one row, the input inverter beside them
    n_strips, n_gates = mos_row(cell, LOGIC_X, LOGIC_N_Y, LOGIC_W, [0.5, 1.0], "nsdm")
    p_strips, p_gates = mos_row(cell, LOGIC_X, LOGIC_P_Y, LOGIC_W, [0.5, 1.0], "psdm")
    x_inv = n_strips[-1] + SD / 2 + 0.4
    n_inv, n_inv_gates = mos_row(cell, x_inv, LOGIC_N_Y, LOGIC_W, [1.0], "nsdm")
    p_inv, _ = mos_row(cell, x_inv, LOGIC_P_Y, LOGIC_W, [1.0], "psdm")
    n_top = LOGIC_N_Y + LOGIC_W
    p_top = LOGIC_P_Y + LOGIC_W

    # close the implant gap over the diffusion break
    x_end = n_inv[-1] + SD / 2 + IMPLANT
    rect(cell, "nsdm", LOGIC_X - IMPLANT, LOGIC_N_Y - IMPLANT, x_end, n_top + IMPLANT)
    rect(cell, "psdm", LOGIC_X - IMPLANT, LOGIC_P_Y - IMPLANT, x_end, p_top + IMPLANT)

    # draw the clamp gates apart and the inverter gates through both rows
    (nc1, nc2), (b1, b2) = n_gates
    (pc1, pc2), _ = p_gates
    (e1, e2), = n_inv_gates
    rect(cell, "poly", nc1, LOGIC_N_Y - 0.13, nc2, DISABLE_Y + 0.2)
    rect(cell, "poly", pc1, ENABLE_Y - 0.2, pc2, p_top + 0.13)
    rect(cell, "poly", b1, LOGIC_N_Y - 0.13, b2, p_top + 0.13)
    rect(cell, "poly", e1, EN_Y - 0.2, e2, p_top + 0.13)
    for x1, x2 in ((nc1, nc2), (b1, b2)):
        gate_contacts(cell, x1, x2, DISABLE_Y)
    gate_contacts(cell, pc1, pc2, ENABLE_Y)
    gate_contacts(cell, e1, e2, EN_Y)
    rect(cell, "npc", nc1 - 0.1, DISABLE_Y - 0.185, b2 + 0.1, ENABLE_Y + 0.185)
    rect(cell, "npc", e1 - 0.1, EN_Y - 0.185, e2 + 0.1, EN_Y + 0.185)

    # strap DISABLE and ENABLE across and feed the gates in li
    disable_x, enable_x = n_inv[1], n_strips[2]
    for x in (disable_x, enable_x):
        strap(cell, x, n_top - 0.04, LOGIC_P_Y + 0.04)
    rect(cell, "li", nc1, DISABLE_Y - 0.15, disable_x + 0.145, DISABLE_Y + 0.15)
    cut(cell, "mcon", disable_x, DISABLE_Y)
    rect(cell, "li", pc1, ENABLE_Y - 0.15, enable_x + 0.145, ENABLE_Y + 0.15)
    cut(cell, "mcon", enable_x, ENABLE_Y)
    port_label(cell, "met1", "DISABLE", disable_x, (n_top + LOGIC_P_Y) / 2, pin=False)
    port_label(cell, "met1", "ENABLE", enable_x, (n_top + LOGIC_P_Y) / 2, pin=False)

    # put the EN pad under the input gate
    rect(cell, "li", e1, EN_Y - 0.2, e2, EN_Y + 0.2)
    centre = (e1 + e2) / 2
    cut(cell, "mcon", centre, EN_Y)
    rect(cell, "met1", centre - 0.35, EN_Y - 0.25, centre + 0.35, EN_Y + 0.25)
    port_label(cell, "met1", "EN", centre, EN_Y)

    # strap the sources to the rails
    for x in (n_strips[1], n_inv[0]):
        strap(cell, x, MIDDLE_TAP_Y + TAP / 2, n_top - 0.04)
    for x in (p_strips[1], p_inv[0]):
        strap(cell, x, LOGIC_P_Y + 0.04, TOP_TAP_Y + TAP / 2)

    # take the clamp drains to their trunks
    y = LOGIC_N_Y + LOGIC_W / 2
    bus(cell, y, NBIAS_TRUNK_X - 0.3, n_strips[0] + 0.2, [n_strips[0]])
    via2_on(cell, NBIAS_TRUNK_X, y)
    y = LOGIC_P_Y + LOGIC_W / 2
    bus(cell, y, PBIAS_TRUNK_X - 0.3, p_strips[0] + 0.2, [p_strips[0]])
    via2_on(cell, PBIAS_TRUNK_X, y)


def draw_bias(layout):
    cell = layout.create_cell("eggref_bias")

    print("drawing the NMOS units and the mirror")
    draw_units(cell)
    draw_mirror(cell)
    print("drawing the resistor legs")
    ws_y = draw_legs(cell)
    print("drawing the enable logic")
    draw_logic(cell)

    # tap the substrate under and over the legs and the well over the mirror
    tap_strip(cell, RAIL_LEFT, BOTTOM_TAP_Y, RAIL_RIGHT, BOTTOM_TAP_Y + TAP, "psdm")
    tap_strip(cell, RAIL_LEFT, MIDDLE_TAP_Y, RAIL_RIGHT, MIDDLE_TAP_Y + TAP, "psdm")
    tap_strip(cell, RAIL_LEFT, TOP_TAP_Y, RAIL_RIGHT, TOP_TAP_Y + TAP, "nsdm")
    rect(cell, "nwell", 0.0, NWELL_Y, CELL_RIGHT, CELL_TOP)

    # run VSS in metal 1 on the left and the other trunks in metal 3
    strap(cell, VSS_TRUNK_X, BOTTOM_TAP_Y, DIODE_Y + 1.7)
    top_ws = K_TOP_Y + 1.5
    rect(cell, "met3", WS_TRUNK_X - 0.3, ws_y - 0.3, WS_TRUNK_X + 0.3, top_ws + 0.3)
    rect(cell, "met3", NBIAS_TRUNK_X - 0.3, K_BOTTOM_Y - HEAD - 0.3, NBIAS_TRUNK_X + 0.3, MIRROR_Y + 3.3)
    rect(cell, "met3", PBIAS_TRUNK_X - 0.3, K_BOTTOM_Y + 0.2, PBIAS_TRUNK_X + 0.3, MIRROR_Y + 5.3)

    # label the ports
    port_label(cell, "met3", "PBIAS", PBIAS_TRUNK_X, MIRROR_Y + 4.0)
    port_label(cell, "met3", "NBIAS", NBIAS_TRUNK_X, MIRROR_Y + 2.0)
    port_label(cell, "met3", "WIDE_SOURCE", WS_TRUNK_X, K_BOTTOM_Y + 4.0, pin=False)
    port_label(cell, "met1", "VDD", RAIL_LEFT + 1.0, TOP_TAP_Y + TAP / 2)
    port_label(cell, "met1", "VSS", RAIL_LEFT + 1.0, MIDDLE_TAP_Y + TAP / 2)
    return cell


if __name__ == "__main__":
    write_cell("eggref_bias", draw_bias, 640, 500, __file__)
