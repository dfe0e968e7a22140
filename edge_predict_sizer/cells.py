# ---------------------------------------------------------------------------
# cells.py : transistor networks of the OPL cells
# ---------------------------------------------------------------------------

from .circuit import CellSpec, CircuitError, build, cell_sizes, load_sizes, parallel, series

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
}

LIBRARY = list(SPECS)


def load(names=None, sizes_path=None):
    """Cells with their devices, sized from cells/sizes.toml."""
    kwargs = {"path": sizes_path} if sizes_path else {}
    data = load_sizes(**kwargs)
    cells = []
    for name in names or LIBRARY:
        if name not in SPECS:
            raise CircuitError(f"no cell description for {name}")
        cells.append(build(SPECS[name], cell_sizes(data, name, **kwargs)))
    return cells, data
