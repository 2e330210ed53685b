"""Datasheet."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import datasheet  # noqa: E402
import record  # noqa: E402
from samples import RecordError  # noqa: E402

CASES = Path(__file__).parent / "cases"
CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "top"
deck = "bench/top.sp"

[[bench]]
name = "psrr"
deck = "bench/psrr.sp"

[[spec]]
name = "vref"
figure = "top.vref"
unit = "V"
min = 1.17
max = 1.27

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
unit = "dB"
min = 50
at = {vdd = [1.7, 1.9]}

[[spec]]
name = "supply_current"
figure = "top.idd_ua"
unit = "uA"
max = 40
corners = ["tt"]
reason = "typical only"
"""

# run folders and what their post.log prints
LOGS = {
    "top/tt": "vref = 1.2313\nidd_ua = 24.7\n",
    "top/ss_cold": "vref = 1.2249\nidd_ua = 34.0\n",
    "psrr/tt_vdd_1.7": "psrr_db = 65.9\n",
    "psrr/tt_vdd_1.9": "psrr_db = 66.3\n",
    "psrr/ss_cold_vdd_1.7": "psrr_db = 64.4\n",
    "psrr/ss_cold_vdd_1.9": "psrr_db = 67.2\n",
}


@pytest.fixture
def run(tmp_path):
    config = tmp_path / "eggref.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "report"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    for name, text in LOGS.items():
        (folder / "spec" / name).mkdir(parents=True)
        (folder / "spec" / name / "post.log").write_text(text)
        shutil.copy(CASES / "datasheet_cells.spice", folder / "spec" / name / "cells.spice")
    inputs = datasheet.Inputs(config, folder, [], tmp_path, tmp_path, tmp_path, tmp_path, tmp_path / "datasheet.md")
    return datasheet.SignoffRun(config, folder, inputs)


def lines_of(run, row):
    readings = {corner: run.figure(row.figure, corner, row.unit) for corner in run.corners}
    return datasheet.corner_lines(row, readings, run.corners, run.run_label(row.figure.partition(".")[0]), run.specs)


