# ---------------------------------------------------------------------------
# test_layout.py : row template, keep-out and drawn cells
# ---------------------------------------------------------------------------

import hashlib
import importlib.util
import itertools
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from edge_predict_sizer import cells, circuit, kit, layout, lef, template, widthscan
from lef_fixtures import box, drawn, read_lef, region_of

LIBRARY = cells.logic(cells.load()[0])
SIZES   = {cell.name: dict(cell.sizes) for cell in LIBRARY}
ROOT    = Path(__file__).resolve().parents[1]


def variant(name, **sizes):
    return layout.fold(cells.build(cells.SPECS[name], {**SIZES[name], **sizes},
                                   source="sizes.toml"))


# Variants in fingers: Wp of twice the kit's, four times the kit's _1 widths,
# both ways of wiring narrow fingers, lifted narrow fingers in either strip, a
# partial Y bar and the sizes that the extraction tests use.
VARIANTS = {
    "opl_inv_1[wp=2.24]":             variant("opl_inv_1", wp=2.24),
    "opl_inv_1[wn=2.96,wp=4.48]":     variant("opl_inv_1", wn=2.96, wp=4.48),
    "opl_inv_1[4x]":                  variant("opl_inv_1", wn=2.96, wfoot=2.96, wp=4.48, wpre=4.48),
    "opl_nand2_1[wn=1.48,wp=2.24]":   variant("opl_nand2_1", wn=1.48, wp=2.24),
    "opl_nand2_1[4x]":                variant("opl_nand2_1", wn=2.96, wfoot=2.96, wp=4.48, wpre=4.48),
    "opl_nor3_1[wp=1.0]":             variant("opl_nor3_1", wp=1.0),
    "opl_nor3_1[wp=1.16]":            variant("opl_nor3_1", wp=1.16),
    "opl_nor3_1[wp=2.24]":            variant("opl_nor3_1", wp=2.24),
    "opl_a22oi_1[wp=2.24]":           variant("opl_a22oi_1", wp=2.24),
    "opl_inv_1[wn=1.0]":              variant("opl_inv_1", wn=1.0),
    "opl_nand2_1[wn=1.1]":            variant("opl_nand2_1", wn=1.1),
    "opl_nor3_1[wn=0.4]":             variant("opl_nor3_1", wn=0.4),
    "opl_nor3_1[wn=1.0]":             variant("opl_nor3_1", wn=1.0),
    "opl_nor3_1[wp=1.12]":            variant("opl_nor3_1", wp=1.12),
    "opl_a22oi_1[wp=1.12]":           variant("opl_a22oi_1", wp=1.12),
    "opl_a22oi_1[wp=2.24,wpre=2.24]": variant("opl_a22oi_1", wp=2.24, wpre=2.24),
}
DRAWN = {**{cell.name: cell for cell in LIBRARY}, **VARIANTS}


@pytest.fixture(scope="module")
def drawings():
    return {key: layout.draw(cell) for key, cell in DRAWN.items()}


@pytest.fixture(scope="module")
def gds(tmp_path_factory, drawings):
    """One folder a drawing, because variants share their cell's name."""
    root = tmp_path_factory.mktemp("gds")
    folders = {}
    for key, drawing in drawings.items():
        folders[key] = root / key.replace("[", "_").replace("]", "").replace("=", "").replace(",", "_")
        folders[key].mkdir()
        layout.write_gds([drawing], folders[key])
    return folders


def boxes(drawing, layer, net=None):
    return [s[2:] for s in drawing.shapes if s[1] == layer and (net is None or s[0] == net)]


# ---- template -------------------------------------------------------------

@pytest.mark.parametrize("name", DRAWN)
def test_height_width_and_boundary(drawings, name):
    d = drawings[name]
    assert d.height == template.SINGLE_HEIGHT == 3.78
    assert round(d.width / 0.48, 6) == round(d.width / 0.48)
    assert boxes(d, "prBoundary") == [(0, 0, d.width, 3.78)]


