#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import trim  # noqa: E402

MICRO = 1e6
FIGURE_SIZE = (6.4, 4.2)
DPI = 100
LAYOUT_WIDTH = 6.4
LAYOUT_DPI = 90
GRID_COLUMNS = 4
FEED_TOLERANCE = 1e-9
JUDGED_FEEDS = (10e-6, 40e-6)
TRANSFER_LIMIT = 0.32e-6
TRANSFER_COMP = 20e-6
LOOP_FOLDER = "tt_iff_40u"
CYCLE_FOLDER = "tt_iff_10u"
TYPICAL_CORNER = "tt"
# the iac_pin testbench prints one pin_zero_v and one pin_peak_v for each I_FF, in this order
PIN_FEEDS = (10e-6, 40e-6)
LINE_VOLTAGES = (85.0, 265.0)
LINE_FREQUENCY = 50.0
LINE_PEAK_SHARE = 0.75
SPECTRUM_FLOOR_DB = -140.0
CONFIGS = {"limits": "lunmd.limits.toml", "lunmd": "lunmd.toml"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# benches whose figures do not come from the whole circuit with the extracted ota
BENCH_SOURCES = {"model": "model against extracted cells", "cycle": "model",
                 "trim_step": "trim DAC cells alone, extracted"}

# a row on the netlists that the configuration names, every cell's extraction
EXTRACTED_SOURCE = "extracted cells"

# figures of the block fits, not of the model itself
FIT_SOURCES = {"ib_cancel": "extracted input mirror, fitted by the fit bench"}

# gds layer, datatype, name and fill colour of the kit's layer properties
LAYERS = [
    (31, 0, "NWell", "#268c6b"),
    (1, 0, "Activ", "#00ff00"),
    (14, 0, "pSD", "#ccb899"),
    (7, 0, "nSD", "#00cc66"),
    (5, 0, "GatPoly", "#bf4026"),
    (6, 0, "Cont", "#00ffff"),
    (8, 0, "Metal1", "#39bfff"),
    (10, 0, "Metal2", "#ccccd9"),
    (30, 0, "Metal3", "#d80000"),
]

HELP = """\
Writes doc/datasheet.md and its plots under doc/plots/ from the signoff runs of
signoff/lunmd.toml and of each drawn cell's own configuration, and draws each cell from its
GDS. Every input is read and every plot is drawn before anything is written, and a missing or
unreadable input stops the run with a message naming the file. The worst figure of each row must agree with the run's report.json.

A [[spec]] row with no line in values.csv is shown as "no figure" in the tables, with a
warning on stderr. The model and cycle run folders are required, unless --allow-missing-model
is given. Then a missing folder is stated in the datasheet in place of its plot or figures,
with a warning.

The trim section also reads the records of make trim and the budget record budget.md under
doc/trim/. An absent record is stated in the datasheet, and a garbled one stops the run.
"""


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    bench: str
    config: str


@dataclass
class Entry:
    where: str
    value: float
    netlist: str


@dataclass
class Figure:
    value: float
    where: str
    met: bool


@dataclass
class Run:
    folder: Path
    config: str
    report: dict
    report_time: str


@dataclass
class Plot:
    name: str
    title: str
    caption: str
    image: bytes | None


def warn(text):
    print(f"datasheet.py: warning: {text}", file=sys.stderr)


def shown(path):
    path = Path(path).resolve()
    for base in (Path.cwd(), ROOT):
        if path.is_relative_to(base):
            return str(path.relative_to(base))
    if "build" in path.parts:
        index = len(path.parts) - 1 - path.parts[::-1].index("build")
        return str(Path(*path.parts[index:]))
    return str(path)


def read_text(path):
    try:
        return measure.read_text(path)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_columns(path, columns):
    try:
        return measure.read_columns(path, columns)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def measured(path, function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except measure.MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None


# limits and rows

def number(value, path, name, key):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{path}: [[spec]] {name} has a {key} that is not a number")
    return float(value)


def spec_rows(config, path):
    rows = []
    for spec in config.get("spec", []):
        name = spec.get("name")
        missing = [key for key in ("name", "figure", "unit", "about") if key not in spec]
        if missing:
            raise DatasheetError(f"{path}: [[spec]] {name or '?'} has no {', '.join(missing)}")
        minimum = number(spec.get("min"), path, name, "min")
        maximum = number(spec.get("max"), path, name, "max")
        if minimum is None and maximum is None:
            raise DatasheetError(f"{path}: [[spec]] {name} has neither min nor max")
        rows.append(Row(name, spec["about"], spec["unit"], minimum, maximum,
                        bool(spec.get("stretch", False)), spec["figure"].split(".")[0],
                        f"signoff/{Path(path).name}"))
    return rows


def corners(config, path):
    found = config.get("corner", [])
    if not found:
        raise DatasheetError(f"{path}: no [[corner]] entries")
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{path}: [[corner]] {corner.get('name', '?')} has no {key}")
    return found


def bench_arguments(config, path, bench):
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            words = entry.get("post", "").split()
            break
    else:
        raise DatasheetError(f"{path}: no [[bench]] named {bench}")

    script = [index for index, word in enumerate(words) if word.endswith("measure.py")]
    if not script:
        raise DatasheetError(f"{path}: [[bench]] {bench} is not measured by measure.py")
    try:
        return measure.build_parser().parse_args(words[script[0] + 1:])
    except SystemExit:
        raise DatasheetError(f"{path}: cannot read the post line of [[bench]] {bench}") from None


# run results

def read_values(path, rows):
    known = {row.name: row for row in rows}
    entries = {}
    text = read_text(path)
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is {header}, expected {VALUES_HEADER}")

    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, "
                                 f"expected {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{path}: line {number} names row {name}, "
                                 "which no configuration defines")
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a non-number: {value!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} holds nan or inf")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}: line {number} gives {name} in {unit}, "
                                 f"its limit is in {known[name].unit}")
        if not where or not netlist:
            raise DatasheetError(f"{path}: line {number} has an empty where or netlist field")
        entries.setdefault(name, []).append(Entry(where, value, netlist))
    return entries


