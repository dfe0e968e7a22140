# ---------------------------------------------------------------------------
# test_wirecheck.py : routed chain stage wire against the chain decks
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from edge_predict_sizer import block, circuit, wirecheck
from edge_predict_sizer.wirecheck import WireCheckError

CASES     = Path(__file__).parent / "cases"
SIZES     = CASES / "wirecheck_sizes.toml"
COMMITTED = 3.0                 # fF, wire_cap_ff of SIZES
NETS      = wirecheck.stage_nets()


def spef(tmp_path, caps, garble=None):
    """SPEF of the chain stage nets with the given total capacitance in fF each."""
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "opl_chains"', "*DELIMITER :",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    for name, cap in caps.items():
        tag, level = name.rsplit("_n", 1)
        lines += [f"*D_NET {name} {cap}", "*CONN", f"*I {tag}_s{level}:Y O",
                  f"*I {tag}_s{int(level) + 1}:A I", "*CAP", f"1 {tag}_s{level}:Y {cap}",
                  "*END", ""]
    text = "\n".join(lines)
    if garble:
        text = text.replace(*garble, 1)
    path = tmp_path / "block.spef"
    path.write_text(text)
    return path


def even(value):
    return {name: value for name in NETS}


def run(capsys, *argv):
    code = wirecheck.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


# ---- nets -----------------------------------------------------------------

def test_stage_nets_lie_between_two_stages():
    assert len(NETS) == len(block.CHAIN_CELLS) * (block.LEVELS - 1) == 20
    assert NETS[:5] == ["inv_n1", "inv_n2", "inv_n3", "inv_n4", "inv_n5"]
    assert not any(name.endswith(("_n0", f"_n{block.LEVELS}")) for name in NETS)


def test_case_sizes():
    assert circuit.chain_wire(circuit.load_sizes(SIZES), SIZES)[0] == COMMITTED


# ---- limit ----------------------------------------------------------------

@pytest.mark.parametrize("fresh", [3.0, 3.299, 2.701, 3.3, 2.7])
def test_within_the_limit_passes(tmp_path, capsys, fresh):
    code, out, err = run(capsys, spef(tmp_path, even(fresh)), "--sizes", SIZES)
    assert (code, err) == (0, [])
    assert out[-1].startswith("pass:")


@pytest.mark.parametrize("fresh, words", [(3.301, "10.03% above"), (2.699, "10.03% below")])
def test_just_past_the_limit_fails(tmp_path, capsys, fresh, words):
    code, out, err = run(capsys, spef(tmp_path, even(fresh)), "--sizes", SIZES)
    assert (code, err) == (1, [])
    assert out[-1].startswith("fail:") and words in out[-1]


@pytest.mark.parametrize("low, high", [(1.0, 5.0), (5.0, 1.0)])
def test_mean_of_unequal_nets(tmp_path, capsys, low, high):
    # half the nets at each value: the mean passes, either extreme alone would fail
    caps = {name: low if index % 2 else high for index, name in enumerate(NETS)}
    by_net, verdict = wirecheck.check(spef(tmp_path, caps), SIZES)
    assert list(by_net) == NETS
    assert verdict.fresh_ff == pytest.approx(3.0) and verdict.passed


def test_compare_at_the_ends():
    assert wirecheck.compare(3.3, 3.0).passed
    assert wirecheck.compare(2.7, 3.0).passed
    assert not wirecheck.compare(3.3 + 1e-6, 3.0).passed
    assert not wirecheck.compare(2.7 - 1e-6, 3.0).passed


# ---- inputs that stop the check -------------------------------------------

def test_missing_net(tmp_path, capsys):
    caps = even(3.0)
    del caps["nor3_n5"]
    code, out, err = run(capsys, spef(tmp_path, caps), "--sizes", SIZES)
    assert (code, out) == (2, [])
    assert err == ["error: the parasitics hold no net nor3_n5"]


@pytest.mark.parametrize("garble, words", [
    (("*D_NET inv_n2 3.0", "*D_NET inv_n2 3..0"), "cannot read '*D_NET inv_n2 3..0'"),
    (("1 nand2_s3:Y 3.0", "1 nand2_s3:Y 3.0x"), "cannot read '1 nand2_s3:Y 3.0x'"),
    (("*C_UNIT 1 FF", "*C_UNIT 1 XF"), "the unit must be"),
])
def test_garbled_spef(tmp_path, capsys, garble, words):
    code, out, err = run(capsys, spef(tmp_path, even(3.0), garble), "--sizes", SIZES)
    assert (code, out) == (2, [])
    assert len(err) == 1 and words in err[0] and "block.spef line" in err[0]


def test_empty_or_absent_spef(tmp_path, capsys):
    (tmp_path / "empty.spef").write_text("")
    for path, words in ((tmp_path / "empty.spef", "the file is empty"),
                        (tmp_path / "none.spef", "not found")):
        code, out, err = run(capsys, path, "--sizes", SIZES)
        assert (code, out) == (2, []) and words in err[0]


@pytest.mark.parametrize("table, words", [
    ("", "has no [chain] table"),
    ("[chain]\nrun = 'x'\n", "chain.wire_cap_ff must be a finite number, not None"),
    ("[chain]\nwire_cap_ff = 0\nrun = 'x'\n", "chain.wire_cap_ff is 0 fF"),
    ("[chain]\nwire_cap_ff = 'nan'\nrun = 'x'\n", "must be a finite number"),
    ("[chain]\nwire_cap_ff = 3.0\n", "chain.run must name the run"),
    ("[chain]\nwire_cap_ff = 3.0\nrun = 'x'\nwire = 1\n", "unknown key 'wire'"),
])
def test_sizes_without_a_usable_wire(tmp_path, capsys, table, words):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(f'kit = "ihp-sg13g2"\n{table}')
    code, out, err = run(capsys, spef(tmp_path, even(3.0)), "--sizes", sizes)
    assert (code, out) == (2, [])
    assert len(err) == 1 and words in err[0]
