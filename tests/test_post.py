"""Bench post-processing on small known inputs."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from eggref import measure, post

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, x, columns):
    rows = [sum(([xi, column[k]] for column in columns), []) for k, xi in enumerate(x)]
    np.savetxt(path, np.array(rows))


def top_files(folder, final, drain_a=0.70, drain_b=0.68):
    time = np.linspace(0, 200e-6, 401)
    vref = np.where(time < 60e-6, final * 1.005, final)
    vref = np.where(time < 10e-6, 0.0, vref)
    flat = np.ones_like(time)
    columns = [vref, -33e-6 * flat, -1e-6 * flat, 1.8 * flat, 1.25 * flat, 0.692 * flat, 0.677 * flat, -0.1 * flat,
               drain_a * flat, drain_b * flat, 0.02 * flat, 3e-12 * flat]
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
    assert found["headroom_bottom_v"] == pytest.approx(1.25 - 0.70 - 4 * measure.thermal_voltage(27))
    assert found["drain_swap_drop_mv"] == pytest.approx(8)
    assert found["kick_gate_v"] == pytest.approx(0.02)
    assert found["kick_current_na"] == pytest.approx(0.003)
    assert found["vref_peak"] == pytest.approx(1.2 * 1.005)
    assert found["power_uw"] == pytest.approx(33 * 1.8)


def test_top_headroom_at_either_drain(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    top_files(tmp_path, 1.2, drain_a=0.66, drain_b=0.71)
    post.top(tmp_path)
    found = figures(capsys)
    assert found["headroom_bottom_v"] == pytest.approx(1.25 - 0.71 - 4 * measure.thermal_voltage(125))
    assert found["drain_swap_drop_mv"] == pytest.approx(33)
    top_files(tmp_path, 1.2, drain_a=0.71, drain_b=0.66)
    post.top(tmp_path)
    found = figures(capsys)
    assert found["headroom_bottom_v"] == pytest.approx(1.25 - 0.71 - 4 * measure.thermal_voltage(125))
    assert found["drain_swap_drop_mv"] == pytest.approx(18)


def test_top_with_eight_columns_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 200e-6, 401)
    write_wrdata(tmp_path / "top.txt", time, [np.ones_like(time)] * 8)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(measure.MeasureError):
        post.top(tmp_path)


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


def startup_files(folder, finals, left=1e-12):
    names = [f"{scenario}{tm}{polarity}" for scenario in (1, 2, 3) for tm in (0, 1) for polarity in (1, 2)]
    time = np.linspace(0, 1.25e-3, 2001)
    for name, final in zip(names, finals):
        flat = np.ones_like(time)
        write_wrdata(folder / f"startup_{name}", time, [final * flat, -33e-6 * flat, left * flat])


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


def test_startup_vref_peak_in_both_orders(tmp_path, capsys):
    finals = [1.2] * 12
    finals[2], finals[9] = 1.25, 1.31
    startup_files(tmp_path, finals)
    post.startup(tmp_path)
    assert figures(capsys)["vref_peak"] == pytest.approx(1.31)
    startup_files(tmp_path, finals[::-1])
    post.startup(tmp_path)
    assert figures(capsys)["vref_peak"] == pytest.approx(1.31)


def test_startup_missing_case(tmp_path):
    startup_files(tmp_path, [1.2] * 11)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_off_known_answer(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 201)
    flat = np.ones_like(time)
    write_wrdata(tmp_path / "off.txt", time, [-2e-6 * flat, -5e-9 * flat, 1.7 * flat])
    post.off(tmp_path)
    found = figures(capsys)
    assert found["idd_off_na"] == pytest.approx(5)
    assert found["power_off_nw"] == pytest.approx(8.5)
    assert found["vref_off_mv"] == pytest.approx(0.002)


def test_startup_push_peak(tmp_path, capsys):
    startup_files(tmp_path, [1.2] * 12)
    post.startup(tmp_path)
    assert figures(capsys)["push_peak_na"] == pytest.approx(1e-3)


def test_startup_current_left_averages_the_ringing(tmp_path, capsys):
    startup_files(tmp_path, [1.2] * 12)
    time = np.linspace(0, 1.25e-3, 2001)
    ringing = 2e-12 + 40e-12 * np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    flat = np.ones_like(time)
    write_wrdata(tmp_path / "startup_312", time, [1.2 * flat, -33e-6 * flat, ringing])
    post.startup(tmp_path)
    assert figures(capsys)["startup_current_na"] == pytest.approx(0.002)


def test_startup_current_left_worst_in_both_orders(tmp_path, capsys):
    for worst in ("101", "312"):
        startup_files(tmp_path, [1.2] * 12)
        time = np.linspace(0, 1.25e-3, 2001)
        flat = np.ones_like(time)
        write_wrdata(tmp_path / f"startup_{worst}", time, [1.2 * flat, -33e-6 * flat, 5e-12 * flat])
        post.startup(tmp_path)
        assert figures(capsys)["startup_current_na"] == pytest.approx(0.005)


def test_startup_current_left_in_either_direction(tmp_path, capsys):
    startup_files(tmp_path, [1.2] * 12, left=-3e-12)
    post.startup(tmp_path)
    assert figures(capsys)["startup_current_na"] == pytest.approx(0.003)


def return_ratio_files(folder, suffix, gain):
    """Double-injection files of a loop with equal output and core impedances, whose return ratio is gain.

    Both injections then see 2 T + 1, and i(vinject) = -(2 T + 1) / (2 T + 2) gives that current ratio.
    """
    frequency = np.logspace(1, 8, 561)
    core = np.ones_like(frequency, dtype=complex)
    ratio = 2 * gain + 1
    branch = -ratio / (1 + ratio)
    rows_voltage = np.column_stack([frequency, (-ratio).real, (-ratio).imag, frequency, core.real, core.imag, frequency, 0 * frequency, 0 * frequency])
    rows_current = np.column_stack([frequency, 0 * frequency, 0 * frequency, frequency, 0 * frequency, 0 * frequency, frequency, branch.real, branch.imag])
    np.savetxt(folder / f"loop_voltage{suffix}.txt", rows_voltage)
    np.savetxt(folder / f"loop_current{suffix}.txt", rows_current)
    return frequency


def loop_files(folder, gain_tm0, gain_tm1):
    frequency = return_ratio_files(folder, "", gain_tm0(np.logspace(1, 8, 561)))
    return_ratio_files(folder, "_tm1", gain_tm1(frequency))
    y = 1 / (1 + 1j * frequency / 5e6)
    np.savetxt(folder / "loop_y.txt", np.column_stack([frequency, y.real, y.imag, frequency, np.ones_like(frequency), 0 * frequency]))
    mirror_files(folder, frequency, 3e6)


def mirror_files(folder, frequency, pole):
    """D1, X and Y of the voltage injection, with D1 a single pole at pole from X - Y."""
    x = 0.02 * np.ones_like(frequency) + 0j
    y = -0.11 * np.ones_like(frequency) + 0j
    d1 = 0.4 * (x - y) / (1 + 1j * frequency / pole)
    columns = []
    for vector in (d1, x, y):
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(folder / "loop_mirror.txt", np.column_stack(columns))


def two_pole(frequency, sign=1.0):
    return sign * 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


def test_loop_margins_at_both_tm_levels(tmp_path, capsys):
    loop_files(tmp_path, two_pole, lambda frequency: 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e5)))
    post.loop(tmp_path)
    found = figures(capsys)
    unity = found["crossover_hz"]
    assert unity == pytest.approx(786e3, rel=0.02)
    assert found["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e6)), abs=0.3)
    unity = found["crossover_hz_tm1"]
    assert found["pm_deg_tm1"] == pytest.approx(180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 3e5)), abs=0.3)
    assert found["pm_deg_tm1"] < found["pm_deg"] - 10


def test_loop_separates_mirror_doublet_and_output_pole(tmp_path, capsys):
    def gain(frequency):
        doublet = (1 + 1j * frequency / 6e6) / (1 + 1j * frequency / 3e6)
        return 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1.5e6) * (1 + 1j * frequency / 5e6)) * doublet

    loop_files(tmp_path, gain, gain)
    post.loop(tmp_path)
    found = figures(capsys)
    assert found["mirror_pole_hz"] == pytest.approx(3e6, rel=0.01)
    assert found["mirror_zero_hz"] == pytest.approx(6e6, rel=0.01)
    assert found["y_pole_hz"] == pytest.approx(5e6, rel=0.01)
    assert found["output_pole_hz"] == pytest.approx(1.5e6, rel=0.03)


def test_loop_output_pole_moves_with_mirror_pole(tmp_path, capsys):
    # a mirror pole read too high leaves more lag to the output pole, so the output pole reads lower
    loop_files(tmp_path, two_pole, two_pole)
    mirror_files(tmp_path, np.logspace(1, 8, 561), 30e6)
    post.loop(tmp_path)
    high = figures(capsys)["output_pole_hz"]
    mirror_files(tmp_path, np.logspace(1, 8, 561), 3e6)
    post.loop(tmp_path)
    assert figures(capsys)["output_pole_hz"] > high


def test_loop_missing_mirror_file_fails(tmp_path):
    loop_files(tmp_path, two_pole, two_pole)
    (tmp_path / "loop_mirror.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.loop(tmp_path)


def test_loop_positive_feedback_at_tm_high_fails(tmp_path, capsys):
    loop_files(tmp_path, two_pole, lambda frequency: two_pole(frequency, -1.0))
    with pytest.raises(measure.MeasureError, match="with TM high.*not negative feedback"):
        post.loop(tmp_path)


def test_loop_missing_tm_high_fails(tmp_path):
    loop_files(tmp_path, two_pole, two_pole)
    (tmp_path / "loop_current_tm1.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.loop(tmp_path)


def sweep_file(path, offset, center_x=0.72, center_y=0.7201, target=1.2, gain=1000.0, bias=-1.02e-6):
    """Open-loop sweep about center_x, Y held at center_y, meeting target where X - Y = offset."""
    drive = center_x + np.linspace(-4e-3, 4e-3, 401)
    vref = np.clip(target + gain * (drive - center_y - offset), 0.03, 1.73)
    write_wrdata(path, drive, [vref, drive, np.full_like(drive, center_y), np.full_like(drive, bias)])


def closed_file(path, **values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def offset_files(folder, vos, estimate, vref_tm0=1.2314):
    gain = measure.OFFSET_GAIN
    closed_file(folder / "offset_closed.txt", vref_tm0=vref_tm0, x_tm0=0.7202, y_tm0=0.7201, supply_tm0=-34e-6,
                bias_tm0=-1.02e-6, vref_tm1=vref_tm0 + 2 * gain * estimate)
    sweep_file(folder / "offset_open.txt", vos, target=vref_tm0)


def test_offset_known_answer(tmp_path, capsys):
    offset_files(tmp_path, vos=0.3e-3, estimate=0.2e-3)
    post.offset(tmp_path)
    found = figures(capsys)
    assert found["vos_mv"] == pytest.approx(0.3, abs=1e-6)
    assert found["estimate_mv"] == pytest.approx(0.2, abs=1e-6)
    assert found["estimate_error_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert found["mirror_share_mv"] == pytest.approx(0.1, abs=1e-6)
    assert found["idd_ua"] == pytest.approx(34)
    assert found["bias_supply_ua"] == pytest.approx(1.02)
    assert found["bias_walk_pct"] == 0
    offset_files(tmp_path, vos=-0.3e-3, estimate=-0.2e-3)
    post.offset(tmp_path)
    found = figures(capsys)
    assert found["vos_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert found["estimate_error_mv"] == pytest.approx(0.1, abs=1e-6)


def test_offset_unstarted_loop_fails(tmp_path):
    offset_files(tmp_path, vos=0.3e-3, estimate=0.2e-3, vref_tm0=0.02)
    with pytest.raises(measure.MeasureError, match="started"):
        post.offset(tmp_path)


def test_offset_bias_walk_fails(tmp_path):
    offset_files(tmp_path, vos=0.3e-3, estimate=0.2e-3)
    sweep_file(tmp_path / "offset_open.txt", 0.3e-3, target=1.2314, bias=-1.04e-6)
    with pytest.raises(measure.MeasureError, match="bias current"):
        post.offset(tmp_path)


def test_offset_missing_closed_loop_fails(tmp_path):
    offset_files(tmp_path, vos=0.3e-3, estimate=0.2e-3)
    (tmp_path / "offset_closed.txt").write_text("vref_tm0 = 1.2314\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        post.offset(tmp_path)


def sign_files(folder, shift_tm0=1e-3, shift_tm1=-1e-3, applied=1e-3, gain_tm0=1000.0, gain_tm1=1000.0, walk_tm0=0.0, walk_tm1=0.0, latched_tm1=None,
               device="pair", applied_mirror=1e-3):
    """Sign-check results of a pair whose offset moves by shift_tm0 at TM low and shift_tm1 at TM high under the
    shift of device, pair A or mirror device 1."""
    gain = 7.8
    sources = (applied, 0.0) if device == "pair" else (0.0, applied_mirror)
    for step, scale in enumerate((0.0, 1.0)):
        vos_tm0, vos_tm1 = 0.1e-3 + scale * shift_tm0, -0.1e-3 + scale * shift_tm1
        vref_tm0, vref_tm1 = 1.2314 - gain * vos_tm0, 1.2314 - gain * vos_tm1
        if latched_tm1 is not None:
            vref_tm1 = latched_tm1
        closed_file(folder / f"sign_closed{step}", vref_tm0=vref_tm0, x_tm0=0.7202, y_tm0=0.7201, bias_tm0=-1.02e-6,
                    applied=scale * sources[0], applied_mirror=scale * sources[1], vref_tm1=vref_tm1, bias_tm1=-1.02e-6)
        sweep_file(folder / f"sign_open_tm0_{step}", vos_tm0, target=vref_tm0, gain=gain_tm0, bias=-1.02e-6 * (1 + walk_tm0))
        sweep_file(folder / f"sign_open_tm1_{step}", vos_tm1, target=vref_tm1, gain=gain_tm1, bias=-1.02e-6 * (1 + walk_tm1))


def test_sign_known_answer(tmp_path, capsys):
    sign_files(tmp_path)
    post.sign(tmp_path)
    found = figures(capsys)
    assert found["estimate_shift_mv"] == pytest.approx(7.8 / measure.OFFSET_GAIN, rel=1e-5)
    assert found["vos_shift_mv"] == pytest.approx(1.0, abs=1e-6)
    assert found["vos_shift_tm1_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert found["offset_gain"] == pytest.approx(7.8)
    assert found["bias_walk_pct"] == 0


def test_mirror_sign_known_answer(tmp_path, capsys):
    sign_files(tmp_path, shift_tm0=0.6e-3, shift_tm1=-0.6e-3, device="mirror")
    post.mirror_sign(tmp_path)
    found = figures(capsys)
    assert found["vos_shift_mirror_mv"] == pytest.approx(0.6, abs=1e-6)
    assert found["estimate_shift_mirror_mv"] == pytest.approx(0.6 * 7.8 / measure.OFFSET_GAIN, rel=1e-5)
    assert found["mirror_tracking"] == pytest.approx(7.8 / measure.OFFSET_GAIN, rel=1e-5)
    assert found["loop_sign_tm1"] == 1


def test_mirror_unswapped_reads_no_tracking(tmp_path, capsys):
    sign_files(tmp_path, shift_tm0=0.6e-3, shift_tm1=0.6e-3, device="mirror")
    post.mirror_sign(tmp_path)
    assert figures(capsys)["mirror_tracking"] == pytest.approx(0, abs=1e-6)


def test_mirror_sign_follows_the_shift(tmp_path, capsys):
    sign_files(tmp_path, shift_tm0=-0.3e-3, shift_tm1=0.3e-3, device="mirror")
    post.mirror_sign(tmp_path)
    found = figures(capsys)
    assert found["vos_shift_mirror_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert found["mirror_tracking"] == pytest.approx(7.8 / measure.OFFSET_GAIN, rel=1e-5)


def test_mirror_without_shift_fails(tmp_path):
    sign_files(tmp_path, shift_tm0=0.0, shift_tm1=0.0, device="mirror")
    with pytest.raises(measure.MeasureError, match="too small"):
        post.mirror_sign(tmp_path)


def test_mirror_source_not_applied_fails(tmp_path):
    sign_files(tmp_path, shift_tm0=0.6e-3, shift_tm1=-0.6e-3, device="mirror", applied_mirror=0.0)
    with pytest.raises(measure.MeasureError, match="gate source .applied_mirror"):
        post.mirror_sign(tmp_path)
    sign_files(tmp_path, device="pair")
    with pytest.raises(measure.MeasureError, match="gate source"):
        post.mirror_sign(tmp_path)


def test_sign_bias_walk_worst_in_both_orders(tmp_path, capsys):
    sign_files(tmp_path, walk_tm0=0.005, walk_tm1=0.002)
    post.sign(tmp_path)
    assert figures(capsys)["bias_walk_pct"] == pytest.approx(0.5)
    sign_files(tmp_path, walk_tm0=-0.002, walk_tm1=-0.005)
    post.sign(tmp_path)
    assert figures(capsys)["bias_walk_pct"] == pytest.approx(0.5)
    sign_files(tmp_path, walk_tm1=0.015)
    with pytest.raises(measure.MeasureError, match="sign_open_tm1_0.*bias current"):
        post.sign(tmp_path)


def test_sign_without_swap_reads_far_out(tmp_path, capsys):
    sign_files(tmp_path, shift_tm1=1e-3)
    post.sign(tmp_path)
    found = figures(capsys)
    assert found["estimate_shift_mv"] == pytest.approx(0, abs=1e-6)
    assert found["vos_shift_tm1_mv"] == pytest.approx(1.0, abs=1e-6)


def test_sign_positive_feedback_at_tm_high_reads_minus_one(tmp_path, capsys):
    sign_files(tmp_path, gain_tm1=-1000.0)
    post.sign(tmp_path)
    assert figures(capsys)["loop_sign_tm1"] == -1
    sign_files(tmp_path)
    post.sign(tmp_path)
    assert figures(capsys)["loop_sign_tm1"] == 1


def test_sign_latched_at_tm_high_reads_minus_one(tmp_path, capsys):
    for level in (1.64, 0.01):
        sign_files(tmp_path, latched_tm1=level)
        post.sign(tmp_path)
        found = figures(capsys)
        assert found["loop_sign_tm1"] == -1
        assert "estimate_shift_mv" not in found
        assert found["vos_shift_mv"] == pytest.approx(1.0, abs=1e-6)


def test_sign_positive_feedback_at_tm_low_fails(tmp_path):
    sign_files(tmp_path, gain_tm0=-1000.0)
    with pytest.raises(measure.MeasureError, match="sign_open_tm0_0.*downward"):
        post.sign(tmp_path)


def test_sign_source_not_applied_fails(tmp_path):
    sign_files(tmp_path, applied=0.0)
    with pytest.raises(measure.MeasureError, match="gate source"):
        post.sign(tmp_path)
    sign_files(tmp_path, applied=-1e-3)
    with pytest.raises(measure.MeasureError, match="gate source"):
        post.sign(tmp_path)
    sign_files(tmp_path, device="mirror")
    with pytest.raises(measure.MeasureError, match="gate source"):
        post.sign(tmp_path)


def test_sign_missing_sweep_fails(tmp_path):
    sign_files(tmp_path)
    (tmp_path / "sign_open_tm1_1").unlink()
    with pytest.raises(measure.MeasureError):
        post.sign(tmp_path)


def test_top_start_time(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    top_files(tmp_path, 1.2)
    post.top(tmp_path)
    # VREF steps from 0 to 1.206 V over one 0.5 us step near 10 us, and enters the 1% band at 1.188 V
    time = np.linspace(0, 200e-6, 401)
    last_zero = 1e6 * time[time < 10e-6][-1]
    assert figures(capsys)["start_time_us"] == pytest.approx(last_zero + 0.5 * 1.188 / 1.206, rel=1e-5)
    top_files(tmp_path, 0.01)
    post.top(tmp_path)
    assert figures(capsys)["start_time_us"] == pytest.approx(200)


def psrr_files(folder, transfer, frequency=None):
    """Supply sweep with VREF/VDD = transfer(f), and a 1 kHz loop of return ratio 100 (equal impedances)."""
    if frequency is None:
        frequency = 10 * 10 ** (np.arange(61) / 10)
    vref = transfer(frequency)
    np.savetxt(folder / "psrr_sweep.txt", np.column_stack([frequency, vref.real, vref.imag, frequency, np.ones_like(frequency), 0 * frequency]))
    ratio = 2 * 100 + 1
    branch = -ratio / (1 + ratio)
    np.savetxt(folder / "psrr_voltage.txt", [[1e3, -ratio, 0, 1e3, 1, 0, 1e3, 0, 0]])
    np.savetxt(folder / "psrr_current.txt", [[1e3, 0, 0, 1e3, 0, 0, 1e3, branch, 0]])


def test_psrr_known_answer(tmp_path, capsys):
    # a zero at 2 kHz above a 1e-3 floor
    psrr_files(tmp_path, lambda frequency: 1e-3 * (1 + 1j * frequency / 2e3))
    post.psrr(tmp_path)
    found = figures(capsys)
    assert found["psrr_db"] == pytest.approx(-20 * np.log10(1e-3 * abs(1 + 0.5j)), rel=1e-5)
    assert found["psrr_10k_db"] == pytest.approx(-20 * np.log10(1e-3 * abs(1 + 5j)), rel=1e-5)
    assert found["psrr_100k_db"] == pytest.approx(-20 * np.log10(1e-3 * abs(1 + 50j)), rel=1e-5)
    assert found["loop_gain_db"] == pytest.approx(40)
    assert found["open_loop_attenuation_db"] == pytest.approx(found["psrr_db"] - 20 * np.log10(101), rel=1e-5)


def test_psrr_between_sweep_points(tmp_path, capsys):
    # a power law reads exactly at 1 kHz from points that straddle it
    psrr_files(tmp_path, lambda frequency: 1e-4 * (frequency / 1e3) ** 0.7 + 0j, frequency=np.logspace(1, 7, 37) * 1.07)
    post.psrr(tmp_path)
    found = figures(capsys)
    assert found["psrr_db"] == pytest.approx(80, rel=1e-5)
    assert found["psrr_100k_db"] == pytest.approx(80 - 20 * 0.7 * 2, rel=1e-5)


def test_psrr_sweep_short_of_100k_fails(tmp_path):
    psrr_files(tmp_path, lambda frequency: 1e-3 + 0 * frequency, frequency=np.logspace(1, 4.5, 30))
    with pytest.raises(measure.MeasureError):
        post.psrr(tmp_path)


def test_psrr_missing_sweep_fails(tmp_path):
    psrr_files(tmp_path, lambda frequency: 1e-3 + 0 * frequency)
    (tmp_path / "psrr_sweep.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.psrr(tmp_path)


# Eggref's groups in tests/cases/noise_groups_*: instance, its vector's stem, group, power at 1 kHz in
# 1e-14 V^2/Hz, and shape. Dummies make no noise, the swap gates and the start-up's pnp and comparator fall in the rest.
PNP = "qsky130_fd_pr__pnp_05v5_w3p40l3p40"
NOISE_DEVICES = [
    ("xdut.xcore.x2", f"onoise_q.xdut.xcore.x2.{PNP}", "q1", 36.0, "flicker"),
    *((f"xdut.xcore.x{k}", f"onoise_q.xdut.xcore.x{k}.{PNP}", "q2", 3.0, "white") for k in (1, 3, 11)),
    ("xdut.xcore.x0", f"onoise_q.xdut.xcore.x0.{PNP}", "rest", 0.0, "white"),
    *((f"xdut.xcore.x{k}", f"onoise_r.xdut.xcore.x{k}.{part}", "resistors", 0.25, "white") for k in range(4, 10) for part in ("rbody", "rhead")),
    *((f"xdut.xcore.x10", f"onoise_r.xdut.xcore.x10.{part}", "resistors", 0.0, "white") for part in ("rbody", "rhead")),
    *((f"xdut.xamp.xrz", f"onoise_r.xdut.xamp.xrz.{part}", "resistors", 0.5, "white") for part in ("rbody", "rhead")),
    *((f"xdut.xpair.x{k}", f"onoise.m.xdut.xpair.x{k}.msky130_fd_pr__pfet_01v8_lvt", "pair", 2.0, "flicker") for k in (0, 1, 3)),
    ("xdut.xpair.x2", "onoise.m.xdut.xpair.x2.msky130_fd_pr__pfet_01v8_lvt", "rest", 0.0, "white"),
    *((f"xdut.xpair.x{k}", f"onoise.m.xdut.xpair.x{k}.msky130_fd_pr__nfet_01v8", "rest", 0.25, "white") for k in range(4, 8)),
    ("xdut.xpair.x8", "onoise.m.xdut.xpair.x8.msky130_fd_pr__nfet_01v8", "rest", 0.0, "white"),
    ("xdut.xamp.xmload1", "onoise.m.xdut.xamp.xmload1.msky130_fd_pr__nfet_01v8", "mirror", 12.0, "flicker"),
    ("xdut.xamp.xmload2", "onoise.m.xdut.xamp.xmload2.msky130_fd_pr__nfet_01v8", "mirror", 8.0, "flicker"),
    ("xdut.xamp.xmdrive1", "onoise.m.xdut.xamp.xmdrive1.msky130_fd_pr__nfet_01v8", "rest", 1.0, "white"),
    ("xdut.xamp.xmtail1", "onoise.m.xdut.xamp.xmtail1.msky130_fd_pr__pfet_01v8", "rest", 0.5, "white"),
    ("xdut.xstartup.xqsense", f"onoise_q.xdut.xstartup.xqsense.{PNP}", "rest", 0.5, "white"),
    ("xdut.xstartup.xmcx", "onoise.m.xdut.xstartup.xmcx.msky130_fd_pr__pfet_01v8_lvt", "rest", 1.0, "white"),
    ("xdut.xstartup.xmcm1", "onoise.m.xdut.xstartup.xmcm1.msky130_fd_pr__nfet_01v8", "rest", 0.0, "white"),
    ("ren", "onoise_ren", "rest", 1.0, "white"),
]
NOISE_GROUPS = ["q1", "q2", "resistors", "pair", "mirror", "rest"]


def band_power(power, shape, low, high):
    """Exact band power of a white or 1/f density given by its power at 1 kHz."""
    return power * (high - low if shape == "white" else 1e3 * np.log(high / low))


def group_powers(low=None, high=None, scale=None):
    """Power of each group at 1 kHz, or over the band from low to high, in 1e-14 V^2/Hz or 1e-14 V^2."""
    found = dict.fromkeys(NOISE_GROUPS, 0.0)
    for _, _, group, power, shape in NOISE_DEVICES:
        power *= (scale or {}).get(group, 1.0)
        found[group] += power if low is None else band_power(power, shape, low, high)
    return found


def noise_files(folder, scale=None, drop=(), cells=None):
    """Noise plot of the devices in NOISE_DEVICES, each power scaled by its group's factor in scale.

    The vectors of the instances in drop are left out of the plot and of its total.
    """
    frequency = 0.1 * 10 ** (np.arange(71) / 10)
    columns = {"frequency": frequency, "inoise_spectrum": np.ones_like(frequency)}
    total = np.zeros_like(frequency)
    for path, stem, group, power, shape in NOISE_DEVICES:
        if path in drop:
            continue
        power = 1e-14 * power * (scale or {}).get(group, 1.0) * (1e3 / frequency if shape == "flicker" else np.ones_like(frequency))
        columns[stem] = np.sqrt(power)
        columns[stem + ("_1overf" if shape == "flicker" else "_thermal")] = np.sqrt(power)
        total += power
    columns["onoise_spectrum"] = np.sqrt(total)
    header = " frequency " + " ".join(columns)
    np.savetxt(folder / "noise_devices.txt", np.column_stack([frequency] + list(columns.values())), header=header, comments="")
    write_wrdata(folder / "noise_spectrum.txt", frequency, [np.sqrt(total)])
    shutil.copy(CASES / "noise_groups_run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(cells if cells is not None else NOISE_CELLS)


NOISE_CELLS = (CASES / "noise_groups_cells.spice").read_text()


def test_noise_known_answer(tmp_path, capsys):
    noise_files(tmp_path)
    post.noise(tmp_path)
    found = figures(capsys)
    spot = sum(group_powers().values())
    assert found["spot_1k_nv"] == pytest.approx(1e9 * np.sqrt(1e-14 * spot), rel=1e-5)
    assert found["rms_01_10_uv"] == pytest.approx(1e6 * np.sqrt(1e-14 * sum(group_powers(0.1, 10).values())), rel=1e-5)
    # Allow 0.1% above 10 Hz, because the integrator takes each step of the sweep as one power law,
    # which the total's white and 1/f mix misses by about 0.02%.
    wide = group_powers(10, 1e5)
    assert found["rms_10_100k_uv"] == pytest.approx(1e6 * np.sqrt(1e-14 * sum(wide.values())), rel=1e-3)
    assert found["resistor_share_pct"] == pytest.approx(100 * wide["resistors"] / sum(wide.values()), rel=1e-3)


def test_noise_groups_known_answer(tmp_path, capsys):
    # 36 of 80 at 1 kHz is Q1's, white Q2 and flicker mirror far apart below 10 Hz
    noise_files(tmp_path)
    post.noise(tmp_path)
    found = figures(capsys)
    spot, low = group_powers(), group_powers(0.1, 10)
    assert spot["q1"] == 36 and sum(spot.values()) == 80
    for group in NOISE_GROUPS:
        print(f"checking {group}: {found[f'share_1k_{group}_pct']:.4f}% at 1 kHz, {found[f'share_low_{group}_pct']:.4f}% below 10 Hz")
        assert found[f"share_1k_{group}_pct"] == pytest.approx(100 * spot[group] / sum(spot.values()), rel=1e-5)
        assert found[f"share_low_{group}_pct"] == pytest.approx(100 * low[group] / sum(low.values()), rel=1e-5)
    assert sum(found[f"share_1k_{group}_pct"] for group in NOISE_GROUPS) == pytest.approx(100, rel=1e-5)
    assert sum(found[f"share_low_{group}_pct"] for group in NOISE_GROUPS) == pytest.approx(100, rel=1e-5)


def test_noise_groups_follow_their_devices(tmp_path, capsys):
    # Q1 and Q2 traded: four times Q2's power and a quarter of Q1's
    noise_files(tmp_path, scale={"q1": 0.25, "q2": 4.0})
    post.noise(tmp_path)
    found = figures(capsys)
    spot = group_powers(scale={"q1": 0.25, "q2": 4.0})
    assert (spot["q1"], spot["q2"]) == (9.0, 36.0)
    assert found["share_1k_q1_pct"] == pytest.approx(100 * 9 / 80, rel=1e-5)
    assert found["share_1k_q2_pct"] == pytest.approx(100 * 36 / 80, rel=1e-5)


@pytest.mark.parametrize("old, new, group", [
    ("X2 VSS VSS X ", "X2 VSS VSS net_2_1_40 ", "q1"),
    ("net_7_5_101 sky130_fd_pr__pnp", "VSS sky130_fd_pr__pnp", "q2"),
    ("gate_", "net_gate_", "pair"),
    ("sky130_fd_pr__nfet_01v8 W=48", "sky130_fd_pr__nfet_05v0_nvt W=48", "mirror"),
])
def test_noise_group_found_empty_fails(tmp_path, old, new, group):
    noise_files(tmp_path, cells=NOISE_CELLS.replace(old, new))
    with pytest.raises(measure.MeasureError, match=f"group {group} holds no instance"):
        post.noise(tmp_path)


def test_noise_silent_resistors_print_zero_and_fail(tmp_path, capsys):
    noise_files(tmp_path, scale={"resistors": 0.0})
    with pytest.raises(measure.MeasureError, match="group resistors makes no noise"):
        post.noise(tmp_path)
    captured = capsys.readouterr()
    assert "resistor_share_pct = 0\n" in captured.out
    assert "no noise" in captured.err


def test_noise_silent_mirror_fails(tmp_path):
    noise_files(tmp_path, scale={"mirror": 0.0})
    with pytest.raises(measure.MeasureError, match="group mirror makes no noise"):
        post.noise(tmp_path)


def test_noise_unit_without_vector_fails(tmp_path):
    noise_files(tmp_path, drop=("xdut.xcore.x3",))
    with pytest.raises(measure.MeasureError, match="xdut.xcore.x3 of the group q2 has no noise vector"):
        post.noise(tmp_path)


def test_noise_second_core_fails(tmp_path):
    noise_files(tmp_path)
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace("Xpair X Y", "Xcore2 VREF X Y VSS eggref_core\nXpair X Y"))
    with pytest.raises(measure.MeasureError, match="2 instances of eggref_core"):
        post.noise(tmp_path)


def test_noise_without_poly_resistors_fails(tmp_path):
    noise_files(tmp_path, cells=NOISE_CELLS.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"))
    with pytest.raises(measure.MeasureError, match="no sky130_fd_pr__res_high_po"):
        post.noise(tmp_path)


@pytest.mark.parametrize("name", ["cells.spice", "run.sp", "noise_devices.txt"])
def test_noise_missing_input_fails(tmp_path, name):
    noise_files(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        post.noise(tmp_path)


def test_noise_garbled_devices_fails(tmp_path):
    noise_files(tmp_path)
    path = tmp_path / "noise_devices.txt"
    text = path.read_text()
    assert "e-07" in text
    path.write_text(text.replace("e-07", "e-07x", 1))
    with pytest.raises(measure.MeasureError):
        post.noise(tmp_path)


def line_files(folder, slope, start=1.8, dip=None):
    up = np.arange(start, 1.9 + 1e-9, 0.01)
    down = np.arange(start, 1.7 - 1e-9, -0.01)
    for name, supply in (("line_up.txt", up), ("line_down.txt", down)):
        vref = 1.2313 + slope * (supply - 1.8)
        if dip is not None:
            vref = np.where(np.isclose(supply, dip), 0.02, vref)
        write_wrdata(folder / name, supply, [vref])


def test_line_known_answer_either_slope(tmp_path, capsys):
    for slope in (107e-6, -107e-6):
        line_files(tmp_path, slope)
        post.line(tmp_path)
        found = figures(capsys)
        assert found["regulation_uv_per_v"] == pytest.approx(107)
        assert found["vref_span_uv"] == pytest.approx(21.4)


def test_line_from_either_end(tmp_path, capsys):
    for start in (1.7, 1.9):
        line_files(tmp_path, 107e-6, start=start)
        post.line(tmp_path)
        assert figures(capsys)["regulation_uv_per_v"] == pytest.approx(107)


def test_line_unstarted_point_fails(tmp_path):
    line_files(tmp_path, 107e-6, dip=1.75)
    with pytest.raises(measure.MeasureError, match="did not start"):
        post.line(tmp_path)


def test_line_short_sweep_fails(tmp_path):
    line_files(tmp_path, 107e-6)
    write_wrdata(tmp_path / "line_down.txt", np.array([1.8, 1.75]), [np.array([1.2313, 1.2313])])
    with pytest.raises(measure.MeasureError, match="covers"):
        post.line(tmp_path)


def enable_files(folder, final, delay=3e-6, peak=None):
    """VREF rising linearly over 2 us, delay after the EN edge's midpoint at 5.05 us, with an optional spike at 7 us."""
    time = np.linspace(0, 160e-6, 3201)
    vref = final * np.clip((time - 5.05e-6 - delay) / 2e-6, 0, 1)
    if peak is not None:
        vref[np.argmin(np.abs(time - 7e-6))] = peak
    write_wrdata(folder / "enable.txt", time, [vref, np.full_like(time, -34e-6)])


