"""Least number of legal met1 access points of each signal pin over the placements of a cell in a sky130hd row."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff" / "insh.toml"
GDS = str(ROOT / "build" / "gds" / "{cell}.gds")
LEF = str(ROOT / "lef" / "{cell}.lef")
TECH_LEF = "$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
TRACKS = "$FLOW_HOME/platforms/sky130hd/make_tracks.tcl"
KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfrtp_1")
LEAST = 2

# gds layer and datatype
LI1 = (67, 20)
LI1_LABELS = ((67, 5), (67, 16))
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABELS = ((68, 5), (68, 16))
DBU_UM = 0.001

# mirror in x, mirror in y, and the LEF symmetry each orientation needs
ORIENTATIONS = {
    "N": (False, False, set()),
    "FS": (False, True, {"X"}),
    "FN": (True, False, {"Y"}),
    "S": (True, True, {"X", "Y"}),
}


class PinAccessError(Exception):
    pass


@dataclass
class Via:
    name: str
    li1: list
    met1: list


@dataclass
class Tech:
    vias: list
    spacing: list
    sites: dict


@dataclass
class Tracks:
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int


@dataclass
class Macro:
    name: str
    width: int
    height: int
    site: str
    orientations: list
    pins: list


# input

def expand(path):
    expanded = os.path.expandvars(str(path))
    unset = re.search(r"\$\{?(\w+)", expanded)
    if unset:
        raise PinAccessError(f"{unset.group(1)} must be set to find {path}")
    return Path(expanded)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError:
        raise PinAccessError(f"no {what} at {path}") from None


def lef_text(path, what):
    return re.sub(r"#[^\n]*", "", read_text(path, what))


def nm(word, where):
    try:
        value = float(word) / DBU_UM
    except ValueError:
        raise PinAccessError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value) or abs(value - round(value)) > 1e-6:
        raise PinAccessError(f"{where}: {word} um is not a whole number of nm")
    return int(round(value))


def statements(body, where):
    parts = body.split(";")
    if parts[-1].strip():
        raise PinAccessError(f"{where}: statement without a closing ';': {parts[-1].strip()}")
    return [part.split() for part in parts[:-1] if part.split()]


def blocks(text, keyword, where):
    """Every `KEYWORD name ... END name` block as (name, body)."""
    headers = re.findall(rf"^[ \t]*{keyword}[ \t]+(\S+)[^;\n]*$", text, re.M)
    found = re.findall(rf"^[ \t]*{keyword}[ \t]+(\S+)[^;\n]*\n(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.M | re.S)
    ended = {name for name, _ in found}
    for name in headers:
        if name not in ended:
            raise PinAccessError(f"{where}: {keyword} {name} has no END {name} line")
    return found


def read_tracks(path):
    text = read_text(path, "track file").replace("\\\n", " ")
    lines = [line.split() for line in text.splitlines()]
    found = [words for words in lines if words[:2] == ["make_tracks", "met1"]]
    if len(found) != 1:
        raise PinAccessError(f"{path} must hold one make_tracks met1 line, it holds {len(found)}")
    words = found[0][2:]
    options = dict(zip(words[::2], words[1::2]))
    if len(words) % 2 or any(not key.startswith("-") for key in options):
        raise PinAccessError(f"{path}: make_tracks met1 options cannot be read: {' '.join(words)}")
    values = {}
    for key in ("x_offset", "x_pitch", "y_offset", "y_pitch"):
        if f"-{key}" not in options:
            raise PinAccessError(f"{path}: make_tracks met1 has no -{key}")
        values[key] = nm(options[f"-{key}"], f"{path} make_tracks met1 -{key}")
    if values["x_pitch"] <= 0 or values["y_pitch"] <= 0:
        raise PinAccessError(f"{path}: make_tracks met1 pitches must be positive")
    return Tracks(**values)


def read_rect(words, where):
    if len(words) != 5:
        raise PinAccessError(f"{where}: RECT needs four numbers: {' '.join(words)}")
    x0, y0, x1, y1 = (nm(word, where) for word in words[1:])
    rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if rect[0] == rect[2] or rect[1] == rect[3]:
        raise PinAccessError(f"{where}: RECT {' '.join(words[1:])} is empty")
    return rect


def read_via(name, body, where):
    """An li1-to-met1 via, or None for a via between other layers."""
    where = f"{where}: via {name}"
    found = statements(body, where)
    if not any(word in ("li1", "mcon") for words in found for word in words[1:]):
        return None
    shapes = {}
    layer = None
    for words in found:
        if words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
            shapes.setdefault(layer, [])
        elif words[0] == "RECT" and layer is not None:
            shapes[layer].append(read_rect(words, where))
        elif words[0] == "RESISTANCE" and len(words) == 2:
            continue
        else:
            raise PinAccessError(f"{where}: statement cannot be read: {' '.join(words)}")
    if set(shapes) != {"li1", "mcon", "met1"}:
        raise PinAccessError(f"{where} must have the layers li1, mcon and met1, it has {', '.join(sorted(shapes))}")
    for layer, rects in shapes.items():
        if not rects:
            raise PinAccessError(f"{where} has no RECT on {layer}")
    return Via(name, shapes["li1"], shapes["met1"])


def read_spacing(body, where):
    """The met1 spacing rules as (width above which each applies, spacing) in nm."""
    rules = []
    for words in statements(body, where):
        if words[0] == "SPACING":
            if len(words) != 2:
                raise PinAccessError(f"{where}: rule not supported: {' '.join(words)}")
            rules.append((0, nm(words[1], where)))
        elif words[0] == "SPACINGTABLE":
            if words[1:2] != ["PARALLELRUNLENGTH"] or "WIDTH" not in words:
                raise PinAccessError(f"{where}: rule not supported: {' '.join(words)}")
            lengths = words[2:words.index("WIDTH")]
            if len(lengths) != 1:
                raise PinAccessError(f"{where}: SPACINGTABLE with {len(lengths)} run lengths is not supported")
            rows = " ".join(words[words.index("WIDTH"):]).split("WIDTH")[1:]
            for row in rows:
                values = row.split()
                if len(values) != 2:
                    raise PinAccessError(f"{where}: SPACINGTABLE row cannot be read: WIDTH {row.strip()}")
                rules.append((nm(values[0], where), nm(values[1], where)))
    if not rules:
        raise PinAccessError(f"{where} has no SPACING")
    return rules


def read_tech(path):
    text = lef_text(path, "technology LEF")
    sites = {}
    for name, body in blocks(text, "SITE", path):
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not match:
            raise PinAccessError(f"{path}: SITE {name} has no SIZE")
        sites[name] = (nm(match.group(1), f"{path} SITE {name}"), nm(match.group(2), f"{path} SITE {name}"))
    layers = {name: body for name, body in blocks(text, "LAYER", path)}
    if "met1" not in layers:
        raise PinAccessError(f"{path} has no LAYER met1")
    spacing = read_spacing(layers["met1"], f"{path} LAYER met1")
    vias = [via for name, body in blocks(text, "VIA", path) if (via := read_via(name, body, path))]
    if not vias:
        raise PinAccessError(f"{path} has no li1-to-met1 via")
    return Tech(vias, sorted(spacing), sites)


def read_macro(path, cell):
    text = lef_text(path, "LEF")
    name = re.escape(cell)
    match = re.search(rf"^[ \t]*MACRO[ \t]+{name}[ \t]*\n(.*?)^[ \t]*END[ \t]+{name}[ \t]*$", text, re.M | re.S)
    if not match:
        raise PinAccessError(f"no MACRO {cell} in {path}")
    body = match.group(1)
    where = f"{path} MACRO {cell}"

    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if not size or not site:
        raise PinAccessError(f"{where} needs SIZE and SITE")
    symmetry = re.search(r"^\s*SYMMETRY\s+([^;]*);", body, re.M)
    axes = set(symmetry.group(1).split()) if symmetry else set()
    orientations = [name for name, (_, _, needs) in ORIENTATIONS.items() if needs <= axes]

    pins = []
    for pin, pin_body in blocks(body, "PIN", where):
        use = re.search(r"^\s*USE\s+(\S+)\s*;", pin_body, re.M)
        if not use or use.group(1) not in ("POWER", "GROUND"):
            pins.append(pin)
    if not pins:
        raise PinAccessError(f"{where} has no signal pin")
    return Macro(cell, nm(size.group(1), where), nm(size.group(2), where), site.group(1), orientations, pins)


# layout

class Layouts:
    """GDS files read once each, since the kit's cells share one."""

    def __init__(self):
        self.read = {}

    def cell(self, path, name):
        if path not in self.read:
            if not Path(path).is_file():
                raise PinAccessError(f"no GDS at {path}")
            layout = db.Layout()
            try:
                layout.read(str(path))
            except RuntimeError as error:
                raise PinAccessError(f"{path} cannot be read: {error}") from None
            if abs(layout.dbu - DBU_UM) > 1e-12:
                raise PinAccessError(f"{path} has a database unit of {layout.dbu} um, not {DBU_UM}")
            self.read[path] = layout
        layout = self.read[path]
        if not layout.has_cell(name):
            raise PinAccessError(f"no cell {name} in {path}")
        return layout, layout.cell(name)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layers):
    found = []
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            shapes.next()
    return found


