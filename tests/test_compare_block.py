"""The comparison of the routed insh block with its dfxtp_1 copy, on made-up runs."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("compare_block", ROOT / "scripts" / "compare_block.py")
compare_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_block)
BlockError = compare_block.BlockError

CASES = Path(__file__).parent / "cases" / "block"
LEF = CASES / "cells.lef"
# 5.52 x 2.72 and 6.44 x 2.72 um in cells.lef
AREAS = {"insh_test_dff": 15.0144, "nokit_dff": 17.5168}


def work(tmp_path, variant, register, registers=54, drc=0, no_access=10, area=None, wirelength=6143, unreached=()):
    """A finished flow run in the folders that OpenROAD-flow-scripts writes."""
    folder = tmp_path / variant
    logs = folder / "logs" / "sky130hd" / "mac" / variant
    results = folder / "results" / "sky130hd" / "mac" / variant
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 22, "detailedroute__route__drc_errors": drc,
        "detailedroute__route__wirelength": wirelength}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__area__stdcell": 4720.78, "finish__design__core__area": 8720.86,
        "finish__design__instance__area__class:sequential_cell":
            registers * AREAS[register] if area is None else area,
        "finish__timing__setup__ws": 0.52, "finish__timing__hold__ws": 0.09}))
    # pin access runs in global and in detailed routing; the last count is the detailed router's
    (logs / "5_2_route.log").write_text(
        "#stdCellPinNoAp        = 99\n#stdCellPinCnt         = 1\n"
        f"[INFO DRT-0078]   Complete 489 pins.\n#stdCellPinNoAp        = {no_access}\n"
        "#stdCellPinCnt         = 1314\n")
    lines = ["module mac (clk);", "  input clk;"]
    lines += [f"  {register} _{index}_ (.CLK(clk));" for index in range(registers)]
    lines += ["  nokit_nand2 _900_ (.A(clk));", "endmodule", ""]
    (results / "6_final.v").write_text("\n".join(lines))
    (folder / "access.txt").write_text(
        "# instance pins without a preferred access point in 5_2_route.odb\n"
        + "".join(f"{master} {pin} {instance} {net}\n" for master, pin, instance, net in
                  [("nokit_inv", "Y", "clkload0", "-"), *unreached]))
    return folder


def pins(tmp_path, name, cell, least):
    path = tmp_path / name
    path.write_text(json.dumps({"cells": {cell: {"pins": {
        "D": {"least": least, "offset": 0, "orientation": "N"},
        "CLK": {"least": least + 1, "offset": 3, "orientation": "FN"}}}}}))
    return path


def main(tmp_path, insh, copy, out="report.md"):
    return compare_block.main([
        "--insh", str(insh), "--copy", str(copy), "--pins", str(pins(tmp_path, "ours.json", "insh_test_dff", 2)),
        "--kit-pins", str(pins(tmp_path, "kit.json", "nokit_dff", 0)), "--cells", "insh_test_dff",
        "--insh-registers", "insh_test_dff", "--insh-lef", str(LEF), "--copy-registers", "nokit_dff",
        "--copy-lef", str(LEF), "--out", str(tmp_path / out)])


def test_figures_of_a_run(tmp_path):
    found = compare_block.figures(work(tmp_path, "insh", "insh_test_dff"), "insh", ["insh_test_dff"], str(LEF))
    assert found["drc_errors"] == 0 and found["pins_without_access"] == 10 and found["pins"] == 1314
    assert found["registers"] == 54
    # 54 registers of 5.52 x 2.72 um
    assert found["register_area_um2"] == pytest.approx(810.78, abs=0.01)


def test_equal_counts_pass(tmp_path):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    assert main(tmp_path, insh, copy) == 0
    text = (tmp_path / "report.md").read_text()
    assert "| Detailed-routing violations | 0 | 0 |" in text
    assert "| Register area (um2) | 810.8 | 945.9 |" in text
    assert "| nokit_dff | D | 0 | 0 | N |" in text
    assert "| Instance pins without a preferred access point, on a net | 0 | 0 |" in text
    assert "without a preferred access point: nokit_inv Y (clkload0, no net)." in text


@pytest.mark.parametrize("insh_drc, copy_drc, passes", [(1, 0, False), (0, 1, True), (3, 2, False), (2, 3, True)])
def test_routing_violations_in_both_orders(tmp_path, capsys, insh_drc, copy_drc, passes):
    insh = work(tmp_path, "insh", "insh_test_dff", drc=insh_drc)
    copy = work(tmp_path, "copy", "nokit_dff", drc=copy_drc)
    assert (main(tmp_path, insh, copy) == 0) is passes
    if not passes:
        assert "detailed-routing violations" in capsys.readouterr().err


@pytest.mark.parametrize("insh_pins, copy_pins, passes", [(11, 10, False), (10, 11, True), (1, 0, False)])
def test_pins_without_access_in_both_orders(tmp_path, capsys, insh_pins, copy_pins, passes):
    insh = work(tmp_path, "insh", "insh_test_dff", no_access=insh_pins)
    copy = work(tmp_path, "copy", "nokit_dff", no_access=copy_pins)
    assert (main(tmp_path, insh, copy) == 0) is passes
    if not passes:
        assert "pins without an access point" in capsys.readouterr().err


def test_register_area_that_the_netlist_does_not_give(tmp_path, capsys):
    """Seven registers upsized by the resizer leave the reported area above the count times the LEF area."""
    insh = work(tmp_path, "insh", "insh_test_dff")
    copy = work(tmp_path, "copy", "nokit_dff", registers=47, area=54 * AREAS["nokit_dff"])
    assert main(tmp_path, insh, copy) == 1
    assert "47 nokit_dff" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "5_2_route.log"])
def test_missing_report(tmp_path, capsys, name):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    (insh / "logs" / "sky130hd" / "mac" / "insh" / name).unlink()
    assert main(tmp_path, insh, copy) == 1
    assert "no " in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_missing_netlist(tmp_path, capsys):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    (copy / "results" / "sky130hd" / "mac" / "copy" / "6_final.v").unlink()
    assert main(tmp_path, insh, copy) == 1
    assert "no netlist" in capsys.readouterr().err


def test_garbled_json(tmp_path, capsys):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    (copy / "logs" / "sky130hd" / "mac" / "copy" / "6_report.json").write_text("{not json")
    assert main(tmp_path, insh, copy) == 1
    assert "not readable JSON" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", None, 1.5, True])
def test_count_that_is_not_a_whole_number(tmp_path, capsys, value):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    path = insh / "logs" / "sky130hd" / "mac" / "insh" / "5_2_route.json"
    data = json.loads(path.read_text())
    data["detailedroute__route__drc_errors"] = value
    path.write_text(json.dumps(data))
    assert main(tmp_path, insh, copy) == 1
    assert "no whole number detailedroute__route__drc_errors" in capsys.readouterr().err


def test_log_without_pin_access(tmp_path, capsys):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    (insh / "logs" / "sky130hd" / "mac" / "insh" / "5_2_route.log").write_text("[INFO DRT-0078] Complete.\n")
    assert main(tmp_path, insh, copy) == 1
    assert "does not give #stdCellPinNoAp" in capsys.readouterr().err


def test_garbled_pin_report(tmp_path, capsys):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"cells": {"insh_test_dff": {"D": 2}}}))
    code = compare_block.main(["--insh", str(insh), "--copy", str(copy), "--pins", str(bad), "--kit-pins", str(bad),
                               "--cells", "insh_test_dff", "--insh-registers", "insh_test_dff", "--insh-lef",
                               str(LEF), "--copy-registers", "nokit_dff", "--copy-lef", str(LEF),
                               "--out", str(tmp_path / "r.md")])
    assert code == 1
    assert "not a pin-access report" in capsys.readouterr().err


def test_lef_without_the_register(tmp_path):
    with pytest.raises(BlockError, match="gives no SIZE for nokit_latch"):
        compare_block.lef_area(LEF, "nokit_latch")


def test_library_pin_without_access_fails(tmp_path, capsys):
    """Equal router counts do not hide a pin of the library's own cell that no access point reaches."""
    insh = work(tmp_path, "insh", "insh_test_dff", unreached=[("insh_test_dff", "D", "_7_", "n7")])
    copy = work(tmp_path, "copy", "nokit_dff", unreached=[("nokit_dff", "D", "_7_", "n7")])
    assert main(tmp_path, insh, copy) == 1
    assert "insh_test_dff D of _7_ has no preferred access point" in capsys.readouterr().err


