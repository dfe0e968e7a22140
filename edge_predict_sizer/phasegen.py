# ---------------------------------------------------------------------------
# phasegen.py : opl_phasegen parameters, stages and devices
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import bounds, circuit, kit
from .circuit import CircuitError, Device, Drawn, finite

NAME     = "opl_phasegen"
PHASES   = 6
CHAINS   = 3
CORNERS  = ("tt", "ss")
OUTPUTS  = tuple(f"CLK{k}" for k in range(1, PHASES + 1))
PORTS    = (*OUTPUTS, "CLK", "VDD", "VSS")

CLOCK      = "clki"     # CLK as the input stage gives it to the three L stages

PARAM_KEYS = ("separation_tt_ps", "separation_ss_ps", "load_source", "pins", "pin_cap_ff",
              "net_cap_ff", "delay_tt_ps", "edge_ps", "provisional", "run", "reason", "stages")
OPTIONAL   = ("delay_tt_ps", "edge_ps", "provisional", "run")
EDGES      = ("rise", "fall")
STAGE_KEYS = ("fingers", "wn", "wp")


class PhaseError(CircuitError):
    pass


# ---- topology -------------------------------------------------------------

def input_stage():
    """The two inverters that give every L stage the same clock edge, whatever drives CLK."""
    return [("I1", "CLK", "clkb"),
            ("I2", "clkb", CLOCK)]


def chain(k):
    """Stages of chain k, input to output: (stage, input net, output net)."""
    late = f"CLK{k + CHAINS}"
    return [(f"L{k}", CLOCK, f"a{k}"),
            (f"D{k}", f"a{k}", f"CLK{k}"),
            (f"E{k}", f"CLK{k}", f"e{k}"),
            (f"F{k}", f"e{k}", late)]


TOPOLOGY = {stage: (inp, out)
            for stage, inp, out in [*input_stage(),
                                    *(row for k in range(1, CHAINS + 1) for row in chain(k))]}
STAGES   = tuple(TOPOLOGY)
NETS     = {net for pair in TOPOLOGY.values() for net in pair}


@dataclass(frozen=True)
class Stage:
    name: str
    inp: str
    out: str
    fingers: int
    wn: float           # per finger, um
    wp: float

    @property
    def width_n(self):
        return round(self.fingers * self.wn, 3)

    @property
    def width_p(self):
        return round(self.fingers * self.wp, 3)


# ---- parameters -----------------------------------------------------------

@dataclass
class Params:
    separation_ps: dict         # corner: target separation
    pins: tuple                 # CLK pins on each phase
    pin_cap_ff: float
    net_cap_ff: tuple
    load_source: str = ""
    provisional: str = ""
    reason: str = ""
    delay_tt_ps: dict = field(default_factory=dict)     # edge: delay of each phase behind CLK
    edge_ps: dict = field(default_factory=dict)         # corner: edge: mean 10 to 90% time

    @property
    def loads_ff(self):
        """Load on each phase: its CLK pins times the pin capacitance, plus its net."""
        return tuple(round(n * self.pin_cap_ff + c, 4) for n, c in zip(self.pins, self.net_cap_ff))


