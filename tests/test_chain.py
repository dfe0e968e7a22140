# ---------------------------------------------------------------------------
# test_chain.py : ten-stage chain bench, deck and waveform reader
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from edge_predict_sizer import chain, circuit, phasegen
from edge_predict_sizer.chain import ChainError

PROJECT  = Path(__file__).parents[1]
CASES    = PROJECT / "tests" / "cases"
FIXTURES = PROJECT / "tests" / "fixtures"
VDD      = 1.2
GRID     = range(0, 2001, 10)    # ps
START    = 600                   # ps, the chain input crosses half VDD
SEP      = 30                    # ps between clock rises
WIDTH    = 600                   # ps, clock high time
EDGES    = {"rise": 82.3, "fall": 65.8}


# ---- made-up waveforms ----------------------------------------------------

def pwl(points):
    """Samples on GRID of a piecewise linear wave given as (ps, V) corners."""
    samples = []
    for moment in GRID:
        value = points[-1][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                value = v0 + (moment - t0) / (t1 - t0) * (v1 - v0)
                break
        samples.append(value)
    return samples


def fall_and_back(cross, back):
    return pwl([(0, VDD), (cross - 10, VDD), (cross + 10, 0.0), (back + 10, 0.0),
                (back + 30, VDD), (GRID[-1], VDD)])


def dip(low, at):
    return pwl([(0, VDD), (at - 20, VDD), (at, low), (at + 20, VDD), (GRID[-1], VDD)])


def waves(cell, dips=None, replace=None):
    """Columns of a chain that evaluates cleanly; dips maps a node to (V, ps)."""
    columns = {}
    for index, pattern in enumerate(chain.patterns(cell)):
        p = f"p{index}"
        columns[f"v({p}_y0)"] = pwl([(0, VDD), (START - 10, VDD), (START + 10, 0.0),
                                     (GRID[-1], 0.0)])
        for level in chain.levels():
            rise, fall = START + (level - 1) * SEP, START + WIDTH + (level - 1) * SEP
            columns[f"v({p}_clk{level})"] = pwl([(0, 0.0), (rise - 10, 0.0), (rise + 10, VDD),
                                                 (fall - 10, VDD), (fall + 10, 0.0),
                                                 (GRID[-1], 0.0)])
            columns[f"i(vclk{level}_{p})"] = [0.0] * len(GRID)
            sides = chain.FANOUT - len(pattern.falling)
            for node in [f"{p}_y{level}", *(f"{p}_s{level}_{k}" for k in range(1, sides + 1))]:
                if chain.stays_high(level):
                    columns[f"v({node})"] = [VDD] * len(GRID)
                else:
                    columns[f"v({node})"] = fall_and_back(START + level * SEP, fall)
        columns[f"i(vdd_{p})"] = [0.0] * len(GRID)
    for node, (low, at) in (dips or {}).items():
        columns[f"v({node})"] = dip(low, at)
    for node, samples in (replace or {}).items():
        columns[f"v({node})"] = samples
    return columns


def write(path, cell, columns):
    names = [name for name in chain.vectors(cell) if name in columns]
    rows = [" ".join(["time", *names])]
    for k, moment in enumerate(GRID):
        values = [moment * 1e-12, *(columns[name][k] for name in names)]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(tmp_path, cell, **options):
    return chain.measure(write(tmp_path / "chain.dat", cell, waves(cell, **options)), cell, VDD)


# ---- glitch floor ---------------------------------------------------------

@pytest.mark.parametrize("deep, shallow", [("p0_y1", "p0_s3_2"), ("p0_s3_2", "p0_y1")])
def test_floor_is_the_lowest_node(tmp_path, deep, shallow):
    result = figures(tmp_path, "opl_inv_1", dips={deep: (0.8, 700), shallow: (0.9, 720)})
    assert result.floor_v == pytest.approx(0.8)
    assert result.floor_node == deep


@pytest.mark.parametrize("deep, shallow", [("a", "b"), ("b", "a")])
def test_floor_is_the_lowest_pattern(tmp_path, deep, shallow):
    nodes = {"a": "p0_y3", "b": "p1_y5"}
    result = figures(tmp_path, "opl_nand2_1",
                     dips={nodes[deep]: (0.75, 800), nodes[shallow]: (0.95, 760)})
    assert result.floors_v == pytest.approx({deep: 0.75, shallow: 0.95})
    assert result.floor_v == pytest.approx(0.75)
    assert result.floor_node == nodes[deep]


@pytest.mark.parametrize("cell, node, named", [("opl_inv_1", "p0_y9", "a, y9"),
                                               ("opl_nand2_1", "p1_s9_1", "b, s9_1"),
                                               ("opl_nor3_1", "p1_y7", "a_b_c, y7")])
def test_floor_set_by_names_pattern_and_node(tmp_path, cell, node, named):
    result = figures(tmp_path, cell, dips={node: (0.7, 800)})
    assert result.floor_set_by() == named
    assert f"floor_set_by = {named}" in result.lines(set_by=True)
    assert not any(line.startswith("floor_set_by") for line in result.lines())


# ---- delay ----------------------------------------------------------------

def test_delay_is_the_recovery_of_a_dipped_stage(tmp_path):
    # stage 9 dips to 0 V at 940 ps and comes back through half VDD at 950 ps
    result = figures(tmp_path, "opl_inv_1", dips={"p0_y9": (0.0, 940)})
    assert result.delay_first_ps == pytest.approx(10 * SEP, abs=1e-3)
    assert result.delay_ps == pytest.approx(950 - START, abs=1e-3)


def test_delay_is_the_first_fall_without_a_dip(tmp_path):
    result = figures(tmp_path, "opl_inv_1")
    assert result.delay_ps == pytest.approx(10 * SEP, abs=1e-3)
    assert result.delay_first_ps == pytest.approx(result.delay_ps, abs=1e-3)


# ---- errors ---------------------------------------------------------------

def test_missing_column(tmp_path):
    columns = waves("opl_inv_1")
    del columns["v(p0_y4)"]
    with pytest.raises(ChainError, match=r"has no column v\(p0_y4\)"):
        chain.measure(write(tmp_path / "chain.dat", "opl_inv_1", columns), "opl_inv_1", VDD)


@pytest.mark.parametrize("written, read, words", [
    ("opl_nor3_1", "opl_inv_1", r"has a column v\(p1_y0\), which the chain deck of opl_inv_1 "
                                r"does not write"),
    ("opl_nand2_1", "opl_inv_1", r"has a column v\(p1_y0\)"),
    ("opl_inv_1", "opl_nand2_1", r"has no column v\(p1_y0\)"),
    ("opl_a22oi_1", "opl_nand2_1", r"has no column v\(p1_s1_3\)"),
])
def test_columns_of_another_cell(tmp_path, written, read, words):
    # opl_inv_1's columns are all among opl_nand2_1's and opl_nor3_1's
    path = write(tmp_path / "chain.dat", written, waves(written))
    with pytest.raises(ChainError, match=words):
        chain.measure(path, read, VDD)


@pytest.mark.parametrize("value, words", [("1.2x", "is not numeric"),
                                          ("nan", "holds a value that is not finite")])
def test_garbled_data(tmp_path, value, words):
    path = write(tmp_path / "chain.dat", "opl_inv_1", waves("opl_inv_1"))
    lines = path.read_text().splitlines()
    row = lines[5].split()
    row[3] = value
    lines[5] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChainError, match=f"line 6 {words}"):
        chain.measure(path, "opl_inv_1", VDD)


