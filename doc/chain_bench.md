# Chain bench

## 1 Bench

The chain bench (edge_predict_sizer.chain) runs ten stages of one OPL logic cell, from the netlist that `signoff extract` writes, at one clock separation and corner. It follows the paper's chains of ten gates at a fanout of four (Output Prediction Logic, section V). Each stage output drives four input pins: the pins of the next stage that the pattern joins to it and, for each pin short of four, a side copy of the cell driven on one pin. Each side copy drives a capacitor of one input capacitance of its driven pin. Stage 10 drives an eleventh stage with its own side copies, and the eleventh stage's output carries one input capacitance. Each of the ten stage outputs also carries one capacitor of routed wire, cwire (section 1.4).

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
| edges, tt | 77.2 ps rise, 62.4 ps fall     | 10 to 90%, 1.20 V, 25 C, mos_tt                                      |
| edges, ss | 118.7 ps rise, 100.4 ps fall   | 10 to 90%, 1.08 V, 125 C, mos_ss                                     |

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

### 1.4 Stage wire

In the routed chain block (README section 1.2) each net between two stages of a chain carries wire beside its four input pins, 1.42 to 6.78 fF in the routing that gave the value below. Every stage output of the deck therefore carries one capacitor of the mean wire of those twenty nets (TAG_n1 to TAG_n5 of the INV, NAND2, NOR3 and A22OI chains), which is 3.67 fF. TAG_n0, driven by the launch flip-flop, and TAG_n6, which drives one D pin of the capture flip-flop, are left out, because neither joins two stages. The side copies and the eleventh stage keep their one input capacitance and no wire. They stand for the lightest load that an OPL output has, whose glitch is deepest, and their own nets in the block (TAG_sK_sideJ_y) carry 0.06 to 2.45 fF.

The value is wire_cap_ff of the [chain] table in cells/sizes.toml. It is the mean of 3.667 fF that `python -m edge_predict_sizer.wirecheck build/block/opl_chains.spef` printed for the block routed by `make views block`. The decks are written before the block is routed, so the value is committed, and every deck names it in a comment and carries it as `.param cwire`. `make block-steps` runs the same command on every fresh SPEF after the phase load check. It fails when the mean lies more than 10% from wire_cap_ff either way, and when the SPEF or the sizes file cannot be read or a stage net is missing. The twenty nets spread so widely that the standard error of their mean is 0.35 fF (9.5%), so a smaller drift is within what the mean can tell.

The table below gives the floor and delay of each deck with the wire 10% lower and 10% higher, from chain.run at the deck's separation on the netlists that the signoff runs of section 3 extracted. A 10% change moves the floors by 18 to 27 mV and the delays by 4 to 12 ps.

| cell        | corner | floor (V), 3.303 / 3.67 / 4.037 fF | delay (ps), 3.303 / 3.67 / 4.037 fF |
|-------------|--------|------------------------------------|-------------------------------------|
| opl_inv_1   | tt     | 0.697 / 0.671 / 0.645              | 390.2 / 394.8 / 399.5               |
| opl_inv_1   | ss     | 0.621 / 0.597 / 0.573              | 647.7 / 656.0 / 664.4               |
| opl_nand2_1 | tt     | 0.597 / 0.572 / 0.547              | 461.3 / 467.8 / 474.3               |
| opl_nand2_1 | ss     | 0.521 / 0.498 / 0.476              | 773.6 / 785.0 / 796.4               |
| opl_nor3_1  | tt     | 0.731 / 0.711 / 0.690              | 421.4 / 425.9 / 430.3               |
| opl_nor3_1  | ss     | 0.659 / 0.641 / 0.622              | 700.2 / 708.0 / 715.9               |
| opl_a22oi_1 | tt     | 0.638 / 0.617 / 0.597              | 471.3 / 477.5 / 483.6               |
| opl_a22oi_1 | ss     | 0.566 / 0.547 / 0.528              | 792.8 / 803.7 / 814.5               |

## 2 Running the bench

