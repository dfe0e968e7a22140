# ---------------------------------------------------------------------------
# chain.py : ten-stage chain bench of an OPL logic cell
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as library
from . import bounds, circuit, kit, phase, phasegen, phasesize, root

STAGES     = 10
FANOUT     = 4
LEVEL      = 0.5            # share of VDD where an edge is timed
SETTLED    = 0.1            # share of VDD from its rail that a stage must reach
RECOVERED  = 0.95           # share of VDD that a precharged node must reach again
T0         = 0.6e-9         # input's fall and CLK1's rise, at half VDD
HOLD       = 1.2e-9         # high time of each clock beyond the last stage's rise
PRECHARGE  = 0.8e-9         # simulated after the last clock falls
CIN_RISE   = 0.02e-9        # input ramps of the pin capacitance run
CIN_FALL   = 0.24e-9
CIN_STOP   = 0.48e-9
CIN_STEP   = 10e-12
STEP       = 5e-12          # largest step; 2 ps moved delay by 0.1 ps and floor by 1 mV
SIM_LIMIT  = 600            # s, one ngspice run
CORNERS    = phasesize.CORNERS  # supply and temperature
DATA_FILE  = "chain.dat"
DECK_FILE  = "run.sp"
SIGNOFF_DECK = "run.sp"     # the deck as signoff ran it, in $SIGNOFF_DIR
BENCH_DIR  = "benches/chain"      # under build/ as written, and as committed
CONFIG     = "signoff/opl.toml"


class ChainError(Exception):
    pass


# ---- input patterns -------------------------------------------------------

@dataclass(frozen=True)
class Pattern:
    name: str
    falling: tuple          # pins joined to the stage before, which fall together
    high: tuple = ()        # pins held at VDD
    delay: bool = False     # the pattern that times the chain

    @property
    def side_pin(self):
        return self.falling[0]


# The first pattern of each cell times the chain; every pattern counts for the
# glitch floor.  Side copies are driven on one pin with the others held as in
# SIDE_TIES, at the level that lets that pin alone set Y.
PATTERNS = {
    "opl_inv_1": (
        Pattern("a", ("A",), delay=True),
    ),
    "opl_nand2_1": (
        Pattern("a", ("A",), ("B",), delay=True),
        Pattern("b", ("B",), ("A",)),
    ),
    "opl_nor3_1": (
        Pattern("a", ("A",), delay=True),
        Pattern("a_b_c", ("A", "B", "C")),
    ),
    "opl_a22oi_1": (
        Pattern("a1", ("A1",), ("A2",), delay=True),
        Pattern("a1_b1", ("A1", "B1"), ("A2", "B2")),
        Pattern("a1_b2", ("A1", "B2"), ("A2", "B1")),
        Pattern("a2_b1", ("A2", "B1"), ("A1", "B2")),
        Pattern("a2_b2", ("A2", "B2"), ("A1", "B1")),
    ),
}

SIDE_TIES = {
    "opl_inv_1":   {"A": ()},
    "opl_nand2_1": {"A": ("B",), "B": ("A",)},
    "opl_nor3_1":  {"A": ()},
    "opl_a22oi_1": {"A1": ("A2",), "A2": ("A1",), "B1": ("B2",), "B2": ("B1",)},
}


def patterns(cell):
    if cell not in PATTERNS:
        raise ChainError(f"no chain patterns for {cell} (cells: {', '.join(PATTERNS)})")
    return PATTERNS[cell]


def side_pins(cell):
    """Pins on which side copies are driven, in pattern order."""
    pins = []
    for pattern in patterns(cell):
        if pattern.side_pin not in pins:
            pins.append(pattern.side_pin)
    return pins


def spec(cell):
    if cell not in library.SPECS:
        raise ChainError(f"no cell description for {cell}")
    return library.SPECS[cell]


