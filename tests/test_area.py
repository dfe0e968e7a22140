# ---------------------------------------------------------------------------
# test_area.py : area table of the OPL cells against the kit
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
from decimal import Decimal
from pathlib import Path

import pytest

from edge_predict_sizer import area, cells, circuit, phasegen, views

SPECS = [cells.SPECS["opl_inv_1"], cells.SPECS["opl_nand2_1"]]
SIZES = circuit.load_sizes()
CASES = Path(__file__).parent / "cases"


def macro(name, size="1.92 BY 3.78"):
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;"]
    if size is not None:
        lines.append(f"  SIZE {size} ;")
    return "\n".join([*lines, "  SITE CoreSite ;", f"END {name}", ""])


def write_lef(path, *macros):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("VERSION 5.7 ;\n\n" + "\n".join(macros) + "\nEND LIBRARY\n")
    return path


@pytest.fixture
def lefs(tmp_path):
    """OPL LEFs of the inverter and NAND2, and a kit LEF holding their nearest cells."""
    write_lef(tmp_path / "lef" / "opl_inv_1.lef", macro("opl_inv_1", "1.92 BY 3.78"))
    write_lef(tmp_path / "lef" / "opl_nand2_1.lef", macro("opl_nand2_1", "2.4 BY 3.78"))
    write_lef(tmp_path / "kit.lef", macro("sg13g2_inv_1", "1.44 BY 3.78"),
              macro("sg13g2_nand2_1", "1.92 BY 3.78"))
    return tmp_path


def table_rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")][:-1]
            for line in text.splitlines() if line.startswith("| opl_")]


def area_table(text):
    return [line for line in text[:text.index("## 2 Source")].splitlines()
            if line.startswith("|")]


def run_table(text):
    return [line for line in text[text.index("## 2 Source"):].splitlines()
            if line.startswith("|")]


def row_runs(text):
    """Run of each cell, from its number in the area table and the run table below."""
    numbers = {cells[0]: cells[-1] for cells in
               ([cell.strip() for cell in line.strip("|").split("|")]
                for line in text.splitlines() if line.startswith("| opl_"))}
    named = {cells[0]: cells[2] for cells in
             ([cell.strip() for cell in line.strip("|").split("|")] for line in run_table(text))
             if cells[0].isdigit()}
    return {cell: named[number] for cell, number in numbers.items()}


# ---- figures --------------------------------------------------------------

def test_table_matches_hand_calculation(lefs):
    text = area.render(area.measure(SPECS, lefs / "lef", lefs / "kit.lef"), SIZES)
    assert table_rows(text) == [
        # 1.92 / 0.48 = 4 sites, 1.92 x 3.78 = 7.2576, kit 1.44 x 3.78 = 5.4432,
        # 7.2576 / 5.4432 = 1.333
        ["opl_inv_1", "4", "1.92", "3.78", "7.258", "sg13g2_inv_1", "5.443", "1.33"],
        # 2.4 / 0.48 = 5 sites, 2.4 x 3.78 = 9.072, kit 1.92 x 3.78 = 7.2576,
        # 9.072 / 7.2576 = 1.25
        ["opl_nand2_1", "5", "2.40", "3.78", "9.072", "sg13g2_nand2_1", "7.258", "1.25"],
    ]
    assert len({len(line) for line in area_table(text)}) == 1


def test_double_height_row_without_kit_cell(lefs):
    write_lef(lefs / "lef" / "opl_phasegen.lef", macro("opl_phasegen", "11.52 BY 7.56"))
    rows = area.measure([*SPECS, phasegen.PhaseSpec()], lefs / "lef", lefs / "kit.lef")
    assert rows[-1].ratio is None
    text = area.render(rows, SIZES)
    assert table_rows(text)[2] == [
        # 11.52 / 0.48 = 24 sites, 11.52 x 7.56 = 87.0912
        "opl_phasegen", "24", "11.52", "7.56", "87.091", "none", "-", "-"]
    assert table_rows(text)[:2] == table_rows(area.render(rows[:2], SIZES))
    assert ("The sg13g2_stdcell library holds no cell to compare opl_phasegen with, so no kit "
            "area or ratio is given.") in text
    assert len({len(line) for line in area_table(text)}) == 1


def test_cell_without_kit_cell_needs_no_kit_lef(lefs):
    write_lef(lefs / "lef" / "opl_phasegen.lef", macro("opl_phasegen", "11.52 BY 7.56"))
    rows = area.measure([phasegen.PhaseSpec()], lefs / "lef", lefs / "absent.lef")
    text = area.render(rows, SIZES)
    assert "from build/lef/opl_phasegen.lef.\n" in text and "kit sizes" not in text


