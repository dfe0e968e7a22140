# ---------------------------------------------------------------------------
# layout.py : single-height OPL cell layout from the circuit
# ---------------------------------------------------------------------------

import ast
import importlib.util
import itertools
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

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

# bar rows of a strip, from the rail side toward the middle of the cell
SIDES = ("rail", "inner")

# gate pads, the pins of the inputs
PAD_W = 0.31
PAD_H = 0.30


@dataclass
class Column:
    pos: int            # x in half pitches from the first column
    net: str
    span: float = 0.0   # diffusion beside the column, from base to span in um
    base: float = 0.0   # from the rail-side edge of the strip


@dataclass
class Track:
    net: str
    side: str           # "rail" or "inner" row of the strip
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
    devices: list       # (Finger, left column, right column)
    islands: list       # (first column, last column)
    tracks: list = field(default_factory=list)
    wires: dict = field(default_factory=dict)
    height: float = 0.0 # metal, from the rail-side edge of the diffusion

    @property
    def nets(self):
        return [c.net for c in self.columns]


@dataclass
class Finger:
    device: object
    slot: int           # poly line, from 0 at the left
    w: float
    base: float = 0.0   # rail-side edge of its diffusion, from the strip's edge


@dataclass
class Placement:
    gates: tuple
    slots: list         # gate of every poly line, left to right
    positions: list     # x of each poly line in half pitches
    n: Strip
    p: Strip


class RowError(LayoutError):
    """Both strips wire, but no pair of them fits one row; p_room is the pMOS
    finger limit that the least n strip leaves."""

    def __init__(self, message, p_room):
        super().__init__(message)
        self.p_room = p_room


def _fingers(gates, devices, first):
    """Fingers of one strip in gate order.

    A device takes the first poly lines of its gate; where the other strip's
    device has more fingers, this strip's diffusion runs on under the rest.
    """
    fingers = []
    for gate, device in zip(gates, devices):
        width = finger_width(device)
        fingers.extend(Finger(device, first[gate] + k, width) for k in range(device.fingers))
    return fingers


def _orientations(devices):
    """Both (left, right) net sequences of every device's fingers, unflipped
    first; fingers of one device alternate their ends, so neighbours share a
    column."""
    both = []
    for device in devices:
        ways = []
        for a, b in ((device.drain, device.source), (device.source, device.drain)):
            ways.append(tuple((a, b) if k % 2 == 0 else (b, a) for k in range(device.fingers)))
        both.append(ways)
    return both


def _breaks(ends):
    return {i for i in range(len(ends) - 1) if ends[i][1] != ends[i + 1][0]}


def _gaps(fingers, breaks):
    """Poly lines after which a break needs a doubled pitch in both strips.

    A break under an empty poly line of its strip has that pitch already.
    """
    return {fingers[i].slot for i in breaks if fingers[i + 1].slot == fingers[i].slot + 1}


def _strip(kind, fingers, ends, breaks, lift=None):
    """Columns of one strip, shared between fingers and doubled at its breaks.

    With lift, every finger narrower than lift is drawn with its far edge at
    lift um from the strip's rail-side edge, which clears room for a rail-row
    bar under its contacts.  A lifted finger then lies within the diffusion of
    any wider neighbour.
    """
    if lift:
        fingers = [Finger(f.device, f.slot, f.w, snap(max(0.0, lift - f.w))) for f in fingers]
    columns = [Column(0, ends[0][0])]
    placed, islands, first = [], [], 0
    for i, finger in enumerate(fingers):
        left = len(columns) - 1
        columns.append(Column(0, ends[i][1]))
        if i in breaks:
            islands.append((first, len(columns) - 1))
            columns.append(Column(0, ends[i + 1][0]))
            first = len(columns) - 1
        placed.append((finger, left, left + 1))
    islands.append((first, len(columns) - 1))
    beside = [[] for _ in columns]
    for finger, left, right in placed:
        beside[left].append(finger)
        beside[right].append(finger)
    for column, near in zip(columns, beside):
        column.base = max(f.base for f in near)
        column.span = min(snap(f.base + f.w) for f in near)
    return Strip(kind, columns, placed, islands)