def margin(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def worst_figure(row, entries):
    if not entries:
        return None
    worst = min(entries, key=lambda entry: margin(row, entry.value))
    return Figure(worst.value, worst.where, margin(row, worst.value) >= 0)


def status(row, figure):
    if figure is None:
        text = "no figure"
    else:
        text = "met" if figure.met else "unmet"
    return f"stretch, {text}" if row.stretch else text


def source(row, entries, path, extracted):
    if row.name in FIT_SOURCES:
        return FIT_SOURCES[row.name]
    if row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[row.bench]
    if not entries:
        return ""
    netlists = {entry.netlist for entry in entries}
    if netlists == {"layout"}:
        return "extracted"
    if netlists == {"configured"}:
        return EXTRACTED_SOURCE
    if netlists == {"schematic"}:
        if extracted:
            return f"extracted {', '.join(extracted)}, other blocks schematic"
        return "schematic"
    raise DatasheetError(f"{path}: row {row.name} has netlist {', '.join(sorted(netlists))}, "
                         "expected schematic, configured or layout")


def read_report(folder, name):
    path = folder / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    for key in ("name", "verdict", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report["name"] != name:
        raise DatasheetError(f"{path}: report of {report['name']}, expected {name}")
    if not isinstance(report["figures"], dict):
        raise DatasheetError(f"{path}: figures is not an object")

    moment = datetime.fromtimestamp(path.stat().st_mtime, tz=timezone.utc)
    return Run(folder, f"signoff/{name}.toml", report, moment.strftime("%Y-%m-%d %H:%M"))


def judge(rows, run, extracted):
    path = run.folder / "spec" / "values.csv"
    entries = read_values(path, rows)
    table = []
    for row in rows:
        figure = worst_figure(row, entries.get(row.name, []))
        reported = run.report["figures"].get(f"spec.{row.name}")
        if figure is None:
            if reported is not None:
                raise DatasheetError(f"{path}: no line for {row.name}, which "
                                     f"{run.folder / 'report.json'} gives as {reported}")
            warn(f"{row.name} has no figure in {path}")
        elif reported is not None and not math.isclose(figure.value, reported,
                                                        rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(f"{path}: worst {row.name} is {figure.value:g}, but "
                                 f"{run.folder / 'report.json'} gives {reported:g}")
        table.append((row, figure, source(row, entries.get(row.name), path, extracted)))
    return table


def read_pending(path):
    items = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}: line {number} has a key but no reason")
        items.append((fields[0], fields[1].strip()))
    return items


# grid curves

def read_grid(path):
    data = read_columns(path, GRID_COLUMNS)
    if np.any(data[:, 1] <= 0):
        raise DatasheetError(f"{path}: I_FF is not positive on every line")
    return data


def grid_curves(data):
    keys = np.round(data[:, 1:3] / FEED_TOLERANCE).astype(np.int64)
    curves = []
    for key in sorted({tuple(key) for key in keys}, key=lambda key: (-key[0], -key[1])):
        rows = data[np.all(keys == key, axis=1)]
        rows = rows[np.argsort(rows[:, 0])]
        curves.append((key[0] * FEED_TOLERANCE, key[1] * FEED_TOLERANCE, rows[:, 0], rows[:, 3]))
    return curves


def judged(feed):
    low, high = JUDGED_FEEDS
    return low * (1 - FEED_TOLERANCE) <= feed <= high * (1 + FEED_TOLERANCE)


# plots

def render(figure, dpi=DPI):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi, pil_kwargs={"optimize": True})
    plt.close(figure)
    return buffer.getvalue()


def new_figure(*args, **kwargs):
    return plt.subplots(*args, figsize=FIGURE_SIZE, layout="constrained", **kwargs)


def feed_colours(feeds):
    colours = plt.get_cmap("viridis")
    ordered = sorted(feeds)
    return {feed: colours(index / max(len(ordered) - 1, 1) * 0.85)
            for index, feed in enumerate(ordered)}


def plot_transfer(run):
    path = run.folder / "spec" / "dc_grid" / "tt" / "dc_grid.txt"
    curves = [curve for curve in grid_curves(read_grid(path))
              if math.isclose(curve[1], TRANSFER_COMP, rel_tol=1e-6)]
    if not curves:
        raise DatasheetError(f"{path}: no sweep at i_COMP = {TRANSFER_COMP * MICRO:g} uA")

    figure, axes = new_figure()
    colours = feed_colours([curve[0] for curve in curves])
    for feed, comp, iac, iout in curves:
        axes.plot(iac * MICRO, iout * MICRO, color=colours[feed], marker=".", markersize=3,
                  label=f"I_FF = {feed * MICRO:g} uA")
        axes.plot(iac * MICRO, iac * comp / feed * MICRO, color=colours[feed], linewidth=0.6,
                  linestyle=":")
    axes.set_xlabel("i_AC (uA)")
    axes.set_ylabel("I_OUT (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    caption = (f"I_OUT against i_AC at i_COMP = {TRANSFER_COMP * MICRO:g} uA for each I_FF, "
               "corner tt, with the ideal i_AC · i_COMP / I_FF dotted. I_FF = 5 uA is below the "
               "operating range and is judged by the stretch row transfer_error_wide alone. "
               f"Source: {shown(path)}, {describe(run)}.")
    return Plot("transfer", "Static transfer", caption, render(figure))


def plot_transfer_error(run, corner_names):
    if len(corner_names) != 4:
        raise DatasheetError(f"the transfer error plot needs four corners, "
                             f"the limits give {len(corner_names)}")
    figure, grid = new_figure(2, 2, sharex=True, sharey=True)
    sources = []
    for axes, corner in zip(grid.flat, corner_names):
        path = run.folder / "spec" / "dc_grid" / corner / "dc_grid.txt"
        curves = grid_curves(read_grid(path))
        colours = feed_colours({curve[0] for curve in curves})
        labelled = set()
        for feed, comp, iac, iout in curves:
            error = (iout - iac * comp / feed) * MICRO
            label = None if feed in labelled else f"I_FF = {feed * MICRO:g} uA"
            labelled.add(feed)
            axes.plot(iac / feed, error, color=colours[feed], linewidth=0.8,
                      linestyle="-" if judged(feed) else "--", label=label)
        for sign in (1, -1):
            axes.axhline(sign * TRANSFER_LIMIT * MICRO, color="red", linewidth=0.8)
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
        sources.append(shown(path))

    figure.supxlabel("i_AC / I_FF", fontsize=9)
    figure.supylabel("I_OUT − i_AC · i_COMP / I_FF (uA)", fontsize=9)
    grid.flat[0].legend(fontsize=6)
    low, high = (feed * MICRO for feed in JUDGED_FEEDS)
    caption = ("Transfer error against i_AC / I_FF for every I_FF and i_COMP sweep at each "
               f"corner, with the ±{TRANSFER_LIMIT * MICRO:g} uA limit in red. The "
               f"transfer_error row judges I_FF {low:g} to {high:g} uA (solid). The dashed "
               "curves belong to the stretch row transfer_error_wide. "
               f"Sources: {', '.join(sources)}, {describe(run)}.")
    return Plot("transfer_error", "Transfer error", caption, render(figure))


def plot_spectrum(run, config, config_path):
    arguments = bench_arguments(config, config_path, "thd")
    path = run.folder / "spec" / "thd" / "tt" / "thd.txt"
    time, iout = read_columns(path, 2).T
    amplitudes = measured(path, measure.harmonic_spectrum, time, iout,
                          arguments.freq, arguments.periods)
    thd = measured(path, measure.harmonic_distortion, time, iout,
                   arguments.freq, arguments.periods)["thd_pct"]

    harmonics = np.arange(2, len(amplitudes))
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitudes[2:] / amplitudes[1])
    levels = np.maximum(levels, SPECTRUM_FLOOR_DB)

    figure, axes = new_figure()
    axes.bar(harmonics, levels - SPECTRUM_FLOOR_DB, bottom=SPECTRUM_FLOOR_DB, width=0.6)
    axes.set_xticks(harmonics)
    axes.set_xlabel("harmonic")
    axes.set_ylabel("level relative to the fundamental (dB)")
    axes.set_ylim(SPECTRUM_FLOOR_DB, 0)
    axes.grid(axis="y", alpha=0.3)
    axes.set_title(f"THD {thd:.4g} %, fundamental {amplitudes[1] * MICRO:.4g} uA", fontsize=9)
    caption = (f"Harmonics 2 to {len(amplitudes) - 1} of the output over the last "
               f"{arguments.periods} periods of {arguments.freq / 1e3:g} kHz, corner tt, "
               f"computed as the thd row's figure. Source: {shown(path)}, {describe(run)}.")
    return Plot("thd_spectrum", "Harmonic spectrum", caption, render(figure))


def share_text(share):
    return "i_AC = 0" if float(share) == 0 else f"i_AC = {share} I_FF"


