# Input nMOS width of opl_nand2_1 is not a number; every other entry as in cells/sizes.toml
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
wn     = nan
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
separation_tt_ps = 25.0
separation_ss_ps = 41.1
load_source      = "doc/phase_loads.md"
pins             = [4, 4, 4, 4, 4, 4]
pin_cap_ff       = 3.05
net_cap_ff       = [5.0, 5.0, 5.0, 5.0, 5.0, 5.0]
delay_tt_ps      = { rise = [42.4, 67.4, 91.7, 118.1, 143.0, 167.2], fall = [44.5, 75.5, 104.1, 122.9, 155.4, 184.2] }
provisional      = "the tt target, the pin counts and the net capacitance stand until the sizing loop chooses a separation and the generator is re-sized for the phase loads of the routed chain block (doc/phase_loads.md)"
run              = "edge-predict-sizer phasegen --extracted build/extracted/opl_phasegen.spice"
reason           = """Chain k gives CLKk and, one buffer later, CLK(k+3).  The tt target is
25 ps and the ss target is what the same stages give at ss, the mean of the
five gaps.  The pin capacitance is that of the CLK pin of opl_nor3_1, the
largest of the central cells, from the charge that its extracted netlist draws
over one rising CLK edge with A high (benches/clk_pin.sp, 3.05 fF at tt from
`signoff sim signoff/opl.toml clkpin`).  D and F stages are sized for their own
phase's load, L1 is the widest stage (six fingers of 0.74 um) so that L3 can lag
two gaps, and L2, L3 and E1 to E3 are tuned by edge-predict-sizer phasegen.  The
smallest stage is L3, two fingers of 0.33 um, and the stages are not yet sized
against the spread of the gaps under mismatch.  delay_tt_ps holds each phase's
delay behind CLK at half VDD, rising and falling, at tt and the loads above, from
the phase bench on the extracted cell (`signoff sim signoff/opl.toml phasegen`).
The Verilog model states them, and the bench's model_error row holds them within
10% of every fresh run."""

[opl_phasegen.stages]
I1 = { fingers = 2, wn = 0.740, wp = 1.110 }
I2 = { fingers = 6, wn = 0.740, wp = 1.110 }
L1 = { fingers = 6, wn = 0.740, wp = 1.110 }
D1 = { fingers = 6, wn = 0.715, wp = 1.070 }
E1 = { fingers = 2, wn = 0.405, wp = 0.610 }
F1 = { fingers = 4, wn = 0.645, wp = 0.970 }
L2 = { fingers = 2, wn = 0.570, wp = 0.855 }
D2 = { fingers = 6, wn = 0.715, wp = 1.070 }
E2 = { fingers = 2, wn = 0.440, wp = 0.660 }
F2 = { fingers = 4, wn = 0.645, wp = 0.970 }
L3 = { fingers = 2, wn = 0.330, wp = 0.495 }
D3 = { fingers = 6, wn = 0.715, wp = 1.070 }
E3 = { fingers = 2, wn = 0.480, wp = 0.720 }
F3 = { fingers = 4, wn = 0.645, wp = 0.970 }
