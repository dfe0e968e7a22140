# Review simulations C1 and C2

## 1 Design

An OPL-static gate is a static CMOS inverting gate with an nMOS footer, gated by CLK, in series with the pull-down at the VSS end and a precharge pMOS, gated by CLK, from Y to VDD. While CLK is low Y is precharged high, and while CLK is high the gate is an ordinary static gate. Two cases of the second design review are simulated here on stand-alone schematics of opl_nor3_1 (C1) and opl_inv_1 (C2). Devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um, instantiated as the PDK's subcircuits with no drain and source areas given, so the PDK's model computes them.

The gates simulated have the sizes below.

| gate | pull-down | footer | pull-up | precharge pMOS |
|---|---|---|---|---|
| opl_nor3_1 (C1) | A, B, C in parallel, 0.77 um each | 0.77 um or 1.54 um | A, B, C in series, 1.12 um each, A at VDD and C at Y | 1.12 um |
| opl_inv_1 (C2) | A, 0.74 um | 0.74 um | A, 1.12 um | 0.15, 0.3, 0.56 or 1.12 um |

These are schematic-level runs on the PDK's typical and slow models. They carry no layout parasitics and no mismatch, and their figures are not those of the extracted cells.

## 2 Testbenches and runs

The testbenches are the files below, all in benches/review/.

| file | contents |
|---|---|
| c1_nor3_glitch.spice | opl_nor3_1 with a fanout of four, ideal CLK and input ramps, floor measure |
| c2_inv_precharge.spice | opl_inv_1 with a 10 fF load, ideal CLK ramp, precharge time measure |
| corner_tt.inc | `.lib cornerMOSlv.lib mos_tt`, VDD = 1.20 V, 25 C |
| corner_ss.inc | `.lib cornerMOSlv.lib mos_ss`, VDD = 1.08 V, 125 C |
| run_review.py | writes one run folder per point, runs ngspice and prints the tables |

Every figure in this note was printed by the command below, run from the repository root with PDK_ROOT set.

```
python3 benches/review/run_review.py
```

The runner makes one folder per run under build/review/ and copies into it the PDK's ngspice .spiceinit, the deck, the corner file (as corner.inc) and a case.inc that holds the run's parameters (for example `.param wfoot=0.77u sep=20p falla=1 fallb=1 fallc=1`). It runs `ngspice -b` (ngspice 45) with PDK=ihp-sg13g2 and OMP_NUM_THREADS=1, and each deck sets `num_threads = 1` and `rndseed = 1`. At most two runs are active at once. The sweep is a fixed set of 84 runs (80 for C1 and 4 for C2), each a transient with a 0.5 ps (C1) or 1 ps (C2) maximum step. The runner exits non-zero with the run's name when ngspice fails, when a measure is missing or when a bench does not start in the intended state (Y precharged in C1, Y low in C2). The run that gave the figures below ended with exit status 0 in about 34 s on two parallel ngspice processes.

## 3 C1 glitch floor of opl_nor3_1

In this case all three inputs come from precharged gates, so they are high when CLK rises, and in the worst case they all fall together one separation later while Y should stay high. CLK rises at 100 ps and the inputs start to fall one separation later. CLK and every falling input are linear ramps of 30 ps from rail to rail (18 ps from 20% to 80%), so the separation is the same between start points and between 50% points. Each run starts from the operating point with CLK low, so Y is fully precharged.

Y is loaded by four copies of the gate, each with its input A on Y, B and C low, and the same footer as the gate under test. The copies are clocked one separation after CLK, as the next logic level is, and each drives 7.6 fF (four input capacitances at an estimated 1.9 fF, which was not measured here). The copies evaluate low while Y holds high, so their Miller kickback reaches Y as it would in a chain. The glitch floor is the lowest v(y) from 100 ps to 1.1 ns.

Four input patterns were run at each point.

| pattern | inputs high at CLK and then falling | inputs tied low |
|---|---|---|
| one A | A | B, C |
| one C | C | A, B |
| all | A, B, C | none |
| none | none | A, B, C |

Pattern (a) of the case, one input falling and the other two tied low, is run on both A and C, because the position of the falling input in the pMOS stack moves the floor by 35 to 55 mV. Pattern (b) is "all". The "none" pattern shows the kickback of the fanout alone. The depth ratio is (VDD - floor of all) / (VDD - floor of one input), the factor by which three discharging inputs deepen the glitch.

The floors and depth ratios are given below, in volts.

