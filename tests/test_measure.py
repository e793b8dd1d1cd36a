import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

UA = 1e-6


def write(path, rows):
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    lines = (" " + "  ".join(f"{value: .8e}" for value in row) + " \n" for row in rows)
    path.write_text("".join(lines))
    return path


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_main(capsys, *args):
    code = measure.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out, err


def run_cli(*args, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


# static transfer

def ideal_grid(feeds=(5e-6, 10e-6, 20e-6, 40e-6)):
    rows = []
    for iff in feeds:
        for iac in np.linspace(0, 0.8, 5) * iff:
            for icomp in np.linspace(0, 20e-6, 5):
                rows.append((iac, iff, icomp, iac * icomp / iff))
    return np.array(rows)


def test_grid_slope_error(tmp_path, capsys):
    grid = ideal_grid()
    grid[:, 3] *= 1.05
    write(tmp_path / "dc_grid.txt", grid)

    code, out, err = run_main(capsys, "grid", "--dir", tmp_path)
    figures = parse(out)
    assert code == 0, err
    assert figures["transfer_error_ua"] == pytest.approx(0.8, rel=1e-5)
    assert figures["transfer_error_wide_ua"] == pytest.approx(0.8, rel=1e-5)
    assert figures["worst_icomp_ua"] == pytest.approx(20)
    assert figures["worst_iac_ua"] == pytest.approx(0.8 * figures["worst_iff_ua"])


@pytest.mark.parametrize("worst_first", [True, False])
def test_grid_worst_point_and_edges(worst_first):
    base = [
        (4e-6, 10e-6, 10e-6, -0.2e-6),
        (8e-6, 9.9e-6, 20e-6, 0.45e-6),
        (2e-6, 5e-6, 5e-6, 0.5e-6),
        (3e-6, 4.9e-6, 5e-6, 1.0e-6),
        (30e-6, 40e-6 * (1 + 1e-10), 20e-6, 0.25e-6),
        (30e-6, 41e-6, 20e-6, 5e-6),
    ]
    worst = (8e-6, 20e-6, 15e-6, 0.3e-6)
    rows = [worst] + base if worst_first else base + [worst]
    iac, iff, icomp, delta = np.array(rows).T

    figures = measure.transfer_error(iac, iff, icomp, iac * icomp / iff + delta)
    assert figures["transfer_error_ua"] == pytest.approx(0.3, rel=1e-9)
    assert figures["transfer_error_wide_ua"] == pytest.approx(0.5, rel=1e-9)
    assert figures["worst_iff_ua"] == pytest.approx(20)
    assert figures["worst_iac_ua"] == pytest.approx(8)
    assert figures["worst_icomp_ua"] == pytest.approx(15)


def test_grid_without_points_in_range_fails():
    grid = ideal_grid(feeds=(50e-6,))
    with pytest.raises(measure.MeasureError, match="no points"):
        measure.transfer_error(*grid.T)


# output offset

@pytest.mark.parametrize("low, high, offset, slope", [
    (4.1e-6, 8.1e-6, 0.1 / 0.84, 0.4),
    (3.95e-6, 7.85e-6, 0.05 / (1 - 0.39 ** 2), 0.39),
    (4.2e-6, 7.8e-6, 0.6 / (1 - 0.36 ** 2), 0.36),
])
def test_offset_known(low, high, offset, slope):
    figures = measure.output_offset(low, high)
    assert figures["offset_ua"] == pytest.approx(offset, rel=1e-9)
    assert figures["offset_slope"] == pytest.approx(slope, rel=1e-9)


def test_offset_low_point_clipped_fails(tmp_path):
    planted = -4.5e-6
    low, high = (max(0.0, 0.4 * icomp + planted) for icomp in (10e-6, 20e-6))
    write(tmp_path / "offset.txt", [low, high])

    result = run_cli("offset", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "offset.txt" in result.stderr
    assert "i_COMP = 10 uA" in result.stderr
    assert "slope" not in result.stderr


def test_offset_flat_slope_fails():
    with pytest.raises(measure.MeasureError, match="slope 0.1 is below"):
        measure.output_offset(4e-6, 5e-6)


# temperature drift

def drift_sweep(start=-40.0):
    temperature = np.linspace(start, 125.0, 34)
    return temperature, 4e-6 * (1 + 2e-4 * (temperature - 27))


def iac_sweep(temperature):
    return 2.0 - 3e-3 * (temperature - 27)


def test_drift_known(tmp_path, capsys):
    temperature, iout = drift_sweep()
    write(tmp_path / "drift.txt", np.column_stack([temperature, iout, iac_sweep(temperature)]))
    code, out, err = run_main(capsys, "drift", "--dir", tmp_path)
    assert code == 0, err
    figures = parse(out)
    assert figures["drift_pct"] == pytest.approx(1.96, rel=1e-6)
    assert figures["iac_v"] == pytest.approx(2.0, rel=1e-6)
    assert figures["iac_tc_mv_k"] == pytest.approx(-3.0, rel=1e-6)
    assert figures["iac_v_low"] == pytest.approx(2.0 - 3e-3 * 98, rel=1e-6)
    assert figures["iac_v_high"] == pytest.approx(2.0 + 3e-3 * 67, rel=1e-6)


def test_drift_without_iac_column_fails(tmp_path, capsys):
    write(tmp_path / "drift.txt", np.column_stack(drift_sweep()))
    code, out, err = run_main(capsys, "drift", "--dir", tmp_path)
    assert code != 0
    assert "drift.txt" in err


def test_drift_worst_when_cold():
    temperature = np.union1d(np.linspace(-40.0, 125.0, 34), [27.0])
    rise = temperature - 27
    iout = 4e-6 * (1 + np.where(rise < 0, -3e-4, 1e-4) * rise)
    figures = measure.temperature_drift(temperature, iout)
    assert figures["drift_pct"] == pytest.approx(2.01, rel=1e-6)


@pytest.mark.parametrize("start, passes", [(-39.6, True), (-39.4, False)])
def test_drift_range_edge(start, passes):
    temperature, iout = drift_sweep(start)
    if passes:
        measure.temperature_drift(temperature, iout)
    else:
        with pytest.raises(measure.MeasureError, match="does not cover"):
            measure.temperature_drift(temperature, iout)


def test_drift_negative_reference_fails():
    temperature, iout = drift_sweep()
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.temperature_drift(temperature, -iout)


# distortion

def tone(frequency, periods, seed=1):
    period = 1 / frequency
    steps = period / 2000 * np.random.default_rng(seed).uniform(0.5, 1.5, int(periods * 2000))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * frequency * time
    iout = (8e-6 + 7e-6 * np.sin(phase) + 0.07e-6 * np.sin(2 * phase + 0.3)
            + 0.035e-6 * np.sin(3 * phase + 1.1))
    return time, iout


def test_thd_known_tone():
    figures = measure.harmonic_distortion(*tone(10e3, 5.3))
    assert figures["thd_pct"] == pytest.approx(100 * math.hypot(0.01, 0.005), abs=1e-3)
    assert figures["fundamental_ua"] == pytest.approx(7, rel=1e-4)
    assert figures["dc_ua"] == pytest.approx(8, rel=1e-4)


def test_spectrum_known_tone():
    amplitudes = measure.harmonic_spectrum(*tone(10e3, 5.3))
    assert len(amplitudes) == measure.HIGHEST_HARMONIC + 1
    assert amplitudes[0] == pytest.approx(8e-6, rel=1e-4)
    assert amplitudes[1] == pytest.approx(7e-6, rel=1e-4)
    assert amplitudes[2] == pytest.approx(0.07e-6, rel=1e-3)
    assert amplitudes[3] == pytest.approx(0.035e-6, rel=1e-3)
    assert np.all(amplitudes[4:] < 1e-3 * 0.035e-6)


def test_spectrum_negative_dc_keeps_sign():
    time = np.linspace(0, 4e-4, 4001)
    amplitudes = measure.harmonic_spectrum(time, -2e-6 + 1e-6 * np.cos(2 * np.pi * 10e3 * time))
    assert amplitudes[0] == pytest.approx(-2e-6, rel=1e-6)
    assert amplitudes[1] == pytest.approx(1e-6, rel=1e-3)


def test_thd_frequency_option(tmp_path, capsys):
    write(tmp_path / "thd.txt", np.column_stack(tone(1e3, 2.5)))
    code, out, err = run_main(capsys, "thd", "--dir", tmp_path, "--freq", "1e3", "--periods", "2")
    assert code == 0, err
    assert parse(out)["thd_pct"] == pytest.approx(1.118, abs=2e-3)


def test_thd_short_record_fails():
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.harmonic_distortion(*tone(10e3, 3.5), periods=4)


# bandwidth

def low_pass(corner, gain=0.8):
    frequency = np.logspace(3, 9, 301)
    response = gain / (1 + 1j * frequency / corner)
    return np.column_stack((frequency, response.real, response.imag))


def test_bandwidth_single_pole():
    assert measure.corner_frequency(*low_pass(3.7e6).T) == pytest.approx(3.7e6, rel=2e-3)


@pytest.mark.parametrize("names", [("ac_1.txt", "ac_2.txt"), ("ac_2.txt", "ac_1.txt")])
def test_bandwidth_lowest_file(tmp_path, capsys, names):
    write(tmp_path / "ac_1.txt", low_pass(2.5e6))
    write(tmp_path / "ac_2.txt", low_pass(4e6, gain=1.2))
    code, out, err = run_main(capsys, "bandwidth", "--dir", tmp_path, "--files", *names)
    figures = parse(out)
    assert code == 0, err
    assert figures["bandwidth_mhz"] == pytest.approx(2.5, rel=2e-3)
    assert figures["bandwidth_ac_1_mhz"] == pytest.approx(2.5, rel=2e-3)
    assert figures["bandwidth_ac_2_mhz"] == pytest.approx(4, rel=2e-3)
    assert list(figures)[0] == "bandwidth_mhz"


def test_bandwidth_default_files(tmp_path, capsys):
    write(tmp_path / "ac_fast.txt", low_pass(6e6))
    write(tmp_path / "ac_slow.txt", low_pass(3e6))
    code, out, err = run_main(capsys, "bandwidth", "--dir", tmp_path)
    assert code == 0, err
    assert parse(out)["bandwidth_mhz"] == pytest.approx(3, rel=2e-3)


def test_bandwidth_never_falls_fails(tmp_path):
    write(tmp_path / "ac_1.txt", low_pass(10e9))
    result = run_cli("bandwidth", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ac_1.txt" in result.stderr and "never falls" in result.stderr


# loop gain

FOLLOWER_OHMS = 5e3
BASE_OHMS = 2e6
BASE_FARADS = 160e-15


def loop_gain(gain, poles):
    frequency = np.logspace(1, 10, 1801)
    response = gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    return frequency, response


def expected_margin(gain, poles):
    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / pole) for pole in poles)

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles), low


