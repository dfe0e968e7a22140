# ---------------------------------------------------------------------------
# circuit.py : OPL transistor networks, sizes and schematic writers
# ---------------------------------------------------------------------------

import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import bounds, kit

SIZES_FILE = Path(__file__).resolve().parent.parent / "cells" / "sizes.toml"
SIZE_KEYS  = ("wn", "wp", "wfoot", "wpre")
CELL_KEYS  = (*SIZE_KEYS, "reason")
FILE_KEYS  = ("kit", "status", "run")
TEXT_KEYS  = ("status", "run")      # file keys written into views and tables
CHAIN_NAME = "chain"
CHAIN_KEYS = ("wire_cap_ff", "run", "reason")
OWN_TABLES = ("opl_phasegen", CHAIN_NAME)  # tables that their own module reads


class CircuitError(Exception):
    pass


# ---- networks -------------------------------------------------------------

# Series members are listed from the output node toward the rail, in both
# the pull-down and the pull-up, so the first member touches Y.

@dataclass(frozen=True)
class Series:
    items: tuple


@dataclass(frozen=True)
class Parallel:
    items: tuple


def series(*items):
    return Series(tuple(items))


def parallel(*items):
    return Parallel(tuple(items))


def leaves(net):
    if isinstance(net, str):
        return [net]
    return [name for item in net.items for name in leaves(item)]


def conducts(net, values, on):
    """True where the network connects its ends; a device is on where its input equals on."""
    if isinstance(net, str):
        return values[net] == on
    if isinstance(net, Series):
        return all(conducts(item, values, on) for item in net.items)
    return any(conducts(item, values, on) for item in net.items)


# ---- devices and cells ----------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str           # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    role: str           # input, footer, pullup, precharge
    key: str = ""       # entry of the sizes file that sets w
    fingers: int = 1    # as drawn; w is the width of all of them

    @property
    def model(self):
        return kit.NMOS if self.kind == "n" else kit.PMOS


@dataclass
class CellSpec:
    name: str
    function: str       # Verilog expression of Y
    inputs: tuple
    pull_down: object
    pull_up: object
    nearest_kit: str
    family: str = "OPL-static"
    height: str = "single"
    clock: str = "CLK"
    output: str = "Y"


class Drawn:
    """What every drawn cell has, from its spec and devices."""

    @property
    def name(self):
        return self.spec.name

    def gate_area(self, port):
        """Gate area in um2 of every device whose gate is on this port."""
        return sum(d.w * d.l for d in self.devices if d.gate == port)


@dataclass
class Cell(Drawn):
    spec: CellSpec
    sizes: dict
    devices: list = field(default_factory=list)
    source: str = "the sizes given"

    @property
    def ports(self):
        return [self.spec.output, *self.spec.inputs, self.spec.clock, "VDD", "VSS"]

    def direction(self, port):
        if port == self.spec.output:
            return "OUTPUT"
        if port in ("VDD", "VSS"):
            return "INOUT"
        if port in self.spec.inputs or port == self.spec.clock:
            return "INPUT"
        raise CircuitError(f"{self.name} has no port {port}")

    def use(self, port):
        self.direction(port)
        return {"VDD": "POWER", "VSS": "GROUND", self.spec.clock: "CLOCK"}.get(port, "SIGNAL")

    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise CircuitError(f"{self.name} has no device {name}")


def check_duals(spec):
    names = sorted(set(spec.inputs))
    used_down, used_up = sorted(set(leaves(spec.pull_down))), sorted(set(leaves(spec.pull_up)))
    if used_down != names or used_up != names:
        raise CircuitError(
            f"{spec.name}: inputs {names}, pull-down uses {used_down}, pull-up uses {used_up}")
    for bits in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        down = conducts(spec.pull_down, values, 1)
        up = conducts(spec.pull_up, values, 0)
        if down == up:
            state = " ".join(f"{k}={v}" for k, v in values.items())
            side = "both conduct" if down else "neither conducts"
            raise CircuitError(
                f"{spec.name}: pull-down and pull-up are not duals ({side} at {state})")


