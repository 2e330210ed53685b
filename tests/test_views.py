"""The integrator's views carry the top cell's pins."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit_pins():
    text = (ROOT / "spice/eggref.spice").read_text()
    match = re.search(r"^\.subckt eggref (.+)$", text, re.M)
    assert match, "spice/eggref.spice has no .subckt eggref line"
    return match.group(1).split()


def test_verilog_blackbox_pins():
    text = (ROOT / "views/eggref.v").read_text()
    ports = re.findall(r"^\s*(?:inout|input|output)\s+wire\s+(\w+)", text, re.M)
    assert ports == subcircuit_pins()


def test_symbol_pins_in_subcircuit_order():
    text = (ROOT / "views/eggref.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}$", text, re.M)
    assert pins == subcircuit_pins()


def test_pin_directions_agree():
    verilog = dict((name, direction) for direction, name in
                   re.findall(r"^\s*(inout|input|output)\s+wire\s+(\w+)", (ROOT / "views/eggref.v").read_text(), re.M))
    symbol = dict(re.findall(r"\{name=(\w+) dir=(\w+)\}", (ROOT / "views/eggref.sym").read_text()))
    assert verilog == {"VDD": "inout", "VSS": "inout", "EN": "input", "TM": "input", "VREF": "output"}
    assert symbol == {"VDD": "inout", "VSS": "inout", "EN": "in", "TM": "in", "VREF": "out"}
