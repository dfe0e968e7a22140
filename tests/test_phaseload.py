# ---------------------------------------------------------------------------
# test_phaseload.py : phase net loads from SPEF and DEF
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from edge_predict_sizer import circuit, phasegen, phaseload
from edge_predict_sizer.phaseload import Connection, PhaseLoadError

CASES   = Path(__file__).parent / "cases"
TWO     = CASES / "phaseload_two.spef"
PIN_CAP = 3.05

# On CLK1 of the routed block the SPEF wire capacitance is 0.78 of its DEF
# length times setRC.tcl's capacitance per um.  setRC.tcl is a fit over other
# designs (aes, gcd, ibex, riscv32i and spi, by its own comment), so the two
# need not agree.  The band sits below 1 and still rejects an error of 1.4
# times either way.
RATIO_BAND = (0.65, 0.95)


def variant(tmp_path, old, new, source=TWO):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# ---- SPEF -----------------------------------------------------------------

def test_spef_names_are_mapped():
    nets = phaseload.read_spef(TWO)
    assert sorted(nets) == ["CLK1", "CLK2", "a1"]
    assert nets["CLK1"].connections == (Connection("phasegen", "CLK1", "O", "opl_phasegen"),
                                        Connection("u1", "CLK", "I", "opl_inv_1"),
                                        Connection("u2", "CLK", "I", "opl_nand2_1"),
                                        Connection("u3", "CLK", "I", "opl_nor3_1"))
    assert Connection(phaseload.PORT, "CLK2", "O") in nets["CLK2"].connections


@pytest.mark.parametrize("name", ["phaseload_two.spef", "phaseload_two_swapped.spef"])
def test_two_phases_by_hand(name):
    # CLK1: 3 pins, 12.5 + 3 * 3.05 = 21.65 fF
    # CLK2: u1 A and u3 CLK, 7.25 + 2 * 3.05 = 13.35 fF
    rows = phaseload.phase_loads(phaseload.read_spef(CASES / name), ("CLK1", "CLK2"),
                                 "phasegen", PIN_CAP)
    assert [row.phase for row in rows] == ["CLK1", "CLK2"]
    assert [row.pins for row in rows] == [3, 2]
    assert [row.wire_ff for row in rows] == pytest.approx([12.5, 7.25], abs=1e-12)
    assert [row.pin_ff for row in rows] == pytest.approx([9.15, 6.1], abs=1e-12)
    assert [row.load_ff for row in rows] == pytest.approx([21.65, 13.35], abs=1e-12)


# ---- each pin at its own cell's charge -----------------------------------

# (output falls, output stays high) of each cell on CLK1 of phaseload_two.spef
OWN = {"opl_inv_1": (3.0, 2.0), "opl_nand2_1": (2.5, 3.5), "opl_nor3_1": (4.0, 1.0)}


@pytest.mark.parametrize("swap", [False, True], ids=["as-given", "states-swapped"])
def test_each_pin_counts_at_its_cells_mean_with_the_state_bounds(swap):
    caps = {cell: pair[::-1] if swap else pair for cell, pair in OWN.items()}
    row, = phaseload.phase_loads(phaseload.read_spef(TWO), ("CLK1",), "phasegen", caps)
    # means 2.5 + 3.0 + 2.5 = 8.0; lower values 2.0 + 2.5 + 1.0 = 5.5; higher 3.0 + 3.5 + 4.0
    assert row.pins == 3
    assert row.pin_ff == pytest.approx(8.0)
    assert (row.least_ff, row.greatest_ff) == pytest.approx((5.5, 10.5))
    assert row.load_ff == pytest.approx(12.5 + 8.0)


def test_pin_of_a_cell_with_no_charge_fails():
    caps = {cell: pair for cell, pair in OWN.items() if cell != "opl_nand2_1"}
    with pytest.raises(PhaseLoadError, match="no CLK pin capacitance for opl_nand2_1 on CLK1"):
        phaseload.phase_loads(phaseload.read_spef(TWO), ("CLK1",), "phasegen", caps)


