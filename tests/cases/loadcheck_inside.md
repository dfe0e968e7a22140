# Phase loads of the routed block

Test case: CLK2 is 0.01 fF short of 10% above its sizing load and CLK5 0.01 fF short of 10% below it.

| phase | CLK pins | wire (fF) | pins (fF) | load (fF) |
|-------|---------:|----------:|----------:|----------:|
| CLK1  |       16 |     11.20 |     48.80 |     60.00 |
| CLK2  |       16 |     17.19 |     48.80 |     65.99 |
| CLK3  |       16 |     11.20 |     48.80 |     60.00 |
| CLK4  |       16 |     11.20 |     48.80 |     60.00 |
| CLK5  |       16 |      5.21 |     48.80 |     54.01 |
| CLK6  |       16 |     13.20 |     48.80 |     62.00 |