One point is run by the command below, from the project root. It extracts the cell as last built, runs its deck in build/chain/CELL/ and prints the figures, together with the pin capacitance of every driven pin (cin_PIN_ff) and the node that set the floor in the terms of the tables' floor set by column (floor_set_by = a_b_c, y9).

```
.venv/bin/edge-predict-sizer chain CELL --separation PS --corner tt|ss
```

The build writes one deck of each logic cell at each corner into build/benches/chain/ (CELL_CORNER.sp), at the corner's separation from cells/sizes.toml, 28.5 ps at tt and 46.6 ps at ss, and with the stage wire of section 1.4. `edge-predict-sizer update` copies them to benches/chain/, the committed copies that signoff's rebuilt check holds to the build's. Each deck is a bench of signoff/opl.toml named chain_SHORT_CORNER (chain_inv_tt to chain_a22oi_ss), whose post script `python -m edge_predict_sizer.chain post CELL` reads the waveforms and prints the figures as name = number lines, without the floor's node. It refuses the run when the deck that signoff ran, run.sp in the run folder, instantiates another cell (signoff drops the deck's title and comments there), or when the data file's columns are not exactly the vectors of the cell's deck. signoff/opl.limits.toml bounds each bench's floor at 0.6 V at the deck's separation (glitch_SHORT_CORNER) and at 0.9 of it (glitch_SHORT_CORNER_short, frac = 0.9).

The tables of section 3 are written by tools/chain_table.py. It checks that build/ was drawn from today's cells/sizes.toml, extracts the cells into build/chaintable/extracted/, and runs every point in its own folder build/chaintable/runs/CELL_CORNER_Mx/, with M the multiple of the corner's separation. Its options are listed below.

| option          | default                          | meaning                                         |
|-----------------|----------------------------------|-------------------------------------------------|
| --cells CELL... | the four logic cells             | cells to tabulate                               |
| --workers N     | 4                                | ngspice runs at once, one thread each, 1 to 64  |
| --out FILE      | build/chaintable/chain_table.md  | table file                                      |

A failed point is printed as an error, its row reads "failed" and the file lists its message, and the command exits 1.

## 3 Results

The tables below were made by `python3 tools/chain_table.py --workers 5` on the extracted cells of today's build, with the stage wire of section 1.4. The 64 points took 158 s of wall time and 771 s of CPU with five ngspice processes, and one failed. Each table is pasted unchanged from build/chaintable/chain_table.md, with its list of failed points.

Generated by `python3 tools/chain_table.py --workers 5`; do not edit.

Chain of opl_inv_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 308.9 | 308.9 | 0.443 | a, s9_1 | 444.0 | 185.8 | 137.4 |
| 0.25 | 7.125 | 315.4 | 315.4 | 0.451 | a, s9_1 | 420.7 | 183.4 | 137.8 |
| 0.5 | 14.25 | 330.9 | 330.9 | 0.481 | a, s9_1 | 398.7 | 183.0 | 138.1 |
| 0.75 | 21.375 | 358.9 | 358.9 | 0.550 | a, s9_1 | 377.9 | 182.5 | 138.1 |
| 0.9 | 25.65 | 379.7 | 379.7 | 0.616 | a, s9_1 | 365.9 | 182.1 | 138.0 |
| 1 | 28.5 | 394.8 | 394.8 | 0.671 | a, s9_1 | 358.0 | 181.7 | 137.8 |
| 1.5 | 42.75 | 488.0 | 488.0 | 0.976 | a, y9 | 323.1 | 179.9 | 137.7 |
| 2 | 57 | 608.9 | 608.9 | 1.061 | a, y9 | 307.4 | 179.6 | 137.4 |

Chain of opl_inv_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 528.2 | 528.2 | 0.391 | a, s9_1 | 348.1 | 143.0 | 211.5 |
| 0.25 | 11.65 | 538.0 | 538.0 | 0.398 | a, s9_1 | 332.0 | 142.2 | 212.0 |
| 0.5 | 23.3 | 561.4 | 561.4 | 0.424 | a, s9_1 | 316.3 | 141.9 | 212.4 |
| 0.75 | 34.95 | 602.8 | 602.8 | 0.485 | a, s9_1 | 301.1 | 141.5 | 212.4 |
| 0.9 | 41.94 | 633.3 | 633.3 | 0.545 | a, s9_1 | 291.9 | 141.1 | 212.1 |
| 1 | 46.6 | 655.5 | 655.5 | 0.596 | a, s9_1 | 285.7 | 140.9 | 211.9 |
| 1.5 | 69.9 | 799.1 | 799.1 | 0.886 | a, s9_1 | 257.3 | 139.4 | 211.9 |
| 2 | 93.2 | 995.5 | 995.5 | 0.967 | a, y9 | 245.0 | 139.2 | 211.6 |

Chain of opl_nand2_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 386.9 | 386.9 | 0.421 | b, s9_1 | 536.7 | 182.2 | 151.5 |
| 0.25 | 7.125 | 395.8 | 395.8 | 0.427 | b, s9_1 | 515.5 | 180.1 | 151.9 |
| 0.5 | 14.25 | 410.6 | 410.6 | 0.448 | b, s9_1 | 495.4 | 179.8 | 152.2 |
| 0.75 | 21.375 | 435.2 | 435.2 | 0.492 | b, s9_1 | 476.6 | 179.4 | 152.3 |
| 0.9 | 25.65 | 453.9 | 453.9 | 0.535 | b, s9_1 | 465.9 | 179.1 | 152.4 |
| 1 | 28.5 | 467.8 | 467.8 | 0.572 | b, s9_1 | 459.1 | 178.9 | 152.4 |
| 1.5 | 42.75 | 548.7 | 548.7 | 0.816 | a, s9_1 | 427.0 | 177.6 | 152.7 |
| 2 | 57 | 650.1 | 650.1 | 1.001 | a, y9 | 400.7 | 176.2 | 152.7 |

Chain of opl_nand2_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 659.1 | 659.1 | 0.363 | b, s9_1 | 421.4 | 140.1 | 233.3 |
| 0.25 | 11.65 | 672.8 | 672.8 | 0.369 | b, s9_1 | 406.8 | 139.4 | 233.7 |
| 0.5 | 23.3 | 696.7 | 696.7 | 0.386 | b, s9_1 | 392.6 | 139.2 | 234.0 |
| 0.75 | 34.95 | 734.9 | 734.9 | 0.426 | b, s9_1 | 379.0 | 138.9 | 234.3 |
| 0.9 | 41.94 | 763.5 | 763.5 | 0.464 | b, s9_1 | 371.2 | 138.6 | 234.3 |
| 1 | 46.6 | 784.5 | 784.5 | 0.497 | b, s9_1 | 366.0 | 138.5 | 234.3 |
| 1.5 | 69.9 | 906.5 | 906.5 | 0.725 | a, s9_1 | 340.8 | 137.5 | 234.8 |
| 2 | 93.2 | 1065.4 | 1065.4 | 0.902 | a, y9 | 319.3 | 136.3 | 235.3 |

Chain of opl_nor3_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 321.9 | 225.9 | 0.431 | a, s9_1 | 607.8 | 189.4 | 193.6 |
| 0.25 | 7.125 | 306.2 | 306.2 | 0.451 | a, s9_1 | 580.7 | 187.8 | 193.7 |
| 0.5 | 14.25 | 356.3 | 356.3 | 0.501 | a, s9_1 | 553.6 | 187.4 | 193.8 |
| 0.75 | 21.375 | 392.0 | 392.0 | 0.590 | a, s9_1 | 527.0 | 186.9 | 193.8 |
| 0.9 | 25.65 | 412.0 | 412.0 | 0.660 | a, s9_1 | 511.3 | 186.5 | 193.8 |
| 1 | 28.5 | 425.9 | 425.9 | 0.711 | a, s9_1 | 501.2 | 186.2 | 193.8 |
| 1.5 | 42.75 | 510.2 | 510.2 | 0.890 | a_b_c, y9 | 456.7 | 185.0 | 193.6 |
| 2 | 57 | 623.6 | 623.6 | 0.944 | a_b_c, y9 | 433.5 | 184.4 | 193.5 |

Chain of opl_nor3_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | failed | failed | failed | failed | failed | failed | failed |
| 0.25 | 11.65 | 529.0 | 529.0 | 0.398 | a, s9_1 | 457.0 | 145.4 | 297.6 |
| 0.5 | 23.3 | 605.5 | 605.5 | 0.445 | a, s9_1 | 437.8 | 145.1 | 297.7 |
| 0.75 | 34.95 | 657.8 | 657.8 | 0.528 | a, s9_1 | 418.3 | 144.7 | 297.8 |
| 0.9 | 41.94 | 687.2 | 687.2 | 0.593 | a, s9_1 | 406.6 | 144.3 | 297.8 |
| 1 | 46.6 | 707.6 | 707.6 | 0.640 | a, s9_1 | 398.8 | 144.2 | 297.8 |
| 1.5 | 69.9 | 837.0 | 837.0 | 0.817 | a, y9 | 363.8 | 143.1 | 297.8 |
| 2 | 93.2 | 1019.7 | 1019.7 | 0.867 | a_b_c, y9 | 345.7 | 142.7 | 297.8 |

Chain of opl_a22oi_1 at tt (1.20 V, 25 C), target separation 28.5 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 332.6 | 332.6 | 0.483 | a1, s9_1 | 607.5 | 184.6 | 193.3 |
| 0.25 | 7.125 | 369.5 | 369.5 | 0.493 | a1, s9_1 | 587.0 | 183.1 | 193.4 |
| 0.5 | 14.25 | 405.3 | 405.3 | 0.516 | a1, s9_1 | 567.2 | 182.8 | 193.4 |
| 0.75 | 21.375 | 440.9 | 440.9 | 0.555 | a1, s9_1 | 548.2 | 182.5 | 193.4 |
| 0.9 | 25.65 | 462.5 | 462.5 | 0.590 | a1, s9_1 | 537.1 | 182.3 | 193.3 |
| 1 | 28.5 | 477.5 | 477.5 | 0.617 | a1, s9_1 | 529.9 | 182.1 | 193.2 |
| 1.5 | 42.75 | 558.3 | 558.3 | 0.805 | a1, s9_1 | 495.8 | 181.1 | 192.9 |
| 2 | 57 | 656.1 | 656.1 | 0.961 | a1, y9 | 468.0 | 180.1 | 192.8 |

Chain of opl_a22oi_1 at ss (1.08 V, 125 C), target separation 46.6 ps:

| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) | floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |
|---------:|----------------:|-----------:|--------------------:|----------:|--------------|----------------:|----------------:|---------------:|
| 0 | 0 | 574.7 | 574.7 | 0.427 | a1, s9_1 | 478.0 | 141.9 | 297.3 |
| 0.25 | 11.65 | 637.0 | 637.0 | 0.437 | a1, s9_1 | 465.2 | 141.5 | 297.4 |
| 0.5 | 23.3 | 692.7 | 692.7 | 0.456 | a1, s9_1 | 451.3 | 141.3 | 297.4 |
| 0.75 | 34.95 | 747.4 | 747.4 | 0.492 | a1, s9_1 | 437.6 | 141.0 | 297.5 |
| 0.9 | 41.94 | 780.6 | 780.6 | 0.522 | a1, s9_1 | 429.5 | 140.7 | 297.4 |
| 1 | 46.6 | 803.2 | 803.2 | 0.546 | a1, s9_1 | 424.1 | 140.7 | 297.3 |
| 1.5 | 69.9 | 924.9 | 924.9 | 0.717 | a1, s9_1 | 397.7 | 139.9 | 297.1 |
| 2 | 93.2 | 1077.0 | 1077.0 | 0.869 | a1, y9 | 375.1 | 139.1 | 297.0 |

