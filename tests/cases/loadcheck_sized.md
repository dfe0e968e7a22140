# Phase loads of the routed block

Test case: every phase carries the load of tests/cases/loadcheck_sizes.toml, 16 CLK pins of 3.05 fF and 11.2 fF of wire, or 13.2 fF on CLK6.

| phase | CLK pins | wire (fF) | pins (fF) | load (fF) |
|-------|---------:|----------:|----------:|----------:|
| CLK1  |       16 |     11.20 |     48.80 |     60.00 |
| CLK2  |       16 |     11.20 |     48.80 |     60.00 |
| CLK3  |       16 |     11.20 |     48.80 |     60.00 |
| CLK4  |       16 |     11.20 |     48.80 |     60.00 |
| CLK5  |       16 |     11.20 |     48.80 |     60.00 |
| CLK6  |       16 |     13.20 |     48.80 |     62.00 |