def _position(strip, positions):
    """x of every column in half pitches, once the poly lines are placed."""
    columns, fingers = strip.columns, strip.devices
    columns[0].pos = positions[fingers[0][0].slot] - 1
    for i, (finger, _, right) in enumerate(fingers):
        here = positions[finger.slot]
        if i + 1 == len(fingers):
            columns[right].pos = here + 1
            continue
        after, left = fingers[i + 1][0], fingers[i + 1][1]
        there = positions[after.slot]
        if left != right:
            columns[right].pos = here + 1
            columns[left].pos = there - 1
        else:
            columns[right].pos = (here + there) // 2


# plans of strips already routed, by their columns and options, and the net
# sequences that no width can wire; a scan over widths meets the same strips
# again and again
ROUTES = {}
ROUTES_KEPT = 200000
POSSIBLE = {}
ROOMY = 100.0
ROUTE_RULES = ("Cnt_a", "Cnt_c", "M1_a", "M1_b", "M1_c1", "M1_e", "pSD_j")


def _rule_key(rules):
    return tuple(rules[name] for name in ROUTE_RULES)


def _nets(ends, breaks):
    """Column nets of a strip from the ends of its fingers."""
    nets = [ends[0][0]]
    for i, (_, right) in enumerate(ends):
        nets.append(right)
        if i in breaks:
            nets.append(ends[i + 1][0])
    return tuple(nets)


def possible(kind, nets, rules, level=1):
    """False where no bar plan of the level wires these column nets even with
    unlimited diffusion and row height, so that no width can.

    Every contact window only grows with the diffusion and the rows only move
    apart with the height, so a plan that fails here fails at every size.
    """
    key = (kind, tuple(nets), level, _rule_key(rules))
    if key not in POSSIBLE:
        strip = Strip(kind, [Column(0, net, ROOMY) for net in nets], [], [])
        POSSIBLE[key] = _route(strip, rules, ROOMY, level > 0) is not None
    return POSSIBLE[key]


def route(strip, rules, height=None, partial=False):
    """Metal1 plan of one strip, or None where the strip cannot be wired.

    A net that takes several columns is joined by a bar over a row of
    contacts, either the row nearest the rail or the row nearest the middle of
    the cell.  A column that a bar of another net crosses keeps its contacts
    clear of that bar; a rail column must still reach its rail, and a Y column
    of the p strip that is strapped to the Y run must still reach it.  The n
    strip's Y bar runs on to the output column, on the inner row where it can
    and otherwise on the rail row, where it must pass no rail column.

    Given a metal height, the rows move apart for fingers too narrow to hold
    both: the rail row to M1.e from the rail, outside the diffusion, and the
    inner row to that height, which may lie past the diffusion.  With partial,
    the p strip's Y bar may join only a run of its Y columns, and the others
    are strapped to the Y run.
    """
    key = (strip.kind, tuple((c.net, c.span, c.base) for c in strip.columns), height, partial,
           _rule_key(rules))
    if key not in ROUTES:
        if len(ROUTES) >= ROUTES_KEPT:
            ROUTES.clear()
        ROUTES[key] = _route(strip, rules, height, partial)
    plan = ROUTES[key]
    if plan is None:
        return None
    tracks, wires, score = plan
    return [replace(t) for t in tracks], dict(wires), score


def _route(strip, rules, height, partial):
    rail = RAILS[strip.kind]
    nets = strip.nets
    count = len(nets)
    choices = []
    for net in dict.fromkeys(nets):
        where = [i for i, other in enumerate(nets) if other == net]
        if net not in (rail, "Y") and len(where) > 1:
            choices.append([(net, side, where[0], where[-1]) for side in SIDES])
    ys = [i for i, net in enumerate(nets) if net == "Y"]
    if strip.kind == "p":
        if len(ys) > 1:
            runs = [(ys[0], ys[-1])]
            if partial:
                runs += [(ys[a], ys[b]) for a in range(len(ys)) for b in range(a + 1, len(ys))
                         if (a, b) != (0, len(ys) - 1)]
            choices.append([None, *(("Y", side, a, b) for a, b in runs for side in SIDES)])
        return _best(strip, rules, choices, height)
    return (_best(strip, rules, [*choices, [("Y", "inner", ys[0], count)]], height)
            or _best(strip, rules, [*choices, [("Y", "rail", ys[0], count)]], height))


def _best(strip, rules, choices, height):
    best = None
    for combination in itertools.product(*choices):
        plan = _plan(strip, rules, [c for c in combination if c], height)
        if plan and (best is None or plan[2] < best[2]):
            best = plan
    return best


