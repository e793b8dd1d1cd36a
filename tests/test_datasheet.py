import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

UA = 1e-6
CORNERS = ("tt", "ss", "ff", "ss_hot")
CELLS = tomllib.loads((ROOT / "signoff" / "lunmd.toml").read_text())["library"]["cells"]
FEEDS = (40e-6, 20e-6, 10e-6, 5e-6)
SHARES = ("0", "0.4", "0.8")
MODEL_ROWS = ("model_agreement", "cycle_thd")
PIN_ZERO = {"tt": 0.518, "ss": 0.636, "ff": 0.341, "ss_hot": 0.431}
PIN_RISE = (0.08, 0.145)
DRIFT_LEVEL = {"tt": (0.585, -1.0e-3), "ss": (0.66, -0.9e-3), "ff": (0.5, -1.2e-3),
               "ss_hot": (0.66, -0.9e-3)}
# sample k of the trim run holds base + TRIM_STEP * rank, rank = 7k mod 40 + 1 running over 1 to
# 40, so every figure has mean base + 41 steps, sigma sqrt(40 · 41 / 12) steps and its highest
# value at sample 17
TRIM_STEP = 0.002
TRIM_BASE = {"t21_code": 50, "t32_code": 40, "gain_code": 100,
             "transfer_error_untrimmed_ua": 1.0, "transfer_error_trimmed_ua": 0.1,
             "transfer_error_untrimmed_cold_ua": 1.2, "transfer_error_trimmed_cold_ua": 0.2,
             "transfer_error_untrimmed_hot_ua": 1.3, "transfer_error_trimmed_hot_ua": 0.3,
             "transfer_error_untrimmed_temp_ua": 1.3, "transfer_error_trimmed_temp_ua": 0.3,
             "thd_untrimmed_pct": 2.0, "thd_trimmed_pct": 0.05}


def row(minimum=None, maximum=None, stretch=False, name="row", unit="uA", bench="bench"):
    return datasheet.Row(name, "about", unit, minimum, maximum, stretch, bench, "signoff/x.toml")


def entries(*values):
    return [datasheet.Entry(f"where{index}", value, "schematic")
            for index, value in enumerate(values)]


# worst figure

def test_worst_of_max_row_is_largest():
    figure = datasheet.worst_figure(row(maximum=0.32), entries(0.13, 0.16, 0.10))
    assert (figure.value, figure.where, figure.met) == (0.16, "where1", True)


def test_worst_of_min_row_is_smallest():
    figure = datasheet.worst_figure(row(minimum=2), entries(5.9, 4.05, 7.2))
    assert (figure.value, figure.where, figure.met) == (4.05, "where1", True)


def test_worst_of_two_sided_row_has_least_margin():
    limits = row(minimum=0.4, maximum=1.5)
    figure = datasheet.worst_figure(limits, entries(0.49, 0.95, 1.3))
    assert (figure.value, figure.met) == (0.49, True)
    figure = datasheet.worst_figure(limits, entries(0.6, 1.45, 0.95))
    assert figure.value == 1.45


def test_worst_of_two_sided_row_outside():
    figure = datasheet.worst_figure(row(minimum=3.68, maximum=4.32), entries(4.0, 4.4, 3.7))
    assert (figure.value, figure.met) == (4.4, False)


@pytest.mark.parametrize("limits, pair, worst", [
    ({"minimum": -0.8, "maximum": 0.8}, (-0.597, 0.643), 0.643),
    ({"minimum": -0.8, "maximum": 0.8}, (-0.70, 0.50), -0.70),
    ({"maximum": 0.32}, (-1.25, 4.35), 4.35),
])
def test_worst_of_3sigma_pair(limits, pair, worst):
    pair = [datasheet.Entry("tt, 3sigma of 40 samples", value, "schematic") for value in pair]
    figure = datasheet.worst_figure(row(**limits), pair)
    assert figure.value == worst
    assert figure.where == "tt, 3sigma of 40 samples"


def test_worst_of_no_entries_is_none():
    assert datasheet.worst_figure(row(maximum=1), []) is None


# marking

@pytest.mark.parametrize("stretch, values, expected", [
    (False, (0.1,), "met"),
    (False, (0.5,), "unmet"),
    (True, (0.1,), "stretch, met"),
    (True, (0.5,), "stretch, unmet"),
    (False, (), "no figure"),
    (True, (), "stretch, no figure"),
])
def test_status(stretch, values, expected):
    limits = row(maximum=0.32, stretch=stretch)
    assert datasheet.status(limits, datasheet.worst_figure(limits, entries(*values))) == expected


def test_limit_at_bound_is_met():
    assert datasheet.worst_figure(row(maximum=1.0), entries(1.0)).met


@pytest.mark.parametrize("bench, netlist, expected", [
    ("dc_grid", "schematic", "extracted ota, other blocks schematic"),
    ("ota_tanh", "layout", "extracted"),
    ("dc_grid", "configured", "extracted cells"),
    ("model", "schematic", "model against extracted cells"),
    ("cycle", "schematic", "model"),
])
def test_source(bench, netlist, expected):
    found = [datasheet.Entry("tt", 1.0, netlist)]
    assert datasheet.source(row(bench=bench), found, "values.csv", ["ota"]) == expected


