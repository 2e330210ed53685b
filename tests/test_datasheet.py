"""Datasheet."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import datasheet  # noqa: E402
import record  # noqa: E402
from samples import RecordError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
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
    "hold/tt": "vref_peak = 1.285\n",
    "hold/ss_cold": "vref_peak = 1.312\n",
}


def write_config(folder, text=CONFIG):
    """A configuration that includes the limits in text and holds the project's own rows."""
    limits = folder / "eggref.limits.toml"
    limits.write_text(text)
    config = folder / "eggref.toml"
    config.write_text(f'include = "{limits.as_posix()}"\n' + (CASES / "datasheet_own.toml").read_text())
    return config


def inputs_in(folder, config, report, cell_reports=()):
    return datasheet.Inputs(config, report, folder / "eggref_macro.toml", folder / "macro", list(cell_reports),
                            folder, folder, folder, folder, folder / "datasheet.md")


@pytest.fixture
def run(tmp_path):
    config = write_config(tmp_path)
    folder = tmp_path / "report"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    for name, text in LOGS.items():
        (folder / "spec" / name).mkdir(parents=True)
        (folder / "spec" / name / "post.log").write_text(text)
        shutil.copy(CASES / "datasheet_cells.spice", folder / "spec" / name / "cells.spice")
    return datasheet.SignoffRun(config, folder, inputs_in(tmp_path, config, folder))


def lines_of(run, row):
    readings = {corner: run.figure(row.figure, corner, row.unit) for corner in run.corners}
    return datasheet.corner_lines(row, readings, run.corners, run.run_label(row.figure.partition(".")[0]), run.specs, run.own)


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
    assert vref.limit == "1.17 to 1.27"
    current, = lines_of(run, datasheet.Row("Supply current", "top.idd_ua", "uA", ".1f", ("supply_current",)))
    assert (current.least, current.typical, current.greatest) == ("24.7 (tt)", "24.7", "34.0 (ss_cold)")
    assert current.limit == "at most 40 at tt"


def test_min_max_for_each_supply(run):
    low, high = lines_of(run, datasheet.Row("PSRR at 1 kHz", "psrr.psrr_db", "dB", ".1f", ("psrr",)))
    assert (low.conditions, low.least, low.greatest) == ("VDD 1.7 V", "64.4 (ss_cold)", "65.9 (tt)")
    assert (high.conditions, high.least, high.greatest) == ("VDD 1.9 V", "66.3 (tt)", "67.2 (ss_cold)")


def test_row_condition_follows_the_corners(run):
    plain, = lines_of(run, datasheet.Row("Supply current", "top.idd_ua", "uA", ".1f"))
    timed, = lines_of(run, datasheet.Row("Supply current", "top.idd_ua", "uA", ".1f", when="90 us after power-up"))
    assert timed.conditions == f"{plain.conditions}, 90 us after power-up"
    assert (timed.least, timed.greatest) == (plain.least, plain.greatest)
    low, high = lines_of(run, datasheet.Row("PSRR at 1 kHz", "psrr.psrr_db", "dB", ".1f", when="EN high"))
    assert (low.conditions, high.conditions) == ("VDD 1.7 V, EN high", "VDD 1.9 V, EN high")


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
    config = write_config(tmp_path, CONFIG + '\n[[bench]]\nname = "noise"\ndeck = "bench/noise.sp"\n')
    folder = tmp_path / "report"
    (folder / "spec" / "noise" / "tt").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_noise_post.log", folder / "spec" / "noise" / "tt" / "post.log")
    shutil.copy(CASES / "datasheet_cells.spice", folder / "spec" / "noise" / "tt" / "cells.spice")
    inputs = inputs_in(tmp_path, config, folder)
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


def sheet_of(run):
    sheet = datasheet.Datasheet.__new__(datasheet.Datasheet)
    sheet.run, sheet.inputs, sheet.errors, sheet.macro = run, run.inputs, [], None
    return sheet


