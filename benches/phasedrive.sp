opl_phasegen separation bench behind kit clock buffers
* ---------------------------------------------------------------------------
* phasedrive.sp : phase gaps of opl_phasegen with CLK from kit buffers
* ---------------------------------------------------------------------------

* Phase loads come from cells/sizes.toml through the build.
.include $ROOT/build/bench/phasegen_loads.inc

* Each copy of the generator takes CLK from one kit buffer through 10 fF of
* wire, with an sg13g2_inv_2 on the same net as the chain block's clock_inv.
* That inverter's output is left open, so its Miller charge on CLK is the
* largest it can be.  Every buffer is driven by the same 30 ps ramp.

VDD     vdd  0 {vdd}
VIN     in   0  PULSE(0 {vdd} 200p 30p 30p 1170p 2400p)

* ---- sg13g2_buf_2 ---------------------------------------------------------
Xbuf_buf2  buf2_clk in vdd 0  sg13g2_buf_2
Cwire_buf2 buf2_clk 0 10f
Xinv_buf2  buf2_clkb buf2_clk vdd 0  sg13g2_inv_2
Xgen_buf2  buf2_clk1 buf2_clk2 buf2_clk3 buf2_clk4 buf2_clk5 buf2_clk6 buf2_clk vdd 0  opl_phasegen
CLOAD1_buf2 buf2_clk1 0 {cload1}
CLOAD2_buf2 buf2_clk2 0 {cload2}
CLOAD3_buf2 buf2_clk3 0 {cload3}
CLOAD4_buf2 buf2_clk4 0 {cload4}
CLOAD5_buf2 buf2_clk5 0 {cload5}
CLOAD6_buf2 buf2_clk6 0 {cload6}

* ---- sg13g2_buf_4 ---------------------------------------------------------
Xbuf_buf4  buf4_clk in vdd 0  sg13g2_buf_4
Cwire_buf4 buf4_clk 0 10f
Xinv_buf4  buf4_clkb buf4_clk vdd 0  sg13g2_inv_2
Xgen_buf4  buf4_clk1 buf4_clk2 buf4_clk3 buf4_clk4 buf4_clk5 buf4_clk6 buf4_clk vdd 0  opl_phasegen
CLOAD1_buf4 buf4_clk1 0 {cload1}
CLOAD2_buf4 buf4_clk2 0 {cload2}
CLOAD3_buf4 buf4_clk3 0 {cload3}
CLOAD4_buf4 buf4_clk4 0 {cload4}
CLOAD5_buf4 buf4_clk5 0 {cload5}
CLOAD6_buf4 buf4_clk6 0 {cload6}

* ---- sg13g2_buf_8 ---------------------------------------------------------
Xbuf_buf8  buf8_clk in vdd 0  sg13g2_buf_8
Cwire_buf8 buf8_clk 0 10f
Xinv_buf8  buf8_clkb buf8_clk vdd 0  sg13g2_inv_2
Xgen_buf8  buf8_clk1 buf8_clk2 buf8_clk3 buf8_clk4 buf8_clk5 buf8_clk6 buf8_clk vdd 0  opl_phasegen
CLOAD1_buf8 buf8_clk1 0 {cload1}
CLOAD2_buf8 buf8_clk2 0 {cload2}
CLOAD3_buf8 buf8_clk3 0 {cload3}
CLOAD4_buf8 buf8_clk4 0 {cload4}
CLOAD5_buf8 buf8_clk5 0 {cload5}
CLOAD6_buf8 buf8_clk6 0 {cload6}

* ---- sg13g2_buf_16 --------------------------------------------------------
Xbuf_buf16  buf16_clk in vdd 0  sg13g2_buf_16
Cwire_buf16 buf16_clk 0 10f
Xinv_buf16  buf16_clkb buf16_clk vdd 0  sg13g2_inv_2
Xgen_buf16  buf16_clk1 buf16_clk2 buf16_clk3 buf16_clk4 buf16_clk5 buf16_clk6 buf16_clk vdd 0  opl_phasegen
CLOAD1_buf16 buf16_clk1 0 {cload1}
CLOAD2_buf16 buf16_clk2 0 {cload2}
CLOAD3_buf16 buf16_clk3 0 {cload3}
CLOAD4_buf16 buf16_clk4 0 {cload4}
CLOAD5_buf16 buf16_clk5 0 {cload5}
CLOAD6_buf16 buf16_clk6 0 {cload6}

* ---- waveforms for the post script ----------------------------------------

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 0.5p 2.0n 0 0.5p
wrdata phasedrive.dat v(buf2_clk) v(buf2_clk1) v(buf2_clk2) v(buf2_clk3) v(buf2_clk4) v(buf2_clk5) v(buf2_clk6) v(buf4_clk) v(buf4_clk1) v(buf4_clk2) v(buf4_clk3) v(buf4_clk4) v(buf4_clk5) v(buf4_clk6) v(buf8_clk) v(buf8_clk1) v(buf8_clk2) v(buf8_clk3) v(buf8_clk4) v(buf8_clk5) v(buf8_clk6) v(buf16_clk) v(buf16_clk1) v(buf16_clk2) v(buf16_clk3) v(buf16_clk4) v(buf16_clk5) v(buf16_clk6)
quit
.endc

.end