# ---- deck -----------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    separation_ps: float
    edge_ps: dict           # rise and fall, 10 to 90%, of the phases at this corner
    side_load: int = 1      # input pins that each side copy's capacitor stands for
    wire_ff: float = 0.0    # routed wire on each stage output
    wire_run: str = ""      # run that measured wire_ff

    def timing(self):
        """Clock high time and stop time, in s, for this separation."""
        separation = self.separation_ps * 1e-12
        width = (STAGES - 1) * separation + HOLD
        stop = T0 + STAGES * separation + width + PRECHARGE
        return width, stop

    def label(self):
        return f"{self.cell} at {self.corner} and {self.separation_ps:g} ps"


def ramp(edge_ps):
    """Full linear ramp with the given 10 to 90% time, in s."""
    return edge_ps * 1e-12 / 0.8


def _number(value):
    return f"{value:.6g}"


def _instance(name, spec_, pins, output, clock, supply):
    """X line of one cell; pins maps each input to its net."""
    nets = [output, *(pins[pin] for pin in spec_.inputs), clock, supply, "0"]
    return f"X{name} {' '.join(nets)} {spec_.name}"


def _ties(spec_, driven, high, net, hi):
    """Nets of every input: the driven pins on net, high pins on hi, the rest on 0."""
    return {pin: net if pin in driven else hi if pin in high else "0" for pin in spec_.inputs}


def levels():
    """Levels of the chain: stages 1 to 10 and the stage-11 load."""
    return range(1, STAGES + 2)


def deck_body(point, source="the sizes given"):
    """Chain deck without models or cells: signoff supplies those, as does run()."""
    spec_ = spec(point.cell)
    width, stop = point.timing()
    rise, fall = ramp(point.edge_ps["rise"]), ramp(point.edge_ps["fall"])
    lines = [f"{point.cell} chain bench at {point.corner}",
             f"* Written by edge_predict_sizer.chain from {source}; do not edit.",
             f"* {STAGES} stages at {point.separation_ps:g} ps, clock edges "
             f"{point.edge_ps['rise']:g} ps rising and {point.edge_ps['fall']:g} ps falling "
             f"(10 to 90%)" + (f", side copies loaded with {point.side_load} pins."
                                if point.side_load != 1 else "."),
             *_wire_comment(point),
             f".param sep={_number(point.separation_ps * 1e-12)} frac=1",
             f".param tr={_number(rise)} tf={_number(fall)} t0={_number(T0)} "
             f"width={_number(width)}",
             f".param cwire={_number(point.wire_ff * 1e-15)}"]

    # pin capacitance runs, output open
    lines.append("* ---- pin capacitance, CLK high and output open")
    lines.append("VCINDD cin_vdd 0 {vdd}")
    for pin in side_pins(point.cell):
        net = f"cin_{pin.lower()}"
        ties = _ties(spec_, (pin,), SIDE_TIES[point.cell][pin], net, "cin_vdd")
        lines.append(f"VCIN_{pin} {net} 0 PWL(0 0 {_number(CIN_RISE)} 0 "
                     f"{{{_number(CIN_RISE)}+tr}} {{vdd}} {_number(CIN_FALL)} {{vdd}} "
                     f"{{{_number(CIN_FALL)}+tf}} 0)")
        lines.append(_instance(f"CIN_{pin}", spec_, ties, f"cin_{pin.lower()}_y", "cin_vdd",
                               "cin_vdd"))

    for index, pattern in enumerate(patterns(point.cell)):
        p = f"p{index}"
        sides = FANOUT - len(pattern.falling)
        side_high = SIDE_TIES[point.cell][pattern.side_pin]
        lines.append(f"* ---- pattern {pattern.name}: {', '.join(pattern.falling)} fall"
                     + (f", {', '.join(pattern.high)} high" if pattern.high else ""))
        lines.append(f"VDD_{p} {p}_vdd 0 {{vdd}}")
        lines.append(f"VHI_{p} {p}_hi 0 {{vdd}}")
        lines.append(f"VIN_{p} {p}_y0 0 PWL(0 {{vdd}} {{t0-tf/2}} {{vdd}} {{t0+tf/2}} 0)")
        for level in levels():
            clock = f"{p}_clk{level}"
            lines.append(f"VCLK{level}_{p} {clock} 0 PULSE(0 {{vdd}} "
                         f"{{t0+{level - 1}*sep*frac-tr/2}} {{tr}} {{tf}} {{width-tr/2-tf/2}} 1)")
            driver = f"{p}_y{level - 1}"
            main = _ties(spec_, pattern.falling, pattern.high, driver, f"{p}_hi")
            lines.append(_instance(f"{p}_{level}", spec_, main, f"{p}_y{level}", clock,
                                   f"{p}_vdd"))
            if level <= STAGES:
                lines.append(f"CW_{p}_{level} {p}_y{level} 0 {{cwire}}")
            side = _ties(spec_, (pattern.side_pin,), side_high, driver, f"{p}_hi")
            for copy in range(1, sides + 1):
                lines.append(_instance(f"{p}_{level}_{copy}", spec_, side,
                                       f"{p}_s{level}_{copy}", clock, f"{p}_vdd"))
                lines.append(f"CS_{p}_{level}_{copy} {p}_s{level}_{copy} 0 1f")
        lines.append(f"CS_{p}_{STAGES + 1}_0 {p}_y{STAGES + 1} 0 1f")

    lines += _control(point, stop)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _wire_comment(point):
    if not point.wire_ff:
        return ["* Stage outputs carry their pins and no wire (cwire = 0)."]
    lines = [f"* Each stage output carries cwire = {point.wire_ff:g} fF, the mean wire of the "
             f"routed block's chain stage nets" + (", from" if point.wire_run else ".")]
    if point.wire_run:
        lines.append(f"* {point.wire_run}.")
    return lines


