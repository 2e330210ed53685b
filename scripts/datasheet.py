"""Eggref datasheet."""

import argparse
import csv
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model as model_record  # noqa: E402
import record  # noqa: E402
import samples  # noqa: E402
from eggref import measure, post  # noqa: E402
from samples import RecordError  # noqa: E402

CONFIG = "signoff/eggref.toml"
MACRO_CONFIG = "signoff/eggref_macro.toml"
MACRO_REPORT = "build/signoff/eggref_macro"
MACRO_CELL = "eggref"
CELL_CONFIGS = ["eggref_core", "eggref_pair", "eggref_amp", "eggref_bias", "eggref_startup", "eggref_macro"]
CELL_REPORTS = [f"build/signoff/{name}/report.json" for name in CELL_CONFIGS]
TYPICAL = "tt"
MODEL_COMMENT = model_record.GENERATED
MODEL_CURVES_HEADER = model_record.CURVES_HEADER
MODEL_FIGURES_HEADER = model_record.FIGURES_HEADER
MODEL_RUN = "make model (scripts/model.py)"
MODEL_NETLIST = "model"

CELL_WORDS = {
    "eggref_core": "core",
    "eggref_pair": "pair",
    "eggref_amp": "amplifier",
    "eggref_bias": "bias",
    "eggref_startup": "start-up",
    MACRO_CELL: "macro",
}

# Layout pictures in doc, with their captions
LAYOUT_PICTURES = [
    ("eggref_core.png", "Layout of eggref_core", "Layout of the core, drawn by `make layout`."),
    ("eggref_pair.png", "Layout of eggref_pair", "Layout of the input pair and its swap gates, drawn by `make layout`."),
    ("eggref_amp.png", "Layout of eggref_amp", "Layout of the error amplifier, drawn by `make layout`."),
    ("eggref_bias.png", "Layout of eggref_bias", "Layout of the bias, drawn by `make layout`."),
    ("eggref_startup.png", "Layout of eggref_startup", "Layout of the start-up, drawn by `make layout`."),
    ("eggref.png", "Layout of the macro eggref",
     "Layout of the macro (top cell eggref), which places and wires the drawn cells, drawn by `make layout`."),
]

CELL_LINE = re.compile(r"\* (?P<name>\S+?)(?P<extracted>, extracted by .+)?")
LOG_NAMES = ("post.log", "command.log", "run.log")
COMMIT = re.compile(r"on commit (?P<commit>[0-9a-f]+(?: with uncommitted changes)?)")
SPAN = re.compile(r"(?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+)$")
STATISTIC_WHERE = re.compile(r"(?P<corner>\S+), (?P<statistic>\S+) of (?P<count>\d+) samples")
CORNERS_HEADER = ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors", "Defined in"]
SCHEMATIC_QUOTE = re.compile(r'"(?:Schematic of (?P<listed>[^"]+)|(?P<named>[^"]+): simulated from the SPICE netlist[^"]*)"')
# A record whose runs listed no schematic says so in one of the two ways that its writer has used.
NO_SCHEMATIC = re.compile(r"signoff (?:listed no cell as simulated from its schematic|did not list the cells that it simulated "
                          r"from their schematics)")

# Model terms listed at every corner
MODEL_TERMS = [
    ("vref_error_mv", "Largest difference from the transistors, -40 to 125 C (mV)", ".4f"),
    ("vbe2_27c_v", "VBE2 at 27 C (V)", ".4f"),
    ("delta_vbe_27c_mv", "Delta VBE at 27 C (mV)", ".2f"),
    ("base_term_27c_uv", "Base-current term of delta VBE at 27 C (uV)", ".0f"),
    ("ratio_27c", "R2/R3", ".4f"),
    ("resistor_tc1_ppm", "Resistor unit TC1 (ppm/C)", ".0f"),
    ("vos_27c_uv", "Amplifier VOS at 27 C (uV)", ".1f"),
    ("open_loop_gain_27c_db", "Amplifier open-loop gain (dB)", ".1f"),
    ("gain", "Test-mode gain G", ".3f"),
    ("sigma_offset_mv", "Mismatch sigma, offset through G (mV)", ".2f"),
    ("sigma_pnp_mv", "Mismatch sigma, pnp units (mV)", ".2f"),
    ("sigma_resistor_mv", "Mismatch sigma, resistor strings (mV)", ".2f"),
    ("sigma_vref_mv", "Mismatch sigma, VREF (mV)", ".2f"),
]


@dataclass
class Row:
    label: str
    figure: str
    unit: str
    places: str
    limits: tuple = ()
    corners: str = "every"
    samples: str = ""
    source: str = ""
    when: str = ""


# The off bench reads the supply 90 us after power-up, before leakage moves the start-up's preset gate
EN_LOW_WHEN = "90 us after power-up with EN low"
EN_LOW_NOTE = ("While EN is low the start-up's preset gate is held by no device, so after a long standby the current "
               "is set by leakage and can exceed these figures.")

# Rows of the electrical table, on the benches of the sign-off run
BENCH_ROWS = [
    Row("VREF", "top.vref", "V", ".4f", ("vref",)),
    Row("VREF of the whole macro", "macro.vref", "V", ".4f", ("macro_vref",), source="macro"),
    Row("Box temperature coefficient, -40 to 125 C", "temp.tc_ppm", "ppm/C", ".1f", ("tc", "tc_extracted")),
    Row("Line regulation", "line.regulation_uv_per_v", "uV/V", ".0f"),
    Row("Supply current, EN high", "top.idd_ua", "uA", ".1f", ("supply_current",)),
    Row("Supply current, EN low", "off.idd_off_na", "nA", ".2f", ("off_current",), when=EN_LOW_WHEN),
    Row("Power, EN high", "top.power_uw", "uW", ".1f"),
    Row("Power, EN low", "off.power_off_nw", "nW", ".2f", when=EN_LOW_WHEN),
    Row("PSRR at 1 kHz", "psrr.psrr_db", "dB", ".1f", ("psrr",)),
    Row("PSRR at 10 kHz", "psrr.psrr_10k_db", "dB", ".1f"),
    Row("PSRR at 100 kHz", "psrr.psrr_100k_db", "dB", ".1f"),
    Row("Phase margin into 10 pF, TM low", "loop.pm_deg", "deg", ".1f", ("phase_margin",)),
    Row("Phase margin into 10 pF, TM high", "loop.pm_deg_tm1", "deg", ".1f", ("phase_margin_tm_high",)),
    Row("Start-up time from the supply ramp", "top.start_time_us", "us", ".1f"),
    Row("Start-up time from EN", "enable.start_time_us", "us", ".1f"),
    Row("VREF peak during start-up from the supply ramp", "top.vref_peak", "V", ".3f", ("startup_peak",)),
    Row("VREF peak during start-up from the supply ramp, mismatch samples", "top.vref_peak", "V", ".3f",
        ("startup_peak_samples",), samples="startup_peak_samples"),
    Row("VREF peak during start-up from EN", "enable.vref_peak", "V", ".3f", ("enable_peak",)),
    Row("VREF peak over the start-up cases, EN rising after the supply, both TM levels and offset signs",
        "startup.vref_peak", "V", ".3f",
        ("startup_cases_peak",)),
    Row("VREF peak from the held zero-current state, both TM levels and offset signs", "hold.vref_peak", "V", ".3f",
        ("startup_hold_peak",)),
    Row("VREF peak after supply dips to 0.9 through 1.6 V, both TM levels", "dip.vref_peak", "V", ".3f", ("dip_peak",)),
    Row("VREF error from final, 50 us after the supply returns from a dip", "dip.worst_settle_error_pct", "%", ".1e",
        ("dip_recovery",)),
    Row("VREF error from final, 50 us after a 10 us supply ramp", "top.settle_error_pct", "%", ".1e", ("startup",)),
    Row("Test-mode gain G", "sign.offset_gain", "", ".3f"),
    Row("Pair margin at the top of the input range", "top.headroom_top_v", "V", ".3f", ("headroom_top",)),
    Row("Pair margin at its drains, bottom of the input range", "top.headroom_bottom_v", "V", ".3f", ("headroom_bottom",)),
    Row("Output noise density at 1 kHz", "noise.spot_1k_nv", "nV/rtHz", ".0f", corners="typical"),
    Row("Output noise, 0.1 to 10 Hz", "noise.rms_01_10_uv", "uV rms", ".2f", corners="typical"),
    Row("Output noise, 10 Hz to 100 kHz", "noise.rms_10_100k_uv", "uV rms", ".1f", corners="typical"),
    Row("Share of the output noise power from the resistors, 10 Hz to 100 kHz", "noise.resistor_share_pct", "%", ".1f", corners="typical"),
]