@pytest.mark.parametrize("cell", ["opl_inv_1", "opl_nor3_1"])
def test_netlist_without_the_cell(cell):
    with pytest.raises(ChainError, match=f"holds no .subckt {cell}"):
        chain.check_netlist(CASES / "chain_nand2_only.spice", cell)
    chain.check_netlist(CASES / "chain_nand2_only.spice", "opl_nand2_1")


def test_stage_ten_not_settled(tmp_path):
    late = pwl([(0, VDD), (890, VDD), (910, 0.3), (GRID[-1], 0.3)])
    with pytest.raises(ChainError, match=r"stage 10 is at 0\.300 V when CLK1 falls"):
        figures(tmp_path, "opl_inv_1", replace={"p0_y10": late})


@pytest.mark.parametrize("log, words", [
    ("cin_b_ff = 1.52\nDone\n", "printed no cin_a_ff"),
    ("cin_a_ff = nan\ncin_b_ff = 1.52\n", "cin_a_ff = nan, not a capacitance"),
])
def test_pin_capacitance_in_the_log(log, words):
    with pytest.raises(ChainError, match=words):
        chain.read_cin(log, "opl_nand2_1")
    assert chain.read_cin("cin_a_ff = 1.48\ncin_b_ff = 1.52\n", "opl_nand2_1") == \
        {"a": 1.48, "b": 1.52}


