import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def base():
    return {
        ACTIV: [(0, 0, 2, 2), (4, 0, 6, 2), (12, 1, 14, 3)],
        PSD: [(-0.2, -0.2, 2.2, 2.2), (11.8, 0.8, 14.2, 3.2)],
        NWELL: [(10, -1, 16, 5)],
        METAL["Metal1"]: [(0, 3, 6, 3.16)],
    }


def add(shapes, layer, *boxes):
    shapes.setdefault(layer, []).extend(boxes)
    return shapes


def write(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_main(capsys, *args):
    code = rules.main([str(arg) for arg in args])
    return code, capsys.readouterr().out


def wide_pair(layer, width, neighbor, space, run, y=50.0):
    # wide line along x, a neighbor above it running from x = 0 to run
    shapes = base()
    top = y + width + space
    return add(shapes, METAL[layer], (0, y, run + 10, y + width), (0, top, run, top + neighbor))


# clean layout

def test_clean_layout_passes(tmp_path, capsys):
    code, out = run_main(capsys, write(tmp_path / "clean.gds", base()), "top")
    assert code == 0, out
    assert "rules: clean" in out
    assert "not measured, no Metal2 10/0 shapes" in out
    assert "not measured here" in out


def test_cli_exit_codes(tmp_path):
    clean = write(tmp_path / "clean.gds", base())
    result = subprocess.run([sys.executable, str(SCRIPT), str(clean), "top"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), "top"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot run" in result.stdout


# LU.b

@pytest.mark.parametrize("reach, code", [(19.0, 0), (20.0, 0), (20.01, 1), (21.0, 1)])
def test_latchup_reach_along_x(tmp_path, capsys, reach, code):
    # a 1 um square whose far edge lies reach um from the tie
    shapes = add(base(), ACTIV, (1 + reach, 0, 2 + reach, 1))
    result, out = run_main(capsys, write(tmp_path / "lu.gds", shapes), "top")
    assert result == code, out
    assert f"LU.b   N+ outside a well beyond 20 um of a substrate tie: {code} violations" in out


def test_latchup_reach_along_y_reports_place(tmp_path, capsys):
    shapes = add(base(), ACTIV, (0, 23, 1, 24))
    code, out = run_main(capsys, write(tmp_path / "lu.gds", shapes), "top")
    assert code == 1
    assert "at (0.500, 23.500) um, 1.000 x 1.000 um of N+ out of reach" in out


def test_latchup_flags_far_part_of_long_area(tmp_path, capsys):
    # the strip starts 8 um from the tie, so only its last 6 um are out of reach
    shapes = add(base(), ACTIV, (10, 0, 28, 1))
    code, out = run_main(capsys, write(tmp_path / "lu.gds", shapes), "top")
    assert code == 1
    assert "at (25.000, 0.500) um, 6.000 x 1.000 um" in out


def test_latchup_ignores_n_plus_in_well(tmp_path, capsys):
    shapes = add(base(), NWELL, (38, -1, 44, 5))
    add(shapes, ACTIV, (40, 0, 41, 1))
    code, out = run_main(capsys, write(tmp_path / "lu.gds", shapes), "top")
    assert code == 0, out


def test_latchup_p_plus_in_well_is_no_tie(tmp_path, capsys):
    shapes = add(base(), NWELL, (36, -1, 42, 5))
    add(shapes, ACTIV, (38, 0, 40, 2), (45, 0, 46, 1))
    add(shapes, PSD, (37.8, -0.2, 40.2, 2.2))
    code, out = run_main(capsys, write(tmp_path / "lu.gds", shapes), "top")
    assert code == 1
    assert "at (45.500, 0.500) um" in out


# wide-metal spacing

@pytest.mark.parametrize("width, space, run, code", [
    (0.5, 0.21, 1.1, 1),
    (0.5, 0.22, 1.1, 0),
    (0.5, 0.21, 0.9, 0),
    (0.5, 0.21, 1.0, 0),
    (0.30, 0.21, 1.1, 0),
    (0.31, 0.21, 1.1, 1),
])
def test_metal1_wide_space(tmp_path, capsys, width, space, run, code):
    shapes = wide_pair("Metal1", width, 0.16, space, run)
    result, out = run_main(capsys, write(tmp_path / "m1.gds", shapes), "top")
    assert result == code, out
    assert f"M1.e   Metal1 space below 0.22 um beside a line wider than 0.3 um, run above 1 um: {code} violations" in out


def test_metal1_report_place(tmp_path, capsys):
    shapes = wide_pair("Metal1", 0.5, 0.16, 0.21, 1.1)
    code, out = run_main(capsys, write(tmp_path / "m1.gds", shapes), "top")
    assert code == 1
    assert "at (0.550, 50.605) um, space 0.210 um over 1.100 um" in out


def test_metal1_neighbor_below_and_left(tmp_path, capsys):
    shapes = add(base(), METAL["Metal1"], (0, 50, 20, 50.5), (0, 49.64, 1.1, 49.8),
                 (40, 40, 40.5, 60), (39.69, 40, 39.85, 41.2))
    code, out = run_main(capsys, write(tmp_path / "m1.gds", shapes), "top")
    assert code == 1
    assert "run above 1 um: 2 violations" in out
    assert "at (0.550, 49.900) um, space 0.200 um over 1.100 um" in out
    assert "at (39.925, 40.600) um, space 0.150 um over 1.200 um" in out


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, code", [
    (0.5, 0.23, 1.1, 1),
    (0.5, 0.24, 1.1, 0),
    (0.5, 0.23, 0.9, 0),
    (0.39, 0.23, 1.1, 0),
    (0.40, 0.23, 1.1, 1),
])
def test_metaln_wide_space(tmp_path, capsys, layer, width, space, run, code):
    shapes = wide_pair(layer, width, 0.2, space, run)
    result, out = run_main(capsys, write(tmp_path / "mn.gds", shapes), "top")
    assert result == code, out
    rule = f"M{layer[-1]}.e"
    assert f"{rule:<6} {layer} space below 0.24 um beside a line wider than 0.39 um" in out
    assert f"run above 1 um: {code} violations" in out


