C2 precharge time of the OPL inverter at the slow corner
* ---------------------------------------------------------------------------
* c2_inv_precharge.spice : precharge time of the OPL inverter
* ---------------------------------------------------------------------------

.include corner.inc
.include case.inc

* ---------------------------------------------------------------------------
* OPL inverter
* ---------------------------------------------------------------------------

XN1   y     a    n1   0    sg13_lv_nmos  w=0.74u   l=0.13u  ng=1  m=1
XNF   n1    clk  0    0    sg13_lv_nmos  w=0.74u   l=0.13u  ng=1  m=1
XP1   y     a    vdd  vdd  sg13_lv_pmos  w=1.12u   l=0.13u  ng=1  m=1
XPRE  y     clk  vdd  vdd  sg13_lv_pmos  w={wpre}  l=0.13u  ng=1  m=1
CL    y     0    10f

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* A stays high, so Y is evaluated low until CLK falls at 100 ps (30 ps ramp)
* and the precharge pMOS alone pulls it up.
VDD   vdd   0    {vdd}
VA    a     0    {vdd}
VCLK  clk   0    PWL(0 {vdd}  100p {vdd}  130p 0)

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.meas tran ylow   find v(y) at=100p
.meas tran tpre   trig v(clk) val={0.5*vdd} fall=1  targ v(y) val={0.95*vdd} rise=1

.control
set num_threads = 1
set rndseed = 1
tran 1p 5n 0 1p
quit
.endc

.end