# ---- deck -----------------------------------------------------------------

@pytest.mark.parametrize("cell", list(chain.PATTERNS))
def test_deck_loads_every_stage_with_four_pins(cell):
    inputs = chain.spec(cell).inputs
    text = chain.deck_body(chain.Point(cell, "tt", 28.5, EDGES))
    pins, outputs, capacitors = Counter(), [], Counter()
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X"):
            nets = words[1:-1]
            assert len(nets) == len(inputs) + 4, line
            outputs.append(nets[0])
            pins.update(nets[1:1 + len(inputs)])
        elif line.startswith("CS_"):
            capacitors[words[1]] += 1

    for index, _ in enumerate(chain.patterns(cell)):
        for level in range(chain.STAGES + 1):
            assert pins[f"p{index}_y{level}"] == chain.FANOUT, f"p{index}_y{level}"

    sides = [net for net in outputs if re.fullmatch(r"p\d+_s\d+_\d+", net)]
    assert sides
    for net in sides:
        assert pins[net] == 0, net
        assert capacitors[net] == 1, net


@pytest.mark.parametrize("cell", list(chain.PATTERNS))
def test_deck_puts_the_wire_on_every_stage_output(cell):
    point = chain.Point(cell, "tt", 28.5, EDGES, wire_ff=3.67, wire_run="made-up run")
    lines = chain.deck_body(point).splitlines()
    wires = Counter(line.split()[1] for line in lines if line.startswith("CW_"))
    assert all(line.split()[2:] == ["0", "{cwire}"] for line in lines if line.startswith("CW_"))

    # stages 1 to 10 of every pattern, never a side copy or the stage-11 load
    expected = Counter(f"p{index}_y{level}" for index, _ in enumerate(chain.patterns(cell))
                       for level in range(1, chain.STAGES + 1))
    assert wires == expected
    assert ".param cwire=3.67e-15" in lines
    assert any("cwire = 3.67 fF" in line for line in lines if line.startswith("*"))
    assert "* made-up run." in lines


def test_point_and_decks_take_the_wire_of_the_sizes_file(tmp_path):
    wire_ff, run = circuit.chain_wire(circuit.load_sizes())
    point = chain.point("opl_nor3_1", "ss")
    assert (point.wire_ff, point.wire_run) == (wire_ff, run)

    params, _ = phasegen.read_params()
    decks = chain.write_decks(["opl_inv_1"], tmp_path, params, "test", wire_ff, run)
    for deck in decks:
        assert f".param cwire={wire_ff * 1e-15:.6g}" in deck.read_text().splitlines()


def test_committed_decks_carry_the_wire_of_the_sizes_file():
    wire_ff, run = circuit.chain_wire(circuit.load_sizes())
    decks = sorted((PROJECT / chain.BENCH_DIR).glob("*.sp"))
    assert len(decks) == len(chain.PATTERNS) * len(chain.CORNERS)
    for deck in decks:
        lines = deck.read_text().splitlines()
        assert f".param cwire={wire_ff * 1e-15:.6g}" in lines, deck.name
        assert f"* {run}." in lines, deck.name


