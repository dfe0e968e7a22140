=================================
edge-predict-sizer design review
=================================

edge-predict-sizer is a library of Output Prediction Logic (OPL) row cells for
IHP SG13G2 at 1.2 V, with the Python loop that sizes, draws, extracts and
characterises them. Reviews of its plan have reported findings, and the
findings of the first two reviews and those of the fourth on the width holes
and the routed chain block are listed here with the rule that the design adopts and the test or run that
covers it.

The parts that exist today are the row template, the circuit descriptions
and layouts of the central cells and the phase generator, the LEF writer, the
Verilog models, the phase bench, the chain bench with its glitch rows, a
routed test block of chains of the central cells with its Icarus bench and
its transistor-level bench, the width scan, the drawn and routed checks of ``signoff`` and the CI job. Most
other findings concern the Monte Carlo bench, the sizing loop and the adder
block, so their covering test is not built yet, and it is held in
signoff/pending under the key given in its row. R3 and R12 are covered
by the CI job and the fault entries that exist.


1 Findings of the first review
==============================

The first review worked concrete cases through the plan for faults in ordinary
operation, at limits and mode changes, and against the budgets (Design review
of the plan, section 1). Its findings are listed below. Section numbers in the
fix column refer to edge-predict-sizer architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - serious
     - The phase generator is sized at one load and runs at another, because
       the adder's first level puts at least 16 CLK pins on its phase and a top
       carry level only 1 to 4, so the CLK3 to CLK4 gap moves by 14 to 28 ps
       and the Monte Carlo yield is taken on a phase pattern the block never
       has.
     - Each of the six phases has its own load parameter and its own output
       stage. The separation and Monte Carlo benches carry the block's loads,
       and the separation is measured again on the routed block's extracted
       phase nets (sections 1.3, 5, 6 and 7).
     - Measured and repaired. Run at the routed chain block's loads (16 CLK
       pins and 8.8 to 12.9 fF of wire, 57.6 to 61.7 fF a phase), the
       generator sized for 17.2 fF missed every gap row, with CLK4 2.98
       separations after CLK3 at tt. It is now sized for those loads, which
       cells/sizes.toml takes from doc/phase_loads.md, and every gap row
       passes at tt and ss on the extracted cell at a tt target of 28.5 ps,
       the least that the tuner reaches within six-finger stages
       (``plan:phasegen:target``). ``make block-steps`` runs
       edge_predict_sizer.loadcheck on the block's fresh phase loads and fails
       when any phase lies more than 10% from the sizing loads
       (tests/test_loadcheck.py, with loads just inside and just past 10% in
       both directions, a missing phase and garbled tables). The separation
       on the routed block's own extracted phase nets is measured by the
       transistor-level bench of the routed block (the ``block`` bench of
       signoff/opl.toml, section 1.2 of the README). With the generator sized
       for the mean pin charge (section 5 below) CLK3 to CLK4 is 0.750 of
       the separation at tt and 0.668 at ss there, and every phase rises
       earlier than on the same generator with the load table's lumped loads
       (CLK4 9.5 ps earlier at tt), so the rows block_gap34, block_gap45,
       block_gap56 and block_phase_delays fail and stand on signoff/pending
       with these figures.
   * - R2
     - serious
     - Monte Carlo with 1,600 samples of 3 to 7 s takes 17 to 23 minutes on
       8 cores and 70 to 90 minutes on 2, more than the 20 minutes first
       allowed for the whole of ``signoff run``.
     - The deck simulates one precharge and one evaluation (about 2 ns) at a
       10 ps maximum step, which the review measured at 1.2 s against 3.6 s
       a sample. Monte Carlo has a budget line of its own (sections 6 and 8).
     - Not built yet (``plan:review:R2``). The CPU time that .ci/run
       prints for the Monte Carlo step, set against its 40 CPU minutes, will
       cover it.
   * - R3
     - serious
     - A budget counted in wall minutes on 8 cores grows to about 176 minutes
       on 2 cores, beyond both the 60 minute requirement and the 120 minute
       limit of a CI run.
     - The budget is counted in CPU minutes, 110 in all, so that CI ends within
       60 minutes on 2 cores. .ci/run prints the wall and CPU time of every
       step (section 8).
     - .ci/run prints the wall and CPU time of every step from
       tools/steptime.py and fails when the CPU total exceeds 110 minutes
       (tests/test_steptime.py, with a total just past the limit). The Monte
       Carlo and characterisation steps are not built yet, so their share is
       not measured.
   * - R4
     - serious
     - A yield of 99% of 200 samples with three stay-high stages a sample needs
       the nominal floor about 2.7 deviations above 0.6 V, while a rule that
       tests only a separation 10% short covers about 0.8 of the separation
       spread, so INV and NAND2 (floors of 0.54 to 0.62 V at their best points)
       would miss by tens of samples.
     - A point is chosen only when its nominal floor at 0.9 of the separation
       exceeds 0.6 V by three deviations of a 20-sample pilot that includes the
       phase generator, at tt and ss. The lag inverters' areas are sized for the
       spread (sections 1.3, 3.2 and 7).
     - Not built yet (``plan:review:R4``). The glitch floor margin and
       glitch yield rows at tt and ss, and the optimiser test's point just past
       the glitch limit, will cover it.
   * - R5
     - serious
     - A late phase was to fail exactly one of six separation rows, but there
       are five gaps, a late interior phase moves two of them in opposite
       directions, and a fault that names one failing row never checks that the
       others pass.
     - The fault mis-sizes the CLK6 output stage so that CLK6 lands about 0.14
       of a separation late. A command fault requires exactly one of the five
       rows out of limit and the other four within it (section 8.1).
     - The ``phasegen_clk6_late`` fault entry. Its patch draws stage F3 with
       two fingers of 0.56 um in place of four of 0.645 um, and
       ``edge_predict_sizer.phasebench`` runs the phase bench and says "exactly
       one gap out of limit at every corner: CLK5 to CLK6" only when that gap
       alone is out at tt and at ss. tests/test_phase.py checks the verdict
       with one end phase early and late, an interior phase (two gaps out) and
       one corner out.
   * - R6
     - serious
     - The no-mismatch fault patched the bench's own deck, but ``signoff``
       supplies the models and drops the deck's model lines, so the patch
       changes nothing and the fault entry fails by itself.
     - The post script reads the deck that ``signoff`` wrote, and the deck
       prints the current difference of two identical devices, which is zero
       without mismatch. The fault removes the ``samples`` key, and the count
       rows run on a small bench with two samples (sections 6 and 8.1).
     - Not built yet (``plan:review:R6``). The mismatch parameter and
       difference rows, with the fault that runs Monte Carlo without mismatch,
       will cover it.
   * - R7
     - serious
     - Three buffer chains give no separation below about a third of the
       fastest buffer delay (about 20 ps at tt), while the inverter's best
       separation is about 10 ps.
     - Separations below the generator's smallest are recorded for the study
       and never chosen, and the generator may add chains (sections 1.3
       and 3.2).
     - Not built yet (``plan:review:R7``). An optimiser test whose least
       delay lies below the generator's smallest separation, and the phase
       separation rows, will cover it.
   * - R8
     - moderate
     - A pair of phases 10% short of a mean that is itself 10% short passes
       both rows at 0.81 of the library separation, while the glitch rows cover
       only 0.9 of it.
     - Each gap is judged against the library separation at its corner
       (section 7).
     - The rows ``gap12`` to ``gap56`` of signoff/opl.toml, which divide each
       gap by the target separation of the corner in cells/sizes.toml, not by
       the mean of the gaps.
   * - R9
     - moderate
     - The ss glitch rows and the ss sizing constraint used the tt separation
       in picoseconds, while the generator's gaps stretch about 1.5 times
       at ss.
     - At each corner the chain bench runs at the separation that the
       generator gives at that corner, and the chosen point records both
       (section 3.2).
     - Partly built (``plan:review:R9``). The ss glitch rows of
       signoff/opl.limits.toml run the chain deck written for the ss
       separation in cells/sizes.toml, 46.6 ps, and at 0.9 of it. The
       separations recorded with the chosen point at both corners wait for
       the sizing loop.
   * - R10
     - moderate
     - The footer and precharge sweep looked only at energy and delay, while
       narrowing the footer from 1.0 to 0.6 um lowered the glitch floor by
       10 mV at tt.
     - The same glitch rule binds that sweep (section 3.2).
     - Not built yet (``plan:review:R10``). The optimiser test of the
       footer and precharge sweep, with a point just past the glitch limit,
       will cover it. The footer and precharge widths committed today are
       initial values from no sizing run.
   * - R11
     - moderate
     - Halving Wp on NOR3 at its own best point gave 0.64 V at tt, which no row
       catches, and 0.59 V at ss, caught by about 10 mV, so at a larger library
       separation the fault may pass.
     - Each Wp fault entry names its corner and separation, and points at the
       yield row where the nominal row holds. A fault that is still not caught
       is a listed miss and never a reason to weaken the design (section 8.1).
     - Partly built (``plan:review:R11``). Four [[fault]] entries of
       signoff/opl.toml halve Wp of one central logic cell each, from
       patches that tools/wp_faults.py writes from cells/sizes.toml, and
       each names the cell's glitch row of least margin. Since the chain
       decks carry the routed stage wire, none is caught on today's initial
       sizes: opl_nor3_1's keeps 0.614 V on glitch_nor3_ss, and the rows
       named by the other three fail without the fault. All four stay listed
       misses with their figures until the sizing loop and the yield rows
       exist.
   * - R12
     - moderate
     - Nine fault entries that each rebuilt the layout of every cell came to
       about 44 minutes.
     - Each fault builds the layout and extraction of its own cell only
       (section 8.1).
     - The two LVS fault entries of signoff/opl.toml rebuild the layout of
       opl_nand2_1 alone, and .ci/run prints the time of the signoff step that
       holds them. The faults still to come carry the same rule, and their
       rows are in signoff/pending.
   * - R13
     - moderate
     - Metal2 that carries a signal of a double-height cell across its middle
       VDD rail can short to the via stacks that pdngen places on every rail
       under a strap.
     - Signals cross the middle rail in GatPoly through a gap in the tie strip
       where possible, and the routed DRC and LVS decide (sections 1.2
       and 10).
     - opl_phasegen carries one net, the input stage's clock, across its
       middle rail, on a poly line through a gap in the well-tie Activ, and
       uses no Metal2. In the routed chain block the cell is placed under the
       VDD strap at x = 69.64 um with that line nearest the strap's centre,
       its x read from the cell's GDS by edge_predict_sizer.phaselayout, so
       the strap's via stack on the middle rail lies over the crossing, and
       the routed DRC and LVS of ``signoff`` pass.
   * - R14
     - minor
     - A band of 9 to 11 for the clock-blocked slope rejects a correct curve,
       whose slope approaches 9 from below because stage 10 is clocked nine
       separations after stage 1.
     - The band is 8.5 to 9.5, fitted over the upper third of the sweep
       (section 3.3).
     - Not built yet (``plan:review:R14``). The slope check of the study
       on extracted NOR3 chains, with made-up curves of slope 8.4 and 9.6 that
       must fail, will cover it.
   * - R15
     - minor
     - The opl_nor8 low-level row allowed 0.12 V at ss, more than the 0.108 V
       (10% of 1.08 V) that the logic check of ``signoff`` allows.
     - The row is 10% of the corner's VDD (section 7).
     - Not built yet (``plan:review:R15``). The opl_nor8 low-level rows at
       tt and ss will cover it. opl_nor8 is not drawn today.


