# ---------------------------------------------------------------------------
# test_verilog.py : Verilog models against the transistor networks
# ---------------------------------------------------------------------------

import dataclasses
import os
import re
import shutil

import pytest

from edge_predict_sizer import cells, verilog

CELLS = ("opl_inv_1", "opl_nand2_1")
COMBINATIONS = {"opl_inv_1": 4, "opl_nand2_1": 8}


@pytest.fixture(scope="module")
def library():
    built, _ = cells.load(list(CELLS))
    return {cell.name: cell for cell in built}


# ---- written models -------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_model_matches_network(library, name, tmp_path):
    cell = library[name]
    path = verilog.write_verilog(cell, tmp_path / "verilog")
    assert verilog.check_model(cell, path, tmp_path / "check") == COMBINATIONS[name]


def test_check_leaves_model_alone(library, tmp_path):
    cell = library["opl_nand2_1"]
    path = verilog.write_verilog(cell, tmp_path / "verilog")
    before = path.read_bytes()
    verilog.check_model(cell, path, tmp_path / "check")
    assert path.read_bytes() == before
    assert [p.name for p in (tmp_path / "verilog").iterdir()] == ["opl_nand2_1.v"]


@pytest.mark.parametrize("name", CELLS)
def test_model_text(library, name, tmp_path):
    cell = library[name]
    text = verilog.write_verilog(cell, tmp_path).read_text()
    header = text.split("\n\n")[0]

    assert header.startswith("//")
    assert "edge_predict_sizer.verilog" in header
    assert "generated" in header.lower()
    assert "`timescale 1ns/1ps" in text
    assert "specify" not in text
    assert "VDD" not in text and "VSS" not in text

    ports = re.search(rf"module {name} \(([^)]*)\);", text).group(1).split(", ")
    assert ports == [p for p in cell.ports if p not in ("VDD", "VSS")]
    assert f"assign Y = {cell.spec.function};" in text


def test_ports_of_nand2(library, tmp_path):
    text = verilog.write_verilog(library["opl_nand2_1"], tmp_path).read_text()
    assert "module opl_nand2_1 (Y, A, B, CLK);" in text
    assert "assign Y = !(CLK & A & B);" in text


def test_output_is_deterministic(library, tmp_path):
    first = verilog.write_all(library.values(), tmp_path / "first")
    second = verilog.write_all(library.values(), tmp_path / "second")
    assert [p.name for p in first] == [f"{name}.v" for name in CELLS]
    for a, b in zip(first, second):
        assert a.read_bytes() == b.read_bytes()
        assert b"\r" not in a.read_bytes()


# ---- wrong models are caught ----------------------------------------------

def model_file(folder, name, body):
    ports = {"opl_inv_1": ("Y, A, CLK", "A, CLK"), "opl_nand2_1": ("Y, A, B, CLK", "A, B, CLK")}
    header, inputs = ports[name]
    path = folder / f"{name}.v"
    path.write_text("`timescale 1ns/1ps\n"
                    f"module {name} ({header});\n"
                    "    output Y;\n"
                    f"    input  {inputs};\n"
                    f"    {body}\n"
                    "endmodule\n")
    return path


def wrong(library, tmp_path, name, body):
    path = model_file(tmp_path, name, body)
    with pytest.raises(verilog.VerilogError) as error:
        verilog.check_model(library[name], path, tmp_path / "check")
    return str(error.value)


@pytest.mark.parametrize("body, count, row", [
    ("assign Y = CLK & A & B;", 8, "A=0 B=0 CLK=0 gives 0, the network gives 1"),
    ("assign Y = !(A & B);",    1, "A=1 B=1 CLK=0 gives 0, the network gives 1"),
    ("assign Y = !(CLK & A);",  1, "A=1 B=0 CLK=1 gives 0, the network gives 1"),
    ("",                        8, "A=1 B=1 CLK=1 gives z, the network gives 0"),
], ids=["inverted output", "clock ignored", "one input ignored", "no drive"])
def test_wrong_nand2_is_caught(library, tmp_path, body, count, row):
    message = wrong(library, tmp_path, "opl_nand2_1", body)
    assert "disagrees with the opl_nand2_1 transistor network" in message
    assert f"in {count} of 8 rows: " in message
    assert message.count(", the network gives ") == count
    assert row in message


