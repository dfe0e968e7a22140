# ---------------------------------------------------------------------------
# views.py : library build into build/ and update of committed views
# ---------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import cells as library
from . import area, block, chain, circuit, layout, lef, phasegen, phaselayout, verilog

STEPS     = ("circuit", "layout", "lef", "verilog")
COMMITTED = {"lef": "*.lef", "cdl": "*.cdl", "verilog": "*.v", "doc": "cells.md",
             chain.BENCH_DIR: "*.sp"}
BLOCK     = {f"block/{block.TOP}.v": f"block/{block.TOP}.v",       # build/ path: committed path
             "block/phase_loads.md": "doc/phase_loads.md"}
MANIFEST  = "views.json"
RECORD    = "updated.json"
GENERATOR = "edge_predict_sizer.views"
SHA256    = re.compile(r"[0-9a-f]{64}")


class ViewError(Exception):
    pass


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _relative(path, root):
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(path)


# ---- build ----------------------------------------------------------------

def build(root, names=None, steps=STEPS, sizes_path=None):
    """Describe and draw, then write every view of one build into build/.

    Views are written to a staging folder first and moved into place only
    when all of them are written, so a failing build leaves build/ as it was.
    """
    root = Path(root)
    build_dir = root / "build"
    sizes_path = Path(sizes_path) if sizes_path else circuit.SIZES_FILE
    steps = [step for step in STEPS if step in steps]

    # describe every cell, because the library CDL holds them all
    chosen, data = library.load(list(dict.fromkeys(names or library.LIBRARY)), sizes_path)
    every, _ = library.load(None, sizes_path)

    # draw before anything is written
    drawings = [draw(cell) for cell in chosen] if "layout" in steps else []

    try:
        build_dir.mkdir(parents=True, exist_ok=True)
        stage = Path(tempfile.mkdtemp(prefix=".stage-", dir=build_dir))
    except OSError as err:
        raise ViewError(f"cannot write in {build_dir}: {err.strerror}")
    try:
        _write_views(stage, build_dir, every, chosen, drawings, steps, data,
                     _relative(sizes_path, root))
        _commit(stage, build_dir, {
            "generator": GENERATOR,
            "cells":     [cell.name for cell in chosen],
            "steps":     steps,
            "complete":  {cell.name for cell in chosen} == set(library.LIBRARY)
                         and steps == list(STEPS),
            "sizes":     {"path": _relative(sizes_path, root), "sha256": _digest(sizes_path)},
        })
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return build_dir


def draw(cell):
    if cell.spec.height == "double":
        return phaselayout.draw(cell)
    return layout.draw(cell)


def _write_views(stage, build_dir, every, chosen, drawings, steps, sizes, sizes_name):
    status = sizes.get("status", "unknown")
    if "circuit" in steps:
        for cell in chosen:
            circuit.write_schematic(cell, stage / "schematic", status)
            if cell.name == phasegen.NAME:
                (stage / "bench").mkdir()
                (stage / "bench" / "phasegen_loads.inc").write_text(
                    phasegen.loads_include(cell.params))
        circuit.write_cdl(every, stage / "cdl" / "opl.cdl", status)
        params = next(cell.params for cell in every if cell.name == phasegen.NAME)
        try:
            chain.write_decks([cell.name for cell in chosen if cell.name in chain.PATTERNS],
                              stage / chain.BENCH_DIR, params, f"{sizes_name} ({status})",
                              *circuit.chain_wire(sizes, sizes_name))
        except (chain.ChainError, circuit.CircuitError) as err:
            raise ViewError(str(err)) from err

    if "layout" in steps:
        (stage / "gds").mkdir()
        layout.write_gds(drawings, stage / "gds")

    if "lef" in steps:
        gds_dir = stage / "gds" if "layout" in steps else build_dir / "gds"
        for cell in chosen:
            lef.write_lef(gds_dir / f"{cell.name}.gds", cell, stage / "lef" / f"{cell.name}.lef")
        lef.write_sites_lef(stage / "lef" / "opl_sites.lef")
        try:
            area.write_table([cell.spec for cell in chosen], stage / "lef", sizes,
                             stage / "doc" / "cells.md", source=sizes_name)
        except area.AreaError as err:
            raise ViewError(str(err)) from err

    if "verilog" in steps:
        for path, cell in zip(verilog.write_all(chosen, stage / "verilog"), chosen):
            verilog.check_model(cell, path, stage / "simulation" / cell.name)
        shutil.rmtree(stage / "simulation")