def break_impedances(frequency):
    source = np.full(frequency.shape, FOLLOWER_OHMS, dtype=complex)
    load = BASE_OHMS / (1 + 2j * np.pi * frequency * BASE_OHMS * BASE_FARADS)
    return source, load


def solve_break(loop, source, load, vinj, iinj):
    # the nodes of benches/loop.sp: the follower drives xb through source with an open-circuit
    # voltage -a v(xbi), the loads hang on xbi, vinj runs from xbi to xb and iinj feeds xbi;
    # the unknowns are v(xb), v(xbi) and i(vinj), the current from xbi through vinj to xb
    gain = loop * (source + load) / load
    matrix = np.zeros((len(loop), 3, 3), dtype=complex)
    matrix[:, 0] = np.column_stack((-1 / source, -gain / source, np.ones_like(loop)))
    matrix[:, 1] = np.column_stack((np.zeros_like(loop), -1 / load, -np.ones_like(loop)))
    matrix[:, 2] = (-1, 1, 0)
    right = np.zeros((len(loop), 3, 1), dtype=complex)
    right[:, 1, 0] = -iinj
    right[:, 2, 0] = vinj
    return np.linalg.solve(matrix, right)[:, :, 0].T


def injection_ratios(loop, frequency):
    source, load = break_impedances(frequency)
    xb, xbi, _ = solve_break(loop, source, load, vinj=1, iinj=0)
    voltage_ratio = -xb / xbi

    _, _, current = solve_break(loop, source, load, vinj=0, iinj=1)
    follower = -current
    loads = 1 + follower
    return voltage_ratio, -follower / loads


