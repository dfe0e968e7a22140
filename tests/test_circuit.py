# ---------------------------------------------------------------------------
# test_circuit.py : circuit descriptions against their written schematics
# ---------------------------------------------------------------------------

import dataclasses
import tomllib
from collections import namedtuple
from pathlib import Path

import pytest

from edge_predict_sizer import cells, circuit, kit
from edge_predict_sizer.circuit import CellSpec, CircuitError, parallel, series

CASES = Path(__file__).parent / "cases"
SIZES_FILE = Path(__file__).parent.parent / "cells" / "sizes.toml"
COMMITTED_SIZES = tomllib.loads(SIZES_FILE.read_text())
CELLS = ("opl_inv_1", "opl_nand2_1", "opl_nor3_1", "opl_a22oi_1")
PORTS = {
    "opl_inv_1":   ["Y", "A", "CLK", "VDD", "VSS"],
    "opl_nand2_1": ["Y", "A", "B", "CLK", "VDD", "VSS"],
    "opl_nor3_1":  ["Y", "A", "B", "C", "CLK", "VDD", "VSS"],
    "opl_a22oi_1": ["Y", "A1", "A2", "B1", "B2", "CLK", "VDD", "VSS"],
}

Transistor = namedtuple("Transistor", "name drain gate source bulk model w l")


@pytest.fixture(scope="module")
def library():
    built, data = cells.load(list(CELLS))
    return {cell.name: cell for cell in built}, data


@pytest.fixture(scope="module")
def schematics(library, tmp_path_factory):
    built, data = library
    folder = tmp_path_factory.mktemp("schematic")
    return {name: circuit.write_schematic(cell, folder, data["status"]).read_text()
            for name, cell in built.items()}


# ---- schematic reader -----------------------------------------------------

def parse_length(text):
    assert text.endswith("u"), f"length {text} is not in um"
    return float(text[:-1])


def read_schematic(text):
    ports, devices = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*") or words[0] == ".ends":
            continue
        if words[0] == ".subckt":
            ports = words[2:]
            continue

        # device lines
        assert words[0].startswith("X") and len(words) > 6, f"line {number} is not a device: {line}"
        assert words[5] in (kit.NMOS, kit.PMOS), f"line {number} has unknown model {words[5]}"
        params = dict(word.partition("=")[::2] for word in words[6:])
        assert {"w", "l"} <= params.keys(), f"line {number} lacks w= or l=: {line}"
        devices.append(Transistor(words[0], *words[1:6],
                                  parse_length(params["w"]), parse_length(params["l"])))
    assert ports is not None, "no .subckt line in the schematic"
    return ports, devices


def nmos(devices):
    return [d for d in devices if d.model == kit.NMOS]


def pmos(devices):
    return [d for d in devices if d.model == kit.PMOS]


def touches(device, node):
    return node in (device.drain, device.source)


def other_end(device, node):
    return device.source if device.drain == node else device.drain


# ---- devices and sizes ----------------------------------------------------

@pytest.mark.parametrize("name, count", [
    ("opl_inv_1",   4),
    ("opl_nand2_1", 6),
    ("opl_nor3_1",  8),
    ("opl_a22oi_1", 10),
])
def test_device_count(library, schematics, name, count):
    built, _ = library
    _, devices = read_schematic(schematics[name])
    assert len(built[name].devices) == count
    assert len(devices) == count


@pytest.mark.parametrize("name", CELLS)
def test_port_order(library, schematics, name):
    built, _ = library
    ports, _ = read_schematic(schematics[name])
    assert built[name].ports == PORTS[name]
    assert ports == PORTS[name]


def assert_widths(devices, inputs, widths):
    assert sorted(d.w for d in nmos(devices) if d.gate in inputs) == [widths["wn"]] * len(inputs)
    assert sorted(d.w for d in pmos(devices) if d.gate in inputs) == [widths["wp"]] * len(inputs)
    assert [d.w for d in nmos(devices) if d.gate == "CLK"] == [widths["wfoot"]]
    assert [d.w for d in pmos(devices) if d.gate == "CLK"] == [widths["wpre"]]


@pytest.mark.parametrize("name", CELLS)
def test_sizes(schematics, name):
    _, devices = read_schematic(schematics[name])
    inputs = [p for p in PORTS[name] if p not in ("Y", "CLK", "VDD", "VSS")]

    for d in devices:
        assert d.l == kit.GATE_LENGTH
        assert d.bulk == ("VSS" if d.model == kit.NMOS else "VDD")
    assert_widths(devices, inputs, COMMITTED_SIZES[name])


