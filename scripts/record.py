"""Signoff runs kept as records."""

import datetime
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from samples import RecordError

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
ROW_LINE = re.compile(r"row (?P<name>[A-Za-z0-9_]+), (?P<status>[^:]+): (?P<text>.*)")
SCHEMATIC_NOTE = re.compile(r"Schematic of [^;]*|[A-Za-z0-9_, ]+: simulated from the SPICE netlist")


def out_folder(command):
    if "--out" not in command or command.index("--out") + 1 >= len(command):
        raise RecordError(f"the command names no --out folder: {' '.join(command)}")
    return Path(command[command.index("--out") + 1])


def run(command, log):
    # clear the output folder so that nothing from an older run can be read
    folder = out_folder(command)
    if folder.exists():
        shutil.rmtree(folder)

    # echo the output as it comes, and keep it
    print("$ " + " ".join(command), flush=True)
    lines = []
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RecordError(f"cannot start {command[0]}: {error}") from None
    with process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text("\n".join(lines) + "\n")

    # accept exit 1, a row that missed, because the record shows it
    if process.returncode not in (0, 1):
        last = lines[-1] if lines else "no output"
        raise RecordError(f"{' '.join(command)} exited with {process.returncode}: {last}")
    return process.returncode, lines


def last_line(lines):
    for line in reversed(lines):
        if line.strip():
            return line.strip()
    raise RecordError("signoff printed nothing")


def schematic_note(lines):
    for line in lines:
        match = SCHEMATIC_NOTE.search(line)
        if match:
            return match.group(0).strip()
    return None


def netlist_sentence(notes):
    notes = sorted({note for note in notes if note})
    if not notes:
        return "signoff listed no cell as simulated from its schematic, so every figure is from the extracted layout of every drawn cell."
    quoted = " and ".join(f"\"{note}\"" for note in notes)
    return (
        f"Each figure is from the schematic of every cell that signoff listed ({quoted}), "
        "and from the extracted layout of every other drawn cell. "
        "A status that says \"on the schematic\" means that at least one schematic took part.")


def row_lines(lines):
    rows = {}
    for line in lines:
        match = ROW_LINE.fullmatch(line.strip())
        if match:
            rows[match["name"]] = (match["status"], match["text"])
    return rows


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise RecordError(f"{path}: the first line is not the table header {TABLE_HEADER}")

    # read every row after the rule
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise RecordError(f"{path}:{number}: {len(found)} columns, expected {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, found)))
    if not rows:
        raise RecordError(f"{path}: the table has no rows")
    return lines, rows


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def missed(rows):
    # a row with no limit reads "measured" and has nothing to miss
    return [row for row in rows if not row["Status"].startswith(("met", "measured"))]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def corners_of_file(path):
    return load(path).get("corner", [])


def entries(config, key, seen=None):
    # list the included files' entries ahead of the configuration's own
    seen = set() if seen is None else seen
    path = Path(config)
    if path in seen:
        return []
    seen.add(path)
    data = load(path)
    include = data.get("include", [])
    found = []
    for name in [include] if isinstance(include, str) else include:
        found.extend(entries(name, key, seen))
    return found + data.get(key, [])


def corners(config):
    return entries(config, "corner")


def specs(config):
    return {spec["name"]: spec for spec in entries(config, "spec")}


def commit():
    try:
        short = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(
            ["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
            capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the commit: {error}") from None
    name = short.stdout.strip()
    return f"{name} with uncommitted changes" if changes.stdout.strip() else name


def now():
    return datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"record: wrote {path}", flush=True)


FIGURE_LIMIT_BYTES = 100_000


def save_figure(figure, path):
    """Write a matplotlib figure as a small PNG; a picture over FIGURE_LIMIT_BYTES fails. Returns its size."""
    from matplotlib import pyplot

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > FIGURE_LIMIT_BYTES:
        raise RecordError(f"{path} is {size} bytes, over {FIGURE_LIMIT_BYTES}")
    return size
