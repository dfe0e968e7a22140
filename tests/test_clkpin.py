# ---------------------------------------------------------------------------
# test_clkpin.py : CLK pin charge table, its post script and bench
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from edge_predict_sizer import block, bounds, cells, circuit, clkpin, kit
from edge_predict_sizer.circuit import conducts

PROJECT = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases"
GOOD    = CASES / "clk_pins_good.toml"
DECK    = PROJECT / "benches" / "clk_pin.sp"


# ---- table reader ---------------------------------------------------------

def test_good_table_is_read_by_corner_cell_and_state():
    table = clkpin.read_table(GOOD)
    assert sorted(table) == ["ss", "tt"]
    assert all(sorted(table[corner]) == sorted(cells.LOGIC) for corner in table)
    assert table["tt"]["opl_nor3_1"] == {"fall": 3.0467, "high": 2.4028}
    assert table["ss"]["opl_a22oi_1"]["high"] == 2.2243


def test_a_value_at_the_largest_pin_is_taken():
    assert clkpin.read_table(CASES / "clk_pins_at_max.toml")["tt"]["opl_a22oi_1"]["fall"] \
        == bounds.PIN_CAP_MAX_FF


@pytest.mark.parametrize("case, message", [
    ("clk_pins_none.toml", "clk_pins_none.toml not found"),
    ("clk_pins_no_ss.toml", "has no [ss] table"),
    ("clk_pins_no_cell.toml", "gives no tt.opl_a22oi_1"),
    ("clk_pins_no_state.toml", "gives no ss.opl_nand2_1.high"),
    ("clk_pins_garbled.toml", "is not valid TOML"),
    ("clk_pins_text.toml", "tt.opl_inv_1.high must be a finite number, not '2.3166'"),
    ("clk_pins_nan.toml", "tt.opl_nor3_1.high must be a finite number, not nan"),
    ("clk_pins_inf.toml", "ss.opl_inv_1.fall must be a finite number, not inf"),
    ("clk_pins_zero.toml", "ss.opl_nand2_1.high is 0 fF; it must lie above 0 and at most 43.5"),
    ("clk_pins_past_max.toml", "tt.opl_a22oi_1.fall is 43.51 fF; it must lie above 0 and at "
                               "most 43.5"),
])
def test_bad_table_fails_naming_the_entry(case, message):
    with pytest.raises(clkpin.ClkPinError, match=re.escape(message)):
        clkpin.read_table(CASES / case)


# ---- post script ----------------------------------------------------------

def run_log(folder, values, drop=None):
    """run.log as ngspice prints the deck's figures, with values {cell: {state: fF}}."""
    lines = ["No. of Data Rows : 2020"]
    for cell in cells.LOGIC:
        for state in clkpin.STATES:
            name = clkpin.figure(cell, state)
            if name != drop:
                lines.append(f"{name} = {values[cell][state]:.10e}")
                lines.append(f"{name[:-3]}_clkfall_ff = 1.0000000000e+00")
    (folder / clkpin.LOG_FILE).write_text("\n".join(lines + ["ngspice-45 done"]) + "\n")


def post(folder, monkeypatch, capsys, corner="tt"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2" if corner == "tt" else "1.08")
    code = clkpin.main(["post", "--table", str(GOOD)])
    return code, capsys.readouterr()


def moved(corner, shares):
    """The good table's values at corner, each (cell, state) in shares scaled by 1 + share."""
    values = clkpin.read_table(GOOD)[corner]
    return {cell: {state: value * (1 + shares.get((cell, state), 0.0))
                   for state, value in states.items()}
            for cell, states in values.items()}


def pin_error(captured):
    found = re.fullmatch(r"pin_error = (\S+)\n", captured.out)
    assert found, captured
    return float(found.group(1))


@pytest.mark.parametrize("corner, shares, expected", [
    ("tt", {}, 0.0),
    ("ss", {}, 0.0),
    ("tt", {("opl_nor3_1", "fall"): 0.03}, 0.03),
    ("ss", {("opl_inv_1", "high"): -0.03}, 0.03),
    ("tt", {("opl_inv_1", "fall"): 0.02, ("opl_a22oi_1", "high"): -0.05}, 0.05),
    ("tt", {("opl_inv_1", "fall"): -0.05, ("opl_a22oi_1", "high"): 0.02}, 0.05),
])
def test_post_prints_the_largest_miss(tmp_path, monkeypatch, capsys, corner, shares, expected):
    run_log(tmp_path, moved(corner, shares))
    code, captured = post(tmp_path, monkeypatch, capsys, corner)
    assert code == 0, captured
    assert pin_error(captured) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("drop", ["cap_inv_fall_ff", "cap_a22oi_high_ff"])
def test_post_fails_on_a_missing_figure(tmp_path, monkeypatch, capsys, drop):
    run_log(tmp_path, moved("tt", {}), drop=drop)
    code, captured = post(tmp_path, monkeypatch, capsys)
    assert code == 1 and captured.out == ""
    assert captured.err.startswith("error: ") and f"holds no {drop}" in captured.err


def test_post_fails_without_a_run_log(tmp_path, monkeypatch, capsys):
    code, captured = post(tmp_path, monkeypatch, capsys)
    assert code == 1 and captured.out == "" and "run.log not found" in captured.err


# ---- bench ----------------------------------------------------------------

def instances(text):
    """{name: nodes and cell} of the deck's instance lines."""
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("X")}


