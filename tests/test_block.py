# ---------------------------------------------------------------------------
# test_block.py : chain block netlist and GDS merge
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from edge_predict_sizer import block, bounds, cells, cli, phasegen
from edge_predict_sizer.circuit import conducts

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"

INSTANCE = re.compile(r"^\s+(\w+) (\w+) \((.*)\);$")
PIN = re.compile(r"\.(\w+)\((\w*)\)")

# Pins of the kit cells that the block uses, outputs first.
KIT_PINS = {
    "sg13g2_dfrbp_1": (("Q", "Q_N"), ("CLK", "D", "RESET_B")),
    "sg13g2_inv_1":   (("Y",), ("A",)),
    "sg13g2_inv_2":   (("Y",), ("A",)),
    "sg13g2_tiehi":   (("L_HI",), ()),
    "sg13g2_tielo":   (("L_LO",), ()),
}


def pins_of(cell):
    if cell in KIT_PINS:
        return KIT_PINS[cell]
    if cell == phasegen.NAME:
        return phasegen.OUTPUTS, ("CLK",)
    spec = cells.SPECS[cell]
    return (spec.output,), (*spec.inputs, spec.clock)


def instances(text):
    found = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) != "module":
            cell, name, body = match.groups()
            found.append((cell, name, dict(PIN.findall(body))))
    return found


@pytest.fixture(scope="module")
def netlist():
    text, nets = block.netlist()
    return text, nets, instances(text)


# ---- contents -------------------------------------------------------------

def test_every_library_cell_is_placed(netlist):
    _, _, found = netlist
    used = {cell for cell, _, _ in found}
    assert set(cells.LIBRARY) <= used
    assert [name for cell, name, _ in found if cell == phasegen.NAME] == ["phasegen"]


def test_stage_k_takes_phase_k(netlist):
    _, _, found = netlist
    stages = [(name, pins) for cell, name, pins in found if cell in cells.SPECS]
    assert len(stages) == len(block.CHAIN_CELLS) * block.LEVELS * (1 + block.SIDE_LOADS)
    for name, pins in stages:
        level = int(re.match(r"\w+_s(\d+)", name).group(1))
        assert pins["CLK"] == f"CLK{level}", name


def test_chain_runs_from_launch_to_capture(netlist):
    _, nets, found = netlist
    by_name = {name: pins for _, name, pins in found}
    for cell, names in nets.items():
        tag = block.chain_of(cell).tag
        assert by_name[f"{tag}_launch"]["Q"] == names[0]
        assert by_name[f"{tag}_capture"]["D"] == names[-1]
        driven = block.chain_of(cell).driven
        for level in range(1, block.LEVELS + 1):
            assert by_name[f"{tag}_s{level}"][driven] == names[level - 1]
            assert by_name[f"{tag}_s{level}"]["Y"] == names[level]
            sides = [pins for name, pins in by_name.items()
                     if re.fullmatch(rf"{tag}_s{level}_side\d+", name)]
            assert len(sides) == block.SIDE_LOADS
            assert all(pins[driven] == names[level - 1] for pins in sides)


def test_no_opl_output_is_open(netlist):
    """Every logic cell's Y drives at least one input pin; a kit cell's may stay open."""
    _, _, found = netlist
    loaded = set()
    for cell, _, pins in found:
        _, inputs = pins_of(cell)
        loaded |= {pins[pin] for pin in inputs if pins.get(pin)}
    outputs = [(name, pins.get("Y", "")) for cell, name, pins in found if cell in cells.SPECS]
    assert len(outputs) == len(block.CHAIN_CELLS) * block.LEVELS * (1 + block.SIDE_LOADS)
    for name, net in outputs:
        assert net and net in loaded, f"{name}.Y is open"


def test_side_copy_drives_one_kit_sink(netlist):
    _, _, found = netlist
    by_name = {name: (cell, pins) for cell, name, pins in found}
    sides = [name for cell, name, _ in found if cell in cells.SPECS and "_side" in name]
    assert sides
    for name in sides:
        cell, pins = by_name[f"{name}_sink"]
        assert cell == block.SIDE_SINK
        assert pins == {"A": by_name[name][1]["Y"], "Y": ""}


def test_no_input_floats(netlist):
    """Every input pin is on a net that a cell output or a block input drives."""
    text, _, found = netlist
    ports = re.search(r"^    input  CLK, RESET_B;\n    input  (.*);$", text, flags=re.M)
    driven = {"CLK", "RESET_B", *ports.group(1).split(", ")}
    for cell, _, pins in found:
        outputs, _ = pins_of(cell)
        driven |= {pins[pin] for pin in outputs if pins.get(pin)}
    for cell, name, pins in found:
        _, inputs = pins_of(cell)
        for pin in inputs:
            assert pins.get(pin) in driven, f"{name}.{pin} floats"


@pytest.mark.parametrize("cell", block.CHAIN_CELLS)
def test_ties_let_the_chain_input_alone_set_the_output(netlist, cell):
    _, _, found = netlist
    chain = block.chain_of(cell)
    tie_level = {}
    for kit_cell, _, pins in found:
        if kit_cell == "sg13g2_tiehi":
            tie_level[pins["L_HI"]] = 1
        elif kit_cell == "sg13g2_tielo":
            tie_level[pins["L_LO"]] = 0
    spec = cells.SPECS[cell]
    for kit_cell, name, pins in found:
        if kit_cell != cell:
            continue
        values = {pin: tie_level[pins[pin]] for pin in spec.inputs if pin != chain.driven}
        for level in (0, 1):
            falls = conducts(spec.pull_down, {**values, chain.driven: level}, 1)
            assert falls == bool(level), f"{name} with {chain.driven}={level}"


