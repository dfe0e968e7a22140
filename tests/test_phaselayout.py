# ---------------------------------------------------------------------------
# test_phaselayout.py : double-height drawing of opl_phasegen
# ---------------------------------------------------------------------------

import itertools

import klayout.db as db
import pytest

from edge_predict_sizer import cells, kit, layout, phasegen, phaselayout, template
from lef_fixtures import box

RULES = kit.load_rules()
(TODAY,), _ = cells.load([phasegen.NAME])

# The input stage and chain 2 reach further left than chain 1 here, and chain
# 3 further right than the input stage.
OTHER = {
    "I1": (2, 0.50, 0.75), "I2": (4, 0.60, 0.90),
    "L1": (2, 0.74, 1.11), "D1": (6, 0.30, 0.45), "E1": (4, 0.52, 0.78), "F1": (6, 0.66, 0.99),
    "L2": (4, 0.40, 0.60), "D2": (6, 0.74, 1.11), "E2": (6, 0.30, 0.45), "F2": (8, 0.60, 0.90),
    "L3": (2, 0.30, 0.45), "D3": (4, 0.62, 0.93), "E3": (2, 0.38, 0.57), "F3": (4, 0.74, 1.11),
}


def resized(sizes, changes=None):
    sizes = {**sizes, **(changes or {})}
    stages = [phasegen.Stage(name, inp, out, *sizes[name])
              for name, (inp, out) in phasegen.TOPOLOGY.items()]
    return phasegen.build(TODAY.params, stages, source="other.toml")


CELLS = {"today": TODAY, "other": resized(OTHER)}


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request):
    return CELLS[request.param], phaselayout.draw(CELLS[request.param])


def boxes(drawing, layer, net=None):
    return [s[2:] for s in drawing.shapes if s[1] == layer and (net is None or s[0] == net)]


def regions(drawing, layer):
    nets = {}
    for net, kind, x0, y0, x1, y1 in drawing.shapes:
        if kind == layer:
            nets.setdefault(net, db.Region()).insert(box(x0, y0, x1, y1))
    return {net: region.merged() for net, region in nets.items()}


def crossings(drawing):
    """Poly boxes across the middle rail, with their nets."""
    return [(s[0], s[2:]) for s in drawing.shapes if s[1] == "GatPoly" and s[3] < 3.78 < s[5]]


def crossing(drawing):
    (net, line), = crossings(drawing)
    assert net == phasegen.CLOCK
    return line


def strips(drawing):
    """Activ of the transistors, without the ties."""
    return db.Region([box(*b) for b in boxes(drawing, "Activ", "")])


# ---- template -------------------------------------------------------------

def test_height_width_and_boundary(drawn):
    _, d = drawn
    assert d.height == template.DOUBLE_HEIGHT == 7.56
    assert round(d.width / 0.48, 6) == round(d.width / 0.48)
    assert boxes(d, "prBoundary") == [(0, 0, d.width, 7.56)]


def test_rails(drawn):
    _, d = drawn
    rails = [s for s in d.shapes if s[1] == "Metal1" and s[2] == 0 and s[4] == d.width]
    assert sorted((s[3], s[5], s[0]) for s in rails) == [
        (-0.22, 0.22, "VSS"), (3.56, 4.0, "VDD"), (7.34, 7.78, "VSS")]


def test_ties_open_under_the_crossing(drawn):
    _, d = drawn
    line = crossing(d)
    for net, y in (("VSS", 0.0), ("VSS", 7.56)):
        assert (0, round(y - 0.15, 3), d.width, round(y + 0.15, 3)) in boxes(d, "Activ", net)
        assert any(b[0] <= 0 and b[2] >= d.width and b[1] <= y - 0.15 and b[3] >= y + 0.15
                   for b in boxes(d, "pSD", net))
        contacts = [b for b in boxes(d, "Cont", net) if b[1] < y < b[3]]
        assert len(contacts) == round(d.width / 0.48)

    gap = RULES["Gat_d"]
    pieces = sorted(boxes(d, "Activ", "VDD"))
    assert pieces == [(0, 3.63, round(line[0] - gap, 3), 3.93),
                      (round(line[2] + gap, 3), 3.63, d.width, 3.93)]
    assert any(b[0] <= 0 and b[2] >= d.width and b[1] <= 3.63 and b[3] >= 3.93
               for b in boxes(d, "nSD", "VDD"))

    ties = [b for b in boxes(d, "Cont", "VDD") if b[1] < 3.78 < b[3]]
    assert len(ties) >= round(d.width / 0.48) - 2
    for piece in pieces:
        assert piece[2] - piece[0] >= 0.48
        held = [b for b in ties if piece[0] + RULES["Cnt_c"] <= b[0] + 1e-9
                and b[2] + RULES["Cnt_c"] <= piece[2] + 1e-9]
        assert held, f"tie piece {piece} holds no contact"
    for b in ties:
        assert any(p[0] + RULES["Cnt_c"] <= b[0] + 1e-9 and b[2] + RULES["Cnt_c"] <= p[2] + 1e-9
                   for p in pieces)


