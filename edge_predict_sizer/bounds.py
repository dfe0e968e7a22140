# ---------------------------------------------------------------------------
# bounds.py : ranges of the sizes file's numbers and numeric options
# ---------------------------------------------------------------------------

import math

# Slowest FO4 delay of the kit cells nearest the logic cells: sg13g2_nor3_1
# rising in sg13g2_stdcell_slow_1p08V_125C.lib, loaded with four of its own
# A pins and driven by the transition that it gives at that load.
KIT_FO4_SLOW_PS   = 321.8

# The sizing sweep is to run each cell up to twice its static FO4 delay.  A
# chain of ten stages at this separation is about 15 ns of simulated time.
SEPARATION_MAX_PS = round(2 * KIT_FO4_SLOW_PS, 1)

# sg13g2_inv_16, whose 16 fingers are the most that a stage is drawn with,
# has the largest input pin of sg13g2_stdcell (A at typ) and the largest
# characterised load (max_capacitance).
PIN_CAP_MAX_FF    = 43.5
LOAD_MAX_FF       = 4800.0

# The phase bench times a phase only while its CLK is high (benches/phasegen.sp).
DELAY_MAX_PS      = 1170.0

# Both full ramps (10 to 90% time over 0.8) fit the chain bench's 1.2 ns clock
# high time at zero separation.
EDGE_MAX_PS       = 480.0

# Each stage of the chain block drives at most the four pins of the chain
# bench's fanout: the next stage and three side copies.
SIDE_LOADS_MAX    = 3

# Processes or threads started at once by one command, one run folder each.
WORKERS_MAX       = 64


class BoundsError(ValueError):
    pass


def number(value):
    """value as a float where it is a finite number, or None.

    An integer too large for a float counts as not finite, because float()
    raises OverflowError on it.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    try:
        number = float(value)
    except OverflowError:
        return None
    return number if math.isfinite(number) else None


def span(low, high, unit="", above=False):
    """The range in words, as error lines give it."""
    unit = f" {unit}" if unit else ""
    if above:
        return f"above {low:g} and at most {high:g}{unit}"
    return f"between {low:g} and {high:g}{unit}"


def within(value, low, high, what, unit="", above=False):
    """value as a float, or BoundsError naming what and the range."""
    checked = number(value)
    if checked is None:
        raise BoundsError(f"{what} must be a finite number, not {value!r}")
    if checked > high or checked < low or (above and checked == low):
        shown = f"{checked:g}{' ' + unit if unit else ''}"
        raise BoundsError(f"{what} is {shown}; it must lie {span(low, high, unit, above)}")
    return checked


def whole(value, low, high, what):
    """value as an int from low to high, or BoundsError naming what and the range."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise BoundsError(f"{what} must be a whole number between {low} and {high}, "
                          f"not {value!r}")
    if not low <= value <= high:
        raise BoundsError(f"{what} is {value}; it must lie between {low} and {high}")
    return value