def plot_loop(run, config, config_path):
    arguments = bench_arguments(config, config_path, "loop")
    folder = run.folder / "spec" / "loop" / LOOP_FOLDER
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: folder not found")
    shares = measured(folder, measure.loop_shares, folder, arguments.shares)

    figure, (magnitude_axes, phase_axes) = new_figure(2, 1, sharex=True)
    worst = None
    for share in shares:
        voltage_path = folder / f"loop_v_{share}.txt"
        current_path = folder / f"loop_i_{share}.txt"
        try:
            frequency, voltage_ratio = measure.read_response(voltage_path)
            current_frequency, current_ratio = measure.read_response(current_path)
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        if (len(current_frequency) != len(frequency)
                or np.any(np.abs(current_frequency - frequency) > 1e-9 * frequency)):
            raise DatasheetError(f"{current_path}: frequencies differ from {voltage_path.name}")
        gain = measured(voltage_path, measure.double_injection, frequency,
                        voltage_ratio, current_ratio)
        margin_figures = measured(voltage_path, measure.phase_margin, frequency,
                                  gain.real, gain.imag)

        phase = np.degrees(np.unwrap(np.angle(gain)))
        label = share_text(share)
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase_axes.semilogx(frequency, phase, label=label)
        if worst is None or margin_figures["phase_margin_deg"] < worst[1]["phase_margin_deg"]:
            worst = (share, margin_figures)

    share, margin_figures = worst
    unity = margin_figures["unity_mhz"] * 1e6
    crossing = margin_figures["phase_margin_deg"] - 180
    magnitude_axes.axhline(0, color="grey", linewidth=0.6)
    phase_axes.axhline(-180, color="grey", linewidth=0.6)
    for axes in (magnitude_axes, phase_axes):
        axes.axvline(unity, color="red", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3, which="both")
        axes.tick_params(labelsize=8)
    phase_axes.plot([unity], [crossing], "o", color="red")
    phase_axes.annotate(f"{margin_figures['phase_margin_deg']:.1f} deg at "
                        f"{margin_figures['unity_mhz']:.3g} MHz", (unity, crossing),
                        textcoords="offset points", xytext=(-110, -14), fontsize=8, color="red")
    magnitude_axes.set_ylabel("loop gain (dB)", fontsize=9)
    phase_axes.set_ylabel("phase (deg)", fontsize=9)
    phase_axes.set_xlabel("frequency (Hz)", fontsize=9)
    magnitude_axes.legend(fontsize=7)
    caption = ("Loop gain of OTA1 at I_FF = 40 uA, corner tt, from voltage and current "
               "injection at xb combined as in the phase_margin row. The lowest margin, "
               f"{margin_figures['phase_margin_deg']:.1f} deg at {share_text(share)}, is marked. "
               f"Source: {shown(folder)}, loop_v_SHARE.txt and loop_i_SHARE.txt for "
               f"SHARE {', '.join(shares)}, {describe(run)}.")
    return Plot("loop", "Loop gain", caption, render(figure))


def missing_folder(path, title, name, allow, bench):
    if path.exists():
        return None
    if not allow:
        raise DatasheetError(f"{path}: file not found (the {bench} bench has not run, "
                             "give --allow-missing-model to write the datasheet without it)")
    warn(f"{path} not found, the {title.lower()} plot is left out")
    return Plot(name, title, f"No plot, because the {bench} bench has not run and "
                f"{shown(path)} does not exist. The bench is on the list of open items.", None)


def plot_cycle(run, allow):
    path = run.folder / "spec" / "cycle" / CYCLE_FOLDER / "cycle.txt"
    absent = missing_folder(path, "Line cycle", "cycle", allow, "cycle")
    if absent:
        return absent
    time, iac, iout = read_columns(path, 3).T
    measured(path, measure.require_increasing, time, "time")
    conditions = path.parent / "cycle_conditions.spice"
    found = re.search(r"\bline=([0-9.eE+-]+)", read_text(conditions))
    if not found:
        raise DatasheetError(f"{conditions}: no line voltage")
    line = float(found.group(1))

    figure, axes = new_figure()
    axes.plot(time * 1e3, iac * MICRO, label="i_AC", linewidth=0.9)
    axes.plot(time * 1e3, iout * MICRO, label="I_OUT", linewidth=0.9)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("current (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    caption = (f"i_AC and I_OUT over two periods of a rectified {line:g} V rms, 50 Hz line on the "
               "model, I_FF = 10 uA, i_COMP = 10 uA, corner tt. The output is zero while the line is "
               f"below the iac pin voltage. Source: {shown(path)}, {describe(run)}.")
    return Plot("cycle", "Line cycle", caption, render(figure))


def plot_model(run, allow):
    folder = run.folder / "spec" / "model" / "tt"
    paths = {"model": folder / "grid_model" / "dc_grid.txt",
             "extracted core": folder / "grid_transistor" / "dc_grid.txt"}
    for path in paths.values():
        absent = missing_folder(path, "Model against the transistors", "model", allow, "model")
        if absent:
            return absent

    figure, axes = new_figure()
    for (label, path), colour in zip(paths.items(), ("tab:blue", "tab:orange")):
        for index, (feed, comp, iac, iout) in enumerate(
                curve for curve in grid_curves(read_grid(path)) if judged(curve[0])):
            axes.plot(iac / feed, (iout - iac * comp / feed) * MICRO, color=colour,
                      linewidth=0.8, label=label if index == 0 else None)
    for sign in (1, -1):
        axes.axhline(sign * TRANSFER_LIMIT * MICRO, color="red", linewidth=0.8)
    axes.set_xlabel("i_AC / I_FF")
    axes.set_ylabel("I_OUT − i_AC · i_COMP / I_FF (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    low, high = (feed * MICRO for feed in JUDGED_FEEDS)
    caption = (f"Transfer error of the model and of the extracted core, I_FF {low:g} to "
               f"{high:g} uA, corner tt. Sources: {shown(paths['model'])} and "
               f"{shown(paths['extracted core'])}, {describe(run)}.")
    return Plot("model", "Model against the transistors", caption, render(figure))


def plot_layout(gds, name, run):
    import klayout.db as db

    if not Path(gds).is_file():
        raise DatasheetError(f"{gds}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: cannot read ({error})") from None
    if not layout.has_cell(name):
        raise DatasheetError(f"{gds}: no cell named {name}")
    cell = layout.cell(name)
    box = cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: cell {name} is empty")

    # the height follows the cell's aspect, so a long array is not drawn as a thin strip
    aspect = box.height() / box.width()
    height = min(max(LAYOUT_WIDTH * 0.75 * aspect + 0.9, 2.0), 5.0)
    figure, axes = plt.subplots(figsize=(LAYOUT_WIDTH, height), layout="constrained")
    handles = []
    for layer, datatype, layer_name, colour in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        polygons = []
        for polygon in db.Region(cell.begin_shapes_rec(index)).each():
            hull = polygon.resolved_holes() if polygon.holes() else polygon
            polygons.append([(point.x * layout.dbu, point.y * layout.dbu)
                             for point in hull.each_point_hull()])
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour,
                                               alpha=0.35, linewidths=0.3))
            handles.append(Patch(facecolor=colour, edgecolor=colour, alpha=0.5, label=layer_name))
    if not handles:
        raise DatasheetError(f"{gds}: cell {name} has none of the drawn layers")

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, fontsize=6, loc="center left", bbox_to_anchor=(1.02, 0.5))
    caption = (f"The {name} cell as drawn by layout/{name}.tcl, {box.width():.1f} by "
               f"{box.height():.1f} um ({box.width() * box.height():.0f} um²) from the bounding "
               f"box of the GDS. Source: {shown(gds)}, signed off by {describe(run)}.")
    return Plot(f"{name}_layout", f"Drawn {name}", caption, render(figure, LAYOUT_DPI))


def library_cells(config, path):
    cells = config.get("library", {}).get("cells")
    if not cells or not all(isinstance(name, str) for name in cells):
        raise DatasheetError(f"{path}: no list of cells under [library]")
    return cells


