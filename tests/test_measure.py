"""Short tests of the bench measurements: known answers, both orders, bad input."""

import math
from pathlib import Path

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


def test_settle_error_mean_known_answer():
    time = np.linspace(0, 100e-6, 1001)
    current = np.where(time < 50e-6, 1.1, 1.0)
    assert measure.settle_error_mean_pct(time, current, 40e-6, 5e-6) == pytest.approx(10)
    assert measure.settle_error_mean_pct(time, current, 90e-6, 5e-6) == pytest.approx(0)


def test_settle_error_mean_averages_ringing():
    time = np.linspace(0, 100e-6, 1001)
    ringing = 1.0 + 0.05 * np.where(np.arange(time.size) % 2, 1, -1)
    assert measure.settle_error_pct(time, ringing, 60.1e-6) == pytest.approx(100 * 0.1 / 0.95)
    assert measure.settle_error_mean_pct(time, ringing, 60.1e-6, 5e-6) < 0.2


def test_settle_error_mean_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_error_mean_pct([0.0, 10e-6, 20e-6], [1.0, 1.0, 1.0], 4e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_error_mean_pct([0.0, 10e-6, 20e-6], [1.0, 1.0, 1.0], 25e-6, 5e-6)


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


def ramp_and_overshoot():
    """Rises to 1.0 by 10 us, or overshoots to 1.1 at 5 us and falls back to 1.0 at 15 us."""
    time = np.linspace(0, 50e-6, 101)
    rising = np.clip(time / 10e-6, 0, 1)
    overshoot = np.where(time < 5e-6, 1.1 * time / 5e-6, np.maximum(1.1 - 0.1 * (time - 5e-6) / 10e-6, 1.0))
    return time, rising, overshoot


def test_settle_time_known_answer():
    time, rising, overshoot = ramp_and_overshoot()
    assert measure.settle_time(time, rising, 0.0, 0.01) == pytest.approx(9.9e-6)
    assert measure.settle_time(time, rising, 2e-6, 0.01) == pytest.approx(7.9e-6)
    assert measure.settle_time(time, rising, 0.0, 0.02) == pytest.approx(9.8e-6)
    assert measure.settle_time(time, overshoot, 0.0, 0.01) == pytest.approx(14e-6)
    assert measure.settle_time(time, rising, 20e-6, 0.01) == 0.0


def test_settle_time_bad_input_fails():
    time, rising, _ = ramp_and_overshoot()
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, rising, 60e-6, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0 * rising, 0.0, 0.01)


def test_start_time_of_a_dead_reference_is_the_whole_run():
    time, rising, _ = ramp_and_overshoot()
    assert measure.start_time(time, 1.2 * rising, 5e-6, 0.01) == pytest.approx(4.9e-6)
    assert measure.start_time(time, 0.004 * rising, 5e-6, 0.01) == pytest.approx(45e-6)
    assert measure.start_time(time, 1.8 * rising, 5e-6, 0.01) == pytest.approx(45e-6)


