#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

MICRO = 1e6
BOUND_TOLERANCE = 1e-9
COMP_STEP = 10e-6
MIN_OFFSET_SLOPE = 0.2
MIN_OFFSET_SAMPLE = 0.5e-6
DRIFT_REFERENCE = 27.0
DRIFT_RANGE = (-40.0, 125.0)
DRIFT_SLACK = 0.5
POINTS_PER_PERIOD = 1024
MIN_SAMPLES_PER_PERIOD = 40
HIGHEST_HARMONIC = 20
DEAD_LEVEL = 1e-12
OFFSET_CODES = 128
GAIN_CODES = 256
GAIN_CENTRE = 128


class MeasureError(Exception):
    pass


def require_increasing(scale, name):
    steps = np.diff(scale)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{name} is not increasing at point {index + 1} ({scale[index]:.6g})")


def require_points(scale, count, name):
    if len(scale) < count:
        raise MeasureError(f"{len(scale)} {name} points, at least {count} needed")


# static transfer

def transfer_error(iac, iff, icomp, iout):
    figures = {}
    worst = None
    for name, low, high in (("transfer_error_ua", 10e-6, 40e-6),
                            ("transfer_error_wide_ua", 5e-6, 40e-6)):
        inside = (iff >= low * (1 - BOUND_TOLERANCE)) & (iff <= high * (1 + BOUND_TOLERANCE))
        index = np.flatnonzero(inside)
        if index.size == 0:
            raise MeasureError(f"no points with I_FF from {low * MICRO:g} to {high * MICRO:g} uA")
        ideal = iac[index] * icomp[index] / iff[index]
        error = np.abs(iout[index] - ideal)
        figures[name] = error.max() * MICRO
        if worst is None:
            worst = index[np.argmax(error)]

    figures["worst_iff_ua"] = iff[worst] * MICRO
    figures["worst_iac_ua"] = iac[worst] * MICRO
    figures["worst_icomp_ua"] = icomp[worst] * MICRO
    return figures


# output offset

def output_offset(low, high):
    slope = (high - low) / COMP_STEP
    problems = []
    if slope < MIN_OFFSET_SLOPE:
        problems.append(f"slope {slope:.4g} is below {MIN_OFFSET_SLOPE}")
    if abs(1 - slope * slope) < 1e-6:
        problems.append(f"slope {slope:.4g} is too close to 1")
    if min(low, high) < MIN_OFFSET_SAMPLE:
        which = "10 uA" if low <= high else "20 uA"
        problems.append(f"output at i_COMP = {which} is {min(low, high) * MICRO:.4g} uA, "
                        f"below {MIN_OFFSET_SAMPLE * MICRO:g} uA and possibly clipped at zero")
    if problems:
        raise MeasureError("offset not measured because the " + " and the ".join(problems))

    intercept = 2 * low - high
    return {"offset_ua": intercept / (1 - slope * slope) * MICRO, "offset_slope": slope}


# temperature drift

def temperature_drift(temperature, iout):
    require_points(temperature, 2, "temperature")
    require_increasing(temperature, "temperature")
    coldest, hottest = DRIFT_RANGE
    if not temperature[0] <= DRIFT_REFERENCE <= temperature[-1]:
        raise MeasureError(f"{DRIFT_REFERENCE:g} C is outside the sweep "
                           f"{temperature[0]:g} to {temperature[-1]:g} C")
    if temperature[0] > coldest + DRIFT_SLACK or temperature[-1] < hottest - DRIFT_SLACK:
        raise MeasureError(f"sweep {temperature[0]:g} to {temperature[-1]:g} C "
                           f"does not cover {coldest:g} to {hottest:g} C")

    reference = np.interp(DRIFT_REFERENCE, temperature, iout)
    if reference <= 0:
        raise MeasureError(f"output at {DRIFT_REFERENCE:g} C is {reference * MICRO:.4g} uA, not positive")
    return {"drift_pct": 100 * np.max(np.abs(iout / reference - 1))}


# the iac pin voltage, xo, over the same sweep: its 27 C level, its lowest and highest, and
# the slope of a straight-line fit, which a line resistor's application sees
def iac_level(temperature, viac):
    require_points(temperature, 2, "temperature")
    require_increasing(temperature, "temperature")
    if not temperature[0] <= DRIFT_REFERENCE <= temperature[-1]:
        raise MeasureError(f"{DRIFT_REFERENCE:g} C is outside the sweep "
                           f"{temperature[0]:g} to {temperature[-1]:g} C")
    slope = np.polyfit(temperature, viac, 1)[0]
    return {"iac_v": float(np.interp(DRIFT_REFERENCE, temperature, viac)),
            "iac_v_low": float(np.min(viac)), "iac_v_high": float(np.max(viac)),
            "iac_tc_mv_k": 1e3 * slope}


