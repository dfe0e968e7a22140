# Phase loads of the routed block

Test case: CLK1 and CLK6 are exactly 10% above their sizing loads and CLK3 exactly 10% below.

| phase | CLK pins | wire (fF) | pins (fF) | load (fF) |
|-------|---------:|----------:|----------:|----------:|
| CLK1  |       16 |     17.20 |     48.80 |     66.00 |
| CLK2  |       16 |     11.20 |     48.80 |     60.00 |
| CLK3  |       16 |      5.20 |     48.80 |     54.00 |
| CLK4  |       16 |     11.20 |     48.80 |     60.00 |
| CLK5  |       16 |     11.20 |     48.80 |     60.00 |
| CLK6  |       16 |     19.40 |     48.80 |     68.20 |