def test_enable_known_answer(tmp_path, capsys):
    enable_files(tmp_path, 1.2313)
    post.enable(tmp_path)
    found = figures(capsys)
    assert found["start_time_us"] == pytest.approx(3 + 2 * 0.99, rel=1e-5)
    assert found["settle_error_pct"] == 0
    assert found["vref"] == pytest.approx(1.2313)
    assert found["idd_ua"] == pytest.approx(34)


def test_enable_overshoot(tmp_path, capsys):
    enable_files(tmp_path, 1.2313, peak=1.74)
    post.enable(tmp_path)
    found = figures(capsys)
    assert found["vref_peak"] == pytest.approx(1.74)
    assert found["start_time_us"] == pytest.approx(3 + 2 * 0.99, rel=1e-5)


def test_enable_late_start(tmp_path, capsys):
    # the ramp runs from 54.05 to 56.05 us, so it is 1.05 us in at the settling point of 55.1 us
    enable_files(tmp_path, 1.2313, delay=49e-6)
    post.enable(tmp_path)
    found = figures(capsys)
    assert found["settle_error_pct"] == pytest.approx(100 * (1 - 1.05e-6 / 2e-6), rel=1e-5)
    assert found["start_time_us"] == pytest.approx(49 + 2 * 0.99, rel=1e-5)


