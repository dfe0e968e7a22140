# ---------------------------------------------------------------------------
# test_layout.py : row template, keep-out and drawn cells
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from edge_predict_sizer import cells, kit, layout, lef, template
from lef_fixtures import drawn, read_lef, region_of

LIBRARY, _ = cells.load()


@pytest.fixture(scope="module")
def drawings():
    return {cell.name: layout.draw(cell) for cell in LIBRARY}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    layout.write_gds([layout.draw(cell) for cell in LIBRARY], folder)
    return folder


def boxes(drawing, layer, net=None):
    return [s[2:] for s in drawing.shapes if s[1] == layer and (net is None or s[0] == net)]


# ---- template -------------------------------------------------------------

@pytest.mark.parametrize("name", [c.name for c in LIBRARY])
def test_height_width_and_boundary(drawings, name):
    d = drawings[name]
    assert d.height == template.SINGLE_HEIGHT == 3.78
    assert round(d.width / 0.48, 6) == round(d.width / 0.48)
    assert boxes(d, "prBoundary") == [(0, 0, d.width, 3.78)]


@pytest.mark.parametrize("name", [c.name for c in LIBRARY])
def test_rails(drawings, name):
    d = drawings[name]
    rails = [b for b in boxes(d, "Metal1") if b[0] == 0 and b[2] == d.width]
    assert sorted(rails) == [(0, -0.22, d.width, 0.22), (0, 3.56, d.width, 4.0)]
    nets = {s[0] for s in d.shapes if s[1] == "Metal1" and s[2:] in rails}
    assert nets == {"VDD", "VSS"}


@pytest.mark.parametrize("name", [c.name for c in LIBRARY])
def test_tie_strips(drawings, name):
    d = drawings[name]
    ties = [b for b in boxes(d, "Activ") if b[0] == 0 and b[2] == d.width]
    assert sorted(ties) == [(0, -0.15, d.width, 0.15), (0, 3.63, d.width, 3.93)]
    assert any(b[0] <= 0 and b[2] >= d.width and b[1] <= -0.15 and b[3] >= 0.15
               for b in boxes(d, "pSD"))
    assert any(b[0] <= 0 and b[2] >= d.width and b[1] <= 3.63 and b[3] >= 3.93
               for b in boxes(d, "NWell"))
    for net, y in (("VSS", 0.0), ("VDD", 3.78)):
        contacts = [b for b in boxes(d, "Cont", net) if b[1] < y < b[3]]
        assert len(contacts) == round(d.width / 0.48)


def test_widths_in_sites(drawings):
    assert drawings["opl_inv_1"].width == 1.92
    assert drawings["opl_nand2_1"].width == 2.40


# ---- pin keep-out ---------------------------------------------------------

@pytest.mark.parametrize("gap, ok", [(0.085, False), (0.09, True)])
def test_keepout_left(gap, ok):
    shapes = [("A", "Metal1", gap, 1.0, gap + 0.3, 1.3)]
    if ok:
        template.check_keepout(1.92, shapes)
    else:
        with pytest.raises(template.TemplateError, match="left side"):
            template.check_keepout(1.92, shapes)


@pytest.mark.parametrize("gap, ok", [(0.085, False), (0.09, True)])
def test_keepout_right(gap, ok):
    shapes = [("Y", "Metal1", 1.5, 1.0, 1.92 - gap, 1.3)]
    if ok:
        template.check_keepout(1.92, shapes)
    else:
        with pytest.raises(template.TemplateError, match="right side"):
            template.check_keepout(1.92, shapes)


def test_keepout_spares_rails_and_poly():
    template.check_keepout(1.92, [("VSS", "Metal1", 0, -0.22, 1.92, 0.22),
                                  ("A", "GatPoly", 0.0, 1.0, 0.2, 1.2)])


def test_generator_applies_keepout(monkeypatch):
    monkeypatch.setattr(template, "snap_width", lambda extent: round(extent - 0.1, 3))
    with pytest.raises(template.TemplateError, match="right side"):
        layout.draw(LIBRARY[0])


# ---- strips ---------------------------------------------------------------

def test_nand2_strips():
    gates, n_cols, p_cols = layout.order_strips(LIBRARY[1])
    assert gates == ("CLK", "B", "A")
    assert n_cols == ["VSS", "n1", "n2", "Y"]
    assert p_cols == ["VDD", "Y", "VDD", "Y"]


def test_strips_that_do_not_fit():
    cell = cells.build(cells.SPECS["opl_inv_1"], {"wn": 0.74, "wp": 1.2, "wfoot": 0.74, "wpre": 1.2})
    with pytest.raises(layout.LayoutError, match="do not fit"):
        layout.draw(cell)


# ---- written layout and its abstract --------------------------------------

@pytest.mark.parametrize("cell", LIBRARY, ids=lambda c: c.name)
def test_gds_layers_and_labels(gds, cell):
    source = db.Layout()
    source.read(str(gds / f"{cell.name}.gds"))
    top = source.top_cells()
    assert [t.name for t in top] == [cell.name]
    texts = {s.text.string for s in top[0].shapes(source.layer(*kit.LAYERS["Metal1.text"])).each()
             if s.is_text()}
    assert texts == set(cell.ports)


@pytest.mark.parametrize("cell", LIBRARY, ids=lambda c: c.name)
def test_lef_of_drawn_cell(gds, tmp_path, cell):
    out = lef.write_lef(gds / f"{cell.name}.gds", cell, tmp_path / f"{cell.name}.lef")
    macro = read_lef(out)
    boundary = drawn(gds / f"{cell.name}.gds", "prBoundary").bbox()
    assert macro["size"] == (boundary.width() / 1000, boundary.height() / 1000)
    covered = region_of([r for pin in macro["pins"].values() for r in pin["rects"]]
                        + macro["obs"].get("Metal1", []))
    assert (drawn(gds / f"{cell.name}.gds", "Metal1") - covered).is_empty()
    assert list(macro["pins"]) == cell.ports