def test_line_regulation_is_a_magnitude():
    supply = np.array([1.7, 1.8, 1.9])
    assert measure.line_regulation(supply, np.array([1.2300, 1.2301, 1.2302]), 1.7, 1.9) == pytest.approx(1e-3)
    assert measure.line_regulation(supply, np.array([1.2302, 1.2301, 1.2300]), 1.7, 1.9) == pytest.approx(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.line_regulation(supply, np.array([1.23, 1.23, 1.23]), 1.6, 1.9)


def test_log_interpolate_follows_a_power_law():
    frequency = np.array([100.0, 10e3])
    assert measure.log_interpolate(frequency, 1 / np.sqrt(frequency), 1e3) == pytest.approx(1 / np.sqrt(1e3))
    assert measure.log_interpolate(frequency, np.sqrt(frequency), 1e3) == pytest.approx(np.sqrt(1e3))
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate(frequency, np.sqrt(frequency), 20e3)
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate(frequency, np.array([1.0, 0.0]), 1e3)


def decade_sweep():
    """Frequencies as ngspice steps them: 10 a decade from 0.1 Hz to 1 MHz, by repeated products."""
    return 0.1 * 10 ** (np.arange(71) / 10)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = decade_sweep()
    density = np.full_like(frequency, 100e-9)
    assert measure.band_rms(frequency, density, 10, 1e5) == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    assert measure.band_rms(frequency, density, 15, 3.3e3) == pytest.approx(100e-9 * math.sqrt(3.3e3 - 15), rel=1e-9)
    assert measure.band_power(frequency, 2 * density, 10, 1e5) == pytest.approx(4e-14 * (1e5 - 10), rel=1e-9)


def test_flicker_noise_integrates_to_coefficient_times_root_log_ratio():
    frequency = decade_sweep()
    coefficient = 1e-6
    density = coefficient / np.sqrt(frequency)
    assert measure.band_rms(frequency, density, 0.1, 10) == pytest.approx(coefficient * math.sqrt(math.log(100)), rel=1e-9)
    assert measure.band_rms(frequency, density, 0.37, 720) == pytest.approx(coefficient * math.sqrt(math.log(720 / 0.37)), rel=1e-9)


def test_noise_band_outside_the_spectrum_fails():
    frequency = decade_sweep()
    density = np.full_like(frequency, 100e-9)
    for low, high in ((0.05, 10), (10, 2e6), (10, 10), (100, 10)):
        with pytest.raises(measure.MeasureError):
            measure.band_rms(frequency, density, low, high)


def test_noise_spectrum_garbled_fails():
    frequency = decade_sweep()
    density = np.full_like(frequency, 100e-9)
    density[30] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.band_rms(frequency, density, 10, 1e5)
    with pytest.raises(measure.MeasureError):
        measure.band_rms(frequency[::-1], density[::-1], 10, 1e5)


def test_read_named_columns(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency frequency onoise_spectrum onoise_r1\n 1 1 2e-9 1e-9\n 10 10 3e-9 2e-9\n")
    columns = measure.read_named_columns(path)
    assert list(columns) == ["frequency", "onoise_spectrum", "onoise_r1"]
    assert columns["onoise_r1"][1] == 2e-9


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n 1 2e-9\n", " frequency onoise_spectrum\n 1 2e-9\n 10 x\n",
                                  " frequency onoise_spectrum\n 1 2e-9 3\n 10 1e-9 3\n", " frequency frequency\n 1 1\n 10 11\n"])
def test_read_named_columns_bad_input(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_named_columns(path)


def test_read_named_columns_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_named_columns(tmp_path / "absent.txt")


def test_device_totals_drop_the_generators():
    names = ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_r.x1.rbody", "onoise_r.x1.rbody_thermal",
             "onoise_r.x1.rbody_1overf", "onoise.m.x2.mnfet", "onoise.m.x2.mnfet.id", "onoise.m.x2.mnfet.1overf", "onoise_ren"]
    assert measure.device_totals(names) == ["onoise.m.x2.mnfet", "onoise_r.x1.rbody", "onoise_ren"]


TOP_DECK = """* run
.include cells.spice
.subckt eggref VDD VSS VREF
Xcore VREF VSS eggref_core
Xbias VDD VSS eggref_bias
.ends eggref
xdut VDD 0 VREF eggref
XLOAD VREF 0 sky130_fd_pr__res_high_po w=2 l=10
.control
xcore is no instance here
.endc
"""

CELLS = """.subckt eggref_core VREF VSS
X1 VREF A VSS sky130_fd_pr__res_high_po w=2 l=10
X10 A VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
* X11 A VSS VSS sky130_fd_pr__res_high_po w=2 l=10
.ends eggref_core
.subckt eggref_bias VDD VSS
XR1 VDD B VSS sky130_fd_pr__res_high_po
+ w=0.35 l=15.5
XM1 B B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 $ XR9 B VSS VSS sky130_fd_pr__res_high_po
.ends eggref_bias
.subckt eggref_unused A B
XR2 A B B sky130_fd_pr__res_high_po w=2 l=10
.ends eggref_unused
"""


