"""Corner and mismatch records."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import corners  # noqa: E402
import mc  # noqa: E402
import record  # noqa: E402
import samples  # noqa: E402
from samples import RecordError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_mean_and_sigma_known_answer():
    assert samples.mean([1.0, 2.0, 4.0, 7.0]) == pytest.approx(3.5, rel=1e-12)
    assert samples.sigma([1.0, 2.0, 4.0, 7.0]) == pytest.approx(math.sqrt(7.0), rel=1e-12)
    assert samples.mean([-1.0, -2.0, -4.0, -7.0]) == pytest.approx(-3.5, rel=1e-12)
    assert samples.sigma([-1.0, -2.0, -4.0, -7.0]) == pytest.approx(math.sqrt(7.0), rel=1e-12)


def test_sigma_of_one_value_fails():
    with pytest.raises(RecordError):
        samples.sigma([1.2])


def test_worst_keeps_sign_in_both_orders():
    assert samples.worst({1: 0.3, 2: -0.4}) == (2, -0.4)
    assert samples.worst({1: -0.4, 2: 0.3}) == (1, -0.4)
    assert samples.worst({1: -0.3, 2: 0.4}) == (2, 0.4)


def test_worst_about_the_mean_in_both_orders():
    assert samples.summary({1: 1230.0, 2: 1236.0, 3: 1229.0})["worst_sample"] == 2
    assert samples.summary({1: 1236.0, 2: 1230.0, 3: 1229.0})["worst_sample"] == 1


def test_worst_tie_takes_the_lowest_sample():
    assert samples.worst({5: 0.2, 3: -0.2}) == (3, -0.2)


def test_bins_known_answer():
    assert samples.bins([0.0, 1.0, 2.0, 3.0, 4.0], 2) == ([0.0, 2.0, 4.0], [2, 3])
    assert samples.bins([4.0, 3.0, 2.0, 1.0, 0.0], 4) == ([0.0, 1.0, 2.0, 3.0, 4.0], [1, 1, 1, 2])


def test_read_samples_known_answer():
    found = samples.read_samples(CASES / "mc_values.csv", "tm_estimate", "ff_hot", 4, "mV")
    assert found == {1: 0.12, 2: -0.41, 3: -0.05, 4: 0.38}
    summary = samples.summary(found, 0.0)
    assert summary["mean"] == pytest.approx(0.01, rel=1e-9)
    assert (summary["worst_sample"], summary["worst"]) == (2, -0.41)


@pytest.mark.parametrize("name, count, unit", [
    ("missing.csv", 4, "mV"),
    ("mc_values_missing_sample.csv", 4, "mV"),
    ("mc_values_garbled.csv", 3, "mV"),
    ("mc_values_nan.csv", 3, "mV"),
    ("mc_values.csv", 3, "mV"),
    ("mc_values.csv", 5, "mV"),
    ("mc_values.csv", 4, "V"),
])
def test_read_samples_bad_input_fails(name, count, unit):
    with pytest.raises(RecordError):
        samples.read_samples(CASES / name, "tm_estimate", "ff_hot", count, unit)


def test_missed_rows_from_the_table():
    _, rows = record.read_table(CASES / "corners_table.md")
    lines = corners.missed_lines(rows)
    assert len(rows) == 5
    assert [line for line in lines if line.startswith("- ")] == [
        "- Box temperature coefficient after extraction: missed on the schematic (stretch) at fs_hot, "
        "32.297 ppm/C against the limit at most 30.",
        "- PSRR at 1 kHz: missed on the schematic at ff_hot_vdd_low vdd=1.7, 36.998 dB against the limit at least 50.",
        "- Model against transistors, Vref over -40 to 125 C: not measured, against the limit at most 2.",
    ]


def test_garbled_table_fails():
    with pytest.raises(RecordError):
        record.read_table(CASES / "corners_table_garbled.md")
    with pytest.raises(RecordError):
        record.read_table(CASES / "missing.md")


def test_signoff_row_line_and_limit():
    rows = record.row_lines([
        "row tm_estimate, met on the schematic: -0.163155 mV (at least -0.5, at most 0.5) at ff_hot sample 2",
    ])
    status, text = rows["tm_estimate"]
    assert status == "met on the schematic"
    assert mc.bounds(mc.limit_of(text)) == {"least": -0.5, "most": 0.5}
    with pytest.raises(RecordError):
        mc.limit_of("3.58 mV at tt")


def test_schematic_note_of_a_whole_run():
    lines = ["PASS  lock", "        note: eggref_amp, eggref_bias: simulated from the SPICE netlist, with no layout extracted"]
    assert record.schematic_note(lines) == "eggref_amp, eggref_bias: simulated from the SPICE netlist"
    assert record.schematic_note(["Not a sign-off. Schematic of eggref_amp; runs in build"]) == "Schematic of eggref_amp"
    assert record.schematic_note(["PASS  lock"]) is None


def test_a_row_with_no_limit_is_not_missed():
    rows = [{"Status": "measured (stretch)"}, {"Status": "missed on the schematic (stretch)"}, {"Status": "met on the schematic"}]
    assert record.missed(rows) == [{"Status": "missed on the schematic (stretch)"}]


# model record

import model as model_record  # noqa: E402


def test_model_printed_reads_name_value_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: core sweep\nvref_error_mv = 0.0028791\ngain = 7.7721\ntc_ppm = -3.5e-2\n")
    assert model_record.printed(log) == {"vref_error_mv": 0.0028791, "gain": 7.7721, "tc_ppm": -0.035}


def test_model_printed_refuses_garbled_empty_and_missing(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("gain = seven\n")
    with pytest.raises(RecordError):
        model_record.printed(garbled)
    empty = tmp_path / "empty.log"
    empty.write_text("error: ngspice failed\n")
    with pytest.raises(RecordError):
        model_record.printed(empty)
    with pytest.raises(RecordError):
        model_record.printed(tmp_path / "missing.log")


def test_model_curves_need_their_columns(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text(",".join(model_record.CURVE_COLUMNS) + "\n-40,1.23,1.2301,0.8,0.7,6.11,2e-05,7.77\n")
    assert model_record.read_curves(good) == [[-40.0, 1.23, 1.2301, 0.8, 0.7, 6.11, 2e-05, 7.77]]
    bad = tmp_path / "bad.csv"
    bad.write_text("temp_c,vref_v\n-40,1.23\n")
    with pytest.raises(RecordError):
        model_record.read_curves(bad)
    with pytest.raises(RecordError):
        model_record.read_curves(tmp_path / "missing.csv")


def test_model_table_refuses_missing_figure():
    figures = {name: 1.0 for name, _, _ in model_record.TABLE}
    assert len(model_record.table({"tt": {"figures": figures}})) == 2 + len(model_record.TABLE)
    del figures["gain"]
    with pytest.raises(RecordError):
        model_record.table({"tt": {"figures": figures}})


def test_model_mismatch_comparison_signs_and_corners():
    rows = [samples_row("VREF", "tt", 5.0), samples_row("Estimate error", "ff_hot", 0.2)]
    results = {"tt": {"figures": {"sigma_vref_mv": 5.5}}, "ff_hot": {"figures": {}}}
    compared = model_record.mismatch_comparison(rows, results)
    assert [round(difference, 6) for _, _, difference in compared] == [10.0]
    results = {"tt": {"figures": {"sigma_vref_mv": 4.0}}}
    compared = model_record.mismatch_comparison(rows, results)
    assert [round(difference, 6) for _, _, difference in compared] == [-20.0]
    assert compared[0][1] == pytest.approx(4.0)


def test_model_mismatch_comparison_needs_a_vref_row():
    with pytest.raises(RecordError, match="no VREF row"):
        model_record.mismatch_comparison([samples_row("Estimate error", "ff_hot", 0.2)], {"ff_hot": {"figures": {}}})


def test_model_mismatch_comparison_refuses_missing_corner():
    with pytest.raises(RecordError):
        model_record.mismatch_comparison([samples_row("VREF", "tt", 5.0)], {"ff_hot": {"figures": {}}})
    with pytest.raises(RecordError):
        model_record.mismatch_comparison([samples_row("VREF", "tt", 5.0)], {"tt": {"figures": {}}})


def samples_row(figure, corner, sigma_mv):
    from eggref import matching
    return matching.RecordRow(figure, corner, 200, 0.0, sigma_mv)


def test_netlist_sentence_names_the_schematics_or_none():
    print("netlist sentence")
    assert "every figure is from the extracted layout" in record.netlist_sentence([None, None])
    text = record.netlist_sentence(["Schematic of eggref_amp", None, "Schematic of eggref_amp"])
    assert text.count("Schematic of eggref_amp") == 1
    assert "extracted layout of every other drawn cell" in text