def _commit(stage, build_dir, record):
    """Move the staged views into build/ and record them in the manifest."""
    manifest = build_dir / MANIFEST
    manifest.unlink(missing_ok=True)
    files = {}
    for path in sorted(p for p in stage.rglob("*") if p.is_file()):
        relative = path.relative_to(stage).as_posix()
        target = build_dir / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        files[relative] = _digest(path)
        os.replace(path, target)
    record["files"] = files
    manifest.write_text(json.dumps(record, indent=2) + "\n")


# ---- update ---------------------------------------------------------------

def read_manifest(build_dir):
    manifest = Path(build_dir) / MANIFEST
    if not manifest.is_file():
        raise ViewError(f"{manifest} not found; run `edge-predict-sizer build` first")
    try:
        record = json.loads(manifest.read_text())
    except json.JSONDecodeError as err:
        raise ViewError(f"{manifest} is not valid JSON ({err}); run `edge-predict-sizer build`")
    shape = {"cells": list, "steps": list, "complete": bool, "sizes": dict, "files": dict}
    wrong = [key for key, kind in shape.items()
             if not isinstance(record, dict) or not isinstance(record.get(key), kind)]
    if not wrong and not all(isinstance(record["sizes"].get(k), str) for k in ("path", "sha256")):
        wrong = ["sizes"]
    if wrong:
        raise ViewError(f"{manifest} has no readable '{wrong[0]}'; run `edge-predict-sizer build`")
    return record


def subckts(path):
    return re.findall(r"^\.SUBCKT\s+(\S+)", Path(path).read_text(), flags=re.M | re.I)


def _check_sizes(root, record, sizes):
    if record["sizes"]["path"] != _relative(sizes, root) or not sizes.is_file() \
            or record["sizes"]["sha256"] != _digest(sizes):
        raise ViewError(f"{root / 'build'} was built from {record['sizes']['path']} as it was "
                        f"then, not from {_relative(sizes, root)} as it is now; run "
                        f"`edge-predict-sizer build` first")


def check_drawn(root, cells, sizes_path=None):
    """The last build drew these cells from the sizes file as it is now."""
    root = Path(root)
    record = read_manifest(root / "build")
    missing = [cell for cell in cells if cell not in record["cells"]]
    if missing or "layout" not in record["steps"]:
        raise ViewError(f"the last build in build/ did not draw {', '.join(missing or cells)}; "
                        f"run `edge-predict-sizer build` first")
    _check_sizes(root, record, Path(sizes_path) if sizes_path else circuit.SIZES_FILE)


def check_update(root):
    """Pairs (built, committed) that update may copy, or a ViewError."""
    root = Path(root)
    build_dir = root / "build"
    record = read_manifest(build_dir)

    # one complete build from today's sizes
    if not record["complete"]:
        raise ViewError(
            f"{build_dir} holds a partial build (cells {', '.join(record['cells'])}; steps "
            f"{', '.join(record['steps'])}); update takes only a build of every cell and step, "
            f"so run `edge-predict-sizer build` first")
    _check_sizes(root, record, circuit.SIZES_FILE)

    # every view file from that build
    pairs = []
    for view, pattern in COMMITTED.items():
        for path in sorted((build_dir / view).glob(pattern)):
            relative = f"{view}/{path.name}"
            if record["files"].get(relative) != _digest(path):
                raise ViewError(f"{path} does not come from the last complete build; run "
                                f"`edge-predict-sizer build` first")
            pairs.append((path, root / view / path.name))
    for relative in record["files"]:
        if relative.split("/")[0] in COMMITTED and not (build_dir / relative).is_file():
            raise ViewError(f"{build_dir / relative} of the last build is missing; run "
                            f"`edge-predict-sizer build` first")

    # no cell dropped from a committed view
    built = {committed: path for path, committed in pairs}
    for view, pattern in COMMITTED.items():
        for committed in sorted((root / view).glob(pattern)):
            if committed not in built:
                raise ViewError(f"{_relative(committed, root)} has no rebuilt view; update never "
                                f"removes a committed view")
            lost = sorted(set(subckts(committed)) - set(subckts(built[committed])))
            if lost:
                raise ViewError(f"{_relative(built[committed], root)} lacks {', '.join(lost)}, "
                                f"which {_relative(committed, root)} holds")
    cdl = build_dir / "cdl" / "opl.cdl"
    missing = sorted(set(library.LIBRARY) - set(subckts(cdl))) if cdl.is_file() else ["every cell"]
    if missing:
        raise ViewError(f"{cdl} lacks {', '.join(missing)}")

    # block netlist and phase loads, made from this build's views
    built_at = (build_dir / MANIFEST).stat().st_mtime_ns
    for made, committed in BLOCK.items():
        path = build_dir / made
        if not path.is_file():
            raise ViewError(f"{path} not found; run `make block-steps` after the build")
        if path.stat().st_mtime_ns < built_at:
            raise ViewError(f"{path} is older than the build in {build_dir}; run "
                            f"`make block-steps` after the build")
        pairs.append((path, root / committed))
    return pairs


