# ---------------------------------------------------------------------------
# test_verilog.py : Verilog models against the transistor networks
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import re
import shutil
import subprocess

import pytest

from edge_predict_sizer import cells, verilog
from edge_predict_sizer.circuit import conducts

CELLS = ("opl_inv_1", "opl_nand2_1")


@pytest.fixture(scope="module")
def library():
    built, _ = cells.load(list(CELLS))
    return {cell.name: cell for cell in built}


# ---- simulation -----------------------------------------------------------

def inputs_of(cell):
    return [port for port in verilog.signal_ports(cell) if port != cell.spec.output]


def bench_text(cell):
    inputs = inputs_of(cell)
    output = cell.spec.output
    connections = ", ".join(f".{port}({port})" for port in verilog.signal_ports(cell))
    report = " ".join(f"{port}=%b" for port in [*inputs, output])

    lines = [
        "`timescale 1ns/1ps",
        "module bench;",
        f"    reg {', '.join(inputs)};",
        f"    wire {output};",
        f"    {cell.name} dut ({connections});",
        "    initial begin",
    ]
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        drive = " ".join(f"{port} = 1'b{bit};" for port, bit in zip(inputs, bits))
        lines.append(f"        {drive} #1 $display(\"{report}\", {', '.join([*inputs, output])});")
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(cell, model, folder):
    """Output of the model for every input combination, keyed by input values."""
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if not compiler or not runner:
        pytest.fail("iverilog and vvp must be on PATH to check the Verilog models")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(bench_text(cell))
    image = folder / "bench.vvp"

    compiled = subprocess.run([compiler, "-o", str(image), "bench.v", "model.v"],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode:
        raise RuntimeError(f"iverilog rejected the {cell.name} model: {compiled.stderr.strip()}")
    ran = subprocess.run([runner, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    if ran.returncode:
        raise RuntimeError(f"vvp failed on the {cell.name} bench: {ran.stderr.strip()}")

    inputs, output = inputs_of(cell), cell.spec.output
    pattern = re.compile(" ".join(f"{port}=([01xz])" for port in [*inputs, output]))
    results = {}
    for line in ran.stdout.splitlines():
        found = pattern.fullmatch(line.strip())
        if found:
            values = found.groups()
            results[tuple(int(v) for v in values[:-1])] = values[-1]
    expected = 2 ** len(inputs)
    if len(results) != expected:
        raise RuntimeError(f"{cell.name} bench printed {len(results)} of {expected} combinations")
    return results


def network_output(cell, values):
    """Y is 0 exactly when CLK is high and the pull-down conducts."""
    clock = values[cell.spec.clock]
    return "0" if clock == 1 and conducts(cell.spec.pull_down, values, 1) else "1"


def mismatches(cell, results):
    inputs = inputs_of(cell)
    wrong = []
    for bits, value in sorted(results.items()):
        values = dict(zip(inputs, bits))
        if value != network_output(cell, values):
            wrong.append((values, value))
    return wrong


# ---- written models -------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_model_matches_network(library, name, tmp_path):
    cell = library[name]
    path = verilog.write_verilog(cell, tmp_path / "verilog")
    results = simulate(cell, path.read_text(), tmp_path / "sim")
    assert mismatches(cell, results) == []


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

WRONG_NAND2 = {
    "inverted output": "assign Y = CLK & A & B;",
    "clock ignored": "assign Y = !(A & B);",
    "one input ignored": "assign Y = !(CLK & A);",
    "no drive": "",
}


@pytest.mark.parametrize("fault", WRONG_NAND2)
def test_wrong_model_is_caught(library, fault, tmp_path):
    cell = library["opl_nand2_1"]
    model = ("`timescale 1ns/1ps\n"
             "module opl_nand2_1 (Y, A, B, CLK);\n"
             "    output Y;\n"
             "    input  A, B, CLK;\n"
             f"    {WRONG_NAND2[fault]}\n"
             "endmodule\n")
    assert mismatches(cell, simulate(cell, model, tmp_path)) != []


def test_single_wrong_row_is_caught(library, tmp_path):
    cell = library["opl_nand2_1"]
    model = ("module opl_nand2_1 (Y, A, B, CLK);\n"
             "    output Y;\n"
             "    input  A, B, CLK;\n"
             "    assign Y = !(CLK & A);\n"
             "endmodule\n")
    wrong = mismatches(cell, simulate(cell, model, tmp_path))
    assert wrong == [({"A": 1, "B": 0, "CLK": 1}, "0")]


def test_inverted_inverter_is_caught(library, tmp_path):
    cell = library["opl_inv_1"]
    model = ("module opl_inv_1 (Y, A, CLK);\n"
             "    output Y;\n"
             "    input  A, CLK;\n"
             "    assign Y = CLK & A;\n"
             "endmodule\n")
    assert len(mismatches(cell, simulate(cell, model, tmp_path))) == 4


def test_garbled_model_fails(library, tmp_path):
    cell = library["opl_inv_1"]
    with pytest.raises(RuntimeError, match="iverilog rejected the opl_inv_1 model"):
        simulate(cell, "module opl_inv_1 (Y, A, CLK);\n    assign Y = ;\n", tmp_path)


def test_short_run_fails(library, tmp_path):
    cell = library["opl_nand2_1"]
    model = ("`timescale 1ns/1ps\n"
             "module opl_nand2_1 (Y, A, B, CLK);\n"
             "    output Y;\n"
             "    input  A, B, CLK;\n"
             "    assign Y = !(CLK & A & B);\n"
             "    initial #1.5 $finish;\n"
             "endmodule\n")
    with pytest.raises(RuntimeError, match="opl_nand2_1 bench printed 1 of 8 combinations"):
        simulate(cell, model, tmp_path)


def test_missing_iverilog_fails(library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog and vvp must be on PATH"):
        simulate(library["opl_inv_1"], "", tmp_path)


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