@pytest.mark.parametrize("order", [("sg13g2_inv_1", "sg13g2_inv_16"),
                                   ("sg13g2_inv_16", "sg13g2_inv_1")])
def test_kit_cell_picked_by_whole_name(lefs, order):
    sizes = {"sg13g2_inv_1": "1.44 BY 3.78", "sg13g2_inv_16": "6.72 BY 3.78"}
    write_lef(lefs / "kit.lef", *(macro(name, sizes[name]) for name in order))
    (row,) = area.measure(SPECS[:1], lefs / "lef", lefs / "kit.lef")
    assert row.kit_area == Decimal("5.4432")        # 1.44 x 3.78


def test_kit_lef_of_the_pdk_holds_every_nearest_cell():
    for spec in cells.SPECS.values():
        width, height = area.read_size(area.kit_lef(), spec.nearest_kit, spec.name)
        assert width > 0 and height == Decimal("3.78")


# ---- errors ---------------------------------------------------------------

def missing_lef(root):
    (root / "lef" / "opl_inv_1.lef").unlink()


def no_size(root):
    write_lef(root / "lef" / "opl_inv_1.lef", macro("opl_inv_1", None))


def garbled_size(root):
    write_lef(root / "lef" / "opl_inv_1.lef", macro("opl_inv_1", "1.92 BY"))


def zero_size(root):
    write_lef(root / "lef" / "opl_inv_1.lef", macro("opl_inv_1", "0 BY 3.78"))


def off_grid(root):
    write_lef(root / "lef" / "opl_inv_1.lef", macro("opl_inv_1", "2 BY 3.78"))


def other_macro(root):
    write_lef(root / "lef" / "opl_inv_1.lef", macro("opl_nand2_1", "2.4 BY 3.78"))


@pytest.mark.parametrize("fault, message", [
    (missing_lef,  r"lef/opl_inv_1\.lef not found, so opl_inv_1 has no size"),
    (no_size,      r"lef/opl_inv_1\.lef: MACRO opl_inv_1 has no SIZE line"),
    (garbled_size, r"lef/opl_inv_1\.lef:\d+: SIZE line of opl_inv_1 cannot be read: "
                   r"'SIZE 1\.92 BY ;'"),
    (zero_size,    r"lef/opl_inv_1\.lef:\d+: opl_inv_1 has no area"),
    (off_grid,     r"lef/opl_inv_1\.lef: opl_inv_1 is 2 um wide, not a whole number of "
                   r"0\.48 um sites"),
    (other_macro,  r"lef/opl_inv_1\.lef has no MACRO opl_inv_1"),
])
def test_bad_cell_lef(lefs, fault, message):
    fault(lefs)
    out = lefs / "doc" / "cells.md"
    with pytest.raises(area.AreaError, match=message):
        area.write_table(SPECS, lefs / "lef", SIZES, out, lefs / "kit.lef")
    assert not out.exists()


def test_kit_cell_absent_from_kit_lef(lefs):
    specs = [dataclasses.replace(SPECS[0], nearest_kit="sg13g2_nocell_1")]
    with pytest.raises(area.AreaError, match=r"kit\.lef has no MACRO sg13g2_nocell_1 "
                                             r"\(nearest kit cell of opl_inv_1\)"):
        area.measure(specs, lefs / "lef", lefs / "kit.lef")


# ---- document -------------------------------------------------------------

def test_text_names_generator_and_run(lefs):
    text = area.render(area.measure(SPECS, lefs / "lef", lefs / "kit.lef"), SIZES)
    assert text.startswith("# OPL cell areas\n")
    assert "generated by edge_predict_sizer.area" in text and "must not be edited" in text
    assert f'status "{SIZES["status"]}"' in text
    assert row_runs(text) == {"opl_inv_1": SIZES["run"], "opl_nand2_1": SIZES["run"]}
    assert "build/lef/opl_inv_1.lef and build/lef/opl_nand2_1.lef" in text
    assert "drew the cells from cells/sizes.toml" in text
    assert str(lefs) not in text


