import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
SCRIPT = "scripts/lef_write.tcl"
RC = "sky130A/libs.tech/magic/sky130A.magicrc"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]
CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/layout.py"))


def write_lef(cell, gds, definition, lef):
    command = ["magic", "-dnull", "-noconsole", "-rcfile", f"{os.environ['PDK_ROOT']}/{RC}",
               SCRIPT, cell, str(gds), str(definition), str(lef)]
    return subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


# lef reading

def field(text, key):
    match = re.search(rf"^\s*{key} ([^;]*?) ;", text, re.M)
    return match.group(1) if match else None


def rectangles(text):
    layers = {}
    shapes = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            shapes = layers.setdefault(words[1], [])
        elif words[:1] == ["RECT"]:
            shapes.append(tuple(float(word) for word in words[1:5]))
    return {layer: sorted(found) for layer, found in layers.items()}


def parse_lef(text):
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        pins = {}
        for pin, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M):
            pins[pin] = {
                "direction": field(pin_body, "DIRECTION"),
                "use": field(pin_body, "USE"),
                "layers": rectangles(pin_body),
            }
        obstruction = re.search(r"^  OBS\n(.*?)^  END$", body, re.S | re.M)
        macros[name] = {
            "class": field(body, "CLASS"),
            "site": field(body, "SITE"),
            "symmetry": field(body, "SYMMETRY"),
            "size": field(body, "SIZE"),
            "pins": pins,
            "obstruction": rectangles(obstruction.group(1)) if obstruction else {},
        }
    return macros


def expected_pins(definition):
    ports = json.loads(Path(definition).read_text())["ports"]
    return [(port["name"], port["direction"].upper(), port["use"].upper()) for port in ports]


def written_pins(macro):
    return [(name, pin["direction"], pin["use"]) for name, pin in macro["pins"].items()]


# built cells

def test_cells_found():
    assert CELLS, "no cells/*/layout.py"


@pytest.mark.parametrize("cell", CELLS)
def test_built_lef(cell):
    text = (ROOT / "build" / "lef" / f"{cell}.lef").read_text()
    first = text.splitlines()[0]
    assert first == (f"# written by: magic -dnull -noconsole -rcfile $PDK_ROOT/{RC} {SCRIPT} {cell} "
                     f"build/gds/{cell}.gds cells/{cell}/definition.json build/lef/{cell}.lef")

    macros = parse_lef(text)
    assert list(macros) == [cell]
    macro = macros[cell]
    assert macro["class"] == "CORE"
    assert macro["site"] == "unithd"
    assert macro["symmetry"] == "X Y"
    assert written_pins(macro) == expected_pins(ROOT / "cells" / cell / "definition.json")

    for name, pin in macro["pins"].items():
        if pin["use"] in ("SIGNAL", "CLOCK"):
            assert list(pin["layers"]) == ["li1"], name


# kit cells read the same way

@pytest.fixture(scope="module")
def kit_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    layout = db.Layout()
    layout.read(f"{os.environ['PDK_ROOT']}/{KIT}/gds/sky130_fd_sc_hd.gds")
    paths = {}
    for cell in KIT_CELLS:
        options = db.SaveLayoutOptions()
        options.select_cell(layout.cell(cell).cell_index())
        paths[cell] = folder / f"{cell}.gds"
        layout.write(str(paths[cell]), options)
    return paths


@pytest.fixture(scope="module")
def kit_lef():
    return parse_lef(Path(f"{os.environ['PDK_ROOT']}/{KIT}/lef/sky130_fd_sc_hd.lef").read_text())


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_cell_matches_kit_lef(cell, kit_gds, kit_lef, tmp_path):
    lef = tmp_path / f"{cell}.lef"
    result = write_lef(cell, kit_gds[cell], CASES / f"{cell}.json", lef)
    assert result.returncode == 0, result.stderr

    written = parse_lef(lef.read_text())[cell]
    kit = kit_lef[cell]
    for key in ("class", "site", "size", "pins", "obstruction"):
        assert written[key] == kit[key], key

    # the kit's cells also allow R90, which insh cells never claim
    assert written["symmetry"] == "X Y"
    assert kit["symmetry"] == "X Y R90"


def test_repeatable(kit_gds, tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    lef = tmp_path / f"{cell}.lef"
    texts = []
    for _ in range(2):
        result = write_lef(cell, kit_gds[cell], CASES / f"{cell}.json", lef)
        assert result.returncode == 0, result.stderr
        texts.append(lef.read_bytes())
    assert texts[0] == texts[1]


# inputs that must stop the writer

def altered_gds(source, target, layer, datatype, point):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    shapes = cell.shapes(layout.layer(layer, datatype))
    where = db.Point(*point)
    for shape in list(shapes.each()):
        if shape.bbox().contains(where) or (shape.is_text() and shape.text_pos == where):
            shapes.erase(shape)
    layout.write(str(target))
    return target


@pytest.mark.parametrize("case, change, message", [
    ("inv_1_unlabelled_port.json", None, "port B of"),
    ("inv_1_unlisted_pin.json", None, "pin Y, which"),
    ("inv_1_bad_direction.json", None, "unknown direction in"),
    ("inv_1_garbled.json", None, "is not valid JSON"),
    ("sky130_fd_sc_hd__inv_1.json", "label", "port A of"),
    ("sky130_fd_sc_hd__inv_1.json", "pin", "port A of"),
    ("sky130_fd_sc_hd__inv_1.json", "boundary", "no cell boundary"),
    ("sky130_fd_sc_hd__inv_1.json", "missing", "cannot read"),
])
def test_writer_fails(case, change, message, kit_gds, tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    gds = kit_gds[cell]
    if change == "label":
        gds = altered_gds(gds, tmp_path / "no_label.gds", 67, 5, (445, 1190))
    elif change == "pin":
        gds = altered_gds(gds, tmp_path / "no_pin.gds", 67, 16, (445, 1190))
    elif change == "boundary":
        gds = altered_gds(gds, tmp_path / "no_boundary.gds", 81, 4, (0, 0))
    elif change == "missing":
        gds = tmp_path / "missing.gds"

    lef = tmp_path / f"{cell}.lef"
    lef.write_text("stale\n")
    result = write_lef(cell, gds, CASES / case, lef)
    assert result.returncode != 0
    assert message in result.stderr
    assert not lef.exists()
