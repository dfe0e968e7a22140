C1 glitch floor of the OPL NOR3, inputs from precharged gates
* ---------------------------------------------------------------------------
* c1_nor3_glitch.spice : glitch floor of the OPL NOR3
* ---------------------------------------------------------------------------

.include corner.inc
.include case.inc

* ---------------------------------------------------------------------------
* OPL NOR3
* ---------------------------------------------------------------------------

.subckt opl_nor3 y a b c clk vdd vss wfoot=0.77u
XP0   n3   a    vdd  vdd  sg13_lv_pmos  w=1.12u    l=0.13u  ng=1  m=1
XP1   n2   b    n3   vdd  sg13_lv_pmos  w=1.12u    l=0.13u  ng=1  m=1
XP2   y    c    n2   vdd  sg13_lv_pmos  w=1.12u    l=0.13u  ng=1  m=1
XPRE  y    clk  vdd  vdd  sg13_lv_pmos  w=1.12u    l=0.13u  ng=1  m=1
XN0   y    a    foot vss  sg13_lv_nmos  w=0.77u    l=0.13u  ng=1  m=1
XN1   y    b    foot vss  sg13_lv_nmos  w=0.77u    l=0.13u  ng=1  m=1
XN2   y    c    foot vss  sg13_lv_nmos  w=0.77u    l=0.13u  ng=1  m=1
XNF   foot clk  vss  vss  sg13_lv_nmos  w={wfoot}  l=0.13u  ng=1  m=1
.ends

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* CLK rises at 100 ps.  The next level's clock and the falling inputs both
* start one separation later, and every edge is a 30 ps linear ramp.
VDD   vdd   0  {vdd}
VCLK  clk   0  PWL(0 0  100p 0  130p {vdd})
VCLKL clkl  0  PWL(0 0  {100p+sep} 0  {130p+sep} {vdd})
VA    a     0  PWL(0 {vdd*falla}  {100p+sep} {vdd*falla}  {130p+sep} 0)
VB    b     0  PWL(0 {vdd*fallb}  {100p+sep} {vdd*fallb}  {130p+sep} 0)
VC    c     0  PWL(0 {vdd*fallc}  {100p+sep} {vdd*fallc}  {130p+sep} 0)

* ---------------------------------------------------------------------------
* Gate under test and fanout of four
* ---------------------------------------------------------------------------

* The load is four copies of the gate on the next clock, driven on input A.
* They evaluate low while Y holds high, so their Miller kickback reaches Y.
XDUT  y   a  b  c  clk   vdd  0  opl_nor3  wfoot={wfoot}
XL1   y1  y  0  0  clkl  vdd  0  opl_nor3  wfoot={wfoot}
XL2   y2  y  0  0  clkl  vdd  0  opl_nor3  wfoot={wfoot}
XL3   y3  y  0  0  clkl  vdd  0  opl_nor3  wfoot={wfoot}
XL4   y4  y  0  0  clkl  vdd  0  opl_nor3  wfoot={wfoot}
CL1   y1  0  7.6f
CL2   y2  0  7.6f
CL3   y3  0  7.6f
CL4   y4  0  7.6f

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.meas tran yclk   find v(y) at=100p
.meas tran floor  min  v(y) from=100p to=1.1n
.meas tran yend   find v(y) at=1.1n

.control
set num_threads = 1
set rndseed = 1
tran 0.5p 1.1n 0 0.5p
quit
.endc

.end