def write_ratio(path, frequency, ratio):
    return write(path, np.column_stack((frequency, ratio.real, ratio.imag)))


def write_injections(folder, share, gain, poles):
    frequency, loop = loop_gain(gain, poles)
    voltage_ratio, current_ratio = injection_ratios(loop, frequency)
    write_ratio(folder / f"loop_v_{share}.txt", frequency, voltage_ratio)
    write_ratio(folder / f"loop_i_{share}.txt", frequency, current_ratio)


def margin_of(frequency, response):
    return measure.phase_margin(frequency, response.real, response.imag)["phase_margin_deg"]


def test_injection_ratios_match_middlebrook():
    frequency, loop = loop_gain(1e4, (4e3, 6e7))
    source, load = break_impedances(frequency)
    voltage_ratio, current_ratio = injection_ratios(loop, frequency)
    np.testing.assert_allclose(voltage_ratio, loop * (1 + source / load) + source / load, rtol=1e-9)
    np.testing.assert_allclose(current_ratio, loop * (1 + load / source) + load / source, rtol=1e-9)


def test_double_injection_known_answer():
    gain, poles = 1e4, (4e3, 6e7)
    frequency, loop = loop_gain(gain, poles)
    voltage_ratio, current_ratio = injection_ratios(loop, frequency)
    margin, unity = expected_margin(gain, poles)

    combined = measure.double_injection(frequency, voltage_ratio, current_ratio)
    np.testing.assert_allclose(combined, loop, rtol=1e-9)
    figures = measure.phase_margin(frequency, combined.real, combined.imag)
    assert 58 < margin < 62
    assert figures["phase_margin_deg"] == pytest.approx(margin_of(frequency, loop), abs=1e-6)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert margin_of(frequency, voltage_ratio) > margin + 5