@pytest.mark.parametrize("name", DRAWN)
def test_rails(drawings, name):
    d = drawings[name]
    rails = [b for b in boxes(d, "Metal1") if b[0] == 0 and b[2] == d.width]
    assert sorted(rails) == [(0, -0.22, d.width, 0.22), (0, 3.56, d.width, 4.0)]
    nets = {s[0] for s in d.shapes if s[1] == "Metal1" and s[2:] in rails}
    assert nets == {"VDD", "VSS"}


@pytest.mark.parametrize("name", DRAWN)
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


@pytest.mark.parametrize("name", DRAWN)
def test_width_is_fewest_sites(drawings, name):
    d = drawings[name]
    left, right = reach(d, kit.load_rules())
    sites = round(d.width / 0.48)
    assert left >= -1e-9 and right <= d.width + 1e-9, (left, right, d.width)
    assert right - left > (sites - 1) * 0.48 + 1e-9, f"{name} fits {sites - 1} sites"


# Five gates and one diffusion break of opl_a22oi_1, against the kit's six sites
@pytest.mark.parametrize("name, sites", [("opl_inv_1", 4), ("opl_nand2_1", 5), ("opl_nor3_1", 6),
                                         ("opl_a22oi_1", 8)])
def test_library_widths(drawings, name, sites):
    assert round(drawings[name].width / 0.48, 6) == sites
    assert read_lef(ROOT / "lef" / f"{name}.lef")["size"] == (round(sites * 0.48, 3), 3.78)


def output_column(drawing):
    """The Y metal under the Y label, which rises through the pad row."""
    _, x, y = next(label for label in drawing.labels if label[0] == "Y")
    return next(b for b in boxes(drawing, "Metal1", "Y")
                if b[0] < x < b[2] and b[1] < y < b[3] and round(b[2] - b[0], 3) == 0.26)


@pytest.mark.parametrize("name", DRAWN)
def test_output_column_beside_the_last_pad(drawings, name):
    """M1.b from the last gate pad, and no further where it rises from the inner row."""
    d = drawings[name]
    column = output_column(d)
    pads = [b for b in boxes(d, "Metal1") if round(b[3] - b[1], 3) == layout.PAD_H
            and any(s[0] != "Y" and s[1] == "Metal1" and s[2:] == b for s in d.shapes)]
    last = max(pads, key=lambda b: b[2])
    gap = round(column[0] - last[2], 3)
    rail_row = any(t.net == "Y" and t.side == "rail" for t in layout.place(DRAWN[name]).n.tracks)
    assert gap >= 0.18
    if not rail_row:
        assert gap == 0.18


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


@pytest.mark.parametrize("name", DRAWN)
def test_metal_of_different_nets_apart(drawings, name):
    nets = metal(drawings[name])
    for a, b in itertools.combinations(sorted(nets), 2):
        close = nets[a].merged().separation_check(nets[b].merged(), 180)
        assert close.is_empty(), f"{name}: {a} and {b} closer than M1.b"


@pytest.mark.parametrize("name", DRAWN)
def test_each_signal_net_is_one_piece_of_metal(drawings, name):
    for net, region in metal(drawings[name]).items():
        if net in ("VDD", "VSS"):
            continue
        assert region.merged().count() == 1, f"{name}: {net} is in {region.merged().count()} pieces"


def active(drawing):
    region = db.Region()
    for _, layer, x0, y0, x1, y1 in drawing.shapes:
        if layer == "Activ":
            region.insert(box(x0, y0, x1, y1))
    return region.merged()


def poly_lines(drawing, kind):
    """(gate, x centre) of every poly line that crosses the n or the p strip."""
    lines = [s for s in drawing.shapes if s[1] == "GatPoly" and round(s[4] - s[2], 3) == 0.13]
    crosses = (lambda s: s[3] < 0.48) if kind == "n" else (lambda s: s[5] > 3.30)
    return sorted(((s[0], round((s[2] + s[4]) / 2, 3)) for s in lines if crosses(s)),
                  key=lambda line: line[1])