def test_model_instances_walks_the_hierarchy():
    found = measure.Netlist(TOP_DECK, [CELLS]).of_model("sky130_fd_pr__res_high_po")
    assert sorted(found) == ["xdut.xbias.xr1", "xdut.xcore.x1", "xload"]
    assert measure.Netlist(TOP_DECK, [CELLS]).of_model("sky130_fd_pr__pnp_05v5_W3p40L3p40") == ["xdut.xcore.x10"]
    assert measure.Netlist(TOP_DECK, []).of_model("sky130_fd_pr__res_high_po") == ["xload"]


def test_model_instances_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.Netlist("+ w=2\n", [])
    with pytest.raises(measure.MeasureError):
        measure.Netlist("xdut w=2\n", [])


def noise_columns(resistor=3e-9, pnp=4e-9):
    """A noise plot of one resistor (x1) beside a pnp (x10), each white, with their generators."""
    frequency = decade_sweep()
    flat = np.ones_like(frequency)
    columns = {"frequency": frequency,
               "onoise_r.xdut.xcore.x1.rbody": resistor * flat, "onoise_r.xdut.xcore.x1.rbody_thermal": resistor * flat,
               "onoise_r.xdut.xcore.x1.rbody_1overf": 0 * flat,
               "onoise_q.xdut.xcore.x10.qpnp": pnp * flat, "onoise_q.xdut.xcore.x10.qpnp_ic": pnp * flat}
    columns["onoise_spectrum"] = math.hypot(resistor, pnp) * flat
    return columns


def test_noise_share_known_answer():
    share, matched = measure.noise_share(noise_columns(), ["xdut.xcore.x1"], 10, 1e5)
    assert share == pytest.approx(9 / 25)
    assert matched == 1
    share, _ = measure.noise_share(noise_columns(), ["xdut.xcore.x10"], 10, 1e5)
    assert share == pytest.approx(16 / 25)
    share, _ = measure.noise_share(noise_columns(resistor=0.0), ["xdut.xcore.x1"], 10, 1e5)
    assert share == 0


def test_noise_share_that_does_not_add_up_fails():
    columns = noise_columns()
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.01
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.noise_share(columns, ["xdut.xcore.x1"], 10, 1e5)


def test_noise_share_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no noise vector"):
        measure.noise_share(noise_columns(), ["xdut.xcore.x2"], 10, 1e5)
    columns = noise_columns()
    del columns["onoise_spectrum"]
    with pytest.raises(measure.MeasureError):
        measure.noise_share(columns, ["xdut.xcore.x1"], 10, 1e5)


CASES = Path(__file__).parent / "cases"


def eggref_netlist():
    return measure.Netlist((CASES / "noise_groups_run.sp").read_text(), [(CASES / "noise_groups_cells.spice").read_text()])


def test_netlist_names_nets_from_the_top():
    netlist = eggref_netlist()
    devices = {device.path: device for device in netlist.devices}
    assert devices["xdut.xcore.x2"].nets == ("0", "0", "xdut.x")
    assert devices["xdut.xcore.x1"].nets == ("0", "0", "xdut.xcore.net_7_5_101")
    assert devices["xdut.xcore.x1"].model == "sky130_fd_pr__pnp_05v5_w3p40l3p40"
    assert devices["xdut.xamp.xmload2"].nets == ("0", "xdut.d1", "xdut.xamp.mirror_2", "0")
    assert devices["xdut.xpair.x0"].cells == ("xdut", "xdut.xpair")
    assert devices["xdut.xamp.xmtail1"].nets[2:] == ("vdd", "vdd")
    assert "xdut.xcore.c0" not in devices
    pair = netlist.only("eggref_pair")
    assert pair == "xdut.xpair"
    assert (netlist.net(pair, "D1"), netlist.net(pair, "gate_a")) == ("xdut.d1", "xdut.xpair.gate_a")
    assert [device.path for device in netlist.inside(netlist.only("eggref_startup"))] == \
        ["xdut.xstartup.xqsense", "xdut.xstartup.xmcx", "xdut.xstartup.xmcm1"]


def test_netlist_reached_stops_at_the_ports():
    netlist = eggref_netlist()
    core = netlist.only("eggref_core")
    stops = {netlist.net(core, port) for port in ("x", "vref", "vss")}
    found = netlist.reached(netlist.net(core, "y"), "sky130_fd_pr__res_high_po", stops)
    assert found == {"xdut.y", "xdut.xcore.net_12_7_89", "xdut.xcore.net_30_9_83", "xdut.xcore.net_7_5_101"}
    # without the stop at VREF the walk runs on into R1 and halts at X
    found = netlist.reached(netlist.net(core, "y"), "sky130_fd_pr__res_high_po", stops - {"vref"})
    assert {"vref", "xdut.xcore.net_4_9_83"} <= found and "xdut.x" not in found


