# ---------------------------------------------------------------------------
# test_phasesize.py : opl_phasegen tuner on made-up delays
# ---------------------------------------------------------------------------

import copy
import re

import pytest

from edge_predict_sizer import bounds, circuit, phasegen, phasesize

TARGET = 25.0
GOALS  = [TARGET] * (phasegen.PHASES - 1)
BAND   = phasesize.TOLERANCE * TARGET


def params():
    data = circuit.load_sizes(circuit.SIZES_FILE)
    loaded, _ = phasegen.load_params(copy.deepcopy(data[phasegen.NAME]), "sizes",
                                     with_stages=False)
    loaded.separation_ps = {"tt": TARGET, "ss": 1.6 * TARGET}
    return loaded


class Chains:
    """Rise times of a made-up generator, ps: each stage adds a delay of 40 ps um over its
    nMOS width, slope ps per um of its pMOS, and an offset of its own."""

    def __init__(self, slope=10.0, offsets=None):
        self.slope = slope
        self.offsets = offsets or {}
        self.runs = []

    def delay(self, stage):
        return 40.0 / stage.width_n + self.slope * stage.wp + self.offsets.get(stage.name, 0.0)

    def times(self, stages):
        named = {stage.name: stage for stage in stages}
        lead = [40.0 + self.delay(named[f"L{k}"]) for k in range(1, phasegen.CHAINS + 1)]
        return lead + [lead[k - 1] + 30.0 + self.delay(named[f"E{k}"])
                       for k in range(1, phasegen.CHAINS + 1)]

    def simulate(self, cell, corner, folder, netlist=None):
        self.runs.append(tuple(cell.stages))
        return self.times(cell.stages)


@pytest.fixture
def chains(monkeypatch):
    def make(**kwargs):
        model = Chains(**kwargs)
        monkeypatch.setattr(phasesize, "simulate", model.simulate)
        monkeypatch.setattr(phasesize, "smallest_separation", lambda *args: 20.0)
        return model
    return make


# ---- stalls on the grid ---------------------------------------------------

def test_stall_on_the_grid_is_trimmed_to_the_target(chains, tmp_path):
    """L3's grid step overshoots the band; a few grid steps of its wp reach the goals."""
    model = chains(offsets={"L3": 0.3})
    log = []
    stages, times = phasesize.size(params(), tmp_path, log=log.append)
    assert all(abs(v) <= BAND for v in phasesize.errors(times, GOALS).values())
    assert len(set(model.runs)) == len(model.runs)
    assert any(line.startswith("trim L3") for line in log)
    l3 = next(s for s in stages if s.name == "L3")
    assert l3.wp != phasesize.stage("L3", l3.width_n).wp


def test_stall_without_a_finer_step_names_the_stage(chains, tmp_path):
    """With wp of no effect the search ends at once, L3 and its gap named."""
    model = chains(slope=0.0, offsets={"L3": 0.6})
    with pytest.raises(phasegen.PhaseError, match=r"L3 stalls \+0\.41 ps from its gap goal, "
                                                  r"outside the 0\.25 ps tolerance"):
        phasesize.size(params(), tmp_path, log=lambda line: None)
    assert len(set(model.runs)) == len(model.runs) <= 10


@pytest.mark.parametrize("errors, first", [({"L2": 0.40, "E2": -0.30}, "L2"),
                                           ({"L2": 0.30, "E2": -0.40}, "E2")])
def test_trim_starts_with_the_worst_stage(chains, tmp_path, errors, first):
    base = tuple(phasesize.from_widths({"I1": 1.48, "I2": 4.44,
                                        "L1": 4.44, "D1": 4.3, "E1": 1.1, "F1": 2.6,
                                        "L2": 1.2, "D2": 4.3, "E2": 1.1, "F2": 2.6,
                                        "L3": 0.7, "D3": 4.3, "E3": 1.1, "F3": 2.6}))
    start = phasesize.errors(Chains(slope=0.0).times(base), GOALS)
    wanted = {name: errors.get(name, 0.0) for name in start}
    model = chains(slope=0.0, offsets={name: wanted[name] - start[name] for name in start})
    log = []
    _, times = phasesize.trim(params(), tmp_path, GOALS, {base: model.times(base)},
                              log=log.append)
    assert log[0].startswith(f"trim {first} ")
    assert all(abs(v) <= BAND for v in phasesize.errors(times, GOALS).values())


