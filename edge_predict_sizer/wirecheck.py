# ---------------------------------------------------------------------------
# wirecheck.py : routed chain stage wire against the chain decks
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

from . import block, circuit, kit, phaseload, root

PROGRAM   = "edge_predict_sizer.wirecheck"
SPEF_FILE = Path("build/block/opl_chains.spef")

# The mean stands for every stage net, and the twenty nets spread so widely
# (1.42 to 6.78 fF) that its standard error is 9.5% of it.  A drift inside 10%
# is therefore within what the mean can tell; it moves a chain floor by up to
# 27 mV (doc/chain_bench.md).
LIMIT     = 0.10        # of the committed value, either way
TOLERANCE = 1e-9        # float noise only


class WireCheckError(Exception):
    pass


class Verdict(NamedTuple):
    fresh_ff: float
    committed_ff: float
    difference: float       # of the committed value, signed
    limit: float

    @property
    def passed(self):
        return abs(self.difference) <= self.limit + TOLERANCE


# ---- chain stage nets -----------------------------------------------------

def stage_nets(chain_cells=block.CHAIN_CELLS, levels=block.LEVELS):
    """Nets between two stages of each chain, TAG_n1 to TAG_n(levels - 1).

    TAG_n0 is driven by the launch flip-flop and TAG_n(levels) drives the capture
    flip-flop's D pin alone, so neither stands for a chain deck's stage output.
    """
    return [f"{block.chain_of(cell).tag}_n{level}"
            for cell in chain_cells for level in range(1, levels)]


def wires(nets, names):
    """Total capacitance in fF of each named net of a read SPEF."""
    if not names:
        raise WireCheckError("no chain stage net to take the mean of")
    missing = [name for name in names if name not in nets]
    if missing:
        raise WireCheckError(f"the parasitics hold no net {missing[0]}"
                             + (f" (nor {len(missing) - 1} more chain stage nets)"
                                if len(missing) > 1 else ""))
    return {name: nets[name].total_cap_ff for name in names}


def mean(values):
    values = list(values)
    if not values:
        raise WireCheckError("no chain stage net to take the mean of")
    return math.fsum(values) / len(values)


# ---- comparison -----------------------------------------------------------

def compare(fresh_ff, committed_ff, limit=LIMIT):
    if not math.isfinite(fresh_ff) or fresh_ff < 0:
        raise WireCheckError(f"the mean wire of the routed block is {fresh_ff:g} fF")
    if not math.isfinite(committed_ff) or committed_ff <= 0:
        raise WireCheckError(f"the committed wire is {committed_ff:g} fF, so no difference "
                             f"can be taken against it")
    return Verdict(fresh_ff, committed_ff, (fresh_ff - committed_ff) / committed_ff, limit)


def check(spef, sizes=circuit.SIZES_FILE):
    """Per-net wires and the verdict of a SPEF against the sizes file's chain table."""
    try:
        committed, _ = circuit.chain_wire(circuit.load_sizes(sizes), sizes)
        by_net = wires(phaseload.read_spef(spef), stage_nets())
    except (circuit.CircuitError, kit.KitError, phaseload.PhaseLoadError) as err:
        raise WireCheckError(str(err)) from None
    return by_net, compare(mean(by_net.values()), committed)


# ---- report ---------------------------------------------------------------

def report(by_net, verdict, spef, sizes):
    lines = [f"{'net':<10}{'wire (fF)':>12}"]
    lines += [f"{name:<10}{value:>12.3f}" for name, value in by_net.items()]
    lines.append(f"mean of {len(by_net)} chain stage nets {verdict.fresh_ff:.3f} fF, "
                 f"{circuit.CHAIN_NAME}.wire_cap_ff of {sizes} {verdict.committed_ff:g} fF, "
                 f"difference {verdict.difference:+.2%}")
    if verdict.passed:
        lines.append(f"pass: the chain stage wire of {spef} is within {verdict.limit:.0%} of the "
                     f"value that the chain decks carry")
    else:
        lines.append(f"fail: the chain stage wire of {spef} is {abs(verdict.difference):.2%} "
                     f"{'above' if verdict.difference > 0 else 'below'} the value that the "
                     f"chain decks carry, beyond {verdict.limit:.0%}; put the mean in "
                     f"{circuit.CHAIN_NAME}.wire_cap_ff with its run and rebuild the decks")
    return lines


def shown(path):
    """path relative to the working folder where it lies inside it."""
    try:
        return Path(path).resolve().relative_to(Path.cwd())
    except ValueError:
        return path


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description=f"Compare the mean wire of the routed block's chain stage nets with "
                    f"{circuit.CHAIN_NAME}.wire_cap_ff of the sizes file, which the chain "
                    f"decks carry on every stage output. Exit 0 when they are within "
                    f"{LIMIT:.0%}, 1 when they are not, 2 on an input error.")
    parser.add_argument("spef", nargs="?", type=Path, default=SPEF_FILE,
                        help=f"SPEF of the routed block (default: {SPEF_FILE})")
    parser.add_argument("--sizes", type=Path, default=circuit.SIZES_FILE,
                        help="sizes file with the [chain] table (default: cells/sizes.toml)")
    args = parser.parse_args(argv)
    refusal = root.refusal(argv)
    if refusal:
        print(refusal, file=sys.stderr)
        return 2

    try:
        by_net, verdict = check(args.spef, args.sizes)
    except WireCheckError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for line in report(by_net, verdict, args.spef, shown(args.sizes)):
        print(line)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