def finger_span(cell, gate, kind):
    """y range of the fingers of the device that gate drives in one strip."""
    strip = getattr(layout.place(cell), kind)
    finger = next(f for f, _, _ in strip.devices if f.device.gate == gate)
    if kind == "n":
        return (round(0.48 + finger.base, 3), round(0.48 + finger.base + finger.w, 3))
    return (round(3.30 - finger.base - finger.w, 3), round(3.30 - finger.base, 3))


@pytest.mark.parametrize("name", DRAWN)
def test_diffusion_reaches_past_every_gate(drawings, name):
    """Act.c beside each poly line, over the whole width of the finger under it."""
    d, cell = drawings[name], DRAWN[name]
    diffusion = active(d)
    for kind in ("n", "p"):
        lines = poly_lines(d, kind)
        device = {dev.gate: dev for dev in cell.devices if dev.kind == kind}
        assert len(lines) == sum(dev.fingers for dev in device.values()), f"{name}: {kind} lines"
        for gate, x in lines:
            y0, y1 = finger_span(cell, gate, kind)
            need = box(x - 0.065 - 0.23, y0, x + 0.065 + 0.23, y1)
            assert (db.Region(need) - diffusion).is_empty(), f"{name}: {gate} at {x} lacks Act.c"


@pytest.mark.parametrize("name", VARIANTS)
def test_fingers_of_one_gate_share_diffusion(drawings, name):
    d, cell = drawings[name], DRAWN[name]
    diffusion = active(d)
    for kind in ("n", "p"):
        lines = poly_lines(d, kind)
        for (gate, x0), (other, x1) in zip(lines, lines[1:]):
            if gate != other:
                continue
            y0, y1 = finger_span(cell, gate, kind)
            between = db.Region(box(x0, y0, x1, y1))
            assert (between - diffusion).is_empty(), f"{name}: gap between {gate} fingers"


def strip_of(kind, nets, span=0.74):
    return layout.Strip(kind, [layout.Column(0, net, span) for net in nets], [], [])


def test_rail_column_is_never_under_a_rail_side_bar():
    tracks, _, _ = layout.route(strip_of("n", ["VSS", "a", "VSS", "a", "Y"]), kit.load_rules())
    assert [(t.net, t.side) for t in tracks] == [("a", "inner"), ("Y", "inner")]


@pytest.mark.parametrize("nets", [
    ["VSS", "a", "b", "c", "a", "b", "c", "Y"],
    ["VSS", "a", "VSS", "Y", "a", "VSS"],
])
def test_strip_that_cannot_be_wired(nets):
    assert layout.route(strip_of("n", nets), kit.load_rules()) is None


def test_n_strip_y_takes_the_rail_row_only_where_the_inner_row_is_taken():
    rules = kit.load_rules()
    tracks, _, _ = layout.route(strip_of("n", ["VSS", "a", "VSS", "Y", "a"]), rules)
    assert [(t.net, t.side) for t in tracks] == [("a", "inner"), ("Y", "rail")]
    tracks, _, _ = layout.route(strip_of("n", ["VSS", "a", "Y", "a", "Y"]), rules)
    assert [(t.net, t.side) for t in tracks] == [("a", "rail"), ("Y", "inner")]


def test_narrow_strip_cannot_take_two_bars():
    rules = kit.load_rules()
    assert layout.two_bars(rules) == 0.74
    assert layout.route(strip_of("n", ["VSS", "a", "Y", "a", "Y"], 0.74), rules)
    assert layout.route(strip_of("n", ["VSS", "a", "Y", "a", "Y"], 0.735), rules) is None


@pytest.mark.parametrize("kind, nets", [("n", ["VSS", "a", "Y", "a", "Y"]),
                                        ("p", ["VDD", "Y", "a", "Y", "a", "VDD"])])
@pytest.mark.parametrize("span, fits", [(0.58, True), (0.575, False)])
def test_rows_apart_wire_fingers_down_to_the_rail_row_clearance(kind, nets, span, fits):
    """With the rail row outside the diffusion, a column that it crosses needs
    M1.b above it, a contact and Cnt.c: 0.12 + 0.18 + 0.05 + 0.16 + 0.07 um."""
    rules = kit.load_rules()
    plan = layout.route(strip_of(kind, nets, span), rules, height=0.74)
    assert bool(plan) == fits
    if fits:
        depths = {t.side: t.depth for t in plan[0] if not t.trivial}
        assert depths["rail"] == (-0.04, 0.12)
        assert depths.get("inner", (0.46, 0.72)) == (0.46, 0.72)


