import json
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import budget  # noqa: E402
import trim  # noqa: E402

FIGURES = ("t21_code = {t21}\nt32_code = 60\ngain_code = {gain}\nin_range = 1\n"
           "transfer_error_trimmed_ua = {room}\ntransfer_error_trimmed_cold_ua = {temp}\n"
           "transfer_error_trimmed_hot_ua = 0.05\ntransfer_error_trimmed_temp_ua = {temp}\n"
           "thd_trimmed_pct = {thd}\nt21_step_na = -40\n")


def sample_log(index, room, temp, gain):
    return FIGURES.format(t21=60 + index, gain=gain, room=room, temp=temp, thd=0.1 * index)


# a finished trim run of one group, as signoff sim leaves it
def write_run(root, group, samples, exit_code=0, logs=None, signoff_log=""):
    folder = root / group
    runs = folder / "trim" / "spec" / "trim"
    for index in range(1, samples + 1):
        sample = runs / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        text = sample_log(index, 0.08 + 0.01 * index, 0.1 + 0.02 * index, 120 + 2 * index)
        (sample / "command.log").write_text((logs or {}).get(index, text))
    (folder / "trim.log").write_text(signoff_log)
    status = {"command": [], "exit": exit_code, "seconds": 300, "samples": samples, "jobs": 3}
    (folder / "trim.json").write_text(json.dumps(status))
    return runs


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "ROOT", tmp_path)
    return tmp_path / "build" / "budget"


def test_every_sample_is_read_in_order(root):
    write_run(root, "ota_npn", 4)
    data = budget.read_trim_group(root, "ota_npn", 4)
    assert list(data["gain_code"]) == [122, 124, 126, 128]
    assert np.allclose(data["transfer_error_trimmed_temp_ua"], [0.12, 0.14, 0.16, 0.18])
    assert data["seconds"] == 300


def test_a_failed_sample_is_named(root):
    failed = "t21_code = 40\nbenches/trim.py: run.log: Error: no convergence in dc sweep\n"
    write_run(root, "rest", 4, exit_code=1, logs={3: failed})
    with pytest.raises(budget.BudgetError, match=r"sample 3: no transfer_error_trimmed_ua.*"
                                                 r"no convergence"):
        budget.read_trim_group(root, "rest", 4)


def test_a_missing_sample_is_named(root):
    runs = write_run(root, "rest", 3)
    (runs / "tt_sample_2" / "command.log").unlink()
    (runs / "tt_sample_2").rmdir()
    with pytest.raises(budget.BudgetError, match="sample 2: no run folder"):
        budget.read_trim_group(root, "rest", 3)


def test_fewer_samples_than_asked_fail(root):
    write_run(root, "rest", 3)
    with pytest.raises(budget.BudgetError, match="3 samples, expected 4"):
        budget.read_trim_group(root, "rest", 4)


def test_a_run_that_signoff_voided_fails_with_its_word(root):
    said = "trim tt mismatch: 1 of 3 runs failed: the command of bench trim printed: Error: x"
    write_run(root, "rest", 3, exit_code=1, signoff_log=said + "\n")
    with pytest.raises(budget.BudgetError, match="1 of 3 runs failed"):
        budget.read_trim_group(root, "rest", 3)


def test_an_unfinished_run_fails(root):
    runs = write_run(root, "rest", 3)
    (runs.parents[2] / "trim.json").unlink()
    with pytest.raises(budget.BudgetError, match="no finished trim run"):
        budget.read_trim_group(root, "rest", 3)


def test_report_sums_the_group_variances(root):
    write_run(root, "ota_npn", 4)
    write_run(root, "rest", 4)
    text = budget.trim_report(root, ["ota_npn", "rest"], 4, "python3 scripts/budget.py trim")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    cells = [cell.strip() for cell in rows[-1].strip("|").split("|")]
    temp = np.std([0.12, 0.14, 0.16, 0.18], ddof=1)
    gain = np.std([122, 124, 126, 128], ddof=1)
    assert cells[0] == "root sum of the groups"
    assert float(cells[5]) == pytest.approx(np.sqrt(2) * temp, abs=1e-3)
    assert float(cells[7]) == pytest.approx(np.sqrt(2) * gain, abs=0.05)
    first = [cell.strip() for cell in rows[2].strip("|").split("|")]
    assert float(first[6]) == pytest.approx(0.15 + 3 * temp, abs=1e-3)
    assert first[8] == "0.400"
    assert "python3 scripts/budget.py trim" in text
    assert (root / "trim_report.md").read_text() == text


def test_trim_configuration_runs_the_group_top_level():
    folder = ROOT / "build" / "budget" / "ota_npn"
    config = tomllib.loads(budget.budget_config(folder, budget.trim_bench(folder)))
    bench, = config["bench"]
    lunmd = tomllib.loads((ROOT / "signoff" / "lunmd.toml").read_text())
    cells = [entry["cell"] for entry in lunmd["bench"] if entry["name"] == "trim"]
    assert bench["cell"] == cells[0]
    assert shlex.split(bench["command"]) == ["python3", "benches/trim.py", "--trimmed-only",
                                             "--top", str(folder / "lunmd.spice")]
    assert config["library"]["bench"] == "trim"
    assert config["library"]["netlist"] == "build/budget/ota_npn/{cell}.spice"


@pytest.mark.parametrize("group, cell, value", [
    ("trim_cells", "offset_dac", 1), ("trim_cells", "trim_resistors", 0),
    ("trim_resistors", "trim_resistors", 1), ("trim_resistors", "bias", 0),
    ("rest", "clamp", 1), ("ota_npn", "line_input", 0)])
def test_trim_groups_switch_their_own_cells(group, cell, value):
    text = budget.leaf_copy(cell, budget.TRIM_GROUPS[group][1])
    switches = [line.split()[-1] for line in text.splitlines() if "mm_ok" in line]
    assert switches and set(switches) == {f"mm_ok={value}"}


def test_ota_groups_switch_every_ota_instance():
    for group, switches in (("ota_npn", "npn=1 mos=0"), ("ota_mos", "npn=0 mos=1")):
        text = budget.top_copy(budget.TRIM_GROUPS[group][1])
        instances = [line for line in text.splitlines() if line.startswith("xota")]
        assert len(instances) == 3
        assert all(line.endswith(switches) for line in instances)
    others = budget.top_copy(budget.TRIM_GROUPS["rest"][1])
    assert all(line.endswith("npn=0 mos=0") for line in others.splitlines()
               if line.startswith("xota"))


def test_trim_groups_cover_every_part_once():
    parts = [part for name, (_, group) in budget.TRIM_GROUPS.items() for part in group]
    assert sorted(parts) == sorted(budget.GROUPS["every"][1])


def test_samples_are_read_by_the_trim_bench(root):
    assert budget.trim_module().read_figures is trim.read_figures
