"""Figures from the Eggref benches, printed as name = value for the sign-off."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from eggref import measure

SETTLE_TIME = 60e-6
FINAL_WINDOW = 10e-6
START_TOLERANCE = 0.01
BIAS_WINDOW = 5e-6


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise measure.MeasureError("SIGNOFF_DIR is not set") from None


def corner_value(name):
    """A number of the corner that signoff sets in the environment, such as SIGNOFF_TEMP."""
    value = float(os.environ.get(name, "nan"))
    if value != value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def emit(name, value):
    print(f"{name} = {value:.6g}")


def top(where):
    time, columns = measure.read_wrdata(where / "top.txt", 12)
    vref, supply, bias, vdd, tail, d1, d2, vdsat_tail, drain_a, drain_b, kick_gate, kick = columns
    end = time[-1]
    if end < SETTLE_TIME + FINAL_WINDOW:
        raise measure.MeasureError(f"the run ends at {end:g} s, before the settling point")
    emit("vref", vref[-1])
    emit("settle_error_pct", measure.settle_error_pct(time, vref, SETTLE_TIME))
    emit("start_error_pct", measure.start_error_pct(time, vref, SETTLE_TIME))
    emit("start_time_us", 1e6 * measure.start_time(time, vref, 0.0, START_TOLERANCE))
    emit("vref_peak", vref.max())
    # Average the bias cell's supply current before the settling point and at the end, because
    # the displacement currents of the cell's capacitors carry the integrator's ringing.
    emit("bias_settle_error_pct", measure.settle_error_mean_pct(time, bias, SETTLE_TIME, BIAS_WINDOW))
    emit("bias_supply_ua", 1e6 * abs(bias[-1]))
    late = time >= end - FINAL_WINDOW
    emit("idd_ua", -1e6 * supply[late].mean())
    emit("power_uw", -1e6 * (supply[late] * vdd[late]).mean())

    # Headroom margins: the tail's model VDSAT at the top, four kT/q for the weakly inverted pair at the bottom
    temperature = corner_value("SIGNOFF_TEMP")
    emit("headroom_top_v", vdd[-1] - tail[-1] - abs(vdsat_tail[-1]))
    emit("headroom_bottom_v", measure.headroom_bottom(tail[-1], drain_a[-1], drain_b[-1], temperature))
    emit("drain_swap_drop_mv", 1e3 * measure.drain_swap_drop(drain_a[-1], d1[-1], drain_b[-1], d2[-1]))

    # bias kick once started
    emit("kick_gate_v", kick_gate[-1])
    emit("kick_current_na", 1e9 * abs(kick[-1]))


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
    excess = float(np.interp(np.log(unity), np.log(frequency), measure.excess_lag(frequency, gain, dominant)))
    emit("excess_lag_deg", excess)
    frequency_y, (y, core) = measure.read_wrdata(where / "loop_y.txt", 2, complex_values=True)
    y_pole = measure.corner_frequency(frequency_y, y / core)
    emit("y_pole_hz", y_pole)

    # Read the mirror pole from the phase at D1, because its magnitude at low frequency carries the
    # pair's common-mode path while the loop holds the difference small.
    frequency_m, (d1, x, y_m) = measure.read_wrdata(where / "loop_mirror.txt", 3, complex_values=True)
    mirror = measure.phase_crossing(frequency_m, d1 / (x - y_m), -45)
    emit("mirror_pole_hz", mirror)
    emit("mirror_zero_hz", 2 * mirror)

    # output pole: what is left of the excess lag at crossover, the nulling zero's lead included
    rest = excess - float(measure.doublet_lag(unity, mirror)) - math.degrees(math.atan(unity / y_pole))
    emit("output_pole_hz", measure.pole_for_lag(unity, rest))

    # test mode
    frequency, gain = _return_ratio(where, "loop_voltage_tm1.txt", "loop_current_tm1.txt")
    try:
        unity, margin = measure.crossover(frequency, gain)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"with TM high, {error}") from None
    emit("pm_deg_tm1", margin)
    emit("crossover_hz_tm1", unity)
    emit("dc_gain_db_tm1", 20 * np.log10(abs(gain[0])))


def amp(where):
    _, (vref,) = measure.read_wrdata(where / "amp_op.txt", 1, least=1)
    if not measure.started(vref[-1]):
        raise measure.MeasureError(f"VREF is {vref[-1]:g} V at the operating point, so the reference did not start")
    emit("vref_op", vref[-1])
    frequency, gain = _return_ratio(where, "loop_voltage.txt", "loop_current.txt")
    unity, margin = measure.crossover(frequency, gain)
    emit("pm_deg", margin)
    emit("crossover_hz", unity)
    emit("dc_gain_db", 20 * np.log10(abs(gain[0])))


PSRR_FREQUENCIES = {"psrr_db": 1e3, "psrr_10k_db": 1e4, "psrr_100k_db": 1e5}


def psrr(where):
    frequency, (vref, supply) = measure.read_wrdata(where / "psrr_sweep.txt", 2, complex_values=True)
    transfer = np.abs(vref / supply)
    rejection = {name: -20 * np.log10(measure.log_interpolate(frequency, transfer, point)) for name, point in PSRR_FREQUENCIES.items()}
    for name, value in rejection.items():
        emit(name, value)

    # loop gain at 1 kHz
    _, gain = _return_ratio(where, "psrr_voltage.txt", "psrr_current.txt")
    loop_db = 20 * np.log10(abs(1 + gain[0]))
    emit("loop_gain_db", 20 * np.log10(abs(gain[0])))
    emit("open_loop_attenuation_db", rejection["psrr_db"] - loop_db)


def mismatch(where):
    time, (vref, x, supply) = measure.read_wrdata(where / "mismatch.txt", 3)
    emit("vref_mv", 1e3 * vref[-1])
    emit("core_drop_mv", 1e3 * (vref[-1] - x[-1]))
    emit("idd_ua", -1e6 * supply[-1])


def _closed_loop(path, names):
    """Closed-loop values of an offset run, whose VREF reads must lie in the started window."""
    values = measure.read_values(path, names)
    for name in names:
        if name.startswith("vref") and not measure.started(values[name]):
            raise measure.MeasureError(f"{path}: {name} = {values[name]:g} V, so the loop did not settle in its started state")
    return values


def _open_loop(path, target, bias_closed, either_sign=False):
    """Open-loop offset of one sweep, the bias current's walk over it, and the loop's sign.

    The sweep must pass its target rising, as negative feedback does, unless either_sign is set:
    then a falling pass is read too and its sign is -1, so that a loop turned positive gives a
    failing figure.
    """
    _, (vref, drive, held, bias) = measure.read_wrdata(path, 4)
    try:
        loop_sign = measure.crossing_sign(vref, target) if either_sign else 1
        offset, bias_walk = measure.open_loop_offset(drive, vref, held, bias, target, bias_closed, rising=loop_sign > 0)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return offset, bias_walk, loop_sign


def offset(where):
    closed = _closed_loop(where / "offset_closed.txt", ["vref_tm0", "x_tm0", "y_tm0", "supply_tm0", "bias_tm0", "vref_tm1"])
    open_loop, bias_walk, _ = _open_loop(where / "offset_open.txt", closed["vref_tm0"], closed["bias_tm0"])
    estimate = measure.offset_estimate(closed["vref_tm1"], closed["vref_tm0"], measure.OFFSET_GAIN)
    emit("vos_mv", 1e3 * open_loop)
    emit("estimate_mv", 1e3 * estimate)
    emit("estimate_error_mv", 1e3 * (estimate - open_loop))
    emit("mirror_share_mv", 1e3 * (open_loop - estimate))
    emit("vref_tm0", closed["vref_tm0"])
    emit("vref_tm1", closed["vref_tm1"])
    emit("idd_ua", -1e6 * closed["supply_tm0"])
    emit("bias_supply_ua", 1e6 * abs(closed["bias_tm0"]))
    emit("bias_walk_pct", 100 * bias_walk)


SIGN_SHIFT = 1e-3


def _sign_reads(where, shifts):
    """Closed- and open-loop reads of the sign deck's two steps, the second with (pair, mirror) shifts applied."""
    names = ["vref_tm0", "x_tm0", "y_tm0", "bias_tm0", "applied", "applied_mirror", "vref_tm1", "bias_tm1"]
    reads, walks, loop_signs = [], [], []
    for step, (shift, shift_mirror) in enumerate(((0.0, 0.0), shifts)):
        path = where / f"sign_closed{step}"
        closed = _closed_loop(path, names[:-2])
        closed.update(measure.read_values(path, names[-2:]))
        for name, value in (("applied", shift), ("applied_mirror", shift_mirror)):
            if abs(closed[name] - value) > 1e-3 * SIGN_SHIFT:
                raise measure.MeasureError(f"{path}: the gate source ({name}) holds {1e3 * closed[name]:g} mV, not {1e3 * value:g} mV")
        open_tm0, walk_tm0, _ = _open_loop(where / f"sign_open_tm0_{step}", closed["vref_tm0"], closed["bias_tm0"])
        walks.append(walk_tm0)

        # A TM-high loop turned positive latches out of the started window, or balances on an
        # unstable point whose open-loop sweep passes downward. Either reads as sign -1.
        open_tm1, loop_sign_tm1 = None, -1
        if measure.started(closed["vref_tm1"]):
            open_tm1, walk_tm1, loop_sign_tm1 = _open_loop(where / f"sign_open_tm1_{step}", closed["vref_tm1"], closed["bias_tm1"], either_sign=True)
            walks.append(walk_tm1)
        loop_signs.append(loop_sign_tm1)
        reads.append({"open_tm0": open_tm0, "open_tm1": open_tm1, **closed})
    emit("loop_sign_tm1", min(loop_signs))
    emit("bias_walk_pct", 100 * max(walks))

    # estimates only from TM-high reads that settled in the started window
    if any(read["open_tm1"] is None for read in reads):
        return reads, None
    return reads, [measure.offset_estimate(read["vref_tm1"], read["vref_tm0"], measure.OFFSET_GAIN) for read in reads]


