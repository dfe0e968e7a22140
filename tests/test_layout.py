# ---------------------------------------------------------------------------
# test_layout.py : row template, keep-out and drawn cells
# ---------------------------------------------------------------------------

import itertools

import klayout.db as db
import pytest

from edge_predict_sizer import cells, kit, layout, lef, template
from lef_fixtures import box, drawn, read_lef, region_of

LIBRARY = cells.logic(cells.load()[0])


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


def reach(drawing, rules):
    """Left and right x claimed by the devices and signal metal, with side clearances.

    An Activ strip claims half of Act.b beyond its edges, which keeps Act.b to
    the strip of a neighbour, and signal metal claims the pin keep-out.  Tie
    strips and rails are shared with the neighbours and claim nothing.
    """
    rail_ys = [y for _, y in template.rails("single")]
    spans = []
    for net, layer, x0, y0, x1, y1 in drawing.shapes:
        if layer == "Activ" and not any(y0 < y < y1 for y in rail_ys):
            spans.append((x0 - rules["Act_b"] / 2, x1 + rules["Act_b"] / 2))
        elif layer == "Metal1" and net not in ("VDD", "VSS"):
            spans.append((x0 - 0.09, x1 + 0.09))
    return min(left for left, _ in spans), max(right for _, right in spans)


@pytest.mark.parametrize("extent, width", [(0.48, 0.48), (0.481, 0.96), (1.0, 1.44), (1.92, 1.92)])
def test_snap_width_rounds_up(extent, width):
    assert template.snap_width(extent) == width


@pytest.mark.parametrize("name", [c.name for c in LIBRARY])
def test_width_is_fewest_sites(drawings, name):
    d = drawings[name]
    left, right = reach(d, kit.load_rules())
    sites = round(d.width / 0.48)
    assert left >= -1e-9 and right <= d.width + 1e-9, (left, right, d.width)
    assert right - left > (sites - 1) * 0.48 + 1e-9, f"{name} fits {sites - 1} sites"


# ---- pin keep-out ---------------------------------------------------------

@pytest.mark.parametrize("gap, faults", [
    (0.09,  []),
    (0.085, ["A Metal1 at x = 0.085 is 0.085 um from the left side"]),
])
def test_keepout_left(gap, faults):
    shapes = [("A", "Metal1", gap, 1.0, gap + 0.3, 1.3)]
    assert template.keepout_faults(1.92, shapes) == faults


@pytest.mark.parametrize("gap, faults", [
    (0.09,  []),
    (0.085, ["Y Metal1 at x = 1.835 is 0.085 um from the right side"]),
])
def test_keepout_right(gap, faults):
    shapes = [("Y", "Metal1", 1.5, 1.0, 1.92 - gap, 1.3)]
    assert template.keepout_faults(1.92, shapes) == faults


def test_keepout_spares_rails_and_poly():
    shapes = [("VSS", "Metal1", 0, -0.22, 1.92, 0.22),
              ("VDD", "Metal1", 0, 3.56, 1.92, 4.0),
              ("A", "GatPoly", 0.0, 1.0, 0.2, 1.2),
              ("B", "Metal1", 0.05, 1.4, 0.35, 1.7)]
    assert template.keepout_faults(1.92, shapes) == [
        "B Metal1 at x = 0.050 is 0.050 um from the left side"]


def test_check_keepout_raises_on_faults():
    shapes = [("A", "Metal1", 0.085, 1.0, 0.385, 1.3), ("Y", "Metal1", 1.5, 1.0, 1.835, 1.3)]
    message = ("pin keep-out of 0.09 um broken: "
               "A Metal1 at x = 0.085 is 0.085 um from the left side; "
               "Y Metal1 at x = 1.835 is 0.085 um from the right side")
    with pytest.raises(template.TemplateError) as error:
        template.check_keepout(1.92, shapes)
    assert str(error.value) == message
    assert template.check_keepout(1.92, [("A", "Metal1", 0.09, 1.0, 0.39, 1.3)]) is None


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


def test_nor3_strips():
    placement = layout.place(LIBRARY[2])
    assert placement.gates == ("CLK", "C", "B", "A")
    assert placement.n.nets == ["VSS", "n1", "Y", "n1", "Y"]
    assert placement.p.nets == ["VDD", "Y", "p1", "p2", "VDD"]
    assert [(t.net, t.side) for t in placement.n.tracks] == [("n1", "rail"), ("Y", "inner")]


