# tt opl_a22oi_1 fall just past PIN_CAP_MAX_FF

[tt]
opl_inv_1   = { fall = 2.9601, high = 2.3166 }
opl_nand2_1 = { fall = 2.9500, high = 2.3644 }
opl_nor3_1  = { fall = 3.0467, high = 2.4028 }
opl_a22oi_1 = { fall = 43.51, high = 2.3841 }

[ss]
opl_inv_1   = { fall = 2.8379, high = 2.2116 }
opl_nand2_1 = { fall = 2.8258, high = 2.2110 }
opl_nor3_1  = { fall = 2.9174, high = 2.2956 }
opl_a22oi_1 = { fall = 2.8416, high = 2.2243 }
