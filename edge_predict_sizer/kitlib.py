# ---------------------------------------------------------------------------
# kitlib.py : flip-flop constraint times from the kit Liberty
# ---------------------------------------------------------------------------

import argparse
import bisect
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import bounds, kit

PROGRAM   = "edge_predict_sizer.kitlib"
LIB_DIR   = "libs.ref/sg13g2_stdcell/lib"
CORNERS   = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
             "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}

CELL        = "sg13g2_dfrbp_1"
PIN         = "D"
RELATED_PIN = "CLK"
EDGES       = {"rise": "rise_constraint", "fall": "fall_constraint"}
VARIABLES   = ("constrained_pin_transition", "related_pin_transition")
TIME_UNIT   = "1ns"

TOKEN = re.compile(r"""
      (?P<space>(?:\s+|\\\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"[^"\\]*(?:\\.[^"\\]*)*")
    | (?P<punct>[{}();:,])
    | (?P<word>(?:[^\s{}();:,"/\\]+|/(?!\*)|\\(?!\r?\n))+)
    | (?P<bad>/\*|"|.)
""", re.X | re.S)

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class KitLibError(Exception):
    pass


# ---- reader ---------------------------------------------------------------

@dataclass
class Group:
    kind:       str
    args:       tuple
    offset:     int
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.args)]


def tokens(text, path):
    """(kind, text, offset) of every token, with spaces and comments dropped."""
    found = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space" or kind == "comment":
            continue
        if kind == "bad":
            unclosed = {"/*": "comment", '"': "string"}.get(match.group())
            problem = f"{unclosed} is not closed" if unclosed else f"unexpected {match.group()!r}"
            raise KitLibError(f"{where(text, match.start(), path)}: {problem}")
        value = match.group()
        if kind == "string":
            value = value[1:-1]
        found.append((kind, value, match.start()))
    return found


def where(text, offset, path):
    return f"{path} line {text.count(chr(10), 0, offset) + 1}"


def parse(text, path="<text>"):
    """The groups at the top of a Liberty text, each a Group tree."""
    items = tokens(text, path)
    top = Group("", (), 0)
    stack = [top]
    count = len(items)
    k = 0

    def expect(position, wanted):
        if position >= count:
            raise KitLibError(f"{path}: text ends where '{wanted}' is expected")
        kind, value, offset = items[position]
        if kind != "punct" or value != wanted:
            raise KitLibError(f"{where(text, offset, path)}: '{wanted}' expected, "
                              f"found '{value}'")

    while k < count:
        kind, value, offset = items[k]

        # end of group
        if kind == "punct" and value == "}":
            if len(stack) == 1:
                raise KitLibError(f"unbalanced brace: {where(text, offset, path)} "
                                  f"closes no group")
            stack.pop()
            k += 1
            continue

        if kind == "punct":
            raise KitLibError(f"{where(text, offset, path)}: unexpected '{value}'")
        name = value
        k += 1
        if k >= count:
            raise KitLibError(f"{path}: text ends after '{name}'")

        # simple attribute
        if items[k][0] == "punct" and items[k][1] == ":":
            k += 1
            words = []
            while k < count and items[k][0] != "punct":
                words.append(items[k][1])
                k += 1
            expect(k, ";")
            if not words:
                raise KitLibError(f"{where(text, offset, path)}: attribute {name} has no value")
            stack[-1].attributes[name] = " ".join(words)
            k += 1
            continue

        # group or complex attribute
        expect(k, "(")
        k += 1
        args = []
        while k < count and not (items[k][0] == "punct" and items[k][1] == ")"):
            if items[k][0] == "punct" and items[k][1] != ",":
                expect(k, ")")
            elif items[k][0] != "punct":
                args.append(items[k][1])
            k += 1
        expect(k, ")")
        k += 1
        if k < count and items[k][1] == "{" and items[k][0] == "punct":
            group = Group(name, tuple(args), offset)
            stack[-1].groups.append(group)
            stack.append(group)
            k += 1
            continue
        stack[-1].complex.setdefault(name, []).append(tuple(args))
        if k < count and items[k][0] == "punct" and items[k][1] == ";":
            k += 1

    if len(stack) > 1:
        opened = stack[-1]
        raise KitLibError(f"unbalanced brace: {opened.kind} ({', '.join(opened.args)}) "
                          f"opened at {where(text, opened.offset, path)} is not closed")
    return top.groups


