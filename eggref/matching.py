"""Eggref mismatch terms."""

import math
import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eggref import measure

PAIR_CELL = "eggref_pair"
AMP_CELL = "eggref_amp"
CORE_CELL = "eggref_core"
PAIR_GATE = "GATE_A"
OTHER_GATE = "GATE_B"
MIRROR_GATE = "D1"
MIRROR_DIODE = "MIRROR_1"
MIRROR_OUTPUT = "MIRROR_2"
GROUND = "VSS"
RECORD = Path("runs/mc.md")
COPIES = 200
TRANSCONDUCTANCE_COPIES = 10
OUTPUT = "matching_op.txt"
VALUES_A_LINE = 20

SWITCH = re.compile(r"^[ \t]*\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"^[ \t]*\.options?\b.*\bseed[ \t]*=[ \t]*\d+", re.IGNORECASE | re.MULTILINE)
RECORD_HEADING = "| Figure | Corner | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Worst sample |"


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict
    text: str

    def size(self):
        try:
            return float(self.parameters["w"]), float(self.parameters["l"])
        except (KeyError, ValueError):
            raise measure.MeasureError(f"{self.name}: cannot read w and l from {self.text!r}") from None


@dataclass
class Cells:
    """Matching devices as the cell netlists place them."""
    pair_model: str
    pair_fingers: list
    mirror_model: str
    mirror_parameters: str
    resistor_model: str
    resistor_parameters: str
    pnp_model: str
    q1_units: int
    q2_units: int
    r1_units: int
    r2_units: int
    r3_units: int


@dataclass
class Arrays:
    """Spread of each matching element over its copies, and the operating figures beside it."""
    copies: int
    sigma_pair_side: float
    sigma_mirror_device: float
    pair_gm: float
    mirror_gm: float
    sigma_unit_resistance: float
    sigma_vbe1_unit: float
    sigma_vbe2_unit: float
    delta_vbe: float


@dataclass
class Terms:
    """Sigma of each contribution, in volts at the amplifier input or at VREF."""
    pair: float
    mirror: float
    vos: float
    offset: float
    pnp: float
    r1: float
    r2: float
    r3: float
    resistor: float
    vref: float
    thermal_voltage: float
    ratio: float
    model_gain: float


@dataclass
class RecordRow:
    figure: str
    corner: str
    samples: int
    mean_mv: float
    sigma_mv: float


# Sample statistics

def sample_sigma(values):
    """Sample standard deviation (n - 1) of two or more finite values."""
    values = np.asarray(values, float)
    if values.size < 2:
        raise measure.MeasureError(f"a sigma needs two or more values, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a value is not a number")
    return float(np.std(values, ddof=1))


def relative_sigma(values):
    """Sample standard deviation as a fraction of the mean."""
    mean = float(np.mean(values))
    if mean == 0:
        raise measure.MeasureError("the mean is zero, so a relative sigma has no meaning")
    return sample_sigma(values) / abs(mean)


# Cell netlists

def logical_lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def cell_devices(netlist, cell):
    """Subcircuit calls of one cell, in the order written."""
    lines = logical_lines(netlist)
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist defines {cell} {len(starts)} times, not once")
    devices = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            return devices
        words = re.split(r"\s\$", line, maxsplit=1)[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        first = next((n for n, word in enumerate(words) if "=" in word), len(words))
        if first < 3:
            raise measure.MeasureError(f"{cell}: cannot read the call {line.strip()!r}")
        parameters = {}
        for word in words[first:]:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
        device = Device(words[0], [node.upper() for node in words[1:first - 1]], words[first - 1], parameters,
                        " ".join(words[first:]))
        for key in ("m", "mult"):
            if key in parameters and parameters[key].strip("{}") not in ("1", "1.0"):
                raise measure.MeasureError(f"{cell}: {device.name} has {key}={parameters[key]}, which hides units that need their own draw")
        devices.append(device)
    raise measure.MeasureError(f"{cell} has no .ends")


def is_model(device, suffix):
    return device.model.lower().endswith(suffix)


def pair_side(devices):
    """Model and finger parameters of pair A, checked against pair B."""
    fingers = [d for d in devices if is_model(d, "pfet_01v8_lvt") and len(d.nodes) == 4]
    side = [d for d in fingers if d.nodes[1] == PAIR_GATE]
    other = [d for d in fingers if d.nodes[1] == OTHER_GATE]
    if not side:
        raise measure.MeasureError(f"{PAIR_CELL} has no pfet_01v8_lvt finger with its gate on {PAIR_GATE}")
    area = sum(math.prod(d.size()) for d in side)
    other_area = sum(math.prod(d.size()) for d in other)
    if len(other) != len(side) or not math.isclose(area, other_area, rel_tol=1e-6):
        raise measure.MeasureError(f"{PAIR_CELL}: pair A has {len(side)} fingers of {area:g} um2 and pair B {len(other)} of {other_area:g} um2")
    if len({d.model for d in side}) != 1:
        raise measure.MeasureError(f"{PAIR_CELL}: pair A mixes device models")
    return side[0].model, [d.text for d in side]


def mirror_device(devices):
    """Model and parameters of the load mirror's diode, checked against its output device.

    The mirror's gates are on D1 and its drains on MIRROR_1 and MIRROR_2, which the test mode's
    switches take to D1 and D2. Device 1 is the diode with TM low.
    """
    def on(device, node):
        drain, _, source, _ = device.nodes
        return {drain, source} == {node, GROUND}

    gated = [d for d in devices if is_model(d, "nfet_01v8") and len(d.nodes) == 4 and d.nodes[1] == MIRROR_GATE]
    diodes = [d for d in gated if on(d, MIRROR_DIODE)]
    outputs = [d for d in gated if on(d, MIRROR_OUTPUT)]
    if not diodes or len(diodes) != len(outputs):
        raise measure.MeasureError(f"{AMP_CELL}: expected the mirror diode on {MIRROR_DIODE} and its output on {MIRROR_OUTPUT} "
                                   f"in equal fingers, found {len(diodes)} and {len(outputs)}")
    for device in diodes + outputs:
        if device.size() != diodes[0].size() or device.model != diodes[0].model:
            raise measure.MeasureError(f"{AMP_CELL}: the mirror fingers {diodes[0].name} and {device.name} differ")

    # A drawn mirror is several equal fingers a side, which one device of their total width stands for.
    width, _ = diodes[0].size()
    text = re.sub(r"\b([wW])=\S+", lambda match: f"{match.group(1)}={width * len(diodes):g}", diodes[0].text, count=1)
    return diodes[0].model, text


def string_units(resistors, start, end):
    """Number of units on the resistor path from start to end."""
    neighbours = {}
    for device in resistors:
        a, b = device.nodes[:2]
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    distance = {start: 0}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        for following in neighbours.get(node, []):
            if following not in distance:
                distance[following] = distance[node] + 1
                queue.append(following)
    if end not in distance:
        raise measure.MeasureError(f"{CORE_CELL}: no resistor string joins {start} to {end}")
    return distance[end]


def core_units(devices):
    """Resistor unit, pnp model and the unit counts of Q1, Q2, R1, R2 and R3."""
    # drop dummies, whose terminals are shorted together
    resistors = [d for d in devices if is_model(d, "res_high_po") and len(d.nodes) == 3 and d.nodes[0] != d.nodes[1]]
    pnps = [d for d in devices if "pnp" in d.model.lower() and len(d.nodes) == 3 and d.nodes[2] != GROUND]
    if not resistors or not pnps:
        raise measure.MeasureError(f"{CORE_CELL} has no res_high_po string or no pnp")

    # Q1 on X, Q2 on the one other emitter net
    q1 = [d for d in pnps if d.nodes[2] == "X"]
    emitters = {d.nodes[2] for d in pnps} - {"X"}
    if not q1 or len(emitters) != 1:
        raise measure.MeasureError(f"{CORE_CELL}: expected Q1 on X and Q2 on one other net, found emitters {sorted(emitters)}")
    emitter2 = emitters.pop()
    q2 = [d for d in pnps if d.nodes[2] == emitter2]
    if len({d.model for d in pnps}) != 1:
        raise measure.MeasureError(f"{CORE_CELL}: Q1 and Q2 use different units")

    # one resistor unit in three strings
    if len({d.size() for d in resistors}) != 1:
        raise measure.MeasureError(f"{CORE_CELL}: the resistors are not one unit")
    r1 = string_units(resistors, "VREF", "X")
    r2 = string_units(resistors, "VREF", "Y")
    r3 = string_units(resistors, "Y", emitter2)
    if r1 + r2 + r3 != len(resistors):
        raise measure.MeasureError(f"{CORE_CELL}: {len(resistors)} resistors, but the strings hold {r1} + {r2} + {r3}")
    return resistors[0].model, resistors[0].text, pnps[0].model, len(q1), len(q2), r1, r2, r3


def read_cells(netlist):
    pair_model, fingers = pair_side(cell_devices(netlist, PAIR_CELL))
    mirror_model, mirror_parameters = mirror_device(cell_devices(netlist, AMP_CELL))
    resistor_model, resistor_parameters, pnp_model, q1, q2, r1, r2, r3 = core_units(cell_devices(netlist, CORE_CELL))
    return Cells(pair_model, fingers, mirror_model, mirror_parameters, resistor_model, resistor_parameters, pnp_model,
                 q1, q2, r1, r2, r3)


# Device arrays

def mismatch_header(text):
    """Copy of a signoff header with the kit's per-instance mismatch switched on.

    signoff writes MC_MM_SWITCH=0 into the header of a nominal run. The copy sets it to 1, so that
    every instance of the arrays draws its own mismatch from the header's fixed seed.
    """
    if len(SWITCH.findall(text)) != 1:
        raise measure.MeasureError("the header does not set MC_MM_SWITCH exactly once")
    if not SEED.search(text):
        raise measure.MeasureError("the header sets no seed, so the arrays would not repeat")
    return SWITCH.sub(".param MC_MM_SWITCH=1", text)


def gm_vector(instance, model):
    return f"@m.{instance}.m{model}[gm]".lower()


def probes(cells, copies):
    """Vectors that the deck prints, grouped by element."""
    fingers = range(1, len(cells.pair_fingers) + 1)
    gm_copies = range(1, min(copies, TRANSCONDUCTANCE_COPIES) + 1)
    return {
        "pair": [f"i(vpair_{c})" for c in range(1, copies + 1)],
        "mirror": [f"v(mirror_{c})" for c in range(1, copies + 1)],
        "resistor": [f"v(unit_{c})" for c in range(1, copies + 1)],
        "vbe1": [f"v(emitter1_{c})" for c in range(1, copies + 1)],
        "vbe2": [f"v(emitter2_{c})" for c in range(1, copies + 1)],
        "pair_gm": [gm_vector(f"xpair_{c}_{f}", cells.pair_model) for c in gm_copies for f in fingers],
        "mirror_gm": [gm_vector(f"xmirror_{c}", cells.mirror_model) for c in gm_copies],
    }


def deck(cells, branch_current, tail_current, copies):
    """Arrays of independent instances, one current-driven copy of each matching element a line group."""
    if copies < 2:
        raise measure.MeasureError("the arrays need two or more copies")
    if branch_current <= 0 or tail_current <= 0:
        raise measure.MeasureError("the branch and tail currents must be positive")
    side_current = tail_current / 2
    lines = ["* Eggref matching arrays",
             "* Header copy with MC_MM_SWITCH=1, so that every instance below draws its own mismatch",
             ".include matching_header.spice",
             ".options reltol=1e-7 vntol=1e-10 abstol=1e-15 klu",
             "",
             "vdd VDD 0 {vdd}",
             "",
             "* Gate at a Q1 copy's VBE, as X is, and drain at a mirror copy's VGS, as D1 is",
             "egate GATE 0 EMITTER1_1 0 1",
             "edrain DRAIN 0 MIRROR_1 0 1"]

    # The two pair sides share TAIL, so every copy sits at the source voltage of a current-driven
    # reference copy and its current is read. A source of its own would let the body effect
    # shrink the spread by about 8%.
    lines += ["", "* pair A reference copy", f"ipair_0 0 SOURCE_0 dc {side_current:.6g}"]
    for f, parameters in enumerate(cells.pair_fingers, 1):
        lines.append(f"xpair_0_{f} DRAIN GATE SOURCE_0 VDD {cells.pair_model} {parameters}")
    lines += ["esource SOURCE 0 SOURCE_0 0 1", "", "* pair A copies, every finger its own instance"]
    for c in range(1, copies + 1):
        lines.append(f"vpair_{c} DRAIN_{c} DRAIN dc 0")
        for f, parameters in enumerate(cells.pair_fingers, 1):
            lines.append(f"xpair_{c}_{f} DRAIN_{c} GATE SOURCE VDD {cells.pair_model} {parameters}")

    lines += ["", "* mirror diode copies"]
    for c in range(1, copies + 1):
        lines.append(f"imirror_{c} 0 MIRROR_{c} dc {side_current:.6g}")
        lines.append(f"xmirror_{c} MIRROR_{c} MIRROR_{c} 0 0 {cells.mirror_model} {cells.mirror_parameters}")

    lines += ["", "* resistor unit copies"]
    for c in range(1, copies + 1):
        lines.append(f"iunit_{c} 0 UNIT_{c} dc {branch_current:.6g}")
        lines.append(f"xunit_{c} UNIT_{c} 0 0 {cells.resistor_model} {cells.resistor_parameters}")

    # Q1 units at the branch current over Q1's units, Q2 units at it over Q2's
    lines += ["", "* pnp unit copies"]
    for c in range(1, copies + 1):
        lines.append(f"iq1_{c} 0 EMITTER1_{c} dc {branch_current / cells.q1_units:.6g}")
        lines.append(f"xq1_{c} 0 0 EMITTER1_{c} {cells.pnp_model}")
    for c in range(1, copies + 1):
        lines.append(f"iq2_{c} 0 EMITTER2_{c} dc {branch_current / cells.q2_units:.6g}")
        lines.append(f"xq2_{c} 0 0 EMITTER2_{c} {cells.pnp_model}")

    # print every probe as name = value
    vectors = [vector for group in probes(cells, copies).values() for vector in group]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    lines += [f"save {' '.join(vectors[k:k + VALUES_A_LINE])}" for k in range(0, len(vectors), VALUES_A_LINE)]
    lines.append("op")
    for k in range(0, len(vectors), VALUES_A_LINE):
        lines.append(f"print {' '.join(vectors[k:k + VALUES_A_LINE])} {'>' if k == 0 else '>>'} {OUTPUT}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(where):
    """Run the matching deck in where."""
    # Run in ngspice's HSPICE mode, because the default mode expands the kit's subcircuits in a time
    # that grows with the square of their count (about 230 s against 11 s for 200 copies). The device values
    # are the same in both modes, but the draws come in another order.
    measure.run_ngspice(where, "matching.sp", ["-D", "ngbehavior=hs"])

def read_arrays(path, cells, branch_current, tail_current, copies):
    """Sigma of each element from the printed operating point of the arrays."""
    groups = probes(cells, copies)
    values = measure.read_values(path, [vector for group in groups.values() for vector in group])

    def column(group):
        return np.array([values[vector] for vector in groups[group]])

    # check the operating point before reading spreads
    fingers = len(cells.pair_fingers)
    pair_gm = float(column("pair_gm").reshape(-1, fingers).sum(axis=1).mean())
    pair_current = float(column("pair").mean())
    if not abs(pair_current / (tail_current / 2) - 1) < 0.1:
        raise measure.MeasureError(f"the pair copies carry {1e6 * pair_current:.3g} uA on average, not half the tail's {1e6 * tail_current:.3g} uA")
    if pair_gm <= 0 or float(column("mirror_gm").mean()) <= 0:
        raise measure.MeasureError("the arrays' gm is not positive")
    resistance = column("resistor") / branch_current
    arrays = Arrays(copies=copies,
                    sigma_pair_side=sample_sigma(column("pair")) / pair_gm,
                    sigma_mirror_device=sample_sigma(column("mirror")),
                    pair_gm=pair_gm,
                    mirror_gm=float(column("mirror_gm").mean()),
                    sigma_unit_resistance=relative_sigma(resistance),
                    sigma_vbe1_unit=sample_sigma(column("vbe1")),
                    sigma_vbe2_unit=sample_sigma(column("vbe2")),
                    delta_vbe=float(column("vbe1").mean() - column("vbe2").mean()))

    # A run without mismatch gives copies that agree to the solver's tolerance.
    spreads = {"pair": arrays.sigma_pair_side, "mirror": arrays.sigma_mirror_device, "resistor": arrays.sigma_unit_resistance,
               "Q1 unit": arrays.sigma_vbe1_unit, "Q2 unit": arrays.sigma_vbe2_unit}
    for name, spread in spreads.items():
        if spread < 1e-7:
            raise measure.MeasureError(f"the {name} copies do not spread ({spread:g}), so mismatch was not on")
    if arrays.delta_vbe <= 0:
        raise measure.MeasureError(f"delta VBE of the arrays is {1e3 * arrays.delta_vbe:.3g} mV, not positive")
    return arrays


def run_arrays(where, header_text, cells, branch_current, tail_current, copies=COPIES):
    """Write and run the matching deck in where, and return the spread of each element."""
    where = Path(where)
    (where / "matching_header.spice").write_text(mismatch_header(header_text))
    (where / "matching.sp").write_text(deck(cells, branch_current, tail_current, copies))
    (where / OUTPUT).unlink(missing_ok=True)
    simulate(where)
    return read_arrays(where / OUTPUT, cells, branch_current, tail_current, copies)


# Propagation to VREF

def combine(arrays, cells, gain):
    """Sigma of VREF and of the test-mode estimate's error from the element spreads.

    VREF = VBE2 + (1 + k)(dVBE - VOS), with k = R2/R3, dVBE = VBE1 - VBE2 = VT ln(n I1/I2),
    I2 = (dVBE - VOS)/R3 and I1/I2 = (R2/R1)(I2 R2)/(I2 R2 + VOS). VBE2 follows I2, so a change
    of dVBE reaches VREF through s = 1 + k + VT/dVBE. VT is taken from the arrays' dVBE over
    ln n, so that it holds the pnp's ideality. The same equations give the offset gain
    s (1 + VT/(k dVBE)), which is returned beside the G that the terms use.
    """
    if gain <= 0:
        raise measure.MeasureError("G must be positive")
    k = cells.r2_units / cells.r3_units
    delta_vbe = arrays.delta_vbe
    vt = delta_vbe / math.log(cells.q2_units / cells.q1_units)
    s = 1 + k + vt / delta_vbe

    # input offset: both pair sides, and both mirror devices through gm_mirror/gm_pair
    pair = math.sqrt(2) * arrays.sigma_pair_side
    mirror = math.sqrt(2) * arrays.sigma_mirror_device * arrays.mirror_gm / arrays.pair_gm
    vos = math.hypot(pair, mirror)
    offset = gain * vos

    # pnp: dVREF = s dVBE1 - (s - 1) dVBE2, each side averaged over its units
    sigma_vbe1 = arrays.sigma_vbe1_unit / math.sqrt(cells.q1_units)
    sigma_vbe2 = arrays.sigma_vbe2_unit / math.sqrt(cells.q2_units)
    pnp = math.hypot(s * sigma_vbe1, (s - 1) * sigma_vbe2)

    # resistors: dVREF = -s VT r1 + (s VT + k dVBE) r2 - (VT + k dVBE) r3, with ri the string's relative error
    def string(units):
        return arrays.sigma_unit_resistance / math.sqrt(units)

    r1 = s * vt * string(cells.r1_units)
    r2 = (s * vt + k * delta_vbe) * string(cells.r2_units)
    r3 = (vt + k * delta_vbe) * string(cells.r3_units)
    resistor = math.sqrt(r1 ** 2 + r2 ** 2 + r3 ** 2)

    # The mirror's offset reverses with TM, as the pair's does, so neither is the estimate's error.
    # What does not reverse (the second stage's offset over the first stage's gain) has no term here.
    return Terms(pair=pair, mirror=mirror, vos=vos, offset=offset, pnp=pnp, r1=r1, r2=r2, r3=r3, resistor=resistor,
                 vref=math.sqrt(offset ** 2 + pnp ** 2 + resistor ** 2), thermal_voltage=vt, ratio=k,
                 model_gain=s * (1 + vt / (k * delta_vbe)))


# Mismatch record

def read_record(path=RECORD):
    """Rows of the statistics table of the mismatch record: one VREF row and one or more estimate rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    headings = [k for k, line in enumerate(lines) if line.strip() == RECORD_HEADING]
    if len(headings) != 1:
        raise measure.MeasureError(f"{path}: the statistics table heading is missing or has changed")
    rows = []
    for line in lines[headings[0] + 2:]:
        if not line.strip().startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 7:
            raise measure.MeasureError(f"{path}: cannot read the row {line.strip()!r}")
        try:
            row = RecordRow(cells[0], cells[1], int(cells[2]), float(cells[3]), float(cells[4]))
        except ValueError:
            raise measure.MeasureError(f"{path}: cannot read the row {line.strip()!r}") from None
        if not (math.isfinite(row.sigma_mv) and row.sigma_mv > 0 and row.samples >= 2):
            raise measure.MeasureError(f"{path}: the row {line.strip()!r} has no usable sigma")
        rows.append(row)
    vref = [row for row in rows if row.figure == "VREF"]
    estimate = [row for row in rows if row.figure == "Estimate error"]
    if len(vref) != 1 or not estimate or len(vref) + len(estimate) != len(rows):
        raise measure.MeasureError(f"{path}: expected one VREF row and estimate rows, found {[row.figure for row in rows]}")
    return rows
