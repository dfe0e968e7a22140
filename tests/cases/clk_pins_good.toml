# CLK pin charge table as cells/clk_pins.toml lays it out

[tt]
opl_inv_1   = { fall = 2.9601, high = 2.3166 }
opl_nand2_1 = { fall = 2.9500, high = 2.3644 }
opl_nor3_1  = { fall = 3.0467, high = 2.4028 }
opl_a22oi_1 = { fall = 2.9737, high = 2.3841 }

[ss]
opl_inv_1   = { fall = 2.8379, high = 2.2116 }
opl_nand2_1 = { fall = 2.8258, high = 2.2110 }
opl_nor3_1  = { fall = 2.9174, high = 2.2956 }
opl_a22oi_1 = { fall = 2.8416, high = 2.2243 }