# distortion

def harmonic_spectrum(time, iout, frequency=10e3, periods=4):
    if frequency <= 0 or periods < 1:
        raise MeasureError(f"bad analysis settings, {frequency:g} Hz over {periods} periods")
    require_points(time, 2, "time")
    require_increasing(time, "time")
    period = 1 / frequency
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - BOUND_TOLERANCE * period:
        raise MeasureError(f"record of {(stop - time[0]) / period:.3g} periods is shorter "
                           f"than {periods} periods at {frequency:g} Hz")
    start = max(start, time[0])
    samples = np.count_nonzero(time >= start)
    if samples < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"{samples} samples in the last {periods} periods, "
                           f"at least {MIN_SAMPLES_PER_PERIOD * periods} needed")

    count = POINTS_PER_PERIOD * periods
    grid = start + np.arange(count) * ((stop - start) / count)
    spectrum = np.fft.rfft(np.interp(grid, time, iout)) / count

    # index k holds the peak amplitude of harmonic k, index 0 the signed dc level
    amplitudes = 2 * np.abs(spectrum[periods * np.arange(HIGHEST_HARMONIC + 1)])
    amplitudes[0] = spectrum[0].real
    return amplitudes


def harmonic_distortion(time, iout, frequency=10e3, periods=4):
    amplitudes = harmonic_spectrum(time, iout, frequency, periods)
    fundamental = amplitudes[1]
    if fundamental <= 0:
        raise MeasureError(f"no fundamental at {frequency:g} Hz")
    return {
        "thd_pct": 100 * np.sqrt(np.sum(amplitudes[2:] ** 2)) / fundamental,
        "fundamental_ua": fundamental * MICRO,
        "dc_ua": amplitudes[0] * MICRO,
    }


# line cycle

def cycle_distortion(time, iout, frequency=50.0, periods=2):
    """THD of the output with alternate half-cycles inverted, the line current it commands"""
    line_sign = np.where(np.sin(2 * np.pi * frequency * np.asarray(time)) >= 0, 1.0, -1.0)
    return harmonic_distortion(time, iout * line_sign, frequency, periods)


def zone_edge(time_live, iac_live, time_far, iac_far, time_dead):
    if iac_far > iac_live:
        edge = time_live - iac_live * (time_far - time_live) / (iac_far - iac_live)
    else:
        edge = time_live
    return min(max(edge, min(time_live, time_dead)), max(time_live, time_dead))


# i_ac leaves zero with a kink, so each edge is extrapolated from the two samples on its live
# side rather than interpolated across the kink. A zone cut by the record's ends is left out.
def dead_zone(time, iac, frequency=50.0):
    """longest time around a line zero crossing with i_ac at zero"""
    time = np.asarray(time, dtype=float)
    iac = np.asarray(iac, dtype=float)
    require_points(time, 4, "time")
    require_increasing(time, "time")
    half = 0.5 / frequency
    dead = iac <= DEAD_LEVEL

    widths = []
    for crossing in half * np.arange(np.ceil(time[0] / half), np.floor(time[-1] / half) + 1):
        after = min(np.searchsorted(time, crossing), time.size - 1)
        inside = [index for index in (after - 1, after) if index >= 0 and dead[index]]
        if not inside:
            widths.append(0.0)
            continue
        first = last = inside[0]
        while first > 0 and dead[first - 1]:
            first -= 1
        while last < time.size - 1 and dead[last + 1]:
            last += 1
        if first < 2 or last > time.size - 3:
            continue
        start = zone_edge(time[first - 1], iac[first - 1], time[first - 2], iac[first - 2],
                          time[first])
        stop = zone_edge(time[last + 1], iac[last + 1], time[last + 2], iac[last + 2],
                         time[last])
        widths.append(stop - start)

    if not widths:
        raise MeasureError(f"no whole zero crossing of a {frequency:g} Hz line in the record")
    return {"dead_zone_us": max(widths) * MICRO}


# small-signal

def check_frequency(frequency):
    require_points(frequency, 2, "frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency {frequency[0]:g} Hz is not positive")
    require_increasing(frequency, "frequency")


