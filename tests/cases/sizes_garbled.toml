# Invalid TOML: an unclosed table header and a value without a key
kit = "ihp-sg13g2"

[opl_inv_1
wn = 0.74
= 1.12
