"""Device counts of a lane deck"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import devices  # noqa: E402

CELLS = """* cells
.subckt heiss_ser8_latch d q vdd vss
XMN q d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP q d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
+ nf=2
.ends
.subckt heiss_ser8 d q vdd vss
Xa d n1 vdd vss heiss_ser8_latch
Xb n1 n2 vdd vss heiss_ser8_latch
Xc n2 q vdd vss heiss_ser8_latch
.ends
.subckt heiss_drv in pad vddq vss
* two legs, m=4 is one instance
XMU vddq in pad vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 m=4
XMD pad in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15
XRG in gate vss sky130_fd_pr__res_xhigh_po_0p35 l=2
XRH gate g2 vss sky130_fd_pr__res_high_po_5p73 l=3
Rwire g2 pad 10 ; a wire
Cpad pad vss 8f
.ends
.subckt heiss_dq d pad vddq vdd vss
Xser d q vdd vss heiss_ser8
Xdrv q pad vddq vss heiss_drv
.ends
"""


def deck(tmp_path, top, cells=CELLS):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text(".include /nokit/models.spice\n")
    path = tmp_path / "lane.sp"
    path.write_text(f"* lane\n.include {tmp_path / 'header.spice'}\n.include {tmp_path / 'cells.spice'}\n{top}")
    return path


TOP = """Vdd vdd 0 1.8
Lvdd vdd_bench vdd 0.5n
Rtie1 vdd tie1 100
Xdq d pad vddq vdd 0 heiss_dq
Xdrv2 in pad2 vddq 0 heiss_drv
.end
"""


def test_counts_each_block_of_a_container_and_every_instance_once(tmp_path):
    counts = devices.deck_counts(deck(tmp_path, TOP), skip=(tmp_path / "header.spice",))
    print({key: dict(counter) for key, counter in counts.items()})
    assert dict(counts["dq.ser"]) == {"mos": 6}
    assert dict(counts["dq.drv"]) == {"mos": 2, "xhigh_po": 1, "resistor": 2, "capacitor": 1}
    assert dict(counts["drv2"]) == dict(counts["dq.drv"])
    assert dict(counts["bench"]) == {"resistor": 1}
    assert devices.total(counts, "mos") == 10
    assert devices.total(counts, "xhigh_po") == 2
    assert devices.total(counts, "resistor") == 5


def test_count_lines_name_every_block_and_the_totals(tmp_path):
    counts = devices.deck_counts(deck(tmp_path, TOP), skip=(tmp_path / "header.spice",))
    lines = devices.count_lines("write", counts)
    assert "write dq.drv: 2 MOS, 1 xhigh_po, 2 other resistors" in lines
    assert lines[-1] == "write total: 10 MOS, 2 xhigh_po, 5 other resistors"


def test_kit_files_are_not_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    counts = devices.deck_counts(deck(tmp_path, TOP))
    assert devices.total(counts, "mos") == 10


def test_a_missing_include_fails(tmp_path):
    path = tmp_path / "lane.sp"
    path.write_text(f"* lane\n.include {tmp_path / 'cells.spice'}\n")
    with pytest.raises(devices.DeviceError):
        devices.deck_counts(path)


@pytest.mark.parametrize("top", ["Xdq d pad vddq vdd 0 heiss_dqq\n", "X1 a b\n+\n"])
def test_an_unknown_subcircuit_fails(tmp_path, top):
    with pytest.raises(devices.DeviceError):
        devices.deck_counts(deck(tmp_path, top), skip=(tmp_path / "header.spice",))


@pytest.mark.parametrize("cells", [CELLS.replace(".ends\n.subckt heiss_dq ", ".subckt heiss_dq "),
                                   CELLS + ".ends\n", "+ a continuation first\n" + CELLS])
def test_a_garbled_netlist_fails(tmp_path, cells):
    with pytest.raises(devices.DeviceError):
        devices.deck_counts(deck(tmp_path, TOP, cells), skip=(tmp_path / "header.spice",))