Failed points:

- opl_nor3_1 at ss and 0 ps: opl_nor3_1 pattern a_b_c at 0 ps: stage 9 is at 0.953 V when CLK1 falls, not within 0.108 V of 1.08 V

With the wire, four of the eight decks miss 0.6 V at their own separation: opl_nand2_1 at both corners (0.572 V at tt, 0.497 V at ss), opl_a22oi_1 at ss (0.546 V) and opl_inv_1 at ss (0.596 V). opl_inv_1 at tt holds 0.6 V down to 0.9 of its separation (0.616 V) and falls under it at 0.75 (0.550 V). opl_nor3_1 holds it down to 0.9 at tt (0.660 V) and at its ss separation (0.640 V), but not at 0.9 of the ss one (0.593 V). opl_a22oi_1 holds 0.617 V at the tt separation and falls under 0.6 V at 0.9 of it (0.590 V). Up to each deck's separation every floor lies at a side copy of stage 9 (s9_1), which carries one pin and no wire while the stage 8 output that drives it falls later under its wire. At twice the separation every floor lies at stage 9 of the main path (y9).

The table below compares the figures at each deck's own separation without and with the wire. Those without it are from chain.run with cwire = 0 on the same netlists, and those with it from `signoff sim signoff/opl.toml chain_SHORT_CORNER`, which agrees with the tables above. The wire lowers the floors of opl_inv_1 and opl_nand2_1 by 183 to 189 mV and those of opl_a22oi_1 by 112 and 114 mV. It raises those of opl_nor3_1 by 19 and 38 mV, because their floor lay at y9 of the pattern with all three inputs falling, a node that now carries the wire itself, and a side copy of pattern a now sets it. The delays grow by 43 to 112 ps.