| corner | footer (um) | separation (ps) | one A | one C | all | none | ratio all / one A | ratio all / one C | all < 0.6 V while one input is not |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.77 | 10 | 1.050 | 1.010 | 0.871 | 1.062 | 2.20 | 1.73 | no |
| tt | 0.77 | 20 | 1.050 | 1.009 | 0.865 | 1.062 | 2.23 | 1.75 | no |
| tt | 0.77 | 30 | 1.028 | 0.981 | 0.800 | 1.061 | 2.32 | 1.82 | no |
| tt | 0.77 | 45 | 0.921 | 0.854 | 0.616 | 1.060 | 2.09 | 1.69 | no |
| tt | 0.77 | 60 | 0.803 | 0.713 | 0.412 | 1.060 | 1.98 | 1.62 | yes |
| tt | 1.54 | 10 | 1.028 | 0.993 | 0.860 | 1.042 | 1.97 | 1.64 | no |
| tt | 1.54 | 20 | 1.025 | 0.987 | 0.839 | 1.041 | 2.06 | 1.69 | no |
| tt | 1.54 | 30 | 0.973 | 0.918 | 0.700 | 1.040 | 2.20 | 1.77 | no |
| tt | 1.54 | 45 | 0.814 | 0.726 | 0.352 | 1.039 | 2.19 | 1.79 | yes |
| tt | 1.54 | 60 | 0.653 | 0.534 | 0.022 | 1.038 | 2.15 | 1.77 | no (one C is under 0.6 V too) |
| ss | 0.77 | 10 | 0.961 | 0.922 | 0.801 | 0.974 | 2.34 | 1.77 | no |
| ss | 0.77 | 20 | 0.960 | 0.922 | 0.800 | 0.973 | 2.32 | 1.77 | no |
| ss | 0.77 | 30 | 0.958 | 0.921 | 0.793 | 0.973 | 2.36 | 1.80 | no |
| ss | 0.77 | 45 | 0.921 | 0.877 | 0.713 | 0.972 | 2.31 | 1.81 | no |
| ss | 0.77 | 60 | 0.860 | 0.804 | 0.605 | 0.971 | 2.15 | 1.72 | no |
| ss | 1.54 | 10 | 0.943 | 0.907 | 0.791 | 0.957 | 2.11 | 1.67 | no |
| ss | 1.54 | 20 | 0.942 | 0.907 | 0.789 | 0.956 | 2.11 | 1.68 | no |
| ss | 1.54 | 30 | 0.933 | 0.892 | 0.750 | 0.955 | 2.24 | 1.76 | no |
| ss | 1.54 | 45 | 0.854 | 0.800 | 0.576 | 0.954 | 2.23 | 1.80 | yes |
| ss | 1.54 | 60 | 0.763 | 0.689 | 0.373 | 0.953 | 2.23 | 1.81 | yes |

Three falling inputs deepen the glitch 1.62 to 2.36 times against one, and the wider footer and the longer separation both lower the floor. Up to 30 ps every floor stays above 0.6 V, the lowest being 0.700 V (tt, 1.54 um footer, 30 ps). At 45 ps and 60 ps the three-input pattern falls under 0.6 V where the one-input bench does not: 0.352 V against 0.814 V (tt, 1.54 um footer, 45 ps), 0.412 V against 0.803 V (tt, 0.77 um footer, 60 ps) and 0.576 V against 0.854 V (ss, 1.54 um footer, 45 ps). At ss the generator's separation stretches about 1.5 times, so a library separation of 30 ps at tt becomes about 45 ps at ss, the lowest separation at which the case shows. In every run Y was back within 0.6% of VDD at 1.1 ns.

**C1 holds in these runs.** The one-input bench passes points at which the three-input pattern falls under 0.6 V (the rows marked yes above).

## 4 C2 precharge time of opl_inv_1

In this case Y starts low (A held high, so the static pull-up is off) and CLK falls, so only the precharge pMOS pulls Y up. CLK falls at 100 ps as a 30 ps linear ramp, and Y is loaded by 10 fF. The precharge time is measured from CLK's 50% fall to v(y) reaching 95% of VDD (1.026 V). These runs are at ss only.

The precharge times are given below beside a low half-period of 0.6 ns.

| precharge pMOS (um) | precharge time (ps) | low half-period (ps) | slack (ps) | fits the half-period |
|---|---|---|---|---|
| 0.15 | 834 | 600 | -234 | no |
| 0.30 | 575 | 600 | 25 | yes |
| 0.56 | 323 | 600 | 277 | yes |
| 1.12 | 176 | 600 | 424 | yes |

**C2 holds for a 0.15 um precharge pMOS**, which needs 834 ps to precharge against a 600 ps low half-period. It does not hold for 0.3 um and wider, although 0.3 um leaves only 25 ps of slack (table above).
