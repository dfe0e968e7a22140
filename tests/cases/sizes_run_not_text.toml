# Run of opl_phasegen given as a number
kit    = "ihp-sg13g2"
status = "test case"
run    = "none: initial values, no sizing run yet"

[opl_inv_1]
wn     = 0.74
wp     = 1.12
wfoot  = 0.74
wpre   = 1.12

[opl_nand2_1]
wn     = 0.74
wp     = 1.12
wfoot  = 0.74
wpre   = 1.12

[opl_nor3_1]
wn     = 0.77
wp     = 0.9
wfoot  = 0.96
wpre   = 0.9

[opl_a22oi_1]
wn     = 0.74
wp     = 0.9
wfoot  = 0.96
wpre   = 0.9

[opl_phasegen]
separation_tt_ps = 25.0
separation_ss_ps = 41.1
load_source      = "doc/phase_loads.md"
pins             = [4, 4, 4, 4, 4, 4]
pin_cap_ff       = 3.05
net_cap_ff       = [5.0, 5.0, 5.0, 5.0, 5.0, 5.0]
delay_tt_ps      = { rise = [42.4, 67.4, 91.7, 118.1, 143.0, 167.2], fall = [44.5, 75.5, 104.1, 122.9, 155.4, 184.2] }
run              = 3
reason           = "stages of cells/sizes.toml"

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