def _overlap(bars):
    """True where two bars of one row share a column."""
    for k, (_, side, first, last) in enumerate(bars):
        for _, other, a, b in bars[k + 1:]:
            if side == other and not (last < a or b < first):
                return True
    return False


def _plan(strip, rules, assignment, height=None):
    rail = RAILS[strip.kind]
    nets = strip.nets
    count = len(nets)
    edge, cont = rules["Cnt_c"], rules["Cnt_a"]
    cap, space = rules["M1_c1"], rules["M1_b"]
    if _overlap(assignment):
        return None

    tracks = []
    own = [None] * count
    over = {side: [[] for _ in range(count)] for side in SIDES}
    for net, side, first, last in assignment:
        inside = [i for i in range(first + 1, min(last, count)) if nets[i] != net]
        track = Track(net, side, first, last, trivial=side == "inner" and not inside)
        tracks.append(track)
        for i in inside:
            over[side][i].append(track)
        for i in range(first, min(last, count - 1) + 1):
            if nets[i] == net:
                own[i] = track

    # rows of the bars
    rail_row = (snap(edge - cap), snap(edge + cont + cap))
    if height is not None:
        rail_row = rail_row_apart(rules)
        inner_row = (snap(height - edge - cont - cap), snap(height - edge + cap))
    for track in tracks:
        if track.side == "rail":
            track.depth = rail_row
        elif not track.trivial:
            if height is None:
                top = min(strip.columns[i].span for i in range(track.first, min(track.last, count - 1) + 1)
                          if nets[i] == track.net) - edge
                track.depth = (snap(top - cont - cap), snap(top + cap))
            else:
                track.depth = inner_row
            if track.depth[0] < rail_row[1] + space - 1e-6 and any(
                    other.side == "rail" and not (other.last < track.first or track.last < other.first)
                    for other in tracks):
                return None

    # contact window of every column
    wires, crossings = {}, 0
    below = snap(rail_row[1] + space + cap)
    for i, column in enumerate(strip.columns):
        net = column.net
        rail_over, inner_over = over["rail"][i], over["inner"][i]
        crossings += len(rail_over) + len(inner_over)
        strapped = strip.kind == "p" and net == "Y"
        if not (net == rail or own[i] or strapped):
            continue

        lo, hi = snap(column.base + edge), snap(column.span - edge)
        if rail_over:
            if net == rail:
                return None
            lo = max(lo, below)
        if inner_over:
            hi = min(hi, snap(min(t.depth[0] for t in inner_over) - space - cap))
        if hi - lo < cont - 1e-6:
            return None

        if net == rail:
            align = "rail" if inner_over else "centre"
        elif own[i] and own[i].side == "rail":
            align = "rail"
        elif own[i] and not own[i].trivial:
            align = "inner"
        else:
            align = "centre"
        inward = strapped and not inner_over
        if strapped and own[i] is None and not inward:
            return None
        wires[i] = Wire(lo, hi, align, inward)
    if strip.kind == "p" and not any(w.inward for w in wires.values()):
        return None

    # a p strip's Y bar reaches the Y run through one of its own columns
    for track in tracks:
        if strip.kind == "p" and track.net == "Y" and not any(
                wires[i].inward for i in range(track.first, track.last + 1) if nets[i] == "Y"):
            return None

    score = (sum(1 for t in tracks if not t.trivial), crossings)
    return tracks, wires, score


def _wired(kind, fingers, ends, breaks, widest, deep, rules, level):
    """Strip and plan of one strip option, or None.

    Rows inside the diffusion are tried first, then rows apart.  Level 1 adds
    the p strip's partial Y bars and then lifted narrow fingers, so a strip
    that wires without them keeps its plan.
    """
    if not possible(kind, _nets(ends, breaks), rules, level):
        return None
    strip = _strip(kind, fingers, ends, breaks)
    strip.height = widest
    plan = route(strip, rules)
    if plan:
        return strip, plan
    strip.height = deep
    plan = route(strip, rules, deep)
    if plan:
        return strip, plan
    if level == 0:
        return None

    attempts = [(strip, None), (strip, deep)] if kind == "p" else []
    least = crossed_least(rules)
    if any(f.w < least for f in fingers):
        lifted = _strip(kind, fingers, ends, breaks, lift=least)
        attempts.append((lifted, max(deep, snap(max(c.base for c in lifted.columns)
                                                 + two_bars(rules)))))
    for candidate, height in attempts:
        plan = route(candidate, rules, height, partial=True)
        if plan:
            candidate.height = widest if height is None else height
            return candidate, plan
    return None