def test_kit_pin_without_access_is_reported(tmp_path):
    insh = work(tmp_path, "insh", "insh_test_dff", unreached=[("nokit_nand2", "A", "_9_", "n9")])
    copy = work(tmp_path, "copy", "nokit_dff")
    assert main(tmp_path, insh, copy) == 0
    assert "| Instance pins without a preferred access point, on a net | 1 | 0 |" in (tmp_path / "report.md").read_text()


@pytest.mark.parametrize("text", ["", "nokit_inv Y clkload0 -\n", "# instance pins without a preferred access point\nnokit_inv Y\n"])
def test_garbled_access_list(tmp_path, capsys, text):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    (insh / "access.txt").write_text(text)
    assert main(tmp_path, insh, copy) == 1
    error = capsys.readouterr().err
    assert "pin-access list" in error or "unreadable line" in error


def test_missing_access_list(tmp_path, capsys):
    insh, copy = work(tmp_path, "insh", "insh_test_dff"), work(tmp_path, "copy", "nokit_dff")
    (copy / "access.txt").unlink()
    assert main(tmp_path, insh, copy) == 1
    assert "no pin-access list" in capsys.readouterr().err


def test_two_register_cells_add_up(tmp_path):
    """A block with two kinds of register: 54 of 15.0144 and none of 17.5168 um2 still agree."""
    found = compare_block.figures(work(tmp_path, "insh", "insh_test_dff"), "insh", ["insh_test_dff", "nokit_dff"],
                                  str(LEF))
    assert found["registers"] == 54