def _control(point, stop):
    lines = [".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames",
             f"tran {_number(CIN_STEP)} {_number(CIN_STOP)}",
             "meas tran supply max v(cin_vdd)"]
    for pin in side_pins(point.cell):
        low = pin.lower()
        lines += [f"meas tran qrise_{low} integ i(vcin_{pin.lower()}) "
                  f"from=0 to={_number(CIN_FALL)}",
                  f"meas tran qfall_{low} integ i(vcin_{low}) "
                  f"from={_number(CIN_FALL)} to={_number(CIN_STOP)}",
                  f"let cin_{low} = (qfall_{low} - qrise_{low}) / (2 * supply)",
                  f"let cin_{low}_ff = cin_{low} * 1e15",
                  f"let load_{low} = cin_{low} * {point.side_load}",
                  f'echo "cin_{low}_ff = $&cin_{low}_ff"']

    # every lightly loaded output carries one input capacitance of its driven pin
    for index, pattern in enumerate(patterns(point.cell)):
        p = f"p{index}"
        value = f"$&load_{pattern.side_pin.lower()}"
        for level in levels():
            for copy in range(1, FANOUT - len(pattern.falling) + 1):
                lines.append(f"alter cs_{p}_{level}_{copy} = {value}")
        lines.append(f"alter cs_{p}_{STAGES + 1}_0 = {value}")

    lines.append(f"tran {_number(STEP)} {_number(stop)} 0 {_number(STEP)}")
    lines.append(f"wrdata {DATA_FILE} " + " ".join(vectors(point.cell)))
    lines += ["quit", ".endc"]
    return lines


def vectors(cell):
    """Vectors that the reader takes from the data file."""
    names = []
    for index, pattern in enumerate(patterns(cell)):
        p = f"p{index}"
        names.append(f"v({p}_y0)")
        for level in levels():
            names.append(f"v({p}_clk{level})")
            if level <= STAGES:
                names.append(f"v({p}_y{level})")
                names += [f"v({p}_s{level}_{copy})"
                          for copy in range(1, FANOUT - len(pattern.falling) + 1)]
            names.append(f"i(vclk{level}_{p})")
        names.append(f"i(vdd_{p})")
    return names


def header(point, netlist):
    """Models, temperature, supply and cell netlist, for a run of our own."""
    vdd, temp = CORNERS[point.corner]
    return (f".lib cornerMOSlv.lib mos_{point.corner}\n.temp {temp}\n.param vdd={vdd}\n"
            f".include {Path(netlist).resolve().as_posix()}\n")


