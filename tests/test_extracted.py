import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import extracted  # noqa: E402

NETLIST = """\
* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g vdd vdd sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X1 vdd g a vdd sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=4u pre_layout=0
X3 b g vdd vdd sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X4 a b vss vss npn13g2 nx=1
X5 a vss vss rppd w=2u l=15.3u
Cw0 a b 1.5e-16
.ends cell
"""


def merged(tmp_path, text=NETLIST):
    source = tmp_path / "cell.spice"
    target = tmp_path / "cell_merged.spice"
    source.write_text(text)
    code = extracted.main([str(source), str(target)])
    return code, target.read_text() if target.exists() else ""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "x")]


@pytest.mark.parametrize("text, value", [
    ("3.4p", 3.4e-12), ("20.68u", 20.68e-6), ("1e-3", 1e-3), ("2meg", 2e6), ("0", 0.0),
    ("0.73801n", 0.73801e-9),
])
def test_number(text, value):
    assert extracted.number(text) == pytest.approx(value)


def test_fingers_merge_either_way_round(tmp_path):
    code, text = merged(tmp_path)
    assert code == 0
    mos = [words for words in devices(text) if words[5] == "sg13_hv_pmos"]
    assert len(mos) == 2
    pair = next(words for words in mos if "l=4u" in words)
    assert pair[1:5] == ["a", "g", "vdd", "vdd"]
    values = dict(word.split("=") for word in pair[6:])
    assert float(values["w"]) == pytest.approx(2e-6)
    assert float(values["ad"]) == pytest.approx(0.38e-12)
    assert values["ng"] == "2" and values["pre_layout"] == "0"


def test_other_length_stays_apart(tmp_path):
    code, text = merged(tmp_path)
    assert any(words[1] == "b" and "l=2u" in words for words in devices(text))


def test_dummy_on_one_net_dropped(tmp_path):
    code, text = merged(tmp_path)
    assert not any(set(words[1:5]) == {"vdd"} for words in devices(text))


def test_npn_gets_selft_and_rest_kept(tmp_path):
    code, text = merged(tmp_path)
    assert "X4 a b vss vss npn13g2 nx=1 selft=0" in text
    assert "X5 a vss vss rppd w=2u l=15.3u" in text
    assert "Cw0 a b 1.5e-16" in text
    assert text.startswith("* cell, extracted by Magic\n.subckt cell a b vdd vss\n")
    assert text.rstrip().endswith(".ends cell")


def test_continuation_line_joined(tmp_path):
    text = NETLIST.replace("w=1u l=2u pre_layout=0", "w=1u\n+ l=2u pre_layout=0")
    code, out = merged(tmp_path, text)
    assert code == 0
    assert any(words[1] == "b" and "l=2u" in words for words in devices(out))


def test_npn_with_selft_fails(tmp_path, capsys):
    code, text = merged(tmp_path, NETLIST.replace("nx=1", "nx=1 selft=1"))
    assert code == 1
    assert "already sets selft" in capsys.readouterr().err


def test_mos_without_width_fails(tmp_path, capsys):
    code, text = merged(tmp_path, NETLIST.replace(" w=1u l=2u", " l=2u"))
    assert code == 1
    assert "no w= on a MOS" in capsys.readouterr().err


def test_empty_netlist_fails(tmp_path, capsys):
    code, text = merged(tmp_path, "* nothing\n.subckt cell a\n.ends cell\n")
    assert code == 1
    assert "no device" in capsys.readouterr().err