# Groups of the noise table, as the noise bench names them
NOISE_GROUPS = [
    ("q1", "Q1"),
    ("q2", "Q2 array"),
    ("resistors", "Resistors"),
    ("pair", "Input pair"),
    ("mirror", "Load mirror"),
    ("rest", "Everything else"),
]
NOISE_BANDS = [("1k", "At 1 kHz (%)", "at 1 kHz"), ("low", "0.1 to 10 Hz (%)", "from 0.1 to 10 Hz")]

# Rows of the electrical table, from the model
MODEL_ROWS = [
    Row("VREF at 27 C, model", "vref_27c_v", "V", ".4f"),
    Row("Box temperature coefficient, model", "tc_ppm", "ppm/C", ".1f"),
    Row("Test-mode gain G, model", "gain", "", ".3f"),
    Row("Model against the transistors, VREF over -40 to 125 C", "vref_error_mv", "mV", ".4f", ("model_vref",), "typical"),
    Row("VREF mismatch sigma, model", "sigma_vref_mv", "mV", ".2f", (), "typical"),
]


@dataclass
class Line:
    label: str
    conditions: str
    unit: str
    run: str
    netlist: str
    typical: str = ""
    least: str = ""
    greatest: str = ""
    limit: str = ""


@dataclass
class Inputs:
    config: Path
    report: Path
    macro_config: Path
    macro_report: Path
    cell_reports: list
    runs: Path
    readme: Path
    pending: Path
    pictures: Path
    out: Path
    used: list = field(default_factory=list)

    def need(self, path):
        path = Path(path)
        if not path.exists():
            raise RecordError(f"{path}: no such file")
        if path not in self.used:
            self.used.append(path)
        return path


# Reading

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None


def read_csv(path, header, comment=None):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if comment is not None:
        if not lines or lines[0].strip() != comment:
            raise RecordError(f"{path}: the first line is not '{comment}'")
        lines = lines[1:]
    reader = csv.reader(lines)
    found = next(reader, None)
    if found != header:
        raise RecordError(f"{path}: header is {found}, expected {header}")
    rows = []
    for number, line in enumerate(reader, start=3 if comment else 2):
        if not line:
            continue
        if len(line) != len(header):
            raise RecordError(f"{path}:{number}: {len(line)} fields, expected {len(header)}")
        rows.append((number, dict(zip(header, line))))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def read_model_figures(path):
    figures = {}
    for number, row in read_csv(path, MODEL_FIGURES_HEADER, MODEL_COMMENT):
        key = (row["corner"], row["name"])
        if key in figures:
            raise RecordError(f"{path}:{number}: {row['name']} at {row['corner']} appears twice")
        figures[key] = samples.parse_value(row["value"], f"{path}:{number}")
    return figures


def read_model_curves(path):
    points = {}
    for number, row in read_csv(path, MODEL_CURVES_HEADER, MODEL_COMMENT):
        place = f"{path}:{number}"
        values = [samples.parse_value(row[name], place) for name in MODEL_CURVES_HEADER[1:]]
        corner = points.setdefault(row["corner"], {})
        if values[0] in corner:
            raise RecordError(f"{place}: {row['corner']} at {values[0]:g} C appears twice")
        corner[values[0]] = values[1:]
    curves = {}
    for corner, table in points.items():
        if len(table) < 3:
            raise RecordError(f"{path}: {corner} has {len(table)} temperatures, a curve needs three or more")
        temperatures = sorted(table)
        curves[corner] = (
            np.array(temperatures),
            np.array([table[temperature][0] for temperature in temperatures]),
            np.array([table[temperature][1] for temperature in temperatures]),
        )
    return curves


def read_cells(path):
    """Cells of a run's cells.spice, each marked True where it is an extracted layout."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    cells = {}
    for before, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        match = CELL_LINE.fullmatch(before.strip())
        if match is None or match["name"] != words[1]:
            raise RecordError(f"{path}: subcircuit {words[1]} has no title line naming it")
        cells[words[1]] = match["extracted"] is not None
    if not cells:
        raise RecordError(f"{path}: no cells")
    return cells


def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return f"{', '.join(words[:-1])} and {words[-1]}"


def corner_words(names, every):
    names = list(names)
    if set(names) == set(every):
        return f"{'five' if len(every) == 5 else len(every)} corners"
    return join_words(names)


def netlist_label(extracted, schematic):
    if list(extracted) == [MACRO_CELL] and not schematic:
        return "macro extracted flat"
    extracted = [CELL_WORDS.get(name, name) for name in extracted]
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"{join_words(extracted)} extracted"


def cells_label(cells, column=None, place=""):
    extracted = [name for name, drawn in cells.items() if drawn]
    schematic = [name for name, drawn in cells.items() if not drawn]

    # hold the label to what signoff's netlist column says of the same run
    if column == "schematic" and not schematic:
        raise RecordError(f"{place}: values.csv says schematic, but the run's cells.spice has every cell extracted")
    if column == "layout" and schematic:
        raise RecordError(f"{place}: values.csv says layout, but the run's cells.spice has schematics of {', '.join(schematic)}")
    return netlist_label(extracted, schematic)


def instances(path):
    """Names of the subcircuits that a netlist's X lines place, continuation lines joined."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    names = set()
    for line in joined:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1])
    return names


def check_flat(path, leaves):
    cells = read_cells(path)
    if list(cells) != [MACRO_CELL] or not cells[MACRO_CELL]:
        raise RecordError(f"{path}: holds {', '.join(cells)}, expected only {MACRO_CELL}, extracted")
    placed = sorted(instances(path) & set(leaves))
    if placed:
        raise RecordError(f"{path}: {MACRO_CELL} places {', '.join(placed)}, so it was not extracted flat")


