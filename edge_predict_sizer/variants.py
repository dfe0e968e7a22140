# ---------------------------------------------------------------------------
# variants.py : cells drawn and extracted at sizes of their own
# ---------------------------------------------------------------------------

import copy
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells as library
from . import bounds, circuit, layout, lef, phasegen, template, views

FOLDER = Path("build") / "variants"
CONFIG = "extract.toml"
LOG    = "extract.log"
LONGEST = 96
WHOLE  = re.compile(r"\s*[+-]?\d+\s*")

# a size that cannot be described or drawn
DRAWING = (circuit.CircuitError, layout.LayoutError, template.TemplateError, lef.LefError)


class VariantError(Exception):
    pass


@dataclass
class Variant:
    cell: str
    sizes: dict         # key: value, in the order of keys()
    name: str           # folder under build/variants/CELL
    folder: Path        # relative to the project root

    @property
    def netlist(self):
        return self.folder / "extracted" / f"{self.cell}.spice"


# ---- requests -------------------------------------------------------------

def keys(cell):
    """Size keys of a cell, in the order that names its variants."""
    if cell == phasegen.NAME:
        return [f"{stage}.{key}" for stage in phasegen.STAGES for key in phasegen.STAGE_KEYS]
    return list(circuit.SIZE_KEYS)


def check_cell(cell):
    if cell not in library.LIBRARY:
        raise VariantError(f"no cell {cell} (cells: {', '.join(library.LIBRARY)})")


def check_key(cell, key):
    check_cell(cell)
    if key not in keys(cell):
        if cell == phasegen.NAME:
            known = (f"STAGE.{', STAGE.'.join(phasegen.STAGE_KEYS)}, with STAGE one of "
                     f"{', '.join(phasegen.STAGES)}")
        else:
            known = ", ".join(circuit.SIZE_KEYS)
        raise VariantError(f"{cell} has no size key '{key}' (keys: {known})")


def parse(text):
    """A whole or real number from its text."""
    try:
        value = int(text) if WHOLE.fullmatch(text) else float(text)
    except ValueError:
        raise VariantError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise VariantError(f"'{text}' is not a finite number")
    return value


def expand(cell, assignments):
    """Requests for every combination of KEY=VALUE[,VALUE...] texts."""
    check_cell(cell)
    values = {}
    for text in assignments:
        key, sign, given = (part.strip() for part in text.partition("="))
        if not sign or not key or not given:
            raise VariantError(f"'{text}' is not KEY=VALUE or KEY=VALUE,VALUE,...")
        check_key(cell, key)
        if key in values:
            raise VariantError(f"{cell}: {key} is given twice")
        try:
            values[key] = [parse(part) for part in given.split(",")]
        except VariantError as err:
            raise VariantError(f"{cell}: {text}: {err}") from None
    return [(cell, dict(zip(values, combination)))
            for combination in itertools.product(*values.values())]


def name(cell, sizes):
    """Folder name of a variant: every key given and its value, in the order of keys().

    A name longer than LONGEST keeps its start and ends in a digest of the
    whole, because file systems refuse names over 255 bytes.
    """
    whole = "_".join(f"{key}{format(sizes[key], 'g')}" for key in keys(cell) if key in sizes)
    if len(whole) <= LONGEST:
        return whole
    digest = hashlib.sha256(whole.encode()).hexdigest()[:12]
    return f"{whole[:LONGEST - len(digest) - 1]}_{digest}"


