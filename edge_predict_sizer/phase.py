# ---------------------------------------------------------------------------
# phase.py : phase gaps from simulated clock waveforms
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from . import circuit, kit, phasegen, root

LEVEL = 0.5                         # share of VDD where an edge is timed
EDGE_LOW, EDGE_HIGH = 0.1, 0.9      # shares of VDD between which an edge time runs
LIMITS = (0.9, 1.1)                 # each gap over the corner's target
WAVES = ("clk", *(f"clk{k}" for k in range(1, phasegen.PHASES + 1)))
DATA_FILE = "phasegen.dat"
MODEL_CORNER = "tt"                 # corner of the delays in the Verilog model


class PhaseMeasureError(Exception):
    pass


# ---- waveforms ------------------------------------------------------------

def read_columns(path):
    """Time and every column, by lower-case name, of an ngspice wrdata file written with
    wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PhaseMeasureError(f"{path} not found")
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise PhaseMeasureError(f"{path} is empty")

    header = [name.lower() for name in rows[0]]
    repeated = [name for k, name in enumerate(header) if name in header[:k]]
    if repeated:
        raise PhaseMeasureError(f"{path} names the column {repeated[0]} twice")
    time, columns = [], [[] for _ in header[1:]]
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise PhaseMeasureError(f"{path} line {number} has {len(row)} values, "
                                    f"not {len(header)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            bad = next(value for value in row if not _is_number(value))
            raise PhaseMeasureError(f"{path} line {number} is not numeric: '{bad}'")
        if not all(math.isfinite(value) for value in values):
            raise PhaseMeasureError(f"{path} line {number} holds a value that is not finite")
        if time and values[0] <= time[-1]:
            raise PhaseMeasureError(f"{path} line {number}: time does not increase")
        time.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)
    if len(time) < 2:
        raise PhaseMeasureError(f"{path} holds fewer than two time points")
    return time, dict(zip(header[1:], columns))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveforms(path, names=WAVES):
    """Columns v(NAME) of a wrdata file, by NAME."""
    time, columns = read_columns(path)
    waves = {}
    for name in names:
        key = next((key for key in (f"v({name})", name) if key in columns), None)
        if key is None:
            raise PhaseMeasureError(f"{path} has no column v({name}); its columns are "
                                    f"'{' '.join(columns)}'")
        waves[name] = columns[key]
    return time, waves


def crossing(time, volts, level, after=-math.inf, rising=True):
    """First time after `after` where volts passes level in the given sense."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        low, high = volts[k - 1], volts[k]
        if not rising:
            low, high, level_here = -low, -high, -level
        else:
            level_here = level
        if low < level_here <= high:
            share = (level_here - low) / (high - low)
            return time[k - 1] + share * (time[k] - time[k - 1])
    return None


# ---- gaps -----------------------------------------------------------------

def edges(time, waves, vdd):
    """Rise time of each phase at LEVEL of vdd, after the first rise of CLK."""
    level = LEVEL * vdd
    start = crossing(time, waves["clk"], level)
    if start is None:
        raise PhaseMeasureError(f"CLK never rises through {level:.3f} V")
    times = []
    for name in WAVES[1:]:
        moment = crossing(time, waves[name], level, after=start)
        if moment is None:
            raise PhaseMeasureError(f"{name.upper()} never rises through {level:.3f} V "
                                    f"after CLK does")
        times.append(moment)
    return start, times


def delays(time, waves, vdd):
    """Delay of each phase behind CLK at LEVEL of vdd, rising and falling, in s."""
    level = LEVEL * vdd
    rise_start, rises = edges(time, waves, vdd)
    fall_start = crossing(time, waves["clk"], level, after=rise_start, rising=False)
    if fall_start is None:
        raise PhaseMeasureError(f"CLK never falls through {level:.3f} V after it rises")
    falls = []
    for name in WAVES[1:]:
        moment = crossing(time, waves[name], level, after=fall_start, rising=False)
        if moment is None:
            raise PhaseMeasureError(f"{name.upper()} never falls through {level:.3f} V "
                                    f"after CLK does")
        falls.append(moment - fall_start)
    return [moment - rise_start for moment in rises], falls


def edge_times(time, waves, vdd):
    """Mean 10 to 90% rise and fall time of the six phases, in s."""
    rising, falling = [], []
    for name in WAVES[1:]:
        volts = waves[name]
        low = crossing(time, volts, EDGE_LOW * vdd)
        high = crossing(time, volts, EDGE_HIGH * vdd, after=low) if low is not None else None
        top = crossing(time, volts, EDGE_HIGH * vdd, after=high, rising=False) \
            if high is not None else None
        bottom = crossing(time, volts, EDGE_LOW * vdd, after=top, rising=False) \
            if top is not None else None
        if bottom is None:
            raise PhaseMeasureError(f"{name.upper()} does not rise and fall through "
                                    f"{EDGE_LOW:.0%} and {EDGE_HIGH:.0%} of VDD")
        rising.append(high - low)
        falling.append(bottom - top)
    return {"rise": sum(rising) / len(rising), "fall": sum(falling) / len(falling)}


