import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from insh.tech import LAYERS, ROW, RULES, TRACKS, VIA_L1M1, dbu

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "template"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
CELL = "insh_tspc_dff_1"
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__and2_1"]
SOURCES = KIT_CELLS + [CELL]
NUMBER = r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?"


# technology lef

def read_tlef(path):
    """Site, li1, met1, mcon and the two L1M1 vias of a technology LEF, in um."""
    text = re.sub(r"#[^\n]*", "", Path(path).read_text())
    blocks = {(kind, name): body for kind, name, body in
              re.findall(r"^(SITE|LAYER|VIA) (\S+)[^\n]*\n(.*?)^END \2[ \t]*$", text, re.S | re.M)}

    def values(kind, name, key, pattern):
        if (kind, name) not in blocks:
            raise ValueError(f"{path}: no {kind} {name}")
        match = re.search(pattern, blocks[kind, name], re.M)
        if not match:
            raise ValueError(f"{path}: {kind} {name} has no readable {key}")
        return tuple(float(value) for value in match.groups() if value is not None)

    def pair(kind, name, key):
        found = values(kind, name, key, rf"^\s*{key} ({NUMBER})(?: ({NUMBER}))? ;")
        return found * 2 if len(found) == 1 else found

    tech = {"site": values("SITE", "unithd", "SIZE", rf"^\s*SIZE ({NUMBER}) BY ({NUMBER}) ;")}
    for name in ("li1", "met1"):
        tech[name] = {
            "width": values("LAYER", name, "WIDTH", rf"^\s*WIDTH ({NUMBER}) ;")[0],
            "spacing": values("LAYER", name, "SPACINGTABLE",
                              rf"^\s*SPACINGTABLE\s+PARALLELRUNLENGTH 0\s+WIDTH 0 ({NUMBER})")[0],
            "area": values("LAYER", name, "AREA", rf"^\s*AREA ({NUMBER}) ;")[0],
            "pitch": pair("LAYER", name, "PITCH"),
            "offset": pair("LAYER", name, "OFFSET"),
        }
    tech["mcon"] = {
        "width": values("LAYER", "mcon", "WIDTH", rf"^\s*WIDTH ({NUMBER}) ;")[0],
        "spacing": values("LAYER", "mcon", "SPACING", rf"^\s*SPACING ({NUMBER}) ;")[0],
        "enclosure_above": values("LAYER", "mcon", "ENCLOSURE ABOVE",
                                  rf"^\s*ENCLOSURE ABOVE ({NUMBER}) ({NUMBER}) ;"),
    }
    rect = " ".join([f"({NUMBER})"] * 4)
    for via in ("L1M1_PR", "L1M1_PR_R"):
        tech[via] = {layer: values("VIA", via, f"{layer} RECT", rf"LAYER {layer} ;\s*RECT {rect} ;")
                     for layer in ("mcon", "li1", "met1")}
    return tech


def read_tracks(path):
    """Track offsets and pitches per layer from a make_tracks script."""
    tracks = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        options = dict(zip(words[2::2], words[3::2]))
        if (words[0] != "make_tracks" or len(words) != 10
                or sorted(options) != ["-x_offset", "-x_pitch", "-y_offset", "-y_pitch"]):
            raise ValueError(f"{path}: unreadable line {line!r}")
        tracks[words[1]] = {key[1:]: float(value) for key, value in options.items()}
    return tracks


@pytest.fixture(scope="module")
def tlef():
    return read_tlef(f"{os.environ['PDK_ROOT']}/{KIT}/techlef/sky130_fd_sc_hd__nom.tlef")


def size(rect):
    x0, y0, x1, y1 = (dbu(value) for value in rect)
    assert (x0 + x1, y0 + y1) == (0, 0), f"{rect} is not centred"
    return x1 - x0, y1 - y0


def test_site(tlef):
    assert tlef["site"] == (ROW["site"], ROW["height"])


@pytest.mark.parametrize("name", ["li1", "met1"])
def test_routing_layer(tlef, name):
    assert tlef[name]["width"] == RULES[f"{name}_width"]
    assert tlef[name]["spacing"] == RULES[f"{name}_space"]


def test_li1_area(tlef):
    assert tlef["li1"]["area"] == RULES["li1_area"]


def test_mcon(tlef):
    assert tlef["mcon"]["width"] == RULES["mcon"]
    assert tlef["mcon"]["spacing"] == RULES["mcon_space"]
    assert tlef["mcon"]["enclosure_above"] == (RULES["met1_mcon_enclosure"], RULES["met1_mcon_enclosure_end"])