def test_nwell_span(drawn):
    _, d = drawn
    assert boxes(d, "NWell") == [(-0.24, 1.75, round(d.width + 0.24, 3), 5.81)]


def test_keepout(drawn):
    _, d = drawn
    assert template.keepout_faults(d.width, d.shapes) == []


# ---- metal and poly -------------------------------------------------------

def test_metal_of_different_nets_apart(drawn):
    _, d = drawn
    nets = regions(d, "Metal1")
    space = round(RULES["M1_b"] * 1000)
    for a, b in itertools.combinations(sorted(nets), 2):
        assert (nets[a] & nets[b]).is_empty(), f"{a} and {b} overlap"
        assert nets[a].separation_check(nets[b], space).is_empty(), f"{a} and {b} closer than M1.b"


def test_each_net_is_one_piece_of_metal(drawn):
    _, d = drawn
    nets = regions(d, "Metal1")
    assert set(nets) == {*phasegen.PORTS, "a1", "a2", "a3", "e1", "e2", "e3", "clkb",
                         phasegen.CLOCK}
    for net, region in nets.items():
        assert region.count() == (2 if net == "VSS" else 1), f"{net} is in {region.count()} pieces"


def test_poly_of_different_nets_apart(drawn):
    _, d = drawn
    nets = regions(d, "GatPoly")
    space = round(RULES["Gat_b"] * 1000)
    for a, b in itertools.combinations(sorted(nets), 2):
        assert (nets[a] & nets[b]).is_empty(), f"{a} and {b} overlap"
        assert nets[a].separation_check(nets[b], space).is_empty(), f"{a} and {b} closer than Gat.b"
    for net, region in nets.items():
        assert region.count() == 1, f"{net} poly is in {region.count()} pieces"


def test_poly_inside_the_sides(drawn):
    _, d = drawn
    margin = RULES["Gat_b"] / 2
    for b in boxes(d, "GatPoly"):
        assert b[0] >= margin - 1e-9 and b[2] <= d.width - margin + 1e-9, b


def test_one_line_crosses_the_middle_rail(drawn):
    _, d = drawn
    line = crossing(d)
    gap = RULES["Gat_d"]
    assert line[1] < 3.63 - gap and line[3] > 3.93 + gap
    assert round(line[2] - line[0], 3) == kit.GATE_LENGTH
    activ = db.Region([box(*b) for b in boxes(d, "Activ")])
    path = db.Region(box(*line))
    assert (path & activ).is_empty()
    assert path.separation_check(activ, round(gap * 1000)).is_empty()
    assert boxes(d, "Metal2") == [] and boxes(d, "Via1") == []


def test_clock_reaches_every_l_stage_in_poly(drawn):
    cell, d = drawn
    poly = regions(d, "GatPoly")[phasegen.CLOCK]
    gates = (poly & strips(d)).merged()
    assert gates.count() == sum(2 * cell.stage(f"L{k}").fingers for k in (1, 2, 3))

    # fed from I2 at L2's pad in the top row, the only contact on the net's poly
    contacts = db.Region([box(*b) for b in boxes(d, "Cont", phasegen.CLOCK)]) & poly
    assert contacts.count() == 1 and contacts.bbox().bottom > 3780


def test_clk_pin_on_the_input_stage(drawn):
    cell, d = drawn
    pin, = boxes(d, "Metal1", "CLK")
    assert round(pin[2] - pin[0], 3) >= 0.31 and round(pin[3] - pin[1], 3) >= 0.30
    assert pin[1] > 3.78
    contact, = boxes(d, "Cont", "CLK")
    assert pin[0] <= contact[0] and contact[2] <= pin[2]
    poly = regions(d, "GatPoly")["CLK"]
    assert (poly & strips(d)).merged().count() == 2 * cell.stage("I1").fingers


def test_every_input_has_one_poly_contact(drawn):
    cell, d = drawn
    poly = regions(d, "GatPoly")
    for stage in cell.stages:
        contacts = db.Region([box(*b) for b in boxes(d, "Cont", stage.inp)])
        assert (contacts & poly[stage.inp]).count() == 1, stage.name


def test_pad_offset_from_rules():
    assert phaselayout.pad_offset(RULES) == 0.1


# ---- labels ---------------------------------------------------------------

def test_labels_on_their_own_metal(drawn):
    _, d = drawn
    assert sorted(text for text, _, _ in d.labels) == sorted([*phasegen.PORTS, "VSS"])
    for text, x, y in d.labels:
        assert any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in boxes(d, "Metal1", text)), text
    assert sorted(y for text, _, y in d.labels if text == "VSS") == [0.0, 7.56]


# ---- placement ------------------------------------------------------------

def names(row):
    return [(placed.stage.name, placed.flow) for placed in row.stages]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_rows_share_the_chains(name):
    bottom, top = phaselayout.place(CELLS[name])
    assert names(bottom) == [("L1", -1), ("D1", -1), ("E1", -1), ("F1", -1),
                             ("L3", 1), ("D3", 1), ("E3", 1), ("F3", 1)]
    assert names(top) == [("I1", -1), ("I2", -1), ("L2", -1), ("D2", -1), ("E2", -1),
                          ("F2", -1)]

    # L2's first gate lies on the line of L1's, and the input stage ends on the
    # rail column that L2 starts from
    l2 = top.stages[2]
    assert l2.gates[0] == bottom.stages[0].gates[0] == -1
    assert l2.anchor == 0 and top.stages[1].span[0] == 0
    assert top.stages[0].anchor == top.span[1] == 2 * sum(p.stage.fingers for p in top.stages[:2])