def test_rail_row_outside_the_diffusion_keeps_m1e_to_both_rails():
    """M1.e, because the bar runs beside the 0.44 um rail for more than 1 um."""
    rules, room = kit.load_rules(), layout.rooms(kit.load_rules())
    low = layout.route(strip_of("n", ["VSS", "a", "Y", "a", "Y"], 0.6), rules, height=0.74)[0][0]
    assert low.side == "rail" and rules["M1_e"] == 0.22
    assert round(room["n_bot"] + low.depth[0] - template.RAIL_WIDTH / 2, 3) == rules["M1_e"]
    assert round(template.SINGLE_HEIGHT - template.RAIL_WIDTH / 2 - room["p_top"] - (-low.depth[0]),
                 3) == rules["M1_e"]
    assert layout.crossed_least(rules) == 0.58


def test_cell_that_cannot_be_wired(monkeypatch):
    monkeypatch.setattr(layout, "route", lambda strip, rules, height=None, **options: None)
    with pytest.raises(layout.LayoutError, match="opl_nor3_1: no gate order gives strips that "
                                                 "can be wired in Metal1"):
        layout.place(LIBRARY[2])


@pytest.mark.parametrize("wn, lifted", [(0.58, False), (0.575, True)])
def test_nor3_inputs_lifted_below_the_crossed_column_clearance(wn, lifted):
    """The n1 bar crosses a Y column, which keeps its contact above the bar.
    Inputs narrower than 0.58 um are lifted off the strip's edge to make room."""
    sizes = {"wn": wn, "wp": 0.9, "wfoot": 0.96, "wpre": 0.9}
    cell = cells.build(cells.SPECS["opl_nor3_1"], sizes, source="sizes.toml")
    assert layout.draw(cell).width == 2.88
    bases = {f.device.name: f.base for f, _, _ in layout.place(cell).n.devices}
    assert bases["N_CLK"] == 0
    assert bases["N_A"] == (0.005 if lifted else 0)


def lifted_strip(nets, width, lift=0.58):
    """An n strip of one finger a gap between nets, each finger width um wide."""
    device = circuit.Device("N_A", "n", "a", "A", "b", "VSS", width, 0.13, "input")
    fingers = [layout.Finger(device, slot, width) for slot in range(len(nets) - 1)]
    ends = tuple(zip(nets, nets[1:]))
    return layout._strip("n", fingers, ends, set(), lift=lift)


def test_lifted_fingers_end_at_the_crossed_column_clearance():
    strip = lifted_strip(["VSS", "a", "Y", "a", "Y"], 0.5)
    assert [(c.base, c.span) for c in strip.columns] == [(0.08, 0.58)] * 5
    assert lifted_strip(["VSS", "a"], 0.6).columns[0].base == 0


@pytest.mark.parametrize("width, fits", [(0.3, True), (0.295, False)])
def test_lifted_fingers_wire_down_to_one_contact(width, fits):
    """A lifted finger holds the contact window 0.35 to 0.51 um above a
    rail-row bar while it is at least Cnt.a and twice Cnt.c wide."""
    rules = kit.load_rules()
    strip = lifted_strip(["VSS", "a", "Y", "a", "Y"], width)
    height = round(0.58 - width + layout.two_bars(rules), 3)
    assert bool(layout.route(strip, rules, height)) == fits


def test_lifted_column_under_an_inner_bar_needs_the_height_of_two_bars_above_its_base():
    rules = kit.load_rules()
    strip = lifted_strip(["VSS", "a", "Y", "a", "Y"], 0.5)
    assert layout.route(strip, rules, 0.82)
    assert layout.route(strip, rules, 0.815) is None


PARTIAL = ["p1", "VDD", "p1", "Y", "p1", "Y", "VDD", "Y"]


