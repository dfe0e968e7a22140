# ---------------------------------------------------------------------------
# test_faults.py : planted faults still apply to today's sources
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

REPO    = Path(__file__).resolve().parent.parent
PATCHES = sorted((REPO / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_listed_in_the_signoff_configuration():
    listed = (REPO / "signoff" / "opl.toml").read_text()
    assert PATCHES
    for path in PATCHES:
        assert f'"tests/faults/{path.name}"' in listed, path.name


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_fault_applies_to_the_sources(path):
    """signoff applies each patch to a copy; one that no longer applies is an error there."""
    assert path.read_text().startswith("Deliberate test bug")
    ran = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(REPO), "-i", str(path)],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
