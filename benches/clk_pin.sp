CLK pin charge of the OPL logic cells
* ---------------------------------------------------------------------------
* clk_pin.sp : CLK pin charge of every logic cell, two states
* ---------------------------------------------------------------------------

* Every cell is run twice, each copy with its own CLK source.  In the fall
* copy the pull-down conducts, so Y falls while CLK rises and the footer and
* precharge gates see their Miller charge.  In the high copy it does not, and
* Y stays high.  The driven input (the first) sets the state and the others
* hold the chain block's sensitising levels:
*
*   cell         pins                        fall                 high
*   opl_inv_1    Y A CLK VDD VSS             A=1                  A=0
*   opl_nand2_1  Y A B CLK VDD VSS           A=1 B=1              A=0 B=1
*   opl_nor3_1   Y A B C CLK VDD VSS         A=1 B=0 C=0          A=0 B=0 C=0
*   opl_a22oi_1  Y A1 A2 B1 B2 CLK VDD VSS   A1=1 A2=1 B1=0 B2=0  A1=0 A2=1 B1=0 B2=0
*
* Each Y drives the first input of one more copy of its own cell, whose other
* inputs take the same sensitising levels and whose CLK is held low (the next
* stage's phase rises one separation later).  Its output is open.
*
* The CLK ramps are fixed at the phase generator's tt edges (cells/sizes.toml,
* [opl_phasegen] edge_ps: 82.3 ps rising, 65.8 ps falling, 10 to 90%), drawn
* as full ramps of that time over 0.8, at both corners.  The charge between two
* settled states does not follow the ramp, so the slower ss edges are not run.

.param tr=102.875p tf=82.25p

* ---- supply and levels ----------------------------------------------------

VDD   vdd  0  {vdd}
VHI   hi   0  {vdd}

* ---- opl_inv_1 ------------------------------------------------------------

Xinv_fall      inv_fall_y      hi              clk_inv_fall    vdd 0  opl_inv_1
Xinv_fall_ld   inv_fall_ld     inv_fall_y      0               vdd 0  opl_inv_1
Xinv_high      inv_high_y      0               clk_inv_high    vdd 0  opl_inv_1
Xinv_high_ld   inv_high_ld     inv_high_y      0               vdd 0  opl_inv_1

* ---- opl_nand2_1 ----------------------------------------------------------

Xnand2_fall    nand2_fall_y    hi              hi  clk_nand2_fall  vdd 0  opl_nand2_1
Xnand2_fall_ld nand2_fall_ld   nand2_fall_y    hi  0               vdd 0  opl_nand2_1
Xnand2_high    nand2_high_y    0               hi  clk_nand2_high  vdd 0  opl_nand2_1
Xnand2_high_ld nand2_high_ld   nand2_high_y    hi  0               vdd 0  opl_nand2_1

* ---- opl_nor3_1 -----------------------------------------------------------

Xnor3_fall     nor3_fall_y     hi              0  0  clk_nor3_fall  vdd 0  opl_nor3_1
Xnor3_fall_ld  nor3_fall_ld    nor3_fall_y     0  0  0              vdd 0  opl_nor3_1
Xnor3_high     nor3_high_y     0               0  0  clk_nor3_high  vdd 0  opl_nor3_1
Xnor3_high_ld  nor3_high_ld    nor3_high_y     0  0  0              vdd 0  opl_nor3_1

* ---- opl_a22oi_1 ----------------------------------------------------------

Xa22oi_fall    a22oi_fall_y    hi              hi  0  0  clk_a22oi_fall  vdd 0  opl_a22oi_1
Xa22oi_fall_ld a22oi_fall_ld   a22oi_fall_y    hi  0  0  0               vdd 0  opl_a22oi_1
Xa22oi_high    a22oi_high_y    0               hi  0  0  clk_a22oi_high  vdd 0  opl_a22oi_1
Xa22oi_high_ld a22oi_high_ld   a22oi_high_y    hi  0  0  0               vdd 0  opl_a22oi_1

* ---- clocks ---------------------------------------------------------------

