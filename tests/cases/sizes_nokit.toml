# Names a kit that this library is not drawn for
kit    = "nokit"
status = "test case"

[opl_nand2_1]
wn    = 0.74
wp    = 1.12
wfoot = 0.74
wpre  = 1.12

[opl_nor3_1]
wn    = 0.74
wp    = 0.9
wfoot = 0.96
wpre  = 0.9

[opl_a22oi_1]
wn    = 0.74
wp    = 0.9
wfoot = 0.96
wpre  = 0.9

[opl_phasegen]
separation_tt_ps = 25.0
separation_ss_ps = 41.1
load_source      = "doc/phase_loads.md"
pins             = [4, 4, 4, 4, 4, 4]
pin_cap_ff       = 3.75
net_cap_ff       = [5.0, 5.0, 5.0, 5.0, 5.0, 5.0]
provisional      = "the tt target, the pin counts and the net capacitance stand until the sizing loop chooses a separation and the first block gives its phase loads"
run              = "edge-predict-sizer phasegen --extracted build/extracted/opl_phasegen.spice"
reason           = """Chain k gives CLKk and, one buffer later, CLK(k+3).  The tt target is
25 ps and the ss target is what the same stages give at ss, the mean of the
five gaps.  The pin capacitance is that of the CLK pin of opl_nor3_1, the
largest of the central cells, from the charge drawn over one rising CLK edge
with A high (3.75 fF at tt).  D and F stages are sized for their own phase's
load, L1 is four fingers of 0.74 um and L2, L3 and E1 to E3 are tuned by
edge-predict-sizer phasegen.  The smallest stage is L3, two fingers of at
least 0.3 um, whose delay mismatch has not been simulated yet."""

[opl_phasegen.stages]
I1 = { fingers = 2, wn = 0.740, wp = 1.110 }
I2 = { fingers = 6, wn = 0.740, wp = 1.110 }
L1 = { fingers = 6, wn = 0.740, wp = 1.110 }
D1 = { fingers = 6, wn = 0.665, wp = 1.000 }
E1 = { fingers = 2, wn = 0.520, wp = 0.780 }
F1 = { fingers = 6, wn = 0.500, wp = 0.750 }
L2 = { fingers = 2, wn = 0.555, wp = 0.830 }
D2 = { fingers = 6, wn = 0.665, wp = 1.000 }
E2 = { fingers = 2, wn = 0.555, wp = 0.830 }
F2 = { fingers = 6, wn = 0.500, wp = 0.750 }
L3 = { fingers = 2, wn = 0.315, wp = 0.470 }
D3 = { fingers = 6, wn = 0.665, wp = 1.000 }
E3 = { fingers = 2, wn = 0.615, wp = 0.920 }
F3 = { fingers = 6, wn = 0.500, wp = 0.750 }
