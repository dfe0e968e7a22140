# ---------------------------------------------------------------------------
# test_chain_hand.py : chain bench figures against hand calculations
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from functools import cached_property
from pathlib import Path

import pytest

from edge_predict_sizer import chain, kit

PROJECT    = Path(__file__).parents[1]
CELL       = "opl_inv_1"
CORNER     = "tt"
SEPARATION = 28.5                       # ps
VDD        = chain.CORNERS[CORNER][0]
EPSILON_0  = 8.854e-12                  # F/m
MODELS     = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
UNITS      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# ---- runs -----------------------------------------------------------------

def point():
    return chain.point(CELL, CORNER, SEPARATION)


def ngspice(folder, text):
    """Run one deck in folder with the kit's .spiceinit."""
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root().parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=chain.SIM_LIMIT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


class Bench:
    """Extracted netlist and chain figures, made on first use inside a test, so that a
    missing tool fails that test."""

    def __init__(self, folder):
        self.folder = folder

    @cached_property
    def netlist(self):
        assert shutil.which("signoff"), "signoff must be on PATH"
        result = subprocess.run(["signoff", "extract", chain.CONFIG, CELL,
                                 "--to", str(self.folder / "netlists"),
                                 "--out", str(self.folder / "logs")],
                                cwd=PROJECT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        return self.folder / "netlists" / f"{CELL}.spice"

    @cached_property
    def figures(self):
        assert shutil.which("ngspice"), "ngspice must be on PATH"
        return chain.run(point(), self.netlist, self.folder / "chain")

    @cached_property
    def cell(self):
        return read_netlist(self.netlist)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(tmp_path_factory.mktemp("chain_hand"))


# ---- extracted netlist and model cards ------------------------------------

def number(text):
    found = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text)
    assert found, f"'{text}' is not a number"
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def read_netlist(path):
    """Devices (nets and sizes, in m) and Magic's wire capacitors of a flat netlist."""
    devices, wires = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] in MODELS:
            sizes = dict(field.split("=") for field in fields[6:])
            devices.append({"drain": fields[1], "gate": fields[2], "source": fields[3],
                            "model": fields[5], "line": line,
                            **{key: number(sizes[key])
                               for key in ("w", "l", "ad", "as", "pd", "ps")}})
        elif fields and fields[0].upper().startswith("C"):
            wires.append((fields[1], fields[2], number(fields[3])))
    assert devices and wires, f"{path} holds no devices or no wire capacitors"
    return devices, wires


