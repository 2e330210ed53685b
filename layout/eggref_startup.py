# Eggref start-up

import klayout.db as db

from kit import ENDCAP, HEAD, IMPLANT, POLY_HEAD, SD, TAP, cut, cut_array, kit_cell, li_to_met3, mos_row, pnp_ring_straps, port_label, rect, ring_sides, strap, tap_strip, write_cell


# Device dimensions (um)
TAP_GAP = 0.6  # poly end or diffusion to a tap
LOGIC_W = 0.42
UNIT_W = 2.0
UNIT_L = 4.0
BIAS_W = 16.0  # one PBIAS unit, W=16 L=4
CAP_L = 15.0
RISER = 0.4  # metal 3 risers on a 0.8 um pitch

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7

# Floor plan (um), from the bottom: NMOS units, logic with the comparator and the pull-up stack,
# the routing channel, the PBIAS units with the preset capacitor, and the ramp capacitor.
CELL_RIGHT = 90.0
RAIL_LEFT = 0.3
RAIL_RIGHT = CELL_RIGHT - 0.3

TAP_A_Y = 0.3
UNITS_X = 3.0
MIRROR_X = 42.0  # clear of the pull-up stack's risers
UNITS_Y = TAP_A_Y + TAP + TAP_GAP + POLY_HEAD
TAP_B_Y = UNITS_Y + UNIT_W + ENDCAP + TAP_GAP

# logic rows either side of the well edge, gate contacts between them
LOGIC_N_Y = TAP_B_Y + TAP + TAP_GAP + POLY_HEAD
LOGIC_N_TOP = LOGIC_N_Y + LOGIC_W
CONTACT_LOW = LOGIC_N_TOP + 0.45
CONTACT_HIGH = CONTACT_LOW + 0.8
LOGIC_P_Y = CONTACT_HIGH + 0.45
NWELL_Y = LOGIC_N_TOP + 0.98
ARM_Y = LOGIC_P_Y + LOGIC_W + 0.7
COMPARE_TOP = LOGIC_P_Y + 4.0
TAP_C_Y = COMPARE_TOP + POLY_HEAD + TAP_GAP
LEFT_WELL_RIGHT = 22.5
RIGHT_WELL_LEFT = 37.0

# pull-up stack folded in two rows right of the sense pnp, the switch beside the lower row
STACK_LOW_Y = LOGIC_P_Y
STACK_HIGH_Y = 11.0
PNP_X = 28.0
PNP_Y = TAP_B_Y + TAP + 0.72

# channel tracks from the bottom up, where each net's risers end
TRACKS = [
    ["COMPARE_OUT"],
    ["COMPARE_MIRROR"],
    ["RAMP", "KICK"],
    ["PUSH"],
    ["EN_B"],
    ["X"],
    ["PRESET_G"],
    ["SENSE"],
    ["COMPARE_TAIL"],
    ["PUSH_SOURCE"],
]
TRACK_Y = TAP_C_Y + TAP + 0.55
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3

TAP_D_Y = TRACK_Y + (len(TRACKS) - 1) * TRACK_PITCH + 0.6
UPPER_WELL_Y = TAP_D_Y - 0.3
BIAS_Y = TAP_D_Y + TAP + TAP_GAP + POLY_HEAD
FADE_CAP_X = 41.3
FADE_CAP_W = 48.0
TAP_E_Y = BIAS_Y + 2 * SD + CAP_L + TAP_GAP
RAMP_CAP_X = 1.1
RAMP_CAP_W = 80.0
RAMP_CAP_Y = TAP_E_Y + TAP + TAP_GAP
TAP_F_Y = RAMP_CAP_Y + 2 * SD + CAP_L + TAP_GAP
CELL_TOP = TAP_F_Y + TAP + 0.3


def track_y(net):
    row = next(index for index, nets in enumerate(TRACKS) if net in nets)
    return TRACK_Y + row * TRACK_PITCH