def test_netlist_bad_input_fails():
    cells = (CASES / "noise_groups_cells.spice").read_text()
    with pytest.raises(measure.MeasureError, match="3 nets to eggref_core, which has 4 ports"):
        measure.Netlist("xcore VREF X Y eggref_core\n", [cells])
    with pytest.raises(measure.MeasureError, match="0 instances of eggref_pair"):
        measure.Netlist("xcore VREF X Y 0 eggref_core\n", [cells]).only("eggref_pair")
    with pytest.raises(measure.MeasureError, match="2 instances of eggref_core"):
        measure.Netlist("xa VREF X Y 0 eggref_core\nxb VREF X Y 0 eggref_core\n", [cells]).only("eggref_core")
    with pytest.raises(measure.MeasureError, match="includes itself"):
        measure.Netlist("xa A loop\n", [".subckt loop A\nxb A loop\n.ends\n"])


def group_columns(q1=4e-9, q2=2e-9, load=1e-9):
    """Q1 in 1/f (x1, 4 nV/rtHz at 1 kHz), two white Q2 units (x2, x3), and a white load outside both."""
    frequency = decade_sweep()
    flicker, flat = np.sqrt(1e3 / frequency), np.ones_like(frequency)
    columns = {"frequency": frequency,
               "onoise_q.xdut.xcore.x1.qpnp": q1 * flicker, "onoise_q.xdut.xcore.x1.qpnp_1overf": q1 * flicker,
               "onoise_q.xdut.xcore.x2.qpnp": q2 * flat, "onoise_q.xdut.xcore.x3.qpnp": q2 * flat,
               "onoise_r.xload.rbody": load * flat}
    columns["onoise_spectrum"] = np.sqrt(q1 ** 2 * flicker ** 2 + 2 * q2 ** 2 + load ** 2) * flat
    return columns


def test_noise_groups_known_answer():
    shares = measure.noise_groups(group_columns(), {"q1": ["xdut.xcore.x1"], "q2": ["xdut.xcore.x2", "xdut.xcore.x3"]}, 1e3, (0.1, 10))
    assert list(shares) == ["q1", "q2", "rest"]

    # 16, 8 and 1 (1e-18 V^2/Hz) at 1 kHz; below 10 Hz 16e3 ln 100 against 9.9 times 8 and 1
    assert [spot for spot, _ in shares.values()] == pytest.approx([16 / 25, 8 / 25, 1 / 25], rel=1e-9)
    low = [16e3 * math.log(100), 8 * 9.9, 9.9]
    assert [band for _, band in shares.values()] == pytest.approx([part / sum(low) for part in low], rel=1e-9)

    # the groups named the other way round
    shares = measure.noise_groups(group_columns(), {"q2": ["xdut.xcore.x2", "xdut.xcore.x3"], "q1": ["xdut.xcore.x1"]}, 1e3, (0.1, 10))
    assert (shares["q1"][0], shares["q2"][0]) == pytest.approx((16 / 25, 8 / 25), rel=1e-9)


def test_noise_groups_between_sweep_points():
    # 1/f at 1.5 kHz against white: 16/1.5 to 8 and 1
    shares = measure.noise_groups(group_columns(), {"q1": ["xdut.xcore.x1"]}, 1.5e3, (0.1, 10))
    assert shares["q1"][0] == pytest.approx((16 / 1.5) / (16 / 1.5 + 9), rel=1e-9)


