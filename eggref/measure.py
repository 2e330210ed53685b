"""Measurements on Eggref bench results."""

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5
STARTED_WINDOW_V = (1.1, 1.3)

# Gain from VOS to VREF, the datasheet G of the test-mode read (offset bench, tt, schematic: 7.75)
OFFSET_GAIN = 7.75


class MeasureError(ValueError):
    """A bench result that cannot give the figure asked for."""


def read_wrdata(path, count, complex_values=False):
    """Read an ngspice wrdata file of count vectors into (x, [y1, y2, ...]).

    An AC file writes each vector as real and imaginary columns and may hold a single frequency;
    a transient or DC file needs two or more rows.
    """
    width, least = (3, 1) if complex_values else (2, 2)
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


def started(vref, window=STARTED_WINDOW_V):
    """True where a final VREF lies in the window of a started reference."""
    return window[0] <= vref <= window[1]


def start_error_pct(x, y, point, window=STARTED_WINDOW_V):
    """Settling error that counts a reference stuck outside the started window as 100%."""
    if not started(float(y[-1]), window):
        return 100.0
    return settle_error_pct(x, y, point)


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


def crossover(frequency, gain):
    """First frequency at which |gain| falls through 1, and the phase margin there in degrees."""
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


def offset_estimate(vref_tm1, vref_tm0, gain):
    """VOS = (VREF(TM=1) - VREF(TM=0)) / (2 G), with G the gain magnitude from VOS to VREF."""
    if gain <= 0:
        raise MeasureError("G is the magnitude of the offset gain and must be positive")
    return (vref_tm1 - vref_tm0) / (2 * gain)


def crossing(x, y, level):
    """The x at which y first passes level, by linear interpolation."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    side = np.sign(y - level)
    change = np.nonzero(side[:-1] * side[1:] <= 0)[0]
    if len(change) == 0:
        raise MeasureError(f"the sweep never reaches {level:g}")
    k = change[0]
    if y[k + 1] == y[k]:
        return float(x[k])
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
