# ---------------------------------------------------------------------------
# phasedrive.py : phase gaps with CLK from kit clock buffers
# ---------------------------------------------------------------------------

import sys

from . import phase, phasegen

DATA_FILE = "phasedrive.dat"

# tag in the deck's node names, and the kit buffer that drives CLK
DRIVERS = {"buf2":  "sg13g2_buf_2",
           "buf4":  "sg13g2_buf_4",
           "buf8":  "sg13g2_buf_8",
           "buf16": "sg13g2_buf_16"}


def waves(tag):
    return (f"{tag}_clk", *(f"{tag}_clk{k}" for k in range(1, phasegen.PHASES + 1)))


def farthest(ratio_list):
    """The ratio farthest from 1; the first of two equally far."""
    if not ratio_list:
        raise phase.PhaseMeasureError("no gap ratios to choose from")
    return max(ratio_list, key=lambda ratio: abs(ratio - 1.0))


def pin_edge(time, volts, vdd):
    """10 to 90% rise time of the first rise of CLK at the generator's pin, in s."""
    low = phase.crossing(time, volts, phase.EDGE_LOW * vdd)
    high = phase.crossing(time, volts, phase.EDGE_HIGH * vdd, after=low) \
        if low is not None else None
    if high is None:
        raise phase.PhaseMeasureError(f"CLK does not rise through {phase.EDGE_LOW:.0%} and "
                                      f"{phase.EDGE_HIGH:.0%} of VDD")
    return high - low


def report(data_path, corner, vdd, sizes_path=None):
    """Figure lines of one run: for each buffer, its five gaps over the corner's target,
    the one farthest from 1, the rise time of CLK at the generator's pin and CLK1's
    delay behind that pin."""
    names = [name for tag in DRIVERS for name in waves(tag)]
    time, found = phase.read_waveforms(data_path, names)
    separation = phase.target(corner, sizes_path) * 1e-12
    lines = []
    for tag in DRIVERS:
        clock, *phases = waves(tag)
        renamed = {"clk": found[clock], **{f"clk{k}": found[name]
                                           for k, name in enumerate(phases, 1)}}
        try:
            start, times = phase.edges(time, renamed, vdd)
            edge = pin_edge(time, found[clock], vdd)
        except phase.PhaseMeasureError as err:
            raise phase.PhaseMeasureError(f"{DRIVERS[tag]}: {err}") from None
        ratios = phase.ratios(phase.gaps(times), separation)
        lines += [f"ratio{name}_{tag} = {ratio:.4f}"
                  for name, ratio in zip(phase.gap_names(), ratios)]
        lines.append(f"farthest_{tag} = {farthest(ratios):.4f}")
        lines.append(f"pin_edge_{tag}_ps = {edge * 1e12:.2f}")
        lines.append(f"delay1_{tag}_ps = {(times[0] - start) * 1e12:.2f}")
    return lines


def main(argv=None):
    return phase.post_main(argv, "phase drive bench", DATA_FILE, report)


if __name__ == "__main__":
    sys.exit(main())
