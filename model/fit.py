#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError, read_columns, read_text, transfer_error  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
FULL_SCALE = 16e-6
IBIAS_NOMINAL = 10e-6
IB_NOMINAL = 2.5e-6
PAIR_STEPS = 5
PAIR_FIT_RANGE = 0.1
TAIL_FIT_LOW = 1e-6
DIODE_FIT_LOW = 0.5e-6
CLAMP_FIT_RANGE = (20e-9, 15e-6)
FOLLOWER_TRACKING = 5e-3
WORKING_RANGE = (-0.02, 0.1)
MIRROR_FIT_LOW = 0.5e-6
MATCH_TOLERANCE = 1e-9
PIN_TOLERANCE = 10e-3
FITTED_PARAMETERS = ["tail2_ratio", "tail2_offset", "tail3_ratio", "tail3_offset",
                     "pair_re", "pair_n", "pair_beta"]

COLUMNS = {
    "ota.txt": 8,
    "input_mirror.txt": 10,
    "follower.txt": 5,
    "output_mirror.txt": 5,
    "bias.txt": 5,
    "line_input.txt": 5,
    "line_input_temp.txt": 4,
}


class FitError(MeasureError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + ZERO_CELSIUS)


# levenberg-marquardt with a forward-difference jacobian

def least_squares(residual, start, iterations=200, tolerance=1e-14):
    parameters = np.asarray(start, dtype=float).copy()
    error = residual(parameters)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        steps = 1e-7 * np.maximum(np.abs(parameters), 1e-9)
        jacobian = np.empty((error.size, parameters.size))
        for column, step in enumerate(steps):
            shifted = parameters.copy()
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error

        while True:
            system = normal + damping * np.diag(np.diag(normal) + 1e-300)
            change = -np.linalg.lstsq(system, gradient, rcond=None)[0]
            trial = parameters + change
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e15:
                return parameters

        converged = cost - trial_cost <= tolerance * cost
        parameters, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 10, 1e-12)
        if converged:
            break
    return parameters


def linear_fit(columns, target):
    matrix = np.column_stack(columns)
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise FitError("a fit column is all zero")
    solution, *_ = np.linalg.lstsq(matrix / norms, target, rcond=None)
    return solution / norms


# model equations, as written in lunmd.va

def softplus(x):
    return np.logaddexp(0, x)


def diode_current(voltage, spec, threshold, slope, vt):
    return spec * softplus((voltage - threshold) / (2 * slope * vt)) ** 2


def diode_voltage(current, spec, threshold, slope, vt):
    return threshold + 2 * slope * vt * np.log(np.expm1(np.sqrt(current / spec)))


def pin_voltage(current, temperature, reference, spec, threshold, slope,
                threshold_tc, slope_tc, exponent):
    warming = temperature - reference
    ratio = (temperature + ZERO_CELSIUS) / (reference + ZERO_CELSIUS)
    return diode_voltage(current, spec * ratio ** exponent, threshold + threshold_tc * warming,
                         slope + slope_tc * warming, thermal_voltage(temperature))


def pair_share(d, vt2, drop):
    share = np.tanh(d / vt2)
    for _ in range(PAIR_STEPS):
        share = np.tanh((d - drop * share) / vt2)
    return share


def pair_current(d, tail, vout, gain, slope, resistance, offset, conductance, vt):
    share = pair_share(d, 2 * slope * vt, resistance * tail)
    return -gain * tail * share + tail * (offset + conductance * vout)


def clamp_current(d, current, threshold, slope, vt):
    return current / (1 + np.exp((threshold - d) / (slope * vt)))


def mirror_output(drawn, vout, gain, square, offset, conductance):
    return gain * drawn + square * drawn ** 2 + offset + conductance * vout


def diode_level(drawn, vsg, slope, standing):
    return vsg + slope * np.sqrt(np.maximum(drawn, 0) + standing)


# block fits

def fit_diode(current, voltage, vt):
    use = current >= DIODE_FIT_LOW
    if np.count_nonzero(use) < 4:
        raise FitError("fewer than 4 diode points above 0.5 uA")
    current, voltage = current[use], voltage[use]

    gain, intercept = np.polyfit(voltage, np.sqrt(current), 1)
    if gain <= 0:
        raise FitError("diode voltage does not rise with its current")
    slope = 1.3
    start = [np.log((gain * 2 * slope * vt) ** 2), -intercept / gain, slope]

    def residual(p):
        return diode_voltage(current, np.exp(p[0]), p[1], p[2], vt) - voltage

    log_spec, threshold, slope = least_squares(residual, start)
    return {"spec": np.exp(log_spec), "vth": threshold, "n": slope}


