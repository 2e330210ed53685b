# Eggref macro

import klayout.db as db

from kit import LABEL_NUMBERS, LAYERS, ROOT, cut, port_label, rect, write_cell


NAME = "eggref"
LEAVES = ("eggref_core", "eggref_pair", "eggref_amp", "eggref_bias", "eggref_startup")
KIT_PREFIX = "sky130_fd_pr__"
UNIT = 0.001
GRID = 0.005

# Metals, the via above each, least spacing, and the pad of a via stack
METALS = ("met1", "met2", "met3", "met4")
VIA_ABOVE = {"met1": "via1", "met2": "via2", "met3": "via3"}
SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
PAD = {"met1": 0.4, "met2": 0.4, "met3": 0.5, "met4": 0.5}
# square that a port must cover around the via above it to need no pad
ENCLOSED = {"met1": 0.32, "met2": 0.37, "met3": 0.38}
WIRE = 0.4
JOG_PITCH = 0.8  # least distance between the two columns of a jog, whose pads on the track must keep their spacing
RIBBON_WIRE = 0.3
STEP = 0.05

# Floor plan (um): the core on the left, the amplifier over a row of the pair, start-up and bias
CHANNEL_A = 3.5  # core to pair and amplifier: X and Y with their VSS flanks, and VREF
ROW_GAP = 1.4  # between row cells, over the 1.27 um n-well spacing
ROW_Y = 1.5  # VDD strap under the row
CHANNEL_H = 3.0  # least gap between the row and the amplifier
EDGE = 0.5  # right of the last cell, under the VDD strap
STRAP = 1.5  # VDD and VSS straps on met4 at the sides
BAR = 2.0  # VSS bar under the amplifier, and the tabs down to the row
TRACK_PITCH = 0.8

