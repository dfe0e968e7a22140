# ---------------------------------------------------------------------------
# phasesize.py : sizing of opl_phasegen to a target separation
# ---------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import bounds, circuit, kit, phase, phasegen
from .phasegen import PhaseError, Stage

CORNERS = {"tt": (1.20, 25), "ss": (1.08, 125)}
RATIO       = 1.5       # wp over wn of every stage
FINGER_WN   = 0.74      # widest nMOS finger: with 1.5 times that in pMOS it fills a row
STAGE_MAX   = 4.44      # um of nMOS in one stage, six fingers
LAG_LEAD    = 4.44      # um of nMOS in L1, the widest stage, so that L3 can lag two gaps
INPUT       = {"I1": 1.48, "I2": 4.44}     # um of nMOS in the input stage, not tuned
FANOUT      = 0.15      # um of F-stage nMOS per fF of phase load
LAG_FANOUT  = 0.25      # um of D-stage nMOS per fF, more than F so that L3 can lag
ITERATIONS  = 16
TOLERANCE   = 0.01      # of the separation, on every gap's distance from its goal
SIM_LIMIT   = 120       # s, one ngspice run
STEP_PS     = 0.5
GRID        = 0.005     # um, drawing grid of a finger
TRIM_STEPS  = 8         # grid steps that trim may take wp off RATIO times wn


# ---- stages from widths ---------------------------------------------------

def narrowest():
    """Narrowest finger: one diffusion contact with its enclosure (Cnt.a, Cnt.c)."""
    rules = kit.load_rules()
    return round(rules["Cnt_a"] + 2 * rules["Cnt_c"], 3)


def stage(name, width):
    """A stage of about width um of nMOS, in an even number of fingers."""
    inp, out = phasegen.TOPOLOGY[name]
    least = narrowest()
    width = min(max(width, 2 * least), STAGE_MAX)
    fingers = 2 * math.ceil(width / (2 * FINGER_WN) - 1e-9)
    wn = max(least, round(width / fingers / GRID) * GRID)
    wp = round(wn * RATIO / GRID) * GRID
    return Stage(name, inp, out, fingers, round(wn, 3), round(wp, 3))


def widths(stages):
    return {s.name: s.width_n for s in stages}


def from_widths(table):
    return [stage(name, table[name]) for name in phasegen.STAGES]


# ---- simulation -----------------------------------------------------------