2 Cases of the second review
============================

The second review took four cases in which a bench or a rule misses the worst
condition that the part meets in the block. Each case is listed below with the
rule that the part adopts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 39 10 16

   * - No.
     - Case
     - Rule adopted
     - Status
     - Pending key
   * - C1
     - The glitch benches of NOR3 and A22OI switch one input, while the worst
       glitch comes when all inputs fall together.
     - The sizing, nominal and Monte Carlo benches start every input
       precharged high, and every input that must fall falls at the same time,
       at the timing of the previous level.
     - Built for the chain bench (edge_predict_sizer.chain), whose glitch
       floor is the lowest over those patterns and whose glitch rows run in
       ``signoff``. The Monte Carlo bench is not built yet.
     - ``plan:review:C1``
   * - C2
     - The precharge pMOS is sized for least energy, and nothing bounds the
       time an output takes to precharge.
     - Every output that starts low reaches 95% of VDD within the block's low
       half-cycle at ss, at its load in the block. The rule binds the width
       sweep and the choice of clock period, and a specification row holds it.
     - Partly built. The chain bench prints the precharge time of every
       run, 111 to 248 ps at the glitch rows' points. The rule in the sweep,
       the clock period and the row are not built.
     - ``plan:review:C2``
   * - C3
     - The library separation is chosen without opl_nor8, opl_nand3_1,
       opl_nand4_1, opl_a222oi_1 and opl_inv_4, and no glitch row covers those
       cells.
     - The library separation is chosen so that every logic cell holds the
       glitch rule at it, behind the slowest driving cell. Every logic cell has
       a nominal glitch row at that separation.
     - not built yet
     - ``plan:review:C3``
   * - C4
     - The launch edge of the input flip-flops is not set, and a launch on the
       rising edge of CLK changes the first level's inputs as its phase rises,
       which defeats prediction.
     - Input flip-flops launch on the falling edge of CLK. Their outputs settle
       before CLK1 rises and hold until CLK1 falls, at tt and ss. Output
       flip-flops also capture on the falling edge of CLK, while the last phase
       is still high, because every phase lags CLK. The kit's flip-flops are
       rising-edge, so both banks are clocked from an inverted CLK, and the
       capture hold time must be shorter than the lag of the last phase.
     - The routed chain block clocks both banks from sg13g2_inv_2 on CLK,
       and its Icarus bench passes with the phase delays of the opl_phasegen
       model at tt. The transistor-level bench of the routed block times
       both banks at tt and ss (rows block_captures, block_setup, block_hold
       and block_launch). All 52 captures of each corner equal the
       behavioural model. The last stage leaves its level in precharge
       192.7 ps after the capture edge at tt and 307.4 ps at ss, against
       hold times of -52.4 and -87.8 ps from the kit's Liberty, and a newly
       launched value reaches a first stage 207.4 ps after CLK1 has fallen
       there at tt (334.4 ps at ss). The ``capture_on_rising_clk`` fault,
       which clocks the capture bank from CLK, fails the captures row with
       24 wrong values at each corner.