def place(cell, rules=None):
    """Fingers, gate order and wired strips of a cell, the widest n strip first.

    A cell that no gate order wires is folded again with a narrower n strip.
    Where that fails too, the search is repeated with the further wiring of
    level 1, and where only the row height is short, the pMOS are folded into
    narrower fingers.  The last failure is the one reported.
    """
    r = rules or kit.load_rules()
    error = None
    for level in (0, 1):
        for n_room in n_rooms(cell, r):
            p_room = None
            for _ in range(3):
                fold(cell, r, n_room, p_room)
                try:
                    return _place(cell, r, level)
                except RowError as err:
                    error = err
                    if p_room is not None and err.p_room >= p_room - 1e-9:
                        break
                    p_room = err.p_room
                except LayoutError as err:
                    error = err
                    break
    fold(cell, r)
    raise error


def _place(cell, r, level=0):
    """Gate order and the wired columns of both strips, fewest columns first.

    Every gate signal drives one nMOS and one pMOS, placed one above the other
    on shared poly lines, one line a finger of the device with more fingers.
    A strip breaks its diffusion where two neighbouring fingers share no net,
    and the other strip then runs on under a doubled pitch, so both keep
    their gates in line.
    """
    by_gate = {}
    for d in cell.devices:
        by_gate.setdefault(d.gate, {}).setdefault(d.kind, []).append(d)
    for gate, kinds in by_gate.items():
        if len(kinds.get("n", [])) != 1 or len(kinds.get("p", [])) != 1:
            raise LayoutError(f"{cell.name}: gate {gate} must drive one nMOS and one pMOS")
    lines = {g: max(kinds["n"][0].fingers, kinds["p"][0].fingers) for g, kinds in by_gate.items()}
    widest = {kind: max(finger_width(d) for d in cell.devices if d.kind == kind) for kind in "np"}
    deep = {kind: max(widest[kind], two_bars(r)) for kind in "np"}
    row = rooms(r)["row"]

    # strip options of every gate order, by the doubled pitches they need
    orders = []
    for gates in itertools.permutations(sorted(by_gate)):
        first = dict(zip(gates, itertools.accumulate((lines[g] for g in gates), initial=0)))
        options = {}
        for kind in ("n", "p"):
            devices = [by_gate[g][kind][0] for g in gates]
            fingers = _fingers(gates, devices, first)
            found = {}
            for ways in itertools.product(*_orientations(devices)):
                ends = tuple(itertools.chain.from_iterable(ways))
                if ends not in found:
                    breaks = _breaks(ends)
                    found[ends] = (fingers, breaks, _gaps(fingers, breaks))
            options[kind] = [(ends, *found[ends]) for ends in found]
        orders.append((gates, options))

    # Wiring is tried on the fewest gaps first, because it is the slow part.
    routed = {}

    def wired(gates, kind, ends, fingers, breaks):
        key = (gates, kind, ends)
        if key not in routed:
            routed[key] = _wired(kind, fingers, ends, breaks, widest[kind], deep[kind], r, level)
        return routed[key]

    # Each order keeps its wired options, taken up in order of their gaps.
    best, lowest = None, None
    most = sum(max(len(option[3]) for _, options in orders for option in options[kind])
               for kind in "np")
    queues = [{kind: sorted(enumerate(options[kind]), key=lambda option: len(option[1][3]))
               for kind in "np"} for _, options in orders]
    ready = [{"n": [], "p": []} for _ in orders]
    taken = [{"n": 0, "p": 0} for _ in orders]
    for allowed in range(most + 1):
        for k, (gates, _) in enumerate(orders):
            for kind in ("n", "p"):
                if kind == "p" and not ready[k]["n"]:
                    break
                queue = queues[k][kind]
                while taken[k][kind] < len(queue) and len(queue[taken[k][kind]][1][3]) <= allowed:
                    index, (e, f, b, g) = queue[taken[k][kind]]
                    taken[k][kind] += 1
                    result = wired(gates, kind, e, f, b)
                    if result:
                        ready[k][kind].append((index, g, result))
                        ready[k][kind].sort(key=lambda option: option[0])
            for _, n_gaps, n_wired in ready[k]["n"]:
                for _, p_gaps, p_wired in ready[k]["p"]:
                    gaps = n_gaps | p_gaps
                    if len(gaps) > allowed:
                        continue
                    (n, n_plan), (p, p_plan) = n_wired, p_wired
                    if n.height + p.height > row + 1e-6:
                        lowest = min(lowest or n.height, n.height)
                        continue
                    score = (n_plan[2][0] + p_plan[2][0], n_plan[2][1] + p_plan[2][1],
                             n.nets.count("Y") + p.nets.count("Y"), p.nets[-1] != "Y")
                    if best is None or score < best[0]:
                        best = (score, gates, gaps, (n, n_plan), (p, p_plan))
        if best:
            break
    if best is None and lowest is not None:
        raise RowError(
            f"{cell.source}: {cell.name}: the strips wire, but the least n strip takes "
            f"{lowest:g} um of the {row:g} um row, which leaves the pMOS fingers "
            f"{snap(row - lowest):g} um", snap(row - lowest))
    if best is None:
        least = crossed_least(r)
        narrow = [min((d for d in cell.devices if d.kind == kind), key=finger_width)
                  for kind in ("n", "p")]
        raise LayoutError(
            f"{cell.source}: {cell.name}: no gate order gives strips that can be wired in "
            f"Metal1; a strip can join at most one inner net across other columns on each of "
            f"its two rows, a column that a rail-row bar crosses needs diffusion up to "
            f"{least:g} um from the strip's edge, which narrower fingers are lifted to reach, "
            f"and the narrowest fingers are {_size(cell, narrow[0])} and "
            f"{_size(cell, narrow[1])}")

    _, gates, gaps, *strips = best
    slots = [g for g in gates for _ in range(lines[g])]
    positions = [1]
    for i in range(len(slots) - 1):
        positions.append(positions[-1] + (4 if i in gaps else 2))
    for strip, (tracks, wires, _) in strips:
        _position(strip, positions)
        strip.tracks, strip.wires = tracks, wires
    return Placement(gates, slots, positions, strips[0][0], strips[1][0])


