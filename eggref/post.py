"""Figures from the Eggref benches, printed as name = value for the sign-off."""

import os
import sys
from pathlib import Path

import numpy as np

from eggref import measure

SETTLE_TIME = 60e-6
FINAL_WINDOW = 10e-6


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise measure.MeasureError("SIGNOFF_DIR is not set") from None


def emit(name, value):
    print(f"{name} = {value:.6g}")


def top(where):
    time, (vref, supply, bias, vdd, tail, d1, d2, vdsat_tail) = measure.read_wrdata(where / "top.txt", 8)
    end = time[-1]
    if end < SETTLE_TIME + FINAL_WINDOW:
        raise measure.MeasureError(f"the run ends at {end:g} s, before the settling point")
    emit("vref", vref[-1])
    emit("settle_error_pct", measure.settle_error_pct(time, vref, SETTLE_TIME))
    emit("start_error_pct", measure.start_error_pct(time, vref, SETTLE_TIME))
    emit("bias_settle_error_pct", measure.settle_error_pct(time, bias, SETTLE_TIME))
    emit("bias_ua", 1e6 * abs(bias[-1]))
    late = time >= end - FINAL_WINDOW
    emit("idd_ua", -1e6 * supply[late].mean())

    # Headroom margins: the tail's model VDSAT at the top, four kT/q for the weakly inverted pair at the bottom
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if temperature != temperature:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    emit("headroom_top_v", vdd[-1] - tail[-1] - abs(vdsat_tail[-1]))
    emit("headroom_bottom_v", tail[-1] - max(d1[-1], d2[-1]) - 4 * measure.thermal_voltage(temperature))


def temp(where):
    hot, (vref_hot, supply_hot) = measure.read_wrdata(where / "temp_hot.txt", 2)
    cold, (vref_cold, supply_cold) = measure.read_wrdata(where / "temp_cold.txt", 2)
    temperature = np.concatenate([cold[::-1], hot[1:]])
    vref = np.concatenate([vref_cold[::-1], vref_hot[1:]])
    if temperature.min() > -40 or temperature.max() < 125:
        raise measure.MeasureError(f"the sweep covers {temperature.min():g} to {temperature.max():g} C, not -40 to 125 C")
    emit("tc_ppm", measure.box_tc_ppm(temperature, vref))
    emit("vref_27c", measure.value_at(temperature, vref, 27))
    emit("vref_min", vref.min())
    emit("vref_max", vref.max())
    emit("temp_of_max_c", temperature[np.argmax(vref)])
    emit("supply_ua_27c", -1e6 * supply_hot[0])


def _return_ratio(where, voltage_file, current_file):
    frequency, (amplifier, core, _) = measure.read_wrdata(where / voltage_file, 3, complex_values=True)
    frequency_i, (_, _, branch) = measure.read_wrdata(where / current_file, 3, complex_values=True)
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise measure.MeasureError("the two injections were swept over different frequencies")
    voltage_ratio = -amplifier / core
    current_ratio = -branch / (branch + 1)
    return frequency, measure.double_injection(voltage_ratio, current_ratio)


def loop(where):
    frequency, gain = _return_ratio(where, "loop_voltage.txt", "loop_current.txt")
    unity, margin = measure.crossover(frequency, gain)
    emit("pm_deg", margin)
    emit("crossover_hz", unity)
    emit("dc_gain_db", 20 * np.log10(abs(gain[0])))
    dominant = measure.corner_frequency(frequency, gain)
    emit("dominant_pole_hz", dominant)
    emit("second_pole_hz", measure.second_pole(frequency, gain, dominant))
    emit("excess_lag_deg", float(np.interp(np.log(unity), np.log(frequency), measure.excess_lag(frequency, gain, dominant))))
    frequency_y, (y, core) = measure.read_wrdata(where / "loop_y.txt", 2, complex_values=True)
    emit("y_pole_hz", measure.corner_frequency(frequency_y, y / core))