@lru_cache(maxsize=8)
def _library(path, stamp):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitLibError(f"Liberty file {path} not found")
    except UnicodeDecodeError:
        raise KitLibError(f"Liberty file {path} is not text")
    except OSError as err:
        raise KitLibError(f"Liberty file {path} cannot be read: {err}")
    libraries = [group for group in parse(text, path) if group.kind == "library"]
    if len(libraries) != 1:
        raise KitLibError(f"{path} holds {len(libraries)} library groups; one is needed")
    return libraries[0]


def library(path):
    """The library group of a Liberty file, parsed once while the file is unchanged."""
    path = Path(path)
    try:
        status = path.stat()
    except FileNotFoundError:
        raise KitLibError(f"Liberty file {path} not found")
    except OSError as err:
        raise KitLibError(f"Liberty file {path} cannot be read: {err}")
    return _library(str(path), (status.st_mtime_ns, status.st_size))


# ---- tables ---------------------------------------------------------------

def numbers(text, what):
    words = [word.strip() for word in text.split(",")]
    for word in words:
        if not NUMBER.fullmatch(word):
            raise KitLibError(f"{what} holds '{word}', which is not a number")
    return [float(word) for word in words]


def single(group, name, what):
    found = group.complex.get(name, [])
    if len(found) > 1:
        raise KitLibError(f"{what} has {len(found)} {name} lines; one is expected")
    if not found:
        return None
    if len(found[0]) != 1:
        raise KitLibError(f"{what} {name} must be one quoted list")
    return found[0][0]


def axis(table, template, name, what):
    text = single(table, name, what)
    source = what
    if text is None:
        source = f"template {template.args[0]}"
        text = single(template, name, source)
    if text is None:
        raise KitLibError(f"{what} has no {name}, and neither has its template")
    points = numbers(text, f"{name} of {source}")
    if len(points) < 2:
        raise KitLibError(f"{name} of {source} has {len(points)} point; at least 2 are needed")
    if any(low >= high for low, high in zip(points, points[1:])):
        raise KitLibError(f"{name} of {source} does not rise strictly: {text}")
    return points


def grid(lib, table, what):
    """index_1, index_2 and the rows of values of a two-variable constraint table."""
    if len(table.args) != 1:
        raise KitLibError(f"{what} names no template")
    name = table.args[0]
    templates = lib.find("lu_table_template", name)
    if len(templates) != 1:
        raise KitLibError(f"{what} uses template {name}, which the library "
                          f"{'does not hold' if not templates else 'defines twice'}")
    template = templates[0]
    variables = tuple(template.attributes.get(f"variable_{k}") for k in (1, 2, 3))
    if variables != VARIABLES + (None,):
        shown = ", ".join(str(value) for value in variables if value is not None)
        raise KitLibError(f"template {name} has variables {shown}; "
                          f"{' then '.join(VARIABLES)} are expected")

    slews   = axis(table, template, "index_1", what)
    related = axis(table, template, "index_2", what)
    found = table.complex.get("values", [])
    if len(found) != 1:
        raise KitLibError(f"{what} has {len(found)} values lines; one is expected")
    rows = [numbers(row, f"values of {what}") for row in found[0]]
    if len(rows) != len(slews) or any(len(row) != len(related) for row in rows):
        shape = " + ".join(str(len(row)) for row in rows)
        raise KitLibError(f"values of {what} hold rows of {shape} numbers; "
                          f"{len(slews)} rows of {len(related)} are expected")
    return slews, related, rows


def locate(points, value):
    """Lower index and fraction of value between points[k] and points[k + 1]."""
    # Past either end the two nearest points are used and the line carried on,
    # as OpenSTA does, rather than clamping to the edge value.
    k = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
    return k, (value - points[k]) / (points[k + 1] - points[k])


def bilinear(slews, related, rows, slew, related_slew):
    i, x = locate(slews, slew)
    j, y = locate(related, related_slew)
    return ((1 - x) * (1 - y) * rows[i][j]     + (1 - x) * y * rows[i][j + 1]
            + x * (1 - y) * rows[i + 1][j]     + x * y * rows[i + 1][j + 1])


