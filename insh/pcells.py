"""PCells of the insh library, declared with klayout.db."""

import math

import klayout.db as db

from insh.tech import LAYERS, RULES, DEVICES, snap, dbu

LIBRARY_NAME = "insh"


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x0, y0, x1, y1):
    return db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))


def _list(values, count, default):
    if values is None or len(values) == 0:
        return [default] * count
    numbers = [float(value) for value in values]
    if len(numbers) == 1:
        return numbers * count
    if len(numbers) != count:
        raise ValueError(f"expected {count} values, got {len(numbers)}")
    return numbers


# shared geometry

def licon_rows(height):
    """Number of licons that fit in a column over diffusion of this height."""
    usable = height - 2 * RULES["licon_diff_enclosure_end"]
    return max(0, math.floor((usable + RULES["licon_space"]) / (RULES["licon"] + RULES["licon_space"]) + 1e-9))


def parse_contact(spec):
    """A region's contact spec: "0" for none, "1" for a full centred column
    with li1 along y, or rows, alignment (c, t, b), li1 axis and optionally
    the gate that an inner column hugs (l, r), as "2tx" or "1cyr"."""
    spec = str(spec).strip().lower()
    if spec in ("", "0"):
        return None
    if spec == "1":
        return {"rows": 0, "align": "c", "li1": "y", "side": ""}
    digits = "".join(character for character in spec if character.isdigit())
    rest = spec[len(digits):]
    if (not spec.startswith(digits) or len(rest) not in (2, 3) or rest[0] not in "ctb"
            or rest[1] not in "xy" or rest[2:] not in ("", "l", "r")):
        raise ValueError(f"unreadable contact spec {spec!r}")
    return {"rows": int(digits or 0), "align": rest[0], "li1": rest[1], "side": rest[2:]}


def diff_contact_shapes(height, rows=0, align="c", li1_axis="y"):
    """Licon stack and li1 strip of a contact column centred on x = 0,
    over diffusion spanning y = 0 to height."""
    if align not in ("c", "t", "b") or li1_axis not in ("x", "y"):
        raise ValueError(f"alignment {align!r} or li1 axis {li1_axis!r} is not c, t, b or x, y")
    fit = licon_rows(height)
    rows = rows or fit
    if rows < 1 or rows > fit:
        raise ValueError(f"diffusion of {height} um holds {fit} licons, not {rows}")
    size = RULES["licon"]
    span = rows * size + (rows - 1) * RULES["licon_space"]
    margin = RULES["licon_diff_enclosure_end"]
    y = {"c": (height - span) / 2, "b": margin, "t": height - margin - span}[align]
    y = snap(y)
    licons = []
    for row in range(rows):
        bottom = snap(y + row * (size + RULES["licon_space"]))
        licons.append((-size / 2, bottom, size / 2, snap(bottom + size)))
    end = RULES["li1_licon_enclosure_end"]
    if li1_axis == "y":
        li1 = (-size / 2, snap(licons[0][1] - end), size / 2, snap(licons[-1][3] + end))
    else:
        li1 = (-size / 2 - end, licons[0][1], size / 2 + end, licons[-1][3])
    return licons, li1


def fet_geometry(w, l, fingers, contacts, regions=None):
    """x positions of a fingered transistor's diffusion regions, gates and
    contact columns (None for an uncontacted region).

    Region i lies left of gate i; the last region lies right of the last
    gate. A contacted region holds a licon column.
    """
    if len(contacts) != fingers + 1:
        raise ValueError(f"{fingers} fingers need {fingers + 1} contact specs")
    contacts = [parse_contact(spec) for spec in contacts]
    rules = RULES
    contacted_inner = 2 * rules["licon_gate_space"] + rules["licon"]
    contacted_end = max(rules["licon_gate_space"] + rules["licon"] + rules["licon_diff_enclosure"],
                        rules["diff_past_gate"])
    minimum = []
    for index, contact in enumerate(contacts):
        end = index in (0, fingers)
        if contact:
            minimum.append(contacted_end if end else contacted_inner)
        else:
            minimum.append(rules["diff_past_gate"] if end else rules["poly_space"])
    widths = []
    for given, least in zip(_list(regions, fingers + 1, 0.0), minimum):
        if given and given < least - 1e-9:
            raise ValueError(f"region of {given} um is narrower than {least} um")
        widths.append(snap(max(given, least)))
    x = 0.0
    region_spans, gate_spans = [], []
    for index in range(fingers + 1):
        region_spans.append((snap(x), snap(x + widths[index])))
        x += widths[index]
        if index < fingers:
            gate_spans.append((snap(x), snap(x + l)))
            x += l
    columns = [contact_x(index, span, fingers, contact["side"]) if contact else None
               for index, (span, contact) in enumerate(zip(region_spans, contacts))]
    return region_spans, gate_spans, columns


