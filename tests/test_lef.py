# ---------------------------------------------------------------------------
# test_lef.py : LEF abstracts written from small drawn cells
# ---------------------------------------------------------------------------

import dataclasses
import re

import pytest

from edge_predict_sizer import cells
from edge_predict_sizer.circuit import build
from edge_predict_sizer.lef import LefError, write_lef, write_sites_lef
from lef_fixtures import drawn, nand2_double, nand2_single, read_lef, region_of

# 0.74 um x 0.13 um nMOS + 1.12 um x 0.13 um pMOS = 0.0962 + 0.1456 um2
NAND2_GATE_AREA = 0.2418


@pytest.fixture(scope="module")
def nand2():
    (cell,), _ = cells.load(["opl_nand2_1"])
    return cell


@pytest.fixture(scope="module")
def nand2_tall():
    spec = dataclasses.replace(cells.SPECS["opl_nand2_1"], name="opl_nand2_tall", height="double")
    (cell,), _ = cells.load(["opl_nand2_1"])
    return build(spec, cell.sizes)


def abstract(tmp_path, drawing, cell, name="cell"):
    gds = drawing.write(tmp_path / f"{name}.gds")
    lef = write_lef(gds, cell, tmp_path / f"{name}.lef")
    return gds, lef, read_lef(lef)


# ---- macro header ---------------------------------------------------------

def test_single_height_macro(tmp_path, nand2):
    _, lef, macro = abstract(tmp_path, nand2_single(), nand2)
    assert macro["name"] == "opl_nand2_1"
    assert macro["size"] == (2.4, 3.78)
    assert macro["site"] == "CoreSite"
    assert macro["symmetry"] == "X Y"
    assert macro["class"] == "CORE"
    assert macro["origin"] == "0 0"
    assert macro["foreign"] == "opl_nand2_1 0 0"
    assert macro["lines"][-1] == "END opl_nand2_1"


def test_double_height_macro(tmp_path, nand2_tall):
    _, _, macro = abstract(tmp_path, nand2_double("opl_nand2_tall"), nand2_tall)
    assert macro["size"] == (2.88, 7.56)
    assert macro["site"] == "OplDoubleSite"
    assert macro["symmetry"] == "X Y"


def test_header_names_generator(tmp_path, nand2):
    _, lef, _ = abstract(tmp_path, nand2_single(), nand2)
    first = lef.read_text().splitlines()[0]
    assert first.startswith("#")
    assert "edge_predict_sizer.lef" in first
    assert "Generated" in first


def test_sites_lef(tmp_path):
    path = write_sites_lef(tmp_path / "lef" / "opl_sites.lef")
    lines = path.read_text().splitlines()
    assert "edge_predict_sizer.lef" in lines[0]
    assert lines[1:] == ["SITE OplDoubleSite",
                         "  CLASS CORE ;",
                         "  SYMMETRY Y ;",
                         "  SIZE 0.48 BY 7.56 ;",
                         "END OplDoubleSite"]


# ---- pins -----------------------------------------------------------------

def test_pins_in_port_order(tmp_path, nand2):
    _, _, macro = abstract(tmp_path, nand2_single(), nand2)
    assert list(macro["pins"]) == ["Y", "A", "B", "CLK", "VDD", "VSS"]


def test_pin_direction_and_use(tmp_path, nand2):
    _, _, macro = abstract(tmp_path, nand2_single(), nand2)
    pins = macro["pins"]
    assert (pins["Y"]["direction"], pins["Y"]["use"]) == ("OUTPUT", "SIGNAL")
    assert (pins["A"]["direction"], pins["A"]["use"]) == ("INPUT", "SIGNAL")
    assert (pins["CLK"]["direction"], pins["CLK"]["use"]) == ("INPUT", "CLOCK")
    assert (pins["VDD"]["direction"], pins["VDD"]["use"], pins["VDD"]["shape"]) == ("INOUT", "POWER", "ABUTMENT")
    assert (pins["VSS"]["direction"], pins["VSS"]["use"], pins["VSS"]["shape"]) == ("INOUT", "GROUND", "ABUTMENT")
    assert "shape" not in pins["Y"] and "antenna" not in pins["Y"]
    assert all(pin["layers"] == ["Metal1"] for pin in pins.values())


def test_antenna_gate_area(tmp_path, nand2):
    _, _, macro = abstract(tmp_path, nand2_single(), nand2)
    for port in ("A", "B", "CLK"):
        assert float(macro["pins"][port]["antenna"]) == pytest.approx(NAND2_GATE_AREA, abs=1e-9)
        assert macro["pins"][port]["antenna"] == "0.2418"


def test_power_rails_extend_past_boundary(tmp_path, nand2):
    _, _, macro = abstract(tmp_path, nand2_single(), nand2)
    assert (0.0, -0.22, 2.4, 0.22) in macro["pins"]["VSS"]["rects"]
    assert (0.0, 3.56, 2.4, 4.0) in macro["pins"]["VDD"]["rects"]


def test_pin_is_whole_labelled_piece(tmp_path, nand2):
    gds, _, macro = abstract(tmp_path, nand2_single(), nand2)
    metal1 = drawn(gds, "Metal1")
    for text, x, y in nand2_single().labels:
        piece = metal1.interacting(region_of([(x - 0.001, y - 0.001, x + 0.001, y + 0.001)]))
        assert (region_of(macro["pins"][text]["rects"]) ^ piece).is_empty(), text