def test_peak_row_known_answer_with_own_limit(run):
    row = datasheet.Row("VREF peak, held state", "hold.vref_peak", "V", ".3f", ("startup_hold_peak",))
    line, = lines_of(run, row)
    assert (line.least, line.typical, line.greatest) == ("1.285 (tt)", "1.285", "1.312 (ss_cold)")
    assert line.limit == "at most 1.3 (own)"

    # swap the corners' peaks
    (run.folder / "spec" / "hold" / "tt" / "post.log").write_text("vref_peak = 1.312\n")
    (run.folder / "spec" / "hold" / "ss_cold" / "post.log").write_text("vref_peak = 1.285\n")
    line, = lines_of(run, row)
    assert (line.least, line.greatest) == ("1.285 (ss_cold)", "1.312 (tt)")


def test_garbled_peak_fails(run):
    (run.folder / "spec" / "hold" / "ss_cold" / "post.log").write_text("vref_peak = high\n")
    with pytest.raises(RecordError, match="'high' is not a number"):
        run.figure("hold.vref_peak", "ss_cold", "V")


def test_own_rows_leave_out_the_included_limits(run):
    assert datasheet.own_rows(run.config) == {"startup_hold_peak"}
    assert datasheet.limit_text(run.specs, ("vref", "startup_hold_peak"), run.corners, run.own) == "1.17 to 1.27, at most 1.3 (own)"


def test_every_peak_row_holds_the_project_limit(monkeypatch):
    monkeypatch.chdir(ROOT)
    specs, own = record.specs(datasheet.CONFIG), datasheet.own_rows(datasheet.CONFIG)
    corners = [corner["name"] for corner in record.corners(datasheet.CONFIG)]
    peaks = [row for row in datasheet.BENCH_ROWS if row.figure.endswith(".vref_peak")]
    assert sorted({row.figure for row in peaks}) == ["dip.vref_peak", "enable.vref_peak", "hold.vref_peak", "startup.vref_peak", "top.vref_peak"]
    for row in peaks:
        print(row.label, row.limits)
        expected = "at most 1.3 at tt and fs_hot (own)" if row.samples else "at most 1.3 (own)"
        assert datasheet.limit_text(specs, row.limits, corners, own) == expected
    assert datasheet.limit_text(specs, ("vref",), corners, own) == "1.17 to 1.27"


@pytest.fixture
def macro_sheet(run, tmp_path):
    shutil.copy(CASES / "datasheet_macro.toml", run.inputs.macro_config)
    folder = run.inputs.macro_report
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"name": "eggref_macro", "verdict": "PASS", "checks": {}}')
    shutil.copy(CASES / "datasheet_macro_values.csv", folder / "spec" / "values.csv")
    for corner in run.corners:
        (folder / "spec" / "macro" / corner).mkdir(parents=True)
        shutil.copy(CASES / "datasheet_macro_cells.spice", folder / "spec" / "macro" / corner / "cells.spice")
    run.library = ["eggref_core", "eggref_pair", "eggref_amp", "eggref_bias", "eggref_startup"]
    sheet = sheet_of(run)
    sheet.macro = datasheet.SignoffRun(run.inputs.macro_config, folder, run.inputs)
    return sheet


MACRO_ROW = next(row for row in datasheet.BENCH_ROWS if row.source == "macro")


def test_macro_row_known_answer(macro_sheet):
    line, = macro_sheet.bench_row(MACRO_ROW)
    assert line.run == f"signoff run {macro_sheet.inputs.macro_config}, bench macro"
    assert line.netlist == "macro extracted flat"
    assert (line.least, line.typical, line.greatest) == ("1.2286 (ss_cold)", "1.2314", "1.2314 (tt)")
    assert line.limit == "1.17 to 1.27 (own)"

    # raise ss_cold above tt
    values = macro_sheet.macro.folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("1.228555", "1.239555"))
    macro_sheet.macro = datasheet.SignoffRun(macro_sheet.inputs.macro_config, macro_sheet.macro.folder, macro_sheet.inputs)
    line, = macro_sheet.bench_row(MACRO_ROW)
    assert (line.least, line.greatest) == ("1.2314 (tt)", "1.2396 (ss_cold)")


def test_macro_that_places_a_cell_fails(macro_sheet):
    shutil.copy(CASES / "datasheet_macro_cells_placed.spice", macro_sheet.macro.folder / "spec" / "macro" / "ss_cold" / "cells.spice")
    with pytest.raises(RecordError, match="places eggref_core, so it was not extracted flat"):
        macro_sheet.bench_row(MACRO_ROW)


