# ---------------------------------------------------------------------------
# test_blockdeck.py : ngspice deck of the routed chain block
# ---------------------------------------------------------------------------

import json
import re
import subprocess
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from edge_predict_sizer import block, blockdeck, phaseload

ROOT       = Path(__file__).resolve().parent.parent
CASES      = ROOT / "tests" / "cases"
NETLIST    = CASES / "blockdeck_block.v"
SPEF       = CASES / "blockdeck_block.spef"
LOADS      = CASES / "blockdeck_loads.md"
SCHEMATICS = CASES / "blockdeck_schematics"
MODEL      = ROOT / "block" / "chains_model.v"
BUILT      = ROOT / "build" / "block"

STATEMENT = re.compile(r"^\s*(\w+)\s+\\?(\S+)\s*\((.*?)\);", re.M | re.S)
PIN       = re.compile(r"\.(\w+)\((\w*)\)")
PWL_POINT = re.compile(r"([\d.]+)n (\{vdd\}|0)")

# Levels of the block's logic cells with CLK high
LOGIC = {
    "opl_inv_1":   lambda pins: 1 - pins["A"],
    "opl_nand2_1": lambda pins: 1 - (pins["A"] & pins["B"]),
    "opl_nor3_1":  lambda pins: 1 - (pins["A"] | pins["B"] | pins["C"]),
    "opl_a22oi_1": lambda pins: 1 - ((pins["A1"] & pins["A2"]) | (pins["B1"] & pins["B2"])),
}
TIES = {"sg13g2_tiehi": ("L_HI", 1), "sg13g2_tielo": ("L_LO", 0)}


def write_case(folder, netlist=NETLIST, spef=SPEF):
    return blockdeck.write(folder, netlist, spef, LOADS, schematics=SCHEMATICS)


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def elements(text):
    """R, C and CC lines of a deck as (node, node, value) tuples; C to ground has node 0."""
    found = defaultdict(list)
    for kind, a, b, value in re.findall(r"^(R|C|CC)\d+ (\S+) (\S+) (\S+)$", text, re.M):
        found[kind].append((a, b, float(value.removesuffix("f"))))
    return found


def x_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def resistor_groups(resistors):
    """Nodes joined through resistors, as a node to group number map."""
    group = {}
    for a, b, _ in resistors:
        ga, gb = group.setdefault(a, a), group.setdefault(b, b)
        if ga != gb:
            for node, value in group.items():
                if value == gb:
                    group[node] = ga
    return group


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    path = write_case(tmp_path_factory.mktemp("small"))
    return path.read_text()


# ---- routed nets ----------------------------------------------------------

def test_each_coupling_is_placed_once(small):
    # three nonzero couplings, each listed in both of its nets
    coupled = elements(small)["CC"]
    assert len(coupled) == 3
    assert {frozenset((a, b)): value for a, b, value in coupled} == {
        frozenset(("clk__2", "clk1__3")): 0.125,
        frozenset(("inv_s1__clk", "inv_n1__1")): 0.0625,
        frozenset(("inv_launch__q", "inv_n1__1")): 0.0375,
    }


def test_every_resistor_and_nonzero_grounded_cap_appears(small):
    found = elements(small)
    assert sorted(found["R"]) == sorted([
        ("clk", "clk__2", 12.5), ("clk__2", "clock_inv__a", 20.0),
        ("clk__2", "phasegen__clk", 30.0), ("phasegen__clk1", "clk1__3", 40.0),
        ("clk1__3", "inv_s1__clk", 25.0), ("inv_launch__q", "inv_s1__a", 15.0),
        ("inv_s1__y", "inv_n1__1", 18.0), ("inv_n1__1", "inv_s2__a", 22.0)])
    grounded = [(a, value) for a, b, value in found["C"] if b == "0"]
    assert len(grounded) == 11
    assert dict(grounded) == pytest.approx({
        "clk": 0.5, "clock_inv__a": 0.25, "phasegen__clk": 0.2, "clk__2": 0.75,
        "phasegen__clk1": 0.5, "clk1__3": 1.25, "inv_launch__q": 0.3,
        "inv_s1__a": 0.2, "inv_s1__y": 0.4, "inv_n1__1": 0.6, "inv_s2__a": 0.1})
    assert "inv_s1__clk 0 " not in small


# the reference generator, and the kit buffers on CLK with the reference's inverter
CLOCKING = ["Xreference", "XCLKBUF", "XREFBUF", "XREFINV"]