def cells_sentence(cells, library):
    """What the sign-off benches simulate, from a run's cells.spice and the configuration's cells."""
    if sorted(cells) != sorted(library):
        raise RecordError(f"cells.spice holds {', '.join(cells)}, but the configuration lists {', '.join(library)}")
    extracted = [CELL_WORDS.get(name, name) for name in library if cells[name]]
    schematic = [CELL_WORDS.get(name, name) for name in library if not cells[name]]
    if not schematic:
        return f"The sign-off benches simulate the extracted layout of every cell ({join_words(extracted)})."
    if not extracted:
        return (f"The sign-off benches simulate every cell ({join_words(schematic)}) from its schematic, "
                "with estimated wiring capacitance.")
    return (f"The sign-off benches simulate the extracted layouts of the {join_words(extracted)}, and the "
            f"schematics of the {join_words(schematic)} with estimated wiring capacitance.")


def read_figure_logs(folder, name):
    """Values printed as 'name = number' in a run folder's logs."""
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(?P<value>\S+).*")
    found = []
    for log in LOG_NAMES:
        path = folder / log
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = pattern.fullmatch(line)
            if match:
                found.append((samples.parse_value(match["value"], f"{path}:{number}"), f"{path}:{number}"))
    if not found:
        return None
    value, _ = found[0]
    for other, place in found[1:]:
        if not agree(value, other):
            raise RecordError(f"{place}: {name} = {other:g}, but {found[0][1]} has {value:g}")
    return value


def agree(first, second):
    return math.isclose(first, second, rel_tol=1e-4, abs_tol=1e-12)


def at_words(at):
    words = []
    for part in at.split():
        key, _, value = part.partition("=")
        words.append({"vdd": f"VDD {value} V", "temp": f"{value} C"}.get(key, part))
    return ", ".join(words)


# Sign-off run

class SignoffRun:
    def __init__(self, config, folder, inputs):
        self.config = str(config)
        self.folder = Path(folder)
        self.report = read_json(inputs.need(self.folder / "report.json"))
        self.values = read_csv(inputs.need(self.folder / "spec" / "values.csv"), samples.VALUES_HEADER)
        self.specs = record.specs(config)
        self.own = own_rows(config)
        self.library = record.load(config).get("library", {}).get("cells", [])
        self.benches = {bench["name"]: bench for bench in record.entries(config, "bench")}
        self.corners = [corner["name"] for corner in record.corners(config)]
        self.at_keys = {key for spec in self.specs.values() for key in spec.get("at", {})}
        self.inputs = inputs
        if TYPICAL not in self.corners:
            raise RecordError(f"{config} has no corner {TYPICAL}")

    def run_label(self, bench):
        return f"signoff run {self.config}, bench {bench}"

    def bench_folders(self, bench, corner):
        """Run folders of a bench at a corner, keyed by their at (empty for the corner's own)."""
        base = self.folder / "spec" / bench
        if not base.is_dir():
            return {}
        folders = {}
        for path in sorted(base.iterdir()):
            if path.name == corner:
                folders[""] = path
            elif path.name.startswith(corner + "_") and "_sample_" not in path.name:
                # read a suffix as an at only where every key is one that a row sweeps
                words = path.name[len(corner) + 1:].split("_")
                if len(words) % 2 or not set(words[::2]) <= self.at_keys:
                    continue
                folders[" ".join(f"{key}={value}" for key, value in zip(words[::2], words[1::2]))] = path
        return folders

    def spec_values(self, figure, corner):
        """Values of the figure at a corner from values.csv, keyed by at, with the netlist column."""
        found = {}
        for name, spec in self.specs.items():
            if spec.get("figure") != figure or spec.get("samples"):
                continue
            for number, row in self.values:
                if row["row"] != name:
                    continue
                where_corner, _, at = row["where"].partition(" ")
                if where_corner != corner:
                    continue
                place = f"{self.folder / 'spec' / 'values.csv'}:{number}"
                value = samples.parse_value(row["value"], place)
                if at in found and not agree(found[at][0], value):
                    raise RecordError(f"{place}: {figure} at {row['where']} is {value:g} here and {found[at][0]:g} in another row")
                found.setdefault(at, (value, row["unit"], row["netlist"], place))
        return found

    def figure(self, figure, corner, unit):
        """The figure at a corner, keyed by at: (value, netlist label)."""
        bench, _, name = figure.partition(".")
        if bench not in self.benches:
            raise RecordError(f"{self.config} has no bench {bench} for figure {figure}")
        from_spec = self.spec_values(figure, corner)
        folders = self.bench_folders(bench, corner)

        # prefer the corner's own folder, and read the at-folders only where it is absent
        if "" in folders:
            folders = {"": folders[""]}
        from_logs = {}
        for at, folder in folders.items():
            value = read_figure_logs(folder, name)
            if value is not None:
                from_logs[at] = (value, folder)
        if not from_spec and not from_logs:
            raise RecordError(
                f"figure {figure} at {corner}: not in {self.folder / 'spec' / 'values.csv'} "
                f"and not printed in {self.folder / 'spec' / bench / corner}*")

        found = {}
        for at in sorted(set(from_spec) | set(from_logs)):
            column = None
            if at in from_spec:
                value, found_unit, column, place = from_spec[at]
                if found_unit != unit:
                    raise RecordError(f"{place}: {figure} is in '{found_unit}', expected '{unit}'")
                if at in from_logs and not agree(value, from_logs[at][0]):
                    raise RecordError(f"{place}: {figure} is {value:g}, but its run folder printed {from_logs[at][0]:g}")
            else:
                value = from_logs[at][0]
            folder = from_logs[at][1] if at in from_logs else self.bench_folders(bench, corner).get(at)
            if folder is None:
                raise RecordError(f"figure {figure} at {corner} {at}: no run folder under {self.folder / 'spec' / bench}")
            cells = read_cells(self.inputs.need(folder / "cells.spice"))
            found[at] = (value, cells_label(cells, column, f"{figure} at {corner}"))
        return found

    def sampled(self, row):
        """Every sample of a sampled row: [(corner, sample, value)], and its netlist label."""
        spec = self.specs.get(row)
        if spec is None or not spec.get("samples"):
            raise RecordError(f"{self.config} has no sampled row {row}")
        bench = spec["figure"].partition(".")[0]
        found, columns = [], set()
        for number, line in self.values:
            if line["row"] != row:
                continue
            match = samples.SAMPLE_WHERE.fullmatch(line["where"])
            if match is None:
                raise RecordError(f"{self.folder / 'spec' / 'values.csv'}:{number}: row {row} at '{line['where']}' is not a sample")
            found.append((match["corner"], int(match["sample"]), samples.parse_value(line["value"], f"values.csv:{number}")))
            columns.add(line["netlist"])
        if not found:
            raise RecordError(f"{self.folder / 'spec' / 'values.csv'}: no samples of row {row}")
        corner, sample, _ = found[0]
        cells = read_cells(self.inputs.need(self.folder / "spec" / bench / f"{corner}_sample_{sample}" / "cells.spice"))
        if len(columns) != 1:
            raise RecordError(f"values.csv: row {row} has samples on different netlists ({', '.join(sorted(columns))})")
        return found, cells_label(cells, columns.pop(), f"row {row}"), bench

    def statistic(self, row):
        spec = self.specs.get(row)
        if spec is None or not spec.get("statistic"):
            raise RecordError(f"{self.config} has no row {row} with a statistic")
        bench = spec["figure"].partition(".")[0]
        for number, line in self.values:
            if line["row"] != row:
                continue
            match = STATISTIC_WHERE.fullmatch(line["where"])
            if match is None:
                raise RecordError(f"values.csv:{number}: row {row} at '{line['where']}' names no statistic")
            sample = self.folder / "spec" / bench / f"{match['corner']}_sample_1" / "cells.spice"
            label = cells_label(read_cells(self.inputs.need(sample)), line["netlist"], f"row {row}")
            return match["corner"], int(match["count"]), samples.parse_value(line["value"], f"values.csv:{number}"), label, bench
        raise RecordError(f"{self.folder / 'spec' / 'values.csv'}: no value of row {row}")