def transition(value, what):
    checked = bounds.number(value)
    if checked is None or checked <= 0:
        raise KitLibError(f"{what} must be a finite number above 0 ns, not {value!r}")
    return checked


# ---- lookups --------------------------------------------------------------

def liberty_path(corner):
    if corner not in CORNERS:
        raise KitLibError(f"no corner '{corner}' in the kit Liberty "
                          f"(corners: {', '.join(CORNERS)})")
    return kit.pdk_root() / LIB_DIR / CORNERS[corner]


def constraint(path, cell, pin, related_pin, timing_type, edge, constrained_ns, related_ns):
    """Constraint time in ns of one timing arc at the two pins' transitions."""
    if edge not in EDGES:
        raise KitLibError(f"edge must be rise or fall, not {edge!r}")
    slew = transition(constrained_ns, f"transition of {pin}")
    related_slew = transition(related_ns, f"transition of {related_pin}")

    lib = library(path)
    unit = lib.attributes.get("time_unit")
    if unit != TIME_UNIT:
        raise KitLibError(f"{path} has time_unit {unit}; {TIME_UNIT} is expected")

    cells = lib.find("cell", cell)
    if len(cells) != 1:
        raise KitLibError(f"cell {cell} is {'not in' if not cells else 'twice in'} {path}")
    pins = cells[0].find("pin", pin)
    if len(pins) != 1:
        raise KitLibError(f"pin {pin} of {cell} is {'not in' if not pins else 'twice in'} {path}")

    arcs = [group for group in pins[0].find("timing")
            if related_pin in group.attributes.get("related_pin", "").split()
            and group.attributes.get("timing_type") == timing_type]
    what = f"{cell} pin {pin} {timing_type} to {related_pin}"
    if len(arcs) != 1:
        known = sorted({(group.attributes.get("related_pin", "?"),
                         group.attributes.get("timing_type", "combinational"))
                        for group in pins[0].find("timing")})
        listed = ", ".join(f"{types} to {related}" for related, types in known) or "none"
        raise KitLibError(f"{what} is {'not in' if not arcs else 'given twice in'} {path} "
                          f"(arcs of {pin}: {listed})")

    tables = arcs[0].find(EDGES[edge])
    if len(tables) != 1:
        raise KitLibError(f"{what} has {len(tables)} {EDGES[edge]} tables in {path}; "
                          f"one is expected")
    slews, related, rows = grid(lib, tables[0], f"{EDGES[edge]} of {what}")
    return bilinear(slews, related, rows, slew, related_slew)


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description=f"Print a setup or hold time of a kit cell from the kit Liberty at one "
                    f"corner, interpolated at the two pins' transitions (default {CELL} "
                    f"pin {PIN} to {RELATED_PIN}).")
    parser.add_argument("--corner", required=True, help=f"one of {', '.join(CORNERS)}")
    parser.add_argument("--timing", required=True, metavar="TYPE",
                        help="timing_type of the arc, such as setup_rising or hold_rising")
    parser.add_argument("--edge", required=True, choices=list(EDGES),
                        help="edge of the constrained pin")
    parser.add_argument("--constrained", required=True, type=float, metavar="NS",
                        help="transition of the constrained pin in ns")
    parser.add_argument("--related", required=True, type=float, metavar="NS",
                        help="transition of the related pin in ns")
    parser.add_argument("--cell", default=CELL, help=f"kit cell (default {CELL})")
    parser.add_argument("--pin", default=PIN, help=f"constrained pin (default {PIN})")
    parser.add_argument("--related-pin", default=RELATED_PIN,
                        help=f"related pin (default {RELATED_PIN})")
    args = parser.parse_args(argv)

    try:
        path = liberty_path(args.corner)
        value = constraint(path, args.cell, args.pin, args.related_pin, args.timing,
                           args.edge, args.constrained, args.related)
    except (KitLibError, kit.KitError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    print(f"{args.cell} {args.pin} {args.timing} {EDGES[args.edge]} at {args.corner}: "
          f"{value * 1e3:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
