# ---------------------------------------------------------------------------
# gatesim.py : gate-level simulation of the chain block
# ---------------------------------------------------------------------------

import argparse
import re
import shutil
import sys
from pathlib import Path

from . import kit, root, verilog

REPO         = Path(__file__).resolve().parent.parent
MODEL_DIR    = REPO / "build" / "verilog"
BENCH_DIR    = REPO / "block"
BENCH        = "chains_tb.v"
MODEL        = "chains_model.v"
TOP          = "opl_chains_tb"
PROBES       = "opl_chains_probes.vh"
KIT_VERILOG  = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
KIT_UDP      = "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
KIT_EXTRACT  = "kit_cells.v"
IMAGE        = "bench.vvp"
LOG          = "bench.log"
TOOL_TIMEOUT = 300                  # s, each of iverilog and vvp

DONE_LINE   = "block bench: done"
COUNT_LINE  = re.compile(r"block bench: (\d+) passed, (\d+) failed")

KEYWORDS = {
    "module", "macromodule", "endmodule", "input", "output", "inout", "wire", "reg",
    "tri", "wand", "wor", "supply0", "supply1", "assign", "parameter", "localparam",
    "defparam", "genvar", "integer", "real", "time", "specify", "primitive",
    "and", "nand", "or", "nor", "xor", "xnor", "not", "buf", "bufif0", "bufif1",
    "notif0", "notif1", "pullup", "pulldown",
}


class GateSimError(Exception):
    pass


# ---- netlist and kit ------------------------------------------------------

def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def cells_used(netlist_text):
    """Sorted names of the modules instantiated in a structural netlist."""
    text = _strip_comments(netlist_text)
    text = re.sub(r"^\s*`[^\n]*", "", text, flags=re.MULTILINE)
    text = re.sub(r"\bendmodule\b", ";", text)
    instance = re.compile(r"\s*([A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?"
                          r"(?:[A-Za-z_][\w$]*|\\\S+)\s*(?:\[[^\]]*\]\s*)?\(", re.DOTALL)
    names = set()
    for statement in text.split(";"):
        found = instance.match(statement)
        if found and found.group(1) not in KEYWORDS:
            names.add(found.group(1))
    return sorted(names)


def modules_defined(netlist_text):
    return set(re.findall(r"^\s*module\s+([A-Za-z_][\w$]*)", _strip_comments(netlist_text),
                          flags=re.MULTILINE))


def kit_modules(names, kit_verilog, out_path):
    """Write the named modules of the kit's cell models to out_path."""
    kit_verilog = Path(kit_verilog)
    try:
        text = kit_verilog.read_text()
    except FileNotFoundError:
        raise GateSimError(f"kit cell models {kit_verilog} not found")
    found = {}
    for block in re.finditer(r"^\s*module\s+(\w+)\b.*?^\s*endmodule\b", text,
                             flags=re.DOTALL | re.MULTILINE):
        found.setdefault(block.group(1), block.group(0).strip())
    missing = [name for name in names if name not in found]
    if missing:
        raise GateSimError(f"{', '.join(missing)} not found in {kit_verilog}")

    # Icarus rejects some other cells of the kit file, so only these are compiled.
    parts = [f"// Modules {', '.join(names)} extracted from {kit_verilog}\n"]
    for name in names:
        parts.append(f"`timescale 1ns/10ps\n`celldefine\n{found[name]}\n`endcelldefine\n")
    out_path = Path(out_path)
    out_path.write_text("\n".join(parts))
    return out_path


def read_probes(path):
    """Macros of the probe include, checked for the ones the bench needs."""
    path = Path(path)
    macros = dict(re.findall(r"^\s*`define\s+(\w+)[ \t]*([^\n]*)", path.read_text(),
                             flags=re.MULTILINE))
    missing = [name for name in ("CHAINS", "LEVELS", "DUT_PORTS", "STAGES")
               if not macros.get(name)]
    if missing:
        raise GateSimError(f"{path} defines no {', '.join(missing)}; write it again with "
                           f"edge_predict_sizer.block")
    try:
        chains, levels = int(macros["CHAINS"]), int(macros["LEVELS"])
    except ValueError:
        raise GateSimError(f"{path}: CHAINS and LEVELS must be whole numbers")
    if chains < 1 or levels < 1:
        raise GateSimError(f"{path} gives {chains} chains of {levels} levels; the bench takes "
                           f"at least one chain of at least one level")
    taps = macros["STAGES"].count("dut.")
    if taps != chains * levels:
        raise GateSimError(f"{path} names {taps} stage nets in STAGES, not {chains} chains "
                           f"of {levels} levels")
    return macros