@pytest.mark.parametrize("value, words", [("-1.0", "is -1 fF"), ("5000.0", "is 5000 fF"),
                                          ('"3.67"', "must be a finite number")])
def test_sizes_file_with_a_wire_out_of_range_refused(tmp_path, value, words):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(re.sub(r"(?m)^wire_cap_ff *= *\S+$", f"wire_cap_ff = {value}",
                            circuit.SIZES_FILE.read_text()))
    with pytest.raises(circuit.CircuitError, match=rf"chain\.wire_cap_ff {words}"):
        circuit.load_sizes(sizes)


def test_point_needs_the_chain_table(tmp_path):
    sizes = tmp_path / "sizes.toml"
    text = circuit.SIZES_FILE.read_text()
    sizes.write_text(text[:text.index("\n[chain]")] + "\n")
    with pytest.raises(ChainError, match=r"sizes\.toml has no \[chain\] table"):
        chain.point("opl_inv_1", "tt", sizes_path=sizes)


# ---- simulation -----------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Extracted netlists of the two simulated cells, as signoff writes them."""
    assert shutil.which("signoff"), "signoff must be on PATH"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    folder = tmp_path_factory.mktemp("extracted")

    # logs go under tmp as well, because the default folder is emptied first
    result = subprocess.run(["signoff", "extract", chain.CONFIG, "opl_nor3_1", "opl_inv_1",
                             "--to", str(folder / "netlists"), "--out", str(folder / "logs")],
                            cwd=PROJECT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: folder / "netlists" / f"{cell}.spice" for cell in ("opl_nor3_1", "opl_inv_1")}


@pytest.mark.xfail(strict=True, reason="listed miss: with the routed wire on every stage output "
                   "the one-pin side copies of pattern a glitch deeper (0.711 V) than pattern "
                   "a_b_c's wired stages (0.738 V) at tt and 28.5 ps")
def test_all_inputs_falling_give_the_lower_floor(netlists, tmp_path):
    point = chain.point("opl_nor3_1", "tt", 28.5)
    result = chain.run(point, netlists["opl_nor3_1"], tmp_path / "run")
    assert result.floors_v["a_b_c"] < result.floors_v["a"]
    assert result.floor_v == result.floors_v["a_b_c"]


def test_one_pin_side_load_gives_the_lower_side_floor(netlists, tmp_path):
    light = chain.point("opl_inv_1", "ss", 46.6)
    heavy = dataclasses.replace(light, side_load=4)
    jobs = [(point, netlists["opl_inv_1"], tmp_path / f"load_{point.side_load}")
            for point in (light, heavy)]
    light_result, heavy_result = chain.run_all(jobs, 2)
    assert light_result.floor_side_v < heavy_result.floor_side_v


def test_nor3_at_no_separation_recovers_late(netlists, tmp_path):
    point = chain.point("opl_nor3_1", "tt", 0)
    result = chain.run(point, netlists["opl_nor3_1"], tmp_path / "run")
    assert result.delays_ps["a_b_c"] >= 3 * result.firsts_ps["a_b_c"]


@pytest.mark.xfail(strict=True, raises=chain.ChainError,
                   reason="listed miss: with the phase edges that the phase bench gives today "
                          "(77.6 and 62.3 ps at tt, against 77.2 and 62.4 ps in cells/sizes.toml) "
                          "ngspice stops this run with 'Timestep too small' on vin_p1#branch as "
                          "the clocks fall at 1.839 ns, and chain.run reports p0_y2 as not back "
                          "at 95% of VDD rather than the aborted analysis")
def test_nor3_at_no_separation_runs_at_the_bench_edges(netlists, tmp_path):
    point = dataclasses.replace(chain.point("opl_nor3_1", "tt", 0),
                                edge_ps={"rise": 77.6, "fall": 62.3})
    result = chain.run(point, netlists["opl_nor3_1"], tmp_path / "run")
    assert result.delays_ps["a_b_c"] >= 3 * result.firsts_ps["a_b_c"]


# ---- runner ---------------------------------------------------------------

