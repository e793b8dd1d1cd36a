#!/usr/bin/env python3
import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import run as spice  # noqa: E402

MICRO = 1e6
NANO = 1e9

CODE_NAMES = ("t21", "t32", "gain")
PARAMETERS = ("t21code", "t32code", "gaincode")
CENTRE = (64, 64, 128)
TOP = (127, 127, 255)
PROBE_STEPS = (8, 8, 16)
NEWTON_STEPS = 3
NEIGHBOUR_ROUNDS = 6
MIN_INDEPENDENCE = 0.05
# integer codes tried on the linear model around the least-squares solution
MODEL_REACH = 6

# operating points are (i_ac, I_FF, i_comp), the column order of every run file
# search points: X = 0.4 and full scale at two i_comp and each I_FF, outputs of 4 uA or more
# as in the offset bench, so that an untrimmed part's offset cannot clip them at zero; the
# codes make the worst of the twelve errors as small as they can, which balances full scale
# at I_FF = 10 and 40 uA
SEARCH_FEEDS = (10e-6, 20e-6, 40e-6)
SEARCH_COMPS = (10e-6, 20e-6)
SEARCH_FRACTIONS = (0.4, 0.8)
SEARCH_POINTS = tuple((fraction * feed, feed, comp) for feed in SEARCH_FEEDS
                      for comp in SEARCH_COMPS for fraction in SEARCH_FRACTIONS)
MIN_SEARCH_OUTPUT = 0.5e-6

SEARCH_TEMPERATURE = 27.0
GRID_TEMPERATURES = {"cold": -40.0, "hot": 125.0}
GRID_FEEDS = (40e-6, 20e-6, 10e-6)
GRID_COMPS = (20e-6, 15e-6, 10e-6, 5e-6, 0.0)
GRID_STEP = 0.04
TEMPERATURE_STEP = 0.08
GRID_TOP = 0.8

THD_DC = 8e-6
THD_PEAK = 7e-6
THD_FEED = 20e-6
THD_COMP = 10e-6
THD_FREQUENCY = 10e3
SWEEP_STEP = 0.1e-6
MATCH_TOLERANCE = 1e-8
# ramps of 2 uA at most: with 4 uA the -40 C grid of one sample stopped at the ramp from
# i_comp = 0 at I_FF = 40 uA to the next condition
RAMP_STEP = 2e-6


RETRY_OPTIONS = "itl2=500 gmin=1e-11"
# a repeated run steps the path at half the pitch, and the measured rows are its whole steps
RETRY_PATH_STEP = 0.5
PATH_TOLERANCE = 1e-6


class SearchError(Exception):
    pass


# codes

def clamp(codes):
    return tuple(int(min(max(code, 0), top)) for code, top in zip(codes, TOP))


def codes_in_range(codes):
    return all(0 < code < top for code, top in zip(codes, TOP))


def describe(codes):
    return ", ".join(f"{name} {code}" for name, code in zip(CODE_NAMES, codes))


# search figures

def ideal_outputs(points=SEARCH_POINTS):
    return np.array([iac * icomp / iff for iac, iff, icomp in points])


def worst(errors):
    return float(np.max(np.abs(errors)))


# the integer codes whose predicted worst error is smallest, near the least-squares step
def minimax_codes(errors, slopes, codes):
    start = np.asarray(codes, dtype=float) + np.linalg.lstsq(slopes, -errors, rcond=None)[0]
    reach = np.arange(-MODEL_REACH, MODEL_REACH + 1)
    trials = np.array(np.meshgrid(reach, reach, reach, indexing="ij")).reshape(3, -1).T
    trials = np.unique([clamp(row) for row in np.rint(start) + trials], axis=0)
    predicted = errors + (trials - np.asarray(codes)) @ slopes.T
    return tuple(int(code) for code in trials[int(np.argmin(np.max(np.abs(predicted), axis=1)))])