# ---- bench output ---------------------------------------------------------

def parse_output(text):
    """Passed and failed check counts from the printed lines of the bench."""
    lines = [line.strip() for line in text.splitlines()]
    if DONE_LINE not in lines:
        raise GateSimError(f"the bench did not reach the end of its stimulus "
                           f"(no '{DONE_LINE}' line)")
    counts = [line for line in lines if line.startswith("block bench: ")
              and line.split(": ", 1)[1][:1].isdigit()]
    if len(counts) != 1:
        raise GateSimError(f"the bench printed {len(counts)} count lines, not one")
    found = COUNT_LINE.fullmatch(counts[0])
    if not found:
        raise GateSimError(f"count line '{counts[0]}' cannot be read")
    if lines.index(DONE_LINE) > lines.index(counts[0]):
        raise GateSimError("the count line comes before the done line")
    passed, failed = int(found.group(1)), int(found.group(2))
    if passed + failed == 0:
        raise GateSimError("the bench made no checks")
    return passed, failed


# ---- simulation -----------------------------------------------------------

def _tool(name):
    path = shutil.which(name)
    if not path:
        raise GateSimError(f"{name} must be on PATH for the gate-level simulation")
    return path


def _run(command, folder, what):
    return verilog.run_tool(command, folder, what, TOOL_TIMEOUT, GateSimError)


def _need(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise GateSimError(f"{what} {path} not found")
    return path


def run(netlist, probes, folder, model_dir=MODEL_DIR, bench_dir=BENCH_DIR):
    """Simulate the netlist against the block model; passed and failed checks."""
    netlist = _need(netlist, "netlist")
    probes = _need(probes, "probe include")
    bench = _need(Path(bench_dir) / BENCH, "testbench")
    model = _need(Path(bench_dir) / MODEL, "block model")
    read_probes(probes)
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    try:
        kit_dir = kit.pdk_root()
    except kit.KitError as err:
        raise GateSimError(str(err))

    # cell models
    text = netlist.read_text()
    cells = [name for name in cells_used(text) if name not in modules_defined(text)]
    if not cells:
        raise GateSimError(f"{netlist} instantiates no cells")
    models = [_need(Path(model_dir) / f"{name}.v", f"model of {name}")
              for name in cells if name.startswith("opl_")]
    kit_cells = [name for name in cells if not name.startswith("opl_")]
    udp = _need(kit_dir / KIT_UDP, "kit primitives")

    # run folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    extract = folder / KIT_EXTRACT
    kit_modules(kit_cells, kit_dir / KIT_VERILOG, extract)
    if probes != folder / PROBES:
        shutil.copyfile(probes, folder / PROBES)
    image, log = folder / IMAGE, folder / LOG
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    # compile
    compiled = _run([iverilog, "-gspecify", "-g2012", "-s", TOP, "-I", str(folder),
                     "-o", str(image), str(bench), str(model), str(netlist),
                     *(str(path) for path in models), str(extract), str(udp)],
                    folder, f"iverilog on {netlist}")
    if compiled.returncode or not image.is_file():
        raise GateSimError(f"iverilog rejected the bench of {netlist}: "
                           f"{(compiled.stderr or compiled.stdout).strip()}")

    # Icarus only warns of an undefined macro and leaves it out, which would
    # leave the block's ports open.
    undefined = [line.strip() for line in (compiled.stderr + compiled.stdout).splitlines()
                 if re.search(r"macro \w+ undefined", line)]
    if undefined:
        raise GateSimError(f"iverilog found undefined macros: {'; '.join(undefined)}")

    # run
    ran = _run([vvp, "-n", str(image)], folder, f"vvp on the bench of {netlist}")
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        output = (ran.stderr.strip() + "\n" + ran.stdout.strip()).strip()
        raise GateSimError(f"vvp failed on the bench of {netlist}: {output}")
    return parse_output(ran.stdout)


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edge_predict_sizer.gatesim",
                                     description="Simulate the chain block netlist "
                                                 "against its model.")
    parser.add_argument("netlist", help="structural Verilog of opl_chains")
    parser.add_argument("probes", help="probe include written with the netlist")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--models", default=str(MODEL_DIR),
                        help="folder of the opl cell models (default: build/verilog/)")
    args = parser.parse_args(argv)
    refusal = root.refusal(argv)
    if refusal:
        print(refusal, file=sys.stderr)
        return 2

    try:
        passed, failed = run(args.netlist, args.probes, args.out, model_dir=args.models)
    except GateSimError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print(f"block bench: {passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