@pytest.mark.parametrize("workers", [0, -1, 65, math.nan, math.inf, 1.5, True])
def test_pool_refuses_a_worker_count_that_is_not_a_whole_number(workers):
    point = chain.Point("opl_inv_1", "tt", 28.5, {"rise": 82.3, "fall": 65.8})
    with pytest.raises(chain.ChainError, match="workers (must be a whole number between 1 and "
                                               "64|is -?[0-9]+; it must lie between 1 and 64)"):
        chain.run_all([(point, "none.spice", "none")], workers)


# ---- post script of the signoff bench -------------------------------------

def post(tmp_path, *args, **environment):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt",
           "PYTHONPATH": str(PROJECT), "PATH": "/usr/bin:/bin"}
    env.update(environment)
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([str(PROJECT / ".venv" / "bin" / "python"), "-m",
                           "edge_predict_sizer.chain", "post", *args],
                          cwd=PROJECT, env=env, capture_output=True, text=True)


def signoff_deck(folder, cell):
    """The cell's tt deck as signoff runs it: its own title first, no title or comments of
    the deck's, models and cells ahead and its parameters after."""
    body = chain.deck_body(chain.Point(cell, "tt", SEP, EDGES)).splitlines()[1:]
    lines = ["* run at tt, 1.2 V, 25 C", ".temp 25", ".param vdd=1.2", ".include cells.spice",
             *(line for line in body if line and not line.startswith("*") and line != ".end"),
             ".param vdd=1.2", ".end"]
    (folder / chain.SIGNOFF_DECK).write_text("\n".join(lines) + "\n")


def test_post_prints_the_figures_of_the_run(tmp_path):
    signoff_deck(tmp_path, "opl_inv_1")
    write(tmp_path / chain.DATA_FILE, "opl_inv_1", waves("opl_inv_1"))
    ran = post(tmp_path, "opl_inv_1")
    assert ran.returncode == 0, ran.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", ran.stdout, flags=re.M))
    assert float(printed["floor_v"]) == pytest.approx(VDD)
    assert float(printed["delay_ps"]) == pytest.approx(300, abs=0.01)


def test_post_prints_only_numbers_under_names(tmp_path):
    # signoff judges every value printed under a name, so the floor's node stays out
    signoff_deck(tmp_path, "opl_nand2_1")
    write(tmp_path / chain.DATA_FILE, "opl_nand2_1",
          waves("opl_nand2_1", dips={"p1_s9_1": (0.7, 800)}))
    ran = post(tmp_path, "opl_nand2_1")
    assert ran.returncode == 0, ran.stderr
    lines = ran.stdout.splitlines()
    assert "floor_v = 0.7000" in lines
    for line in lines:
        assert re.fullmatch(r"\w+ = -?\d+\.\d+", line), line


def test_post_refuses_waveforms_of_another_cell(tmp_path):
    signoff_deck(tmp_path, "opl_inv_1")
    write(tmp_path / chain.DATA_FILE, "opl_nor3_1", waves("opl_nor3_1"))
    ran = post(tmp_path, "opl_inv_1")
    assert ran.returncode == 1
    assert ran.stdout == ""
    assert ran.stderr.splitlines() == [
        f"error: opl_inv_1 at tt: {tmp_path / chain.DATA_FILE} has a column v(p1_y0), which "
        f"the chain deck of opl_inv_1 does not write"]


def test_post_refuses_the_deck_of_another_cell(tmp_path):
    # the waveforms fit opl_inv_1; the deck that signoff ran, copied from a run of chain_nor3_tt,
    # is opl_nor3_1's
    shutil.copy(FIXTURES / "chain_signoff_nor3_tt.sp", tmp_path / chain.SIGNOFF_DECK)
    write(tmp_path / chain.DATA_FILE, "opl_inv_1", waves("opl_inv_1"))
    ran = post(tmp_path, "opl_inv_1")
    assert ran.returncode == 1
    assert ran.stdout == ""
    assert ran.stderr.splitlines() == [
        f"error: opl_inv_1 at tt: {tmp_path / chain.SIGNOFF_DECK} instantiates opl_nor3_1, so it "
        f"is not the chain deck of opl_inv_1"]