class TrimSearch:
    """finds the codes from a callable that returns the search point outputs of a list of codes"""

    def __init__(self, simulate):
        self.simulate = simulate
        self.outputs = {}
        self.slopes = None

    def simulate_fresh(self, code_sets):
        fresh = [codes for codes in dict.fromkeys(code_sets) if codes not in self.outputs]
        if fresh:
            results = np.asarray(self.simulate(fresh), dtype=float)
            if results.shape != (len(fresh), len(SEARCH_POINTS)):
                raise SearchError(f"{results.shape} search outputs for {len(fresh)} code sets, "
                                  f"expected {len(SEARCH_POINTS)} each")
            for codes, outputs in zip(fresh, results):
                self.outputs[codes] = outputs

    def clipped(self, codes):
        return bool(np.any(self.outputs[codes] < MIN_SEARCH_OUTPUT))

    def evaluate(self, code_sets):
        self.simulate_fresh(code_sets)
        for codes in code_sets:
            outputs = self.outputs[codes]
            low = np.flatnonzero(outputs < MIN_SEARCH_OUTPUT)
            if low.size:
                iac, iff, icomp = SEARCH_POINTS[low[0]]
                raise SearchError(
                    f"output {outputs[low[0]] * MICRO:.4g} uA at i_ac {iac * MICRO:g}, "
                    f"i_comp {icomp * MICRO:g}, I_FF {iff * MICRO:g} uA with {describe(codes)} "
                    f"is below {MIN_SEARCH_OUTPUT * MICRO:g} uA and possibly clipped at zero")
        return [self.outputs[codes] - ideal_outputs() for codes in code_sets]

    def probe(self, index, step):
        codes = list(CENTRE)
        codes[index] += step
        return tuple(codes)

    def read_slopes(self):
        # a probe that clips the output is taken again on the other side of the centre
        steps = list(PROBE_STEPS)
        self.simulate_fresh([CENTRE] + [self.probe(index, step) for index, step in enumerate(steps)])
        for index, step in enumerate(steps):
            if self.clipped(self.probe(index, step)):
                steps[index] = -step
        errors = self.evaluate([CENTRE] + [self.probe(index, step)
                                           for index, step in enumerate(steps)])
        slopes = np.column_stack([(errors[index + 1] - errors[0]) / step
                                  for index, step in enumerate(steps)])

        # every code must move the outputs in its own direction
        norms = np.linalg.norm(slopes, axis=0)
        dead = np.flatnonzero(norms == 0)
        if dead.size:
            raise SearchError(f"the {CODE_NAMES[dead[0]]} code moves no search output")
        independence = float(np.prod(np.linalg.svd(slopes / norms, compute_uv=False)))
        if independence < MIN_INDEPENDENCE:
            raise SearchError(f"the codes move the search outputs alike (independence "
                              f"{independence:.3g}, at least {MIN_INDEPENDENCE} needed)")
        self.slopes = slopes
        return errors[0]

    def run(self):
        errors = self.read_slopes()
        codes = minimax_codes(errors, self.slopes, CENTRE)

        # the dac and the pairs are not linear over the whole range
        for _ in range(NEWTON_STEPS):
            errors = self.evaluate([codes])[0]
            better = minimax_codes(errors, self.slopes, codes)
            if better == codes:
                break
            codes = better

        for _ in range(NEIGHBOUR_ROUNDS):
            candidates = [codes]
            for index in range(len(codes)):
                for change in (-1, 1):
                    moved = list(codes)
                    moved[index] += change
                    if clamp(moved) == tuple(moved):
                        candidates.append(tuple(moved))
            self.simulate_fresh(candidates)
            candidates = [codes] + [moved for moved in candidates[1:] if not self.clipped(moved)]
            costs = [worst(errors) for errors in self.evaluate(candidates)]
            best = candidates[int(np.argmin(costs))]
            if best == codes:
                break
            codes = best
        return codes

    def code_steps(self):
        """largest change of a search output per code, in A"""
        return np.max(np.abs(self.slopes), axis=0)


# quasi-static distortion

def quasi_static_distortion(iac, iout, dc=THD_DC, peak=THD_PEAK, frequency=THD_FREQUENCY):
    measure.require_points(iac, 2, "sweep")
    measure.require_increasing(iac, "swept i_ac")
    low, high = dc - peak, dc + peak
    slack = measure.BOUND_TOLERANCE * peak
    if iac[0] > low + slack or iac[-1] < high - slack:
        raise measure.MeasureError(f"sweep {iac[0] * MICRO:g} to {iac[-1] * MICRO:g} uA does not "
                                   f"cover the sine, {low * MICRO:g} to {high * MICRO:g} uA")

    count = measure.POINTS_PER_PERIOD
    time = np.arange(count + 1) / (count * frequency)
    drive = np.clip(dc + peak * np.sin(2 * np.pi * frequency * time), iac[0], iac[-1])
    return measure.harmonic_distortion(time, np.interp(drive, iac, iout), frequency, 1)


# run plans, as (i_ac, I_FF, i_comp) rows in the order that ngspice writes them