def test_source_of_ib_cancel_is_the_fit_bench():
    found = [datasheet.Entry("tt", -0.15, "configured")]
    assert (datasheet.source(row(name="ib_cancel", bench="fit"), found, "values.csv", ["ota"])
            == "extracted input mirror, fitted by the fit bench")


def test_source_of_unknown_netlist_fails():
    found = [datasheet.Entry("tt", 1.0, "schematic"), datasheet.Entry("ss", 1.0, "layout")]
    with pytest.raises(datasheet.DatasheetError, match="values.csv: row row has netlist"):
        datasheet.source(row(), found, "values.csv", ["ota"])


# pending list

def test_pending_parse(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lunmd:spec:model_agreement     the model is not built yet\n"
                    "\n"
                    "cycle  the run on the model: not built yet; later\n")
    assert datasheet.read_pending(path) == [
        ("lunmd:spec:model_agreement", "the model is not built yet"),
        ("cycle", "the run on the model: not built yet; later"),
    ]


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("model   not built\ndatasheet\n")
    with pytest.raises(datasheet.DatasheetError, match=f"{path}: line 2"):
        datasheet.read_pending(path)


# values.csv and dc_grid.txt

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("", "header is None"),
    ("row,where,value\n", "header is"),
    (HEADER + "row,tt,abc,uA,schematic\n", "line 2 holds a non-number"),
    (HEADER + "row,tt,nan,uA,schematic\n", "line 2 holds nan"),
    (HEADER + "row,tt,1.0,uA\n", "line 2 has 4 fields"),
    (HEADER + "row,tt,1.0,mA,schematic\n", "gives row in mA"),
    (HEADER + "other,tt,1.0,uA,schematic\n", "names row other"),
    (HEADER + "row,,1.0,uA,schematic\n", "empty where"),
])
def test_bad_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message) as caught:
        datasheet.read_values(path, [row(maximum=1)])
    assert str(caught.value).startswith(str(path))


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'row,"tt, 3sigma of 40 samples",-0.5,uA,schematic\n'
                    "row,tt,0.5,uA,schematic\n")
    found = datasheet.read_values(path, [row(maximum=1)])
    assert [(entry.where, entry.value) for entry in found["row"]] == [
        ("tt, 3sigma of 40 samples", -0.5), ("tt", 0.5)]


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("1e-6 2e-5 1e-5\n", "line 1 has 3 columns, expected 4"),
    ("1e-6 2e-5 1e-5 x\n", "line 1 holds a non-number"),
    ("", "file is empty"),
    ("1e-6 0 1e-5 1e-6\n", "I_FF is not positive"),
])
def test_bad_grid_fails(tmp_path, text, message):
    path = tmp_path / "dc_grid.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message) as caught:
        datasheet.read_grid(path)
    assert str(path) in str(caught.value)


def test_grid_curves_split_sweeps():
    rows = []
    for feed in (40e-6, 10e-6):
        for comp in (20e-6, 0.0):
            for iac in np.linspace(0.8, 0, 5) * feed:
                rows.append((iac, feed, comp, iac * comp / feed))
    curves = datasheet.grid_curves(np.array(rows))
    keys = [value for feed, comp, _, _ in curves for value in (feed, comp)]
    assert keys == pytest.approx([40e-6, 20e-6, 40e-6, 0, 10e-6, 20e-6, 10e-6, 0])
    assert np.all(np.diff(curves[0][2]) > 0)


# line resistor and dead zone

@pytest.mark.parametrize("line, feed, resistance", [
    (85, 10e-6, 16.0277537e6),
    (85, 40e-6, 4.00693843e6),
    (265, 10e-6, 49.9688792e6),
    (265, 40e-6, 12.4922198e6),
])
def test_line_resistor(line, feed, resistance):
    assert datasheet.line_resistor(line, feed) == pytest.approx(resistance, rel=1e-8)


@pytest.mark.parametrize("pin, line, time", [
    (85 * 2 ** 0.5 / 2, 85, 1 / 600),
    (0.518, 85, 13.7166263e-6),
    (0.636, 85, 16.8412897e-6),
    (0.341, 265, 2.89630100e-6),
])
def test_dead_time(pin, line, time):
    assert datasheet.dead_time(pin, line) == pytest.approx(time, rel=1e-8)


def test_dead_time_above_line_peak_fails():
    with pytest.raises(datasheet.DatasheetError, match="outside 0 to the line peak"):
        datasheet.dead_time(130.0, 85)


def test_log_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    "pin_zero_v = 5.1794650902e-01\n"
                    "Stack = 0 bytes.\n"
                    "note = text\n"
                    "PIN_ZERO_V = 0.52\n")
    assert datasheet.log_values(path) == {"pin_zero_v": [0.51794650902, 0.52]}


# synthetic runs