def test_each_width_sets_its_own_devices():
    widths = {"wn": 0.5, "wp": 0.6, "wfoot": 0.7, "wpre": 0.8}
    cell = circuit.build(cells.SPECS["opl_nand2_1"], widths)
    _, devices = read_schematic(circuit.spice_subckt(cell))
    assert_widths(devices, ["A", "B"], widths)


@pytest.mark.parametrize("name", CELLS)
def test_precharge_between_y_and_vdd(schematics, name):
    _, devices = read_schematic(schematics[name])
    precharge = [d for d in pmos(devices) if d.gate == "CLK"]
    assert len(precharge) == 1
    assert {precharge[0].drain, precharge[0].source} == {"Y", "VDD"}


def test_nand2_pullup_parallel(schematics):
    _, devices = read_schematic(schematics["opl_nand2_1"])
    pullup = [d for d in pmos(devices) if d.gate != "CLK"]
    assert sorted(d.gate for d in pullup) == ["A", "B"]
    for d in pullup:
        assert {d.drain, d.source} == {"Y", "VDD"}


def stack_gates(text):
    """Gates of the nMOS stack from Y down to VSS, checking that it is one chain."""
    ports, devices = read_schematic(text)
    remaining = nmos(devices)
    node, gates, internal = "Y", [], []

    while node != "VSS":
        step = [d for d in remaining if touches(d, node)]
        assert len(step) == 1, f"{len(step)} nMOS devices on node {node}, one expected"
        device = step[0]
        remaining.remove(device)
        gates.append(device.gate)
        node = other_end(device, node)
        if node != "VSS":
            assert node not in ports, f"stack runs through port {node}"
            internal.append(node)

    assert len(set(internal)) == len(internal) == len(gates) - 1
    assert remaining == [], f"nMOS devices off the stack: {remaining}"
    return gates


def test_nand2_stack_order(schematics):
    assert stack_gates(schematics["opl_nand2_1"]) == ["A", "B", "CLK"]


def test_inv_stack_order(schematics):
    assert stack_gates(schematics["opl_inv_1"]) == ["A", "CLK"]


def test_stack_follows_description_order():
    cell = circuit.build(nand2(series("B", "A"), parallel("A", "B")), SIZES)
    assert stack_gates(circuit.spice_subckt(cell)) == ["B", "A", "CLK"]


# ---- paths from Y to the rails --------------------------------------------

Route = namedtuple("Route", "gates nodes")
RAILS = {kit.NMOS: "VSS", kit.PMOS: "VDD"}


def routes(text, model):
    """Every simple path from Y to the rail of this model, with its gates and nodes."""
    ports, devices = read_schematic(text)
    rail = RAILS[model]
    assert "Y" in ports and rail in ports, f"ports {ports} lack Y or {rail}"
    chosen = [d for d in devices if d.model == model]
    assert chosen, f"no {model} devices in the schematic"
    for d in chosen:
        for node in (d.drain, d.source):
            assert node in ("Y", rail) or node not in ports, f"{d.name} ends on port {node}"

    found, used = [], set()

    def walk(node, path, nodes):
        if node == rail:
            found.append(Route(tuple(d.gate for d in path), tuple(nodes)))
            used.update(d.name for d in path)
            return
        for d in chosen:
            if touches(d, node) and other_end(d, node) not in nodes:
                step = other_end(d, node)
                walk(step, path + [d], nodes + [step])

    walk("Y", [], ["Y"])
    stray = [d.name for d in chosen if d.name not in used]
    assert not stray, f"{model} devices on no path from Y to {rail}: {stray}"
    return found


def gate_lists(found):
    return sorted(route.gates for route in found)


@pytest.mark.parametrize("text, message", [
    ("",
     r"no \.subckt line"),
    (".subckt c Y A CLK VDD VSS\nMN_A Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ends c",
     r"line 2 is not a device"),
    (".subckt c Y A CLK VDD VSS\nXN_A Y A VSS VSS nfet w=1u l=0.13u\n.ends c",
     r"line 2 has unknown model nfet"),
    (".subckt c Y A CLK VDD VSS\nXN_A Y A VSS VSS sg13_lv_nmos w=1u\n.ends c",
     r"line 2 lacks w= or l="),
    (".subckt c Y A CLK VDD VSS\nXN_A Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends c",
     r"no sg13_lv_pmos devices"),
    (".subckt c Y A CLK VDD VSS\nXP_A Y A A VDD sg13_lv_pmos w=1u l=0.13u\n.ends c",
     r"XP_A ends on port A"),
])
def test_routes_refuse_unreadable_schematic(text, message):
    with pytest.raises(AssertionError, match=message):
        routes(text, kit.PMOS)