def grid_fractions(step):
    return step * np.arange(round(GRID_TOP / step) + 1)


# i_ac runs up and down in turn, so each condition starts where the last one ended
def grid_points(step):
    points = []
    conditions = [(feed, comp) for feed in GRID_FEEDS for comp in GRID_COMPS]
    for index, (feed, comp) in enumerate(conditions):
        fractions = grid_fractions(step)
        if index % 2:
            fractions = fractions[::-1]
        points += [(fraction * feed, feed, comp) for fraction in fractions]
    return points


def sweep_points():
    count = round(2 * THD_PEAK / SWEEP_STEP) + 1
    return [(THD_DC - THD_PEAK + index * SWEEP_STEP, THD_FEED, THD_COMP) for index in range(count)]


class Route:
    """measured points joined by ramps, swept as one dc source so that each point starts from
    the last one's solution: a fresh operating point at every condition took seconds at -40 C"""

    def __init__(self):
        self.rows = []
        self.measured = []
        self.segments = {}

    def add(self, name, points):
        first = len(self.rows)
        for point in points:
            if self.rows:
                start, end = np.array(self.rows[-1]), np.array(point, dtype=float)
                count = max(int(np.ceil(np.max(np.abs(end - start)) / RAMP_STEP)), 1)
                for step in range(1, count):
                    self.rows.append(tuple(start + (end - start) * step / count))
                    self.measured.append(False)
            self.rows.append(tuple(float(value) for value in point))
            self.measured.append(True)

        # the sweep starts at the last segment's end and ramps from there
        self.segments[name] = (max(first - 1, 0), first, len(self.rows) - 1)
        return self

    def plan(self, name):
        first, own, last = self.segments[name]
        measured = np.array(self.measured[first:last + 1])
        measured[:own - first] = False
        return np.array(self.rows[first:last + 1]), measured

    def stimulus(self):
        columns = [[row[index] for row in self.rows] for index in range(3)]
        return "\n".join([
            "vtrim_path trim_path 0 0",
            f"btrim_ac trim_ac 0 v = pwl(v(trim_path), {table(columns[0])})",
            f"btrim_ff trim_ff 0 v = pwl(v(trim_path), {table(columns[1])})",
            f"btrim_comp trim_comp 0 v = pwl(v(trim_path), {table(columns[2])})",
            "biiac 0 iac i = v(trim_ac)",
            "biicomp 0 icomp i = v(trim_comp)",
            "biiff 0 iff i = v(trim_ff)",
        ])

    def job(self, codes, name, file_name):
        first, _, last = self.segments[name]
        return set_codes(codes) + [f"dc vtrim_path {first} {last} 1", write_out(file_name)]

    def read(self, path, name):
        rows, measured = self.plan(name)
        iac, iff, icomp, iout = read_run(path, rows)
        return iac[measured], iff[measured], icomp[measured], iout[measured]


def control(options, jobs):
    body = [options, ".control", "set wr_singlescale"]
    for job in jobs:
        body += job
    return "\n".join(body + [".endc", ".end"])


def finer(jobs):
    lines = []
    for job in jobs:
        for line in job:
            if line.startswith("dc vtrim_path "):
                line = " ".join(line.split()[:-1] + [f"{RETRY_PATH_STEP:g}"])
            lines.append(line)
    return [lines]


def read_run(path, plan):
    columns = measure.read_columns(path, 5)
    whole = np.abs(columns[:, 0] - np.round(columns[:, 0])) < PATH_TOLERANCE
    numbers = np.flatnonzero(whole) + 1
    data = columns[whole, 1:]
    if len(data) != len(plan):
        raise measure.MeasureError(f"{path}: {len(data)} lines at whole path steps, "
                                   f"expected {len(plan)}")
    wrong = np.any(np.abs(data[:, :3] - plan) > MATCH_TOLERANCE * np.max(np.abs(plan)), axis=1)
    if wrong.any():
        line = int(np.argmax(wrong))
        raise measure.MeasureError(
            f"{path}: line {numbers[line]} is at i_ac {data[line, 0] * MICRO:.6g}, I_FF "
            f"{data[line, 1] * MICRO:.6g}, i_comp {data[line, 2] * MICRO:.6g} uA, expected "
            f"{plan[line, 0] * MICRO:.6g}, {plan[line, 1] * MICRO:.6g}, {plan[line, 2] * MICRO:.6g}")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def grid_error(path, route):
    return measure.measure_file(path, measure.transfer_error, *route.read(path, "grid"))


