import importlib.util
import math
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from insh import pcells
from insh.schematic import read_subckt
from insh.tech import LAYERS, dbu

ROOT = Path(__file__).resolve().parents[1]
CELL = "insh_tspc_dff_1"


class Drawn:
    """One library PCell placed in a fresh layout and flattened."""

    def __init__(self, pcell, x=0.0, y=0.0, **params):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")
        pcells.place(self.layout, self.cell, pcell, x, y, **params)
        self.layout.flatten(self.cell.cell_index(), -1, True)

    def region(self, name):
        return db.Region(self.cell.shapes(self.layout.layer(*LAYERS[name]))).merged()

    def boxes(self, name):
        return boxes(self.region(name))

    def texts(self, name):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[name]))
        return [(shape.text_string, shape.text.trans.disp.x, shape.text.trans.disp.y)
                for shape in shapes.each() if shape.is_text()]


def boxes(region):
    found = []
    for polygon in region.merged().each():
        assert polygon.is_box(), f"{polygon} is not a rectangle"
        found.append(polygon.bbox())
    return sorted(found, key=lambda box: (box.left, box.bottom))


def enclosure(outer, inner):
    """Left, bottom, right and top margins of inner inside outer, in dbu."""
    return (inner.left - outer.left, inner.bottom - outer.bottom,
            outer.right - inner.right, outer.top - inner.top)


def container(candidates, inner):
    found = [box for box in candidates if box.contains(inner.p1) and box.contains(inner.p2)]
    assert len(found) == 1, f"{inner} lies in {len(found)} shapes"
    return found[0]