def corner_frequency(frequency, real, imaginary):
    check_frequency(frequency)
    magnitude = np.hypot(real, imaginary)
    reference = magnitude[0]
    if reference <= 0:
        raise MeasureError(f"zero response at {frequency[0]:g} Hz")
    below = np.flatnonzero(magnitude < reference / np.sqrt(2))
    if below.size == 0:
        raise MeasureError(f"response never falls 3 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    if magnitude[index] == 0:
        raise MeasureError(f"zero response at {frequency[index]:g} Hz")

    gain = 20 * np.log10(magnitude[index - 1:index + 1] / reference)
    logf = np.log10(frequency[index - 1:index + 1])
    target = -20 * np.log10(np.sqrt(2))
    fraction = (target - gain[0]) / (gain[1] - gain[0])
    return 10 ** (logf[0] + fraction * (logf[1] - logf[0]))


def check_low_end(frequency, gain, name="loop gain"):
    magnitude = abs(gain[0])
    phase = np.degrees(np.angle(gain[0]))
    if magnitude <= 1:
        raise MeasureError(f"{name} {magnitude:.4g} at {frequency[0]:g} Hz is not above 1")
    if abs(phase) > 45:
        raise MeasureError(f"{name} phase {phase:.1f} deg at {frequency[0]:g} Hz is far "
                           "from 0, check the sign of the injection")


def phase_margin(frequency, real, imaginary):
    check_frequency(frequency)
    gain = real + 1j * imaginary
    check_low_end(frequency, gain)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError(f"loop gain never falls to 1 up to {frequency[-1]:g} Hz")
    index = below[0]
    if magnitude[index] == 0:
        raise MeasureError(f"zero loop gain at {frequency[index]:g} Hz")

    logm = np.log(magnitude[index - 1:index + 1])
    logf = np.log(frequency[index - 1:index + 1])
    fraction = -logm[0] / (logm[1] - logm[0])
    unity = np.exp(logf[0] + fraction * (logf[1] - logf[0]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return {"phase_margin_deg": 180 + crossing, "unity_mhz": unity / 1e6}


# middlebrook's double injection
def combine_injections(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def double_injection(frequency, voltage_ratio, current_ratio):
    check_frequency(frequency)
    check_low_end(frequency, voltage_ratio, "voltage injection ratio")
    check_low_end(frequency, current_ratio, "current injection ratio")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = combine_injections(voltage_ratio, current_ratio)
    bad = np.flatnonzero(~np.isfinite(gain))
    if bad.size:
        raise MeasureError(f"combined loop gain is not finite at {frequency[bad[0]]:g} Hz")
    return gain


# recovery

def check_reference(reference, ideal, tolerance):
    if tolerance <= 0:
        raise MeasureError(f"tolerance {tolerance:g} A is not positive")
    if abs(reference - ideal) > tolerance:
        raise MeasureError(f"reference {reference * MICRO:.4g} uA is "
                           f"{abs(reference - ideal) * MICRO:.4g} uA from the ideal "
                           f"{ideal * MICRO:.4g} uA, so it is not the normal state")


def settling_times(time, iout, reference, tolerance, windows):
    require_points(time, 2, "time")
    require_increasing(time, "time")
    if not windows:
        raise MeasureError("no settling window given")
    times = []
    for number, (start, stop) in enumerate(windows, start=1):
        if stop <= start:
            raise MeasureError(f"window {number} ends at {stop:g} s, not after its start {start:g} s")
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"window {number} ({start:g} to {stop:g} s) is outside the record "
                               f"{time[0]:g} to {time[-1]:g} s")

        inside = (time > start) & (time < stop)
        moments = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(moments, time, iout)
        deviation = values - reference
        outside = np.abs(deviation) > tolerance
        if outside[-1]:
            raise MeasureError(f"window {number}: output is {deviation[-1] * MICRO:+.4g} uA from "
                               f"the reference at {stop:g} s, it did not settle")
        if not outside.any():
            times.append(0.0)
            continue

        last = np.flatnonzero(outside)[-1]
        edge = reference + np.sign(deviation[last]) * tolerance
        fraction = (edge - values[last]) / (values[last + 1] - values[last])
        times.append(moments[last] + fraction * (moments[last + 1] - moments[last]) - start)

    figures = {"settle_us": max(times) * MICRO}
    for number, value in enumerate(times, start=1):
        figures[f"settle_{number}_us"] = value * MICRO

    # the record starts at power-up, so its largest output up to the end of the earliest
    # window is the power-up peak that the datasheet states
    first_stop = min(stop for _, stop in windows)
    figures["powerup_peak_ua"] = float(np.max(iout[time <= first_stop])) * MICRO
    return figures


# trim dacs

def require_codes(code, count, name):
    if code.size != count or np.any(code != np.arange(count)):
        raise MeasureError(f"{name} codes are not 0 to {count - 1} in order")


def step_ratios(level):
    steps = np.diff(level)
    nominal = (level[-1] - level[0]) / steps.size
    if nominal == 0:
        raise MeasureError("no change from the first code to the last")

    # a dac that runs the wrong way shows as steps of about -1
    return nominal, steps / abs(nominal)


def worst_code(ratios):
    return int(np.argmax(np.abs(ratios - 1))) + 1


def offset_dac_steps(code, current_a, current_b, resistance):
    require_codes(code, OFFSET_CODES, "offset dac")
    if resistance <= 0:
        raise MeasureError(f"trim resistance {resistance:.4g} Ohm is not positive")
    nominal, ratios = step_ratios(current_a - current_b)
    return {
        "offset_step": (ratios.min(), ratios.max()),
        "offset_step_mv": nominal * resistance * 1e3,
        "offset_worst_code": worst_code(ratios),
    }


def gain_dac_steps(code, dac, mirror):
    require_codes(code, GAIN_CODES, "gain dac")
    copy = mirror - dac
    centre = copy[GAIN_CENTRE]
    if centre <= 0:
        raise MeasureError(f"i_comp copy {centre * MICRO:.4g} uA at code {GAIN_CENTRE} "
                           "is not positive")
    nominal, ratios = step_ratios(copy)
    return {
        "gain_step": (ratios.min(), ratios.max()),
        "gain_step_pct": 100 * nominal / centre,
        "gain_worst_code": worst_code(ratios),
    }


# file reading

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def read_columns(path, columns):
    path = Path(path)
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-number: {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: line {number} holds nan or inf")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: file is empty")
    return np.array(rows)


def read_line(path, columns):
    rows = read_columns(path, columns)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} lines, expected one")
    return rows[0]


def measure_file(path, function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# commands

def run_grid(folder, args):
    path = folder / "dc_grid.txt"
    data = read_columns(path, 4)
    return measure_file(path, transfer_error, *data.T)


def run_offset(folder, args):
    path = folder / "offset.txt"
    low, high = read_line(path, 2)
    return measure_file(path, output_offset, low, high)


def run_drift(folder, args):
    path = folder / "drift.txt"
    temperature, iout, viac = read_columns(path, 3).T
    figures = measure_file(path, temperature_drift, temperature, iout)
    figures.update(measure_file(path, iac_level, temperature, viac))
    return figures


def run_thd(folder, args):
    path = folder / "thd.txt"
    data = read_columns(path, 2)
    return measure_file(path, harmonic_distortion, *data.T, frequency=args.freq, periods=args.periods)


def measure_each(folder, args, pattern, function):
    if args.files:
        paths = [folder / name for name in args.files]
    else:
        paths = sorted(folder.glob(pattern))
        if not paths:
            raise MeasureError(f"{folder}: no {pattern} files")

    results = {}
    for path in paths:
        stem = path.name.removesuffix(".txt")
        if stem in results:
            raise MeasureError(f"{path}: given twice")
        data = read_columns(path, 3)
        results[stem] = measure_file(path, function, *data.T)
    return results


def run_bandwidth(folder, args):
    corners = measure_each(folder, args, "ac_*.txt", corner_frequency)
    figures = {"bandwidth_mhz": min(corners.values()) / 1e6}
    for stem, corner in corners.items():
        figures[f"bandwidth_{stem}_mhz"] = corner / 1e6
    return figures


def loop_shares(folder, shares):
    if shares:
        repeated = sorted({share for share in shares if shares.count(share) > 1})
        if repeated:
            raise MeasureError(f"share {repeated[0]} given twice")
        return shares

    found = set()
    for prefix in ("loop_v_", "loop_i_"):
        found |= {path.name.removeprefix(prefix).removesuffix(".txt")
                  for path in folder.glob(f"{prefix}*.txt")}
    if not found:
        raise MeasureError(f"{folder}: no loop_v_*.txt or loop_i_*.txt files")
    return sorted(found)


def read_response(path):
    data = read_columns(path, 3)
    frequency = data[:, 0]
    measure_file(path, check_frequency, frequency)
    return frequency, data[:, 1] + 1j * data[:, 2]


def run_loop(folder, args):
    combined = {}
    voltage = {}
    for share in loop_shares(folder, args.shares):
        voltage_path = folder / f"loop_v_{share}.txt"
        current_path = folder / f"loop_i_{share}.txt"
        frequency, voltage_ratio = read_response(voltage_path)
        current_frequency, current_ratio = read_response(current_path)
        if (len(current_frequency) != len(frequency)
                or np.any(np.abs(current_frequency - frequency) > 1e-9 * frequency)):
            raise MeasureError(f"{current_path}: frequencies differ from {voltage_path.name}")

        voltage[share] = measure_file(voltage_path, phase_margin,
                                      frequency, voltage_ratio.real, voltage_ratio.imag)
        pair = f"{voltage_path} with {current_path.name}"
        gain = measure_file(pair, double_injection, frequency, voltage_ratio, current_ratio)
        combined[share] = measure_file(pair, phase_margin, frequency, gain.real, gain.imag)

    worst = min(combined, key=lambda share: combined[share]["phase_margin_deg"])
    figures = dict(combined[worst])
    figures["voltage_margin_deg"] = min(figure["phase_margin_deg"] for figure in voltage.values())
    for share, figure in combined.items():
        figures[f"phase_margin_{share}_deg"] = figure["phase_margin_deg"]
    for share, figure in voltage.items():
        figures[f"voltage_margin_{share}_deg"] = figure["phase_margin_deg"]
    return figures


def run_settle(folder, args):
    reference_path = folder / "recovery_ref.txt"
    reference, ideal = read_line(reference_path, 2)
    measure_file(reference_path, check_reference, reference, ideal, args.tol)

    path = folder / "recovery.txt"
    data = read_columns(path, 2)
    return measure_file(path, settling_times, *data.T, reference, args.tol, args.window)


def run_trim(folder, args):
    path = folder / "trim_offset.txt"
    code, current_a, current_b, resistance = read_columns(path, 4).T
    figures = measure_file(path, offset_dac_steps, code, current_a, current_b, resistance[0])

    path = folder / "trim_gain.txt"
    figures.update(measure_file(path, gain_dac_steps, *read_columns(path, 3).T))
    return figures


def parse_window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"window {text!r} is not START:END in seconds") from None
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise argparse.ArgumentTypeError(f"window {text!r} is not finite")
    return start, stop


def build_parser():
    parser = argparse.ArgumentParser(prog="measure.py")
    kinds = parser.add_subparsers(dest="kind", required=True)

    def add(kind, handler, help):
        command = kinds.add_parser(kind, help=help)
        command.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
        command.set_defaults(handler=handler)
        return command

    add("grid", run_grid, "static transfer error from dc_grid.txt")
    add("offset", run_offset, "output offset from offset.txt")
    add("drift", run_drift, "temperature drift from drift.txt")
    thd = add("thd", run_thd, "harmonic distortion from thd.txt")
    thd.add_argument("--freq", type=float, default=10e3, help="fundamental in Hz (default 10e3)")
    thd.add_argument("--periods", type=int, default=4, help="whole periods analysed (default 4)")
    bandwidth = add("bandwidth", run_bandwidth, "-3 dB bandwidth from ac_*.txt")
    bandwidth.add_argument("--files", nargs="+", help="files in the run folder (default ac_*.txt)")
    loop = add("loop", run_loop, "worst phase margin from loop_v_*.txt and loop_i_*.txt")
    loop.add_argument("--shares", nargs="+", metavar="SHARE",
                      help="pairs loop_v_SHARE.txt and loop_i_SHARE.txt to read (default all)")
    settle = add("settle", run_settle, "settling time from recovery.txt and recovery_ref.txt")
    settle.add_argument("--tol", type=float, default=0.32e-6, help="band in A (default 0.32e-6)")
    settle.add_argument("--window", type=parse_window, action="append", required=True,
                        metavar="START:END", help="settling window in s, repeatable")
    add("trim", run_trim, "dac steps from trim_offset.txt and trim_gain.txt")
    return parser


def run_folder(name):
    name = name or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: not a folder")
    return folder


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.handler(run_folder(args.dir), args)
    except MeasureError as error:
        print(f"measure.py {args.kind}: {error}", file=sys.stderr)
        return 1

    # a pair is printed as two values of one figure, its smallest and largest
    for name, value in figures.items():
        for number in np.atleast_1d(value):
            print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
