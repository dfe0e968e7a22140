# ---------------------------------------------------------------------------
# cli.py : edge-predict-sizer command line
# ---------------------------------------------------------------------------

import argparse
import sys
import textwrap
import time
from pathlib import Path

from . import (block, bounds, cells, chain, circuit, kit, layout, lef, phase, phasegen,
               phasesize, root, template, variants, verilog, views)

ERRORS = (block.BlockError, circuit.CircuitError, kit.KitError, layout.LayoutError,
          lef.LefError, template.TemplateError, verilog.VerilogError, views.ViewError,
          phase.PhaseMeasureError, variants.VariantError, root.RootError, chain.ChainError)

PROG = "edge-predict-sizer"

# Every command here is run by tests/test_cli.py, from a copy of the project.
EXAMPLES = {
    "variant": ["variant opl_nand2_1 wn=1.48 wp=2.24",
                "variant opl_phasegen L3.wn=0.4"],
    "chain":   ["chain opl_inv_1 --separation 28.5 --corner tt",
                "chain opl_nor3_1 --separation 46.6 --corner ss wp=1.12"],
}
EXAMPLE_FOLDER = "build/variants/opl_nand2_1/wn1.48_wp2.24"


def epilog(verb, text=""):
    """Help text after the options: text filled to 79 columns, then the examples."""
    parts = [textwrap.fill(text, 79)] if text else []
    if verb in EXAMPLES:
        parts.append("examples:\n" + "\n".join(f"  {PROG} {line}" for line in EXAMPLES[verb]))
    return "\n\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG)
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser(
        "build", help="write schematics, layouts and views into build/",
        description="Describe and draw the cells from the sizes file and write their schematics, "
                    "CDL, GDS, LEF and Verilog views and the area table into build/, with a "
                    "record of the build in build/views.json. The committed views are written "
                    "only by `update`.")
    make.add_argument("--cells", nargs="+", help="cells to build (default: the whole library)")
    make.add_argument("--steps", nargs="+", choices=views.STEPS, default=list(views.STEPS),
                      help="steps to run (default: all)")
    make.add_argument("--sizes", type=Path, help="sizes file (default: cells/sizes.toml)")
    sub.add_parser(
        "update", help="copy the views of the last complete build and its block into lef/, "
                       "cdl/, verilog/, doc/ and block/",
        description="Copy the views of the last complete build (build/views.json) and the "
                    "block netlist and phase loads of build/block over the committed files in "
                    "lef/, cdl/, verilog/, doc/ and block/, listing each file that changes. The "
                    f"sha256 of every file written is kept in {views.RECORD}, and a listed file "
                    "whose committed copy differs from it is marked as edited since the last "
                    "update.")
    size = sub.add_parser(
        "phasegen", help="size opl_phasegen for the target separation, its gaps' spread "
                         "shared between tt and ss",
        description="Tune the L2, L3 and E1 to E3 stages of opl_phasegen by ngspice runs of "
                    "its schematic (and of the --extracted netlist) in build/phasesize/ until "
                    "each tt gap is within 1% of the separation of its goal, the target "
                    "separation of the sizes file moved by half that gap's relative error at "
                    "ss. It prints the stages and the gaps at tt and ss, and --write puts the "
                    "stages and the ss separation into the sizes file.")
    size.add_argument("--extracted", type=Path,
                      help="extracted netlist of the cell as sized now; the gaps that it adds "
                           "to the schematic's are taken off the goals")
    size.add_argument("--write", action="store_true",
                      help="write the stages and the ss separation into the sizes file")
    size.add_argument("--sizes", type=Path, help="sizes file (default: cells/sizes.toml)")
    chains = sub.add_parser(
        "block", help="write the structural Verilog of the chain test block",
        description="Write the structural Verilog of the chain test block, in which chain "
                    "stage k is clocked by phase CLKk of one opl_phasegen, from the library's "
                    "cell descriptions after checking cells/sizes.toml. It writes opl_chains.v "
                    "and the testbench include that names the chain nets, "
                    "opl_chains_probes.vh, into --out.")
    chains.add_argument("--out", type=Path, default=Path("build/block"),
                        help="output folder (default: build/block)")
    chains.add_argument("--levels", type=int, default=block.LEVELS,
                        help=f"stages a chain, 1 to the {phasegen.PHASES} phases "
                             f"(default: {block.LEVELS})")
    chains.add_argument("--side-loads", type=int, default=block.SIDE_LOADS,
                        help=f"side copies on each stage's input, 0 to "
                             f"{bounds.SIDE_LOADS_MAX} (default: {block.SIDE_LOADS})")
    chains.add_argument("--chains", nargs="+", default=list(block.CHAIN_CELLS),
                        help="logic cell of each chain (default: the central cells)")
    vary = sub.add_parser(
        "variant", help="draw and extract a cell at sizes of its own",
        description=textwrap.fill(
            "Describe and draw CELL from the sizes file with the sizes given in place of its "
            "own, and extract it with `signoff extract`. Each variant's schematic, GDS, LEF, "
            "signoff configuration, extraction log and extracted netlist are written into "
            "build/variants/CELL/NAME/, and the netlist's path is printed.", 79),
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=epilog("variant",
                      "A comma list of values gives one variant each, and several lists their "
                      "cross product. NAME joins every KEY given to its VALUE, in the order wn, "
                      "wp, wfoot, wpre (opl_phasegen: stage by stage, fingers, wn, wp), with "
                      "underscores between them, so the first example below writes "
                      f"{EXAMPLE_FOLDER}, and a name over {variants.LONGEST} characters is cut "
                      "and ends in a digest. An existing folder of that name is replaced. "
                      "build/gds, build/lef and the committed views are never written."))
    vary.add_argument("cell", help="cell of the library")
    vary.add_argument("assignments", nargs="+", metavar="KEY=VALUE[,VALUE...]",
                      help=f"size in place of the file's: a width in um for KEY one of "
                           f"{', '.join(circuit.SIZE_KEYS)}, or for opl_phasegen STAGE.KEY "
                           f"with KEY one of {', '.join(phasegen.STAGE_KEYS)}")
    vary.add_argument("--workers", type=int,
                      help=f"extractions run at once, one variant each, 1 to "
                           f"{bounds.WORKERS_MAX} (default: the CPU count)")
    vary.add_argument("--sizes", type=Path, help="sizes file (default: cells/sizes.toml)")
    bench = sub.add_parser(
        "chain", help="run the ten-stage chain bench of one cell at one separation and corner",
        description=textwrap.fill(
            "Extract CELL as last built (or draw and extract it at the sizes given), write its "
            "ten-stage chain deck at the separation, the corner's phase edges and the stage "
            "wire from the sizes file, run it with ngspice in build/chain/CELL/ and print the "
            "delay, the glitch floor and the node that set it, energy, precharge time and pin "
            "capacitance.", 79),
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=epilog("chain", "KEY=VALUE sizes may stand before or after the options."))
    bench.add_argument("cell", help="logic cell of the library")
    bench.add_argument("assignments", nargs="*", metavar="KEY=VALUE",
                       help=f"size in place of the file's, in um, for KEY one of "
                            f"{', '.join(circuit.SIZE_KEYS)}")
    bench.add_argument("--separation", type=float, required=True, metavar="PS",
                       help=f"clock separation in ps, from one stage's clock to the next, "
                            f"0 to {bounds.SEPARATION_MAX_PS:g}")
    bench.add_argument("--corner", choices=list(chain.CORNERS), required=True)
    bench.add_argument("--sizes", type=Path, help="sizes file (default: cells/sizes.toml)")
    # argparse gives a trailing list of positionals only the words before the
    # first option, so the chain verb's sizes after its options come back unknown.
    args, extra = parser.parse_known_args(argv)
    if args.command == "chain":
        args.assignments += [word for word in extra if "=" in word and not word.startswith("-")]
        extra = [word for word in extra if word not in args.assignments]
    if extra:
        parser.error(f"unrecognized arguments: {' '.join(extra)}")

    # A command line must start in the project root, because build/ and the
    # committed views are written relative to the current folder.  Callers that
    # pass argv, the tests among them, run the verbs in project copies of their own.
    try:
        project = root.check() if argv is None else Path.cwd()
        cells.check(getattr(args, "sizes", None) or circuit.SIZES_FILE)
        if args.command == "build":
            start = time.time()
            views.build(project, args.cells, args.steps, args.sizes)
            print(f"built {', '.join(args.steps)} in {time.time() - start:.1f} s")
        elif args.command == "phasegen":
            size_phasegen(project, args)
        elif args.command == "block":
            path = block.write(args.out, args.chains, args.levels, args.side_loads)
            print(f"wrote {path}")
        elif args.command == "chain":
            run_chain(project, args)
        elif args.command == "variant":
            requests = variants.expand(args.cell, args.assignments)
            for variant in variants.make(project, requests, args.workers, args.sizes):
                print(variant.netlist.as_posix())
        else:
            changed, recorded = views.update(project)
            for change in changed:
                mark = f" ({change.mark})" if change.mark else ""
                print(f"{change.built.relative_to(project)} -> "
                      f"{change.committed.relative_to(project)}{mark}")
            if not changed:
                print("no committed file changes")
            if recorded:
                print(f"wrote {views.RECORD}")
    except ERRORS as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    except OSError as err:
        where = f"{err.filename}: " if err.filename else ""
        print(f"error: {where}{err.strerror or err}", file=sys.stderr)
        return 1
    return 0