def deck(point, netlist, source="the sizes given"):
    body = deck_body(point, source)
    title, rest = body.split("\n", 1)
    return f"{title}\n{header(point, netlist)}{rest}"


# ---- waveforms ------------------------------------------------------------

def read_data(path):
    """Time and every column of the run's data file."""
    try:
        return phase.read_columns(path)
    except phase.PhaseMeasureError as err:
        raise ChainError(str(err)) from None


def crossings(time, volts, level, start=-math.inf, stop=math.inf):
    """Times where volts passes level, either way, between start and stop."""
    found = []
    for k in range(1, len(time)):
        if time[k] <= start or time[k - 1] >= stop:
            continue
        low, high = volts[k - 1], volts[k]
        if (low - level) * (high - level) < 0 or (high == level and low != level):
            moment = time[k - 1] + (level - low) / (high - low) * (time[k] - time[k - 1])
            if start <= moment <= stop:
                found.append(moment)
    return found


def value_at(time, volts, moment):
    for k in range(1, len(time)):
        if time[k] >= moment:
            share = (moment - time[k - 1]) / (time[k] - time[k - 1])
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    return volts[-1]


def lowest(time, volts, start, stop):
    inside = [v for t, v in zip(time, volts) if start <= t <= stop]
    return min(inside) if inside else value_at(time, volts, start)


def integral(time, values, start=-math.inf, stop=math.inf, positive=False):
    total = 0.0
    for k in range(1, len(time)):
        if time[k] <= start or time[k - 1] >= stop:
            continue
        a, b = values[k - 1], values[k]
        if positive:
            a, b = max(a, 0.0), max(b, 0.0)
        total += (a + b) / 2 * (time[k] - time[k - 1])
    return total


# ---- figures --------------------------------------------------------------

@dataclass
class Figures:
    delay_ps: float
    delay_first_ps: float
    floor_v: float
    floors_v: dict                      # pattern: floor
    floor_node: str
    floor_side_v: float                 # lowest of the side copies alone
    delays_ps: dict                     # pattern: delay
    firsts_ps: dict                     # pattern: stage 10's first crossing
    energy_vdd_fj: float
    energy_clk_fj: float
    precharge_ps: float
    cin_ff: dict = field(default_factory=dict)

    @property
    def energy_fj(self):
        return self.energy_vdd_fj + self.energy_clk_fj

    def floor_set_by(self):
        """Pattern and node of the floor, as the tables of doc/chain_bench.md name them:
        yK is the output of stage K, sK_N side copy N of stage K."""
        pattern = min(self.floors_v, key=self.floors_v.get)
        return f"{pattern}, {self.floor_node.split('_', 1)[-1]}"

    def lines(self, set_by=False):
        """name = number lines; set_by adds the floor's node, which is not a number, so the
        signoff post script leaves it out."""
        out = [f"delay_ps = {self.delay_ps:.3f}",
               f"delay_first_ps = {self.delay_first_ps:.3f}",
               f"floor_v = {self.floor_v:.4f}"]
        out += [f"floor_{name}_v = {value:.4f}" for name, value in self.floors_v.items()]
        out.append(f"floor_side_v = {self.floor_side_v:.4f}")
        if set_by:
            out.append(f"floor_set_by = {self.floor_set_by()}")
        for name in self.delays_ps:
            out += [f"delay_{name}_ps = {self.delays_ps[name]:.3f}",
                    f"delay_first_{name}_ps = {self.firsts_ps[name]:.3f}"]
        out += [f"energy_vdd_fj = {self.energy_vdd_fj:.3f}",
                f"energy_clk_fj = {self.energy_clk_fj:.3f}",
                f"energy_fj = {self.energy_fj:.3f}",
                f"precharge_ps = {self.precharge_ps:.3f}"]
        out += [f"cin_{pin}_ff = {value:.4f}" for pin, value in self.cin_ff.items()]
        return out


def wave(waves, name, where):
    key = f"v({name})"
    if key not in waves:
        raise ChainError(f"{where} has no column {key}")
    return waves[key]


def current(waves, name, where):
    key = f"i({name})"
    if key not in waves:
        raise ChainError(f"{where} has no column {key}")
    return waves[key]