| bench          | floor (V), no wire / wire | delay (ps), no wire / wire |
|----------------|---------------------------|----------------------------|
| chain_inv_tt   | 0.860 / 0.671             | 350.4 / 394.8              |
| chain_inv_ss   | 0.779 / 0.596             | 575.8 / 655.5              |
| chain_nand2_tt | 0.758 / 0.572             | 404.9 / 467.8              |
| chain_nand2_ss | 0.680 / 0.497             | 672.8 / 784.5              |
| chain_nor3_tt  | 0.673 / 0.711             | 383.0 / 425.9              |
| chain_nor3_ss  | 0.621 / 0.640             | 631.9 / 707.6              |
| chain_a22oi_tt | 0.731 / 0.617             | 417.0 / 477.5              |
| chain_a22oi_ss | 0.658 / 0.546             | 696.0 / 803.2              |

The delay differs from stage 10's first crossing only for opl_nor3_1 at zero separation at tt, 321.9 against 225.9 ps. There stage 9 of pattern a dips through half VDD while stage 8 still holds its precharge, and its recovery after stage 8 falls is the last edge of the chain. opl_nor3_1 is therefore slower at zero separation than at 0.25 of it (306.2 ps). At ss and zero separation, stage 9 of the pattern with all three inputs falling is still at 0.953 V when CLK1 falls, further than SETTLED from VDD, so that point fails. From 0.25 of the separation upward every delay grows, by 5.9 to 7.5 ps for each ps between 1 and 2 times, below the 9 ps of a chain that waits for every clock from CLK1 to CLK10. The chains are mostly clock-limited at today's separations, and slower than at zero separation (394.8 against 308.9 ps for opl_inv_1 at tt). The paper finds its least delay near a separation of one gate delay (Output Prediction Logic, section II), while here it lies at zero or 0.25 of the separation.

At the separations of cells/sizes.toml the cells take the same order at both corners. By delay, from fastest, they are opl_inv_1, opl_nor3_1, opl_nand2_1 and opl_a22oi_1 (394.8 to 477.5 ps at tt). By floor, from lowest, they are opl_nand2_1, opl_a22oi_1, opl_inv_1 and opl_nor3_1 (0.572 to 0.711 V at tt). By energy from VDD, from least, they are opl_inv_1, opl_nand2_1, opl_nor3_1 and opl_a22oi_1 (358.0 to 529.9 fJ at tt), and it falls as the separation grows. The clock energy is 176.2 to 189.4 fJ at tt and 136.3 to 145.4 fJ at ss for every cell and separation. The precharge time hardly moves with separation. It is about 138 ps for opl_inv_1, 152 ps for opl_nand2_1 and 193 ps for opl_nor3_1 and opl_a22oi_1 at tt, and 212, 234 and 297 ps at ss.