def test_partial_y_bar_reaches_the_y_run_through_a_column_of_its_own():
    """Y's column 3 lies under the p1 bar, so a rail-row Y bar joins it to
    column 5; a whole Y bar would cross the VDD column 6."""
    rules = kit.load_rules()
    assert layout.route(strip_of("p", PARTIAL), rules) is None
    tracks, wires, _ = layout.route(strip_of("p", PARTIAL), rules, partial=True)
    assert [(t.net, t.side, t.first, t.last) for t in tracks] == [("p1", "inner", 0, 4),
                                                                  ("Y", "rail", 3, 5)]
    assert [i for i, wire in wires.items() if wire.inward] == [5, 7]


def test_y_column_beyond_a_partial_bar_keeps_its_strap_to_the_y_run():
    """Column 7 is strapped to the Y run alone and must not reach down to the
    Y bar's rail row, where other nets' bars may pass under it."""
    rules = kit.load_rules()
    strip = strip_of("p", PARTIAL)
    strip.tracks, strip.wires, _ = layout.route(strip, rules, partial=True)
    for i, column in enumerate(strip.columns):
        column.pos = 2 * i
    drawing = layout.Drawing("partial", 5.0, 3.78)
    layout._wire(drawing, rules, strip, lambda depth: round(3.30 - depth, 3), 0.5, 0.255, 3.78,
                 (2.0, 2.16), (4.8, 0.26))
    x7 = 0.5 + 7 * 2 * 0.255
    strap = [s for s in drawing.shapes if s[0] == "Y" and s[1] == "Metal1" and s[2] < x7 < s[4]]
    rail_row_top = round(3.30 - strip.tracks[1].depth[0], 3)
    assert strap and max(s[5] for s in strap) < rail_row_top


def test_partial_y_bar_without_a_way_to_the_y_run_is_refused():
    rules = kit.load_rules()
    nets = ["p1", "VDD", "p1", "Y", "p1", "Y", "p1", "VDD"]
    assert layout.route(strip_of("p", nets), rules, partial=True) is None


# Three nets that each hold a column inside the others' bars, as the inputs of
# opl_a22oi_1 in two fingers do
INTERLEAVED = ["x", "Y", "x", "n", "x", "n", "VSS", "y", "n", "y", "Y", "y"]


@pytest.mark.parametrize("nets, expected", [
    (["VSS", "a", "Y", "a", "Y"], True),
    (["VSS", "a", "VSS", "Y", "a", "VSS"], False),
    (INTERLEAVED, False),
])
def test_possible_at_any_width(nets, expected):
    rules = kit.load_rules()
    assert layout.possible("n", nets, rules) == expected
    if not expected:
        for span in (0.3, 0.74, 0.96, 2.0):
            assert layout.route(strip_of("n", nets, span), rules) is None
            assert layout.route(strip_of("n", nets, span), rules, span) is None


def test_row_error_folds_the_pmos_for_a_lifted_n_strip():
    """opl_inv_1 with wn = 1.0: two lifted nMOS fingers of 0.5 um need 0.82 um
    of n strip, which leaves 1.04 um for the pMOS, so the 1.12 um pull-up and
    precharge take two fingers each."""
    cell = variant("opl_inv_1", wn=1.0)
    placement = layout.place(cell)
    assert placement.n.height == 0.82
    assert {f.base for f, _, _ in placement.n.devices} == {0, 0.08}
    drawn = {d.name: (d.fingers, layout.finger_width(d)) for d in cell.devices}
    assert drawn == {"N_A": (2, 0.5), "N_CLK": (1, 0.74), "P_A": (2, 0.56), "P_CLK": (2, 0.56)}


def test_lifted_diffusion_is_drawn_off_the_strip_edge(drawings):
    d = drawings["opl_inv_1[wn=1.0]"]
    bottoms = sorted({b[1] for b in boxes(d, "Activ") if 0.4 < b[1] < 1.0})
    assert bottoms == [0.48, 0.56]


# ---- fingers --------------------------------------------------------------

def fingers(name, **sizes):
    return {d.name: (d.fingers, layout.finger_width(d)) for d in variant(name, **sizes).devices}


