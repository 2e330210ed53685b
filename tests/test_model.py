"""Eggref model: equations and block-run reads."""

import numpy as np
import pytest

from eggref import measure, model


def test_vref_equation_known_answer():
    # 0.64 V + 7.111 * 83.35 mV with no offset
    assert model.vref(0.64, 0.08335, 55 / 9, 0.0, 7.75) == pytest.approx(0.64 + (1 + 55 / 9) * 0.08335)


def test_vref_equation_offset_lowers_vref_by_g():
    plain = model.vref(0.64, 0.08335, 55 / 9, 0.0, 7.75)
    offset = model.vref(0.64, 0.08335, 55 / 9, 1e-3, 7.75)
    assert plain - offset == pytest.approx(7.75e-3)


def test_offset_gain_lowered_by_finite_gain():
    assert model.offset_gain(7.8, 1e9) == pytest.approx(7.8, rel=1e-6)
    assert model.offset_gain(8.0, 8.0) == pytest.approx(4.0)


def test_offset_gain_refuses_negative():
    with pytest.raises(measure.MeasureError):
        model.offset_gain(-7.8, 900)
    with pytest.raises(measure.MeasureError):
        model.offset_gain(7.8, -900)


def test_ideal_delta_vbe_at_27c():
    # VT ln 24 at 300.15 K is 82.2 mV
    assert model.ideal_delta_vbe(27.0) == pytest.approx(0.082196, rel=1e-3)


def test_base_current_term_sign_and_size():
    # lower beta at the lower density of Q2 raises delta VBE
    term = model.base_current_term(27.0, 15.0, 10.0)
    expected = measure.thermal_voltage(27.0) * np.log((1 + 1 / 10) / (1 + 1 / 15))
    assert term == pytest.approx(expected)
    assert term > 0
    assert model.base_current_term(27.0, 10.0, 15.0) == pytest.approx(-expected)
    assert model.base_current_term(27.0, 14.0, 14.0) == pytest.approx(0.0)


def test_base_current_term_refuses_negative_beta():
    with pytest.raises(measure.MeasureError):
        model.base_current_term(27.0, -14.0, 14.0)


def test_resistor_fit_known_polynomial():
    celsius = np.arange(-40.0, 126.0, 5.0)
    resistance = 1800 * (1 + 460e-6 * (celsius - 27) + 1.2e-6 * (celsius - 27) ** 2)
    r0, tc1, tc2 = model.resistor_fit(celsius, resistance)
    assert r0 == pytest.approx(1800)
    assert tc1 == pytest.approx(460e-6)
    assert tc2 == pytest.approx(1.2e-6)


def test_resistor_fit_refuses_too_few_points():
    with pytest.raises(measure.MeasureError):
        model.resistor_fit([27.0, 30.0], [1800.0, 1802.0])


def test_resistor_term_lowers_vbe_as_resistance_rises():
    celsius = np.array([-40.0, 27.0, 125.0])
    term = model.resistor_term(celsius, np.array([0.97, 1.0, 1.05]) * 1800)
    assert term[1] == pytest.approx(0.0)
    assert term[2] == pytest.approx(-measure.thermal_voltage(125.0) * np.log(1.05))
    assert term[0] > 0 > term[2]


def test_largest_error_picks_magnitude_in_both_orders():
    assert model.largest_error([1.0, 2.0, 3.0], [1.001, 2.0, 2.9995]) == pytest.approx(-1e-3)
    assert model.largest_error([3.0, 2.0, 1.0], [2.9995, 2.0, 1.001]) == pytest.approx(-1e-3)
    assert model.largest_error([1.0, 2.0], [0.998, 2.0005]) == pytest.approx(2e-3)


def test_largest_error_refuses_missing_values():
    with pytest.raises(measure.MeasureError):
        model.largest_error([], [])
    with pytest.raises(measure.MeasureError):
        model.largest_error([1.0, np.nan], [1.0, 1.0])


def synthetic_core(count=3, balance=(1.22, 1.23, 1.24), gain=7.8, beta=(14.0, 12.0)):
    """Core sweep columns with a known balance, slope and unit current gains."""
    drive = np.linspace(1.15, 1.32, 341)
    columns = [[] for _ in range(9)]
    for k in range(count):
        difference = -(drive - balance[k]) / gain
        y = 0.7 + 0.14 * (drive - balance[k])
        x = y + difference
        emitter2 = np.full_like(drive, 0.7 - 0.08)
        supply = -10e-6 * np.ones_like(drive)
        base1 = np.full_like(drive, 1e-7)
        base2 = np.full_like(drive, 1e-7 / 24)
        for column, values in zip(columns, [drive, x, y, emitter2, supply, base1, beta[0] * base1, base2, beta[1] * base2]):
            column.append(values)
    return [np.concatenate(column) for column in columns]


