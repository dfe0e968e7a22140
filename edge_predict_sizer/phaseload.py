# ---------------------------------------------------------------------------
# phaseload.py : phase net loads from the routed block's parasitics
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import circuit, clkpin, kit, phasegen, root

GENERATOR   = "edge_predict_sizer.phaseload"
DRIVER      = "phasegen"
RUN         = "openroad -exit block/flow.tcl"
HEADER      = ("phase", "CLK pins", "wire (fF)", "pins (fF)", "load (fF)")
SPREAD      = ("pins, least (fF)", "pins, greatest (fF)")
PIN_CORNER  = "tt"              # the generator is sized at tt
OUT_FILE    = "build/block/phase_loads.md"
PIN_TABLE   = Path("cells") / "clk_pins.toml"
PORT        = "PORT"                # instance of a connection to a block port
SPEF_UNITS  = {"FF": 1.0, "PF": 1e3, "NF": 1e6}
R_UNITS     = {"OHM": 1.0, "KOHM": 1e3}
DIRECTIONS  = ("I", "O", "B")
MAP_INDEX   = re.compile(r"\*(\d+)")
SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT", "*NAME_MAP",
               "*POWER_NETS", "*GROUND_NETS", "*PORTS", "*PHYSICAL_PORTS", "*DEFINE",
               "*PDEFINE"}

# set_layer_rc takes the capacitance unit of the first Liberty file read, which
# is pF for ihp-sg13g2 (capacitive_load_unit (1,pf)), per um of wire.
SETRC_FILE    = "platforms/ihp-sg13g2/setRC.tcl"
SETRC_UNIT_FF = 1e3
SETRC_OPTIONS = {"-layer", "-via", "-resistance", "-capacitance", "-corner"}

WIRING  = ("COVER", "FIXED", "ROUTED", "NOSHIELD")
ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")


class PhaseLoadError(Exception):
    pass


class Connection(NamedTuple):
    instance: str
    pin: str
    direction: str
    cell: str = ""          # from *D, where the SPEF gives it


@dataclass(frozen=True)
class Net:
    total_cap_ff: float
    connections: tuple
    grounded: tuple = ()        # (node, fF)
    coupled: tuple = ()         # (node, other net's node, fF)
    resistors: tuple = ()       # (node, node, ohm)


class Row(NamedTuple):
    phase: str
    pins: int
    wire_ff: float
    pin_ff: float
    load_ff: float
    line: int = 0                   # of the table it was read from
    least_ff: float | None = None   # pins, each at the lower of its two states
    greatest_ff: float | None = None


# ---- SPEF -----------------------------------------------------------------