def test_pin_whose_cell_the_spef_does_not_give_fails(tmp_path):
    path = variant(tmp_path, "*I *6:CLK I *D opl_nand2_1", "*I *6:CLK I")
    with pytest.raises(PhaseLoadError, match=r"no CLK pin capacitance for u2 \(no \*D cell\)"):
        phaseload.phase_loads(phaseload.read_spef(path), ("CLK1",), "phasegen", OWN)


def test_cell_missing_after_its_d_fails(tmp_path):
    path = variant(tmp_path, "*I *6:CLK I *D opl_nand2_1", "*I *6:CLK I *D")
    with pytest.raises(PhaseLoadError, match=r"\*D without a cell in the \*CONN of CLK1"):
        phaseload.read_spef(path)


def test_phase_order_follows_the_request():
    rows = phaseload.phase_loads(phaseload.read_spef(TWO), ("CLK2", "CLK1"), "phasegen", PIN_CAP)
    assert [row.phase for row in rows] == ["CLK2", "CLK1"]


def test_pf_file_gives_the_same_femtofarads():
    in_ff = phaseload.read_spef(TWO)
    in_pf = phaseload.read_spef(CASES / "phaseload_two_pf.spef")
    for name in ("CLK1", "CLK2", "a1"):
        assert in_pf[name].total_cap_ff == pytest.approx(in_ff[name].total_cap_ff, rel=1e-12)
        assert in_pf[name].connections == in_ff[name].connections
    assert in_ff["CLK1"].total_cap_ff == 12.5


@pytest.mark.parametrize("unit, scale", [("1 NF", 1e6), ("10 FF", 10.0), ("1 pf", 1e3)])
def test_other_units(tmp_path, unit, scale):
    path = variant(tmp_path, "*C_UNIT 1 FF", f"*C_UNIT {unit}")
    assert phaseload.read_spef(path)["CLK1"].total_cap_ff == pytest.approx(12.5 * scale)


@pytest.mark.parametrize("unit", ["1 AF", "1 F", "0 FF", "FF", "1 FF 2"])
def test_unknown_unit(tmp_path, unit):
    path = variant(tmp_path, "*C_UNIT 1 FF", f"*C_UNIT {unit}")
    with pytest.raises(PhaseLoadError, match=r"phaseload_two.spef line 8: "):
        phaseload.read_spef(path)


def test_driver_output_is_not_a_pin():
    nets = phaseload.read_spef(TWO)
    assert sum(1 for c in nets["CLK1"].connections if c.instance == "phasegen") == 1
    assert len(nets["CLK1"].connections) == 4
    row, = phaseload.phase_loads(nets, ("CLK1",), "phasegen", PIN_CAP)
    assert row.pins == 3


def test_port_is_not_a_pin():
    row, = phaseload.phase_loads(phaseload.read_spef(TWO), ("CLK2",), "phasegen", PIN_CAP)
    assert row.pins == 2


# ---- SPEF faults ----------------------------------------------------------

def test_missing_net():
    with pytest.raises(PhaseLoadError, match="no net CLK3"):
        phaseload.phase_loads(phaseload.read_spef(TWO), ("CLK1", "CLK3"), "phasegen", PIN_CAP)


def test_net_not_driven_by_the_driver():
    with pytest.raises(PhaseLoadError, match=r"phasegen does not drive a1 \(its drivers: u1:Y\)"):
        phaseload.phase_loads(phaseload.read_spef(TWO), ("a1",), "phasegen", PIN_CAP)


def test_driver_that_only_loads_the_net(tmp_path):
    path = variant(tmp_path, "*I *4:CLK1 O", "*I *4:CLK1 I")
    with pytest.raises(PhaseLoadError, match="phasegen does not drive CLK1"):
        phaseload.phase_loads(phaseload.read_spef(path), ("CLK1",), "phasegen", PIN_CAP)


@pytest.mark.parametrize("name, line, message", [
    ("phaseload_garbled_dnet.spef", 12, "cannot read '.D_NET .1 12..5'"),
    ("phaseload_undefined_index.spef", 16, r"\*8 is not defined in the \*NAME_MAP"),
    ("phaseload_empty.spef", 1, "the file is empty"),
])
def test_bad_spef_case(name, line, message):
    with pytest.raises(PhaseLoadError, match=f"{name} line {line}: {message}"):
        phaseload.read_spef(CASES / name)


