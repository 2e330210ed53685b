"""Short tests of the bench measurements: known answers, both orders, bad input."""

import math

import numpy as np
import pytest

from eggref import measure


def test_settle_error_known_answer():
    time = np.array([0.0, 50e-6, 60e-6, 100e-6])
    vref = np.array([0.0, 1.0, 1.212, 1.2])
    assert measure.settle_error_pct(time, vref, 60e-6) == pytest.approx(1.0)


def test_settle_error_sign_does_not_matter():
    time = np.array([0.0, 60e-6, 100e-6])
    assert measure.settle_error_pct(time, np.array([0, 1.188, 1.2]), 60e-6) == pytest.approx(1.0)
    assert measure.settle_error_pct(time, np.array([0, 1.212, 1.2]), 60e-6) == pytest.approx(1.0)


def test_settle_error_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_error_pct(np.array([0.0, 50e-6]), np.array([0.0, 1.2]), 60e-6)


def test_dead_reference_counts_as_full_error():
    time = np.array([0.0, 60e-6, 100e-6])
    assert measure.start_error_pct(time, np.array([0.0, 0.004, 0.004]), 60e-6) == 100.0
    assert measure.start_error_pct(time, np.array([0.0, 1.8, 1.8]), 60e-6) == 100.0
    assert measure.start_error_pct(time, np.array([0.0, 1.2, 1.2]), 60e-6) == 0.0


def test_final_mean_weights_by_time():
    # The dense steps at the end must not outweigh the wide step before them (a plain mean gives 2.5).
    time = np.array([0.0, 80e-6, 90e-6, 99e-6, 99.5e-6, 100e-6])
    current = np.array([5.0, 1.0, 1.0, 3.0, 3.0, 3.0])
    assert measure.final_mean(time, current, 10e-6) == pytest.approx(2.1)
    assert measure.final_mean(time, current, 20e-6) == pytest.approx(1.55)
    assert measure.final_mean(time, current, 1e-6) == pytest.approx(3.0)


def test_final_mean_longer_than_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.final_mean([0.0, 5e-6], [1.0, 1.0], 10e-6)


def test_box_tc_known_answer():
    temperature = np.array([-40.0, 40.0, 125.0])
    vref = np.array([1.199, 1.201, 1.2])
    assert measure.box_tc_ppm(temperature, vref) == pytest.approx(1e6 * 0.002 / (1.2 * 165))


def test_box_tc_needs_a_sweep():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27.0, 27.0, 27.0], [1.2, 1.2, 1.2])


def test_double_injection_recovers_the_loop_gain():
    # amplifier gain a behind output impedance zo, core impedance zc: T = a zc / (zo + zc)
    a, zo, zc = 100.0, 20e3, 50e3
    voltage_ratio = a + zo / zc
    current_ratio = (a + 1) * zc / zo
    assert measure.double_injection(voltage_ratio, current_ratio) == pytest.approx(a * zc / (zo + zc))


def test_crossover_of_one_pole_loop():
    frequency = np.logspace(1, 8, 2000)
    gain = 1000 / (1 + 1j * frequency / 1e3)
    unity, margin = measure.crossover(frequency, gain)
    assert unity == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_crossover_of_two_pole_loop():
    frequency = np.logspace(1, 8, 4000)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    unity, margin = measure.crossover(frequency, gain)
    assert unity == pytest.approx(786e3, rel=0.02)
    lag = math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    assert margin == pytest.approx(180 - lag, abs=0.3)


def test_crossover_never_reached_fails():
    frequency = np.logspace(1, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency, 1000 / (1 + 1j * frequency / 1e9))


def test_poles_of_two_pole_loop():
    frequency = np.logspace(1, 9, 8000)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    dominant = measure.corner_frequency(frequency, gain)
    assert dominant == pytest.approx(1e3, rel=0.01)
    assert measure.second_pole(frequency, gain, dominant) == pytest.approx(1e6, rel=0.02)


