opl_phasegen separation bench
* ---------------------------------------------------------------------------
* phasegen.sp : gaps between the six phases of opl_phasegen
* ---------------------------------------------------------------------------

* Phase loads come from cells/sizes.toml through the build.
.include $ROOT/build/bench/phasegen_loads.inc

* ---- cell and supply ------------------------------------------------------

Xdut    clk1 clk2 clk3 clk4 clk5 clk6 clk vdd 0  opl_phasegen
CLOAD1  clk1 0 {cload1}
CLOAD2  clk2 0 {cload2}
CLOAD3  clk3 0 {cload3}
CLOAD4  clk4 0 {cload4}
CLOAD5  clk5 0 {cload5}
CLOAD6  clk6 0 {cload6}
VDD     vdd  0 {vdd}

* ---- stimulus -------------------------------------------------------------

VCLK    clk  0  PULSE(0 {vdd} 200p 30p 30p 1170p 2400p)

* ---- waveforms for the post script ----------------------------------------

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 0.5p 2.0n 0 0.5p
wrdata phasegen.dat v(clk) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6)
quit
.endc

.end