def touched(shapes, points):
    return [polygon for polygon in shapes.each() if any(polygon.inside(point) for point in points)]


@dataclass
class Pin:
    name: str
    shape: db.Region
    obstructions: list


def read_pins(layout, cell, macro, where):
    """Each signal pin's li1 and the met1 of other nets that a via pad must keep clear of."""
    li1 = region(layout, cell, LI1)
    mcon = region(layout, cell, MCON)
    met1 = region(layout, cell, MET1)
    li1_labels = labels(layout, cell, LI1_LABELS)
    met1_labels = labels(layout, cell, MET1_LABELS)
    pins = []
    for name in macro.pins:
        points = [point for text, point in li1_labels if text == name]
        if not points:
            raise PinAccessError(f"{where}: pin {name} has no li1 shape (no label on li1)")
        polygons = touched(li1, points)
        if not polygons:
            raise PinAccessError(f"{where}: the li1 label of pin {name} lies on no li1 shape")
        shape = db.Region(polygons)

        # met1 of the pin's own net, reached through mcon or labelled with its name
        own = met1.overlapping(mcon.overlapping(shape))
        own += db.Region(touched(met1, [point for text, point in met1_labels if text == name]))
        obstructions = []
        for polygon in (met1 - own).merged().each():
            if not polygon.is_rectilinear():
                raise PinAccessError(f"{where}: met1 shape {polygon} is not Manhattan")
            box = polygon.bbox()
            width = min(box.width(), box.height())
            for part in polygon.decompose_trapezoids():
                rect = part.bbox()
                obstructions.append((rect.left, rect.bottom, rect.right, rect.top, width))
        pins.append(Pin(name, shape, obstructions))
    return pins