def test_macro_with_other_corners_fails(macro_sheet):
    macro_sheet.macro.corners = ["tt"]
    with pytest.raises(RecordError, match="not those of"):
        macro_sheet.bench_row(MACRO_ROW)


def test_missing_or_garbled_macro_run_fails(macro_sheet):
    values = macro_sheet.macro.folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("1.228555", "nan"))
    with pytest.raises(RecordError, match="not finite"):
        datasheet.SignoffRun(macro_sheet.inputs.macro_config, macro_sheet.macro.folder, macro_sheet.inputs).figure("macro.vref", "ss_cold", "V")
    (macro_sheet.macro.folder / "report.json").unlink()
    with pytest.raises(RecordError, match="report.json: no such file"):
        datasheet.SignoffRun(macro_sheet.inputs.macro_config, macro_sheet.macro.folder, macro_sheet.inputs)
    macro_sheet.macro = None
    with pytest.raises(RecordError, match="macro sign-off run could not be read"):
        macro_sheet.bench_row(MACRO_ROW)


@pytest.fixture
def area_sheet(run):
    folder = run.inputs.config.parent
    shutil.copy(CASES / "datasheet_amp.toml", folder / "eggref_amp.toml")
    shutil.copy(CASES / "datasheet_macro.toml", folder / "eggref_macro.toml")
    return sheet_of(run)


def test_area_rows_known_answer(area_sheet):
    area_sheet.inputs.cell_reports = [CASES / "datasheet_area_amp.json", CASES / "datasheet_area_macro.json"]
    folder = area_sheet.inputs.config.parent.as_posix()
    found = [(line.label, line.typical, line.run) for line in area_sheet.area_rows()]
    assert found == [
        ("Drawn area, amplifier", "17413", f"signoff run {folder}/eggref_amp.toml, check lvs"),
        ("Drawn area, macro", "46949", f"signoff run {folder}/eggref_macro.toml, check lvs"),
    ]


@pytest.mark.parametrize("name, message", [
    ("missing.json", "no such file"),
    ("datasheet_area_garbled.json", "datasheet_area_garbled.json"),
    ("datasheet_area_no_figure.json", "no figure eggref_amp.area_um2"),
])
def test_missing_or_garbled_area_fails(area_sheet, name, message):
    area_sheet.inputs.cell_reports = [CASES / "datasheet_area_amp.json", CASES / name]
    with pytest.raises(RecordError, match=message):
        area_sheet.area_rows()


def test_layout_pictures_cover_every_drawn_cell(run, tmp_path):
    assert sorted(name for name, _, _ in datasheet.LAYOUT_PICTURES) == sorted(f"{cell}.png" for cell in datasheet.CELL_WORDS)
    sheet = sheet_of(run)
    for name, _, _ in datasheet.LAYOUT_PICTURES:
        (tmp_path / name).write_bytes(b"png")
    assert sheet.pictures() == {name: tmp_path / name for name, _, _ in datasheet.LAYOUT_PICTURES}
    assert sheet.errors == []

    # lose one picture
    (tmp_path / "eggref_startup.png").unlink()
    assert sheet.pictures()["eggref_startup.png"] is None
    assert sheet.errors == [f"picture eggref_startup.png: {tmp_path / 'eggref_startup.png'}: no such file"]


def test_cells_sentence_known_answer():
    library = ["eggref_core", "eggref_pair", "eggref_amp", "eggref_bias", "eggref_startup"]
    drawn = datasheet.read_cells(CASES / "datasheet_cells_drawn.spice")
    assert datasheet.cells_sentence(drawn, library) == (
        "The sign-off benches simulate the extracted layout of every cell (core, pair, amplifier, bias and start-up).")
    mixed = datasheet.read_cells(CASES / "datasheet_cells.spice")
    assert datasheet.cells_sentence(mixed, library[:3]) == (
        "The sign-off benches simulate the extracted layouts of the core and pair, and the schematics of the "
        "amplifier with estimated wiring capacitance.")
    with pytest.raises(RecordError, match="the configuration lists eggref_core, eggref_pair, eggref_amp, eggref_bias"):
        datasheet.cells_sentence(mixed, library)


