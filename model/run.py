#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import measure  # noqa: E402

BLOCKS = ["bias", "input_mirror", "ota", "follower", "output_mirror", "line_input"]
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TOP_INCLUDE = ".include circuits/lunmd.spice"
SIMULATION_MINUTES = 20
FALLBACK = "Transient op started"
LINE_FREQUENCY = 50.0
CYCLE_PERIODS = 2
PART_PARAMETERS = ["ota1_input_offset", "ota2_input_offset", "ota3_input_offset", "gain_error"]


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set, run through signoff")
    return value


def spiceinit(folder, model=None):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{kit / name}'" for name in KIT_OSDI]
    if model:
        lines.append(f"osdi '{model}'")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(title, includes, body):
    lines = [title] + [f".include {path}" for path in includes] + [body]
    return "\n".join(lines)


def ngspice(folder, text, model=None):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, model)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_MINUTES * 60)
    except FileNotFoundError:
        raise RunError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{log}: no result within {SIMULATION_MINUTES} minutes") from None

    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise RunError(f"{log}: {detail}")

    # ngspice falls back to a transient when gmin and source stepping fail, and its answer
    # is not trusted: one such point at -40 C read 18 nA off the same point found by newton
    if any(FALLBACK in line for line in lines):
        raise RunError(f"{log}: an operating point converged only by the transient fallback "
                       f"({FALLBACK})")


def split_title(path):
    text = Path(path).read_text()
    title, _, body = text.partition("\n")
    return title, body


# blocks at this corner, from the cells that signoff hands over

def run_blocks(folder, header, netlist):
    for block in BLOCKS:
        title, body = split_title(ROOT / "model" / "blocks" / f"{block}.sp")
        ngspice(folder / block, deck(title, [header, netlist], body))
    for block in BLOCKS:
        for path in (folder / block).glob("*.txt"):
            (folder / path.name).write_bytes(path.read_bytes())


def fit_corner(folder):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    blocks = folder / "blocks"
    run_blocks(blocks, header, netlist)
    parameters = fit.fit_blocks(blocks, temperature, vdd)
    card = folder / "lunmd_fit.model"
    card.write_text(fit.model_card(parameters))
    return parameters, card


def run_fit(folder):
    parameters, _ = fit_corner(folder)
    return fit.fitted_figures(parameters)


def build_model(folder):
    parameters, card = fit_corner(folder)

    compiled = folder / "lunmd.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "lunmd.va"), "-o", str(compiled)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not compiled.is_file():
        raise RunError(f"openvaf failed on model/lunmd.va: {result.stderr.strip()[-400:]}")

    wrapper = folder / "lunmd_model.spice"
    wrapper.write_text(model_wrapper(card))
    return parameters, compiled, wrapper


# the trim pins are not modelled. A part's mismatch and trim are given as offsets and a gain
# error on its instance (xdut ... lunmd ota2_input_offset=0.4m), and a plain instance is the fit.
def model_wrapper(card):
    defaults = " ".join(f"{name}=0" for name in PART_PARAMETERS)
    passed = " ".join(f"{name}={{{name}}}" for name in PART_PARAMETERS)
    return (
        "* lunmd model wrapper, written by model/run.py\n"
        f".include {card}\n"
        ".subckt lunmd iac icomp iff ib ibias iptat out vdd vss\n"
        "+ t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6\n"
        "+ t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6\n"
        "+ gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7\n"
        f"+ {defaults}\n"
        f"nmodel iac icomp iff ib ibias out vdd vss lunmd_fit {passed}\n"
        ".ends lunmd\n")


def grid_deck(top):
    title, body = split_title(ROOT / "benches" / "dc_grid.sp")
    if TOP_INCLUDE not in body:
        raise RunError(f"benches/dc_grid.sp: no line '{TOP_INCLUDE}' to replace")
    return title, body.replace(TOP_INCLUDE, f".include {top}")


def run_model(folder):
    parameters, compiled, wrapper = build_model(folder)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    title, body = grid_deck(ROOT / "circuits" / "lunmd.spice")
    ngspice(folder / "grid_transistor", deck(title, [header, netlist], body))
    title, body = grid_deck(wrapper)
    ngspice(folder / "grid_model", deck(title, [header], body), compiled)

    model = fit.read_grid(folder / "grid_model" / "dc_grid.txt")
    transistor = fit.read_grid(folder / "grid_transistor" / "dc_grid.txt")
    figures = fit.agreement(model, transistor)
    figures.update(fit.fitted_figures(parameters))
    return figures


def run_cycle(folder, line):
    iff = environment("SIGNOFF_IFF")
    _, compiled, wrapper = build_model(folder)
    header = environment("SIGNOFF_HEADER")

    conditions = folder / "cycle_conditions.spice"
    conditions.write_text(f".param line={line} iffv={iff}\n")
    title, body = split_title(ROOT / "benches" / "cycle.sp")
    text = deck(title, [header, wrapper, conditions], body)
    ngspice(folder / "cycle", text, compiled)

    path = folder / "cycle" / "cycle.txt"
    time, iac, iout = measure.read_columns(path, 3).T
    (folder / "cycle.txt").write_bytes(path.read_bytes())
    figures = measure.measure_file(path, measure.cycle_distortion, time, iout,
                                   LINE_FREQUENCY, CYCLE_PERIODS)
    figures.update(measure.measure_file(path, measure.dead_zone, time, iac, LINE_FREQUENCY))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog-A model of lunmd, fitted at one corner")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kinds.add_parser("fit", help="fit the blocks alone and print the fitted figures")
    kinds.add_parser("model", help="fit, compile and compare with the transistors on the grid")
    cycle = kinds.add_parser("cycle", help="fit, compile and run the model over a line cycle")
    cycle.add_argument("--line", type=float, default=85.0, help="line voltage, V rms (default 85)")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        if args.kind == "fit":
            figures = run_fit(folder)
        elif args.kind == "model":
            figures = run_model(folder)
        else:
            line = float(os.environ.get("SIGNOFF_LINE") or args.line)
            figures = run_cycle(folder, line)
    except (RunError, measure.MeasureError) as error:
        print(f"model/run.py {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