def order_strips(cell):
    """Gate order with the column nets of the n and p strips."""
    placement = place(cell)
    return placement.gates, placement.n.nets, placement.p.nets


# ---- drawing --------------------------------------------------------------

def rail_row_apart(rules):
    """Rail row outside the diffusion, M1.e from the rail that it runs beside."""
    low = snap(template.RAIL_WIDTH / 2 + rules["M1_e"] - rooms(rules)["n_bot"])
    return low, snap(low + rules["M1_a"])


def crossed_least(rules):
    """Finger width beside a column that a rail row outside the diffusion crosses."""
    r = rules
    return snap(rail_row_apart(r)[1] + r["M1_b"] + r["M1_c1"] + r["Cnt_a"] + r["Cnt_c"])


def two_bars(rules):
    """Strip height that holds a contact between a rail-row and an inner-row bar."""
    r = rules
    return snap(2 * r["Cnt_c"] + 2 * r["Cnt_a"] + 2 * r["M1_c1"] + r["M1_b"])


def rooms(rules):
    """Strip limits of the single-height template, in um.

    n_bot and p_top bound the strips.  The widest nMOS finger is held below
    the NWell edge by NW.d and the widest pMOS finger above it by NW.c, and
    together they share what the pad and run rows leave of the row.
    """
    r = rules
    n_bot = snap(template.TIE_PSD_HALF + r["pSD_j"])
    p_top = snap(template.SINGLE_HEIGHT - template.TIE_ACTIV_HALF - r["pSD_d1"] - r["pSD_i"])
    between = snap(2 * (r["M1_c1"] - r["Cnt_c"]) + 3 * r["M1_b"] + PAD_H + r["M1_a"])
    return {
        "n_bot": n_bot,
        "p_top": p_top,
        "n":     snap(template.NWELL_BOTTOM - r["NW_d"] - n_bot),
        "p":     snap(p_top - r["NW_c"] - template.NWELL_BOTTOM),
        "row":   snap(p_top - n_bot - between),
    }