def test_nor3_inputs_share_footer(schematics):
    found = routes(schematics["opl_nor3_1"], kit.NMOS)
    assert gate_lists(found) == [("A", "CLK"), ("B", "CLK"), ("C", "CLK")]
    shared = {route.nodes[1] for route in found}
    assert len(shared) == 1
    assert shared.isdisjoint(PORTS["opl_nor3_1"])


def test_nor3_pullup_stack(schematics):
    found = routes(schematics["opl_nor3_1"], kit.PMOS)
    assert gate_lists(found) == [("C", "B", "A"), ("CLK",)]
    stack, = [route for route in found if route.gates == ("C", "B", "A")]
    inner = stack.nodes[1:-1]
    assert len(set(inner)) == 2
    assert set(inner).isdisjoint(PORTS["opl_nor3_1"])


def test_nor3_precharge_spans_stack(schematics):
    text = schematics["opl_nor3_1"]
    _, devices = read_schematic(text)
    precharge, = [d for d in pmos(devices) if d.gate == "CLK"]
    stack, = [route for route in routes(text, kit.PMOS) if route.gates == ("C", "B", "A")]
    assert {precharge.drain, precharge.source} == {stack.nodes[0], stack.nodes[-1]} == {"Y", "VDD"}


def test_a22oi_branches_share_footer(schematics):
    found = routes(schematics["opl_a22oi_1"], kit.NMOS)
    assert gate_lists(found) == [("A1", "A2", "CLK"), ("B1", "B2", "CLK")]
    assert len({route.nodes[-2] for route in found}) == 1


def test_a22oi_pullup_pairs(schematics):
    found = routes(schematics["opl_a22oi_1"], kit.PMOS)
    assert gate_lists(found) == [("A1", "B1"), ("A1", "B2"), ("A2", "B1"), ("A2", "B2"), ("CLK",)]
    middle = {route.nodes[1] for route in found if route.gates != ("CLK",)}
    assert len(middle) == 1
    assert middle.isdisjoint(PORTS["opl_a22oi_1"])


def variant(name, **networks):
    return dataclasses.replace(cells.SPECS[name], **networks)


@pytest.mark.parametrize("spec, model, expected", [
    (variant("opl_nor3_1", pull_up=series("A", "B", "C")),
     kit.PMOS, [("A", "B", "C"), ("CLK",)]),
    (variant("opl_a22oi_1", pull_down=parallel(series("A2", "A1"), series("B2", "B1"))),
     kit.NMOS, [("A2", "A1", "CLK"), ("B2", "B1", "CLK")]),
], ids=["nor3_pullup", "a22oi_pulldown"])
def test_routes_follow_description_order(spec, model, expected):
    cell = circuit.build(spec, SIZES)
    assert gate_lists(routes(circuit.spice_subckt(cell), model)) == expected


def test_cdl_pins(library, tmp_path):
    built, data = library
    text = circuit.write_cdl(list(built.values()), tmp_path / "opl.cdl", data["status"]).read_text()
    assert ".SUBCKT opl_nand2_1 Y A B CLK VDD VSS" in text
    assert "*.PININFO Y:O A:I B:I CLK:I VDD:B VSS:B" in text


# ---- failing sizes files --------------------------------------------------

@pytest.mark.parametrize("case, error, message", [
    ("sizes_garbled.toml",        CircuitError, r"sizes_garbled\.toml is not valid TOML"),
    ("sizes_missing_cell.toml",   CircuitError, r"opl_nand2_1 has no entry in .*sizes_missing_cell\.toml"),
    ("sizes_negative_width.toml", CircuitError, r"opl_nand2_1\.wfoot must be a positive width in um, not -0\.74"),
    ("sizes_zero_width.toml",     CircuitError, r"opl_nand2_1\.wn must be a positive width in um, not 0\.0"),
    ("sizes_inf_width.toml",      CircuitError, r"opl_nand2_1\.wp must be a positive width in um, not inf"),
    ("sizes_nan_width.toml",      CircuitError, r"opl_nand2_1\.wn must be a positive width in um, not nan"),
    ("sizes_missing_width.toml",  CircuitError, r"opl_nand2_1\.wpre must be a positive width in um, not None"),
    ("sizes_text_width.toml",     CircuitError, r"opl_nand2_1\.wp must be a positive width in um, not '1\.12'"),
    ("sizes_nokit.toml",          kit.KitError, r"kit 'nokit' is not supported"),
    ("sizes_status_number.toml",  CircuitError, r"sizes_status_number\.toml: status must be text, not nan"),
    ("sizes_huge_width.toml",     CircuitError, r"opl_nand2_1\.wn must be a positive width in um, not 10{400}$"),
    ("sizes_long_integer.toml",   CircuitError, r"sizes_long_integer\.toml is not valid TOML: Exceeds the limit"),
])
def test_bad_sizes_file(case, error, message):
    with pytest.raises(error, match=message):
        cells.load(["opl_nand2_1"], sizes_path=CASES / case)