# ---- record of the last update --------------------------------------------

@dataclass(frozen=True)
class Change:
    built: Path
    committed: Path
    mark: str                       # "" when the committed copy is the last update's


def read_record(root, written):
    """Digests of the last update by committed path, or None before the first update."""
    path = Path(root) / RECORD
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise ViewError(f"{path} is not valid JSON ({err}); restore it from git")
    files = record.get("files") if isinstance(record, dict) else None
    if not isinstance(files, dict) or not all(
            isinstance(digest, str) and SHA256.fullmatch(digest) for digest in files.values()):
        raise ViewError(f"{path} has no readable 'files' (committed path: sha256); restore it "
                        f"from git")
    unknown = sorted(set(files) - set(written))
    if unknown:
        raise ViewError(f"{path} names {', '.join(unknown)}, which update does not write; "
                        f"restore the record from git")
    return files


def changes(root, pairs):
    """The pairs whose committed file would change, each marked against the record."""
    root = Path(root)
    recorded = read_record(root, [_relative(committed, root) for _, committed in pairs])
    found = []
    for built, committed in pairs:
        relative = _relative(committed, root)
        if not committed.is_file():
            gone = recorded is not None and relative in recorded
            found.append(Change(built, committed, "removed since the last update" if gone
                                else "new"))
            continue
        now = _digest(committed)
        if now == _digest(built):
            continue
        if recorded is None:
            mark = f"no {RECORD} of an earlier update"
        elif relative not in recorded:
            mark = f"not in {RECORD}"
        elif recorded[relative] != now:
            mark = "edited since the last update"
        else:
            mark = ""
        found.append(Change(built, committed, mark))
    return found


def _record_text(root, pairs):
    return json.dumps({
        "generated": f"by `edge-predict-sizer update` ({GENERATOR}); do not edit",
        "files":     {_relative(committed, root): _digest(built) for built, committed in pairs},
    }, indent=2) + "\n"


def update(root):
    """Copy the last complete build and its block over the committed files.

    Returns the changes and whether the record was rewritten. Every copy is
    written beside its target before any target is replaced, so a folder
    that cannot be written leaves every committed file as it was.
    """
    root = Path(root)
    pairs = check_update(root)
    found = changes(root, pairs)
    record = root / RECORD
    text = _record_text(root, pairs)
    rewrite = not record.is_file() or record.read_text() != text

    staged = []
    try:
        for change in found:
            change.committed.parent.mkdir(parents=True, exist_ok=True)
            partial = change.committed.with_name(f".{change.committed.name}.new")
            staged.append(partial)
            shutil.copyfile(change.built, partial)
        if rewrite:
            partial = record.with_name(f".{record.name}.new")
            staged.append(partial)
            partial.write_text(text)
    except OSError:
        for partial in staged:
            partial.unlink(missing_ok=True)
        raise
    for change in found:
        os.replace(change.committed.with_name(f".{change.committed.name}.new"), change.committed)
    if rewrite:
        os.replace(record.with_name(f".{record.name}.new"), record)
    return found, rewrite
