# ---------------------------------------------------------------------------
# test_widthscan.py : width scan, listed misses and its report
# ---------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from edge_predict_sizer import cells, circuit, kit, layout, widthscan
from edge_predict_sizer.widthscan import Miss, ScanError

CASES   = Path(__file__).parent / "cases"
ROOT    = Path(__file__).resolve().parents[1]
COLUMNS = ["0.5", "0.75", "1", "1.25", "1.5", "1.75", "2", "2.25", "2.5", "2.75", "3", "3.25",
           "3.5", "3.75", "4"]


def miss(lo, hi, row="plan:layout:inv_narrow", cell="opl_inv_1", key="wn"):
    return Miss(row, cell, key, lo, hi)


# ---- points ---------------------------------------------------------------

# opl_nor3_1: kit nMOS 0.77 um, so 0.385 falls between grid points
@pytest.mark.parametrize("key, first, last, count", [
    ("wn",    0.39, 3.08, 270),
    ("wfoot", 0.39, 3.08, 270),
    ("wp",    0.56, 4.48, 393),
    ("wpre",  0.56, 4.48, 393),
    ("all",   0.5,  4.0,  351),
])
def test_first_and_last_points(key, first, last, count):
    found = widthscan.points("opl_nor3_1", key)
    assert len(found) == count
    assert found[0][0] == first and found[-1][0] == last
    if key != "all":
        assert found[0][1] == {key: first} and found[-1][1] == {key: last}


def test_points_end_on_the_limits():
    # opl_inv_1: 0.37 and 2.96 lie on the grid
    found = widthscan.points("opl_inv_1", "wn")
    assert (found[0][0], found[-1][0]) == (0.37, 2.96)


def test_points_on_a_coarse_step():
    assert [value for value, _ in widthscan.points("opl_inv_1", "wn", step=0.5)] == \
        [0.5, 1.0, 1.5, 2.0, 2.5]


def test_all_at_one_multiple_is_the_kit():
    given = dict(widthscan.points("opl_nor3_1", "all"))
    assert given[1.0] == {"wn": 0.77, "wp": 1.12, "wfoot": 0.77, "wpre": 1.12}


def test_all_snaps_each_key():
    # 0.51 * 0.77 = 0.3927 and 0.51 * 1.12 = 0.5712
    given = dict(widthscan.points("opl_nor3_1", "all"))
    assert given[0.51] == {"wn": 0.395, "wp": 0.57, "wfoot": 0.395, "wpre": 0.57}
    for multiple, sizes in given.items():
        assert sizes["wn"] == layout.snap(multiple * 0.77)
        assert sizes["wp"] == layout.snap(multiple * 1.12)


# ---- listed misses --------------------------------------------------------

def test_two_listed_misses():
    assert widthscan.read_misses(CASES / "widthscan_two.txt") == [
        Miss("plan:layout:inv_narrow", "opl_inv_1", "wn", 0.965, 1.15),
        Miss("plan:layout:a22oi_all", "opl_a22oi_1", "all", 1.3, 4.0),
    ]