def test_fillers_are_left_out(small):
    names = [words[0] for words in x_lines(small)]
    assert sorted(names) == sorted(["Xclock_inv", "Xinv_capture", "Xinv_launch", "Xphasegen",
                                    *(f"Xinv_s{k}" for k in range(1, 7)), *CLOCKING])
    assert "fill" not in small.split("* ---- routed nets")[0].split("* ---- cells")[1]


def test_pins_of_a_spef_net_are_own_nodes_joined_by_its_resistors(small):
    cells = {words[0]: words for words in x_lines(small)}
    assert cells["Xphasegen"][1] == "phasegen__clk1"
    assert cells["Xinv_s1"][1:4] == ["inv_s1__y", "inv_s1__a", "inv_s1__clk"]
    assert cells["Xinv_s2"][2] == "inv_s2__a"

    # each pin node on exactly one X line, joined to the others only by R lines
    pins = {"CLK": ["clk", "clock_inv__a", "phasegen__clk"],
            "CLK1": ["phasegen__clk1", "inv_s1__clk"],
            "inv_n0": ["inv_launch__q", "inv_s1__a"],
            "inv_n1": ["inv_s1__y", "inv_s2__a"]}
    on_cells = Counter(node for words in cells.values() for node in words[1:-1])
    group = resistor_groups(elements(small)["R"])
    for net, nodes in pins.items():
        assert len({group[node] for node in nodes}) == 1, net
        assert all(on_cells[node] == 1 for node in nodes[1:]), net
    assert len({group[nodes[0]] for nodes in pins.values()}) == len(pins)


def test_net_absent_from_the_spef_is_one_node(small):
    cells = {words[0]: words for words in x_lines(small)}
    assert cells["Xinv_s3"][1] == "inv_n3" and cells["Xinv_s4"][2] == "inv_n3"
    assert cells["Xinv_s6"][1] == "inv_n6" and cells["Xinv_capture"][4] == "inv_n6"
    assert "inv_s3__y" not in small and "inv_s4__a" not in small


def test_open_pin_gets_its_own_node(small):
    cells = {words[0]: words for words in x_lines(small)}
    launch, capture = cells["Xinv_launch"][2], cells["Xinv_capture"][2]
    assert launch != capture
    assert len(re.findall(rf"\b{launch}\b", small)) == 1
    assert len(re.findall(rf"\b{capture}\b", small)) == 1
    assert "Open pins, one node each: 2 sg13g2_dfrbp_1 Q_N." in small


# ---- refused inputs -------------------------------------------------------

GARBLED_NETLIST = [
    ("opl_inv_1 inv_s3 (.Y(inv_n3),", "opl_inv_1 inv_s3 .Y(inv_n3),",
     "cannot read the statement at 'opl_inv_1 inv_s3"),
    ("    .CLK(CLK3));", "    .CLK(CLK3))", "inv_s3: no ';' after its connections"),
    ("opl_inv_1 inv_s3 (.Y(inv_n3),\n    .A(inv_n2),\n    .CLK(CLK3));",
     "opl_inv_1 inv_s3 (inv_n3, inv_n2, CLK3);", "inv_s3: only named connections"),
    (".A(inv_n2),", ".A(inv_n2,", "inv_s3.A: .* is not a single net"),
    ("endmodule", "", "no endmodule"),
    (".A(inv_n2),", ".A(inv_n2) %,", "cannot read '%' on line"),
]


@pytest.mark.parametrize("old, new, message", GARBLED_NETLIST, ids=[
    "no-paren", "no-semicolon", "positional", "unclosed-pin", "no-endmodule", "stray-character"])
def test_garbled_netlist_statement_fails(tmp_path, old, new, message):
    path = variant(tmp_path, NETLIST, old, new)
    with pytest.raises(blockdeck.DeckError, match=f"blockdeck_block.v: {message}"):
        write_case(tmp_path / "out", netlist=path)


def test_netlist_cut_inside_a_statement_fails(tmp_path):
    text = NETLIST.read_text()
    path = tmp_path / NETLIST.name
    path.write_text(text[:text.index("opl_inv_1 inv_s3 (.Y(inv_n3),") + 27])
    with pytest.raises(blockdeck.DeckError, match="blockdeck_block.v: "):
        write_case(tmp_path / "out", netlist=path)