3 Simulations of the second review
==================================

Cases C1 and C2 were simulated on schematics of opl_nor3_1 and opl_inv_1 with
the kit's typical and slow models and no layout parasitics (Review simulations
C1 and C2, sections 3 and 4). The decks are in benches/review/ and every figure
below was printed by ``python3 benches/review/run_review.py``.

The results of the two cases are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - No.
     - Result
     - Conclusion
   * - C1
     - Three inputs falling together deepen the glitch 1.6 to 2.4 times
       against one. Up to a 30 ps separation every floor stays above 0.6 V.
       At 45 ps the three-input floor is 0.352 V at tt and 0.576 V at ss
       (1.54 um footer), where the one-input bench gives 0.814 V and 0.854 V.
     - The case holds from 45 ps, which a 30 ps tt separation reaches at ss. The
       rule of section 2 stands for the benches.
   * - C2
     - At ss with 10 fF, a 0.15 um precharge pMOS needs 834 ps to reach 95%
       of VDD, against 575 ps for 0.3 um and 176 ps for the initial 1.12 um.
     - The case holds for the narrowest device, so the width sweep must carry
       the precharge time rule of section 2.


4 Findings of the fourth review
===============================

The fourth review ran the routed chain block and the sizing knobs on drawn
cells (Design review of the plan, fourth review). Its findings on the widths
that the generator can draw, on the light load of the block's side copies, on
the chain delay and on the load of the chain bench's side copies are listed
below, and its measurement of the phase loads is recorded under R1 in
section 1. The finding on the pull-up knob concerns the sizing loop, which is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - Width holes
     - serious
     - The layout generator does not draw the kit's 1.12 um pull-up on
       opl_nor3_1 or opl_a22oi_1, nor nMOS of 0.965 to 1.15 um on
       opl_inv_1, opl_nand2_1 and opl_nor3_1, nor nMOS below 0.58 um on
       opl_nor3_1, because two fingers of 0.48 to 0.575 um cannot hold a
       contact above a rail-row bar. The sizing loop's middle Wp point then
       falls in a hole on two of the four central cells.
     - Fingers narrower than 0.58 um are lifted off the strip's rail-side
       edge, so their contacts clear a rail-row bar, and the pMOS are folded
       again where the lifted n strip takes more of the row. The p strip's Y
       bar may join only a run of its Y columns, which draws opl_a22oi_1 with
       its pull-up and precharge both in fingers. opl_a22oi_1 with its inputs
       in fingers (wn from 0.965 um) still does not draw
       (``plan:layout:a22oi_inputs`` and ``plan:layout:a22oi_inputs_all``).
     - The width scan (``make scan``, run in CI) draws every key of the four
       cells from one half to four times the kit's widths on a 0.01 um grid,
       and all four keys at each multiple, and fails on any width outside the
       listed misses. test_layout.py draws the former gaps, and
       test_variants.py passes opl_inv_1 with wn = 1.0 um and opl_a22oi_1
       with wp = wpre = 2.24 um through signoff's DRC, LVS, LEF and abutment.
   * - Light load
     - serious
     - Every side copy of the chain block left its output open. With
       extracted cells and the SPEF's capacitance the chain stages held
       0.65 V or more, but the open side-copy outputs dipped to 0.45 V at tt
       and 0.42 V at ss, and to 0.30 V with the SPEF's coupling, because a
       gate glitches deepest when its own output carries almost no load.
     - No OPL output of a block is left open. Each side copy drives the
       input of an sg13g2_inv_1, the kit cell with the input devices of
       opl_inv_1, whose own output stays open.
     - test_block.py (``test_no_opl_output_is_open``) fails on any logic
       cell whose Y drives no input pin, and the routed block passes
       signoff's routed DRC and LVS with the sinks in place. The
       transistor-level bench of the routed block measures the loaded side
       copies. At tt the lowest side copy of the INV, NAND2 and NOR3 chains
       keeps 0.599, 0.525 and 0.673 V, against 0.440, 0.412 and 0.646 V for
       their chain stages, so a side copy with its one input pin no longer
       dips far below the stages as the open outputs did. The A22OI chain
       falls to 0.218 V at tt, and the INV, NAND2 and A22OI chains stay
       below 0.6 V somewhere, because the routed phase gaps are uneven
       (block_floor on signoff/pending).
   * - Chain delay
     - serious
     - The chain delay was taken at stage 10's first 50% crossing. Where a
       node that should stay high dips below half VDD and recovers, stage 10
       has already fallen, so at small separations the delay came out far too
       short. A schematic NOR3 chain with all inputs falling at tt and 0 ps
       crosses at stage 10 at 44 ps, while its last dipped node is back above
       half VDD at 364 ps.
     - The delay runs from the input's 50% crossing to the last 50% crossing,
       before precharge, of any of the ten stage outputs, and stage 10's first
       crossing is reported beside it.
     - test_chain.py holds made-up waveforms with a dip and without one, in
       both orders, and runs opl_nor3_1 with all inputs falling at 0 ps at
       tt, where the extracted chain gives 441 ps against a first crossing of
       65 ps.
   * - Side-copy load
     - serious
     - The chain bench loaded each side copy with four input pins, or left
       its output open. Four pins is heavier than the lightest load that an
       OPL output has in a block and hides the deepest glitch, while an open
       output has no counterpart in a block at all.
     - Each side copy drives one input capacitance of its driven pin,
       measured in the same deck on the same netlist and corner, and the main
       path keeps fanout four. In every pattern each stage output carries
       four input pins, the k joined pins of the next stage and 4 - k side
       copies.
     - test_chain.py runs opl_inv_1 at ss with side copies at one pin and at
       four, and counts four input pins on every stage output of every
       pattern's written deck.


