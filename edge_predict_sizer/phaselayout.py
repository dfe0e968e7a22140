# ---------------------------------------------------------------------------
# phaselayout.py : double-height layout of opl_phasegen
# ---------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit, phasegen, template
from .circuit import CircuitError
from .layout import Drawing, LayoutError, snap

HEIGHT = template.DOUBLE_HEIGHT
MIDDLE = template.SINGLE_HEIGHT

# CLK pin, the size of the single cells' input pins
PIN_W = 0.31
PIN_H = 0.30


# ---- placement ------------------------------------------------------------

@dataclass
class Placed:
    stage: phasegen.Stage
    anchor: int         # input-side rail column, in half pitches from the centre
    flow: int           # +1 to the right, -1 to the left

    def column(self, k):
        return self.anchor + self.flow * k

    @property
    def gates(self):
        return [self.column(2 * i + 1) for i in range(self.stage.fingers)]

    @property
    def outputs(self):
        return [self.column(4 * i + 2) for i in range(self.stage.fingers // 2)]

    @property
    def rails(self):
        return [self.column(4 * i) for i in range(self.stage.fingers // 2 + 1)]

    @property
    def fingers(self):
        """(left column, right column) of every finger."""
        return [tuple(sorted((self.column(2 * i), self.column(2 * i + 2))))
                for i in range(self.stage.fingers)]

    @property
    def span(self):
        return tuple(sorted((self.anchor, self.column(2 * self.stage.fingers))))


@dataclass
class Row:
    top: bool
    chains: list        # runs of Placed, in flow order

    @property
    def stages(self):
        return [placed for chain in self.chains for placed in chain]

    @property
    def span(self):
        spans = [placed.span for placed in self.stages]
        return min(s[0] for s in spans), max(s[1] for s in spans)


def _stage(cell, name):
    try:
        return cell.stage(name)
    except CircuitError as err:
        raise LayoutError(f"{cell.source}: {err}") from err


def _run(stages, anchor, flow):
    placed = []
    for stage in stages:
        placed.append(Placed(stage, anchor, flow))
        anchor += flow * 2 * stage.fingers
    return placed


def place(cell):
    """Bottom and top rows, around the centre rail column at 0.

    L1 and L3 leave the centre column to the left and to the right, and their
    first gates are joined in poly there.  The top row runs the input stage
    into chain 2, leftward, so that L2's first gate lies on the line of L1's,
    which carries the input stage's clock across the middle rail.
    """
    chains = {k: [_stage(cell, name) for name, _, _ in phasegen.chain(k)]
              for k in range(1, phasegen.CHAINS + 1)}
    lead = [_stage(cell, name) for name, _, _ in phasegen.input_stage()]
    bottom = Row(False, [_run(chains[1], 0, -1), _run(chains[3], 0, +1)])
    start = 2 * sum(stage.fingers for stage in lead)
    top = Row(True, [_run(lead + chains[2], start, -1)])
    return bottom, top


# ---- vertical plan --------------------------------------------------------

@dataclass
class Plan:
    n_bot: float
    n_top: float
    pad_y: float
    run_bot: float
    run_top: float
    p_bot: float
    p_top: float
    psd_bot: float


def _where(cell, placed):
    return f"{cell.source}: {cell.name}.stages.{placed.stage.name}"


def _gap(r):
    """Height from the n strip top to the lowest p strip bottom: contacts, pad row, run row."""
    n_m1 = -r["Cnt_c"] + r["M1_c1"]
    return snap(n_m1 + r["M1_b"] + PIN_H + r["M1_b"] + r["M1_a"] + r["M1_b"] + r["M1_c1"]
                - r["Cnt_c"])


def _limits(r):
    n_bot = snap(template.TIE_PSD_HALF + r["pSD_j"])
    p_top = snap(MIDDLE - template.TIE_ACTIV_HALF - r["pSD_d1"] - r["pSD_i"])
    return n_bot, p_top


def check_stages(cell, rows, r):
    least = snap(r["Cnt_a"] + 2 * r["Cnt_c"])
    grid = r["grid"]
    n_bot, p_top = _limits(r)
    room = snap(p_top - n_bot - _gap(r))
    well = template.NWELL_BOTTOM
    for row in rows:
        for placed in row.stages:
            stage, where = placed.stage, _where(cell, placed)
            if stage.fingers < 2 or stage.fingers % 2:
                raise LayoutError(f"{where}.fingers = {stage.fingers}; a stage is drawn with an "
                                  f"even number of fingers, so both its ends are rail columns")
            for key, width in (("wn", stage.wn), ("wp", stage.wp)):
                if abs(width / grid - round(width / grid)) > 1e-6:
                    raise LayoutError(f"{where}.{key} = {width:g} um is off the {grid:g} um "
                                      f"drawing grid")
                if width < least - 1e-9:
                    raise LayoutError(f"{where}.{key} = {width:g} um is narrower than the "
                                      f"{least:g} um that holds a diffusion contact")
            if stage.wn + stage.wp > room + 1e-9:
                raise LayoutError(f"{where}: wn + wp = {stage.wn + stage.wp:g} um does not fit "
                                  f"a half row, which holds at most {room:g} um of nMOS and pMOS "
                                  f"beside its pad and run rows")
            if n_bot + stage.wn + r["NW_d"] > well + 1e-9:
                raise LayoutError(f"{where}.wn = {stage.wn:g} um brings the n strip within "
                                  f"NW.d of the NWell edge at y = {well:g}; at most "
                                  f"{snap(well - r['NW_d'] - n_bot):g} um fits")
            if p_top - stage.wp - r["NW_c"] < well - 1e-9:
                raise LayoutError(f"{where}.wp = {stage.wp:g} um brings the p strip within "
                                  f"NW.c of the NWell edge at y = {well:g}; at most "
                                  f"{snap(p_top - r['NW_c'] - well):g} um fits")


def check(cell, rules=None):
    """The stages' widths held to the rows, as draw() holds them, without drawing."""
    r = rules or kit.load_rules()
    rows = place(cell)
    check_stages(cell, rows, r)
    return [plan_row(cell, row, r) for row in rows]


def plan_row(cell, row, r):
    """Vertical plan of one half row, in the bottom row's own y."""
    n_wide = max(row.stages, key=lambda placed: placed.stage.wn)
    p_wide = max(row.stages, key=lambda placed: placed.stage.wp)
    n_bot, p_top = _limits(r)
    n_top = snap(n_bot + n_wide.stage.wn)
    n_m1_top = snap(n_top - r["Cnt_c"] + r["M1_c1"])
    pad_y = snap(n_m1_top + r["M1_b"] + PIN_H / 2)
    run_bot = snap(pad_y + PIN_H / 2 + r["M1_b"])
    run_top = snap(run_bot + r["M1_a"])
    p_bot_max = snap(run_top + r["M1_b"] + r["M1_c1"] - r["Cnt_c"])
    p_bot = snap(p_top - p_wide.stage.wp)
    if p_bot < p_bot_max - 1e-6:
        which = "top" if row.top else "bottom"
        raise LayoutError(
            f"{cell.source}: {cell.name}.stages.{n_wide.stage.name}.wn = {n_wide.stage.wn:g} um "
            f"and {cell.name}.stages.{p_wide.stage.name}.wp = {p_wide.stage.wp:g} um share the "
            f"{which} row and do not fit it together; the widest nMOS and the widest pMOS of a "
            f"row must add up to at most {snap(p_top - n_bot - _gap(r)):g} um")
    psd_bot = snap((n_top + r["pSD_j"] + p_bot - r["pSD_i"]) / 2)
    return Plan(n_bot, n_top, pad_y, run_bot, run_top, p_bot, p_top, psd_bot)


# ---- drawing --------------------------------------------------------------

class Half:
    """One half row, drawn in the bottom row's y and mirrored for the top row."""

    def __init__(self, drawing, row, plan, x):
        self.drawing, self.row, self.plan, self.x = drawing, row, plan, x

    def y(self, y):
        return HEIGHT - y if self.row.top else y

    def box(self, net, layer, x0, y0, x1, y1):
        self.drawing.box(net, layer, x0, self.y(y0), x1, self.y(y1))

    def label(self, text, x, y):
        self.drawing.label(text, x, self.y(y))


def draw(cell, rules=None):
    """Draw opl_phasegen in a double-height row; returns a Drawing in um."""
    if cell.spec.height != "double":
        raise LayoutError(f"{cell.name}: phaselayout draws the double-height phase generator only")
    r = rules or kit.load_rules()
    rows = place(cell)
    plans = check(cell, r)

    cont = r["Cnt_a"]
    gate_l = kit.GATE_LENGTH
    pitch = snap(cont + 2 * r["Cnt_f"] + gate_l)
    half = snap(pitch / 2)
    end_cap = snap(cont / 2 + r["Cnt_c"])
    offset = pad_offset(r)

    # horizontal plan in whole sites
    poly_half = snap(cont / 2 + r["Cnt_d"])
    side = snap(r["Act_b"] / 2 + 0.005)
    low = min(row.span[0] for row in rows)
    high = max(row.span[1] for row in rows)
    margin = snap(side + end_cap)
    extent = snap(2 * margin + (high - low) * half)
    width = template.snap_width(extent)
    x0 = snap(margin + (width - extent) / 2)

    def x(column):
        return snap(x0 + (column - low) * half)

    d = Drawing(cell.name, width, HEIGHT)
    d.box("", "prBoundary", 0, 0, width, HEIGHT)

    # the input stage's clock reaches the bottom row on the poly line of
    # L2's and L1's first gates
    crossing = x(rows[0].chains[0][0].gates[0])
    _rails_and_ties(d, r, [crossing])
    d.box("VDD", "NWell", -r["NW_e"], template.NWELL_BOTTOM, width + r["NW_e"],
          HEIGHT - template.NWELL_BOTTOM)

    halves = [Half(d, row, plan, x) for row, plan in zip(rows, plans)]
    for h in halves:
        _half_row(h, r, half, end_cap, offset)
    bottom, top = plans
    d.box(phasegen.CLOCK, "GatPoly", crossing - gate_l / 2, bottom.p_top + r["Gat_c"],
          crossing + gate_l / 2, HEIGHT - top.p_top - r["Gat_c"])

    # L1 and L3 joined on the bottom pad row
    first = [chain[0].gates[0] for chain in rows[0].chains]
    d.box(phasegen.CLOCK, "GatPoly", x(min(first)) - gate_l / 2, bottom.pad_y - gate_l / 2,
          x(max(first)) + gate_l / 2, bottom.pad_y + gate_l / 2)

    # CLK pin on I1's poly bar, widened away from I1's output column
    upper = halves[1]
    lead = rows[1].chains[0][0]
    px = snap(x(lead.gates[0]) - lead.flow * offset)
    pin_x0 = px - cont / 2 if lead.flow < 0 else px + cont / 2 - PIN_W
    upper.box("CLK", "GatPoly", px - poly_half, top.pad_y - poly_half, px + poly_half,
              top.pad_y + poly_half)
    upper.box("CLK", "Cont", px - cont / 2, top.pad_y - cont / 2, px + cont / 2,
              top.pad_y + cont / 2)
    upper.box("CLK", "Metal1", pin_x0, top.pad_y - PIN_H / 2, pin_x0 + PIN_W,
              top.pad_y + PIN_H / 2)

    # pin labels
    upper.label("CLK", snap(pin_x0 + PIN_W / 2), top.pad_y)
    d.label("VDD", width / 2, MIDDLE)
    for _, y in template.rails("double"):
        if y != MIDDLE:
            d.label("VSS", width / 2, y)

    template.check_keepout(width, d.shapes)
    return d


def pad_offset(r):
    """Shift of an input contact from its gate line toward the input-side rail column.

    The pad's Metal1 must keep M1.b from the output strap on the far side of
    the gate, and its poly Gat.b from the gate of the stage before.
    """
    cont, gate_l = r["Cnt_a"], kit.GATE_LENGTH
    pitch = snap(cont + 2 * r["Cnt_f"] + gate_l)
    half = snap(pitch / 2)
    least = snap(r["M1_b"] + cont - half)
    most = snap(pitch - gate_l / 2 - r["Gat_b"] - cont / 2 - r["Cnt_d"])
    if least > most + 1e-9:
        raise LayoutError(f"no input contact fits between the gates: M1.b asks for an offset of "
                          f"at least {least:g} um and Gat.b allows at most {most:g} um")
    return snap((least + most) / 2)


def _half_row(h, r, half, end_cap, offset):
    plan = h.plan
    cont, gate_l = r["Cnt_a"], kit.GATE_LENGTH
    cap, edge, space = r["M1_c1"], r["Cnt_c"], r["Cnt_b"]
    low, high = h.row.span

    def pad_x(placed):
        return snap(h.x(placed.gates[0]) - placed.flow * offset)

    # pSD over the p strip, reaching past the sides
    psd_top = snap(MIDDLE - template.TIE_ACTIV_HALF - r["pSD_d1"])
    h.box("", "pSD", 0, plan.psd_bot, h.drawing.width, psd_top)
    h.box("", "pSD", -r["pSD_c"], plan.p_bot - r["pSD_c"], h.drawing.width + r["pSD_c"], psd_top)

    # widths and nets of every column
    widths = {"n": {}, "p": {}}
    nets = {}
    for placed in h.row.stages:
        for left, right in placed.fingers:
            for column in (left, right):
                widths["n"].setdefault(column, []).append(placed.stage.wn)
                widths["p"].setdefault(column, []).append(placed.stage.wp)
        for column in placed.rails:
            nets[column] = ("VSS", "VDD")
        for column in placed.outputs:
            nets[column] = (placed.stage.out, placed.stage.out)

    # diffusion, bottom-aligned for n and top-aligned for p; a wider finger
    # reaches past a shared column into its narrower neighbour for Act.c
    step = max(0.0, snap(r["Act_c"] - (half - gate_l / 2)))
    for placed in h.row.stages:
        for kind, w in (("n", placed.stage.wn), ("p", placed.stage.wp)):
            for left, right in placed.fingers:
                x_left, x_right = h.x(left), h.x(right)
                if left == low:
                    x_left -= end_cap
                elif w > min(widths[kind][left]):
                    x_left -= step
                if right == high:
                    x_right += end_cap
                elif w > min(widths[kind][right]):
                    x_right += step
                if kind == "n":
                    h.box("", "Activ", x_left, plan.n_bot, x_right, plan.n_bot + w)
                else:
                    h.box("", "Activ", x_left, plan.p_top - w, x_right, plan.p_top)

    # gates, joined on the pad row
    for placed in h.row.stages:
        net = placed.stage.inp
        xs = [h.x(g) for g in placed.gates]
        for gx in xs:
            h.box(net, "GatPoly", gx - gate_l / 2, plan.n_bot - r["Gat_c"], gx + gate_l / 2,
                  plan.p_top + r["Gat_c"])
        h.box(net, "GatPoly", min(xs) - gate_l / 2, plan.pad_y - gate_l / 2,
              max(xs) + gate_l / 2, plan.pad_y + gate_l / 2)

    # diffusion contacts and straps
    for column, (n_net, p_net) in sorted(nets.items()):
        cx = h.x(column)
        for kind, net in (("n", n_net), ("p", p_net)):
            span = min(widths[kind][column])
            count = int((span - 2 * edge + space + 1e-6) // (cont + space))
            stack = count * cont + (count - 1) * space
            first = snap((span - stack) / 2)
            if kind == "n":
                ys = [snap(plan.n_bot + first + k * (cont + space)) for k in range(count)]
            else:
                ys = [snap(plan.p_top - first - stack + k * (cont + space)) for k in range(count)]
            for y in ys:
                h.box(net, "Cont", cx - cont / 2, y, cx + cont / 2, y + cont)
            low_m1, high_m1 = ys[0] - cap, ys[-1] + cont + cap
            if net == "VSS":
                h.box(net, "Metal1", cx - cont / 2, 0, cx + cont / 2, high_m1)
            elif net == "VDD":
                h.box(net, "Metal1", cx - cont / 2, low_m1, cx + cont / 2, MIDDLE)
            elif kind == "n":
                h.box(net, "Metal1", cx - cont / 2, low_m1, cx + cont / 2, plan.run_top)
            else:
                h.box(net, "Metal1", cx - cont / 2, plan.run_bot, cx + cont / 2, high_m1)

    # input pads, fed from the run bar of the stage before; the first stage
    # of each run takes its clock in poly instead
    for chain in h.row.chains:
        for placed in chain[1:]:
            _pad(h, r, placed.stage.inp, pad_x(placed))

        # run bars, on to the next stage's pad
        for k, placed in enumerate(chain):
            net = placed.stage.out
            xs = [h.x(column) for column in placed.outputs]
            bar = xs[:]
            if k + 1 < len(chain):
                bar.append(pad_x(chain[k + 1]))
            h.box(net, "Metal1", min(bar) - cont / 2, plan.run_bot, max(bar) + cont / 2,
                  plan.run_top)
            if net in phasegen.OUTPUTS:
                h.label(net, snap((min(xs) + max(xs)) / 2), snap((plan.run_bot + plan.run_top) / 2))


def _pad(h, r, net, px):
    """Poly contact on the pad row, with Metal1 up to the run row."""
    cont, cap = r["Cnt_a"], r["M1_c1"]
    poly_half = snap(cont / 2 + r["Cnt_d"])
    y = h.plan.pad_y
    h.box(net, "GatPoly", px - poly_half, y - poly_half, px + poly_half, y + poly_half)
    h.box(net, "Cont", px - cont / 2, y - cont / 2, px + cont / 2, y + cont / 2)
    h.box(net, "Metal1", px - cont / 2, y - cont / 2 - cap, px + cont / 2, h.plan.run_top)


def _rails_and_ties(d, r, lines):
    """Rails and ties of the double row, with the VDD tie opened under every poly line."""
    cont, gate_l = r["Cnt_a"], kit.GATE_LENGTH
    half = template.RAIL_WIDTH / 2
    gap = gate_l / 2 + r["Gat_d"]
    clear = gate_l / 2 + r["Cnt_f"] + cont / 2
    sites = [(k + 0.5) * template.SITE_WIDTH for k in range(round(d.width / template.SITE_WIDTH))]
    for net, y in template.rails("double"):
        d.box(net, "Metal1", 0, y - half, d.width, y + half)
        crossed = sorted(lines) if net == "VDD" else []
        edges = [0, *(snap(line + side * gap) for line in crossed for side in (-1, 1)), d.width]

        # Tie pieces shorter than a site are left out. Such a piece holds one
        # contact at most and falls under Act.d (0.122 um2), and a piece with
        # no contact is an unrelated N+ Activ under NBL.e.
        for x0, x1 in zip(edges[::2], edges[1::2]):
            contacts = [x for x in sites
                        if x0 + r["Cnt_c"] <= x - cont / 2 + 1e-9
                        and x + cont / 2 <= x1 - r["Cnt_c"] + 1e-9
                        and all(abs(x - line) >= clear - 1e-9 for line in crossed)]
            if not contacts or x1 - x0 < template.SITE_WIDTH - 1e-9:
                continue
            d.box(net, "Activ", x0, y - template.TIE_ACTIV_HALF, x1, y + template.TIE_ACTIV_HALF)
            for x in contacts:
                d.box(net, "Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)

        if net == "VSS":
            reach = r["pSD_c1"]
            d.box(net, "pSD", -reach, y - template.TIE_PSD_HALF, d.width + reach,
                  y + template.TIE_PSD_HALF)
        else:
            d.box(net, "nSD", 0, y - template.TIE_NSD_HALF, d.width, y + template.TIE_NSD_HALF)


# ---- the crossing, for the block flow ---------------------------------------

def crossing_x(gds_path):
    """x in um of the centre of the one poly line that crosses the middle rail of the
    drawn cell, which the block flow places under a power strap."""
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutError(f"{path} not found; draw {phasegen.NAME} first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LayoutError(f"{path} cannot be read: {err}")
    top = layout.cell(phasegen.NAME)
    index = layout.find_layer(*kit.LAYERS["GatPoly"])
    if top is None or index is None:
        raise LayoutError(f"{path} holds no {phasegen.NAME} with GatPoly")
    band = db.Box(top.bbox().left, round((MIDDLE - 0.01) / layout.dbu), top.bbox().right,
                  round((MIDDLE + 0.01) / layout.dbu))
    lines = [polygon.bbox() for polygon in
             (db.Region(top.begin_shapes_rec(index)) & db.Region(band)).merged().each()]
    if len(lines) != 1:
        raise LayoutError(f"{path}: {len(lines)} poly lines cross the middle rail of "
                          f"{phasegen.NAME}, not one")
    return round(lines[0].center().x * layout.dbu, 3)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = (f"usage: python -m edge_predict_sizer.phaselayout GDS\n"
             f"Print the x in um of the poly line that crosses the middle rail of "
             f"{phasegen.NAME} in GDS.")
    if argv in (["-h"], ["--help"]):
        print(usage)
        return 0
    if len(argv) != 1 or argv[0].startswith("-"):
        print(usage, file=sys.stderr)
        return 2
    try:
        print(f"{crossing_x(argv[0]):.3f}")
    except LayoutError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