def stays_high(level):
    """The chain input falls, so odd levels stay high and even levels fall."""
    return level % 2 == 1


def measure_pattern(time, waves, cell, index, pattern, vdd, where):
    """Delay, first crossing, floor, energy and precharge time of one pattern's chain."""
    p = f"p{index}"
    half = LEVEL * vdd
    sides = FANOUT - len(pattern.falling)
    context = f"{cell} pattern {pattern.name}"

    start_list = crossings(time, wave(waves, f"{p}_y0", where), half)
    if not start_list:
        raise ChainError(f"{context}: the chain input never crosses {half:.3f} V")
    start = start_list[0]
    rises = {}
    falls = {}
    for level in levels():
        clock = wave(waves, f"{p}_clk{level}", where)
        moments = crossings(time, clock, half)
        if len(moments) < 2:
            raise ChainError(f"{context}: CLK{level} does not rise and fall in the run")
        rises[level], falls[level] = moments[0], moments[1]
    evaluate_end = min(falls.values())
    separation_ps = (rises[2] - rises[1]) * 1e12
    context += f" at {separation_ps:.4g} ps"

    # stage outputs: settled before precharge, last and first crossings
    last, first_ten = [], None
    for level in range(1, STAGES + 1):
        volts = wave(waves, f"{p}_y{level}", where)
        moments = crossings(time, volts, half, start, evaluate_end)
        if not stays_high(level) and not moments:
            raise ChainError(f"{context}: stage {level} never falls through {half:.3f} V "
                             f"before precharge")
        if moments:
            last.append(moments[-1])
        if level == STAGES:
            first_ten = moments[0] if moments else None
        settled = value_at(time, volts, evaluate_end)
        rail = vdd if stays_high(level) else 0.0
        if abs(settled - rail) > SETTLED * vdd:
            raise ChainError(f"{context}: stage {level} is at {settled:.3f} V when CLK1 falls, "
                             f"not within {SETTLED * vdd:.3f} V of {rail:.2f} V")

    # nodes that stay high, and nodes that evaluated low
    floor, floor_node, side_floor, precharge = math.inf, "", math.inf, 0.0
    for level in range(1, STAGES + 1):
        nodes = [f"{p}_y{level}", *(f"{p}_s{level}_{copy}" for copy in range(1, sides + 1))]
        for node in nodes:
            volts = wave(waves, node, where)
            if stays_high(level):
                low = lowest(time, volts, time[0], evaluate_end)
                if low < floor:
                    floor, floor_node = low, node
                if node != nodes[0]:
                    side_floor = min(side_floor, low)
            else:
                back = [t for t in crossings(time, volts, RECOVERED * vdd, falls[level])]
                if not back:
                    raise ChainError(f"{context}: {node} is not back at {RECOVERED:.0%} of VDD "
                                     f"by the end of the run")
                precharge = max(precharge, back[0] - falls[level])

    energy_vdd = -integral(time, current(waves, f"vdd_{p}", where)) * vdd
    energy_clk = sum(integral(time, [-i for i in current(waves, f"vclk{level}_{p}", where)],
                              positive=True) for level in levels()) * vdd
    return {"delay": max(last) - start,
            "first": (first_ten - start) if first_ten is not None else math.nan,
            "floor": floor, "node": floor_node, "side_floor": side_floor,
            "energy_vdd": energy_vdd, "energy_clk": energy_clk, "precharge": precharge}


def read_cin(log_text, cell):
    values = {}
    for pin in side_pins(cell):
        name = f"cin_{pin.lower()}_ff"
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not found:
            raise ChainError(f"the run printed no {name}")
        value = circuit.finite(_float(found[-1]))
        if value is None or value <= 0:
            raise ChainError(f"the run printed {name} = {found[-1]}, not a capacitance")
        values[pin.lower()] = value
    return values