def test_double_injection_order_of_pair_is_free():
    frequency, loop = loop_gain(1e4, (4e3, 6e7))
    voltage_ratio, current_ratio = injection_ratios(loop, frequency)
    np.testing.assert_allclose(measure.double_injection(frequency, current_ratio, voltage_ratio),
                               loop, rtol=1e-9)


# each probe ratio read the wrong way round, or with its sign lost
@pytest.mark.parametrize("misread, message", [
    (lambda tv, ti: (1 / tv, ti), "voltage injection ratio .* not above 1"),
    (lambda tv, ti: (tv, 1 / ti), "current injection ratio .* not above 1"),
    (lambda tv, ti: (1 / tv, 1 / ti), "not above 1"),
    (lambda tv, ti: (tv, -ti), "current injection ratio phase"),
    (lambda tv, ti: (-tv, ti), "voltage injection ratio phase"),
])
def test_double_injection_misread_pair(misread, message):
    frequency, loop = loop_gain(1e4, (4e3, 6e7))
    voltage_ratio, current_ratio = misread(*injection_ratios(loop, frequency))
    wrong = measure.combine_injections(voltage_ratio, current_ratio)
    assert np.max(np.abs(wrong / loop - 1)) > 1
    with pytest.raises(measure.MeasureError, match=message):
        measure.double_injection(frequency, voltage_ratio, current_ratio)


def test_loop_two_pole(tmp_path, capsys):
    gain, poles = 1e4, (4e3, 6e7)
    write_injections(tmp_path, "0", gain, poles)
    margin, unity = expected_margin(gain, poles)

    code, out, err = run_main(capsys, "loop", "--dir", tmp_path)
    figures = parse(out)
    assert code == 0, err
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert figures["phase_margin_0_deg"] == figures["phase_margin_deg"]
    assert figures["voltage_margin_deg"] > margin + 5
    assert figures["voltage_margin_0_deg"] == figures["voltage_margin_deg"]