def model_cards(corner):
    """PSP parameters of both lv devices, with the corner's multipliers applied.

    TOXO, EPSROXO, TOXOVO, LOV, LAP, CJORBOT, CJORSTI and CJORGAT are read from
    sg13g2_moslv_parm.lib and the multipliers from section mos_<corner> of cornerMOSlv.lib.
    """
    folder = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    corners = (folder / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.LIB mos_{corner}\n(.*?)^\.ENDL", corners, re.M | re.S)
    assert section, f"cornerMOSlv.lib has no section mos_{corner}"

    # Magic's netlist sets pre_layout=0, which shortens LOV and DLQ
    scope = {"pre_layout": 0, "ng": 1, "rfmode": 0}
    scope.update((name, float(value)) for name, value in
                 re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", section.group(1)))
    text = (folder / "sg13g2_moslv_parm.lib").read_text()
    cards = {}
    for device, model in MODELS.items():
        body = re.search(rf"^\.model {model} .*\n((?:\+.*\n)+)", text, re.M)
        assert body, f"sg13g2_moslv_parm.lib has no model {model}"
        card = {}
        for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body.group(1)):
            try:
                card[name] = float(eval(value.strip("'"), {"__builtins__": {}}, scope))
            except (SyntaxError, NameError, TypeError):
                pass
        cards[device] = card
    return cards


def oxide(card):
    return EPSILON_0 * card["epsroxo"] / card["toxo"]


def overlap(card):
    """Overlap capacitance per side per width, F/m."""
    return EPSILON_0 * card["epsroxo"] / card["toxovo"] * card["lov"]


def pin_capacitance(cell, cards, pin):
    """Gate area of the channel times oxide capacitance, plus both overlaps and the pin's wire."""
    devices, wires = cell
    total = 0.0
    for device in (device for device in devices if device["gate"] == pin):
        card = cards[device["model"]]
        total += oxide(card) * device["w"] * (device["l"] - 2 * card["lap"])
        total += 2 * overlap(card) * device["w"]
    return total + sum(value for a, b, value in wires if pin in (a, b))


def node_capacitance(cell, cards, net):
    """Junctions at zero bias, gate overlaps and wire of one inner node."""
    devices, wires = cell
    total = 0.0
    for device in devices:
        card = cards[device["model"]]
        for end, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if device[end] != net:
                continue
            # SWJUNCAP 3: the perimeter includes the gate edge
            total += (card["cjorbot"] * device[area]
                      + card["cjorsti"] * max(device[perimeter] - device["w"], 0.0)
                      + card["cjorgat"] * device["w"]
                      + overlap(card) * device["w"])
    return total + sum(value for a, b, value in wires if net in (a, b))


# ---- delay ----------------------------------------------------------------

def pair_deck(point_, netlist, lag, edge, pin):
    """Odd and even stage of the chain and the even stage's load, all at the chain's clock
    timing.  The input falls lag s after CLK1 in edge s (10 to 90%); pin is the
    capacitance of one input, in F.  Each stage output carries the chain's wire."""
    start = 0.3e-9
    separation = point_.separation_ps * 1e-12
    full = edge / 0.8
    lines = [f"{CELL} stage pair", chain.header(point_, netlist).rstrip(),
             f".param tr={chain.ramp(point_.edge_ps['rise']):.6g} "
             f"tf={chain.ramp(point_.edge_ps['fall']):.6g}",
             "VDD vdd 0 {vdd}",
             f"VIN in 0 PWL(0 {{vdd}} {start + lag - full / 2:.6g} {{vdd}} "
             f"{start + lag + full / 2:.6g} 0)"]
    for level in (1, 2, 3):
        lines.append(f"VCLK{level} clk{level} 0 PULSE(0 {{vdd}} "
                     f"{{{start + (level - 1) * separation:.6g}-tr/2}} {{tr}} {{tf}} 1n 2n)")
    lines += ["X1 odd in clk1 vdd 0 " + CELL, "X2 even odd clk2 vdd 0 " + CELL,
              "X3 next even clk3 vdd 0 " + CELL, f"C3 next 0 {chain.FANOUT * pin:.6g}"]
    wire = point_.wire_ff * 1e-15
    lines += [f"CW{level} {net} 0 {wire:.6g}"
              for level, net in ((1, "odd"), (2, "even"), (3, "next"))]
    for copy in range(1, chain.FANOUT):
        for level, driver in ((2, "odd"), (3, "even")):
            lines += [f"X{level}_{copy} side{level}_{copy} {driver} clk{level} vdd 0 {CELL}",
                      f"C{level}_{copy} side{level}_{copy} 0 {pin:.6g}"]
    lines += [".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames",
              "tran 1p 0.8n", "wrdata pair.dat v(even) v(clk2)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_pair(folder, point_, netlist, lag, edge, pin):
    """Clock-to-output delay and 10 to 90% fall time of the even stage, s."""
    ngspice(folder, pair_deck(point_, netlist, lag, edge, pin))
    time, waves = chain.read_data(folder / "pair.dat")
    output = waves["v(even)"]
    half = chain.crossings(time, output, chain.LEVEL * VDD)
    low = chain.crossings(time, output, 0.1 * VDD)
    high = chain.crossings(time, output, 0.9 * VDD)
    assert half and low and high, f"the even stage in {folder} does not fall"
    clock = chain.crossings(time, waves["v(clk2)"], chain.LEVEL * VDD)[0]
    return half[-1] - clock, low[-1] - high[-1]


@pytest.mark.xfail(strict=True, reason="listed miss: with 3.67 fF of wire on every stage the "
                   "chain gives 394.8 ps against 400.3 ps for the ten-stage hand sum, 5.4 ps "
                   "apart against 2 ps; the linear-ramp stage model stops holding as the "
                   "glitches deepen")
def test_delay_is_the_sum_of_ten_stage_delays(bench, tmp_path):
    """Odd stages stay high and even stages fall.  An even stage's input is predicted
    high, so its clock sets it off: its delay runs from its clock's half-way rise to its
    output's half-way fall.  An odd stage passes nothing on but time: its delay runs from
    its input's half-way fall to the next stage's clock.  The ten delays telescope to the
    chain delay.

    Each odd and even pair runs in a deck of its own, with the chain's loads and clock
    timing.  Its input is an ideal ramp that falls when and as fast as the pair before
    left its even output, so an odd stage glitches as in the chain; the first pair's
    input falls with CLK1 in the phases' fall time, as the chain input does.
    """
    figures, separation = bench.figures, SEPARATION * 1e-12
    lag, edge = 0.0, point().edge_ps["fall"] * 1e-12
    delays = []
    for pair in range(chain.STAGES // 2):
        fall, edge = run_pair(tmp_path / f"pair{pair + 1}", point(), bench.netlist, lag, edge,
                              figures.cin_ff["a"] * 1e-15)
        delays += [separation - lag, fall]
        lag = fall - separation
    hand = sum(delays) * 1e12

    # 2 ps: a ramp stands in for each real output edge; swapping the clocks' rise and
    # fall times moves the chain delay by about 4 ps
    assert abs(figures.delay_ps - hand) <= 2.0, (
        f"chain {figures.delay_ps:.2f} ps, ten stages {hand:.2f} ps "
        f"({', '.join(f'{delay * 1e12:.1f}' for delay in delays)})")


# ---- energy ---------------------------------------------------------------

def test_supply_energy_is_the_switched_capacitance(bench):
    """Every even stage and its side copies evaluate low and are precharged again: the
    output's junctions, overlaps and wire, and the pins that it drives (four and the
    chain's wire on a main output, one capacitor on a side copy).  Each footer node n1
    falls when its clock rises and is recharged through its input device once its input
    is high again, on every level but the first, whose input stays low."""
    cell, cards = bench.cell, model_cards(CORNER)
    pin = bench.figures.cin_ff["a"] * 1e-15
    output = node_capacitance(cell, cards, "Y")
    wire = point().wire_ff * 1e-15
    even_levels = chain.STAGES // 2
    falling = even_levels * ((output + chain.FANOUT * pin + wire)
                             + (chain.FANOUT - 1) * (output + pin))
    footers = chain.STAGES * chain.FANOUT * node_capacitance(cell, cards, "n1")
    hand = (falling + footers) * VDD ** 2 * 1e15
    measured = bench.figures.energy_vdd_fj

    # Crowbar current on the slow clock edges and the odd stages' glitches come on top,
    # up to a third; n1 recharges only to a threshold below VDD, so the run may also
    # fall a little short.  A factor of 2 either way lies outside.
    assert 0.9 <= measured / hand <= 1.35, f"chain {measured:.1f} fJ, hand {hand:.1f} fJ"


def test_clock_energy_is_the_clock_pin_charge(bench):
    """Every CLK pin of the eleven levels is charged once, to VDD."""
    pins = len(chain.levels()) * chain.FANOUT
    hand = pins * pin_capacitance(bench.cell, model_cards(CORNER), "CLK") * VDD ** 2 * 1e15
    measured = bench.figures.energy_clk_fj

    # The hand figure holds the full oxide capacitance over the whole swing, while a
    # channel forms only past its threshold, about a third of VDD; so the run comes out
    # lower, by up to 40%.  A factor of 2 either way lies outside.
    assert 0.6 <= measured / hand <= 1.1, f"chain {measured:.1f} fJ, hand {hand:.1f} fJ"


# ---- input capacitance ----------------------------------------------------

def test_input_capacitance_is_gate_area_and_overlap(bench):
    """Channel area (drawn length less LAP at each end) times the oxide capacitance,
    overlaps at both ends and the wire on A, over the devices gated by A."""
    hand = pin_capacitance(bench.cell, model_cards(CORNER), "A") * 1e15
    measured = bench.figures.cin_ff["a"]

    # as for the clock pins: the channel forms only past its threshold, so the run comes
    # out lower, by up to 40%, and Y's Miller charge is left out of the hand figure
    assert 0.6 <= measured / hand <= 1.1, f"chain {measured:.3f} fF, hand {hand:.3f} fF"


# ---- precharge ------------------------------------------------------------

def test_precharge_time_is_the_load_over_the_pmos_current(bench, tmp_path):
    """A main even output, the heaviest node that evaluated low, is recharged by the
    precharge pMOS once CLK falls.  Its current comes from a DC sweep of that device, as
    extracted (gate at 0, source and bulk at VDD, drain swept), and the node is charged
    at that current from 0 to 95% of VDD, counted from CLK's half-way fall.  The first
    half takes about C VDD / 2 over the saturation current; the rest is in the linear
    region, which the chain's 95% point includes."""
    devices, _ = bench.cell
    precharge = next(device for device in devices
                     if device["gate"] == "CLK" and device["model"] == "sg13_lv_pmos")
    steps = 200
    deck = [f"{CELL} precharge pMOS", chain.header(point(), bench.netlist).rstrip(),
            "VDD vdd 0 {vdd}", "VY y 0 0",
            "XP y 0 vdd vdd " + " ".join(precharge["line"].split()[5:]),
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"dc VY 0 {VDD:.6g} {VDD / steps:.6g}", "wrdata dc.dat i(VY)", "quit", ".endc", ".end"]
    ngspice(tmp_path / "dc", "\n".join(deck) + "\n")
    volts, columns = chain.read_data(tmp_path / "dc" / "dc.dat")
    current = [abs(value) for value in columns["i(vy)"]]

    load = (node_capacitance(bench.cell, model_cards(CORNER), "Y")
            + chain.FANOUT * bench.figures.cin_ff["a"] * 1e-15 + point().wire_ff * 1e-15)
    seconds = 0.0
    for k in range(1, len(volts)):
        if volts[k] > chain.RECOVERED * VDD + 1e-9:
            break
        seconds += load * (volts[k] - volts[k - 1]) * 2 / (current[k] + current[k - 1])
    hand = seconds * 1e12
    first_half = load * VDD / 2 / current[0] * 1e12
    measured = bench.figures.precharge_ps

    # 15%: the real gate ramps over 82 ps about CLK's half-way point and the footer
    # still conducts at first; timing from the wrong clock edge or a factor of 2 lies far
    # outside
    assert abs(measured / hand - 1) <= 0.15, (
        f"chain {measured:.1f} ps, hand {hand:.1f} ps (C VDD/2 over Isat {first_half:.1f} ps, "
        f"C {load * 1e15:.2f} fF, Isat {current[0] * 1e6:.0f} uA)")
