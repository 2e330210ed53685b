# Eggref input pair with its swap gates

from kit import (INVERTER_L, IMPLANT, SWITCH_L, SWITCH_SD, TAP, cut, cut_array, li_to_met3, port_label, rect, sd_contacts, strap,
                 switch_band, switch_levels, tap_strip, tm_inverter, transmission_gate, write_cell)


# Device dimensions (um)
PAIR_L = 2.8
PAIR_W = 26.5
PAIR_SD = 0.6
PAIR_PITCH = PAIR_SD + PAIR_L
UNIT_FINGERS = 4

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
SWITCH_LEVELS = switch_levels(PTAP_Y)
NMOS_TOP, PMOS_BOTTOM, BOTTOM_FAR_Y, BOTTOM_NEAR_Y, TOP_NEAR_Y, TOP_FAR_Y = SWITCH_LEVELS
NWELL_BOTTOM = NMOS_TOP + 0.5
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


def via1_on_bus(cell, x, net):
    cut(cell, "via1", x, bus_y(net))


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
    width = (fingers + 1) * SWITCH_SD + fingers * SWITCH_L
    left = x0 - width if leftward else x0
    strips, nmos_bottom, _ = transmission_gate(cell, left, fingers, SWITCH_WIDTH[kind], SWITCH_LEVELS, on_high)

    # strap each net from the NMOS to its bus, the strips ordered from the outer edge
    nets = [outer, inner, outer][: fingers + 1]
    if not leftward:
        nets = nets[::-1]
    for x, net in zip(strips, nets):
        strap(cell, x, nmos_bottom + 0.04, bus_y(net) + 0.2)
        via1_on_bus(cell, x, net)
    return width


def draw_inverter(cell, x0):
    """TM inverter on the axis, gate on TM, output strap on TM_B."""
    source, drain = tm_inverter(cell, x0, SWITCH_LEVELS)

    # sources to the rails
    strap(cell, source, PTAP_Y, NMOS_TOP - 0.04)
    strap(cell, source, PMOS_BOTTOM + 0.04, RING_BOTTOM + TAP)
    port_label(cell, "met1", "TM_B", drain, (NMOS_TOP + PMOS_BOTTOM) / 2, pin=False)
    return 2 * SWITCH_SD + INVERTER_L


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
    switch_band(cell, left_edge, right_edge, SWITCH_WIDTH["drain"], SWITCH_LEVELS)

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


if __name__ == "__main__":
    write_cell("eggref_pair", draw_pair, 640, 800, __file__)
