# ---------------------------------------------------------------------------
# lef_fixtures.py : small drawn cells and a LEF reader for tests
# ---------------------------------------------------------------------------

import copy
from dataclasses import dataclass, field

import klayout.db as db

from edge_predict_sizer import kit


def to_dbu(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))


# ---- drawn cells ----------------------------------------------------------

@dataclass
class Drawing:
    name: str
    width: float
    height: float
    shapes: list                            # (layer, (x1, y1, x2, y2)) in um
    labels: list                            # (text, x, y) in um
    contacts: list = field(default_factory=list)   # contact subcell origins
    boundary: object = "cell"               # "cell", None, a box or a point list

    def copy(self):
        return copy.deepcopy(self)

    def without_label(self, text):
        other = self.copy()
        other.labels = [label for label in other.labels if label[0] != text]
        return other

    def with_label(self, text, x, y):
        other = self.copy()
        other.labels.append((text, x, y))
        return other

    def write(self, path, reverse=False):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)

        # contact pads sit in a subcell so the writer must flatten hierarchy
        if self.contacts:
            contact = layout.create_cell(f"{self.name}_contact")
            contact.shapes(layout.layer(*kit.LAYERS["Cont"])).insert(box(0.03, 0.03, 0.19, 0.19))
            contact.shapes(layout.layer(*kit.LAYERS["Metal1"])).insert(box(0, 0, 0.22, 0.22))
        for x, y in self.contacts:
            top.insert(db.CellInstArray(contact.cell_index(), db.Trans(db.Vector(to_dbu(x), to_dbu(y)))))

        shapes = list(reversed(self.shapes)) if reverse else self.shapes
        for layer, rect in shapes:
            top.shapes(layout.layer(*kit.LAYERS[layer])).insert(box(*rect))
        labels = list(reversed(self.labels)) if reverse else self.labels
        text_layer = layout.layer(*kit.LAYERS["Metal1.text"])
        for text, x, y in labels:
            top.shapes(text_layer).insert(db.Text(text, db.Trans(db.Vector(to_dbu(x), to_dbu(y)))))

        boundary_layer = layout.layer(*kit.LAYERS["prBoundary"])
        if self.boundary == "cell":
            top.shapes(boundary_layer).insert(box(0, 0, self.width, self.height))
        elif isinstance(self.boundary, tuple):
            top.shapes(boundary_layer).insert(box(*self.boundary))
        elif isinstance(self.boundary, list):
            points = [db.Point(to_dbu(x), to_dbu(y)) for x, y in self.boundary]
            top.shapes(boundary_layer).insert(db.Polygon(points))

        layout.write(str(path))
        return path


FRONT_END = [
    ("Activ",   (0.20, 0.40, 2.20, 1.40)),
    ("Activ",   (0.20, 2.10, 2.20, 3.20)),
    ("nSD",     (0.00, 2.00, 2.40, 3.78)),
    ("NWell",   (0.00, 1.90, 2.40, 4.20)),
    ("GatPoly", (0.70, 0.30, 0.83, 3.30)),
    ("GatPoly", (1.20, 0.30, 1.33, 3.30)),
    ("Cont",    (0.38, 0.60, 0.54, 0.76)),
]


def nand2_single():
    """opl_nand2_1 on a 2.40 x 3.78 um template."""
    metal1 = [
        (0.00, -0.22, 2.40, 0.22), (0.32, -0.22, 0.58, 1.275),                  # VSS
        (0.00, 3.56, 2.40, 4.00), (0.32, 2.08, 0.58, 4.00), (1.34, 2.08, 1.60, 4.00),  # VDD
        (0.83, 1.06, 1.60, 1.245), (1.34, 0.62, 1.60, 1.245), (0.83, 1.06, 1.09, 3.16),  # Y
        (1.27, 1.47, 1.60, 1.90),                                               # A
        (0.33, 1.47, 0.62, 1.90),                                               # B
        (1.84, 1.47, 2.16, 1.90),                                               # CLK
        (1.84, 0.50, 2.16, 1.10), (1.84, 0.50, 2.28, 0.70),                     # internal node
    ]
    pins = [(1.27, 1.47, 1.60, 1.90), (0.33, 1.47, 0.62, 1.90), (1.84, 1.47, 2.16, 1.90)]
    shapes = ([("Metal1", r) for r in metal1] + [("Metal1.pin", r) for r in pins] + FRONT_END)
    labels = [("Y", 0.96, 2.0), ("A", 1.435, 1.685), ("B", 0.475, 1.685),
              ("CLK", 2.0, 1.685), ("VDD", 1.2, 3.78), ("VSS", 1.2, 0.0)]
    return Drawing("opl_nand2_1", 2.40, 3.78, shapes, labels, contacts=[(0.85, 2.50)])


