#!/usr/bin/env python3
import argparse
import datetime
import json
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lunmd.toml"
LIMITS = ROOT / "signoff" / "lunmd.limits.toml"
TOP = ROOT / "circuits" / "lunmd.spice"
GENERATOR = "scripts/budget.py"

LEAF_CELLS = ["follower", "clamp", "input_mirror", "output_mirror", "bias",
              "trim_bias", "offset_dac", "gain_dac", "trim_resistors", "line_input"]
MISMATCH_MODELS = {"npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
OTA_INSTANCES = {"xota1": "ota1", "xota2": "ota23", "xota3": "ota23"}

# a part is ota1_npn, ota23_npn, ota_mos or a leaf cell
GROUPS = {
    "ota1_npn": ("npn of OTA1", ["ota1_npn"]),
    "ota23_npn": ("npn of OTA2 and OTA3", ["ota23_npn"]),
    "ota_mos": ("MOS of the otas", ["ota_mos"]),
    "input_mirror": ("input mirror", ["input_mirror"]),
    "output_mirror": ("output mirror", ["output_mirror"]),
    "rest": ("follower, clamp and bias", ["follower", "clamp", "bias"]),
    "line_input": ("line input", ["line_input"]),
    "trim": ("trim DACs, trim bias and trim resistors",
             ["offset_dac", "gain_dac", "trim_bias", "trim_resistors"]),
    "every": ("every device", ["ota1_npn", "ota23_npn", "ota_mos", *LEAF_CELLS]),
}
SUMMED = ["ota1_npn", "ota23_npn", "ota_mos", "input_mirror", "output_mirror", "line_input",
          "rest", "trim"]
GAIN_GROUPS = ["input_mirror", "output_mirror", "every"]
COPY_GROUPS = ["input_mirror", "every"]

# the trimmed residual, run through the trim bench
TRIM_GROUPS = {
    "line_input": GROUPS["line_input"],
    "input_mirror": GROUPS["input_mirror"],
    "output_mirror": GROUPS["output_mirror"],
    "ota_npn": ("npn of the three otas", ["ota1_npn", "ota23_npn"]),
    "ota_mos": GROUPS["ota_mos"],
    "trim_resistors": ("trim resistors", ["trim_resistors"]),
    "trim_cells": ("offset DACs, gain DAC and trim bias", ["offset_dac", "gain_dac", "trim_bias"]),
    "rest": GROUPS["rest"],
}
TRIM_FIGURES = ("transfer_error_trimmed_ua", "transfer_error_trimmed_temp_ua", "gain_code",
                "thd_trimmed_pct", "in_range")

# name: (I_FF, i_AC, i_COMP), in the order of the sweep
# the output cannot go below zero, so A clips in about half the samples and F shows the
# same offsets at x = 0.4, where they stay clear of zero
POINTS = {
    "A": (10e-6, 0.0, 20e-6),
    "F": (10e-6, 4e-6, 20e-6),
    "B": (10e-6, 8e-6, 20e-6),
    "C": (20e-6, 8e-6, 10e-6),
    "D": (20e-6, 16e-6, 20e-6),
    "E": (40e-6, 32e-6, 20e-6),
}
FULL_SCALE = 16e-6
FULL_SCALE_POINTS = {10: "B", 20: "D", 40: "E"}
GAIN_REFERENCE = (20, 27)
TEMPERATURES = (27, -40, 125)
COLUMNS = sorted(POINTS)
CLIP_LEVEL = 10e-9
HOT_STEP = 0.5
COLD_STEP = 6.7

# the i_COMP copy gets a port of its own in the budget copy, so an ammeter can read it
COMP_COPY_LINE = "xncoc tail2 vcasm nco vss"
COMP_COPY_SHARE = 18 / 16

RESULT = re.compile(r"^budget (\w+) (-?\d+) (\S+) (\S+) (\S+)\s*$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class BudgetError(Exception):
    pass


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_model(line):
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    for field in fields[1:]:
        if "=" in field:
            break
        if field.lower() in MISMATCH_MODELS:
            return field.lower()
    return None


def switched(line, value):
    if "mm_ok" in line.lower():
        raise BudgetError(f"mm_ok already set: {line}")
    return f"{line} mm_ok={value}"


# cell copies

def leaf_copy(cell, parts):
    source = ROOT / "circuits" / f"{cell}.spice"
    value = int(cell in parts)
    lines = []
    split = False
    for line in joined_lines(source.read_text()):
        if device_model(line):
            line = switched(line, value)
        if cell == "input_mirror":
            if line.lower().startswith(".subckt input_mirror "):
                line = f"{line} tail2c"
            elif line.startswith(COMP_COPY_LINE + " "):
                line = line.replace(COMP_COPY_LINE, COMP_COPY_LINE.replace("tail2", "tail2c", 1), 1)
                split = True
        lines.append(line)
    if cell == "input_mirror" and not split:
        raise BudgetError(f"{source}: no line '{COMP_COPY_LINE} ...' for the i_COMP ammeter")
    return "\n".join(lines) + "\n"


def ota_source():
    for cell in read_toml(CONFIG).get("cell", []):
        if cell["name"] == "ota" and "extracted" in cell:
            path = ROOT / cell["extracted"]
            if not path.is_file():
                raise BudgetError(f"{path} is missing, run make extracted")
            return path
    return ROOT / "circuits" / "ota.spice"


# the ota is one cell used three times, so its switches are parameters set per instance
def ota_copy():
    lines = []
    npn_count = 0
    for line in joined_lines(ota_source().read_text()):
        model = device_model(line)
        if line.lower().startswith(".subckt ota "):
            line = f"{line} npn=1 mos=1"
        elif model == "npn13g2":
            line = switched(line, "{npn}")
            npn_count += 1
        elif model:
            line = switched(line, "{mos}")
        lines.append(line)
    if npn_count != 4:
        raise BudgetError(f"{ota_source()}: {npn_count} npn13G2, expected 4")
    return "\n".join(lines) + "\n"


# ammeters read the I_FF copy into tail1 and the i_COMP copy into tail2
def top_copy(parts):
    lines = []
    found = set()
    mos = int("ota_mos" in parts)
    for line in joined_lines(TOP.read_text()):
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name in OTA_INSTANCES:
            npn = int(f"{OTA_INSTANCES[name]}_npn" in parts)
            line = f"{line} npn={npn} mos={mos}"
            found.add(name)
        elif name == "xin":
            if fields[4:7] != ["tail1", "tail2", "tail3"] or fields[-1] != "input_mirror":
                raise BudgetError(f"{TOP}: unexpected input mirror instance: {line}")
            fields[4] = "tail1m"
            line = " ".join(fields[:-1] + ["tail2cm", "input_mirror"])
            lines += ["vcopyff tail1 tail1m 0", "vcopycomp tail2 tail2cm 0"]
            found.add(name)
        lines.append(line)
    missing = {*OTA_INSTANCES, "xin"} - found
    if missing:
        raise BudgetError(f"{TOP}: no instance {', '.join(sorted(missing))}")
    return f"* written by {GENERATOR}\n" + "\n".join(lines) + "\n"


# deck and configuration

def point_table(index):
    pairs = ", ".join(f"{number}, {values[index]:g}" for number, values in enumerate(POINTS.values()))
    return f"pwl(v(select), {pairs})"


def readings(name, temp, index):
    return [
        f"let out = i(vout)[{index}]",
        f"let ff = i(v.xdut.vcopyff)[{index}]",
        f"let comp = i(v.xdut.vcopycomp)[{index}]",
        f'echo "budget {name} {temp} $&out $&ff $&comp"',
    ]


# Each analysis starts with a fresh operating point, which at -40 C takes several seconds.
# The cold points are therefore reached from 27 C by temperature steps, and the hot ones
# by one sweep across the points.
def points_deck(top):
    lines = [
        f"lunmd mismatch budget points, written by {GENERATOR}",
        "",
        f".include {top}",
        ".include benches/fixture.spice",
        "",
        "* bench currents follow the point number on select",
        "vselect select 0 0",
        f"biiff 0 iff i = {point_table(0)}",
        f"biiac 0 iac i = {point_table(1)}",
        f"biicomp 0 icomp i = {point_table(2)}",
        "",
        ".control",
    ]
    cold_index = round((27 - TEMPERATURES[1]) / COLD_STEP)
    for number, name in enumerate(POINTS):
        lines += [f"alter vselect dc = {number}", f"dc temp 27 {TEMPERATURES[1]} {-COLD_STEP:g}"]
        lines += readings(name, 27, 0)
        lines += readings(name, TEMPERATURES[1], cold_index)
        lines.append("")
    lines += [f"option temp = {TEMPERATURES[2]}", f"dc vselect 0 {len(POINTS) - 1} {HOT_STEP:g}"]
    for number, name in enumerate(POINTS):
        lines += readings(name, TEMPERATURES[2], round(number / HOT_STEP))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def budget_config(folder, bench):
    config = read_toml(CONFIG)
    limits = read_toml(LIMITS)
    typical = [corner for corner in limits["corner"] if corner["name"] == "tt"]
    if len(typical) != 1:
        raise BudgetError(f"{LIMITS}: no single tt corner")
    spice = config.get("spice", {})
    where = folder.relative_to(ROOT)
    lines = [f"# written by {GENERATOR}", f"kind = {toml_value(limits['kind'])}",
             f"kit = {toml_value(limits['kit'])}", "", "[[corner]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in typical[0].items()]
    lines += [
        "",
        "[models]",
        'no_liberty = "mismatch budget runs only"',
        "",
        "[library]",
        f"cells = {toml_value(['ota', *LEAF_CELLS])}",
        f"netlist = {toml_value(f'{where}/{{cell}}.spice')}",
        f"bench = {toml_value(bench['name'])}",
        'reason = "it has no logic"',
        "",
        "[spice]",
        f"options = {toml_value(spice.get('options', ''))}",
        f"init = {toml_value(spice.get('init', []))}",
        "",
        "[[bench]]",
    ]
    lines += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    return "\n".join(lines) + "\n"


def write_copies(root, group, parts):
    folder = root / group
    folder.mkdir(parents=True, exist_ok=True)
    header = f"* written by {GENERATOR}, group {group}\n"
    for cell in LEAF_CELLS:
        (folder / f"{cell}.spice").write_text(header + leaf_copy(cell, parts))
    (folder / "ota.spice").write_text(header + ota_copy())
    (folder / "lunmd.spice").write_text(top_copy(parts))
    return folder


def write_group(root, group):
    folder = write_copies(root, group, GROUPS[group][1])
    (folder / "points.sp").write_text(points_deck(f"{folder.relative_to(ROOT)}/lunmd.spice"))
    bench = {"name": "points", "deck": f"{folder.relative_to(ROOT)}/points.sp"}
    (folder / "budget.toml").write_text(budget_config(folder, bench))
    return folder


def trim_bench_cells():
    for bench in read_toml(CONFIG).get("bench", []):
        if bench["name"] == "trim" and "cell" in bench:
            return bench["cell"]
    raise BudgetError(f"{CONFIG}: no trim bench with its cells")


# ngspice runs in each sample's own folder, so the top level is given by its whole path
def trim_bench(folder):
    command = shlex.join(["python3", "benches/trim.py", "--trimmed-only",
                          "--top", str(folder.resolve() / "lunmd.spice")])
    return {"name": "trim", "command": command, "cell": trim_bench_cells()}


def write_trim_group(root, group):
    folder = write_copies(root, group, TRIM_GROUPS[group][1])
    (folder / "trim.toml").write_text(budget_config(folder, trim_bench(folder)))
    return folder


# runs

def sim_command(folder, config, bench, out, samples, jobs):
    return ["signoff", "sim", str((folder / config).relative_to(ROOT)), bench,
            "--corner", "tt", "--samples", str(samples), "-j", str(jobs),
            "--out", str((folder / out).relative_to(ROOT))]


def run_group(root, group, samples, jobs):
    folder = write_group(root, group)
    command = sim_command(folder, "budget.toml", "points", "run", samples, jobs)
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BudgetError(f"{group}: signoff sim exited with {result.returncode}, "
                          f"see {folder.relative_to(ROOT)}/run")


def run_trim_group(root, group, samples, jobs):
    folder = write_trim_group(root, group)
    command = sim_command(folder, "trim.toml", "trim", "trim", samples, jobs)
    print(" ".join(command), flush=True)
    (folder / "trim.json").unlink(missing_ok=True)
    start = time.monotonic()
    with open(folder / "trim.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    status = {"command": command, "exit": result.returncode, "seconds": round(seconds),
              "samples": samples, "jobs": jobs}
    (folder / "trim.json").write_text(json.dumps(status) + "\n")
    print(f"{group}: signoff sim exited with {result.returncode} after {seconds / 60:.1f} min",
          flush=True)


def read_sample(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = RESULT.match(line)
        if match:
            try:
                numbers = np.array([float(text) for text in match.group(3, 4, 5)])
            except ValueError:
                raise BudgetError(f"{log}: unreadable line '{line}'") from None
            if not np.all(np.isfinite(numbers)):
                raise BudgetError(f"{log}: {line}")
            values[(match.group(1), int(match.group(2)))] = numbers
    missing = [f"{name} at {temp} C" for name in POINTS for temp in TEMPERATURES
               if (name, temp) not in values]
    if missing:
        raise BudgetError(f"{log}: no output for {', '.join(missing)}")
    return values


# returns the output error, I_FF copy and i_COMP copy of each point and temperature,
# each an array over the samples
def read_group(root, group, samples):
    runs = root / group / "run" / "spec" / "points"
    if not runs.is_dir():
        raise BudgetError(f"{runs}: no runs")
    found = {}
    for path in runs.iterdir():
        match = SAMPLE.match(path.name)
        if match:
            found[int(match.group(1))] = read_sample(path / "run.log")
    if len(found) != samples:
        raise BudgetError(f"{runs}: {len(found)} samples, expected {samples}")
    data = {}
    for name, (iff, iac, icomp) in POINTS.items():
        for temp in TEMPERATURES:
            rows = np.array([found[index][(name, temp)] for index in sorted(found)])
            data[(name, temp)] = {"output": rows[:, 0],
                                  "error": rows[:, 0] - iac * icomp / iff,
                                  "iff_copy": rows[:, 1] / iff,
                                  "icomp_copy": rows[:, 2] / (COMP_COPY_SHARE * icomp)}
    return data


# imported here, so that scripts/extracted.py, which takes joined_lines from this file, loads
# no bench code
def trim_module():
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import trim
    return trim


def last_line(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def sample_figures(trim, log):
    if not log.is_file():
        return None, "no command.log"
    try:
        figures = trim.read_figures(log)
    except trim.measure.MeasureError as error:
        return None, str(error)
    missing = [name for name in TRIM_FIGURES if name not in figures]
    if missing:
        return None, f"no {missing[0]}, last line: {last_line(log)}"
    if not all(np.isfinite(figures[name]) for name in TRIM_FIGURES):
        return None, "a figure is not finite"
    return figures, None


# every sample must have run, so a failed one stops the report rather than thinning it
def read_trim_group(root, group, samples):
    folder = root / group
    if not (folder / "trim.json").is_file():
        raise BudgetError(f"{group}: no finished trim run in {folder.relative_to(ROOT)}")
    status = json.loads((folder / "trim.json").read_text())
    runs = folder / "trim" / "spec" / "trim"
    if status["samples"] != samples:
        raise BudgetError(f"{group}: the trim run has {status['samples']} samples, "
                          f"expected {samples}")
    if not runs.is_dir():
        raise BudgetError(f"{group}: no sample runs, signoff sim exited with {status['exit']}, "
                          f"see {(folder / 'trim.log').relative_to(ROOT)}")
    trim = trim_module()
    found = {}
    for path in runs.iterdir():
        match = SAMPLE.match(path.name)
        if match:
            found[int(match.group(1))] = sample_figures(trim, path / "command.log")
    missing = sorted(set(range(1, samples + 1)) - set(found))
    failed = [f"sample {index}: no run folder" for index in missing]
    failed += [f"sample {index}: {cause}" for index, (_, cause) in sorted(found.items()) if cause]
    if failed:
        raise BudgetError(f"{group}: the trim run failed on " + "; ".join(failed)
                          + f" (see {runs.relative_to(ROOT)})")
    if len(found) != samples:
        raise BudgetError(f"{runs.relative_to(ROOT)}: {len(found)} samples, expected {samples}")
    # signoff also voids a run whose output holds an error line, so its own word is quoted
    if status["exit"] != 0:
        log = folder / "trim.log"
        said = [line for line in log.read_text(errors="replace").splitlines() if "failed" in line]
        raise BudgetError(f"{group}: signoff sim exited with {status['exit']} although every sample "
                          f"printed its figures: {said[0] if said else 'no failed run named'}, "
                          f"see {log.relative_to(ROOT)}")
    data = {name: np.array([found[index][0][name] for index in sorted(found)])
            for name in TRIM_FIGURES}
    data["seconds"] = status["seconds"]
    return data


# report

def sigma(values):
    return float(np.std(values, ddof=1))


def gain_error(data, level, temp):
    return data[(FULL_SCALE_POINTS[level], temp)]["error"] / FULL_SCALE


def error_tables(data, groups):
    out = []
    for temp in TEMPERATURES:
        out += [f"Error sigma in nA at {temp} C", ""]
        out.append("| Group | " + " | ".join(COLUMNS) + " | clipped at A |")
        out.append("|---" * (len(COLUMNS) + 2) + "|")
        for group in groups:
            cells = [f"{sigma(data[group][(name, temp)]['error']) * 1e9:.1f}" for name in COLUMNS]
            clipped = int(np.sum(data[group][("A", temp)]["output"] < CLIP_LEVEL))
            out.append(f"| {GROUPS[group][0]} | " + " | ".join(cells) + f" | {clipped} |")
        if all(group in data for group in SUMMED):
            sums = [sum(sigma(data[group][(name, temp)]["error"]) ** 2 for group in SUMMED)
                    for name in COLUMNS]
            out.append("| root sum of the groups | "
                       + " | ".join(f"{np.sqrt(value) * 1e9:.1f}" for value in sums) + " | |")
            if "every" in data:
                ratios = [value / sigma(data["every"][(name, temp)]["error"]) ** 2
                          for value, name in zip(sums, COLUMNS)]
                out.append("| sum of variances over every device | "
                           + " | ".join(f"{value:.2f}" for value in ratios) + " | |")
        out.append("")
    return out


# a gain code found at one I_FF and temperature leaves the change of each gain term
def gain_table(data, groups):
    columns = [(level, temp) for temp in TEMPERATURES for level in FULL_SCALE_POINTS]
    reference_level, reference_temp = GAIN_REFERENCE
    reference_name = FULL_SCALE_POINTS[reference_level]
    out = [f"Gain error sigma at full scale in %, by I_FF in uA and temperature in C, and what a "
           f"gain code found at {reference_level} uA and {reference_temp} C leaves", ""]
    out.append("| Group | Term | " + " | ".join(f"{level}, {temp}" for level, temp in columns) + " |")
    out.append("|---|---" + "|---" * len(columns) + "|")

    def row(group, term, values):
        return (f"| {GROUPS[group][0]} | {term} | "
                + " | ".join(f"{value * 100:.3f}" for value in values) + " |")

    for group in groups:
        if group not in data:
            continue
        series = data[group]
        reference = gain_error(series, reference_level, reference_temp)
        out.append(row(group, "output", [sigma(gain_error(series, *column)) for column in columns]))
        out.append(row(group, "output, after the code",
                       [sigma(gain_error(series, *column) - reference) for column in columns]))
        if group not in COPY_GROUPS:
            continue
        for key, term in (("iff_copy", "I_FF copy"), ("icomp_copy", "i_COMP copy")):
            base = series[(reference_name, reference_temp)][key]
            values = [series[(FULL_SCALE_POINTS[level], temp)][key] for level, temp in columns]
            out.append(row(group, term, [sigma(value) for value in values]))
            out.append(row(group, f"{term}, after the code", [sigma(value - base) for value in values]))
    out.append("")
    return out


def report(root, groups, samples):
    data = {group: read_group(root, group, samples) for group in groups}
    out = [f"Mismatch budget in {root.relative_to(ROOT)}, {samples} samples a group at tt, "
           f"written by {GENERATOR}.", ""]
    out.append("Points (I_FF, i_AC, i_COMP in uA): " + ", ".join(
        f"{name} ({POINTS[name][0] * 1e6:g}, {POINTS[name][1] * 1e6:g}, {POINTS[name][2] * 1e6:g})"
        for name in COLUMNS) + f". Clipped: output below {CLIP_LEVEL * 1e9:g} nA.")
    out.append("")
    out += error_tables(data, groups)
    out += gain_table(data, GAIN_GROUPS)
    text = "\n".join(out)
    (root / "report.md").write_text(text)
    return text


def spread(values):
    mean, deviation = float(np.mean(values)), sigma(values)
    return [f"{mean:.3f}", f"{deviation:.4f}", f"{mean + 3 * deviation:.3f}"]


def trim_table(data):
    out = ["| Group | 27 C mean | 27 C sigma | 27 C mean + 3 sigma | temp mean | temp sigma "
           "| temp mean + 3 sigma | gain code sigma | worst THD (%) | codes in range | run (min) |",
           "|---" * 11 + "|"]
    for group, series in data.items():
        cells = [TRIM_GROUPS[group][0], *spread(series["transfer_error_trimmed_ua"]),
                 *spread(series["transfer_error_trimmed_temp_ua"]),
                 f"{sigma(series['gain_code']):.1f}", f"{np.max(series['thd_trimmed_pct']):.3f}",
                 f"{int(np.sum(series['in_range']))} of {len(series['in_range'])}",
                 f"{series['seconds'] / 60:.1f}"]
        out.append("| " + " | ".join(cells) + " |")

    def root_sum(name):
        return np.sqrt(sum(sigma(series[name]) ** 2 for series in data.values()))

    total = sum(series["seconds"] for series in data.values())
    out.append(f"| root sum of the groups | | {root_sum('transfer_error_trimmed_ua'):.4f} | | "
               f"| {root_sum('transfer_error_trimmed_temp_ua'):.4f} | | "
               f"{root_sum('gain_code'):.1f} | | | {total / 60:.1f} |")
    return out


def trim_report(root, groups, samples, line):
    data = {group: read_trim_group(root, group, samples) for group in groups}
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    uncertainty = 1 / np.sqrt(2 * (samples - 1))
    out = [
        "# Trimmed residual by device group",
        "",
        f"Runs in {root.relative_to(ROOT)}, {samples} mismatch samples a group at tt, each group's "
        f"devices with mismatch and every other device at mm_ok = 0. The trim bench "
        f"(benches/trim.py --trimmed-only) finds the codes at 27 C and holds them at -40 and "
        f"125 C, and the temp columns give the worse end. Errors are in uA. Report of {when}, "
        f"made by:",
        "",
        f"    {line}",
        "",
    ]
    out += trim_table(data)
    out += [
        "",
        "A device at mm_ok = 0 draws no random number, so the groups do not share samples and only "
        "their variances add up. The sigma of one group is known to about "
        f"{uncertainty * 100:.0f} % (1/sqrt(2(N - 1)) for N = {samples}). Outside its own group, "
        "each rppd (bias string and trim resistors) sits at a fixed one-sigma shift, which moves "
        "the means and adds no spread.",
        "",
    ]
    text = "\n".join(out)
    (root / "trim_report.md").write_text(text)
    return text


def build_parser():
    parser = argparse.ArgumentParser(description="mismatch budget of lunmd by device group")
    parser.add_argument("action", choices=["cells", "run", "report", "trim", "trim-report"],
                        help="write the group copies, run and report, or report the last runs; "
                             "trim and trim-report do the same with the trim bench")
    parser.add_argument("--root", default="build/budget",
                        help="folder under build/budget for the copies and runs")
    parser.add_argument("--group", action="append", choices=list({**GROUPS, **TRIM_GROUPS}),
                        help="one group, repeatable; every group of the action by default")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    root = (ROOT / args.root).resolve()
    budget = (ROOT / "build" / "budget").resolve()
    if root != budget and budget not in root.parents:
        print(f"budget.py: {args.root} is not under build/budget", file=sys.stderr)
        return 1
    if args.samples < 2 or args.jobs < 1:
        print("budget.py: at least 2 samples and 1 job", file=sys.stderr)
        return 1
    table = TRIM_GROUPS if args.action.startswith("trim") else GROUPS
    groups = args.group or list(table)
    unknown = [group for group in groups if group not in table]
    if unknown:
        print(f"budget.py: no group {unknown[0]} for {args.action}", file=sys.stderr)
        return 1
    line = shlex.join(["python3", GENERATOR, *(sys.argv[1:] if argv is None else argv)])
    try:
        if args.action == "trim":
            for group in groups:
                run_trim_group(root, group, args.samples, args.jobs)
        if args.action.startswith("trim"):
            print(trim_report(root, groups, args.samples, line))
            return 0
        if args.action == "cells":
            for group in groups:
                print(write_group(root, group).relative_to(ROOT))
            return 0
        if args.action == "run":
            for group in groups:
                run_group(root, group, args.samples, args.jobs)
        print(report(root, groups, args.samples))
    except BudgetError as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