def test_single_wrong_row_is_named(library, tmp_path):
    message = wrong(library, tmp_path, "opl_nand2_1", "assign Y = !(CLK & A);")
    assert message.endswith("in 1 of 8 rows: A=1 B=0 CLK=1 gives 0, the network gives 1")


def test_inverted_inverter_is_caught(library, tmp_path):
    message = wrong(library, tmp_path, "opl_inv_1", "assign Y = CLK & A;")
    assert message.endswith("in 4 of 4 rows: "
                            "A=0 CLK=0 gives 0, the network gives 1; "
                            "A=0 CLK=1 gives 0, the network gives 1; "
                            "A=1 CLK=0 gives 0, the network gives 1; "
                            "A=1 CLK=1 gives 1, the network gives 0")


def test_garbled_model_fails(library, tmp_path):
    path = tmp_path / "opl_inv_1.v"
    path.write_text("module opl_inv_1 (Y, A, CLK);\n    assign Y = ;\n")
    with pytest.raises(verilog.VerilogError, match=r"iverilog rejected .*opl_inv_1\.v: "):
        verilog.check_model(library["opl_inv_1"], path, tmp_path / "check")


def test_wrong_module_name_fails(library, tmp_path):
    path = model_file(tmp_path, "opl_nand2_1", "assign Y = !(CLK & A & B);")
    with pytest.raises(verilog.VerilogError, match=r"iverilog rejected .*opl_nand2_1\.v: "):
        verilog.check_model(library["opl_inv_1"], path, tmp_path / "check")


def test_failed_run_fails(library, tmp_path):
    body = 'assign Y = !(CLK & A & B);\n    initial #2.5 $fatal(1, "model stops the run");'
    message = wrong(library, tmp_path, "opl_nand2_1", body)
    assert "vvp failed on the opl_nand2_1 testbench" in message
    assert "model stops the run" in message


def test_short_run_fails(library, tmp_path):
    message = wrong(library, tmp_path, "opl_nand2_1",
                    "assign Y = !(CLK & A & B);\n    initial #1.5 $finish;")
    assert re.search(r"opl_nand2_1 testbench of .*opl_nand2_1\.v printed 1 of 8 combinations$",
                     message), message


def test_endless_run_is_stopped(library, tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "TOOL_TIMEOUT", 2)
    body = "assign Y = !(CLK & A & B);\n    reg spin = 0;\n    always @(spin) spin <= !spin;"
    message = wrong(library, tmp_path, "opl_nand2_1", body)
    assert message == "vvp on the opl_nand2_1 testbench did not finish in 2 s"


def test_missing_model_fails(library, tmp_path):
    with pytest.raises(verilog.VerilogError, match=r"absent\.v not found"):
        verilog.check_model(library["opl_inv_1"], tmp_path / "absent.v", tmp_path / "check")


def test_missing_iverilog_fails(library, tmp_path, monkeypatch):
    path = verilog.write_verilog(library["opl_inv_1"], tmp_path / "verilog")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(verilog.VerilogError,
                       match="iverilog and vvp must be on PATH to check the opl_inv_1 model"):
        verilog.check_model(library["opl_inv_1"], path, tmp_path / "check")


def test_missing_vvp_fails(library, tmp_path, monkeypatch):
    path = verilog.write_verilog(library["opl_inv_1"], tmp_path / "verilog")
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(verilog.VerilogError,
                       match="^vvp must be on PATH to check the opl_inv_1 model"):
        verilog.check_model(library["opl_inv_1"], path, tmp_path / "check")


# ---- writer checks --------------------------------------------------------

def respecified(cell, **changes):
    return dataclasses.replace(cell, spec=dataclasses.replace(cell.spec, **changes))


@pytest.mark.parametrize("function, message", [
    ("", "empty function"),
    ("   ", "empty function"),
    ("!(CLK & A & C)", "names C, which are not inputs"),
    ("!(CLK & A & Y)", "names Y, which are not inputs"),
    ("!(CLK & A + B)", r"contains '\+'"),
])
def test_bad_function_fails(library, function, message, tmp_path):
    cell = respecified(library["opl_nand2_1"], function=function)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.write_verilog(cell, tmp_path)
    assert not (tmp_path / "opl_nand2_1.v").exists()


def test_bad_port_name_fails(library, tmp_path):
    cell = respecified(library["opl_inv_1"], inputs=("A-1",), function="!(CLK)")
    with pytest.raises(verilog.VerilogError, match="port 'A-1' is not a Verilog identifier"):
        verilog.write_verilog(cell, tmp_path)