def cell_figure(run, name, key):
    value = run.report["figures"].get(f"{name}.{key}")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{run.folder / 'report.json'}: no figure {name}.{key}")
    return value


def cell_rows(cells, folder):
    rows = []
    runs = {}
    for name in cells:
        path = ROOT / "signoff" / f"{name}.toml"
        run = read_report(folder / name, name)
        runs[name] = run
        judged_rows = judge(spec_rows(read_toml(path), path), run, [])
        if not judged_rows:
            raise DatasheetError(f"{path}: no [[spec]] row on the cell")
        area = cell_figure(run, name, "area_um2")
        wiring = cell_figure(run, name, "wiring_fF")
        for figures in figure_rows(judged_rows):
            rows.append((name, *figures[:-1], f"{area:.0f}", f"{wiring:.1f}",
                         run.report["verdict"]))
    return rows, runs


# document

def describe(run):
    return (f"signoff run {run.config}, report of {run.report_time} UTC, "
            f"verdict {run.report['verdict']}")


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(field) for field in row) + " |" for row in rows]
    return "\n".join(lines)


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g} {row.unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g} {row.unit}"
    return f"at least {row.minimum:g} {row.unit}"


def figure_rows(judged_rows):
    rows = []
    for row, figure, origin in judged_rows:
        worst = "" if figure is None else f"{figure.value:.4g} {row.unit}"
        where = "" if figure is None else figure.where
        rows.append((row.name, row.about, limit_text(row), worst, where,
                     status(row, figure), origin))
    return rows


def corner_rows(found):
    rows = []
    for corner in found:
        models = [corner.get(key, "kit default") for key in ("res", "cap", "hbt")]
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:g}",
                     f"{corner['temp']:g}", *models))
    return rows


PORTS = [
    ("vdd", "supply", "3.0 to 3.6 V"),
    ("vss", "ground, substrate", "0 V"),
    ("iac", "current in, low-voltage pin", "0 to 0.8 I_FF"),
    ("icomp", "current in", "0 to 20 uA"),
    ("iff", "current in", "10 to 40 uA"),
    ("ib", "current in", "2.5 uA"),
    ("ibias", "current in", "10 uA"),
    ("iptat", "current in", "1 uA at 27 C, proportional to absolute temperature"),
    ("out", "current out", "0 to 16 uA into 20 kOhm rppd"),
    ("t21_0 to t21_6", "static level", "vdd or vss, offset trim t21, centre code 64"),
    ("t32_0 to t32_6", "static level", "vdd or vss, offset trim t32, centre code 64"),
    ("gain_0 to gain_7", "static level", "vdd or vss, gain trim, centre code 128"),
]

DESCRIPTION = """\
lunmd is the current-mode multiplier-divider of a boost power-factor-correction controller,
made on IHP SG13G2. It delivers the inductor-current reference I_OUT = i_AC · i_COMP / I_FF.
Three identical npn13G2 OTAs form a ratio of transconductances. A line input cell takes i_AC
at the low-voltage pin iac and pushes it into xo, the output node of OTA1. OTA1, whose tail is
I_FF, holds xo with an npn emitter follower and absorbs i_AC there, so its input voltage grows
with atanh(i_AC / I_FF). OTA2 (tail I_B + i_COMP) and OTA3 (tail I_B, inputs crossed) share that
input voltage, and the difference of their outputs is i_AC · i_COMP / I_FF with I_B cancelled.
A pmos cascode mirror sources this current into the load.

Full scale is 16 uA, reached at i_AC = 0.8 I_FF and i_COMP = 20 uA. I_FF may range from 10 to
40 uA. The block runs from 3.0 to 3.6 V over -40 to 125 C. Every bias current is supplied from
outside the block."""

FIGURES_TEXT = """\
Each row is held to its limit at every corner above unless its description names a corner.
The worst figure is the one with the least margin to the limit, and Where gives the corner
with the operating point or the mismatch statistic where one applies. Stretch rows are goals
beyond the specification and gate nothing. The lunmd rows simulate every leaf cell as drawn
and extracted, with the wire loads between the cells estimated at the top level, which is a
schematic."""


IAC_TEXT = """\
i_AC enters the iac pin through an nmos diode (528 by 2.34 um). A cascoded nmos copy of the
diode draws i_AC from a pmos mirror (240 by 1.5 um), and the mirror's cascoded copy pushes it
into xo. Both nmos cascodes are biased one V_GS of a wide nmos above the pin, so the diode and
its copy sit at the same V_DS. A standing current of 4 uA at 27 C, proportional to absolute
temperature and taken from iptat, enters the pin through the wide nmos and flows round both
mirrors with i_AC. It holds the diode's gm up at a low i_AC, where the bandwidth row is
judged, and a matched source with a 1:1 nmos mirror takes it back off at xo. The line input
therefore needs iptat as well as ibias. The pin voltage V_iac is the V_GS of the diode at
i_AC plus the standing current, and it falls as the temperature rises.

The testbenches drive iac through the fixture's 50 MOhm and 0.5 pF to ground, and the cycle
testbench through its line resistor alone. In the table, Typ is the tt corner at 27 C, and Min
and Max are taken over the four corners. The drift testbench sweeps -40 to 125 C at each
corner's process and supply, and the temperature coefficient is the slope of a straight-line
fit over that sweep. The iac_pin testbench sweeps i_AC from 0 to 1.5 I_FF at i_COMP = 10 uA and
at each corner's own temperature."""

COMPLIANCE_TEXT = """\
The output compliance is read in the overload testbench at every corner. During the last 20 us
of a 1.5 I_FF step at I_FF = 40 uA, xo sits at its highest level. A replica of the line input
cell, driven by the same i_AC and biased from the block's own bias nets, has its output held at
the block's xo, and the current into that output is the current that reaches xo, in % of
i_AC. The line_push row holds it at 99 % or more."""

CELLS_TEXT = """\
Every leaf cell is drawn by its own Magic script under layout/, and signed off alone by its
own configuration (DRC with the kit's deck, LVS, extraction and one row on the cell alone at
every corner above). The area is the figure that the cell's LVS check gives, and the wiring is
the total capacitance of the extracted wires. The cells are not yet placed in a drawn top
level."""


def overload_levels(run, names):
    levels = bench_log_levels(run, names, "overload", ("line_push_pct", "xo_peak_v"), 1, "")
    return {name: {key: values[0] for key, values in level.items()}
            for name, level in levels.items()}


LINE_TEXT = """\
When i_AC is taken from the rectified line through a resistor R, the current is
(v_line - V_iac) / R. R is sized for 0.75 I_FF at the line peak, R = √2 · V_line / (0.75 I_FF),
and the current then falls short of v_line / R by V_iac / R. While the line is below the pin
voltage at no input, no current flows into the pin, so the output is zero for
t = asin(V_iac / (√2 · V_line)) / (2π · 50 Hz) on each side of every zero crossing of a 50 Hz
line. The table gives R and t at 85 and 265 V rms for both ends of the I_FF range, with V_iac
at no input from the iac_pin testbench.

Near the zero crossing a plain resistor reverses the current, down to -V_iac / R, and the pin
sources it from its standing current. With R below 50 MOhm this is more than any testbench
applies. The fixture's 50 MOhm draws V_iac / 50 MOhm from the pin at i_AC = 0, and the cycle
testbench's line source conducts forward only."""

CYCLE_TEXT = """\
The cycle testbench runs the model from a rectified 50 Hz line through R sized as above, at
i_COMP = 10 uA. It gives the THD of the output, which the cycle_thd row judges, and the width
of the dead zone, both sides of a zero crossing together. The last column is 2t from the pin
voltage at no input at the same corner and I_FF, for comparison."""