@pytest.mark.parametrize("old, new, message", [
    ("opl_inv_1 inv_s2 (.Y(inv_n2),", "opl_inv_1 inv_s2 (.Y(inv_n2),\n    .B(inv_n0),",
     r"inv_s2 \(opl_inv_1\) has no pin B"),
    ("inv_capture", "inv_catch", "chain inv has no capture flip-flop inv_capture on Q_INV"),
    ("endmodule", " opl_phasegen phasegen_spare (.CLK(CLK_N));\nendmodule",
     "the block holds 2 opl_phasegen, not one"),
], ids=["unknown-pin", "no-capture", "two-phasegens"])
def test_netlist_fault_fails(tmp_path, old, new, message):
    path = variant(tmp_path, NETLIST, old, new)
    with pytest.raises(blockdeck.DeckError, match=message):
        write_case(tmp_path / "out", netlist=path)


def test_block_without_phasegen_fails(tmp_path):
    text = NETLIST.read_text()
    path = tmp_path / NETLIST.name
    path.write_text(text[:text.index(" opl_phasegen phasegen")] + "endmodule\n")
    with pytest.raises(blockdeck.DeckError, match="the block holds 0 opl_phasegen, not one"):
        write_case(tmp_path / "out", netlist=path)


def test_pin_missing_from_the_conn_of_its_net_fails(tmp_path):
    path = variant(tmp_path, SPEF, "*I *8:CLK I *D opl_inv_1\n", "")
    with pytest.raises(blockdeck.DeckError, match=r"the SPEF's \*CONN of CLK1 lacks pin CLK "
                                                  "of inv_s1"):
        write_case(tmp_path / "out", spef=path)


def test_port_missing_from_the_conn_of_its_net_fails(tmp_path):
    path = variant(tmp_path, SPEF, "*P CLK I\n", "")
    with pytest.raises(blockdeck.DeckError, match=r"the SPEF's \*CONN of CLK lacks its port"):
        write_case(tmp_path / "out", spef=path)


@pytest.mark.parametrize("old, new, line", [
    ("2 *8:A 0.0002", "2 *8:A 0.0002 0.0001", 70),
    ("1 *7:Q *8:A 15", "1 *7:Q *8:A", 74),
    ("2 *4:1 0.0006", "2 *4:1 6e-4x", 83),
], ids=["cap-two-values", "res-no-value", "cap-bad-number"])
def test_garbled_spef_element_fails(tmp_path, old, new, line):
    path = variant(tmp_path, SPEF, old, new)
    with pytest.raises(phaseload.PhaseLoadError, match=f"blockdeck_block.spef line {line}: "
                                                       "cannot read"):
        write_case(tmp_path / "out", spef=path)


def test_two_spef_nodes_on_one_spice_node_fail(tmp_path):
    # SPEF names are case-sensitive, SPICE node names are not
    path = variant(tmp_path, SPEF, "*9 inv_s2\n", "*9 inv_s2\n*10 INV_N1\n")
    path.write_text(path.read_text().replace(
        "*D_NET *4 ", "*D_NET *10 0.0001\n*CONN\n*CAP\n1 *10:1 0.0001\n*END\n\n*D_NET *4 "))
    with pytest.raises(blockdeck.DeckError, match="SPEF node INV_N1:1 and inv_n1:1 both become "
                                                  "node inv_n1__1"):
        write_case(tmp_path / "out", spef=path)


def test_pin_that_no_resistor_reaches_fails(tmp_path):
    path = variant(tmp_path, SPEF, "2 *4:1 *9:A 22\n", "")
    with pytest.raises(blockdeck.DeckError, match="inv_s2"):
        write_case(tmp_path / "out", spef=path)


def test_command_line_names_the_fault_in_one_line(tmp_path, capsys):
    path = variant(tmp_path, NETLIST, "inv_capture", "inv_catch")
    assert blockdeck.main([str(path), str(SPEF), str(LOADS), "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert err == [f"{blockdeck.GENERATOR}: chain inv has no capture flip-flop inv_capture "
                   "on Q_INV"]


# ---- routed block of the build --------------------------------------------

def built(name):
    path = BUILT / name
    assert path.is_file(), f"{path} is missing; run make block first"
    return path


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("routed")
    netlist, spef = built(f"{block.TOP}_routed.v"), built(f"{block.TOP}.spef")
    blockdeck.write(folder, netlist, spef, built("phase_loads.md"))
    return {"netlist": netlist.read_text(), "spef": spef.read_text(),
            "deck": (folder / blockdeck.DECK_FILE).read_text(),
            "plan": json.loads((folder / blockdeck.PLAN_FILE).read_text())}


def spef_couplings(text):
    """Nonzero coupling pairs of a SPEF file as SPICE node names, with their listing count."""
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))

    def node(word):
        first, _, rest = word.partition(":")
        first = names[first[1:]] if first.startswith("*") else first
        return re.sub(r"[^a-z0-9_]", "_", f"{first}__{rest}".lower() if rest else first.lower())

    pairs = Counter()
    for part in re.findall(r"^\*CAP\n(.*?)^\*(?:RES|END)", text, re.M | re.S):
        for words in map(str.split, part.splitlines()):
            if len(words) == 4 and float(words[3]) > 0:
                pairs[frozenset((node(words[1]), node(words[2])))] += 1
    return pairs