def test_missing_sizes_file(tmp_path):
    with pytest.raises(CircuitError, match=r"absent\.toml not found"):
        cells.load(["opl_inv_1"], sizes_path=tmp_path / "absent.toml")


def test_cell_present_in_short_file():
    built, _ = cells.load(["opl_inv_1"], sizes_path=CASES / "sizes_missing_cell.toml")
    assert [cell.name for cell in built] == ["opl_inv_1"]


def test_unknown_cell():
    with pytest.raises(CircuitError, match="no cell description for opl_nor9_1"):
        cells.load(["opl_nor9_1"])


def test_sizes_without_kit():
    with pytest.raises(CircuitError, match=r"sizes_no_kit_line\.toml names no kit"):
        cells.load(["opl_nand2_1"], sizes_path=CASES / "sizes_no_kit_line.toml")


# ---- pull-up and pull-down duals ------------------------------------------

SIZES = {"wn": 0.74, "wp": 1.12, "wfoot": 0.74, "wpre": 1.12}


def nand2(pull_down, pull_up, inputs=("A", "B")):
    return CellSpec(name="opl_nand2_1", function="!(CLK & A & B)", inputs=inputs,
                    pull_down=pull_down, pull_up=pull_up, nearest_kit="sg13g2_nand2_1")


def test_dual_networks_build():
    cell = circuit.build(nand2(series("A", "B"), parallel("A", "B")), SIZES)
    assert len(cell.devices) == 6


@pytest.mark.parametrize("pull_down, pull_up, message", [
    (parallel("A", "B"), parallel("A", "B"), r"not duals \(both conduct at A=0 B=1\)"),
    (series("A", "B"),   series("A", "B"),   r"not duals \(neither conducts at A=0 B=1\)"),
    (series("A", "B"),   "A",                r"pull-down uses \['A', 'B'\], pull-up uses \['A'\]"),
    ("A",                parallel("A", "B"), r"pull-down uses \['A'\], pull-up uses \['A', 'B'\]"),
])
def test_non_dual_networks_fail(pull_down, pull_up, message):
    with pytest.raises(CircuitError, match=message):
        circuit.build(nand2(pull_down, pull_up), SIZES)


@pytest.mark.parametrize("spec, message", [
    (variant("opl_nor3_1", pull_up=series("C", "B")),
     r"opl_nor3_1: inputs \['A', 'B', 'C'\], pull-down uses \['A', 'B', 'C'\], "
     r"pull-up uses \['B', 'C'\]"),
    (variant("opl_a22oi_1", pull_up=series(parallel("A1", "B1"), parallel("A2", "B2"))),
     r"opl_a22oi_1: pull-down and pull-up are not duals "
     r"\(both conduct at A1=0 A2=0 B1=1 B2=1\)"),
], ids=["nor3_short_pullup", "a22oi_crossed_pullup"])
def test_non_dual_cells_fail(spec, message):
    with pytest.raises(CircuitError, match=message):
        circuit.build(spec, SIZES)


def test_unused_input_fails():
    spec = nand2(series("A", "B"), parallel("A", "B"), inputs=("A", "B", "C"))
    with pytest.raises(CircuitError, match=r"inputs \['A', 'B', 'C'\], pull-down uses \['A', 'B'\]"):
        circuit.build(spec, SIZES)


def test_missing_size_key_fails():
    sizes = {key: value for key, value in SIZES.items() if key != "wpre"}
    with pytest.raises(CircuitError, match="opl_nand2_1: sizes lack wpre"):
        circuit.build(nand2(series("A", "B"), parallel("A", "B")), sizes)