def check(requests):
    """Variants of (cell, {key: value}) requests, each once."""
    variants = {}
    for cell, sizes in requests:
        check_cell(cell)
        if not sizes:
            raise VariantError(f"{cell}: give at least one KEY=VALUE")
        for key, value in sizes.items():
            check_key(cell, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise VariantError(f"{cell}: {key} = {value!r} is not a finite number")
        ordered = {key: sizes[key] for key in keys(cell) if key in sizes}
        label = name(cell, ordered)
        variants.setdefault((cell, label), Variant(cell, ordered, label, FOLDER / cell / label))
    if not variants:
        raise VariantError("no variant requested")
    return list(variants.values())


def _workers(count):
    try:
        return bounds.whole(count, 1, bounds.WORKERS_MAX, "the worker count")
    except bounds.BoundsError as err:
        raise VariantError(str(err)) from None


# ---- description and drawing ----------------------------------------------

def resized(data, variant):
    """A copy of the sizes file's data with the variant's sizes in place."""
    data = copy.deepcopy(data)
    entry = data.get(variant.cell)
    for key, value in variant.sizes.items():
        if variant.cell == phasegen.NAME:
            stage, _, what = key.partition(".")
            table = entry.get("stages") if isinstance(entry, dict) else None
            if isinstance(table, dict) and isinstance(table.get(stage), dict):
                table[stage][what] = value
        elif isinstance(entry, dict):
            entry[key] = value
    return data


def describe(variants, data, base):
    """The cell and drawing of every variant, or a VariantError for one that cannot be drawn."""
    cells, drawings = [], []
    for variant in variants:
        given = ", ".join(f"{key}={format(value, 'g')}" for key, value in variant.sizes.items())
        try:
            (cell,), _ = library.load([variant.cell], f"{base} with {given}",
                                      resized(data, variant))
            drawings.append(views.draw(cell))
        except DRAWING as err:
            raise VariantError(str(err)) from err
        cells.append(cell)
    return cells, drawings


def _relative(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(path)


# ---- files ----------------------------------------------------------------

def config_text(variant, kit):
    """signoff configuration of one variant, with paths from the project root."""
    folder = variant.folder.as_posix()
    return "\n".join([
        f"# {variant.cell} variant {variant.name}, written by edge_predict_sizer.variants",
        "",
        'kind = "cells"',
        f"kit  = {json.dumps(kit)}",
        "",
        "[library]",
        f"cells     = [{json.dumps(variant.cell)}]",
        f"layout    = {json.dumps(folder + '/{cell}.gds')}",
        f"schematic = {json.dumps(folder + '/{cell}.spice')}",
        f"lef       = [{json.dumps(folder + '/{cell}.lef')}, \"lef/opl_sites.lef\"]",
        'joined    = ["VDD", "VSS"]',
    ]) + "\n"


def write(root, variants, described, drawings, data):
    """Write every variant into a staging folder, then move each into place."""
    top = Path(root) / FOLDER
    made = [path for path in (top.parent, top) if not path.exists()]
    try:
        top.mkdir(parents=True, exist_ok=True)
        stage = Path(tempfile.mkdtemp(prefix=".stage-", dir=top))
    except OSError as err:
        raise VariantError(f"cannot write in {top}: {err.strerror}") from err

    status = data.get("status", "unknown")
    try:
        for variant, cell, drawing in zip(variants, described, drawings):
            folder = stage / variant.cell / variant.name
            folder.mkdir(parents=True)
            layout.write_gds([drawing], folder)
            lef.write_lef(folder / f"{variant.cell}.gds", cell, folder / f"{variant.cell}.lef")
            circuit.write_schematic(cell, folder, f"{status}, variant {variant.name}")
            (folder / CONFIG).write_text(config_text(variant, data["kit"]))
        for variant in variants:
            target = Path(root) / variant.folder
            if target.exists():
                shutil.rmtree(target)
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(stage / variant.cell / variant.name, target)
    except BaseException:
        shutil.rmtree(stage, ignore_errors=True)
        for path in reversed(made):
            _remove_empty(path)
        raise
    shutil.rmtree(stage, ignore_errors=True)


def _remove_empty(path):
    try:
        path.rmdir()
    except OSError:
        pass


# ---- extraction -----------------------------------------------------------

def extract(root, variant, signoff):
    """Run signoff extract on one variant; the reason it failed, or None."""
    folder = variant.folder.as_posix()
    command = [signoff, "extract", f"{folder}/{CONFIG}", variant.cell, "-j", "1",
               "--out", f"{folder}/signoff", "--to", f"{folder}/extracted"]
    ran = subprocess.run(command, cwd=root, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (Path(root) / variant.folder / LOG).write_text(" ".join(command) + "\n" + output)
    if ran.returncode:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        failed = [line for line in lines if line.startswith(("FAIL", "SIGNOFF", "error"))]
        return (failed or lines or [f"exit status {ran.returncode}"])[0]
    if not (Path(root) / variant.netlist).is_file():
        return f"it wrote no {variant.netlist.as_posix()}"
    return None


def extract_all(root, variants, workers, signoff):
    with ThreadPoolExecutor(max_workers=min(workers, len(variants))) as pool:
        reasons = list(pool.map(lambda variant: extract(root, variant, signoff), variants))
    failed = [f"{variant.folder.as_posix()} ({reason}; see {variant.folder.as_posix()}/{LOG})"
              for variant, reason in zip(variants, reasons) if reason]
    if failed:
        raise VariantError(f"signoff extract failed in {', '.join(failed)}")


# ---- variants -------------------------------------------------------------

def make(root, requests, workers=None, sizes_path=None):
    """Draw, write and extract cells at the sizes of (cell, {key: value}) requests.

    Each variant is described from the sizes file with its own sizes in place,
    and every one is drawn before anything is written, so a request that cannot
    be drawn leaves build/variants as it was.  Extraction runs in parallel, one
    variant a worker, from root as the current folder.
    """
    root = Path(root)
    workers = _workers((os.cpu_count() or 1) if workers is None else workers)
    variants = check(requests)
    signoff = shutil.which("signoff")
    if not signoff:
        raise VariantError("signoff must be on PATH to extract the variants")

    # describe and draw
    sizes_path = Path(sizes_path) if sizes_path else circuit.SIZES_FILE
    data = circuit.load_sizes(sizes_path)
    described, drawings = describe(variants, data, _relative(sizes_path, root))

    write(root, variants, described, drawings, data)
    extract_all(root, variants, workers, signoff)
    return variants