def test_built_deck_places_every_coupling_once(routed):
    listed = spef_couplings(routed["spef"])
    placed = Counter(frozenset((a, b)) for a, b, _ in elements(routed["deck"])["CC"])
    assert len(listed) > 100
    assert set(listed.values()) == {2}
    assert placed == Counter(dict.fromkeys(listed, 1))


def test_built_deck_has_every_cell_but_the_fillers(routed):
    cells = [cell for cell, _, _ in STATEMENT.findall(routed["netlist"]) if cell != "module"]
    kept = [cell for cell in cells if not re.fullmatch(r"sg13g2_(fill|decap)_\d+", cell)]
    assert len(cells) - len(kept) > 0
    names = [words[0] for words in x_lines(routed["deck"])]
    assert len(names) == len(kept) + len(CLOCKING)
    assert set(CLOCKING) <= set(names)


def stage_levels(netlist, launched):
    """Output level of every OPL logic instance, from the chain inputs and the tie cells."""
    instances = [(cell, name, dict(PIN.findall(pins)))
                 for cell, name, pins in STATEMENT.findall(netlist) if cell != "module"]
    levels = {f"{tag}_n0": value for tag, value in launched.items()}
    for cell, _, pins in instances:
        if cell in TIES:
            pin, level = TIES[cell]
            levels[pins[pin]] = level
    logic = [(cell, name, pins) for cell, name, pins in instances if cell in LOGIC]
    outputs = {}
    while len(outputs) < len(logic):
        before = len(outputs)
        for cell, name, pins in logic:
            inputs = {pin: levels.get(net) for pin, net in pins.items() if pin not in ("Y", "CLK")}
            if name not in outputs and None not in inputs.values():
                outputs[name] = levels[pins["Y"]] = LOGIC[cell](inputs)
        assert len(outputs) > before, "a logic instance is not reached from the chain inputs"
    return outputs


def test_built_deck_measures_the_floor_of_every_output_that_stays_high(routed):
    deck, plan = routed["deck"], routed["plan"]
    floors = defaultdict(set)
    for name, e, node in re.findall(r"^meas tran floor_(\w+)_e(\d+) min v\((\w+)\)", deck,
                                    re.M):
        floors[int(e)].add((name, node))
    assert len(plan["evaluations"]) == blockdeck.evaluation_count()
    for evaluation in plan["evaluations"]:
        levels = stage_levels(routed["netlist"], evaluation["launched"])
        high = {(name, f"{name}__y") for name, level in levels.items() if level == 1}
        assert high and floors[evaluation["index"]] == high, evaluation["index"]


# ---- model ----------------------------------------------------------------

TAGS = ["a22oi", "inv", "nand2", "nor3"]


def d_waves():
    """PWL points (ns, level) of each chain's D source in the deck's stimulus."""
    waves = {}
    for line in blockdeck.stimulus(TAGS):
        match = re.match(r"VD_(\w+) d_\w+ 0 PWL\((.*)\)$", line)
        if match:
            waves[match[1]] = [(float(t), int(level != "0"))
                               for t, level in PWL_POINT.findall(match[2])]
    assert sorted(waves) == TAGS
    return waves


def d_level(tag, time):
    return [level for t, level in d_waves()[tag] if t <= time][-1]


