# ---------------------------------------------------------------------------
# layout.py : single-height OPL cell layout from the circuit
# ---------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

from . import kit, template


class LayoutError(Exception):
    pass


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


@dataclass
class Drawing:
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)   # (net, layer, x0, y0, x1, y1)
    labels: list = field(default_factory=list)   # (text, x, y)

    def box(self, net, layer, x0, y0, x1, y1):
        if layer not in kit.LAYERS:
            raise LayoutError(f"unknown layer {layer}")
        self.shapes.append((net, layer, snap(min(x0, x1)), snap(min(y0, y1)),
                            snap(max(x0, x1)), snap(max(y0, y1))))

    def label(self, text, x, y):
        self.labels.append((text, snap(x), snap(y)))


# ---- placement ------------------------------------------------------------

RAILS = {"n": "VSS", "p": "VDD"}


@dataclass
class Column:
    pos: int            # x in half pitches from the first column
    net: str
    span: float = 0.0   # height of the diffusion beside the column


@dataclass
class Track:
    net: str
    side: str           # "rail" or "inner" half of the strip
    first: int          # first and last column joined; the n strip's Y runs
    last: int           # on to the output, past the last column
    trivial: bool = False
    depth: tuple = ()   # metal, in um from the rail-side edge of the strip


@dataclass
class Wire:
    lo: float           # contact window, in um from the rail-side edge
    hi: float
    align: str          # "rail", "inner" or "centre"
    inward: bool        # Y strapped across the strip to the Y run


@dataclass
class Strip:
    kind: str
    columns: list       # Column, left to right
    devices: list       # (device, left column, right column)
    islands: list       # (first column, last column)
    tracks: list = field(default_factory=list)
    wires: dict = field(default_factory=dict)

    @property
    def nets(self):
        return [c.net for c in self.columns]


@dataclass
class Placement:
    gates: tuple
    positions: list     # x of each gate in half pitches
    n: Strip
    p: Strip


def _ends(devices, flips):
    return [(d.source, d.drain) if f else (d.drain, d.source) for d, f in zip(devices, flips)]


def _breaks(ends):
    return {i for i in range(len(ends) - 1) if ends[i][1] != ends[i + 1][0]}


def _strip(kind, devices, ends, breaks):
    """Columns of one strip, shared between devices and doubled at its breaks."""
    columns = [Column(0, ends[0][0])]
    placed, islands, first = [], [], 0
    for i, device in enumerate(devices):
        left = len(columns) - 1
        columns.append(Column(0, ends[i][1]))
        if i in breaks:
            islands.append((first, len(columns) - 1))
            columns.append(Column(0, ends[i + 1][0]))
            first = len(columns) - 1
        placed.append((device, left, left + 1))
    islands.append((first, len(columns) - 1))
    for index, column in enumerate(columns):
        column.span = min(d.w for d, left, right in placed if index in (left, right))
    return Strip(kind, columns, placed, islands)


def _position(strip, positions, gaps):
    """x of every column in half pitches, once the gate positions are known."""
    columns, devices = strip.columns, strip.devices
    columns[0].pos = positions[0] - 1
    for i, (_, _, right) in enumerate(devices):
        if i + 1 < len(devices) and devices[i + 1][1] != right:
            columns[right].pos = positions[i] + 1
            columns[right + 1].pos = positions[i + 1] - 1
        else:
            columns[right].pos = positions[i] + (2 if i in gaps else 1)