def test_excess_at_the_band_and_just_past():
    assert phasesize.excess({"L2": BAND, "L3": -BAND}, BAND) == 0
    assert phasesize.excess({"L2": BAND + 0.01, "L3": 0.0}, BAND) == pytest.approx(0.01)
    assert phasesize.excess({"L2": 0.0, "L3": -BAND - 0.01}, BAND) == pytest.approx(0.01)


# ---- grid steps -----------------------------------------------------------

def steps(stage, name=None):
    stages = phasesize.from_widths({n: 1.0 for n in phasegen.STAGES})
    stages = [stage if s.name == stage.name else s for s in stages]
    return [next(s for s in found if s.name == stage.name)
            for found in phasesize.neighbours(stages, stage.name)]


def test_neighbours_are_one_grid_step_of_wp_or_wn():
    stage = phasegen.Stage("L3", "CLK", "a3", 2, 0.39, 0.585)
    found = {(s.wn, s.wp) for s in steps(stage)}
    assert found == {(0.39, 0.58), (0.39, 0.59), (0.385, 0.58), (0.395, 0.59)}


def test_neighbours_stop_at_the_trim_limit():
    limit = round(0.585 + phasesize.TRIM_STEPS * phasesize.GRID, 3)
    at = phasegen.Stage("L3", "CLK", "a3", 2, 0.39, limit)
    assert (0.39, round(limit + phasesize.GRID, 3)) not in {(s.wn, s.wp) for s in steps(at)}
    inside = phasegen.Stage("L3", "CLK", "a3", 2, 0.39, round(limit - phasesize.GRID, 3))
    assert (0.39, limit) in {(s.wn, s.wp) for s in steps(inside)}


def test_neighbours_stay_inside_the_row_and_the_contact():
    widest = phasegen.Stage("E1", "CLK1", "e1", 2, phasesize.FINGER_WN, 1.11)
    assert all(s.wn <= phasesize.FINGER_WN and s.wp <= 1.11 for s in steps(widest))
    least = phasesize.narrowest()
    narrow = phasegen.Stage("L3", "CLK", "a3", 2, least, 0.45)
    assert all(s.wn >= least for s in steps(narrow))
    assert (round(least + phasesize.GRID, 3), 0.46) in {(s.wn, s.wp) for s in steps(narrow)}


def test_balance_checks_the_targets_once(chains, monkeypatch, tmp_path):
    chains(offsets={"L3": 0.3})
    corners = []
    monkeypatch.setattr(phasesize, "smallest_separation",
                        lambda params, folder, corner, shift=None:
                        corners.append(corner) or 20.0)
    stages, fast, slow = phasesize.balance(params(), tmp_path, log=lambda line: None)
    assert corners == list(phasesize.CORNERS)
    assert len(fast) == len(slow) == phasegen.PHASES - 1


# ---- least separation -----------------------------------------------------

def test_least_separation_takes_the_drawn_offsets(monkeypatch, tmp_path):
    # chain 1's buffer delay is 160 - 70 = 90 ps; the drawing takes 4 + 2 - 3 = 3 ps off it
    monkeypatch.setattr(phasesize, "simulate",
                        lambda cell, corner, folder, netlist=None: [70.0, 95, 120, 160, 185, 210])
    plain = phasesize.smallest_separation(params(), tmp_path, "tt")
    drawn = phasesize.smallest_separation(params(), tmp_path, "tt", [-4.0, -2.0, 3.0, 9.0, 9.0])
    assert plain == pytest.approx(30.0)
    assert drawn == pytest.approx(29.0)


