# ---------------------------------------------------------------------------
# blockdeck.py : ngspice deck of the routed chain block
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import block, cells, kit, loadcheck, phasegen, phaseload

GENERATOR  = "edge_predict_sizer.blockdeck"
DECK_FILE  = f"{block.TOP}.sp"
PLAN_FILE  = f"{block.TOP}_plan.json"
KIT_SPICE  = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCHEMATICS = Path(__file__).resolve().parent.parent / "build" / "schematic"
FILLERS    = re.compile(r"sg13g2_(fill|decap)_\d+$")
SUPPLIES   = {"VDD": "vdd", "VSS": "0"}

# ---- stimulus and run ------------------------------------------------------

PERIOD_NS     = 10.0        # the Icarus bench's period
CLK_EDGE_NS   = 0.030       # 0 to 100% at the clock buffer's input, as the phase benches
CLK_DRIVER    = "sg13g2_buf_8"
CLK_WIRE_FF   = 10          # between the clock buffer and the block's CLK port
CLK_INVERTER  = "sg13g2_inv_2"  # the block's clock_inv, beside the reference generator
SOURCE        = "clk_source"    # the ramp at the clock buffers' inputs
INPUT_EDGE_NS = 0.030
RESET_CYCLES  = 2           # falling edges with RESET_B low
RUNS          = 10          # values launched into each chain
D_DELAY_NS    = 2.0         # after a falling edge, as the Icarus bench
Q_DELAY_NS    = 2.0         # after the capture edge, where Q is read
WINDOW_NS     = 4.0         # after CLK falls, for the capture edge and precharge
BUSY_NS       = {"rise": 1.2, "fall": 0.8}  # switching after each CLK edge
BREAK_PS      = 25          # time point spacing while the block switches
IDLE_STEP_PS  = 200         # largest step elsewhere
TRTOL         = 1
LEVEL         = 0.5
SLEW_LOW      = 0.2         # the kit Liberty's slew thresholds
SLEW_HIGH     = 0.8


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


# ---- routed netlist --------------------------------------------------------

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+|[().,;\[\]:]|\s+|(.)")


def _tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        if match[1] is not None:
            line = text.count("\n", 0, match.start()) + 1
            raise DeckError(f"{path}: cannot read '{match[1]}' on line {line}")
        if not match[0].isspace():
            tokens.append(match[0])
    return tokens


def read_netlist(path):
    """(top, ports, instances) of a flat structural Verilog netlist."""
    path = Path(path)
    try:
        tokens = _tokens(path.read_text(), path)
    except FileNotFoundError:
        raise DeckError(f"routed netlist {path} not found")
    if "module" not in tokens:
        raise DeckError(f"{path} holds no module")
    position = tokens.index("module")
    top = tokens[position + 1]
    ports, instances, index = [], [], position + 2
    while index < len(tokens) and tokens[index] != ";":
        if tokens[index] not in "(),":
            ports.append(tokens[index])
        index += 1
    index += 1

    def fail(message):
        return DeckError(f"{path}: {message}")

    try:
        return _statements(tokens, index, top, ports, instances, fail)
    except IndexError:
        raise fail("the file ends inside a statement")


def _statements(tokens, index, top, ports, instances, fail):
    while index < len(tokens):
        word = tokens[index]
        if word == "endmodule":
            return top, ports, instances
        if word in ("input", "output", "inout", "wire"):
            while index < len(tokens) and tokens[index] != ";":
                index += 1
            index += 1
            continue
        if index + 2 >= len(tokens) or tokens[index + 2] != "(":
            raise fail(f"cannot read the statement at '{' '.join(tokens[index:index + 4])}'")
        cell, name = word, tokens[index + 1].lstrip("\\")
        index += 3
        pins = {}
        while tokens[index] != ")":
            if tokens[index] == ",":
                index += 1
                continue
            if tokens[index] != "." or tokens[index + 2] != "(":
                raise fail(f"{name}: only named connections are read")
            pin = tokens[index + 1]
            index += 3
            net = []
            while tokens[index] != ")":
                net.append(tokens[index])
                index += 1
            if len(net) > 1:
                raise fail(f"{name}.{pin}: '{''.join(net)}' is not a single net")
            if net:
                pins[pin] = net[0].lstrip("\\")
            index += 1
        if tokens[index + 1] != ";":
            raise fail(f"{name}: no ';' after its connections")
        instances.append(Instance(name, cell, pins))
        index += 2
    raise fail("no endmodule")