def route(strip, rules):
    """Metal1 plan of one strip, or None where the strip cannot be wired.

    A net that takes several columns is joined by a bar over a row of
    contacts, either the row nearest the rail or the row nearest the middle of
    the cell.  A column that a bar of another net crosses keeps its contacts
    clear of that bar; a rail column must still reach its rail, and a Y column
    of the p strip that is strapped to the Y run must still reach it.
    """
    rail = RAILS[strip.kind]
    nets = strip.nets
    choices = [[(net, "rail"), (net, "inner")] for net in dict.fromkeys(nets)
               if net not in (rail, "Y") and nets.count(net) > 1]
    if strip.kind == "n":
        choices.append([("Y", "inner")])
    elif nets.count("Y") > 1:
        choices.append([("Y", None), ("Y", "rail"), ("Y", "inner")])
    best = None
    for combination in itertools.product(*choices):
        plan = _plan(strip, rules, [c for c in combination if c[1]])
        if plan and (best is None or plan[2] < best[2]):
            best = plan
    return best


def _plan(strip, rules, assignment):
    rail = RAILS[strip.kind]
    nets = strip.nets
    count = len(nets)
    edge, cont = rules["Cnt_c"], rules["Cnt_a"]
    cap, space = rules["M1_c1"], rules["M1_b"]

    tracks = []
    for net, side in assignment:
        where = [i for i, other in enumerate(nets) if other == net]
        last = count if strip.kind == "n" and net == "Y" else where[-1]
        inside = [i for i in range(where[0] + 1, min(last, count)) if nets[i] != net]
        tracks.append(Track(net, side, where[0], last, trivial=side == "inner" and not inside))
    for a, b in itertools.combinations(tracks, 2):
        if a.side == b.side and not (a.last < b.first or b.last < a.first):
            return None

    # rows of the bars
    rail_row = (snap(edge - cap), snap(edge + cont + cap))
    for track in tracks:
        if track.side == "rail":
            track.depth = rail_row
        elif not track.trivial:
            top = min(strip.columns[i].span for i in range(track.first, min(track.last, count - 1) + 1)
                      if nets[i] == track.net) - edge
            track.depth = (snap(top - cont - cap), snap(top + cap))
            if track.depth[0] < rail_row[1] + space - 1e-6 and any(
                    other.side == "rail" and not (other.last < track.first or track.last < other.first)
                    for other in tracks):
                return None

    # contact window of every column
    wires, crossings = {}, 0
    for i, column in enumerate(strip.columns):
        net = column.net
        own = next((track for track in tracks if track.net == net), None)
        over = {side: [t for t in tracks if t.side == side and t.net != net and t.first < i < t.last]
                for side in ("rail", "inner")}
        crossings += len(over["rail"]) + len(over["inner"])
        if not (net == rail or own or (strip.kind == "p" and net == "Y")):
            continue

        lo, hi = edge, snap(column.span - edge)
        if over["rail"]:
            if net == rail:
                return None
            lo = snap(rail_row[1] + space + cap)
        if over["inner"]:
            hi = min(hi, snap(min(t.depth[0] for t in over["inner"]) - space - cap))
        if hi - lo < cont - 1e-6:
            return None

        if net == rail:
            align = "rail" if over["inner"] else "centre"
        elif own and own.side == "rail":
            align = "rail"
        elif own and not own.trivial:
            align = "inner"
        else:
            align = "centre"
        inward = strip.kind == "p" and net == "Y" and not over["inner"]
        if strip.kind == "p" and net == "Y" and own is None and not inward:
            return None
        wires[i] = Wire(lo, hi, align, inward)
    if strip.kind == "p" and not any(w.inward for w in wires.values()):
        return None

    score = (sum(1 for t in tracks if not t.trivial), crossings)
    return tracks, wires, score


