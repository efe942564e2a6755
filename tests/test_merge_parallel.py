"""Parallel device merge of an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

EXTRACTED = f"""* cell, extracted by Magic
.subckt cell a b y vdd vss
X0 y a vss vss {NFET} ad=0.1 pd=1.2 as=0.2 ps=2.4 w=1 l=0.15
X1 vss a y vss {NFET} ad=0.2 pd=2.4 as=0.1 ps=1.2 w=1 l=0.15
X2 y a vss vss {NFET} ad=0.15 pd=1.8 as=0.15 ps=1.8 w=1 l=0.15
X3 y b n1 vss {NFET} ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X4 n1 b vss vss {NFET} ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X5 y b vss vdd {NFET} ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X6 y a vss vss {NFET} ad=0.1 pd=1.2 as=0.1 ps=1.2 w=2 l=0.15
X7 top vss {MIM} l=2 w=2
X8 top vss {MIM} l=2 w=2
X9 vss top {MIM} l=2 w=2
X10 a g vss sky130_fd_pr__res_high_po_0p35 l=2
X11 a g vss sky130_fd_pr__res_high_po_0p35 l=2
Cw0 y a 1e-18
Cw1 a y 2e-18
Cw2 y vss 0.5f
.ends cell
"""


def instances(text):
    lines = [line.split() for line in text.splitlines() if line[:1] in ("X", "C")]
    return {words[0]: words for words in lines}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


@pytest.fixture(scope="module")
def merged():
    text, counts = merge_parallel.merge(EXTRACTED)
    print(counts)
    return instances(text), counts


def test_counts(merged):
    _, counts = merged
    assert counts["mos_in"] == 7 and counts["mos_out"] == 5
    assert counts["mim_in"] == 3 and counts["mim_out"] == 2
    assert counts["c_in"] == 3 and counts["c_out"] == 2


def test_fingers_merge_with_swapped_diffusions(merged):
    devices, _ = merged
    device = devices["X0"]
    assert "X1" not in devices and "X2" not in devices
    values = params(device)
    assert values["m"] == "3" and values["mult"] == "3" and values["w"] == "1"
    sides = dict(zip((device[1], device[3]), ("d", "s")))
    assert float(values["a" + sides["y"]]) * 3 == pytest.approx(0.1 + 0.1 + 0.15)
    assert float(values["a" + sides["vss"]]) * 3 == pytest.approx(0.2 + 0.2 + 0.15)
    assert float(values["p" + sides["vss"]]) * 3 == pytest.approx(2.4 + 2.4 + 1.8)


def test_series_stack_stays(merged):
    devices, _ = merged
    assert "m" not in params(devices["X3"]) and "m" not in params(devices["X4"])


def test_one_terminal_different_stays(merged):
    devices, _ = merged
    assert devices["X5"][4] == "vdd" and "m" not in params(devices["X5"])


def test_other_width_stays(merged):
    devices, _ = merged
    assert "m" not in params(devices["X6"])


def test_mim_plates_keep_their_order(merged):
    devices, _ = merged
    assert devices["X7"][1:3] == ["top", "vss"] and params(devices["X7"])["m"] == "2"
    assert devices["X9"][1:3] == ["vss", "top"] and "m" not in params(devices["X9"])


def test_resistors_pass_unmerged(merged):
    devices, _ = merged
    assert "X10" in devices and "X11" in devices
    assert "m" not in params(devices["X10"])


def test_wire_capacitors_summed(merged):
    devices, _ = merged
    assert float(devices["Cw0"][3]) == pytest.approx(3e-18)
    assert "Cw1" not in devices
    assert float(devices["Cw2"][3]) == pytest.approx(0.5e-15)


def test_nets_and_ports_kept():
    text, _ = merge_parallel.merge(EXTRACTED)
    assert ".subckt cell a b y vdd vss" in text
    nets = {word for line in EXTRACTED.splitlines() if line[:1] in "XC" for word in line.split()[1:]
            if "=" not in word and not word.startswith("sky130") and not word[0].isdigit()}
    kept = {word for line in text.splitlines() if line[:1] in "XC" for word in line.split()[1:]}
    assert nets <= kept


def test_nf_form():
    text, _ = merge_parallel.merge(EXTRACTED, form="nf")
    values = params(instances(text)["X0"])
    assert values["nf"] == "3" and float(values["w"]) == pytest.approx(3)
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(0.9)


@pytest.mark.parametrize("text, value", [
    ("1.00598k", 1005.98), ("2meg", 2e6), ("0.5f", 0.5e-15), ("3u", 3e-6), ("7m", 7e-3), ("4", 4.0),
])
def test_suffixes(text, value):
    assert merge_parallel.number(text, "test") == pytest.approx(value)


def test_kilo_perimeter_summed():
    # Magic writes a long diffusion perimeter with a k suffix
    text, _ = merge_parallel.merge(EXTRACTED.replace("ps=2.4 w=1", "ps=1.00598k w=1"))
    values = params(instances(text)["X0"])
    assert float(values["pd"]) + float(values["ps"]) == pytest.approx((1.2 + 2.4 + 1.8 + 1005.98 + 1.2 + 1.8) / 3)


@pytest.mark.parametrize("line, says", [
    (f"X12 y a vss vss {NFET} w=1 l=0.15 ad=", "broken parameter"),
    (f"X12 y a vss {NFET} w=1 l=0.15", "terminals"),
    ("Cw9 y vss 1e-18 extra", "capacitor"),
    ("Cw9 y vss lots", "not a number"),
    ("Cw9 y vss 2kk", "not a number"),
    ("M1 y a vss vss nmos w=1 l=0.15", "cannot parse"),
    ("X12 y a vss vss sky130_fd_pr__nokit w=1 l=0.15", "unknown device"),
    (f"X12 y a vss vss {NFET} w=1 l=0.15 m=2", "already multiplied"),
])
def test_garbled_line_fails(line, says):
    text = EXTRACTED.replace(".ends cell", line + "\n.ends cell")
    with pytest.raises(merge_parallel.ParseError, match=says):
        merge_parallel.merge(text)


def test_command_fails_loudly(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED.replace(".ends cell", "X12 y a\n.ends cell"))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(source),
                             str(tmp_path / "merged.spice")], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "line" in result.stderr
    assert not (tmp_path / "merged.spice").exists()