def nand2_double(name):
    """A NAND2 folded over two rows, its output crossing the VDD rail in Metal2."""
    metal1 = [
        (0.00, -0.22, 2.88, 0.22), (0.00, 7.34, 2.88, 7.78),   # VSS, both rails
        (0.00, 3.56, 2.88, 4.00),                              # VDD
        (0.83, 0.80, 1.09, 3.00), (0.83, 4.60, 1.09, 6.80),    # Y, lower and upper halves
        (1.40, 1.50, 1.70, 1.90),                              # A
        (1.40, 5.50, 1.70, 5.90),                              # B
        (2.00, 1.50, 2.30, 1.90),                              # CLK
    ]
    shapes = ([("Metal1", r) for r in metal1]
              + [("Metal2", (0.86, 2.60, 1.06, 5.00)),
                 ("Via1", (0.89, 2.70, 1.03, 2.84)), ("Via1", (0.89, 4.76, 1.03, 4.90)),
                 ("GatPoly", (1.50, 0.30, 1.63, 7.20))])
    labels = [("Y", 0.96, 1.5), ("A", 1.55, 1.7), ("B", 1.55, 5.7), ("CLK", 2.15, 1.7),
              ("VDD", 1.44, 3.78), ("VSS", 1.44, 0.0), ("VSS", 1.44, 7.56)]
    return Drawing(name, 2.88, 7.56, shapes, labels)


# ---- reading the result ---------------------------------------------------

def read_lef(path):
    """One MACRO of a LEF file and its library statements as a dict; rects in um."""
    macro = {"pins": {}, "obs": {}, "lines": path.read_text().splitlines()}
    pin = None
    rects = None
    in_obs = False
    for line in macro["lines"]:
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "MACRO":
            macro["name"] = words[1]
        elif key == "PIN":
            pin = {"name": words[1], "rects": []}
            macro["pins"][words[1]] = pin
        elif key == "OBS":
            in_obs = True
        elif key == "LAYER":
            if in_obs:
                rects = macro["obs"].setdefault(words[1], [])
            else:
                pin.setdefault("layers", []).append(words[1])
                rects = pin["rects"]
        elif key == "RECT":
            rects.append(tuple(float(w) for w in words[1:5]))
        elif key == "END" and len(words) == 1 and in_obs:
            in_obs = False
        elif key == "END" and pin and words[1:] == [pin["name"]]:
            pin = None
        elif key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and pin is None and not in_obs:
            macro[key.lower()] = words[1]
        elif words == ["END", "LIBRARY"]:
            macro["ended"] = True
        elif key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "ANTENNAGATEAREA":
            pin["antenna"] = words[1]
        elif pin is not None and key in ("DIRECTION", "USE", "SHAPE"):
            pin[key.lower()] = words[1]
        elif pin is None and not in_obs and key in ("CLASS", "SITE", "ORIGIN", "FOREIGN", "SYMMETRY"):
            macro[key.lower()] = " ".join(words[1:])
    return macro


def region_of(rects):
    region = db.Region()
    for rect in rects:
        region.insert(box(*rect))
    return region.merged()


def drawn(path, layer):
    """Merged, flattened shapes of one layer of a GDS, read without the writer."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()