def test_poles_in_either_order():
    frequency = np.logspace(1, 9, 8000)
    gain = 1000 / ((1 + 1j * frequency / 2e5) * (1 + 1j * frequency / 3e3))
    dominant = measure.corner_frequency(frequency, gain)
    assert dominant == pytest.approx(3e3, rel=0.02)
    assert measure.second_pole(frequency, gain, dominant) == pytest.approx(2e5, rel=0.05)


def test_corner_frequency_needs_a_fall():
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(np.array([1.0, 10.0, 100.0]), np.array([1.0, 0.99, 0.98]))


def test_offset_estimate_sign():
    # VREF falls by G for each volt of VOS, and TM high reverses the pair's VOS
    gain, vos = 7.75, 0.8e-3
    vref_tm0, vref_tm1 = 1.2 - gain * vos, 1.2 + gain * vos
    assert measure.offset_estimate(vref_tm1, vref_tm0, gain) == pytest.approx(vos)
    assert measure.offset_estimate(vref_tm0, vref_tm1, gain) == pytest.approx(-vos)


def test_offset_estimate_rejects_a_signed_gain():
    with pytest.raises(measure.MeasureError):
        measure.offset_estimate(1.2, 1.19, -7.75)


def test_crossover_rejects_positive_feedback():
    # The same one-pole loop with its sign turned would otherwise read a 270 degree margin.
    frequency = np.logspace(1, 8, 2000)
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.crossover(frequency, -1000 / (1 + 1j * frequency / 1e3))
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.crossover(frequency, -1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6)))


def test_single_crossing_known_answer():
    assert measure.single_crossing([0.0, 1.0, 2.0], [0.0, 10.0, 20.0], 15.0) == pytest.approx(1.5)
    assert measure.single_crossing([0.0, 1.0, 2.0], [20.0, 10.0, 0.0], 15.0, rising=False) == pytest.approx(0.5)
    assert measure.single_crossing([0.0, 1.0, 2.0, 3.0], [0.0, 15.0, 15.0, 20.0], 15.0) == pytest.approx(1.0)


def test_single_crossing_against_the_sign_fails():
    with pytest.raises(measure.MeasureError, match="downward"):
        measure.single_crossing([0.0, 1.0, 2.0], [20.0, 10.0, 0.0], 15.0)
    with pytest.raises(measure.MeasureError, match="upward"):
        measure.single_crossing([0.0, 1.0, 2.0], [0.0, 10.0, 20.0], 15.0, rising=False)


def test_single_crossing_twice_fails():
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.single_crossing([0.0, 1.0, 2.0, 3.0], [0.0, 20.0, 10.0, 0.0], 15.0)
    with pytest.raises(measure.MeasureError, match="3 times"):
        measure.single_crossing([0.0, 1.0, 2.0, 3.0], [0.0, 20.0, 10.0, 20.0], 15.0)


def test_single_crossing_never_or_touching_fails():
    with pytest.raises(measure.MeasureError, match="never"):
        measure.single_crossing([0.0, 1.0], [0.0, 1.0], 5.0)
    with pytest.raises(measure.MeasureError, match="never"):
        measure.single_crossing([0.0, 1.0, 2.0], [0.0, 5.0, 0.0], 5.0)


def open_sweep(offset, center=0.72, gain=1000.0):
    """VREF of an open-loop sweep that meets 1.2 V where X - Y = offset, Y held at center."""
    drive = center + np.linspace(-4e-3, 4e-3, 401)
    vref = np.clip(1.2 + gain * (drive - center - offset), 0.03, 1.73)
    return drive, vref, np.full_like(drive, center)


def test_open_loop_offset_known_answer():
    for offset in (0.4e-3, -0.4e-3):
        drive, vref, held = open_sweep(offset)
        found, walk = measure.open_loop_offset(drive, vref, held, np.full_like(drive, 1e-6), 1.2, 1e-6)
        assert found == pytest.approx(offset, abs=1e-9)
        assert walk == 0


def test_open_loop_bias_walk_fails():
    drive, vref, held = open_sweep(0.4e-3)
    for step in (1.02, 0.98):
        bias = np.where(drive > 0.721, step * 1e-6, 1e-6)
        with pytest.raises(measure.MeasureError, match="bias current"):
            measure.open_loop_offset(drive, vref, held, bias, 1.2, 1e-6)
    bias = np.where(drive > 0.721, 1.005e-6, 1e-6)
    _, walk = measure.open_loop_offset(drive, vref, held, bias, 1.2, 1e-6)
    assert walk == pytest.approx(0.005)


