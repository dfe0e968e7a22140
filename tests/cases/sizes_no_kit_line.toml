# Test input with no kit line
status = "test case"

[opl_nand2_1]
wn    = 0.74
wp    = 1.12
wfoot = 0.74
wpre  = 1.12