# Spread over corners

def spread(values, corners):
    """Lowest and highest value over the corners, each with its corner; the first corner wins a tie."""
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise RecordError(f"no value at {', '.join(missing)}")
    least = min(corners, key=lambda corner: values[corner])
    greatest = max(corners, key=lambda corner: values[corner])
    return (least, values[least]), (greatest, values[greatest])


def number(value, places):
    if value == 0:
        return "0"
    return format(value, places)


def own_rows(config):
    """Rows that a configuration sets itself, beside those of the files that it includes."""
    data = record.load(config)
    include = data.get("include", [])
    included = set()
    for name in [include] if isinstance(include, str) else include:
        included |= {spec["name"] for spec in record.entries(name, "spec")}
    return {spec["name"] for spec in data.get("spec", [])} - included


def limit_text(specs, names, every, own=()):
    binding, stretch = [], []
    for name in names:
        if name not in specs:
            raise RecordError(f"the sign-off configuration has no row {name}")
        spec = specs[name]
        low, high = spec.get("min"), spec.get("max")
        if low is not None and high is not None:
            text = f"{low:g} to {high:g}"
        elif low is not None:
            text = f"at least {low:g}"
        elif high is not None:
            text = f"at most {high:g}"
        else:
            continue
        if spec.get("corners") and set(spec["corners"]) != set(every):
            text += f" at {join_words(spec['corners'])}"
        if name in own:
            text += " (own)"
        (stretch if spec.get("stretch") else binding).append(text)
    parts = list(dict.fromkeys(binding)) + [f"stretch {text}" for text in dict.fromkeys(stretch)]
    return ", ".join(parts)


def corner_lines(row, readings, corners, run, specs, own=()):
    """Table lines of one row from its readings, {corner: {at: (value, netlist)}}."""
    wanted = corners if row.corners == "every" else [TYPICAL]
    ats = sorted(readings[TYPICAL])
    for corner in wanted:
        if sorted(readings[corner]) != ats:
            raise RecordError(f"figure {row.figure} is run at {sorted(readings[corner])} at {corner}, but at {ats} at {TYPICAL}")
    lines = []
    for at in ats:
        values = {corner: readings[corner][at][0] for corner in wanted}
        netlists = sorted({readings[corner][at][1] for corner in wanted})
        if len(netlists) != 1:
            raise RecordError(f"figure {row.figure} comes from different netlists over the corners: {', '.join(netlists)}")
        line = Line(row.label, at_words(at), row.unit, run, netlists[0], limit=limit_text(specs, row.limits, corners, own))
        line.typical = number(values[TYPICAL], row.places)
        if row.corners == "every":
            line.conditions = line.conditions or corner_words(wanted, corners)
            (low_corner, low), (high_corner, high) = spread(values, wanted)
            line.least = f"{number(low, row.places)} ({low_corner})"
            line.greatest = f"{number(high, row.places)} ({high_corner})"
        else:
            line.conditions = line.conditions or f"{TYPICAL} only"
        if row.when:
            line.conditions = f"{line.conditions}, {row.when}"
        lines.append(line)
    return lines


# Records of the make targets

def markdown_tables(text):
    tables, current = [], None
    for line in text.splitlines():
        found = record.cells(line)
        if not found:
            current = None
            continue
        if current is None:
            current = {"header": found, "rows": []}
            tables.append(current)
        elif not all(set(cell) <= set("-:") for cell in found):
            current["rows"].append(dict(zip(current["header"], found)))
    return tables


def table_with(text, header, path):
    for table in markdown_tables(text):
        if table["header"] == header:
            if not table["rows"]:
                break
            for row in table["rows"]:
                if len(row) != len(header):
                    raise RecordError(f"{path}: a row of the table {header} has {len(row)} cells")
            return table["rows"]
    raise RecordError(f"{path}: no table with the header {header}")


def commit_of(text, path):
    match = COMMIT.search(text)
    if match is None:
        raise RecordError(f"{path}: names no commit")
    return match["commit"]


def schematic_cells(text, path, library):
    match = SCHEMATIC_QUOTE.search(text)
    if match is None and NO_SCHEMATIC.search(text) is None:
        raise RecordError(f"{path}: does not quote signoff's list of schematic cells, nor say that it listed none")
    names = (match["listed"] or match["named"]) if match else ""
    schematic = [name.strip() for name in names.split(",") if name.strip()]
    unknown = [name for name in schematic if name not in library]
    if unknown:
        raise RecordError(f"{path}: names cells that the configuration does not have: {', '.join(unknown)}")
    return netlist_label([name for name in library if name not in schematic], schematic)


def read_mc(path, library):
    text = Path(path).read_text()
    statistics = table_with(text, ["Figure", "Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Worst (mV)", "Worst sample"], path)
    limits = table_with(text, ["Row", "Corner", "Limit (mV)", "Binding", "Status", "signoff's line"], path)
    vref = [row for row in statistics if row["Figure"] == "VREF"]
    if len(vref) != 1:
        raise RecordError(f"{path}: {len(vref)} VREF rows in the statistics, expected one")
    spans = []
    for row in limits:
        if row["Row"] != "tm_estimate":
            continue
        match = SPAN.search(row["signoff's line"])
        if match is None:
            raise RecordError(f"{path}: the tm_estimate line at {row['Corner']} gives no span of values")
        spans.append((row["Corner"], int(match["count"]), samples.parse_value(match["low"], path), samples.parse_value(match["high"], path)))
    if not spans:
        raise RecordError(f"{path}: no tm_estimate rows")
    return {
        "commit": commit_of(text, path),
        "netlist": schematic_cells(text, path, library),
        "vref_corner": vref[0]["Corner"],
        "vref_count": int(vref[0]["Samples"]),
        "vref_sigma": samples.parse_value(vref[0]["Sigma (mV)"], path),
        "estimate": spans,
    }


