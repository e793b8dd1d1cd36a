import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

UA = 1e-6
TEMPERATURE = 27.0
VT = fit.thermal_voltage(TEMPERATURE)
VDD = 3.3
VREF = 1.3

PAIRS = {"pair_n": 1.02, "pair_re": 20.0, "pair_beta": 700.0,
         "xo_gain": 0.999, "xo_offset": 1.2e-3, "xo_conductance": -5e-4,
         "s_gain": 0.9985, "s_offset": 2.5e-3, "s_conductance": -1.1e-3}
MIRRORS = {"tail1_ratio": 0.9995, "tail1_offset": 6e-9,
           "tail2_ratio": 0.9999, "tail2_comp_ratio": 0.9994, "tail2_offset": 4e-9,
           "tail3_ratio": 0.9998, "tail3_offset": 3e-10}
DIODES = {"iff": (5e-6, 0.59, 1.16), "ib": (5e-7, 0.55, 1.39), "icomp": (2.5e-6, 0.58, 1.17),
          "ibias": (2e-6, 0.57, 1.40)}
FOLLOWER = {"follower_current": 5.2e-6, "follower_beta": 730.0, "follower_vbe": 0.709,
            "xo_leakage": 3e-12, "clamp_current": 24.5e-6, "clamp_threshold": 0.42,
            "clamp_n": 1.03, "cxo": 1.64e-12}
LINE = {"iac_spec": 2.9e-5, "iac_vth": 0.59, "iac_n": 1.16, "iac_standing": 1.95e-6,
        "iac_vth_tc": -4e-4, "iac_n_tc": 2e-3, "iac_spec_exponent": 3.9,
        "line_gain": 1.0025, "line_offset": 1.5e-9}
OUTPUT = {"mirror_gain": 0.9996, "mirror_square": 74.0, "mirror_offset": 3.4e-9,
          "mirror_conductance": -9e-9, "diode_vsg": 0.59, "diode_slope": 49.0,
          "standing_current": 1e-6}


def close(found, expected, relative=1e-4, absolute=1e-12):
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=relative, abs=absolute), key


# block curves made from known parameters

def ota_rows(p=PAIRS):
    rows = []
    for shift in (0.55, 0.85, -0.6, -0.9):
        name = "xo" if shift > 0 else "s"
        vout = VREF + shift if shift > 0 else VDD + shift
        for tail in np.array([2.5, 5, 10, 20, 30, 45]) * UA:
            d = np.round(np.arange(-0.15, 0.1501, 0.005), 6)
            iout = fit.pair_current(d, tail, vout, p[f"{name}_gain"], p["pair_n"], p["pair_re"],
                                    p[f"{name}_offset"], p[f"{name}_conductance"], VT)
            share = fit.pair_share(d, 2 * p["pair_n"] * VT, p["pair_re"] * tail)
            base = tail / (p["pair_beta"] + 1) / 2
            for index in range(d.size):
                rows.append([d[index], shift, tail, vout, iout[index], base * (1 - share[index]),
                             base * (1 + share[index]), tail])
    return np.array(rows)


def input_mirror_rows(p=MIRRORS):
    held = {"iff": 20 * UA, "ib": 2.5 * UA, "icomp": 10 * UA}
    sweeps = {"iff": np.arange(0, 45.5, 1) * UA, "ib": np.arange(0.5, 5.01, 0.25) * UA,
              "icomp": np.arange(0, 25.5, 1) * UA}
    rows = []
    for name, values in sweeps.items():
        for value in values:
            currents = dict(held, **{name: value})
            iff, ib, icomp = currents["iff"], currents["ib"], currents["icomp"]
            tails = [p["tail1_ratio"] * iff + p["tail1_offset"],
                     p["tail2_ratio"] * ib + p["tail2_comp_ratio"] * icomp + p["tail2_offset"],
                     p["tail3_ratio"] * ib + p["tail3_offset"]]
            ports = [fit.diode_voltage(max(currents[port], 1e-12), *DIODES[port], VT)
                     for port in ("iff", "ib", "icomp")]
            rows.append([value, iff, ib, icomp] + tails + ports)
    return np.array(rows)