# LEF pins: direction and use
PINS = {
    "EN": ("INPUT", "SIGNAL"),
    "TM": ("INPUT", "SIGNAL"),
    "VREF": ("OUTPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
LEF_METALS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def snap(value):
    return round(value / GRID) * GRID


def to_unit(box):
    return db.Box(round(box.left / UNIT), round(box.bottom / UNIT), round(box.right / UNIT), round(box.top / UNIT))


def in_um(box):
    return db.DBox(box.left * UNIT, box.bottom * UNIT, box.right * UNIT, box.top * UNIT)


def square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def segment(x1, y1, x2, y2, width=WIRE):
    half = width / 2
    return db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Leaf:
    """A drawn cell: its outline, and the metal under each of its port labels."""

    def __init__(self, layout, name):
        self.name = name
        self.cell = layout.cell(name)
        self.box = self.cell.dbbox()
        self.ports = {}
        for metal, number in LABEL_NUMBERS.items():
            labels = layout.find_layer(number, 16)
            if metal not in METALS or labels is None:
                continue
            shapes = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
            for text in self.cell.shapes(labels).each(db.Shapes.STexts):
                point = text.text.position()
                hits = [polygon for polygon in shapes.each() if polygon.inside(point)]
                if not hits:
                    raise SystemExit(f"{name}: the label {text.text.string} is on no {metal}")
                self.ports.setdefault(text.text.string, (metal, hits[0]))

    def place(self, top, x, y, mirror=False):
        """Put the outline's lower left corner at (x, y), upside down if mirror."""
        if mirror:
            self.trans = db.DTrans(db.DTrans.M0, db.DVector(x - self.box.left, y + self.box.top))
        else:
            self.trans = db.DTrans(db.DVector(x - self.box.left, y - self.box.bottom))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.outline = self.box.transformed(self.trans)

    def port(self, net):
        """The port's metal and polygon in the macro, in database units."""
        if net not in self.ports:
            raise SystemExit(f"{self.name} has no port {net}")
        metal, polygon = self.ports[net]
        return metal, polygon.transformed(self.trans.to_itype(UNIT))

    def rail(self, net, side):
        """Where a supply's metal reaches one side of the placed cell: its outer edge, the pieces there, and its polygon."""
        metal, polygon = self.port(net)
        outline = to_unit(self.outline)
        depth = round(1.0 / UNIT)
        bands = {
            "bottom": db.Box(outline.left, outline.bottom, outline.right, outline.bottom + depth),
            "top": db.Box(outline.left, outline.top - depth, outline.right, outline.top),
            "left": db.Box(outline.left, outline.bottom, outline.left + depth, outline.top),
            "right": db.Box(outline.right - depth, outline.bottom, outline.right, outline.top),
        }
        found = db.Region(polygon) & db.Region(bands[side])
        if found.is_empty():
            raise SystemExit(f"{self.name} has no {net} rail on its {side} side")
        box, skin = found.bbox(), round(0.05 / UNIT)
        edges = {
            "bottom": (box.bottom, db.Box(box.left, box.bottom, box.right, box.bottom + skin)),
            "top": (box.top, db.Box(box.left, box.top - skin, box.right, box.top)),
            "left": (box.left, db.Box(box.left, box.bottom, box.left + skin, box.top)),
            "right": (box.right, db.Box(box.right - skin, box.bottom, box.right, box.top)),
        }
        outer, skin_box = edges[side]
        pieces = [in_um(piece.bbox()) for piece in (found & db.Region(skin_box)).merged().each()]
        return outer * UNIT, pieces, polygon


class Wiring:
    """Straight wires and via stacks, each checked against the cells and the other nets before it is drawn."""

    def __init__(self, top):
        self.top = top
        layout = top.layout()
        self.blocked = {metal: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged() for metal in METALS}
        self.drawn = {metal: {} for metal in METALS}

    def clear(self, metal, box, net, port=None):
        """Whether metal in box keeps its spacing from the cells, but for its own ports, and from other nets."""
        probe = db.Region(to_unit(box).enlarged(round(SPACE[metal] / UNIT) - 1))
        own = db.Region() if port is None else port if isinstance(port, db.Region) else db.Region(port)
        for polygon in self.blocked[metal].interacting(probe).each():
            if not (db.Region(polygon) - own).is_empty():
                return False
        return all(other == net or region.interacting(probe).is_empty() for other, region in self.drawn[metal].items())

    def add(self, metal, box, net):
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        rect(self.top, metal, box.left, box.bottom, box.right, box.top)
        self.drawn[metal].setdefault(net, db.Region()).insert(to_unit(box))

    def wire(self, net, metal, x1, y1, x2, y2, width=WIRE, port=None):
        box = segment(x1, y1, x2, y2, width)
        if not self.clear(metal, box, net, port):
            raise SystemExit(f"no room for {net} on {metal} from ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
        self.add(metal, box, net)
        return abs(x2 - x1) + abs(y2 - y1)

    def box(self, net, metal, box, port=None):
        if not self.clear(metal, box, net, port):
            raise SystemExit(f"no room for {net} on {metal} at {box}")
        self.add(metal, box, net)

    def pads(self, x, y, bottom, top, port=None):
        """The pads of a via stack, less the bottom one where the port already encloses the via."""
        found = []
        for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            if metal == bottom and port is not None:
                need = db.Region(to_unit(square(x, y, ENCLOSED[metal])))
                if (need - db.Region(port)).is_empty():
                    continue
            found.append((metal, square(x, y, PAD[metal])))
        return found

    def fits(self, net, x, y, bottom, top, port=None):
        pads = self.pads(x, y, bottom, top, port)
        return all(self.clear(metal, box, net, port if metal == bottom else None) for metal, box in pads)

    def stack(self, net, x, y, bottom, top, port=None):
        if not self.fits(net, x, y, bottom, top, port):
            raise SystemExit(f"no room for a via stack of {net} at ({x:.3f}, {y:.3f})")
        for metal, box in self.pads(x, y, bottom, top, port):
            self.add(metal, box, net)
        for metal in METALS[METALS.index(bottom):METALS.index(top)]:
            cut(self.top, VIA_ABOVE[metal], x, y)

    def spots(self, port, prefer):
        """Points along a port's middle, nearest the preferred point along its length first."""
        box = in_um(port.bbox())
        if box.width() >= box.height():
            y = snap(box.center().y)
            count = int((box.width() - 0.5) / STEP + 1e-6) + 1
            places = [snap(box.left + 0.25 + STEP * step) for step in range(count)] or [snap(box.center().x)]
            return [(x, y) for x in sorted(places, key=lambda x: abs(x - prefer[0]))]
        x = snap(box.center().x)
        count = int((box.height() - 0.5) / STEP + 1e-6) + 1
        places = [snap(box.bottom + 0.25 + STEP * step) for step in range(count)] or [snap(box.center().y)]
        return [(x, y) for y in sorted(places, key=lambda y: abs(y - prefer[1]))]

    def drop(self, net, metal, port, prefer, top="met4"):
        """The first point along a port where a via stack up to top fits."""
        for x, y in self.spots(port, prefer):
            if self.fits(net, x, y, metal, top, port):
                return x, y
        raise SystemExit(f"no room for a via stack on {net} at {in_um(port.bbox())}")


def read(layout):
    """Read the five cells into one layout. Only the kit's cells may be shared, and are read once."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for name in LEAVES:
        path = ROOT / "build/layout" / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"{path.relative_to(ROOT)} is missing: run layout/{name}.py first")
        alone = db.Layout()
        alone.read(str(path))
        if alone.top_cell().name != name:
            raise SystemExit(f"{path.relative_to(ROOT)} has the top cell {alone.top_cell().name}, not {name}")
        shared = [cell.name for cell in alone.each_cell() if layout.has_cell(cell.name)]
        if any(not shared_name.startswith(KIT_PREFIX) for shared_name in shared):
            raise SystemExit(f"{name} shares cells with another leaf: {', '.join(shared)}")
        layout.read(str(path), options)
        print(f"read {path.relative_to(ROOT)}")
    return {name: Leaf(layout, name) for name in LEAVES}


class Macro:
    """The top cell: the five cells placed, and the wiring between them."""

    def __init__(self, layout):
        leaves = read(layout)
        self.core, self.pair, self.amp, self.bias, self.startup = (leaves[name] for name in LEAVES)
        self.top = layout.create_cell(NAME)
        self.pins = {}

    def place(self):
        """Place the core on the left, the row upside down with VDD at the bottom, and the amplifier over the row."""
        core, pair, amp, bias, startup = self.core, self.pair, self.amp, self.bias, self.startup
        core.place(self.top, 0, 0)
        row_x = snap(core.outline.right + CHANNEL_A)
        pair.place(self.top, row_x, ROW_Y, mirror=True)
        startup.place(self.top, pair.outline.right + ROW_GAP, ROW_Y, mirror=True)
        bias.place(self.top, startup.outline.right + ROW_GAP, ROW_Y, mirror=True)
        self.row_top = max(leaf.outline.top for leaf in (pair, startup, bias))
        amp.place(self.top, row_x, snap(max(self.row_top + CHANNEL_H, core.outline.top - amp.box.height())))
        self.right = snap(max(amp.outline.right, bias.outline.right) + EDGE)
        self.height = snap(max(core.outline.top, amp.outline.top))
        for leaf in (core, pair, startup, bias, amp):
            box = leaf.outline
            print(f"placed {leaf.name} at ({box.left:.3f}, {box.bottom:.3f}), {box.width():.2f} by {box.height():.2f} um")
        self.wiring = Wiring(self.top)
        count = int((amp.outline.bottom - self.row_top - 1.2) / TRACK_PITCH) + 1
        self.tracks = [snap(self.row_top + 0.6 + TRACK_PITCH * step) for step in range(count)]

    def ribbon(self):
        """Run X and Y from the core's stubs to the pair's lines, side by side between VSS flanks and equal in length."""
        core, pair, wiring = self.core, self.pair, self.wiring
        print("drawing X and Y from the core to the pair")
        core_x, core_y = (in_um(core.port(net)[1].bbox()) for net in ("X", "Y"))
        pair_x, pair_y = (in_um(pair.port(net)[1].bbox()) for net in ("X", "Y"))
        pitch = snap(pair_y.center().y - pair_x.center().y)
        if pitch <= 0 or core_y.center().y <= core_x.center().y:
            raise SystemExit("X and Y would cross between the core and the pair")

        # Y runs at the pair's pitch above X at both ends, so both turn through the same height.
        near, far = snap(core_x.center().y), snap(pair_x.center().y)
        if abs(near + pitch - core_y.center().y) > (RIBBON_WIRE + core_y.height()) / 2 - 0.1:
            raise SystemExit("the core's Y stub is too far from the ribbon's Y wire")
        order = ["VSS_hi", "Y", "X", "VSS_lo"] if far > near else ["VSS_lo", "X", "Y", "VSS_hi"]
        offsets = {"VSS_lo": -pitch, "X": 0, "Y": pitch, "VSS_hi": 2 * pitch}
        ring_outer, _, ring = core.rail("VSS", "right")
        ring_x = snap(ring_outer - 0.3)
        start = snap(min(core_x.right, core_y.right) - 0.15)
        column_x = snap(core.outline.right + 0.75)
        stubs = {"X": (core.port("X")[1], pair.port("X")[1]), "Y": (core.port("Y")[1], pair.port("Y")[1])}
        lengths = {}
        for index, line in enumerate(order):
            net = line.split("_")[0]
            x = snap(column_x + index * pitch)
            low, high = near + offsets[line], far + offsets[line]
            if net == "VSS":
                wiring.stack(net, ring_x, low, "met1", "met2", ring)
                begin, end, ports = ring_x, snap(pair_x.left - 0.45), (None, None)
            else:
                begin, end, ports = start, snap(pair_x.left + 0.2), stubs[net]
            length = wiring.wire(net, "met2", begin, low, x, low, RIBBON_WIRE, ports[0])
            wiring.stack(net, x, low, "met2", "met3")
            length += wiring.wire(net, "met3", x, low, x, high)
            wiring.stack(net, x, high, "met2", "met3")
            length += wiring.wire(net, "met2", x, high, end, high, RIBBON_WIRE, ports[1])
            lengths[line] = length
        print(f"X is {lengths['X']:.2f} um and Y {lengths['Y']:.2f} um long from the core's stubs to the pair")

    def amplifier_lines(self):
        """Collect the amplifier's port lines, and carry EN and VREF on to the right edge for their pins."""
        self.lines = {}
        for net in ("VREF", "LATE", "PBIAS", "D2", "TAIL", "D1", "PTAIL", "NBIAS", "EN", "TM"):
            self.lines[net] = [self.amp.port(net)]
        for net in ("EN", "VREF"):
            metal, polygon = self.lines[net][0]
            box = in_um(polygon.bbox())
            y, half = snap(box.center().y), box.height() / 2
            self.wiring.wire(net, metal, box.right - 0.2, y, self.right - half, y, box.height(), polygon)
            extension = db.DBox(box.right - 0.2, y - half, self.right, y + half)
            self.lines[net].append((metal, db.Polygon(to_unit(extension))))
            self.pins[net] = (metal, db.DBox(self.right - 1.0, y - half, self.right, y + half))

    def vref(self):
        """Bring VREF from the top of the core down channel A into the amplifier's line at its left end."""
        core, wiring = self.core, self.wiring
        print("drawing VREF from the core to the amplifier")
        metal, port = core.port("VREF")
        x, y = wiring.drop("VREF", metal, port, (in_um(port.bbox()).right, 0))
        line_metal, line = self.lines["VREF"][0]
        line_box = in_um(line.bbox())
        line_y = snap(line_box.center().y)
        for step in range(int((self.pair.outline.left - core.outline.right) / STEP)):
            channel_x = snap(core.outline.right + 0.5 + STEP * step)
            if wiring.fits("VREF", channel_x, line_y, line_metal, "met4") and \
                    wiring.clear("met4", segment(channel_x, y, channel_x, line_y), "VREF"):
                break
        else:
            raise SystemExit("no room for VREF in channel A")
        wiring.stack("VREF", x, y, metal, "met4", port)
        wiring.wire("VREF", "met4", x, y, channel_x, y)
        wiring.wire("VREF", "met4", channel_x, y, channel_x, line_y)
        wiring.stack("VREF", channel_x, line_y, line_metal, "met4")
        wiring.wire("VREF", line_metal, channel_x, line_y, line_box.left + 0.2, line_y, line_box.height(), line)

    def straight(self, net, leaf, prefer):
        """Join a row cell's port straight up to the amplifier's line of the same net, if one column serves both."""
        wiring = self.wiring
        metal, port = leaf.port(net)
        for x, y in wiring.spots(port, prefer):
            if not wiring.fits(net, x, y, metal, "met4", port):
                continue
            for line_metal, line in self.lines[net]:
                box = in_um(line.bbox())
                line_y = snap(box.center().y)
                if box.left + 0.25 <= x <= box.right - 0.25 and wiring.fits(net, x, line_y, line_metal, "met4", line) and \
                        wiring.clear("met4", segment(x, y, x, line_y), net):
                    wiring.stack(net, x, y, metal, "met4", port)
                    wiring.stack(net, x, line_y, line_metal, "met4", line)
                    wiring.wire(net, "met4", x, y, x, line_y)
                    return f"straight up at x = {x:.2f}"
        return None

    def jog(self, net, leaf, prefer):
        """Join a row cell's port to the amplifier's line through a met3 track under the amplifier."""
        wiring = self.wiring
        metal, port = leaf.port(net)
        for x, y in wiring.spots(port, prefer):
            if not wiring.fits(net, x, y, metal, "met4", port):
                continue
            for track in self.tracks:
                for line_metal, line in self.lines[net]:
                    for line_x, line_y in wiring.spots(line, (x, 0)):
                        if abs(line_x - x) < JOG_PITCH:
                            continue
                        pieces = [
                            ("met4", segment(x, y, x, track)),
                            ("met3", segment(x, track, line_x, track)),
                            ("met4", segment(line_x, track, line_x, line_y)),
                            ("met3", square(x, track, PAD["met3"])),
                            ("met3", square(line_x, track, PAD["met3"])),
                        ]
                        if wiring.fits(net, line_x, line_y, line_metal, "met4", line) and \
                                all(wiring.clear(piece_metal, box, net) for piece_metal, box in pieces):
                            wiring.stack(net, x, y, metal, "met4", port)
                            wiring.wire(net, "met4", x, y, x, track)
                            wiring.stack(net, x, track, "met3", "met4")
                            wiring.wire(net, "met3", x, track, line_x, track)
                            wiring.stack(net, line_x, track, "met3", "met4")
                            wiring.wire(net, "met4", line_x, track, line_x, line_y)
                            wiring.stack(net, line_x, line_y, line_metal, "met4", line)
                            self.tracks.remove(track)
                            return f"through the track at y = {track:.2f}"
        raise SystemExit(f"no way for {net} from {leaf.name} to the amplifier")

    def risers(self):
        """Join the pair, start-up and bias to the amplifier's lines on met4 columns."""
        print("drawing the row up to the amplifier")
        left = self.pair.outline.left + 1.0
        wanted = [(net, self.pair, left) for net in ("D1", "D2", "TAIL", "TM")]
        wanted += [(net, self.startup, None) for net in ("NBIAS", "EN", "PBIAS", "VREF", "LATE", "PTAIL", "D2")]
        wanted += [(net, self.bias, None) for net in ("PBIAS", "NBIAS", "EN")]

        # Draw every straight column before any jog, so that no jog takes a column that a port needs.
        jogs = []
        for net, leaf, prefer_x in wanted:
            box = in_um(leaf.port(net)[1].bbox())
            prefer = (box.center().x if prefer_x is None else prefer_x, box.top)
            found = self.straight(net, leaf, prefer)
            if found:
                print(f"  {net} of {leaf.name} {found}")
            else:
                jogs.append((net, leaf, prefer))
        for net, leaf, prefer in jogs:
            print(f"  {net} of {leaf.name} {self.jog(net, leaf, prefer)}")

    def test_mode(self):
        """Take TM from the pair's line straight down to the bottom edge."""
        wiring = self.wiring
        metal, port = self.pair.port("TM")
        for x, y in wiring.spots(port, (self.pair.outline.left + 1.0, 0)):
            if wiring.fits("TM", x, y, metal, "met4", port) and wiring.clear("met4", segment(x, 0, x, y), "TM"):
                break
        else:
            raise SystemExit("no room for TM down to the bottom edge")
        wiring.stack("TM", x, y, metal, "met4", port)
        wiring.wire("TM", "met4", x, y, x, WIRE / 2)
        self.pins["TM"] = ("met4", db.DBox(x - WIRE / 2, 0, x + WIRE / 2, 1.0))

    def x_branch(self):
        """Join the pair's X to the start-up's through a met3 track under the amplifier."""
        wiring = self.wiring
        print("drawing X from the pair to the start-up")
        pair_metal, pair_port = self.pair.port("X")
        startup_metal, startup_port = self.startup.port("X")
        for track in self.tracks:
            for pair_x, pair_y in wiring.spots(pair_port, (self.pair.outline.right - 1.0, 0)):
                if not wiring.fits("X", pair_x, pair_y, pair_metal, "met4", pair_port) or \
                        not wiring.clear("met4", segment(pair_x, pair_y, pair_x, track), "X"):
                    continue
                for startup_x, startup_y in wiring.spots(startup_port, (self.startup.outline.left, 0)):
                    pieces = [
                        ("met4", segment(startup_x, startup_y, startup_x, track)),
                        ("met3", segment(pair_x, track, startup_x, track)),
                    ]
                    if wiring.fits("X", startup_x, startup_y, startup_metal, "met4", startup_port) and \
                            all(wiring.clear(metal, box, "X") for metal, box in pieces):
                        wiring.stack("X", pair_x, pair_y, pair_metal, "met4", pair_port)
                        wiring.wire("X", "met4", pair_x, pair_y, pair_x, track)
                        wiring.stack("X", pair_x, track, "met3", "met4")
                        wiring.wire("X", "met3", pair_x, track, startup_x, track)
                        wiring.stack("X", startup_x, track, "met3", "met4")
                        wiring.wire("X", "met4", startup_x, track, startup_x, startup_y)
                        wiring.stack("X", startup_x, startup_y, startup_metal, "met4", startup_port)
                        self.tracks.remove(track)
                        return
        raise SystemExit("no way for X from the pair to the start-up")

    def supplies(self):
        """Strap VDD and VSS to every cell, with met4 straps at the sides that carry the pins."""
        core, pair, amp, bias, startup, wiring = self.core, self.pair, self.amp, self.bias, self.startup, self.wiring
        print("drawing the supply straps")

        # strap VDD under the row, with a tab up to each cell's rail
        wiring.box("VDD", "met1", db.DBox(pair.outline.left, 0, self.right, ROW_Y))
        for leaf in (pair, startup, bias):
            outer, pieces, polygon = leaf.rail("VDD", "bottom")
            for piece in pieces:
                wiring.box("VDD", "met1", db.DBox(piece.left, ROW_Y - 0.05, piece.right, outer + 0.1), polygon)

        # lay a VSS bar on the amplifier's bottom rail from the core's ring, with a tab down to each row cell
        ring_outer, _, ring = core.rail("VSS", "right")
        outer, _, polygon = amp.rail("VSS", "bottom")
        bar = db.DBox(ring_outer - 0.3, outer + 0.1 - BAR, bias.outline.right - 0.3, outer + 0.1)
        wiring.box("VSS", "met1", bar, db.Region(ring) + db.Region(polygon))
        for leaf in (pair, startup, bias):
            outer, pieces, polygon = leaf.rail("VSS", "top")
            middle = snap(max(pieces, key=lambda piece: piece.width()).center().x)
            wiring.box("VSS", "met1", db.DBox(middle - BAR / 2, outer - 0.1, middle + BAR / 2, bar.bottom + 0.05), polygon)

        # strap VSS on met4 over the core's left ring side
        strap = db.DBox(0, 0, STRAP, self.height)
        wiring.box("VSS", "met4", strap)
        outer, pieces, polygon = core.rail("VSS", "left")
        side = max(pieces, key=lambda piece: piece.height())
        for step in range(int((side.height() - 4.0) / 15.0) + 1):
            wiring.stack("VSS", snap(outer + 0.3), snap(side.bottom + 2.0 + 15.0 * step), "met1", "met4", polygon)
        self.pins["VSS"] = ("met4", strap)

        # strap VDD on met4 at the right edge, down to the row's strap and the amplifier's top rail
        strap = db.DBox(self.right - STRAP, 0, self.right, self.height)
        wiring.box("VDD", "met4", strap)
        x = snap(strap.center().x)
        wiring.stack("VDD", x, snap(ROW_Y / 2), "met1", "met4")
        outer, pieces, polygon = amp.rail("VDD", "top")
        end = max(piece.right for piece in pieces)
        y = snap(outer - 0.25)
        wiring.box("VDD", "met1", db.DBox(end - 0.1, y - 0.2, x + 0.2, outer), polygon)
        wiring.stack("VDD", x, y, "met1", "met4", polygon)
        self.pins["VDD"] = ("met4", strap)

    def label(self):
        """Label the pins on their metal at the edge."""
        for net, (metal, box) in self.pins.items():
            port_label(self.top, metal, net, snap(box.center().x), snap(box.center().y))


def draw(layout):
    macro = Macro(layout)
    macro.place()
    macro.ribbon()
    macro.amplifier_lines()
    macro.vref()
    macro.risers()
    macro.test_mode()
    macro.x_branch()
    macro.supplies()
    macro.label()

    # keep the layout alive for the LEF, since write_cell drops its own reference
    draw.layout, draw.pins = layout, macro.pins
    return macro.top


def write_lef(cell, pins):
    """Write the abstract: the size, the pins at the edge, and every metal that the macro uses as an obstruction."""
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise SystemExit(f"the macro's outline starts at ({box.left}, {box.bottom}), not at the origin")
    layout = cell.layout()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {NAME}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {NAME} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {box.width():.3f} BY {box.height():.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for net, (direction, use) in PINS.items():
        metal, pin = pins[net]
        lines += [
            f"  PIN {net}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
            f"      LAYER {metal} ;",
            f"        RECT {pin.left:.3f} {pin.bottom:.3f} {pin.right:.3f} {pin.top:.3f} ;",
            "    END",
            f"  END {net}",
        ]
    lines.append("  OBS")
    for metal, lef_name in LEF_METALS.items():
        index = layout.find_layer(*LAYERS[metal])
        if index is None or cell.dbbox_per_layer(index).empty():
            continue
        cover = db.Region(to_unit(box))
        for pin_metal, pin in pins.values():
            if pin_metal == metal:
                cover -= db.Region(to_unit(pin))
        lines.append(f"    LAYER {lef_name} ;")
        for polygon in cover.merged().each():
            for piece in polygon.decompose_trapezoids():
                part = in_um(piece.bbox())
                lines.append(f"      RECT {part.left:.3f} {part.bottom:.3f} {part.right:.3f} {part.top:.3f} ;")
    lines += ["  END", f"END {NAME}", "", "END LIBRARY", ""]
    path = ROOT / "build/layout" / f"{NAME}.lef"
    path.write_text("\n".join(lines))
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    cell = write_cell(NAME, draw, 580, 446, __file__)
    box = cell.dbbox()
    print(f"{NAME} is {box.width():.2f} um by {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    write_lef(cell, draw.pins)


if __name__ == "__main__":
    main()