def draw(cell, rules=None):
    """Draw a single-height cell; returns a Drawing in um."""
    if cell.spec.height != "single":
        raise LayoutError(f"{cell.name}: only single-height cells are drawn so far")
    r = rules or kit.load_rules()
    placement = place(cell, r)
    n_wide, p_wide = (max((dev for dev in cell.devices if dev.kind == kind), key=finger_width)
                      for kind in ("n", "p"))

    # column pitch: contact, two contact-to-gate spaces, gate
    cont = r["Cnt_a"]
    gate_l = kit.GATE_LENGTH
    pitch = snap(cont + 2 * r["Cnt_f"] + gate_l)
    half = snap(pitch / 2)
    end_cap = cont / 2 + r["Cnt_c"]
    out_w = 0.26

    # vertical plan
    room = rooms(r)
    height = template.SINGLE_HEIGHT
    n_bot, p_top = room["n_bot"], room["p_top"]
    reach = {strip.kind: max(snap(f.base + f.w) for f, _, _ in strip.devices)
             for strip in (placement.n, placement.p)}
    n_top = snap(n_bot + reach["n"])
    n_m1_top = snap(n_bot + placement.n.height - r["Cnt_c"] + r["M1_c1"])
    pad_y = snap(n_m1_top + r["M1_b"] + PAD_H / 2)
    run_bot = snap(pad_y + PAD_H / 2 + r["M1_b"])
    run_top = snap(run_bot + r["M1_a"])
    p_bot_max = snap(run_top + r["M1_b"] + r["M1_c1"] - r["Cnt_c"])
    p_bot = snap(p_top - reach["p"])
    if p_top - placement.p.height < p_bot_max - 1e-6:
        raise LayoutError(
            f"{cell.source}: {_size(cell, n_wide)} and {_size(cell, p_wide)} do not fit one row; "
            f"the n strip ends at y = {n_top:.3f} and the p strip must start at or above "
            f"y = {p_bot_max:.3f}, so the widest nMOS and pMOS fingers must add up to at most "
            f"{room['row']:.3f} um")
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

    # The output column keeps M1.b from the last gate pad.  Below the pads it
    # meets only the n strip's Y bar, because the columns that the bar crosses
    # keep their metal under it.  A column that rises from the rail row passes
    # beside the last n column, which then needs the full M1.b from it (a
    # notch where it is Y).
    out_rel = snap(placement.positions[-1] * half + PAD_W / 2 + r["M1_b"] + out_w / 2)
    if any(t.net == "Y" and t.side == "rail" for t in placement.n.tracks):
        beside = placement.n.columns[-1].pos * half + cont / 2 + r["M1_b"] + out_w / 2
        out_rel = max(out_rel, snap(beside))
    extent = side + end_cap + max(out_rel + out_w / 2 + template.PIN_KEEPOUT,
                                  last * half + end_cap + side)
    width = template.snap_width(extent)
    x0 = snap(side + end_cap + (width - extent) / 2)
    line_x = [snap(x0 + pos * half) for pos in placement.positions]
    out_x = snap(x0 + out_rel)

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

    # diffusion, from the rail-side edge of each strip or lifted off it; where
    # a wider finger meets a narrower one, the wider reaches past the shared
    # column to keep Act.c beside its own gate
    step = max(0.0, snap(r["Act_c"] - (half - gate_l / 2)))
    for strip in (placement.n, placement.p):
        ends = {i for island in strip.islands for i in island}
        width_at = {}
        for finger, left, right in strip.devices:
            width_at.setdefault(left, []).append(finger.w)
            width_at.setdefault(right, []).append(finger.w)
        for finger, left, right in strip.devices:
            x_left = x0 + strip.columns[left].pos * half - (end_cap if left in ends else 0)
            x_right = x0 + strip.columns[right].pos * half + (end_cap if right in ends else 0)
            if left not in ends and finger.w > min(width_at[left]):
                x_left -= step
            if right not in ends and finger.w > min(width_at[right]):
                x_right += step
            if strip.kind == "n":
                d.box("", "Activ", x_left, n_bot + finger.base, x_right, n_bot + finger.base + finger.w)
            else:
                d.box("", "Activ", x_left, p_top - finger.base - finger.w, x_right, p_top - finger.base)

    # Poly lines cross the strips where they gate a finger.  A line with a
    # finger in one strip only stops at the pad row, clear of the other.
    poly_half = cont / 2 + r["Cnt_d"]
    crossing = {kind: {finger.slot for finger, _, _ in strip.devices}
                for kind, strip in (("n", placement.n), ("p", placement.p))}
    for slot, (gate, x) in enumerate(zip(placement.slots, line_x)):
        bottom = n_bot - r["Gat_c"] if slot in crossing["n"] else pad_y - poly_half
        top = p_top + r["Gat_c"] if slot in crossing["p"] else pad_y + poly_half
        d.box(gate, "GatPoly", x - gate_l / 2, bottom, x + gate_l / 2, top)
        d.box(gate, "Cont", x - cont / 2, pad_y - cont / 2, x + cont / 2, pad_y + cont / 2)

    # one pad a gate, over all of its poly lines
    pins = {}
    for gate, x in zip(placement.slots, line_x):
        pins.setdefault(gate, []).append(x)
    for gate, xs in pins.items():
        d.box(gate, "GatPoly", xs[0] - poly_half, pad_y - poly_half, xs[-1] + poly_half,
              pad_y + poly_half)
        d.box(gate, "Metal1", xs[0] - PAD_W / 2, pad_y - PAD_H / 2, xs[-1] + PAD_W / 2,
              pad_y + PAD_H / 2)

    # diffusion contacts and their metal
    out = (out_x, out_w)
    _wire(d, r, placement.n, lambda depth: n_bot + depth, x0, half, 0, run_top, out)
    _wire(d, r, placement.p, lambda depth: p_top - depth, x0, half, height, (run_bot, run_top), out)

    # pin labels
    for gate, xs in pins.items():
        d.label(gate, xs[0], pad_y)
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
            own = [stacks[i] for i in stacks
                   if strip.columns[i].net == track.net and track.first <= i <= track.last]
            track.depth = (max(s[0] for s in own), min(s[1] for s in own))

    # straps
    rail = RAILS[strip.kind]
    run_left = None
    for i, (near, far) in stacks.items():
        net = strip.columns[i].net
        own = next((t for t in strip.tracks if t.net == net and t.first <= i <= t.last), None)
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
    text = f"{cell.name}.{device.key} = {device.w:g} um"
    if device.fingers > 1:
        text += f" in {device.fingers} fingers of {finger_width(device):g} um"
    return text