@pytest.mark.parametrize("via, met1", [("L1M1_PR", "met1"), ("L1M1_PR_R", "met1_rotated")])
def test_via(tlef, via, met1):
    rects = tlef[via]
    assert size(rects["mcon"]) == (dbu(VIA_L1M1["cut"]),) * 2
    assert size(rects["li1"]) == tuple(dbu(value) for value in VIA_L1M1["li1"])
    assert size(rects["met1"]) == tuple(dbu(value) for value in VIA_L1M1[met1])


@pytest.mark.parametrize("name", ["li1", "met1"])
def test_tracks(tlef, name):
    tracks = read_tracks(f"{os.environ['FLOW_HOME']}/platforms/sky130hd/make_tracks.tcl")
    assert tracks[name] == TRACKS[name]

    # the technology lef states the same grid
    assert tlef[name]["pitch"] == (TRACKS[name]["x_pitch"], TRACKS[name]["y_pitch"])
    assert tlef[name]["offset"] == (TRACKS[name]["x_offset"], TRACKS[name]["y_offset"])


# readers on the cases

def test_read_tlef_case():
    tech = read_tlef(CASES / "unithd.tlef")
    assert tech["site"] == (0.5, 3.0)
    assert tech["li1"] == {"width": 0.2, "spacing": 0.21, "area": 0.07, "pitch": (0.5, 0.4), "offset": (0.25, 0.2)}
    assert tech["met1"] == {"width": 0.15, "spacing": 0.16, "area": 0.09, "pitch": (0.4, 0.4), "offset": (0.2, 0.2)}
    assert tech["mcon"] == {"width": 0.18, "spacing": 0.2, "enclosure_above": (0.04, 0.07)}
    assert tech["L1M1_PR"]["met1"] == (-0.16, -0.13, 0.16, 0.13)
    assert tech["L1M1_PR_R"]["met1"] == (-0.13, -0.16, 0.13, 0.16)


@pytest.mark.parametrize("case, message", [
    ("site_garbled.tlef", "SITE unithd has no readable SIZE"),
    ("site_unended.tlef", "no SITE unithd"),
])
def test_read_tlef_fails(case, message):
    with pytest.raises(ValueError, match=message):
        read_tlef(CASES / case)


def test_read_tlef_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_tlef(tmp_path / "nokit.tlef")


def test_read_tracks_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable line 'make_tracks met1"):
        read_tracks(CASES / "tracks_garbled.tcl")
    with pytest.raises(FileNotFoundError):
        read_tracks(tmp_path / "nokit.tcl")


# row template in gds