def test_double_height_ground_on_both_rails(tmp_path, nand2_tall):
    _, _, macro = abstract(tmp_path, nand2_double("opl_nand2_tall"), nand2_tall)
    assert (0.0, -0.22, 2.88, 0.22) in macro["pins"]["VSS"]["rects"]
    assert (0.0, 7.34, 2.88, 7.78) in macro["pins"]["VSS"]["rects"]
    assert (0.0, 3.56, 2.88, 4.0) in macro["pins"]["VDD"]["rects"]


# ---- every piece of metal under a PIN or OBS ------------------------------

@pytest.mark.parametrize("tall", [False, True], ids=["single", "double"])
def test_metal_covered(tmp_path, nand2, nand2_tall, tall):
    drawing, cell = (nand2_double("opl_nand2_tall"), nand2_tall) if tall else (nand2_single(), nand2)
    gds, _, macro = abstract(tmp_path, drawing, cell)
    pins = region_of([r for pin in macro["pins"].values() for r in pin["rects"]])
    obs1 = region_of(macro["obs"].get("Metal1", []))
    obs2 = region_of(macro["obs"].get("Metal2", []))

    metal1, metal2 = drawn(gds, "Metal1"), drawn(gds, "Metal2")
    assert (metal1 - (pins + obs1)).is_empty()
    assert (metal2 - obs2).is_empty()
    assert ((pins + obs1) - metal1).is_empty()
    assert (obs2 - metal2).is_empty()
    assert (pins & obs1).is_empty()
    assert set(macro["obs"]) <= {"Metal1", "Metal2"}
    assert ("Metal2" in macro["obs"]) == tall


def test_unlabelled_metal_goes_to_obs(tmp_path, nand2_tall):
    _, _, macro = abstract(tmp_path, nand2_double("opl_nand2_tall"), nand2_tall)
    assert (0.83, 4.6, 1.09, 6.8) in macro["obs"]["Metal1"]
    assert macro["obs"]["Metal2"] == [(0.86, 2.6, 1.06, 5.0)]


# ---- number format and determinism ----------------------------------------

def test_numbers_have_three_decimals_at_most(tmp_path, nand2):
    _, lef, _ = abstract(tmp_path, nand2_single(), nand2)
    for line in lef.read_text().splitlines():
        if line.strip().startswith(("RECT", "SIZE")):
            for word in re.findall(r"-?\d+(?:\.\d+)?", line):
                assert re.fullmatch(r"-?(0|[1-9]\d*)(\.\d{0,2}[1-9])?", word), line
    assert "RECT 0 -0.22 2.4 0.22 ;" in lef.read_text()
    assert "RECT 0.32 0.22 0.58 1.275 ;" in lef.read_text()


def test_deterministic(tmp_path, nand2):
    drawing = nand2_single()
    forward = write_lef(drawing.write(tmp_path / "forward.gds"), nand2, tmp_path / "forward.lef")
    backward = write_lef(drawing.write(tmp_path / "backward.gds", reverse=True), nand2,
                         tmp_path / "backward.lef")
    again = write_lef(tmp_path / "forward.gds", nand2, tmp_path / "again.lef")
    assert forward.read_bytes() == again.read_bytes()
    assert forward.read_text().splitlines()[1:] == backward.read_text().splitlines()[1:]


# ---- layout faults --------------------------------------------------------

def fails(tmp_path, drawing, cell):
    gds = drawing.write(tmp_path / "fault.gds")
    with pytest.raises(LefError) as err:
        write_lef(gds, cell, tmp_path / "fault.lef")
    return str(err.value)


def test_missing_label(tmp_path, nand2):
    message = fails(tmp_path, nand2_single().without_label("B"), nand2)
    assert "port B has no label" in message


def test_stray_label(tmp_path, nand2):
    message = fails(tmp_path, nand2_single().with_label("Q", 1.435, 1.6), nand2)
    assert "label 'Q'" in message and "names no port" in message


def test_label_off_metal(tmp_path, nand2):
    drawing = nand2_single().without_label("A").with_label("A", 1.2, 2.9)
    message = fails(tmp_path, drawing, nand2)
    assert "label 'A'" in message and "not on Metal1" in message


def test_two_ports_on_one_piece(tmp_path, nand2):
    message = fails(tmp_path, nand2_single().without_label("B").with_label("B", 1.435, 1.6), nand2)
    assert "'A' and 'B'" in message


def test_unlabelled_rail(tmp_path, nand2_tall):
    drawing = nand2_double("opl_nand2_tall")
    drawing.labels = [label for label in drawing.labels if label[1:] != (1.44, 7.56)]
    message = fails(tmp_path, drawing, nand2_tall)
    assert "cell side" in message


@pytest.mark.parametrize("boundary, expected", [
    ((0, 0, 0.5, 3.78), "0.5 um wide"),
    ((0, 0, 2.4, 4.0), "4 um high"),
    (None, "no prBoundary"),
    ([(0, 0), (0, 3.78), (1.2, 3.78), (1.2, 1.0), (2.4, 1.0), (2.4, 0)], "not a rectangle"),
    ((0.48, 0, 2.88, 3.78), "not at (0, 0)"),
])
def test_bad_boundary(tmp_path, nand2, boundary, expected):
    drawing = nand2_single()
    drawing.boundary = boundary
    assert expected in fails(tmp_path, drawing, nand2)


def test_height_must_match_spec(tmp_path, nand2):
    drawing = nand2_double("opl_nand2_1")
    assert "single-height cell must be 3.78 um" in fails(tmp_path, drawing, nand2)


def test_top_cell_named_as_cell(tmp_path, nand2):
    drawing = nand2_single()
    drawing.name = "opl_other"
    assert "top cell is opl_other" in fails(tmp_path, drawing, nand2)