def test_strip_rooms():
    room = layout.rooms(kit.load_rules())
    assert (room["n"], room["p"], room["row"]) == (0.96, 1.24, 1.86)


@pytest.mark.parametrize("wn, count", [(0.96, 1), (0.97, 2)])
def test_widest_n_finger(wn, count):
    assert fingers("opl_inv_1", wn=wn)["N_A"][0] == count


@pytest.mark.parametrize("wp, count", [(1.12, 1), (1.13, 2)])
def test_widest_p_finger_beside_a_074_um_n_strip(wp, count):
    assert fingers("opl_inv_1", wp=wp)["P_A"][0] == count


def test_p_fingers_take_what_the_n_strip_leaves():
    assert fingers("opl_nor3_1", wp=0.9)["P_A"] == (1, 0.9)
    assert fingers("opl_nor3_1", wp=0.905)["P_A"] == (2, 0.455)


def test_narrower_n_strip_where_p_fingers_cannot_be_wired():
    """0.905 um of pMOS in two fingers is too narrow for the bars of the series
    pull-up, so the footer takes two fingers and the pull-up one."""
    cell = variant("opl_nor3_1", wp=0.905)
    assert layout.n_rooms(cell, kit.load_rules()) == [0.96, 0.955]
    layout.place(cell)
    drawn = {d.name: (d.fingers, layout.finger_width(d)) for d in cell.devices}
    assert drawn["P_A"] == (1, 0.905) and drawn["N_CLK"] == (2, 0.48)


def test_n_strip_keeps_two_bars_of_height_for_the_p_fingers():
    assert fingers("opl_inv_1", wn=0.5, wfoot=0.5, wp=1.125)["P_A"][0] == 2


@pytest.mark.parametrize("width, room, split", [
    (2.24, 1.12, (2, 1.12)),
    (2.27, 1.12, (3, 0.755)),       # 0.7567 rounds to the grid
    (3.365, 1.12, (4, 0.845)),      # 0.84125 would round down to three fingers' worth
    (0.3, 1.12, (1, 0.3)),
])
def test_split(width, room, split):
    count, each = layout.split(width, room)
    assert (count, each) == split
    assert each <= room and count * each > (count - 1) * room
    assert abs(count * each - width) <= 0.01 * width


def test_fold_twice_draws_the_same_fingers():
    cell = variant("opl_inv_1", wp=2.27)
    first = [(d.fingers, d.w) for d in cell.devices]
    layout.fold(cell)
    assert [(d.fingers, d.w) for d in cell.devices] == first
    assert cell.device("P_A").w == 2.265


@pytest.mark.parametrize("wp, fits", [(17.92, True), (17.925, False)])
def test_at_most_sixteen_fingers(wp, fits):
    if fits:
        assert fingers("opl_inv_1", wp=wp)["P_A"] == (16, 1.12)
        return
    with pytest.raises(layout.LayoutError, match="needs more than 16 fingers of at most 1.12 um"):
        variant("opl_inv_1", wp=wp)


KIT_WIDTHS = widthscan.KIT_WIDTHS
MISSES = {
    ("opl_a22oi_1", "wn"):  "plan:layout:a22oi_inputs",
    ("opl_a22oi_1", "all"): "plan:layout:a22oi_inputs_all",
}


def four_times(name, key):
    n, p = KIT_WIDTHS[name]
    widths = {"wn": 4 * n, "wfoot": 4 * n, "wp": 4 * p, "wpre": 4 * p}
    return widths if key == "all" else {key: widths[key]}


@pytest.mark.parametrize("name, key", [
    pytest.param(name, key, marks=pytest.mark.xfail(strict=True, reason=MISSES[name, key])
                 if (name, key) in MISSES else ())
    for name in KIT_WIDTHS for key in (*circuit.SIZE_KEYS, "all")])
def test_four_times_the_kit_widths_draw(name, key):
    cell = variant(name, **{k: round(v, 3) for k, v in four_times(name, key).items()})
    drawing = layout.draw(cell)
    assert not template.keepout_faults(drawing.width, drawing.shapes)


