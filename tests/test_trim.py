import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import trim  # noqa: E402

UA = 1e-6
TWO_VT = 2 * 0.02585
BIAS = 2.5e-6
OFFSET_STEP = 0.25e-3
GAIN_STEP = 1e-3


# a part with known input offsets and gain error, trimmed as the dacs would trim it
def synthetic_part(offsets, gain_error, curvature=0.0):
    first, second, third = offsets

    def outputs(codes):
        t21, t32, gain = codes
        second_trimmed = second + (t21 - trim.CENTRE[0]) * OFFSET_STEP
        third_trimmed = third + (t32 - trim.CENTRE[1]) * OFFSET_STEP
        gain_trimmed = gain_error + (gain - trim.CENTRE[2]) * GAIN_STEP
        values = []
        for iac, iff, icomp in trim.SEARCH_POINTS:
            x = iac / iff
            offset = (icomp * (first - second_trimmed) + BIAS * (third_trimmed - second_trimmed))
            offset /= TWO_VT
            offset *= 1 + curvature * (first - second_trimmed) / TWO_VT
            values.append(icomp * x * (1 + gain_trimmed) + (1 - x * x) * offset)
        return values

    return lambda code_sets: [outputs(codes) for codes in code_sets]


def planted(codes):
    t21, t32, gain = codes
    second = -(t21 - trim.CENTRE[0]) * OFFSET_STEP
    third = -(t32 - trim.CENTRE[1]) * OFFSET_STEP
    gain_error = -(gain - trim.CENTRE[2]) * GAIN_STEP
    return (0.0, second, third), gain_error


@pytest.mark.parametrize("codes", [(80, 50, 140), (64, 64, 128), (20, 110, 70), (14, 114, 200)])
def test_search_returns_planted_codes(codes):
    offsets, gain_error = planted(codes)
    search = trim.TrimSearch(synthetic_part(offsets, gain_error))
    assert search.run() == codes
    assert trim.codes_in_range(codes)


def test_search_with_a_curved_pair_still_lands_on_the_planted_codes():
    codes = (100, 40, 170)
    offsets, gain_error = planted(codes)
    search = trim.TrimSearch(synthetic_part(offsets, gain_error, curvature=0.3))
    assert search.run() == codes


# a linear part that no code trims exactly: the codes must give the smallest worst error
def linear_part(residual, slopes, codes):
    def outputs(code_sets):
        return [trim.ideal_outputs() + residual + slopes @ (np.array(trial) - codes)
                for trial in code_sets]
    return outputs


def test_search_minimises_the_worst_error_not_the_squares():
    generator = np.random.default_rng(5)
    count = len(trim.SEARCH_POINTS)
    slopes = generator.normal(0, 20e-9, (count, 3))
    residual = np.zeros(count)
    residual[0] = 150e-9
    residual[1:4] = -40e-9
    planted_codes = np.array([70, 60, 140])
    part = linear_part(residual, slopes, planted_codes)
    found = trim.TrimSearch(part).run()

    def worst_at(codes):
        return trim.worst(part([codes])[0] - trim.ideal_outputs())

    reach = range(-8, 9)
    best = min(worst_at(tuple(planted_codes + (a, b, c)))
               for a in reach for b in reach for c in reach)
    least_squares = tuple(np.rint(planted_codes + np.linalg.lstsq(slopes, -residual, rcond=None)[0]))
    assert worst_at(found) == pytest.approx(best, rel=1e-9)
    assert worst_at(found) < 0.9 * worst_at(least_squares)


def test_offset_beyond_the_range_ends_at_the_edge_and_out_of_range():
    offsets, gain_error = planted((64, 64, 128))
    offsets = (offsets[0], offsets[1] - 80 * OFFSET_STEP, offsets[2] - 80 * OFFSET_STEP)
    codes = trim.TrimSearch(synthetic_part(offsets, gain_error)).run()
    assert codes[0] == trim.TOP[0]
    assert not trim.codes_in_range(codes)


def test_search_refuses_a_clipped_output():
    offsets, gain_error = planted((64, 64, 128))
    part = synthetic_part((-0.2, 0.0, 0.0), gain_error)
    with pytest.raises(trim.SearchError, match="possibly clipped"):
        trim.TrimSearch(part).run()