def follower_rows(p=FOLLOWER):
    vxo = np.arange(VREF + 0.4, VREF + 1.5, 0.005)
    vxb = vxo - p["follower_vbe"]
    d = vxb - VREF
    ixo = (p["follower_current"] / (p["follower_beta"] + 1) + p["xo_leakage"]
           + fit.clamp_current(d, p["clamp_current"], p["clamp_threshold"], p["clamp_n"], VT))
    return np.column_stack([vxo, np.full(vxo.size, VREF), ixo, vxb, np.full(vxo.size, 130e-6)])


def output_mirror_rows(p=OUTPUT):
    rows = []
    for vout in (0, 0.16, 0.32):
        drawn = np.arange(0, 22.01, 0.5) * UA
        iout = fit.mirror_output(drawn, vout, p["mirror_gain"], p["mirror_square"],
                                 p["mirror_offset"], p["mirror_conductance"])
        vs = VDD - fit.diode_level(drawn, p["diode_vsg"], p["diode_slope"], p["standing_current"])
        rows += [[drawn[i], vout, iout[i], vs[i], 104e-6 + drawn[i]] for i in range(drawn.size)]
    return np.array(rows)


def pin_level(current, temperature, p=LINE, standing=None):
    standing = p["iac_standing"] if standing is None else standing
    return fit.pin_voltage(current + standing, temperature, TEMPERATURE, p["iac_spec"],
                           p["iac_vth"], p["iac_n"], p["iac_vth_tc"], p["iac_n_tc"],
                           p["iac_spec_exponent"])


def line_input_rows(p=LINE):
    iac = np.arange(0, 62.01, 0.5) * UA
    ixo = p["line_gain"] * iac + p["line_offset"]
    return np.column_stack([iac, np.full(iac.size, p["iac_standing"]), ixo,
                            pin_level(iac, TEMPERATURE, p), 109e-6 + 2 * iac])


def line_input_temperature_rows(p=LINE):
    rows = []
    for temperature in (-40.0, 27.0, 125.0):
        iac = np.arange(0, 62.01, 1) * UA
        rows.append(np.column_stack([iac, np.full(iac.size, temperature),
                                     np.full(iac.size, p["iac_standing"]),
                                     pin_level(iac, temperature, p)]))
    return np.vstack(rows)


def bias_rows():
    ibias = np.arange(5, 15.01, 0.25) * UA
    port = fit.diode_voltage(ibias, *DIODES["ibias"], VT)
    return np.column_stack([ibias, VREF + 0.01 * (ibias / UA - 10), np.full(ibias.size, VREF + 0.42),
                            port, 101e-6 * ibias / (10 * UA)])


def test_pairs_give_back_their_parameters():
    close(fit.fit_pairs(ota_rows(), VT), PAIRS, relative=1e-4)


def test_pairs_tell_degeneration_from_ideality():
    other = dict(PAIRS, pair_re=35.0, pair_n=1.0)
    close(fit.fit_pairs(ota_rows(other), VT), other, relative=1e-4)


def test_input_mirror_gives_back_ratios_and_diodes():
    found = fit.fit_input_mirror(input_mirror_rows(), VT)
    close(found, MIRRORS, relative=1e-6, absolute=1e-13)
    for port in ("iff", "ib", "icomp"):
        spec, vth, slope = DIODES[port]
        close(found, {f"{port}_spec": spec, f"{port}_vth": vth, f"{port}_n": slope}, relative=1e-4)


def test_follower_gives_back_beta_leakage_and_clamp():
    rows = follower_rows()
    leakage, sink = FOLLOWER["xo_leakage"], FOLLOWER["follower_current"]
    found = fit.fit_follower(rows, leakage, sink, FOLLOWER["cxo"], VT)
    close(found, FOLLOWER, relative=1e-3)


def test_output_mirror_gives_back_gain_and_diode():
    found = fit.fit_output_mirror(output_mirror_rows(), VDD)
    close(found, {key: OUTPUT[key] for key in
                  ("mirror_gain", "mirror_square", "mirror_offset", "mirror_conductance")},
          relative=1e-6, absolute=1e-15)
    # the standing current is found on a grid of 400 steps from 10 nA to 30 uA
    close(found, {key: OUTPUT[key] for key in ("diode_vsg", "diode_slope", "standing_current")},
          relative=2e-2)


