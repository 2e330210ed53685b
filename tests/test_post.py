"""Bench post-processing on small known inputs."""

from pathlib import Path

import numpy as np
import pytest

from eggref import measure, post

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, x, columns):
    rows = [sum(([xi, column[k]] for column in columns), []) for k, xi in enumerate(x)]
    np.savetxt(path, np.array(rows))


def top_files(folder, final):
    time = np.linspace(0, 200e-6, 401)
    vref = np.where(time < 60e-6, final * 1.005, final)
    vref = np.where(time < 10e-6, 0.0, vref)
    flat = np.ones_like(time)
    columns = [vref, -33e-6 * flat, -1e-6 * flat, 1.8 * flat, 1.25 * flat, 0.7 * flat, 0.68 * flat, -0.1 * flat]
    write_wrdata(folder / "top.txt", time, columns)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_top_known_answer(tmp_path, capsys, monkeypatch):
    top_files(tmp_path, 1.2)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post.top(tmp_path)
    found = figures(capsys)
    assert found["vref"] == pytest.approx(1.2)
    assert found["settle_error_pct"] == pytest.approx(0.5)
    assert found["idd_ua"] == pytest.approx(33)
    assert found["headroom_top_v"] == pytest.approx(1.8 - 1.25 - 0.1)
    assert found["headroom_bottom_v"] == pytest.approx(1.25 - 0.7 - 4 * measure.thermal_voltage(27))


def test_top_dead_reference(tmp_path, capsys, monkeypatch):
    top_files(tmp_path, 0.01)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post.top(tmp_path)
    found = figures(capsys)
    assert found["start_error_pct"] == 100
    assert found["settle_error_pct"] == pytest.approx(0.5)


def test_top_garbled_input(tmp_path, monkeypatch):
    (tmp_path / "top.txt").write_text((CASES / "top_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(measure.MeasureError):
        post.top(tmp_path)


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "top"]) == 1
    assert post.main(["post", "nosuchbench"]) == 2


def startup_files(folder, finals):
    names = [f"{scenario}{tm}{polarity}" for scenario in (1, 2, 3) for tm in (0, 1) for polarity in (1, 2)]
    time = np.linspace(0, 1.25e-3, 2001)
    for name, final in zip(names, finals):
        flat = np.ones_like(time)
        write_wrdata(folder / f"startup_{name}", time, [final * flat, -33e-6 * flat, 1e-12 * flat])


def test_startup_worst_in_both_orders(tmp_path, capsys):
    finals = [1.2] * 12
    finals[0], finals[11] = 1.05, 1.35
    startup_files(tmp_path, finals)
    post.startup(tmp_path)
    found = figures(capsys)
    assert found["worst_settle_error_pct"] == 100
    assert found["vref_final_min"] == pytest.approx(1.05)
    assert found["vref_final_max"] == pytest.approx(1.35)
    startup_files(tmp_path, finals[::-1])
    post.startup(tmp_path)
    found = figures(capsys)
    assert found["vref_final_min"] == pytest.approx(1.05)
    assert found["vref_final_max"] == pytest.approx(1.35)


def test_startup_missing_case(tmp_path):
    startup_files(tmp_path, [1.2] * 11)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_off_known_answer(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 201)
    flat = np.ones_like(time)
    write_wrdata(tmp_path / "off.txt", time, [-2e-6 * flat, -5e-9 * flat])
    post.off(tmp_path)
    found = figures(capsys)
    assert found["idd_off_na"] == pytest.approx(5)
    assert found["vref_off_mv"] == pytest.approx(0.002)


def test_startup_push_peak(tmp_path, capsys):
    startup_files(tmp_path, [1.2] * 12)
    post.startup(tmp_path)
    assert figures(capsys)["push_peak_na"] == pytest.approx(1e-3)