def test_search_refuses_a_code_that_moves_nothing():
    def part(code_sets):
        return [list(trim.ideal_outputs()) for _ in code_sets]

    with pytest.raises(trim.SearchError, match="moves no search output"):
        trim.TrimSearch(part).run()


# quasi-static distortion

def sweep(second_harmonic):
    iac = np.arange(1.0, 15.0 + 1e-9, 0.1) * UA
    position = (iac - trim.THD_DC) / trim.THD_PEAK
    fundamental = 3.5 * UA
    # cos(2 theta) = 1 - 2 sin(theta)^2 for the sine drive
    iout = 4 * UA + fundamental * position + second_harmonic * fundamental * (1 - 2 * position ** 2)
    return iac, iout


def test_planted_second_harmonic_reads_one_percent():
    figures = trim.quasi_static_distortion(*sweep(0.01))
    assert figures["thd_pct"] == pytest.approx(1.0, abs=0.005)


def test_straight_line_reads_no_distortion():
    figures = trim.quasi_static_distortion(*sweep(0.0))
    assert figures["thd_pct"] < 1e-3


def test_sweep_short_of_the_sine_fails():
    iac, iout = sweep(0.0)
    with pytest.raises(measure.MeasureError, match="does not cover the sine"):
        trim.quasi_static_distortion(iac[5:], iout[5:])


# simulator output

