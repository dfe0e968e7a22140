# ---------------------------------------------------------------------------
# cells.py : transistor networks of the OPL cells
# ---------------------------------------------------------------------------

from . import layout, phasegen, phaselayout
from .circuit import (OWN_TABLES, SIZES_FILE, CellSpec, CircuitError, build, cell_sizes,
                      load_sizes, parallel, series)

SPECS = {
    "opl_inv_1": CellSpec(
        name="opl_inv_1",
        function="!(CLK & A)",
        inputs=("A",),
        pull_down="A",
        pull_up="A",
        nearest_kit="sg13g2_inv_1",
    ),
    "opl_nand2_1": CellSpec(
        name="opl_nand2_1",
        function="!(CLK & A & B)",
        inputs=("A", "B"),
        pull_down=series("A", "B"),
        pull_up=parallel("A", "B"),
        nearest_kit="sg13g2_nand2_1",
    ),
    "opl_nor3_1": CellSpec(
        name="opl_nor3_1",
        function="!(CLK & (A | B | C))",
        inputs=("A", "B", "C"),
        pull_down=parallel("A", "B", "C"),
        pull_up=series("C", "B", "A"),
        nearest_kit="sg13g2_nor3_1",
    ),
    "opl_a22oi_1": CellSpec(
        name="opl_a22oi_1",
        function="!(CLK & (A1 & A2 | B1 & B2))",
        inputs=("A1", "A2", "B1", "B2"),
        pull_down=parallel(series("A1", "A2"), series("B1", "B2")),
        pull_up=series(parallel("A1", "A2"), parallel("B1", "B2")),
        nearest_kit="sg13g2_a22oi_1",
    ),
}

LOGIC   = list(SPECS)
LIBRARY = [*LOGIC, phasegen.NAME]


def load(names=None, sizes_path=None, data=None):
    """Cells with their devices, sized from cells/sizes.toml and folded into fingers.

    Every cell is placed as its layout would be, so a width that cannot be
    drawn stops here.  The fingers are those of the drawing, which may fold a
    cell again with a narrower n strip, so a schematic written without drawing
    states the same widths as one written after it.

    data, where given, stands for the sizes file's contents, and the file's
    path only names them in messages.
    """
    path = sizes_path or SIZES_FILE
    for name in names or ():
        if name not in LIBRARY:
            raise CircuitError(f"no cell description for {name}")
    if data is None:
        data = load_sizes(path)
    strays = [key for key, value in data.items()
              if isinstance(value, dict) and key not in LIBRARY and key not in OWN_TABLES]
    if strays:
        raise CircuitError(f"{path}: [{strays[0]}] sizes a cell that has no description "
                           f"(cells: {', '.join(LIBRARY)})")
    cells = []
    for name in names or LIBRARY:
        if name == phasegen.NAME:
            params, stages = phasegen.load_params(data.get(name), path)
            cell = phasegen.build(params, stages, source=path)
            phaselayout.check(cell)
            cells.append(cell)
        else:
            cell = build(SPECS[name], cell_sizes(data, name, path), source=path)
            layout.place(cell)
            cells.append(cell)
    return cells, data


def check(sizes_path=None):
    """Every cell of the sizes file described, as a build would, before anything runs."""
    return load(None, sizes_path)


def logic(cells):
    """The single-height logic cells among cells."""
    return [cell for cell in cells if cell.name in SPECS]