def contact_x(index, region, fingers, side=""):
    """Centre of the licon column in a contacted region: an end region's
    column sits at the least spacing from its gate, an inner one centred
    unless it is told to hug its left or right gate."""
    left, right = region
    offset = RULES["licon_gate_space"] + RULES["licon"] / 2
    if index == 0 or side == "r":
        return snap(right - offset)
    if index == fingers or side == "l":
        return snap(left + offset)
    return snap((left + right) / 2)


# pcell declarations

class Fet(db.PCellDeclarationHelper):
    """A transistor of one or more fingers in a single diffusion strip."""

    def __init__(self, kind):
        super().__init__()
        self.kind = kind
        device = DEVICES[kind]
        self.param("w", self.TypeDouble, "Width per finger (um)", default=device["min_w"])
        self.param("l", self.TypeDouble, "Length (um)", default=device["min_l"])
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("contacts", self.TypeList, "Contact spec per region, left to right (0, 1 or as 2tx)",
                   default=["1", "1"])
        self.param("regions", self.TypeList, "Region widths (um, 0 for the least)", default=[])
        self.param("extend_top", self.TypeList, "Poly past the diffusion top, per gate (um)", default=[])
        self.param("extend_bottom", self.TypeList, "Poly past the diffusion bottom, per gate (um)", default=[])

    def display_text_impl(self):
        return f"{self.kind}(w={self.w}, l={self.l}, fingers={self.fingers})"

    def coerce_parameters_impl(self):
        self.w = snap(self.w)
        self.l = snap(self.l)

    def produce_impl(self):
        draw_fet(self.layout, self.cell, self.kind, self.w, self.l, self.fingers,
                 self.contacts, self.regions,
                 self.extend_top, self.extend_bottom)


def draw_fet(layout, cell, kind, w, l, fingers, contacts, regions=None,
             extend_top=None, extend_bottom=None):
    device = DEVICES[kind]
    if w < device["min_w"] - 1e-9 or l < device["min_l"] - 1e-9:
        raise ValueError(f"{kind} w={w} l={l} is below the least size")
    region_spans, gate_spans, columns = fet_geometry(w, l, fingers, contacts, regions)
    top = _list(extend_top, fingers, RULES["poly_endcap"])
    bottom = _list(extend_bottom, fingers, RULES["poly_endcap"])
    for value in top + bottom:
        if value < RULES["poly_endcap"] - 1e-9:
            raise ValueError(f"poly extension {value} is below the endcap rule")

    diff = layer(layout, "diff")
    poly = layer(layout, "poly")
    cell.shapes(diff).insert(box(0, 0, region_spans[-1][1], w))
    for index, (left, right) in enumerate(gate_spans):
        cell.shapes(poly).insert(box(left, -bottom[index], right, w + top[index]))
    for spec, x in zip(contacts, columns):
        contact = parse_contact(spec)
        if contact:
            draw_diff_contact(layout, cell, x, 0.0, w, contact["rows"], contact["align"], contact["li1"])


class DiffContact(db.PCellDeclarationHelper):
    """Licon and li1 on diffusion."""

    def __init__(self):
        super().__init__()
        self.param("height", self.TypeDouble, "Diffusion height (um)", default=0.42)
        self.param("rows", self.TypeInt, "Licons (0 for as many as fit)", default=0)
        self.param("align", self.TypeString, "Stack alignment (c, t or b)", default="c")
        self.param("li1_long", self.TypeString, "Axis of the li1's wider enclosure (x or y)", default="y")

    def display_text_impl(self):
        return f"diff_contact(height={self.height})"

    def produce_impl(self):
        draw_diff_contact(self.layout, self.cell, 0.0, 0.0, self.height, self.rows,
                          self.align, self.li1_long)


def draw_diff_contact(layout, cell, x, y, height, rows=0, align="c", li1_axis="y"):
    licons, li1 = diff_contact_shapes(height, rows, align, li1_axis)
    licon = layer(layout, "licon")
    for x0, y0, x1, y1 in licons:
        cell.shapes(licon).insert(box(x + x0, y + y0, x + x1, y + y1))
    x0, y0, x1, y1 = li1
    cell.shapes(layer(layout, "li1")).insert(box(x + x0, y + y0, x + x1, y + y1))


