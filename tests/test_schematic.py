import json
import os
from collections import Counter
from pathlib import Path

import pytest

from insh.schematic import read_subckt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schematic"
CELL = "insh_tspc_dff_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def test_cell_schematic():
    ports, devices = read_subckt(ROOT / "cells" / CELL / f"{CELL}.spice", CELL)
    definition = json.loads((ROOT / "cells" / CELL / "definition.json").read_text())
    assert ports == ["D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports == [port["name"] for port in definition["ports"]]

    assert len(devices) == 17
    assert Counter(device.model for device in devices.values()) == {NFET: 9, PFET: 8}
    assert {device.l for device in devices.values()} == {0.15}
    assert Counter(device.w for device in devices.values()) == {0.42: 15, 0.65: 1, 1.0: 1}
    assert (devices["XP9"].w, devices["XN9"].w) == (1.0, 0.65)

    xp2 = devices["XP2"]
    assert (xp2.drain, xp2.gate, xp2.source, xp2.body, xp2.model) == ("X", "CLK", "SP1", "VPB", PFET)
    for device in devices.values():
        assert device.body == ("VNB" if device.model == NFET else "VPB"), device.name


def test_first_subckt_by_default():
    ports, devices = read_subckt(CASES / "kit_sizes.spice")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert {name: (device.w, device.l) for name, device in devices.items()} == {
        "X0": (0.42, 0.15), "X1": (0.64, 0.15), "X2": (0.65, 0.15), "X3": (1.0, 0.15)}


def test_subckt_by_name():
    ports, devices = read_subckt(CASES / "kit_sizes.spice", "case_inv")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert {name: (device.w, device.l) for name, device in devices.items()} == {
        "X0": (0.42, 0.18), "X1": (1.26, 0.18)}


def test_kit_netlist():
    path = f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    ports, devices = read_subckt(path, "sky130_fd_sc_hd__inv_1")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert {name: (device.model, device.w, device.l) for name, device in devices.items()} == {
        "X0": (NFET, 0.65, 0.15), "X1": (PFET, 1.0, 0.15)}


@pytest.mark.parametrize("case, name, message", [
    ("no_ends.spice", None, "has no .ends"),
    ("no_length.spice", None, "device XP1 lacks w or l"),
    ("continuation_first.spice", None, "continuation before any line"),
    ("kit_sizes.spice", "nokit_dff_1", "no subcircuit nokit_dff_1"),
    ("nested.spice", None, "nested .subckt"),
    ("bad_size.spice", None, "unreadable size 'w=0.42um'"),
    ("short_device.spice", None, "unexpected line 'XN1"),
    ("zero_size.spice", None, "size 'w=0.42u' is not a positive length"),
])
def test_garbled(case, name, message):
    with pytest.raises(ValueError, match=message):
        read_subckt(CASES / case, name)


def test_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_subckt(tmp_path / "nokit.spice")