@pytest.mark.parametrize("cell", cells.LOGIC)
def test_deck_sets_each_state_with_the_chain_ties(cell):
    """The fall copy's pull-down conducts and the high copy's does not; the inputs other
    than the first hold the chain block's ties, and the load is the first input of a
    copy with the same ties and CLK low."""
    text = DECK.read_text()
    found = instances(text)
    spec = cells.SPECS[cell]
    tag = clkpin.tag(cell)
    driven, pins = spec.inputs[0], ["Y", *spec.inputs, "CLK", "VDD", "VSS"]
    ties = block.sensitising_ties(spec, driven)
    for state in clkpin.STATES:
        nodes = dict(zip(pins, found[f"X{tag}_{state}"]))
        assert found[f"X{tag}_{state}"][-1] == cell
        assert (nodes["CLK"], nodes["VDD"], nodes["VSS"]) == (f"clk_{tag}_{state}", "vdd", "0")
        levels = {pin: {"hi": 1, "0": 0}[nodes[pin]] for pin in spec.inputs}
        assert conducts(spec.pull_down, levels, 1) == (state == "fall")
        assert {pin: level for pin, level in levels.items() if pin != driven} == ties

        load = dict(zip(pins, found[f"X{tag}_{state}_ld"]))
        assert load[driven] == nodes["Y"] and load["CLK"] == "0"
        assert all(load[pin] == nodes[pin] for pin in ties)

        source = f"vclk_{tag}_{state}"
        assert re.search(rf"^meas tran q_{tag}_{state}_r +integ i\({source}\) +from=50p +to=900p",
                         text, re.M)
        assert re.search(rf"^let {clkpin.figure(cell, state)} += -q_{tag}_{state}_r +/ swing",
                         text, re.M)


# ---- hand estimate --------------------------------------------------------

EPSILON_0 = 8.854e-12                   # F/m
VDD       = 1.2
N1_START  = 1.03                        # V, footer node in the tt run's operating point

# PSP parameters of sg13g2_moslv_parm.lib as Magic's netlists take them
# (pre_layout = 0, ng = 1), with the tt multipliers of cornerMOSlv.lib (toxo 1.0,
# toxovo 1.0), in m and F
PARAMETERS = {
    "sg13g2_lv_nmos_psp": {"toxo": 2.2404e-9, "toxovo": 2.2404e-9, "epsroxo": 3.9,
                           "lap": 29.423e-9, "dlq": -33.721e-9, "lvaro": 0.0, "lvarl": 0.0,
                           "wot": -10e-9, "dwq": -10e-9, "lov": 20.423e-9, "cfrw": 2e-16},
    "sg13g2_lv_pmos_psp": {"toxo": 1.9704e-9, "toxovo": 1.9704e-9, "epsroxo": 3.9,
                           "lap": 25.254e-9, "dlq": -125.922e-9, "lvaro": 96.95e-9,
                           "lvarl": -0.03438, "wot": 15e-9, "dwq": 15e-9, "lov": 16.404e-9,
                           "cfrw": 1e-16},
}


