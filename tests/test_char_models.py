from dataclasses import replace
from pathlib import Path

import pytest

from insh import ngspice
from insh.char import models
from insh.char.models import DIRECTIVE, ModelError

CASES = Path(__file__).parent / "cases" / "char"
NETLISTS = CASES / "models"
LIBRARY = CASES / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
FETS = LIBRARY.parent / "continuous" / "models_fet.spice"
TT = ngspice.corner("tt_025C_1v80")


def netlist(name):
    return NETLISTS / f"{name}.spice"


def section(name, *netlists):
    return models.section(replace(TT, section=name), [netlist(item) for item in netlists or ("inverter",)],
                          LIBRARY)


def directive(name):
    return f"{DIRECTIVE} {name} {FETS}"


# subcircuits of a model file

def test_subcircuits():
    assert models.subcircuits(str(FETS)) == {"insh_fet_n": (2, 5), "insh_fet_p": (7, 9), "insh_fet_hv": (11, 14)}


def test_block_keeps_its_continuation_lines():
    assert models.block(FETS, "insh_fet_n") == [".subckt insh_fet_n d g s b", "+ w=1 l=0.15", "r1 d s 10k",
                                                 ".ends insh_fet_n"]
    assert models.block(FETS, "insh_fet_p") == [".SUBCKT insh_fet_p d g s b", "r1 d s 20k", ".ENDS"]


def test_block_missing():
    with pytest.raises(ModelError, match="has no subcircuit insh_fet_n2"):
        models.block(FETS, "insh_fet_n2")


@pytest.mark.parametrize("name, message", [
    ("nested", ".subckt insh_fet_p opens inside insh_fet_n"),
    ("unclosed", "insh_fet_p is never closed"),
    ("stray_ends", "line 6 closes no open subcircuit"),
    ("wrong_ends", "line 5 closes no open subcircuit"),
])
def test_garbled_model_file(name, message):
    with pytest.raises(ModelError, match=message):
        models.subcircuits(str(netlist(name)))


def test_model_error_is_an_ngspice_error():
    assert issubclass(ModelError, ngspice.NgspiceError)


# devices that a netlist uses

def test_used():
    assert models.used([netlist("inverter")], FETS) == ["insh_fet_n", "insh_fet_p"]
    # insh_fet_hv is built on insh_fet_n, which comes with it
    assert models.used([netlist("high_voltage")], FETS) == ["insh_fet_hv", "insh_fet_n"]
    assert models.used([netlist("no_fet")], FETS) == []


def test_used_takes_whole_words_only():
    assert models.used([netlist("near_names")], FETS) == []
    assert models.used([netlist("near_names"), netlist("high_voltage")], FETS) == ["insh_fet_hv", "insh_fet_n"]


CALLED = NETLISTS / "called.spice"


def test_used_follows_calls_of_calls():
    # mid calls low and top, and top calls mid again, in upper case; the spare is never called
    assert models.used([netlist("names_mid")], CALLED) == ["insh_dev_low", "insh_dev_mid", "insh_dev_top"]


def test_used_follows_calls_downward_only():
    assert models.used([netlist("names_low")], CALLED) == ["insh_dev_low"]
    assert models.used([netlist("names_low"), netlist("names_mid")], CALLED) == \
        ["insh_dev_low", "insh_dev_mid", "insh_dev_top"]


def test_used_by_several_netlists_once_each():
    used = models.used([netlist("high_voltage"), netlist("inverter"), netlist("inverter")], FETS)
    assert used == ["insh_fet_hv", "insh_fet_n", "insh_fet_p"]


def test_used_in_upper_case():
    # ngspice reads names without regard to case, so the netlist names insh_fet_n
    assert models.used([netlist("upper_case")], FETS) == ["insh_fet_n"]


def test_used_netlist_missing():
    with pytest.raises(FileNotFoundError):
        models.used([NETLISTS / "nosuch.spice"], FETS)


# the corner's section

def test_section():
    root = LIBRARY.parent
    assert section("tt") == [
        "* sky130.lib.spice section tt, with the FET models that the cell uses",
        ".param insh_corner=1",
        f'.include "{root / "continuous" / "parameters_tt.spice"}"',
        directive("insh_fet_n"),
        directive("insh_fet_p"),
        f'.include "{root / "continuous" / "models_other.spice"}"',
    ]


def test_section_of_another_corner():
    assert section("ss") == [
        "* sky130.lib.spice section ss, with the FET models that the cell uses",
        ".param insh_corner=2",
        f'.include "{LIBRARY.parent / "continuous" / "parameters_ss.spice"}"',
        directive("insh_fet_n"),
        directive("insh_fet_p"),
    ]