def fit_input_mirror(data, vt):
    iff, ib, icomp, tail1, tail2, tail3, port_ff, port_b, port_comp = data.T[1:]

    # the sweeps move one input at a time, and each tail is fitted over all of them
    use = iff >= TAIL_FIT_LOW
    ratio1, offset1 = linear_fit([iff[use], np.ones(use.sum())], tail1[use])
    ones = np.ones(iff.size)
    ratio2, comp_ratio, offset2 = linear_fit([ib, icomp, ones], tail2)
    ratio3, offset3 = linear_fit([ib, ones], tail3)

    parameters = {
        "tail1_ratio": ratio1, "tail1_offset": offset1,
        "tail2_ratio": ratio2, "tail2_comp_ratio": comp_ratio, "tail2_offset": offset2,
        "tail3_ratio": ratio3, "tail3_offset": offset3,
    }
    for name, current, voltage in (("iff", iff, port_ff), ("ib", ib, port_b),
                                   ("icomp", icomp, port_comp)):
        for key, value in fit_diode(current, voltage, vt).items():
            parameters[f"{name}_{key}"] = value
    return parameters


def fit_pairs(data, vt):
    d, shift, tail, vout, iout, base_inp, base_inn, _ = data.T
    use = np.abs(d) <= PAIR_FIT_RANGE * (1 + MATCH_TOLERANCE)
    classes = {"xo": use & (shift > 0), "s": use & (shift < 0)}
    for name, rows in classes.items():
        if np.count_nonzero(rows) < 20:
            raise FitError(f"fewer than 20 ota points with the output at {name}")

    # the gains, offsets and conductances are linear once n and R_E are set
    def linear_part(slope, resistance):
        solutions = {}
        for name, rows in classes.items():
            share = pair_share(d[rows], 2 * slope * vt, resistance * tail[rows])
            columns = [-tail[rows] * share, tail[rows], tail[rows] * vout[rows]]
            solutions[name] = linear_fit(columns, iout[rows])
        return solutions

    def residual(p):
        slope, resistance = p
        error = []
        for name, (gain, offset, conductance) in linear_part(slope, resistance).items():
            rows = classes[name]
            model = pair_current(d[rows], tail[rows], vout[rows], gain, slope, resistance,
                                 offset, conductance, vt)
            error.append((model - iout[rows]) / tail[rows])
        return np.concatenate(error)

    slope, resistance = least_squares(residual, [1.0, 10.0])
    if not 0.8 < slope < 1.3 or not 0 <= resistance < 1e4:
        raise FitError(f"ota fit out of range, n = {slope:.4g} and R_E = {resistance:.4g} Ohm")

    centre = np.abs(d) < MATCH_TOLERANCE
    if not np.any(centre):
        raise FitError("no ota point at zero input")
    beta = np.median(tail[centre] / (base_inp[centre] + base_inn[centre]) - 1)

    parameters = {"pair_n": slope, "pair_re": resistance, "pair_beta": beta}
    for name, (gain, offset, conductance) in linear_part(slope, resistance).items():
        parameters[f"{name}_gain"] = gain
        parameters[f"{name}_offset"] = offset
        parameters[f"{name}_conductance"] = conductance
    return parameters


def fit_follower(sweep, leakage, sink, capacitance, vt):
    vxo, vref, ixo, vxb, _ = sweep.T
    d = vxb - vref
    vbe = vxo - vxb

    working = (d >= WORKING_RANGE[0]) & (d <= WORKING_RANGE[1])
    if np.count_nonzero(working) < 3:
        raise FitError("fewer than 3 follower points in the working range")
    follower_vbe = np.median(vbe[working])
    base = np.interp(0, d, ixo)
    if base <= leakage:
        raise FitError(f"xo current {base:.4g} A at d = 0 is not above the leakage {leakage:.4g} A")
    beta = sink / (base - leakage) - 1

    # clamp, only where the follower still tracks xo
    clamp = ixo - base
    tracking = np.abs(vbe - follower_vbe) < FOLLOWER_TRACKING
    use = tracking & (clamp > CLAMP_FIT_RANGE[0]) & (clamp < CLAMP_FIT_RANGE[1])
    if np.count_nonzero(use) < 4:
        raise FitError("fewer than 4 clamp points between 20 nA and 15 uA")
    start = [np.log(25e-6), d[use][np.argmin(np.abs(clamp[use] - 1e-6))] + 0.08, 1.0]

    def residual(p):
        return np.log(clamp_current(d[use], np.exp(p[0]), p[1], p[2], vt)) - np.log(clamp[use])

    log_current, threshold, slope = least_squares(residual, start)
    return {
        "follower_current": sink, "follower_beta": beta, "follower_vbe": follower_vbe,
        "xo_leakage": leakage, "clamp_current": np.exp(log_current),
        "clamp_threshold": threshold, "clamp_n": slope, "cxo": capacitance,
    }


