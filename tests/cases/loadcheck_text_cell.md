# Phase loads of the routed block

Test case: the wire of CLK3 is text.

| phase | CLK pins | wire (fF) | pins (fF) | load (fF) |
|-------|---------:|----------:|----------:|----------:|
| CLK1  |       16 |     11.20 |     48.80 |     60.00 |
| CLK2  |       16 |     11.20 |     48.80 |     60.00 |
| CLK3  |       16 |      open |     48.80 |     60.00 |
| CLK4  |       16 |     11.20 |     48.80 |     60.00 |
| CLK5  |       16 |     11.20 |     48.80 |     60.00 |
| CLK6  |       16 |     13.20 |     48.80 |     62.00 |
