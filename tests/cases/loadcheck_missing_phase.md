# Phase loads of the routed block

Test case: the row of CLK4 is left out.

| phase | CLK pins | wire (fF) | pins (fF) | load (fF) |
|-------|---------:|----------:|----------:|----------:|
| CLK1  |       16 |     11.20 |     48.80 |     60.00 |
| CLK2  |       16 |     11.20 |     48.80 |     60.00 |
| CLK3  |       16 |     11.20 |     48.80 |     60.00 |
| CLK5  |       16 |     11.20 |     48.80 |     60.00 |
| CLK6  |       16 |     13.20 |     48.80 |     62.00 |
