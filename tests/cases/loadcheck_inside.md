# Phase loads of the routed block

Test case: CLK1 at 65.69 fF puts gap12 0.005 ps inside 0.9 of the separation, and CLK6 at 67.69 fF puts gap56 0.005 ps inside 1.1, with tests/cases/loadcheck_sensitivity.toml.

| phase | CLK pins | wire (fF) | pins (fF) | load (fF) |
|-------|---------:|----------:|----------:|----------:|
| CLK1  |       16 |     16.89 |     48.80 |     65.69 |
| CLK2  |       16 |     11.20 |     48.80 |     60.00 |
| CLK3  |       16 |     11.20 |     48.80 |     60.00 |
| CLK4  |       16 |     11.20 |     48.80 |     60.00 |
| CLK5  |       16 |     11.20 |     48.80 |     60.00 |
| CLK6  |       16 |     18.89 |     48.80 |     67.69 |
