# ---------------------------------------------------------------------------
# cli.py : edge-predict-sizer command line
# ---------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from . import circuit, kit, layout, lef, template, verilog, views

ERRORS = (circuit.CircuitError, kit.KitError, layout.LayoutError, lef.LefError,
          template.TemplateError, verilog.VerilogError, views.ViewError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edge-predict-sizer")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="write schematics, layouts and views into build/")
    make.add_argument("--cells", nargs="+", help="cells to build (default: the whole library)")
    make.add_argument("--steps", nargs="+", choices=views.STEPS, default=list(views.STEPS),
                      help="steps to run (default: all)")
    make.add_argument("--sizes", type=Path, help="sizes file (default: cells/sizes.toml)")
    sub.add_parser("update", help="copy the views of the last complete build into lef/, cdl/, "
                                  "verilog/ and doc/")
    args = parser.parse_args(argv)

    root = Path.cwd()
    try:
        if args.command == "build":
            start = time.time()
            views.build(root, args.cells, args.steps, args.sizes)
            print(f"built {', '.join(args.steps)} in {time.time() - start:.1f} s")
        else:
            for built, committed in views.update(root):
                print(f"{built.relative_to(root)} -> {committed.relative_to(root)}")
    except ERRORS as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    except OSError as err:
        where = f"{err.filename}: " if err.filename else ""
        print(f"error: {where}{err.strerror or err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