def sweep_distortion(path, route):
    iac, _, _, iout = route.read(path, "sweep")
    return measure.measure_file(path, quasi_static_distortion, iac, iout)


# decks

def table(values):
    pairs = [f"{index},{value:.12g}" for index, value in enumerate(values)]
    pairs.append(f"{len(values)},{values[-1]:.12g}")
    return ", ".join(pairs)


def set_codes(codes):
    lines = [f"alterparam {name} = {code}" for name, code in zip(PARAMETERS, codes)]
    return lines + ["reset"]


def write_out(name):
    return f"wrdata {name} v(trim_ac) v(trim_ff) v(trim_comp) i(vout)"


def with_temperature(text, temperature, path):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise spice.RunError(f"{path}: {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, folder, header, netlist, top=ROOT / "circuits" / "lunmd.spice"):
        self.folder = Path(folder)
        self.top = Path(top)
        self.header = Path(header)
        self.netlist = netlist
        try:
            self.header_text = self.header.read_text()
        except OSError as error:
            raise spice.RunError(f"{self.header}: cannot read ({error.strerror})") from None
        self.count = 0

    def simulate(self, label, temperature, route, jobs):
        self.count += 1
        folder = self.folder / f"{self.count:02d}_{label}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(with_temperature(self.header_text, temperature, self.header))
        (folder / "stimulus.spice").write_text(route.stimulus() + "\n")

        includes = [header, self.netlist, self.top,
                    ROOT / "benches" / "fixture.spice", folder / "stimulus.spice"]

        # a 1 TOhm shunt on every node, 3 pA at most, lets the operating point converge at
        # -40 C with i_comp at zero, where many devices are off, on some samples
        options = ".option rshunt=1e12"
        title = f"lunmd trim search, {label} at {temperature:g} C"
        try:
            spice.ngspice(folder, spice.deck(title, includes, control(options, jobs)))
        except spice.RunError as error:
            # a sweep point at -40 C may need more than the default 50 newton steps or a path
            # step of half the size, as in dc_grid. More steps on every run doubled the
            # bench's time, so only a failed run repeats with both, and the runner counts a
            # point found by the transient fallback as a failure
            print(f"benches/trim.py: {label} run again with {RETRY_OPTIONS} and a path step of "
                  f"{RETRY_PATH_STEP:g} after: {error}", file=sys.stderr)
            spice.ngspice(folder, spice.deck(title, includes,
                                             control(f"{options} {RETRY_OPTIONS}", finer(jobs))))
        return folder

    def search_outputs(self, code_sets):
        route = Route().add("search", SEARCH_POINTS)
        jobs = [route.job(codes, "search", f"points_{index}.txt")
                for index, codes in enumerate(code_sets)]
        folder = self.simulate("search", SEARCH_TEMPERATURE, route, jobs)
        return [route.read(folder / f"points_{index}.txt", "search")[3]
                for index in range(len(code_sets))]


def trim_sample(bench, untrimmed=True):
    search = TrimSearch(bench.search_outputs)
    codes = search.run()
    figures = {name + "_code": code for name, code in zip(CODE_NAMES, codes)}
    figures["in_range"] = int(codes_in_range(codes))

    # the sweep starts again from the grid's first point, whose operating point is found from
    # scratch; a fresh one at the grid's last point failed on a sample with the line input
    # a budget run reads the trimmed part alone, in about 60 % of the time
    states = {"untrimmed": CENTRE, "trimmed": codes}
    if not untrimmed:
        del states["untrimmed"]
    grid = grid_points(GRID_STEP)
    route = Route().add("grid", grid).add("lead", grid[:1]).add("sweep", sweep_points())
    jobs = [route.job(state_codes, "grid", f"grid_{state}.txt")
            for state, state_codes in states.items()]
    jobs += [route.job(state_codes, "sweep", f"sweep_{state}.txt")
             for state, state_codes in states.items()]
    folder = bench.simulate("typical", SEARCH_TEMPERATURE, route, jobs)
    distortion = {}
    for state in states:
        figures[f"transfer_error_{state}_ua"] = grid_error(folder / f"grid_{state}.txt", route)[
            "transfer_error_ua"]
        distortion[state] = sweep_distortion(folder / f"sweep_{state}.txt", route)

    route = Route().add("grid", grid_points(TEMPERATURE_STEP))
    for name, temperature in GRID_TEMPERATURES.items():
        jobs = [route.job(state_codes, "grid", f"grid_{state}.txt")
                for state, state_codes in states.items()]
        folder = bench.simulate(name, temperature, route, jobs)
        for state in states:
            error = grid_error(folder / f"grid_{state}.txt", route)
            figures[f"transfer_error_{state}_{name}_ua"] = error["transfer_error_ua"]
    for state in states:
        figures[f"transfer_error_{state}_temp_ua"] = max(
            figures[f"transfer_error_{state}_{name}_ua"] for name in GRID_TEMPERATURES)
    for name, figure in distortion.items():
        figures[f"thd_{name}_pct"] = figure["thd_pct"]

    for name, step in zip(CODE_NAMES, search.code_steps()):
        figures[f"{name}_step_na"] = step * NANO
    figures["search_code_sets"] = len(search.outputs)
    return figures


# summary of a sampled run

# a figure is a line that begins with a name and =. The bench's diagnostics on stderr also
# reach command.log, and the indented source line of a python warning there is passed over
def read_figures(path):
    figures = {}
    for number, line in enumerate(measure.read_text(path).splitlines(), start=1):
        match = re.match(r"(\w+)\s*=(.*)", line)
        if not match:
            continue
        name = match[1]
        try:
            figure = float(match[2])
        except ValueError:
            raise measure.MeasureError(f"{path}: line {number} holds a non-number: "
                                       f"{line.strip()!r}") from None
        if name in figures:
            raise measure.MeasureError(f"{path}: line {number} gives {name} a second time")
        figures[name] = figure
    return figures


SUMMARY_FIGURES = ("t21_code", "t32_code", "gain_code", "in_range", "search_code_sets",
                   "transfer_error_untrimmed_ua", "transfer_error_trimmed_ua",
                   "transfer_error_untrimmed_cold_ua", "transfer_error_trimmed_cold_ua",
                   "transfer_error_untrimmed_hot_ua", "transfer_error_trimmed_hot_ua",
                   "transfer_error_untrimmed_temp_ua", "transfer_error_trimmed_temp_ua",
                   "thd_untrimmed_pct", "thd_trimmed_pct")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")
RECORD_COLUMNS = ("figure", "mean", "sigma", "mean+3sigma", "min", "max", "worst", "sample")
RECORD_KEYS = ("run", "folder", "corner", "seed", "samples", "written")
RECORD_TITLE = "Generated by benches/trim.py --summary (make trim) from the run below. Do not edit."


@dataclass
class SampleRun:
    folder: Path
    corner: str
    numbers: list
    values: dict

    # a code is worst furthest from its centre, in_range at its lowest, the rest at their highest
    def worst(self, name):
        column = self.values[name]
        if name.endswith("_code"):
            centre = CENTRE[CODE_NAMES.index(name.removesuffix("_code"))]
            index = int(np.argmax(np.abs(column - centre)))
        elif name == "in_range":
            index = int(np.argmin(column))
        else:
            index = int(np.argmax(column))
        return column[index], self.numbers[index]


DRAW_NUMBERING = 10000


def collect(folder, samples):
    folder = Path(folder)
    if samples < 2:
        raise measure.MeasureError(f"{samples} samples give no sigma, at least 2 are needed")
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: folder not found")
    found = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if not match or not path.is_dir():
            continue
        if int(match[2]) in found:
            raise measure.MeasureError(f"{folder}: two folders of sample {match[2]}")
        found[int(match[2])] = (match[1], path / "command.log")
    logs = {number: entry for number, entry in sorted(found.items()) if entry[1].is_file()}
    if len(logs) != samples:
        lacking = [str(path) for number, (_, path) in sorted(found.items()) if number not in logs]
        raise measure.MeasureError(f"{folder}: {len(logs)} sample logs, expected {samples}"
                                   + (f", no {lacking[0]}" if lacking else ""))
    # signoff numbers another draw's samples from its seed on, 20001 to 20100 for --seed 2
    first = min(logs)
    if first % DRAW_NUMBERING != 1 or list(logs) != list(range(first, first + samples)):
        raise measure.MeasureError(f"{folder}: samples {min(logs)} to {max(logs)}, "
                                   f"expected {samples} in a row from a draw's first")
    corners = sorted({corner for corner, _ in logs.values()})
    if len(corners) != 1:
        raise measure.MeasureError(f"{folder}: samples of the corners {', '.join(corners)}")

    values = {name: [] for name in SUMMARY_FIGURES}
    for _, path in logs.values():
        figures = read_figures(path)
        missing = [name for name in SUMMARY_FIGURES if name not in figures]
        if missing:
            raise measure.MeasureError(f"{path}: no {missing[0]}")
        for name in SUMMARY_FIGURES:
            if not np.isfinite(figures[name]):
                raise measure.MeasureError(f"{path}: {name} is nan or inf")
            values[name].append(figures[name])
    return SampleRun(folder, corners[0], list(logs),
                     {name: np.array(column) for name, column in values.items()})


def summary_lines(run):
    lines = [f"{RECORD_COLUMNS[0]:32s}" + "".join(f" {title:>11s}" for title in RECORD_COLUMNS[1:])]
    for name, column in run.values.items():
        mean, sigma = column.mean(), column.std(ddof=1)
        worst, sample = run.worst(name)
        figures = (mean, sigma, mean + 3 * sigma, column.min(), column.max(), worst)
        lines.append(f"{name:32s}" + "".join(f" {figure:11.6g}" for figure in figures)
                     + f" {sample:11d}")
    return lines


def summarise(folder, samples):
    return "\n".join(summary_lines(collect(folder, samples)))


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# the run line is the signoff command that filled the folder, and it must agree with the folder
def run_seed(line, run, samples):
    words = shlex.split(line)

    def option(name):
        found = [words[index + 1] for index, word in enumerate(words[:-1]) if word == name]
        return found[0] if len(found) == 1 else None

    if words[:2] != ["signoff", "sim"] or "trim" not in words:
        raise measure.MeasureError(f"the run line is not a signoff sim run of the trim bench: "
                                   f"{line}")
    out = option("--out")
    if out is None or (Path(out) / "spec" / "trim").resolve() != run.folder.resolve():
        raise measure.MeasureError(f"the run line writes to {out}, not to {run.folder}")
    if option("--corner") != run.corner:
        raise measure.MeasureError(f"the run line is at corner {option('--corner')}, "
                                   f"the samples at {run.corner}")
    if option("--samples") != str(samples):
        raise measure.MeasureError(f"the run line has {option('--samples')} samples, "
                                   f"expected {samples}")
    seed = option("--seed")
    if seed is not None and not seed.isdigit():
        raise measure.MeasureError(f"the run line has the seed {seed}, not a whole number")
    return seed


def record(folder, samples, line, moment=None):
    run = collect(folder, samples)
    seed = run_seed(line, run, samples)
    moment = moment or datetime.now(timezone.utc)
    fields = dict(zip(RECORD_KEYS, (line, shown(run.folder), run.corner, seed or "none", samples,
                                    moment.strftime("%Y-%m-%d %H:%M UTC"))))
    header = [RECORD_TITLE] + [f"{key}: {value}" for key, value in fields.items()]
    return "\n".join(header + [""] + summary_lines(run)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim.py",
                                     description="trim search of one mismatch sample of lunmd")
    parser.add_argument("--summary", metavar="FOLDER",
                        help="print mean, sigma, mean + 3 sigma, min, max and the worst sample "
                             "of each figure over the sample logs in FOLDER")
    parser.add_argument("--samples", type=int, default=40, help="samples expected (default 40)")
    parser.add_argument("--run", metavar="LINE",
                        help="with --summary, the signoff sim command that filled FOLDER")
    parser.add_argument("--record", metavar="FILE",
                        help="with --summary and --run, also write the summary to FILE with "
                             "a header naming the run")
    parser.add_argument("--top", default=str(ROOT / "circuits" / "lunmd.spice"),
                        help="top level netlist (default circuits/lunmd.spice)")
    parser.add_argument("--trimmed-only", action="store_true",
                        help="skip the untrimmed grids and sweep, for budget runs")
    args = parser.parse_args(argv)
    if (args.run or args.record) and not (args.summary and args.run and args.record):
        parser.error("--run and --record go together, with --summary")

    try:
        if args.record:
            text = record(args.summary, args.samples, args.run)
            path = Path(args.record)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(text + f"\nwritten to {shown(path)}")
            return 0
        if args.summary:
            print(summarise(args.summary, args.samples))
            return 0
        bench = Bench(spice.environment("SIGNOFF_DIR"), spice.environment("SIGNOFF_HEADER"),
                      spice.environment("SIGNOFF_NETLIST"), args.top)
        figures = trim_sample(bench, untrimmed=not args.trimmed_only)
    except (spice.RunError, measure.MeasureError, SearchError) as error:
        print(f"benches/trim.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