def read_crossings(path, corners, library):
    text = Path(path).read_text()
    listed = table_with(text, CORNERS_HEADER, path)
    crossings = {row["Corner"] for row in listed if row["Corner"] not in corners}
    rows = table_with(text, record.TABLE_HEADER, path)
    found = [row for row in rows if row["Where"] and row["Where"].split()[0].rstrip(",") in crossings]
    return commit_of(text, path), schematic_cells(text, path, library), found


def read_pending(path):
    entries = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def read_pins(path):
    text = Path(path).read_text()
    section = re.search(r"^## Pins\n(?P<body>.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if section is None:
        raise RecordError(f"{path}: no Pins section")
    return table_with(section["body"], ["Pin", "Direction", "Function"], path)


# Curves

def save(figure, path):
    size = record.save_figure(figure, path)
    print(f"datasheet: wrote {path}, {size} bytes", flush=True)
    return size


def pyplot_module():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def temperature_curve(folder):
    hot, (vref_hot, _) = measure.read_wrdata(folder / "temp_hot.txt", 2)
    cold, (vref_cold, _) = measure.read_wrdata(folder / "temp_cold.txt", 2)
    return np.concatenate([cold[::-1], hot[1:]]), np.concatenate([vref_cold[::-1], vref_hot[1:]])


def plot_temperature(bench_curves, model_curves, path):
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=(6, 3.4), dpi=90)
    for index, (corner, (temperature, vref)) in enumerate(bench_curves.items()):
        colour = f"C{index}"
        axis.plot(temperature, 1e3 * vref, color=colour, linewidth=1.2, label=corner)
        model_temperature, _, model = model_curves[corner]
        axis.plot(model_temperature, 1e3 * model, color=colour, linewidth=1, linestyle="--")
    axis.plot([], [], color="grey", linestyle="--", linewidth=1, label="model")
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("VREF (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    return save(figure, path)


def plot_loop(curves, path):
    pyplot = pyplot_module()
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True)
    for label, (frequency, gain, unity, margin) in curves.items():
        degrees = measure._phase(gain)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1.2, label=f"{label}, {margin:.1f} deg at {unity / 1e3:.0f} kHz")
        phase.semilogx(frequency, degrees, linewidth=1.2)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    for axis in (magnitude, phase):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7)
    figure.tight_layout()
    return save(figure, path)


def plot_psrr(sweeps, path):
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=(6, 3.4), dpi=90)
    styles = {}
    colours = {}
    for (corner, at), (frequency, rejection) in sweeps.items():
        colour = colours.setdefault(corner, f"C{len(colours)}")
        style = styles.setdefault(at, ["-", "--", ":", "-."][len(styles) % 4])
        label = f"{corner}, {at_words(at)}" if at else corner
        axis.semilogx(frequency, rejection, color=colour, linestyle=style, linewidth=1, label=label)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    return save(figure, path)


