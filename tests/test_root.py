# ---------------------------------------------------------------------------
# test_root.py : commands refuse to run outside the project root
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from edge_predict_sizer import root

ROOT   = Path(__file__).resolve().parent.parent
TESTS  = ROOT / "tests"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
BUILD  = ["-m", "edge_predict_sizer.cli", "build", "--cells", "opl_inv_1", "--steps", "layout"]


def run(arguments, folder, env=None):
    return subprocess.run([PYTHON, *arguments], cwd=folder, capture_output=True, text=True,
                          timeout=60, env=env)


# ---- the check ------------------------------------------------------------

def test_project_root_is_found():
    assert root.is_root(ROOT)
    assert root.check(ROOT) == ROOT
    assert root.find(TESTS / "cases") == ROOT


def test_folder_inside_the_project_names_the_root():
    with pytest.raises(root.RootError) as refused:
        root.check(TESTS)
    assert str(refused.value) == f"run edge-predict-sizer from the project root {ROOT}, " \
                                 f"not {TESTS}"


def test_another_project_is_not_the_root(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "sizes.toml", tmp_path / "cells")
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "other"\n')
    assert not root.is_root(tmp_path)
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "edge_predict_sizer"\n')
    assert root.is_root(tmp_path)
    (tmp_path / "pyproject.toml").write_text("[project\n")
    assert not root.is_root(tmp_path)


# ---- command line ---------------------------------------------------------

def test_build_from_the_tests_folder_is_refused():
    stray = TESTS / "build"
    assert not stray.exists(), f"{stray} was left by an earlier run"
    ran = run(BUILD, TESTS)
    try:
        assert ran.returncode == 1, ran.stdout + ran.stderr
        assert ran.stderr.splitlines() == [f"error: run edge-predict-sizer from the project "
                                           f"root {ROOT}, not {TESTS}"]
        assert not stray.exists()
    finally:
        shutil.rmtree(stray, ignore_errors=True)


def test_build_from_a_folder_outside_the_project_is_refused(tmp_path):
    ran = run(BUILD, tmp_path)
    assert ran.returncode == 1, ran.stdout + ran.stderr
    err = ran.stderr.splitlines()
    assert len(err) == 1
    assert err[0].startswith("error: run edge-predict-sizer from the project root")
    assert err[0].endswith(f"not {tmp_path}")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("verb", ["build", "update", "phasegen", "block", "variant"])
def test_help_works_from_the_tests_folder(verb):
    ran = run(["-m", "edge_predict_sizer.cli", verb, "--help"], TESTS)
    assert ran.returncode == 0, ran.stderr
    assert ran.stdout.startswith(f"usage: edge-predict-sizer {verb}")
    assert not (TESTS / "build").exists()


def test_post_script_from_the_tests_folder_is_refused(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2")
    ran = run(["-m", "edge_predict_sizer.phase"], TESTS, env)
    assert ran.returncode == 1, ran.stdout + ran.stderr
    assert ran.stderr.splitlines() == [f"error: run edge-predict-sizer from the project root "
                                       f"{ROOT}, not {TESTS}"]


@pytest.mark.parametrize("arguments, status", [
    (["-m", "edge_predict_sizer.phaseload", "opl_chains.spef"], 1),
    (["-m", "edge_predict_sizer.gatesim", "opl_chains_routed.v", "probes.vh", "--out", "sim"], 2),
])
def test_block_steps_from_the_tests_folder_are_refused(arguments, status):
    ran = run(arguments, TESTS)
    assert ran.returncode == status, ran.stdout + ran.stderr
    assert ran.stderr.splitlines() == [f"error: run edge-predict-sizer from the project root "
                                       f"{ROOT}, not {TESTS}"]
    assert not (TESTS / "build").exists() and not (TESTS / "sim").exists()


def test_copy_of_the_project_with_another_package_is_refused(tmp_path):
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "pyproject.toml", copy)
    shutil.copy(ROOT / "cells" / "sizes.toml", copy / "cells")
    ran = run(["-c", "import sys; from edge_predict_sizer import cli; sys.exit(cli.main())",
               "build", "--cells", "opl_inv_1", "--steps", "layout"], copy,
              dict(os.environ, PYTHONPATH=str(ROOT)))
    assert ran.returncode == 1, ran.stdout + ran.stderr
    assert ran.stderr.splitlines() == [f"error: run edge-predict-sizer from the project root "
                                       f"of its own package, {ROOT}, not {copy}"]
    assert not (copy / "build").exists()