def distance(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def columns(licons):
    stacks = {}
    for licon in licons:
        stacks.setdefault(licon.center().x, []).append(licon)
    return [sorted(stacks[x], key=lambda box: box.bottom) for x in sorted(stacks)]


def assert_li1_axis(li1_boxes, licon, axis):
    left, bottom, right, top = enclosure(container(li1_boxes, licon), licon)
    along, across = ((left, right), (bottom, top)) if axis == "x" else ((bottom, top), (left, right))
    assert min(along) >= dbu(0.08), (licon, axis)
    assert min(across) >= 0, (licon, axis)


def assert_alignment(stack, bottom, top, align):
    below = stack[0].bottom - bottom
    above = top - stack[-1].top
    if align == "t":
        assert above == dbu(0.06)
    elif align == "b":
        assert below == dbu(0.06)
    else:
        assert abs(above - below) <= dbu(0.005)


# nfet and pfet

# columns: licons, li1 axis and alignment of each contacted region, left to right
FETS = [
    ("nfet", 0.42, 0.15, 1, ["1", "1"], {},
     [(1, "y", "c"), (1, "y", "c")]),
    ("pfet", 0.42, 0.15, 1, ["1by", "1tx"], {},
     [(1, "y", "b"), (1, "x", "t")]),
    ("pfet", 1.0, 0.15, 3, ["1", "0", "2tx", "1"], {},
     [(3, "y", "c"), (2, "x", "t"), (3, "y", "c")]),
    ("nfet", 0.65, 0.18, 3, ["2by", "1cyr", "0", "1"], {"regions": ["0", "0.5", "0", "0"]},
     [(2, "y", "b"), (1, "y", "c"), (2, "y", "c")]),
    ("nfet", 1.0, 0.15, 1, ["1", "3cx"], {"extend_top": ["0.4"], "extend_bottom": ["0.2"]},
     [(3, "y", "c"), (3, "x", "c")]),
    ("pfet", 0.65, 0.25, 2, ["0", "1", "0"], {"extend_top": ["0.2", "0.35"]},
     [(2, "y", "c")]),
]


@pytest.mark.parametrize("kind, w, l, fingers, contacts, extra, expected", FETS)
def test_fet_size(kind, w, l, fingers, contacts, extra, expected):
    drawn = Drawn(kind, w=w, l=l, fingers=fingers, contacts=contacts, **extra)
    gates = boxes(drawn.region("poly") & drawn.region("diff"))
    assert len(gates) == fingers
    for gate in gates:
        assert gate.width() == dbu(l)
        assert gate.height() == dbu(w)


@pytest.mark.parametrize("kind, w, l, fingers, contacts, extra, expected", FETS)
def test_fet_contacts(kind, w, l, fingers, contacts, extra, expected):
    drawn = Drawn(kind, w=w, l=l, fingers=fingers, contacts=contacts, **extra)
    diff = drawn.boxes("diff")
    assert len(diff) == 1
    diff = diff[0]
    gates = boxes(drawn.region("poly") & drawn.region("diff"))
    li1 = drawn.boxes("li1")
    licons = drawn.boxes("licon")
    assert sum(count for count, _, _ in expected) == len(licons)

    for licon in licons:
        assert licon.width() == licon.height() == dbu(0.17)
        margins = enclosure(diff, licon)
        assert min(margins) >= dbu(0.04), licon
        left, bottom, right, top = margins
        assert min(left, right) >= dbu(0.06) or min(bottom, top) >= dbu(0.06), licon
        for gate in gates:
            assert distance(licon, gate) >= dbu(0.055), (licon, gate)

    stacks = columns(licons)
    assert [len(stack) for stack in stacks] == [count for count, _, _ in expected]
    for stack, (_, axis, align) in zip(stacks, expected):
        assert_alignment(stack, diff.bottom, diff.top, align)
        for licon in stack:
            assert_li1_axis(li1, licon, axis)


@pytest.mark.parametrize("kind, w, l, fingers, contacts, extra, expected", FETS)
def test_fet_endcaps(kind, w, l, fingers, contacts, extra, expected):
    drawn = Drawn(kind, w=w, l=l, fingers=fingers, contacts=contacts, **extra)
    diff = drawn.boxes("diff")[0]
    poly = drawn.boxes("poly")
    assert len(poly) == fingers
    for index, gate in enumerate(poly):
        above = gate.top - diff.top
        below = diff.bottom - gate.bottom
        assert min(above, below) >= dbu(0.13)
        if extra.get("extend_top"):
            given = extra["extend_top"]
            assert above == dbu(float(given[index] if len(given) > 1 else given[0]))
        if extra.get("extend_bottom"):
            given = extra["extend_bottom"]
            assert below == dbu(float(given[index] if len(given) > 1 else given[0]))


# contacted and plain regions drawn at exactly their least widths
@pytest.mark.parametrize("contacts, regions, width", [
    (["1", "0", "1"], ["0.265", "0.21", "0.265"], 1.04),
    (["0", "1", "0"], ["0.25", "0.28", "0.25"], 1.08),
])
def test_fet_least_regions(contacts, regions, width):
    drawn = Drawn("nfet", w=0.42, l=0.15, fingers=2, contacts=contacts, regions=regions)
    assert drawn.boxes("diff")[0].width() == dbu(width)


@pytest.mark.parametrize("kind, params, message", [
    ("nfet", dict(w=0.415, l=0.15), "below the least size"),
    ("pfet", dict(w=0.42, l=0.145), "below the least size"),
    ("nfet", dict(w=0.42, l=0.15, fingers=2, contacts=["1", "1"]), "need 3 contact specs"),
    ("pfet", dict(w=0.42, l=0.15, fingers=1, contacts=["1", "0", "1"]), "need 2 contact specs"),
    ("nfet", dict(w=0.42, l=0.15, contacts=["1", "1"], regions=["0.26", "0"]), "narrower than"),
    ("nfet", dict(w=0.42, l=0.15, contacts=["0", "1"], regions=["0.245", "0"]), "narrower than"),
    ("nfet", dict(w=0.42, l=0.15, fingers=2, contacts=["1", "0", "1"], regions=["0", "0.205", "0"]),
     "narrower than"),
    ("pfet", dict(w=0.42, l=0.15, fingers=2, contacts=["1", "1", "1"], regions=["0", "0.275", "0"]),
     "narrower than"),
    ("nfet", dict(w=0.42, l=0.15, contacts=["1", "2qx"]), "unreadable contact spec"),
    ("nfet", dict(w=0.42, l=0.15, contacts=["1", "x2"]), "unreadable contact spec"),
    ("pfet", dict(w=0.65, l=0.15, contacts=["1", "3cx"]), "holds 2 licons, not 3"),
    ("nfet", dict(w=0.42, l=0.15, extend_top=["0.125"]), "below the endcap rule"),
])
def test_fet_fails(kind, params, message):
    with pytest.raises(ValueError, match=message):
        Drawn(kind, **params)


# diff_contact

@pytest.mark.parametrize("height, count", [(0.29, 1), (0.42, 1), (0.625, 1), (0.63, 2), (0.65, 2), (1.0, 3)])
def test_diff_contact_fills_height(height, count):
    drawn = Drawn("diff_contact", height=height)
    licons = drawn.boxes("licon")
    assert len(licons) == count
    assert len(columns(licons)) == 1
    for licon in licons:
        assert licon.width() == licon.height() == dbu(0.17)
        assert licon.bottom >= dbu(0.06) and licon.top <= dbu(height - 0.06)


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("align", ["c", "t", "b"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_diff_contact_alignment(rows, align, axis):
    drawn = Drawn("diff_contact", height=1.0, rows=rows, align=align, li1_long=axis)
    licons = drawn.boxes("licon")
    assert len(licons) == rows
    assert_alignment(licons, 0, dbu(1.0), align)
    li1 = drawn.boxes("li1")
    for licon in licons:
        assert_li1_axis(li1, licon, axis)


@pytest.mark.parametrize("params, message", [
    (dict(height=0.65, rows=3), "holds 2 licons, not 3"),
    (dict(height=0.285), "holds 0 licons"),
    (dict(height=0.42, align="q"), "alignment"),
    (dict(height=0.42, li1_long="z"), "li1 axis"),
])
def test_diff_contact_fails(params, message):
    with pytest.raises(ValueError, match=message):
        Drawn("diff_contact", **params)


# poly_contact

@pytest.mark.parametrize("poly_long", ["x", "y"])
@pytest.mark.parametrize("li1_long", ["x", "y"])
def test_poly_contact(poly_long, li1_long):
    drawn = Drawn("poly_contact", 1.0, 2.0, poly_long=poly_long, li1_long=li1_long)
    licons = drawn.boxes("licon")
    assert len(licons) == 1
    licon = licons[0]
    assert licon.width() == licon.height() == dbu(0.17)
    assert licon.center() == db.Point(dbu(1.0), dbu(2.0))

    left, bottom, right, top = enclosure(container(drawn.boxes("poly"), licon), licon)
    along, across = ((left, right), (bottom, top)) if poly_long == "x" else ((bottom, top), (left, right))
    assert min(along) >= dbu(0.08)
    assert min(across) >= dbu(0.05)

    assert min(enclosure(container(drawn.boxes("npc"), licon), licon)) >= dbu(0.1)
    assert_li1_axis(drawn.boxes("li1"), licon, li1_long)


@pytest.mark.parametrize("params", [dict(poly_long="z"), dict(li1_long="z"), dict(poly_long="")])
def test_poly_contact_fails(params):
    with pytest.raises(ValueError, match="axis must be x or y"):
        Drawn("poly_contact", **params)


# li1_pin

@pytest.mark.parametrize("name, width, height", [("CLK", 0.52, 0.51), ("Q", 0.17, 0.17)])
def test_li1_pin(name, width, height):
    drawn = Drawn("li1_pin", 1.0, 2.0, name=name, width=width, height=height)
    expected = [db.Box(dbu(1.0), dbu(2.0), dbu(1.0 + width), dbu(2.0 + height))]
    assert drawn.boxes("li1") == expected
    assert drawn.boxes("li1_pin") == expected
    centre = expected[0].center()
    assert drawn.texts("li1_label") == [(name, centre.x, centre.y)]


@pytest.mark.parametrize("params, message", [
    (dict(name=""), "needs a name"),
    (dict(name="D", width=0.165), "narrower than li1"),
    (dict(name="D", height=0.165), "narrower than li1"),
])
def test_li1_pin_fails(params, message):
    with pytest.raises(ValueError, match=message):
        Drawn("li1_pin", **params)


# library

def test_library_pcells():
    names = pcells.library().layout().pcell_names()
    assert sorted(names) == ["diff_contact", "li1_pin", "nfet", "pfet", "poly_contact"]


def test_unknown_pcell():
    with pytest.raises(ValueError, match="no PCell"):
        Drawn("nokit_fet")


# the drawn cell against its schematic

@pytest.fixture(scope="module")
def dff():
    path = ROOT / "cells" / CELL / "layout.py"
    spec = importlib.util.spec_from_file_location(f"{CELL}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    built = module.build()
    built.finish()
    return built


def gate_sizes(built, implant):
    layout, cell = built.layout, built.cell

    def region(name):
        return db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()

    gates = (region("poly") & region("diff")).merged()
    inside = gates.inside(region(implant))
    return Counter((gate.bbox().height(), gate.bbox().width()) for gate in boxes(inside))


@pytest.mark.parametrize("implant, model, count", [
    ("nsdm", "sky130_fd_pr__nfet_01v8", 9),
    ("psdm", "sky130_fd_pr__pfet_01v8_hvt", 8),
])
def test_dff_gates_match_schematic(dff, implant, model, count):
    _, devices = read_subckt(ROOT / "cells" / CELL / f"{CELL}.spice", CELL)
    wanted = Counter((dbu(device.w), dbu(device.l)) for device in devices.values() if device.model == model)
    assert sum(wanted.values()) == count
    assert gate_sizes(dff, implant) == wanted


def test_dff_gates_all_implanted(dff):
    layout, cell = dff.layout, dff.cell

    def region(name):
        return db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()

    gates = (region("poly") & region("diff")).merged()
    assert gates.count() == 17
    nsdm = gates.inside(region("nsdm"))
    psdm = gates.inside(region("psdm"))
    assert nsdm.count() + psdm.count() == gates.count()
    assert (nsdm & psdm).is_empty()