def test_time_points_are_dense_after_every_clock_edge():
    words = blockdeck.step_source().split("PWL(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) for word in words[::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    spacing = blockdeck.BREAK_PS * 1e-3
    for e in range(blockdeck.evaluation_count()):
        for edge, span in ((blockdeck.clk_rise_ns(e), blockdeck.BUSY_NS["rise"]),
                           (blockdeck.clk_fall_ns(e), blockdeck.BUSY_NS["fall"])):
            inside = [t for t in times if edge - 0.06 <= t <= edge + span + 0.01]
            assert inside[0] < edge and inside[-1] >= edge + span - 1e-9
            assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(spacing)


def test_stimulus_clock_and_reset_match_the_model_times():
    lines = blockdeck.stimulus(TAGS)
    delay, rise, fall, width, period = map(float, re.findall(
        r"([\d.]+)n", lines[0].split("PULSE")[1]))
    for e in range(blockdeck.evaluation_count()):
        assert delay + rise / 2 + e * period == pytest.approx(blockdeck.clk_rise_ns(e))
        assert delay + rise + width + fall / 2 + e * period == pytest.approx(
            blockdeck.clk_fall_ns(e))
    release = float(re.findall(r"([\d.]+)n 0 [\d.]+n \{vdd\}", lines[1])[0])
    assert release == pytest.approx(blockdeck.release_ns())
    assert blockdeck.clk_fall_ns(blockdeck.RESET_CYCLES - 1) < release \
        < blockdeck.clk_rise_ns(blockdeck.RESET_CYCLES)


def test_each_input_holds_both_levels_and_toggles_both_ways():
    edges = [blockdeck.clk_fall_ns(blockdeck.RESET_CYCLES + run)
             for run in range(blockdeck.RUNS)]
    assert len(edges) >= 10
    for tag in TAGS:
        values = "".join(str(d_level(tag, time)) for time in edges)
        assert "00" in values and "11" in values, tag
        assert "01" in values and "10" in values, tag


def test_q_is_the_value_launched_one_edge_earlier():
    assert block.LEVELS % 2 == 0
    release = blockdeck.release_ns()
    evaluations = blockdeck.model(TAGS)
    for e, evaluation in enumerate(evaluations):
        before = blockdeck.clk_fall_ns(e - 1)
        assert evaluation["reset"] == (blockdeck.clk_fall_ns(e) < release)
        for tag in TAGS:
            expected = 0 if e == 0 or before < release else d_level(tag, before)
            assert evaluation["q"][tag] == expected, (tag, e)
    runs = [e for e in range(1, len(evaluations)) if blockdeck.clk_fall_ns(e - 1) > release]
    assert len(runs) >= 10


def verilog_bench(tags):
    """Testbench of chains_model.v driven at the deck's clock, reset and D times."""
    events = [(0.0, "reset_b = 1'b0;"), (blockdeck.release_ns(), "reset_b = 1'b1;")]
    for e in range(blockdeck.evaluation_count()):
        rise, fall = blockdeck.clk_rise_ns(e), blockdeck.clk_fall_ns(e)
        events += [(rise, "clk = 1'b1;"), (fall, "clk = 1'b0;"),
                   (fall - 0.25, f'$display("stages {e} %b", stages);'),
                   (fall + blockdeck.Q_DELAY_NS, f'$display("q {e} %b", q);')]

    # D takes each PWL point's level at that point
    for index, tag in enumerate(tags):
        events += [(t, f"d[{index}] = 1'b{level};") for t, level in d_waves()[tag]]
    body, now = [], 0.0
    for time, statement in sorted(events, key=lambda event: event[0]):
        body.append(f"        #{time - now:.4f} {statement}")
        now = time
    return "\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "    reg clk = 1'b0, reset_b = 1'b1;",
        f"    reg [{len(tags) - 1}:0] d = {len(tags)}'b0;",
        f"    wire [{len(tags) - 1}:0] q;",
        f"    wire [{len(tags) * block.LEVELS - 1}:0] stages;",
        f"    opl_chains_model #(.CHAINS({len(tags)}), .LEVELS({block.LEVELS})) model "
        "(.clk(clk), .reset_b(reset_b), .d(d), .q(q), .stages(stages));",
        "    initial begin", *body, "        #1 $finish;", "    end", "endmodule", ""])


def test_model_matches_the_behavioural_verilog_model(tmp_path):
    # Drives block/chains_model.v with the deck's times and compares its stages
    # at the end of each evaluation and its q after each capture edge.
    bench = tmp_path / "bench.v"
    bench.write_text(verilog_bench(TAGS))
    subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), str(bench), str(MODEL)],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True,
                         capture_output=True, text=True).stdout
    printed = {(kind, int(e)): bits[::-1] for kind, e, bits in
               re.findall(r"^(stages|q) (\d+) ([01]+)$", out, re.M)}
    evaluations = blockdeck.model(TAGS)
    assert len(printed) == 2 * len(evaluations)
    for evaluation in evaluations:
        e = evaluation["index"]
        for index, tag in enumerate(TAGS):
            stages = printed["stages", e][index * block.LEVELS:(index + 1) * block.LEVELS]
            assert [int(bit) for bit in stages] == evaluation["stages"][tag], (tag, e)
            assert int(printed["q", e][index]) == evaluation["q"][tag], (tag, e)
