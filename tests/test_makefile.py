# ---------------------------------------------------------------------------
# test_makefile.py : Python 3.12 choice, step log and block steps
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKE = shutil.which("make")

# Flags of an outer make (make pytest, make test) would reach the make under test.
DROPPED = {"PYTHON312", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS"}


def make_env(path=None, python312=None):
    env = {name: value for name, value in os.environ.items() if name not in DROPPED}
    if path is not None:
        env["PATH"] = path
    if python312 is not None:
        env["PYTHON312"] = python312
    return env


def dry_run(target, *args, path=None, python312=None):
    result = subprocess.run([MAKE, "-n", "-B", "-f", "Makefile", target, *args], cwd=ROOT,
                            env=make_env(path, python312), capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def fake_python(folder, code):
    folder.mkdir(exist_ok=True)
    python = folder / "python3.12"
    python.write_text(f"#!/bin/sh\nexit {code}\n")
    python.chmod(0o755)
    return python


def commands(lines):
    """Recipe lines with their continued lines joined."""
    return "\n".join(lines).replace("\\\n", " ").splitlines()


def venv_line(lines):
    found = [line for line in lines if line.endswith("-m venv .venv")]
    assert len(found) == 1, lines
    return found[0]


# ---- Python 3.12 ----------------------------------------------------------

@pytest.mark.parametrize("where", ["command line", "environment"])
def test_python312_given(where):
    given = "/nonexistent/python3.12"
    if where == "command line":
        lines = dry_run("venv", f"PYTHON312={given}")
    else:
        lines = dry_run("venv", python312=given)
    assert venv_line(lines) == f"{given} -m venv .venv"
    assert any(line.startswith(f"{given} -c ") for line in lines)


def test_python312_from_path(tmp_path):
    python = fake_python(tmp_path / "bin", 0)
    lines = dry_run("venv", path=f"{python.parent}{os.pathsep}{os.environ['PATH']}")
    assert venv_line(lines) == f"{python} -m venv .venv"
    assert not any("/root/.pyenv" in line for line in lines)


def test_no_install_folder_searched(tmp_path):
    lines = dry_run("venv", path=str(tmp_path))
    assert lines[0].startswith('test -n ""')
    assert not any("/root/.pyenv" in line for line in lines)


@pytest.mark.parametrize("python", [None, 127], ids=["missing", "broken"])
def test_no_python312_stops(tmp_path, python):
    work = tmp_path / "work"
    work.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, work / name)
    path = tmp_path / "bin"
    path.mkdir()
    if python is not None:
        fake_python(path, python)

    result = subprocess.run([MAKE, "-f", "Makefile", "venv"], cwd=work, env=make_env(str(path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "set PYTHON312" in result.stderr
    assert not (work / ".venv").exists()


# ---- test target ----------------------------------------------------------

def test_step_log_started_first():
    lines = dry_run("test")
    steps = [match.group(1) for line in lines
             if (match := re.search(r"tools/steptime\.py (\S+)", line))]
    assert steps == ["--start", "install", "views", "block", "scan", "pytest", "signoff"]


# ---- block steps ----------------------------------------------------------

def block_steps_in_copy(folder, built=False):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder / name)
    if built:
        (folder / "build").mkdir()
        (folder / "build" / "views.json").write_text("{}\n")
    result = subprocess.run([MAKE, "-n", "-f", "Makefile", "block-steps"], cwd=folder,
                            env=make_env(python312="/nonexistent/python3.12"),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = commands(result.stdout.splitlines())
    netlist = [index for index, line in enumerate(lines)
               if "-m edge_predict_sizer.cli block " in line]
    assert len(netlist) == 1, lines
    return lines, netlist[0]


def test_block_steps_make_venv_and_views_first_on_a_fresh_clone(tmp_path):
    lines, netlist = block_steps_in_copy(tmp_path)
    views = [index for index, line in enumerate(lines)
             if re.search(r"make\S* --no-print-directory views$", line)]
    assert lines.index(venv_line(lines)) < netlist
    assert len(views) == 1 and views[0] < netlist, lines


def test_block_steps_route_the_views_already_built(tmp_path):
    lines, _ = block_steps_in_copy(tmp_path, built=True)
    assert not any(re.search(r" views$", line) for line in lines), lines
    assert not any("-m edge_predict_sizer.cli build" in line for line in lines)


def test_block_bench_runs_built_models():
    lines = [line for line in commands(dry_run("block-steps"))
             if "-m edge_predict_sizer.gatesim " in line]
    assert len(lines) == 1
    assert re.search(r" --models build/verilog(\s|$)", lines[0]), lines[0]


def test_block_steps_hold_the_chain_wire_after_the_phase_loads():
    lines = commands(dry_run("block-steps"))
    steps = [index for module in ("loadcheck", "wirecheck", "gatesim")
             for index, line in enumerate(lines) if f"-m edge_predict_sizer.{module} " in line]
    assert len(steps) == 3 and steps == sorted(steps), lines
    assert lines[steps[1]].endswith(" -m edge_predict_sizer.wirecheck build/block/opl_chains.spef")


def test_block_flow_runs_through_flowrun():
    lines = [line for line in commands(dry_run("block-steps")) if "openroad " in line]
    assert len(lines) == 1
    assert re.search(r"\.venv/bin/python -m edge_predict_sizer\.flowrun "
                     r"--log build/block/flow\.log -- +openroad .* block/flow\.tcl$", lines[0]), \
        lines[0]