def place(cell, rules=None):
    """Gate order and the wired columns of both strips, fewest columns first.

    Every gate signal drives one nMOS and one pMOS, placed one above the other
    on a shared gate.  A strip breaks its diffusion where two neighbouring
    devices share no net, and the other strip then runs on under a doubled
    pitch, so both keep their gates in line.
    """
    r = rules or kit.load_rules()
    by_gate = {}
    for d in cell.devices:
        by_gate.setdefault(d.gate, {}).setdefault(d.kind, []).append(d)
    for gate, kinds in by_gate.items():
        if len(kinds.get("n", [])) != 1 or len(kinds.get("p", [])) != 1:
            raise LayoutError(f"{cell.name}: gate {gate} must drive one nMOS and one pMOS")

    # strip options of every gate order, by the breaks they need
    orders = []
    for gates in itertools.permutations(sorted(by_gate)):
        options = {}
        for kind in ("n", "p"):
            devices = [by_gate[g][kind][0] for g in gates]
            ends = dict.fromkeys(tuple(_ends(devices, flips))
                                 for flips in itertools.product((False, True), repeat=len(gates)))
            options[kind] = [(e, _breaks(e), devices) for e in ends]
        orders.append((gates, options))

    # Wiring is tried on the fewest breaks first, because it is the slow part.
    routed = {}

    def wired(gates, kind, ends, breaks, devices):
        key = (gates, kind, ends)
        if key not in routed:
            strip = _strip(kind, devices, ends, breaks)
            plan = route(strip, r)
            routed[key] = (strip, plan) if plan else None
        return routed[key]

    best = None
    for allowed in range(len(by_gate)):
        for gates, options in orders:
            n_options = [(b, wired(gates, "n", e, b, devs)) for e, b, devs in options["n"]
                         if len(b) <= allowed]
            p_options = [(b, wired(gates, "p", e, b, devs)) for e, b, devs in options["p"]
                         if len(b) <= allowed]
            for n_breaks, n_wired in n_options:
                for p_breaks, p_wired in p_options:
                    gaps = n_breaks | p_breaks
                    if not n_wired or not p_wired or len(gaps) > allowed:
                        continue
                    (n, n_plan), (p, p_plan) = n_wired, p_wired
                    score = (n_plan[2][0] + p_plan[2][0], n_plan[2][1] + p_plan[2][1],
                             n.nets.count("Y") + p.nets.count("Y"), p.nets[-1] != "Y")
                    if best is None or score < best[0]:
                        best = (score, gates, gaps, (n, n_plan), (p, p_plan))
        if best:
            break
    if best is None:
        need = snap(2 * r["Cnt_c"] + 2 * r["Cnt_a"] + 2 * r["M1_c1"] + r["M1_b"])
        narrow = [min((d for d in cell.devices if d.kind == kind), key=lambda d: d.w)
                  for kind in ("n", "p")]
        raise LayoutError(
            f"{cell.source}: {cell.name}: no gate order gives strips that can be wired in "
            f"Metal1; where a strip joins an inner net as well as Y, the devices beside its Y "
            f"columns must be at least {need:g} um wide, and the narrowest are "
            f"{_size(cell, narrow[0])} and {_size(cell, narrow[1])}")

    _, gates, gaps, *strips = best
    positions = [1]
    for i in range(len(gates) - 1):
        positions.append(positions[-1] + (4 if i in gaps else 2))
    for strip, (tracks, wires, _) in strips:
        _position(strip, positions, gaps)
        strip.tracks, strip.wires = tracks, wires
    return Placement(gates, positions, strips[0][0], strips[1][0])


def order_strips(cell):
    """Gate order with the column nets of the n and p strips."""
    placement = place(cell)
    return placement.gates, placement.n.nets, placement.p.nets


# ---- drawing --------------------------------------------------------------