def finger_width(device):
    return snap(device.w / device.fingers)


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


def split(width, room, grid=0.005):
    """Fewest equal fingers of at most room um for width um: (count, finger width).

    A finger width off the grid is rounded to the nearest grid step, and up
    where rounding down would leave the fingers no wider than one fewer could be.
    """
    count = max(1, math.ceil(width / room - 1e-9))
    steps = round(width / grid)
    each = round(steps / count)
    if count * each * grid <= (count - 1) * room + 1e-9:
        each += 1
    return count, snap(each * grid, grid)


def fold(cell, rules=None, n_room=None, p_room=None):
    """Draw every device of a single-height cell in the fewest fingers that fit.

    nMOS fingers are set first, up to n_room or the width that NW.d leaves
    below the NWell edge.  The pMOS then take what the n strip leaves of the
    row, up to the width that NW.c leaves above the NWell edge, and up to
    p_room where the n strip's wiring takes more of the row than its fingers.
    The n strip keeps at least the height of two bars, so narrow nMOS fingers
    can still be wired.  Each device's width becomes the sum of its fingers,
    which the schematic then states.
    """
    r = rules or kit.load_rules()
    for device in cell.devices:
        device.w, device.fingers = cell.sizes[device.key], 1
    check_widths(cell, r)
    room = rooms(r)
    limit = {"n": n_room or room["n"]}
    for kind in ("n", "p"):
        if kind == "p":
            widest = max(max(finger_width(d) for d in cell.devices if d.kind == "n"), two_bars(r))
            limit["p"] = min(room["p"], snap(room["row"] - widest), p_room or room["p"])
        for device in cell.devices:
            if device.kind != kind:
                continue
            if device.w > kit.MAX_FINGERS * limit[kind] + 1e-9:
                raise LayoutError(
                    f"{cell.source}: {_size(cell, device)} needs more than {kit.MAX_FINGERS} "
                    f"fingers of at most {limit[kind]:g} um, the most that a device is drawn in")
            device.fingers, each = split(device.w, limit[kind], r["grid"])
            device.w = snap(device.fingers * each)
    return cell


def n_rooms(cell, rules):
    """n strip limits to fold with, the widest first.

    Each narrower one leaves one pMOS size of the cell its own single finger,
    for a cell whose pMOS fingers are too narrow to wire beside the widest n
    strip.
    """
    room = rooms(rules)
    choices = [room["n"]]
    for width in sorted({cell.sizes[d.key] for d in cell.devices if d.kind == "p"}):
        n_room = snap(room["row"] - width)
        if two_bars(rules) <= n_room < room["n"] and n_room not in choices:
            choices.append(n_room)
    return choices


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