@pytest.mark.parametrize("groups, message", [
    ({"q1": ["xdut.xcore.x1"], "pair": ["xdut.xcore.x1"]}, "falls in the groups pair and q1"),
    ({"q1": ["xdut.xcore"], "q2": ["xdut.xcore.x2"]}, "falls in the groups q1 and q2"),
    ({"q1": ["xdut.xcore.x1"], "q2": []}, "group q2 holds no instance"),
    ({"q2": ["xdut.xcore.x2", "xdut.xcore.x4"]}, "xdut.xcore.x4 of the group q2 has no noise vector"),
    ({"rest": ["xdut.xcore.x1"]}, "rest is kept"),
])
def test_noise_groups_bad_groups_fail(groups, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.noise_groups(group_columns(), groups, 1e3, (0.1, 10))


def test_noise_groups_silent_group_fails():
    with pytest.raises(measure.MeasureError, match="group q2 makes no noise"):
        measure.noise_groups(group_columns(q2=0.0), {"q2": ["xdut.xcore.x2", "xdut.xcore.x3"]}, 1e3, (0.1, 10))


def test_noise_groups_bad_plot_fails():
    groups = {"q1": ["xdut.xcore.x1"]}
    columns = group_columns()
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.01
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.noise_groups(columns, groups, 1e3, (0.1, 10))
    with pytest.raises(measure.MeasureError, match="outside the spectrum"):
        measure.noise_groups(group_columns(), groups, 2e6, (0.1, 10))
    with pytest.raises(measure.MeasureError, match="leaves the spectrum"):
        measure.noise_groups(group_columns(), groups, 1e3, (0.01, 10))
    columns = group_columns()
    del columns["frequency"]
    with pytest.raises(measure.MeasureError, match="no frequency"):
        measure.noise_groups(columns, groups, 1e3, (0.1, 10))


def test_phase_crossing_of_a_single_pole():
    frequency = np.logspace(3, 8, 201)
    response = 2 / (1 + 1j * frequency / 1e6)
    assert measure.phase_crossing(frequency, response, -45) == pytest.approx(1e6, rel=0.01)
    # three poles pass -180 degrees, where the wrapped phase jumps, before -225
    assert measure.phase_crossing(frequency, response ** 3, -225) == pytest.approx(1e6 * np.tan(np.radians(75)), rel=0.01)


def test_phase_crossing_refuses_a_sweep_that_never_reaches_it():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(measure.MeasureError):
        measure.phase_crossing(frequency, 1 / (1 + 1j * frequency / 1e7), -45)


def test_doublet_lag_known_answer():
    assert measure.doublet_lag(1e6, 1e6) == pytest.approx(45 - np.degrees(np.arctan(0.5)))
    assert measure.doublet_lag(1e3, 1e6) == pytest.approx(0, abs=0.05)


def test_pole_for_lag_known_answer_and_range():
    assert measure.pole_for_lag(2e5, 45) == pytest.approx(2e5)
    assert measure.pole_for_lag(2e5, np.degrees(np.arctan(0.25))) == pytest.approx(8e5)
    with pytest.raises(measure.MeasureError):
        measure.pole_for_lag(2e5, -3)
    with pytest.raises(measure.MeasureError):
        measure.pole_for_lag(2e5, 95)


# Supply dips and recovery
def dip_supply(full=1.8, dips=((100e-6, 10e-6, 1.2), (250e-6, 100e-6, 0.9))):
    time = np.arange(0, 500e-6, 50e-9)
    supply = np.minimum(time / 10e-6, 1.0) * full
    for start, length, low in dips:
        inside = (time >= start) & (time <= start + length)
        supply = np.where(inside, low, supply)
    return time, supply


def test_supply_dips_known_answer():
    time, supply = dip_supply()
    found = measure.supply_dips(time, supply, 1.8, 0.05)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(100e-6, abs=1e-7)
    assert found[0][1] == pytest.approx(110e-6, abs=1e-7)
    assert found[0][2] == pytest.approx(1.2)
    assert found[1][1] - found[1][0] == pytest.approx(100e-6, abs=1e-7)
    assert found[1][2] == pytest.approx(0.9)
    assert found[0][3] == pytest.approx(0, abs=1e-7)


def test_supply_dip_rise_time():
    time = np.arange(0, 300e-6, 50e-9)
    supply = np.interp(time, [0, 10e-6, 100e-6, 110e-6, 120e-6, 140e-6], [0, 1.8, 1.8, 1.2, 1.2, 1.8])
    (fall, back, lowest, rise), = measure.supply_dips(time, supply, 1.8, 0.05)
    assert lowest == pytest.approx(1.2)
    assert rise == pytest.approx(20e-6 * (1.75 - 1.25) / 0.6, rel=0.01)
    assert back == pytest.approx(120e-6 + 20e-6 * (1.75 - 1.2) / 0.6, abs=1e-7)


def test_supply_dip_open_at_the_end_fails():
    time, supply = dip_supply(dips=((480e-6, 100e-6, 1.2),))
    with pytest.raises(measure.MeasureError, match="does not end"):
        measure.supply_dips(time, supply, 1.8, 0.05)


def test_supply_that_never_rises_fails():
    time, supply = dip_supply(full=1.0)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.supply_dips(time, supply, 1.8, 0.05)


def dip_vref(time, bumps, final=1.23):
    vref = np.full_like(time, final)
    for start, height, width in bumps:
        vref = vref + height * np.exp(-((time - start) / width) ** 2)
    return vref


def test_dip_recovery_known_answer():
    time, supply = dip_supply()
    dips = measure.supply_dips(time, supply, 1.8, 0.05)
    vref = dip_vref(time, [(112e-6, 0.05, 1e-6), (360e-6, 0.02, 1e-6)])
    vref = np.where((time > 150e-6) & (time < 170e-6), 1.23 * 1.004, vref)
    (peak_first, error_first), (peak_second, error_second) = measure.dip_recovery(time, vref, dips, 50e-6, 5e-6)
    assert peak_first == pytest.approx(1.28, abs=1e-4)
    assert peak_second == pytest.approx(1.25, abs=1e-4)
    assert error_first == pytest.approx(0.4, rel=1e-3)
    assert error_second == pytest.approx(0, abs=1e-6)


def test_dip_recovery_dead_reference_counts_in_full():
    time, supply = dip_supply()
    dips = measure.supply_dips(time, supply, 1.8, 0.05)
    vref = np.where(time > 250e-6, 0.01, 1.23)
    _, (_, error) = measure.dip_recovery(time, vref, dips, 50e-6, 5e-6)
    assert error == 100.0


def test_dip_recovery_without_room_fails():
    time, supply = dip_supply(dips=((100e-6, 10e-6, 1.2), (140e-6, 10e-6, 1.2)))
    dips = measure.supply_dips(time, supply, 1.8, 0.05)
    with pytest.raises(measure.MeasureError, match="before the next event"):
        measure.dip_recovery(time, dip_vref(time, []), dips, 50e-6, 5e-6)


# Shift tracking
def test_tracking_known_answer_and_sign():
    assert measure.tracking(0.6e-3, 0.6e-3) == pytest.approx(1.0)
    assert measure.tracking(-0.3e-3, 0.6e-3) == pytest.approx(-0.5)
    assert measure.tracking(1.2e-3, 0.6e-3) == pytest.approx(2.0)


def test_tracking_without_a_leading_shift_fails():
    with pytest.raises(measure.MeasureError, match="too small"):
        measure.tracking(0.6e-3, 1e-7)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.tracking(float("nan"), 0.6e-3)


# Mean over samples
def ringing(level, amplitude, steps=400, step=50e-9):
    time = np.arange(steps) * step
    return time, level + amplitude * (-1.0) ** np.arange(steps)


def test_sample_mean_cancels_ringing_from_a_sample():
    time, current = ringing(17e-12, 560e-9)
    assert measure.sample_mean(time, current, 10e-6 - 27e-9) == pytest.approx(17e-12, abs=1e-12)
    assert measure.sample_mean(time, current, 5e-6) == pytest.approx(17e-12, abs=1e-12)
    assert measure.sample_mean(time, 2 * current, 5e-6) == pytest.approx(34e-12, abs=2e-12)
    assert measure.sample_mean(time, -current, 5e-6) == pytest.approx(-17e-12, abs=1e-12)


def test_sample_mean_short_run_fails():
    time, current = ringing(1e-12, 0.0, steps=10)
    with pytest.raises(measure.MeasureError, match="shorter than the window"):
        measure.sample_mean(time, current, 1e-6)
    with pytest.raises(measure.MeasureError, match="fewer than two samples"):
        measure.sample_mean(time, current, 1e-9)