def log_values(path):
    values = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        values.setdefault(match[1].lower(), []).append(value)
    return values


def drift_levels(run, names):
    levels = {}
    for name in names:
        path = run.folder / "spec" / "drift" / name / "drift.txt"
        temperature, _, viac = read_columns(path, 3).T
        levels[name] = measured(path, measure.iac_level, temperature, viac)
    return levels


def bench_log_levels(run, names, bench, keys, count, reason):
    levels = {}
    for name in names:
        path = run.folder / "spec" / bench / name / "run.log"
        found = log_values(path)
        level = {}
        for key in keys:
            values = found.get(key, [])
            if len(values) != count:
                raise DatasheetError(f"{path}: {len(values)} lines of {key}, expected "
                                     f"{count}{reason}")
            if not all(map(math.isfinite, values)):
                raise DatasheetError(f"{path}: {key} holds nan or inf")
            level[key] = values
        levels[name] = level
    return levels


def pin_levels(run, names):
    return bench_log_levels(run, names, "iac_pin", ("pin_zero_v", "pin_peak_v"),
                            len(PIN_FEEDS), ", one for each I_FF")


def spread_row(parameter, conditions, levels, typical, unit, digits):
    values = list(levels.values())
    return (parameter, conditions, f"{min(values):.{digits}f}", f"{levels[typical]:.{digits}f}",
            f"{max(values):.{digits}f}", unit)


def iac_rows(drift, pins, overload):
    typical = TYPICAL_CORNER
    sweep = "i_AC = 10 uA, I_FF = 20 uA, -40 to 125 C"
    rows = [("Pin voltage V_iac", sweep,
             f"{min(level['iac_v_low'] for level in drift.values()):.3f}",
             f"{drift[typical]['iac_v']:.3f}",
             f"{max(level['iac_v_high'] for level in drift.values()):.3f}", "V"),
            spread_row("Temperature coefficient of V_iac", sweep,
                       {name: level["iac_tc_mv_k"] for name, level in drift.items()},
                       typical, "mV/K", 2)]
    for key, parameter, conditions in (
            ("pin_zero_v", "V_iac at no input", "i_AC = 0"),
            ("pin_peak_v", "Highest V_iac", "i_AC 0 to 1.5 I_FF")):
        for index, feed in enumerate(PIN_FEEDS):
            rows.append(spread_row(parameter, f"{conditions}, I_FF = {feed * MICRO:g} uA",
                                   {name: level[key][index] for name, level in pins.items()},
                                   typical, "V", 3))
    overload_step = "i_AC = 1.5 I_FF, I_FF = 40 uA, last 20 us of the step"
    rows.append(spread_row("xo during the overload", overload_step,
                           {name: level["xo_peak_v"] for name, level in overload.items()},
                           typical, "V", 3))
    rows.append(spread_row("Current the line input pushes into xo there", overload_step,
                           {name: level["line_push_pct"] for name, level in overload.items()},
                           typical, "% of i_AC", 2))
    return rows


def line_resistor(line, feed):
    return math.sqrt(2) * line / (LINE_PEAK_SHARE * feed)


def dead_time(pin, line, frequency=LINE_FREQUENCY):
    peak = math.sqrt(2) * line
    if not 0 <= pin < peak:
        raise DatasheetError(f"pin voltage {pin:g} V is outside 0 to the line peak {peak:g} V")
    return math.asin(pin / peak) / (2 * math.pi * frequency)


def line_rows(pins):
    rows = []
    for line in LINE_VOLTAGES:
        for index, feed in enumerate(PIN_FEEDS):
            times = {name: dead_time(level["pin_zero_v"][index], line) * MICRO
                     for name, level in pins.items()}
            rows.append((f"{line:g}", f"{feed * MICRO:g}",
                         f"{line_resistor(line, feed) / 1e6:.2f}",
                         f"{times[TYPICAL_CORNER]:.1f}",
                         f"{min(times.values()):.1f} to {max(times.values()):.1f}"))
    return rows


def cycle_line(path):
    found = re.search(r"\bline=([0-9.eE+-]+)", read_text(path))
    if not found:
        raise DatasheetError(f"{path}: no line voltage")
    return float(found.group(1))


def cycle_figure(figures, key, path, absent):
    values = figures.get(key)
    if not values:
        warn(f"{path} gives no {key}")
        absent[key] = absent.get(key, 0) + 1
        return "no figure"
    if not math.isfinite(values[-1]):
        raise DatasheetError(f"{path}: {key} holds nan or inf")
    return values[-1]


def cycle_rows(run, names, pins, allow):
    rows, absent = [], {}
    for name in names:
        for index, feed in enumerate(PIN_FEEDS):
            folder = run.folder / "spec" / "cycle" / f"{name}_iff_{feed * MICRO:g}u"
            path = folder / "command.log"
            if not path.exists():
                if not allow:
                    raise DatasheetError(f"{path}: file not found (the cycle bench has not run, "
                                         "give --allow-missing-model to write the datasheet "
                                         "without it)")
                warn(f"{path} not found, its line of the cycle table reads not run")
                rows.append((name, f"{feed * MICRO:g}", *["not run"] * 4))
                continue
            figures = log_values(path)
            line = cycle_line(folder / "cycle_conditions.spice")
            thd = cycle_figure(figures, "thd_pct", path, absent)
            dead = cycle_figure(figures, "dead_zone_us", path, absent)
            computed = 2 * dead_time(pins[name]["pin_zero_v"][index], line) * MICRO
            rows.append((name, f"{feed * MICRO:g}", f"{line:g}",
                         thd if isinstance(thd, str) else f"{thd:.3f}",
                         dead if isinstance(dead, str) else f"{dead:.1f}", f"{computed:.1f}"))
    return rows, absent


TRIM_TEXT = """\
The npn13G2 area mismatch gives each OTA an input offset that is proportional to absolute
temperature, and it sets the untrimmed error of a real part. Two offset trims act on the
reference inputs. t21 moves OTA2's against OTA1's and removes the term that scales with
i_COMP, and t32 moves OTA3's against OTA2's and removes the term in I_B. Each is a 2 kOhm
(t21) or 4 kOhm (t32) rppd resistor in series with the reference input, fed by a 7-bit
current DAC of binary copies of iptat / 16. The trim voltage is therefore proportional to
absolute temperature, as the offset is. A gain trim steers binary copies of i_COMP / 16 out
of the i_COMP copy into OTA2's tail. The total DAC current does not depend on the code, and
the centre codes (64, 64, 128) give zero trim, so an untrimmed part keeps every figure of the
characteristics above."""

PROCEDURE_TEXT = """\
Each part is trimmed once, at 27 C and at its own supply, from twelve static points: i_AC at
0.4 and 0.8 I_FF, with i_COMP at 10 and 20 uA, at I_FF = 10, 20 and 40 uA. Every output at these
points is 4 uA or more, so an untrimmed part cannot clip at zero. The codes minimise the worst
error of the twelve outputs against i_AC · i_COMP / I_FF, which balances full scale at I_FF = 10
and 40 uA.

The search measures the centre codes and one step of each code, which give the slopes of the
twelve outputs. On that linear model the least-squares step is rounded to the integer codes
with the smallest predicted worst error. Up to three such steps are measured, and then up to
six rounds try each code one step either way and keep the code set with the smallest measured
worst error. Each code set is one measurement of the twelve points. The codes are then written
and held over temperature."""

TRIM_RUN_TEXT = """\
The trim testbench runs this search on each mismatch sample, holds the codes and reads the grid
error at 27, -40 and 125 C and the THD of the thd row's input, quasi-static from a DC sweep over
the sine's range, with the centre codes and with the found codes. The worst sample is the one
with the highest figure."""

