"""Mismatch terms: netlist reading, the arrays deck, propagation to VREF and the record."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from eggref import matching, measure

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CELLS = ["eggref_core", "eggref_pair", "eggref_amp", "eggref_bias", "eggref_startup"]
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /models/parameters_fet_tt.spice
.option seed=1
.temp 27
"""


def schematic():
    return "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS)


def with_extracted_pair():
    cells = [cell for cell in CELLS if cell != "eggref_pair"]
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in cells)
    return text + "\n" + (CASES / "pair_extracted.spice").read_text()


def typical_cells():
    return matching.Cells("sky130_fd_pr__pfet_01v8_lvt", ["w=75 l=2"] * 4, "sky130_fd_pr__nfet_01v8", "W=72 L=12",
                          "sky130_fd_pr__res_high_po", "w=2 l=10", "sky130_fd_pr__pnp_05v5_W3p40L3p40", 1, 24, 55, 55, 9)


def typical_arrays(**changes):
    arrays = matching.Arrays(copies=200, sigma_pair_side=400e-6, sigma_mirror_device=100e-6, pair_gm=60e-6, mirror_gm=60e-6,
                             sigma_unit_resistance=0.005, sigma_vbe1_unit=70e-6, sigma_vbe2_unit=70e-6,
                             delta_vbe=0.0833)
    return dataclasses.replace(arrays, **changes)


# sample statistics

def test_sigma_known_answer():
    print("sigma of four values")
    assert matching.sample_sigma([1.0, 2.0, 4.0, 7.0]) == pytest.approx(math.sqrt(7.0), rel=1e-12)
    assert matching.sample_sigma([-7.0, -4.0, -2.0, -1.0]) == pytest.approx(math.sqrt(7.0), rel=1e-12)
    assert matching.relative_sigma([1.0, 2.0, 4.0, 7.0]) == pytest.approx(math.sqrt(7.0) / 3.5, rel=1e-12)


def test_sigma_of_a_drawn_sample():
    values = np.random.default_rng(7).normal(1.82e3, 10.0, 20000)
    assert matching.sample_sigma(values) == pytest.approx(10.0, rel=0.02)
    assert matching.relative_sigma(values) == pytest.approx(10.0 / 1.82e3, rel=0.02)


@pytest.mark.parametrize("values", [[1.2], [], [1.0, float("nan"), 2.0]])
def test_sigma_of_unusable_values_fails(values):
    with pytest.raises(measure.MeasureError):
        matching.sample_sigma(values)


def test_relative_sigma_of_zero_mean_fails():
    with pytest.raises(measure.MeasureError):
        matching.relative_sigma([-1.0, 1.0])


# cell netlists

def test_schematic_units():
    print("units of the schematic cells")
    cells = matching.read_cells(schematic())
    assert cells.pair_model == "sky130_fd_pr__pfet_01v8_lvt"
    assert len(cells.pair_fingers) == 4
    assert all("W=106" in finger and "L=2.8" in finger for finger in cells.pair_fingers)
    assert cells.mirror_model == "sky130_fd_pr__nfet_01v8"
    assert "W=48" in cells.mirror_parameters and "L=8" in cells.mirror_parameters
    assert cells.resistor_parameters == "w=2 l=10"
    assert cells.pnp_model == "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    assert (cells.q1_units, cells.q2_units) == (1, 24)
    assert (cells.r1_units, cells.r2_units, cells.r3_units) == (55, 55, 9)


def test_extracted_pair_fingers():
    print("fingers of an extracted pair")
    cells = matching.read_cells(with_extracted_pair())
    assert len(cells.pair_fingers) == 8
    assert all("w=37.5" in finger for finger in cells.pair_fingers)


def test_broken_r3_string_fails():
    text = schematic().replace("XR3_5 string3_4 string3_5 VSS", "XR3_5 string3_4 open_end VSS")
    with pytest.raises(measure.MeasureError):
        matching.read_cells(text)


def test_multiplied_unit_fails():
    text = schematic().replace("XQ2_7 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40",
                               "XQ2_7 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2")
    with pytest.raises(measure.MeasureError):
        matching.read_cells(text)


def test_unequal_pair_sides_fail():
    text = schematic().replace("XMB4 DRAIN_B GATE_B TAIL VDD", "XMB4 DRAIN_B TAIL TAIL VDD")
    with pytest.raises(measure.MeasureError):
        matching.read_cells(text)