class Template:
    """Shapes and labels of one flat cell, in dbu."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.cell(name)
        if self.cell is None:
            raise ValueError(f"no cell {name}")
        if self.cell.child_cells():
            raise ValueError(f"{name} is not flat")
        outline = self.region("areaid_sc")
        if outline.count() != 1 or not outline[0].is_box():
            raise ValueError(f"{name} has no single areaid.standardc rectangle")
        self.outline = outline[0].bbox()
        self.width = self.outline.width()

    def region(self, name):
        return db.Region(self.cell.shapes(self.layout.layer(*LAYERS[name]))).merged()

    def boxes(self, name):
        return {shape.bbox() for shape in self.cell.shapes(self.layout.layer(*LAYERS[name])).each()
                if not shape.is_text()}

    def labels(self, name):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[name]))
        return {(shape.text_string, shape.text.trans.disp.x, shape.text.trans.disp.y)
                for shape in shapes.each() if shape.is_text()}

    def spans(self, name, x0, x1):
        """y extents of a layer inside the column x0 to x1."""
        column = db.Region(db.Box(x0, dbu(-10), x1, dbu(10)))
        pieces = (self.region(name) & column).merged()
        return sorted((piece.bbox().bottom, piece.bbox().top) for piece in pieces.each())

    def edge(self, side):
        return (0, dbu(0.005)) if side == "left" else (self.width - dbu(0.005), self.width)

    def rails(self, name):
        # keep only what spans the whole cell width
        core = self.region(name).sized(-(self.width // 2 - 1), 0, 2)
        return sorted((piece.bbox().bottom, piece.bbox().top) for piece in core.each())


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    kit = db.Layout()
    kit.read(f"{os.environ['PDK_ROOT']}/{KIT}/gds/sky130_fd_sc_hd.gds")
    found = {name: Template(kit, name) for name in KIT_CELLS}

    gds = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    result = subprocess.run([sys.executable, f"cells/{CELL}/layout.py", str(gds)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    built = db.Layout()
    built.read(str(gds))
    found[CELL] = Template(built, CELL)
    return found


def span(pair):
    return [(dbu(pair[0]), dbu(pair[1]))]


def test_outline(cells):
    for name, template in cells.items():
        assert template.outline == db.Box(0, 0, template.width, dbu(ROW["height"])), name
        assert template.width > 0 and template.width % dbu(ROW["site"]) == 0, name


# the dff cuts psdm back at its left edge around the poly contacts, as the kit's
# dfxtp_1 does, so its psdm is compared at the right edge and over the output pfet
EDGES = [(source, side, name)
         for source in SOURCES for side in ("left", "right") for name in ("nwell", "nsdm", "psdm", "hvtp")
         if (source, side, name) != (CELL, "left", "psdm")]


@pytest.mark.parametrize("source, side, name", EDGES)
def test_edge_layers(cells, source, side, name):
    template = cells[source]
    assert template.spans(name, *template.edge(side)) == span(ROW[name])


@pytest.mark.parametrize("source", SOURCES)
def test_nwell_overhang(cells, source):
    template = cells[source]
    bounds = template.region("nwell").bbox()
    overhang = dbu(ROW["nwell_overhang"])
    assert (bounds.left, bounds.right) == (-overhang, template.width + overhang)


def test_dff_psdm_over_output_pfet(cells):
    template = cells[CELL]
    gates = (template.region("poly") & template.region("diff")).merged()
    wide = [gate.bbox() for gate in gates.each() if gate.bbox().height() == dbu(1.0)]
    assert len(wide) == 1
    foot = db.Region(db.Box(-dbu(10), wide[0].bottom, dbu(20), wide[0].bottom + dbu(0.005)))
    diffusion = (template.region("diff") & foot).merged().interacting(db.Region(wide[0]))
    assert diffusion.count() == 1
    bounds = diffusion.bbox()
    assert template.spans("psdm", bounds.left, bounds.right) == span(ROW["psdm"])


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("name", ["li1", "met1"])
def test_rails(cells, source, name):
    half = dbu(ROW[f"{name}_rail_width"]) // 2
    top = dbu(ROW["height"])
    assert cells[source].rails(name) == [(-half, half), (top - half, top + half)]


@pytest.mark.parametrize("source", SOURCES)
def test_rail_mcons(cells, source):
    template = cells[source]
    sites = template.width // dbu(ROW["site"])
    wanted = [dbu(ROW["rail_mcon_offset"]) + index * dbu(ROW["rail_mcon_pitch"]) for index in range(sites)]
    mcons = template.boxes("mcon")
    for rail in (0, dbu(ROW["height"])):
        placed = sorted(box for box in mcons if box.center().y == rail)
        assert [box.center().x for box in placed] == wanted, rail
        assert {(box.width(), box.height()) for box in placed} == {(dbu(RULES["mcon"]),) * 2}


@pytest.mark.parametrize("source", SOURCES)
def test_supply_labels(cells, source):
    template = cells[source]
    x = dbu(ROW["supply_pin_x"])
    top = dbu(ROW["height"])
    assert template.labels("met1_label") == {("VGND", x, 0), ("VPWR", x, top)}
    assert template.labels("nwell_label") == {("VPB", x, top)}
    assert template.labels("pwell_label") == {("VNB", x, 0)}


@pytest.mark.parametrize("source", SOURCES)
def test_body_pins(cells, source):
    template = cells[source]
    x = dbu(ROW["supply_pin_x"])
    top = dbu(ROW["height"])
    half = dbu(ROW["li1_rail_width"]) // 2
    assert template.boxes("nwell_pin") == {db.Box(x - half, top - half, x + half, top + half)}
    assert template.boxes("pwell_pin") == {db.Box(x - half, -half, x + half, half)}


def test_template_fails():
    layout = db.Layout()
    with pytest.raises(ValueError, match="no cell sky130_fd_sc_hd__nokit"):
        Template(layout, "sky130_fd_sc_hd__nokit")
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*LAYERS["li1"])).insert(db.Box(0, 0, 170, 170))
    with pytest.raises(ValueError, match="no single areaid.standardc"):
        Template(layout, "empty")
