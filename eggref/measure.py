"""Measurements on Eggref bench results."""

import math
import re
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5
STARTED_WINDOW_V = (1.1, 1.3)
BIAS_WALK_LIMIT = 0.01

# Gain from VOS to VREF, the datasheet G of the test-mode read; the sign bench prints it as offset_gain
OFFSET_GAIN = 7.75


class MeasureError(ValueError):
    """A bench result that cannot give the figure asked for."""


def run_ngspice(where, deck, options=()):
    """Run ngspice in batch on where/deck, its log beside it; fail where ngspice fails or reports an error."""
    where = Path(where)
    log = where / (Path(deck).stem + ".log")
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", *options, deck], cwd=where, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error}") from None
    errors = [line for line in log.read_text(errors="replace").splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MeasureError(f"ngspice failed on {deck} ({first}); see {log}")


def read_wrdata(path, count, complex_values=False, least=None):
    """Read an ngspice wrdata file of count vectors into (x, [y1, y2, ...]).

    An AC file writes each vector as real and imaginary columns and may hold a single frequency;
    a transient or DC file needs two or more rows, unless least says otherwise.
    """
    width = 3 if complex_values else 2
    if least is None:
        least = 1 if complex_values else 2
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < least or data.shape[1] != width * count:
        raise MeasureError(f"{path}: expected {width * count} columns and {least} or more rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    if complex_values:
        return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def read_values(path, names):
    """Read lines of name = value from a bench and return the named values.

    Every name must appear exactly once with a finite number.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: cannot read the line {line.strip()!r}") from None
        if not equals or not math.isfinite(number):
            raise MeasureError(f"{path}: cannot read the line {line.strip()!r}")
        if name in found:
            raise MeasureError(f"{path}: {name} is given twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} missing")
    return {name: found[name] for name in names}


def value_at(x, y, point):
    """Linear interpolation of y at point, which must lie inside x."""
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:g} lies outside the run ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(point, x, y))


def settle_error_pct(x, y, point):
    """Error at point from the last value, in percent of the last value."""
    final = float(y[-1])
    if final == 0:
        raise MeasureError("the final value is zero, so a relative error has no meaning")
    return 100 * abs(value_at(x, y, point) - final) / abs(final)


def settle_error_mean_pct(x, y, point, window):
    """Error of the mean over the window ending at point from the mean over the last window, in percent."""
    x = np.asarray(x, float)
    if window <= 0 or point - window < x[0] or point > x[-1]:
        raise MeasureError(f"a window of {window:g} ending at {point:g} does not lie inside the run ({x[0]:g} to {x[-1]:g})")
    upto = x <= point
    early = final_mean(np.append(x[upto], point), np.append(np.asarray(y, float)[upto], value_at(x, y, point)), window)
    final = final_mean(x, y, window)
    if final == 0:
        raise MeasureError("the final value is zero, so a relative error has no meaning")
    return 100 * abs(early - final) / abs(final)


def final_mean(x, y, window):
    """Average of y over the last window of x, weighted by x as the trapezoid rule weights it."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    start = x[-1] - window
    if window <= 0 or start < x[0]:
        raise MeasureError(f"the run ({x[0]:g} to {x[-1]:g}) is shorter than the window of {window:g}")
    keep = x > start
    span = np.concatenate([[start], x[keep]])
    values = np.concatenate([[np.interp(start, x, y)], y[keep]])
    return float(np.trapezoid(values, span) / window)


def sample_mean(x, y, window):
    """Average of y by the trapezoid rule from the first sample inside the last window of x to the end.

    The span starts on a sample, so that a value that alternates from step to step (an integrator's
    ringing) cancels pair by pair instead of leaving a share of one step at an interpolated start.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    if window <= 0 or x[-1] - window < x[0]:
        raise MeasureError(f"the run ({x[0]:g} to {x[-1]:g}) is shorter than the window of {window:g}")
    keep = x >= x[-1] - window
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the last window of {window:g} holds fewer than two samples")
    return float(np.trapezoid(y[keep], x[keep]) / (x[keep][-1] - x[keep][0]))


def started(vref, window=STARTED_WINDOW_V):
    """True where a final VREF lies in the window of a started reference."""
    return window[0] <= vref <= window[1]


def start_error_pct(x, y, point, window=STARTED_WINDOW_V):
    """Settling error that counts a reference stuck outside the started window as 100%."""
    if not started(float(y[-1]), window):
        return 100.0
    return settle_error_pct(x, y, point)


def line_regulation(supply, vref, low, high):
    """Magnitude of the end-point slope of VREF against the supply from low to high, in V/V."""
    if not low < high:
        raise MeasureError(f"the supply range {low:g} to {high:g} V is empty")
    return abs(value_at(supply, vref, high) - value_at(supply, vref, low)) / (high - low)


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def box_tc_ppm(temperature, vref):
    """Box temperature coefficient: (max - min) / (mean * span) in ppm/C."""
    temperature, vref = np.asarray(temperature, float), np.asarray(vref, float)
    span = temperature.max() - temperature.min()
    if len(vref) < 3 or span <= 0:
        raise MeasureError("a temperature sweep needs three or more points over a span")
    return 1e6 * (vref.max() - vref.min()) / (vref.mean() * span)


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current return ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def require_negative_feedback(gain):
    """Fail where the return ratio at the lowest frequency is not positive, that is not negative feedback.

    Crossover and margin of a positive-feedback loop would otherwise read as plausible figures.
    """
    first = complex(gain[0])
    if first.real <= 0:
        angle = math.degrees(math.atan2(first.imag, first.real))
        raise MeasureError(f"the return ratio at the lowest frequency lies at {angle:.0f} degrees, so the loop is not negative feedback")


def crossover(frequency, gain):
    """First frequency at which |gain| falls through 1, and the phase margin there in degrees."""
    require_negative_feedback(gain)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or len(below) == 0:
        raise MeasureError("the loop gain does not cross unity inside the sweep")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    phase = _phase(gain)
    lag = -(phase[k - 1] + fraction * (phase[k] - phase[k - 1]))
    return math.exp(log_f), 180.0 - lag


def _phase(gain):
    """Unwrapped phase in degrees, taken to start within 180 degrees of zero.

    The return ratio of a negative feedback loop is positive at DC, so its phase starts near zero
    and the margin is 180 degrees less the lag at crossover.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 * round(phase[0] / 360.0)


def corner_frequency(frequency, response):
    """Frequency at which |response| first falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("the response does not fall by 3 dB inside the sweep")
    k = below[0]
    return float(np.exp(np.interp(math.log(magnitude[0] / math.sqrt(2)), np.log(magnitude[[k, k - 1]]), np.log(frequency[[k, k - 1]]))))


def excess_lag(frequency, gain, dominant):
    """Phase lag in degrees beyond that of a single pole at the dominant frequency."""
    return -_phase(gain) - np.degrees(np.arctan(np.asarray(frequency) / dominant))


def second_pole(frequency, gain, dominant):
    """The single pole that stands for every non-dominant one: where the excess lag reaches 45 degrees."""
    lag = excess_lag(frequency, gain, dominant)
    above = np.nonzero(lag >= 45)[0]
    if len(above) == 0:
        raise MeasureError("the excess phase lag does not reach 45 degrees inside the sweep")
    k = above[0]
    return float(np.exp(np.interp(45, lag[[k - 1, k]], np.log(frequency[[k - 1, k]]))))


def phase_crossing(frequency, response, degrees):
    """Lowest frequency at which the unwrapped phase of response falls through degrees, in log frequency."""
    frequency = np.asarray(frequency, float)
    phase = np.degrees(np.unwrap(np.angle(np.asarray(response))))
    below = np.nonzero(phase <= degrees)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the phase does not fall through {degrees:g} degrees inside the sweep")
    k = below[0]
    return float(np.exp(np.interp(degrees, phase[[k, k - 1]], np.log(frequency[[k, k - 1]]))))


def doublet_lag(frequency, pole):
    """Phase lag in degrees of a mirror doublet, a pole with its zero at twice its frequency."""
    frequency = np.asarray(frequency, float)
    return np.degrees(np.arctan(frequency / pole) - np.arctan(frequency / (2 * pole)))


def pole_for_lag(frequency, lag):
    """The single pole that gives lag degrees at frequency."""
    if not 0 < lag < 90:
        raise MeasureError(f"a single pole cannot give {lag:.3g} degrees of lag")
    return float(frequency / math.tan(math.radians(lag)))


def offset_estimate(vref_tm1, vref_tm0, gain):
    """VOS = (VREF(TM=1) - VREF(TM=0)) / (2 G), with G the gain magnitude from VOS to VREF."""
    if gain <= 0:
        raise MeasureError("G is the magnitude of the offset gain and must be positive")
    return (vref_tm1 - vref_tm0) / (2 * gain)


def _passes(y, level):
    """Side of level at each point (-1, 0, +1), and each pair of points on either side of it.

    A point that touches level without passing it does not count as a pass.
    """
    side = np.sign(np.asarray(y, float) - level)
    sided = np.nonzero(side)[0]
    return side, [(a, b) for a, b in zip(sided[:-1], sided[1:]) if side[a] != side[b]]


def single_crossing(x, y, level, rising=True):
    """The x at which y passes level, by linear interpolation.

    y must pass level exactly once over the sweep, upward if rising, else downward.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    side, changes = _passes(y, level)
    if len(changes) == 0:
        raise MeasureError(f"the sweep never passes {level:g} (it spans {y.min():g} to {y.max():g})")
    if len(changes) > 1:
        raise MeasureError(f"the sweep passes {level:g} {len(changes)} times")
    before, after = changes[0]
    if (side[after] > 0) != rising:
        raise MeasureError(f"the sweep passes {level:g} {'downward' if rising else 'upward'}, against the loop's sign")
    if after - before > 1:
        return float(x[before + 1])
    return float(x[before] + (level - y[before]) * (x[after] - x[before]) / (y[after] - y[before]))


def crossing_sign(y, level):
    """+1 where y passes level once upward, -1 where once downward."""
    side, changes = _passes(y, level)
    if len(changes) != 1:
        raise MeasureError(f"the sweep passes {level:g} {len(changes)} times, not once")
    return int(side[changes[0][1]])


def walk(values, reference):
    """Largest departure of values from reference, as a fraction of reference."""
    if reference == 0:
        raise MeasureError("the reference value is zero, so a relative departure has no meaning")
    return float(np.max(np.abs(np.asarray(values, float) - reference)) / abs(reference))


def open_loop_offset(drive, vref, held, bias, target, bias_closed, rising=True):
    """Open-loop offset from a sweep of one amplifier input with the other held: (offset in V, bias walk).

    The offset is the driven input less the held one where VREF meets its closed-loop target. The
    sweep must keep the bias current of the closed loop within 1%, so that it reads the same
    amplifier, and must pass the target once with the loop's sign.
    """
    bias_walk = walk(bias, bias_closed)
    if bias_walk > BIAS_WALK_LIMIT:
        raise MeasureError(f"the bias current leaves its closed-loop value by {100 * bias_walk:.3g}% in the sweep")
    return single_crossing(drive, vref, target, rising) - float(np.mean(held)), bias_walk


def tracking(follower, leader, least=1e-5):
    """Ratio of a shift to the shift that it should follow; the leader must have moved."""
    if not np.isfinite(follower) or not np.isfinite(leader):
        raise MeasureError("a shift is not a number")
    if abs(leader) < least:
        raise MeasureError(f"the leading shift of {leader:g} is too small to compare with")
    return follower / leader


def headroom_bottom(tail, drain_a, drain_b, celsius):
    """Pair VSD beyond 4 kT/q on the side whose drain sits higher."""
    return tail - max(drain_a, drain_b) - 4 * thermal_voltage(celsius)


def drain_swap_drop(drain_a, mirror_1, drain_b, mirror_2):
    """Larger drop across the drain-swap gates, from each pair drain to its mirror node."""
    return max(abs(drain_a - mirror_1), abs(drain_b - mirror_2))


def settle_time(x, y, start, tolerance):
    """Time from start until y stays within tolerance (a fraction) of its last value.

    Zero where y already lies in the band at start. The start may precede the first sample,
    because a transient run with uic writes no row at time zero.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    final = float(y[-1])
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no meaning")
    if start > x[-1]:
        raise MeasureError(f"{start:g} lies after the run's end at {x[-1]:g}")
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    level = final + band if y[k] > final else final - band
    leave = x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    return max(float(leave) - start, 0.0)


def start_time(x, y, start, tolerance, window=STARTED_WINDOW_V):
    """Settling time that counts a reference stuck outside the started window as the whole run after start."""
    if not started(float(y[-1]), window):
        return float(x[-1]) - start
    return settle_time(x, y, start, tolerance)


def supply_dips(x, supply, full, margin):
    """Dips of the supply below full less margin, as (fall, return, lowest, rise) in time order.

    A dip begins where the supply falls through the level and ends where it rises back through
    it; its rise is the time from leaving its lowest level (within margin) to that end. The first
    rise of a ramp from zero is not a dip, and a dip still open at the run's end is an error.
    """
    x, supply = np.asarray(x, float), np.asarray(supply, float)
    level = full - margin
    above = supply >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    if len(rises) == 0:
        raise MeasureError(f"the supply never reaches {level:g} V")
    falls = falls[falls > rises[0]]
    rises = rises[1:]
    if len(falls) != len(rises) or np.any(rises <= falls):
        raise MeasureError("a supply dip does not end before the run does")
    dips = []
    for fall, rise in zip(falls, rises):
        lowest = float(supply[fall:rise].min())
        bottom = fall + np.nonzero(supply[fall:rise] <= lowest + margin)[0][-1]
        dips.append((float(x[fall]), float(x[rise]), lowest, float(x[rise] - x[bottom])))
    return dips


def dip_recovery(x, vref, dips, settle, window):
    """Peak of VREF from each dip's fall to the next, and its error settle after the supply returns.

    The error is taken against VREF's mean over the window before the next dip (or the run's end),
    in percent, and is 100% where that mean lies outside the started window.
    """
    x, vref = np.asarray(x, float), np.asarray(vref, float)
    results = []
    for k, (fall, back, _, _) in enumerate(dips):
        until = dips[k + 1][0] if k + 1 < len(dips) else float(x[-1])
        if back + settle > until - window:
            raise MeasureError(f"the dip returning at {back:g} s leaves less than {settle + window:g} s before the next event")
        span = (x >= fall) & (x <= until)
        before = x <= until
        final = final_mean(x[before], vref[before], window)
        error = 100.0 if not started(final) else 100 * abs(value_at(x, vref, back + settle) - final) / final
        results.append((float(vref[span].max()), error))
    return results


def read_named_columns(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale into {name: column}.

    A name given twice (the scale written again as a vector) must hold the same column both times.
    """
    try:
        with open(path) as stream:
            names = stream.readline().split()
            if not names:
                raise MeasureError("no line of names")
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names over columns of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    columns = {}
    for name, column in zip(names, data.T):
        if name in columns and not np.array_equal(columns[name], column):
            raise MeasureError(f"{path}: {name} is given twice with different values")
        columns[name] = column
    return columns


def log_interpolate(x, y, point):
    """Interpolation of y at point along straight lines on log-log axes; x and y must be positive."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if np.any(x <= 0) or np.any(y <= 0):
        raise MeasureError("a log-log interpolation needs positive values")
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:g} lies outside the run ({x[0]:g} to {x[-1]:g})")
    return float(np.exp(np.interp(math.log(point), np.log(x), np.log(y))))


def _power_law_area(f1, f2, s1, s2):
    """Area under a power density that runs as a power of frequency from (f1, s1) to (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    ratio = math.log(f2 / f1)
    slope = math.log(s2 / s1) / ratio
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * ratio
    return s1 * f1 * (math.exp((slope + 1) * ratio) - 1) / (slope + 1)


def band_power(frequency, density, low, high):
    """Integral of density squared from low to high, each segment taken as a power law in frequency.

    The density is an amplitude (V/rtHz), so the result is in V^2. Both white and 1/f noise
    integrate exactly.
    """
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("a noise spectrum needs two or more positive, rising frequencies")
    if not np.all(np.isfinite(power)):
        raise MeasureError("the noise spectrum holds a value that is not a number")
    if not 0 < low < high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is empty")

    # Take a band edge within rounding of the sweep's end as that end, because ngspice steps a decade sweep by products.
    edge = 1e-9
    if low < frequency[0] * (1 - edge) or high > frequency[-1] * (1 + edge):
        raise MeasureError(f"the band {low:g} to {high:g} Hz leaves the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    low, high = max(low, frequency[0]), min(high, frequency[-1])

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = [_power_at(frequency, power, point) for point in points]
    return sum(_power_law_area(points[k], points[k + 1], values[k], values[k + 1]) for k in range(len(points) - 1))


def _power_at(frequency, power, point):
    """Power density at point, on the power law between its neighbours."""
    k = int(np.searchsorted(frequency, point))
    if k < len(frequency) and frequency[k] == point:
        return float(power[k])
    f1, f2, s1, s2 = frequency[k - 1], frequency[k], power[k - 1], power[k]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (point - f1) / (f2 - f1))
    return float(s1 * math.exp(math.log(s2 / s1) * math.log(point / f1) / math.log(f2 / f1)))


def band_rms(frequency, density, low, high):
    """Root of the band power: rms noise from low to high."""
    return math.sqrt(band_power(frequency, density, low, high))


def device_totals(names):
    """Per-device noise vectors of an ngspice noise1 plot, without each device's own generators.

    A generator's name is its device's name with a suffix after '_' or '.' (rbody_thermal,
    msky130_fd_pr__nfet_01v8.id), so a name that extends another noise vector's name that way is dropped.
    """
    vectors = {name for name in names if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = []
    for name in sorted(vectors):
        extends = any(name[k] in "._" and name[:k] in vectors for k in range(len("onoise") + 1, len(name)))
        if not extends:
            totals.append(name)
    return totals


def _logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation line {raw.strip()!r} has nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _definitions(top_text, library_texts):
    """Subcircuits of the decks, {name: (ports, instances)}, and the top deck's own instances.

    Each instance is (name, nets, cell) in lower case. Only the top deck's instances outside a
    subcircuit are taken, so a library's test lines stay out.
    """
    subcircuits, top = {}, []
    for text, is_top in [(top_text, True)] + [(text, False) for text in library_texts]:
        current, in_control = None, False
        for line in _logical_lines(text):
            tokens = line.replace(" = ", "=").split()
            keyword = tokens[0]
            if keyword == ".control":
                in_control = True
            elif keyword == ".endc":
                in_control = False
            elif in_control:
                continue
            elif keyword == ".subckt":
                if len(tokens) < 2:
                    raise MeasureError(f"cannot read the subcircuit line {line!r}")
                current = tokens[1]
                subcircuits[current] = ([token for token in tokens[2:] if "=" not in token], [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                cells = [token for token in tokens[1:] if "=" not in token]
                if not cells:
                    raise MeasureError(f"cannot read the instance {line!r}")
                instance = (keyword, cells[:-1], cells[-1])
                if current is not None:
                    subcircuits[current][1].append(instance)
                elif is_top:
                    top.append(instance)
    return subcircuits, top


def _checked_totals(columns):
    """Frequency, total output noise and the per-device vectors of a noise plot, which must add up to the total."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"the noise plot has no {name}")
    frequency, total = columns["frequency"], columns["onoise_spectrum"]
    totals = device_totals(columns)
    if not totals:
        raise MeasureError("the noise plot has no per-device contributions")
    summed = np.sqrt(sum(columns[name] ** 2 for name in totals))
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise MeasureError("the per-device contributions do not add up to the total output noise")
    return frequency, total, totals


def noise_share(columns, instances, low, high):
    """Share of the output noise power from low to high made by the devices inside the given instances.

    columns is the noise1 plot ({name: column}, frequency and onoise_spectrum among them). The
    device totals must add up, in power, to onoise_spectrum, so that no device is counted twice
    or missed. Returns (share, number of device vectors matched).
    """
    frequency, total, totals = _checked_totals(columns)
    marks = [f".{path}." for path in instances]
    chosen = [name for name in totals if any(mark in name for mark in marks)]
    if not chosen:
        raise MeasureError(f"no noise vector belongs to the {len(instances)} instances given")
    part = np.sqrt(sum(columns[name] ** 2 for name in chosen))
    return band_power(frequency, part, low, high) / band_power(frequency, total, low, high), len(chosen)


Device = namedtuple("Device", "path model nets cells")


class Netlist:
    """Every kit device below a top deck, with its terminals named as nets of the whole circuit.

    A net inside a subcircuit instance is named by the instance's path (xdut.xcore.emitter2),
    unless it is a port, which takes the name of the net that the port connects to above. A
    device's cells are the paths of the subcircuit instances that hold it, outermost first.
    """

    def __init__(self, top_text, library_texts):
        self.subcircuits, top = _definitions(top_text, library_texts)
        self.devices, self.cells = [], {}
        self._walk(top, "", {}, (), 0)

    def _walk(self, instances, prefix, ports, cells, depth):
        if depth > 50:
            raise MeasureError("the netlist nests deeper than 50 levels, so a subcircuit includes itself")
        for name, nets, cell in instances:
            path = f"{prefix}{name}"
            nets = tuple(ports.get(net, "0" if net in ("0", "gnd") else f"{prefix}{net}") for net in nets)
            if cell not in self.subcircuits:
                self.devices.append(Device(path, cell, nets, cells))
                continue
            names, body = self.subcircuits[cell]
            if len(names) != len(nets):
                raise MeasureError(f"{path} connects {len(nets)} nets to {cell}, which has {len(names)} ports")
            self.cells[path] = (cell, dict(zip(names, nets)))
            self._walk(body, path + ".", self.cells[path][1], cells + (path,), depth + 1)

    def only(self, cell):
        """Path of the one instance of the subcircuit cell."""
        found = sorted(path for path, (name, _) in self.cells.items() if name == cell.lower())
        if len(found) != 1:
            raise MeasureError(f"the netlist holds {len(found)} instances of {cell}, expected one")
        return found[0]

    def net(self, path, name):
        """Net of the whole circuit that the local net name of the instance at path is."""
        name = name.lower()
        return self.cells[path][1].get(name, f"{path}.{name}")

    def of_model(self, model):
        """Paths of the devices of model, in the order of the netlist."""
        return [device.path for device in self.devices if device.model == model.lower()]

    def inside(self, path):
        return [device for device in self.devices if path in device.cells]

    def reached(self, start, model, stops):
        """Nets joined to start through the two ends of devices of model, start included and the stop nets left out."""
        found, queue = {start}, [start]
        ends = [device.nets[:2] for device in self.devices if device.model == model.lower()]
        while queue:
            net = queue.pop()
            for first, second in ends:
                for near, far in ((first, second), (second, first)):
                    if near == net and far not in found and far not in stops:
                        found.add(far)
                        queue.append(far)
        return found


def noise_groups(columns, groups, spot, band):
    """Share of the output noise power from each group of instances: {name: (at spot, over band)}.

    groups maps a name to instance paths; the devices in none of them make up the group "rest",
    which comes last. The shares are of the sum of the device vectors, which the check of the
    totals holds to onoise_spectrum, so that they add up to one with the rest.
    """
    if "rest" in groups:
        raise MeasureError("the group name rest is kept for the devices outside the groups")
    frequency, _, totals = _checked_totals(columns)
    if not frequency[0] <= spot <= frequency[-1]:
        raise MeasureError(f"{spot:g} Hz lies outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")

    # sort the device vectors into the groups
    members = {name: [] for name in [*groups, "rest"]}
    matched = set()
    for vector in totals:
        owners = [(name, path) for name, paths in groups.items() for path in paths if f".{path}." in vector]
        if len({name for name, _ in owners}) > 1:
            raise MeasureError(f"{vector} falls in the groups {' and '.join(sorted({name for name, _ in owners}))}")
        members[owners[0][0] if owners else "rest"].append(vector)
        matched.update(path for _, path in owners)

    # require a vector for each instance and noise from each group
    for name, paths in groups.items():
        if not paths:
            raise MeasureError(f"the group {name} holds no instance")
        missing = [path for path in paths if path not in matched]
        if missing:
            raise MeasureError(f"{missing[0]} of the group {name} has no noise vector ({len(missing)} of {len(paths)} missing)")
    powers = {name: sum((columns[vector] ** 2 for vector in vectors), np.zeros_like(frequency)) for name, vectors in members.items()}
    for name in groups:
        if not np.any(powers[name] > 0):
            raise MeasureError(f"the group {name} makes no noise")

    spot_power = {name: _power_at(frequency, power, spot) for name, power in powers.items()}
    band_powers = {name: band_power(frequency, np.sqrt(power), *band) for name, power in powers.items()}
    spot_sum, band_sum = sum(spot_power.values()), sum(band_powers.values())
    return {name: (spot_power[name] / spot_sum, band_powers[name] / band_sum) for name in members}