def test_missing_cell_fails():
    text = schematic().replace(".subckt eggref_amp", ".subckt eggref_other")
    with pytest.raises(measure.MeasureError):
        matching.read_cells(text)


# arrays deck

def test_header_switches_mismatch_on():
    text = matching.mismatch_header(HEADER)
    assert ".param MC_MM_SWITCH=1" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("header", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER + ".param MC_MM_SWITCH=0\n",
    HEADER.replace(".option seed=1\n", ""),
])
def test_header_without_one_switch_or_seed_fails(header):
    with pytest.raises(measure.MeasureError):
        matching.mismatch_header(header)


def test_deck_has_independent_instances():
    print("deck of three copies")
    cells = typical_cells()
    text = matching.deck(cells, 5e-6, 6e-6, 3)
    instances = [line.split()[0] for line in text.splitlines() if line[:1] in ("x", "X")]
    assert len(instances) == len(set(instances))
    assert len([name for name in instances if name.startswith("xpair_")]) == 4 * (3 + 1)
    assert len([name for name in instances if name.startswith("xq2_")]) == 3
    assert not any(" m=" in line.lower() or " mult=" in line.lower() for line in text.splitlines())
    assert "set num_threads=1" in text
    assert ".include matching_header.spice" in text

    # the side current is half the tail, and a Q2 unit carries 1/24 of the branch
    assert "ipair_0 0 SOURCE_0 dc 3e-06" in text
    assert "imirror_2 0 MIRROR_2 dc 3e-06" in text
    assert "iq1_1 0 EMITTER1_1 dc 5e-06" in text
    assert f"iq2_1 0 EMITTER2_1 dc {5e-6 / 24:.6g}" in text


@pytest.mark.parametrize("branch, tail, copies", [(0, 6e-6, 200), (5e-6, -6e-6, 200), (5e-6, 6e-6, 1)])
def test_deck_rejects_bad_inputs(branch, tail, copies):
    with pytest.raises(measure.MeasureError):
        matching.deck(typical_cells(), branch, tail, copies)


def write_output(path, cells, copies, pair_currents, resistor_volts):
    groups = matching.probes(cells, copies)
    values = {}
    values.update(zip(groups["pair"], pair_currents))
    values.update(zip(groups["mirror"], [0.566, 0.567, 0.565]))
    values.update(zip(groups["resistor"], resistor_volts))
    values.update(zip(groups["vbe1"], [0.7218, 0.7219, 0.7217]))
    values.update(zip(groups["vbe2"], [0.6385, 0.6386, 0.6384]))
    values.update((name, 15e-6) for name in groups["pair_gm"])
    values.update((name, 60e-6) for name in groups["mirror_gm"])
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def test_arrays_known_answer(tmp_path):
    print("arrays from a printed operating point")
    cells = typical_cells()
    write_output(tmp_path / "op.txt", cells, 3, [3.0e-6, 3.03e-6, 2.97e-6], [9.0e-3, 9.1e-3, 9.2e-3])
    arrays = matching.read_arrays(tmp_path / "op.txt", cells, 5e-6, 6e-6, 3)

    # four fingers of 15 uS make a side of 60 uS, and 30 nA of spread over 60 uS is 0.5 mV
    assert arrays.pair_gm == pytest.approx(60e-6)
    assert arrays.sigma_pair_side == pytest.approx(0.03e-6 / 60e-6, rel=1e-9)
    assert arrays.sigma_mirror_device == pytest.approx(1e-3, rel=1e-9)
    assert arrays.sigma_unit_resistance == pytest.approx(0.1 / 9.1, rel=1e-9)
    assert arrays.sigma_vbe1_unit == pytest.approx(1e-4, rel=1e-6)
    assert arrays.delta_vbe == pytest.approx(0.0833, rel=1e-9)


def test_arrays_without_spread_fail(tmp_path):
    cells = typical_cells()
    write_output(tmp_path / "op.txt", cells, 3, [3e-6, 3e-6, 3e-6], [9.1e-3, 9.2e-3, 9.0e-3])
    with pytest.raises(measure.MeasureError):
        matching.read_arrays(tmp_path / "op.txt", cells, 5e-6, 6e-6, 3)