def test_metal2_uses_its_own_width(tmp_path, capsys):
    # 0.35 um is wide on Metal1 but not on Metal2
    shapes = wide_pair("Metal2", 0.35, 0.2, 0.23, 1.1)
    code, out = run_main(capsys, write(tmp_path / "m2.gds", shapes), "top")
    assert code == 0, out


@pytest.mark.parametrize("layer, neighbor", [("Metal1", 0.16), ("Metal3", 0.2)])
@pytest.mark.parametrize("width, space, run, code", [
    (10.5, 0.5, 10.5, 1),
    (10.5, 0.6, 10.5, 0),
    (10.5, 0.5, 9.9, 0),
    (10.0, 0.5, 10.5, 0),
])
def test_very_wide_space(tmp_path, capsys, layer, neighbor, width, space, run, code):
    shapes = wide_pair(layer, width, neighbor, space, run)
    result, out = run_main(capsys, write(tmp_path / "mf.gds", shapes), "top")
    assert result == code, out
    rule = "M1.f" if layer == "Metal1" else "M3.f"
    assert f"{rule:<6} {layer} space below 0.6 um beside a line wider than 10 um, run above 10 um: {code} violations" in out


@pytest.mark.parametrize("width, space, run, code", [
    (6.0, 4.5, 51, 1),
    (6.0, 5.0, 51, 0),
    (6.0, 4.5, 49, 0),
    (5.0, 4.5, 51, 0),
])
def test_topmetal2_wide_space(tmp_path, capsys, width, space, run, code):
    shapes = wide_pair("TopMetal2", width, 2.0, space, run, y=100.0)
    result, out = run_main(capsys, write(tmp_path / "tm2.gds", shapes), "top")
    assert result == code, out
    assert f"TM2.bR TopMetal2 space below 5 um beside a line wider than 5 um, run above 50 um: {code} violations" in out


# inputs that cannot be checked

def test_missing_file(tmp_path, capsys):
    code, out = run_main(capsys, tmp_path / "none.gds", "top")
    assert code == 2
    assert "no such file" in out


def test_garbled_file(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", base()).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(clean[:40] + b"\xff" * 64 + clean[104:])
    code, out = run_main(capsys, garbled, "top")
    assert code == 2
    assert "unreadable GDS" in out


def test_text_file(tmp_path, capsys):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    code, out = run_main(capsys, text, "top")
    assert code == 2


def test_missing_top_cell(tmp_path, capsys):
    code, out = run_main(capsys, write(tmp_path / "clean.gds", base()), "ota")
    assert code == 2
    assert "no cell named ota" in out


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = write(tmp_path / "clean.gds", base())
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    code, out = run_main(capsys, path)
    assert code == 2
    assert "give the top cell" in out
    code, out = run_main(capsys, path, "top")
    assert code == 0, out


@pytest.mark.parametrize("drop, message", [
    ((ACTIV, PSD, NWELL, METAL["Metal1"]), "no devices"),
    ((ACTIV,), "no devices"),
    ((PSD,), "no pSD 14/0"),
    ((METAL["Metal1"],), "no Metal1 8/0"),
])
def test_absent_layers(tmp_path, capsys, drop, message):
    shapes = {layer: boxes for layer, boxes in base().items() if layer not in drop}
    code, out = run_main(capsys, write(tmp_path / "part.gds", shapes), "top")
    assert code == 2
    assert message in out
