# ---------------------------------------------------------------------------
# test_variants.py : cells drawn and extracted at sizes of their own
# ---------------------------------------------------------------------------

import contextlib
import hashlib
import io
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from edge_predict_sizer import cli, variants

REPO = Path(__file__).resolve().parent.parent
COMMITTED = ("cells", "lef", "cdl", "verilog", "doc")


def snapshot(root):
    """Hash of every file below root outside build/variants, by relative path."""
    files = {}
    for path in sorted(Path(root).rglob("*")):
        relative = path.relative_to(root).as_posix()
        if path.is_file() and not relative.startswith("build/variants/"):
            files[relative] = hashlib.sha256(path.read_bytes()).hexdigest()
    return files


def tree(root):
    """Every path below root/build/variants, staging folders included."""
    top = Path(root) / "build" / "variants"
    return sorted(path.relative_to(top).as_posix() for path in top.rglob("*"))


def widths(netlist, model, gate):
    """Summed width in um of the devices of one model suffix (nmos, pmos) on one gate."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        if fields[5].endswith(model) and fields[2] == gate:
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            total += float(values["w"].rstrip("u")) * float(values.get("m", 1))
    return total


def devices(netlist):
    """(model, gate, drain and source, bulk) of every device line, parallel ones once each."""
    merged = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("X"):
            merged.add((fields[5], fields[2], frozenset((fields[1], fields[3])), fields[4]))
    return merged


def run(root, *arguments):
    """cli.main from root: (exit status, stdout, stderr)."""
    out, err = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(out), \
            contextlib.redirect_stderr(err):
        patch.chdir(root)
        status = cli.main(["variant", *arguments])
    return status, out.getvalue(), err.getvalue()


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A project root with the committed views and a build's GDS and LEF folders."""
    root = tmp_path_factory.mktemp("project")
    for folder in COMMITTED:
        source = REPO / folder
        for path in source.rglob("*"):
            if path.is_file():
                target = root / folder / path.relative_to(source)
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_bytes(path.read_bytes())
    for view, suffix in (("gds", "gds"), ("lef", "lef")):
        (root / "build" / view).mkdir(parents=True)
        (root / "build" / view / f"opl_inv_1.{suffix}").write_text("built by make views\n")
    return root


# ---- requests -------------------------------------------------------------

def test_folder_names_follow_the_key_order():
    assert variants.name("opl_nand2_1", {"wp": 2.24, "wn": 1.48}) == "wn1.48_wp2.24"
    assert variants.name("opl_inv_1", {"wpre": 1, "wfoot": 0.8}) == "wfoot0.8_wpre1"
    assert variants.name("opl_phasegen", {"L2.wp": 1.2, "L1.wn": 0.8, "L1.fingers": 4}) \
        == "L1.fingers4_L1.wn0.8_L2.wp1.2"


def test_long_names_end_in_a_digest():
    sizes = {f"{stage}.{key}": 4 if key == "fingers" else 0.74
             for stage in ("L1", "D1", "E1", "F1", "L2", "D2", "E2", "F2") for key in ("fingers", "wn")}
    label = variants.name("opl_phasegen", sizes)
    assert len(label) == variants.LONGEST and label.startswith("L1.fingers4_L1.wn0.74_D1")
    other = variants.name("opl_phasegen", {**sizes, "F2.wn": 0.75})
    assert other != label and other[:80] == label[:80]
    assert variants.name("opl_inv_1", {"wp": 2.24}) == "wp2.24"


def test_comma_lists_give_the_cross_product():
    requests = variants.expand("opl_nand2_1", ["wp=0.56,1.12,2.24", "wn=0.74,1.48"])
    assert len(requests) == 6
    assert requests[0] == ("opl_nand2_1", {"wp": 0.56, "wn": 0.74})
    found = variants.check(requests)
    assert [v.name for v in found[:2]] == ["wn0.74_wp0.56", "wn1.48_wp0.56"]
    assert found[0].folder == Path("build/variants/opl_nand2_1/wn0.74_wp0.56")
    assert found[0].netlist == Path("build/variants/opl_nand2_1/wn0.74_wp0.56/extracted/"
                                    "opl_nand2_1.spice")


def test_phasegen_keys_parse():
    requests = variants.expand("opl_phasegen", ["L1.fingers=4", "L1.wn=0.5"])
    assert requests == [("opl_phasegen", {"L1.fingers": 4, "L1.wn": 0.5})]
    assert isinstance(requests[0][1]["L1.fingers"], int)


