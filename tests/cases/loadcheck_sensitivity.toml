# Test case: made-up sensitivity at the loads of tests/cases/loadcheck_sizes.toml.
# Each phase rises 0.5 ps later per fF on itself, and CLK4 to CLK6 0.25 ps later per fF
# on CLK1 to CLK3, whose chains drive them.  Every base gap is 28.5 ps.

corner        = "tt"
delta_ff      = 5
separation_ps = 28.5
loads_ff      = [60, 60, 60, 60, 60, 62]
rise_ps       = [50.00, 78.50, 107.00, 135.50, 164.00, 192.50]

# ps of each phase's rise (row) per fF on each phase (column)
rise_ps_per_ff = [
    [ 0.5000,  0.0000,  0.0000,  0.0000,  0.0000,  0.0000],
    [ 0.0000,  0.5000,  0.0000,  0.0000,  0.0000,  0.0000],
    [ 0.0000,  0.0000,  0.5000,  0.0000,  0.0000,  0.0000],
    [ 0.2500,  0.0000,  0.0000,  0.5000,  0.0000,  0.0000],
    [ 0.0000,  0.2500,  0.0000,  0.0000,  0.5000,  0.0000],
    [ 0.0000,  0.0000,  0.2500,  0.0000,  0.0000,  0.5000],
]

# 1.425 ps over the largest move, 91 ps on gap56 (15 + 15 + 30 + 31)
tolerance     = 0.0157