def kit_cards():
    folder = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    corners = (folder / "cornerMOSlv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\n(.*?)^\.ENDL", corners, re.M | re.S)
    assert section, "cornerMOSlv.lib has no section mos_tt"
    scope = {"pre_layout": 0, "ng": 1, "rfmode": 0}
    scope.update((name, float(value)) for name, value in
                 re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", section.group(1)))

    text = (folder / "sg13g2_moslv_parm.lib").read_text()
    cards = {}
    for model, wanted in PARAMETERS.items():
        body = re.search(rf"^\.model {model} .*\n((?:\+.*\n)+)", text, re.M)
        assert body, f"sg13g2_moslv_parm.lib has no model {model}"
        given = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body.group(1)))
        cards[model] = {name: eval(given[name].strip("'"), {"__builtins__": {}}, scope)
                        for name in wanted}
    return cards


def test_hand_parameters_are_the_kits():
    cards = kit_cards()
    for model, wanted in PARAMETERS.items():
        for name, value in wanted.items():
            assert cards[model][name] == pytest.approx(value, rel=1e-6, abs=1e-30), \
                f"{model} {name}"


def side_and_gate(model, width):
    """Channel capacitance and overlap plus outer fringe of one side, F, of one device of
    width m, over PSP's CV dimensions:
        LEcv = L + LVARO (1 + LVARL 1 um / L) - 2 LAP + DLQ
        WEcv = W - 2 WOT + DWQ
        channel = EPSROXO e0 / TOXO   WEcv LEcv
        side    = EPSROXO e0 / TOXOVO WEcv LOV  +  CFRW (W + DWQ) / 1 um"""
    card = PARAMETERS[model]
    length = kit.GATE_LENGTH * 1e-6
    lecv = (length + card["lvaro"] * (1 + card["lvarl"] * 1e-6 / length) - 2 * card["lap"]
            + card["dlq"])
    wecv = width - 2 * card["wot"] + card["dwq"]
    gate = EPSILON_0 * card["epsroxo"] / card["toxo"] * wecv * lecv
    side = (EPSILON_0 * card["epsroxo"] / card["toxovo"] * wecv * card["lov"]
            + card["cfrw"] * (width + card["dwq"]) / 1e-6)
    return gate, side


def test_inverter_clk_pin_with_output_falling_is_gate_overlap_and_miller():
    """CLK rises from 0 to VDD with A high, so the footer turns on and pulls n1 from
    N1_START to 0, and the precharge pMOS turns off while Y falls from VDD to 0.

        footer, wfoot 0.74 um:   Cox 15.41 fF/um2, LEcv 37.4 nm, WEcv 0.750 um
            channel  0.433 fF x 1.2 V                   0.519 fC
            source   0.382 fF x 1.2 V                   0.459 fC  (0.236 overlap, 0.146 fringe)
            drain    0.382 fF x (1.2 + 1.03) V, Miller  0.852 fC
        precharge, wpre 1.12 um: Cox 17.52 fF/um2, LEcv 24.9 nm, WEcv 1.105 um
            channel  0.482 fF x 1.2 V                   0.578 fC
            source   0.431 fF x 1.2 V                   0.517 fC  (0.318 overlap, 0.114 fringe)
            drain    0.431 fF x 2.4 V, Miller           1.035 fC
        total 3.960 fC over 1.2 V                       3.30 fF

    The cell's extracted wire on CLK (about 0.3 fF) is left out."""
    sizes = circuit.load_sizes()["opl_inv_1"]
    footer_gate, footer_side = side_and_gate("sg13g2_lv_nmos_psp", sizes["wfoot"] * 1e-6)
    pre_gate, pre_side = side_and_gate("sg13g2_lv_pmos_psp", sizes["wpre"] * 1e-6)
    charge = (footer_gate * VDD + footer_side * VDD + footer_side * (VDD + N1_START)
              + pre_gate * VDD + pre_side * VDD + pre_side * 2 * VDD)
    hand = charge / VDD * 1e15
    assert hand == pytest.approx(3.30, abs=0.01)

    measured = clkpin.read_table()["tt"]["opl_inv_1"]["fall"]

    # The hand figure holds each channel's whole oxide charge over the whole swing, and
    # PSP's overlap capacitance falls as the overlap depletes, so the run lies up to a
    # fifth below it.  A factor of 2 either way lies far outside.
    assert 0.75 <= measured / hand <= 1.1, f"table {measured:.3f} fF, hand {hand:.3f} fF"
