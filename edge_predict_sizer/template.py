# ---------------------------------------------------------------------------
# template.py : row template of the OPL cells
# ---------------------------------------------------------------------------

SITE_WIDTH    = 0.48
SINGLE_HEIGHT = 3.78
DOUBLE_HEIGHT = 7.56
RAIL_WIDTH    = 0.44
PIN_KEEPOUT   = 0.09

SITES = {"single": "CoreSite", "double": "OplDoubleSite"}
HEIGHTS = {"single": SINGLE_HEIGHT, "double": DOUBLE_HEIGHT}

# Tie strips, centred on the rails
TIE_ACTIV_HALF = 0.15
TIE_PSD_HALF   = 0.18
TIE_NSD_HALF   = 0.18
NWELL_OVER_TIE = 0.24

# The kit's fill cells start NWell here, so an OPL cell must too: any other
# height leaves a notch under NW.b where a fill cell sits between two of them.
NWELL_BOTTOM = 1.75


class TemplateError(Exception):
    pass


def rails(height):
    """(net, y centre) of every rail, bottom up."""
    if height == "single":
        return [("VSS", 0.0), ("VDD", SINGLE_HEIGHT)]
    if height == "double":
        return [("VSS", 0.0), ("VDD", SINGLE_HEIGHT), ("VSS", DOUBLE_HEIGHT)]
    raise TemplateError(f"unknown cell height '{height}'")


def snap_width(extent):
    """Smallest whole number of sites that holds extent um."""
    sites = -(-round(extent * 1000) // round(SITE_WIDTH * 1000))
    return round(sites * SITE_WIDTH, 3)


def keepout_faults(width, shapes, keepout=PIN_KEEPOUT):
    """Signal metal closer than keepout um to the left or right cell side.

    shapes: (net, layer, x0, y0, x1, y1); rails and other power metal are exempt.
    """
    faults = []
    for net, layer, x0, _, x1, _ in shapes:
        if not layer.startswith("Metal") or net in ("VDD", "VSS"):
            continue
        if round(x0, 4) < keepout:
            faults.append(f"{net} {layer} at x = {x0:.3f} is {x0:.3f} um from the left side")
        if round(width - x1, 4) < keepout:
            faults.append(f"{net} {layer} at x = {x1:.3f} is {width - x1:.3f} um from the right side")
    return faults


def check_keepout(width, shapes, keepout=PIN_KEEPOUT):
    faults = keepout_faults(width, shapes, keepout)
    if faults:
        raise TemplateError("pin keep-out of %.2f um broken: %s" % (keepout, "; ".join(faults)))