def test_tie_levels_of_the_central_cells():
    assert block.chain_of("opl_inv_1").ties == {}
    assert block.chain_of("opl_nand2_1").ties == {"B": 1}
    assert block.chain_of("opl_nor3_1").ties == {"B": 0, "C": 0}
    assert block.chain_of("opl_a22oi_1").ties == {"A2": 1, "B1": 0, "B2": 0}


def test_probes_name_nets_of_the_netlist(netlist):
    text, nets, _ = netlist
    probes = block.probes(nets)
    assert "`define LEVELS 6" in probes and "`define CHAINS 4" in probes
    for name in re.findall(r"dut\.(\w+)", probes):
        assert re.search(rf"\b{name}\b", text)
    for port in re.findall(r"\.(\w+)\(", probes):
        assert re.search(rf"module {block.TOP} \(.*\b{port}\b", text)


def test_shorter_chains_leave_later_phases_unused():
    text, nets = block.netlist(levels=4, side_loads=0)
    assert all(len(names) == 5 for names in nets.values())
    assert "CLK5" not in re.findall(r"\.CLK\((\w+)\)", text)
    assert "_side" not in text


def test_netlist_is_the_committed_one(tmp_path):
    path = block.write(tmp_path)
    assert path.read_bytes() == (REPO / "block" / f"{block.TOP}.v").read_bytes()


# ---- refusals -------------------------------------------------------------

@pytest.mark.parametrize("kwargs, message", [
    ({"levels": phasegen.PHASES + 1},
     r"7 levels asked for, but opl_phasegen gives only 6 phases \(CLK1 to CLK6\)"),
    ({"levels": 0}, "levels is 0; it must lie between 1 and 6"),
    ({"levels": 2.0}, r"levels must be a whole number between 1 and 6, not 2\.0"),
    ({"side_loads": -1}, "side loads is -1; it must lie between 0 and 3"),
    ({"side_loads": 4}, "side loads is 4; it must lie between 0 and 3"),
    ({"side_loads": 1000000}, "side loads is 1000000; it must lie between 0 and 3"),
    ({"chain_cells": ["opl_inv_1", "opl_phasegen"]}, "opl_phasegen is not a logic cell"),
    ({"chain_cells": ["opl_inv_1", "opl_inv_1"]}, "named twice"),
    ({"chain_cells": []}, "no chain cells"),
])
def test_requests_past_the_limits_fail(kwargs, message):
    with pytest.raises(block.BlockError, match=message):
        block.netlist(**kwargs)


def test_six_levels_are_allowed():
    _, nets = block.netlist(levels=phasegen.PHASES)
    assert all(len(names) == phasegen.PHASES + 1 for names in nets.values())


def test_command_refuses_too_many_levels(tmp_path, capsys):
    assert cli.main(["block", "--out", str(tmp_path), "--levels", "7"]) == 1
    assert "gives only 6 phases" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_three_side_loads_are_allowed():
    most, _ = block.netlist(side_loads=bounds.SIDE_LOADS_MAX)
    fewer, _ = block.netlist(side_loads=bounds.SIDE_LOADS_MAX - 1)
    assert most.count("_side") > fewer.count("_side")


def test_command_refuses_a_million_side_loads_at_once(tmp_path, capsys):
    start = time.monotonic()
    assert cli.main(["block", "--out", str(tmp_path), "--side-loads", "1000000"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "error: side loads is 1000000; it must lie between 0 and 3"]
    assert time.monotonic() - start < 10
    assert not list(tmp_path.iterdir())


# ---- GDS merge ------------------------------------------------------------

def one_cell_def(path):
    path.write_text("""VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 7560 ) ;
COMPONENTS 1 ;
    - u1 opl_inv_1 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
""")
    return path


def drawing(path, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1920, 3780))
    layout.write(str(path))
    return path


def merge(tmp_path, gds):
    lefs = [str(PLATFORM / "lef" / "sg13g2_tech.lef"), str(REPO / "lef" / "opl_inv_1.lef")]
    return subprocess.run(
        [sys.executable, str(REPO / "block" / "merge_gds.py"), str(one_cell_def(tmp_path / "top.def")),
         "top", str(tmp_path / "top.gds"), *lefs, "--", *map(str, gds)],
        env=dict(os.environ, PLATFORM_DIR=str(PLATFORM)), capture_output=True, text=True)


def test_merge_places_the_drawing(tmp_path):
    result = merge(tmp_path, [drawing(tmp_path / "inv.gds", "opl_inv_1")])
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "top.gds"))
    top = layout.cell("top")
    placed = [inst for inst in top.each_inst()]
    assert [inst.cell.name for inst in placed] == ["opl_inv_1"]
    assert placed[0].trans.disp == db.Vector(960, 0)
    assert not placed[0].cell.is_empty()


def test_merge_without_a_drawing_fails(tmp_path):
    result = merge(tmp_path, [drawing(tmp_path / "other.gds", "opl_nand2_1")])
    assert result.returncode == 1
    assert "no drawing for opl_inv_1" in result.stderr
    assert not (tmp_path / "top.gds").exists()


def test_merge_with_a_missing_file_fails(tmp_path):
    result = merge(tmp_path, [tmp_path / "none.gds"])
    assert result.returncode == 1
    assert "none.gds not found" in result.stderr