def _text_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PhaseLoadError(f"{path} not found")
    except UnicodeDecodeError:
        raise PhaseLoadError(f"{path} is not a text file")


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_spef(path):
    """Every *D_NET of a SPEF file as a Net in fF, names taken from the name map."""
    path = Path(path)
    lines = _text_lines(path)

    def fail(number, message):
        return PhaseLoadError(f"{path} line {number}: {message}")

    if not any(line.strip() for line in lines):
        raise fail(1, "the file is empty")

    names = {}
    nets = {}
    unit_ff = None
    unit_ohm = 1.0
    delimiter = ":"
    section = None                  # header keyword whose lines follow
    current = None                  # open D_NET: name, line, cap, connections, part

    def resolve(word, number):
        match = MAP_INDEX.fullmatch(word)
        if not match:
            return word
        if int(match[1]) not in names:
            raise fail(number, f"{word} is not defined in the *NAME_MAP")
        return names[int(match[1])]

    def node(word, number):
        if _number(word) is not None:
            raise fail(number, f"cannot read '{' '.join(words)}'; {word} is not a node")
        first, found, rest = word.partition(delimiter)
        return f"{resolve(first, number)}{delimiter}{rest}" if found else resolve(first, number)

    def element(net, words, number):
        values = [_number(word) for word in words[1:]]
        if net["part"] == "*CAP" and len(words) == 3 and values[1] is not None and values[1] >= 0:
            net["grounded"].append((node(words[1], number), values[1] * unit_ff))
        elif net["part"] == "*CAP" and len(words) == 4 and values[2] is not None and values[2] >= 0:
            net["coupled"].append((node(words[1], number), node(words[2], number),
                                   values[2] * unit_ff))
        elif net["part"] == "*RES" and len(words) == 4 and values[2] is not None and values[2] >= 0:
            net["resistors"].append((node(words[1], number), node(words[2], number),
                                     values[2] * unit_ohm))
        else:
            raise fail(number, f"cannot read '{' '.join(words)}' in the {net['part']} of "
                               f"{net['name']}")

    def close(net):
        if net["part"] is None:
            raise fail(net["line"], f"*D_NET {net['name']} has no *CONN")
        nets[net["name"]] = Net(net["cap"] * unit_ff, tuple(net["connections"]),
                                tuple(net["grounded"]), tuple(net["coupled"]),
                                tuple(net["resistors"]))

    for number, raw in enumerate(lines, 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key = words[0]

        # inside a D_NET
        if current is not None:
            name = current["name"]
            if key == "*END":
                close(current)
                current = None
            elif key in ("*CONN", "*CAP", "*RES", "*INDUC"):
                if key == "*CONN" and current["part"] is not None:
                    raise fail(number, f"*CONN of {name} must come first and once")
                if key != "*CONN" and current["part"] is None:
                    raise fail(number, f"{key} of {name} comes before its *CONN")
                current["part"] = key
            elif current["part"] == "*CONN" and key == "*N":
                # internal node coordinates
                pass
            elif current["part"] == "*CONN":
                current["connections"].append(_connection(words, delimiter, resolve, number,
                                                          name, fail))
            elif current["part"] in ("*CAP", "*RES") and key[0].isdigit():
                element(current, words, number)
            elif current["part"] == "*INDUC" and key[0].isdigit():
                raise fail(number, f"inductance of {name} is not read")
            else:
                raise fail(number, f"unexpected '{line}' in *D_NET {name}")
            continue

        # header, name map and ports
        if key == "*D_NET":
            if unit_ff is None:
                raise fail(number, "*D_NET comes before any *C_UNIT")
            cap = _number(words[2]) if len(words) in (3, 5) else None
            if cap is None or cap < 0 or (len(words) == 5 and words[3] != "*V"):
                raise fail(number, f"cannot read '{line}' as *D_NET name capacitance")
            name = resolve(words[1], number)
            if name in nets:
                raise fail(number, f"a second *D_NET for {name}")
            current = {"name": name, "line": number, "cap": cap, "connections": [],
                       "part": None, "grounded": [], "coupled": [], "resistors": []}
        elif key in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise fail(number, f"{key} nets are not read; write the SPEF with *D_NET only")
        elif key == "*C_UNIT":
            scale = _number(words[1]) if len(words) == 3 else None
            unit = words[2].upper() if len(words) == 3 else ""
            if scale is None or scale <= 0 or unit not in SPEF_UNITS:
                raise fail(number, f"cannot read '{line}'; the unit must be "
                                   f"{', '.join(SPEF_UNITS)}")
            unit_ff = scale * SPEF_UNITS[unit]
        elif key == "*R_UNIT":
            scale = _number(words[1]) if len(words) == 3 else None
            unit = words[2].upper() if len(words) == 3 else ""
            if scale is None or scale <= 0 or unit not in R_UNITS:
                raise fail(number, f"cannot read '{line}'; the unit must be "
                                   f"{', '.join(R_UNITS)}")
            unit_ohm = scale * R_UNITS[unit]
            section = key
        elif key == "*DELIMITER":
            if len(words) != 2 or len(words[1]) != 1:
                raise fail(number, f"cannot read '{line}' as *DELIMITER character")
            delimiter = words[1]
        elif section == "*NAME_MAP" and MAP_INDEX.fullmatch(key):
            if len(words) != 2:
                raise fail(number, f"cannot read '{line}' as *index name")
            if int(key[1:]) in names:
                raise fail(number, f"{key} is defined twice in the *NAME_MAP")
            names[int(key[1:])] = words[1]
        elif key in SPEF_HEADER:
            section = key
        elif section not in ("*PORTS", "*PHYSICAL_PORTS"):
            raise fail(number, f"unexpected '{line}'")

    if current is not None:
        raise fail(current["line"], f"*D_NET {current['name']} has no *END")
    if unit_ff is None:
        raise fail(len(lines), "the file has no *C_UNIT")
    if not nets:
        raise fail(len(lines), "the file has no *D_NET")
    return nets


def _connection(words, delimiter, resolve, number, net, fail):
    """One *I or *P line of a *CONN block."""
    key = words[0]
    if key not in ("*I", "*P") or len(words) < 3 or words[2] not in DIRECTIONS:
        raise fail(number, f"cannot read '{' '.join(words)}' in the *CONN of {net} "
                           f"(expected *I instance{delimiter}pin or *P port, then "
                           f"{', '.join(DIRECTIONS)})")
    if key == "*P":
        return Connection(PORT, resolve(words[1], number), words[2])

    instance, found, pin = words[1].rpartition(delimiter)
    if not found or not instance or not pin:
        raise fail(number, f"'{words[1]}' in the *CONN of {net} is not "
                           f"instance{delimiter}pin")
    instance = resolve(instance, number)
    if instance == PORT:
        raise fail(number, f"an instance named {PORT} cannot be told from a port")
    cell = ""
    if "*D" in words[3:]:
        at = words.index("*D", 3)
        if at + 1 >= len(words):
            raise fail(number, f"*D without a cell in the *CONN of {net}")
        cell = words[at + 1]
    return Connection(instance, pin, words[2], cell)


# ---- phase loads ----------------------------------------------------------

def phase_loads(nets, phases, driver, pin_cap_ff):
    """One Row a phase: load pins, wire, pin and total capacitance in fF.  pin_cap_ff is one
    capacitance for every pin, or each cell's two values, {cell: (output falls, output stays
    high)}, when the pins count at the mean of their cell's and the row gives the least and
    greatest over the data states."""
    rows = []
    for phase in phases:
        if phase not in nets:
            raise PhaseLoadError(f"the parasitics hold no net {phase}")
        connections = nets[phase].connections
        if not any(c.instance == driver and c.direction == "O" for c in connections):
            drivers = [f"{c.instance}:{c.pin}" for c in connections if c.direction == "O"]
            raise PhaseLoadError(f"{driver} does not drive {phase} (its drivers: "
                                 f"{', '.join(drivers) or 'none'})")
        loads = [c for c in connections if c.instance != PORT and c.direction == "I"]
        wire = nets[phase].total_cap_ff
        if not isinstance(pin_cap_ff, dict):
            pins = len(loads) * pin_cap_ff
            rows.append(Row(phase, len(loads), wire, pins, wire + pins))
            continue
        unknown = sorted({c.cell or f"{c.instance} (no *D cell)" for c in loads
                          if c.cell not in pin_cap_ff})
        if unknown:
            raise PhaseLoadError(f"no CLK pin capacitance for {', '.join(unknown)} on {phase}")
        states = [pin_cap_ff[c.cell] for c in loads]
        pins = sum(sum(pair) / 2 for pair in states)
        rows.append(Row(phase, len(loads), wire, pins, wire + pins, 0,
                        sum(min(pair) for pair in states), sum(max(pair) for pair in states)))
    return rows


# ---- routed length --------------------------------------------------------

def _def_lines(path):
    return [(number, line.split("#", 1)[0].split())
            for number, line in enumerate(_text_lines(path), 1)]


def routed_length(def_path, net):
    """Routed length in um on each layer of one net of a DEF NETS section."""
    path = Path(def_path)
    lines = _def_lines(path)

    def fail(number, message):
        return PhaseLoadError(f"{path} line {number}: {message}")

    # database units
    units = None
    for number, words in lines:
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            units = _number(words[3]) if len(words) == 5 and words[4] == ";" else None
            if not units or units <= 0:
                raise fail(number, f"cannot read '{' '.join(words)}'")
            break
    else:
        raise PhaseLoadError(f"{path} has no UNITS DISTANCE MICRONS line")

    # the net's statement
    section, inside = [], False
    for number, words in lines:
        if not inside:
            inside = words[:1] == ["NETS"]
        elif words[:2] == ["END", "NETS"]:
            break
        else:
            section.extend((word, number) for word in words)
    if not inside:
        raise PhaseLoadError(f"{path} has no NETS section")
    tokens = []
    for token in section:
        if token[0] != ";":
            tokens.append(token)
        elif [word for word, _ in tokens[:2]] == ["-", net]:
            break
        else:
            tokens = []
    else:
        raise PhaseLoadError(f"{path} has no net {net} in its NETS section")

    # wiring statements
    lengths = {}
    routed = False
    index = 2
    while index < len(tokens):
        if tokens[index][0] == "+" and index + 1 < len(tokens) and tokens[index + 1][0] in WIRING:
            routed = True
            index += 2
            if index == len(tokens):
                raise fail(tokens[-1][1], f"{tokens[-1][0]} of {net} gives no wiring")
            while index < len(tokens) and tokens[index][0] != "+":
                index = _path(tokens, index, lengths, units, fail)
        else:
            index += 1
    if not routed:
        raise PhaseLoadError(f"{path}: net {net} is not routed")
    return lengths


def _path(tokens, index, lengths, units, fail):
    """One layer's routing points; returns the index of the next NEW or +."""
    if tokens[index][0] == "NEW":
        index += 1
    if index >= len(tokens):
        raise fail(tokens[-1][1], "NEW without a layer")
    layer, start = tokens[index]
    index += 1
    while index < len(tokens) and tokens[index][0] in ("TAPER", "TAPERRULE", "STYLE"):
        index += 1 if tokens[index][0] == "TAPER" else 2
    lengths.setdefault(layer, 0.0)
    last, via = None, None

    def group(index, sizes):
        end = next((k for k in range(index, len(tokens)) if tokens[k][0] == ")"), None)
        if index >= len(tokens) or tokens[index][0] != "(" or end is None \
                or end - index - 1 not in sizes:
            raise fail(tokens[min(index, len(tokens) - 1)][1],
                       f"cannot read a routing point of {layer}")
        return [word for word, _ in tokens[index + 1:end]], end + 1

    def point(values, number):
        coordinates = []
        for axis, value in enumerate(values[:2]):
            if value == "*" and last is not None:
                coordinates.append(last[axis])
            elif _number(value) is not None:
                coordinates.append(_number(value))
            else:
                raise fail(number, f"cannot read '{value}' as a {layer} coordinate")
        return coordinates

    while index < len(tokens) and tokens[index][0] not in ("NEW", "+"):
        word, number = tokens[index]
        if word == "(":
            values, index = group(index, (2, 3))
            if via is not None:
                raise fail(number, f"the {layer} wire goes on past via {via}, to a layer "
                                   f"that is not looked up here")
            here = point(values, number)
            if last is not None:
                lengths[layer] += math.hypot(here[0] - last[0], here[1] - last[1]) / units
            last = here
        elif word == "VIRTUAL":
            values, index = group(index + 1, (2,))
            last = point(values, number)
        elif word == "RECT":
            # patches fill out metal area at a via and add no length
            _, index = group(index + 1, (4,))
        elif word == "MASK":
            index += 2
        elif via is not None and word in ORIENTS:
            index += 1
        else:
            if last is None:
                raise fail(number, f"via {word} on {layer} has no point")
            via = word
            index += 1
    if last is None:
        raise fail(start, f"the {layer} wiring has no point")
    return index


# ---- capacitance estimate -------------------------------------------------

def settings_file():
    """setRC.tcl of ihp-sg13g2 in the OpenROAD flow scripts at $FLOW_HOME."""
    if "FLOW_HOME" not in os.environ:
        raise PhaseLoadError("FLOW_HOME is not set, so setRC.tcl of the platform is not found")
    return Path(os.environ["FLOW_HOME"]) / SETRC_FILE


def layer_caps(settings_path):
    """Wire capacitance in fF per um of each layer from set_layer_rc lines."""
    path = Path(settings_path)
    lines = _text_lines(path)

    caps = {}
    for number, line in enumerate(lines, 1):
        words = line.split()

        # comments and the default wire, which is not read
        if not words or words[0].startswith("#") or words[0] == "set_wire_rc":
            continue

        options = dict(zip(words[1::2], words[2::2]))
        readable = (words[0] == "set_layer_rc" and len(words) % 2 == 1
                    and len(options) == len(words) // 2
                    and set(options) <= SETRC_OPTIONS
                    and ("-layer" in options) != ("-via" in options)
                    and all(_number(options[key]) is not None
                            for key in ("-resistance", "-capacitance") if key in options))
        if not readable:
            raise PhaseLoadError(f"{path} line {number}: cannot read '{line.strip()}' as "
                                 f"set_layer_rc -layer name -resistance r -capacitance c")
        if "-layer" in options and "-capacitance" in options:
            caps[options["-layer"]] = _number(options["-capacitance"]) * SETRC_UNIT_FF
    if not caps:
        raise PhaseLoadError(f"{path} sets no layer capacitance")
    return caps


def estimate_ff(lengths, per_um):
    """Wire capacitance in fF of lengths in um on each layer."""
    missing = [layer for layer in lengths if layer not in per_um]
    if missing:
        raise PhaseLoadError(f"no capacitance per um is given for {', '.join(missing)}")
    return sum(length * per_um[layer] for layer, length in lengths.items())


# ---- report ---------------------------------------------------------------

def _table(header, rows):
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]

    def line(texts):
        cells = [texts[0].ljust(widths[0]),
                 *(text.rjust(width) for text, width in zip(texts[1:], widths[1:]))]
        return "| " + " | ".join(cells) + " |"

    rule = "|" + "-" * (widths[0] + 2) + "|" + "|".join("-" * (width + 1) + ":"
                                                        for width in widths[1:]) + "|"
    return [line(header), rule, *(line(texts) for texts in rows)]


