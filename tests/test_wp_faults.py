# ---------------------------------------------------------------------------
# test_wp_faults.py : halved pull-up faults against the sizes file
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO      = Path(__file__).resolve().parent.parent
SIZES     = REPO / "cells" / "sizes.toml"
FAULTS    = REPO / "tests" / "faults"
GENERATOR = REPO / "tools" / "wp_faults.py"
GRID      = 0.005

CELLS = {
    "inv":   "opl_inv_1",
    "nand2": "opl_nand2_1",
    "nor3":  "opl_nor3_1",
    "a22oi": "opl_a22oi_1",
}


def generate(*args):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, args)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def patched_copy(tmp_path, patch):
    """A project folder in tmp_path holding today's sizes file with patch applied."""
    (tmp_path / "cells").mkdir()
    shutil.copy(SIZES, tmp_path / "cells" / "sizes.toml")
    ran = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return tmp_path / "cells" / "sizes.toml"


def sizes_with(tmp_path, old, new):
    path = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# ---- committed patches ----------------------------------------------------

@pytest.mark.parametrize("short", CELLS)
def test_patch_applies_to_the_sizes_file(short):
    patch = FAULTS / f"wp_halved_{short}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    ran = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(REPO), "-i", str(patch)],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr


@pytest.mark.parametrize("short, cell", CELLS.items())
def test_patch_halves_only_that_wp(tmp_path, short, cell):
    before = tomllib.loads(SIZES.read_text())
    after = tomllib.loads(patched_copy(tmp_path, FAULTS / f"wp_halved_{short}.patch").read_text())

    assert after[cell]["wp"] != before[cell]["wp"]
    assert abs(after[cell]["wp"] - before[cell]["wp"] / 2) <= GRID / 2 + 1e-9
    assert round(after[cell]["wp"] / GRID, 6) % 1 == 0
    after[cell]["wp"] = before[cell]["wp"]
    assert after == before


def test_committed_patches_match_the_generator():
    ran = generate("--check")
    assert ran.returncode == 0, ran.stdout + ran.stderr


# ---- generator ------------------------------------------------------------

def test_help():
    ran = generate("--help")
    assert ran.returncode == 0
    assert "--check" in ran.stdout and "--sizes" in ran.stdout


def test_writes_every_patch(tmp_path):
    ran = generate("--out", tmp_path)
    assert ran.returncode == 0, ran.stderr
    for short in CELLS:
        path = tmp_path / f"wp_halved_{short}.patch"
        assert path.read_text() == (FAULTS / path.name).read_text()
        assert str(path) in ran.stdout


def test_check_names_a_stale_patch(tmp_path):
    assert generate("--out", tmp_path).returncode == 0
    stale = tmp_path / "wp_halved_nor3.patch"
    stale.write_text(stale.read_text().replace("+wp", "+wp ", 1))
    (tmp_path / "wp_halved_inv.patch").unlink()

    ran = generate("--out", tmp_path, "--check")
    assert ran.returncode == 1
    assert "wp_halved_nor3.patch" in ran.stderr and "wp_halved_inv.patch" in ran.stderr
    assert "wp_halved_nand2.patch" not in ran.stderr


def test_check_writes_nothing(tmp_path):
    assert generate("--out", tmp_path, "--check").returncode == 1
    assert not list(tmp_path.iterdir())


def test_half_off_the_grid_is_rounded_and_said(tmp_path):
    sizes = sizes_with(tmp_path, "wp     = 1.12\n", "wp     = 0.905\n")
    out = tmp_path / "faults"
    assert generate("--sizes", sizes, "--out", out).returncode == 0

    text = (out / "wp_halved_inv.patch").read_text()
    assert "+wp     = 0.455\n" in text
    assert "0.4525 um" in " ".join(text.split()) and "rounded" in text
    assert "rounded" not in (out / "wp_halved_nand2.patch").read_text()


# ---- bad sizes files ------------------------------------------------------

def test_garbled_sizes_file(tmp_path):
    sizes = sizes_with(tmp_path, "wp     = 0.9\n", "wp     = = 0.9\n")
    out = tmp_path / "faults"
    ran = generate("--sizes", sizes, "--out", out)
    assert ran.returncode == 2
    assert "not valid TOML" in ran.stderr and str(sizes) in ran.stderr
    assert not out.exists()


def test_sizes_file_missing_a_cell(tmp_path):
    sizes = sizes_with(tmp_path, "[opl_a22oi_1]\n", "[opl_a22oi_2]\n")
    out = tmp_path / "faults"
    ran = generate("--sizes", sizes, "--out", out)
    assert ran.returncode == 2
    assert "no [opl_a22oi_1] table" in ran.stderr
    assert not out.exists()


def test_cell_without_a_wp(tmp_path):
    sizes = sizes_with(tmp_path, "wp     = 0.9\nwfoot  = 0.96\n", "wfoot  = 0.96\n")
    ran = generate("--sizes", sizes, "--out", tmp_path / "faults")
    assert ran.returncode == 2
    assert "[opl_nor3_1] has no numeric wp" in ran.stderr