def _number(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PhaseError(f"{path}: {NAME}.{what} must be a number, not {value!r}")
    number = finite(value)
    if number is None:
        raise PhaseError(f"{path}: {NAME}.{what} must be a finite number, not {value!r}")
    return number


def _within(number, what, path, high, unit, above=False):
    """A number of the table held to its range, 0 (or above 0) to high."""
    try:
        return bounds.within(number, 0, high, f"{NAME}.{what}", unit, above)
    except bounds.BoundsError as err:
        raise PhaseError(f"{path}: {err}") from None


def _bounded(value, what, path, high, unit, above=False):
    return _within(_number(value, what, path), what, path, high, unit, above)


def _six(values, what, path, high, unit, whole=False, above=False):
    if not isinstance(values, list):
        raise PhaseError(f"{path}: {NAME}.{what} must be a list of {PHASES} values, one a phase")
    if len(values) != PHASES:
        raise PhaseError(f"{path}: {NAME}.{what} holds {len(values)} values, not one for each "
                         f"of the {PHASES} phases")
    out = []
    for k, value in enumerate(values, 1):
        number = _number(value, f"{what} of CLK{k}", path)
        if whole and not isinstance(value, int):
            raise PhaseError(f"{path}: {NAME}.{what} of CLK{k} must be a whole number, "
                             f"not {value!r}")
        number = _within(number, f"{what} of CLK{k}", path, high, unit, above)
        out.append(int(number) if whole else number)
    return tuple(out)


def load_params(entry, path, with_stages=True):
    """Generator parameters and stages from the [opl_phasegen] table."""
    if not isinstance(entry, dict):
        raise PhaseError(f"{NAME} has no entry in {path}")
    unknown = [key for key in entry if key not in PARAM_KEYS]
    if unknown:
        raise PhaseError(f"{path}: {NAME} has unknown key '{unknown[0]}' "
                         f"(known: {', '.join(PARAM_KEYS)})")
    missing = [key for key in PARAM_KEYS if key not in entry and key not in OPTIONAL]
    if missing:
        raise PhaseError(f"{path}: {NAME} lacks {', '.join(missing)}")

    separation = {corner: _bounded(entry[f"separation_{corner}_ps"], f"separation_{corner}_ps",
                                   path, bounds.SEPARATION_MAX_PS, "ps", above=True)
                  for corner in CORNERS}
    pin_cap = _bounded(entry["pin_cap_ff"], "pin_cap_ff", path, bounds.PIN_CAP_MAX_FF, "fF",
                       above=True)
    source = entry["load_source"]
    if not isinstance(source, str) or not source.strip():
        raise PhaseError(f"{path}: {NAME}.load_source must name the phase load table that the "
                         f"pins and net capacitance were taken from, not {source!r}")
    pins = _six(entry["pins"], "pins", path, math.floor(bounds.LOAD_MAX_FF / pin_cap), "",
                whole=True)
    nets = _six(entry["net_cap_ff"], "net_cap_ff", path, bounds.LOAD_MAX_FF, "fF")
    for k, (count, net) in enumerate(zip(pins, nets), 1):
        if count * pin_cap + net > bounds.LOAD_MAX_FF:
            raise PhaseError(f"{path}: {NAME}.pins and net_cap_ff of CLK{k} load it with "
                             f"{count} x {pin_cap:g} + {net:g} fF; a phase's load must lie "
                             f"{bounds.span(0, bounds.LOAD_MAX_FF, 'fF')}")
    params = Params(separation, pins, pin_cap, nets, source,
                    str(entry.get("provisional", "")), str(entry["reason"]),
                    load_delays(entry.get("delay_tt_ps"), path),
                    load_edges(entry.get("edge_ps"), path))
    return params, load_stages(entry["stages"], path) if with_stages else None


def read_params(sizes_path=None, with_stages=False):
    """Generator parameters of a sizes file (default: cells/sizes.toml) and its path.

    with_stages checks the stages too, which are then dropped.
    """
    path = Path(sizes_path) if sizes_path else circuit.SIZES_FILE
    params, _ = load_params(circuit.load_sizes(path).get(NAME), path, with_stages)
    return params, path


def load_delays(table, path):
    """Phase delays of the Verilog model, {"rise": [...], "fall": [...]} in ps, or {}."""
    if table is None:
        return {}
    what = "delay_tt_ps"
    if not isinstance(table, dict) or sorted(table) != sorted(EDGES):
        raise PhaseError(f"{path}: {NAME}.{what} must be a table of {' and '.join(EDGES)}, "
                         f"each a list of {PHASES} delays")
    delays = {}
    for edge in EDGES:
        delays[edge] = _six(table[edge], f"{what}.{edge}", path, bounds.DELAY_MAX_PS, "ps",
                            above=True)
    return delays


def load_edges(table, path):
    """Mean 10 to 90% rise and fall time of the phases at each corner, in ps, or {}."""
    if table is None:
        return {}
    what = "edge_ps"
    if not isinstance(table, dict) or sorted(table) != sorted(CORNERS):
        raise PhaseError(f"{path}: {NAME}.{what} must be a table of the corners "
                         f"{' and '.join(CORNERS)}, each with a rise and a fall time")
    edges = {}
    for corner in CORNERS:
        entry = table[corner]
        if not isinstance(entry, dict) or sorted(entry) != sorted(EDGES):
            raise PhaseError(f"{path}: {NAME}.{what}.{corner} must give exactly "
                             f"{' and '.join(EDGES)}")
        edges[corner] = {}
        for edge in EDGES:
            edges[corner][edge] = _bounded(entry[edge], f"{what}.{corner}.{edge}", path,
                                           bounds.EDGE_MAX_PS, "ps", above=True)
    return edges


def load_stages(table, path):
    if not isinstance(table, dict):
        raise PhaseError(f"{path}: {NAME}.stages must be a table of the stages "
                         f"{', '.join(STAGES)}")
    missing = [name for name in STAGES if name not in table]
    stray = [name for name in table if name not in STAGES]
    if stray:
        lacks = f" and lacks {', '.join(missing)}" if missing else ""
        raise PhaseError(f"{path}: {NAME}.stages has no stage {stray[0]}{lacks} "
                         f"(stages: {', '.join(STAGES)})")
    if missing:
        raise PhaseError(f"{path}: {NAME}.stages lacks {', '.join(missing)} "
                         f"(stages: {', '.join(STAGES)})")
    stages = []
    for name in STAGES:
        entry = table[name]
        if not isinstance(entry, dict) or sorted(entry) != sorted(STAGE_KEYS):
            raise PhaseError(f"{path}: {NAME}.stages.{name} must give exactly "
                             f"{', '.join(STAGE_KEYS)}")
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1 \
                or fingers % 2 or fingers > kit.MAX_FINGERS:
            raise PhaseError(f"{path}: {NAME}.stages.{name}.fingers must be a positive even "
                             f"number of at most {kit.MAX_FINGERS}, not {fingers!r}")
        inp, out = TOPOLOGY[name]
        stage = Stage(name, inp, out, fingers,
                      _number(entry["wn"], f"stages.{name}.wn", path),
                      _number(entry["wp"], f"stages.{name}.wp", path))
        check_stage(stage, path)
        stages.append(stage)
    return stages


def check_stage(stage, path="the sizes given"):
    # Grid, contact width and row height are the layout's to judge, from the rules.
    for kind, width in (("wn", stage.wn), ("wp", stage.wp)):
        if width <= 0:
            raise PhaseError(f"{path}: {NAME}.stages.{stage.name}.{kind} must be a positive "
                             f"width in um, not {width:g}")


# ---- the cell -------------------------------------------------------------

@dataclass
class PhaseSpec:
    name: str = NAME
    height: str = "double"
    nearest_kit: str = ""
    clock: str = "CLK"
    outputs: tuple = OUTPUTS


@dataclass
class PhaseGen(Drawn):
    params: Params
    stages: list
    spec: PhaseSpec = field(default_factory=PhaseSpec)
    devices: list = field(default_factory=list)
    source: str = "the sizes given"

    @property
    def ports(self):
        return list(PORTS)

    def direction(self, port):
        if port in OUTPUTS:
            return "OUTPUT"
        if port == "CLK":
            return "INPUT"
        if port in ("VDD", "VSS"):
            return "INOUT"
        raise CircuitError(f"{self.name} has no port {port}")

    def use(self, port):
        self.direction(port)
        return {"VDD": "POWER", "VSS": "GROUND"}.get(port, "CLOCK")

    def stage(self, name):
        for stage in self.stages:
            if stage.name == name:
                return stage
        raise CircuitError(f"{self.name} has no stage {name}")


def loads_include(params):
    """SPICE parameters cload1 to cload6, the load of each phase, for the phase benches."""
    lines = [f"* Phase loads of {NAME}, written by edge_predict_sizer.views from the sizes file.",
             f"* Each is its CLK pins times {params.pin_cap_ff:g} fF plus its net."]
    for k, load in enumerate(params.loads_ff, 1):
        lines.append(f".param cload{k} = {load:g}f")
    return "\n".join(lines) + "\n"


def build(params, stages, source=None):
    cell = PhaseGen(params, list(stages), source=str(source) if source else "the sizes given")
    for stage in cell.stages:
        for finger in range(1, stage.fingers + 1):
            for kind, width, rail in (("n", stage.wn, "VSS"), ("p", stage.wp, "VDD")):
                cell.devices.append(Device(f"{kind.upper()}_{stage.name}_{finger}", kind,
                                           stage.out, stage.inp, rail, rail, width,
                                           kit.GATE_LENGTH, "stage", f"stages.{stage.name}"))
    return cell