class PolyContact(db.PCellDeclarationHelper):
    """Licon, poly pad, npc and li1 on poly, centred on the origin."""

    def __init__(self):
        super().__init__()
        self.param("poly_long", self.TypeString, "Axis of the poly's wider enclosure (x or y)", default="x")
        self.param("li1_long", self.TypeString, "Axis of the li1's wider enclosure (x or y)", default="y")

    def display_text_impl(self):
        return f"poly_contact(poly {self.poly_long}, li1 {self.li1_long})"

    def produce_impl(self):
        draw_poly_contact(self.layout, self.cell, 0.0, 0.0, self.poly_long, self.li1_long)


def poly_contact_shapes(poly_long="x", li1_long="y"):
    half = RULES["licon"] / 2
    near = RULES["licon_poly_enclosure"]
    far = RULES["licon_poly_enclosure_end"]
    if poly_long not in ("x", "y") or li1_long not in ("x", "y"):
        raise ValueError("enclosure axis must be x or y")
    px, py = (half + far, half + near) if poly_long == "x" else (half + near, half + far)
    end = RULES["li1_licon_enclosure_end"]
    lx, ly = (half + end, half) if li1_long == "x" else (half, half + end)
    npc = half + RULES["npc_enclosure"]
    return {
        "licon": (-half, -half, half, half),
        "poly": (-px, -py, px, py),
        "npc": (-npc, -npc, npc, npc),
        "li1": (-lx, -ly, lx, ly),
    }


def draw_poly_contact(layout, cell, x, y, poly_long="x", li1_long="y"):
    for name, (x0, y0, x1, y1) in poly_contact_shapes(poly_long, li1_long).items():
        cell.shapes(layer(layout, name)).insert(box(x + x0, y + y0, x + x1, y + y1))


class Li1Pin(db.PCellDeclarationHelper):
    """An li1 rectangle with its pin shape and label, lower left at the origin."""

    def __init__(self):
        super().__init__()
        self.param("name", self.TypeString, "Pin name", default="A")
        self.param("width", self.TypeDouble, "Width (um)", default=0.5)
        self.param("height", self.TypeDouble, "Height (um)", default=0.52)

    def display_text_impl(self):
        return f"li1_pin({self.name})"

    def produce_impl(self):
        draw_li1_pin(self.layout, self.cell, self.name, 0.0, 0.0, self.width, self.height)


def draw_li1_pin(layout, cell, name, x, y, width, height):
    if not name:
        raise ValueError("a pin needs a name")
    if width < RULES["li1_width"] - 1e-9 or height < RULES["li1_width"] - 1e-9:
        raise ValueError(f"pin {name} is narrower than li1's least width")
    shape = box(x, y, x + width, y + height)
    cell.shapes(layer(layout, "li1")).insert(shape)
    cell.shapes(layer(layout, "li1_pin")).insert(shape)
    label = db.Text(name, db.Trans(db.Vector(dbu(x + width / 2), dbu(y + height / 2))))
    cell.shapes(layer(layout, "li1_label")).insert(label)


class InshLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "insh PCells"
        self.layout().register_pcell("nfet", Fet("nfet"))
        self.layout().register_pcell("pfet", Fet("pfet"))
        self.layout().register_pcell("diff_contact", DiffContact())
        self.layout().register_pcell("poly_contact", PolyContact())
        self.layout().register_pcell("li1_pin", Li1Pin())
        self.register(LIBRARY_NAME)


_library = None


def library():
    """The registered PCell library, created on first use."""
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY_NAME) or InshLibrary()
    return _library


def place(layout, parent, pcell, x, y, rotation=0, mirror=False, **params):
    """Instantiate a library PCell in parent at (x, y) um."""
    library()
    variant = layout.create_cell(pcell, LIBRARY_NAME, params)
    if variant is None:
        raise ValueError(f"no PCell {pcell} in library {LIBRARY_NAME}")

    # klayout catches an exception in produce_impl and leaves its message on the error layer
    errors = [shape.text_string for shape in variant.shapes(layout.error_layer()).each() if shape.is_text()]
    if errors:
        raise ValueError(errors[0].splitlines()[0])
    trans = db.Trans(rotation, mirror, dbu(x), dbu(y))
    parent.insert(db.CellInstArray(variant.cell_index(), trans))
    return variant
