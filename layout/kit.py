# SKY130 layers and shapes for the Eggref layout scripts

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
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}
LABEL_NUMBERS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}

# cut size and spacing (um)
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
GRID = 0.005
IMPLANT = 0.125

# MOS rows and taps (um)
SD = 0.6
HEAD = 0.6  # gate contact centre beyond the diffusion
POLY_HEAD = 0.8  # poly beyond the diffusion on a contacted side
ENDCAP = 0.2  # poly beyond the diffusion on the other side
TAP = 0.45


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


def ring_sides(x, y, outer, inner, inset=0.0):
    """Bottom and top of a square ring at full width, then its left and right sides."""
    return [
        (x - outer, y - outer, x + outer, y - inner),
        (x - outer, y + inner, x + outer, y + outer),
        (x - outer, y - inner + inset, x - inner, y + inner - inset),
        (x + inner, y - inner + inset, x + outer, y + inner - inset),
    ]


def pnp_ring_straps(cell, x, y, half, whole=False):
    """Strap a kit pnp unit's collector and base rings together in metal 1, over its emitter too if whole."""
    if whole:
        rect(cell, "met1", x - half + 0.13, y - half + 0.13, x + half - 0.13, y + half - 0.13)
    else:
        for a, b, c, d in ring_sides(x, y, half - 0.13, half - 1.305):
            rect(cell, "met1", a, b, c, d)

    # contact the collector and base li rings along their middles
    for distance in (half - 0.3775, half - 1.125):
        for a, b, c, d in ring_sides(x, y, distance + 0.085, distance - 0.085, inset=0.2):
            cut_array(cell, "mcon", a, b, c, d)