def sign(where):
    (plain, shifted), estimates = _sign_reads(where, (SIGN_SHIFT, 0.0))
    emit("vos_shift_mv", 1e3 * (shifted["open_tm0"] - plain["open_tm0"]))
    emit("offset_gain", -(shifted["vref_tm0"] - plain["vref_tm0"]) / SIGN_SHIFT)
    emit("vref_tm0", plain["vref_tm0"])
    emit("vref_tm1", plain["vref_tm1"])
    if estimates is None:
        return
    emit("estimate_shift_mv", 1e3 * (estimates[1] - estimates[0]))
    emit("vos_shift_tm1_mv", 1e3 * (shifted["open_tm1"] - plain["open_tm1"]))


def mirror_sign(where):
    """The estimate must follow the open-loop offset under a shift of mirror device 1, as a mirror that swaps with TM makes it."""
    (plain, shifted), estimates = _sign_reads(where, (0.0, SIGN_SHIFT))
    vos = shifted["open_tm0"] - plain["open_tm0"]
    emit("vos_shift_mirror_mv", 1e3 * vos)
    if estimates is None:
        return
    emit("estimate_shift_mirror_mv", 1e3 * (estimates[1] - estimates[0]))
    emit("mirror_tracking", measure.tracking(estimates[1] - estimates[0], vos))