def subckt_ports(path, cell):
    """Port order of a .subckt in a SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DeckError(f"{path} not found, for the ports of {cell}")
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DeckError(f"{path} holds no .subckt {cell}")
    return [word for word in match[1].split() if "=" not in word]


# ---- node names ------------------------------------------------------------

def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).lower()


class Nodes:
    """SPICE node of every SPEF node and every pin, each name used once."""

    def __init__(self, delimiter=":"):
        self.delimiter = delimiter
        self.names = {}
        self.owners = {}

    def name(self, spef_node):
        if spef_node in self.names:
            return self.names[spef_node]
        first, found, rest = spef_node.partition(self.delimiter)
        text = spice_name(f"{first}__{rest}" if found else first)
        if text in ("0", "vdd") or text in self.owners:
            raise DeckError(f"SPEF node {spef_node} and {self.owners.get(text, 'a supply')} "
                            f"both become node {text}")
        self.names[spef_node] = text
        self.owners[text] = spef_node
        return text


# ---- parasitics ------------------------------------------------------------

def parasitics(nets, nodes):
    """R and C lines of every routed net, each coupling capacitor placed once."""
    lines, placed, count = [], set(), {"R": 0, "C": 0, "CC": 0}
    for name in sorted(nets):
        net = nets[name]
        lines.append(f"* {name}")
        for a, b, ohm in net.resistors:
            count["R"] += 1
            lines.append(f"R{count['R']} {nodes.name(a)} {nodes.name(b)} {ohm:.6g}")
        for a, ff in net.grounded:
            if ff > 0:
                count["C"] += 1
                lines.append(f"C{count['C']} {nodes.name(a)} 0 {ff:.6g}f")
        for a, b, ff in net.coupled:
            pair = frozenset((a, b))
            if ff > 0 and pair not in placed:
                placed.add(pair)
                count["CC"] += 1
                lines.append(f"CC{count['CC']} {nodes.name(a)} {nodes.name(b)} {ff:.6g}f")
    return lines, count


def check_joined(nets):
    """Every pin and port of a net with resistors must be reached through them."""
    for name, net in nets.items():
        if not net.resistors:
            continue
        group = {}

        def find(node):
            while group.setdefault(node, node) != node:
                node = group[node]
            return node

        for a, b, _ in net.resistors:
            group[find(a)] = find(b)
        ends = [name if c.instance == phaseload.PORT else f"{c.instance}:{c.pin}"
                for c in net.connections]
        apart = [end for end in ends if find(end) != find(ends[0])]
        if apart:
            raise DeckError(f"no resistor of net {name} reaches {apart[0]}, so it would float")


def pin_node(nets, nodes, instance, pin, net):
    """The SPEF node of an instance pin, or the net's own node where it has no SPEF entry."""
    if net not in nets:
        return nodes.name(net)
    spef_node = f"{instance}{nodes.delimiter}{pin}"
    if not any(c.instance == instance and c.pin == pin for c in nets[net].connections):
        raise DeckError(f"the SPEF's *CONN of {net} lacks pin {pin} of {instance}")
    return nodes.name(spef_node)


def port_node(nets, nodes, port):
    if port in nets and not any(c.instance == phaseload.PORT and c.pin == port
                                for c in nets[port].connections):
        raise DeckError(f"the SPEF's *CONN of {port} lacks its port")
    return nodes.name(port)


# ---- chains and their model ------------------------------------------------

@dataclass(frozen=True)
class ChainNodes:
    tag: str
    d_port: str
    launch: str
    capture: str
    stage_nets: tuple


def chains(instances):
    """Chains of the block, found by their flip-flops on the D_ and Q_ ports."""
    flops = {i.name: i for i in instances if i.cell == block.FLOP}
    found = []
    for flop in flops.values():
        d_net = flop.pins.get("D", "")
        if not d_net.startswith("D_"):
            continue
        tag = d_net[2:].lower()
        capture = flops.get(f"{tag}_capture")
        if capture is None or capture.pins.get("Q") != f"Q_{tag.upper()}":
            raise DeckError(f"chain {tag} has no capture flip-flop {tag}_capture on Q_{tag.upper()}")
        stage_nets = tuple(f"{tag}_n{k}" for k in range(block.LEVELS + 1))
        if flop.pins.get("Q") != stage_nets[0] or capture.pins.get("D") != stage_nets[-1]:
            raise DeckError(f"chain {tag} does not run from {stage_nets[0]} to {stage_nets[-1]}")
        found.append(ChainNodes(tag, d_net, flop.name, capture.name, stage_nets))
    if not found:
        raise DeckError("the netlist has no chain flip-flop on a D_ port")
    return sorted(found, key=lambda chain: chain.tag)