def psrr(where):
    _, (vref, supply) = measure.read_wrdata(where / "psrr_supply.txt", 2, complex_values=True)
    _, gain = _return_ratio(where, "psrr_voltage.txt", "psrr_current.txt")
    rejection = -20 * np.log10(abs(vref[0] / supply[0]))
    loop_db = 20 * np.log10(abs(1 + gain[0]))
    emit("psrr_db", rejection)
    emit("loop_gain_db", 20 * np.log10(abs(gain[0])))
    emit("open_loop_attenuation_db", rejection - loop_db)


def mismatch(where):
    time, (vref, x, supply) = measure.read_wrdata(where / "mismatch.txt", 3)
    emit("vref_mv", 1e3 * vref[-1])
    emit("core_drop_mv", 1e3 * (vref[-1] - x[-1]))
    emit("idd_ua", -1e6 * supply[-1])


def _offset_step(where, step):
    path = where / f"offset_closed{step}"
    try:
        vref_tm0, vref_tm1, x_tm0, y_tm0, supply = [float(word) for word in path.read_text().split()]
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    sweep, (vref, drive_x, link_y) = measure.read_wrdata(where / f"offset_open{step}", 3)
    open_loop = measure.crossing(drive_x, vref, vref_tm0) - float(np.mean(link_y))
    estimate = measure.offset_estimate(vref_tm1, vref_tm0, measure.OFFSET_GAIN)
    return {"vref_tm0": vref_tm0, "vref_tm1": vref_tm1, "open": open_loop, "estimate": estimate, "supply": supply}


def offset(where):
    plain, shifted = _offset_step(where, 0), _offset_step(where, 1)
    emit("vos_mv", 1e3 * plain["open"])
    emit("estimate_mv", 1e3 * plain["estimate"])
    emit("estimate_error_mv", 1e3 * (plain["estimate"] - plain["open"]))
    emit("mirror_share_mv", 1e3 * (plain["open"] - plain["estimate"]))
    emit("vref_tm0", plain["vref_tm0"])
    emit("vref_tm1", plain["vref_tm1"])
    emit("idd_ua", -1e6 * plain["supply"])
    emit("estimate_shift_mv", 1e3 * (shifted["estimate"] - plain["estimate"]))
    emit("vos_shift_mv", 1e3 * (shifted["open"] - plain["open"]))
    emit("offset_gain", -(shifted["vref_tm0"] - plain["vref_tm0"]) / 1e-3)


# start-up cases: (scenario, settling point), 50 us after the last event of each
STARTUP_CASES = {1: 80.1e-6, 2: 1.054e-3, 3: 171e-6}
HOLD_SETTLE_TIME = 50e-6


def _start_cases(where, cases):
    """Print each case's start error and the summary over cases; return the push currents left at the end."""
    errors, finals, left, peak = [], [], [], []
    for name, path, point in cases:
        time, (vref, _, switch) = measure.read_wrdata(where / path, 3)
        errors.append(measure.start_error_pct(time, vref, point))
        finals.append(float(vref[-1]))
        left.append(abs(float(switch[-1])))
        peak.append(float(np.max(np.abs(switch))))
        emit(f"case{name}_error_pct", errors[-1])
    emit("worst_settle_error_pct", max(errors))
    emit("vref_final_min", min(finals))
    emit("vref_final_max", max(finals))
    emit("push_peak_na", 1e9 * max(peak))
    return left


def startup(where):
    cases = [(f"{scenario}{tm}{polarity}", f"startup_{scenario}{tm}{polarity}", point)
             for scenario, point in STARTUP_CASES.items() for tm in (0, 1) for polarity in (1, 2)]
    emit("startup_current_na", 1e9 * max(_start_cases(where, cases)))


def hold(where):
    _start_cases(where, [(f"{tm}{polarity}", f"hold_{tm}{polarity}", HOLD_SETTLE_TIME) for tm in (0, 1) for polarity in (1, 2)])


def off(where):
    time, (vref, supply) = measure.read_wrdata(where / "off.txt", 2)
    late = time >= time[-1] - FINAL_WINDOW
    emit("idd_off_na", -1e9 * supply[late].mean())
    emit("vref_off_mv", 1e3 * abs(vref[-1]))


BENCHES = {"top": top, "temp": temp, "loop": loop, "psrr": psrr, "mismatch": mismatch, "offset": offset, "startup": startup, "off": off, "hold": hold}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m eggref.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