# sizes that did not draw before lifted fingers, partial Y bars and the
# refold of the pMOS, with the sites that they take now
@pytest.mark.parametrize("name, sizes, sites", [
    ("opl_inv_1", {"wn": 1.0}, 6),
    ("opl_nand2_1", {"wn": 1.1}, 8),
    ("opl_nor3_1", {"wn": 1.0}, 9),
    ("opl_nor3_1", {"wp": 1.12}, 10),
    ("opl_a22oi_1", {"wp": 1.12}, 9),
    ("opl_a22oi_1", {"wp": 2.24, "wpre": 2.24}, 19),
])
def test_former_gaps_draw(name, sizes, sites):
    drawing = layout.draw(variant(name, **sizes))
    assert round(drawing.width / 0.48) == sites


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as plan:layout:a22oi_inputs")
def test_a22oi_inputs_in_fingers_do_not_draw_yet():
    layout.draw(variant("opl_a22oi_1", wn=1.48))


def test_load_states_the_fingers_of_the_drawing():
    data = circuit.load_sizes()
    data["opl_nor3_1"] = {**data["opl_nor3_1"], "wp": 1.0}
    (cell,), _ = cells.load(["opl_nor3_1"], "sizes.toml", data)
    assert (cell.device("N_CLK").fingers, cell.device("P_A").fingers) == (2, 1)


def test_lines_of_a_gate_follow_its_wider_strip():
    placement = layout.place(variant("opl_inv_1", wp=2.24))
    assert placement.slots.count("A") == 2 and placement.slots.count("CLK") == 1
    assert len(placement.n.devices) == 2 and len(placement.p.devices) == 3


# ---- written layout and its abstract --------------------------------------

@pytest.mark.parametrize("name", DRAWN)
def test_gds_layers_and_labels(gds, name):
    cell = DRAWN[name]
    source = db.Layout()
    source.read(str(gds[name] / f"{cell.name}.gds"))
    top = source.top_cells()
    assert [t.name for t in top] == [cell.name]
    texts = {s.text.string for s in top[0].shapes(source.layer(*kit.LAYERS["Metal1.text"])).each()
             if s.is_text()}
    assert texts == set(cell.ports)


@pytest.mark.parametrize("name", DRAWN)
def test_lef_of_drawn_cell(gds, tmp_path, name):
    cell = DRAWN[name]
    path = gds[name] / f"{cell.name}.gds"
    out = lef.write_lef(path, cell, tmp_path / f"{cell.name}.lef")
    macro = read_lef(out)
    boundary = drawn(path, "prBoundary").bbox()
    assert macro["size"] == (boundary.width() / 1000, boundary.height() / 1000)
    covered = region_of([r for pin in macro["pins"].values() for r in pin["rects"]]
                        + macro["obs"].get("Metal1", []))
    assert (drawn(path, "Metal1") - covered).is_empty()
    assert list(macro["pins"]) == cell.ports


# ---- ihp-gdsfactory layer map and GDS writer -------------------------------

IHP_TECH = layout.ihp_layer_file()
# sha256 of every_layer() as gdsfactory 9.51 with ihp-gdsfactory 2.0.1 wrote it
EVERY_LAYER_SHA256 = "9fe7e244e7144037094a03afbc383f942d4d9f29756205a1fa7a8ab99af31ac4"


def changed_layer_map(tmp_path, old, new):
    """ihp-gdsfactory's tech.py with one passage changed, written to tmp_path."""
    text = IHP_TECH.read_text()
    assert text.count(old) == 1
    path = tmp_path / "tech.py"
    path.write_text(text.replace(old, new))
    return path


def every_layer():
    """One box on each layer of the kit, in reverse order, and two labels."""
    drawing = layout.Drawing("every_layer", 3.36, 3.78)
    for k, name in enumerate(reversed(kit.LAYERS)):
        drawing.box("net", name, 0.12 * k, 0.005 * k, 0.12 * k + 0.3, 0.5 + 0.135 * k)
    drawing.box("net", "Activ", -0.07, 1.0, 0.0, 3.78)
    drawing.labels += [("A", 0.145, 1.89), ("VDD", 1.68, 3.78)]
    return drawing


