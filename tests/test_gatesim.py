# ---------------------------------------------------------------------------
# test_gatesim.py : gate-level simulation of the chain block
# ---------------------------------------------------------------------------

import inspect
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from edge_predict_sizer import block, cells, gatesim, kit, verilog

REPO   = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"

# 16 values each after its complement, 2 periods to flush, 3 checks a period
PERIODS = 2 * 2 ** 4 + 2
CHECKS  = PERIODS * 3 * 4


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    """Cell models written as the build writes them into build/verilog."""
    chosen, _ = cells.load(None)
    folder = tmp_path_factory.mktemp("verilog")
    verilog.write_all(chosen, folder)
    return folder


@pytest.fixture
def generated(tmp_path):
    netlist = block.write(tmp_path / "block")
    return netlist, tmp_path / "block" / "opl_chains_probes.vh"


def failure_lines(folder):
    text = (folder / gatesim.LOG).read_text()
    return [line for line in text.splitlines() if line.startswith("block bench: failure")]


# ---- whole bench ----------------------------------------------------------

def test_generated_block_passes(generated, models, tmp_path):
    netlist, probes = generated
    assert gatesim.run(netlist, probes, tmp_path / "sim", model_dir=models) == (CHECKS, 0)
    assert failure_lines(tmp_path / "sim") == []


def test_command_line_passes(generated, models, tmp_path, capsys):
    netlist, probes = generated
    assert gatesim.main([str(netlist), str(probes), "--models", str(models),
                         "--out", str(tmp_path / "sim")]) == 0
    assert capsys.readouterr().out == f"block bench: {CHECKS} passed, 0 failed\n"


def test_inverted_model_output_names_one_chain(generated, models, tmp_path):
    netlist, probes = generated
    tree = tmp_path / "tree"
    shutil.copytree(REPO / "block", tree / "block")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "chains_output_inverted.patch")],
                             cwd=tree, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    passed, failed = gatesim.run(netlist, probes, tmp_path / "sim", model_dir=models,
                                 bench_dir=tree / "block")
    assert (passed, failed) == (CHECKS - PERIODS, PERIODS)
    lines = failure_lines(tmp_path / "sim")
    assert lines
    assert {re.search(r"chain (\d+),", line).group(1) for line in lines} == {"1"}
    assert all(", q " in line for line in lines)


def test_swapped_stage_wire_fails(generated, models, tmp_path, capsys):
    netlist, probes = generated
    text = netlist.read_text()
    pairs = {"opl_inv_1 inv_s3 (.Y(inv_n3), .A(inv_n2)":
             "opl_inv_1 inv_s3 (.Y(inv_n3), .A(nand2_n2)",
             "opl_nand2_1 nand2_s3 (.Y(nand2_n3), .A(nand2_n2)":
             "opl_nand2_1 nand2_s3 (.Y(nand2_n3), .A(inv_n2)"}
    for old, new in pairs.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    netlist.write_text(text)

    assert gatesim.main([str(netlist), str(probes), "--models", str(models),
                         "--out", str(tmp_path / "sim")]) == 1
    found = gatesim.COUNT_LINE.fullmatch(capsys.readouterr().out.strip())
    assert int(found.group(2)) > 0
    chains = {re.search(r"chain (\d+),", line).group(1)
              for line in failure_lines(tmp_path / "sim")}
    assert chains <= {"0", "1"} and chains


def test_stopped_bench_fails(generated, models, tmp_path):
    netlist, probes = generated
    bench = tmp_path / "bench"
    shutil.copytree(REPO / "block", bench)
    text = (bench / gatesim.BENCH).read_text()
    text = text.replace("endmodule", '    initial #30 $fatal(1, "bench stopped");\n\nendmodule')
    (bench / gatesim.BENCH).write_text(text)
    with pytest.raises(gatesim.GateSimError, match="(?s)vvp failed on the bench of .*bench stopped"):
        gatesim.run(netlist, probes, tmp_path / "sim", model_dir=models, bench_dir=bench)


def test_endless_bench_is_stopped(generated, models, tmp_path, monkeypatch):
    netlist, probes = generated
    monkeypatch.setattr(gatesim, "TOOL_TIMEOUT", 2)
    bench = tmp_path / "bench"
    shutil.copytree(REPO / "block", bench)
    text = (bench / gatesim.BENCH).read_text()
    spin = ("    reg spin = 0;\n    initial #1 spin = 1;\n"
            "    always @(spin) spin <= !spin;\n\nendmodule")
    (bench / gatesim.BENCH).write_text(text.replace("endmodule", spin))
    with pytest.raises(gatesim.GateSimError, match="vvp on the bench of .* did not finish in 2 s"):
        gatesim.run(netlist, probes, tmp_path / "sim", model_dir=models, bench_dir=bench)


def test_broken_netlist_fails(generated, models, tmp_path):
    netlist, probes = generated
    netlist.write_text(netlist.read_text().replace("endmodule", "wire ;\nendmodule"))
    with pytest.raises(gatesim.GateSimError, match="iverilog rejected the bench of"):
        gatesim.run(netlist, probes, tmp_path / "sim", model_dir=models)


# ---- model folder ---------------------------------------------------------