def test_bias_gives_back_vref_and_port():
    parameters, supply = fit.fit_bias(bias_rows(), VT)
    assert parameters["vref"] == pytest.approx(VREF)
    assert supply == pytest.approx(101e-6)
    spec, vth, slope = DIODES["ibias"]
    close(parameters, {"ibias_spec": spec, "ibias_vth": vth, "ibias_n": slope}, relative=1e-4)


def test_line_input_gives_back_pin_and_copy():
    parameters, supply = fit.fit_line_input(line_input_rows(), line_input_temperature_rows(),
                                            TEMPERATURE)
    close(parameters, {key: LINE[key] for key in
                       ("iac_spec", "iac_vth", "iac_n", "iac_standing", "line_gain", "line_offset")},
          relative=1e-4, absolute=1e-15)
    close(parameters, {key: LINE[key] for key in ("iac_vth_tc", "iac_n_tc", "iac_spec_exponent")},
          relative=1e-3)
    assert parameters["fit_temperature"] == TEMPERATURE
    assert supply == pytest.approx(109e-6 - LINE["line_offset"] - 2 * LINE["iac_standing"])


def test_line_input_needs_three_temperatures():
    rows = line_input_temperature_rows()
    with pytest.raises(fit.FitError, match="3 temperatures"):
        fit.fit_line_input(line_input_rows(), rows[rows[:, 1] != 125], TEMPERATURE)


def write_blocks(folder):
    tables = {
        "ota.txt": ota_rows(),
        "input_mirror.txt": input_mirror_rows(),
        "follower.txt": follower_rows(),
        "output_mirror.txt": output_mirror_rows(),
        "bias.txt": bias_rows(),
        "line_input.txt": line_input_rows(),
        "line_input_temp.txt": line_input_temperature_rows(),
    }
    for name, rows in tables.items():
        text = "".join(" " + "  ".join(f"{value: .12e}" for value in row) + "\n" for row in rows)
        (folder / name).write_text(text)
    (folder / "follower_ac.txt").write_text(f"cxo = {FOLLOWER['cxo']:.10e}\n")
    (folder / "follower_off.txt").write_text(
        f"ileak = {FOLLOWER['xo_leakage']:.10e}\nisink = {FOLLOWER['follower_current']:.10e}\n")


def test_fit_blocks_reads_every_file(tmp_path):
    write_blocks(tmp_path)
    found = fit.fit_blocks(tmp_path, TEMPERATURE, VDD)
    close(found, PAIRS, relative=1e-4)
    close(found, MIRRORS, relative=1e-6, absolute=1e-13)
    close(found, {"line_gain": LINE["line_gain"], "iac_vth": LINE["iac_vth"]}, relative=1e-4)
    assert found["vref"] == pytest.approx(VREF)
    card = fit.model_card(found)
    assert card.startswith(".model lunmd_fit lunmd\n")
    assert "+ pair_re=" in card


@pytest.mark.parametrize("name", ["ota.txt", "input_mirror.txt", "follower.txt",
                                  "output_mirror.txt", "bias.txt", "follower_off.txt",
                                  "line_input.txt", "line_input_temp.txt"])
def test_missing_block_output_names_the_file(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match=name):
        fit.fit_blocks(tmp_path, TEMPERATURE, VDD)