RECORDS_TEXT = """\
The trimmed rows are also run outside CI, on a second draw of 100 samples at tt and on 40
samples at each other corner, by make trim (for example make trim CORNER=tt SAMPLES=100 SEED=2
and make trim CORNER=ss). Each run leaves its summary as a record under doc/trim/, named after
its corner and seed, and the table gives every record found there. Seed none is the
configuration's own draw of samples, which the CI run takes at tt."""

BUDGET_TEXT = """\
The budget (scripts/budget.py trim) runs the trim testbench with the mismatch of one device
group at a time and every other device at mm_ok = 0. The groups do not share samples, so only
their variances add up. The table orders the groups by the sigma of the trimmed error over
temperature (the worse of -40 and 125 C) and gives each group's share of the summed variance."""


POWERUP_TEXT = """\
At power-up the output rises above its final value for a short time before it settles. Two
testbenches start from every node at zero, ramp vdd in 2 us, bring i_AC in over the first
microsecond, and bring I_FF, i_COMP, I_B and ibias in from 5 to 7 us, at I_FF = i_COMP = 10 uA
and i_AC = 5 uA. They differ in iptat, which feeds the line input's standing current and the
trim currents. The recovery testbench has iptat on from t = 0, before the supply ramp. The
ramp sequence of the powerup testbench brings iptat in with ibias from 5 to 7 us, and the
output then overshoots to {low:.1f} to {high:.1f} times its settled value. The table gives
the settled value (the output at the DC operating point) and, for each run, the highest output
up to the end of its settling window and the time after 7 us at which the output last leaves
the 0.32 uA band round the settled value."""


def powerup_rows(run, config, config_path, names):
    args = bench_arguments(config, config_path, "recovery")
    rows, overshoot = [], []
    for name in names:
        folder = run.folder / "spec" / "recovery" / name
        reference_path = folder / "recovery_ref.txt"
        try:
            reference, _ = measure.read_line(reference_path, 2)
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        path = folder / "recovery.txt"
        time, iout = read_columns(path, 2).T
        early = measured(path, measure.settling_times, time, iout, reference, args.tol,
                         args.window)
        path = run.folder / "spec" / "powerup" / name / "powerup_ramp.txt"
        time, iout = read_columns(path, 2).T
        # both testbenches end the bias ramp where the recovery's first window starts, and the
        # ramp record is settled at its end
        late = measured(path, measure.settling_times, time, iout, reference, args.tol,
                        [(args.window[0][0], time[-1])])
        rows.append((name, f"{reference * MICRO:.2f}", f"{early['powerup_peak_ua']:.2f}",
                     f"{early['settle_1_us']:.2f}", f"{late['powerup_peak_ua']:.2f}",
                     f"{late['settle_1_us']:.2f}"))
        overshoot.append(late["powerup_peak_ua"] / (reference * MICRO))
    return rows, overshoot


def step_rows(run, names):
    rows = []
    for name in names:
        folder = run.folder / "spec" / "trim_step" / name
        path = folder / "trim_offset.txt"
        code, current_a, current_b, resistance = read_columns(path, 4).T
        offset = measured(path, measure.offset_dac_steps, code, current_a, current_b,
                          resistance[0])
        path = folder / "trim_gain.txt"
        gain = measured(path, measure.gain_dac_steps, *read_columns(path, 3).T)
        rows.append((name, f"{offset['offset_step_mv']:.4f}", f"{gain['gain_step_pct']:.4f}"))
    return rows


TRIM_SAMPLES = 40
TRIM_FIGURES = [
    ("grid error at 27 C (uA)", "transfer_error_untrimmed_ua", "transfer_error_trimmed_ua"),
    ("grid error at -40 C (uA)", "transfer_error_untrimmed_cold_ua",
     "transfer_error_trimmed_cold_ua"),
    ("grid error at 125 C (uA)", "transfer_error_untrimmed_hot_ua",
     "transfer_error_trimmed_hot_ua"),
    ("grid error, worse of -40 and 125 C (uA)", "transfer_error_untrimmed_temp_ua",
     "transfer_error_trimmed_temp_ua"),
    ("THD of the thd row's input (%)", "thd_untrimmed_pct", "thd_trimmed_pct"),
]
TRIM_CODES = [("t21", "t21_code", 0, 127), ("t32", "t32_code", 0, 127),
              ("gain", "gain_code", 0, 255)]
# records of make trim under doc/trim/, by file name
TRIM_RECORDS = ("tt_seed2", "ss", "ff", "ss_hot")
RECORD_FIGURES = ("transfer_error_trimmed_ua", "transfer_error_trimmed_temp_ua",
                  "thd_trimmed_pct")
BUDGET_RECORD = "budget.md"
BUDGET_COLUMN = "temp sigma"


@dataclass
class TrimFindings:
    figures: list
    codes: list
    inside: int
    code_sets: tuple
    temp_sigma: float
    folder: Path


def worst_text(value, sample):
    return f"{value:.3g} (sample {sample})"


def trim_tables(run):
    folder = run.folder / "spec" / "trim"
    try:
        samples = trim.collect(folder, TRIM_SAMPLES)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    values = samples.values

    def spread(key):
        column = values[key]
        mean, sigma = column.mean(), column.std(ddof=1)
        return (f"{mean:.3g}", f"{sigma:.3g}", f"{mean + 3 * sigma:.3g}",
                worst_text(*samples.worst(key)))

    figures = []
    for title, centre, found in TRIM_FIGURES:
        figures.append((title, "centre", *spread(centre)))
        figures.append((title, "found", *spread(found)))
    codes = []
    for name, key, low, high in TRIM_CODES:
        column = values[key]
        codes.append((name, f"{low} to {high}", f"{column.mean():.1f}",
                      f"{column.std(ddof=1):.1f}", f"{column.min():.0f} to {column.max():.0f}"))
    code_sets = values["search_code_sets"]
    return TrimFindings(figures, codes, int(values["in_range"].sum()),
                        (code_sets.mean(), code_sets.max()),
                        values["transfer_error_trimmed_temp_ua"].std(ddof=1), folder)


def read_record(path):
    lines = read_text(path).splitlines()
    if not lines or lines[0] != trim.RECORD_TITLE:
        raise DatasheetError(f"{path}: line 1 is not the title of a make trim record")
    fields = {}
    index = 1
    while index < len(lines) and lines[index].strip():
        key, colon, value = lines[index].partition(":")
        if not colon or key not in trim.RECORD_KEYS or key in fields:
            raise DatasheetError(f"{path}: line {index + 1} is not a header line of the record")
        fields[key] = value.strip()
        index += 1
    missing = [key for key in trim.RECORD_KEYS if key not in fields]
    if missing:
        raise DatasheetError(f"{path}: no {missing[0]} line")
    if not fields["samples"].isdigit():
        raise DatasheetError(f"{path}: samples is {fields['samples']!r}, not a whole number")
    seed = fields["seed"]
    if seed != "none" and not seed.isdigit():
        raise DatasheetError(f"{path}: seed is {seed!r}, neither none nor a whole number")
    name = fields["corner"] + ("" if seed == "none" else f"_seed{seed}")
    if Path(path).stem != name:
        raise DatasheetError(f"{path}: record of corner {fields['corner']} and seed {seed}, "
                             f"which make trim names {name}.txt")

    body = [(number, line.split()) for number, line in enumerate(lines[index:], start=index + 1)
            if line.strip()]
    if not body or body[0][1] != list(trim.RECORD_COLUMNS):
        raise DatasheetError(f"{path}: no figure table after the header")
    figures = {}
    for number, words in body[1:]:
        if len(words) != len(trim.RECORD_COLUMNS):
            raise DatasheetError(f"{path}: line {number} has {len(words)} fields, "
                                 f"expected {len(trim.RECORD_COLUMNS)}")
        try:
            numbers = [float(word) for word in words[1:-1]]
            sample = int(words[-1])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a non-number") from None
        if not all(map(math.isfinite, numbers)):
            raise DatasheetError(f"{path}: line {number} holds nan or inf")
        figures[words[0]] = dict(zip(trim.RECORD_COLUMNS[1:], numbers + [sample]))
    missing = [key for key in RECORD_FIGURES if key not in figures]
    if missing:
        raise DatasheetError(f"{path}: no line of {missing[0]}")
    return fields, figures