def test_open_loop_crossing_twice_fails():
    drive, vref, held = open_sweep(0.4e-3)
    vref = np.where(drive > 0.7225, 1.0, vref)
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.open_loop_offset(drive, vref, held, np.full_like(drive, 1e-6), 1.2, 1e-6)


def test_open_loop_positive_feedback_fails():
    drive, vref, held = open_sweep(0.4e-3, gain=-1000.0)
    with pytest.raises(measure.MeasureError, match="downward"):
        measure.open_loop_offset(drive, vref, held, np.full_like(drive, 1e-6), 1.2, 1e-6)


def test_walk_needs_a_reference():
    assert measure.walk([1.0, 1.1, 0.8], 1.0) == pytest.approx(0.2)
    assert measure.walk([1.0, 0.9, 1.2], 1.0) == pytest.approx(0.2)
    assert measure.walk([-1.0, -0.9, -1.2], -1.0) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        measure.walk([1.0], 0.0)


def test_headroom_bottom_takes_the_higher_drain():
    margin = 4 * measure.thermal_voltage(27)
    assert measure.headroom_bottom(1.25, 0.70, 0.66, 27) == pytest.approx(1.25 - 0.70 - margin)
    assert measure.headroom_bottom(1.25, 0.66, 0.70, 27) == pytest.approx(1.25 - 0.70 - margin)
    assert measure.headroom_bottom(1.25, 0.70, 0.66, 125) == pytest.approx(1.25 - 0.70 - 4 * 8.617333e-5 * 398.15)


def test_drain_swap_drop_takes_the_larger_side():
    assert measure.drain_swap_drop(0.700, 0.692, 0.690, 0.687) == pytest.approx(0.008)
    assert measure.drain_swap_drop(0.690, 0.687, 0.700, 0.692) == pytest.approx(0.008)
    assert measure.drain_swap_drop(0.684, 0.692, 0.690, 0.687) == pytest.approx(0.008)


def test_read_values_known_answer(tmp_path):
    path = tmp_path / "closed.txt"
    path.write_text("vref_tm0 = 1.231441e+00\nbias_tm0 = -1.02e-06\n\n")
    assert measure.read_values(path, ["bias_tm0", "vref_tm0"]) == {"bias_tm0": -1.02e-06, "vref_tm0": 1.231441}


@pytest.mark.parametrize("text", ["vref_tm0 = 1.2\n", "vref_tm0 = 1.2\nbias_tm0 = x\n", "vref_tm0 = 1.2\nbias_tm0 = nan\n",
                                  "vref_tm0 1.2\nbias_tm0 = 1e-6\n", "vref_tm0 = 1.2\nvref_tm0 = 1.3\nbias_tm0 = 1e-6\n"])
def test_read_values_bad_input(tmp_path, text):
    path = tmp_path / "closed.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_values(path, ["vref_tm0", "bias_tm0"])


def test_read_values_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_values(tmp_path / "absent.txt", ["vref_tm0"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 0\n1 x 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_read_wrdata_wrong_width(tmp_path):
    path = tmp_path / "narrow.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1000 0.5 -0.25 1000 2 1\n")
    frequency, (first, second) = measure.read_wrdata(path, 2, complex_values=True)
    assert frequency[0] == 1000
    assert first[0] == 0.5 - 0.25j
    assert second[0] == 2 + 1j
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 3, complex_values=True)


def test_crossing_sign_both_directions():
    assert measure.crossing_sign([0.0, 1.0, 2.0], 1.5) == 1
    assert measure.crossing_sign([2.0, 1.0, 0.0], 1.5) == -1
    assert measure.crossing_sign([0.0, 1.5, 2.0], 1.5) == 1


def test_crossing_sign_needs_one_pass():
    with pytest.raises(measure.MeasureError):
        measure.crossing_sign([0.0, 2.0, 0.0], 1.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing_sign([0.0, 1.0], 1.5)