def test_text_names_another_sizes_file(lefs):
    rows = area.measure(SPECS, lefs / "lef", lefs / "kit.lef")
    text = area.render(rows, SIZES, source="tests/cases/sizes_too_wide.toml")
    assert "drew the cells from tests/cases/sizes_too_wide.toml" in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_row_names_the_run_of_its_sizes(lefs, order):
    write_lef(lefs / "lef" / "opl_phasegen.lef", macro("opl_phasegen", "14.4 BY 7.56"))
    specs = [SPECS[0], phasegen.PhaseSpec()]
    rows = area.measure([specs[index] for index in order], lefs / "lef", lefs / "kit.lef")
    sizes = circuit.load_sizes(CASES / "sizes_two_runs.toml")
    text = area.render(rows, sizes, source="tests/cases/sizes_two_runs.toml")
    assert row_runs(text) == {"opl_inv_1": "first run: logic cells",
                              "opl_phasegen": "second run: phase generator"}
    assert len({len(line) for line in area_table(text)}) == 1
    assert len({len(line) for line in run_table(text)}) == 1


def test_rows_of_one_run_share_its_number(lefs):
    text = area.render(area.measure(SPECS, lefs / "lef", lefs / "kit.lef"), SIZES)
    assert set(row_runs(text).values()) == {SIZES["run"]}
    assert [line.split("|")[2].strip() for line in run_table(text)[2:]] == [
        "opl_inv_1 and opl_nand2_1"]


def test_committed_sizes_name_the_phase_generator_run(lefs):
    write_lef(lefs / "lef" / "opl_phasegen.lef", macro("opl_phasegen", "14.4 BY 7.56"))
    rows = area.measure([*SPECS, phasegen.PhaseSpec()], lefs / "lef", lefs / "kit.lef")
    runs = row_runs(area.render(rows, SIZES))
    assert runs["opl_phasegen"] == SIZES["opl_phasegen"]["run"] != runs["opl_inv_1"]


@pytest.mark.parametrize("run", [3, "", " ", ["edge-predict-sizer phasegen"]])
def test_cell_run_not_text_refused(lefs, run):
    rows = area.measure(SPECS, lefs / "lef", lefs / "kit.lef")
    sizes = {**SIZES, "opl_nand2_1": {**SIZES["opl_nand2_1"], "run": run}}
    with pytest.raises(area.AreaError, match=r"cells/sizes\.toml: opl_nand2_1\.run must be the "
                                             r"text of a run, not "):
        area.render(rows, sizes)


def test_build_refuses_a_cell_run_not_text(tmp_path):
    case = CASES / "sizes_run_not_text.toml"
    with pytest.raises(views.ViewError, match=r"sizes_run_not_text\.toml: opl_phasegen\.run must "
                                              r"be the text of a run, not 3"):
        views.build(tmp_path, ["opl_phasegen"], steps=["layout", "lef"], sizes_path=case)
    assert not (tmp_path / "build" / "doc").exists()


@pytest.mark.parametrize("key", ["status", "run"])
def test_sizes_without_run_refused(lefs, key):
    rows = area.measure(SPECS, lefs / "lef", lefs / "kit.lef")
    sizes = {k: v for k, v in SIZES.items() if k != key}
    with pytest.raises(area.AreaError, match=rf"sizes file has no '{key}'.*opl_inv_1"):
        area.render(rows, sizes)


# ---- build ----------------------------------------------------------------

def test_build_writes_table_of_chosen_cells(tmp_path, monkeypatch):
    names = [spec.name for spec in SPECS]
    views.build(tmp_path, names, steps=["layout", "lef"])
    table = tmp_path / "build" / "doc" / "cells.md"
    record = views.read_manifest(tmp_path / "build")
    assert record["files"]["doc/cells.md"] == hashlib.sha256(table.read_bytes()).hexdigest()
    assert [row[0] for row in table_rows(table.read_text())] == names

    # a kit LEF without the NAND2 fails the LEF step and leaves build/ as it was
    before = {path: path.read_bytes() for path in (tmp_path / "build").rglob("*")
              if path.is_file()}
    write_lef(tmp_path / "kit.lef", macro("sg13g2_inv_1", "1.44 BY 3.78"))
    monkeypatch.setattr(area, "kit_lef", lambda: tmp_path / "kit.lef")
    with pytest.raises(views.ViewError, match=r"kit\.lef has no MACRO sg13g2_nand2_1 "
                                              r"\(nearest kit cell of opl_nand2_1\)"):
        views.build(tmp_path, names, steps=["lef"])
    assert {path: path.read_bytes() for path in (tmp_path / "build").rglob("*")
            if path.is_file()} == before
