# Footer width of opl_nand2_1 is negative
kit    = "ihp-sg13g2"
status = "test case"

[opl_nand2_1]
wn    = 0.74
wp    = 1.12
wfoot = -0.74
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