def write_run(path, plan, outputs, garble=None, half=False):
    lines = []
    for index, ((iac, iff, icomp), iout) in enumerate(zip(plan, outputs)):
        # a repeated run's half steps carry other values between the whole steps
        if half and index:
            lines.append(" ".join(f"{value:.10e}" for value in [index - 0.5, 9, 9, 9, 9]))
        values = [index, iac, iff, icomp, iout]
        line = " ".join(f"{value:.10e}" for value in values)
        lines.append("x1e-6 " + line[line.index(" ") + 1:] if index == garble else line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_run_file_is_read_back(tmp_path):
    plan = np.array(trim.SEARCH_POINTS)
    outputs = trim.ideal_outputs()
    path = write_run(tmp_path / "points.txt", plan, outputs)
    iac, iff, icomp, iout = trim.read_run(path, plan)
    assert np.allclose(iout, outputs)


def test_half_step_run_file_is_read_at_whole_steps(tmp_path):
    plan = np.array(trim.SEARCH_POINTS)
    outputs = trim.ideal_outputs()
    path = write_run(tmp_path / "points.txt", plan, outputs, half=True)
    iac, iff, icomp, iout = trim.read_run(path, plan)
    assert np.allclose(iout, outputs) and np.allclose(iac, plan[:, 0])


def test_half_step_run_file_names_the_file_line(tmp_path):
    plan = np.array(trim.SEARCH_POINTS)
    moved = plan.copy()
    moved[2, 0] *= 1.5
    path = write_run(tmp_path / "points.txt", moved, trim.ideal_outputs(), half=True)
    with pytest.raises(measure.MeasureError, match="points.txt: line 5 "):
        trim.read_run(path, plan)


def test_retry_steps_every_sweep_at_half_the_pitch():
    jobs = [["alterparam t21code = 64", "dc vtrim_path 0 40 1", "wrdata a.txt"],
            ["reset", "dc vtrim_path 41 97 1", "wrdata b.txt"]]
    assert trim.finer(jobs) == [["alterparam t21code = 64", "dc vtrim_path 0 40 0.5",
                                 "wrdata a.txt", "reset", "dc vtrim_path 41 97 0.5",
                                 "wrdata b.txt"]]
    text = trim.control(".option rshunt=1e12", jobs)
    assert text.splitlines()[:3] == [".option rshunt=1e12", ".control", "set wr_singlescale"]
    assert text.splitlines()[-2:] == [".endc", ".end"]
    assert "dc vtrim_path 41 97 1" in text


def test_missing_run_file_names_the_file(tmp_path):
    path = tmp_path / "grid_trimmed.txt"
    with pytest.raises(measure.MeasureError, match="grid_trimmed.txt: file not found"):
        trim.read_run(path, np.array(trim.SEARCH_POINTS))


def test_garbled_run_file_names_the_file(tmp_path):
    plan = np.array(trim.SEARCH_POINTS)
    path = write_run(tmp_path / "points_0.txt", plan, trim.ideal_outputs(), garble=2)
    with pytest.raises(measure.MeasureError, match="points_0.txt: line 3"):
        trim.read_run(path, plan)


def test_short_run_file_names_the_file(tmp_path):
    plan = np.array(trim.SEARCH_POINTS)
    path = write_run(tmp_path / "points_1.txt", plan[:3], trim.ideal_outputs()[:3])
    with pytest.raises(measure.MeasureError, match=f"points_1.txt: 3 lines at whole path steps, expected {len(plan)}"):
        trim.read_run(path, plan)


def test_run_file_at_other_points_names_the_file(tmp_path):
    plan = np.array(trim.SEARCH_POINTS)
    moved = plan.copy()
    moved[1, 2] *= 1.5
    path = write_run(tmp_path / "points_2.txt", moved, trim.ideal_outputs())
    with pytest.raises(measure.MeasureError, match="points_2.txt: line 2"):
        trim.read_run(path, plan)


def test_header_needs_exactly_one_temperature_line(tmp_path):
    header = ".option seed=3\n.temp 27\n.param vdd=3.3\n"
    assert ".temp -40\n" in trim.with_temperature(header, -40, tmp_path / "header.spice")
    with pytest.raises(trim.spice.RunError, match="header.spice: 0 .temp lines"):
        trim.with_temperature(".param vdd=3.3\n", -40, tmp_path / "header.spice")


def test_summary_names_the_log_without_a_figure(tmp_path):
    for sample in (1, 2):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        names = trim.SUMMARY_FIGURES if sample == 1 else trim.SUMMARY_FIGURES[:-1]
        (folder / "command.log").write_text("".join(f"{name} = 1\n" for name in names))
    with pytest.raises(measure.MeasureError, match="tt_sample_2/command.log: no thd_trimmed_pct"):
        trim.summarise(tmp_path, 2)


def test_summary_counts_the_samples(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("".join(f"{name} = 1\n" for name in trim.SUMMARY_FIGURES))
    with pytest.raises(measure.MeasureError, match="1 sample logs, expected 40"):
        trim.summarise(tmp_path, 40)


# routes through the operating points

def test_route_ramps_between_far_points_and_reads_only_the_measured_ones(tmp_path):
    route = trim.Route().add("grid", [(0.0, 40 * UA, 20 * UA), (0.0, 40 * UA, 0.0)])
    route.add("sweep", [(1 * UA, 20 * UA, 10 * UA), (2 * UA, 20 * UA, 10 * UA)])
    steps = int(np.ceil(20 * UA / trim.RAMP_STEP - 1e-9))
    rows, measured = route.plan("grid")
    assert len(rows) == steps + 1
    assert measured.tolist() == [True] + [False] * (steps - 1) + [True]
    rows, measured = route.plan("sweep")
    assert measured.tolist() == [False] * steps + [True, True]
    assert np.max(np.abs(np.diff(rows, axis=0))) <= trim.RAMP_STEP * (1 + 1e-9)

    outputs = rows[:, 0] * 3
    path = write_run(tmp_path / "sweep.txt", rows, outputs)
    iac, iff, icomp, iout = route.read(path, "sweep")
    assert np.allclose(iac, [1 * UA, 2 * UA]) and np.allclose(iout, [3 * UA, 6 * UA])
    assert route.job((64, 64, 128), "sweep", "sweep.txt")[-2] == f"dc vtrim_path {steps} {2 * steps + 1} 1"


def test_grid_runs_every_condition_up_and_down():
    points = np.array(trim.grid_points(trim.GRID_STEP))
    count = round(trim.GRID_TOP / trim.GRID_STEP) + 1
    assert len(points) == count * len(trim.GRID_FEEDS) * len(trim.GRID_COMPS)
    assert points[count - 1, 0] == pytest.approx(trim.GRID_TOP * 40 * UA)
    assert points[count, 0] == pytest.approx(trim.GRID_TOP * 40 * UA)


def fake_ngspice(folder, monkeypatch, log):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'LOG'\n" + log + "LOG\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def test_runner_accepts_a_clean_log(tmp_path, monkeypatch):
    log = "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 3\n"
    fake_ngspice(tmp_path, monkeypatch, log)
    trim.spice.ngspice(tmp_path / "run", "deck\n.end\n")


def test_runner_refuses_the_transient_fallback(tmp_path, monkeypatch):
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\nNo. of Data Rows : 3\n")
    fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(trim.spice.RunError, match="converged only by the transient fallback"):
        trim.spice.ngspice(tmp_path / "run", "deck\n.end\n")


def test_runner_refuses_an_error_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: Transient op failed, timestep too small\n")
    with pytest.raises(trim.spice.RunError, match="run.log: Error: Transient op failed"):
        trim.spice.ngspice(tmp_path / "run", "deck\n.end\n")


# summary and record of a sampled run

SUMMARY_SAMPLES = {"t21_code": (58, 72, 62), "in_range": (1, 1, 0),
                   "transfer_error_trimmed_ua": (0.1, 0.3, 0.2),
                   "thd_trimmed_pct": (0.25, 0.05, 0.15)}


def write_samples(folder, corner="tt", change=None, first=1):
    for sample in (1, 2, 3):
        lines = [f"{name} = {SUMMARY_SAMPLES.get(name, (1.0,) * 3)[sample - 1]}"
                 for name in trim.SUMMARY_FIGURES]
        if sample == 2:
            lines.insert(5, "benches/trim.py: cold run again with itl2=500 gmin=1e-11 after: run.log: Error")
            if change:
                lines = change(lines)
        path = folder / f"{corner}_sample_{first + sample - 1}" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text("\n".join(lines) + "\n")
    return folder


def test_summary_gives_spread_and_worst_sample(tmp_path):
    lines = trim.summarise(write_samples(tmp_path), 3).splitlines()
    assert lines[0].split() == list(trim.RECORD_COLUMNS)
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert list(rows) == list(trim.SUMMARY_FIGURES)
    assert rows["transfer_error_trimmed_ua"] == ["0.2", "0.1", "0.5", "0.1", "0.3", "0.3", "2"]
    assert rows["thd_trimmed_pct"] == ["0.15", "0.1", "0.45", "0.05", "0.25", "0.25", "1"]
    assert rows["t21_code"] == ["64", "7.2111", "85.6333", "58", "72", "72", "2"]
    assert rows["in_range"] == ["0.666667", "0.57735", "2.39872", "0", "1", "0", "3"]
    assert rows["gain_code"] == ["1", "0", "1", "1", "1", "1", "1"]


@pytest.mark.parametrize("line, message", [
    ("transfer_error_trimmed_ua = 0.3x", "tt_sample_2/command.log: line 8 holds a non-number"),
    ("transfer_error_trimmed_ua = 0.3 0.4", "tt_sample_2/command.log: line 8 holds a non-number"),
    ("transfer_error_trimmed_ua =", "tt_sample_2/command.log: line 8 holds a non-number"),
    ("transfer_error_trimmed_ua = nan",
     "tt_sample_2/command.log: transfer_error_trimmed_ua is nan"),
    ("thd_trimmed_pct = 0.05", "tt_sample_2/command.log: line 17 gives thd_trimmed_pct a second"),
])
def test_summary_refuses_a_garbled_line(tmp_path, line, message):
    def change(lines):
        if line.startswith("thd"):
            return lines + [line]
        return [line if entry.startswith("transfer_error_trimmed_ua ") else entry
                for entry in lines]

    write_samples(tmp_path, change=change)
    with pytest.raises(measure.MeasureError, match=message):
        trim.summarise(tmp_path, 3)


def test_summary_refuses_a_missing_figure(tmp_path):
    write_samples(tmp_path, change=lambda lines: [entry for entry in lines
                                                  if not entry.startswith("gain_code ")])
    with pytest.raises(measure.MeasureError, match="tt_sample_2/command.log: no gain_code"):
        trim.summarise(tmp_path, 3)


def test_summary_refuses_a_missing_sample_log(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(measure.MeasureError,
                       match="2 sample logs, expected 3, no .*tt_sample_2/command.log"):
        trim.summarise(tmp_path, 3)


def test_summary_reads_another_draw_and_names_its_worst_sample(tmp_path):
    lines = trim.summarise(write_samples(tmp_path, first=20001), 3).splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert rows["transfer_error_trimmed_ua"][-1] == "20002"


@pytest.mark.parametrize("first", [2, 20002])
def test_summary_refuses_a_draw_without_its_first_sample(tmp_path, first):
    write_samples(tmp_path, first=first)
    with pytest.raises(measure.MeasureError, match="expected 3 in a row from a draw's first"):
        trim.summarise(tmp_path, 3)


def test_summary_refuses_a_gap_in_the_draw(tmp_path):
    write_samples(tmp_path, first=20001)
    (tmp_path / "tt_sample_20003").rename(tmp_path / "tt_sample_20004")
    with pytest.raises(measure.MeasureError, match="samples 20001 to 20004"):
        trim.summarise(tmp_path, 3)


def test_summary_refuses_samples_of_two_corners(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "tt_sample_3").rename(tmp_path / "ss_sample_3")
    with pytest.raises(measure.MeasureError, match="samples of the corners ss, tt"):
        trim.summarise(tmp_path, 3)


def sample_run(base, corner="ss"):
    folder = base / "build" / "trim" / f"{corner}_seed2"
    write_samples(folder / "spec" / "trim", corner)
    return folder


def test_record_names_its_run(tmp_path):
    folder = sample_run(tmp_path)
    line = (f"signoff sim signoff/lunmd.toml trim --corner ss --samples 3 --seed 2 -j 1 "
            f"--out {folder}")
    text = trim.record(folder / "spec" / "trim", 3, line,
                       trim.datetime(2026, 12, 26, 9, 30, tzinfo=trim.timezone.utc))
    lines = text.splitlines()
    assert lines[:9] == [
        "Generated by benches/trim.py --summary (make trim) from the run below. Do not edit.",
        f"run: {line}",
        f"folder: {folder}/spec/trim",
        "corner: ss",
        "seed: 2",
        "samples: 3",
        "written: 2026-12-26 09:30 UTC",
        "",
        trim.summarise(folder / "spec" / "trim", 3).splitlines()[0],
    ]
    assert "\n".join(lines[8:]) == trim.summarise(folder / "spec" / "trim", 3)


@pytest.mark.parametrize("line, message", [
    ("signoff run signoff/lunmd.toml", "not a signoff sim run of the trim bench"),
    ("signoff sim signoff/lunmd.toml trim --corner ss --samples 3 --out build/trim/ss",
     "the run line writes to build/trim/ss, not to"),
    ("signoff sim signoff/lunmd.toml trim --corner ff --samples 3 --out {folder}",
     "the run line is at corner ff, the samples at ss"),
    ("signoff sim signoff/lunmd.toml trim --corner ss --samples 40 --out {folder}",
     "the run line has 40 samples, expected 3"),
    ("signoff sim signoff/lunmd.toml trim --corner ss --samples 3 --seed x --out {folder}",
     "the run line has the seed x"),
])
def test_record_refuses_a_run_line_of_another_run(tmp_path, line, message):
    folder = sample_run(tmp_path)
    with pytest.raises(measure.MeasureError, match=message):
        trim.record(folder / "spec" / "trim", 3, line.format(folder=folder))


def test_summary_command_writes_the_record(tmp_path, capsys):
    folder = sample_run(tmp_path)
    path = tmp_path / "doc" / "trim" / "ss_seed2.txt"
    line = f"signoff sim signoff/lunmd.toml trim --corner ss --samples 3 --seed 2 --out {folder}"
    assert trim.main(["--summary", str(folder / "spec" / "trim"), "--samples", "3",
                      "--run", line, "--record", str(path)]) == 0
    out = capsys.readouterr().out
    assert path.read_text().startswith(trim.RECORD_TITLE + f"\nrun: {line}\n")
    assert out.startswith(path.read_text())

    with pytest.raises(SystemExit):
        trim.main(["--summary", str(folder / "spec" / "trim"), "--samples", "3",
                   "--record", str(path)])
    assert trim.main(["--summary", str(folder / "spec" / "trim"), "--samples", "4", "--run", line,
                      "--record", str(tmp_path / "other.txt")]) == 1
    assert not (tmp_path / "other.txt").exists()