* CLK rises at 100 ps and falls at 1 ns.  Each charge is taken over the
* half cycle around its edge, with every node settled at both ends.
VCLK_inv_fall    clk_inv_fall    0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)
VCLK_inv_high    clk_inv_high    0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)
VCLK_nand2_fall  clk_nand2_fall  0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)
VCLK_nand2_high  clk_nand2_high  0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)
VCLK_nor3_fall   clk_nor3_fall   0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)
VCLK_nor3_high   clk_nor3_high   0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)
VCLK_a22oi_fall  clk_a22oi_fall  0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)
VCLK_a22oi_high  clk_a22oi_high  0  PWL(0 0  100p 0  {1e-10+tr} {vdd}  1n {vdd}  {1e-9+tf} 0)

* ---- charges --------------------------------------------------------------

* Charge over swing, in fF.  cap_<cell>_<state>_ff is taken over the rising
* CLK edge, cap_<cell>_<state>_clkfall_ff over the falling one.
.control
set num_threads = 1
tran 1p 2n

meas tran q_inv_fall_r    integ i(vclk_inv_fall)    from=50p  to=900p
meas tran q_inv_high_r    integ i(vclk_inv_high)    from=50p  to=900p
meas tran q_nand2_fall_r  integ i(vclk_nand2_fall)  from=50p  to=900p
meas tran q_nand2_high_r  integ i(vclk_nand2_high)  from=50p  to=900p
meas tran q_nor3_fall_r   integ i(vclk_nor3_fall)   from=50p  to=900p
meas tran q_nor3_high_r   integ i(vclk_nor3_high)   from=50p  to=900p
meas tran q_a22oi_fall_r  integ i(vclk_a22oi_fall)  from=50p  to=900p
meas tran q_a22oi_high_r  integ i(vclk_a22oi_high)  from=50p  to=900p

meas tran q_inv_fall_f    integ i(vclk_inv_fall)    from=900p to=1.9n
meas tran q_inv_high_f    integ i(vclk_inv_high)    from=900p to=1.9n
meas tran q_nand2_fall_f  integ i(vclk_nand2_fall)  from=900p to=1.9n
meas tran q_nand2_high_f  integ i(vclk_nand2_high)  from=900p to=1.9n
meas tran q_nor3_fall_f   integ i(vclk_nor3_fall)   from=900p to=1.9n
meas tran q_nor3_high_f   integ i(vclk_nor3_high)   from=900p to=1.9n
meas tran q_a22oi_fall_f  integ i(vclk_a22oi_fall)  from=900p to=1.9n
meas tran q_a22oi_high_f  integ i(vclk_a22oi_high)  from=900p to=1.9n

let swing = v(vdd)[0] * 1e-15

let cap_inv_fall_ff           = -q_inv_fall_r   / swing
let cap_inv_high_ff           = -q_inv_high_r   / swing
let cap_nand2_fall_ff         = -q_nand2_fall_r / swing
let cap_nand2_high_ff         = -q_nand2_high_r / swing
let cap_nor3_fall_ff          = -q_nor3_fall_r  / swing
let cap_nor3_high_ff          = -q_nor3_high_r  / swing
let cap_a22oi_fall_ff         = -q_a22oi_fall_r / swing
let cap_a22oi_high_ff         = -q_a22oi_high_r / swing

let cap_inv_fall_clkfall_ff   = q_inv_fall_f    / swing
let cap_inv_high_clkfall_ff   = q_inv_high_f    / swing
let cap_nand2_fall_clkfall_ff = q_nand2_fall_f  / swing
let cap_nand2_high_clkfall_ff = q_nand2_high_f  / swing
let cap_nor3_fall_clkfall_ff  = q_nor3_fall_f   / swing
let cap_nor3_high_clkfall_ff  = q_nor3_high_f   / swing
let cap_a22oi_fall_clkfall_ff = q_a22oi_fall_f  / swing
let cap_a22oi_high_clkfall_ff = q_a22oi_high_f  / swing

print cap_inv_fall_ff cap_inv_high_ff cap_nand2_fall_ff cap_nand2_high_ff
print cap_nor3_fall_ff cap_nor3_high_ff cap_a22oi_fall_ff cap_a22oi_high_ff
print cap_inv_fall_clkfall_ff cap_inv_high_clkfall_ff cap_nand2_fall_clkfall_ff cap_nand2_high_clkfall_ff
print cap_nor3_fall_clkfall_ff cap_nor3_high_clkfall_ff cap_a22oi_fall_clkfall_ff cap_a22oi_high_clkfall_ff
quit
.endc

.end
