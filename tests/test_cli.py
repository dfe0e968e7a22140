# ---------------------------------------------------------------------------
# test_cli.py : verbs check the sizes file first and describe themselves
# ---------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from edge_predict_sizer import block, chain, circuit, cli, phasesize, variants, views

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).parent / "cases"
ZERO      = CASES / "sizes_stage_zero_fingers.toml"
COMMITTED = circuit.SIZES_FILE

VERBS = {
    "build":     ["build", "--sizes", str(ZERO)],
    "phasegen":  ["phasegen", "--sizes", str(ZERO)],
    "extracted": ["phasegen", "--sizes", str(ZERO), "--extracted", "none.spice"],
    "block":     ["block"],
    "variant":   ["variant", "opl_inv_1", "wn=0.8", "--sizes", str(ZERO)],
    "chain":     ["chain", "opl_inv_1", "--separation", "28.5", "--corner", "tt",
                  "--sizes", str(ZERO)],
    "update":    ["update"],
}


def started(*args, **kwargs):
    raise AssertionError("ran past the sizes check")


@pytest.fixture
def guarded(monkeypatch, tmp_path):
    """Every simulation, drawing and writer stopped, in an empty folder, cells/sizes.toml the
    zero-fingers case."""
    for owner, name in ((phasesize, "simulate"), (views, "build"), (views, "draw"),
                        (views, "update"), (block, "write"), (variants, "make"),
                        (subprocess, "run")):
        monkeypatch.setattr(owner, name, started)
    monkeypatch.setattr(circuit, "SIZES_FILE", ZERO)
    monkeypatch.chdir(tmp_path)
    return tmp_path


# ---- sizes file first -----------------------------------------------------