def poly(cell, gate, y1, y2):
    rect(cell, "poly", gate[0], y1, gate[1], y2)


def centre(gate):
    return (gate[0] + gate[1]) / 2


def head(cell, gates, y, x1=None, x2=None):
    """Contact gates at y and join them in li, from x1 to x2 if given, under a nitride cut."""
    for left, right in gates:
        cut_array(cell, "licon", left + 0.1, y - 0.085, right - 0.1, y + 0.085)
    rect(cell, "li", gates[0][0] if x1 is None else x1, y - 0.2, gates[-1][1] if x2 is None else x2, y + 0.2)
    rect(cell, "npc", gates[0][0] - 0.1, y - 0.185, gates[-1][1] + 0.1, y + 0.185)


def lift(cell, x, y):
    """via1 and via2 stacked on a metal 1 strap."""
    cut(cell, "via1", x, y)
    rect(cell, "met2", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
    cut(cell, "via2", x, y)


def riser(cell, x, y1, y2):
    rect(cell, "met3", x - RISER / 2, min(y1, y2) - 0.3, x + RISER / 2, max(y1, y2) + 0.3)


def pin(cell, net, x, y):
    """A port on a short metal 3 stub over a lift."""
    rect(cell, "met3", x - RISER / 2, y - 0.5, x + RISER / 2, y + 0.5)
    port_label(cell, "met3", net, x, y)


def cap_strip(cell, x1, x2, y):
    """Contact a horizontal source or drain strip centred on y."""
    cut_array(cell, "licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085)
    rect(cell, "li", x1 + 0.01, y - 0.145, x2 - 0.01, y + 0.145)
    cut_array(cell, "mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085)
    rect(cell, "met1", x1 + 0.04, y - 0.16, x2 - 0.04, y + 0.16)


def mos_cap(cell, x0, y0, width, gate_x, tap_below, tap_above):
    """A PMOS capacitor lying along x, source and drain strips tied to the taps below and above."""
    x1 = x0 + width
    rect(cell, "diff", x0, y0, x1, y0 + 2 * SD + CAP_L)
    rect(cell, "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + 2 * SD + CAP_L + IMPLANT)
    left = min(gate_x - 0.2, x0 - ENDCAP)
    right = max(gate_x + 0.2, x1 + ENDCAP)
    rect(cell, "poly", left, y0 + SD, right, y0 + SD + CAP_L)

    # contact the gate in a column beyond one end
    cut_array(cell, "licon", gate_x - 0.085, y0 + SD + 0.1, gate_x + 0.085, y0 + SD + CAP_L - 0.1)
    rect(cell, "li", gate_x - 0.2, y0 + SD, gate_x + 0.2, y0 + SD + CAP_L)
    rect(cell, "npc", gate_x - 0.25, y0 + SD - 0.1, gate_x + 0.25, y0 + SD + CAP_L + 0.1)

    # tie both strips to the taps in metal 1
    for y, tap_y in ((y0 + SD / 2, tap_below), (y0 + SD + CAP_L + SD / 2, tap_above)):
        cap_strip(cell, x0, x1, y)
        rect(cell, "met1", x0 + 0.04, min(y, tap_y), x1 - 0.04, max(y, tap_y + TAP))


def draw_units(cell, risers):
    """NMOS units: ramp stack and sense units on one diffusion, the comparator mirror side by side on another."""
    unit_nets = ["RAMP", "RAMP1", "RAMP2", "RAMP3", "VSS", "KICK", "VSS", "KICK", "VSS"]
    mirror_nets = ["COMPARE_OUT", "VSS", "COMPARE_MIRROR"]
    strips, gates = mos_row(cell, UNITS_X, UNITS_Y, UNIT_W, [UNIT_L] * 8, "nsdm")
    mirror, mirror_gates = mos_row(cell, MIRROR_X, UNITS_Y, UNIT_W, [UNIT_L] * 2, "nsdm")
    for gate in gates + mirror_gates:
        poly(cell, gate, UNITS_Y - POLY_HEAD, UNITS_Y + UNIT_W + ENDCAP)

    # contact the NBIAS heads, and the mirror heads onto the diode's drain
    head_y = UNITS_Y - HEAD
    head(cell, gates, head_y)
    head(cell, mirror_gates, head_y, x2=mirror[-1] + 0.145)
    rect(cell, "li", mirror[-1] - 0.145, head_y, mirror[-1] + 0.145, UNITS_Y + 0.02)
    li_to_met3(cell, centre(gates[0]), head_y)
    pin(cell, "NBIAS", centre(gates[0]), head_y)

    # take the sources to both taps and the drains up
    for x, net in zip(strips + mirror, unit_nets + mirror_nets):
        if net == "VSS":
            strap(cell, x, TAP_A_Y, TAP_B_Y + TAP)
        elif net in ("RAMP", "KICK", "COMPARE_OUT", "COMPARE_MIRROR"):
            lift(cell, x, UNITS_Y + UNIT_W / 2)
            risers.append((net, x, UNITS_Y + UNIT_W / 2))
    return strips


def draw_logic(cell, risers, kick_x):
    """Inverters, kick and clamp switches, NMOS under PMOS, the shared gates contacted between them."""
    n_top, p_top = LOGIC_N_TOP, LOGIC_P_Y + LOGIC_W
    middle = (n_top + LOGIC_P_Y) / 2

    # draw the level stage and push inverter, the enable inverter, the clamps and the kicks
    inv_n, inv_gates = mos_row(cell, 1.0, LOGIC_N_Y, LOGIC_W, [1.0, 1.0], "nsdm")
    inv_p, _ = mos_row(cell, 2.6, LOGIC_P_Y, LOGIC_W, [1.0], "psdm")
    en_n, en_gates = mos_row(cell, 5.6, LOGIC_N_Y, LOGIC_W, [1.0, 0.5], "nsdm")
    en_p, en_p_gates = mos_row(cell, 5.6, LOGIC_P_Y, LOGIC_W, [1.0, 0.5], "psdm")
    arm, arm_gates = mos_row(cell, 5.6, ARM_Y, LOGIC_W, [1.0, 4.0], "psdm")
    clamp_n, clamp_gates = mos_row(cell, 9.7, LOGIC_N_Y, LOGIC_W, [1.0, 0.5], "nsdm")
    kick_n, kick_gates = mos_row(cell, 13.8, LOGIC_N_Y, LOGIC_W, [4.0, 4.0], "nsdm")
    rect(cell, "nsdm", 1.0 - IMPLANT, LOGIC_N_Y - IMPLANT, kick_n[-1] + SD / 2 + IMPLANT, n_top + IMPLANT)
    rect(cell, "psdm", 2.6 - IMPLANT, LOGIC_P_Y - IMPLANT, en_p[-1] + SD / 2 + IMPLANT, p_top + IMPLANT)
    rect(cell, "psdm", 5.6 - IMPLANT, p_top, arm[-1] + SD / 2 + IMPLANT, ARM_Y)

    # run the push inverter's gate through both rows and the enable gate on through the arm device
    level, push_b = inv_gates
    enable, kick_off = en_gates
    load = arm_gates[1]
    poly(cell, push_b, LOGIC_N_Y - ENDCAP, p_top + ENDCAP)
    poly(cell, enable, LOGIC_N_Y - ENDCAP, ARM_Y + LOGIC_W + ENDCAP)
    poly(cell, level, LOGIC_N_Y - POLY_HEAD, n_top + ENDCAP)
    poly(cell, load, ARM_Y - ENDCAP, ARM_Y + LOGIC_W + POLY_HEAD)

    # end the clamp gates below the NMOS row and the kick gates in the gap
    clamp_kick, clamp_off = clamp_gates
    for gate in (kick_off, clamp_off):
        poly(cell, gate, LOGIC_N_Y - POLY_HEAD, n_top + ENDCAP)
    for gate in [clamp_kick] + kick_gates:
        poly(cell, gate, LOGIC_N_Y - ENDCAP, CONTACT_LOW + 0.2)

    # start the ramp reset's gate in the gap
    reset = en_p_gates[1]
    poly(cell, reset, CONTACT_HIGH - 0.2, p_top + ENDCAP)

    # join the EN_B outputs and feed both clamp gates from below
    en_b_x = en_n[0]
    strap(cell, en_b_x, n_top - 0.04, LOGIC_P_Y + 0.04)
    below = LOGIC_N_Y - HEAD
    head(cell, [kick_off, clamp_off], below, x1=en_b_x - 0.145)
    rect(cell, "li", en_b_x - 0.145, below, en_b_x + 0.145, LOGIC_N_Y + 0.02)
    lift(cell, en_b_x, middle)
    risers.append(("EN_B", en_b_x, middle))

    # bring EN up from the enable gate
    head(cell, [enable], CONTACT_LOW)
    li_to_met3(cell, centre(enable), CONTACT_LOW)
    pin(cell, "EN", centre(enable), CONTACT_LOW)

    # tie the KICK clamp's drain to the kick gates and the sense units
    kick_strip = en_n[2]
    head(cell, [clamp_kick] + kick_gates, CONTACT_LOW, x1=kick_strip - 0.145, x2=kick_x + 0.3)
    rect(cell, "li", kick_strip - 0.145, n_top - 0.02, kick_strip + 0.145, CONTACT_LOW)
    li_to_met3(cell, kick_x, CONTACT_LOW)

    # join the level stage and push inverter outputs and feed PUSH_B and PUSH forward
    push_b_x, push_x = inv_n[0], inv_n[2]
    strap(cell, push_b_x, n_top - 0.04, ARM_Y + LOGIC_W / 2 + 0.2)
    strap(cell, push_x, n_top - 0.04, LOGIC_P_Y + 0.04)
    head(cell, [push_b], CONTACT_LOW, x1=push_b_x - 0.145)
    cut(cell, "mcon", push_b_x, CONTACT_LOW)
    head(cell, [reset], CONTACT_HIGH, x1=push_x - 0.145)
    cut(cell, "mcon", push_x, CONTACT_HIGH)
    lift(cell, push_x, middle)
    risers.append(("PUSH", push_x, middle))

    # take COMPARE_OUT from below the NMOS row
    head(cell, [level], below)
    li_to_met3(cell, centre(level), below)
    risers.append(("COMPARE_OUT", centre(level), below))

    # tie the arm and load drains to PUSH_B in metal 2, under the risers
    arm_y = ARM_Y + LOGIC_W / 2
    for x in (push_b_x, arm[0], arm[2]):
        cut(cell, "via1", x, arm_y)
    rect(cell, "met2", push_b_x - 0.3, arm_y - 0.2, arm[2] + 0.3, arm_y + 0.2)
    port_label(cell, "met2", "PUSH_B", push_b_x, arm_y, pin=False)

    # feed the load's gate from the PBIAS riser
    load_head = ARM_Y + LOGIC_W + HEAD
    head(cell, [load], load_head, x2=kick_n[0] + 0.3)
    li_to_met3(cell, kick_n[0], load_head)

    # strap the sources to the rails
    for x in (inv_n[1], en_n[1], clamp_n[1], kick_n[1]):
        strap(cell, x, TAP_B_Y, n_top - 0.04)
    for x in (inv_p[0], en_p[1]):
        strap(cell, x, LOGIC_P_Y + 0.04, TAP_C_Y + TAP)

    # lift the drains
    mid_n = LOGIC_N_Y + LOGIC_W / 2
    for net, x in (("PRESET_G", clamp_n[0]), ("COMPARE_OUT", clamp_n[2]), ("PBIAS", kick_n[0])):
        lift(cell, x, mid_n)
        if net != "PBIAS":
            risers.append((net, x, mid_n))
    lift(cell, kick_n[2], mid_n)
    pin(cell, "PTAIL", kick_n[2], mid_n)
    lift(cell, en_p[2], LOGIC_P_Y + LOGIC_W / 2)
    risers.append(("RAMP", en_p[2], LOGIC_P_Y + LOGIC_W / 2))
    return kick_n[0]


def draw_comparator(cell, risers):
    """Comparator input pair side by side on COMPARE_TAIL, and the soft switch of the late units."""
    top = COMPARE_TOP
    head_y = top + HEAD
    pair, pair_gates = mos_row(cell, 14.8, LOGIC_P_Y, 4.0, [1.0, 1.0], "psdm")
    rect(cell, "lvtn", 14.8 - 0.25, LOGIC_P_Y - 0.25, pair[-1] + SD / 2 + 0.25, top + 0.25)
    late, late_gates = mos_row(cell, 19.4, LOGIC_P_Y, 4.0, [1.0], "psdm")
    for gate in pair_gates + late_gates:
        poly(cell, gate, LOGIC_P_Y - ENDCAP, top + POLY_HEAD)
        head(cell, [gate], head_y)
        li_to_met3(cell, centre(gate), head_y)
    for net, gate in zip(("X", "SENSE", "RAMP"), pair_gates + late_gates):
        risers.append((net, centre(gate), head_y))

    # lift the pair's nodes and the late switch's ends
    middle = LOGIC_P_Y + 2.0
    for net, x in zip(("COMPARE_MIRROR", "COMPARE_TAIL", "COMPARE_OUT"), pair):
        lift(cell, x, middle)
        risers.append((net, x, middle))
    for net, x in zip(("VREF", "LATE"), late):
        lift(cell, x, middle)
        pin(cell, net, x, middle)


def draw_stack(cell, risers):
    """Pull-up stack folded in two rows, the preset at the upper row's VDD end, the push switch beside the lower."""
    low_top = STACK_LOW_Y + 1.0
    high_top = STACK_HIGH_Y + 1.0
    high, high_gates = mos_row(cell, 38.0, STACK_HIGH_Y, 1.0, [1.0, 10.0, 10.0, 10.0], "psdm")
    low, low_gates = mos_row(cell, 50.2, STACK_LOW_Y, 1.0, [10.0, 10.0], "psdm")
    switch, switch_gates = mos_row(cell, 45.0, STACK_LOW_Y, 1.0, [2.0], "psdm")

    # contact the upper row above, PRESET_G and EN_B
    above = high_top + HEAD
    for gate in high_gates:
        poly(cell, gate, STACK_HIGH_Y - ENDCAP, high_top + POLY_HEAD)
    preset = high_gates[0]
    head(cell, [preset], above)
    li_to_met3(cell, centre(preset), above)
    risers.append(("PRESET_G", centre(preset), above))
    head(cell, high_gates[1:], above)

    # contact the lower row and the switch below
    below = STACK_LOW_Y - HEAD
    for gate in low_gates + switch_gates:
        poly(cell, gate, STACK_LOW_Y - POLY_HEAD, low_top + ENDCAP)
    head(cell, low_gates, below)
    head(cell, switch_gates, below)
    li_to_met3(cell, centre(switch_gates[0]), below)
    risers.append(("PUSH", centre(switch_gates[0]), below))

    # lift EN_B from both head buses at one riser
    en_b_x = 56.0
    for y in (below, above):
        li_to_met3(cell, en_b_x, y)
    risers.append(("EN_B", en_b_x, below))

    # join the fold, strap VDD and lift the rest
    strap(cell, low[-1], low_top - 0.04, STACK_HIGH_Y + 0.04)
    strap(cell, high[1], high_top - 0.04, TAP_C_Y + TAP)
    lift(cell, high[0], STACK_HIGH_Y + 0.5)
    pin(cell, "D2", high[0], STACK_HIGH_Y + 0.5)
    for net, x in (("KICK", low[0]), ("PUSH_SOURCE", switch[0]), ("X", switch[1])):
        lift(cell, x, STACK_LOW_Y + 0.5)
        risers.append((net, x, STACK_LOW_Y + 0.5))


def draw_sense(cell, risers):
    """Sense pnp, one kit unit in its own substrate ring, base and collector on VSS."""
    pnp = kit_cell(cell.layout(), PNP_CELL)
    cell.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(db.DVector(PNP_X, PNP_Y))))
    x, y = PNP_X + PNP_SIZE / 2, PNP_Y + PNP_SIZE / 2
    half = PNP_SIZE / 2

    # Draw the guard ring against the unit's collector ring, with P+ implant over the ring alone,
    # because a box of implant over the unit would turn its N+ base ring into P+.
    sides = ring_sides(x, y, half - 0.13 + TAP, half - 0.13)
    for index, (a, b, c, d) in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            rect(cell, layer, a, b, c, d)
        rect(cell, "psdm", a - 0.13, b - 0.13, c + 0.13, d + 0.13)
        if index >= 2:
            b, d = b + 0.2, d - 0.2
        cut_array(cell, "licon", a, b, c, d, margin=0.1)
        cut_array(cell, "mcon", a, b, c, d, margin=0.1)
    outer = half - 0.13 + TAP
    rect(cell, "met1", x - 1.0, TAP_B_Y, x + 1.0, y - outer)
    rect(cell, "psdm", x - outer - 0.13, TAP_B_Y, x + outer + 0.13, y - outer)

    # strap base and collector rings together in metal 1
    pnp_ring_straps(cell, x, y, half)

    # lift the emitter to metal 3
    rect(cell, "met2", x - 1.5, y - 0.6, x + 1.5, y + 0.6)
    cut_array(cell, "via1", x - 1.4, y - 0.45, x + 1.4, y + 0.45)
    cut(cell, "via2", x, y)
    risers.append(("SENSE", x, y))



def draw_bias_units(cell, risers):
    """PBIAS units: sense reference and comparator tail, push pair and fade stack, heads below."""
    top = BIAS_Y + BIAS_W
    pair, pair_gates = mos_row(cell, 1.2, BIAS_Y, BIAS_W, [4.0, 4.0], "psdm")
    chain, chain_gates = mos_row(cell, 11.8, BIAS_Y, BIAS_W, [4.0] * 6, "psdm")
    gates = pair_gates + chain_gates
    for gate in gates:
        poly(cell, gate, BIAS_Y - POLY_HEAD, top + ENDCAP)
    head_y = BIAS_Y - HEAD
    head(cell, gates, head_y)

    # strap VDD to the upper tap and lift the rest
    for x in (pair[1], chain[2]):
        strap(cell, x, top - 0.04, TAP_E_Y + TAP)
    lift_y = BIAS_Y + 4.0
    for net, x in (("SENSE", pair[0]), ("COMPARE_TAIL", pair[2]), ("PUSH_SOURCE", chain[0])):
        lift(cell, x, lift_y)
        risers.append((net, x, lift_y))
    return chain[-1], head_y


def draw(layout):
    cell = layout.create_cell("eggref_startup")
    risers = []

    print("drawing the NMOS units")
    units = draw_units(cell, risers)
    print("drawing the logic, comparator and pull-up stack")
    pbias_x = draw_logic(cell, risers, units[5])
    draw_comparator(cell, risers)
    draw_stack(cell, risers)
    print("placing the sense pnp")
    draw_sense(cell, risers)

    print("drawing the PBIAS units and the capacitors")
    preset_x, pbias_y = draw_bias_units(cell, risers)

    # tie the preset capacitor's gate to the fade stack's end
    mos_cap(cell, FADE_CAP_X, BIAS_Y, FADE_CAP_W, FADE_CAP_X - 0.6, TAP_D_Y, TAP_E_Y)
    rect(cell, "li", preset_x, BIAS_Y + 8.0 - 0.2, FADE_CAP_X - 0.6, BIAS_Y + 8.0 + 0.2)
    li_to_met3(cell, FADE_CAP_X - 0.6, BIAS_Y + 4.0)
    risers.append(("PRESET_G", FADE_CAP_X - 0.6, BIAS_Y + 4.0))

    # lift the ramp capacitor's gate at its left end
    mos_cap(cell, RAMP_CAP_X, RAMP_CAP_Y, RAMP_CAP_W, RAMP_CAP_X - 0.6, TAP_E_Y, TAP_F_Y)
    ramp_x, ramp_y = RAMP_CAP_X - 0.6, RAMP_CAP_Y + SD + CAP_L / 2
    li_to_met3(cell, ramp_x, ramp_y)
    risers.append(("RAMP", ramp_x, ramp_y))

    # run PBIAS straight from the kick's drain to the unit heads
    li_to_met3(cell, pbias_x, pbias_y)
    riser(cell, pbias_x, LOGIC_N_Y + LOGIC_W / 2, pbias_y)
    port_label(cell, "met3", "PBIAS", pbias_x, TAP_D_Y - 0.3)

    # draw the taps and wells
    print("drawing the taps and wells")
    tap_strip(cell, RAIL_LEFT, TAP_A_Y, RAIL_RIGHT, TAP_A_Y + TAP, "psdm")
    tap_strip(cell, RAIL_LEFT, TAP_B_Y, RAIL_RIGHT, TAP_B_Y + TAP, "psdm")
    for y in (TAP_C_Y, TAP_D_Y, TAP_E_Y, TAP_F_Y):
        tap_strip(cell, RAIL_LEFT, y, RAIL_RIGHT, y + TAP, "nsdm")
    rect(cell, "nwell", 0.0, NWELL_Y, LEFT_WELL_RIGHT, TAP_C_Y + TAP + 0.3)
    rect(cell, "nwell", RIGHT_WELL_LEFT, NWELL_Y, CELL_RIGHT, TAP_C_Y + TAP + 0.3)
    rect(cell, "nwell", 0.0, TAP_C_Y - 0.3, CELL_RIGHT, TAP_C_Y + TAP + 0.3)
    rect(cell, "nwell", 0.0, UPPER_WELL_Y, CELL_RIGHT, CELL_TOP)

    # join the VDD taps at the right edge, over the preset capacitor's end
    rect(cell, "met1", FADE_CAP_X + FADE_CAP_W - 0.1, TAP_C_Y, RAIL_RIGHT, TAP_F_Y + TAP)

    # run the risers onto their channel tracks
    print("routing the channel")
    for net, x, y in risers:
        riser(cell, x, y, track_y(net))
        cut(cell, "via2", x, track_y(net))
    for nets in TRACKS:
        for net in nets:
            xs = [x for name, x, _ in risers if name == net]
            y = track_y(net)
            rect(cell, "met2", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    port_label(cell, "met2", "X", min(x for name, x, _ in risers if name == "X"), track_y("X"))
    port_label(cell, "met2", "KICK", max(x for name, x, _ in risers if name == "KICK"), track_y("KICK"), pin=False)

    port_label(cell, "met1", "VDD", RAIL_LEFT + 1.0, TAP_F_Y + TAP / 2)
    port_label(cell, "met1", "VSS", RAIL_LEFT + 1.0, TAP_A_Y + TAP / 2)
    return cell


if __name__ == "__main__":
    write_cell("eggref_startup", draw, 900, 600, __file__)