def run_chain(project, args):
    point = chain.point(args.cell, args.corner, args.separation, args.sizes)
    if args.assignments:
        requests = variants.expand(args.cell, args.assignments)
        if len(requests) != 1:
            raise chain.ChainError("the chain bench takes one value a key")
        variant = variants.make(project, requests, 1, args.sizes)[0]
        netlist, name = project / variant.netlist, variant.name
    else:
        views.check_drawn(project, [args.cell], args.sizes)
        netlist = chain.extract(project, [args.cell],
                                project / "build" / "chain" / "extracted")[args.cell]
        name = "sizes"
    folder = project / "build" / "chain" / args.cell / f"{name}_{args.corner}_{point.separation_ps:g}ps"
    figures = chain.run(point, netlist, folder, str(args.sizes or "cells/sizes.toml"))
    for line in figures.lines(set_by=True):
        print(line)


def size_phasegen(project, args):
    sizes_path = args.sizes or circuit.SIZES_FILE
    data = circuit.load_sizes(sizes_path)
    folder = project / "build" / "phasesize"
    params, stages = phasegen.load_params(data.get(phasegen.NAME), sizes_path)
    shift = None
    if args.extracted:
        drawn = phasegen.build(params, stages)
        netlist = phasesize.read_extracted(args.extracted, drawn)
        shift = {corner: phasesize.offsets(drawn, netlist, folder, corner)
                 for corner in phasesize.CORNERS}
        for corner, values in shift.items():
            print(f"{corner} gaps of the extracted cell less the schematic's (ps): "
                  + " ".join(f"{v:+.2f}" for v in values))

    stages, fast, slow = phasesize.balance(params, folder, shift)
    mean = sum(slow) / len(slow)
    what = "expected of the drawn cell" if shift else "of the schematic"
    print(phasesize.stages_toml(stages))
    print(f"tt gaps {what} (ps): " + " ".join(f"{g:.1f}" for g in fast))
    print(f"ss gaps {what} (ps): " + " ".join(f"{g:.1f}" for g in slow) + f", mean {mean:.1f}")
    if args.write:
        source = "edge-predict-sizer phasegen" + (f" --extracted {args.extracted}" if shift else "")
        phasesize.write_sizes(sizes_path, stages, mean, source)
        print(f"wrote {sizes_path}")


if __name__ == "__main__":
    sys.exit(main())
