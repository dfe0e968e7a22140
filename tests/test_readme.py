# ---------------------------------------------------------------------------
# test_readme.py : commands and names that the README gives
# ---------------------------------------------------------------------------

import copy
import re
import subprocess
from pathlib import Path

import pytest

from edge_predict_sizer import bounds, cells, circuit, phasegen, variants

ROOT   = Path(__file__).resolve().parent.parent
README = (ROOT / "README.md").read_text()
CODE   = re.findall(r"`([^`\n]+)`", README)


def target_table():
    rows = re.findall(r"^\| `(?:make )?(\w[\w-]*)` +\|", README, flags=re.M)
    assert rows, "README has no target table"
    return set(rows)


def test_command_is_given_in_a_form_that_runs():
    bare = [span for span in CODE if re.match(r"(time )?edge-predict-sizer\b", span)]
    assert bare == [], "edge-predict-sizer is not on PATH after the set-up commands"
    given = [span for span in CODE if ".venv/bin/edge-predict-sizer" in span]
    assert given
    result = subprocess.run([ROOT / ".venv/bin/edge-predict-sizer", "--help"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for span in given:
        verb = span.split(".venv/bin/edge-predict-sizer", 1)[1].split()[0]
        assert verb == "VERB" or verb in result.stdout, span


def test_every_make_target_cited_is_listed():
    phony = re.search(r"^\.PHONY:(.*)$", (ROOT / "Makefile").read_text(), flags=re.M)
    cited = {span.split()[1] for span in CODE
             if re.match(r"make [a-z]", span) and "=" not in span.split()[1]}
    assert cited
    listed = target_table()
    assert sorted(cited - listed) == []
    assert sorted(cited - set(phony.group(1).split())) == []


def test_variant_name_example():
    examples = re.findall(r"`(\w+=[\d.]+(?: \w+=[\d.]+)*)` gives (\w[\w.]*)", README)
    assert examples, "README gives no example of a variant's folder name"
    for given, name in examples:
        sizes = {key: float(value) for key, value in (item.split("=") for item in given.split())}
        assert variants.name("opl_nand2_1", sizes) == name


def section(heading):
    """Text of the README from the heading to the next heading."""
    start = README.index(f"\n{heading}\n")
    end = README.find("\n#", start + len(heading) + 2)
    return README[start:end if end >= 0 else len(README)]


def test_phase_tuner_holds_the_goals_within_1_percent_and_gives_the_spread_it_leaves():
    """The tuner moves each tt goal off the target by half the gap's ss error, so only the
    goals are met within 1%; the README gives the spread of the gaps from a run."""
    text = " ".join(section("### 1.1 Phase generator").split())
    sentences = re.split(r"(?<=\.) (?=[A-Z`])", text)
    tolerance = [s for s in sentences if "1% of the separation" in s]
    assert tolerance and all("of its goal" in s for s in tolerance), tolerance
    assert any("half" in s and "goal" in s and "relative error at ss" in s for s in sentences)

    entry = circuit.load_sizes(circuit.SIZES_FILE)[phasegen.NAME]
    tt, ss = entry["separation_tt_ps"], entry["separation_ss_ps"]
    run = re.search(r"`\.venv/bin/edge-predict-sizer phasegen --extracted \S+` aimed .*? "
                    r"expected tt gaps of ([\d.]+) to ([\d.]+) ps, from ([\d.]+) ps \(([\d.]+)%\) "
                    r"under to ([\d.]+) ps \(([\d.]+)%\) over the ([\d.]+) ps target\. "
                    r"Its ss gaps were ([\d.]+) to ([\d.]+) ps, from ([\d.]+)% under to ([\d.]+)% "
                    r"over their mean of ([\d.]+) ps, and from ([\d.]+)% under to ([\d.]+)% over "
                    r"the ([\d.]+) ps ss target\.", text)
    assert run, "section 1.1 gives no tt and ss gaps from a run of the tuner"
    low, high, under, under_pct, over, over_pct, target = map(float, run.groups()[:7])
    slow, shigh, mean_under, mean_over, mean, ss_under, ss_over, ss_target = \
        map(float, run.groups()[7:])
    assert (target, ss_target) == (tt, ss)
    assert (under, over) == pytest.approx((target - low, high - target), abs=0.051)
    assert (under_pct, over_pct) == pytest.approx((100 * under / target, 100 * over / target),
                                                  abs=0.051)
    assert (mean_under, mean_over) == pytest.approx(
        (100 * (mean - slow) / mean, 100 * (shigh - mean) / mean), abs=0.051)
    assert (ss_under, ss_over) == pytest.approx(
        (100 * (ss - slow) / ss, 100 * (shigh - ss) / ss), abs=0.051)


def test_range_table_gives_the_ranges_that_are_checked():
    text = section("### 1.6 Ranges")
    for phrase in (f"at most {bounds.SEPARATION_MAX_PS:g} ps",
                   f"0 to {bounds.SEPARATION_MAX_PS:g} ps",
                   f"at most {bounds.PIN_CAP_MAX_FF:g} fF", f"0 to {bounds.LOAD_MAX_FF:g} fF",
                   f"{bounds.LOAD_MAX_FF:g} fF over pin_cap_ff",
                   f"at most {bounds.DELAY_MAX_PS:g} ps", f"at most {bounds.EDGE_MAX_PS:g} ps",
                   f"0 to {bounds.SIDE_LOADS_MAX}", f"1 to {bounds.WORKERS_MAX}",
                   f"{bounds.KIT_FO4_SLOW_PS:g} ps", f"1 to {phasegen.PHASES}"):
        assert phrase in text, phrase


def test_stage_size_examples_draw():
    examples = re.findall(r"\b([A-Z]\d)\.(wn|wp|fingers)=([\d.]+)", README)
    assert examples
    data = circuit.load_sizes(circuit.SIZES_FILE)
    for stage, key, value in examples:
        changed = copy.deepcopy(data)
        changed[phasegen.NAME]["stages"][stage][key] = int(value) if key == "fingers" \
            else float(value)
        cells.load([phasegen.NAME], "README example", changed)