def fit_output_mirror(data, vdd):
    drawn, vout, iout, vs, _ = data.T
    use = drawn >= MIRROR_FIT_LOW
    gain, square, offset, conductance = linear_fit(
        [drawn[use], drawn[use] ** 2, np.ones(use.sum()), vout[use]], iout[use])

    # the standing current is searched on a grid, the rest is linear
    drop = vdd - vs
    best = None
    for standing in np.geomspace(1e-8, 3e-5, 400):
        root = np.sqrt(np.maximum(drawn, 0) + standing)
        solution = linear_fit([np.ones(drawn.size), root], drop)
        error = np.sum((solution[0] + solution[1] * root - drop) ** 2)
        if best is None or error < best[0]:
            best = (error, solution[0], solution[1], standing)
    _, vsg, slope, standing = best

    return {
        "mirror_gain": gain, "mirror_square": square, "mirror_offset": offset,
        "mirror_conductance": conductance, "diode_vsg": vsg, "diode_slope": slope,
        "standing_current": standing,
    }


def fit_line_input(sweep, temperatures, temperature):
    iac, standing, ixo, port, supply = sweep.T
    if iac[0] != 0:
        raise FitError(f"i_ac sweep starts at {iac[0]:.3g} A, not at 0")
    diode = fit_diode(iac + standing, port, thermal_voltage(temperature))
    gain, offset = linear_fit([iac, np.ones(iac.size)], ixo)

    # the diode of the corner temperature is held, and only its drift is fitted to the others
    level_iac, level_temperature, level_standing, level_port = temperatures.T
    if np.unique(level_temperature).size < 3:
        raise FitError("pin voltage at fewer than 3 temperatures")
    fixed = (diode["spec"], diode["vth"], diode["n"])

    def residual(p):
        return pin_voltage(level_iac + level_standing, level_temperature, temperature, *fixed,
                           *p) - level_port

    drift = least_squares(residual, [-1e-3, 1e-3, 1.0])
    worst = np.max(np.abs(residual(drift)))
    if worst > PIN_TOLERANCE:
        raise FitError(f"pin voltage fit over temperature misses by {worst * 1e3:.3g} mV")

    parameters = {f"iac_{key}": value for key, value in diode.items()}
    parameters.update({
        "fit_temperature": temperature, "iac_standing": standing[0],
        "iac_vth_tc": drift[0], "iac_n_tc": drift[1], "iac_spec_exponent": drift[2],
        "line_gain": gain, "line_offset": offset,
    })

    # the standing current enters the pin from vdd, and the pin diode's copy is drawn from vdd
    return parameters, supply[0] - ixo[0] - 2 * standing[0]


def fit_bias(data, vt):
    ibias, vref, _, port, supply = data.T
    if not ibias[0] <= IBIAS_NOMINAL <= ibias[-1]:
        raise FitError(f"ibias sweep {ibias[0]:.3g} to {ibias[-1]:.3g} A misses 10 uA")
    parameters = {"vref": np.interp(IBIAS_NOMINAL, ibias, vref),
                  "ibias_nominal": IBIAS_NOMINAL}
    for key, value in fit_diode(ibias, port, vt).items():
        parameters[f"ibias_{key}"] = value
    return parameters, np.interp(IBIAS_NOMINAL, ibias, supply)


# reading the block runs

def read_block(folder, name):
    return read_columns(Path(folder) / name, COLUMNS[name])