def draw(cell, rules=None):
    """Draw a single-height cell; returns a Drawing in um."""
    if cell.spec.height != "single":
        raise LayoutError(f"{cell.name}: only single-height cells are drawn so far")
    r = rules or kit.load_rules()
    check_widths(cell, r)
    placement = place(cell, r)
    gates = placement.gates
    n_wide, p_wide = (max((dev for dev in cell.devices if dev.kind == kind), key=lambda dev: dev.w)
                      for kind in ("n", "p"))

    # column pitch: contact, two contact-to-gate spaces, gate
    cont = r["Cnt_a"]
    gate_l = kit.GATE_LENGTH
    pitch = snap(cont + 2 * r["Cnt_f"] + gate_l)
    half = snap(pitch / 2)
    end_cap = cont / 2 + r["Cnt_c"]
    pad_w, pad_h = 0.31, 0.30
    out_w = 0.26
    out_gap = snap(cont / 2 + r["M1_b"] + out_w / 2 - 0.05)

    # vertical plan
    height = template.SINGLE_HEIGHT
    n_bot = snap(template.TIE_PSD_HALF + r["pSD_j"])
    p_top = snap(height - template.TIE_ACTIV_HALF - r["pSD_d1"] - r["pSD_i"])
    n_top = snap(n_bot + n_wide.w)
    n_m1_top = snap(n_top - r["Cnt_c"] + r["M1_c1"])
    pad_y = snap(n_m1_top + r["M1_b"] + pad_h / 2)
    run_bot = snap(pad_y + pad_h / 2 + r["M1_b"])
    run_top = snap(run_bot + r["M1_a"])
    p_bot_max = snap(run_top + r["M1_b"] + r["M1_c1"] - r["Cnt_c"])
    p_bot = snap(p_top - p_wide.w)
    if p_bot < p_bot_max - 1e-6:
        raise LayoutError(
            f"{cell.source}: {_size(cell, n_wide)} and {_size(cell, p_wide)} do not fit one row; "
            f"the n strip ends at y = {n_top:.3f} and the p strip must start at or above "
            f"y = {p_bot_max:.3f}, so {n_wide.key} + {p_wide.key} must be at most "
            f"{p_top - p_bot_max + n_top - n_bot:.3f} um")
    well_bot = template.NWELL_BOTTOM
    if not n_top + r["NW_d"] <= well_bot <= p_bot - r["NW_c"]:
        raise LayoutError(
            f"{cell.source}: {_size(cell, n_wide)} and {_size(cell, p_wide)} put the strips at "
            f"y = {n_top:.3f} and {p_bot:.3f}, and the NWell edge at y = {well_bot} then breaks "
            f"NW.c or NW.d")
    psd_bot = snap((n_top + r["pSD_j"] + p_bot - r["pSD_i"]) / 2)

    # horizontal plan, centred in whole sites
    side = snap(r["Act_b"] / 2 + 0.005)
    last = max(placement.n.columns[-1].pos, placement.p.columns[-1].pos)
    extent = side + end_cap + last * half + out_gap + out_w / 2 + template.PIN_KEEPOUT
    width = template.snap_width(extent)
    x0 = snap(side + end_cap + (width - extent) / 2)
    gate_x = [snap(x0 + pos * half) for pos in placement.positions]
    out_x = snap(x0 + last * half + out_gap)

    d = Drawing(cell.name, width, height)
    d.box("", "prBoundary", 0, 0, width, height)
    _rails_and_ties(d, r)

    # Wells and implants reach past the sides above the p strip, because a lone
    # cell must enclose its own full-width ties and pMOS; in a row they merge.
    well_top = height + template.TIE_ACTIV_HALF + r["NW_e"]
    d.box("VDD", "NWell", -r["NW_e"], well_bot, width + r["NW_e"], well_top)
    psd_top = height - template.TIE_ACTIV_HALF - r["pSD_d1"]
    d.box("", "pSD", 0, psd_bot, width, psd_top)
    d.box("", "pSD", -r["pSD_c"], p_bot - r["pSD_c"], width + r["pSD_c"], psd_top)

    # diffusion, bottom-aligned for n and top-aligned for p; where a wider
    # device meets a narrower one, the wider reaches past the shared column to
    # keep Act.c beside its own gate
    step = max(0.0, snap(r["Act_c"] - (half - gate_l / 2)))
    for strip in (placement.n, placement.p):
        ends = {i for island in strip.islands for i in island}
        width_at = {}
        for device, left, right in strip.devices:
            width_at.setdefault(left, []).append(device.w)
            width_at.setdefault(right, []).append(device.w)
        for device, left, right in strip.devices:
            x_left = x0 + strip.columns[left].pos * half - (end_cap if left in ends else 0)
            x_right = x0 + strip.columns[right].pos * half + (end_cap if right in ends else 0)
            if left not in ends and device.w > min(width_at[left]):
                x_left -= step
            if right not in ends and device.w > min(width_at[right]):
                x_right += step
            if strip.kind == "n":
                d.box("", "Activ", x_left, n_bot, x_right, n_bot + device.w)
            else:
                d.box("", "Activ", x_left, p_top - device.w, x_right, p_top)

    # gates with their contact pads
    for g, gx in zip(gates, gate_x):
        d.box(g, "GatPoly", gx - gate_l / 2, n_bot - r["Gat_c"], gx + gate_l / 2, p_top + r["Gat_c"])
        poly_half = cont / 2 + r["Cnt_d"]
        d.box(g, "GatPoly", gx - poly_half, pad_y - poly_half, gx + poly_half, pad_y + poly_half)
        d.box(g, "Cont", gx - cont / 2, pad_y - cont / 2, gx + cont / 2, pad_y + cont / 2)
        d.box(g, "Metal1", gx - pad_w / 2, pad_y - pad_h / 2, gx + pad_w / 2, pad_y + pad_h / 2)

    # diffusion contacts and their metal
    out = (out_x, out_w)
    _wire(d, r, placement.n, lambda depth: n_bot + depth, x0, half, 0, run_top, out)
    _wire(d, r, placement.p, lambda depth: p_top - depth, x0, half, height, (run_bot, run_top), out)

    # pin labels
    for g, gx in zip(gates, gate_x):
        d.label(g, gx, pad_y)
    d.label("Y", out_x, pad_y)
    d.label("VSS", width / 2, 0)
    d.label("VDD", width / 2, height)

    template.check_keepout(width, d.shapes)
    return d