def test_one_variant_for_equal_requests():
    found = variants.check([("opl_inv_1", {"wp": 1}), ("opl_inv_1", {"wp": 1.0})])
    assert [v.name for v in found] == ["wp1"]


# ---- bad requests ---------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["opl_nokit_1", "wp=1"], r"no cell opl_nokit_1 \(cells: opl_inv_1, "),
    (["opl_inv_1", "wx=1"], r"opl_inv_1 has no size key 'wx' \(keys: wn, wp, wfoot, wpre\)"),
    (["opl_inv_1", "fingers=2"], r"opl_inv_1 has no size key 'fingers'"),
    (["opl_phasegen", "wn=1"], r"opl_phasegen has no size key 'wn' \(keys: STAGE\.fingers"),
    (["opl_phasegen", "L9.wn=1"], r"opl_phasegen has no size key 'L9\.wn'"),
    (["opl_inv_1", "wp=0.2"], r"with wp=0\.2: opl_inv_1\.wp = 0\.2 um is narrower than the "
                              r"0\.3 um that holds a diffusion contact"),
    (["opl_inv_1", "wp=2.243"], r"with wp=2\.243: opl_inv_1\.wp = 2\.243 um is off the "
                                r"0\.005 um drawing grid"),
    (["opl_inv_1", "wp=-1"], r"with wp=-1: opl_inv_1\.wp must be a positive width in um"),
    (["opl_inv_1", "wp=abc"], r"opl_inv_1: wp=abc: 'abc' is not a number"),
    (["opl_inv_1", "wp=nan"], r"'nan' is not a finite number"),
    (["opl_inv_1", "wp=1,"], r"wp=1,: '' is not a number"),
    (["opl_inv_1", "wp"], r"'wp' is not KEY=VALUE"),
    (["opl_inv_1", "wp=1", "wp=2"], r"wp is given twice"),
    (["opl_inv_1", "wp=1.0,0.2"], r"with wp=0\.2: opl_inv_1\.wp = 0\.2 um is narrower"),
    (["opl_phasegen", "L1.fingers=3"], r"opl_phasegen\.stages\.L1\.fingers must be a positive "
                                       r"even number of at most 16, not 3"),
    (["opl_phasegen", "L1.wn=0.2"], r"with L1\.wn=0\.2: opl_phasegen\.stages\.L1\.wn = 0\.2 um "
                                    r"is narrower"),
    (["opl_inv_1", "wp=1", "--workers", "0"], r"the worker count is 0; it must lie between 1 "
                                              r"and 64"),
    (["opl_inv_1", "wp=1", "--workers", "65"], r"the worker count is 65; it must lie between "
                                               r"1 and 64"),
])
def test_bad_request_fails_and_writes_nothing(tmp_path, arguments, message):
    status, out, err = run(tmp_path, *arguments)
    assert status == 1
    assert out == ""
    assert err.startswith("error: ") and err.count("\n") == 1, err
    assert re.search(message, err), err
    assert not (tmp_path / "build").exists()


def test_failed_request_keeps_earlier_variants(tmp_path):
    kept = tmp_path / "build" / "variants" / "opl_inv_1" / "wp1"
    kept.mkdir(parents=True)
    (kept / "opl_inv_1.spice").write_text("* earlier variant\n")
    before = tree(tmp_path), (kept / "opl_inv_1.spice").read_text()
    status, _, err = run(tmp_path, "opl_inv_1", "wp=1,0.2")
    assert status == 1 and "0.2 um is narrower" in err
    assert (tree(tmp_path), (kept / "opl_inv_1.spice").read_text()) == before


@pytest.mark.parametrize("count", [0, -1, 65, 1.5, True])
def test_worker_count_past_its_range_refused(tmp_path, count):
    with pytest.raises(variants.VariantError, match="worker count (must be a whole number|is)"):
        variants.make(tmp_path, [("opl_inv_1", {"wp": 1.0})], workers=count)
    assert not (tmp_path / "build").exists()


def test_no_request_refused(tmp_path):
    with pytest.raises(variants.VariantError, match="no variant requested"):
        variants.make(tmp_path, [], workers=1)
    with pytest.raises(variants.VariantError, match="opl_inv_1: give at least one KEY=VALUE"):
        variants.make(tmp_path, [("opl_inv_1", {})], workers=1)


def test_missing_signoff_fails_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(variants.VariantError, match="signoff must be on PATH"):
        variants.make(tmp_path, [("opl_inv_1", {"wp": 1.0})], workers=1)
    assert not (tmp_path / "build").exists()