def test_width_is_set_by_the_outermost_stages():
    cell = CELLS["other"]
    bottom, top = phaselayout.place(cell)
    assert top.span[0] < bottom.span[0]
    assert bottom.span[1] > top.span[1]
    d = phaselayout.draw(cell)
    half = (RULES["Cnt_a"] + 2 * RULES["Cnt_f"] + kit.GATE_LENGTH) / 2
    margin = RULES["Act_b"] / 2 + 0.005 + RULES["Cnt_a"] / 2 + RULES["Cnt_c"]
    extent = 2 * margin + (bottom.span[1] - top.span[0]) * half
    assert d.width == template.snap_width(extent)
    assert round(d.width / 0.48) == 40


# ---- refused sizes --------------------------------------------------------

def test_stage_too_wide_for_a_row():
    cell = resized(OTHER, {"E1": (4, 0.8, 1.2)})
    with pytest.raises(layout.LayoutError, match=r"other\.toml: opl_phasegen\.stages\.E1: "
                                                 r"wn \+ wp = 2 um does not fit a half row, "
                                                 r"which holds at most 1\.86 um"):
        phaselayout.draw(cell)


def test_stage_just_inside_a_row_fits():
    phaselayout.draw(resized(OTHER, {"E1": (4, 0.3, 1.12)}))     # 0.74 + 1.12 = 1.86 um


def test_finger_too_narrow_for_a_contact():
    cell = resized(OTHER, {"E2": (2, 0.295, 0.45)})
    with pytest.raises(layout.LayoutError, match=r"stages\.E2\.wn = 0\.295 um is narrower than "
                                                 r"the 0\.3 um that holds a diffusion contact"):
        phaselayout.draw(cell)


def test_width_off_the_grid():
    cell = resized(OTHER, {"E2": (2, 0.4, 0.602)})
    with pytest.raises(layout.LayoutError, match=r"stages\.E2\.wp = 0\.602 um is off the "
                                                 r"0\.005 um drawing grid"):
        phaselayout.draw(cell)


def test_row_too_wide_for_its_widest_pair():
    cell = resized(OTHER, {"E1": (4, 0.3, 1.2)})
    with pytest.raises(layout.LayoutError, match=r"other\.toml: opl_phasegen\.stages\.L1\.wn = "
                                                 r"0\.74 um and opl_phasegen\.stages\.E1\.wp = "
                                                 r"1\.2 um share the bottom row"):
        phaselayout.draw(cell)


def test_pmos_too_close_to_the_well_edge():
    cell = resized(OTHER, {"F2": (8, 0.3, 1.3)})
    with pytest.raises(layout.LayoutError, match=r"stages\.F2\.wp = 1\.3 um .* NW\.c"):
        phaselayout.draw(cell)


def test_odd_fingers_refused():
    cell = resized(OTHER, {"D3": (3, 0.5, 0.75)})
    with pytest.raises(layout.LayoutError, match=r"stages\.D3\.fingers = 3"):
        phaselayout.draw(cell)


def test_single_height_cell_refused():
    logic, _ = cells.load(["opl_inv_1"])
    with pytest.raises(layout.LayoutError, match="double-height"):
        phaselayout.draw(logic[0])


# ---- the crossing, for the block flow ---------------------------------------

def test_crossing_x_is_read_back_from_the_gds(tmp_path):
    d = phaselayout.draw(TODAY)
    path, = layout.write_gds([d], tmp_path)
    line = crossing(d)
    assert phaselayout.crossing_x(path) == pytest.approx((line[0] + line[2]) / 2, abs=1e-3)
    assert phaselayout.main([str(path)]) == 0


def test_second_crossing_is_refused(tmp_path):
    d = phaselayout.draw(TODAY)
    x = crossing(d)[0] + 2.0
    d.shapes.append(("stray", "GatPoly", x, 3.4, x + 0.13, 4.2))
    path, = layout.write_gds([d], tmp_path)
    with pytest.raises(layout.LayoutError, match="2 poly lines cross the middle rail"):
        phaselayout.crossing_x(path)


def test_cell_without_a_crossing_is_refused(tmp_path):
    d = phaselayout.draw(TODAY)
    d.shapes[:] = [s for s in d.shapes if not (s[1] == "GatPoly" and s[3] < 3.78 < s[5])]
    path, = layout.write_gds([d], tmp_path)
    with pytest.raises(layout.LayoutError, match="0 poly lines cross the middle rail"):
        phaselayout.crossing_x(path)
    assert phaselayout.main([str(path)]) == 1


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(layout.LayoutError, match="not found"):
        phaselayout.crossing_x(tmp_path / "opl_phasegen.gds")
    assert phaselayout.main([]) == 2
