# ---------------------------------------------------------------------------
# test_phasedrive.py : phase gaps behind the kit clock buffers
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from edge_predict_sizer import phase, phasedrive

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "phasedrive.sp"
VDD = 1.2


# ---- made-up waveforms ----------------------------------------------------

def ramp(t, start, length):
    return min(max((t - start) / length, 0.0), 1.0) * VDD


def write_waves(path, starts, clk_edges, step=1e-12, stop=900e-12, drop=None):
    """One CLK ramp and six 30 ps phase ramps for each buffer tag."""
    names, columns = ["time"], []
    for tag in phasedrive.DRIVERS:
        for name in phasedrive.waves(tag):
            if name == drop:
                continue
            names.append(f"v({name})")
            if name.endswith("_clk"):
                columns.append(lambda t, e=clk_edges[tag]: ramp(t, 100e-12, e))
            else:
                k = int(name.rsplit("clk", 1)[1])
                columns.append(lambda t, s=starts[tag][k - 1]: ramp(t, s, 30e-12))
    lines = ["  ".join(names)]
    t = 0.0
    while t <= stop + 1e-18:
        lines.append("  ".join(f"{v:.6e}" for v in [t, *(column(t) for column in columns)]))
        t += step
    path.write_text("\n".join(lines) + "\n")
    return path


def starts_from_gaps(gaps_ps):
    times = [300e-12]
    for gap in gaps_ps:
        times.append(times[-1] + gap * 1e-12)
    return times


TARGET = phase.target("tt")
EVEN = [TARGET] * 5
EDGES = {"buf2": 150e-12, "buf4": 90e-12, "buf8": 50e-12, "buf16": 30e-12}


def figures(lines):
    return {name: float(value) for name, value in
            (re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)}


# ---- report ---------------------------------------------------------------

def test_ratios_and_pin_edge_against_hand_calculation(tmp_path):
    uneven = [0.95 * TARGET, 1.0 * TARGET, 0.8 * TARGET, 1.1 * TARGET, 1.0 * TARGET]
    starts = {tag: starts_from_gaps(EVEN) for tag in phasedrive.DRIVERS}
    starts["buf8"] = starts_from_gaps(uneven)
    path = write_waves(tmp_path / phasedrive.DATA_FILE, starts, EDGES)
    found = figures(phasedrive.report(path, "tt", VDD))
    assert found["ratio34_buf8"] == pytest.approx(0.8, abs=2e-4)
    assert found["ratio45_buf8"] == pytest.approx(1.1, abs=2e-4)
    assert found["farthest_buf8"] == pytest.approx(0.8, abs=2e-4)
    assert found["farthest_buf16"] == pytest.approx(1.0, abs=2e-4)

    # a straight ramp runs from 10% to 90% in 0.8 of its length, and CLK1's 30 ps ramp
    # from 300 ps crosses half VDD 15 ps in, CLK's from 100 ps half its length in
    for tag, edge in EDGES.items():
        assert found[f"pin_edge_{tag}_ps"] == pytest.approx(0.8 * edge * 1e12, abs=0.01)
        assert found[f"delay1_{tag}_ps"] == pytest.approx(315 - 100 - edge * 1e12 / 2, abs=0.01)


def test_every_driver_prints_its_figures(tmp_path):
    starts = {tag: starts_from_gaps(EVEN) for tag in phasedrive.DRIVERS}
    path = write_waves(tmp_path / phasedrive.DATA_FILE, starts, EDGES)
    names = list(figures(phasedrive.report(path, "ss", VDD)))
    assert names == [name for tag in phasedrive.DRIVERS
                     for name in (*(f"ratio{gap}_{tag}" for gap in phase.gap_names()),
                                  f"farthest_{tag}", f"pin_edge_{tag}_ps",
                                  f"delay1_{tag}_ps")]


@pytest.mark.parametrize("ratios, farthest", [
    ([0.95, 1.08], 1.08), ([1.08, 0.95], 1.08),
    ([1.05, 0.93], 0.93), ([0.93, 1.05], 0.93),
    ([1.0, 0.9001, 1.0998], 0.9001), ([1.0998, 1.0, 0.9001], 0.9001),
])
def test_farthest_is_the_ratio_farthest_from_one_in_either_order(ratios, farthest):
    assert phasedrive.farthest(ratios) == farthest


def test_farthest_of_nothing_fails():
    with pytest.raises(phase.PhaseMeasureError, match="no gap ratios"):
        phasedrive.farthest([])


def test_missing_column_is_named(tmp_path):
    starts = {tag: starts_from_gaps(EVEN) for tag in phasedrive.DRIVERS}
    path = write_waves(tmp_path / phasedrive.DATA_FILE, starts, EDGES, drop="buf4_clk3")
    with pytest.raises(phase.PhaseMeasureError, match=r"no column v\(buf4_clk3\)"):
        phasedrive.report(path, "tt", VDD)


def test_phase_that_never_rises_names_its_buffer(tmp_path):
    starts = {tag: starts_from_gaps(EVEN) for tag in phasedrive.DRIVERS}
    starts["buf16"][5] = 2e-9
    path = write_waves(tmp_path / phasedrive.DATA_FILE, starts, EDGES)
    with pytest.raises(phase.PhaseMeasureError, match="sg13g2_buf_16: CLK6 never rises"):
        phasedrive.report(path, "tt", VDD)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / phasedrive.DATA_FILE
    path.write_text("time v(buf2_clk)\n0 0\n1e-12 abc\n")
    with pytest.raises(phase.PhaseMeasureError, match="not numeric"):
        phasedrive.report(path, "tt", VDD)


# ---- deck -----------------------------------------------------------------

def test_deck_drives_each_generator_from_its_buffer():
    text = DECK.read_text()
    for tag, cell in phasedrive.DRIVERS.items():
        assert re.search(rf"^Xbuf_{tag}\s+{tag}_clk in vdd 0\s+{cell}$", text, re.M), tag
        assert re.search(rf"^Cwire_{tag}\s+{tag}_clk 0 10f$", text, re.M), tag
        assert re.search(rf"^Xinv_{tag}\s+{tag}_clkb {tag}_clk vdd 0\s+sg13g2_inv_2$",
                         text, re.M), tag
        gen = re.search(rf"^Xgen_{tag}\s+(.*)\s+opl_phasegen$", text, re.M)
        assert gen and gen[1].split() == [*phasedrive.waves(tag)[1:], f"{tag}_clk", "vdd", "0"]
    wrdata = re.search(r"^wrdata (\S+) (.*)$", text, re.M)
    assert wrdata[1] == phasedrive.DATA_FILE
    assert wrdata[2].split() == [f"v({name})" for tag in phasedrive.DRIVERS
                                 for name in phasedrive.waves(tag)]


# ---- post script ----------------------------------------------------------

def test_post_script_without_a_run_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "edge_predict_sizer.phasedrive"], cwd=REPO,
                            env=dict(env, PYTHONPATH=str(REPO)), capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_post_script_prints_the_run(tmp_path):
    starts = {tag: starts_from_gaps(EVEN) for tag in phasedrive.DRIVERS}
    write_waves(tmp_path / phasedrive.DATA_FILE, starts, EDGES)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
               SIGNOFF_VDD=str(VDD), PYTHONPATH=str(REPO))
    result = subprocess.run([sys.executable, "-m", "edge_predict_sizer.phasedrive"], cwd=REPO,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "farthest_buf8 = 1.0000" in result.stdout
