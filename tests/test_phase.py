# ---------------------------------------------------------------------------
# test_phase.py : phase gaps, generator parameters and sizing
# ---------------------------------------------------------------------------

import copy
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from edge_predict_sizer import circuit, kit, phase, phasebench, phasegen, phasesize

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.2


# ---- made-up waveforms ----------------------------------------------------

def ramp(t, start, length=30e-12):
    """0 to VDD in a straight line from start, over length."""
    return min(max((t - start) / length, 0.0), 1.0) * VDD


def pulse(t, start, end):
    """A ramp up from start and a ramp down from end."""
    return ramp(t, start) - ramp(t, end)


# Each wave falls HIGH after it rises, and a phase's fall starts FALL_LAG[k] after its rise.
HIGH = 400e-12
FALL_LAG = [3e-12, 8e-12, 13e-12, 5e-12, 12e-12, 17e-12]


def write_waves(path, starts, clk_start=100e-12, step=1e-12, stop=900e-12, lags=FALL_LAG):
    names = ["time", "v(clk)", *(f"v(clk{k})" for k in range(1, 7))]
    lines = ["  ".join(names)]
    t = 0.0
    while t <= stop + 1e-18:
        values = [t, pulse(t, clk_start, clk_start + HIGH),
                  *(pulse(t, s, s + HIGH + lag) for s, lag in zip(starts, lags))]
        lines.append("  ".join(f"{v:.6e}" for v in values))
        t += step
    path.write_text("\n".join(lines) + "\n")
    return path


# Rises at 50% are 15 ps after each ramp starts; the gaps are set by the starts.
STARTS = [200e-12, 225e-12, 250e-12, 275e-12, 300e-12, 325e-12]


def test_gaps_against_hand_calculation(tmp_path):
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", STARTS))
    start, times = phase.edges(time, waves, VDD)
    assert start == pytest.approx(115e-12, abs=1e-16)
    assert times == pytest.approx([s + 15e-12 for s in STARTS], abs=1e-16)
    assert phase.gaps(times) == pytest.approx([25e-12] * 5, abs=1e-16)
    assert phase.ratios(phase.gaps(times), 25e-12) == pytest.approx([1.0] * 5)


def test_uneven_gaps_by_hand(tmp_path):
    starts = [200e-12, 222e-12, 250e-12, 271e-12, 300e-12, 330e-12]
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", starts))
    _, times = phase.edges(time, waves, VDD)
    ratios = phase.ratios(phase.gaps(times), 25e-12)
    assert ratios == pytest.approx([22 / 25, 28 / 25, 21 / 25, 29 / 25, 30 / 25], abs=1e-6)
    assert phase.outside(ratios) == [0, 1, 2, 3, 4]


def test_crossing_interpolates_between_points():
    assert phase.crossing([0.0, 1.0], [0.0, 1.2], 0.6) == pytest.approx(0.5)
    assert phase.crossing([0.0, 1.0, 2.0], [1.2, 0.0, 1.2], 0.6, rising=False) == pytest.approx(0.5)
    assert phase.crossing([0.0, 1.0, 2.0], [1.2, 0.0, 1.2], 0.6) == pytest.approx(1.5)
    assert phase.crossing([0.0, 1.0], [0.0, 0.5], 0.6) is None


@pytest.mark.parametrize("phase_index, shift, gap", [
    (5, +4e-12, 4),                 # CLK6 late
    (5, -4e-12, 4),                 # CLK6 early
    (0, -4e-12, 0),                 # CLK1 early
    (0, +4e-12, 0),                 # CLK1 late
])
def test_one_end_phase_moved_puts_one_gap_out(tmp_path, phase_index, shift, gap):
    starts = list(STARTS)
    starts[phase_index] += shift
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", starts))
    _, times = phase.edges(time, waves, VDD)
    ratios = phase.ratios(phase.gaps(times), 25e-12)
    assert phase.outside(ratios) == [gap]
    assert ratios[gap] == pytest.approx(1 + (shift if phase_index == 5 else -shift) / 25e-12)