def test_balance_checks_the_drawn_cell_against_its_least(chains, monkeypatch, tmp_path):
    chains(offsets={"L3": 0.3})
    seen = {}
    monkeypatch.setattr(phasesize, "smallest_separation",
                        lambda params, folder, corner, shift=None:
                        seen.setdefault(corner, shift) and 20.0)
    shift = {"tt": [0.1, -0.1, 0.0, 0.2, 0.0], "ss": [0.2, -0.1, 0.1, 0.0, 0.0]}
    phasesize.balance(params(), tmp_path, shift, log=lambda line: None)
    assert seen == shift


def rises(gaps, first=70.0):
    times = [first]
    for gap in gaps:
        times.append(times[-1] + gap)
    return times


@pytest.mark.parametrize("slow, goals", [
    ([40.0, 45.0, 50.0, 55.0, 60.0], [26.5, 27.25, 24.5, 23.75, 23.0]),
    ([60.0, 55.0, 50.0, 45.0, 40.0], [21.5, 24.75, 24.5, 26.25, 28.0])])
def test_balance_moves_each_tt_goal_by_half_its_ss_error(monkeypatch, tmp_path, slow, goals):
    """The drawn cell's ss gaps have a mean of 50 ps, so one of 60 ps is 0.2 over it and its
    tt goal is 25 x (1 - 0.2 / 2) = 22.5 ps for the drawn cell, less the tt shift of 0.5 ps
    that the drawing adds, 23 ps for the schematic."""
    shift = {"tt": [1.0, -1.0, 0.5, 0.0, -0.5], "ss": [2.0, -2.0, 0.0, 1.0, 0.0]}
    stages = phasesize.from_widths({name: 1.0 for name in phasegen.STAGES})
    calls = []

    def size(params, folder, goals=None, log=print, check=True, shift=None):
        calls.append((goals, check))
        return stages, rises([TARGET] * (phasegen.PHASES - 1))

    def simulate(cell, corner, folder, netlist=None):
        assert corner == "ss"
        return rises([gap - extra for gap, extra in zip(slow, shift["ss"])])

    monkeypatch.setattr(phasesize, "size", size)
    monkeypatch.setattr(phasesize, "simulate", simulate)
    _, fast, drawn = phasesize.balance(params(), tmp_path, shift, log=lambda line: None)
    assert calls[0] == ([24.0, 26.0, 24.5, 25.0, 25.5], True)
    assert calls[1][0] == pytest.approx(goals) and calls[1][1] is False
    assert fast == pytest.approx([TARGET + extra for extra in shift["tt"]])
    assert drawn == pytest.approx(slow)


# ---- loads inside their range that the bench cannot time -------------------

def test_phase_beyond_the_clock_window_names_the_loads(tmp_path):
    data = circuit.load_sizes(circuit.SIZES_FILE)
    entry = copy.deepcopy(data[phasegen.NAME])
    entry["pins"] = [1000] + entry["pins"][1:]
    loaded, stages = phasegen.load_params(entry, "sizes")
    cell = phasegen.build(loaded, stages)
    with pytest.raises(phasegen.PhaseError) as refused:
        phasesize.simulate(cell, "tt", tmp_path / "heavy")
    message = str(refused.value)
    assert message.startswith("CLK1 never rises through 0.600 V after CLK does within the "
                              "1170 ps that CLK is high, at tt with phase loads of ")
    assert f"to {max(loaded.loads_ff):g} fF" in message


def test_sizing_clock_is_the_phase_bench_clock():
    text = phasesize.deck(phasegen.build(params(), []), "tt")
    pulse = re.search(r"^VCLK clk 0 PULSE\(([^)]*)\)", text, re.M).group(1).split()
    assert pulse[5] == f"{bounds.DELAY_MAX_PS:g}p" == "1170p"