def _wire(d, r, strip, y, x0, half, rail_y, run, out):
    """Contacts, straps and bars of one strip; y maps depth into the strip to y."""
    cont, space, cap = r["Cnt_a"], r["Cnt_b"], r["M1_c1"]
    out_x, out_w = out

    def x(i):
        return snap(x0 + strip.columns[i].pos * half)

    # contacts
    stacks = {}
    for i, wire in strip.wires.items():
        count = int((wire.hi - wire.lo + space + 1e-6) // (cont + space))
        stack = count * cont + (count - 1) * space
        first = {"rail": wire.lo, "inner": wire.hi - stack}.get(wire.align,
                                                                (wire.lo + wire.hi - stack) / 2)
        first = snap(first)
        for k in range(count):
            depth = first + k * (cont + space)
            d.box(strip.columns[i].net, "Cont", x(i) - cont / 2, y(depth), x(i) + cont / 2,
                  y(depth + cont))
        stacks[i] = (snap(first - cap), snap(first + stack + cap))

    # trivial bars take the metal of their one stack
    for track in strip.tracks:
        if track.trivial:
            own = [stacks[i] for i in stacks if strip.columns[i].net == track.net]
            track.depth = (max(s[0] for s in own), min(s[1] for s in own))

    # straps
    rail = RAILS[strip.kind]
    run_left = None
    for i, (near, far) in stacks.items():
        net = strip.columns[i].net
        own = next((t for t in strip.tracks if t.net == net), None)
        if net == rail:
            d.box(net, "Metal1", x(i) - cont / 2, rail_y, x(i) + cont / 2, y(far))
            continue
        if own and not own.trivial:
            near, far = min(near, own.depth[0]), max(far, own.depth[1])
            d.box(net, "Metal1", x(i) - cont / 2, y(near), x(i) + cont / 2, y(far))
        if strip.wires[i].inward:
            d.box(net, "Metal1", x(i) - cont / 2, run[0], x(i) + cont / 2, y(near))
            run_left = x(i) if run_left is None else run_left

    # bars
    for track in strip.tracks:
        left = x(track.first) - cont / 2
        right = out_x + out_w / 2 if track.last == len(strip.columns) else x(track.last) + cont / 2
        d.box(track.net, "Metal1", left, y(track.depth[0]), right, y(track.depth[1]))
        if track.last == len(strip.columns):
            d.box(track.net, "Metal1", out_x - out_w / 2, y(track.depth[0]), out_x + out_w / 2, run)

    # Y run of the p strip
    if run_left is not None:
        d.box("Y", "Metal1", run_left - cont / 2, run[0], out_x + out_w / 2, run[1])


def _size(cell, device):
    return f"{cell.name}.{device.key} = {device.w:g} um"


def check_widths(cell, rules):
    """Every width on the grid and wide enough for a diffusion contact."""
    grid = rules["grid"]
    least = snap(rules["Cnt_a"] + 2 * rules["Cnt_c"])
    for device in cell.devices:
        if abs(device.w / grid - round(device.w / grid)) > 1e-6:
            raise LayoutError(f"{cell.source}: {_size(cell, device)} is off the {grid:g} um "
                              f"drawing grid")
        if device.w < least - 1e-9:
            raise LayoutError(f"{cell.source}: {_size(cell, device)} is narrower than the "
                              f"{least:g} um that holds a diffusion contact (Cnt.a and Cnt.c)")


def _rails_and_ties(d, r):
    cont = r["Cnt_a"]
    half = template.RAIL_WIDTH / 2
    for net, y in template.rails("single"):
        d.box(net, "Metal1", 0, y - half, d.width, y + half)
        d.box(net, "Activ", 0, y - template.TIE_ACTIV_HALF, d.width, y + template.TIE_ACTIV_HALF)
        if net == "VSS":
            reach = r["pSD_c1"]
            d.box(net, "pSD", -reach, y - template.TIE_PSD_HALF, d.width + reach, y + template.TIE_PSD_HALF)
        else:
            d.box(net, "nSD", 0, y - template.TIE_NSD_HALF, d.width, y + template.TIE_NSD_HALF)
        sites = round(d.width / template.SITE_WIDTH)
        for k in range(sites):
            x = (k + 0.5) * template.SITE_WIDTH
            d.box(net, "Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)


# ---- GDS ------------------------------------------------------------------

def write_gds(drawings, folder):
    """Write each drawing to folder/NAME.gds with gdsfactory and the kit's layer names."""
    import gdsfactory as gf
    from ihp import LAYER, PDK

    PDK.activate()

    layer_names = {
        "Activ": "Activdrawing", "GatPoly": "GatPolydrawing", "Cont": "Contdrawing",
        "nSD": "nSDdrawing", "Metal1": "Metal1drawing", "Metal1.pin": "Metal1pin",
        "Metal1.text": "Metal1text", "Metal2": "Metal2drawing", "pSD": "pSDdrawing",
        "Via1": "Via1drawing", "NWell": "NWelldrawing", "prBoundary": "prBoundarydrawing",
    }
    layers = {}
    for name, ihp_name in layer_names.items():
        layer = getattr(LAYER, ihp_name)
        pair = (int(layer.layer), int(layer.datatype))
        if pair != kit.LAYERS[name]:
            raise LayoutError(f"ihp-gdsfactory puts {name} on {pair}, the kit on {kit.LAYERS[name]}")
        layers[name] = layer

    paths = []
    for drawing in drawings:
        component = gf.Component(drawing.name)
        for _, layer, x0, y0, x1, y1 in drawing.shapes:
            component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layers[layer])
        for text, x, y in drawing.labels:
            component.add_label(text, position=(x, y), layer=layers["Metal1.text"])
        path = folder / f"{drawing.name}.gds"
        component.write_gds(path, with_metadata=False)
        paths.append(path)

        # free the name, so the same process can draw the cell again
        component.delete()
    return paths
