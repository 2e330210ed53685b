"""Eggref model of VREF over temperature."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from eggref import matching, measure, post

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "spice" / "eggref.spice"

Q2_UNITS = 24
R2_UNITS = 55
TEMPERATURES = np.arange(-40.0, 126.0, 5.0)
AMPLIFIER_TEMPERATURES = np.arange(-40.0, 126.0, 15.0)
REFERENCE_TEMPERATURE = 27.0

# Guard against the zero-current state only, so that the model still follows a core whose
# ratio is off: any VREF from 1 V to 1.7 V counts as started.
RUNNING_WINDOW_V = (1.0, 1.7)

# core sweep: balance located at 27 C, then a window about it at every temperature
CORE_SEARCH = (0.9, 1.8, 2e-3)
CORE_HALF_WINDOW = 0.12
CORE_STEP = 0.5e-3
SLOPE_HALF_WIDTH = 2e-3

# amplifier sweep about the closed-loop input
AMPLIFIER_HALF_WINDOW = 50e-6
AMPLIFIER_STEP = 10e-6

SPICEINIT = """* the kit's models need ngspice's HSPICE compatibility
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

CORE_DECK = """* Eggref core over temperature
.include <header>
.include <cells>
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500

* VREF from a swept source
vdrive DRIVE 0 dc 1.2
rdrive DRIVE VREF 10
xcore VREF X Y 0 eggref_core

* one pnp unit at each emitter's current density, bases and collectors read apart
fq1 0 E1 vdrive -0.5
fq2 0 E2 vdrive <q2_share>
vbase1 B1 0 0
vcollector1 C1 0 0
vbase2 B2 0 0
vcollector2 C2 0 0
xunit1 C1 B1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xunit2 C2 B2 E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
save v(VREF) v(X) v(Y) v(xcore.emitter2) i(vdrive) i(vbase1) i(vcollector1) i(vbase2) i(vcollector2)

* locate the balance at 27 C over the whole output range
dc vdrive <search> temp 27 27 1
meas dc balance find v(VREF) when v(X)=v(Y)
let low = balance - <half_window>
let high = balance + <half_window>

* sweep about it at every temperature
dc vdrive $&low $&high <step> temp <temp_start> <temp_stop> <temp_step>
wrdata core_sweep.txt v(VREF) v(X) v(Y) v(xcore.emitter2) i(vdrive) i(vbase1) i(vcollector1) i(vbase2) i(vcollector2)
.endc
.end
"""

REFERENCE_DECK = """* Eggref VREF over temperature for the model
.include <header>
.include <cells>
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500

<top_cell>

* supply and pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p
.nodeset v(VREF)=1.23 v(xdut.X)=0.72 v(xdut.Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
save v(VREF) v(xdut.X) v(xdut.Y)
* sweep out from the corner's temperature each way, so that each point starts from a started neighbour
dc temp <start> 125 5
wrdata reference_hot.txt v(VREF) v(xdut.X) v(xdut.Y)
dc temp <start> -40 -5
wrdata reference_cold.txt v(VREF) v(xdut.X) v(xdut.Y)
.endc
.end
"""

AMPLIFIER_DECK = """* Eggref amplifier open loop over temperature
.include <header>
.include <cells>
* KLU, as in the open-loop benches, because the default solver falls back to gmin stepping
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu itl1=500 itl2=500

* supply and pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* cells as in the top cell, the pair's inputs on the bench sources and the core as VREF's load
xcore VREF CORE_X CORE_Y 0 eggref_core
xpair X Y PAIR_TAIL D1 D2 TM VDD 0 eggref_pair
* The late units are tied to VREF as the start-up's soft switch leaves them once started, because
* an open-loop sweep drives VREF far enough from its target to turn them off and back on.
xamp TAIL D1 D2 VREF VREF PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN VDD 0 eggref_bias
xstartup PBIAS NBIAS PTAIL D2 VREF VREF CORE_X EN VDD 0 eggref_startup
cload VREF 0 10p
vtail TAIL PAIR_TAIL dc 0
vcommon Y 0 dc 0.72
vdifference X Y dc 0
.nodeset v(VREF)=1.23 v(CORE_X)=0.72 v(CORE_Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
save v(VREF) i(vtail)
<sweeps>
.endc
.end
"""

