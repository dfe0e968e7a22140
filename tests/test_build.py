# ---------------------------------------------------------------------------
# test_build.py : library build, update and bad inputs
# ---------------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from edge_predict_sizer import cells, circuit, cli, layout, views

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def snapshot(root):
    """Hash of every file below root, by relative path."""
    return {path.relative_to(root).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(Path(root).rglob("*")) if path.is_file()}


def committed(root):
    return {k: v for k, v in snapshot(root).items() if not k.startswith("build/")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A project root with the committed views, one complete build and its block files."""
    root = tmp_path_factory.mktemp("complete")
    for view in (*views.COMMITTED, "block"):
        shutil.copytree(REPO / view, root / view)
    views.build(root)
    for made, committed_path in views.BLOCK.items():
        (root / "build" / made).parent.mkdir(exist_ok=True)
        shutil.copyfile(REPO / committed_path, root / "build" / made)
    return root


@pytest.fixture
def project(built, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(built, root)
    return root


# ---- complete builds ------------------------------------------------------

def test_complete_build_records_every_view(built):
    record = views.read_manifest(built / "build")
    assert record["complete"] is True
    assert record["cells"] == cells.LIBRARY
    for name in cells.LIBRARY:
        for relative in (f"gds/{name}.gds", f"lef/{name}.lef", f"verilog/{name}.v",
                         f"schematic/{name}.spice"):
            assert record["files"][relative] == snapshot(built / "build")[relative]
    assert views.subckts(built / "build" / "cdl" / "opl.cdl") == cells.LIBRARY
    assert record["files"]["doc/cells.md"] == snapshot(built / "build")["doc/cells.md"]
    assert not list((built / "build").glob(".stage-*"))


def test_update_copies_a_complete_build(project):
    (project / "cdl" / "opl.cdl").write_text("* stale\n")
    pairs = views.check_update(project)
    assert {committed.relative_to(project).as_posix() for _, committed in pairs} == {
        "cdl/opl.cdl", "doc/cells.md", "lef/opl_sites.lef", "block/opl_chains.v",
        "doc/phase_loads.md",
        *(f"lef/{n}.lef" for n in cells.LIBRARY),
        *(f"verilog/{n}.v" for n in cells.LIBRARY),
        *(f"benches/chain/{n}_{corner}.sp" for n in cells.LOGIC for corner in ("tt", "ss"))}
    changed, _ = views.update(project)
    assert "cdl/opl.cdl" in listed(project, changed)
    for built_path, committed_path in pairs:
        assert built_path.read_bytes() == committed_path.read_bytes()
    record = json.loads((project / views.RECORD).read_text())
    assert "do not edit" in record["generated"]
    assert record["files"] == {committed_path.relative_to(project).as_posix():
                               snapshot(project)[committed_path.relative_to(project).as_posix()]
                               for _, committed_path in pairs}


# ---- what update lists ----------------------------------------------------

def listed(root, changed):
    """Mark of each listed file, by committed path."""
    return {change.committed.relative_to(root).as_posix(): change.mark for change in changed}


@pytest.fixture
def updated(project):
    """The project after one update, so that its record holds every committed file."""
    views.update(project)
    return project


def last_update_wrote(root, relative, text):
    """Put text in a committed file and in the record, as an older update would have."""
    (root / relative).write_text(text)
    record = json.loads((root / views.RECORD).read_text())
    record["files"][relative] = hashlib.sha256(text.encode()).hexdigest()
    (root / views.RECORD).write_text(json.dumps(record))


def test_update_of_unchanged_views_lists_nothing(updated, monkeypatch, capsys):
    before = snapshot(updated)
    assert views.update(updated) == ([], False)
    monkeypatch.chdir(updated)
    assert cli.main(["update"]) == 0
    assert capsys.readouterr().out == "no committed file changes\n"
    assert snapshot(updated) == before


@pytest.mark.parametrize("edited, stale", [("lef/opl_inv_1.lef", "verilog/opl_nand2_1.v"),
                                           ("verilog/opl_nand2_1.v", "lef/opl_inv_1.lef")])
def test_update_marks_a_view_edited_by_hand(updated, monkeypatch, capsys, edited, stale):
    last_update_wrote(updated, stale, "// older update\n")
    (updated / edited).write_text((updated / edited).read_text() + "// edited\n")
    monkeypatch.chdir(updated)
    assert cli.main(["update"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert sorted(out) == sorted([f"build/{edited} -> {edited} (edited since the last update)",
                                  f"build/{stale} -> {stale}", f"wrote {views.RECORD}"])
    assert (updated / edited).read_bytes() == (updated / "build" / edited).read_bytes()
    assert views.update(updated) == ([], False)


@pytest.mark.parametrize("made, committed_path", list(views.BLOCK.items()))
def test_update_marks_a_block_file_edited_by_hand(updated, made, committed_path):
    (updated / committed_path).write_text("edited\n")
    changed, recorded = views.update(updated)
    assert listed(updated, changed) == {committed_path: "edited since the last update"}
    assert not recorded
    assert (updated / committed_path).read_bytes() == (updated / "build" / made).read_bytes()


def test_update_marks_a_removed_and_a_new_view(updated):
    (updated / "verilog" / "opl_inv_1.v").unlink()
    record = json.loads((updated / views.RECORD).read_text())
    del record["files"]["lef/opl_nand2_1.lef"]
    (updated / views.RECORD).write_text(json.dumps(record))
    (updated / "lef" / "opl_nand2_1.lef").unlink()
    changed, recorded = views.update(updated)
    assert listed(updated, changed) == {"verilog/opl_inv_1.v": "removed since the last update",
                                        "lef/opl_nand2_1.lef": "new"}
    assert recorded


def test_first_update_marks_every_changed_file(updated):
    (updated / views.RECORD).unlink()
    (updated / "cdl" / "opl.cdl").write_text("* stale\n")
    changed, recorded = views.update(updated)
    assert listed(updated, changed) == {"cdl/opl.cdl": f"no {views.RECORD} of an earlier update"}
    assert recorded and (updated / views.RECORD).is_file()
    assert views.update(updated) == ([], False)


def test_record_without_a_changed_file_marks_it(updated):
    record = json.loads((updated / views.RECORD).read_text())
    del record["files"]["cdl/opl.cdl"]
    (updated / views.RECORD).write_text(json.dumps(record))
    (updated / "cdl" / "opl.cdl").write_text("* stale\n")
    changed, recorded = views.update(updated)
    assert listed(updated, changed) == {"cdl/opl.cdl": f"not in {views.RECORD}"}
    assert recorded


ONE_DIGEST = "ab" * 32


@pytest.mark.parametrize("text, message", [
    ("{ not json", r"updated\.json is not valid JSON"),
    ('["cdl/opl.cdl"]', r"updated\.json has no readable 'files'"),
    ('{"files": ["cdl/opl.cdl"]}', r"updated\.json has no readable 'files'"),
    ('{"files": {"cdl/opl.cdl": "abc"}}', r"updated\.json has no readable 'files'"),
    ('{"files": {"cdl/opl.cdl": "' + ONE_DIGEST.upper() + '"}}',
     r"updated\.json has no readable 'files'"),
    ('{"files": {"lef/opl_old_1.lef": "' + ONE_DIGEST + '"}}',
     r"updated\.json names lef/opl_old_1\.lef, which update does not write"),
    ('{"files": {"block/flow.tcl": "' + ONE_DIGEST + '", "cdl/opl.cdl": "' + ONE_DIGEST + '"}}',
     r"updated\.json names block/flow\.tcl, which update does not write"),
])
def test_garbled_record_refused(updated, text, message):
    (updated / views.RECORD).write_text(text)
    (updated / "cdl" / "opl.cdl").write_text("* stale\n")
    before = snapshot(updated)
    with pytest.raises(views.ViewError, match=message):
        views.update(updated)
    assert snapshot(updated) == before


# ---- block files ----------------------------------------------------------

@pytest.mark.parametrize("made", list(views.BLOCK))
def test_missing_block_file_refused(project, made):
    (project / "build" / made).unlink()
    with pytest.raises(views.ViewError, match=rf"build/{made} not found; run `make block-steps`"):
        views.update(project)


@pytest.mark.parametrize("made", list(views.BLOCK))
@pytest.mark.parametrize("offset, refused", [(-1, True), (1, False)])
def test_block_file_older_than_build_refused(project, made, offset, refused):
    built_at = (project / "build" / views.MANIFEST).stat().st_mtime_ns
    os.utime(project / "build" / made, ns=(built_at + offset, built_at + offset))
    if refused:
        with pytest.raises(views.ViewError, match=rf"build/{made} is older than the build"):
            views.update(project)
    else:
        views.update(project)


def test_update_help_says_what_it_reads_and_writes(capsys):
    with pytest.raises(SystemExit):
        cli.main(["update", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "build/views.json" in text and "build/block" in text and views.RECORD in text
    assert "edited since the last update" in text


# ---- partial builds never reach the committed views -----------------------

def test_one_cell_build_keeps_every_cell_in_cdl(project):
    before = committed(project)
    views.build(project, ["opl_inv_1"])
    assert views.subckts(project / "build" / "cdl" / "opl.cdl") == cells.LIBRARY
    with pytest.raises(views.ViewError, match=r"partial build \(cells opl_inv_1; steps circuit"):
        views.update(project)
    assert committed(project) == before
    assert views.subckts(project / "cdl" / "opl.cdl") == cells.LIBRARY


def test_one_cell_build_in_clean_clone(tmp_path, monkeypatch, capsys):
    for view in views.COMMITTED:
        shutil.copytree(REPO / view, tmp_path / view)
    before = committed(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", "--cells", "opl_inv_1"]) == 0
    assert cli.main(["update"]) == 1
    assert "partial build" in capsys.readouterr().err
    assert committed(tmp_path) == before


def test_one_step_build_refused(project):
    views.build(project, steps=["layout"])
    with pytest.raises(views.ViewError, match=r"partial build \(cells opl_inv_1, opl_nand2_1, "
                                              r"opl_nor3_1, opl_a22oi_1, opl_phasegen; steps layout\)"):
        views.update(project)


def test_view_from_another_build_refused(project):
    before = committed(project)
    lef_path = project / "build" / "lef" / "opl_inv_1.lef"
    lef_path.write_text(lef_path.read_text().replace("SIZE 1.92", "SIZE 2.4"))
    with pytest.raises(views.ViewError, match=r"opl_inv_1\.lef does not come from the last"):
        views.update(project)
    assert committed(project) == before


def test_stray_view_refused(project):
    shutil.copyfile(project / "build" / "lef" / "opl_inv_1.lef",
                    project / "build" / "lef" / "opl_old_1.lef")
    with pytest.raises(views.ViewError, match=r"opl_old_1\.lef does not come from the last"):
        views.update(project)


def test_missing_view_refused(project):
    (project / "build" / "verilog" / "opl_nand2_1.v").unlink()
    with pytest.raises(views.ViewError, match=r"opl_nand2_1\.v of the last build is missing"):
        views.update(project)


def test_committed_view_without_rebuilt_one_refused(project):
    shutil.copyfile(project / "lef" / "opl_inv_1.lef", project / "lef" / "opl_old_1.lef")
    with pytest.raises(views.ViewError, match=r"lef/opl_old_1\.lef has no rebuilt view"):
        views.update(project)


def test_cdl_losing_a_cell_refused(project):
    cdl = project / "cdl" / "opl.cdl"
    cdl.write_text(cdl.read_text() + "\n.SUBCKT opl_old_1 Y A CLK VDD VSS\n.ENDS\n")
    before = committed(project)
    with pytest.raises(views.ViewError, match=r"build/cdl/opl\.cdl lacks opl_old_1"):
        views.update(project)
    assert committed(project) == before


def test_complete_build_from_other_sizes_refused(project, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(circuit.SIZES_FILE.read_text().replace('status = "', 'status = "copy of '))
    views.build(project, sizes_path=sizes)
    with pytest.raises(views.ViewError, match=r"was built from .*sizes\.toml as it was then"):
        views.update(project)


@pytest.mark.parametrize("text, message", [
    (None, r"views\.json not found"),
    ("{ not json", r"views\.json is not valid JSON"),
    ('{"cells": [], "steps": [], "complete": "yes", "sizes": {}, "files": {}}',
     r"no readable 'complete'"),
    ('{"cells": [], "steps": [], "complete": true, "sizes": {"path": 1}, "files": {}}',
     r"no readable 'sizes'"),
])
def test_missing_or_garbled_manifest(project, text, message):
    manifest = project / "build" / "views.json"
    if text is None:
        manifest.unlink()
    else:
        manifest.write_text(text)
    with pytest.raises(views.ViewError, match=message):
        views.update(project)


# ---- bad sizes leave build/ and the committed views as they were ----------

@pytest.mark.parametrize("case, error, message", [
    ("sizes_unknown_key.toml", circuit.CircuitError,
     r"sizes_unknown_key\.toml: opl_nand2_1 has unknown key 'wpree'"),
    ("sizes_unknown_file_key.toml", circuit.CircuitError,
     r"sizes_unknown_file_key\.toml: unknown key 'separation'"),
    ("sizes_stray_cell.toml", circuit.CircuitError,
     r"sizes_stray_cell\.toml: \[opl_nor9_1\] sizes a cell that has no description"),
    ("sizes_no_contact.toml", layout.LayoutError,
     r"sizes_no_contact\.toml: opl_inv_1\.wn = 0\.01 um is narrower than the 0\.3 um"),
    ("sizes_too_wide.toml", layout.LayoutError,
     r"sizes_too_wide\.toml: opl_nand2_1\.wn = 50 um needs more than 16 fingers of at most "
     r"0\.96 um"),
    ("sizes_off_grid.toml", layout.LayoutError,
     r"sizes_off_grid\.toml: opl_inv_1\.wp = 1\.123 um is off the 0\.005 um drawing grid"),
])
def test_bad_sizes_change_nothing(project, case, error, message):
    before = snapshot(project)
    with pytest.raises(error, match=message):
        views.build(project, sizes_path=CASES / case)
    assert snapshot(project) == before


def test_bad_sizes_on_command_line(project, monkeypatch, capsys):
    before = snapshot(project)
    monkeypatch.chdir(project)
    assert cli.main(["build", "--sizes", str(CASES / "sizes_too_wide.toml")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("error: ")
    assert "opl_nand2_1.wn = 50 um" in err[0] and "sizes_too_wide.toml" in err[0]
    assert snapshot(project) == before


def test_unknown_cell_changes_nothing(project):
    before = snapshot(project)
    with pytest.raises(circuit.CircuitError, match="no cell description for opl_nor9_1"):
        views.build(project, ["opl_nor9_1"])
    assert snapshot(project) == before


# ---- read-only folders ----------------------------------------------------

def freeze(path, on):
    """Make a tree read-only, for root too, where chattr is the only way."""
    if os.geteuid() == 0:
        subprocess.run(["chattr", "-R", "+i" if on else "-i", str(path)], check=True)
    else:
        subprocess.run(["chmod", "-R", "a-w" if on else "u+w", str(path)], check=True)


@pytest.mark.parametrize("command, folder", [(["build"], "build"), (["update"], "lef"),
                                             (["update"], "doc")])
def test_read_only_folder(project, monkeypatch, capsys, command, folder):
    monkeypatch.chdir(project)
    if command == ["update"]:
        (project / "lef" / "opl_inv_1.lef").write_text("# stale\n")
        (project / "doc" / "cells.md").write_text("# stale\n")
    before = snapshot(project)
    freeze(project / folder, True)
    try:
        assert cli.main(command) == 1
    finally:
        freeze(project / folder, False)
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1, err
    assert err[0].startswith("error: ") and str(project / folder) in err[0]
    assert snapshot(project) == before