def test_arrays_with_a_missing_value_fail(tmp_path):
    cells = typical_cells()
    write_output(tmp_path / "op.txt", cells, 3, [3.0e-6, 3.03e-6, 2.97e-6], [9.0e-3, 9.1e-3, 9.2e-3])
    lines = (tmp_path / "op.txt").read_text().splitlines()
    (tmp_path / "op.txt").write_text("\n".join(line for line in lines if not line.startswith("v(unit_2)")) + "\n")
    with pytest.raises(measure.MeasureError):
        matching.read_arrays(tmp_path / "op.txt", cells, 5e-6, 6e-6, 3)


def test_arrays_off_their_current_fail(tmp_path):
    cells = typical_cells()
    write_output(tmp_path / "op.txt", cells, 3, [1.0e-6, 1.01e-6, 0.99e-6], [9.0e-3, 9.1e-3, 9.2e-3])
    with pytest.raises(measure.MeasureError):
        matching.read_arrays(tmp_path / "op.txt", cells, 5e-6, 6e-6, 3)


def test_failing_simulation_fails(tmp_path):
    print("ngspice on a deck with an unknown subcircuit")
    (tmp_path / "matching.sp").write_text("* broken arrays\nx1 a 0 nokit_device\n.control\nop\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError):
        matching.simulate(tmp_path)


# propagation to VREF

def test_offset_known_answer():
    print("offset term")
    arrays = typical_arrays(sigma_pair_side=1e-3 / math.sqrt(2), sigma_mirror_device=0.5e-3 / math.sqrt(2), mirror_gm=30e-6)
    terms = matching.combine(arrays, typical_cells(), 7.75)
    assert terms.pair == pytest.approx(1e-3)
    assert terms.mirror == pytest.approx(0.25e-3)
    assert terms.vos == pytest.approx(math.sqrt(1.0625) * 1e-3)
    assert terms.offset == pytest.approx(7.75 * math.sqrt(1.0625) * 1e-3)


def test_mirror_scales_with_its_own_gm():
    base = matching.combine(typical_arrays(), typical_cells(), 7.75)
    stronger = matching.combine(typical_arrays(mirror_gm=120e-6), typical_cells(), 7.75)
    weaker_pair = matching.combine(typical_arrays(pair_gm=120e-6), typical_cells(), 7.75)
    assert stronger.mirror == pytest.approx(2 * base.mirror)
    assert weaker_pair.mirror == pytest.approx(base.mirror / 2)
    assert stronger.pair == pytest.approx(base.pair)


@pytest.mark.parametrize("field, moved", [
    ("sigma_pair_side", {"pair"}),
    ("sigma_mirror_device", {"mirror"}),
    ("sigma_unit_resistance", {"r1", "r2", "r3", "resistor"}),
])
def test_doubled_spread_doubles_its_terms_only(field, moved):
    print(f"doubling {field}")
    base = matching.combine(typical_arrays(), typical_cells(), 7.75)
    doubled = matching.combine(typical_arrays(**{field: 2 * getattr(typical_arrays(), field)}), typical_cells(), 7.75)
    for name in ("pair", "mirror", "r1", "r2", "r3", "resistor", "pnp"):
        factor = 2 if name in moved else 1
        assert getattr(doubled, name) == pytest.approx(factor * getattr(base, name), rel=1e-12), name
    assert doubled.vref > base.vref


def test_pnp_weights_q1_above_q2():
    print("pnp weights")
    # s = 1 + 55/9 + 1/ln 24, the gain from delta VBE to VREF with VBE2 following I2
    s = 1 + 55 / 9 + 1 / math.log(24)
    only_q1 = matching.combine(typical_arrays(sigma_vbe1_unit=100e-6, sigma_vbe2_unit=0.0), typical_cells(), 7.75)
    only_q2 = matching.combine(typical_arrays(sigma_vbe1_unit=0.0, sigma_vbe2_unit=100e-6), typical_cells(), 7.75)
    assert s == pytest.approx(7.42577, rel=1e-5)
    assert only_q1.pnp == pytest.approx(s * 100e-6, rel=1e-12)
    assert only_q2.pnp == pytest.approx((s - 1) * 100e-6 / math.sqrt(24), rel=1e-12)
    both = matching.combine(typical_arrays(sigma_vbe1_unit=100e-6, sigma_vbe2_unit=100e-6), typical_cells(), 7.75)
    assert both.pnp == pytest.approx(math.hypot(only_q1.pnp, only_q2.pnp), rel=1e-12)


def test_resistor_sensitivities():
    print("resistor strings")
    delta_vbe = 0.0833
    vt = delta_vbe / math.log(24)
    k = 55 / 9
    unit = 0.005
    terms = matching.combine(typical_arrays(delta_vbe=delta_vbe, sigma_unit_resistance=unit), typical_cells(), 7.75)

    # dVREF/dr1 = -(1 + k) VT - VT^2/dVBE, dVREF/dr2 = (1 + k) VT + VT^2/dVBE + k dVBE, dVREF/dr3 = -VT - k dVBE
    assert terms.r1 == pytest.approx(((1 + k) * vt + vt ** 2 / delta_vbe) * unit / math.sqrt(55), rel=1e-12)
    assert terms.r2 == pytest.approx(((1 + k) * vt + vt ** 2 / delta_vbe + k * delta_vbe) * unit / math.sqrt(55), rel=1e-12)
    assert terms.r3 == pytest.approx((vt + k * delta_vbe) * unit / math.sqrt(9), rel=1e-12)
    assert terms.r3 > terms.r2 > terms.r1
    assert terms.resistor == pytest.approx(math.sqrt(terms.r1 ** 2 + terms.r2 ** 2 + terms.r3 ** 2), rel=1e-12)


def test_vref_sums_the_terms_in_quadrature():
    terms = matching.combine(typical_arrays(), typical_cells(), 7.75)
    assert terms.vref == pytest.approx(math.sqrt(terms.offset ** 2 + terms.pnp ** 2 + terms.resistor ** 2), rel=1e-12)
    assert terms.offset > terms.resistor > terms.pnp


def test_model_gain_near_the_measured_g():
    print("G from the core's equation")
    terms = matching.combine(typical_arrays(delta_vbe=0.08335), typical_cells(), 7.78)
    assert terms.ratio == pytest.approx(55 / 9)
    assert terms.model_gain == pytest.approx(7.808, rel=1e-3)


def test_gain_must_be_positive():
    with pytest.raises(measure.MeasureError):
        matching.combine(typical_arrays(), typical_cells(), 0.0)


# mismatch record

def test_record_known_answer():
    print("record case")
    rows = matching.read_record(CASES / "matching_mc.md")
    assert [(row.figure, row.corner, row.samples, row.sigma_mv) for row in rows] == [
        ("VREF", "tt", 200, 5.0), ("Estimate error", "ff_hot", 100, 0.2), ("Estimate error", "fs_hot", 100, 0.1)]


def test_project_record_reads():
    rows = matching.read_record(ROOT / "runs" / "mc.md")
    assert [row.figure for row in rows].count("VREF") == 1


@pytest.mark.parametrize("name", ["matching_mc_garbled.md", "matching_mc_renamed.md", "matching_mc_no_estimate.md",
                                  "matching_mc_missing.md"])
def test_bad_record_fails(name):
    print(f"record {name}")
    with pytest.raises(measure.MeasureError):
        matching.read_record(CASES / name)


def mirror_fingers(diodes, outputs, output_width=18):
    devices = []
    for index in range(diodes):
        devices.append(matching.Device(f"X{index}", ["MIRROR_1", "D1", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8",
                                       {"w": "18", "l": "12"}, "w=18 l=12 ad=5 as=5"))
    for index in range(outputs):
        devices.append(matching.Device(f"X{10 + index}", ["VSS", "D1", "MIRROR_2", "VSS"], "sky130_fd_pr__nfet_01v8",
                                       {"w": str(output_width), "l": "12"}, f"w={output_width} l=12"))
    return devices


def test_mirror_fingers_stand_as_one_device():
    model, text = matching.mirror_device(mirror_fingers(4, 4))
    assert model == "sky130_fd_pr__nfet_01v8"
    assert text.startswith("w=72 l=12")


def test_mirror_fingers_unequal_fail():
    with pytest.raises(measure.MeasureError):
        matching.mirror_device(mirror_fingers(4, 3))
    with pytest.raises(measure.MeasureError):
        matching.mirror_device(mirror_fingers(4, 4, output_width=16))
    with pytest.raises(measure.MeasureError):
        matching.mirror_device(mirror_fingers(0, 0))
