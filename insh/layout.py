"""Cell builder: the row template, device rows and wiring on poly and li1."""

from pathlib import Path

import klayout.db as db

from insh import pcells
from insh.pcells import box, layer
from insh.tech import ROW, RULES, dbu, snap


class CellLayout:
    """One standard cell of a whole number of unithd sites."""

    def __init__(self, name, sites):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.width = snap(sites * ROW["site"])
        self.height = ROW["height"]
        self.cuts = []
        self.draw_template()

    # template

    def draw_template(self):
        width, height = self.width, self.height
        overhang = ROW["nwell_overhang"]
        self.rect("boundary", 0, 0, width, height)
        self.rect("areaid_sc", 0, 0, width, height)
        self.rect("nwell", -overhang, ROW["nwell"][0], width + overhang, ROW["nwell"][1])
        self.rect("nsdm", 0, ROW["nsdm"][0], width, ROW["nsdm"][1])
        self.rect("psdm", 0, ROW["psdm"][0], width, ROW["psdm"][1])
        self.rect("hvtp", 0, ROW["hvtp"][0], width, ROW["hvtp"][1])

        # supply rails on li1 and met1, stitched once per site
        li1_half = ROW["li1_rail_width"] / 2
        met1_half = ROW["met1_rail_width"] / 2
        mcon_half = RULES["mcon"] / 2
        for y, net in ((0.0, "VGND"), (height, "VPWR")):
            self.rect("li1", 0, y - li1_half, width, y + li1_half)
            self.rect("met1", 0, y - met1_half, width, y + met1_half)
            self.rect("met1_pin", 0, y - met1_half, width, y + met1_half)
            self.label("met1_label", net, ROW["supply_pin_x"], y)
            x = ROW["rail_mcon_offset"]
            while x + mcon_half <= width:
                self.rect("mcon", x - mcon_half, y - mcon_half, x + mcon_half, y + mcon_half)
                x += ROW["rail_mcon_pitch"]

        # body pins as in the kit's cells
        x = ROW["supply_pin_x"]
        self.rect("nwell_pin", x - li1_half, height - li1_half, x + li1_half, height + li1_half)
        self.label("nwell_label", "VPB", x, height)
        self.rect("pwell_pin", x - li1_half, -li1_half, x + li1_half, li1_half)
        self.label("pwell_label", "VNB", x, 0.0)

    # drawing

    def rect(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {name} rectangle {x0} {y0} {x1} {y1}")
        self.cell.shapes(layer(self.layout, name)).insert(box(snap(x0), snap(y0), snap(x1), snap(y1)))

    def label(self, name, text, x, y):
        self.cell.shapes(layer(self.layout, name)).insert(
            db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))

    def poly(self, x0, y0, x1, y1):
        self.rect("poly", x0, y0, x1, y1)

    def li1(self, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)

    def li1_path(self, points, width=None):
        """Manhattan li1 wire through the given centre points."""
        half = (width or RULES["li1_width"]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: li1 segment {xa},{ya} to {xb},{yb} is not Manhattan")
            self.li1(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def cut(self, name, x0, y0, x1, y1):
        """Take a rectangle out of a template layer when the cell is finished,
        as the kit does with psdm around poly contacts (licon.9)."""
        self.cuts.append((name, box(snap(x0), snap(y0), snap(x1), snap(y1))))

    # pcells

    def fet(self, kind, x, y, **params):
        pcells.place(self.layout, self.cell, kind, x, y, **params)
        fingers = params.get("fingers", 1)
        contacts = params.get("contacts", ["1"] * (fingers + 1))
        regions, gates, columns = pcells.fet_geometry(params["w"], params["l"], fingers, contacts,
                                                      params.get("regions"))
        return ([(snap(x + a), snap(x + b)) for a, b in regions],
                [(snap(x + a), snap(x + b)) for a, b in gates],
                [None if column is None else snap(x + column) for column in columns])

    def strip(self, kind, w, l, start, gates, contacts, extend, n_bottom, p_top, end=0.0):
        """One diffusion strip whose gates sit at the given left edges, the nfets from n_bottom up and the pfets
        from p_top down, with a last region of the given length. Returns the centre of each contact column,
        None where a region has none."""
        edges = [start] + [edge for gate in gates for edge in (gate, gate + l)]
        regions = [round(gates[index] - edges[2 * index], 4) for index in range(len(gates))] + [end]
        y = n_bottom if kind == "nfet" else p_top - w
        key = "extend_top" if kind == "nfet" else "extend_bottom"
        _, placed, columns = self.fet(kind, start, y, w=w, l=l, fingers=len(gates), contacts=contacts,
                                      regions=[str(value) for value in regions],
                                      **{key: [str(round(value, 4)) for value in extend]})
        for (left, _), gate in zip(placed, gates):
            if abs(left - gate) > 1e-6:
                raise ValueError(f"{self.name}: gate placed at {left}, wanted {gate}")
        return columns

    def chain(self, kind, devices, names, start, gates, contacts, extend, n_bottom, p_top):
        """A strip of the named devices of a schematic, which must share one width and length."""
        widths = {devices[name].w for name in names}
        lengths = {devices[name].l for name in names}
        if len(widths) != 1 or len(lengths) != 1:
            raise ValueError(f"{self.name}: devices {names} in one diffusion differ in size")
        return self.strip(kind, widths.pop(), lengths.pop(), start, gates, contacts, extend, n_bottom, p_top)

    def poly_contact(self, x, y, poly_long="x", li1_long="y"):
        pcells.place(self.layout, self.cell, "poly_contact", x, y,
                     poly_long=poly_long, li1_long=li1_long)

    def pin(self, name, x0, y0, x1, y1):
        pcells.place(self.layout, self.cell, "li1_pin", x0, y0,
                     name=name, width=snap(x1 - x0), height=snap(y1 - y0))

    # output

    def finish(self):
        """Flatten, merge every drawn layer and close npc gaps below its
        spacing rule, which would otherwise leave slivers between contacts."""
        self.layout.flatten(self.cell.cell_index(), -1, True)
        for name, shape in self.cuts:
            shapes = self.cell.shapes(layer(self.layout, name))
            region = db.Region(shapes) - db.Region(shape)
            shapes.clear()
            shapes.insert(region)
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            region = db.Region(shapes)
            if region.is_empty():
                continue
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            info = self.layout.get_info(index)
            merged = region.merged()
            if (info.layer, info.datatype) == (95, 20):
                grow = dbu(RULES["npc_space"] / 2)
                while True:
                    closed = merged.sized(grow).sized(-grow).merged()
                    boxes = db.Region([polygon.bbox() for polygon in closed.each()]).merged()
                    if boxes.count() == merged.count() and (boxes ^ merged).is_empty():
                        break
                    merged = boxes
            shapes.clear()
            shapes.insert(merged)
            for text in texts:
                shapes.insert(text)
        return self.cell

    def write(self, path):
        self.finish()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path