@pytest.mark.parametrize("verb", VERBS)
def test_zero_fingers_stop_every_verb_before_it_runs(guarded, capsys, verb):
    assert cli.main(VERBS[verb]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert err == [f"error: {ZERO}: opl_phasegen.stages.F3.fingers must be a positive even "
                   f"number of at most 16, not 0"]
    assert not (guarded / "build").exists()


STAGES = "I1, I2, L1, D1, E1, F1, L2, D2, E2, F2, L3, D3, E3, F3"


@pytest.mark.parametrize("case, message", [
    ("sizes_stage_misnamed.toml", f"opl_phasegen.stages has no stage G3 and lacks F3 "
                                  f"(stages: {STAGES})"),
    ("sizes_stage_missing.toml", f"opl_phasegen.stages lacks D2 (stages: {STAGES})"),
    ("sizes_stage_text_width.toml", "opl_phasegen.stages.E2.wn must be a number, not '0.440'"),
    ("sizes_stage_zero_fingers.toml", "opl_phasegen.stages.F3.fingers must be a positive even "
                                      "number of at most 16, not 0"),
])
@pytest.mark.parametrize("verb", ["phasegen", "build"])
def test_stage_entries_are_named(guarded, capsys, case, message, verb):
    assert cli.main([verb, "--sizes", str(CASES / case)]) == 1
    assert capsys.readouterr().err.strip() == f"error: {CASES / case}: {message}"


def test_logic_cell_off_the_grid_stops_the_block(guarded, monkeypatch, capsys):
    monkeypatch.setattr(circuit, "SIZES_FILE", CASES / "sizes_off_grid.toml")
    assert cli.main(["block"]) == 1
    assert "opl_inv_1.wp = 1.123 um is off the 0.005 um drawing grid" in capsys.readouterr().err


def test_missing_sizes_file_stops_the_update(guarded, monkeypatch, capsys):
    monkeypatch.setattr(circuit, "SIZES_FILE", guarded / "absent.toml")
    assert cli.main(["update"]) == 1
    assert "absent.toml not found" in capsys.readouterr().err


def test_committed_sizes_pass_the_check(guarded, monkeypatch, capsys):
    written = []
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    monkeypatch.setattr(block, "write", lambda *args: written.append(args) or Path("x.v"))
    assert cli.main(["block"]) == 0
    assert len(written) == 1


# ---- numbers that are not finite ------------------------------------------

UNBOUNDED = {
    "sizes_phasegen_separation_nan.toml":    "opl_phasegen.separation_tt_ps must be a finite "
                                             "number, not nan",
    "sizes_phasegen_separation_ss_inf.toml": "opl_phasegen.separation_ss_ps must be a finite "
                                             "number, not inf",
    "sizes_phasegen_pin_cap_inf.toml":       "opl_phasegen.pin_cap_ff must be a finite number, "
                                             "not inf",
    "sizes_phasegen_pins_inf.toml":          "opl_phasegen.pins of CLK5 must be a finite number, "
                                             "not inf",
    "sizes_phasegen_net_cap_minus_inf.toml": "opl_phasegen.net_cap_ff of CLK2 must be a finite "
                                             "number, not -inf",
    "sizes_phasegen_net_cap_nan.toml":       "opl_phasegen.net_cap_ff of CLK6 must be a finite "
                                             "number, not nan",
    "sizes_phasegen_delay_nan.toml":         "opl_phasegen.delay_tt_ps.rise of CLK3 must be a "
                                             "finite number, not nan",
    "sizes_phasegen_delay_fall_inf.toml":    "opl_phasegen.delay_tt_ps.fall of CLK6 must be a "
                                             "finite number, not inf",
    "sizes_phasegen_stage_wn_nan.toml":      "opl_phasegen.stages.L1.wn must be a finite number, "
                                             "not nan",
    "sizes_phasegen_stage_wp_inf.toml":      "opl_phasegen.stages.E3.wp must be a finite number, "
                                             "not inf",
    "sizes_status_number.toml":              "status must be text, not nan",
    "sizes_huge_width.toml":                 f"opl_nand2_1.wn must be a positive width in um, "
                                             f"not 1{'0' * 400}",
}


@pytest.mark.parametrize("case", UNBOUNDED)
def test_number_not_finite_stops_the_build(guarded, capsys, case):
    assert cli.main(["build", "--sizes", str(CASES / case), "--steps", "circuit"]) == 1
    err = capsys.readouterr().err.splitlines()
    assert err == [f"error: {CASES / case}: {UNBOUNDED[case]}"]
    assert not (guarded / "build").exists()


@pytest.mark.parametrize("verb", VERBS)
def test_number_not_finite_stops_every_verb(guarded, monkeypatch, capsys, verb):
    case = CASES / "sizes_phasegen_delay_nan.toml"
    monkeypatch.setattr(circuit, "SIZES_FILE", case)
    command = [str(case) if word == str(ZERO) else word for word in VERBS[verb]]
    assert cli.main(command) == 1
    err = capsys.readouterr().err.splitlines()
    assert err == [f"error: {case}: {UNBOUNDED[case.name]}"]
    assert not (guarded / "build").exists()


def test_number_not_finite_stops_the_sizing_before_it_simulates(guarded, capsys):
    case = CASES / "sizes_phasegen_stage_wn_nan.toml"
    assert cli.main(["phasegen", "--sizes", str(case)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"error: {case}: {UNBOUNDED[case.name]}"]
    assert not (guarded / "build" / "phasesize").exists()


def test_integer_past_the_conversion_limit_is_one_line(guarded, capsys):
    case = CASES / "sizes_long_integer.toml"
    assert cli.main(["build", "--sizes", str(case), "--steps", "circuit"]) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1
    assert err[0].startswith(f"error: {case} is not valid TOML: Exceeds the limit")


@pytest.fixture
def project_copy(tmp_path):
    """A project root of its own, with its own package, so a build that ran past the check
    would write there."""
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    shutil.copytree(ROOT / "edge_predict_sizer", tmp_path / "edge_predict_sizer",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "cells").mkdir()
    shutil.copy(COMMITTED, tmp_path / "cells")
    return tmp_path


# ---- numbers outside their ranges -----------------------------------------

OUTSIDE = {
    "sizes_phasegen_separation_huge.toml": "opl_phasegen.separation_tt_ps is 1e+12 ps; it must "
                                           "lie above 0 and at most 643.6 ps",
    "sizes_phasegen_pin_cap_huge.toml":    "opl_phasegen.pin_cap_ff is 1e+30 fF; it must lie "
                                           "above 0 and at most 43.5 fF",
    "sizes_phasegen_net_cap_huge.toml":    "opl_phasegen.net_cap_ff of CLK4 is 1e+30 fF; it must "
                                           "lie between 0 and 4800 fF",
    "sizes_phasegen_pins_huge.toml":       "opl_phasegen.pins of CLK2 is 1e+09; it must lie "
                                           "between 0 and 1573",
    "sizes_phasegen_delay_huge.toml":      "opl_phasegen.delay_tt_ps.rise of CLK1 is 1e+30 ps; it "
                                           "must lie above 0 and at most 1170 ps",
    "sizes_phasegen_edge_huge.toml":       "opl_phasegen.edge_ps.ss.fall is 1e+09 ps; it must lie "
                                           "above 0 and at most 480 ps",
    "sizes_phasegen_stage_wn_huge.toml":   "opl_phasegen.stages.D2: wn + wp = 1e+06 um does not "
                                           "fit a half row, which holds at most 1.86 um of nMOS "
                                           "and pMOS beside its pad and run rows",
}


@pytest.mark.parametrize("case", OUTSIDE)
@pytest.mark.parametrize("verb", VERBS)
def test_number_outside_its_range_stops_every_verb(guarded, monkeypatch, capsys, verb, case):
    monkeypatch.setattr(circuit, "SIZES_FILE", CASES / case)
    command = [str(CASES / case) if word == str(ZERO) else word for word in VERBS[verb]]
    assert cli.main(command) == 1
    assert capsys.readouterr().err.splitlines() == [f"error: {CASES / case}: {OUTSIDE[case]}"]
    assert not (guarded / "build").exists()


REFUSED = {**UNBOUNDED, **OUTSIDE}


@pytest.mark.parametrize("case", REFUSED)
def test_command_line_stops_on_a_refused_number_within_seconds(project_copy, case):
    start = time.monotonic()
    ran = subprocess.run([sys.executable, "-m", "edge_predict_sizer.cli", "build",
                          "--sizes", str(CASES / case)],
                         cwd=project_copy, capture_output=True, text=True, timeout=60)
    took = time.monotonic() - start
    assert ran.returncode == 1, ran.stdout + ran.stderr
    assert ran.stderr.splitlines() == [f"error: {CASES / case}: {REFUSED[case]}"]
    assert took < 20
    assert not (project_copy / "build").exists()


@pytest.mark.parametrize("words, message", [
    (["--side-loads", "1000000"], "side loads is 1000000; it must lie between 0 and 3"),
    (["--side-loads", "4"], "side loads is 4; it must lie between 0 and 3"),
    (["--side-loads", "-1"], "side loads is -1; it must lie between 0 and 3"),
    (["--levels", "0"], "levels is 0; it must lie between 1 and 6"),
])
def test_block_options_outside_their_ranges_are_refused(tmp_path, monkeypatch, capsys, words,
                                                        message):
    monkeypatch.chdir(tmp_path)
    start = time.monotonic()
    assert cli.main(["block", "--out", str(tmp_path / "out"), *words]) == 1
    assert capsys.readouterr().err.splitlines() == [f"error: {message}"]
    assert time.monotonic() - start < 10
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("count", ["0", "65"])
def test_variant_worker_count_outside_its_range_is_refused(tmp_path, monkeypatch, capsys, count):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["variant", "opl_inv_1", "wp=1", "--workers", count]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"error: the worker count is {count}; it must lie between 1 and 64"]
    assert not (tmp_path / "build").exists()


# ---- help -----------------------------------------------------------------

def description(verb, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main([verb, "--help"])
    assert done.value.code == 0
    blocks = capsys.readouterr().out.split("\n\n")
    text = blocks[1] if len(blocks) > 1 else ""
    if text.startswith(("options:", "positional arguments:")):
        return ""
    return " ".join(text.split())


@pytest.mark.parametrize("verb", ["build", "phasegen", "block", "variant", "chain"])
def test_help_says_in_two_sentences_what_each_verb_reads_and_writes(capsys, verb):
    text = description(verb, capsys)
    assert 1 <= len(re.findall(r"\.(?:\s|$)", text)) <= 2, text
    assert "sizes" in text, text
    assert "build/" in text or "--out" in text, text


@pytest.mark.parametrize("verb", ["build", "phasegen", "block", "variant", "chain", "update"])
def test_every_verb_has_a_description(capsys, verb):
    assert description(verb, capsys)


# ---- chain bench ----------------------------------------------------------

@pytest.mark.parametrize("separation, shown", [("nan", "nan"), ("inf", "inf"),
                                               ("-inf", "-inf"), ("-0.5", "-0.5"),
                                               ("643.7", "643.7"), ("1e9", "1e+09")])
def test_chain_refuses_a_separation_outside_its_range(
        guarded, monkeypatch, capsys, separation, shown):
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    start = time.monotonic()
    assert cli.main(["chain", "opl_inv_1", f"--separation={separation}", "--corner", "tt"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"error: separation must be a number of ps between 0 and 643.6, not {shown}"]
    assert time.monotonic() - start < 10
    assert not (guarded / "build").exists()


@pytest.mark.parametrize("separation", ["0", "643.6"])
def test_chain_takes_a_separation_at_the_ends_of_its_range(guarded, monkeypatch, capsys,
                                                           separation):
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    assert cli.main(["chain", "opl_inv_1", "--separation", separation, "--corner", "tt"]) == 1
    assert "views.json not found" in capsys.readouterr().err


# The sizes of the chain verb stand before or after its options.
CHAIN_ORDERS = [
    ["chain", "opl_nor3_1", "wp=1.12", "wn=0.8", "--separation", "46.6", "--corner", "ss"],
    ["chain", "opl_nor3_1", "--separation", "46.6", "--corner", "ss", "wp=1.12", "wn=0.8"],
    ["chain", "opl_nor3_1", "--separation", "46.6", "wp=1.12", "--corner", "ss", "wn=0.8"],
    ["chain", "--corner", "ss", "opl_nor3_1", "wp=1.12", "--separation", "46.6", "wn=0.8"],
]


@pytest.mark.parametrize("order", range(len(CHAIN_ORDERS)))
def test_chain_takes_its_sizes_before_or_after_the_options(guarded, monkeypatch, order):
    taken = []
    monkeypatch.setattr(cli, "run_chain", lambda project, args: taken.append(args))
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    assert cli.main(CHAIN_ORDERS[order]) == 0
    (args,) = taken
    assert (args.cell, sorted(args.assignments), args.separation, args.corner) == \
        ("opl_nor3_1", ["wn=0.8", "wp=1.12"], 46.6, "ss")


@pytest.mark.parametrize("stray", ["bogus", "--bogus", "-x=1"])
def test_chain_refuses_a_stray_word_after_its_options(guarded, monkeypatch, capsys, stray):
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    with pytest.raises(SystemExit) as stop:
        cli.main(["chain", "opl_inv_1", "--separation", "28.5", "--corner", "tt", "wp=1", stray])
    assert stop.value.code == 2
    assert f"unrecognized arguments: {stray}" in capsys.readouterr().err


def test_chain_refuses_a_cell_with_no_chain(guarded, monkeypatch, capsys):
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    assert cli.main(["chain", "opl_phasegen", "--separation", "28.5", "--corner", "ss"]) == 1
    assert capsys.readouterr().err.splitlines() == ["error: no cell description for opl_phasegen"]


def test_chain_needs_a_build_of_the_cell(guarded, monkeypatch, capsys):
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    assert cli.main(["chain", "opl_inv_1", "--separation", "28.5", "--corner", "tt"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"error: {guarded / 'build' / 'views.json'} not found; run `edge-predict-sizer build` "
        f"first"]


def test_chain_refuses_a_build_from_other_sizes(guarded, monkeypatch, capsys):
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    (guarded / "build").mkdir()
    (guarded / "build" / "views.json").write_text(json.dumps({
        "cells": ["opl_inv_1"], "steps": ["circuit", "layout"], "complete": False, "files": {},
        "sizes": {"path": "cells/sizes.toml", "sha256": "0" * 64}}))
    assert cli.main(["chain", "opl_inv_1", "--separation", "28.5", "--corner", "tt"]) == 1
    assert "was built from cells/sizes.toml as it was then" in capsys.readouterr().err


def test_chain_refuses_a_build_that_did_not_draw_the_cell(guarded, monkeypatch, capsys):
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    (guarded / "build").mkdir()
    (guarded / "build" / "views.json").write_text(json.dumps({
        "cells": ["opl_nand2_1"], "steps": ["circuit", "layout"], "complete": False,
        "files": {}, "sizes": {"path": "cells/sizes.toml", "sha256": "0" * 64}}))
    assert cli.main(["chain", "opl_inv_1", "--separation", "28.5", "--corner", "tt"]) == 1
    assert "the last build in build/ did not draw opl_inv_1" in capsys.readouterr().err


def test_chain_prints_the_node_that_set_the_floor(guarded, monkeypatch, capsys):
    made = chain.Figures(delay_ps=384.5, delay_first_ps=384.5, floor_v=0.669,
                         floors_v={"a": 0.783, "a_b_c": 0.669}, floor_node="p1_y9",
                         floor_side_v=0.905, delays_ps={"a": 384.5}, firsts_ps={"a": 384.5},
                         energy_vdd_fj=437.6, energy_clk_fj=185.3, precharge_ps=160.8)
    monkeypatch.setattr(circuit, "SIZES_FILE", COMMITTED)
    monkeypatch.setattr(views, "check_drawn", lambda *args: None)
    monkeypatch.setattr(chain, "extract", lambda project, cells, folder:
                        {cell: folder / f"{cell}.spice" for cell in cells})
    monkeypatch.setattr(chain, "run", lambda *args: made)
    assert cli.main(["chain", "opl_nor3_1", "--separation", "28.5", "--corner", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "floor_v = 0.6690" in lines
    assert "floor_set_by = a_b_c, y9" in lines


# ---- help examples ----------------------------------------------------------

def help_text(verb, capsys):
    with pytest.raises(SystemExit):
        cli.main([verb, "--help"])
    return capsys.readouterr().out


@pytest.mark.parametrize("verb", ["build", "update", "phasegen", "block", "variant", "chain"])
def test_every_example_in_a_help_text_is_listed(capsys, verb):
    text = help_text(verb, capsys)
    shown = [line.strip().removeprefix(f"{cli.PROG} ") for line in text.splitlines()
             if line.startswith(f"  {cli.PROG} ")]
    assert shown == cli.EXAMPLES.get(verb, [])
    prose = "\n".join(line for line in text.splitlines() if not line.startswith(f"  {cli.PROG} "))
    assert not re.findall(r"\b[\w.]+=[\d.]", prose), prose


@pytest.fixture(scope="module")
def example_project(tmp_path_factory):
    """A copy of the project's committed files, built as `make views` builds it."""
    root = tmp_path_factory.mktemp("examples")
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.splitlines()
    for name in listed:
        if name.startswith("tests/") or not (ROOT / name).is_file():
            continue
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(root)
        assert cli.main(["build"]) == 0
    return root


EXAMPLES = [(verb, line) for verb, lines in cli.EXAMPLES.items() for line in lines]


@pytest.mark.parametrize("verb, line", EXAMPLES, ids=[line for _, line in EXAMPLES])
def test_every_example_in_a_help_text_runs(example_project, monkeypatch, capsys, verb, line):
    monkeypatch.chdir(example_project)
    status = cli.main(line.split())
    out, err = capsys.readouterr()
    assert (status, err) == (0, ""), err
    if verb == "variant":
        for path in out.splitlines():
            assert (example_project / path).is_file(), path
    else:
        assert re.search(r"^floor_v = 0\.\d+$", out, re.M), out


def test_variant_help_names_the_folder_of_its_first_example():
    cell, *sizes = cli.EXAMPLES["variant"][0].split()[1:]
    ((_, request),) = variants.expand(cell, sizes)
    (variant,) = variants.check([(cell, request)])
    assert variant.folder.as_posix() == cli.EXAMPLE_FOLDER