def test_default_models_are_the_built_ones(tmp_path, monkeypatch):
    built = REPO / "build" / "verilog"
    assert inspect.signature(gatesim.run).parameters["model_dir"].default == built

    given = {}

    def record(netlist, probes, folder, model_dir):
        given["models"] = Path(model_dir)
        return 1, 0

    monkeypatch.setattr(gatesim, "run", record)
    assert gatesim.main(["opl_chains_routed.v", "opl_chains_probes.vh",
                         "--out", str(tmp_path / "sim")]) == 0
    assert given["models"] == built


# ---- missing inputs -------------------------------------------------------

def test_missing_netlist(generated, tmp_path, capsys):
    _, probes = generated
    absent = tmp_path / "absent.v"
    with pytest.raises(gatesim.GateSimError, match=r"netlist .*absent\.v not found"):
        gatesim.run(absent, probes, tmp_path / "sim")
    assert gatesim.main([str(absent), str(probes), "--out", str(tmp_path / "sim")]) == 2
    assert "absent.v not found" in capsys.readouterr().err


def test_missing_probes(generated, tmp_path):
    netlist, _ = generated
    with pytest.raises(gatesim.GateSimError, match=r"probe include .*absent\.vh not found"):
        gatesim.run(netlist, tmp_path / "absent.vh", tmp_path / "sim")


def test_probes_without_ports(generated, tmp_path):
    netlist, probes = generated
    text = probes.read_text()
    probes.write_text("".join(line for line in text.splitlines(keepends=True)
                              if "DUT_PORTS" not in line))
    with pytest.raises(gatesim.GateSimError, match="defines no DUT_PORTS"):
        gatesim.run(netlist, probes, tmp_path / "sim")


def test_probes_one_stage_short(generated, tmp_path):
    netlist, probes = generated
    probes.write_text(probes.read_text().replace("dut.inv_n1}", "dut.inv_n2}")
                      .replace("dut.inv_n2, dut.inv_n2}", "dut.inv_n2}"))
    with pytest.raises(gatesim.GateSimError, match="names 23 stage nets in STAGES, not 4 "
                                                   "chains of 6 levels"):
        gatesim.run(netlist, probes, tmp_path / "sim")


def test_missing_cell_model(generated, models, tmp_path):
    netlist, probes = generated
    partial = tmp_path / "models"
    shutil.copytree(models, partial)
    (partial / "opl_nor3_1.v").unlink()
    with pytest.raises(gatesim.GateSimError, match=r"model of opl_nor3_1 .* not found"):
        gatesim.run(netlist, probes, tmp_path / "sim", model_dir=partial)


def kit_verilog():
    return kit.pdk_root() / gatesim.KIT_VERILOG


def test_kit_module_not_found(tmp_path):
    with pytest.raises(gatesim.GateSimError, match="^sg13g2_no_such_cell not found in"):
        gatesim.kit_modules(["sg13g2_inv_2", "sg13g2_no_such_cell"], kit_verilog(),
                            tmp_path / "kit_cells.v")


def test_kit_modules_written(tmp_path):
    path = gatesim.kit_modules(["sg13g2_tiehi", "sg13g2_inv_2"], kit_verilog(),
                               tmp_path / "kit_cells.v")
    text = path.read_text()
    assert re.findall(r"^module (\w+)", text, flags=re.MULTILINE) == ["sg13g2_tiehi",
                                                                      "sg13g2_inv_2"]
    assert text.count("`celldefine") == 2 and text.count("`endcelldefine") == 2


# ---- bench output ---------------------------------------------------------

def test_output_read():
    text = "block bench: done\nblock bench: 40 passed, 2 failed\n$finish called\n"
    assert gatesim.parse_output(text) == (40, 2)


@pytest.mark.parametrize("text, message", [
    ("block bench: 40 passed, 0 failed\n", "did not reach the end"),
    ("block bench: done\n", "0 count lines"),
    ("block bench: done\nblock bench: 40 passed, x failed\n", "cannot be read"),
    ("block bench: done\nblock bench: 40 passed 0 failed\n", "cannot be read"),
    ("block bench: done\nblock bench: 4 passed, 0 failed\nblock bench: 4 passed, 0 failed\n",
     "2 count lines"),
    ("block bench: 40 passed, 0 failed\nblock bench: done\n", "before the done line"),
    ("block bench: done\nblock bench: 0 passed, 0 failed\n", "no checks"),
])
def test_bad_output(text, message):
    with pytest.raises(gatesim.GateSimError, match=message):
        gatesim.parse_output(text)


# ---- netlist cells --------------------------------------------------------

def test_cells_used():
    text = """\
// top : small netlist
`timescale 1ns/1ps
module top (A, Y);
    input A;
    output Y;
    wire n1, n2;
    /* opl_commented_out u9 (.A(A)); */
    assign n2 = n1;
    sg13g2_inv_2 u1 (.A(A), .Y(n1));
    opl_nand2_1 u2 (.Y(Y),
        .A(n1),
        .B(n2), .CLK(A));
    sg13g2_inv_2 \\u3[0] (.A(A), .Y());
    sg13g2_fill_1 FILLER_0 ();
    and g1 (n2, A, n1);
endmodule
"""
    assert gatesim.cells_used(text) == ["opl_nand2_1", "sg13g2_fill_1", "sg13g2_inv_2"]
