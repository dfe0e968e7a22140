# Chain bench

## 1 Bench

The chain bench (edge_predict_sizer.chain) runs ten stages of one OPL logic cell, from the netlist that `signoff extract` writes, at one clock separation and corner. It follows the paper's chains of ten gates at a fanout of four (Output Prediction Logic, section V). Each stage output drives four input pins: the pins of the next stage that the pattern joins to it and, for each pin short of four, a side copy of the cell driven on one pin. Each side copy drives a capacitor of one input capacitance of its driven pin. Stage 10 drives an eleventh stage with its own side copies, and the eleventh stage's output carries one input capacitance.

The input capacitance is measured first in the same deck, on the same netlist and corner. One copy of the cell for each driven pin is held with CLK high and its output open, its pin is ramped up and down with the clock edges below, and the capacitance is the charge over twice the swing. The `alter` lines of the deck then set every load capacitor to it before the chain transient.

### 1.1 Timing

Clock k rises through half VDD at T0 + (k - 1) x separation and falls one clock high time later, so every clock is high for the same time. The chain input falls through half VDD at T0, so even stages fall and odd stages stay high. Clocks and the input are linear ramps whose 10 to 90% times are the phase generator's measured edges (edge_ps of [opl_phasegen] in cells/sizes.toml). The constants of the bench are listed below.

| name      | value                          | use                                                                  |
|-----------|--------------------------------|----------------------------------------------------------------------|
| T0        | 0.6 ns                         | input fall and CLK1 rise, both at half VDD                           |
| HOLD      | 1.2 ns                         | CLK1 falls this long after CLK10 rises; clock high time is 9 x separation + HOLD |
| PRECHARGE | 0.8 ns                         | simulated after CLK11 falls                                          |
| STEP      | 5 ps                           | largest transient step                                               |
| SETTLED   | 0.1 x VDD                      | every stage must be this close to its rail when CLK1 falls           |
| RECOVERED | 0.95 x VDD                     | level at which a node that evaluated low counts as precharged        |
| edges, tt | 82.3 ps rise, 65.8 ps fall     | 10 to 90%, 1.20 V, 25 C, mos_tt                                      |
| edges, ss | 126.5 ps rise, 105.9 ps fall   | 10 to 90%, 1.08 V, 125 C, mos_ss                                     |

### 1.2 Patterns

Each deck holds one chain, with its own supply and clocks, for every input pattern of its cell. The first pattern times the chain. The others are the patterns in which the pins that must fall for Y to stay high fall together, and every pattern counts for the glitch floor. The patterns are named below as the tables of section 3 name them.

| cell        | delay pattern                       | other patterns (pins falling, other pin of each pair high) |
|-------------|-------------------------------------|-------------------------------------------------------------|
| opl_inv_1   | a: A                                | none                                                        |
| opl_nand2_1 | a: A, with B high                   | b: B, with A high                                           |
| opl_nor3_1  | a: A, with B and C low              | a_b_c: A, B and C                                           |
| opl_a22oi_1 | a1: A1, with A2 high, B1 and B2 low | a1_b1, a1_b2, a2_b1, a2_b2                                  |

### 1.3 Figures

The figures of one run are defined below. Times are read at half VDD.

| figure              | definition                                                                                          |
|---------------------|-----------------------------------------------------------------------------------------------------|
| delay               | input fall to the last crossing of any of the ten stage outputs before CLK1 falls, in the delay pattern |
| stage 10 first      | input fall to the first crossing of stage 10, in the delay pattern                                  |
| floor               | lowest voltage of any node that should stay high (odd stages and their side copies), from the start of the run, where every node is precharged, until CLK1 falls, over every pattern |
| floor set by        | pattern and node of the floor: yK is the output of stage K, sK_N side copy N of stage K             |
| energy VDD          | charge drawn from VDD over the whole chain transient times VDD, in the delay pattern                |
| energy CLK          | charge delivered by the eleven clock sources times VDD, in the delay pattern                        |
| precharge           | from each clock's fall to the return to RECOVERED of the slowest node of its stage that evaluated low, largest over every pattern |

A stage that dips through half VDD and recovers crosses twice, so its recovery sets the delay. Stage 10's first crossing is given beside the delay, and the two differ only where such a recovery is the last edge of the chain. A run fails, with the cell, corner and separation named, when ngspice fails, a waveform or the pin capacitance is missing, the data file holds a column that the cell's deck does not write, a stage misses SETTLED when CLK1 falls, or a node that evaluated low is not back at RECOVERED by the end of the run.

The signoff limit of 0.6 V on the floor is half the tt supply. The paper prohibits glitches deeper than half VDD (Output Prediction Logic, section V).

## 2 Running the bench