def record_rows(folder):
    folder = Path(folder)
    names = list(TRIM_RECORDS)
    if folder.is_dir():
        names += sorted(path.stem for path in folder.glob("*.txt") if path.stem not in names)
    rows, absent = [], []
    for name in names:
        path = folder / f"{name}.txt"
        if not path.exists():
            absent.append(shown(path))
            continue
        fields, figures = read_record(path)
        cells = []
        for key in RECORD_FIGURES[:2]:
            figure = figures[key]
            cells += [f"{figure['mean+3sigma']:.3g}", worst_text(figure["worst"], figure["sample"])]
        thd = figures["thd_trimmed_pct"]
        rows.append((shown(path), fields["corner"], fields["samples"], fields["seed"], *cells,
                     worst_text(thd["worst"], thd["sample"]),
                     f"`{fields['run']}`, {fields['written']}"))
    return rows, absent


def table_cells(line):
    return [field.strip() for field in line.strip().strip("|").split("|")]


def budget_rows(folder):
    path = Path(folder) / BUDGET_RECORD
    if not path.exists():
        return None, None, None, path
    lines = read_text(path).splitlines()
    commands = [line.strip() for line in lines if line.startswith("    ") and line.strip()]
    if not commands:
        raise DatasheetError(f"{path}: names no run (no indented command line)")
    header = next((index for index, line in enumerate(lines) if line.lstrip().startswith("|")
                   and table_cells(line)[0].lower() == "group"
                   and BUDGET_COLUMN in [cell.lower() for cell in table_cells(line)]), None)
    if header is None:
        raise DatasheetError(f"{path}: no table with the columns Group and {BUDGET_COLUMN}")
    titles = [cell.lower() for cell in table_cells(lines[header])]
    column = titles.index(BUDGET_COLUMN)

    groups = {}
    for number, line in enumerate(lines[header + 2:], start=header + 3):
        if not line.lstrip().startswith("|"):
            break
        cells = table_cells(line)
        if len(cells) != len(titles):
            raise DatasheetError(f"{path}: line {number} has {len(cells)} columns, "
                                 f"expected {len(titles)}")
        if cells[0].startswith("root sum"):
            continue
        try:
            sigma = float(cells[column])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} gives {BUDGET_COLUMN} as "
                                 f"{cells[column]!r}") from None
        if not math.isfinite(sigma) or sigma < 0 or cells[0] in groups:
            raise DatasheetError(f"{path}: line {number} holds a bad {BUDGET_COLUMN} or a "
                                 f"group given twice")
        groups[cells[0]] = sigma
    if not groups:
        raise DatasheetError(f"{path}: the table has no group")

    total = sum(sigma ** 2 for sigma in groups.values())
    rows = [(group, f"{sigma:.3f}", f"{100 * sigma ** 2 / total:.0f}" if total else "0")
            for group, sigma in sorted(groups.items(), key=lambda item: -item[1])]
    rows.append(("root sum of the groups", f"{math.sqrt(total):.3f}", "100"))
    moment = re.search(r"Report of (\d{4}-\d\d-\d\d \d\d:\d\d UTC)", "\n".join(lines))
    return rows, commands[0], moment[1] if moment else None, path


def trim_record_lines(rows, absent):
    lines = ["### Recorded runs", "", RECORDS_TEXT, ""]
    if rows:
        header = ("Record", "Corner", "Samples", "Seed", "27 C, mean + 3 sigma (uA)",
                  "27 C, worst (uA)", "Worse of -40 and 125 C, mean + 3 sigma (uA)",
                  "Worse of -40 and 125 C, worst (uA)", "Worst THD (%)", "Run, written")
        lines += [table(header, rows), ""]
    if len(absent) == 1:
        lines += [f"The record {absent[0]} is absent, so that run is not given here.", ""]
    elif absent:
        listed = ", ".join(absent[:-1]) + " and " + absent[-1]
        lines += [f"The records {listed} are absent, so those runs are not given here.", ""]
    if rows:
        lines += ["Sources: the records named in the table, each written by "
                  "benches/trim.py --summary from the sample logs of its run.", ""]
    return lines


def trim_budget_lines(budget, temp_sigma, lunmd):
    rows, command, moment, path = budget
    lines = ["### Trimmed residual by device group", "", BUDGET_TEXT, ""]
    if rows is None:
        return lines + [f"The budget record {shown(path)} is absent, so the groups are not "
                        "given here.", ""]
    lines += [
        table(("Group", "Sigma, worse of -40 and 125 C (uA)", "Share of the variance (%)"), rows),
        "",
        f"With every device's mismatch at once, the CI run's samples give a sigma of "
        f"{temp_sigma:.3f} uA over temperature ({describe(lunmd)}).", "",
        f"Source: {shown(path)}, made by `{command}`"
        + (f", report of {moment}." if moment else "."), ""]
    return lines