# start-up cases: (scenario, settling point), 50 us after the last event of each
STARTUP_CASES = {1: 80.1e-6, 2: 1.054e-3, 3: 171e-6}
HOLD_SETTLE_TIME = 50e-6


def _start_cases(where, cases):
    """Print each case's start error and the summary over cases; return the start-up's currents into X once started."""
    errors, finals, left, peak, vref_peaks = [], [], [], [], []
    for name, path, point in cases:
        time, (vref, _, push) = measure.read_wrdata(where / path, 3)
        errors.append(measure.start_error_pct(time, vref, point))
        finals.append(float(vref[-1]))
        vref_peaks.append(float(vref.max()))
        # Average the pin current over the final window from a sample on, because from step to step
        # it carries up to hundreds of nA of the integrator's ringing about a DC value near 10 pA.
        left.append(abs(measure.sample_mean(time, push, FINAL_WINDOW)))
        peak.append(float(np.max(np.abs(push))))
        emit(f"case{name}_error_pct", errors[-1])
    emit("worst_settle_error_pct", max(errors))
    emit("vref_final_min", min(finals))
    emit("vref_final_max", max(finals))
    emit("push_peak_na", 1e9 * max(peak))
    emit("vref_peak", max(vref_peaks))
    return left


def startup(where):
    cases = [(f"{scenario}{tm}{polarity}", f"startup_{scenario}{tm}{polarity}", point)
             for scenario, point in STARTUP_CASES.items() for tm in (0, 1) for polarity in (1, 2)]
    emit("startup_current_na", 1e9 * max(_start_cases(where, cases)))