def test_cells_sentence_against_the_rows(run):
    sheet = sheet_of(run)
    line = datasheet.Line("VREF", "five corners", "V", run.run_label("top"), "core and pair extracted")
    assert sheet.describe_cells([line]).startswith("The sign-off benches simulate the extracted layouts of the core and pair")
    line.netlist = "extracted layout"
    with pytest.raises(RecordError, match="VREF .* is on 'extracted layout'"):
        sheet.describe_cells([line])


def test_sampled_peak_known_answer(run):
    values = run.folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "".join(
        f"startup_peak_samples,{corner} sample {sample},{value},V,layout\n"
        for corner, sample, value in [("tt", 1, 1.291), ("tt", 2, 1.317), ("ss_cold", 1, 1.325), ("ss_cold", 2, 1.284)]))
    for corner in run.corners:
        (run.folder / "spec" / "top" / f"{corner}_sample_1").mkdir()
        shutil.copy(CASES / "datasheet_cells_drawn.spice", run.folder / "spec" / "top" / f"{corner}_sample_1" / "cells.spice")
    config = run.inputs.config
    config.write_text(config.read_text() + (
        '\n[[spec]]\nname = "startup_peak_samples"\nfigure = "top.vref_peak"\nunit = "V"\nmax = 1.3\nsamples = 2\n'))
    sheet = sheet_of(datasheet.SignoffRun(config, run.folder, run.inputs))
    row = next(row for row in datasheet.BENCH_ROWS if row.samples)
    line, = sheet.bench_row(row)
    assert (line.least, line.greatest) == ("1.284 (ss_cold sample 2)", "1.325 (ss_cold sample 1)")
    assert (line.conditions, line.netlist, line.limit) == ("2 corners, 2 samples a corner", "extracted layout", "at most 1.3 (own)")
    assert line.run == f"signoff run {run.config}, bench top"


def test_datasheet_target_needs_every_report():
    printed = subprocess.run(["make", "-pn", "-C", str(ROOT), "--eval", "noop:", "noop"],
                             capture_output=True, text=True, check=True).stdout
    rule = next(line for line in printed.splitlines() if line.startswith("datasheet:"))
    assert rule.split()[1:] == ["build/signoff/eggref/report.json", *datasheet.CELL_REPORTS]


def test_missing_macro_report_and_picture_fail(run, tmp_path, capsys):
    code = datasheet.main([
        "--config", str(run.config), "--report", str(run.folder), "--macro-config", str(tmp_path / "eggref_macro.toml"),
        "--macro-report", str(tmp_path / "macro"), "--runs", str(tmp_path), "--readme", str(tmp_path / "README.md"),
        "--pending", str(tmp_path / "pending"), "--pictures", str(tmp_path), "--out", str(tmp_path / "datasheet.md")])
    errors = capsys.readouterr().err
    print(errors)
    assert code == 2
    assert "macro run: " in errors and "picture eggref.png: " in errors
    assert not (tmp_path / "datasheet.md").exists()


LIBRARY = ["eggref_core", "eggref_pair", "eggref_amp", "eggref_bias", "eggref_startup"]


def test_schematic_cells_from_a_quote_or_none():
    print("schematic cells of a record")
    quoted = 'Each figure is from the schematic of every cell that signoff listed ("Schematic of eggref_amp, eggref_bias").'
    assert datasheet.schematic_cells(quoted, "record", LIBRARY) == "core, pair and start-up extracted"
    for text in ("signoff listed no cell as simulated from its schematic, so every figure is from the extracted layout.",
                 "signoff did not list the cells that it simulated from their schematics. A status that says ..."):
        assert datasheet.schematic_cells(text, "record", LIBRARY) == "extracted layout"


def test_schematic_cells_garbled_fails():
    with pytest.raises(RecordError, match="nor say that it listed none"):
        datasheet.schematic_cells("The runs below were made with some netlists.", "record", LIBRARY)
    with pytest.raises(RecordError, match="does not have"):
        datasheet.schematic_cells('("Schematic of eggref_other")', "record", LIBRARY)