AMPLIFIER_SWEEP = """alter vcommon dc = {common:.9g}
dc vdifference {low:.9g} {high:.9g} {step:.9g} temp {temp:g} {temp:g} 1
wrdata amplifier_{index}.txt v(VREF) i(vtail)
"""


# Equations

def vref(vbe2, delta_vbe, ratio, vos, gain):
    """VREF = VBE2 + (1 + R2/R3) delta VBE - G VOS, with VOS = V(X) - V(Y) where the amplifier balances."""
    return vbe2 + (1 + ratio) * delta_vbe - gain * vos


def offset_gain(core_gain, open_loop_gain):
    """G of the closed loop: the core's own, lowered by the amplifier's finite gain."""
    if core_gain <= 0 or open_loop_gain <= 0:
        raise measure.MeasureError("the core's offset gain and the amplifier's gain must be positive")
    return core_gain / (1 + core_gain / open_loop_gain)


def ideal_delta_vbe(celsius):
    """VT ln 24: delta VBE of equal emitter currents into one unit and 24."""
    return measure.thermal_voltage(celsius) * np.log(Q2_UNITS)


def base_current_term(celsius, beta1, beta2):
    """Part of delta VBE from the base currents, VT ln((1 + 1/beta2) / (1 + 1/beta1)).

    The resistors set emitter currents, and VBE follows the collector current IE beta / (1 + beta).
    """
    beta1, beta2 = np.asarray(beta1, float), np.asarray(beta2, float)
    if np.any(beta1 <= 0) or np.any(beta2 <= 0):
        raise measure.MeasureError("a pnp's current gain must be positive")
    return measure.thermal_voltage(celsius) * np.log((1 + 1 / beta2) / (1 + 1 / beta1))


def resistor_term(celsius, resistance):
    """Part of VBE2 from the resistors' temperature coefficient, -VT ln(R(T) / R(27 C)).

    The branch current is delta VBE / R3, so a resistance that rises with temperature lowers it.
    """
    resistance = np.asarray(resistance, float)
    return -measure.thermal_voltage(celsius) * np.log(resistance / np.interp(REFERENCE_TEMPERATURE, celsius, resistance))


def largest_error(model_values, reference_values):
    """Signed model error of largest magnitude."""
    error = np.asarray(model_values, float) - np.asarray(reference_values, float)
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise measure.MeasureError("the model and the reference do not hold comparable values")
    return float(error[np.argmax(np.abs(error))])


def resistor_fit(celsius, resistance):
    """R(T) = R0 (1 + tc1 (T - 27) + tc2 (T - 27)^2): returns (R0, tc1, tc2)."""
    celsius, resistance = np.asarray(celsius, float), np.asarray(resistance, float)
    if len(celsius) < 3 or np.any(resistance <= 0):
        raise measure.MeasureError("a resistor fit needs three or more positive values")
    tc2, tc1, r0 = np.polyfit(celsius - REFERENCE_TEMPERATURE, resistance, 2)
    return r0, tc1 / r0, tc2 / r0


# Block runs

def write_spiceinit(where):
    (where / ".spiceinit").write_text(SPICEINIT)


def fill(template, values):
    for placeholder, value in values.items():
        template = template.replace(f"<{placeholder}>", str(value))
    if re.search(r"<[a-z_]+>", template):
        raise measure.MeasureError(f"a deck keeps a placeholder: {re.search(r'<[a-z_]+>', template).group(0)}")
    return template