@pytest.mark.parametrize("shares", [("a", "b"), ("b", "a")])
def test_loop_worst_of_shares_in_both_orders(tmp_path, capsys, shares):
    narrow, wide = (4e3, 6e7), (4e3, 2e8)
    for share, poles in zip(shares, (narrow, wide)):
        write_injections(tmp_path, share, 1e4, poles)

    code, out, err = run_main(capsys, "loop", "--dir", tmp_path, "--shares", *shares)
    figures = parse(out)
    assert code == 0, err
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin(1e4, narrow)[0], abs=0.2)
    assert figures[f"phase_margin_{shares[0]}_deg"] == figures["phase_margin_deg"]
    assert figures[f"phase_margin_{shares[1]}_deg"] > figures["phase_margin_deg"] + 10
    assert list(figures)[0] == "phase_margin_deg"


def test_loop_without_files_fails(tmp_path):
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0
    assert "loop_v_" in result.stderr


def test_loop_old_single_file_fails(tmp_path):
    frequency, loop = loop_gain(1e4, (4e3, 6e7))
    write_ratio(tmp_path / "loop_0.txt", frequency, loop)
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no loop_v_" in result.stderr


@pytest.mark.parametrize("missing", ["loop_v_0.4.txt", "loop_i_0.4.txt"])
def test_loop_half_pair_fails(tmp_path, missing):
    for share in ("0", "0.4"):
        write_injections(tmp_path, share, 1e4, (4e3, 6e7))
    (tmp_path / missing).unlink()
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing}: file not found" in result.stderr


def test_loop_given_share_missing_fails(tmp_path):
    write_injections(tmp_path, "0", 1e4, (4e3, 6e7))
    result = run_cli("loop", "--dir", tmp_path, "--shares", "0", "0.8")
    assert result.returncode != 0
    assert "loop_v_0.8.txt: file not found" in result.stderr


def test_loop_share_given_twice_fails(tmp_path):
    write_injections(tmp_path, "0", 1e4, (4e3, 6e7))
    result = run_cli("loop", "--dir", tmp_path, "--shares", "0", "0")
    assert result.returncode != 0
    assert "given twice" in result.stderr


@pytest.mark.parametrize("keep", [slice(None, -1), slice(1, None), slice(None, None, 2)])
def test_loop_frequency_grids_differ_fails(tmp_path, keep):
    write_injections(tmp_path, "0", 1e4, (4e3, 6e7))
    path = tmp_path / "loop_i_0.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[keep]))
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop_i_0.txt: frequencies differ from loop_v_0.txt" in result.stderr


def test_loop_shifted_grid_fails(tmp_path):
    frequency, loop = loop_gain(1e4, (4e3, 6e7))
    voltage_ratio, current_ratio = injection_ratios(loop, frequency)
    write_ratio(tmp_path / "loop_v_0.txt", frequency, voltage_ratio)
    write_ratio(tmp_path / "loop_i_0.txt", frequency * 1.001, current_ratio)
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0
    assert "frequencies differ" in result.stderr


def test_loop_both_ratios_in_one_file_fails(tmp_path):
    frequency, loop = loop_gain(1e4, (4e3, 6e7))
    voltage_ratio, current_ratio = injection_ratios(loop, frequency)
    columns = (frequency, voltage_ratio.real, voltage_ratio.imag, current_ratio.real,
               current_ratio.imag)
    write(tmp_path / "loop_v_0.txt", np.column_stack(columns))
    write_ratio(tmp_path / "loop_i_0.txt", frequency, current_ratio)
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0
    assert "loop_v_0.txt: line 1 has 5 columns, expected 3" in result.stderr


def test_loop_ratio_files_read_inverted_fail(tmp_path):
    frequency, loop = loop_gain(1e4, (4e3, 6e7))
    voltage_ratio, current_ratio = injection_ratios(loop, frequency)
    write_ratio(tmp_path / "loop_v_0.txt", frequency, 1 / voltage_ratio)
    write_ratio(tmp_path / "loop_i_0.txt", frequency, 1 / current_ratio)
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not above 1" in result.stderr


def test_loop_unwraps_past_180():
    poles = (1e3, 1e5, 1e5)
    frequency, response = loop_gain(1e4, poles)
    margin, unity = expected_margin(1e4, poles)
    figures = measure.phase_margin(frequency, response.real, response.imag)
    assert margin < -30
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)


