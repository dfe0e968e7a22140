# ---------------------------------------------------------------------------
# test_phasesens.py : phase delay sensitivity to the phase loads
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from edge_predict_sizer import circuit, kit, kitlib, phasegen, phasesens

REPO      = Path(__file__).resolve().parent.parent
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ---- second calculation -----------------------------------------------------

def kit_inverter_slope():
    """ps per fF of sg13g2_inv_1 rising, at its sharpest input, from the kit Liberty."""
    lib = kitlib.library(kitlib.liberty_path("tt"))
    cell, = lib.find("cell", "sg13g2_inv_1")
    arc, = cell.find("pin", "Y")[0].find("timing")
    table, = arc.find("cell_rise")
    loads = kitlib.numbers(kitlib.single(table, "index_2", "cell_rise"), "index_2")
    first = kitlib.numbers(table.complex["values"][0][0], "values")
    return (first[2] - first[1]) / (loads[2] - loads[1])      # ns/pF is ps/fF


def kit_inverter_wp():
    text = (kit.pdk_root() / KIT_SPICE).read_text()
    body = text.split(".subckt sg13g2_inv_1 ", 1)[1].split(".ends", 1)[0]
    return float(re.search(r"\n\S+ Y A VDD VDD sg13_lv_pmos w=([0-9.]+)u", body)[1])


def test_clk4_load_against_the_kit_inverter():
    """The stage that drives CLK4 pulls it up through its pMOS fingers. The kit's
    sg13g2_inv_1 rises 2.77 ps/fF later per fF at tt (cell_rise, 18.6 ps input, 23.4 to
    39 fF: 84.9 to 128.1 ps) through one pMOS of 1.12 um, so a stage of 6 x 1.11 um drives
    about 1.12 / 6.66 of that, 0.466 ps/fF."""
    slope = kit_inverter_slope()
    assert slope == pytest.approx((0.128137 - 0.0848969) / (0.039 - 0.0234))
    params, stages = phasegen.load_params(circuit.load_sizes(REPO / "cells" / "sizes.toml")
                                          .get(phasegen.NAME), "cells/sizes.toml")
    driver, = [stage for stage in phasegen.build(params, stages).stages if stage.out == "CLK4"]
    estimate = slope * kit_inverter_wp() / (driver.fingers * driver.wp)

    _, matrix, _, _ = measured()
    assert matrix[3][3] == pytest.approx(estimate, rel=0.3)


def measured():
    data = phasesens.tomllib.loads((REPO / phasesens.TABLE).read_text())
    return data["loads_ff"], data["rise_ps_per_ff"], data["rise_ps"], data["separation_ps"]


# ---- tolerance ----------------------------------------------------------------

def test_committed_table_is_at_the_sizing_loads():
    params, _ = phasegen.read_params(REPO / "cells" / "sizes.toml")
    loads, _, _, _ = measured()
    phasesens.check_loads(loads, params.loads_ff)


def test_loads_of_another_sizing_are_refused():
    with pytest.raises(phasesens.SensitivityError, match=r"CLK2 \(57.6 against 58 fF\)"):
        phasesens.check_loads([60.0, 57.6, 59.0, 59.0, 58.5, 61.6],
                              [60.0, 58.0, 59.0, 59.0, 58.5, 61.6])


@pytest.mark.parametrize("first, second", [(0.7, 0.3), (0.3, 0.7)])
def test_tolerance_takes_the_gap_that_moves_most(first, second):
    # rise3 follows the CLK1 load by first, rise5 the CLK2 load by second
    matrix = [[0.5 if i == j else 0.0 for j in range(6)] for i in range(6)]
    matrix[2][0] = first
    matrix[4][1] = second
    loads = [60.0] * 6
    # sum of each gap's coefficients, in magnitude:
    # gap12: 0.5 + 0.5 = 1.0; gap23: first + 0.5 + 0.5; gap34: first + 0.5 + 0.5;
    # gap45: second + 0.5 + 0.5; gap56: second + 0.5 + 0.5 (each x 60 fF)
    worst = (max(first, second) + 1.0) * 60.0
    assert phasesens.tolerance(matrix, loads, 28.5) == pytest.approx(0.5 * 0.1 * 28.5 / worst)


def test_no_sensitivity_gives_no_tolerance():
    with pytest.raises(phasesens.SensitivityError, match="no gap moves"):
        phasesens.tolerance([[0.0] * 6 for _ in range(6)], [60.0] * 6, 28.5)