def test_range_of_one_point(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:layout:inv_narrow       opl_inv_1 wn 1.15 to 1.15 um: one point\n")
    assert widthscan.read_misses(path) == [miss(1.15, 1.15)]


def test_project_pending_list_reads():
    misses = widthscan.read_misses(ROOT / "signoff" / "pending")
    assert all(m.row.startswith("plan:layout:") for m in misses)


@pytest.mark.parametrize("case, message", [
    ("widthscan_no_range.txt",    r"widthscan_no_range\.txt:3: plan:layout:inv_narrow names no "
                                  r"range; it must begin 'CELL KEY FROM to TO um'"),
    ("widthscan_unknown_key.txt", r"widthscan_unknown_key\.txt:2: plan:layout:inv_narrow names no range"),
    ("widthscan_all_in_um.txt",   r"widthscan_all_in_um\.txt:2: plan:layout:a22oi_all gives all in um"),
    ("widthscan_wn_in_times.txt", r"widthscan_wn_in_times\.txt:2: plan:layout:inv_narrow gives wn in times"),
    ("widthscan_reversed.txt",    r"widthscan_reversed\.txt:2: plan:layout:inv_narrow runs from "
                                  r"1\.16 down to 1\.15"),
    ("widthscan_nokit_cell.txt",  r"widthscan_nokit_cell\.txt:2: plan:layout:nokit names "
                                  r"opl_nokit_1, which the scan does not cover"),
])
def test_garbled_pending_list(case, message):
    with pytest.raises(ScanError, match=message):
        widthscan.read_misses(CASES / case)


def test_missing_pending_list(tmp_path):
    with pytest.raises(ScanError, match=r"cannot read .*absent: "):
        widthscan.read_misses(tmp_path / "absent")


@pytest.mark.parametrize("cell, key, value, covered", [
    ("opl_inv_1",   "wn", 1.0,  True),
    ("opl_inv_1",   "wn", 1.5,  True),
    ("opl_inv_1",   "wn", 0.99, False),
    ("opl_inv_1",   "wn", 1.51, False),
    ("opl_inv_1",   "wp", 1.2,  False),
    ("opl_nand2_1", "wn", 1.2,  False),
])
def test_miss_covers(cell, key, value, covered):
    assert miss(1.0, 1.5).covers(cell, key, value) is covered


# ---- judging the scan -----------------------------------------------------

def test_failing_point_inside_a_miss():
    listed = miss(1.0, 1.5)
    found = [(0.99, 4), (1.0, "too narrow"), (1.5, "too narrow"), (1.51, 4)]
    assert widthscan.judge([("opl_inv_1", "wn", found)], [listed]) == []
    assert listed.hits == [1.0, 1.5]


@pytest.mark.parametrize("value", [0.99, 1.51])
def test_failing_point_just_outside_a_miss(value):
    found = [(1.0, "too narrow"), (value, "too wide")]
    faults = widthscan.judge([("opl_inv_1", "wn", found)], [miss(1.0, 1.5)])
    assert faults == [f"opl_inv_1 wn {value:g} to {value:g}: too wide"]


def test_failing_run_is_one_fault():
    found = [(1.99, 4), (2.0, "first"), (2.01, "second"), (2.02, "third"), (2.03, 5)]
    assert widthscan.judge([("opl_inv_1", "wn", found)], []) == ["opl_inv_1 wn 2 to 2.02: first"]


def test_failing_run_names_its_least_point():
    found = [(2.02, "third"), (2.01, "second"), (2.0, "first")]
    assert widthscan.judge([("opl_inv_1", "wn", found)], []) == ["opl_inv_1 wn 2 to 2.02: first"]


def test_miss_that_draws_must_be_removed():
    faults = widthscan.judge([("opl_inv_1", "wn", [(1.0, 4), (1.5, 4)])], [miss(1.0, 1.5)])
    assert faults == ["plan:layout:inv_narrow: every point of opl_inv_1 wn 1 to 1.5 draws, "
                      "so the row must be removed"]


@pytest.mark.parametrize("cell, key", [("opl_inv_1", "wn"), ("opl_nand2_1", "wp")])
def test_miss_of_a_pair_not_scanned(cell, key):
    results = [("opl_inv_1", "wp", [(1.0, 4), (1.5, 4)])]
    assert widthscan.judge(results, [miss(1.0, 1.5, cell=cell, key=key)]) == []


def test_two_misses_in_both_orders():
    found = [(1.0, "narrow"), (1.1, "narrow"), (1.2, 4), (1.3, 4)]
    results = [("opl_inv_1", "wn", found)]
    forward = widthscan.judge(results, [miss(1.0, 1.1, row="plan:layout:a"),
                                        miss(1.2, 1.3, row="plan:layout:b")])
    backward = widthscan.judge(results, [miss(1.2, 1.3, row="plan:layout:b"),
                                         miss(1.0, 1.1, row="plan:layout:a")])
    assert forward == backward == ["plan:layout:b: every point of opl_inv_1 wn 1.2 to 1.3 draws, "
                                   "so the row must be removed"]


def test_overlapping_misses_in_both_orders():
    found = [(1.0, "narrow"), (1.01, "narrow"), (1.02, "narrow"), (1.03, 4)]
    results = [("opl_inv_1", "wn", found)]
    forward = widthscan.judge(results, [miss(1.0, 1.02, row="plan:layout:a"),
                                        miss(1.01, 1.05, row="plan:layout:b")])
    backward = widthscan.judge(results, [miss(1.01, 1.05, row="plan:layout:b"),
                                         miss(1.0, 1.02, row="plan:layout:a")])
    assert forward == backward == []


# ---- runs -----------------------------------------------------------------

def test_runs_of_unsorted_values():
    assert widthscan.ranges([1.02, 1.0, 1.01]) == [(1.0, 1.02)]


def test_gap_of_one_point_splits():
    assert widthscan.ranges([1.0, 1.02]) == [(1.0, 1.0), (1.02, 1.02)]


def test_single_points_and_none():
    assert widthscan.ranges([0.5, 2.0, 0.7]) == [(0.5, 0.5), (0.7, 0.7), (2.0, 2.0)]
    assert widthscan.ranges([]) == []


def test_runs_on_a_coarse_step():
    assert widthscan.ranges([2.0, 0.5, 1.0], step=0.5) == [(0.5, 1.0), (2.0, 2.0)]


# ---- table ----------------------------------------------------------------

def cells_of(line):
    return [text.strip() for text in line.strip("|").split("|")]


def test_table_header():
    head, rule = widthscan.table([])
    assert cells_of(head) == ["cell", "key", "drawn", *COLUMNS]
    assert rule == "|" + "---|" * 18


@pytest.mark.parametrize("order", [1, -1])
def test_wn_at_one_multiple_is_the_kit_width(order):
    found = [(0.76, 5), (0.77, 7), (0.78, 5)][::order]
    _, _, row = widthscan.table([("opl_nor3_1", "wn", found)])
    assert cells_of(row) == ["opl_nor3_1", "wn", "3 of 3", "5", "5", "7", *["5"] * 12]


def test_point_that_does_not_draw():
    found = [(0.74, "too narrow"), (1.48, 6)]
    _, _, row = widthscan.table([("opl_inv_1", "wn", found)])
    values = dict(zip(COLUMNS, cells_of(row)[3:]))
    assert cells_of(row)[2] == "1 of 2"
    assert (values["1"], values["2"]) == ("-", "6")


def test_all_row_by_multiple():
    found = [(1.0, 4), (1.25, "too wide"), (4.0, 11)]
    _, _, row = widthscan.table([("opl_inv_1", "all", found)])
    values = dict(zip(COLUMNS, cells_of(row)[3:]))
    assert (values["1"], values["1.25"], values["4"]) == ("4", "-", "11")


# ---- row template ---------------------------------------------------------

@pytest.fixture(scope="module")
def drawing():
    cell = cells.logic(cells.load()[0])[0]
    assert cell.name == "opl_inv_1"
    return layout.draw(cell)


def widened(drawing, width):
    """The drawing with every shape that ends on its right side stretched to width."""
    shapes = [(*s[:4], width, s[5]) if s[4] == drawing.width else s for s in drawing.shapes]
    return replace(drawing, width=width, shapes=shapes)


def test_drawing_keeps_the_template(drawing):
    assert widthscan.template_faults(drawing) == []


def test_height(drawing):
    assert widthscan.template_faults(replace(drawing, height=3.785)) == ["height 3.785 um, not 3.78"]


def test_width_of_whole_sites(drawing):
    assert widthscan.template_faults(widened(drawing, 2.4)) == []
    assert widthscan.template_faults(widened(drawing, 1.925)) == \
        ["width 1.925 um is not a whole number of 0.48 um sites"]


def test_no_width(drawing):
    faults = widthscan.template_faults(replace(drawing, width=0.0, shapes=[]))
    assert faults[0] == "width 0 um is not a whole number of 0.48 um sites"


def test_no_boundary(drawing):
    shapes = [s for s in drawing.shapes if s[1] != "prBoundary"]
    assert widthscan.template_faults(replace(drawing, shapes=shapes)) == \
        ["no prBoundary over the whole cell"]


def test_no_vss_rail(drawing):
    rail = ("VSS", "Metal1", 0.0, -0.22, 1.92, 0.22)
    shapes = [s for s in drawing.shapes if s != rail]
    assert len(shapes) == len(drawing.shapes) - 1
    assert widthscan.template_faults(replace(drawing, shapes=shapes)) == \
        ["no full-width VSS rail at y = 0"]


def test_short_vdd_rail(drawing):
    rail = ("VDD", "Metal1", 0.0, 3.56, 1.92, 4.0)
    shapes = [(*s[:4], 1.915, s[5]) if s == rail else s for s in drawing.shapes]
    assert widthscan.template_faults(replace(drawing, shapes=shapes)) == \
        ["no full-width VDD rail at y = 3.78"]


@pytest.mark.parametrize("left, faults", [
    (0.09,  []),
    (0.085, ["CLK Metal1 at x = 0.085 is 0.085 um from the left side"]),
])
def test_signal_metal_near_the_left_side(drawing, left, faults):
    pad = next(s for s in drawing.shapes if s[:2] == ("CLK", "Metal1"))
    moved = (*pad[:2], left, pad[3], round(left + pad[4] - pad[2], 3), pad[5])
    shapes = [moved if s == pad else s for s in drawing.shapes]
    assert widthscan.template_faults(replace(drawing, shapes=shapes)) == faults


# ---- drawing one point ----------------------------------------------------

@pytest.fixture(scope="module")
def inverter():
    return circuit.cell_sizes(circuit.load_sizes(), "opl_inv_1"), kit.load_rules()


def test_own_sizes_draw(inverter):
    base, rules = inverter
    assert widthscan.draw_point("opl_inv_1", base, {}, rules) == 4
    assert widthscan.draw_point("opl_inv_1", base, dict(base), rules) == 4


@pytest.mark.parametrize("wn, reason", [
    (0.7425, "opl_inv_1.wn = 0.7425 um is off the 0.005 um drawing grid"),
    (0.2,    "opl_inv_1.wn = 0.2 um is narrower than the 0.3 um that holds a diffusion contact"),
])
def test_point_that_cannot_be_drawn(inverter, wn, reason):
    base, rules = inverter
    outcome = widthscan.draw_point("opl_inv_1", base, {"wn": wn}, rules)
    assert isinstance(outcome, str) and reason in outcome


def test_template_faults_are_the_reason(inverter, monkeypatch):
    base, rules = inverter
    monkeypatch.setattr(widthscan, "template_faults", lambda drawing: ["first", "second"])
    assert widthscan.draw_point("opl_inv_1", base, {}, rules) == "first; second"


# ---- scan -----------------------------------------------------------------

def test_scan_of_one_key():
    [(cell, key, found)] = widthscan.scan(["opl_inv_1"], ["wn"], workers=1, step=0.5)
    assert (cell, key) == ("opl_inv_1", "wn")
    assert [value for value, _ in found] == [0.5, 1.0, 1.5, 2.0, 2.5]
    assert all(isinstance(outcome, int) for _, outcome in found)


def test_scan_of_a_cell_not_covered():
    with pytest.raises(ScanError, match="no logic cell opl_nokit_1"):
        widthscan.scan(["opl_nokit_1"], ["wn"], workers=1, step=0.5)


def test_scan_of_an_unknown_key():
    with pytest.raises(ScanError, match="no size key wq"):
        widthscan.scan(["opl_inv_1"], ["wq"], workers=1, step=0.5)


# ---- command --------------------------------------------------------------

@pytest.fixture
def scanned(monkeypatch):
    """Stands in for the scan; tests set calls["results"] to what it returns."""
    calls = {"results": []}

    def scan(names, keys, workers, sizes_path=None):
        calls["args"] = (names, keys, workers)
        return calls["results"]

    monkeypatch.setattr(widthscan, "scan", scan)
    return calls


@pytest.fixture
def empty(tmp_path):
    path = tmp_path / "pending"
    path.write_text("")
    return path


def test_garbled_pending_list_on_command_line(scanned, capsys):
    assert widthscan.main(["--pending", str(CASES / "widthscan_no_range.txt")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: ") and "widthscan_no_range.txt:3:" in err
    assert "args" not in scanned


def test_fault_fails_the_command(scanned, empty, capsys):
    scanned["results"] = [("opl_inv_1", "wn", [(0.5, 4), (0.51, "too narrow"), (0.52, 4)])]
    assert widthscan.main(["--pending", str(empty)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "fault: opl_inv_1 wn 0.51 to 0.51: too narrow" in out
    assert out[-1] == "width scan: 2 of 3 points drawn, 1 faults"
    assert scanned["args"] == (None, list(widthscan.KEYS), None)


def test_all_drawn_passes(scanned, empty, capsys):
    scanned["results"] = [("opl_inv_1", "wn", [(0.5, 4), (0.51, 4)])]
    assert widthscan.main(["--pending", str(empty)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert not any(line.startswith("fault:") for line in out)
    assert out[-1] == "width scan: 2 of 2 points drawn, 0 faults"


def test_listed_miss_passes(scanned, tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("plan:layout:inv_narrow       opl_inv_1 wn 0.51 to 0.52 um: too narrow\n")
    scanned["results"] = [("opl_inv_1", "wn", [(0.5, 4), (0.51, "too narrow"), (0.52, "too narrow")])]
    assert widthscan.main(["--pending", str(path), "--cells", "opl_inv_1", "--keys", "wn"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "listed miss plan:layout:inv_narrow: 2 points do not draw (0.51 to 0.52)" in out
    assert out[-1] == "width scan: 1 of 3 points drawn, 0 faults"
    assert scanned["args"] == (["opl_inv_1"], ["wn"], None)


def test_one_worker(scanned, empty):
    assert widthscan.main(["--pending", str(empty), "--workers", "1"]) == 0
    assert scanned["args"][2] == 1


@pytest.mark.parametrize("count", ["0", "65"])
def test_worker_counts_past_the_range_refused(scanned, empty, capsys, count):
    with pytest.raises(SystemExit):
        widthscan.main(["--pending", str(empty), "--workers", count])
    assert f"--workers must lie between 1 and 64, not {count}" in capsys.readouterr().err
    assert "args" not in scanned


def test_cell_not_covered_on_command_line(empty, capsys):
    assert widthscan.main(["--pending", str(empty), "--cells", "opl_nokit_1"]) == 2
    assert capsys.readouterr().err.startswith("error: no logic cell opl_nokit_1")


@pytest.mark.parametrize("case", ["sizes_inf_width.toml", "sizes_nan_width.toml"])
def test_sizes_file_with_a_width_that_is_not_finite(case, capsys):
    assert widthscan.main(["--sizes", str(CASES / case), "--cells", "opl_nand2_1",
                           "--keys", "wn", "--workers", "1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("error: ") and "must be a positive width" in err[0]
