# ---------------------------------------------------------------------------
# root.py : commands held to the project root
# ---------------------------------------------------------------------------

import math
import os
import re
import tomllib
from pathlib import Path

PROJECT  = "edge-predict-sizer"
SIZES    = Path("cells") / "sizes.toml"
MANIFEST = "pyproject.toml"


class RootError(Exception):
    pass


def _normal(name):
    # Package names compare as pip does, so edge_predict_sizer in pyproject.toml matches.
    return re.sub(r"[-_.]+", "-", name).lower()


def is_root(folder):
    """True where folder holds the sizes file and the project's own pyproject.toml."""
    folder = Path(folder)
    if not (folder / SIZES).is_file():
        return False
    try:
        data = tomllib.loads((folder / MANIFEST).read_text())
    except (OSError, ValueError):
        return False
    project = data.get("project")
    name = project.get("name") if isinstance(project, dict) else None
    return isinstance(name, str) and _normal(name) == PROJECT


def find(folder):
    """The project root at or above folder, or None."""
    folder = Path(folder).resolve()
    for candidate in (folder, *folder.parents):
        if is_root(candidate):
            return candidate
    return None


PACKAGE_ROOT = Path(__file__).resolve().parent.parent


def check(folder=None):
    """The current folder (or folder), which must be the project root."""
    here = Path.cwd() if folder is None else Path(folder)
    # The sizes file is read beside the package, so a command run from a copy
    # of the project with another copy's package would mix the two.
    if is_root(PACKAGE_ROOT) and is_root(here) and here.resolve() != PACKAGE_ROOT:
        raise RootError(f"run {PROJECT} from the project root of its own package, "
                        f"{PACKAGE_ROOT}, not {here}")
    if is_root(here):
        return here
    found = find(here)
    if found:
        raise RootError(f"run {PROJECT} from the project root {found}, not {here}")
    raise RootError(f"run {PROJECT} from the project root, the folder that holds {SIZES} "
                    f"and the project's {MANIFEST}, not {here}")


def refusal(argv):
    """Error line for a command run outside the root, or None.

    Only a command line is held to the root (argv None); code that calls a
    main with its own arguments has chosen its folder.
    """
    if argv is not None:
        return None
    try:
        check()
    except RootError as err:
        return f"error: {err}"
    return None


# ---- signoff bench runs ---------------------------------------------------

def bench_run(bench, folder=None):
    """Run folder, corner and supply of a signoff bench run, from its environment."""
    try:
        folder = Path(folder) if folder else Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        text = os.environ["SIGNOFF_VDD"]
    except KeyError as err:
        raise RootError(f"{err.args[0]} is not set; this script runs after the {bench}")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise RootError(f"SIGNOFF_VDD is '{text}', not a voltage")
    return folder, corner, vdd
