# Input nMOS of opl_nand2_1 far wider than a single-height row holds
kit    = "ihp-sg13g2"
status = "test case"

[opl_inv_1]
wn    = 0.74
wp    = 1.12
wfoot = 0.74
wpre  = 1.12

[opl_nand2_1]
wn    = 50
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