def kit_cell(layout, name):
    """Copy one of the kit's fixed cells into the layout."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


def sd_contacts(cell, x, y1, y2):
    """Contact a source or drain strip centred on x between y1 and y2."""
    cut_array(cell, "licon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1)
    rect(cell, "li", x - 0.145, y1 + 0.01, x + 0.145, y2 - 0.01)
    cut_array(cell, "mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1)


def strap(cell, x, y1, y2):
    rect(cell, "met1", x - 0.16, y1, x + 0.16, y2)


def mos_row(cell, x0, y0, width, lengths, implant, nets=None):
    """A diffusion of gates with a contacted, strapped strip between them: strip centres, gate spans."""
    strips, gates = [], []
    x = x0
    for length in lengths:
        strips.append(x + SD / 2)
        gates.append((x + SD, x + SD + length))
        x += SD + length
    strips.append(x + SD / 2)
    rect(cell, "diff", x0, y0, x + SD, y0 + width)
    rect(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x + SD + IMPLANT, y0 + width + IMPLANT)
    assert nets is None or len(nets) == len(strips)
    for x in strips:
        sd_contacts(cell, x, y0, y0 + width)
        strap(cell, x, y0 + 0.04, y0 + width - 0.04)
    return strips, gates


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


# TM switch strips (um): NMOS under PMOS, a TM and a TM_B bus on each side, drawn from the levels
# (nmos_top, pmos_bottom, bottom_far, bottom_near, top_near, top_far)
SWITCH_SD = 0.6
SWITCH_L = 0.5
INVERTER_L = 0.15


def switch_levels(base):
    """Levels of a switch strip drawn up from a substrate tap at base, in the order that its shapes take them."""
    nmos_top = base + 6.4
    pmos_bottom = nmos_top + 0.9  # n-well 0.5 over the NMOS, the PMOS 0.4 inside it
    top_near = pmos_bottom + 1.6
    return nmos_top, pmos_bottom, base + 1.15, base + 1.85, top_near, top_near + 0.7


def transmission_gate(cell, left, fingers, widths, levels, on_high):
    """Devices and gates of a transmission gate from left: its strip centres, NMOS bottom and PMOS top.

    The near buses carry TM over the PMOS and TM_B under the NMOS, the far buses the reverse, so a gate
    that conducts with TM high takes its gates from the far buses.
    """
    pmos_w, nmos_w = widths
    nmos_top, pmos_bottom, bottom_far, bottom_near, top_near, top_far = levels
    width = (fingers + 1) * SWITCH_SD + fingers * SWITCH_L
    pitch = SWITCH_SD + SWITCH_L
    nmos_bottom = nmos_top - nmos_w
    pmos_top = pmos_bottom + pmos_w
    rect(cell, "diff", left, nmos_bottom, left + width, nmos_top)
    rect(cell, "diff", left, pmos_bottom, left + width, pmos_top)

    # gate each finger from its buses
    pmos_gate, nmos_gate = (top_far, bottom_far) if on_high else (top_near, bottom_near)
    for finger in range(fingers):
        x = left + SWITCH_SD + finger * pitch
        rect(cell, "poly", x, pmos_bottom - 0.13, x + SWITCH_L, pmos_gate + 0.2)
        cut_array(cell, "licon", x + 0.1, pmos_gate - 0.085, x + SWITCH_L - 0.1, pmos_gate + 0.085)
        rect(cell, "poly", x, nmos_gate - 0.2, x + SWITCH_L, nmos_top + 0.13)
        cut_array(cell, "licon", x + 0.1, nmos_gate - 0.085, x + SWITCH_L - 0.1, nmos_gate + 0.085)

    # contact every strip on both devices
    strips = [left + index * pitch + SWITCH_SD / 2 for index in range(fingers + 1)]
    for x in strips:
        sd_contacts(cell, x, nmos_bottom, nmos_top)
        sd_contacts(cell, x, pmos_bottom, pmos_top)
    return strips, nmos_bottom, pmos_top


def tm_inverter(cell, x0, levels):
    """A TM inverter from x0, its gate on the TM buses and its drain strapped to the TM_B buses: source and drain strips."""
    nmos_top, pmos_bottom, bottom_far, bottom_near, top_near, top_far = levels
    width = 2 * SWITCH_SD + INVERTER_L
    nmos_bottom = nmos_top - 0.42
    pmos_top = pmos_bottom + 0.84
    rect(cell, "diff", x0, nmos_bottom, x0 + width, nmos_top)
    rect(cell, "diff", x0, pmos_bottom, x0 + width, pmos_top)

    # gate from the bottom TM bus to the top TM bus
    x = x0 + SWITCH_SD
    centre = x + INVERTER_L / 2
    rect(cell, "poly", x, bottom_far - 0.2, x + INVERTER_L, top_near + 0.2)
    for y in (bottom_far, top_near):
        rect(cell, "poly", centre - 0.185, y - 0.2, centre + 0.185, y + 0.2)
        cut(cell, "licon", centre, y)

    # contact source and drain, and take the drain to the TM_B buses
    source, drain = x0 + SWITCH_SD / 2, x0 + width - SWITCH_SD / 2
    for x in (source, drain):
        sd_contacts(cell, x, nmos_bottom, nmos_top)
        sd_contacts(cell, x, pmos_bottom, pmos_top)
    strap(cell, drain, bottom_near - 0.2, top_far + 0.2)
    cut(cell, "mcon", drain, bottom_near)
    cut(cell, "mcon", drain, top_far)
    return source, drain


def switch_band(cell, left, right, widths, levels):
    """The TM and TM_B buses, nitride cuts and implants across a strip of transmission gates from left to right."""
    nmos_top, pmos_bottom, bottom_far, bottom_near, top_near, top_far = levels
    pmos_w, nmos_w = widths
    for y in (bottom_far, bottom_near, top_near, top_far):
        rect(cell, "li", left - 0.5, y - 0.2, right + 0.5, y + 0.2)
    rect(cell, "npc", left - 0.3, bottom_far - 0.185, right + 0.3, bottom_near + 0.185)
    rect(cell, "npc", left - 0.3, top_near - 0.185, right + 0.3, top_far + 0.185)
    rect(cell, "nsdm", left - IMPLANT, nmos_top - nmos_w - IMPLANT, right + IMPLANT, nmos_top + IMPLANT)
    rect(cell, "psdm", left - IMPLANT, pmos_bottom - IMPLANT, right + IMPLANT, pmos_bottom + pmos_w + IMPLANT)


def write_picture(gds, png, width, height, script):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)

    # name the generator in a tEXt chunk after IHDR
    data = png.read_bytes()
    text = f"Comment\0Generated by {Path(script).resolve().relative_to(ROOT)}".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    png.write_bytes(data[:33] + chunk + data[33:])


def write_cell(name, draw, width, height, script):
    """Draw one cell into build/layout and its picture of width by height pixels into doc."""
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
    write_picture(gds, png, width, height, script)
    print(f"wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")
    return cell