def test_spread_in_both_orders():
    corners = ["tt", "ss_cold", "ff_hot"]
    assert datasheet.spread({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0}, corners) == (("ss_cold", 1.0), ("ff_hot", 3.0))
    assert datasheet.spread({"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0}, corners) == (("ff_hot", 1.0), ("ss_cold", 3.0))
    assert datasheet.spread({"tt": -1.0, "ss_cold": -3.0, "ff_hot": -2.0}, corners) == (("ss_cold", -3.0), ("tt", -1.0))


def test_spread_tie_takes_the_first_corner():
    assert datasheet.spread({"tt": 1.0, "ss_cold": 1.0}, ["tt", "ss_cold"]) == (("tt", 1.0), ("tt", 1.0))


def test_spread_missing_corner_fails():
    with pytest.raises(RecordError, match="ss_cold"):
        datasheet.spread({"tt": 1.0}, ["tt", "ss_cold"])


def test_min_typ_max_from_values_and_logs(run):
    # VREF is highest at tt, supply current lowest at tt
    vref, = lines_of(run, datasheet.Row("VREF", "top.vref", "V", ".4f", ("vref",)))
    assert (vref.least, vref.typical, vref.greatest) == ("1.2249 (ss_cold)", "1.2313", "1.2313 (tt)")
    current, = lines_of(run, datasheet.Row("Supply current", "top.idd_ua", "uA", ".1f", ("supply_current",)))
    assert (current.least, current.typical, current.greatest) == ("24.7 (tt)", "24.7", "34.0 (ss_cold)")
    assert current.limit == "at most 40 at tt"


def test_min_max_for_each_supply(run):
    low, high = lines_of(run, datasheet.Row("PSRR at 1 kHz", "psrr.psrr_db", "dB", ".1f", ("psrr",)))
    assert (low.conditions, low.least, low.greatest) == ("VDD 1.7 V", "64.4 (ss_cold)", "65.9 (tt)")
    assert (high.conditions, high.least, high.greatest) == ("VDD 1.9 V", "66.3 (tt)", "67.2 (ss_cold)")


def test_figure_names_its_run_and_netlist(run):
    line, = lines_of(run, datasheet.Row("VREF", "top.vref", "V", ".4f"))
    assert line.run == f"signoff run {run.config}, bench top"
    assert line.netlist == "core and pair extracted"
    assert datasheet.netlist_label([], ["eggref_amp"]) == "schematic"
    assert datasheet.netlist_label(["eggref_core"], []) == "extracted layout"


def test_netlist_column_against_cells_fails():
    cells = datasheet.read_cells(CASES / "datasheet_cells.spice")
    with pytest.raises(RecordError, match="schematics of eggref_amp"):
        datasheet.cells_label(cells, "layout")
    with pytest.raises(RecordError, match="every cell extracted"):
        datasheet.cells_label({"eggref_core": True}, "schematic")


def test_missing_figure_fails(run):
    with pytest.raises(RecordError, match="top.start_time_us at tt"):
        run.figure("top.start_time_us", "tt", "us")
    with pytest.raises(RecordError, match="no bench enable"):
        run.figure("enable.start_time_us", "tt", "us")


def test_values_against_run_folder_fails(run):
    (run.folder / "spec" / "top" / "ss_cold" / "post.log").write_text("vref = 1.2400\n")
    with pytest.raises(RecordError, match="run folder printed"):
        run.figure("top.vref", "ss_cold", "V")


def test_wrong_unit_fails(run):
    with pytest.raises(RecordError, match="expected 'mV'"):
        run.figure("top.vref", "tt", "mV")


def test_missing_model_figure_fails(run):
    figures = datasheet.read_model_figures(CASES / "datasheet_model_figures.csv")
    sheet = datasheet.Datasheet.__new__(datasheet.Datasheet)
    sheet.run, sheet.inputs = run, run.inputs
    line, = sheet.model_row(datasheet.Row("G, model", "gain", "", ".3f"), figures)
    assert (line.least, line.typical, line.greatest, line.netlist) == ("7.740 (ss_cold)", "7.760", "7.760 (tt)", "model")
    with pytest.raises(RecordError, match="tc_ppm missing at tt, ss_cold"):
        sheet.model_row(datasheet.Row("TC, model", "tc_ppm", "ppm/C", ".1f"), figures)


def test_missing_report_fails(tmp_path, capsys):
    code = datasheet.main(["--report", str(tmp_path / "none"), "--out", str(tmp_path / "datasheet.md")])
    assert code != 0
    assert "report.json" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("name", [
    "missing.csv",
    "datasheet_model_figures_garbled.csv",
    "datasheet_model_figures_text.csv",
    "datasheet_model_curves.csv",
])
def test_garbled_model_figures_fail(name):
    with pytest.raises(RecordError):
        datasheet.read_model_figures(CASES / name)


@pytest.mark.parametrize("name", ["missing.csv", "datasheet_model_curves_garbled.csv", "datasheet_model_figures.csv"])
def test_garbled_model_curves_fail(name):
    with pytest.raises(RecordError):
        datasheet.read_model_curves(CASES / name)


def test_model_curves_known_answer():
    curves = datasheet.read_model_curves(CASES / "datasheet_model_curves.csv")
    temperature, vref, model = curves["ss_cold"]
    assert list(temperature) == [-40, 40, 125]
    assert list(vref) == [1.2285, 1.2322, 1.2278]
    assert list(model) == [1.2286, 1.2324, 1.2281]


def test_temperature_picture_is_small(tmp_path):
    model = datasheet.read_model_curves(CASES / "datasheet_model_curves.csv")
    bench = {corner: (np.linspace(-40, 125, 166), np.interp(np.linspace(-40, 125, 166), *model[corner][:2]))
             for corner in model}
    size = datasheet.plot_temperature(bench, model, tmp_path / "vref_temperature.png")
    assert 0 < size < record.FIGURE_LIMIT_BYTES
    assert (tmp_path / "vref_temperature.png").stat().st_size == size


@pytest.fixture
def noise_sheet(tmp_path):
    config = tmp_path / "eggref.toml"
    config.write_text(CONFIG + '\n[[bench]]\nname = "noise"\ndeck = "bench/noise.sp"\n')
    folder = tmp_path / "report"
    (folder / "spec" / "noise" / "tt").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_noise_post.log", folder / "spec" / "noise" / "tt" / "post.log")
    shutil.copy(CASES / "datasheet_cells.spice", folder / "spec" / "noise" / "tt" / "cells.spice")
    inputs = datasheet.Inputs(config, folder, [], tmp_path, tmp_path, tmp_path, tmp_path, tmp_path / "datasheet.md")
    sheet = datasheet.Datasheet.__new__(datasheet.Datasheet)
    sheet.run, sheet.inputs = datasheet.SignoffRun(config, folder, inputs), inputs
    return sheet


def test_noise_table_known_answer(noise_sheet):
    shares, netlist = noise_sheet.noise_shares()
    assert (shares[("q1", "1k")], shares[("q1", "low")]) == (43.9727, 66.3938)
    assert (shares[("mirror", "1k")], shares[("mirror", "low")]) == (31.9575, 11.0064)
    assert netlist == "core and pair extracted"

    text = "\n".join(datasheet.noise_lines(shares, noise_sheet.run.config, netlist))
    print(text)
    assert f"(`signoff run {noise_sheet.run.config}`, bench noise, core and pair extracted)" in text
    assert "| Contributor | At 1 kHz (%) | 0.1 to 10 Hz (%) |" in text
    assert "| Q1 | 44.0 | 66.4 |" in text
    assert "| Q2 array | 14.0 | 20.9 |" in text
    assert "| Resistors | 2.5 | 0.0081 |" in text
    assert "| Load mirror | 32.0 | 11.0 |" in text
    assert "| Everything else | 2.3 | 0.062 |" in text


def test_noise_table_that_does_not_add_up_fails(noise_sheet):
    log = noise_sheet.run.folder / "spec" / "noise" / "tt" / "post.log"
    log.write_text(log.read_text().replace("share_low_q2_pct = 20.8939", "share_low_q2_pct = 41.7878"))
    with pytest.raises(RecordError, match="from 0.1 to 10 Hz add up to 120.894%"):
        noise_sheet.noise_shares()


def test_noise_table_missing_group_fails(noise_sheet):
    log = noise_sheet.run.folder / "spec" / "noise" / "tt" / "post.log"
    log.write_text(log.read_text().replace("share_1k_pair_pct", "share_1k_pairs_pct"))
    with pytest.raises(RecordError, match="noise.share_1k_pair_pct at tt"):
        noise_sheet.noise_shares()