5 Findings of the fifth review, second part
===========================================

The second part of the fifth review ran the routed chain block at transistor
level with the generator as then sized (Design review of the plan, fifth
review, second part). Its findings are listed below with the runs that now
measure them. The figures of today's block come from the transistor-level
bench of the routed block (``signoff sim signoff/opl.toml block``).

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - Pin loads
     - serious
     - The generator was sized for 16 CLK pins a phase at 3.05 fF each, the
       pin of opl_nor3_1 with its output falling, while the block's pins
       draw less. In the routed block CLK3 to CLK4 came to 0.573 of the
       separation at tt and every phase rose 6.6 to 17.1 ps early.
     - Each pin counts at its own cell's charge. benches/clk_pin.sp measures
       every logic cell with its output falling and staying high at tt and
       ss, cells/clk_pins.toml holds the values, and the phase load table
       gives each phase at the mean and over the data states. The generator
       is sized for the mean, 2.6748 fF a pin at tt.
     - Row clk_pins holds a fresh run within 2% of the table, and
       test_clkpin.py compares the charge of opl_inv_1 with its gate, overlap
       and Miller charge from the kit's model parameters. With today's
       generator and CLK from sg13g2_buf_8, CLK3 to CLK4 is 0.826 of the
       separation at tt and 0.750 at ss in the routed block, and the phases
       still rise 6.0 to 11.8 ps early at tt. That remainder is not
       explained yet, and row block_gap34 stands on signoff/pending.
   * - Load check
     - serious
     - The block's loads were held within 10% of the sizing loads, while 10%
       of 60 fF moves CLK3 to CLK4 by about 15% of the separation and the
       gap rows allow 10%.
     - cells/phasegen_sensitivity.toml holds each phase's rise per fF on
       each phase, from phase bench runs at the sizing loads and 5 fF over
       on each phase, and the check predicts each gap at the block's loads
       and fails past 0.9 to 1.1.
     - test_loadcheck.py holds predicted gaps just inside and just past both
       limits from either direction, and a hand check on the committed
       table. test_phasesens.py compares the CLK4 coefficient, 0.478 ps/fF,
       with the kit inverter's drive scaled to the output stage's pMOS
       width, 0.466 ps/fF. Over the data states the predicted gaps reach
       0.550 to 1.429, so no gap may follow its load, and a generator with
       a chain for every phase is not built yet
       (``plan:phasegen:data_states``).
   * - Wire
     - serious
     - The chain bench loaded each stage with four pins and no wire, while
       the routed chain stage nets carry 1 to 7 fF more.
     - Each stage output of the chain decks carries the mean wire of the
       routed block's stage nets, 3.67 fF, and the block flow holds every
       fresh SPEF within 10% of it (edge_predict_sizer.wirecheck).
     - test_wirecheck.py and test_chain.py. Ten of the sixteen glitch rows
       fail with the wire and stand on signoff/pending with their figures.
   * - Cascade
     - serious
     - One short gap let stage 4 of the A22OI chain evaluate before stage 3
       fell, and the glitch deepened from 0.62 V to 0.10 V in two stages,
       while every chain bench row at a uniform separation passed.
     - The routed block's own bench judges the floors at tt and ss. The
       sizing pilot that offsets each clock edge by a drawn gap waits for
       the sizing loop.
     - Row block_floor: 0.346 V at tt and 0.314 V at ss today, set by the
       NOR3 chain, on signoff/pending.
   * - CLK source
     - serious
     - Behind sg13g2_buf_8 on CLK, CLK3 to CLK4 closed to 0.78 of the
       separation at ss.
     - An input stage, I1 and I2, gives every L stage one clock edge.
     - Rows gaps_buf2 to gaps_buf16 of the drive bench.