def read_printed(path, names):
    path = Path(path)
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise FitError(f"{path}: line {number} is not 'name = number': {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return [values[name] for name in names]


def fit_blocks(folder, temperature, vdd):
    folder = Path(folder)
    vt = thermal_voltage(temperature)
    parameters = {}

    def collect(name, function, *args):
        try:
            parameters.update(function(*args))
        except FitError as error:
            raise FitError(f"{folder / name}: {error}") from None

    collect("input_mirror.txt", fit_input_mirror, read_block(folder, "input_mirror.txt"), vt)
    collect("ota.txt", fit_pairs, read_block(folder, "ota.txt"), vt)
    (capacitance,) = read_printed(folder / "follower_ac.txt", ["cxo"])
    leakage, sink = read_printed(folder / "follower_off.txt", ["ileak", "isink"])
    follower = read_block(folder, "follower.txt")
    collect("follower.txt", fit_follower, follower, leakage, sink, capacitance, vt)
    mirror = read_block(folder, "output_mirror.txt")
    collect("output_mirror.txt", fit_output_mirror, mirror, vdd)
    try:
        bias, bias_supply = fit_bias(read_block(folder, "bias.txt"), vt)
    except FitError as error:
        raise FitError(f"{folder / 'bias.txt'}: {error}") from None
    parameters.update(bias)
    try:
        line, line_supply = fit_line_input(read_block(folder, "line_input.txt"),
                                           read_block(folder, "line_input_temp.txt"), temperature)
    except FitError as error:
        raise FitError(f"{folder / 'line_input.txt'}: {error}") from None
    parameters.update(line)

    # each block deck carries its own bias cell, so that is taken off once per block
    follower_supply = np.interp(parameters["follower_vbe"] + parameters["vref"], follower[:, 0],
                                follower[:, 4])
    mirror_supply = mirror[0, 4]
    parameters["quiescent_current"] = (follower_supply + mirror_supply + line_supply
                                       - 2 * bias_supply)
    return {key: float(value) for key, value in parameters.items()}


# figures of the fit itself, printed by the fit and model benches alike

def fitted_figures(parameters):
    missing = [name for name in FITTED_PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"no fitted {', '.join(missing)}")
    values = {}
    for name in FITTED_PARAMETERS:
        try:
            values[name] = float(parameters[name])
        except (TypeError, ValueError):
            values[name] = np.nan
    invalid = [name for name, value in values.items() if not np.isfinite(value)]
    if invalid:
        raise FitError(f"fitted {', '.join(invalid)} is not a number")

    tail2 = values["tail2_ratio"] * IB_NOMINAL + values["tail2_offset"]
    tail3 = values["tail3_ratio"] * IB_NOMINAL + values["tail3_offset"]
    return {
        "ib_mismatch_pct": 100 * (tail3 - tail2) / IB_NOMINAL,
        "pair_re_ohm": values["pair_re"],
        "pair_n": values["pair_n"],
        "pair_beta": values["pair_beta"],
    }


def model_card(parameters, name="lunmd_fit"):
    lines = [f".model {name} lunmd"]
    lines += [f"+ {key}={value:.10g}" for key, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"


# model against transistors on the static grid

def read_grid(path):
    data = read_columns(path, 4)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def agreement(model, transistor, low=10e-6, high=40e-6):
    model_iac, model_iff, model_icomp, model_iout = model
    iac, iff, icomp, iout = transistor
    if model_iac.shape != iac.shape:
        raise FitError(f"model grid has {model_iac.size} points, transistor grid {iac.size}")
    for name, a, b in (("i_ac", model_iac, iac), ("I_FF", model_iff, iff),
                       ("i_comp", model_icomp, icomp)):
        if np.any(np.abs(a - b) > MATCH_TOLERANCE * np.maximum(np.abs(b), 1e-6)):
            raise FitError(f"model and transistor grids differ in {name}")

    inside = (iff >= low * (1 - MATCH_TOLERANCE)) & (iff <= high * (1 + MATCH_TOLERANCE))
    if not np.any(inside):
        raise FitError(f"no grid points with I_FF from {low * 1e6:g} to {high * 1e6:g} uA")
    ideal = iac * icomp / iff
    difference = np.abs((model_iout - ideal) - (iout - ideal))
    worst = np.flatnonzero(inside)[np.argmax(difference[inside])]
    return {
        "agreement_pct": 100 * difference[worst] / FULL_SCALE,
        "agreement_wide_pct": 100 * difference.max() / FULL_SCALE,
        "worst_iff_ua": iff[worst] * 1e6,
        "worst_iac_ua": iac[worst] * 1e6,
        "worst_icomp_ua": icomp[worst] * 1e6,
        "model_transfer_error_ua": transfer_error(*model)["transfer_error_ua"],
        "transistor_transfer_error_ua": transfer_error(iac, iff, icomp, iout)["transfer_error_ua"],
    }