One point is run by the command below, from the project root. It extracts the cell as last built, runs its deck in build/chain/CELL/ and prints the figures, together with the pin capacitance of every driven pin (cin_PIN_ff) and the node that set the floor in the terms of the tables' floor set by column (floor_set_by = a_b_c, y9).

```
.venv/bin/edge-predict-sizer chain CELL --separation PS --corner tt|ss
```

The build writes one deck of each logic cell at each corner into build/benches/chain/ (CELL_CORNER.sp), at the corner's separation from cells/sizes.toml, 28.5 ps at tt and 46.6 ps at ss. `edge-predict-sizer update` copies them to benches/chain/, the committed copies that signoff's rebuilt check holds to the build's. Each deck is a bench of signoff/opl.toml named chain_SHORT_CORNER (chain_inv_tt to chain_a22oi_ss), whose post script `python -m edge_predict_sizer.chain post CELL` reads the waveforms and prints the figures as name = number lines, without the floor's node. It refuses the run when the deck that signoff ran, run.sp in the run folder, instantiates another cell (signoff drops the deck's title and comments there), or when the data file's columns are not exactly the vectors of the cell's deck. signoff/opl.limits.toml bounds each bench's floor at 0.6 V at the deck's separation (glitch_SHORT_CORNER) and at 0.9 of it (glitch_SHORT_CORNER_short, frac = 0.9).

The tables of section 3 are written by tools/chain_table.py. It checks that build/ was drawn from today's cells/sizes.toml, extracts the cells into build/chaintable/extracted/, and runs every point in its own folder build/chaintable/runs/CELL_CORNER_Mx/, with M the multiple of the corner's separation. Its options are listed below.

| option          | default                          | meaning                                         |
|-----------------|----------------------------------|-------------------------------------------------|
| --cells CELL... | the four logic cells             | cells to tabulate                               |
| --workers N     | 4                                | ngspice runs at once, one thread each, 1 to 64  |
| --out FILE      | build/chaintable/chain_table.md  | table file                                      |

A failed point is printed as an error, its row reads "failed" and the file lists its message, and the command exits 1.

## 3 Results

The tables below were made by `python3 tools/chain_table.py --workers 4` on the extracted cells of today's build. The 64 points took 486 s of wall time with four ngspice processes, and none failed. Each table is pasted unchanged from build/chaintable/chain_table.md.

Generated by `python3 tools/chain_table.py --workers 4`; do not edit.

Chain of opl_inv_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 246.8 | 246.8 | 0.614 | a, y9 | 376.4 | 184.6 | 110.8 |
| 0.25 | 7.125 | 255.1 | 255.1 | 0.624 | a, y9 | 353.9 | 182.1 | 111.2 |
| 0.5 | 14.25 | 276.1 | 276.1 | 0.655 | a, y9 | 333.0 | 181.7 | 111.1 |
| 0.75 | 21.375 | 309.8 | 309.8 | 0.730 | a, y9 | 313.6 | 181.1 | 110.9 |
| 0.9 | 25.65 | 333.9 | 333.9 | 0.801 | a, y9 | 302.8 | 180.7 | 110.9 |
| 1 | 28.5 | 351.7 | 351.7 | 0.858 | a, y9 | 296.1 | 180.3 | 110.9 |
| 1.5 | 42.75 | 463.9 | 463.9 | 1.041 | a, y9 | 276.5 | 179.7 | 110.7 |
| 2 | 57 | 592.4 | 592.4 | 1.072 | a, y9 | 273.1 | 180.0 | 111.1 |

Chain of opl_inv_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 419.8 | 419.8 | 0.552 | a, y9 | 295.7 | 142.0 | 170.8 |
| 0.25 | 11.65 | 432.8 | 432.8 | 0.561 | a, y9 | 279.9 | 141.2 | 171.3 |
| 0.5 | 23.3 | 465.1 | 465.1 | 0.589 | a, y9 | 264.9 | 140.9 | 171.3 |
| 0.75 | 34.95 | 515.0 | 515.0 | 0.657 | a, y9 | 250.2 | 140.4 | 171.1 |
| 0.9 | 41.94 | 550.9 | 550.9 | 0.725 | a, y9 | 241.5 | 140.0 | 171.1 |
| 1 | 46.6 | 577.9 | 577.9 | 0.778 | a, y9 | 235.8 | 139.7 | 171.1 |
| 1.5 | 69.9 | 758.4 | 758.4 | 0.951 | a, y9 | 220.1 | 139.2 | 171.0 |
| 2 | 93.2 | 968.4 | 968.4 | 0.978 | a, y9 | 217.9 | 139.4 | 172.5 |

Chain of opl_nand2_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 310.9 | 310.9 | 0.620 | b, y9 | 467.2 | 181.1 | 124.4 |
| 0.25 | 7.125 | 320.6 | 320.6 | 0.629 | a, y9 | 446.3 | 178.9 | 124.8 |
| 0.5 | 14.25 | 338.9 | 338.9 | 0.649 | a, y9 | 426.8 | 178.5 | 125.1 |
| 0.75 | 21.375 | 368.5 | 368.5 | 0.690 | a, y9 | 408.9 | 178.1 | 125.2 |
| 0.9 | 25.65 | 390.3 | 390.3 | 0.727 | a, y9 | 398.9 | 177.7 | 125.2 |
| 1 | 28.5 | 406.0 | 406.0 | 0.759 | a, y9 | 392.6 | 177.5 | 125.4 |
| 1.5 | 42.75 | 499.9 | 499.9 | 0.953 | b, y9 | 365.0 | 176.1 | 125.8 |
| 2 | 57 | 619.9 | 619.9 | 1.031 | b, y9 | 352.6 | 175.5 | 126.3 |

Chain of opl_nand2_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 527.9 | 527.9 | 0.546 | b, s9_1 | 367.4 | 139.2 | 192.0 |
| 0.25 | 11.65 | 543.2 | 543.2 | 0.556 | b, s9_1 | 352.6 | 138.5 | 192.5 |
| 0.5 | 23.3 | 572.4 | 572.4 | 0.582 | a, y9 | 338.6 | 138.2 | 192.9 |
| 0.75 | 34.95 | 618.1 | 618.1 | 0.618 | a, y9 | 325.3 | 137.9 | 192.9 |
| 0.9 | 41.94 | 651.0 | 651.0 | 0.651 | a, y9 | 317.8 | 137.6 | 193.1 |
| 1 | 46.6 | 674.8 | 674.8 | 0.679 | a, y9 | 312.8 | 137.4 | 193.3 |
| 1.5 | 69.9 | 819.5 | 819.5 | 0.865 | b, y9 | 290.2 | 136.2 | 194.1 |
| 2 | 93.2 | 1013.5 | 1013.5 | 0.939 | b, y9 | 280.2 | 135.7 | 195.5 |

Chain of opl_nor3_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 291.3 | 181.6 | 0.478 | a_b_c, y9 | 542.0 | 188.5 | 160.9 |
| 0.25 | 7.125 | 262.3 | 262.3 | 0.489 | a_b_c, y9 | 514.6 | 186.8 | 161.0 |
| 0.5 | 14.25 | 312.2 | 312.2 | 0.523 | a_b_c, y9 | 487.6 | 186.4 | 161.1 |
| 0.75 | 21.375 | 347.7 | 347.7 | 0.584 | a_b_c, y9 | 461.6 | 186.0 | 160.9 |
| 0.9 | 25.65 | 369.1 | 369.1 | 0.632 | a_b_c, y9 | 446.8 | 185.6 | 160.8 |
| 1 | 28.5 | 384.5 | 384.5 | 0.669 | a_b_c, y9 | 437.6 | 185.3 | 160.8 |
| 1.5 | 42.75 | 483.8 | 483.8 | 0.848 | a_b_c, y9 | 405.9 | 184.5 | 160.8 |
| 2 | 57 | 606.1 | 606.1 | 0.904 | a_b_c, y9 | 395.9 | 184.2 | 160.5 |

Chain of opl_nor3_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 501.2 | 318.8 | 0.433 | a_b_c, y9 | 424.6 | 145.2 | 247.5 |
| 0.25 | 11.65 | 449.1 | 449.1 | 0.442 | a_b_c, y9 | 405.5 | 144.7 | 247.7 |
| 0.5 | 23.3 | 525.8 | 525.8 | 0.477 | a_b_c, y9 | 385.9 | 144.4 | 247.7 |
| 0.75 | 34.95 | 579.0 | 579.0 | 0.537 | a_b_c, y9 | 366.4 | 143.9 | 247.6 |
| 0.9 | 41.94 | 611.0 | 611.0 | 0.582 | a_b_c, y9 | 355.1 | 143.7 | 247.6 |
| 1 | 46.6 | 634.4 | 634.4 | 0.618 | a_b_c, y9 | 347.9 | 143.4 | 247.7 |
| 1.5 | 69.9 | 791.3 | 791.3 | 0.786 | a_b_c, y9 | 322.8 | 142.7 | 247.9 |
| 2 | 93.2 | 990.5 | 990.5 | 0.835 | a_b_c, y9 | 315.6 | 142.6 | 247.7 |

Chain of opl_a22oi_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 259.4 | 259.4 | 0.536 | a2_b2, y9 | 538.2 | 183.6 | 160.3 |
| 0.25 | 7.125 | 306.9 | 306.9 | 0.543 | a2_b2, y9 | 518.0 | 182.1 | 160.4 |
| 0.5 | 14.25 | 343.8 | 343.8 | 0.564 | a2_b2, y9 | 498.7 | 181.8 | 160.3 |
| 0.75 | 21.375 | 379.9 | 379.9 | 0.620 | a2_b2, y9 | 480.3 | 181.5 | 160.1 |
| 0.9 | 25.65 | 402.5 | 402.5 | 0.682 | a2_b2, y9 | 469.8 | 181.2 | 159.9 |
| 1 | 28.5 | 418.2 | 418.2 | 0.731 | a1, y9 | 463.0 | 181.0 | 159.9 |
| 1.5 | 42.75 | 508.4 | 508.4 | 0.910 | a1, y9 | 433.9 | 180.0 | 159.9 |
| 2 | 57 | 624.2 | 624.2 | 0.991 | a2_b2, y9 | 420.3 | 179.5 | 159.6 |

Chain of opl_a22oi_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 443.2 | 443.2 | 0.485 | a2_b2, y9 | 425.2 | 141.2 | 247.0 |
| 0.25 | 11.65 | 525.0 | 525.0 | 0.491 | a2_b2, y9 | 411.1 | 140.8 | 247.0 |
| 0.5 | 23.3 | 584.1 | 584.1 | 0.511 | a2_b2, y9 | 397.2 | 140.5 | 246.9 |
| 0.75 | 34.95 | 640.0 | 640.0 | 0.568 | a2_b2, y9 | 383.7 | 140.2 | 246.6 |
| 0.9 | 41.94 | 674.3 | 674.3 | 0.630 | a2_b2, y9 | 375.8 | 140.0 | 246.5 |
| 1 | 46.6 | 698.1 | 698.1 | 0.657 | a1, y9 | 370.7 | 139.9 | 246.6 |
| 1.5 | 69.9 | 835.9 | 835.9 | 0.822 | a1, y9 | 347.1 | 139.0 | 246.6 |
| 2 | 93.2 | 1021.5 | 1021.5 | 0.907 | a2_b2, y9 | 336.1 | 138.6 | 246.3 |

At the separations of cells/sizes.toml every floor holds 0.6 V, and the lowest is that of opl_nor3_1 at ss, 0.618 V. Below them the floor falls under 0.6 V first for opl_nor3_1, with all three inputs falling: up to 0.75 of the tt separation (0.584 V at 21.375 ps) and up to 0.9 of the ss one (0.582 V at 41.94 ps). opl_a22oi_1 falls under it up to 0.5 at tt (0.564 V) and 0.75 at ss (0.568 V), with A2 and B2 falling. opl_inv_1 and opl_nand2_1 fall under it only at ss, up to 0.5 of the separation (0.589 and 0.582 V at 23.3 ps), and at tt they keep 0.614 and 0.620 V even at zero separation. Every floor lies at stage 9. Row glitch_nor3_ss_short runs opl_nor3_1 at 0.9 of the ss separation too, with its clocks high 41.9 ps longer than here, and `signoff run signoff/opl.toml --only spec` gave it the same 0.582 V, so it stands on signoff/pending.

The delay differs from stage 10's first crossing only for opl_nor3_1 at zero separation, 291.3 against 181.6 ps at tt and 501.2 against 318.8 ps at ss. There stage 9 of pattern a dips through half VDD while stage 8 still holds its precharge, and its recovery after stage 8 falls is the last edge of the chain. opl_nor3_1 is therefore slower at zero separation than at 0.25 of it (262.3 ps at tt, 449.1 ps at ss). From 0.25 of the separation upward every delay grows, by 6.9 to 8.5 ps for each ps between 1 and 2 times, near the 9 ps of a chain that waits for every clock from CLK1 to CLK10. The chains are therefore mostly clock-limited at today's separations, and slower than at zero separation (351.7 against 246.8 ps for opl_inv_1 at tt). The paper finds its least delay near a separation of one gate delay (Output Prediction Logic, section II), while here it lies at zero or 0.25 of the separation.

At the separations of cells/sizes.toml the cells take the same order at both corners. By delay, from fastest, they are opl_inv_1, opl_nor3_1, opl_nand2_1 and opl_a22oi_1 (351.7 to 418.2 ps at tt). By floor, from lowest, they are opl_nor3_1, opl_a22oi_1, opl_nand2_1 and opl_inv_1 (0.669 to 0.858 V at tt). By energy from VDD, from least, they are opl_inv_1, opl_nand2_1, opl_nor3_1 and opl_a22oi_1 (296.1 to 463.0 fJ at tt), and it falls as the separation grows. The clock energy is 175.5 to 188.5 fJ at tt and 135.7 to 145.2 fJ at ss for every cell and separation. The precharge time hardly moves with separation: about 111 ps for opl_inv_1, 125 ps for opl_nand2_1 and 160 ps for opl_nor3_1 and opl_a22oi_1 at tt, and 171, 193 and 247 ps at ss.