def deck(cell, corner, netlist=None):
    """Phase bench of the schematic, or of the given netlist text of the cell."""
    vdd, temp = CORNERS[corner]
    loads = cell.params.loads_ff
    lines = [f"{cell.name} sizing run at {corner}",
             f".lib cornerMOSlv.lib mos_{corner}",
             f".temp {temp}",
             (netlist or circuit.spice_subckt(cell)).rstrip(),
             "Xdut " + " ".join(p.lower() for p in cell.ports[:-2]) + f" vdd 0 {cell.name}",
             f"VDD vdd 0 {vdd}",
             f"VCLK clk 0 PULSE(0 {vdd} 200p 30p 30p {bounds.DELAY_MAX_PS:g}p 2400p)"]
    for k, load in enumerate(loads, 1):
        lines.append(f"CL{k} clk{k} 0 {load}f")
    lines += [".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_PS}p 1.4n 0 {STEP_PS}p",
              f"wrdata {phase.DATA_FILE} " + " ".join(f"v({w})" for w in phase.WAVES),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(cell, corner, folder, netlist=None):
    """Rise times of CLK1..CLK6 in ps from CLK's rise, at one corner."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spiceinit = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(cell, corner, netlist))
    if not shutil.which("ngspice"):
        raise PhaseError("ngspice must be on PATH to size opl_phasegen")
    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=SIM_LIMIT)
    except subprocess.TimeoutExpired:
        raise PhaseError(f"ngspice did not finish in {SIM_LIMIT} s in {folder}")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise PhaseError(f"ngspice failed in {folder}; see run.log")
    time, waves = phase.read_waveforms(folder / phase.DATA_FILE)
    try:
        start, times = phase.edges(time, waves, CORNERS[corner][0])
    except phase.PhaseMeasureError as err:
        loads = cell.params.loads_ff
        raise PhaseError(f"{err} within the {bounds.DELAY_MAX_PS:g} ps that CLK is high, at {corner} "
                         f"with phase loads of {min(loads):g} to {max(loads):g} fF (pins, "
                         f"pin_cap_ff and net_cap_ff of the sizes file); see {folder}") from None
    return [(t - start) * 1e12 for t in times]


# ---- extracted netlist ---------------------------------------------------

def read_extracted(path, cell):
    """Subcircuit text of the cell from a netlist that signoff extract wrote."""
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"{path} not found; run `signoff extract signoff/opl.toml {cell.name}`")
    text = path.read_text()
    head = re.search(rf"(?im)^\.subckt\s+{cell.name}\s+(.*)$", text)
    if not head or not re.search(rf"(?im)^\.ends\b", text):
        raise PhaseError(f"{path} holds no .subckt {cell.name} ... .ends")
    if head.group(1).split() != cell.ports:
        raise PhaseError(f"{path}: ports of {cell.name} are '{head.group(1).strip()}', not "
                         f"'{' '.join(cell.ports)}'")
    return text


def offsets(cell, netlist, folder, corner):
    """Gaps of the extracted netlist less those of the schematic, in ps."""
    drawn = phase.gaps(simulate(cell, corner, Path(folder) / f"extracted_{corner}", netlist))
    plain = phase.gaps(simulate(cell, corner, Path(folder) / f"schematic_{corner}"))
    return [a - b for a, b in zip(drawn, plain)]


# ---- sizing ---------------------------------------------------------------

def output_widths(params, table):
    """Output stages sized for their own phase's load."""
    loads = params.loads_ff
    for k in range(1, phasegen.CHAINS + 1):
        table[f"F{k}"] = FANOUT * loads[k + phasegen.CHAINS - 1]
        table[f"D{k}"] = LAG_FANOUT * loads[k - 1]
    return table


def errors(times, goals):
    """Lag and buffer-delay errors in ps of the tuned stages, for five gap goals."""
    g = goals
    return {"L2": times[1] - times[0] - g[0],
            "L3": times[2] - times[0] - g[0] - g[1],
            "E1": times[3] - times[0] - g[0] - g[1] - g[2],
            "E2": times[4] - times[1] - g[1] - g[2] - g[3],
            "E3": times[5] - times[2] - g[2] - g[3] - g[4]}


def smallest_separation(params, folder, corner="tt", shift=None):
    """A third of the fastest buffer delay of chain 1, with E1 at its widest.

    shift, the drawn cell's gaps less the schematic's at this corner, moves
    the buffer delay by what the drawing adds to CLK1 to CLK4.
    """
    table = output_widths(params, {name: 2 * narrowest() for name in phasegen.STAGES})
    table.update(INPUT, L1=LAG_LEAD, E1=STAGE_MAX, F1=STAGE_MAX)
    cell = phasegen.build(params, from_widths(table))
    times = simulate(cell, corner, folder)
    drawn = sum(shift[:phasegen.CHAINS]) if shift else 0.0
    return (times[3] - times[0] + drawn) / 3


def check_target(corner, target, least):
    if target < least:
        raise PhaseError(f"target separation {target:g} ps at {corner} is below the smallest "
                         f"that three chains give at these loads, {least:.1f} ps (a third of "
                         f"the buffer delay with E1 and F1 at {STAGE_MAX:g} um of nMOS)")


def size(params, folder, goals=None, log=print, check=True, shift=None):
    """Stages that give the five gap goals at tt, by default all the target.

    L2 and L3 set the lags and E1 to E3 the buffer delays.  Each is moved on
    its own by a damped Newton step on log width, because the five errors
    hardly interact; the slope is a share of the delay that the stage sets.
    Once a step leads back to stages already tried, the grid is too coarse
    for it, and trim takes over from the best stages so far.
    """
    target = params.separation_ps["tt"]
    if check:
        for corner in CORNERS:
            least = smallest_separation(params, Path(folder) / f"least_{corner}", corner,
                                        shift[corner] if shift else None)
            check_target(corner, params.separation_ps[corner], least)

    goals = goals or [target] * (phasegen.PHASES - 1)
    least = 2 * narrowest()
    table = output_widths(params, {**INPUT, "L1": LAG_LEAD, "L2": LAG_LEAD / 2,
                                   "L3": LAG_LEAD / 4, "E1": 1.0, "E2": 1.0, "E3": 1.0})
    tried = {}
    stages = from_widths(table)
    for step in range(ITERATIONS):
        times = simulate(phasegen.build(params, stages), "tt", Path(folder) / "tune")
        tried[tuple(stages)] = times
        error = errors(times, goals)
        log(f"step {step}: " + ", ".join(f"{k} {v:+.2f} ps" for k, v in error.items()))
        if all(abs(v) <= TOLERANCE * target for v in error.values()):
            return stages, times

        delay = {"L2": 0.5 * times[1], "L3": 0.5 * times[2],
                 "E1": 1.5 * target, "E2": 1.5 * target, "E3": 1.5 * target}
        for name, value in error.items():
            width = widths(stages)[name]
            factor = math.exp(value / delay[name])
            table[name] = min(max(width * min(max(factor, 0.75), 1.33), least), STAGE_MAX)
            pinned = (factor < 1 and width <= least + 1e-9) or \
                     (factor > 1 and width >= STAGE_MAX - 1e-9)
            if pinned and step >= 2 and abs(value) > TOLERANCE * target:
                limit = "narrowest" if factor < 1 else "widest"
                raise PhaseError(f"{name} is at its {limit} ({width:g} um of nMOS) and its gap "
                                 f"goal is still {abs(value):.1f} ps away, so the target "
                                 f"{target:g} ps cannot be reached with these loads")
        stages = from_widths(table)
        if tuple(stages) in tried:
            return trim(params, folder, goals, tried, log)
    raise PhaseError(f"opl_phasegen did not reach {target:g} ps within "
                     f"{TOLERANCE * target:.2f} ps in {ITERATIONS} steps; last errors "
                     + ", ".join(f"{k} {v:+.2f} ps" for k, v in error.items()))


def excess(error, band):
    """How far the errors lie outside the band, summed, in ps."""
    return sum(max(abs(v) - band, 0.0) for v in error.values())


def neighbours(stages, name):
    """Stages with one grid step of name's wp, then of its wn with wp at RATIO times."""
    stages = list(stages)
    index = [s.name for s in stages].index(name)
    old = stages[index]
    least, widest = narrowest(), round(FINGER_WN * RATIO, 3)

    def ratio(wn):
        return round(round(wn * RATIO / GRID) * GRID, 3)

    out = []
    for wp in (old.wp - GRID, old.wp + GRID):
        wp = round(wp, 3)
        if least <= wp <= widest and abs(wp - ratio(old.wn)) <= TRIM_STEPS * GRID + 1e-9:
            out.append(dataclasses.replace(old, wp=wp))
    for wn in (old.wn - GRID, old.wn + GRID):
        wn = round(wn, 3)
        if least <= wn <= FINGER_WN + 1e-9:
            out.append(dataclasses.replace(old, wn=wn, wp=ratio(wn)))
    return [tuple(stages[:index] + [stage] + stages[index + 1:]) for stage in out]


def trim(params, folder, goals, tried, log=print):
    """Single grid steps of one stage at a time, from the best stages tried.

    Near the narrowest, one grid step of a stage's wn moves its gap by more
    than the tolerance band (0.7 ps for two fingers of L3 at 0.39 um), and
    one of its wp by about a sixteenth of that, so both are tried.  A step is
    taken only where it brings the errors closer to the band.
    """
    band = TOLERANCE * params.separation_ps["tt"]

    def outside(key):
        return excess(errors(tried[key], goals), band)

    best = min(tried, key=outside)
    for _ in range(ITERATIONS):
        error = errors(tried[best], goals)
        if outside(best) == 0:
            return list(best), tried[best]
        names = sorted((name for name, value in error.items() if abs(value) > band),
                       key=lambda name: -abs(error[name]))
        step, left = None, outside(best)
        for name in names:
            for candidate in neighbours(best, name):
                if candidate not in tried:
                    tried[candidate] = simulate(phasegen.build(params, candidate), "tt",
                                                Path(folder) / "tune")
                    moved = next(s for s, t in zip(candidate, best) if s != t)
                    log(f"trim {name} to wn {moved.wn:.3f} wp {moved.wp:.3f}: "
                        + ", ".join(f"{k} {v:+.2f} ps"
                                    for k, v in errors(tried[candidate], goals).items()))
                if outside(candidate) < left - 1e-6:
                    step, left = candidate, outside(candidate)
                if left == 0:
                    break
            if step is not None:
                break
        if step is None:
            raise PhaseError(f"{names[0]} stalls {error[names[0]]:+.2f} ps from its gap goal, "
                             f"outside the {band:.2f} ps tolerance, and no grid step of its wn "
                             f"or wp comes closer; last errors "
                             + ", ".join(f"{k} {v:+.2f} ps" for k, v in error.items()))
        best = step
    error = errors(tried[best], goals)
    name = max(error, key=lambda key: abs(error[key]))
    raise PhaseError(f"{name} is still {error[name]:+.2f} ps from its gap goal after "
                     f"{ITERATIONS} grid steps, outside the {band:.2f} ps tolerance")


def balance(params, folder, shift=None, log=print):
    """Size at tt, then move each tt gap goal by half its relative error at ss.

    Lags and buffer delays stretch by different factors at ss, so gaps that
    are equal at tt spread there.  Each goal is the target times one less
    half the gap's relative error at ss, which shares the spread between the
    corners: TOLERANCE holds each tt gap to its goal, not to the target, and
    both corners keep a few percent of spread.  shift holds, for each corner,
    what the drawn cell adds to each schematic gap; the goals then aim the
    drawn cell, not the schematic, at the target.
    """
    target = params.separation_ps["tt"]
    shift = shift or {corner: [0.0] * (phasegen.PHASES - 1) for corner in CORNERS}
    goals = [target - extra for extra in shift["tt"]]
    stages, _ = size(params, folder, goals, log=log, shift=shift)
    slow = phase.gaps(simulate(phasegen.build(params, stages), "ss", Path(folder) / "ss"))
    slow = [gap + extra for gap, extra in zip(slow, shift["ss"])]
    spread = [gap / (sum(slow) / len(slow)) - 1 for gap in slow]
    goals = [target * (1 - share / 2) - extra for share, extra in zip(spread, shift["tt"])]
    log("tt gap goals (ps): " + " ".join(f"{g:.2f}" for g in goals))
    stages, times = size(params, folder, goals, log=log, check=False)
    slow = phase.gaps(simulate(phasegen.build(params, stages), "ss", Path(folder) / "ss"))
    fast = [gap + extra for gap, extra in zip(phase.gaps(times), shift["tt"])]
    return stages, fast, [gap + extra for gap, extra in zip(slow, shift["ss"])]


# ---- sizes file -----------------------------------------------------------

def stages_toml(stages):
    rows = []
    for s in stages:
        rows.append(f"{s.name} = {{ fingers = {s.fingers}, wn = {s.wn:.3f}, wp = {s.wp:.3f} }}")
    return "\n".join(rows)


def write_sizes(path, stages, separation_ss, run):
    """Replace the stages table, the ss separation and the run line of opl_phasegen."""
    path = Path(path)
    text = path.read_text()
    entry, table = f"[{phasegen.NAME}]", f"[{phasegen.NAME}.stages]"
    if entry not in text or table not in text:
        raise PhaseError(f"{path} has no {entry} and {table} tables to replace")
    before, own = text.split(entry, 1)
    own, stages_part = own.split(table, 1)
    rest = re.split(r"\n(?=\[)", stages_part, maxsplit=1)
    after = "\n" + rest[1] if len(rest) > 1 else ""

    own, count = re.subn(r"(?m)^separation_ss_ps\s*=.*$",
                         f"separation_ss_ps = {separation_ss:.1f}", own)
    if count != 1:
        raise PhaseError(f"{path} has no single separation_ss_ps line in {entry}")
    own, count = re.subn(r'(?m)^run\s*=\s*"[^"\n]*"\s*$', f'run              = "{run}"', own)
    if count != 1:
        raise PhaseError(f"{path} has no single one-line run entry in {entry}")
    path.write_text(before + entry + own + table + "\n" + stages_toml(stages) + "\n" + after)
    return path