def test_section_keeps_a_device_that_a_used_device_calls():
    # insh_fet_hv holds an instance of insh_fet_n, which ngspice cannot find without its block
    assert [line for line in section("tt", "high_voltage") if line.startswith(DIRECTIVE)] == \
        [directive("insh_fet_hv"), directive("insh_fet_n")]


def test_section_of_the_kit():
    library = ngspice.model_library()
    lines = models.section(TT, [netlist("kit_inverter")])
    fets = library.parent / "continuous" / "models_fet.spice"
    assert [line for line in lines if line.startswith(DIRECTIVE)] == \
        [f"{DIRECTIVE} sky130_fd_pr__nfet_01v8 {fets}", f"{DIRECTIVE} sky130_fd_pr__pfet_01v8_hvt {fets}"]
    assert not any("models_fet" in line for line in lines if line.startswith(".include"))
    assert f'.include "{library.parent / "continuous" / "models_bjt.spice"}"' in lines


def test_section_missing():
    with pytest.raises(ModelError, match="has 0 sections ff"):
        section("ff")


def test_section_twice():
    with pytest.raises(ModelError, match="has 2 sections twice"):
        section("twice")


def test_section_never_closed():
    with pytest.raises(ModelError, match="section open is never closed"):
        section("open")


def test_section_without_the_fet_models():
    with pytest.raises(ModelError, match=r"section nofet includes continuous/models_fet.spice 0 times"):
        section("nofet")


def test_section_with_the_fet_models_twice():
    with pytest.raises(ModelError, match=r"section twofet includes continuous/models_fet.spice 2 times"):
        section("twofet")


def test_section_without_a_device_used():
    with pytest.raises(ModelError, match="no netlist names a device of"):
        section("tt", "no_fet")
    with pytest.raises(ModelError, match="no netlist names a device of"):
        section("tt", "near_names")


def test_library_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        models.section(TT, [netlist("inverter")], tmp_path / "sky130.lib.spice")


# directives in a deck

def test_expand():
    deck = f"* deck\nxdut a y 0 insh_test_inv\n{directive('insh_fet_p')}\n{directive('insh_fet_n')}\n.end"
    assert models.expand(deck) == ["* deck", "xdut a y 0 insh_test_inv", ".SUBCKT insh_fet_p d g s b",
                                   "r1 d s 20k", ".ENDS", ".subckt insh_fet_n d g s b", "+ w=1 l=0.15",
                                   "r1 d s 10k", ".ends insh_fet_n", ".end"]


def test_expand_leaves_other_comments():
    deck = f"*@subcircuit insh_fet_n {FETS}\n* {DIRECTIVE} in words\n.end"
    assert models.expand(deck) == deck.splitlines()


@pytest.mark.parametrize("line", [f"{DIRECTIVE} insh_fet_n", f"{DIRECTIVE} insh_fet_n {FETS} again", DIRECTIVE])
def test_expand_malformed_directive(line):
    with pytest.raises(ModelError, match="unreadable model directive"):
        models.expand(f"* deck\n{line}\n.end")


def test_expand_path_with_a_space(tmp_path):
    path = tmp_path / "made up kit" / "models_fet.spice"
    path.parent.mkdir()
    path.write_text(FETS.read_text())
    assert models.expand(f"{DIRECTIVE} insh_fet_p {path}\n.end") == [".SUBCKT insh_fet_p d g s b", "r1 d s 20k",
                                                                     ".ENDS", ".end"]
    # the same path where no file lies is not read as a path and three words
    with pytest.raises(ModelError, match="unreadable model directive"):
        models.expand(f"{DIRECTIVE} insh_fet_p {tmp_path / 'made up' / 'models_fet.spice'}\n.end")


def test_expand_directive_with_spaces_between_its_words():
    assert models.expand(f"{DIRECTIVE}   insh_fet_p   {FETS}\n.end") == [".SUBCKT insh_fet_p d g s b", "r1 d s 20k",
                                                                          ".ENDS", ".end"]


def test_expand_directive_with_trailing_blanks():
    # a deck edited by hand may end a line with blanks, which ngspice ignores everywhere else
    assert models.expand(f"{DIRECTIVE} insh_fet_p {FETS}  \t\n.end") == [".SUBCKT insh_fet_p d g s b", "r1 d s 20k",
                                                                        ".ENDS", ".end"]


def test_expand_device_missing():
    with pytest.raises(ModelError, match="has no subcircuit insh_fet_x"):
        models.expand(f"{DIRECTIVE} insh_fet_x {FETS}\n.end")


def test_expand_file_missing():
    with pytest.raises(ModelError, match="unreadable model directive"):
        models.expand(f"{DIRECTIVE} insh_fet_n {NETLISTS / 'nosuch.spice'}\n.end")