def test_ihp_layer_map_agrees_with_kit():
    layers = layout.read_ihp_layers(IHP_TECH)
    assert {name: layers[ihp_name] for name, ihp_name in layout.IHP_LAYERS.items()} == kit.LAYERS
    assert set(layout.IHP_LAYERS) == set(kit.LAYERS)
    layout.check_ihp_layers()


@pytest.mark.parametrize("old, new, message", [
    ("Metal1pin: Layer = (8, 2)", "Metal1pin: Layer = (8, 3)",
     r"ihp-gdsfactory puts Metal1\.pin on \(8, 3\), the kit on \(8, 2\)"),
    ("Activdrawing: Layer = (1, 0)", "Activdrawing: Layer = (2, 0)",
     r"ihp-gdsfactory puts Activ on \(2, 0\), the kit on \(1, 0\)"),
    ("    Via1drawing: Layer = (19, 0)\n", "",
     r"tech\.py: LAYER has no Via1drawing, the kit's Via1 on \(19, 0\)"),
    ("prBoundarydrawing: Layer = (189, 0)", "prBoundarydrawing: Layer = (189, 0, 0)",
     r"LAYER\.prBoundarydrawing is not a \(layer, datatype\) pair"),
    ("nSDdrawing: Layer = (7, 0)", 'nSDdrawing: Layer = ("7", 0)',
     r"LAYER\.nSDdrawing is not a \(layer, datatype\) pair"),
    ("LAYER = LayerMapIHP", "LAYER = LayerMapNokit",
     "no class LayerMapNokit for LAYER"),
    ("class LayerMapIHP(LayerMap):", "class LayerMapIHP(LayerMap)",
     "cannot read ihp-gdsfactory's layer map"),
], ids=["datatype_moved", "layer_moved", "missing", "three_numbers", "text_number", "no_class", "garbled"])
def test_changed_ihp_layer_map(tmp_path, old, new, message):
    path = changed_layer_map(tmp_path, old, new)
    with pytest.raises(layout.LayoutError, match=message):
        layout.check_ihp_layers(path)


def test_missing_ihp_layer_map(tmp_path):
    with pytest.raises(layout.LayoutError, match=r"cannot read ihp-gdsfactory's layer map: .*tech\.py"):
        layout.check_ihp_layers(tmp_path / "tech.py")


def test_ihp_not_installed(monkeypatch):
    monkeypatch.setattr(importlib.util, "find_spec", lambda name: None)
    with pytest.raises(layout.LayoutError, match=r"ihp-gdsfactory \(package ihp\) is not installed"):
        layout.check_ihp_layers()


def test_write_gds_checks_layer_map(tmp_path, drawings):
    path = changed_layer_map(tmp_path, "Metal1drawing: Layer = (8, 0)", "Metal1drawing: Layer = (8, 1)")
    folder = tmp_path / "gds"
    folder.mkdir()
    with pytest.raises(layout.LayoutError, match=r"puts Metal1 on \(8, 1\), the kit on \(8, 0\)"):
        layout.write_gds([drawings["opl_inv_1"]], folder, path)
    assert list(folder.iterdir()) == []


def test_gds_bytes_as_gdsfactory_wrote_them(tmp_path):
    path, = layout.write_gds([every_layer()], tmp_path)
    assert hashlib.sha256(path.read_bytes()).hexdigest() == EVERY_LAYER_SHA256


def test_write_gds_imports_neither_ihp_nor_gdsfactory(tmp_path):
    script = ("import sys\n"
              "from pathlib import Path\n"
              "from edge_predict_sizer import cells, layout\n"
              "cell = next(c for c in cells.logic(cells.load()[0]) if c.name == 'opl_inv_1')\n"
              f"layout.write_gds([layout.draw(cell)], Path({str(tmp_path)!r}))\n"
              "print(sorted(m for m in sys.modules if m.split('.')[0] in ('ihp', 'gdsfactory', 'kfactory')))\n")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "[]"
    assert (tmp_path / "opl_inv_1.gds").is_file()
