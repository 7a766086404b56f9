"""The check that stops the block flow after synthesis."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("block_cells", ROOT / "scripts" / "block_cells.py")
block_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_cells)
BlockCellError = block_cells.BlockCellError

CASES = Path(__file__).parent / "cases" / "block"
LIB = CASES / "cells.lib"


def netlist(tmp_path, cells):
    lines = ["module mac (clk, d, q);", "  input clk;", "  input d;", "  output q;", "  wire n1;"]
    lines += [f"  {cell} _{index}_ (.A(d), .Y(n1));" for index, cell in enumerate(cells)]
    lines += ["  assign q = n1;", "endmodule", ""]
    path = tmp_path / "1_2_yosys.v"
    path.write_text("\n".join(lines))
    return path


def run(path, require, registers):
    return block_cells.main([str(path), "--lib", str(LIB), "--require", *require, "--registers", *registers])


def test_registers_of_the_liberty():
    assert block_cells.registers([LIB]) == {"insh_test_dff", "nokit_dff", "nokit_latch"}


def test_counts_of_a_netlist(tmp_path):
    counts = block_cells.instances(netlist(tmp_path, ["insh_test_dff", "nokit_nand2", "insh_test_dff"]))
    assert counts == {"insh_test_dff": 2, "nokit_nand2": 1}


def test_every_register_of_the_library(tmp_path, capsys):
    assert run(netlist(tmp_path, ["insh_test_dff"] * 3 + ["nokit_nand2"]), ["insh_test_dff"], ["insh_test_dff"]) == 0
    assert "3 insh_test_dff" in capsys.readouterr().out


def test_missing_row_cell(tmp_path, capsys):
    path = netlist(tmp_path, ["nokit_nand2"])
    assert run(path, ["insh_test_dff"], ["insh_test_dff"]) == 1
    assert "has no insh_test_dff" in capsys.readouterr().err


@pytest.mark.parametrize("cells", [["insh_test_dff", "nokit_dff"], ["nokit_dff", "insh_test_dff"]])
def test_one_register_of_another_kind(tmp_path, capsys, cells):
    """A single foreign register fails, wherever it lies in the netlist."""
    assert run(netlist(tmp_path, cells), ["insh_test_dff"], ["insh_test_dff"]) == 1
    assert "1 registers are nokit_dff" in capsys.readouterr().err


def test_latch_counts_as_a_register(tmp_path):
    assert run(netlist(tmp_path, ["insh_test_dff", "nokit_latch"]), ["insh_test_dff"], ["insh_test_dff"]) == 1


def test_missing_netlist(tmp_path, capsys):
    assert run(tmp_path / "absent.v", ["insh_test_dff"], ["insh_test_dff"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_garbled_netlist(tmp_path, capsys):
    path = tmp_path / "garbled.v"
    path.write_text("this is not verilog\n")
    assert run(path, ["insh_test_dff"], ["insh_test_dff"]) == 1
    assert "holds no Verilog module" in capsys.readouterr().err


def test_missing_liberty(tmp_path):
    with pytest.raises(BlockCellError, match="no Liberty file"):
        block_cells.registers([tmp_path / "absent.lib"])


def test_liberty_without_cells(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n}\n')
    with pytest.raises(BlockCellError, match="holds no cell group"):
        block_cells.registers([path])