@pytest.mark.parametrize("cell, code", [("opl_nor3_1", 0), ("opl_inv_1", 1)])
def test_post_on_a_run_of_chain_nor3(tmp_path, cell, code):
    shutil.copy(FIXTURES / "chain_signoff_nor3_tt.sp", tmp_path / chain.SIGNOFF_DECK)
    write(tmp_path / chain.DATA_FILE, "opl_nor3_1",
          waves("opl_nor3_1", dips={"p1_y9": (0.669, 800), "p0_y9": (0.783, 800)}))
    ran = post(tmp_path, cell)
    assert ran.returncode == code, ran.stderr
    assert ("floor_v = 0.6690" in ran.stdout.splitlines()) == (code == 0)


@pytest.mark.parametrize("deck, message", [
    (None, r"run\.sp not found"),
    ("directory", r"run\.sp can't be read: Is a directory"),
    ("", r"run\.sp instantiates no cell, so it is not a chain deck"),
    ("* run at tt, 1.2 V, 25 C\nXp0_1 p0_y1 p0_y0 p0_clk1 p0_vdd 0 opl_inv_1\n"
     "Xp0_2 p0_y2 p0_y1 p0_clk2 p0_vdd 0 opl_nor3_1\n",
     r"run\.sp instantiates opl_nor3_1, so it is not the chain deck of opl_inv_1"),
])
def test_post_needs_the_deck_of_the_cell(tmp_path, deck, message):
    if deck == "directory":
        (tmp_path / chain.SIGNOFF_DECK).mkdir()
    elif deck is not None:
        (tmp_path / chain.SIGNOFF_DECK).write_text(deck)
    write(tmp_path / chain.DATA_FILE, "opl_inv_1", waves("opl_inv_1"))
    ran = post(tmp_path, "opl_inv_1")
    assert ran.returncode == 1
    assert re.fullmatch(f"error: opl_inv_1 at tt: .*{message}\n", ran.stderr), ran.stderr


def test_post_needs_the_data_file(tmp_path):
    signoff_deck(tmp_path, "opl_inv_1")
    ran = post(tmp_path, "opl_inv_1")
    assert ran.returncode == 1
    assert re.search("opl_inv_1 at tt: .*chain.dat not found", ran.stderr), ran.stderr


@pytest.mark.parametrize("args, environment, code, message", [
    (["opl_inv_1"], {}, 1, "opl_inv_1 at tt: .*run.sp not found"),
    (["opl_inv_1"], {"SIGNOFF_DIR": None}, 1, "SIGNOFF_DIR is not set"),
    (["opl_inv_1"], {"SIGNOFF_VDD": "high"}, 1, "SIGNOFF_VDD is 'high', not a voltage"),
    (["opl_phasegen"], {}, 1, "no chain patterns for opl_phasegen"),
    ([], {}, 2, "usage"),
])
def test_post_fails_with_a_clear_message(tmp_path, args, environment, code, message):
    ran = post(tmp_path, *args, **environment)
    assert ran.returncode == code
    assert re.search(message, ran.stderr), ran.stderr


@pytest.mark.parametrize("supply", ["nan", "inf", "-1.2", "0"])
def test_post_refuses_a_supply_that_is_not_a_voltage(tmp_path, supply):
    write(tmp_path / chain.DATA_FILE, "opl_inv_1", waves("opl_inv_1"))
    ran = post(tmp_path, "opl_inv_1", SIGNOFF_VDD=supply)
    assert ran.returncode == 1
    assert f"SIGNOFF_VDD is '{supply}', not a voltage" in ran.stderr


def test_post_needs_the_corner(tmp_path):
    write(tmp_path / chain.DATA_FILE, "opl_inv_1", waves("opl_inv_1"))
    ran = post(tmp_path, "opl_inv_1", SIGNOFF_CORNER=None)
    assert ran.returncode == 1
    assert "SIGNOFF_CORNER is not set; this script runs after the chain bench" in ran.stderr