# ihp-gdsfactory's names of the kit's layers. The layers are written in the
# order in which gdsfactory registered them (its generic map first, then
# ihp-gdsfactory's), so the GDS stays byte-equal to what gdsfactory wrote.
IHP_LAYERS = {
    "Activ":       "Activdrawing",
    "GatPoly":     "GatPolydrawing",
    "Cont":        "Contdrawing",
    "Metal1":      "Metal1drawing",
    "Metal1.pin":  "Metal1pin",
    "Metal1.text": "Metal1text",
    "Metal2":      "Metal2drawing",
    "NWell":       "NWelldrawing",
    "Via1":        "Via1drawing",
    "nSD":         "nSDdrawing",
    "pSD":         "pSDdrawing",
    "prBoundary":  "prBoundarydrawing",
}


def ihp_layer_file():
    """ihp-gdsfactory's tech.py, which holds its layer map, found without importing the package."""
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        raise LayoutError("ihp-gdsfactory (package ihp) is not installed; run make venv")
    return Path(spec.submodule_search_locations[0]) / "tech.py"


def read_ihp_layers(path):
    """Members of the LAYER class in ihp-gdsfactory's tech.py, each a (layer, datatype)
    pair, or None where the value is not one.

    The file is parsed rather than imported, because importing ihp loads its models
    and their simulator toolkit, which takes longer than a whole build.
    """
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError, ValueError) as error:
        raise LayoutError(f"cannot read ihp-gdsfactory's layer map: {error}") from None

    # LAYER is an alias of the layer map class
    name = "LAYER"
    for node in tree.body:
        if (isinstance(node, ast.Assign) and isinstance(node.value, ast.Name)
                and any(isinstance(target, ast.Name) and target.id == "LAYER" for target in node.targets)):
            name = node.value.id
    classes = [node for node in tree.body if isinstance(node, ast.ClassDef) and node.name == name]
    if not classes:
        raise LayoutError(f"{path}: no class {name} for LAYER, so ihp-gdsfactory's layer map cannot be read")

    layers = {}
    for node in classes[-1].body:
        if isinstance(node, ast.AnnAssign) and isinstance(node.target, ast.Name):
            try:
                pair = ast.literal_eval(node.value)
            except (ValueError, TypeError, SyntaxError):
                pair = None
            ok = isinstance(pair, tuple) and len(pair) == 2 and all(type(n) is int for n in pair)
            layers[node.target.id] = pair if ok else None
    return layers


def check_ihp_layers(path=None):
    """Check that ihp-gdsfactory's tech.py, or path, puts every drawn layer where the kit does."""
    path = path or ihp_layer_file()
    layers = read_ihp_layers(path)
    for name, ihp_name in IHP_LAYERS.items():
        if ihp_name not in layers:
            raise LayoutError(f"{path}: LAYER has no {ihp_name}, the kit's {name} on {kit.LAYERS[name]}")
        pair = layers[ihp_name]
        if pair is None:
            raise LayoutError(f"{path}: LAYER.{ihp_name} is not a (layer, datatype) pair of integers")
        if pair != kit.LAYERS[name]:
            raise LayoutError(f"ihp-gdsfactory puts {name} on {pair}, the kit on {kit.LAYERS[name]}")


def write_gds(drawings, folder, layer_map=None):
    """Write each drawing to folder/NAME.gds on the kit's layers."""
    check_ihp_layers(layer_map)

    # the save options with which gdsfactory wrote these files
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = True
    options.gds2_write_file_properties = True
    options.gds2_max_cellname_length = 64

    paths = []
    for drawing in drawings:
        gds = db.Layout()
        cell = gds.create_cell(drawing.name)
        layers = {name: gds.layer(*kit.LAYERS[name]) for name in IHP_LAYERS}
        for _, layer, x0, y0, x1, y1 in drawing.shapes:
            points = [db.DPoint(x0, y0), db.DPoint(x1, y0), db.DPoint(x1, y1), db.DPoint(x0, y1)]
            cell.shapes(layers[layer]).insert(db.DPolygon(points).to_itype(gds.dbu))
        for text, x, y in drawing.labels:
            cell.shapes(layers["Metal1.text"]).insert(db.DText(text, db.DTrans(0, False, x, y)))

        path = folder / f"{drawing.name}.gds"
        cell.write(str(path), options)
        paths.append(path)
    return paths