def test_core_balance_known_answer():
    result = model.core_balance(synthetic_core(), 3)
    assert result["vref"] == pytest.approx([1.22, 1.23, 1.24], abs=1e-6)
    assert result["gain"] == pytest.approx([7.8, 7.8, 7.8], rel=1e-6)
    assert result["vbe1"] == pytest.approx([0.7, 0.7, 0.7], abs=1e-6)
    assert result["beta1"] == pytest.approx([14.0] * 3)
    assert result["beta2"] == pytest.approx([12.0] * 3)
    assert result["branch"] == pytest.approx([5e-6] * 3)
    # R2/R3 from the drops across the string with V(Y) = 0.7 V and VBE2 = 0.62 V
    assert result["ratio"][1] == pytest.approx((1.23 - 0.7) / 0.08, rel=1e-6)


def test_core_balance_refuses_ragged_sweep():
    columns = [column[:-1] for column in synthetic_core()]
    with pytest.raises(measure.MeasureError):
        model.core_balance(columns, 3)


def test_core_balance_refuses_wrong_feedback_sign():
    columns = synthetic_core()
    columns[1], columns[2] = columns[2], columns[1]
    with pytest.raises(measure.MeasureError):
        model.core_balance(columns, 3)


def test_core_balance_refuses_a_sweep_without_balance():
    with pytest.raises(measure.MeasureError):
        model.core_balance(synthetic_core(balance=(1.22, 1.23, 1.40)), 3)


def grid_columns(vref_value=1.23):
    temperature = model.TEMPERATURES
    return temperature, [np.full(len(temperature), vref_value), np.full(len(temperature), 0.7),
                         np.full(len(temperature), 0.7)]


def test_reference_grid_takes_both_sweeps():
    temperature, columns = grid_columns()
    cold = temperature <= 25
    order = np.concatenate([np.nonzero(cold)[0][::-1], np.nonzero(~cold)[0]])
    result = model.reference_grid(temperature[order], [column[order] for column in columns])
    assert result["vref"] == pytest.approx(np.full(len(temperature), 1.23))


def test_reference_grid_refuses_missing_temperature():
    temperature, columns = grid_columns()
    with pytest.raises(measure.MeasureError):
        model.reference_grid(temperature[1:], [column[1:] for column in columns])


def test_reference_grid_refuses_zero_state():
    temperature, columns = grid_columns()
    columns[0][5] = 0.02
    with pytest.raises(measure.MeasureError):
        model.reference_grid(temperature, columns)


def test_amplifier_offset_known_answer():
    difference = np.arange(-50e-6, 50.1e-6, 10e-6)
    sweeps = [(difference, [1.23 + 900 * (difference - offset), 6e-6 + 1e-3 * difference]) for offset in (20e-6, -15e-6)]
    offsets, gains, tails = model.amplifier_offset(sweeps, [1.23, 1.23])
    assert offsets == pytest.approx([20e-6, -15e-6], abs=1e-9)
    assert gains == pytest.approx([900, 900])
    assert tails == pytest.approx([6e-6 + 20e-9, 6e-6 - 15e-9])


def test_amplifier_offset_refuses_reversed_tail():
    difference = np.arange(-50e-6, 50.1e-6, 10e-6)
    sweeps = [(difference, [1.23 + 900 * difference, np.full_like(difference, -6e-6)])]
    with pytest.raises(measure.MeasureError):
        model.amplifier_offset(sweeps, [1.23])


def test_amplifier_offset_refuses_falling_output():
    difference = np.arange(-50e-6, 50.1e-6, 10e-6)
    sweeps = [(difference, [1.23 - 900 * difference, np.full_like(difference, 6e-6)])]
    with pytest.raises(measure.MeasureError):
        model.amplifier_offset(sweeps, [1.23])


def test_amplifier_offset_refuses_target_outside_sweep():
    difference = np.arange(-50e-6, 50.1e-6, 10e-6)
    sweeps = [(difference, [1.23 + 900 * difference, np.full_like(difference, 6e-6)])]
    with pytest.raises(measure.MeasureError):
        model.amplifier_offset(sweeps, [1.5])


def test_fill_refuses_left_placeholder():
    assert model.fill("a <one> b", {"one": 1}) == "a 1 b"
    with pytest.raises(measure.MeasureError):
        model.fill("a <one> <two>", {"one": 1})


def test_top_cell_is_read_from_schematic():
    text = model.top_cell()
    assert text.lower().startswith(".subckt eggref ")
    assert ".include" not in text


def test_main_without_signoff_variables_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "is not set" in capsys.readouterr().err


def test_main_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main() == 1
    assert "cells.spice does not exist" in capsys.readouterr().err
