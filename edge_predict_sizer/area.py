# ---------------------------------------------------------------------------
# area.py : area table of the OPL cells against the kit
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from . import kit, template

GENERATOR  = "edge_predict_sizer.area"
KIT_LEF    = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SHOWN_LEF  = "build/lef"
SITE_WIDTH = Decimal(str(template.SITE_WIDTH))
SIZE_LINE  = re.compile(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;")
NO_KIT     = ("none", "-", "-")     # kit cell, kit area and ratio of a cell without one


class AreaError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    width: Decimal
    height: Decimal
    kit_cell: str                   # "" when the kit has no counterpart
    kit_area: Decimal | None

    @property
    def sites(self):
        return int(self.width / SITE_WIDTH)

    @property
    def area(self):
        return self.width * self.height

    @property
    def ratio(self):
        return self.area / self.kit_area if self.kit_cell else None


# ---- reading LEF ----------------------------------------------------------

def kit_lef():
    return kit.pdk_root() / KIT_LEF


def _size_lines(path, macro, named):
    """(line number, text) of every SIZE line inside MACRO macro."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AreaError(f"{path} not found, so {named} has no size")
    except (OSError, UnicodeDecodeError) as err:
        raise AreaError(f"{path} cannot be read for {named}: {err}")

    blocks = []
    inside = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if inside is None and len(words) == 2 and words[0] == "MACRO":
            inside = words[1]
            blocks.append((inside, []))
        elif inside is not None and words == ["END", inside]:
            inside = None
        elif inside is not None and words[:1] == ["SIZE"]:
            blocks[-1][1].append((number, line.strip()))

    found = [lines for name, lines in blocks if name == macro]
    if not found:
        raise AreaError(f"{path} has no MACRO {named}")
    if len(found) > 1:
        raise AreaError(f"{path} holds MACRO {named} {len(found)} times")
    return found[0]


def read_size(path, macro, cell):
    """Width and height in um of one macro, from its SIZE line."""
    named = macro if macro == cell else f"{macro} (nearest kit cell of {cell})"
    lines = _size_lines(path, macro, named)
    if not lines:
        raise AreaError(f"{path}: MACRO {named} has no SIZE line")
    if len(lines) > 1:
        raise AreaError(f"{path}: MACRO {named} has {len(lines)} SIZE lines")
    number, line = lines[0]
    match = SIZE_LINE.fullmatch(line)
    if not match:
        raise AreaError(f"{path}:{number}: SIZE line of {named} cannot be read: '{line}'")
    width, height = Decimal(match[1]), Decimal(match[2])
    if width <= 0 or height <= 0:
        raise AreaError(f"{path}:{number}: {named} has no area: '{line}'")
    return width, height


def measure(specs, lef_dir, kit_path=None):
    """One row a cell, in the order given, from lef_dir/<cell>.lef and the kit LEF."""
    if any(spec.nearest_kit for spec in specs):
        kit_path = Path(kit_path) if kit_path else kit_lef()
    rows = []
    for spec in specs:
        path = Path(lef_dir) / f"{spec.name}.lef"
        width, height = read_size(path, spec.name, spec.name)
        if width % SITE_WIDTH:
            raise AreaError(f"{path}: {spec.name} is {width} um wide, not a whole number of "
                            f"{SITE_WIDTH} um sites")
        if not spec.nearest_kit:
            rows.append(Row(spec.name, width, height, "", None))
            continue
        kit_width, kit_height = read_size(kit_path, spec.nearest_kit, spec.name)
        rows.append(Row(spec.name, width, height, spec.nearest_kit, kit_width * kit_height))
    return rows


# ---- document -------------------------------------------------------------

def _fixed(value, places):
    return str(value.quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP))


def _table(header, rows, right):
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]

    def line(texts):
        cells = [text.rjust(width) if flush else text.ljust(width)
                 for text, width, flush in zip(texts, widths, right)]
        return "| " + " | ".join(cells) + " |"

    rule = "|" + "|".join("-" * (width + 1) + (":" if flush else "-")
                          for width, flush in zip(widths, right)) + "|"
    return [line(header), rule, *(line(texts) for texts in rows)]


def _listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def runs(rows, sizes, source="cells/sizes.toml"):
    """The run that set each row's sizes: its cell's own run, else the file's."""
    for key in ("status", "run"):
        if not isinstance(sizes.get(key), str) or not sizes[key].strip():
            raise AreaError(f"the sizes file has no '{key}', so the area table cannot name "
                            f"the run of {', '.join(row.cell for row in rows)}")
    found = []
    for row in rows:
        entry = sizes.get(row.cell)
        if not isinstance(entry, dict) or "run" not in entry:
            found.append(sizes["run"])
        elif isinstance(entry["run"], str) and entry["run"].strip():
            found.append(entry["run"])
        else:
            raise AreaError(f"{source}: {row.cell}.run must be the text of a run, not "
                            f"{entry['run']!r}")
    return found


def render(rows, sizes, source="cells/sizes.toml"):
    """The Markdown page of the rows, built from sizes (the loaded sizes file)."""
    if not rows:
        raise AreaError("no cell to list in the area table")
    row_runs = runs(rows, sizes, source)
    numbers = {run: str(number) for number, run in enumerate(dict.fromkeys(row_runs), 1)}

    header = ("cell", "width (sites)", "width (um)", "height (um)", "area (um2)",
              "nearest kit cell", "kit area (um2)", "ratio", "run")
    body = [(row.cell, str(row.sites), _fixed(row.width, 2), _fixed(row.height, 2),
             _fixed(row.area, 3),
             *((row.kit_cell, _fixed(row.kit_area, 3), _fixed(row.ratio, 2))
               if row.kit_cell else NO_KIT),
             numbers[run])
            for row, run in zip(rows, row_runs)]
    table = _table(header, body, (False, True, True, True, True, False, True, True, True))
    run_table = _table(("run", "cells", "sizes set by"),
                       [(number, _listed([row.cell for row, of in zip(rows, row_runs)
                                          if of == run]), run.replace("|", "\\|"))
                        for run, number in numbers.items()],
                       (True, False, False))
    sources = [f"{SHOWN_LEF}/{row.cell}.lef" for row in rows]

    # cells the kit has no counterpart for
    alone = [row.cell for row in rows if not row.kit_cell]
    notes = ["", f"The sg13g2_stdcell library holds no cell to compare {_listed(alone)} "
                 f"with, so no kit area or ratio is given."] if alone else []
    kit_source = (f", and the kit sizes from {KIT_LEF} of {kit.KIT}"
                  if len(alone) < len(rows) else "")

    lines = [
        "# OPL cell areas",
        "",
        f"This page is generated by {GENERATOR} during `edge-predict-sizer build`, from the "
        f"LEF views of that build, and must not be edited, because `edge-predict-sizer update` "
        f"writes over it.",
        "",
        "## 1 Areas",
        "",
        f"Each OPL cell is listed below with its width in sites of {SITE_WIDTH} um, its area "
        f"from the LEF SIZE, the ratio of that area to the area of the nearest "
        f"sg13g2_stdcell cell, and the run that set its device sizes (section 2).",
        "",
        *table,
        *notes,
        "",
        "## 2 Source",
        "",
        f"The figures come from the build that drew the cells from {source} with "
        f"status \"{sizes['status']}\". Their widths and heights were read from "
        f"{_listed(sources)}{kit_source}.",
        "",
        f"The device sizes of each cell were set by the run of its number below, which is "
        f"the run named in the cell's own table of {source} where there is one, and the "
        f"file's run otherwise.",
        "",
        *run_table,
    ]
    return "\n".join(lines) + "\n"


def write_table(specs, lef_dir, sizes, out_path, kit_path=None, source="cells/sizes.toml"):
    text = render(measure(specs, lef_dir, kit_path), sizes, source)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