def test_limits_just_inside_and_past():
    assert phase.outside([0.9, 1.1, 1.0, 1.0, 1.0]) == []
    assert phase.outside([0.8999, 1.0, 1.0, 1.0, 1.1001]) == [0, 4]


def test_interior_phase_moves_two_gaps(tmp_path):
    starts = list(STARTS)
    starts[2] += 4e-12
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", starts))
    _, times = phase.edges(time, waves, VDD)
    assert phase.outside(phase.ratios(phase.gaps(times), 25e-12)) == [1, 2]


# ---- bad waveform files ---------------------------------------------------

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(phase.PhaseMeasureError, match="not found"):
        phase.read_waveforms(tmp_path / "none.dat")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(clk) v(clk1)\n0 0 0\n1e-12 0 0\n", r"no column v\(clk2\)"),
    ("time v(clk) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6)\n0 0 0 0 0 0 0 0\n"
     "1e-12 0 0 oops 0 0 0 0\n", "not numeric"),
    ("time v(clk) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6)\n0 0 0 0 0 0 0 0\n"
     "1e-12 0 0 0\n", "has 4 values"),
    ("time v(clk) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6)\n0 0 0 0 0 0 0 0\n"
     "0 0 0 0 0 0 0 0\n", "time does not increase"),
    ("time v(clk) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6)\n0 0 0 0 0 0 0 nan\n"
     "1e-12 0 0 0 0 0 0 0\n", "not finite"),
    ("time v(clk) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk3)\n0 0 0 0 0 0 0 0 1\n"
     "1e-12 0 0 0 0 0 0 0 1\n", r"names the column v\(clk3\) twice"),
    ("time v(clk) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) TIME\n0 0 0 0 0 0 0 0 0\n"
     "1e-12 0 0 0 0 0 0 0 1e-12\n", "names the column time twice"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(phase.PhaseMeasureError, match=message):
        phase.read_waveforms(path)


def test_phase_that_never_rises_fails(tmp_path):
    starts = list(STARTS)
    starts[3] = 1.0                 # far past the end of the run
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", starts))
    with pytest.raises(phase.PhaseMeasureError, match="CLK4 never rises"):
        phase.edges(time, waves, VDD)


# ---- post script ----------------------------------------------------------

def run_post(folder, corner="tt", vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd,
               PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "edge_predict_sizer.phase"], env=env,
                          capture_output=True, text=True, cwd=REPO)


def test_post_script_prints_ratios_to_the_corner_target(tmp_path):
    write_waves(tmp_path / phase.DATA_FILE, STARTS)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    target = tomllib.loads(circuit.SIZES_FILE.read_text())["opl_phasegen"]["separation_tt_ps"]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert float(figures["ratio12"]) == pytest.approx(25 / target, abs=1e-4)
    assert float(figures["gap_mean_ps"]) == pytest.approx(25.0, abs=1e-3)
    delays = [f"{edge}{k}_ps" for edge in ("fall", "rise") for k in range(1, 7)]
    assert sorted(figures) == sorted(["gap_mean_ps", "model_error", "ratio12", "ratio23",
                                      "ratio34", "ratio45", "ratio56", "edge_rise_ps",
                                      "edge_fall_ps", "edge_error", *delays])


def test_post_script_states_the_model_error_at_tt_only(tmp_path):
    write_waves(tmp_path / phase.DATA_FILE, STARTS)
    tt = dict(re.findall(r"^(\w+) = (\S+)$", run_post(tmp_path).stdout, flags=re.M))
    model = phase.model_delays()
    rise = [(s - 100e-12) * 1e12 for s in STARTS]
    fall = [(s + lag - 100e-12) * 1e12 for s, lag in zip(STARTS, FALL_LAG)]
    worst = max(abs(m - d) / d for d, m in [*zip(rise, model["rise"]), *zip(fall, model["fall"])])
    assert float(tt["model_error"]) == pytest.approx(worst, abs=1e-4)

    result = run_post(tmp_path, corner="ss")
    assert result.returncode == 0, result.stderr
    assert "model_error" not in result.stdout and "fall6_ps" in result.stdout