def datasheet(runs, corner_list, tables, pending, plots, extra):
    lunmd, cell_runs, cells = runs
    verdicts = sorted({run.report["verdict"] for run in cell_runs.values()})
    lines = [
        f"Generated by doc/datasheet.py from {describe(lunmd)} ({shown(lunmd.folder)}) and the "
        f"runs of the {len(cell_runs)} drawn cells' own configurations, verdict "
        f"{', '.join(verdicts)}. Do not edit by hand.",
        "",
        "# lunmd datasheet",
        "",
        DESCRIPTION,
        "",
        "## Ports",
        "",
        table(("Port", "Kind", "Range"), PORTS),
        "",
        "## Operating conditions",
        "",
        "The rows are judged at these corners of the specification.",
        "",
        table(("Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors",
               "HBT"), corner_rows(corner_list)),
        "",
        "## Characteristics",
        "",
        f"The figures come from {describe(lunmd)}, and from each drawn cell's own run.",
        "",
        FIGURES_TEXT,
        "",
    ]
    header = ("Row", "Description", "Limit", "Worst", "Where", "Status", "Source")
    for title, intro, rows in tables:
        lines += [f"### {title}", "", intro, "", table(header, figure_rows(rows)), ""]

    lines += [
        "### Drawn cells", "", CELLS_TEXT, "",
        table(("Cell", "Row", "Description", "Limit", "Worst", "Where", "Status", "Area (um²)",
               "Wiring (fF)", "Sign-off"), cells), "",
        "Sources: spec/values.csv and report.json of signoff run signoff/CELL.toml for each "
        "cell, " + ", ".join(f"{name} {run.report_time} UTC" for name, run in cell_runs.items())
        + ".", "",
    ]

    (iac, line_table, (cycle, absent), (powerup, overshoot), steps,
     (found, records, budget)) = extra
    lines += [
        "## iac pin", "", IAC_TEXT, "",
        table(("Parameter", "Conditions", "Min", "Typ", "Max", "Unit"), iac), "",
        "Sources: drift.txt of the drift testbench and run.log of the iac_pin testbench at each "
        f"corner, {describe(lunmd)}.", "",
        COMPLIANCE_TEXT, "",
        "### Driving iac from the line", "", LINE_TEXT, "",
        table(("Line (V rms)", "I_FF (uA)", "R (MOhm)", "t, Typ (us)", "t, Min to Max (us)"),
              line_table), "",
        f"Source: run.log of the iac_pin testbench at each corner, {describe(lunmd)}.", "",
        CYCLE_TEXT, "",
    ]
    if all(row[2] == "not run" for row in cycle):
        lines += ["The cycle testbench has not run, so its THD and dead zone are missing.", ""]
    else:
        header = ("Corner", "I_FF (uA)", "Line (V rms)", "THD (%)",
                  "Dead zone, cycle testbench (us)", "2t from V_iac at no input (us)")
        lines += [table(header, cycle), ""]
        logs = sum(row[2] != "not run" for row in cycle)
        for key, title in (("thd_pct", "THD"), ("dead_zone_us", "dead zone")):
            if key in absent:
                lines += [f"The cycle testbench printed no {title} ({key}) in {absent[key]} of "
                          f"its {logs} logs in this run, so that figure is missing.", ""]
        lines += ["Source: command.log and cycle_conditions.spice of the cycle testbench at each "
                  f"corner, on the model, {describe(lunmd)}.", ""]
    lines += [
        "## Power-up", "",
        POWERUP_TEXT.format(low=min(overshoot), high=max(overshoot)), "",
        table(("Corner", "Settled (uA)", "Peak, iptat on before the supply (uA)",
               "Settling (us)", "Peak, iptat in with ibias (uA)", "Settling (us)"), powerup), "",
        "Source: recovery.txt of the recovery testbench and powerup_ramp.txt of the powerup "
        f"testbench, {describe(lunmd)}.", "",
        "## Trim", "", TRIM_TEXT, "",
        table(("Trim", "Codes", "Acts on", "Step at 27 C", "Range at 27 C"), [
            ("t21", "0 to 127, centre 64", "OTA2's reference input against OTA1's",
             "0.25 mV", "±16 mV"),
            ("t32", "0 to 127, centre 64", "OTA3's reference input against OTA2's",
             "0.25 mV", "±16 mV"),
            ("gain", "0 to 255, centre 128", "i_COMP copy into OTA2's tail", "0.1 %",
             "±12.8 %"),
        ]), "",
        "The steps are judged on the DAC cells alone by the trim_step_offset and trim_step_gain "
        "rows. The offset step below is t21's at the corner's own temperature, and t32 has the "
        "same step from twice the resistance on one side.", "",
        table(("Corner", "Offset step (mV)", "Gain step (%)"), steps), "",
        f"Source: trim_offset.txt and trim_gain.txt of the trim_step testbench, "
        f"{describe(lunmd)}.", "",
        "### Production trim", "", PROCEDURE_TEXT, "",
        f"A sample of the CI run took {found.code_sets[0]:.1f} code sets on average and at most "
        f"{found.code_sets[1]:.0f}.", "",
        "### Trim in the CI run", "", TRIM_RUN_TEXT, "",
        f"Over {TRIM_SAMPLES} mismatch samples at tt, with the codes at their centre and with "
        f"the codes found for each sample:", "",
        table(("Figure", "Codes", "Mean", "Sigma", "Mean + 3 sigma", "Worst sample"),
              found.figures), "",
        f"{found.inside} of {TRIM_SAMPLES} samples have every code strictly inside its range. "
        "The found codes spread as follows.", "",
        table(("Trim", "Range", "Mean", "Sigma", "Lowest to highest"), found.codes), "",
        f"Source: the trim testbench's sample logs in {shown(found.folder)}, {describe(lunmd)}.",
        "",
    ]
    lines += trim_record_lines(*records)
    lines += trim_budget_lines(budget, found.temp_sigma, lunmd)
    lines += ["## Open items", "",
              "The following items of signoff/pending are not met or not built yet.", "",
              table(("Item", "Reason"), pending), "", "## Plots", ""]
    for number, plot in enumerate(plots, start=1):
        lines += [f"### {plot.title}", ""]
        if plot.image is not None:
            lines += [f"![{plot.title}](plots/{plot.name}.png)", ""]
        lines += [f"Figure {number}. {plot.caption}", ""]
    return "\n".join(lines)


def build(args):
    signoff = ROOT / "signoff"
    paths = {key: signoff / name for key, name in CONFIGS.items()}
    configs = {key: read_toml(path) for key, path in paths.items()}
    corner_list = corners(configs["limits"], paths["limits"])
    spec = spec_rows(configs["limits"], paths["limits"])
    project = spec_rows(configs["lunmd"], paths["lunmd"])
    cells = library_cells(configs["lunmd"], paths["lunmd"])
    extracted = [entry["name"] for entry in configs["lunmd"].get("cell", [])
                 if "extracted" in entry]

    lunmd = read_report(Path(args.run), "lunmd")
    cells_found, cell_runs = cell_rows(cells, Path(args.cells))
    judged_lunmd = judge(spec + project, lunmd, extracted)
    tables = [
        ("Specification", "The limits of these rows are the specification's.",
         judged_lunmd[:len(spec)]),
        ("Project rows", "The project holds these rows beside the specification's.",
         judged_lunmd[len(spec):]),
    ]
    pending = read_pending(signoff / "pending")

    names = [corner["name"] for corner in corner_list]
    plots = [
        plot_transfer(lunmd),
        plot_transfer_error(lunmd, names),
        plot_spectrum(lunmd, configs["lunmd"], paths["lunmd"]),
        plot_loop(lunmd, configs["lunmd"], paths["lunmd"]),
        plot_cycle(lunmd, args.allow_missing_model),
        plot_model(lunmd, args.allow_missing_model),
    ]
    plots += [plot_layout(Path(args.layouts) / f"{name}.gds", name, cell_runs[name])
              for name in cells]
    if TYPICAL_CORNER not in names:
        raise DatasheetError(f"{paths['limits']}: no [[corner]] named {TYPICAL_CORNER}")
    pins = pin_levels(lunmd, names)
    extra = (iac_rows(drift_levels(lunmd, names), pins, overload_levels(lunmd, names)), line_rows(pins),
             cycle_rows(lunmd, names, pins, args.allow_missing_model),
             powerup_rows(lunmd, configs["lunmd"], paths["lunmd"], names),
             step_rows(lunmd, names),
             (trim_tables(lunmd), record_rows(args.trim_records), budget_rows(args.trim_records)))
    return datasheet((lunmd, cell_runs, cells_found), corner_list, tables, pending, plots,
                     extra), plots


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", default="build/signoff/lunmd",
                        help="run folder of signoff/lunmd.toml (default build/signoff/lunmd)")
    parser.add_argument("--cells", default="build/signoff",
                        help="folder of the cells' run folders, one named as each cell "
                             "(default build/signoff)")
    parser.add_argument("--layouts", default="build/layout",
                        help="folder of the cells' GDS files, CELL.gds (default build/layout)")
    parser.add_argument("--out", default=str(ROOT / "doc"),
                        help="folder of datasheet.md and plots/ (default doc)")
    parser.add_argument("--trim-records", default=str(ROOT / "doc" / "trim"),
                        help="folder of the make trim records and budget.md (default doc/trim)")
    parser.add_argument("--allow-missing-model", action="store_true",
                        help="state a missing model or cycle run folder instead of failing")
    args = parser.parse_args(argv)

    try:
        text, plots = build(args)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    (out / "plots").mkdir(parents=True, exist_ok=True)
    for plot in plots:
        if plot.image is not None:
            path = out / "plots" / f"{plot.name}.png"
            path.write_bytes(plot.image)
            print(shown(path))
    path = out / "datasheet.md"
    path.write_text(text)
    print(shown(path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