def test_a22oi_breaks_one_strip():
    placement = layout.place(LIBRARY[3])
    gaps = [b - a for a, b in zip(placement.positions, placement.positions[1:])]
    assert sorted(gaps) == [2, 2, 2, 4]
    assert len(placement.n.islands) + len(placement.p.islands) == 3
    for strip in (placement.n, placement.p):
        inner = {net for net in strip.nets if net not in ("VDD", "VSS", "Y")}
        joined = {t.net for t in strip.tracks}
        assert {net for net in inner if strip.nets.count(net) > 1} <= joined


def metal(drawing):
    nets = {}
    for net, layer, x0, y0, x1, y1 in drawing.shapes:
        if layer == "Metal1":
            nets.setdefault(net, db.Region()).insert(box(x0, y0, x1, y1))
    return nets


@pytest.mark.parametrize("name", [c.name for c in LIBRARY])
def test_metal_of_different_nets_apart(drawings, name):
    nets = metal(drawings[name])
    for a, b in itertools.combinations(sorted(nets), 2):
        close = nets[a].merged().separation_check(nets[b].merged(), 180)
        assert close.is_empty(), f"{name}: {a} and {b} closer than M1.b"


@pytest.mark.parametrize("name", [c.name for c in LIBRARY])
def test_each_signal_net_is_one_piece_of_metal(drawings, name):
    for net, region in metal(drawings[name]).items():
        if net in ("VDD", "VSS"):
            continue
        assert region.merged().count() == 1, f"{name}: {net} is in {region.merged().count()} pieces"


@pytest.mark.parametrize("name", [c.name for c in LIBRARY])
def test_diffusion_reaches_past_every_gate(drawings, name):
    """Act.c beside each gate, over the whole width of the device under it."""
    d = drawings[name]
    active = db.Region()
    for _, layer, x0, y0, x1, y1 in d.shapes:
        if layer == "Activ":
            active.insert(box(x0, y0, x1, y1))
    active.merge()
    cell = next(c for c in LIBRARY if c.name == name)
    gates = [s for s in d.shapes if s[1] == "GatPoly" and s[3] < 1.0]
    for device in cell.devices:
        gate = next(s for s in gates if s[0] == device.gate)
        x_mid = (gate[2] + gate[4]) / 2
        y0 = 0.48 if device.kind == "n" else 3.30 - device.w
        need = box(x_mid - 0.065 - 0.23, y0, x_mid + 0.065 + 0.23, y0 + device.w)
        assert (db.Region(need) - active).is_empty(), f"{name}: {device.name} lacks Act.c"


def strip_of(kind, nets, span=0.74):
    return layout.Strip(kind, [layout.Column(0, net, span) for net in nets], [], [])


def test_rail_column_is_never_under_a_rail_side_bar():
    tracks, _, _ = layout.route(strip_of("n", ["VSS", "a", "VSS", "a", "Y"]), kit.load_rules())
    assert [(t.net, t.side) for t in tracks] == [("a", "inner"), ("Y", "inner")]


@pytest.mark.parametrize("nets", [
    ["VSS", "a", "b", "c", "a", "b", "c", "Y"],
    ["VSS", "a", "VSS", "Y", "a"],
])
def test_strip_that_cannot_be_wired(nets):
    assert layout.route(strip_of("n", nets), kit.load_rules()) is None


def test_narrow_strip_cannot_take_two_bars():
    rules = kit.load_rules()
    assert layout.route(strip_of("n", ["VSS", "a", "Y", "a", "Y"], 0.74), rules)
    assert layout.route(strip_of("n", ["VSS", "a", "Y", "a", "Y"], 0.735), rules) is None


def test_cell_that_cannot_be_wired(monkeypatch):
    monkeypatch.setattr(layout, "route", lambda strip, rules: None)
    with pytest.raises(layout.LayoutError, match="opl_nor3_1: no gate order gives strips that "
                                                 "can be wired in Metal1"):
        layout.place(LIBRARY[2])


@pytest.mark.parametrize("wn, fits", [(0.74, True), (0.735, False)])
def test_nor3_inputs_just_narrow_enough_for_two_bars(wn, fits):
    sizes = {"wn": wn, "wp": 0.9, "wfoot": 0.96, "wpre": 0.9}
    cell = cells.build(cells.SPECS["opl_nor3_1"], sizes, source="sizes.toml")
    if fits:
        assert layout.draw(cell).width == 2.88
        return
    with pytest.raises(layout.LayoutError, match=r"sizes\.toml: opl_nor3_1: .* at least 0\.74 um "
                                                 r"wide, and the narrowest are opl_nor3_1\.wn = "
                                                 r"0\.735 um"):
        layout.draw(cell)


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