def plot_startup(time, vdd, vref, path):
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=(6, 3), dpi=90)
    shown = time <= post.SETTLE_TIME + post.FINAL_WINDOW
    axis.plot(1e6 * time[shown], vdd[shown], linewidth=1.2, label="VDD")
    axis.plot(1e6 * time[shown], vref[shown], linewidth=1.2, label="VREF")
    axis.axvline(1e6 * post.SETTLE_TIME, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("V", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    return save(figure, path)


def wrdata_width(path):
    try:
        with Path(path).open() as handle:
            first = handle.readline().split()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    return len(first)


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
    return lines


def share_text(value):
    return f"{value:.1f}" if value >= 0.1 else f"{value:.2g}"


def noise_lines(shares, config, netlist):
    """The noise table from each group's shares, {(group, band): percent}."""
    return [
        "### Noise by contributor",
        "",
        f"The table below gives each group's share of the output noise power at {TYPICAL}, so that you can "
        f"see which devices set the noise (`signoff run {config}`, bench noise, {netlist}). Q1 is the one pnp "
        "unit on X, and the Q2 array is the units at the far end of R3. The resistors are every poly resistor "
        "of the macro, the input pair is the LVT devices on the pair's gates, and the load mirror is the NMOS "
        "pair on D1 and D2. Everything else covers the tail, the output stage, the bias, the start-up and the "
        "dummies. Each column adds up to 100%.",
        "",
        *table(["Contributor", *(header for _, header, _ in NOISE_BANDS)],
               [[label, *(share_text(shares[(name, band)]) for band, _, _ in NOISE_BANDS)] for name, label in NOISE_GROUPS]),
        "",
    ]


def relative(path, out):
    return Path(os.path.relpath(path, Path(out).parent)).as_posix()


def picture(lines, path, out, alt, caption):
    lines += [f"![{alt}]({relative(path, out)})", "", caption, ""]


class Datasheet:
    def __init__(self, inputs):
        self.inputs = inputs
        self.errors = []
        self.run = SignoffRun(inputs.config, inputs.report, inputs)
        self.library = self.run.library
        self.macro = self.attempt("macro run", SignoffRun, inputs.macro_config, inputs.macro_report, inputs)

    def attempt(self, what, action, *args):
        """Run one step, keeping its error so that every missing input is named in one pass."""
        try:
            return action(*args)
        except (RecordError, measure.MeasureError) as error:
            self.errors.append(f"{what}: {error}")
            return None

    # table rows

    def bench_row(self, row):
        if row.samples:
            return [self.sampled_line(row.samples, row.label, row.unit, row.places)]
        run = self.macro if row.source == "macro" else self.run
        if run is None:
            raise RecordError(f"the {row.source} sign-off run could not be read")
        if run.corners != self.run.corners:
            raise RecordError(f"{run.config} has the corners {', '.join(run.corners)}, not those of {self.run.config}")
        readings = {}
        for corner in run.corners if row.corners == "every" else [TYPICAL]:
            readings[corner] = run.figure(row.figure, corner, row.unit)
        bench = row.figure.partition(".")[0]

        # hold the macro's label to a netlist that places none of the leaf cells
        if row.source == "macro":
            for corner in readings:
                for folder in run.bench_folders(bench, corner).values():
                    check_flat(self.inputs.need(folder / "cells.spice"), self.run.library)
        return corner_lines(row, readings, run.corners, run.run_label(bench), run.specs, run.own)

    def model_row(self, row, figures):
        wanted = self.run.corners if row.corners == "every" else [TYPICAL]
        missing = [corner for corner in wanted if (corner, row.figure) not in figures]
        if missing:
            raise RecordError(f"{self.inputs.runs / 'model-figures.csv'}: {row.figure} missing at {', '.join(missing)}")
        readings = {corner: {"": (figures[(corner, row.figure)], MODEL_NETLIST)} for corner in wanted}
        return corner_lines(row, readings, self.run.corners, MODEL_RUN, self.run.specs, self.run.own)

    def sigma_row(self):
        corner, count, value, label, bench = self.run.statistic("sigma")
        line = Line("VREF mismatch sigma", f"{corner}, {count} samples", "mV", self.run.run_label(bench), label)
        line.typical = number(value, ".2f")
        line.limit = limit_text(self.run.specs, ("sigma", "sigma_stretch"), self.run.corners, self.run.own)
        return [line]

    def estimate_row(self):
        return [self.sampled_line("tm_estimate", "Test-mode estimate against the open-loop offset", "mV", ".3f")]

    def sampled_line(self, name, label, unit, places):
        """Lowest and highest value of a sampled row over every sample, each with its corner and sample."""
        found, netlist, bench = self.run.sampled(name)
        if self.run.specs[name].get("unit", "") != unit:
            raise RecordError(f"row {name} is in '{self.run.specs[name].get('unit', '')}', expected '{unit}'")
        corners = sorted({corner for corner, _, _ in found}, key=self.run.corners.index)
        counts = {corner: sum(1 for item in found if item[0] == corner) for corner in corners}
        low = min(found, key=lambda item: item[2])
        high = max(found, key=lambda item: item[2])
        conditions = f"{corner_words(corners, self.run.corners)}, {'/'.join(sorted(set(map(str, counts.values()))))} samples a corner"
        line = Line(label, conditions, unit, self.run.run_label(bench), netlist)
        line.least = f"{format(low[2], places)} ({low[0]} sample {low[1]})"
        line.greatest = f"{format(high[2], places)} ({high[0]} sample {high[1]})"
        line.limit = limit_text(self.run.specs, (name,), self.run.corners, self.run.own)
        return line

    def mc_rows(self):
        path = self.inputs.need(self.inputs.runs / "mc.md")
        mc = read_mc(path, self.library)
        run = f"make mc ({path.as_posix()}, commit {mc['commit']}), bench"
        sigma = Line("VREF mismatch sigma", f"{mc['vref_corner']}, {mc['vref_count']} samples", "mV", f"{run} mismatch", mc["netlist"])
        sigma.typical = f"{mc['vref_sigma']:.2f}"
        sigma.limit = limit_text(self.run.specs, ("sigma", "sigma_stretch"), self.run.corners, self.run.own)
        low = min(mc["estimate"], key=lambda item: item[2])
        high = max(mc["estimate"], key=lambda item: item[3])
        counts = sorted({str(item[1]) for item in mc["estimate"]})
        estimate = Line(
            "Test-mode estimate against the open-loop offset",
            f"{corner_words((item[0] for item in mc['estimate']), self.run.corners)}, {'/'.join(counts)} samples a corner",
            "mV", f"{run} offset", mc["netlist"])
        estimate.least = f"{low[2]:.3f} ({low[0]})"
        estimate.greatest = f"{high[3]:.3f} ({high[0]})"
        estimate.limit = limit_text(self.run.specs, ("tm_estimate",), self.run.corners, self.run.own)
        return [sigma, estimate]

    def area_rows(self):
        lines = []
        for path in self.inputs.cell_reports:
            report = read_json(self.inputs.need(path))
            name = report.get("name")
            config = self.inputs.config.parent / f"{name}.toml"
            if not config.is_file():
                raise RecordError(f"{path}: names {name}, but there is no {config}")

            # read the area of each cell that the configuration lists, which for the macro is its top cell
            cells = record.load(config).get("library", {}).get("cells", [])
            if not cells:
                raise RecordError(f"{config}: lists no cells")
            for cell in cells:
                key = f"{cell}.area_um2"
                holders = [check for check, body in report.get("checks", {}).items() if key in body.get("figures", {})]
                if key not in report.get("figures", {}) or not holders:
                    raise RecordError(f"{path}: no figure {key}")
                area = samples.parse_value(str(report["figures"][key]), f"{path}: {key}")
                if area <= 0:
                    raise RecordError(f"{path}: {key} is {area:g}")
                line = Line(f"Drawn area, {CELL_WORDS.get(cell, cell)}", "bounding box", "um2",
                            f"signoff run {config.as_posix()}, check {holders[0]}", "drawn layout")
                line.typical = f"{area:.0f}"
                lines.append(line)
        return lines

    def pictures(self):
        """Each layout picture's path, every missing one named in the errors."""
        found = {}
        for name, _, _ in LAYOUT_PICTURES:
            found[name] = self.attempt(f"picture {name}", self.inputs.need, self.inputs.pictures / name)
        return found

    def describe_cells(self, rows):
        """The sentence on what the sign-off benches simulate, held to every row of the run."""
        path = self.inputs.need(self.run.folder / "spec" / "top" / TYPICAL / "cells.spice")
        cells = read_cells(path)
        sentence = cells_sentence(cells, self.run.library)
        label = cells_label(cells, None, str(path))
        prefix = f"signoff run {self.run.config}, "
        for line in rows:
            if line.run.startswith(prefix) and line.netlist != label:
                raise RecordError(f"{line.label} ({line.run}) is on '{line.netlist}', but {path} is on '{label}'")
        return sentence

    def gains(self):
        found = {}
        for corner in self.run.corners:
            readings = self.run.figure("sign.offset_gain", corner, "")
            if list(readings) != [""]:
                raise RecordError(f"sign.offset_gain at {corner} is given at {', '.join(readings)}, not once for the corner")
            found[corner] = readings[""][0]
        return found

    def noise_shares(self):
        """Each noise group's share in each band at the typical corner, and the netlist label."""
        shares, labels = {}, set()
        for name, _ in NOISE_GROUPS:
            for band, _, _ in NOISE_BANDS:
                figure = f"noise.share_{band}_{name}_pct"
                readings = self.run.figure(figure, TYPICAL, "%")
                if list(readings) != [""]:
                    raise RecordError(f"{figure} at {TYPICAL} is given at {', '.join(readings)}, not once for the corner")
                shares[(name, band)], label = readings[""]
                labels.add(label)
        if len(labels) != 1:
            raise RecordError(f"the noise shares come from different netlists: {', '.join(sorted(labels))}")

        # check that each band adds up to 100%
        for band, _, words in NOISE_BANDS:
            total = sum(shares[(name, band)] for name, _ in NOISE_GROUPS)
            if abs(total - 100) > 0.05:
                raise RecordError(f"the noise shares {words} add up to {total:.3f}%, not 100%")
        return shares, labels.pop()

    def check_model_corners(self, figures, curves):
        extra = sorted(({corner for corner, _ in figures} | set(curves)) - set(self.run.corners))
        if extra:
            raise RecordError(f"the model's records hold corners that the sign-off run does not have: {', '.join(extra)}")

    # curves

    def temperature_data(self, model_curves):
        bench_curves = {}
        for corner in self.run.corners:
            folder = self.run.folder / "spec" / "temp" / corner
            self.inputs.need(folder / "temp_hot.txt")
            self.inputs.need(folder / "temp_cold.txt")
            bench_curves[corner] = temperature_curve(folder)
            if corner not in model_curves:
                raise RecordError(f"{self.inputs.runs / 'model-curves.csv'}: no curve at {corner}")

        # compare the model's own transistor run with the sign-off run's
        difference = 0.0
        for corner, (temperature, vref) in bench_curves.items():
            model_temperature, model_vref, _ = model_curves[corner]
            inside = (model_temperature >= temperature.min()) & (model_temperature <= temperature.max())
            if not inside.any():
                raise RecordError(f"{self.inputs.runs / 'model-curves.csv'}: no temperature of {corner} lies in the temp bench's sweep")
            gap = np.abs(np.interp(model_temperature[inside], temperature, vref) - model_vref[inside])
            difference = max(difference, float(gap.max()))
        return bench_curves, difference

    def loop_data(self):
        folder = self.run.folder / "spec" / "loop" / TYPICAL
        curves = {}
        for label, suffix in (("TM low", ""), ("TM high", "_tm1")):
            self.inputs.need(folder / f"loop_voltage{suffix}.txt")
            self.inputs.need(folder / f"loop_current{suffix}.txt")
            frequency, gain = post._return_ratio(folder, f"loop_voltage{suffix}.txt", f"loop_current{suffix}.txt")
            curves[label] = (frequency, gain, *measure.crossover(frequency, gain))
        return curves

    def psrr_data(self):
        sweeps = {}
        for corner in self.run.corners:
            folders = self.run.bench_folders("psrr", corner)
            if not folders:
                raise RecordError(f"no run folder of bench psrr at {corner} under {self.run.folder / 'spec' / 'psrr'}")
            for at, folder in folders.items():
                path = self.inputs.need(folder / "psrr_sweep.txt")
                frequency, (vref, supply) = measure.read_wrdata(path, 2, complex_values=True)
                if len(frequency) < 2:
                    raise RecordError(f"{path}: a sweep needs two frequencies or more")
                sweeps[(corner, at)] = (frequency, -20 * np.log10(np.abs(vref / supply)))
        return sweeps

    def startup_data(self):
        # Take VREF and VDD by their places in the top bench's wrdata, as eggref.post reads them
        path = self.inputs.need(self.run.folder / "spec" / "top" / TYPICAL / "top.txt")
        count = wrdata_width(path) // 2
        if count < 4:
            raise RecordError(f"{path}: {count} vectors, expected VREF and VDD among four or more")
        time, columns = measure.read_wrdata(path, count)
        return time, columns[3], columns[0]

    def draw(self, temperature, loop, psrr, startup, model_curves):
        folder = self.inputs.out.parent
        paths = {name: folder / f"{name}.png" for name in ("vref_temperature", "loop_gain", "psrr", "startup")}
        plot_temperature(temperature[0], model_curves, paths["vref_temperature"])
        plot_loop(loop, paths["loop_gain"])
        plot_psrr(psrr, paths["psrr"])
        plot_startup(*startup, paths["startup"])
        return paths

    # assembly

    def build(self):
        inputs = self.inputs
        rows = []
        inputs.need(inputs.config)

        # read the model's records
        figures_path, curves_path = inputs.runs / "model-figures.csv", inputs.runs / "model-curves.csv"
        model_figures = self.attempt("model figures", lambda: read_model_figures(inputs.need(figures_path))) or {}
        model_curves = self.attempt("model curves", lambda: read_model_curves(inputs.need(curves_path))) or {}
        self.attempt("model record", inputs.need, inputs.runs / "model.md")
        self.attempt("model corners", self.check_model_corners, model_figures, model_curves)

        # gather the table
        for row in BENCH_ROWS:
            rows += self.attempt(row.figure, self.bench_row, row) or []
        rows += self.attempt("sigma", self.sigma_row) or []
        rows += self.attempt("tm_estimate", self.estimate_row) or []
        rows += self.attempt("mc record", self.mc_rows) or []
        if model_figures:
            for row in MODEL_ROWS:
                rows += self.attempt(f"model {row.figure}", self.model_row, row, model_figures) or []
        rows += self.attempt("area", self.area_rows) or []

        # gather what the other sections read
        gains = self.attempt("sign.offset_gain", self.gains)
        noise = self.attempt("noise shares", self.noise_shares)
        crossings = self.attempt("corners record", lambda: read_crossings(inputs.need(inputs.runs / "corners.md"), self.run.corners, self.library))
        pins = self.attempt("pins", lambda: read_pins(inputs.need(inputs.readme)))
        pending = self.attempt("pending", lambda: read_pending(inputs.need(inputs.pending)))
        cells = self.attempt("cells", self.describe_cells, rows)
        existing = self.pictures()
        existing["mc_histogram.png"] = self.attempt("picture mc_histogram.png", inputs.need, inputs.pictures / "mc_histogram.png")

        # read the curves
        temperature = self.attempt("VREF(T) curves", self.temperature_data, model_curves) if model_curves else None
        loop = self.attempt("loop curves", self.loop_data)
        psrr = self.attempt("PSRR curves", self.psrr_data)
        startup = self.attempt("start-up curve", self.startup_data)

        # write nothing unless every input is there
        if self.errors:
            return None
        print(f"datasheet: {len(rows)} table rows read, drawing the curves", flush=True)
        paths = self.draw(temperature, loop, psrr, startup, model_curves)
        return self.text(rows, model_figures, gains, noise, crossings, pins, pending, cells, existing, temperature[1], paths)

    def text(self, rows, model_figures, gains, noise, crossings, pins, pending, cells, existing, difference, paths):
        inputs, run = self.inputs, self.run
        out = inputs.out
        sources = ", ".join(sorted(path.as_posix() for path in inputs.used if path.suffix not in (".spice", ".txt", ".png")))
        corners = record.corners(inputs.config)
        vdd = [corner["vdd"] for corner in corners]
        temps = [corner["temp"] for corner in corners]
        lines = [
            f"<!-- generated by scripts/datasheet.py from {sources} and the run folders under "
            f"{run.folder.as_posix()}/spec; do not edit -->",
            "",
            "# Eggref datasheet",
            "",
            "Eggref is a 1.2 V bandgap reference hard macro for SKY130. It is an op-amp bandgap on vertical pnp "
            f"devices and runs from a {min(vdd):g} to {max(vdd):g} V supply over {min(temps):g} to {max(temps):g} C, "
            "untrimmed. A static test mode (TM) reverses the sign of the error amplifier's input offset, so that "
            f"a tester can read that offset at VREF from two DC measurements. {cells} The top cell (eggref) places "
            f"and wires them, and `signoff run {self.macro.config}` simulates the whole macro extracted flat.",
            "",
            "## Pins",
            "",
            *table(["Pin", "Direction", "Function"], [[pin["Pin"], pin["Direction"], pin["Function"]] for pin in pins]),
            "",
            "## Electrical characteristics",
            "",
            f"Every figure is from the last `signoff run {run.config}`, unless its run says otherwise. Min and max "
            f"are over the corners below, with the corner where each occurs, and typical is at {TYPICAL}. The netlist "
            "column says which cells were extracted layouts (the others being schematics with estimated wiring "
            "capacitance), that the whole macro was extracted flat, or that a figure is from the model. A limit "
            "is the specification's unless it is marked own, which means that the project set the row for itself. "
            "A stretch limit gates nothing.",
            "",
            *table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical")] for corner in corners]),
            "",
            *table(["Figure", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Run", "Netlist"],
                   [[line.label, line.conditions, line.least, line.typical, line.greatest, line.unit, line.limit,
                     line.run, line.netlist] for line in rows]),
            "",
            EN_LOW_NOTE,
            "",
            *noise_lines(noise[0], run.config, noise[1]),
        ]

        # crossings from the corners record
        commit, netlist, found = crossings
        if found:
            lines += [
                "### Crossings",
                "",
                "`make corners` also runs each row at the crossings of process, supply and passives, and records "
                f"its run in {(inputs.runs / 'corners.md').as_posix()} (commit {commit}, {netlist}). These rows have "
                "their worst figure at a crossing.",
                "",
                *table(["Row", "Limit", "Worst", "Unit", "Where", "Status"],
                       [[row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], row["Status"]] for row in found]),
                "",
            ]

        # the model's main terms
        missing = [(corner, name) for name, _, _ in MODEL_TERMS for corner in run.corners if (corner, name) not in model_figures]
        if missing:
            raise RecordError(f"{inputs.runs / 'model-figures.csv'}: no {missing[0][1]} at {missing[0][0]}")
        lines += [
            "### Model",
            "",
            "The model of VREF(T), offset through G and mismatch is built by `make model`, which runs it at "
            f"every corner and records it in {(inputs.runs / 'model.md').as_posix()} with every term. Its main terms are:",
            "",
            *table(["Figure", *run.corners],
                   [[label, *(format(model_figures[(corner, name)], places) for corner in run.corners)]
                    for name, label, places in MODEL_TERMS]),
            "",
        ]

        # test-mode read
        fixed = measure.OFFSET_GAIN
        spread_pct = 100 * max(abs(gain / fixed - 1) for gain in gains.values())
        model_gain = {corner: model_figures.get((corner, "gain")) for corner in run.corners}
        lines += [
            "## Reading the input offset",
            "",
            "Read VREF with TM low and then with TM high, each once it has settled. The amplifier's input offset, "
            "as it acts with TM low, is",
            "",
            "VOS = (VREF(TM=1) - VREF(TM=0)) / (2 G)",
            "",
            f"with G = {fixed:g} at every corner. A positive VOS lowers VREF with TM low, and a difference of "
            f"{2 * fixed:g} mV between the reads is 1 mV of offset. The sign bench reads G at each corner as "
            f"offset_gain, within {spread_pct:.1f}% of {fixed:g}. TM swaps the input pair's gates and drains and "
            "the load mirror's drains, so the estimate holds the offset of the whole first stage. It leaves out what "
            "does not reverse with TM: the second stage's offset over the first stage's gain, the driver floor's "
            "leakage into D2 and the error of G. The test-mode estimate rows above give its error against the "
            "open-loop offset, which does include them.",
            "",
            *table(["Corner", "G, sign bench", "G, model"],
                   [[corner, f"{gains[corner]:.3f}", f"{model_gain[corner]:.3f}" if model_gain[corner] is not None else ""]
                    for corner in run.corners]),
            "",
            f"The sign bench's G is from `signoff run {run.config}`, bench sign, and the model's from `make model`.",
            "",
        ]

        # curves
        sign_label = self.run.run_label
        loop_netlist = next(line.netlist for line in rows if line.run == sign_label("loop"))
        lines += ["## Curves", ""]
        picture(lines, paths["vref_temperature"], out, "VREF against temperature at each corner, with the model",
                f"VREF against temperature at each corner (solid, `signoff run {run.config}`, bench temp, "
                f"{loop_netlist}) and the model (dashed, `make model`). The model's own transistor run lies within "
                f"{1e6 * difference:.1f} uV of the sign-off run.")
        picture(lines, existing["mc_histogram.png"], out, "VREF at tt and the estimate error at ff_hot and fs_hot",
                "VREF over the mismatch samples at tt and the test-mode estimate error at ff_hot and fs_hot "
                "(`make mc`, runs/mc.md). The dashed lines are the limits.")
        picture(lines, paths["loop_gain"], out, "Loop gain and phase at tt",
                f"Loop gain and phase into 10 pF at {TYPICAL}, TM low and high (`signoff run {run.config}`, bench loop, "
                f"{loop_netlist}), from the voltage and current injections combined as eggref.post reads them.")
        psrr_netlist = next(line.netlist for line in rows if line.run == sign_label("psrr"))
        picture(lines, paths["psrr"], out, "PSRR against frequency at each corner",
                f"PSRR against frequency at each corner (`signoff run {run.config}`, bench psrr, {psrr_netlist}).")
        top_netlist = next(line.netlist for line in rows if line.run == sign_label("top"))
        picture(lines, paths["startup"], out, "Start-up at tt",
                f"Start-up at {TYPICAL} from a 10 us supply ramp (`signoff run {run.config}`, bench top, {top_netlist}). "
                f"The dashed line marks {1e6 * post.SETTLE_TIME:g} us, where the settling error is read.")
        for name, alt, caption in LAYOUT_PICTURES:
            picture(lines, existing[name], out, alt, caption)

        # open items
        failed = [
            [check, item["name"], item["status"], item["text"]]
            for check, body in run.report.get("checks", {}).items()
            for item in body.get("items", [])
            if item.get("status") not in ("pass", "n/a")
        ]
        lines += [
            "## Open items",
            "",
            f"The verdict of the sign-off run was {run.report.get('verdict', 'not recorded')}. "
            + ("These items of it did not pass." if failed else "Every item of it passed."),
            "",
        ]
        if failed:
            lines += [*table(["Check", "Item", "Status", "signoff's text"], failed), ""]
        if pending:
            lines += [
                "The pending list (signoff/pending) holds these rows, and no release is cut while one stands.",
                "",
                *table(["Key", "Reason"], pending),
                "",
            ]
        else:
            lines += ["The pending list (signoff/pending) is empty.", ""]
        return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the Eggref datasheet from the last sign-off run and the records in runs/.")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration of the whole reference")
    parser.add_argument("--report", default="build/signoff/eggref", help="folder of its last sign-off run")
    parser.add_argument("--macro-config", default=MACRO_CONFIG, help="sign-off configuration of the flat extracted macro")
    parser.add_argument("--macro-report", default=MACRO_REPORT, help="folder of its last sign-off run")
    parser.add_argument("--cell-report", action="append", dest="cell_reports",
                        help="report.json of a drawn cell's sign-off run, for its area (default: the five cells and the macro)")
    parser.add_argument("--runs", default="runs", help="folder of the make targets' records")
    parser.add_argument("--readme", default="README.md", help="README holding the pin table")
    parser.add_argument("--pending", default="signoff/pending", help="pending list")
    parser.add_argument("--pictures", default="doc", help="folder of the layout and histogram pictures")
    parser.add_argument("--out", default="doc/datasheet.md", help="datasheet to write; its curves go beside it")
    args = parser.parse_args(argv)
    cell_reports = args.cell_reports or CELL_REPORTS
    inputs = Inputs(Path(args.config), Path(args.report), Path(args.macro_config), Path(args.macro_report),
                    [Path(path) for path in cell_reports], Path(args.runs), Path(args.readme), Path(args.pending),
                    Path(args.pictures), Path(args.out))

    print(f"datasheet: reading {inputs.report} and {inputs.macro_report}", flush=True)
    try:
        sheet = Datasheet(inputs)
        text = sheet.build()
    except RecordError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2
    if text is None:
        for error in sheet.errors:
            print(f"datasheet: missing or unreadable: {error}", file=sys.stderr)
        print(f"datasheet: {len(sheet.errors)} inputs missing or unreadable, so {inputs.out} was not written", file=sys.stderr)
        return 2
    record.write(inputs.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