def hold(where):
    _start_cases(where, [(f"{tm}{polarity}", f"hold_{tm}{polarity}", HOLD_SETTLE_TIME) for tm in (0, 1) for polarity in (1, 2)])


# supply dips of the dip bench: the level that marks a dip, its count a run, the reads after each, and
# the rise beyond which a dip's supply edge counts as slow
DIP_MARGIN = 0.05
DIP_COUNT = 12
DIP_SETTLE = 50e-6
DIP_FINAL_WINDOW = 5e-6
DIP_SLOW_RISE = 2e-6


def dip(where):
    full = corner_value("SIGNOFF_VDD")
    worst = {False: None, True: None}
    errors = []
    for tm in (0, 1):
        time, (vref, vdd) = measure.read_wrdata(where / f"dip_{tm}", 2)
        dips = measure.supply_dips(time, vdd, full, DIP_MARGIN)
        if len(dips) != DIP_COUNT:
            raise measure.MeasureError(f"dip_{tm}: found {len(dips)} supply dips, not {DIP_COUNT}")
        for (fall, back, lowest, rise), (peak, error) in zip(dips, measure.dip_recovery(time, vref, dips, DIP_SETTLE, DIP_FINAL_WINDOW)):
            slow = rise > DIP_SLOW_RISE
            if worst[slow] is None or peak > worst[slow][0]:
                worst[slow] = (peak, lowest, back - fall, tm)
            errors.append(error)
    if worst[True] is None or worst[False] is None:
        raise measure.MeasureError("the runs hold no dip with a slow edge, or none with a fast one")

    # fast edges first, then the slow ones
    for slow, suffix in ((False, ""), (True, "_slow")):
        peak, lowest, length, tm = worst[slow]
        emit(f"vref_peak{suffix}", peak)
        emit(f"peak_dip_low_v{suffix}", lowest)
        emit(f"peak_dip_us{suffix}", 1e6 * length)
        emit(f"peak_dip_tm{suffix}", tm)
    emit("worst_settle_error_pct", max(errors))


def off(where):
    time, (vref, supply, vdd) = measure.read_wrdata(where / "off.txt", 3)
    late = time >= time[-1] - FINAL_WINDOW
    emit("idd_off_na", -1e9 * supply[late].mean())
    emit("power_off_nw", -1e9 * (supply[late] * vdd[late]).mean())
    emit("vref_off_mv", 1e3 * abs(vref[-1]))


RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
NOISE_BANDS = {"rms_01_10_uv": (0.1, 10.0), "rms_10_100k_uv": (10.0, 1e5)}
SHARE_BAND = (10.0, 1e5)
SPOT_FREQUENCY = 1e3
LOW_BAND = (0.1, 10.0)
PNP_MODEL = "sky130_fd_pr__pnp_05v5"
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
MIRROR_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")