def test_missing_spef(tmp_path):
    with pytest.raises(PhaseLoadError, match="absent.spef not found"):
        phaseload.read_spef(tmp_path / "absent.spef")


def test_binary_spef(tmp_path):
    path = tmp_path / "binary.spef"
    path.write_bytes(b"*SPEF \xff\xfe\n")
    with pytest.raises(PhaseLoadError, match="binary.spef is not a text file"):
        phaseload.read_spef(path)


@pytest.mark.parametrize("old, new, line, message", [
    ("*C_UNIT 1 FF\n", "", 23, r"\*D_NET comes before any \*C_UNIT"),
    ("*D_NET *1 12.5", "*D_NET *1", 24, "cannot read"),
    ("*D_NET *1 12.5", "*D_NET *1 -12.5", 24, "cannot read"),
    ("*D_NET *1 12.5", "*D_NET *9 12.5", 24, r"\*9 is not defined"),
    ("*P CLK2 O", "*P *9 O", 45, r"\*9 is not defined"),
    ("*CONN\n*I *5:Y O *D opl_inv_1\n*I *6:A I *D opl_nand2_1\n*CAP\n1 *5:Y 1.5\n"
     "*RES\n1 *5:Y *6:A 5.0\n", "", 59, r"\*D_NET a1 has no \*CONN"),
    ("*CONN\n*I *4:CLK1 O *D opl_phasegen\n*I *5:CLK I *D opl_inv_1\n"
     "*I *6:CLK I *D opl_nand2_1\n*I *7:CLK I *D opl_nor3_1\n", "", 25,
     r"\*CAP of CLK1 comes before its \*CONN"),
    ("*I *6:CLK I", "*X *6:CLK I", 28, "cannot read"),
    ("*I *6:CLK I", "*I *6:CLK Q", 28, "cannot read"),
    ("*I *6:CLK I", "*I *6.CLK I", 28, "is not instance:pin"),
    ("*I *6:CLK I", "*I PORT:CLK I", 28, "cannot be told from a port"),
    ("1 *4:CLK1 4.5", "*4:CLK1 4.5", 31, "unexpected"),
    ("*CAP\n1 *4:CLK1 4.5", "1 *4:CLK1 4.5", 30, "cannot read"),
    ("*END\n\n*D_NET *2", "\n*D_NET *2", 42, "unexpected"),
    ("*T_UNIT 1 NS", "*T_UNITS 1 NS", 7, "unexpected"),
    ("*7 u3", "*7 u3 extra", 19, "cannot read"),
    ("*7 u3", "7 u3", 19, "unexpected"),
    ("*7 u3", "*6 u3", 19, "defined twice"),
    ("*D_NET *3 1.5", "*R_NET *3 1.5", 59, "not read"),
])
def test_bad_spef_line(tmp_path, old, new, line, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(PhaseLoadError, match=f"phaseload_two.spef line {line}: .*{message}"):
        phaseload.read_spef(path)


def test_unclosed_net(tmp_path):
    path = tmp_path / "open.spef"
    path.write_text(TWO.read_text().rstrip().removesuffix("*END"))
    with pytest.raises(PhaseLoadError, match=r"open.spef line 59: \*D_NET a1 has no \*END"):
        phaseload.read_spef(path)


def test_header_only(tmp_path):
    path = tmp_path / "header.spef"
    path.write_text(TWO.read_text().split("*D_NET")[0])
    with pytest.raises(PhaseLoadError, match=r"header.spef line \d+: the file has no \*D_NET"):
        phaseload.read_spef(path)


# ---- DEF lengths ----------------------------------------------------------

def test_routed_length_by_hand():
    # Metal2: 10000 + 1000 units, Metal3: 20000 + 1000 + 4000, at 2000 a um
    lengths = phaseload.routed_length(CASES / "phaseload_small.def", "CLK1")
    assert lengths == pytest.approx({"Metal1": 0.0, "Metal2": 5.5, "Metal3": 12.5})


def test_routed_length_of_a_plain_net():
    assert phaseload.routed_length(CASES / "phaseload_small.def", "a1") == {"Metal2": 20.0}


@pytest.mark.parametrize("net, message", [("CLK2", "not routed"), ("CLK9", "no net CLK9")])
def test_net_without_wires(net, message):
    with pytest.raises(PhaseLoadError, match=message):
        phaseload.routed_length(CASES / "phaseload_small.def", net)


@pytest.mark.parametrize("net, old, new, message", [
    ("CLK1", "Via1_YY\n", "Via1_YY ( 1000 3000 )\n", "line 15: .* past via Via1_YY"),
    ("CLK1", "( * 13000 )", "( * 13k )", "line 14: cannot read '13k'"),
    ("CLK1", "NEW Metal1 ( 1000 2000 ) Via1_YY", "NEW Metal1 Via1_YY",
     "line 15: via Via1_YY on Metal1"),
    ("CLK1", "NEW Metal2 ( 25000 13000 ) ( 25000 14000 ) ;", "+ ROUTED ;",
     "line 17: ROUTED of CLK1 gives no wiring"),
    ("a1", "( 0 0 ) ( * 40000 )", "( * 0 ) ( * 40000 )", "line 10: cannot read"),
    ("a1", "UNITS DISTANCE MICRONS 2000 ;\n", "", "no UNITS DISTANCE MICRONS"),
    ("a1", "UNITS DISTANCE MICRONS 2000", "UNITS DISTANCE MICRONS 0", "line 6: cannot read"),
    ("a1", "NETS 3 ;", "NET 3 ;", "no NETS section"),
])
def test_bad_def(tmp_path, net, old, new, message):
    path = variant(tmp_path, old, new, CASES / "phaseload_small.def")
    with pytest.raises(PhaseLoadError, match=message):
        phaseload.routed_length(path, net)


def test_missing_def(tmp_path):
    with pytest.raises(PhaseLoadError, match="not found"):
        phaseload.routed_length(tmp_path / "absent.def", "CLK1")


# ---- capacitance per um ---------------------------------------------------

SETRC = """\
# per-layer values
set_layer_rc -layer Metal1 -resistance 8.5E-03 -capacitance 1e-10
set_layer_rc -layer Metal2 -resistance 2.5E-03 -capacitance 2.0E-04
set_layer_rc -layer Metal3 -resistance 1.5E-03 -capacitance 1.0E-04
set_wire_rc -signal -resistance 2.0E-03 -capacitance 1.7E-04

set_layer_rc -via Via1 -resistance 2.0E-3
"""


def test_layer_caps_in_femtofarads(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text(SETRC)
    caps = phaseload.layer_caps(path)
    assert caps == pytest.approx({"Metal1": 1e-7, "Metal2": 0.2, "Metal3": 0.1})


@pytest.mark.parametrize("line", [
    "set_layer_rc -layer Metal4 -resistance 6.3E-04 -capacitance",
    "set_layer_rc -layer Metal4 -resistance 6.3E-04 -capacitance 1.6x-04",
    "set_layer_rc -layer Metal4 -width 6.3E-04 -capacitance 1.6E-04",
    "set_layer_rc Metal4 -capacitance 1.6E-04",
    "set_layer_rc -layer Metal4 -via Via4 -capacitance 1.6E-04",
    "set_layer_rc -layer Metal4 -capacitance 1.6E-04 -capacitance 1.7E-04",
    "set_layer_rc -layer Metal4 -resistance 6.3E-04 \\",
    "set_layer_cap Metal4 1.6E-04",
])
def test_layer_caps_garbled_line(tmp_path, line):
    path = tmp_path / "setRC.tcl"
    path.write_text(SETRC + line + "\n")
    with pytest.raises(PhaseLoadError, match="setRC.tcl line 8: cannot read"):
        phaseload.layer_caps(path)


def test_layer_caps_missing_file(tmp_path):
    with pytest.raises(PhaseLoadError, match="not found"):
        phaseload.layer_caps(tmp_path / "setRC.tcl")


def test_platform_metal2_in_femtofarads():
    # 1.69121E-04 pF per um in setRC.tcl
    assert phaseload.layer_caps(phaseload.settings_file())["Metal2"] == pytest.approx(0.169121)


def test_estimate_by_hand():
    assert phaseload.estimate_ff({"Metal2": 5.5, "Metal3": 12.5},
                                 {"Metal2": 0.2, "Metal3": 0.1, "Metal4": 9.0}) \
        == pytest.approx(2.35)
    with pytest.raises(PhaseLoadError, match="Metal5"):
        phaseload.estimate_ff({"Metal5": 1.0}, {"Metal2": 0.2})


# ---- cross-check on the routed block --------------------------------------

def test_block_clk1_extraction_against_length():
    nets = phaseload.read_spef(CASES / "phaseload_block_clk1.spef")
    row, = phaseload.phase_loads(nets, ("CLK1",), "phasegen", PIN_CAP)
    assert row.pins == 16
    assert row.wire_ff == pytest.approx(11.0531)

    lengths = phaseload.routed_length(CASES / "phaseload_block_clk1.def", "CLK1")
    assert lengths == pytest.approx({"Metal1": 0.0, "Metal2": 45.25, "Metal3": 35.605})
    estimate = phaseload.estimate_ff(lengths, phaseload.layer_caps(phaseload.settings_file()))
    assert RATIO_BAND[0] < row.wire_ff / estimate < RATIO_BAND[1]


# ---- report and command line ----------------------------------------------

def test_report_text():
    rows = phaseload.phase_loads(phaseload.read_spef(TWO), ("CLK1", "CLK2"), "phasegen", PIN_CAP)
    text = phaseload.report_text(rows, "phases.spef", "openroad -exit block/flow.tcl")
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    assert "edge_predict_sizer.phaseload" in text and "phases.spef" in text
    assert "`openroad -exit block/flow.tcl`" in text
    table = [line for line in lines if line.startswith("|")]
    assert [cell.strip() for cell in table[0].strip("|").split("|")] == \
        ["phase", "CLK pins", "wire (fF)", "pins (fF)", "load (fF)"]
    assert [cell.strip() for cell in table[2].strip("|").split("|")] == \
        ["CLK1", "3", "12.50", "9.15", "21.65"]
    assert [cell.strip() for cell in table[3].strip("|").split("|")] == \
        ["CLK2", "2", "7.25", "6.10", "13.35"]


def six_phases(path, caps):
    lines = ["*SPEF \"ieee 1481-1999\"", "*C_UNIT 1 PF", "*NAME_MAP", "*1 phasegen"]
    for k, cap in enumerate(caps, 1):
        lines += [f"*D_NET CLK{k} {cap / 1000}", "*CONN", f"*I *1:CLK{k} O",
                  *(f"*I u{k}_{n}:CLK I" for n in range(k)), "*END"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_main_writes_the_report(tmp_path, capsys):
    spef = six_phases(tmp_path / "block.spef", [10, 11, 12, 13, 14, 15])
    out = tmp_path / "report" / "phase_loads.md"
    assert phaseload.main([str(spef), "--sizes", str(circuit.SIZES_FILE), "--pins", "none",
                           "--out", str(out)]) == 0
    params, _ = phasegen.load_params(circuit.load_sizes().get(phasegen.NAME),
                                     circuit.SIZES_FILE, with_stages=False)
    text = out.read_text()
    assert capsys.readouterr().out == text
    assert f"| CLK6  |        6 |     15.00 | {6 * params.pin_cap_ff:9.2f} |" in text


@pytest.mark.parametrize("case, driver, message", [
    ("phaseload_block_clk1.spef", "phasegen", "no net CLK2"),
    ("absent.spef", "phasegen", "not found"),
    ("six", "pg", "pg does not drive CLK1"),
])
def test_main_errors(tmp_path, capsys, case, driver, message):
    spef = six_phases(tmp_path / "six.spef", [1] * 6) if case == "six" else CASES / case
    assert phaseload.main([str(spef), "--out", str(tmp_path / "out.md"),
                           "--driver", driver]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and message in error
    assert not (tmp_path / "out.md").exists()


def test_main_bad_sizes(tmp_path, capsys):
    spef = six_phases(tmp_path / "six.spef", [1] * 6)
    assert phaseload.main([str(spef), "--sizes", str(CASES / "sizes_garbled.toml"),
                           "--out", str(tmp_path / "out.md")]) == 1
    assert "not valid TOML" in capsys.readouterr().err
