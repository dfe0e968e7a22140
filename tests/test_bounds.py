# ---------------------------------------------------------------------------
# test_bounds.py : ranges of the sizes file's numbers and numeric options
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from edge_predict_sizer import bounds, cells, chain, kit

ROOT = Path(__file__).resolve().parent.parent
LIB  = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


# ---- kit Liberty ----------------------------------------------------------

def body(text, start):
    """Text inside the braces of the group that opens at start."""
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[text.index("{", start) + 1:k]
    raise AssertionError("unbalanced braces in the kit Liberty")


def groups(text, kind):
    return [(found.group(1), body(text, found.start()))
            for found in re.finditer(rf'\b{kind}\s*\(\s*"?([^")]*)"?\s*\)\s*\{{', text)]


def table(text):
    def axis(name):
        return [float(x) for x in re.search(rf'{name}\s*\(\s*"([^"]*)"', text).group(1).split(",")]
    values = re.search(r"values\s*\((.*?)\)\s*;", text, re.S).group(1)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    return axis("index_1"), axis("index_2"), rows


def interpolate(x, xs, ys):
    """Linear between the two points around x; the points used here lie inside the axis."""
    assert xs[0] <= x <= xs[-1], f"{x} lies outside the table's axis {xs[0]} to {xs[-1]}"
    k = max(i for i in range(len(xs) - 1) if xs[i] <= x)
    return ys[k] + (x - xs[k]) / (xs[k + 1] - xs[k]) * (ys[k + 1] - ys[k])


def look(grid, slew, load):
    """Bilinear lookup: index_1 is the input transition, index_2 the load."""
    slews, loads, rows = grid
    return interpolate(slew, slews, [interpolate(load, loads, row) for row in rows])


def liberty(corner):
    path = kit.pdk_root() / LIB.format(corner=corner)
    return {name: text for name, text in groups(path.read_text(), "cell")}


def fo4_arcs(cell_text):
    """(input pin, rise ps, fall ps) of every arc, at four of the pin's own loads and the
    transition that the arc gives itself there."""
    pins = dict(groups(cell_text, "pin"))
    arcs = []
    for text in pins.values():
        if not re.search(r'direction\s*:\s*"?output', text):
            continue
        for _, timing in groups(text, "timing"):
            pin = re.search(r'related_pin\s*:\s*"?(\w+)"?', timing).group(1)
            cap = float(re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)", pins[pin]).group(1))
            grids = {kind: table(groups(timing, kind)[0][1])
                     for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            slew = 0.05
            for _ in range(50):
                slew = (look(grids["rise_transition"], slew, 4 * cap)
                        + look(grids["fall_transition"], slew, 4 * cap)) / 2
            arcs.append((pin, look(grids["cell_rise"], slew, 4 * cap) * 1e3,
                         look(grids["cell_fall"], slew, 4 * cap) * 1e3))
    return arcs


def test_slowest_fo4_is_the_kit_nor3_rising_at_ss():
    kit_cells = liberty("slow_1p08V_125C")
    slowest = max((max(rise, fall), spec.nearest_kit, pin)
                  for spec in cells.SPECS.values()
                  for pin, rise, fall in fo4_arcs(kit_cells[spec.nearest_kit]))
    assert slowest[1:] == ("sg13g2_nor3_1", "A")
    assert slowest[0] == pytest.approx(bounds.KIT_FO4_SLOW_PS, abs=0.05)


def test_kit_inverter_fo4_is_shorter_at_tt_than_at_ss():
    fast = max(max(r, f) for _, r, f in fo4_arcs(liberty("typ_1p20V_25C")["sg13g2_inv_1"]))
    slow = max(max(r, f) for _, r, f in fo4_arcs(liberty("slow_1p08V_125C")["sg13g2_inv_1"]))
    assert 40 < fast < slow < bounds.KIT_FO4_SLOW_PS


def test_separation_range_is_twice_the_slowest_fo4():
    assert bounds.SEPARATION_MAX_PS == pytest.approx(2 * bounds.KIT_FO4_SLOW_PS, abs=0.05)


def test_pin_and_load_limits_are_the_kit_inverter_of_sixteen_fingers():
    typical = liberty("typ_1p20V_25C")
    caps = [(float(value), name) for name, text in typical.items()
            for value in re.findall(r"(?<!_)\bcapacitance\s*:\s*([\d.eE+-]+)", text)]
    largest = max(caps)
    assert largest[1] == "sg13g2_inv_16"
    assert math.floor(largest[0] * 1e4) / 10 == bounds.PIN_CAP_MAX_FF
    loads = [(float(value), name) for name, text in typical.items()
             for value in re.findall(r"\bmax_capacitance\s*:\s*([\d.eE+-]+)", text)]
    assert max(loads)[0] * 1e3 == bounds.LOAD_MAX_FF
    assert "sg13g2_inv_16" in [name for value, name in loads if value == max(loads)[0]]
    assert kit.MAX_FINGERS == 16


# ---- benches --------------------------------------------------------------

def test_delay_range_is_the_phase_bench_clock_high_time():
    deck = (ROOT / "benches" / "phasegen.sp").read_text()
    pulse = re.search(r"^VCLK\s+clk\s+0\s+PULSE\(([^)]*)\)", deck, re.M).group(1).split()
    assert float(pulse[5].rstrip("p")) == bounds.DELAY_MAX_PS


def test_edge_range_fits_both_ramps_in_the_chain_hold():
    assert 2 * chain.ramp(bounds.EDGE_MAX_PS) == pytest.approx(chain.HOLD)


def test_side_loads_make_the_chain_fanout():
    assert bounds.SIDE_LOADS_MAX + 1 == chain.FANOUT


# ---- range checks ---------------------------------------------------------

@pytest.mark.parametrize("value", [0.0, 1e-9, 643.6, 643])
def test_value_inside_the_range_is_returned(value):
    assert bounds.within(value, 0, 643.6, "x", "ps") == value


@pytest.mark.parametrize("value, above, message", [
    (643.61, False, "x is 643.61 ps; it must lie between 0 and 643.6 ps"),
    (-1e-9, False, "x is -1e-09 ps; it must lie between 0 and 643.6 ps"),
    (0, True, "x is 0 ps; it must lie above 0 and at most 643.6 ps"),
    (1e30, True, "x is 1e+30 ps; it must lie above 0 and at most 643.6 ps"),
    (math.nan, False, "x must be a finite number, not nan"),
    (-math.inf, False, "x must be a finite number, not -inf"),
    (10 ** 400, False, "x must be a finite number, not 1000"),
    ("28.5", False, "x must be a finite number, not '28.5'"),
    (True, False, "x must be a finite number, not True"),
])
def test_value_outside_the_range_is_named(value, above, message):
    with pytest.raises(bounds.BoundsError) as refused:
        bounds.within(value, 0, 643.6, "x", "ps", above)
    assert str(refused.value).startswith(message)


@pytest.mark.parametrize("value, message", [
    (0, "n is 0; it must lie between 1 and 64"),
    (65, "n is 65; it must lie between 1 and 64"),
    (2.0, "n must be a whole number between 1 and 64, not 2.0"),
    (True, "n must be a whole number between 1 and 64, not True"),
    (None, "n must be a whole number between 1 and 64, not None"),
])
def test_whole_number_outside_the_range_is_named(value, message):
    with pytest.raises(bounds.BoundsError, match=f"^{re.escape(message)}$"):
        bounds.whole(value, 1, 64, "n")


@pytest.mark.parametrize("value", [1, 64])
def test_whole_number_at_the_ends_is_returned(value):
    assert bounds.whole(value, 1, 64, "n") == value