def edge_error(measured, stated):
    """Largest share by which a stated edge time misses the measured one."""
    return max(abs(stated[edge] - measured[edge]) / measured[edge] for edge in measured)


def model_error(rise, fall, model):
    """Largest share by which a delay of the Verilog model misses the measured one."""
    pairs = [*zip(rise, model["rise"]), *zip(fall, model["fall"])]
    return max(abs(stated - measured) / measured for measured, stated in pairs)


def gaps(times):
    return [later - earlier for earlier, later in zip(times, times[1:])]


def ratios(gap_list, target):
    if not target > 0:
        raise PhaseMeasureError(f"target separation must be positive, not {target}")
    return [gap / target for gap in gap_list]


def outside(ratio_list, limits=LIMITS):
    """Indices of the gaps whose ratio lies outside the limits."""
    low, high = limits
    return [k for k, ratio in enumerate(ratio_list) if not low <= ratio <= high]


def gap_names():
    return [f"{k}{k + 1}" for k in range(1, phasegen.PHASES)]


# ---- post script of the phase bench ---------------------------------------

def target(corner, sizes_path=None):
    params, path = phasegen.read_params(sizes_path, with_stages=True)
    if corner not in params.separation_ps:
        raise PhaseMeasureError(f"{path} gives no target separation at corner '{corner}' "
                                f"(corners: {', '.join(params.separation_ps)})")
    return params.separation_ps[corner]


def stated_edges(corner, sizes_path=None):
    params, path = phasegen.read_params(sizes_path)
    if corner not in params.edge_ps:
        raise PhaseMeasureError(f"{path} gives no {phasegen.NAME}.edge_ps at corner "
                                f"'{corner}'")
    return {edge: value * 1e-12 for edge, value in params.edge_ps[corner].items()}


def model_delays(sizes_path=None):
    params, path = phasegen.read_params(sizes_path)
    if not params.delay_tt_ps:
        raise PhaseMeasureError(f"{path} gives no delay_tt_ps for the Verilog model of "
                                f"{phasegen.NAME}")
    return params.delay_tt_ps


def report(data_path, corner, vdd, sizes_path=None):
    """Figure lines of one run: each gap over the corner's target, each phase's delays, and
    at tt how far the Verilog model's delays lie from them."""
    time, waves = read_waveforms(data_path)
    _, times = edges(time, waves, vdd)
    separation = target(corner, sizes_path)
    gap_list = gaps(times)
    lines = [f"ratio{name} = {ratio:.4f}"
             for name, ratio in zip(gap_names(), ratios(gap_list, separation * 1e-12))]
    lines.append(f"gap_mean_ps = {sum(gap_list) / len(gap_list) * 1e12:.3f}")

    measured = edge_times(time, waves, vdd)
    lines += [f"edge_{edge}_ps = {value * 1e12:.2f}" for edge, value in measured.items()]
    lines.append(f"edge_error = {edge_error(measured, stated_edges(corner, sizes_path)):.4f}")

    rise, fall = delays(time, waves, vdd)
    lines += [f"rise{k}_ps = {value * 1e12:.2f}" for k, value in enumerate(rise, 1)]
    lines += [f"fall{k}_ps = {value * 1e12:.2f}" for k, value in enumerate(fall, 1)]
    if corner == MODEL_CORNER:
        stated = {edge: [value * 1e-12 for value in values]
                  for edge, values in model_delays(sizes_path).items()}
        lines.append(f"model_error = {model_error(rise, fall, stated):.4f}")
    return lines


def post_main(argv, bench, data_file, report_lines):
    """Post script of a phase bench run: the figure lines of report_lines, or an error."""
    refusal = root.refusal(argv)
    if refusal:
        print(refusal, file=sys.stderr)
        return 1
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder, corner, vdd = root.bench_run(bench, argv[0] if argv else None)
    except root.RootError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    try:
        for line in report_lines(folder / data_file, corner, vdd):
            print(line)
    except (PhaseMeasureError, circuit.CircuitError, kit.KitError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    except OSError as err:
        where = f"{err.filename}: " if err.filename else ""
        print(f"error: {where}{err.strerror or err}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return post_main(argv, "phase bench", DATA_FILE, report)


if __name__ == "__main__":
    sys.exit(main())
