# ---------------------------------------------------------------------------
# cli.py : edge-predict-sizer command line
# ---------------------------------------------------------------------------

import argparse
import shutil
import sys
import time
from pathlib import Path

from . import cells as library
from . import circuit, kit, layout, lef, template, verilog

STEPS = ("circuit", "layout", "lef", "verilog")
VIEWS = {"lef": "*.lef", "cdl": "*.cdl", "verilog": "*.v"}


def build(names, steps, root):
    build_dir = root / "build"
    cells, sizes = library.load(names)
    status = sizes.get("status", "unknown")

    if "circuit" in steps:
        for cell in cells:
            circuit.write_schematic(cell, build_dir / "schematic", status)
        circuit.write_cdl(cells, build_dir / "cdl" / "opl.cdl", status)

    if "layout" in steps:
        gds_dir = build_dir / "gds"
        gds_dir.mkdir(parents=True, exist_ok=True)
        layout.write_gds([layout.draw(cell) for cell in cells], gds_dir)

    if "lef" in steps:
        lef_dir = build_dir / "lef"
        lef_dir.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            lef.write_lef(build_dir / "gds" / f"{cell.name}.gds", cell, lef_dir / f"{cell.name}.lef")
        lef.write_sites_lef(lef_dir / "opl_sites.lef")

    if "verilog" in steps:
        verilog.write_all(cells, build_dir / "verilog")


def update(root):
    """Copy the rebuilt views over the committed ones."""
    for view, pattern in VIEWS.items():
        for path in sorted((root / "build" / view).glob(pattern)):
            target = root / view / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
            print(f"{path} -> {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edge-predict-sizer")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="write schematics, layouts and views into build/")
    make.add_argument("--cells", nargs="+", help="cells to build (default: the whole library)")
    make.add_argument("--steps", nargs="+", choices=STEPS, default=list(STEPS))
    sub.add_parser("update", help="copy the rebuilt views into lef/, cdl/ and verilog/")
    args = parser.parse_args(argv)

    root = Path.cwd()
    try:
        if args.command == "build":
            start = time.time()
            build(args.cells, args.steps, root)
            print(f"built {', '.join(args.steps)} in {time.time() - start:.1f} s")
        else:
            update(root)
    except (circuit.CircuitError, kit.KitError, layout.LayoutError, lef.LefError,
            template.TemplateError, verilog.VerilogError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