# ---- failed extraction ----------------------------------------------------

def fake_signoff(folder, script):
    tools = folder / "bin"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\n" + script)
    (tools / "signoff").chmod(0o755)
    return f"{tools}{os.pathsep}{os.environ['PATH']}"


def test_failed_extraction_names_folder_and_log(tmp_path, monkeypatch):
    script = 'echo "FAIL  opl_inv_1: no match"\nexit 1\n'
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, script))
    message = (r"^signoff extract failed in build/variants/opl_inv_1/wp1 \(FAIL  opl_inv_1: "
               r"no match; see build/variants/opl_inv_1/wp1/extract\.log\)$")
    with pytest.raises(variants.VariantError, match=message):
        variants.make(tmp_path, [("opl_inv_1", {"wp": 1.0})], workers=1)
    assert tree(tmp_path) == ["opl_inv_1", "opl_inv_1/wp1", "opl_inv_1/wp1/extract.log",
                              "opl_inv_1/wp1/extract.toml", "opl_inv_1/wp1/opl_inv_1.gds",
                              "opl_inv_1/wp1/opl_inv_1.lef", "opl_inv_1/wp1/opl_inv_1.spice"]
    log = (tmp_path / "build/variants/opl_inv_1/wp1/extract.log").read_text()
    assert "extract build/variants/opl_inv_1/wp1/extract.toml opl_inv_1 -j 1" in log


def test_extraction_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, "exit 0\n"))
    with pytest.raises(variants.VariantError,
                       match=r"build/variants/opl_inv_1/wp1 \(it wrote no build/variants/"
                             r"opl_inv_1/wp1/extracted/opl_inv_1\.spice; see "):
        variants.make(tmp_path, [("opl_inv_1", {"wp": 1.0})], workers=1)


# ---- extracted variants ---------------------------------------------------

@pytest.fixture(scope="module")
def fingered(project):
    """Pull-ups too wide for one finger, both cells in one call."""
    requests = [("opl_inv_1", {"wp": 2.24}), ("opl_nand2_1", {"wn": 1.48, "wp": 2.24})]
    return {v.cell: project / v.netlist for v in variants.make(project, requests, workers=2)}


@pytest.fixture(scope="module")
def pair(project):
    """Two variants from the command line with two workers, one over an older folder."""
    older = project / "build" / "variants" / "opl_inv_1" / "wp1"
    older.mkdir(parents=True)
    (older / "stale.txt").write_text("from an earlier run\n")
    before = snapshot(project)
    status, out, err = run(project, "opl_inv_1", "wp=0.9,1", "--workers", "2")
    return status, out, err, before


def test_fingered_pull_ups_sum_to_the_request(fingered):
    assert widths(fingered["opl_inv_1"], "pmos", "A") == pytest.approx(2.24, rel=0.01)
    assert widths(fingered["opl_nand2_1"], "pmos", "A") == pytest.approx(2.24, rel=0.01)
    assert widths(fingered["opl_nand2_1"], "pmos", "B") == pytest.approx(2.24, rel=0.01)
    assert widths(fingered["opl_nand2_1"], "nmos", "A") == pytest.approx(1.48, rel=0.01)


@pytest.mark.parametrize("cell", ["opl_inv_1", "opl_nand2_1"])
def test_fingers_merge_back_to_the_schematic_devices(fingered, cell):
    schematic = fingered[cell].parent.parent / f"{cell}.spice"
    extracted = [line for line in fingered[cell].read_text().splitlines() if line.startswith("X")]
    assert len(extracted) > len(devices(schematic))
    assert len(devices(fingered[cell])) == len(devices(schematic))


def test_variant_folder_holds_its_views(fingered):
    folder = fingered["opl_nand2_1"].parent.parent
    assert folder.name == "wn1.48_wp2.24"
    for name in ("opl_nand2_1.gds", "opl_nand2_1.lef", "opl_nand2_1.spice", "extract.toml",
                 "extract.log"):
        assert (folder / name).is_file(), name
    config = (folder / "extract.toml").read_text()
    assert 'layout    = "build/variants/opl_nand2_1/wn1.48_wp2.24/{cell}.gds"' in config
    assert "variant wn1.48_wp2.24" in (folder / "opl_nand2_1.spice").read_text()


