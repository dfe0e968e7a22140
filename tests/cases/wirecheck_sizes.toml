# Sizes file of the wirecheck tests: the kit and a chain table alone
kit = "ihp-sg13g2"

[chain]
wire_cap_ff = 3.0
run         = "made-up value of tests/test_wirecheck.py"
