# ---------------------------------------------------------------------------
# test_cli.py : verbs check the sizes file first and describe themselves
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from edge_predict_sizer import block, circuit, cli, phasesize, variants, views

CASES     = Path(__file__).parent / "cases"
ZERO      = CASES / "sizes_stage_zero_fingers.toml"
COMMITTED = circuit.SIZES_FILE

VERBS = {
    "build":     ["build", "--sizes", str(ZERO)],
    "phasegen":  ["phasegen", "--sizes", str(ZERO)],
    "extracted": ["phasegen", "--sizes", str(ZERO), "--extracted", "none.spice"],
    "block":     ["block"],
    "variant":   ["variant", "opl_inv_1", "wn=0.8", "--sizes", str(ZERO)],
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
                   f"number, not 0"]
    assert not (guarded / "build").exists()


STAGES = "L1, D1, E1, F1, L2, D2, E2, F2, L3, D3, E3, F3"


@pytest.mark.parametrize("case, message", [
    ("sizes_stage_misnamed.toml", f"opl_phasegen.stages has no stage G3 and lacks F3 "
                                  f"(stages: {STAGES})"),
    ("sizes_stage_missing.toml", f"opl_phasegen.stages lacks D2 (stages: {STAGES})"),
    ("sizes_stage_text_width.toml", "opl_phasegen.stages.E2.wn must be a number, not '0.440'"),
    ("sizes_stage_zero_fingers.toml", "opl_phasegen.stages.F3.fingers must be a positive even "
                                      "number, not 0"),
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


@pytest.mark.parametrize("verb", ["build", "phasegen", "block", "variant"])
def test_help_says_in_two_sentences_what_each_verb_reads_and_writes(capsys, verb):
    text = description(verb, capsys)
    assert 1 <= len(re.findall(r"\.(?:\s|$)", text)) <= 2, text
    assert "sizes" in text, text
    assert "build/" in text or "--out" in text, text


@pytest.mark.parametrize("verb", ["build", "phasegen", "block", "variant", "update"])
def test_every_verb_has_a_description(capsys, verb):
    assert description(verb, capsys)