# counting

def required_spacing(rules, width):
    spacing = 0
    for above, value in rules:
        if above == 0 or width > above:
            spacing = max(spacing, value)
    return spacing


def positions(offset, pitch, low, high):
    """Every offset + n pitch from low to high."""
    first = -((offset - low) // pitch)
    return [offset + n * pitch for n in range(first, (high - offset) // pitch + 1)]


def mirrored(rect, mirror_x, mirror_y):
    x0, y0, x1, y1 = rect
    if mirror_x:
        x0, x1 = -x1, -x0
    if mirror_y:
        y0, y1 = -y1, -y0
    return x0, y0, x1, y1


class Counter:
    """Legal via positions of one pin in cell coordinates, each worked out once."""

    def __init__(self, pin, tech):
        self.pin = pin
        self.tech = tech
        self.known = {}
        self.reach = max(abs(value) for via in tech.vias for rect in via.li1 for value in rect)

    def fits(self, via, x, y, mirror_x, mirror_y):
        for rect in via.li1:
            x0, y0, x1, y1 = mirrored(rect, mirror_x, mirror_y)
            if not (db.Region(db.Box(x + x0, y + y0, x + x1, y + y1)) - self.pin.shape).is_empty():
                return False
        # spacing is euclidean, as in the DRC decks, so a pad may pass a corner diagonally
        for rect in via.met1:
            x0, y0, x1, y1 = mirrored(rect, mirror_x, mirror_y)
            x0, y0, x1, y1 = x + x0, y + y0, x + x1, y + y1
            width = min(x1 - x0, y1 - y0)
            for left, bottom, right, top, other in self.pin.obstructions:
                dx = max(0, left - x1, x0 - right)
                dy = max(0, bottom - y1, y0 - top)
                spacing = required_spacing(self.tech.spacing, max(width, other))
                if dx * dx + dy * dy < spacing * spacing:
                    return False
        return True

    def legal(self, x, y, mirror_x, mirror_y):
        key = (x, y, mirror_x, mirror_y)
        if key not in self.known:
            self.known[key] = any(self.fits(via, x, y, mirror_x, mirror_y) for via in self.tech.vias)
        return self.known[key]

    def count(self, xs, ys, mirror_x, mirror_y):
        return sum(self.legal(x, y, mirror_x, mirror_y) for x in xs for y in ys)


def offsets(site_width, tracks):
    return tracks.x_pitch // math.gcd(site_width, tracks.x_pitch)


def count_pin(pin, macro, tech, tracks, site_width):
    """Access points of a pin at each offset k (cell origin at k site widths) in each orientation."""
    counter = Counter(pin, tech)
    box = pin.shape.bbox()
    low_x, high_x = box.left - counter.reach, box.right + counter.reach
    low_y, high_y = box.bottom - counter.reach, box.top + counter.reach
    counts = {}
    for orientation in macro.orientations:
        mirror_x, mirror_y, _ = ORIENTATIONS[orientation]
        if mirror_y:
            ys = [macro.height - y for y in positions(tracks.y_offset, tracks.y_pitch,
                                                      macro.height - high_y, macro.height - low_y)]
        else:
            ys = positions(tracks.y_offset, tracks.y_pitch, low_y, high_y)
        counts[orientation] = []
        for k in range(offsets(site_width, tracks)):
            origin = k * site_width
            if mirror_x:
                xs = [origin + macro.width - x for x in positions(tracks.x_offset, tracks.x_pitch,
                                                                  origin + macro.width - high_x,
                                                                  origin + macro.width - low_x)]
            else:
                xs = [x - origin for x in positions(tracks.x_offset, tracks.x_pitch, low_x + origin, high_x + origin)]
            counts[orientation].append(counter.count(xs, ys, mirror_x, mirror_y))
    return counts


def least(entries):
    """The first (count, offset, orientation) with the least count."""
    return min(entries, key=lambda entry: entry[0])


def scan_order(counts):
    length = len(next(iter(counts.values())))
    return [(counts[orientation][k], k, orientation) for k in range(length) for orientation in counts]


def measure(cell, gds, lef, tech, tracks, layouts):
    macro = read_macro(lef, cell)
    if macro.site not in tech.sites:
        raise PinAccessError(f"{lef}: SITE {macro.site} of {cell} is not in the technology LEF")
    site_width, site_height = tech.sites[macro.site]
    if macro.height != site_height:
        raise PinAccessError(f"{cell} is {macro.height} nm high, its site {macro.site} {site_height} nm")
    if site_height % tracks.y_pitch:
        raise PinAccessError(f"row height {site_height} nm is not a whole number of met1 y pitches, "
                             "so rows would differ")
    layout, layout_cell = layouts.cell(gds, cell)
    results = {}
    for pin in read_pins(layout, layout_cell, macro, f"{gds} {cell}"):
        counts = count_pin(pin, macro, tech, tracks, site_width)
        fewest, k, orientation = least(scan_order(counts))
        results[pin.name] = {"least": fewest, "offset": k, "orientation": orientation, "counts": counts}
    return macro, results


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Count the legal li1-to-met1 access points of every signal pin at each x offset of a site "
                    "against the met1 grid and in each legal orientation, and report the least. "
                    "Offset k places the cell origin k site widths from the origin of the met1 track grid.")
    parser.add_argument("cells", nargs="*", help="cells to count (default: [library].cells of signoff/insh.toml)")
    parser.add_argument("--gds", help="GDS of the cells, {cell} is replaced (default: build/gds/{cell}.gds)")
    parser.add_argument("--lef", help="LEF of the cells, {cell} is replaced (default: lef/{cell}.lef)")
    parser.add_argument("--tech-lef", default=TECH_LEF, help=f"technology LEF (default: {TECH_LEF})")
    parser.add_argument("--tracks", default=TRACKS, help=f"track file (default: {TRACKS})")
    parser.add_argument("--json", metavar="FILE", help="also write the counts at every offset as JSON")
    parser.add_argument("--report-only", action="store_true",
                        help=f"report pins below {LEAST} access points without failing")
    parser.add_argument("--kit", action="store_true",
                        help="count the kit's cells (default: its flip-flops) from the kit's GDS and LEF, "
                             "in report-only mode")
    return parser.parse_args(argv)


def project_cells():
    try:
        with open(SIGNOFF, "rb") as file:
            cells = tomllib.load(file)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PinAccessError(f"no [library] cells in {SIGNOFF}: {error}") from None
    if not cells:
        raise PinAccessError(f"{SIGNOFF} lists no cells")
    return cells


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    report_only = options.report_only or options.kit
    try:
        cells = options.cells or (list(KIT_CELLS) if options.kit else project_cells())
        gds_pattern = options.gds or (KIT_GDS if options.kit else GDS)
        lef_pattern = options.lef or (KIT_LEF if options.kit else LEF)
        tech_path = expand(options.tech_lef)
        tracks_path = expand(options.tracks)
        tracks = read_tracks(tracks_path)
        tech = read_tech(tech_path)
        layouts = Layouts()
        measured = {}
        for cell in cells:
            gds = expand(gds_pattern.replace("{cell}", cell))
            lef = expand(lef_pattern.replace("{cell}", cell))
            macro, pins = measure(cell, gds, lef, tech, tracks, layouts)
            measured[cell] = {"gds": str(gds), "lef": str(lef), "orientations": macro.orientations,
                              "offsets": offsets(tech.sites[macro.site][0], tracks), "pins": pins}
    except PinAccessError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 1

    short = []
    for cell, result in measured.items():
        for pin, found in result["pins"].items():
            below = found["least"] < LEAST
            note = f"  below {LEAST}" if below else ""
            print(f"{cell} {pin} {found['least']} offset {found['offset']} {found['orientation']}{note}")
            if below:
                points = "access point" if found["least"] == 1 else "access points"
                short.append(f"{cell} pin {pin} has {found['least']} {points} at offset {found['offset']} "
                             f"in {found['orientation']}, fewer than {LEAST}")

    if options.json:
        report = {
            "least_allowed": LEAST,
            "report_only": report_only,
            "tech_lef": str(tech_path),
            "tracks": str(tracks_path),
            "met1_tracks_um": {key: value * DBU_UM for key, value in vars(tracks).items()},
            "vias": [via.name for via in tech.vias],
            "cells": measured,
        }
        path = Path(options.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(report, indent=2) + "\n")

    if short and not report_only:
        for line in short:
            print(f"pin_access: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