@pytest.mark.parametrize("name, text", [
    ("ota.txt", " 1 2 3\n"),
    ("input_mirror.txt", " 1 2 3 4 5 6 7 8 9 nope\n"),
    ("follower_ac.txt", "capacitance is 1.6 pF\n"),
    ("follower_off.txt", "ileak = 3e-12\n"),
])
def test_garbled_block_output_names_the_file(tmp_path, name, text):
    write_blocks(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(measure.MeasureError, match=name):
        fit.fit_blocks(tmp_path, TEMPERATURE, VDD)


# fitted figures of the fit and model benches

def test_fitted_figures_of_known_tails():
    figures = fit.fitted_figures(dict(PAIRS, **MIRRORS))

    # tail3 - tail2 = (0.9998 - 0.9999) 2.5 uA + 0.3 nA - 4 nA = -3.95 nA, of 2.5 uA
    assert figures["ib_mismatch_pct"] == pytest.approx(-0.158)
    assert figures["pair_re_ohm"] == PAIRS["pair_re"]
    assert figures["pair_n"] == PAIRS["pair_n"]
    assert figures["pair_beta"] == PAIRS["pair_beta"]


def test_fitted_figures_of_a_wide_tail3_copy():
    # one finger of OTA2's I_B copy on OTA3's: 1.5 I_B against 0.5 I_B, and the offsets' -3.7 nA
    tails = dict(MIRRORS, tail2_ratio=0.5, tail3_ratio=1.5)
    figures = fit.fitted_figures(dict(PAIRS, **tails))
    assert figures["ib_mismatch_pct"] == pytest.approx(99.852)


@pytest.mark.parametrize("name", ["tail2_offset", "tail3_ratio", "pair_beta"])
def test_fitted_figures_without_a_parameter_fail(name):
    parameters = dict(PAIRS, **MIRRORS)
    del parameters[name]
    with pytest.raises(fit.FitError, match=name):
        fit.fitted_figures(parameters)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.9998x", None])
def test_fitted_figures_of_a_garbled_parameter_fail(value):
    parameters = {**PAIRS, **MIRRORS, "tail3_ratio": value}
    with pytest.raises(fit.FitError, match="tail3_ratio"):
        fit.fitted_figures(parameters)


def fit_command(tmp_path, monkeypatch, capsys, blocks=write_blocks):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_TEMP", TEMPERATURE),
                        ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    ran = []

    def run_blocks(folder, header, netlist):
        ran.append((header, netlist))
        folder.mkdir(parents=True)
        blocks(folder)

    monkeypatch.setattr(run, "run_blocks", run_blocks)
    monkeypatch.setattr(run, "ngspice", lambda *args, **kwargs: pytest.fail("grid simulated"))
    status = run.main(["fit"])
    assert ran == [("header.spice", "netlist.spice")]
    return status, capsys.readouterr()


def test_fit_command_prints_the_fitted_figures(tmp_path, monkeypatch, capsys):
    status, output = fit_command(tmp_path, monkeypatch, capsys)
    assert status == 0, output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert sorted(printed) == ["ib_mismatch_pct", "pair_beta", "pair_n", "pair_re_ohm"]
    assert float(printed["ib_mismatch_pct"]) == pytest.approx(-0.158, rel=1e-4)
    assert float(printed["pair_re_ohm"]) == pytest.approx(PAIRS["pair_re"], rel=1e-4)
    assert (tmp_path / "lunmd_fit.model").read_text().startswith(".model lunmd_fit lunmd\n")


def test_fit_command_without_a_block_output_fails(tmp_path, monkeypatch, capsys):
    def without_mirror(folder):
        write_blocks(folder)
        (folder / "input_mirror.txt").unlink()

    status, output = fit_command(tmp_path, monkeypatch, capsys, without_mirror)
    assert status == 1
    assert output.out == ""
    assert "input_mirror.txt" in output.err


def test_fit_command_with_a_garbled_block_output_fails(tmp_path, monkeypatch, capsys):
    def garbled_mirror(folder):
        write_blocks(folder)
        (folder / "input_mirror.txt").write_text(" 1 2 3 4 5 6 7 8 9 nope\n")

    status, output = fit_command(tmp_path, monkeypatch, capsys, garbled_mirror)
    assert status == 1
    assert output.out == ""
    assert "input_mirror.txt" in output.err


def test_ota_fit_fails_without_enough_points(tmp_path):
    rows = ota_rows()
    rows = rows[rows[:, 1] > 0]
    with pytest.raises(fit.FitError, match="output at s"):
        fit.fit_pairs(rows, VT)


# model against transistors

def grid(error=lambda iac, iff, icomp: 0 * iac):
    rows = []
    for iff in np.array([40, 20, 10, 5]) * UA:
        for icomp in np.array([20, 15, 10, 5, 0]) * UA:
            iac = np.arange(41) * 0.02 * iff
            iout = iac * icomp / iff + error(iac, iff, icomp)
            rows += list(zip(iac, np.full(41, iff), np.full(41, icomp), iout))
    return tuple(np.array(rows).T)


def test_identical_grids_agree():
    transistor = grid(lambda iac, iff, icomp: 50e-9 * iac / iff)
    assert fit.agreement(transistor, transistor)["agreement_pct"] == 0


def test_planted_slope_error_moves_agreement_by_its_size():
    transistor = grid(lambda iac, iff, icomp: -30e-9 * np.sin(iac / iff))
    iac, iff, icomp, iout = transistor
    model = (iac, iff, icomp, iout + 0.05 * iac * icomp / iff)
    figures = fit.agreement(model, transistor)

    # 5 % of the full-scale 16 uA output is 0.8 uA, 5 % of 16 uA
    assert figures["agreement_pct"] == pytest.approx(5.0)
    assert figures["worst_iac_ua"] == pytest.approx(0.8 * figures["worst_iff_ua"])
    assert figures["worst_icomp_ua"] == pytest.approx(20)


def test_agreement_judges_iff_10_to_40_only():
    transistor = grid()
    iac, iff, icomp, iout = transistor
    model = (iac, iff, icomp, iout + np.where(iff < 10 * UA, 0.4 * UA, 0.08 * UA))
    figures = fit.agreement(model, transistor)
    assert figures["agreement_pct"] == pytest.approx(0.5)
    assert figures["agreement_wide_pct"] == pytest.approx(2.5)


def test_grids_of_other_points_fail():
    transistor = grid()
    iac, iff, icomp, iout = transistor
    with pytest.raises(fit.FitError, match="i_comp"):
        fit.agreement((iac, iff, icomp * 1.01, iout), transistor)
    with pytest.raises(fit.FitError, match="points"):
        fit.agreement(tuple(column[:-1] for column in transistor), transistor)


# line cycle

def test_cycle_distortion_reads_a_set_harmonic():
    time = np.linspace(0, 0.04, 8001)
    phase = 2 * np.pi * 50 * time
    line = np.sin(phase) + 0.02 * np.sin(3 * phase)
    figures = measure.cycle_distortion(time, 7.5e-6 * np.abs(line), 50, 2)
    assert figures["thd_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["fundamental_ua"] == pytest.approx(7.5, rel=1e-3)


def test_cycle_distortion_of_a_clean_rectified_sine_is_nil():
    time = np.linspace(0, 0.04, 8001)
    iout = 7.5e-6 * np.abs(np.sin(2 * np.pi * 50 * time))
    assert measure.cycle_distortion(time, iout, 50, 2)["thd_pct"] < 1e-3


def rectified_line(step, pin=0.52, peak=120.2, resistance=16e6):
    time = np.arange(0, 0.04 + step / 2, step)
    line = peak * np.abs(np.sin(2 * np.pi * 50 * time))
    return time, np.maximum(line - pin, 0) / resistance


@pytest.mark.parametrize("step", [5e-6, 1e-6])
def test_dead_zone_of_a_rectified_line_through_the_pin(step):
    # the line is below the pin for asin(0.52 / 120.2) / (2 pi 50) on each side of a crossing
    width = 2 * np.arcsin(0.52 / 120.2) / (2 * np.pi * 50)
    figures = measure.dead_zone(*rectified_line(step), 50)
    assert figures["dead_zone_us"] == pytest.approx(width * 1e6, abs=0.01)


def test_dead_zone_is_nil_where_i_ac_stays_on():
    time, iac = rectified_line(2e-6)
    assert measure.dead_zone(time, iac + 1e-9, 50)["dead_zone_us"] == 0


def test_dead_zone_needs_a_whole_crossing():
    time, iac = rectified_line(2e-6)
    inside = time <= 10e-3
    with pytest.raises(measure.MeasureError, match="no whole zero crossing"):
        measure.dead_zone(time[inside], iac[inside], 50)


def test_cycle_shorter_than_one_cycle_fails():
    time = np.linspace(0, 0.015, 3001)
    iout = np.abs(np.sin(2 * np.pi * 50 * time))
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.cycle_distortion(time, iout, 50, 1)


# the verilog-a model, compiled with openvaf and run in ngspice

IB = 2.5 * UA
FULL_SCALE_IFF = 20 * UA
FULL_SCALE_ICOMP = 20 * UA

# clamp, leakage and base currents off and xo_conductance zero, so that ota1's share follows
# from i_ac directly and the output has a closed form
CARD = dict(PAIRS, pair_beta=1e9, xo_conductance=0.0)
CARD.update(MIRRORS)
CARD.update(FOLLOWER, follower_beta=1e9, xo_leakage=0.0, clamp_current=0.0)
CARD.update(OUTPUT)
CARD.update(LINE, line_gain=1.0, line_offset=0.0, fit_temperature=TEMPERATURE)
for port, (spec, vth, slope) in DIODES.items():
    CARD.update({f"{port}_spec": spec, f"{port}_vth": vth, f"{port}_n": slope})
CARD.update(vref=VREF, ibias_nominal=10 * UA, quiescent_current=100 * UA, floor_width=1e-9)

IDEAL = dict(CARD, pair_n=1.0, pair_re=0.0, xo_gain=1.0, xo_offset=0.0, s_gain=1.0, s_offset=0.0,
             s_conductance=0.0, mirror_gain=1.0, mirror_square=0.0, mirror_offset=0.0,
             mirror_conductance=0.0, tail1_ratio=1.0, tail1_offset=0.0, tail2_ratio=1.0,
             tail2_comp_ratio=1.0, tail2_offset=0.0, tail3_ratio=1.0, tail3_offset=0.0)


def expected_output(card, iac, iff, icomp, temperature=TEMPERATURE, part=None):
    part = part or {}
    vt = fit.thermal_voltage(temperature)
    ptat = (temperature + fit.ZERO_CELSIUS) / (27 + fit.ZERO_CELSIUS)
    offsets = [part.get(f"ota{number}_input_offset", 0) * ptat for number in (1, 2, 3)]
    tail1 = card["tail1_ratio"] * iff + card["tail1_offset"]
    tail2 = (card["tail2_ratio"] * IB + (1 + part.get("gain_error", 0)) * card["tail2_comp_ratio"]
             * icomp + card["tail2_offset"])
    tail3 = card["tail3_ratio"] * IB + card["tail3_offset"]
    vt2 = 2 * card["pair_n"] * vt

    # ota1 sinks i_ac, which sets its share and so the level of xb
    share1 = (iac + tail1 * card["xo_offset"]) / (card["xo_gain"] * tail1)
    level = vt2 * np.arctanh(share1) + card["pair_re"] * tail1 * share1 + offsets[0]
    share2 = fit.pair_share(level - offsets[1], vt2, card["pair_re"] * tail2)
    share3 = fit.pair_share(level - offsets[2], vt2, card["pair_re"] * tail3)

    width = card["floor_width"]
    drawn = card["s_gain"] * (tail2 * share2 - tail3 * share3)
    vs = VDD - card["diode_vsg"] - card["diode_slope"] * np.sqrt(
        width * fit.softplus(drawn / width) + card["standing_current"])
    drawn = drawn - (tail2 + tail3) * (card["s_offset"] + card["s_conductance"] * vs)
    iout = fit.mirror_output(drawn, 0.0, card["mirror_gain"], card["mirror_square"],
                             card["mirror_offset"], card["mirror_conductance"])
    return width * fit.softplus(iout / width)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    path = tmp_path_factory.mktemp("openvaf") / "lunmd.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "lunmd.va"), "-o", str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and path.is_file(), result.stderr
    return path


def simulate(folder, compiled, card, part=None, temperature=TEMPERATURE,
             iff=FULL_SCALE_IFF, icomp=FULL_SCALE_ICOMP):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lunmd_fit.model").write_text(fit.model_card(card))
    (folder / "lunmd_model.spice").write_text(run.model_wrapper(folder / "lunmd_fit.model"))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{compiled}'\n")

    trim = " ".join(["0"] * 22)
    given = " ".join(f"{name}={value}" for name, value in (part or {}).items())
    stop = 0.8 * iff
    (folder / "run.sp").write_text(f"""lunmd model at one part
.include lunmd_model.spice
.option reltol=1e-7 abstol=1e-16 vntol=1e-10
.temp {temperature}
vdd vdd 0 {VDD}
xdut iac icomp iff ib ibias 0 out vdd 0 {trim} lunmd {given}
iiac 0 iac 0
iicomp 0 icomp {icomp}
iiff 0 iff {iff}
iib 0 ib {IB}
iibias 0 ibias {10 * UA}
vout out 0 0
.control
set wr_singlescale
dc iiac 0 {stop} {stop / 20}
wrdata model.txt i(vout) v(iac)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if line.lower().startswith(("error", "fatal"))]
    assert result.returncode == 0 and not errors, errors or result.stderr[-400:]
    return measure.read_columns(folder / "model.txt", 3).T


@pytest.mark.parametrize("part", [None, {name: 0 for name in run.PART_PARAMETERS}])
def test_model_without_part_parameters_is_the_fit(tmp_path, compiled, part):
    iac, iout, _ = simulate(tmp_path, compiled, CARD, part)
    expected = expected_output(CARD, iac, FULL_SCALE_IFF, FULL_SCALE_ICOMP)
    assert iout == pytest.approx(expected, rel=1e-6, abs=1e-13)


def test_model_gain_error_raises_full_scale(tmp_path, compiled):
    _, plain, _ = simulate(tmp_path / "plain", compiled, CARD)
    _, raised, _ = simulate(tmp_path / "raised", compiled, CARD, {"gain_error": 0.01})
    assert raised[-1] / plain[-1] == pytest.approx(1.01, abs=2e-4)


@pytest.mark.parametrize("temperature", [27.0, 125.0])
def test_model_offset_of_ota1_against_ota2(tmp_path, compiled, temperature):
    offset = 0.5e-3
    iac, shifted, _ = simulate(tmp_path, compiled, IDEAL, {"ota1_input_offset": offset},
                               temperature=temperature)
    x = iac / FULL_SCALE_IFF
    change = shifted - FULL_SCALE_ICOMP * x

    # i_comp (V1 - V2) / 2 V_T at i_ac = 0, the same at every temperature because the offset
    # and V_T are both proportional to absolute temperature
    at_zero = FULL_SCALE_ICOMP * np.tanh(offset / (2 * VT))
    assert change[0] == pytest.approx(at_zero, rel=1e-5)

    # first order in the offset, so within X (V1 - V2) / 2 V_T, below 1 %, of the shape
    assert change == pytest.approx(at_zero * (1 - x ** 2), rel=0.01)
    expected = expected_output(IDEAL, iac, FULL_SCALE_IFF, FULL_SCALE_ICOMP, temperature,
                               {"ota1_input_offset": offset})
    assert shifted == pytest.approx(expected, rel=1e-6, abs=1e-13)


def test_model_offsets_of_ota2_and_ota3(tmp_path, compiled):
    part = {"ota2_input_offset": -0.3e-3, "ota3_input_offset": 0.2e-3, "gain_error": -0.02}
    iac, iout, _ = simulate(tmp_path, compiled, CARD, part)
    expected = expected_output(CARD, iac, FULL_SCALE_IFF, FULL_SCALE_ICOMP, part=part)
    assert iout == pytest.approx(expected, rel=1e-6, abs=1e-13)


@pytest.mark.parametrize("temperature", [27.0, -40.0, 125.0])
def test_model_pin_holds_the_standing_current(tmp_path, compiled, temperature):
    iac, _, pin = simulate(tmp_path, compiled, CARD, temperature=temperature)
    # the standing current is proportional to absolute temperature, as the ptat sources give it
    ptat = (temperature + fit.ZERO_CELSIUS) / (TEMPERATURE + fit.ZERO_CELSIUS)
    assert pin == pytest.approx(pin_level(iac, temperature, standing=ptat * LINE["iac_standing"]),
                                abs=1e-6)


def test_model_copy_of_i_ac_into_xo(tmp_path, compiled):
    card = dict(CARD, line_gain=1.004, line_offset=20e-9)
    iac, iout, _ = simulate(tmp_path, compiled, card)
    copy = card["line_gain"] * iac + card["line_offset"]
    expected = expected_output(card, copy, FULL_SCALE_IFF, FULL_SCALE_ICOMP)
    assert iout == pytest.approx(expected, rel=1e-6, abs=1e-13)
