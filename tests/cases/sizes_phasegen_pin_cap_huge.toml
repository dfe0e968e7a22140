# Pin capacitance of opl_phasegen is 1e30 fF; every other entry as in cells/sizes.toml
kit    = "ihp-sg13g2"
status = "test case"
run    = "none: initial values, no sizing run yet"

[opl_inv_1]
wn     = 0.74
wp     = 1.12
wfoot  = 0.74
wpre   = 1.12
reason = """The footer matches the input nMOS, so the pull-down is the kit NAND2's
two-device stack.  The precharge pMOS matches the pull-up, so a low output
precharges as fast as the kit inverter rises."""

[opl_nand2_1]
wn     = 0.74
wp     = 1.12
wfoot  = 0.74
wpre   = 1.12
reason = """The footer matches the input nMOS, so the pull-down is a three-device
stack of the kit NAND2's width.  The precharge pMOS matches one pull-up device,
so a low output precharges as fast as the kit NAND2 rises through one input."""

[opl_nor3_1]
wn     = 0.77
wp     = 0.9
wfoot  = 0.96
wpre   = 0.9
reason = """The footer carries the current of every input that is high, so it is
wider than an input nMOS, at the 0.96 um that NW.d allows below the NWell
edge of the template.  With one finger a device the widest nMOS and pMOS share
1.86 um of the row, which leaves 0.9 um for the pull-up and precharge pMOS,
against the kit NOR3's 1.12 um.  The pull-up only restores an output that
glitched, and the precharge pMOS raises every output that evaluated low, so
the narrower pMOS cost rise time and not the evaluating fall.  The input nMOS
are those of the kit NOR3."""

[opl_a22oi_1]
wn     = 0.74
wp     = 0.9
wfoot  = 0.96
wpre   = 0.9
reason = """The footer carries the current of both pull-down branches when both
conduct, so it is wider than an input nMOS, at the 0.96 um that NW.d allows
below the NWell edge of the template.  With one finger a device the widest
nMOS and pMOS share 1.86 um of the row, which leaves 0.9 um for the pull-up
and precharge pMOS, against the kit A22OI's 1.12 um.  The input nMOS are
those of the kit A22OI."""

[opl_phasegen]
separation_tt_ps = 28.5
separation_ss_ps = 46.6
load_source      = "doc/phase_loads.md"
pins             = [16, 16, 16, 16, 16, 16]
pin_cap_ff       = 1e30
net_cap_ff       = [11.12, 8.80, 10.39, 10.18, 9.70, 12.85]
delay_tt_ps      = { rise = [65.4, 94.2, 121.8, 152.1, 181.2, 208.5], fall = [63.4, 101.1, 133.5, 144.0, 183.1, 216.0] }
edge_ps          = { tt = { rise = 82.3, fall = 65.8 }, ss = { rise = 126.5, fall = 105.9 } }
provisional      = "the tt target stands until the sizing loop chooses the library separation; 25 ps is not reached at these loads within six-finger stages (signoff/pending, plan:phasegen:target)"
run              = "edge-predict-sizer phasegen --extracted build/extracted/opl_phasegen.spice"
reason           = """Chain k gives CLKk and, one buffer later, CLK(k+3).  The pins and wire
of each phase were taken from load_source for the chain block as routed
before this sizing, and the block flow holds every later routing within 10%
of them (edge_predict_sizer.loadcheck).  The pin capacitance is that of the CLK pin of opl_nor3_1, the
largest of the central cells, from the charge that its extracted netlist draws
over one rising CLK edge with A high (benches/clk_pin.sp, 3.05 fF at tt from
`signoff sim signoff/opl.toml clkpin`).  D and F drive 58 to 62 fF, so their
fanout rule asks for more than a stage holds, and they take six fingers of
0.74 um, the widest stage.  L1 is as wide, so that L3 can lag two gaps, and L2,
L3 and E1 to E3 are tuned by edge-predict-sizer phasegen.  At these loads the
buffer delay of E and F at their widest sets the least separation, and the tt
target is the least that the tuner reaches on the drawn cell, 28.5 ps, in
0.5 ps steps.  The ss target is what the same stages give at ss, the mean of
the five gaps.  The smallest stage is L3, two fingers of 0.325 um, and the
stages are not yet sized against the spread of the gaps under mismatch.
delay_tt_ps holds each phase's delay behind CLK at half VDD, rising and
falling, at tt and the loads above, from the phase bench on the extracted cell
(`signoff sim signoff/opl.toml phasegen`).  The Verilog model states them, and
the bench's model_error row holds them within 10% of every fresh run."""

[opl_phasegen.stages]
I1 = { fingers = 2, wn = 0.740, wp = 1.110 }
I2 = { fingers = 6, wn = 0.740, wp = 1.110 }
L1 = { fingers = 6, wn = 0.740, wp = 1.110 }
D1 = { fingers = 6, wn = 0.740, wp = 1.110 }
E1 = { fingers = 4, wn = 0.720, wp = 1.080 }
F1 = { fingers = 6, wn = 0.740, wp = 1.110 }
L2 = { fingers = 2, wn = 0.540, wp = 0.810 }
D2 = { fingers = 6, wn = 0.740, wp = 1.110 }
E2 = { fingers = 6, wn = 0.530, wp = 0.795 }
F2 = { fingers = 6, wn = 0.740, wp = 1.110 }
L3 = { fingers = 2, wn = 0.325, wp = 0.490 }
D3 = { fingers = 6, wn = 0.740, wp = 1.110 }
E3 = { fingers = 6, wn = 0.670, wp = 1.005 }
F3 = { fingers = 6, wn = 0.740, wp = 1.110 }