@pytest.mark.parametrize("gain, poles, message", [
    (-1000, (1e3, 5e6), "sign"),
    (0.5, (1e3, 5e6), "not above 1"),
    (1000, (1e3,), "never falls"),
])
def test_loop_bad_gain_fails(gain, poles, message):
    frequency, response = loop_gain(gain, poles)
    if len(poles) == 1:
        keep = frequency < 1e5
        frequency, response = frequency[keep], response[keep]
    with pytest.raises(measure.MeasureError, match=message):
        measure.phase_margin(frequency, response.real, response.imag)


# recovery

REFERENCE = 5e-6


def recovery_record():
    time = np.linspace(0, 200e-6, 20001)
    iout = np.full_like(time, REFERENCE)
    iout[time < 10e-6] = 0.0
    first = (time >= 10e-6) & (time < 60e-6)
    iout[first] = REFERENCE + 3e-6 * np.exp(-(time[first] - 10e-6) / 1e-6)
    iout[(time >= 60e-6) & (time < 100e-6)] = 15e-6
    second = (time >= 100e-6) & (time < 160e-6)
    iout[second] = REFERENCE - 2e-6 * np.exp(-(time[second] - 100e-6) / 2e-6)
    return time, iout


def write_recovery(folder, iout=None, ideal=5.1e-6):
    time, record = recovery_record()
    write(folder / "recovery.txt", np.column_stack((time, record if iout is None else iout)))
    write(folder / "recovery_ref.txt", [REFERENCE, ideal])


@pytest.mark.parametrize("windows", [("10e-6:59e-6", "100e-6:159e-6"),
                                     ("100e-6:159e-6", "10e-6:59e-6")])
def test_settle_exponential(tmp_path, capsys, windows):
    write_recovery(tmp_path)
    options = [part for window in windows for part in ("--window", window)]
    code, out, err = run_main(capsys, "settle", "--dir", tmp_path, *options)
    figures = parse(out)
    assert code == 0, err

    first, second = 1.0 * math.log(3 / 0.32), 2.0 * math.log(2 / 0.32)
    expected = (first, second) if windows[0].startswith("10e") else (second, first)
    assert figures["settle_us"] == pytest.approx(second, rel=1e-3)
    assert figures["settle_1_us"] == pytest.approx(expected[0], rel=1e-3)
    assert figures["settle_2_us"] == pytest.approx(expected[1], rel=1e-3)
    assert figures["powerup_peak_ua"] == pytest.approx(8.0, rel=1e-3)


def test_settle_quiet_window_is_zero():
    figures = measure.settling_times(*recovery_record(), REFERENCE, 0.32e-6, [(170e-6, 200e-6)])
    assert figures["settle_us"] == 0.0