def report_text(rows, spef_name, run, pins_name=None):
    """Markdown page of the phase loads."""
    spread = rows and rows[0].least_ff is not None
    body = [(row.phase, str(row.pins), f"{row.wire_ff:.2f}", f"{row.pin_ff:.2f}",
             f"{row.load_ff:.2f}",
             *((f"{row.least_ff:.2f}", f"{row.greatest_ff:.2f}") if spread else ()))
            for row in rows]
    if spread:
        about = [
            "Each phase net is listed below with the CLK pins it drives, its wire capacitance "
            "from the SPEF total, the capacitance of those pins, and the sum of the two, "
            "which is the load on opl_phasegen. A CLK pin draws less charge where its "
            "cell's output stays high than where it falls, so each pin counts at the mean "
            f"of its cell's two values at {PIN_CORNER} from {pins_name}, and the last two "
            "columns give the pins with each at the lower and at the higher of its values, "
            "the bounds of the loads over the block's data states."]
    else:
        about = [
            "Each phase net is listed below with the CLK pins it drives, its wire capacitance "
            "from the SPEF total, the capacitance of those pins, and the sum of the two, "
            "which is the load on opl_phasegen."]
    lines = [
        "# Phase loads of the routed block",
        "",
        f"This page is generated by {GENERATOR} from {spef_name}, the parasitics that "
        f"`{run}` extracted from the routed block.",
        "",
        *about,
        "",
        *_table((*HEADER, *SPREAD) if spread else HEADER, body),
    ]
    return "\n".join(lines) + "\n"


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Load on each phase net of a routed block.")
    parser.add_argument("spef", help="SPEF of the routed block")
    parser.add_argument("--sizes", default=str(circuit.SIZES_FILE),
                        help="sizes file with the [opl_phasegen] parameters")
    parser.add_argument("--out", default=OUT_FILE, help="Markdown report to write")
    parser.add_argument("--driver", default=DRIVER, help="instance of opl_phasegen")
    parser.add_argument("--pins", default=str(PIN_TABLE),
                        help="CLK pin capacitance of each cell in both output states "
                             "(default: %(default)s); 'none' counts every pin at the sizes "
                             "file's pin_cap_ff")
    args = parser.parse_args(argv)
    refusal = root.refusal(argv)
    if refusal:
        print(refusal, file=sys.stderr)
        return 1

    try:
        params, _ = phasegen.read_params(args.sizes)
        if args.pins == "none":
            pin_caps, pins_name = params.pin_cap_ff, None
        else:
            table = clkpin.read_table(args.pins)[PIN_CORNER]
            pin_caps = {cell: (values["fall"], values["high"]) for cell, values in table.items()}
            pins_name = args.pins
        rows = phase_loads(read_spef(args.spef), phasegen.OUTPUTS, args.driver, pin_caps)
        text = report_text(rows, args.spef, RUN, pins_name)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (PhaseLoadError, clkpin.ClkPinError, circuit.CircuitError, kit.KitError,
            OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
