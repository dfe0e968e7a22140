# ---------------------------------------------------------------------------
# test_readme.py : commands and names that the README gives
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from edge_predict_sizer import variants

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