def test_settle_latched_output_fails(tmp_path):
    time, _ = recovery_record()
    write_recovery(tmp_path, iout=np.full_like(time, 12e-6))
    result = run_cli("settle", "--dir", tmp_path, "--window", "10e-6:59e-6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "recovery.txt" in result.stderr and "did not settle" in result.stderr


def test_settle_reference_off_ideal_fails(tmp_path):
    write_recovery(tmp_path, ideal=8e-6)
    result = run_cli("settle", "--dir", tmp_path, "--window", "10e-6:59e-6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "recovery_ref.txt" in result.stderr and "normal state" in result.stderr


# trim dacs

UNIT = 62.5e-9
TRIM_RESISTANCE = 2000.0


def offset_dac(top_weight=64):
    code = np.arange(measure.OFFSET_CODES)
    top = code >= 64
    units_a = code - 64 * top + top_weight * top
    units_b = (63 - code % 64) + top_weight * ~top + 1
    return code, units_a * UNIT, units_b * UNIT


def gain_dac(copy=11.25e-6, unit=10e-6 / 1024):
    code = np.arange(measure.GAIN_CODES)
    return code, (256 - code) * unit, np.full(code.size, copy)


def write_trim(folder, offset=None, gain=None):
    code, current_a, current_b = offset or offset_dac()
    write(folder / "trim_offset.txt",
          np.column_stack((code, current_a, current_b, np.full(code.size, TRIM_RESISTANCE))))
    write(folder / "trim_gain.txt", np.column_stack(gain or gain_dac()))


def test_trim_ideal_dacs(tmp_path):
    write_trim(tmp_path)
    result = run_cli("trim", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    values = {}
    for name, value in lines:
        values.setdefault(name, []).append(float(value))

    assert values["offset_step"] == pytest.approx([1, 1], rel=1e-5)
    assert values["gain_step"] == pytest.approx([1, 1], rel=1e-5)
    assert values["offset_step_mv"] == pytest.approx([2 * UNIT * TRIM_RESISTANCE * 1e3], rel=1e-5)

    # the copy at the centre code is 11.25 - 1.25 = 10 uA, and a step is 1/1024 of it
    assert values["gain_step_pct"] == pytest.approx([100 / 1024], rel=1e-5)


def test_trim_top_bit_at_half_weight():
    figures = measure.offset_dac_steps(*offset_dac(top_weight=32), TRIM_RESISTANCE)
    smallest, largest = figures["offset_step"]

    # the full range shrinks from 254 to 190 units and 63 to 64 falls by 62
    assert smallest == pytest.approx(-62 / (190 / 127), rel=1e-9)
    assert largest == pytest.approx(2 / (190 / 127), rel=1e-9)
    assert figures["offset_worst_code"] == 64


def test_trim_missing_code_shows():
    code, dac, copy = gain_dac()
    dac[200:] += 10e-6 / 1024
    smallest, largest = measure.gain_dac_steps(code, dac, copy)["gain_step"]
    assert smallest == pytest.approx(0, abs=0.01)
    assert largest == pytest.approx(1, rel=0.01)


def test_trim_reversed_dac_shows_negative_steps():
    code, current_a, current_b = offset_dac()
    smallest, largest = measure.offset_dac_steps(code, current_b, current_a,
                                                 TRIM_RESISTANCE)["offset_step"]
    assert smallest == pytest.approx(-1) and largest == pytest.approx(-1)


@pytest.mark.parametrize("change, message", [
    (lambda data: tuple(column[:-1] for column in data), "not 0 to 127"),
    (lambda data: (data[0][::-1], data[1], data[2]), "in order"),
    (lambda data: (data[0], data[2] * 0 + UNIT, data[2] * 0), "no change"),
])
def test_trim_bad_offset_data_fails(change, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.offset_dac_steps(*change(offset_dac()), TRIM_RESISTANCE)


def test_trim_file_missing_fails(tmp_path):
    write_trim(tmp_path)
    (tmp_path / "trim_gain.txt").unlink()
    result = run_cli("trim", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "trim_gain.txt" in result.stderr


# command line

def test_cli_reads_signoff_dir(tmp_path):
    write(tmp_path / "dc_grid.txt", ideal_grid())
    result = run_cli("grid", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(parse(result.stdout)) == ["transfer_error_ua", "transfer_error_wide_ua",
                                          "worst_iff_ua", "worst_iac_ua", "worst_icomp_ua"]


def test_cli_without_folder_fails():
    result = run_cli("grid")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("kind, name, text, message", [
    ("grid", None, None, "not found"),
    ("offset", "offset.txt", "", "empty"),
    ("drift", "drift.txt", " -4.0e+01  4.0e-06 \n 2.7e+01  4.1e-06  1.0e+00 \n", "columns"),
    ("loop", "loop_v_0.txt", " 1.0e+01  1.0e+03  abc \n", "non-number"),
    ("thd", "thd.txt", " 0.0e+00  nan \n 1.0e-06  1.0e-06 \n", "nan"),
    ("drift", "drift.txt", " -4.0e+01  4.0e-06  2.2 \n 1.2e+02  4.1e-06  1.7 \n"
     " 2.7e+01  4.0e-06  2.0 \n", "not increasing"),
    ("bandwidth", "ac_1.txt", " 1.0e+03  1.0e+00  0.0e+00 \n", "at least 2"),
])
def test_cli_bad_files_fail(tmp_path, kind, name, text, message):
    if name is not None:
        (tmp_path / name).write_text(text)
    result = run_cli(kind, "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert (name or "dc_grid.txt") in result.stderr
    assert message in result.stderr
