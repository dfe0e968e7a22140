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


# ---- strip ordering -------------------------------------------------------

def _chains(devices):
    """Column nets of devices placed in this order, for every flip that joins them."""
    for flips in itertools.product((False, True), repeat=len(devices)):
        ends = [(d.source, d.drain) if f else (d.drain, d.source) for d, f in zip(devices, flips)]
        if all(a[1] == b[0] for a, b in zip(ends, ends[1:])):
            yield [ends[0][0]] + [e[1] for e in ends]


def order_strips(cell):
    """Gate order shared by both strips, with the column nets of each strip.

    Every gate signal drives one nMOS and one pMOS.  The n strip must end on
    Y at its right-hand column, and an inner net may take one column only,
    because inner nets are joined in diffusion and never in metal.
    """
    by_gate = {}
    for d in cell.devices:
        by_gate.setdefault(d.gate, {}).setdefault(d.kind, []).append(d)
    for gate, kinds in by_gate.items():
        if len(kinds.get("n", [])) != 1 or len(kinds.get("p", [])) != 1:
            raise LayoutError(f"{cell.name}: gate {gate} must drive one nMOS and one pMOS")
    rails = {"Y", "VDD", "VSS"}
    best = None
    for gates in itertools.permutations(sorted(by_gate)):
        for n_cols in _chains([by_gate[g]["n"][0] for g in gates]):
            if n_cols[-1] != "Y" or n_cols.count("Y") != 1:
                continue
            for p_cols in _chains([by_gate[g]["p"][0] for g in gates]):
                inner = [net for net in n_cols + p_cols if net not in rails]
                if len(inner) != len(set(inner)):
                    continue
                score = (p_cols.count("Y"), p_cols[-1] != "Y")
                if best is None or score < best[0]:
                    best = (score, gates, n_cols, p_cols)
    if best is None:
        raise LayoutError(f"{cell.name}: no gate order gives unbroken strips with Y at the end")
    return best[1:]


# ---- drawing --------------------------------------------------------------