def test_enable_dead_reference(tmp_path, capsys):
    enable_files(tmp_path, 0.004)
    post.enable(tmp_path)
    found = figures(capsys)
    assert found["settle_error_pct"] == 100
    assert found["start_time_us"] == pytest.approx(160 - 5.05)


def test_enable_short_run_fails(tmp_path):
    time = np.linspace(0, 60e-6, 601)
    write_wrdata(tmp_path / "enable.txt", time, [np.full_like(time, 1.2), np.full_like(time, -34e-6)])
    with pytest.raises(measure.MeasureError, match="before the settling point"):
        post.enable(tmp_path)


def amp_files(folder, gain, vref=1.23):
    return_ratio_files(folder, "", gain(np.logspace(1, 8, 561)))
    np.savetxt(folder / "amp_op.txt", np.array([[0.0, vref]]))


def test_amp_margin_known_answer(tmp_path, capsys):
    amp_files(tmp_path, two_pole)
    post.amp(tmp_path)
    found = figures(capsys)
    unity = found["crossover_hz"]
    assert unity == pytest.approx(786e3, rel=0.02)
    assert found["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e6)), abs=0.3)
    assert found["vref_op"] == pytest.approx(1.23)


def test_amp_positive_feedback_fails(tmp_path):
    amp_files(tmp_path, lambda frequency: two_pole(frequency, sign=-1.0))
    with pytest.raises(measure.MeasureError):
        post.amp(tmp_path)


def test_amp_not_started_fails(tmp_path):
    amp_files(tmp_path, two_pole, vref=0.02)
    with pytest.raises(measure.MeasureError, match="did not start"):
        post.amp(tmp_path)


def test_amp_missing_operating_point_fails(tmp_path):
    amp_files(tmp_path, two_pole)
    (tmp_path / "amp_op.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.amp(tmp_path)


# supply dips: twelve dips a run, as the dip bench draws them
DIP_SCHEDULE = [(1.6, 10e-6, 0.5e-6), (1.5, 10e-6, 0.5e-6), (1.4, 10e-6, 0.5e-6), (1.3, 10e-6, 0.5e-6), (1.2, 10e-6, 0.5e-6),
                (1.1, 10e-6, 0.5e-6), (0.9, 10e-6, 0.5e-6), (1.4, 100e-6, 0.5e-6), (1.3, 100e-6, 0.5e-6), (0.9, 100e-6, 0.5e-6),
                (1.3, 100e-6, 5e-6), (1.2, 10e-6, 20e-6)]


def dip_file(path, bumps=(), schedule=DIP_SCHEDULE, full=1.8, settle=None):
    """A run of the dip bench whose VREF rises by height just after the supply returns from dip index."""
    time = np.arange(0, 2100e-6, 100e-9)
    supply = np.minimum(time / 10e-6, 1.0) * full
    vref = np.full_like(time, 1.23)
    start = 80e-6
    for index, (low, length, edge) in enumerate(schedule):
        bottom = start + edge
        back = bottom + length + edge
        depth = np.interp(time, [start, bottom, bottom + length, back], [full, low, low, full])
        supply = np.where((time > start) & (time < back), depth, supply)
        for bump_index, height in bumps:
            if bump_index == index:
                vref = vref + height * np.exp(-((time - back - 1e-6) / 0.5e-6) ** 2)
        if settle is not None and settle[0] == index:
            vref = np.where((time > back) & (time < back + 60e-6), 1.23 * (1 + settle[1] / 100), vref)
        start = back + 120e-6
    write_wrdata(path, time, [vref, supply])


def test_dip_known_answer(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    dip_file(tmp_path / "dip_0", bumps=[(3, 0.04), (10, 0.01)], settle=(5, 0.3))
    dip_file(tmp_path / "dip_1", bumps=[(8, 0.02), (11, 0.06)])
    post.dip(tmp_path)
    found = figures(capsys)
    assert found["vref_peak"] == pytest.approx(1.27, abs=2e-4)
    assert found["peak_dip_low_v"] == pytest.approx(1.3)
    assert found["peak_dip_us"] == pytest.approx(10.9, abs=0.1)
    assert found["peak_dip_tm"] == 0
    assert found["vref_peak_slow"] == pytest.approx(1.29, abs=2e-4)
    assert found["peak_dip_low_v_slow"] == pytest.approx(1.2)
    assert found["peak_dip_tm_slow"] == 1
    assert found["worst_settle_error_pct"] == pytest.approx(0.3, rel=1e-3)


def test_dip_worst_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    dip_file(tmp_path / "dip_0", bumps=[(9, 0.05), (10, 0.02)], settle=(1, 0.2))
    dip_file(tmp_path / "dip_1", bumps=[(0, 0.03), (11, 0.01)], settle=(2, 0.6))
    post.dip(tmp_path)
    found = figures(capsys)
    assert found["vref_peak"] == pytest.approx(1.28, abs=2e-4)
    assert (found["peak_dip_low_v"], found["peak_dip_tm"]) == (pytest.approx(0.9), 0)
    assert found["peak_dip_us"] == pytest.approx(100.9, abs=0.1)
    assert found["vref_peak_slow"] == pytest.approx(1.25, abs=2e-4)
    assert found["peak_dip_tm_slow"] == 0
    assert found["worst_settle_error_pct"] == pytest.approx(0.6, rel=1e-3)
    dip_file(tmp_path / "dip_0", bumps=[(0, 0.03), (11, 0.01)], settle=(2, 0.6))
    dip_file(tmp_path / "dip_1", bumps=[(9, 0.05), (10, 0.02)], settle=(1, 0.2))
    post.dip(tmp_path)
    found = figures(capsys)
    assert found["vref_peak"] == pytest.approx(1.28, abs=2e-4)
    assert found["peak_dip_tm"] == 1
    assert found["peak_dip_tm_slow"] == 1
    assert found["worst_settle_error_pct"] == pytest.approx(0.6, rel=1e-3)


def test_dip_runs_without_slow_edges_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    fast = [(low, length, 0.5e-6) for low, length, _ in DIP_SCHEDULE]
    dip_file(tmp_path / "dip_0", schedule=fast)
    dip_file(tmp_path / "dip_1", schedule=fast)
    with pytest.raises(measure.MeasureError, match="no dip with a slow edge"):
        post.dip(tmp_path)


def test_dip_count_must_match(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    dip_file(tmp_path / "dip_0")
    dip_file(tmp_path / "dip_1", schedule=DIP_SCHEDULE[:-1])
    with pytest.raises(measure.MeasureError, match="found 11 supply dips"):
        post.dip(tmp_path)


def test_dip_missing_run_or_supply_fails(tmp_path, monkeypatch):
    dip_file(tmp_path / "dip_0")
    dip_file(tmp_path / "dip_1")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_VDD"):
        post.dip(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "dip_1").unlink()
    with pytest.raises(measure.MeasureError):
        post.dip(tmp_path)