# ---- phase edges ----------------------------------------------------------

def test_edge_times_against_a_hand_calculation(tmp_path):
    """A 30 ps straight ramp runs from 10% to 90% of VDD in 24 ps, both ways."""
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", STARTS))
    measured = phase.edge_times(time, waves, VDD)
    assert measured["rise"] == pytest.approx(24e-12, abs=1e-15)
    assert measured["fall"] == pytest.approx(24e-12, abs=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_error_takes_the_worse_edge_in_either_order(order):
    measured = dict(zip(("rise", "fall"), [80e-12, 60e-12][::order]))
    stated = dict(zip(("rise", "fall"), [84e-12, 66e-12][::order]))
    assert phase.edge_error(measured, stated) == pytest.approx(0.1)


def test_edge_error_row_limit_is_met_and_missed_just_either_side():
    assert phase.edge_error({"rise": 1e-10, "fall": 1e-10}, {"rise": 1.0999e-10,
                                                               "fall": 1e-10}) < 0.1
    assert phase.edge_error({"rise": 1e-10, "fall": 1e-10}, {"rise": 1e-10,
                                                               "fall": 0.8999e-10}) > 0.1


def test_post_script_states_the_edge_error_against_the_sizes_file(tmp_path):
    write_waves(tmp_path / phase.DATA_FILE, STARTS)
    for corner in ("tt", "ss"):
        result = run_post(tmp_path, corner=corner)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
        stated = phasegen.load_params(entry(), "sizes", with_stages=False)[0].edge_ps[corner]
        worst = max(abs(stated[edge] - 24.0) / 24.0 for edge in stated)
        assert float(figures["edge_error"]) == pytest.approx(worst, abs=1e-4)


def test_edges_need_every_phase_to_fall(tmp_path):
    lags = [*FALL_LAG[:5], 1e-9]
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", STARTS, lags=lags))
    with pytest.raises(phase.PhaseMeasureError, match="CLK6 does not rise and fall"):
        phase.edge_times(time, waves, VDD)


# ---- phase delays ---------------------------------------------------------

def test_delays_against_a_hand_calculation(tmp_path):
    """A ramp crosses half VDD 15 ps after it starts, so each delay is the gap of the starts."""
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", STARTS))
    rise, fall = phase.delays(time, waves, VDD)
    assert rise == pytest.approx([s - 100e-12 for s in STARTS], abs=1e-16)
    assert fall == pytest.approx([s + lag - 100e-12 for s, lag in zip(STARTS, FALL_LAG)],
                                 abs=1e-16)


def test_delays_need_every_phase_to_fall(tmp_path):
    lags = [*FALL_LAG[:5], 1e-9]
    time, waves = phase.read_waveforms(write_waves(tmp_path / "w.dat", STARTS, lags=lags))
    with pytest.raises(phase.PhaseMeasureError, match="CLK6 never falls"):
        phase.delays(time, waves, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_model_error_takes_the_worst_delay_in_either_order(order):
    measured = [100e-12, 200e-12][::order]
    stated = {"rise": [105e-12, 180e-12][::order], "fall": [100e-12, 200e-12]}
    assert phase.model_error(measured, [100e-12, 200e-12], stated) == pytest.approx(0.1)


def test_model_error_row_limit_is_met_and_missed_just_either_side():
    stated = {"rise": [1.0999e-10], "fall": [1e-10]}
    assert phase.model_error([1e-10], [1e-10], stated) < 0.1
    stated = {"rise": [1.1001e-10], "fall": [1e-10]}
    assert phase.model_error([1e-10], [1e-10], stated) > 0.1


def test_post_script_fails_without_waveforms_or_corner(tmp_path):
    assert run_post(tmp_path).returncode == 1
    write_waves(tmp_path / phase.DATA_FILE, STARTS)
    assert "no target separation" in run_post(tmp_path, corner="ff").stderr
    assert "not a voltage" in run_post(tmp_path, vdd="high").stderr


@pytest.mark.parametrize("case, message", [
    ("sizes_phasegen_delay_nan.toml", "opl_phasegen.delay_tt_ps.rise of CLK3 must be a finite "
                                      "number, not nan"),
    ("sizes_phasegen_pin_cap_inf.toml", "opl_phasegen.pin_cap_ff must be a finite number, "
                                        "not inf"),
    ("sizes_nokit.toml", "kit 'nokit' is not supported"),
])
def test_post_script_names_a_bad_sizes_entry_in_one_line(tmp_path, monkeypatch, capsys, case,
                                                         message):
    write_waves(tmp_path / phase.DATA_FILE, STARTS)
    monkeypatch.setattr(circuit, "SIZES_FILE", CASES / case)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert phase.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    err = captured.err.splitlines()
    assert len(err) == 1 and err[0].startswith("error: ") and message in err[0], captured
    assert captured.out == ""


# ---- bench verdict --------------------------------------------------------

def sim_text(tt, ss):
    def line(corner, values):
        names = [f"ratio{n}" for n in phase.gap_names()]
        return f"phasegen {corner}: " + ", ".join(f"{n}={v}" for n, v in zip(names, values)) \
            + ", gap_mean_ps=25.0"
    return "\n".join([line("tt", tt), line("ss", ss), "Not a sign-off."])


def test_verdict_passes_when_every_gap_is_within():
    passed, lines = phasebench.verdict(phasebench.parse(sim_text([1.0] * 5, [0.95] * 5)))
    assert passed and len(lines) == 2


@pytest.mark.parametrize("late", [1.14, 0.86])
def test_verdict_names_exactly_one_gap(late):
    values = [1.0, 1.0, 1.0, 1.0, late]
    passed, lines = phasebench.verdict(phasebench.parse(sim_text(values, values)))
    assert not passed
    assert lines[-1] == "exactly one gap out of limit at every corner: CLK5 to CLK6"


def test_verdict_with_two_gaps_out_is_no_single_gap():
    values = [1.0, 1.0, 1.12, 0.88, 1.0]
    passed, lines = phasebench.verdict(phasebench.parse(sim_text(values, values)))
    assert not passed
    assert not any("every corner" in line for line in lines)


def test_verdict_with_one_gap_out_at_one_corner_only():
    passed, lines = phasebench.verdict(
        phasebench.parse(sim_text([1.0, 1.0, 1.0, 1.0, 1.14], [1.0] * 5)))
    assert not passed
    assert not any("every corner" in line for line in lines)


@pytest.mark.parametrize("text, message", [
    ("phasegen tt: ratio12=1.0\n", "lacks ratio23"),
    ("phasegen tt: ratio12=one, ratio23=1\n", "cannot read"),
    ("nothing printed\n", "no phasegen figures printed for tt, ss"),
])
def test_bench_output_that_cannot_be_read_fails(text, message):
    with pytest.raises(phasebench.BenchError, match=message):
        phasebench.parse(text)


# ---- generator parameters -------------------------------------------------

def entry():
    data = circuit.load_sizes(circuit.SIZES_FILE)
    return copy.deepcopy(data[phasegen.NAME])


def test_committed_parameters_load():
    params, stages = phasegen.load_params(entry(), "sizes")
    assert [s.name for s in stages] == list(phasegen.STAGES)
    assert params.loads_ff == pytest.approx([n * params.pin_cap_ff + c
                                             for n, c in zip(params.pins, params.net_cap_ff)])


@pytest.mark.parametrize("key, value, message", [
    ("net_cap_ff", [5.0] * 5, "holds 5 values, not one for each of the 6 phases"),
    ("pins", [4] * 7, "holds 7 values"),
    ("net_cap_ff", [5.0, 5.0, -0.1, 5.0, 5.0, 5.0],
     "net_cap_ff of CLK3 is -0.1 fF; it must lie between 0 and 4800 fF"),
    ("pins", [4, 4, 4, 4, 4, -1], "pins of CLK6 is -1; it must lie between 0 and 1794"),
    ("pins", [4, 4, 4, 4, 4, 4.5], "whole number"),
    ("pin_cap_ff", 0, "pin_cap_ff is 0 fF; it must lie above 0 and at most 43.5 fF"),
    ("separation_tt_ps", -25.0,
     "separation_tt_ps is -25 ps; it must lie above 0 and at most 643.6 ps"),
    ("separation_ss_ps", "slow", "must be a number"),
    ("colour", "red", "unknown key 'colour'"),
    ("delay_tt_ps", {"rise": [40.0] * 6}, "must be a table of rise and fall"),
    ("delay_tt_ps", {"rise": [40.0] * 6, "fall": [40.0] * 5}, "holds 5 values"),
    ("delay_tt_ps", {"rise": [40.0] * 6, "fall": [40.0, 0.0, 40.0, 40.0, 40.0, 40.0]},
     "fall of CLK2 is 0 ps; it must lie above 0 and at most 1170 ps"),
    ("delay_tt_ps", {"rise": [40.0] * 5 + [-1.0], "fall": [40.0] * 6},
     "rise of CLK6 is -1 ps; it must lie above 0"),
    ("delay_tt_ps", {"rise": [40.0] * 5 + ["late"], "fall": [40.0] * 6}, "must be a number"),
    ("separation_tt_ps", math.nan, "separation_tt_ps must be a finite number, not nan"),
    ("separation_ss_ps", math.inf, "separation_ss_ps must be a finite number, not inf"),
    ("pin_cap_ff", math.inf, "pin_cap_ff must be a finite number, not inf"),
    pytest.param("pin_cap_ff", 10 ** 400, "pin_cap_ff must be a finite number, not 1000",
                 id="pin_cap_ff-past-a-float"),
    ("pins", [4, 4, 4, 4, 4, math.nan], "pins of CLK6 must be a finite number, not nan"),
    ("net_cap_ff", [5.0, -math.inf, 5.0, 5.0, 5.0, 5.0],
     "net_cap_ff of CLK2 must be a finite number, not -inf"),
    ("net_cap_ff", [5.0, 5.0, 5.0, 5.0, 5.0, math.nan],
     "net_cap_ff of CLK6 must be a finite number, not nan"),
    ("delay_tt_ps", {"rise": [40.0, 40.0, math.nan, 40.0, 40.0, 40.0], "fall": [40.0] * 6},
     "delay_tt_ps.rise of CLK3 must be a finite number, not nan"),
    ("delay_tt_ps", {"rise": [40.0] * 6, "fall": [40.0] * 5 + [math.inf]},
     "delay_tt_ps.fall of CLK6 must be a finite number, not inf"),
    ("edge_ps", {"tt": {"rise": 80.0, "fall": 60.0}}, "must be a table of the corners tt and ss"),
    ("edge_ps", {"tt": {"rise": 80.0}, "ss": {"rise": 80.0, "fall": 60.0}},
     "edge_ps.tt must give exactly rise and fall"),
    ("edge_ps", {"tt": {"rise": 80.0, "fall": 0.0}, "ss": {"rise": 80.0, "fall": 60.0}},
     "edge_ps.tt.fall is 0 ps; it must lie above 0 and at most 480 ps"),
    ("edge_ps", {"tt": {"rise": math.nan, "fall": 60.0}, "ss": {"rise": 80.0, "fall": 60.0}},
     "edge_ps.tt.rise must be a finite number, not nan"),
    ("edge_ps", {"tt": {"rise": 80.0, "fall": 60.0}, "ss": {"rise": 80.0, "fall": math.inf}},
     "edge_ps.ss.fall must be a finite number, not inf"),
])
def test_parameters_past_their_limits_fail(key, value, message):
    table = entry()
    table[key] = value
    with pytest.raises(phasegen.PhaseError, match=re.escape(message)):
        phasegen.load_params(table, "sizes")


# ---- ranges ---------------------------------------------------------------

EDGES_AT = {"tt": {"rise": 80.0, "fall": 60.0}, "ss": {"rise": 120.0, "fall": 100.0}}


def edges(corner, edge, value):
    table = copy.deepcopy(EDGES_AT)
    table[corner][edge] = value
    return table


def delays(edge, value):
    table = {"rise": [40.0] * 6, "fall": [40.0] * 6}
    table[edge] = [40.0] * 5 + [value]
    return table


@pytest.mark.parametrize("key, value, message", [
    ("separation_tt_ps", 643.7, "separation_tt_ps is 643.7 ps; it must lie above 0 and at "
                                "most 643.6 ps"),
    ("separation_ss_ps", 1e12, "separation_ss_ps is 1e+12 ps; it must lie above 0 and at "
                               "most 643.6 ps"),
    ("pin_cap_ff", 43.51, "pin_cap_ff is 43.51 fF; it must lie above 0 and at most 43.5 fF"),
    ("pin_cap_ff", 1e30, "pin_cap_ff is 1e+30 fF"),
    ("net_cap_ff", [5.0] * 5 + [4800.01], "net_cap_ff of CLK6 is 4800.01 fF; it must lie "
                                          "between 0 and 4800 fF"),
    ("net_cap_ff", [1e30] + [5.0] * 5, "net_cap_ff of CLK1 is 1e+30 fF"),
    ("pins", [16] * 5 + [1795], "pins of CLK6 is 1795; it must lie between 0 and 1794"),
    ("pins", [10 ** 9] + [16] * 5, "pins of CLK1 is 1e+09; it must lie between 0 and 1794"),
    ("delay_tt_ps", delays("rise", 1170.01), "delay_tt_ps.rise of CLK6 is 1170.01 ps; it must "
                                             "lie above 0 and at most 1170 ps"),
    ("delay_tt_ps", delays("fall", 1e30), "delay_tt_ps.fall of CLK6 is 1e+30 ps"),
    ("edge_ps", edges("tt", "rise", 480.01), "edge_ps.tt.rise is 480.01 ps; it must lie "
                                             "above 0 and at most 480 ps"),
    ("edge_ps", edges("ss", "fall", 1e9), "edge_ps.ss.fall is 1e+09 ps"),
])
def test_parameters_just_past_their_ranges_fail(key, value, message):
    table = entry()
    table[key] = value
    with pytest.raises(phasegen.PhaseError, match=f"^sizes: opl_phasegen.{re.escape(message)}"):
        phasegen.load_params(table, "sizes")


@pytest.mark.parametrize("key, value", [
    ("separation_tt_ps", 643.6),
    ("separation_ss_ps", 643.6),
    ("pin_cap_ff", 43.5),
    ("delay_tt_ps", delays("rise", 1170.0)),
    ("edge_ps", edges("ss", "fall", 480.0)),
])
def test_parameters_at_their_ranges_load(key, value):
    table = entry()
    table[key] = value
    params, _ = phasegen.load_params(table, "sizes")
    assert getattr(params, {"separation_tt_ps": "separation_ps",
                            "separation_ss_ps": "separation_ps"}.get(key, key))


def test_load_of_a_phase_is_held_to_its_range():
    table = entry()
    table["pin_cap_ff"] = 3.0
    table["pins"] = [1600] * 6
    table["net_cap_ff"] = [0.0] * 5 + [0.01]
    params, _ = phasegen.load_params({**table, "net_cap_ff": [0.0] * 6}, "sizes")
    assert params.loads_ff == (4800.0,) * 6
    with pytest.raises(phasegen.PhaseError, match=re.escape(
            "sizes: opl_phasegen.pins and net_cap_ff of CLK6 load it with 1600 x 3 + 0.01 fF; "
            "a phase's load must lie between 0 and 4800 fF")):
        phasegen.load_params(table, "sizes")


def test_zero_loads_are_allowed():
    table = entry()
    table["net_cap_ff"] = [0.0] * 6
    table["pins"] = [0] * 6
    params, _ = phasegen.load_params(table, "sizes")
    assert params.loads_ff == (0.0,) * 6


@pytest.mark.parametrize("change, message", [
    ({"fingers": 3}, "positive even number"),
    ({"fingers": 0}, "positive even number"),
    ({"fingers": 18}, "positive even number of at most 16, not 18"),
    ({"fingers": 10 ** 9}, "positive even number of at most 16"),
    ({"wn": 0.0}, "wn must be a positive width in um, not 0"),
    ({"wp": -0.5}, "wp must be a positive width in um, not -0.5"),
    ({"wn": "wide"}, "must be a number"),
    ({"wn": math.nan}, "stages.F3.wn must be a finite number, not nan"),
    ({"wp": math.inf}, "stages.F3.wp must be a finite number, not inf"),
    ({"wp": -math.inf}, "stages.F3.wp must be a finite number, not -inf"),
])
def test_stages_past_their_limits_fail(change, message):
    table = entry()
    table["stages"]["F3"] = {**table["stages"]["F3"], **change}
    with pytest.raises(phasegen.PhaseError, match=message):
        phasegen.load_params(table, "sizes")


def test_sixteen_fingers_are_allowed():
    table = entry()
    table["stages"]["F3"] = {**table["stages"]["F3"], "fingers": 16}
    _, stages = phasegen.load_params(table, "sizes")
    assert stages[-1].fingers == 16


def test_missing_stage_fails():
    table = entry()
    del table["stages"]["E2"]
    with pytest.raises(phasegen.PhaseError, match="lacks E2"):
        phasegen.load_params(table, "sizes")


# ---- sizing ---------------------------------------------------------------

def test_stage_from_width_uses_even_fingers():
    assert phasesize.stage("F1", 3.0) == phasegen.Stage("F1", "e1", "CLK4", 6, 0.5, 0.75)
    assert phasesize.stage("L3", 0.1).wn == 0.3         # Cnt.a plus Cnt.c twice
    assert phasesize.stage("E1", 1.48).fingers == 2
    assert phasesize.stage("E1", 1.485).fingers == 4


def test_target_just_below_the_smallest_separation_fails(tmp_path):
    params, _ = phasegen.load_params(entry(), "sizes")
    least = phasesize.smallest_separation(params, tmp_path / "least", "tt")
    params.separation_ps["tt"] = round(least - 0.1, 2)
    with pytest.raises(phasegen.PhaseError, match=r"at tt is below the smallest that three "
                                                  r"chains give at these loads"):
        phasesize.size(params, tmp_path, log=lambda line: None)


def test_target_check_at_its_limit():
    phasesize.check_target("ss", 30.0, 30.0)
    with pytest.raises(phasegen.PhaseError, match="30 ps at ss is below the smallest"):
        phasesize.check_target("ss", 30.0, 30.05)


def test_write_sizes_replaces_only_the_phasegen_stages(tmp_path):
    path = tmp_path / "sizes.toml"
    shutil.copy(circuit.SIZES_FILE, path)
    before = tomllib.loads(path.read_text())
    stages = [phasesize.stage(name, 1.0) for name in phasegen.STAGES]
    phasesize.write_sizes(path, stages, 39.46, "a test run")
    after = tomllib.loads(path.read_text())
    assert after["opl_phasegen"]["separation_ss_ps"] == 39.5
    assert after["opl_phasegen"]["run"] == "a test run"
    assert after["opl_phasegen"]["stages"]["D2"] == {"fingers": 2, "wn": 0.5, "wp": 0.75}
    for key in before:
        if key != "opl_phasegen":
            assert after[key] == before[key]
    phasegen.load_params(after["opl_phasegen"], path)


def test_extracted_netlist_needs_the_subcircuit_and_its_ends(tmp_path):
    params, stages = phasegen.load_params(entry(), "sizes")
    cell = phasegen.build(params, stages)
    path = tmp_path / "x.spice"
    path.write_text(f".subckt opl_phasegen {' '.join(cell.ports)}\nX1 a b c\n.ends opl_phasegen\n")
    assert phasesize.read_extracted(path, cell).startswith(".subckt")
    path.write_text(f".subckt opl_phasegen {' '.join(cell.ports)}\nX1 a b c\n")
    with pytest.raises(phasegen.PhaseError, match="holds no .subckt"):
        phasesize.read_extracted(path, cell)


# ---- against a second measurement -----------------------------------------

def test_edges_agree_with_ngspice_measure(tmp_path):
    """The post script's rise times against ngspice's own .meas on the same run."""
    params, stages = phasegen.load_params(entry(), "sizes")
    cell = phasegen.build(params, stages)
    times = phasesize.simulate(cell, "tt", tmp_path / "run")
    deck = (tmp_path / "run" / "run.sp").read_text()
    measures = "\n".join(f"meas tran t{k} when v(clk{k})=0.6 rise=1" for k in range(1, 7))
    deck = deck.replace("wrdata", "meas tran t0 when v(clk)=0.6 rise=1\n" + measures + "\nwrdata")
    (tmp_path / "run" / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path / "run", capture_output=True,
                            text=True, env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"))
    found = {k: float(v) for k, v in re.findall(r"^(t\d)\s*=\s*(\S+)", result.stdout, flags=re.M)}
    measured = [(found[f"t{k}"] - found["t0"]) * 1e12 for k in range(1, 7)]
    assert times == pytest.approx(measured, abs=0.05)


# ---- command line ---------------------------------------------------------

def test_phasegen_command_refuses_a_missing_or_foreign_netlist(tmp_path, capsys):
    from edge_predict_sizer import cli

    assert cli.main(["phasegen", "--extracted", str(tmp_path / "none.spice")]) == 1
    assert "run `signoff extract signoff/opl.toml opl_phasegen`" in capsys.readouterr().err

    other = tmp_path / "other.spice"
    other.write_text(".subckt opl_phasegen CLK1 CLK2 CLK VDD VSS\n.ends opl_phasegen\n")
    assert cli.main(["phasegen", "--extracted", str(other)]) == 1
    assert "ports of opl_phasegen are 'CLK1 CLK2 CLK VDD VSS'" in capsys.readouterr().err


def test_phasegen_command_refuses_a_garbled_sizes_file(capsys):
    from edge_predict_sizer import cli

    assert cli.main(["phasegen", "--sizes", str(CASES / "sizes_garbled.toml")]) == 1
    assert "is not valid TOML" in capsys.readouterr().err


def test_stage_pinned_at_its_narrowest_is_named(monkeypatch, tmp_path):
    """A lag that stays short with L3 at its narrowest ends the tuning with L3 named."""
    params, _ = phasegen.load_params(entry(), "sizes")
    params.separation_ps["tt"] = 25.0       # the made-up rises below are set for 25 ps
    monkeypatch.setattr(phasesize, "smallest_separation", lambda *args: 20.0)
    monkeypatch.setattr(phasesize, "simulate",
                        lambda cell, *args: [50.0, 75.0, 90.0, 125.0, 150.0, 165.0])
    with pytest.raises(phasegen.PhaseError, match=r"L3 is at its narrowest \(0.6 um of nMOS\)"):
        phasesize.size(params, tmp_path, log=lambda line: None)