def _read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def noise(where):
    frequency, (density,) = measure.read_wrdata(where / "noise_spectrum.txt", 1)
    emit("spot_1k_nv", 1e9 * measure.log_interpolate(frequency, density, 1e3))
    for name, (low, high) in NOISE_BANDS.items():
        emit(name, 1e6 * measure.band_rms(frequency, density, low, high))

    # resistor share, the resistors found by model because the drawn core's devices are renumbered
    columns = measure.read_named_columns(where / "noise_devices.txt")
    if "frequency" not in columns or not np.allclose(columns["frequency"], frequency, rtol=1e-9, atol=0):
        raise measure.MeasureError("the spectrum and the per-device contributions have different frequencies")
    netlist = measure.Netlist(_read_text(where / "run.sp"), [_read_text(where / "cells.spice")])
    resistors = netlist.of_model(RESISTOR_MODEL)
    if not resistors:
        raise measure.MeasureError(f"the netlist holds no {RESISTOR_MODEL}")
    share, matched = measure.noise_share(columns, resistors, *SHARE_BAND)
    print(f"{len(resistors)} {RESISTOR_MODEL} instances, {matched} noise vectors", file=sys.stderr)
    if share <= 0:
        print(f"warning: the {RESISTOR_MODEL} resistors make no noise in this ngspice", file=sys.stderr)
    emit("resistor_share_pct", 100 * share)

    # Find the contributors by model and by the nets their terminals reach, because only the nets
    # labelled in a drawn cell keep their names. Magic lists drain and source in either order.
    core, pair = netlist.only("eggref_core"), netlist.only("eggref_pair")
    x, y = netlist.net(core, "x"), netlist.net(core, "y")
    r3_end = netlist.reached(y, RESISTOR_MODEL, {netlist.net(core, port) for port in ("x", "vref", "vss")}) - {y}
    gates = {netlist.net(pair, name) for name in ("gate_a", "gate_b", "x", "y")}
    d1 = netlist.net(pair, "d1")
    amplifier = netlist.only("eggref_amp")
    mirror_drains = {netlist.net(amplifier, "mirror_1"), netlist.net(amplifier, "mirror_2")}
    pnps = [device for device in netlist.inside(core) if device.model.startswith(PNP_MODEL)]
    groups = {
        "q1": [device.path for device in pnps if device.nets[2] == x],
        "q2": [device.path for device in pnps if device.nets[2] in r3_end],
        "resistors": resistors,
        "pair": [device.path for device in netlist.inside(pair) if device.model == PAIR_MODEL and device.nets[1] in gates],
        "mirror": [device.path for device in netlist.devices
                   if device.model in MIRROR_MODELS and device.nets[1] == d1 and {device.nets[0], device.nets[2]} & mirror_drains],
    }
    print(", ".join(f"{name} {len(paths)}" for name, paths in groups.items()) + " instances", file=sys.stderr)

    # print each group's share at 1 kHz and from 0.1 to 10 Hz
    for name, (spot, low) in measure.noise_groups(columns, groups, SPOT_FREQUENCY, LOW_BAND).items():
        emit(f"share_1k_{name}_pct", 100 * spot)
        emit(f"share_low_{name}_pct", 100 * low)


LINE_RANGE = (1.7, 1.9)


def line(where):
    supply, vref = [], []
    for name in ("line_up.txt", "line_down.txt"):
        sweep, (values,) = measure.read_wrdata(where / name, 1, least=1)
        supply.append(sweep)
        vref.append(values)
    supply, first = np.unique(np.concatenate(supply), return_index=True)
    vref = np.concatenate(vref)[first]
    low, high = LINE_RANGE
    if supply[0] > low + 1e-9 or supply[-1] < high - 1e-9:
        raise measure.MeasureError(f"the sweep covers {supply[0]:g} to {supply[-1]:g} V, not {low:g} to {high:g} V")
    for level, value in zip(supply, vref):
        if not measure.started(value):
            raise measure.MeasureError(f"VREF is {value:g} V at a supply of {level:g} V, so the reference did not start")
    emit("regulation_uv_per_v", 1e6 * measure.line_regulation(supply, vref, low, high))
    emit("vref_span_uv", 1e6 * (vref.max() - vref.min()))


# EN edge from 5 us to 5.1 us
ENABLE_EDGE = (5e-6, 5.1e-6)
ENABLE_SETTLE = 50e-6


def enable(where):
    time, (vref, supply) = measure.read_wrdata(where / "enable.txt", 2)
    point = ENABLE_EDGE[1] + ENABLE_SETTLE
    if time[-1] < point + FINAL_WINDOW:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before the settling point")
    emit("vref", vref[-1])
    emit("vref_peak", vref.max())
    emit("settle_error_pct", measure.start_error_pct(time, vref, point))
    emit("start_time_us", 1e6 * measure.start_time(time, vref, sum(ENABLE_EDGE) / 2, START_TOLERANCE))
    emit("idd_ua", -1e6 * measure.final_mean(time, supply, FINAL_WINDOW))


BENCHES = {"top": top, "amp": amp, "temp": temp, "loop": loop, "psrr": psrr, "mismatch": mismatch, "offset": offset, "sign": sign, "mirror_sign": mirror_sign, "startup": startup, "off": off, "hold": hold,
           "noise": noise, "line": line, "enable": enable, "dip": dip}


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