def top_cell():
    """The top cell's subcircuit from its schematic, without the includes of its blocks."""
    text = TOP_CELL.read_text()
    match = re.search(r"^\.subckt\s+eggref\s.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise measure.MeasureError(f"{TOP_CELL} holds no eggref subcircuit")
    return match.group(0)


def core_run(where, header, cells):
    """Balance of the core at each temperature: a dict of arrays over TEMPERATURES."""
    start, stop, step = CORE_SEARCH
    (where / "core.sp").write_text(fill(CORE_DECK, {
        "header": header, "cells": cells, "q2_share": f"{-0.5 / Q2_UNITS:.9g}",
        "search": f"{start:g} {stop:g} {step:g}", "half_window": f"{CORE_HALF_WINDOW:g}", "step": f"{CORE_STEP:g}",
        "temp_start": f"{TEMPERATURES[0]:g}", "temp_stop": f"{TEMPERATURES[-1]:g}",
        "temp_step": f"{TEMPERATURES[1] - TEMPERATURES[0]:g}"}))
    measure.run_ngspice(where, "core.sp")
    _, columns = measure.read_wrdata(where / "core_sweep.txt", 9)
    return core_balance(columns, len(TEMPERATURES))


def core_balance(columns, count):
    """Read the core's balance (V(X) = V(Y)) from a sweep of VREF repeated at count temperatures."""
    rows = len(columns[0])
    if rows % count:
        raise measure.MeasureError(f"the core sweep holds {rows} rows, not a whole number of {count} temperatures")
    blocks = [np.asarray(column, float).reshape(count, rows // count) for column in columns]
    vref_drive, x, y, emitter2, drive, base1, collector1, base2, collector2 = blocks

    names = ("vref", "vbe1", "vbe2", "supply", "gain", "beta1", "beta2")
    result = {name: np.empty(count) for name in names}
    for k in range(count):
        difference = x[k] - y[k]
        balance = measure.single_crossing(vref_drive[k], difference, 0.0, rising=False)
        result["vref"][k] = balance
        result["vbe1"][k] = np.interp(balance, vref_drive[k], x[k])
        result["vbe2"][k] = np.interp(balance, vref_drive[k], emitter2[k])
        result["supply"][k] = -np.interp(balance, vref_drive[k], drive[k])

        # core's offset gain, -dVREF/d(V(X) - V(Y)) about the balance
        near = np.abs(vref_drive[k] - balance) <= SLOPE_HALF_WIDTH
        if near.sum() < 3:
            raise measure.MeasureError("the core sweep holds too few points about its balance for a slope")
        slope = np.polyfit(vref_drive[k][near], difference[near], 1)[0]
        if slope >= 0:
            raise measure.MeasureError("V(X) - V(Y) rises with VREF, so the core's feedback has the wrong sign")
        result["gain"][k] = -1 / slope

        # unit current gains at the balance
        result["beta1"][k] = np.interp(balance, vref_drive[k], collector1[k]) / np.interp(balance, vref_drive[k], base1[k])
        result["beta2"][k] = np.interp(balance, vref_drive[k], collector2[k]) / np.interp(balance, vref_drive[k], base2[k])

    # The balance has V(Y) = V(X), and R2 and R3 carry the same current.
    result["ratio"] = (result["vref"] - result["vbe1"]) / (result["vbe1"] - result["vbe2"])
    result["branch"] = result["supply"] / 2
    result["unit_resistance"] = (result["vref"] - result["vbe1"]) / result["branch"] / R2_UNITS
    return result


def reference_run(where, header, cells, corner_temperature):
    """VREF, V(X) and V(Y) of the whole reference at TEMPERATURES."""
    start = float(np.clip(5 * round(corner_temperature / 5), TEMPERATURES[0], TEMPERATURES[-1]))
    (where / "reference.sp").write_text(fill(REFERENCE_DECK, {"header": header, "cells": cells, "top_cell": top_cell(),
                                                              "start": f"{start:g}"}))
    measure.run_ngspice(where, "reference.sp")
    hot_t, hot = measure.read_wrdata(where / "reference_hot.txt", 3) if start < TEMPERATURES[-1] else (np.empty(0), [np.empty(0)] * 3)
    cold_t, cold = measure.read_wrdata(where / "reference_cold.txt", 3) if start > TEMPERATURES[0] else (np.empty(0), [np.empty(0)] * 3)
    return reference_grid(np.concatenate([cold_t, hot_t]), [np.concatenate(pair) for pair in zip(cold, hot)])


def reference_grid(temperature, columns):
    """Put the whole reference's sweeps onto TEMPERATURES; every point must be there and started."""
    values = []
    for column in columns:
        points = {}
        for t, value in zip(temperature, column):
            points[round(float(t), 6)] = float(value)
        missing = [t for t in TEMPERATURES if round(float(t), 6) not in points]
        if missing:
            raise measure.MeasureError(f"the reference sweep misses {len(missing)} temperatures, first {missing[0]:g} C")
        values.append(np.array([points[round(float(t), 6)] for t in TEMPERATURES]))
    vref_values, x, y = values
    if not all(measure.started(value, RUNNING_WINDOW_V) for value in vref_values):
        raise measure.MeasureError(f"the reference is not started over the whole sweep (VREF from {vref_values.min():.4g} V)")
    return {"vref": vref_values, "x": x, "y": y}


def amplifier_run(where, header, cells, common, center):
    """Open-loop VREF against the pair's input difference at AMPLIFIER_TEMPERATURES."""
    sweeps = []
    for index, temperature in enumerate(AMPLIFIER_TEMPERATURES):
        middle = float(np.interp(temperature, TEMPERATURES, center))
        sweeps.append(AMPLIFIER_SWEEP.format(common=float(np.interp(temperature, TEMPERATURES, common)),
                                             low=middle - AMPLIFIER_HALF_WINDOW, high=middle + AMPLIFIER_HALF_WINDOW * 1.0001,
                                             step=AMPLIFIER_STEP, temp=temperature, index=index))
    (where / "amplifier.sp").write_text(fill(AMPLIFIER_DECK, {"header": header, "cells": cells, "sweeps": "".join(sweeps)}))
    measure.run_ngspice(where, "amplifier.sp")
    return [measure.read_wrdata(where / f"amplifier_{index}.txt", 2) for index in range(len(AMPLIFIER_TEMPERATURES))]


def amplifier_offset(sweeps, target):
    """VOS, open-loop gain and tail current at each amplifier temperature, where VREF meets target (the core's balance there)."""
    offsets, gains, tails = [], [], []
    for (difference, (vref_values, tail)), level in zip(sweeps, target):
        offset = measure.single_crossing(difference, vref_values, level, rising=True)
        slope = np.gradient(vref_values, difference)
        offsets.append(offset)
        gains.append(float(np.interp(offset, difference, slope)))
        tails.append(float(np.interp(offset, difference, tail)))
    if min(gains) <= 0:
        raise measure.MeasureError("the amplifier's open-loop gain is not positive over its sweep")
    if min(tails) <= 0:
        raise measure.MeasureError("the pair's tail carries no current into the pair")
    return np.array(offsets), np.array(gains), np.array(tails)


# Model

def model(core, offsets, gains):
    """VREF(T) of the model and its terms, over TEMPERATURES."""
    vos = np.interp(TEMPERATURES, AMPLIFIER_TEMPERATURES, offsets)
    open_loop = np.interp(TEMPERATURES, AMPLIFIER_TEMPERATURES, gains)
    gain = np.array([offset_gain(c, a) for c, a in zip(core["gain"], open_loop)])
    delta_vbe = core["vbe1"] - core["vbe2"]
    terms = {
        "vbe2": core["vbe2"],
        "ratio": core["ratio"],
        "delta_vbe": delta_vbe,
        "ideal": ideal_delta_vbe(TEMPERATURES),
        "base": base_current_term(TEMPERATURES, core["beta1"], core["beta2"]),
        "vos": vos,
        "gain": gain,
        "open_loop": open_loop,
    }
    terms["residual"] = delta_vbe - terms["ideal"] - terms["base"]
    terms["resistor"] = resistor_term(TEMPERATURES, core["unit_resistance"])
    terms["vref"] = vref(core["vbe2"], terms["ideal"] + terms["base"] + terms["residual"], core["ratio"], vos, gain)
    return terms


def at_reference(values):
    return float(np.interp(REFERENCE_TEMPERATURE, TEMPERATURES, values))


def figures(core, reference, terms):
    r0, tc1, tc2 = resistor_fit(TEMPERATURES, core["unit_resistance"])
    balanced = vref(core["vbe2"], terms["delta_vbe"], core["ratio"], 0.0, terms["gain"])
    ideal = vref(core["vbe2"], terms["ideal"], core["ratio"], terms["vos"], terms["gain"])
    return {
        "vref_error_mv": 1e3 * abs(largest_error(terms["vref"], reference["vref"])),
        "error_without_offset_mv": 1e3 * abs(largest_error(balanced, reference["vref"])),
        "error_ideal_pnp_mv": 1e3 * abs(largest_error(ideal, reference["vref"])),
        "vref_27c_v": at_reference(terms["vref"]),
        "tc_ppm": measure.box_tc_ppm(TEMPERATURES, terms["vref"]),
        "reference_tc_ppm": measure.box_tc_ppm(TEMPERATURES, reference["vref"]),
        "vbe2_27c_v": at_reference(core["vbe2"]),
        "delta_vbe_27c_mv": 1e3 * at_reference(terms["delta_vbe"]),
        "base_term_27c_uv": 1e6 * at_reference(terms["base"]),
        "residual_27c_uv": 1e6 * at_reference(terms["residual"]),
        "beta_27c": at_reference(core["beta1"]),
        "ratio_27c": at_reference(core["ratio"]),
        "ratio_span_ppm": 1e6 * float(np.ptp(core["ratio"]) / np.mean(core["ratio"])),
        "unit_resistance_kohm": 1e-3 * r0,
        "resistor_tc1_ppm": 1e6 * tc1,
        "resistor_tc2_ppm": 1e6 * tc2,
        "resistor_term_cold_mv": 1e3 * terms["resistor"][0],
        "resistor_term_hot_mv": 1e3 * terms["resistor"][-1],
        "branch_27c_ua": 1e6 * at_reference(core["branch"]),
        "vos_27c_uv": 1e6 * at_reference(terms["vos"]),
        "open_loop_gain_27c_db": 20 * np.log10(at_reference(terms["open_loop"])),
        "core_gain_27c": at_reference(core["gain"]),
        "gain": at_reference(terms["gain"]),
    }


def spread_figures(arrays, spread, tail):
    return {
        "tail_ua": 1e6 * tail,
        "pair_side_sigma_uv": 1e6 * arrays.sigma_pair_side,
        "mirror_device_sigma_uv": 1e6 * arrays.sigma_mirror_device,
        "resistor_unit_sigma_pct": 100 * arrays.sigma_unit_resistance,
        "pnp_unit_sigma_uv": 1e6 * arrays.sigma_vbe1_unit,
        "sigma_pair_uv": 1e6 * spread.pair,
        "sigma_mirror_uv": 1e6 * spread.mirror,
        "sigma_vos_uv": 1e6 * spread.vos,
        "sigma_offset_mv": 1e3 * spread.offset,
        "sigma_pnp_mv": 1e3 * spread.pnp,
        "sigma_resistor_mv": 1e3 * spread.resistor,
        "sigma_vref_mv": 1e3 * spread.vref,
    }


def write_curves(path, core, reference, terms):
    columns = ["temp_c", "vref_v", "model_v", "vbe1_v", "vbe2_v", "ratio", "vos_v", "gain"]
    data = np.column_stack([TEMPERATURES, reference["vref"], terms["vref"], core["vbe1"], core["vbe2"], core["ratio"],
                            terms["vos"], terms["gain"]])
    np.savetxt(path, data, fmt="%.9g", delimiter=",", header=",".join(columns), comments="")


def main():
    try:
        where = post.folder()
        try:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            corner_temperature = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise measure.MeasureError(f"{error.args[0]} is not set") from None
        except ValueError:
            raise measure.MeasureError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
        for path in (header, netlist):
            if not path.is_file():
                raise measure.MeasureError(f"{path} does not exist")
        write_spiceinit(where)

        # core and pnp units
        print(f"model: core sweep in {where}", file=sys.stderr)
        core = core_run(where, header, netlist)

        # whole reference
        print("model: whole reference over temperature", file=sys.stderr)
        reference = reference_run(where, header, netlist, corner_temperature)

        # amplifier about its closed-loop input, at the core's common mode
        print("model: amplifier open loop", file=sys.stderr)
        sweeps = amplifier_run(where, header, netlist, reference["y"], reference["x"] - reference["y"])
        target = np.interp(AMPLIFIER_TEMPERATURES, TEMPERATURES, core["vref"])
        offsets, gains, tails = amplifier_offset(sweeps, target)

        terms = model(core, offsets, gains)
        write_curves(where / "model_curves.csv", core, reference, terms)
        for name, value in figures(core, reference, terms).items():
            post.emit(name, value)

        # mismatch terms at the corner's temperature and currents
        print("model: mismatch arrays", file=sys.stderr)
        cells = matching.read_cells(netlist.read_text())
        branch = float(np.interp(corner_temperature, TEMPERATURES, core["branch"]))
        tail = float(np.interp(corner_temperature, AMPLIFIER_TEMPERATURES, tails))
        gain = float(np.interp(corner_temperature, TEMPERATURES, terms["gain"]))
        arrays = matching.run_arrays(where, header.read_text(), cells, branch, tail)
        for name, value in spread_figures(arrays, matching.combine(arrays, cells, gain), tail).items():
            post.emit(name, value)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
