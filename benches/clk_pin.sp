CLK pin capacitance of opl_nor3_1
* ---------------------------------------------------------------------------
* clk_pin.sp : CLK pin charge of opl_nor3_1 over one clock cycle
* ---------------------------------------------------------------------------

* A is high, so Y falls while CLK rises and the footer and precharge gates
* see their Miller charge.  The phase generator's loads are counted in CLK
* pins of this cell, the largest CLK pin of the central cells.

Xdut  y  a  0  0  clk  vdd  0  opl_nor3_1
VDD   vdd  0  {vdd}
VA    a    0  {vdd}
VCLK  clk  0  PWL(0 0  100p 0  150p {vdd}  1n {vdd}  1.05n 0)

.control
set num_threads = 1
tran 1p 2n
meas tran qrise integ i(vclk) from=50p to=900p
meas tran qfall integ i(vclk) from=900p to=1.9n
let supply = v(vdd)
let cap_rise_ff = -qrise / supply[0] * 1e15
let cap_fall_ff = qfall / supply[0] * 1e15
print cap_rise_ff cap_fall_ff
quit
.endc

.end