def draw(cell, rules=None):
    """Draw a single-height cell; returns a Drawing in um."""
    if cell.spec.height != "single":
        raise LayoutError(f"{cell.name}: only single-height cells are drawn so far")
    r = rules or kit.load_rules()
    check_widths(cell, r)
    gates, n_cols, p_cols = order_strips(cell)
    n_dev = {d.gate: d for d in cell.devices if d.kind == "n"}
    p_dev = {d.gate: d for d in cell.devices if d.kind == "p"}
    n_wide = max(n_dev.values(), key=lambda dev: dev.w)
    p_wide = max(p_dev.values(), key=lambda dev: dev.w)

    # column pitch: contact, two contact-to-gate spaces, gate
    cont = r["Cnt_a"]
    gate_l = kit.GATE_LENGTH
    pitch = snap(cont + 2 * r["Cnt_f"] + gate_l)
    end_cap = cont / 2 + r["Cnt_c"]
    pad_w, pad_h = 0.31, 0.30
    out_w = 0.26
    out_gap = snap(cont / 2 + r["M1_b"] + out_w / 2 - 0.05)

    # vertical plan
    height = template.SINGLE_HEIGHT
    n_bot = snap(template.TIE_PSD_HALF + r["pSD_j"])
    p_top = snap(height - template.TIE_ACTIV_HALF - r["pSD_d1"] - r["pSD_i"])
    n_top = snap(n_bot + max(d.w for d in n_dev.values()))
    n_m1_top = snap(n_top - r["Cnt_c"] + r["M1_c1"])
    pad_y = snap(n_m1_top + r["M1_b"] + pad_h / 2)
    run_bot = snap(pad_y + pad_h / 2 + r["M1_b"])
    run_top = snap(run_bot + r["M1_a"])
    p_bot_max = snap(run_top + r["M1_b"] + r["M1_c1"] - r["Cnt_c"])
    p_bot = snap(p_top - max(d.w for d in p_dev.values()))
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
    columns = len(gates) + 1
    extent = side + end_cap + (columns - 1) * pitch + out_gap + out_w / 2 + template.PIN_KEEPOUT
    width = template.snap_width(extent)
    x0 = snap(side + end_cap + (width - extent) / 2)
    col_x = [snap(x0 + i * pitch) for i in range(columns)]
    gate_x = [snap(x + pitch / 2) for x in col_x[:-1]]
    out_x = snap(col_x[-1] + out_gap)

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

    # diffusion strips, bottom-aligned for n and top-aligned for p
    for i, g in enumerate(gates):
        left = col_x[i] - (end_cap if i == 0 else 0)
        right = col_x[i + 1] + (end_cap if i == len(gates) - 1 else 0)
        d.box("", "Activ", left, n_bot, right, n_bot + n_dev[g].w)
        d.box("", "Activ", left, p_top - p_dev[g].w, right, p_top)

    # gates with their contact pads
    for i, g in enumerate(gates):
        gx = gate_x[i]
        d.box(g, "GatPoly", gx - gate_l / 2, n_bot - r["Gat_c"], gx + gate_l / 2, p_top + r["Gat_c"])
        poly_half = cont / 2 + r["Cnt_d"]
        d.box(g, "GatPoly", gx - poly_half, pad_y - poly_half, gx + poly_half, pad_y + poly_half)
        d.box(g, "Cont", gx - cont / 2, pad_y - cont / 2, gx + cont / 2, pad_y + cont / 2)
        d.box(g, "Metal1", gx - pad_w / 2, pad_y - pad_h / 2, gx + pad_w / 2, pad_y + pad_h / 2)

    # diffusion contacts and their metal
    n_span = [(min(n_dev[g].w for g in gates[max(i - 1, 0):i + 1])) for i in range(columns)]
    p_span = [(min(p_dev[g].w for g in gates[max(i - 1, 0):i + 1])) for i in range(columns)]
    p_run_left = None
    for i, x in enumerate(col_x):
        net = n_cols[i]
        if net in ("VSS", "Y"):
            lo, hi = _contacts(d, r, net, x, n_bot, n_bot + n_span[i])
            if net == "VSS":
                d.box(net, "Metal1", x - cont / 2, 0, x + cont / 2, hi)
            else:
                d.box(net, "Metal1", x - cont / 2, lo, out_x + out_w / 2, hi)
                d.box(net, "Metal1", out_x - out_w / 2, lo, out_x + out_w / 2, run_top)
        net = p_cols[i]
        lo, hi = _contacts(d, r, net, x, p_top - p_span[i], p_top)
        if net == "VDD":
            d.box(net, "Metal1", x - cont / 2, lo, x + cont / 2, height)
        elif net == "Y":
            d.box(net, "Metal1", x - cont / 2, run_bot, x + cont / 2, hi)
            p_run_left = x if p_run_left is None else p_run_left
        else:
            raise LayoutError(f"{cell.name}: p column {i} on inner net {net} is not drawn yet")
    if p_run_left is not None:
        d.box("Y", "Metal1", p_run_left - cont / 2, run_bot, out_x + out_w / 2, run_top)

    # pin labels
    for i, g in enumerate(gates):
        d.label(g, gate_x[i], pad_y)
    d.label("Y", out_x, pad_y)
    d.label("VSS", width / 2, 0)
    d.label("VDD", width / 2, height)

    template.check_keepout(width, d.shapes)
    return d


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


def _contacts(d, r, net, x, lo, hi):
    """A column of diffusion contacts; returns the y span of its metal."""
    cont, space = r["Cnt_a"], r["Cnt_b"]
    room = hi - lo - 2 * r["Cnt_c"]
    count = int((room + space) // (cont + space) + 1e-9)
    if count < 1:
        raise LayoutError(f"{d.name}: diffusion of {hi - lo:.3f} um holds no contact")
    stack = count * cont + (count - 1) * space
    y = snap((lo + hi - stack) / 2)
    for k in range(count):
        yk = y + k * (cont + space)
        d.box(net, "Cont", x - cont / 2, yk, x + cont / 2, yk + cont)
    return snap(y - r["M1_c1"]), snap(y + stack + r["M1_c1"])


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
