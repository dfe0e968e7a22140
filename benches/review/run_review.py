#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_review.py : runs the C1 and C2 review decks
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parents[1]
BUILD = REPO / "build" / "review"
KIT = "ihp-sg13g2"

VDD = {"tt": 1.20, "ss": 1.08}
WORKERS = 2

GLITCH_LIMIT = 0.6
HALF_PERIOD_PS = 600.0

C1_FOOTERS = ("0.77u", "1.54u")
C1_SEPARATIONS_PS = (10, 20, 30, 45, 60)
C1_PATTERNS = {
    "one_A": (1, 0, 0),
    "one_C": (0, 0, 1),
    "all": (1, 1, 1),
    "none": (0, 0, 0),
}
C2_PRECHARGE = ("0.15u", "0.3u", "0.56u", "1.12u")

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class ReviewError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# One ngspice run
# ---------------------------------------------------------------------------

def simulate(tag, deck, corner, params, measures):
    kit_ngspice = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    folder = BUILD / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    shutil.copy(kit_ngspice / ".spiceinit", folder / ".spiceinit")
    shutil.copy(BENCH / deck, folder / deck)
    shutil.copy(BENCH / f"corner_{corner}.inc", folder / "corner.inc")
    line = " ".join(f"{name}={value}" for name, value in params.items())
    (folder / "case.inc").write_text(f".param {line}\n")

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        raise ReviewError(f"{tag}: ngspice exited {result.returncode}, "
                          f"see {folder / 'ngspice.err'}")

    found = {name: float(value) for name, value in MEASURE.findall(result.stdout)}
    values = {}
    for name in measures:
        if name not in found or not math.isfinite(found[name]):
            raise ReviewError(f"{tag}: measure {name} missing, "
                              f"see {folder / 'ngspice.err'}")
        values[name] = found[name]
    return values


# ---------------------------------------------------------------------------
# C1 glitch floor of the NOR3
# ---------------------------------------------------------------------------

def c1_runs():
    runs = []
    for corner in VDD:
        for footer in C1_FOOTERS:
            for separation in C1_SEPARATIONS_PS:
                for pattern, (fall_a, fall_b, fall_c) in C1_PATTERNS.items():
                    key = (corner, footer, separation, pattern)
                    tag = f"c1_{corner}_foot{footer}_sep{separation}p_{pattern}"
                    params = {"wfoot": footer, "sep": f"{separation}p",
                              "falla": fall_a, "fallb": fall_b, "fallc": fall_c}
                    runs.append((key, tag, "c1_nor3_glitch.spice", corner, params,
                                 ("yclk", "floor", "yend")))
    return runs


def c1_report(results):
    print("C1  glitch floor of opl_nor3_1 (V), depth ratio (VDD - floor)")
    print(f"{'corner':<7}{'footer':<8}{'sep':>5}{'one A':>8}{'one C':>8}"
          f"{'all':>8}{'none':>8}{'all/A':>8}{'all/C':>8}  all<0.6<=one")
    worst_return = math.inf
    for corner, vdd in VDD.items():
        for footer in C1_FOOTERS:
            for separation in C1_SEPARATIONS_PS:
                floors = {}
                for pattern in C1_PATTERNS:
                    values = results[(corner, footer, separation, pattern)]
                    if values["yclk"] < 0.95 * vdd:
                        raise ReviewError(f"C1 {corner} {footer} {separation} ps "
                                          f"{pattern}: Y not precharged at CLK")
                    worst_return = min(worst_return, values["yend"] / vdd)
                    floors[pattern] = values["floor"]

                depth_all = vdd - floors["all"]
                ratio_a = depth_all / (vdd - floors["one_A"])
                ratio_c = depth_all / (vdd - floors["one_C"])
                single = min(floors["one_A"], floors["one_C"])
                crossing = floors["all"] < GLITCH_LIMIT <= single
                print(f"{corner:<7}{footer:<8}{separation:>5}"
                      f"{floors['one_A']:>8.3f}{floors['one_C']:>8.3f}"
                      f"{floors['all']:>8.3f}{floors['none']:>8.3f}"
                      f"{ratio_a:>8.2f}{ratio_c:>8.2f}  {'yes' if crossing else 'no'}")
    print(f"lowest v(y) at 1.1 ns over every C1 run: {worst_return:.4f} of VDD")
    print()


# ---------------------------------------------------------------------------
# C2 precharge time of the inverter
# ---------------------------------------------------------------------------

def c2_runs():
    runs = []
    for width in C2_PRECHARGE:
        key = ("ss", width)
        tag = f"c2_ss_pre{width}"
        runs.append((key, tag, "c2_inv_precharge.spice", "ss", {"wpre": width},
                     ("ylow", "tpre")))
    return runs


def c2_report(results):
    vdd = VDD["ss"]
    print("C2  precharge time of opl_inv_1 at ss, CLK 50% fall to v(y) = 0.95 VDD")
    print(f"{'wpre':<8}{'t (ps)':>8}{'half (ps)':>11}{'slack (ps)':>12}  fits")
    for width in C2_PRECHARGE:
        values = results[("ss", width)]
        if values["ylow"] > 0.1 * vdd:
            raise ReviewError(f"C2 {width}: Y not low before CLK falls")
        time_ps = values["tpre"] * 1e12
        slack = HALF_PERIOD_PS - time_ps
        print(f"{width:<8}{time_ps:>8.0f}{HALF_PERIOD_PS:>11.0f}{slack:>12.0f}"
              f"  {'yes' if slack >= 0 else 'no'}")
    print()


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    if "PDK_ROOT" not in os.environ:
        raise ReviewError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise ReviewError("ngspice not found on PATH")

    runs = c1_runs() + c2_runs()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {run[0]: pool.submit(simulate, *run[1:]) for run in runs}
        results = {key: future.result() for key, future in futures.items()}

    print(f"{len(runs)} ngspice runs, folders under {BUILD.relative_to(REPO)}/")
    print()
    c1_report(results)
    c2_report(results)


if __name__ == "__main__":
    try:
        main()
    except ReviewError as error:
        print(f"run_review: FAIL: {error}", file=sys.stderr)
        sys.exit(1)