def stage_of(instance, chain_tags):
    """(chain tag, stage) of an OPL logic instance from its driven input net."""
    spec = cells.SPECS[instance.cell]
    for pin in spec.inputs:
        match = re.fullmatch(r"(\w+)_n(\d+)", instance.pins.get(pin, ""))
        if match and match[1] in chain_tags:
            return match[1], int(match[2]) + 1
    raise DeckError(f"{instance.name} is on no chain stage net")


def data(tag_index, run):
    """Value launched into a chain in one run: two of each level, chains shifted."""
    return ((run + tag_index) // 2) % 2


def evaluation_count():
    return RESET_CYCLES + RUNS + 1


def clk_rise_ns(e):
    return PERIOD_NS / 2 + e * PERIOD_NS


def clk_fall_ns(e):
    return PERIOD_NS + e * PERIOD_NS


def release_ns():
    return clk_fall_ns(RESET_CYCLES - 1) + PERIOD_NS / 4


def model(tags):
    """Each evaluation's launched values, stage levels and the Q that its falling edge
    captures, as the behavioural model of the block has them."""
    launched = {tag: 0 for tag in tags}
    evaluations = []
    for e in range(evaluation_count()):
        reset = clk_fall_ns(e) < release_ns()
        stages = {tag: [launched[tag] ^ (k % 2) for k in range(1, block.LEVELS + 1)]
                  for tag in tags}
        q = {tag: 0 if reset else stages[tag][-1] for tag in tags}
        evaluations.append({"index": e, "reset": reset, "launched": dict(launched),
                            "stages": stages, "q": q})
        run = e - RESET_CYCLES
        launched = {tag: 0 if reset else data(index, run) if run < RUNS else launched[tag]
                    for index, tag in enumerate(tags)}
    return evaluations


# ---- deck ------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{t:.4f}n {level}" for t, level in points)


def kit_instance(name, cell, order, pins):
    """Instance line of a kit cell, its pins named in pins and its supplies joined."""
    words = []
    for pin in order:
        if pin in SUPPLIES:
            words.append(SUPPLIES[pin])
        elif pin in pins:
            words.append(pins[pin])
        else:
            raise DeckError(f"{cell} has a pin {pin} that {name} does not join")
    return f"{name} {' '.join(words)} {cell}"


def clock_driver(prefix, node, orders, inverter=False):
    """The kit buffer that drives node from the source, with its wire, and where asked the
    block's clock inverter on node as well."""
    lines = [kit_instance(f"X{prefix}BUF", CLK_DRIVER, orders[CLK_DRIVER],
                          {"A": SOURCE, "X": node}),
             f"C{prefix}WIRE {node} 0 {CLK_WIRE_FF}f"]
    if inverter:
        lines.append(kit_instance(f"X{prefix}INV", CLK_INVERTER, orders[CLK_INVERTER],
                                  {"A": node, "Y": f"{node}_b"}))
    return lines


def stimulus(tags):
    """CLK, RESET_B and D sources on the block's port nodes."""
    low = PERIOD_NS / 2 - CLK_EDGE_NS
    lines = [f"VCLK {SOURCE} 0 PULSE(0 {{vdd}} {PERIOD_NS / 2 - CLK_EDGE_NS / 2:.4f}n "
             f"{CLK_EDGE_NS}n {CLK_EDGE_NS}n {low:.4f}n {PERIOD_NS}n)"]
    release = release_ns()
    lines.append(f"VRESET reset_b 0 PWL({_pwl([(0, '0'), (release, '0')])} "
                 f"{release + INPUT_EDGE_NS:.4f}n {{vdd}})")
    for index, tag in enumerate(tags):
        # run r is launched at edge RESET_CYCLES + r and set up after the edge before
        level = data(index, 0)
        points = [(0, "{vdd}" if level else "0")]
        for run in range(1, RUNS):
            value = data(index, run)
            if value != level:
                start = clk_fall_ns(RESET_CYCLES + run - 1) + D_DELAY_NS
                points += [(start, "{vdd}" if level else "0"),
                           (start + INPUT_EDGE_NS, "{vdd}" if value else "0")]
                level = value
        lines.append(f"VD_{tag} d_{tag} 0 PWL({_pwl(points)})")
    return lines


CROSSINGS = {"half": LEVEL, "low": SLEW_LOW, "high": SLEW_HIGH}


def levels():
    """Control lines that set each crossing level from the run's own supply, so one deck
    serves every corner."""
    return [f"let {name} = {share}*v(vdd)[0]" for name, share in CROSSINGS.items()]


def step_source():
    """A source with nothing on it whose corners, every BREAK_PS while the block switches,
    are breakpoints.  ngspice cuts its step to a tenth of their spacing after each, so the
    switching is taken in steps of a few ps while the idle half-periods take up to
    IDLE_STEP_PS."""
    corners = []
    for e in range(evaluation_count()):
        for start, span in ((clk_rise_ns(e), BUSY_NS["rise"]), (clk_fall_ns(e), BUSY_NS["fall"])):
            count = round((span + 0.05) * 1e3 / BREAK_PS)
            corners += [start - 0.05 + k * BREAK_PS * 1e-3 for k in range(count + 1)]
    return f"VSTEP step 0 PWL({' '.join(f'{t:.4f}n {k % 2}m' for k, t in enumerate(corners))})"


def measures(plan):
    """Measure lines of the plan, and the nodes they read."""
    half, low, high = "$&half", "$&low", "$&high"
    lines, saved = [], {"vdd"}

    def when(name, node, level, edge, start, stop):
        saved.add(node)
        lines.append(f"meas tran {name} when v({node})={level} {edge} from={start:.4f}n "
                     f"to={stop:.4f}n")

    for evaluation in plan["evaluations"]:
        e = evaluation["index"]
        rise, fall = clk_rise_ns(e), clk_fall_ns(e)
        suffix = f"e{e:02d}"
        when(f"clk_{suffix}", plan["generator_clk"], half, "rise=1", rise - 1, fall)
        when(f"refclk_{suffix}", plan["reference_clk"], half, "rise=1", rise - 1, fall)
        for k, node in enumerate(plan["phases"], 1):
            when(f"rise{k}_{suffix}", node, half, "rise=1", rise - 1, fall)
        for k, node in enumerate(plan["reference"], 1):
            when(f"ref{k}_{suffix}", node, half, "rise=1", rise - 1, fall)
        for output in evaluation["high"]:
            node = plan["outputs"][output]
            saved.add(node)
            lines.append(f"meas tran floor_{output}_{suffix} min v({node}) from={rise:.4f}n "
                         f"to={fall:.4f}n")
        previous = plan["evaluations"][e - 1] if e else None
        for tag, chain in plan["chains"].items():
            if previous and previous["launched"][tag] != evaluation["launched"][tag]:
                # launched at the falling edge before this evaluation, while CLK1 falls
                start = clk_fall_ns(e - 1)
                edge = "rise=1" if evaluation["launched"][tag] else "fall=1"
                when(f"launch_{tag}_{suffix}", chain["launched"], half, edge, start,
                     start + WINDOW_NS)
                when(f"fall1_{tag}_{suffix}", chain["clk1"], half, "fall=1", start,
                     start + WINDOW_NS)
            when(f"edge_{tag}_{suffix}", chain["clk"], half, "rise=1", rise - 1, fall + WINDOW_NS)
            when(f"edgelo_{tag}_{suffix}", chain["clk"], low, "rise=1", rise - 1, fall + WINDOW_NS)
            when(f"edgehi_{tag}_{suffix}", chain["clk"], high, "rise=1", rise - 1, fall + WINDOW_NS)
            saved.add(chain["q"])
            lines.append(f"meas tran q_{tag}_{suffix} find v({chain['q']}) "
                         f"at={fall + Q_DELAY_NS:.4f}n")
            if evaluation["stages"][tag][-1] == 0:
                for name, level in (("settle", half), ("settlehi", high), ("settlelo", low)):
                    when(f"{name}_{tag}_{suffix}", chain["d"], level, "fall=last", rise,
                         fall + WINDOW_NS)
                for name, level in (("leave", half), ("leavelo", low), ("leavehi", high)):
                    when(f"{name}_{tag}_{suffix}", chain["d"], level, "rise=1", fall,
                         fall + WINDOW_NS)
    return lines, sorted(saved)


def write(folder, netlist_path, spef_path, loads_path, schematics=SCHEMATICS):
    """Deck and plan of the routed block in folder; returns the deck's path."""
    top, ports, instances = read_netlist(netlist_path)
    nets = phaseload.read_spef(spef_path)
    check_joined(nets)
    loads = loadcheck.read_table(loads_path)
    kit_spice = kit.pdk_root() / KIT_SPICE
    nodes = Nodes()

    # cells
    kept = [i for i in instances if not FILLERS.match(i.cell)]
    fillers = len(instances) - len(kept)
    library = sorted({i.cell for i in kept if i.cell.startswith("opl_")})
    kit_cells = sorted({i.cell for i in kept if not i.cell.startswith("opl_")})
    orders = {cell: subckt_ports(Path(schematics) / f"{cell}.spice", cell)
              for cell in library}
    orders.update({cell: subckt_ports(kit_spice, cell)
                   for cell in {*kit_cells, CLK_DRIVER, CLK_INVERTER}})

    # ports and nets
    for port in ports:
        if port not in SUPPLIES:
            port_node(nets, nodes, port)
    lines, count = parasitics(nets, nodes)

    # instances
    placed, open_pins = [], []
    for instance in kept:
        words = []
        for pin in orders[instance.cell]:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
            elif pin in instance.pins:
                words.append(pin_node(nets, nodes, instance.name, pin, instance.pins[pin]))
            else:
                open_pins.append((instance.cell, pin))
                words.append(nodes.name(f"open{nodes.delimiter}{instance.name}{nodes.delimiter}{pin}"))
        unknown = sorted(set(instance.pins) - set(orders[instance.cell]))
        if unknown:
            raise DeckError(f"{instance.name} ({instance.cell}) has no pin {', '.join(unknown)}")
        placed.append(f"X{spice_name(instance.name)} {' '.join(words)} {instance.cell}")

    # chains, outputs and phases
    chain_list = chains(kept)
    tags = [chain.tag for chain in chain_list]
    evaluations = model(tags)
    logic = [i for i in kept if i.cell in cells.SPECS]
    outputs, stage = {}, {}
    for instance in logic:
        tag, k = stage_of(instance, tags)
        y = cells.SPECS[instance.cell].output
        outputs[instance.name] = pin_node(nets, nodes, instance.name, y, instance.pins[y])
        stage[instance.name] = (tag, k)
    generator = [i for i in kept if i.cell == phasegen.NAME]
    if len(generator) != 1:
        raise DeckError(f"the block holds {len(generator)} {phasegen.NAME}, not one")
    phases = [pin_node(nets, nodes, generator[0].name, f"CLK{k}", generator[0].pins[f"CLK{k}"])
              for k in range(1, phasegen.PHASES + 1)]
    generator_clk = pin_node(nets, nodes, generator[0].name, "CLK", generator[0].pins["CLK"])
    for evaluation in evaluations:
        evaluation["high"] = sorted(name for name, (tag, k) in stage.items()
                                    if evaluation["stages"][tag][k - 1] == 1)
    chain_nodes = {}
    for chain in chain_list:
        capture = next(i for i in kept if i.name == chain.capture)
        chain_nodes[chain.tag] = {
            "d": pin_node(nets, nodes, capture.name, "D", capture.pins["D"]),
            "clk": pin_node(nets, nodes, capture.name, "CLK", capture.pins["CLK"]),
            "q": pin_node(nets, nodes, capture.name, "Q", capture.pins["Q"]),
        }
        first = next((i for i in logic if i.name == f"{chain.tag}_s1"), None)
        if first is None:
            raise DeckError(f"chain {chain.tag} has no first stage {chain.tag}_s1")
        data_pin = next(pin for pin, net in first.pins.items() if net == chain.stage_nets[0])
        chain_nodes[chain.tag]["launched"] = pin_node(nets, nodes, first.name, data_pin,
                                                      chain.stage_nets[0])
        chain_nodes[chain.tag]["clk1"] = pin_node(nets, nodes, first.name, "CLK",
                                                  first.pins["CLK"])

    # reference generator at the phase loads of the table
    by_phase = loads
    reference = [f"ref_clk{k}" for k in range(1, phasegen.PHASES + 1)]
    ref_order = orders[phasegen.NAME]
    ref_nodes = {f"CLK{k}": reference[k - 1] for k in range(1, phasegen.PHASES + 1)}
    ref_nodes.update(CLK="ref_clk", VDD="vdd", VSS="0")
    reference_lines = [f"Xreference {' '.join(ref_nodes[pin] for pin in ref_order)} "
                       f"{phasegen.NAME}", *clock_driver("REF", "ref_clk", orders, True)]
    reference_lines += [f"CREF{k} {reference[k - 1]} 0 {by_phase[f'CLK{k}'].load_ff}f"
                        for k in range(1, phasegen.PHASES + 1)]

    plan = {"generator": GENERATOR, "netlist": str(netlist_path), "spef": str(spef_path),
            "period_ns": PERIOD_NS, "level": LEVEL, "slew": [SLEW_LOW, SLEW_HIGH],
            "generator_clk": generator_clk, "phases": phases, "reference": reference,
            "reference_clk": "ref_clk",
            "outputs": outputs,
            "stages": {name: list(value) for name, value in stage.items()},
            "chains": chain_nodes, "evaluations": evaluations}
    meas, saved = measures(plan)
    stop = clk_fall_ns(evaluation_count() - 1) + Q_DELAY_NS + 0.5

    opened = ", ".join(f"{open_pins.count(key)} {key[0]} {key[1]}"
                       for key in sorted(set(open_pins)))
    header = [
        f"{top} routed block at transistor level",
        f"* Written by {GENERATOR} from {netlist_path}, {spef_path} and {loads_path}; do not edit.",
        f"* Every routed net is the SPEF's RC network ({count['R']} resistors, {count['C']} "
        f"grounded and {count['CC']} coupling capacitors, each coupling placed once).",
        f"* {len(kept)} cells: {', '.join(library + kit_cells)}; {fillers} filler cells left out.",
        "* The deck holds no cell netlist. signoff supplies every cell, the kit's too, as its own",
        "* extraction with capacitance. The supplies are ideal, with no grid resistance.",
        f"* CLK comes from {CLK_DRIVER} through {CLK_WIRE_FF} fF, its input a "
        f"{CLK_EDGE_NS * 1e3:g} ps ramp; the reference",
        f"* generator has a driver of its own with {CLK_INVERTER} on its CLK, as the block's "
        "clock_inv.",
        f"* Open pins, one node each: {opened or 'none'}.",
    ]
    text = "\n".join(
        header
        + ["", "* ---- cells", *placed,
           "", "* ---- routed nets", *lines,
           "", "* ---- phase generator at the load table's loads, for comparison",
           *reference_lines,
           "", "* ---- supply and stimulus", "VDD vdd 0 {vdd}", *stimulus(tags),
           *clock_driver("CLK", "clk", orders),
           "", "* ---- time steps", step_source(), f".option trtol={TRTOL}",
           "", ".control", "set num_threads = 1",
           f".save {' '.join(f'v({node})' for node in saved)}".removeprefix("."),
           f"tran {IDLE_STEP_PS}p {stop:.4f}n 0 {IDLE_STEP_PS}p",
           *levels(), *meas, "rusage all", "quit", ".endc", "", ".end"]) + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK_FILE).write_text(text)
    (folder / PLAN_FILE).write_text(json.dumps(plan, indent=1) + "\n")
    return folder / DECK_FILE


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write the ngspice deck of the routed chain block.")
    parser.add_argument("netlist", help="routed Verilog netlist")
    parser.add_argument("spef", help="parasitics of the routed block")
    parser.add_argument("loads", help="phase load table (doc/phase_loads.md form)")
    parser.add_argument("--out", required=True, help="folder for the deck and its plan")
    args = parser.parse_args(argv)
    try:
        path = write(args.out, args.netlist, args.spef, args.loads)
    except (DeckError, phaseload.PhaseLoadError, loadcheck.LoadCheckError) as err:
        print(f"{GENERATOR}: {err}", file=sys.stderr)
        return 1
    print(f"{GENERATOR}: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