def _float(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def check_columns(waves, cell, where):
    """The data file must hold exactly the vectors of the cell's deck: another cell's file may
    hold all of them and more (opl_nand2_1's holds every one of opl_inv_1's)."""
    expected = vectors(cell)
    missing = [name for name in expected if name not in waves]
    if missing:
        raise ChainError(f"{where} has no column {missing[0]}")
    wanted = set(expected)
    extra = [name for name in waves if name not in wanted]
    if extra:
        raise ChainError(f"{where} has a column {extra[0]}, which the chain deck of {cell} "
                         f"does not write")


def measure(data_path, cell, vdd, cin=None):
    """Figures of one run from its data file."""
    time, waves = read_data(data_path)
    check_columns(waves, cell, data_path)
    results = [measure_pattern(time, waves, cell, index, pattern, vdd, data_path)
               for index, pattern in enumerate(patterns(cell))]
    timing = next(r for r, pattern in zip(results, patterns(cell)) if pattern.delay)
    floors = {pattern.name: r["floor"] for pattern, r in zip(patterns(cell), results)}
    worst = min(zip(results, patterns(cell)), key=lambda pair: pair[0]["floor"])
    return Figures(delay_ps=timing["delay"] * 1e12,
                   delay_first_ps=timing["first"] * 1e12,
                   floor_v=worst[0]["floor"], floors_v=floors,
                   floor_node=worst[0]["node"],
                   floor_side_v=min(r["side_floor"] for r in results),
                   delays_ps={pattern.name: r["delay"] * 1e12
                              for pattern, r in zip(patterns(cell), results)},
                   firsts_ps={pattern.name: r["first"] * 1e12
                              for pattern, r in zip(patterns(cell), results)},
                   energy_vdd_fj=timing["energy_vdd"] * 1e15,
                   energy_clk_fj=timing["energy_clk"] * 1e15,
                   precharge_ps=max(r["precharge"] for r in results) * 1e12,
                   cin_ff=cin or {})


# ---- runner ---------------------------------------------------------------

def run(point, netlist, folder, source="the sizes given"):
    """Write, run and read one chain deck in its own folder."""
    folder = Path(folder)
    netlist = Path(netlist)
    check_netlist(netlist, point.cell)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / DECK_FILE).write_text(deck(point, netlist, source))
    if not shutil.which("ngspice"):
        raise ChainError("ngspice must be on PATH to run the chain bench")
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root().parent),
               OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=SIM_LIMIT)
    except subprocess.TimeoutExpired:
        raise ChainError(f"{point.label()}: ngspice did not finish in {SIM_LIMIT} s in {folder}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise ChainError(f"{point.label()}: ngspice failed in {folder}; see run.log")
    try:
        return measure(folder / DATA_FILE, point.cell, CORNERS[point.corner][0],
                       read_cin(log, point.cell))
    except ChainError as err:
        raise ChainError(f"{point.label()}: {err}")


def run_all(jobs, workers):
    """Run (point, netlist, folder) jobs, one ngspice thread a worker."""
    try:
        bounds.whole(workers, 1, bounds.WORKERS_MAX, "workers")
    except bounds.BoundsError as err:
        raise ChainError(str(err)) from None
    with ThreadPoolExecutor(max_workers=min(workers, max(len(jobs), 1))) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def extract(project, cells, folder):
    """Netlists of the cells as last built (views.check_drawn), written into folder."""
    project, folder = Path(project), Path(folder)
    signoff = shutil.which("signoff")
    if not signoff:
        raise ChainError("signoff must be on PATH to extract the cells")
    shutil.rmtree(folder, ignore_errors=True)

    # signoff empties its log folder first, so each extraction keeps its own
    ran = subprocess.run([signoff, "extract", CONFIG, *cells, "--to", str(folder),
                          "--out", str(folder / "log")],
                         cwd=project, capture_output=True, text=True)
    netlists = {cell: folder / f"{cell}.spice" for cell in cells}
    if ran.returncode or not all(path.is_file() for path in netlists.values()):
        lines = [line for line in (ran.stdout + ran.stderr).splitlines() if line.strip()]
        raise ChainError(f"signoff extract {CONFIG} {' '.join(cells)} failed: "
                         f"{lines[-1] if lines else f'exit status {ran.returncode}'}")
    return netlists


def check_netlist(path, cell):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ChainError(f"netlist {path} not found")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
        raise ChainError(f"netlist {path} holds no .subckt {cell}")


# ---- points from the sizes file -------------------------------------------

def point(cell, corner, separation_ps=None, sizes_path=None):
    """A chain point at the corner's phase edges; the separation defaults to the sizes file's."""
    spec(cell)
    if corner not in CORNERS:
        raise ChainError(f"no corner '{corner}' (corners: {', '.join(CORNERS)})")
    params, path = phasegen.read_params(sizes_path)
    if corner not in params.edge_ps:
        raise ChainError(f"{path} gives no {phasegen.NAME}.edge_ps at {corner}")
    if separation_ps is None:
        separation_ps = params.separation_ps[corner]
    value = circuit.finite(separation_ps)
    if value is None or not 0 <= value <= bounds.SEPARATION_MAX_PS:
        shown = f"{separation_ps:g}" if isinstance(separation_ps, float) else separation_ps
        raise ChainError(f"separation must be a number of ps "
                         f"{bounds.span(0, bounds.SEPARATION_MAX_PS)}, not {shown}")
    wire_ff, wire_run = wire(path)
    return Point(cell, corner, value, dict(params.edge_ps[corner]), wire_ff=wire_ff,
                 wire_run=wire_run)


def wire(sizes_path):
    """Stage output wire in fF of the sizes file's chain table, and its run."""
    try:
        return circuit.chain_wire(circuit.load_sizes(sizes_path), sizes_path)
    except circuit.CircuitError as err:
        raise ChainError(str(err)) from None


def write_decks(cells, folder, params, source, wire_ff, wire_run):
    """Signoff's chain decks of each cell at each corner's separation and phase edges, with
    wire_ff on each stage output."""
    written = []
    for cell in cells:
        for corner in CORNERS:
            if corner not in params.edge_ps:
                raise ChainError(f"{source} gives no {phasegen.NAME}.edge_ps at {corner}, "
                                 f"which the chain decks take")
            folder.mkdir(parents=True, exist_ok=True)
            target = folder / deck_name(cell, corner)
            target.write_text(deck_body(Point(cell, corner, params.separation_ps[corner],
                                              dict(params.edge_ps[corner]), wire_ff=wire_ff,
                                              wire_run=wire_run), source))
            written.append(target)
    return written


def deck_name(cell, corner):
    return f"{cell}_{corner}.sp"


# ---- post script of the signoff bench -------------------------------------

def check_signoff_deck(path, cell):
    """The deck that signoff ran must instantiate the cell and no other.  signoff drops the
    deck's title and comments and puts its own title first ("* run at tt, 1.2 V, 25 C"), so
    its instances are what name the cell."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise ChainError(f"{path} not found")
    except OSError as err:
        raise ChainError(f"{path} can't be read: {err.strerror or err}")
    used, control = [], False
    for line in text.splitlines():
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line.strip())[0].split()
        first = words[0].lower() if words else ""
        control = first == ".control" or control and first != ".endc"
        if not control and first.startswith("x") and len(words) > 1:
            used.append(words[-1])
    if not used:
        raise ChainError(f"{path} instantiates no cell, so it is not a chain deck")
    other = next((name for name in used if name.lower() != cell.lower()), None)
    if other:
        raise ChainError(f"{path} instantiates {other}, so it is not the chain deck of {cell}")


def post(argv):
    if len(argv) != 1:
        print("usage: python -m edge_predict_sizer.chain post CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        folder, corner, vdd = root.bench_run("chain bench")
    except root.RootError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    try:
        patterns(cell)
        check_signoff_deck(folder / SIGNOFF_DECK, cell)
        figures = measure(folder / DATA_FILE, cell, vdd)
    except ChainError as err:
        print(f"error: {cell} at {corner}: {err}", file=sys.stderr)
        return 1
    for line in figures.lines():
        print(line)
    return 0


def main(argv=None):
    refusal = root.refusal(argv)
    if refusal:
        print(refusal, file=sys.stderr)
        return 1
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["post"]:
        return post(argv[1:])
    print("usage: python -m edge_predict_sizer.chain post CELL", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