def build(spec, sizes, source=None):
    check_duals(spec)
    missing = [key for key in SIZE_KEYS if key not in sizes]
    if missing:
        raise CircuitError(f"{spec.name}: sizes lack {', '.join(missing)}")
    cell = Cell(spec, sizes, source=str(source) if source else "the sizes given")
    counters = {"n": itertools.count(1), "p": itertools.count(1)}
    used = set()

    def device_name(kind, gate):
        base = f"{kind.upper()}_{gate}"
        name, k = base, 1
        while name in used:
            k += 1
            name = f"{base}_{k}"
        used.add(name)
        return name

    def expand(net, top, bottom, kind, key, role):
        if isinstance(net, str):
            bulk = "VSS" if kind == "n" else "VDD"
            cell.devices.append(Device(device_name(kind, net), kind, top, net, bottom, bulk,
                                       sizes[key], kit.GATE_LENGTH, role, key))
        elif isinstance(net, Series):
            nodes = [top] + [f"{kind}{next(counters[kind])}" for _ in net.items[1:]] + [bottom]
            for item, a, b in zip(net.items, nodes, nodes[1:]):
                expand(item, a, b, kind, key, role)
        else:
            for item in net.items:
                expand(item, top, bottom, kind, key, role)

    clock, out = spec.clock, spec.output
    foot = f"n{next(counters['n'])}"
    expand(spec.pull_down, out, foot, "n", "wn", "input")
    expand(clock, foot, "VSS", "n", "wfoot", "footer")
    expand(spec.pull_up, out, "VDD", "p", "wp", "pullup")
    expand(clock, out, "VDD", "p", "wpre", "precharge")
    return cell


# ---- sizes ----------------------------------------------------------------

def load_sizes(path=SIZES_FILE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CircuitError(f"{path} not found")
    except ValueError as err:
        # Text that is not UTF-8 and integers past Python's 4300-digit conversion
        # limit raise a plain ValueError, not a TOMLDecodeError.
        raise CircuitError(f"{path} is not valid TOML: {err}")
    if "kit" not in data:
        raise CircuitError(f"{path} names no kit")
    kit.check_kit(data["kit"])

    # unknown keys
    for key, value in data.items():
        if isinstance(value, dict) and key not in OWN_TABLES:
            unknown = [k for k in value if k not in CELL_KEYS]
            if unknown:
                raise CircuitError(f"{path}: {key} has unknown key '{unknown[0]}' "
                                   f"(known: {', '.join(CELL_KEYS)})")
        elif not isinstance(value, dict) and key not in FILE_KEYS:
            raise CircuitError(f"{path}: unknown key '{key}' (known: {', '.join(FILE_KEYS)}, "
                               f"and one table a cell)")

    # file text
    for key in TEXT_KEYS:
        if key in data and not isinstance(data[key], str):
            raise CircuitError(f"{path}: {key} must be text, not {data[key]!r}")
    if CHAIN_NAME in data:
        chain_wire(data, path)
    return data


def chain_wire(data, path=SIZES_FILE):
    """Wire in fF on each chain deck stage output, and the run that measured it."""
    entry = data.get(CHAIN_NAME)
    if not isinstance(entry, dict):
        raise CircuitError(f"{path} has no [{CHAIN_NAME}] table with the wire_cap_ff of "
                           f"the chain decks")
    unknown = [key for key in entry if key not in CHAIN_KEYS]
    if unknown:
        raise CircuitError(f"{path}: {CHAIN_NAME} has unknown key '{unknown[0]}' "
                           f"(known: {', '.join(CHAIN_KEYS)})")
    try:
        wire = bounds.within(entry.get("wire_cap_ff"), 0, bounds.LOAD_MAX_FF,
                             f"{CHAIN_NAME}.wire_cap_ff", "fF", above=True)
    except bounds.BoundsError as err:
        raise CircuitError(f"{path}: {err}") from None
    run = entry.get("run")
    if not isinstance(run, str) or not run.strip():
        raise CircuitError(f"{path}: {CHAIN_NAME}.run must name the run that measured "
                           f"wire_cap_ff, not {run!r}")
    return wire, run


finite = bounds.number


def cell_sizes(data, name, path=SIZES_FILE):
    entry = data.get(name)
    if not isinstance(entry, dict):
        raise CircuitError(f"{name} has no entry in {path}")
    sizes = {}
    for key in SIZE_KEYS:
        value = entry.get(key)
        width = finite(value)
        if width is None or width <= 0:
            raise CircuitError(f"{path}: {name}.{key} must be a positive width in um, not {value!r}")
        sizes[key] = width
    return sizes


# ---- writers --------------------------------------------------------------

def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def spice_subckt(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for d in cell.devices:
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={_um(d.w)} l={_um(d.l)} ng=1 m=1")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def cdl_subckt(cell):
    pininfo = " ".join(f"{p}:{ {'INPUT': 'I', 'OUTPUT': 'O', 'INOUT': 'B'}[cell.direction(p)] }"
                       for p in cell.ports)
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports)}", f"*.PININFO {pininfo}"]
    for d in cell.devices:
        lines.append(f"M{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"W={_um(d.w)} L={_um(d.l)} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


HEADER = "* {what}\n* Written by edge_predict_sizer.circuit from cells/sizes.toml ({status}); do not edit.\n"


def write_schematic(cell, folder, status):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    path.write_text(HEADER.format(what=f"{cell.name} schematic", status=status) + spice_subckt(cell))
    return path


def write_cdl(cells, path, status):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = "\n".join(cdl_subckt(c) for c in cells)
    path.write_text(HEADER.format(what="edge-predict-sizer OPL cells, CDL", status=status) + "\n" + body)
    return path