def write_columns(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    path.write_text("".join(" " + "  ".join(f"{value: .10e}" for value in line) + " \n"
                            for line in rows))


def write_grid(path, error=0.05 * UA):
    columns = []
    for feed in FEEDS:
        for comp in np.linspace(20e-6, 0, 5):
            iac = np.linspace(0, 0.8, 11) * feed
            iout = iac * comp / feed - error * iac / feed
            columns.append(np.column_stack((iac, np.full_like(iac, feed),
                                            np.full_like(iac, comp), iout)))
    write_columns(path, np.vstack(columns).T)


def write_loop(folder):
    frequency = np.logspace(1, 9, 161)
    for share in SHARES:
        gain = 1e4 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 50e6)
        # equal voltage and current ratios of 2T + 1 combine to exactly T
        ratio = 2 * gain + 1
        for kind in ("v", "i"):
            write_columns(folder / f"loop_{kind}_{share}.txt", (frequency, ratio.real, ratio.imag))


def write_gds(path, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in (((1, 0), (0, 0, 4, 2)), ((8, 0), (-1, -1, 5, 10)),
                                   ((31, 0), (0, 5, 4, 9))):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def write_pin_log(path, zero):
    lines = ["Circuit: * run at corner", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for rise in PIN_RISE:
        lines += [f"pin_zero_v = {zero:.10e}", f"pin_peak_v = {zero + rise:.10e}"]
    lines += [f"pin_max_v = {zero + max(PIN_RISE):.10e}", "Stack = 0 bytes."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_overload_log(path, xo, push):
    lines = ["Circuit: * run at corner", "clip_ua = 9.97", f"line_push_pct = {push:.10e}",
             f"xo_peak_v = {xo:.10e}", "Stack = 0 bytes."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_cycle_logs(spec, dead_zone=True):
    for corner in CORNERS:
        for feed in ("10u", "40u"):
            folder = spec / "cycle" / f"{corner}_iff_{feed}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cycle_conditions.spice").write_text(f".param line=85.0 iffv={feed}\n")
            lines = ["thd_pct = 0.5", "fundamental_ua = 7.3", "dc_ua = 1e-9"]
            if dead_zone:
                lines.append("dead_zone_us = 27.0")
            (folder / "command.log").write_text("\n".join(lines) + "\n")


def write_bench_records(spec):
    temperature = np.linspace(-40, 125, 34)
    time = np.arange(0, 2201) * 1e-7
    iout = np.where(time < 7e-6, 0.0, np.where(time < 7.5e-6, 5.4 * UA, 5 * UA))
    ramp_time = np.arange(0, 301) * 1e-7
    ramp_iout = np.where(ramp_time < 7e-6, 0.0, np.where(ramp_time < 9e-6, 11 * UA, 5 * UA))
    code = np.arange(256)
    for corner in CORNERS:
        level, slope = DRIFT_LEVEL[corner]
        write_columns(spec / "drift" / corner / "drift.txt",
                      (temperature, np.full(temperature.size, 4 * UA),
                       level + slope * (temperature - 27)))
        write_pin_log(spec / "iac_pin" / corner / "run.log", PIN_ZERO[corner])
        write_overload_log(spec / "overload" / corner / "run.log", 2.5 + PIN_ZERO[corner], 99.8)
        write_columns(spec / "recovery" / corner / "recovery.txt", (time, iout))
        write_columns(spec / "recovery" / corner / "recovery_ref.txt", ([5 * UA], [5 * UA]))
        write_columns(spec / "powerup" / corner / "powerup_ramp.txt", (ramp_time, ramp_iout))
        offset = code[:128]
        write_columns(spec / "trim_step" / corner / "trim_offset.txt",
                      (offset, offset * 62.5e-9, (128 - offset) * 62.5e-9,
                       np.full(offset.size, 2000.0)))
        write_columns(spec / "trim_step" / corner / "trim_gain.txt",
                      (code, (256 - code) * 10e-6 / 1024, np.full(code.size, 11.25e-6)))
    for sample in range(1, 41):
        rank = 7 * sample % 40 + 1
        figures = {name: base + (rank if name.endswith("_code") else TRIM_STEP * rank)
                   for name, base in TRIM_BASE.items()}
        figures.update(in_range=1, search_code_sets=12 + sample % 3)
        folder = spec / "trim" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        lines = [f"{name} = {figures[name]:.6g}" for name in datasheet.trim.SUMMARY_FIGURES]
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def spec_rows():
    rows = []
    for name in ("lunmd.limits.toml", "lunmd.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return rows


def inside(spec):
    if "min" in spec and "max" in spec:
        return (spec["min"] + spec["max"]) / 2
    if "max" in spec:
        return spec["max"] / 2
    return spec["min"] * 2


def make_run(base, with_model=True, figures=None, dead_zone=True):
    run = base / "lunmd"
    lines = [HEADER]
    for spec in spec_rows():
        if spec["name"] in MODEL_ROWS and not with_model:
            continue
        for corner in spec.get("corners", CORNERS):
            lines.append(f"{spec['name']},{corner},{inside(spec)},{spec['unit']},configured\n")
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("".join(lines))
    (run / "report.json").write_text(json.dumps({
        "version": "1", "name": "lunmd", "top": None, "verdict": "OPEN", "release": False,
        "not_run": [], "figures": figures or {}, "checks": {}, "inputs": {}}))

    spec = run / "spec"
    for corner in CORNERS:
        write_grid(spec / "dc_grid" / corner / "dc_grid.txt")
    time = np.linspace(0, 5e-4, 5001)
    phase = 2 * np.pi * 10e3 * time
    write_columns(spec / "thd" / "tt" / "thd.txt",
                  (time, 8 * UA + 7 * UA * np.sin(phase) + 0.01 * UA * np.sin(2 * phase)))
    write_loop(spec / "loop" / "tt_iff_40u")
    write_bench_records(spec)
    if with_model:
        time = np.linspace(0, 10e-3, 501)
        iac = 7.5 * UA * np.abs(np.sin(2 * np.pi * 50 * time))
        write_cycle_logs(spec, dead_zone)
        write_columns(spec / "cycle" / "tt_iff_10u" / "cycle.txt", (time, iac, iac))
        write_grid(spec / "model" / "tt" / "grid_model" / "dc_grid.txt", 0.04 * UA)
        write_grid(spec / "model" / "tt" / "grid_transistor" / "dc_grid.txt", 0.06 * UA)

    cells = base / "cells"
    layouts = base / "layouts"
    for name in CELLS:
        folder = cells / name
        (folder / "spec").mkdir(parents=True)
        rows = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text()).get("spec", [])
        lines = [HEADER]
        figures = {f"{name}.area_um2": 1017.0, f"{name}.wiring_fF": 55.1}
        for spec in rows:
            lines += [f"{spec['name']},{corner},{inside(spec)},{spec['unit']},layout\n"
                      for corner in CORNERS]
            figures[f"spec.{spec['name']}"] = inside(spec)
        (folder / "spec" / "values.csv").write_text("".join(lines))
        (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "PASS",
                                                        "figures": figures}))
        write_gds(layouts / f"{name}.gds", name)
    return run, cells, layouts


def arguments(base, run, cells, layouts):
    return ["--run", str(run), "--cells", str(cells), "--layouts", str(layouts),
            "--out", str(base / "doc"), "--trim-records", str(base / "trim")]


def run_main(capsys, base, *extra, with_model=True, figures=None, dead_zone=True):
    run, cells, layouts = make_run(base, with_model, figures, dead_zone)
    code = datasheet.main(arguments(base, run, cells, layouts) + list(extra))
    out, err = capsys.readouterr()
    return code, out, err


def test_smoke(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    assert err == ""

    written = [Path(line) for line in out.splitlines()]
    names = {path.name for path in written}
    assert names == {"datasheet.md", "transfer.png", "transfer_error.png", "thd_spectrum.png",
                     "loop.png", "cycle.png", "model.png",
                     *(f"{name}_layout.png" for name in CELLS)}
    for path in written:
        path = path if path.is_absolute() else Path.cwd() / path
        assert path.is_file()
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
            assert path.stat().st_size < 80_000

    text = (tmp_path / "doc" / "datasheet.md").read_text()
    first = text.splitlines()[0]
    assert first.startswith("Generated by doc/datasheet.py from signoff run signoff/lunmd.toml")
    assert "verdict OPEN" in first and "verdict PASS" in first
    assert "no figure" not in text
    assert "| transfer_error | " in text and "| tanh_error | " in text
    assert "| cycle_thd | " in text and "| stretch, met | model |" in text
    assert "| model_agreement | " in text and "| met | model against extracted cells |" in text
    assert "| transfer_error | " in text and "| met | extracted cells |" in text
    assert "| ota | tanh_error | " in text and "| 1017 | 55.1 | PASS |" in text
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            assert f"| {line.split()[0]} | " in text
    assert "6.0 by 11.0 um (66 um²)" in text
    assert "| iac | current in, low-voltage pin | 0 to 0.8 I_FF |" in text
    assert ("| Pin voltage V_iac | i_AC = 10 uA, I_FF = 20 uA, -40 to 125 C "
            "| 0.382 | 0.585 | 0.720 | V |") in text
    assert "| -1.20 | -1.00 | -0.90 | mV/K |" in text
    assert "| V_iac at no input | i_AC = 0, I_FF = 40 uA | 0.341 | 0.518 | 0.636 | V |" in text
    assert ("| Highest V_iac | i_AC 0 to 1.5 I_FF, I_FF = 40 uA "
            "| 0.486 | 0.663 | 0.781 | V |") in text
    assert "| Current the line input pushes into xo there |" in text
    assert "| xo during the overload |" in text
    assert "| 85 | 10 | 16.03 | 13.7 | 9.0 to 16.8 |" in text
    assert "| 265 | 40 | 12.49 | 4.4 | 2.9 to 5.4 |" in text
    assert "| tt | 10 | 85 | 0.500 | 27.0 | 27.4 |" in text
    assert "| ss | 40 | 85 | 0.500 | 27.0 | 33.7 |" in text
    assert "that figure is missing" not in text
    assert "| ss_hot | 5.00 | 5.40 | 0.52 | 11.00 | 1.99 |" in text
    assert "overshoots to 2.2 to 2.2 times its settled value" in text
    assert "| ff | 0.2500 | 0.0977 |" in text
    assert "40 of 40 samples have every code" in text
    assert text.count("![") == 6 + len(CELLS)


def test_missing_model_fails_by_default(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path, with_model=False)
    assert code == 1
    assert "cycle/tt_iff_10u/cycle.txt: file not found" in err
    assert "model_agreement has no figure" in err
    assert out == ""
    assert not (tmp_path / "doc").exists()


def test_missing_model_allowed(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path, "--allow-missing-model", with_model=False)
    assert code == 0, err
    assert "cycle_thd has no figure" in err and "model_agreement has no figure" in err
    assert "grid_model/dc_grid.txt not found" in err

    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| no figure | model against extracted cells |" in text
    assert "| stretch, no figure | model |" in text
    assert "No plot, because the cycle bench has not run" in text
    assert "The cycle testbench has not run, so its THD and dead zone are missing." in text
    assert text.count("![") == 4 + len(CELLS)
    assert "cycle.png" not in out


def test_garbled_model_fails_even_when_allowed(tmp_path, capsys):
    run, cells, layouts = make_run(tmp_path)
    (run / "spec" / "model" / "tt" / "grid_model" / "dc_grid.txt").write_text("1 2 3\n")
    code = datasheet.main(arguments(tmp_path, run, cells, layouts) + ["--allow-missing-model"])
    err = capsys.readouterr().err
    assert code == 1
    assert "grid_model/dc_grid.txt: line 1 has 3 columns" in err


@pytest.mark.parametrize("victim, message", [
    ("lunmd/spec/values.csv", "lunmd/spec/values.csv: file not found"),
    ("lunmd/report.json", "lunmd/report.json: file not found"),
    ("cells/ota/spec/values.csv", "ota/spec/values.csv: file not found"),
    ("lunmd/spec/dc_grid/ss_hot/dc_grid.txt", "ss_hot/dc_grid.txt: file not found"),
    ("lunmd/spec/thd/tt/thd.txt", "thd/tt/thd.txt: file not found"),
    ("lunmd/spec/loop/tt_iff_40u/loop_i_0.4.txt", "loop_i_0.4.txt: file not found"),
    ("layouts/bias.gds", "bias.gds: file not found"),
    ("lunmd/spec/iac_pin/ss/run.log", "iac_pin/ss/run.log: file not found"),
    ("lunmd/spec/drift/ff/drift.txt", "drift/ff/drift.txt: file not found"),
    ("lunmd/spec/powerup/ss/powerup_ramp.txt", "ss/powerup_ramp.txt: file not found"),
])
def test_missing_input_fails(tmp_path, capsys, victim, message):
    run, cells, layouts = make_run(tmp_path)
    (tmp_path / victim).unlink()
    code = datasheet.main(arguments(tmp_path, run, cells, layouts) + ["--allow-missing-model"])
    out, err = capsys.readouterr()
    assert code == 1
    assert message in err
    assert out == ""
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("victim, text, message", [
    ("lunmd/spec/values.csv", HEADER + "thd,tt,1e-3x,%,schematic\n", "line 2 holds a non-number"),
    ("lunmd/spec/dc_grid/tt/dc_grid.txt", "0 1e-5 2e-5\n", "line 1 has 3 columns"),
    ("lunmd/report.json", "{", "lunmd/report.json: not valid JSON"),
    ("cells/ota/report.json", '{"name": "lunmd", "verdict": "PASS", "figures": {}}',
     "report of lunmd, expected ota"),
    ("cells/clamp/report.json", '{"name": "clamp", "verdict": "PASS", "figures": {}}',
     "no figure clamp.area_um2"),
    ("layouts/ota.gds", "not a gds", "ota.gds: cannot read"),
    ("lunmd/spec/iac_pin/tt/run.log", "pin_zero_v = 0.5\npin_peak_v = 0.6\n",
     "1 lines of pin_zero_v, expected 2, one for each I_FF"),
])
def test_garbled_input_fails(tmp_path, capsys, victim, text, message):
    run, cells, layouts = make_run(tmp_path)
    (tmp_path / victim).write_text(text)
    code = datasheet.main(arguments(tmp_path, run, cells, layouts))
    err = capsys.readouterr().err
    assert code == 1
    assert message in err
    assert str(tmp_path) in err


def test_report_disagreeing_with_values_fails(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path, figures={"spec.transfer_error": 0.2})
    assert code == 1
    assert "worst transfer_error is 0.16, but" in err
    assert "report.json gives 0.2" in err


def test_report_figure_without_values_line_fails(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path, "--allow-missing-model", with_model=False,
                              figures={"spec.model_agreement": 0.5})
    assert code == 1
    assert "no line for model_agreement" in err


def test_missing_dead_zone_is_stated(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path, dead_zone=False)
    assert code == 0, err
    assert "ss_hot_iff_40u/command.log gives no dead_zone_us" in err

    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| tt | 10 | 85 | 0.500 | no figure | 27.4 |" in text
    assert ("The cycle testbench printed no dead zone (dead_zone_us) in 8 of its 8 logs in this "
            "run, so that figure is missing.") in text


def test_missing_cycle_log_fails_by_default(tmp_path, capsys):
    run, cells, layouts = make_run(tmp_path)
    (run / "spec" / "cycle" / "ss_iff_40u" / "command.log").unlink()
    given = arguments(tmp_path, run, cells, layouts)
    assert datasheet.main(given) == 1
    assert "ss_iff_40u/command.log: file not found" in capsys.readouterr().err

    assert datasheet.main(given + ["--allow-missing-model"]) == 0
    assert "ss_iff_40u/command.log not found" in capsys.readouterr().err
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| ss | 40 | not run | not run | not run | not run |" in text
    assert "| ss | 10 | 85 | 0.500 | 27.0 | 33.7 |" in text


# trim section

def test_trim_error_by_temperature(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| grid error at 27 C (uA) | centre | 1.04 | 0.0234 | 1.11 | 1.08 (sample 17) |" in text
    assert "| grid error at 27 C (uA) | found | 0.141 | 0.0234 | 0.211 | 0.18 (sample 17) |" in text
    assert ("| grid error at -40 C (uA) | found | 0.241 | 0.0234 | 0.311 "
            "| 0.28 (sample 17) |") in text
    assert "| grid error at 125 C (uA) | centre | 1.34 | 0.0234 | 1.41 | 1.38 (sample 17) |" in text
    assert ("| grid error, worse of -40 and 125 C (uA) | found | 0.341 | 0.0234 | 0.411 "
            "| 0.38 (sample 17) |") in text
    assert ("| THD of the thd row's input (%) | found | 0.091 | 0.0234 | 0.161 "
            "| 0.13 (sample 17) |") in text
    assert "| t21 | 0 to 127 | 70.5 | 11.7 | 51 to 90 |" in text
    assert "| gain | 0 to 255 | 120.5 | 11.7 | 101 to 140 |" in text
    assert "took 13.0 code sets on average and at most 14." in text
    assert "at 27 C and at its own supply, from twelve static points" in text
    assert "held over temperature" in text


RECORD_RUN = ("signoff sim signoff/lunmd.toml trim --corner {corner} --samples {samples}{seed} "
              "-j 8 --out build/trim/{name}")


def record_text(corner="ss", seed="none", samples=40, figures=None, header=None):
    name = corner + ("" if seed == "none" else f"_seed{seed}")
    run = RECORD_RUN.format(corner=corner, samples=samples, name=name,
                            seed="" if seed == "none" else f" --seed {seed}")
    lines = header or [datasheet.trim.RECORD_TITLE, f"run: {run}",
                       f"folder: build/trim/{name}/spec/trim", f"corner: {corner}",
                       f"seed: {seed}", f"samples: {samples}", "written: 2026-12-26 09:30 UTC"]
    lines += ["", "figure mean sigma mean+3sigma min max worst sample"]
    lines += figures or ["t21_code 63.2 14.1 105.5 30 101 30 8",
                         "transfer_error_trimmed_ua 0.12 0.05 0.27 0.03 0.29 0.29 12",
                         "transfer_error_trimmed_temp_ua 0.16 0.07 0.37 0.05 0.41 0.41 3",
                         "thd_trimmed_pct 0.14 0.07 0.35 0.02 0.31 0.31 25"]
    return "\n".join(lines) + "\n"


def test_record_rows(tmp_path):
    folder = tmp_path / "trim"
    folder.mkdir()
    (folder / "ss.txt").write_text(record_text())
    (folder / "tt_seed2.txt").write_text(record_text("tt", "2", 100, [
        "transfer_error_trimmed_ua 0.11 0.06 0.29 0.02 0.31 0.31 77",
        "transfer_error_trimmed_temp_ua 0.15 0.08 0.39 0.04 0.44 0.44 41",
        "thd_trimmed_pct 0.13 0.07 0.34 0.02 0.36 0.36 5"]))
    (folder / "tt.txt").write_text(record_text("tt"))
    rows, absent = datasheet.record_rows(folder)
    assert rows == [
        (str(folder / "tt_seed2.txt"), "tt", "100", "2", "0.29", "0.31 (sample 77)", "0.39",
         "0.44 (sample 41)", "0.36 (sample 5)",
         "`signoff sim signoff/lunmd.toml trim --corner tt --samples 100 --seed 2 -j 8 "
         "--out build/trim/tt_seed2`, 2026-12-26 09:30 UTC"),
        (str(folder / "ss.txt"), "ss", "40", "none", "0.27", "0.29 (sample 12)", "0.37",
         "0.41 (sample 3)", "0.31 (sample 25)",
         "`signoff sim signoff/lunmd.toml trim --corner ss --samples 40 -j 8 "
         "--out build/trim/ss`, 2026-12-26 09:30 UTC"),
        (str(folder / "tt.txt"), "tt", "40", "none", "0.27", "0.29 (sample 12)", "0.37",
         "0.41 (sample 3)", "0.31 (sample 25)",
         "`signoff sim signoff/lunmd.toml trim --corner tt --samples 40 -j 8 "
         "--out build/trim/tt`, 2026-12-26 09:30 UTC"),
    ]
    assert absent == [str(folder / "ff.txt"), str(folder / "ss_hot.txt")]


def test_record_written_by_the_summary_is_read_back(tmp_path):
    run = tmp_path / "build" / "trim" / "ff_seed3"
    for sample in (1, 2, 3):
        folder = run / "spec" / "trim" / f"ff_sample_{sample}"
        folder.mkdir(parents=True)
        figures = {name: 1.0 for name in datasheet.trim.SUMMARY_FIGURES}
        figures.update(transfer_error_trimmed_ua=0.1 * sample,
                       transfer_error_trimmed_temp_ua=0.5 - 0.1 * sample,
                       thd_trimmed_pct=[0.2, 0.4, 0.3][sample - 1])
        (folder / "command.log").write_text("".join(f"{name} = {value}\n"
                                                    for name, value in figures.items()))
    line = f"signoff sim signoff/lunmd.toml trim --corner ff --samples 3 --seed 3 --out {run}"
    folder = tmp_path / "records"
    folder.mkdir()
    (folder / "ff_seed3.txt").write_text(datasheet.trim.record(run / "spec" / "trim", 3, line))
    rows, absent = datasheet.record_rows(folder)
    assert rows[0][1:9] == ("ff", "3", "3", "0.5", "0.3 (sample 3)", "0.6", "0.4 (sample 1)",
                            "0.4 (sample 2)")
    assert rows[0][9].startswith(f"`{line}`, ")
    assert len(absent) == 4


def test_absent_records_are_stated(tmp_path, capsys):
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    folder = tmp_path / "trim"
    assert (f"The records {folder}/tt_seed2.txt, {folder}/ss.txt, {folder}/ff.txt and "
            f"{folder}/ss_hot.txt are absent, so those runs are not given here.") in text
    assert "| Record | Corner |" not in text
    assert f"The budget record {folder}/budget.md is absent" in text


def test_records_in_the_datasheet(tmp_path, capsys):
    folder = tmp_path / "trim"
    folder.mkdir()
    for corner in ("ss", "ff", "ss_hot"):
        (folder / f"{corner}.txt").write_text(record_text(corner))
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert (f"| {folder}/ff.txt | ff | 40 | none | 0.27 | 0.29 (sample 12) | 0.37 "
            "| 0.41 (sample 3) | 0.31 (sample 25) | `signoff sim signoff/lunmd.toml trim "
            "--corner ff --samples 40 -j 8 --out build/trim/ff`, 2026-12-26 09:30 UTC |") in text
    assert text.count("| none | 0.27 |") == 3
    assert (f"The record {folder}/tt_seed2.txt is absent, so that run is not given here."
            in text)


GOOD_FIGURES = ["transfer_error_trimmed_ua 0.12 0.05 0.27 0.03 0.29 0.29 12",
                "transfer_error_trimmed_temp_ua 0.16 0.07 0.37 0.05 0.41 0.41 3",
                "thd_trimmed_pct 0.14 0.07 0.35 0.02 0.31 0.31 25"]


@pytest.mark.parametrize("name, text, message", [
    ("ss", record_text(header=["generated by hand"]), "line 1 is not the title"),
    ("ss", record_text(samples="forty"), "samples is 'forty'"),
    ("ss", record_text(seed="two"), "seed is 'two'"),
    ("ss", record_text("ff"), "record of corner ff and seed none, which make trim names ff.txt"),
    ("tt_seed2", record_text("tt"),
     "record of corner tt and seed none, which make trim names tt.txt"),
    ("ss", record_text().replace("written: 2026-12-26 09:30 UTC\n", ""), "no written line"),
    ("ss", record_text().replace("corner: ss\n", "corner ss\n"), "line 4 is not a header line"),
    ("ss", record_text().replace("figure mean", "name mean"), "no figure table"),
    ("ss", record_text(figures=GOOD_FIGURES[:1] + ["transfer_error_trimmed_temp_ua 0.16 x 0.37 "
                                                    "0.05 0.41 0.41 3"] + GOOD_FIGURES[2:]),
     "line 11 holds a non-number"),
    ("ss", record_text(figures=GOOD_FIGURES[:2] + ["thd_trimmed_pct 0.14 0.07 0.35 0.02 0.31 25"]),
     "line 12 has 7 fields, expected 8"),
    ("ss", record_text(figures=GOOD_FIGURES[:2]
                       + ["thd_trimmed_pct 0.14 nan 0.35 0.02 0.31 0.31 25"]),
     "line 12 holds nan or inf"),
    ("ss", record_text(figures=GOOD_FIGURES[:2]), "no line of thd_trimmed_pct"),
])
def test_garbled_record_fails(tmp_path, name, text, message):
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError) as caught:
        datasheet.record_rows(tmp_path)
    assert str(caught.value).startswith(f"{path}: {message}")


BUDGET_TABLE = [
    "| Group | 27 C mean | 27 C sigma | 27 C mean + 3 sigma | temp mean | temp sigma "
    "| temp mean + 3 sigma | gain code sigma | worst THD (%) | codes in range | run (min) |",
    "|---|---|---|---|---|---|---|---|---|---|---|",
    "| input mirror copies | 0.050 | 0.020 | 0.110 | 0.070 | 0.030 | 0.160 | 1.2 | 0.100 "
    "| 40 of 40 | 30.1 |",
    "| npn and MOS of the three otas | 0.079 | 0.050 | 0.229 | 0.115 | 0.060 | 0.295 | 2.8 "
    "| 0.245 | 40 of 40 | 31.0 |",
    "| trim resistors | 0.090 | 0.070 | 0.300 | 0.120 | 0.080 | 0.360 | 0.4 | 0.200 "
    "| 40 of 40 | 29.5 |",
    "| root sum of the groups | | 0.088 | | | 0.104 | | 3.1 | | | 90.6 |",
]


def budget_text(table=BUDGET_TABLE, command=True):
    lines = ["# Trimmed residual by device group", "",
             "Runs in build/budget, 40 mismatch samples a group at tt. Errors are in uA. Report "
             "of 2026-12-26 08:00 UTC, made by:", ""]
    if command:
        lines += ["    python3 scripts/budget.py trim --samples 40 --jobs 2", ""]
    return "\n".join(lines + table + ["", "A device at mm_ok = 0 draws no random number."]) + "\n"


def test_budget_rows(tmp_path):
    (tmp_path / "budget.md").write_text(budget_text())
    rows, command, moment, path = datasheet.budget_rows(tmp_path)
    assert rows == [("trim resistors", "0.080", "59"),
                    ("npn and MOS of the three otas", "0.060", "33"),
                    ("input mirror copies", "0.030", "8"),
                    ("root sum of the groups", "0.104", "100")]
    assert command == "python3 scripts/budget.py trim --samples 40 --jobs 2"
    assert moment == "2026-12-26 08:00 UTC"


def test_budget_in_the_datasheet(tmp_path, capsys):
    (tmp_path / "trim").mkdir()
    (tmp_path / "trim" / "budget.md").write_text(budget_text())
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert ("| Group | Sigma, worse of -40 and 125 C (uA) | Share of the variance (%) |\n"
            "|---|---|---|\n| trim resistors | 0.080 | 59 |\n") in text
    assert "| root sum of the groups | 0.104 | 100 |" in text
    assert "the CI run's samples give a sigma of 0.023 uA over temperature" in text
    assert (f"Source: {tmp_path}/trim/budget.md, made by `python3 scripts/budget.py trim "
            "--samples 40 --jobs 2`, report of 2026-12-26 08:00 UTC.") in text
    assert "budget.md is absent" not in text


@pytest.mark.parametrize("text, message", [
    (budget_text(command=False), "names no run"),
    (budget_text([line.replace("temp sigma", "temp spread") for line in BUDGET_TABLE]),
     "no table with the columns Group and temp sigma"),
    (budget_text(BUDGET_TABLE[:3] + [BUDGET_TABLE[3].replace("| 0.060 |", "| n/a |")]),
     "line 10 gives temp sigma as 'n/a'"),
    (budget_text(BUDGET_TABLE[:3] + ["| trim resistors | 0.090 | 0.070 |"]),
     "line 10 has 3 columns, expected 11"),
    (budget_text(BUDGET_TABLE[:2] + BUDGET_TABLE[5:]), "the table has no group"),
])
def test_garbled_budget_fails(tmp_path, text, message):
    (tmp_path / "budget.md").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message) as caught:
        datasheet.budget_rows(tmp_path)
    assert str(caught.value).startswith(f"{tmp_path}/budget.md: ")


@pytest.mark.parametrize("name, text, message", [
    ("ff.txt", record_text("ff", figures=GOOD_FIGURES[1:]),
     "ff.txt: no line of transfer_error_trimmed_ua"),
    ("budget.md", budget_text(command=False), "budget.md: names no run"),
])
def test_garbled_record_stops_the_datasheet(tmp_path, capsys, name, text, message):
    run, cells, layouts = make_run(tmp_path)
    (tmp_path / "trim").mkdir()
    (tmp_path / "trim" / name).write_text(text)
    code = datasheet.main(arguments(tmp_path, run, cells, layouts))
    out, err = capsys.readouterr()
    assert code == 1
    assert f"{tmp_path}/trim/{message}" in err
    assert out == ""
    assert not (tmp_path / "doc").exists()