def readme_folder_table():
    """Top-level names of a variant folder that the README's table of section 1.3 lists."""
    text = (REPO / "README.md").read_text()
    part = text[text.index("### 1.3 Variants"):text.index("### 1.4 ")]
    table = part[part.index("\n| file "):].split("\n\n")[0]
    names = set()
    for cell in re.findall(r"^\| ([^|]+?) +\| ", table, re.M)[1:]:
        for name in cell.split(", "):
            names.add(name.split("/")[0] + ("/" if "/" in name else ""))
    return names


def test_readme_lists_what_a_variant_folder_holds(fingered):
    folder = fingered["opl_nand2_1"].parent.parent
    held = {path.name.replace("opl_nand2_1", "CELL") + ("/" if path.is_dir() else "")
            for path in folder.iterdir()}
    assert held == readme_folder_table()


def test_cli_prints_the_extracted_netlist(project):
    status, out, err = run(project, "opl_inv_1", "wn=2.96", "wp=4.48")
    assert (status, err) == (0, "")
    assert out == "build/variants/opl_inv_1/wn2.96_wp4.48/extracted/opl_inv_1.spice\n"
    netlist = project / out.strip()
    assert widths(netlist, "nmos", "A") == pytest.approx(2.96, abs=5e-4)
    assert widths(netlist, "pmos", "A") == pytest.approx(4.48, abs=5e-4)


def test_two_workers_extract_into_own_folders(project, pair):
    status, out, err, _ = pair
    assert (status, err) == (0, "")
    printed = out.splitlines()
    assert printed == ["build/variants/opl_inv_1/wp0.9/extracted/opl_inv_1.spice",
                       "build/variants/opl_inv_1/wp1/extracted/opl_inv_1.spice"]
    for path, width in zip(printed, (0.9, 1.0)):
        assert widths(project / path, "pmos", "A") == pytest.approx(width, abs=5e-4)
    assert not (project / "build/variants/opl_inv_1/wp1/stale.txt").exists()
    assert not [name for name in tree(project) if ".stage-" in name]


def test_variant_writes_no_build_or_committed_view(project, pair):
    *_, before = pair
    assert snapshot(project) == before
    assert (project / "build" / "gds" / "opl_inv_1.gds").read_text() == "built by make views\n"


# ---- sign-off of variants with their rows apart or lifted ---------------

def judged(project, requests):
    """signoff's DRC, LVS, LEF and abutment of each variant, two at a time."""
    made = variants.make(project, requests, workers=2)

    def judge(variant):
        command = ["signoff", "run", f"{variant.folder.as_posix()}/extract.toml",
                   "--only", "drc,lvs,lef,abutment", "-j", "1",
                   "--out", f"{variant.folder.as_posix()}/judged"]
        return subprocess.run(command, cwd=project, capture_output=True, text=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip((f"{v.cell}/{v.name}" for v in made), pool.map(judge, made)))


@pytest.fixture(scope="module")
def rows_apart(project):
    """opl_nor3_1 with two pull-up fingers of 0.58 um, whose rail row lies
    outside the diffusion, and with wp = 1.0 um, folded with a narrower n strip."""
    return judged(project, [("opl_nor3_1", {"wp": 1.16}), ("opl_nor3_1", {"wp": 1.0})])


@pytest.fixture(scope="module")
def former_gaps(project):
    """opl_inv_1 with its input in two lifted fingers of 0.5 um, and
    opl_a22oi_1 with pull-up and precharge in fingers, whose Y bar joins only a
    run of the p strip's Y columns."""
    return judged(project, [("opl_inv_1", {"wn": 1.0}),
                            ("opl_a22oi_1", {"wp": 2.24, "wpre": 2.24})])


def passed_four(ran):
    lines = ran.stdout.splitlines()
    assert ran.returncode == 0 and lines, ran.stdout + ran.stderr
    assert lines[-1].startswith("SIGNOFF PARTIAL") and "4 passed" in lines[-1], ran.stdout
    assert not [line for line in lines if line.startswith(("FAIL", "ERROR"))], ran.stdout


@pytest.mark.parametrize("label", ["opl_nor3_1/wp1.16", "opl_nor3_1/wp1"])
def test_rows_apart_pass_drc_lvs_and_abutment(rows_apart, label):
    passed_four(rows_apart[label])


@pytest.mark.parametrize("label", ["opl_inv_1/wn1", "opl_a22oi_1/wp2.24_wpre2.24"])
def test_former_gaps_pass_drc_lvs_and_abutment(former_gaps, label):
    passed_four(former_gaps[label])
