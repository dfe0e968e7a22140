opl_a22oi_1 chain bench at ss
* Written by edge_predict_sizer.chain from cells/sizes.toml (initial); do not edit.
* 10 stages at 46.6 ps, clock edges 118.7 ps rising and 100.4 ps falling (10 to 90%).
* Each stage output carries cwire = 3.67 fF, the mean wire of the routed block's chain stage nets, from
* python -m edge_predict_sizer.wirecheck build/block/opl_chains.spef, on the block routed by `make views block`.
.param sep=4.66e-11 frac=1
.param tr=1.48375e-10 tf=1.255e-10 t0=6e-10 width=1.6194e-09
.param cwire=3.67e-15
* ---- pin capacitance, CLK high and output open
VCINDD cin_vdd 0 {vdd}
VCIN_A1 cin_a1 0 PWL(0 0 2e-11 0 {2e-11+tr} {vdd} 2.4e-10 {vdd} {2.4e-10+tf} 0)
XCIN_A1 cin_a1_y cin_a1 cin_vdd 0 0 cin_vdd cin_vdd 0 opl_a22oi_1
VCIN_A2 cin_a2 0 PWL(0 0 2e-11 0 {2e-11+tr} {vdd} 2.4e-10 {vdd} {2.4e-10+tf} 0)
XCIN_A2 cin_a2_y cin_vdd cin_a2 0 0 cin_vdd cin_vdd 0 opl_a22oi_1
* ---- pattern a1: A1 fall, A2 high
VDD_p0 p0_vdd 0 {vdd}
VHI_p0 p0_hi 0 {vdd}
VIN_p0 p0_y0 0 PWL(0 {vdd} {t0-tf/2} {vdd} {t0+tf/2} 0)
VCLK1_p0 p0_clk1 0 PULSE(0 {vdd} {t0+0*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_1 p0_y1 p0_y0 p0_hi 0 0 p0_clk1 p0_vdd 0 opl_a22oi_1
CW_p0_1 p0_y1 0 {cwire}
Xp0_1_1 p0_s1_1 p0_y0 p0_hi 0 0 p0_clk1 p0_vdd 0 opl_a22oi_1
CS_p0_1_1 p0_s1_1 0 1f
Xp0_1_2 p0_s1_2 p0_y0 p0_hi 0 0 p0_clk1 p0_vdd 0 opl_a22oi_1
CS_p0_1_2 p0_s1_2 0 1f
Xp0_1_3 p0_s1_3 p0_y0 p0_hi 0 0 p0_clk1 p0_vdd 0 opl_a22oi_1
CS_p0_1_3 p0_s1_3 0 1f
VCLK2_p0 p0_clk2 0 PULSE(0 {vdd} {t0+1*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_2 p0_y2 p0_y1 p0_hi 0 0 p0_clk2 p0_vdd 0 opl_a22oi_1
CW_p0_2 p0_y2 0 {cwire}
Xp0_2_1 p0_s2_1 p0_y1 p0_hi 0 0 p0_clk2 p0_vdd 0 opl_a22oi_1
CS_p0_2_1 p0_s2_1 0 1f
Xp0_2_2 p0_s2_2 p0_y1 p0_hi 0 0 p0_clk2 p0_vdd 0 opl_a22oi_1
CS_p0_2_2 p0_s2_2 0 1f
Xp0_2_3 p0_s2_3 p0_y1 p0_hi 0 0 p0_clk2 p0_vdd 0 opl_a22oi_1
CS_p0_2_3 p0_s2_3 0 1f
VCLK3_p0 p0_clk3 0 PULSE(0 {vdd} {t0+2*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_3 p0_y3 p0_y2 p0_hi 0 0 p0_clk3 p0_vdd 0 opl_a22oi_1
CW_p0_3 p0_y3 0 {cwire}
Xp0_3_1 p0_s3_1 p0_y2 p0_hi 0 0 p0_clk3 p0_vdd 0 opl_a22oi_1
CS_p0_3_1 p0_s3_1 0 1f
Xp0_3_2 p0_s3_2 p0_y2 p0_hi 0 0 p0_clk3 p0_vdd 0 opl_a22oi_1
CS_p0_3_2 p0_s3_2 0 1f
Xp0_3_3 p0_s3_3 p0_y2 p0_hi 0 0 p0_clk3 p0_vdd 0 opl_a22oi_1
CS_p0_3_3 p0_s3_3 0 1f
VCLK4_p0 p0_clk4 0 PULSE(0 {vdd} {t0+3*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_4 p0_y4 p0_y3 p0_hi 0 0 p0_clk4 p0_vdd 0 opl_a22oi_1
CW_p0_4 p0_y4 0 {cwire}
Xp0_4_1 p0_s4_1 p0_y3 p0_hi 0 0 p0_clk4 p0_vdd 0 opl_a22oi_1
CS_p0_4_1 p0_s4_1 0 1f
Xp0_4_2 p0_s4_2 p0_y3 p0_hi 0 0 p0_clk4 p0_vdd 0 opl_a22oi_1
CS_p0_4_2 p0_s4_2 0 1f
Xp0_4_3 p0_s4_3 p0_y3 p0_hi 0 0 p0_clk4 p0_vdd 0 opl_a22oi_1
CS_p0_4_3 p0_s4_3 0 1f
VCLK5_p0 p0_clk5 0 PULSE(0 {vdd} {t0+4*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_5 p0_y5 p0_y4 p0_hi 0 0 p0_clk5 p0_vdd 0 opl_a22oi_1
CW_p0_5 p0_y5 0 {cwire}
Xp0_5_1 p0_s5_1 p0_y4 p0_hi 0 0 p0_clk5 p0_vdd 0 opl_a22oi_1
CS_p0_5_1 p0_s5_1 0 1f
Xp0_5_2 p0_s5_2 p0_y4 p0_hi 0 0 p0_clk5 p0_vdd 0 opl_a22oi_1
CS_p0_5_2 p0_s5_2 0 1f
Xp0_5_3 p0_s5_3 p0_y4 p0_hi 0 0 p0_clk5 p0_vdd 0 opl_a22oi_1
CS_p0_5_3 p0_s5_3 0 1f
VCLK6_p0 p0_clk6 0 PULSE(0 {vdd} {t0+5*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_6 p0_y6 p0_y5 p0_hi 0 0 p0_clk6 p0_vdd 0 opl_a22oi_1
CW_p0_6 p0_y6 0 {cwire}
Xp0_6_1 p0_s6_1 p0_y5 p0_hi 0 0 p0_clk6 p0_vdd 0 opl_a22oi_1
CS_p0_6_1 p0_s6_1 0 1f
Xp0_6_2 p0_s6_2 p0_y5 p0_hi 0 0 p0_clk6 p0_vdd 0 opl_a22oi_1
CS_p0_6_2 p0_s6_2 0 1f
Xp0_6_3 p0_s6_3 p0_y5 p0_hi 0 0 p0_clk6 p0_vdd 0 opl_a22oi_1
CS_p0_6_3 p0_s6_3 0 1f
VCLK7_p0 p0_clk7 0 PULSE(0 {vdd} {t0+6*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_7 p0_y7 p0_y6 p0_hi 0 0 p0_clk7 p0_vdd 0 opl_a22oi_1
CW_p0_7 p0_y7 0 {cwire}
Xp0_7_1 p0_s7_1 p0_y6 p0_hi 0 0 p0_clk7 p0_vdd 0 opl_a22oi_1
CS_p0_7_1 p0_s7_1 0 1f
Xp0_7_2 p0_s7_2 p0_y6 p0_hi 0 0 p0_clk7 p0_vdd 0 opl_a22oi_1
CS_p0_7_2 p0_s7_2 0 1f
Xp0_7_3 p0_s7_3 p0_y6 p0_hi 0 0 p0_clk7 p0_vdd 0 opl_a22oi_1
CS_p0_7_3 p0_s7_3 0 1f
VCLK8_p0 p0_clk8 0 PULSE(0 {vdd} {t0+7*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_8 p0_y8 p0_y7 p0_hi 0 0 p0_clk8 p0_vdd 0 opl_a22oi_1
CW_p0_8 p0_y8 0 {cwire}
Xp0_8_1 p0_s8_1 p0_y7 p0_hi 0 0 p0_clk8 p0_vdd 0 opl_a22oi_1
CS_p0_8_1 p0_s8_1 0 1f
Xp0_8_2 p0_s8_2 p0_y7 p0_hi 0 0 p0_clk8 p0_vdd 0 opl_a22oi_1
CS_p0_8_2 p0_s8_2 0 1f
Xp0_8_3 p0_s8_3 p0_y7 p0_hi 0 0 p0_clk8 p0_vdd 0 opl_a22oi_1
CS_p0_8_3 p0_s8_3 0 1f
VCLK9_p0 p0_clk9 0 PULSE(0 {vdd} {t0+8*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_9 p0_y9 p0_y8 p0_hi 0 0 p0_clk9 p0_vdd 0 opl_a22oi_1
CW_p0_9 p0_y9 0 {cwire}
Xp0_9_1 p0_s9_1 p0_y8 p0_hi 0 0 p0_clk9 p0_vdd 0 opl_a22oi_1
CS_p0_9_1 p0_s9_1 0 1f
Xp0_9_2 p0_s9_2 p0_y8 p0_hi 0 0 p0_clk9 p0_vdd 0 opl_a22oi_1
CS_p0_9_2 p0_s9_2 0 1f
Xp0_9_3 p0_s9_3 p0_y8 p0_hi 0 0 p0_clk9 p0_vdd 0 opl_a22oi_1
CS_p0_9_3 p0_s9_3 0 1f
VCLK10_p0 p0_clk10 0 PULSE(0 {vdd} {t0+9*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_10 p0_y10 p0_y9 p0_hi 0 0 p0_clk10 p0_vdd 0 opl_a22oi_1
CW_p0_10 p0_y10 0 {cwire}
Xp0_10_1 p0_s10_1 p0_y9 p0_hi 0 0 p0_clk10 p0_vdd 0 opl_a22oi_1
CS_p0_10_1 p0_s10_1 0 1f
Xp0_10_2 p0_s10_2 p0_y9 p0_hi 0 0 p0_clk10 p0_vdd 0 opl_a22oi_1
CS_p0_10_2 p0_s10_2 0 1f
Xp0_10_3 p0_s10_3 p0_y9 p0_hi 0 0 p0_clk10 p0_vdd 0 opl_a22oi_1
CS_p0_10_3 p0_s10_3 0 1f
VCLK11_p0 p0_clk11 0 PULSE(0 {vdd} {t0+10*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_11 p0_y11 p0_y10 p0_hi 0 0 p0_clk11 p0_vdd 0 opl_a22oi_1
Xp0_11_1 p0_s11_1 p0_y10 p0_hi 0 0 p0_clk11 p0_vdd 0 opl_a22oi_1
CS_p0_11_1 p0_s11_1 0 1f
Xp0_11_2 p0_s11_2 p0_y10 p0_hi 0 0 p0_clk11 p0_vdd 0 opl_a22oi_1
CS_p0_11_2 p0_s11_2 0 1f
Xp0_11_3 p0_s11_3 p0_y10 p0_hi 0 0 p0_clk11 p0_vdd 0 opl_a22oi_1
CS_p0_11_3 p0_s11_3 0 1f
CS_p0_11_0 p0_y11 0 1f
* ---- pattern a1_b1: A1, B1 fall, A2, B2 high
VDD_p1 p1_vdd 0 {vdd}
VHI_p1 p1_hi 0 {vdd}
VIN_p1 p1_y0 0 PWL(0 {vdd} {t0-tf/2} {vdd} {t0+tf/2} 0)
VCLK1_p1 p1_clk1 0 PULSE(0 {vdd} {t0+0*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_1 p1_y1 p1_y0 p1_hi p1_y0 p1_hi p1_clk1 p1_vdd 0 opl_a22oi_1
CW_p1_1 p1_y1 0 {cwire}
Xp1_1_1 p1_s1_1 p1_y0 p1_hi 0 0 p1_clk1 p1_vdd 0 opl_a22oi_1
CS_p1_1_1 p1_s1_1 0 1f
Xp1_1_2 p1_s1_2 p1_y0 p1_hi 0 0 p1_clk1 p1_vdd 0 opl_a22oi_1
CS_p1_1_2 p1_s1_2 0 1f
VCLK2_p1 p1_clk2 0 PULSE(0 {vdd} {t0+1*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_2 p1_y2 p1_y1 p1_hi p1_y1 p1_hi p1_clk2 p1_vdd 0 opl_a22oi_1
CW_p1_2 p1_y2 0 {cwire}
Xp1_2_1 p1_s2_1 p1_y1 p1_hi 0 0 p1_clk2 p1_vdd 0 opl_a22oi_1
CS_p1_2_1 p1_s2_1 0 1f
Xp1_2_2 p1_s2_2 p1_y1 p1_hi 0 0 p1_clk2 p1_vdd 0 opl_a22oi_1
CS_p1_2_2 p1_s2_2 0 1f
VCLK3_p1 p1_clk3 0 PULSE(0 {vdd} {t0+2*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_3 p1_y3 p1_y2 p1_hi p1_y2 p1_hi p1_clk3 p1_vdd 0 opl_a22oi_1
CW_p1_3 p1_y3 0 {cwire}
Xp1_3_1 p1_s3_1 p1_y2 p1_hi 0 0 p1_clk3 p1_vdd 0 opl_a22oi_1
CS_p1_3_1 p1_s3_1 0 1f
Xp1_3_2 p1_s3_2 p1_y2 p1_hi 0 0 p1_clk3 p1_vdd 0 opl_a22oi_1
CS_p1_3_2 p1_s3_2 0 1f
VCLK4_p1 p1_clk4 0 PULSE(0 {vdd} {t0+3*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_4 p1_y4 p1_y3 p1_hi p1_y3 p1_hi p1_clk4 p1_vdd 0 opl_a22oi_1
CW_p1_4 p1_y4 0 {cwire}
Xp1_4_1 p1_s4_1 p1_y3 p1_hi 0 0 p1_clk4 p1_vdd 0 opl_a22oi_1
CS_p1_4_1 p1_s4_1 0 1f
Xp1_4_2 p1_s4_2 p1_y3 p1_hi 0 0 p1_clk4 p1_vdd 0 opl_a22oi_1
CS_p1_4_2 p1_s4_2 0 1f
VCLK5_p1 p1_clk5 0 PULSE(0 {vdd} {t0+4*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_5 p1_y5 p1_y4 p1_hi p1_y4 p1_hi p1_clk5 p1_vdd 0 opl_a22oi_1
CW_p1_5 p1_y5 0 {cwire}
Xp1_5_1 p1_s5_1 p1_y4 p1_hi 0 0 p1_clk5 p1_vdd 0 opl_a22oi_1
CS_p1_5_1 p1_s5_1 0 1f
Xp1_5_2 p1_s5_2 p1_y4 p1_hi 0 0 p1_clk5 p1_vdd 0 opl_a22oi_1
CS_p1_5_2 p1_s5_2 0 1f
VCLK6_p1 p1_clk6 0 PULSE(0 {vdd} {t0+5*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_6 p1_y6 p1_y5 p1_hi p1_y5 p1_hi p1_clk6 p1_vdd 0 opl_a22oi_1
CW_p1_6 p1_y6 0 {cwire}
Xp1_6_1 p1_s6_1 p1_y5 p1_hi 0 0 p1_clk6 p1_vdd 0 opl_a22oi_1
CS_p1_6_1 p1_s6_1 0 1f
Xp1_6_2 p1_s6_2 p1_y5 p1_hi 0 0 p1_clk6 p1_vdd 0 opl_a22oi_1
CS_p1_6_2 p1_s6_2 0 1f
VCLK7_p1 p1_clk7 0 PULSE(0 {vdd} {t0+6*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_7 p1_y7 p1_y6 p1_hi p1_y6 p1_hi p1_clk7 p1_vdd 0 opl_a22oi_1
CW_p1_7 p1_y7 0 {cwire}
Xp1_7_1 p1_s7_1 p1_y6 p1_hi 0 0 p1_clk7 p1_vdd 0 opl_a22oi_1
CS_p1_7_1 p1_s7_1 0 1f
Xp1_7_2 p1_s7_2 p1_y6 p1_hi 0 0 p1_clk7 p1_vdd 0 opl_a22oi_1
CS_p1_7_2 p1_s7_2 0 1f
VCLK8_p1 p1_clk8 0 PULSE(0 {vdd} {t0+7*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_8 p1_y8 p1_y7 p1_hi p1_y7 p1_hi p1_clk8 p1_vdd 0 opl_a22oi_1
CW_p1_8 p1_y8 0 {cwire}
Xp1_8_1 p1_s8_1 p1_y7 p1_hi 0 0 p1_clk8 p1_vdd 0 opl_a22oi_1
CS_p1_8_1 p1_s8_1 0 1f
Xp1_8_2 p1_s8_2 p1_y7 p1_hi 0 0 p1_clk8 p1_vdd 0 opl_a22oi_1
CS_p1_8_2 p1_s8_2 0 1f
VCLK9_p1 p1_clk9 0 PULSE(0 {vdd} {t0+8*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_9 p1_y9 p1_y8 p1_hi p1_y8 p1_hi p1_clk9 p1_vdd 0 opl_a22oi_1
CW_p1_9 p1_y9 0 {cwire}
Xp1_9_1 p1_s9_1 p1_y8 p1_hi 0 0 p1_clk9 p1_vdd 0 opl_a22oi_1
CS_p1_9_1 p1_s9_1 0 1f
Xp1_9_2 p1_s9_2 p1_y8 p1_hi 0 0 p1_clk9 p1_vdd 0 opl_a22oi_1
CS_p1_9_2 p1_s9_2 0 1f
VCLK10_p1 p1_clk10 0 PULSE(0 {vdd} {t0+9*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_10 p1_y10 p1_y9 p1_hi p1_y9 p1_hi p1_clk10 p1_vdd 0 opl_a22oi_1
CW_p1_10 p1_y10 0 {cwire}
Xp1_10_1 p1_s10_1 p1_y9 p1_hi 0 0 p1_clk10 p1_vdd 0 opl_a22oi_1
CS_p1_10_1 p1_s10_1 0 1f
Xp1_10_2 p1_s10_2 p1_y9 p1_hi 0 0 p1_clk10 p1_vdd 0 opl_a22oi_1
CS_p1_10_2 p1_s10_2 0 1f
VCLK11_p1 p1_clk11 0 PULSE(0 {vdd} {t0+10*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_11 p1_y11 p1_y10 p1_hi p1_y10 p1_hi p1_clk11 p1_vdd 0 opl_a22oi_1
Xp1_11_1 p1_s11_1 p1_y10 p1_hi 0 0 p1_clk11 p1_vdd 0 opl_a22oi_1
CS_p1_11_1 p1_s11_1 0 1f
Xp1_11_2 p1_s11_2 p1_y10 p1_hi 0 0 p1_clk11 p1_vdd 0 opl_a22oi_1
CS_p1_11_2 p1_s11_2 0 1f
CS_p1_11_0 p1_y11 0 1f
* ---- pattern a1_b2: A1, B2 fall, A2, B1 high
VDD_p2 p2_vdd 0 {vdd}
VHI_p2 p2_hi 0 {vdd}
VIN_p2 p2_y0 0 PWL(0 {vdd} {t0-tf/2} {vdd} {t0+tf/2} 0)
VCLK1_p2 p2_clk1 0 PULSE(0 {vdd} {t0+0*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_1 p2_y1 p2_y0 p2_hi p2_hi p2_y0 p2_clk1 p2_vdd 0 opl_a22oi_1
CW_p2_1 p2_y1 0 {cwire}
Xp2_1_1 p2_s1_1 p2_y0 p2_hi 0 0 p2_clk1 p2_vdd 0 opl_a22oi_1
CS_p2_1_1 p2_s1_1 0 1f
Xp2_1_2 p2_s1_2 p2_y0 p2_hi 0 0 p2_clk1 p2_vdd 0 opl_a22oi_1
CS_p2_1_2 p2_s1_2 0 1f
VCLK2_p2 p2_clk2 0 PULSE(0 {vdd} {t0+1*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_2 p2_y2 p2_y1 p2_hi p2_hi p2_y1 p2_clk2 p2_vdd 0 opl_a22oi_1
CW_p2_2 p2_y2 0 {cwire}
Xp2_2_1 p2_s2_1 p2_y1 p2_hi 0 0 p2_clk2 p2_vdd 0 opl_a22oi_1
CS_p2_2_1 p2_s2_1 0 1f
Xp2_2_2 p2_s2_2 p2_y1 p2_hi 0 0 p2_clk2 p2_vdd 0 opl_a22oi_1
CS_p2_2_2 p2_s2_2 0 1f
VCLK3_p2 p2_clk3 0 PULSE(0 {vdd} {t0+2*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_3 p2_y3 p2_y2 p2_hi p2_hi p2_y2 p2_clk3 p2_vdd 0 opl_a22oi_1
CW_p2_3 p2_y3 0 {cwire}
Xp2_3_1 p2_s3_1 p2_y2 p2_hi 0 0 p2_clk3 p2_vdd 0 opl_a22oi_1
CS_p2_3_1 p2_s3_1 0 1f
Xp2_3_2 p2_s3_2 p2_y2 p2_hi 0 0 p2_clk3 p2_vdd 0 opl_a22oi_1
CS_p2_3_2 p2_s3_2 0 1f
VCLK4_p2 p2_clk4 0 PULSE(0 {vdd} {t0+3*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_4 p2_y4 p2_y3 p2_hi p2_hi p2_y3 p2_clk4 p2_vdd 0 opl_a22oi_1
CW_p2_4 p2_y4 0 {cwire}
Xp2_4_1 p2_s4_1 p2_y3 p2_hi 0 0 p2_clk4 p2_vdd 0 opl_a22oi_1
CS_p2_4_1 p2_s4_1 0 1f
Xp2_4_2 p2_s4_2 p2_y3 p2_hi 0 0 p2_clk4 p2_vdd 0 opl_a22oi_1
CS_p2_4_2 p2_s4_2 0 1f
VCLK5_p2 p2_clk5 0 PULSE(0 {vdd} {t0+4*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_5 p2_y5 p2_y4 p2_hi p2_hi p2_y4 p2_clk5 p2_vdd 0 opl_a22oi_1
CW_p2_5 p2_y5 0 {cwire}
Xp2_5_1 p2_s5_1 p2_y4 p2_hi 0 0 p2_clk5 p2_vdd 0 opl_a22oi_1
CS_p2_5_1 p2_s5_1 0 1f
Xp2_5_2 p2_s5_2 p2_y4 p2_hi 0 0 p2_clk5 p2_vdd 0 opl_a22oi_1
CS_p2_5_2 p2_s5_2 0 1f
VCLK6_p2 p2_clk6 0 PULSE(0 {vdd} {t0+5*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_6 p2_y6 p2_y5 p2_hi p2_hi p2_y5 p2_clk6 p2_vdd 0 opl_a22oi_1
CW_p2_6 p2_y6 0 {cwire}
Xp2_6_1 p2_s6_1 p2_y5 p2_hi 0 0 p2_clk6 p2_vdd 0 opl_a22oi_1
CS_p2_6_1 p2_s6_1 0 1f
Xp2_6_2 p2_s6_2 p2_y5 p2_hi 0 0 p2_clk6 p2_vdd 0 opl_a22oi_1
CS_p2_6_2 p2_s6_2 0 1f
VCLK7_p2 p2_clk7 0 PULSE(0 {vdd} {t0+6*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_7 p2_y7 p2_y6 p2_hi p2_hi p2_y6 p2_clk7 p2_vdd 0 opl_a22oi_1
CW_p2_7 p2_y7 0 {cwire}
Xp2_7_1 p2_s7_1 p2_y6 p2_hi 0 0 p2_clk7 p2_vdd 0 opl_a22oi_1
CS_p2_7_1 p2_s7_1 0 1f
Xp2_7_2 p2_s7_2 p2_y6 p2_hi 0 0 p2_clk7 p2_vdd 0 opl_a22oi_1
CS_p2_7_2 p2_s7_2 0 1f
VCLK8_p2 p2_clk8 0 PULSE(0 {vdd} {t0+7*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_8 p2_y8 p2_y7 p2_hi p2_hi p2_y7 p2_clk8 p2_vdd 0 opl_a22oi_1
CW_p2_8 p2_y8 0 {cwire}
Xp2_8_1 p2_s8_1 p2_y7 p2_hi 0 0 p2_clk8 p2_vdd 0 opl_a22oi_1
CS_p2_8_1 p2_s8_1 0 1f
Xp2_8_2 p2_s8_2 p2_y7 p2_hi 0 0 p2_clk8 p2_vdd 0 opl_a22oi_1
CS_p2_8_2 p2_s8_2 0 1f
VCLK9_p2 p2_clk9 0 PULSE(0 {vdd} {t0+8*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_9 p2_y9 p2_y8 p2_hi p2_hi p2_y8 p2_clk9 p2_vdd 0 opl_a22oi_1
CW_p2_9 p2_y9 0 {cwire}
Xp2_9_1 p2_s9_1 p2_y8 p2_hi 0 0 p2_clk9 p2_vdd 0 opl_a22oi_1
CS_p2_9_1 p2_s9_1 0 1f
Xp2_9_2 p2_s9_2 p2_y8 p2_hi 0 0 p2_clk9 p2_vdd 0 opl_a22oi_1
CS_p2_9_2 p2_s9_2 0 1f
VCLK10_p2 p2_clk10 0 PULSE(0 {vdd} {t0+9*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_10 p2_y10 p2_y9 p2_hi p2_hi p2_y9 p2_clk10 p2_vdd 0 opl_a22oi_1
CW_p2_10 p2_y10 0 {cwire}
Xp2_10_1 p2_s10_1 p2_y9 p2_hi 0 0 p2_clk10 p2_vdd 0 opl_a22oi_1
CS_p2_10_1 p2_s10_1 0 1f
Xp2_10_2 p2_s10_2 p2_y9 p2_hi 0 0 p2_clk10 p2_vdd 0 opl_a22oi_1
CS_p2_10_2 p2_s10_2 0 1f
VCLK11_p2 p2_clk11 0 PULSE(0 {vdd} {t0+10*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp2_11 p2_y11 p2_y10 p2_hi p2_hi p2_y10 p2_clk11 p2_vdd 0 opl_a22oi_1
Xp2_11_1 p2_s11_1 p2_y10 p2_hi 0 0 p2_clk11 p2_vdd 0 opl_a22oi_1
CS_p2_11_1 p2_s11_1 0 1f
Xp2_11_2 p2_s11_2 p2_y10 p2_hi 0 0 p2_clk11 p2_vdd 0 opl_a22oi_1
CS_p2_11_2 p2_s11_2 0 1f
CS_p2_11_0 p2_y11 0 1f
* ---- pattern a2_b1: A2, B1 fall, A1, B2 high
VDD_p3 p3_vdd 0 {vdd}
VHI_p3 p3_hi 0 {vdd}
VIN_p3 p3_y0 0 PWL(0 {vdd} {t0-tf/2} {vdd} {t0+tf/2} 0)
VCLK1_p3 p3_clk1 0 PULSE(0 {vdd} {t0+0*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_1 p3_y1 p3_hi p3_y0 p3_y0 p3_hi p3_clk1 p3_vdd 0 opl_a22oi_1
CW_p3_1 p3_y1 0 {cwire}
Xp3_1_1 p3_s1_1 p3_hi p3_y0 0 0 p3_clk1 p3_vdd 0 opl_a22oi_1
CS_p3_1_1 p3_s1_1 0 1f
Xp3_1_2 p3_s1_2 p3_hi p3_y0 0 0 p3_clk1 p3_vdd 0 opl_a22oi_1
CS_p3_1_2 p3_s1_2 0 1f
VCLK2_p3 p3_clk2 0 PULSE(0 {vdd} {t0+1*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_2 p3_y2 p3_hi p3_y1 p3_y1 p3_hi p3_clk2 p3_vdd 0 opl_a22oi_1
CW_p3_2 p3_y2 0 {cwire}
Xp3_2_1 p3_s2_1 p3_hi p3_y1 0 0 p3_clk2 p3_vdd 0 opl_a22oi_1
CS_p3_2_1 p3_s2_1 0 1f
Xp3_2_2 p3_s2_2 p3_hi p3_y1 0 0 p3_clk2 p3_vdd 0 opl_a22oi_1
CS_p3_2_2 p3_s2_2 0 1f
VCLK3_p3 p3_clk3 0 PULSE(0 {vdd} {t0+2*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_3 p3_y3 p3_hi p3_y2 p3_y2 p3_hi p3_clk3 p3_vdd 0 opl_a22oi_1
CW_p3_3 p3_y3 0 {cwire}
Xp3_3_1 p3_s3_1 p3_hi p3_y2 0 0 p3_clk3 p3_vdd 0 opl_a22oi_1
CS_p3_3_1 p3_s3_1 0 1f
Xp3_3_2 p3_s3_2 p3_hi p3_y2 0 0 p3_clk3 p3_vdd 0 opl_a22oi_1
CS_p3_3_2 p3_s3_2 0 1f
VCLK4_p3 p3_clk4 0 PULSE(0 {vdd} {t0+3*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_4 p3_y4 p3_hi p3_y3 p3_y3 p3_hi p3_clk4 p3_vdd 0 opl_a22oi_1
CW_p3_4 p3_y4 0 {cwire}
Xp3_4_1 p3_s4_1 p3_hi p3_y3 0 0 p3_clk4 p3_vdd 0 opl_a22oi_1
CS_p3_4_1 p3_s4_1 0 1f
Xp3_4_2 p3_s4_2 p3_hi p3_y3 0 0 p3_clk4 p3_vdd 0 opl_a22oi_1
CS_p3_4_2 p3_s4_2 0 1f
VCLK5_p3 p3_clk5 0 PULSE(0 {vdd} {t0+4*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_5 p3_y5 p3_hi p3_y4 p3_y4 p3_hi p3_clk5 p3_vdd 0 opl_a22oi_1
CW_p3_5 p3_y5 0 {cwire}
Xp3_5_1 p3_s5_1 p3_hi p3_y4 0 0 p3_clk5 p3_vdd 0 opl_a22oi_1
CS_p3_5_1 p3_s5_1 0 1f
Xp3_5_2 p3_s5_2 p3_hi p3_y4 0 0 p3_clk5 p3_vdd 0 opl_a22oi_1
CS_p3_5_2 p3_s5_2 0 1f
VCLK6_p3 p3_clk6 0 PULSE(0 {vdd} {t0+5*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_6 p3_y6 p3_hi p3_y5 p3_y5 p3_hi p3_clk6 p3_vdd 0 opl_a22oi_1
CW_p3_6 p3_y6 0 {cwire}
Xp3_6_1 p3_s6_1 p3_hi p3_y5 0 0 p3_clk6 p3_vdd 0 opl_a22oi_1
CS_p3_6_1 p3_s6_1 0 1f
Xp3_6_2 p3_s6_2 p3_hi p3_y5 0 0 p3_clk6 p3_vdd 0 opl_a22oi_1
CS_p3_6_2 p3_s6_2 0 1f
VCLK7_p3 p3_clk7 0 PULSE(0 {vdd} {t0+6*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_7 p3_y7 p3_hi p3_y6 p3_y6 p3_hi p3_clk7 p3_vdd 0 opl_a22oi_1
CW_p3_7 p3_y7 0 {cwire}
Xp3_7_1 p3_s7_1 p3_hi p3_y6 0 0 p3_clk7 p3_vdd 0 opl_a22oi_1
CS_p3_7_1 p3_s7_1 0 1f
Xp3_7_2 p3_s7_2 p3_hi p3_y6 0 0 p3_clk7 p3_vdd 0 opl_a22oi_1
CS_p3_7_2 p3_s7_2 0 1f
VCLK8_p3 p3_clk8 0 PULSE(0 {vdd} {t0+7*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_8 p3_y8 p3_hi p3_y7 p3_y7 p3_hi p3_clk8 p3_vdd 0 opl_a22oi_1
CW_p3_8 p3_y8 0 {cwire}
Xp3_8_1 p3_s8_1 p3_hi p3_y7 0 0 p3_clk8 p3_vdd 0 opl_a22oi_1
CS_p3_8_1 p3_s8_1 0 1f
Xp3_8_2 p3_s8_2 p3_hi p3_y7 0 0 p3_clk8 p3_vdd 0 opl_a22oi_1
CS_p3_8_2 p3_s8_2 0 1f
VCLK9_p3 p3_clk9 0 PULSE(0 {vdd} {t0+8*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_9 p3_y9 p3_hi p3_y8 p3_y8 p3_hi p3_clk9 p3_vdd 0 opl_a22oi_1
CW_p3_9 p3_y9 0 {cwire}
Xp3_9_1 p3_s9_1 p3_hi p3_y8 0 0 p3_clk9 p3_vdd 0 opl_a22oi_1
CS_p3_9_1 p3_s9_1 0 1f
Xp3_9_2 p3_s9_2 p3_hi p3_y8 0 0 p3_clk9 p3_vdd 0 opl_a22oi_1
CS_p3_9_2 p3_s9_2 0 1f
VCLK10_p3 p3_clk10 0 PULSE(0 {vdd} {t0+9*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_10 p3_y10 p3_hi p3_y9 p3_y9 p3_hi p3_clk10 p3_vdd 0 opl_a22oi_1
CW_p3_10 p3_y10 0 {cwire}
Xp3_10_1 p3_s10_1 p3_hi p3_y9 0 0 p3_clk10 p3_vdd 0 opl_a22oi_1
CS_p3_10_1 p3_s10_1 0 1f
Xp3_10_2 p3_s10_2 p3_hi p3_y9 0 0 p3_clk10 p3_vdd 0 opl_a22oi_1
CS_p3_10_2 p3_s10_2 0 1f
VCLK11_p3 p3_clk11 0 PULSE(0 {vdd} {t0+10*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp3_11 p3_y11 p3_hi p3_y10 p3_y10 p3_hi p3_clk11 p3_vdd 0 opl_a22oi_1
Xp3_11_1 p3_s11_1 p3_hi p3_y10 0 0 p3_clk11 p3_vdd 0 opl_a22oi_1
CS_p3_11_1 p3_s11_1 0 1f
Xp3_11_2 p3_s11_2 p3_hi p3_y10 0 0 p3_clk11 p3_vdd 0 opl_a22oi_1
CS_p3_11_2 p3_s11_2 0 1f
CS_p3_11_0 p3_y11 0 1f
* ---- pattern a2_b2: A2, B2 fall, A1, B1 high
VDD_p4 p4_vdd 0 {vdd}
VHI_p4 p4_hi 0 {vdd}
VIN_p4 p4_y0 0 PWL(0 {vdd} {t0-tf/2} {vdd} {t0+tf/2} 0)
VCLK1_p4 p4_clk1 0 PULSE(0 {vdd} {t0+0*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_1 p4_y1 p4_hi p4_y0 p4_hi p4_y0 p4_clk1 p4_vdd 0 opl_a22oi_1
CW_p4_1 p4_y1 0 {cwire}
Xp4_1_1 p4_s1_1 p4_hi p4_y0 0 0 p4_clk1 p4_vdd 0 opl_a22oi_1
CS_p4_1_1 p4_s1_1 0 1f
Xp4_1_2 p4_s1_2 p4_hi p4_y0 0 0 p4_clk1 p4_vdd 0 opl_a22oi_1
CS_p4_1_2 p4_s1_2 0 1f
VCLK2_p4 p4_clk2 0 PULSE(0 {vdd} {t0+1*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_2 p4_y2 p4_hi p4_y1 p4_hi p4_y1 p4_clk2 p4_vdd 0 opl_a22oi_1
CW_p4_2 p4_y2 0 {cwire}
Xp4_2_1 p4_s2_1 p4_hi p4_y1 0 0 p4_clk2 p4_vdd 0 opl_a22oi_1
CS_p4_2_1 p4_s2_1 0 1f
Xp4_2_2 p4_s2_2 p4_hi p4_y1 0 0 p4_clk2 p4_vdd 0 opl_a22oi_1
CS_p4_2_2 p4_s2_2 0 1f
VCLK3_p4 p4_clk3 0 PULSE(0 {vdd} {t0+2*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_3 p4_y3 p4_hi p4_y2 p4_hi p4_y2 p4_clk3 p4_vdd 0 opl_a22oi_1
CW_p4_3 p4_y3 0 {cwire}
Xp4_3_1 p4_s3_1 p4_hi p4_y2 0 0 p4_clk3 p4_vdd 0 opl_a22oi_1
CS_p4_3_1 p4_s3_1 0 1f
Xp4_3_2 p4_s3_2 p4_hi p4_y2 0 0 p4_clk3 p4_vdd 0 opl_a22oi_1
CS_p4_3_2 p4_s3_2 0 1f
VCLK4_p4 p4_clk4 0 PULSE(0 {vdd} {t0+3*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_4 p4_y4 p4_hi p4_y3 p4_hi p4_y3 p4_clk4 p4_vdd 0 opl_a22oi_1
CW_p4_4 p4_y4 0 {cwire}
Xp4_4_1 p4_s4_1 p4_hi p4_y3 0 0 p4_clk4 p4_vdd 0 opl_a22oi_1
CS_p4_4_1 p4_s4_1 0 1f
Xp4_4_2 p4_s4_2 p4_hi p4_y3 0 0 p4_clk4 p4_vdd 0 opl_a22oi_1
CS_p4_4_2 p4_s4_2 0 1f
VCLK5_p4 p4_clk5 0 PULSE(0 {vdd} {t0+4*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_5 p4_y5 p4_hi p4_y4 p4_hi p4_y4 p4_clk5 p4_vdd 0 opl_a22oi_1
CW_p4_5 p4_y5 0 {cwire}
Xp4_5_1 p4_s5_1 p4_hi p4_y4 0 0 p4_clk5 p4_vdd 0 opl_a22oi_1
CS_p4_5_1 p4_s5_1 0 1f
Xp4_5_2 p4_s5_2 p4_hi p4_y4 0 0 p4_clk5 p4_vdd 0 opl_a22oi_1
CS_p4_5_2 p4_s5_2 0 1f
VCLK6_p4 p4_clk6 0 PULSE(0 {vdd} {t0+5*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_6 p4_y6 p4_hi p4_y5 p4_hi p4_y5 p4_clk6 p4_vdd 0 opl_a22oi_1
CW_p4_6 p4_y6 0 {cwire}
Xp4_6_1 p4_s6_1 p4_hi p4_y5 0 0 p4_clk6 p4_vdd 0 opl_a22oi_1
CS_p4_6_1 p4_s6_1 0 1f
Xp4_6_2 p4_s6_2 p4_hi p4_y5 0 0 p4_clk6 p4_vdd 0 opl_a22oi_1
CS_p4_6_2 p4_s6_2 0 1f
VCLK7_p4 p4_clk7 0 PULSE(0 {vdd} {t0+6*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_7 p4_y7 p4_hi p4_y6 p4_hi p4_y6 p4_clk7 p4_vdd 0 opl_a22oi_1
CW_p4_7 p4_y7 0 {cwire}
Xp4_7_1 p4_s7_1 p4_hi p4_y6 0 0 p4_clk7 p4_vdd 0 opl_a22oi_1
CS_p4_7_1 p4_s7_1 0 1f
Xp4_7_2 p4_s7_2 p4_hi p4_y6 0 0 p4_clk7 p4_vdd 0 opl_a22oi_1
CS_p4_7_2 p4_s7_2 0 1f
VCLK8_p4 p4_clk8 0 PULSE(0 {vdd} {t0+7*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_8 p4_y8 p4_hi p4_y7 p4_hi p4_y7 p4_clk8 p4_vdd 0 opl_a22oi_1
CW_p4_8 p4_y8 0 {cwire}
Xp4_8_1 p4_s8_1 p4_hi p4_y7 0 0 p4_clk8 p4_vdd 0 opl_a22oi_1
CS_p4_8_1 p4_s8_1 0 1f
Xp4_8_2 p4_s8_2 p4_hi p4_y7 0 0 p4_clk8 p4_vdd 0 opl_a22oi_1
CS_p4_8_2 p4_s8_2 0 1f
VCLK9_p4 p4_clk9 0 PULSE(0 {vdd} {t0+8*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_9 p4_y9 p4_hi p4_y8 p4_hi p4_y8 p4_clk9 p4_vdd 0 opl_a22oi_1
CW_p4_9 p4_y9 0 {cwire}
Xp4_9_1 p4_s9_1 p4_hi p4_y8 0 0 p4_clk9 p4_vdd 0 opl_a22oi_1
CS_p4_9_1 p4_s9_1 0 1f
Xp4_9_2 p4_s9_2 p4_hi p4_y8 0 0 p4_clk9 p4_vdd 0 opl_a22oi_1
CS_p4_9_2 p4_s9_2 0 1f
VCLK10_p4 p4_clk10 0 PULSE(0 {vdd} {t0+9*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_10 p4_y10 p4_hi p4_y9 p4_hi p4_y9 p4_clk10 p4_vdd 0 opl_a22oi_1
CW_p4_10 p4_y10 0 {cwire}
Xp4_10_1 p4_s10_1 p4_hi p4_y9 0 0 p4_clk10 p4_vdd 0 opl_a22oi_1
CS_p4_10_1 p4_s10_1 0 1f
Xp4_10_2 p4_s10_2 p4_hi p4_y9 0 0 p4_clk10 p4_vdd 0 opl_a22oi_1
CS_p4_10_2 p4_s10_2 0 1f
VCLK11_p4 p4_clk11 0 PULSE(0 {vdd} {t0+10*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp4_11 p4_y11 p4_hi p4_y10 p4_hi p4_y10 p4_clk11 p4_vdd 0 opl_a22oi_1
Xp4_11_1 p4_s11_1 p4_hi p4_y10 0 0 p4_clk11 p4_vdd 0 opl_a22oi_1
CS_p4_11_1 p4_s11_1 0 1f
Xp4_11_2 p4_s11_2 p4_hi p4_y10 0 0 p4_clk11 p4_vdd 0 opl_a22oi_1
CS_p4_11_2 p4_s11_2 0 1f
CS_p4_11_0 p4_y11 0 1f
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 1e-11 4.8e-10
meas tran supply max v(cin_vdd)
meas tran qrise_a1 integ i(vcin_a1) from=0 to=2.4e-10
meas tran qfall_a1 integ i(vcin_a1) from=2.4e-10 to=4.8e-10
let cin_a1 = (qfall_a1 - qrise_a1) / (2 * supply)
let cin_a1_ff = cin_a1 * 1e15
let load_a1 = cin_a1 * 1
echo "cin_a1_ff = $&cin_a1_ff"
meas tran qrise_a2 integ i(vcin_a2) from=0 to=2.4e-10
meas tran qfall_a2 integ i(vcin_a2) from=2.4e-10 to=4.8e-10
let cin_a2 = (qfall_a2 - qrise_a2) / (2 * supply)
let cin_a2_ff = cin_a2 * 1e15
let load_a2 = cin_a2 * 1
echo "cin_a2_ff = $&cin_a2_ff"
alter cs_p0_1_1 = $&load_a1
alter cs_p0_1_2 = $&load_a1
alter cs_p0_1_3 = $&load_a1
alter cs_p0_2_1 = $&load_a1
alter cs_p0_2_2 = $&load_a1
alter cs_p0_2_3 = $&load_a1
alter cs_p0_3_1 = $&load_a1
alter cs_p0_3_2 = $&load_a1
alter cs_p0_3_3 = $&load_a1
alter cs_p0_4_1 = $&load_a1
alter cs_p0_4_2 = $&load_a1
alter cs_p0_4_3 = $&load_a1
alter cs_p0_5_1 = $&load_a1
alter cs_p0_5_2 = $&load_a1
alter cs_p0_5_3 = $&load_a1
alter cs_p0_6_1 = $&load_a1
alter cs_p0_6_2 = $&load_a1
alter cs_p0_6_3 = $&load_a1
alter cs_p0_7_1 = $&load_a1
alter cs_p0_7_2 = $&load_a1
alter cs_p0_7_3 = $&load_a1
alter cs_p0_8_1 = $&load_a1
alter cs_p0_8_2 = $&load_a1
alter cs_p0_8_3 = $&load_a1
alter cs_p0_9_1 = $&load_a1
alter cs_p0_9_2 = $&load_a1
alter cs_p0_9_3 = $&load_a1
alter cs_p0_10_1 = $&load_a1
alter cs_p0_10_2 = $&load_a1
alter cs_p0_10_3 = $&load_a1
alter cs_p0_11_1 = $&load_a1
alter cs_p0_11_2 = $&load_a1
alter cs_p0_11_3 = $&load_a1
alter cs_p0_11_0 = $&load_a1
alter cs_p1_1_1 = $&load_a1
alter cs_p1_1_2 = $&load_a1
alter cs_p1_2_1 = $&load_a1
alter cs_p1_2_2 = $&load_a1
alter cs_p1_3_1 = $&load_a1
alter cs_p1_3_2 = $&load_a1
alter cs_p1_4_1 = $&load_a1
alter cs_p1_4_2 = $&load_a1
alter cs_p1_5_1 = $&load_a1
alter cs_p1_5_2 = $&load_a1
alter cs_p1_6_1 = $&load_a1
alter cs_p1_6_2 = $&load_a1
alter cs_p1_7_1 = $&load_a1
alter cs_p1_7_2 = $&load_a1
alter cs_p1_8_1 = $&load_a1
alter cs_p1_8_2 = $&load_a1
alter cs_p1_9_1 = $&load_a1
alter cs_p1_9_2 = $&load_a1
alter cs_p1_10_1 = $&load_a1
alter cs_p1_10_2 = $&load_a1
alter cs_p1_11_1 = $&load_a1
alter cs_p1_11_2 = $&load_a1
alter cs_p1_11_0 = $&load_a1
alter cs_p2_1_1 = $&load_a1
alter cs_p2_1_2 = $&load_a1
alter cs_p2_2_1 = $&load_a1
alter cs_p2_2_2 = $&load_a1
alter cs_p2_3_1 = $&load_a1
alter cs_p2_3_2 = $&load_a1
alter cs_p2_4_1 = $&load_a1
alter cs_p2_4_2 = $&load_a1
alter cs_p2_5_1 = $&load_a1
alter cs_p2_5_2 = $&load_a1
alter cs_p2_6_1 = $&load_a1
alter cs_p2_6_2 = $&load_a1
alter cs_p2_7_1 = $&load_a1
alter cs_p2_7_2 = $&load_a1
alter cs_p2_8_1 = $&load_a1
alter cs_p2_8_2 = $&load_a1
alter cs_p2_9_1 = $&load_a1
alter cs_p2_9_2 = $&load_a1
alter cs_p2_10_1 = $&load_a1
alter cs_p2_10_2 = $&load_a1
alter cs_p2_11_1 = $&load_a1
alter cs_p2_11_2 = $&load_a1
alter cs_p2_11_0 = $&load_a1
alter cs_p3_1_1 = $&load_a2
alter cs_p3_1_2 = $&load_a2
alter cs_p3_2_1 = $&load_a2
alter cs_p3_2_2 = $&load_a2
alter cs_p3_3_1 = $&load_a2
alter cs_p3_3_2 = $&load_a2
alter cs_p3_4_1 = $&load_a2
alter cs_p3_4_2 = $&load_a2
alter cs_p3_5_1 = $&load_a2
alter cs_p3_5_2 = $&load_a2
alter cs_p3_6_1 = $&load_a2
alter cs_p3_6_2 = $&load_a2
alter cs_p3_7_1 = $&load_a2
alter cs_p3_7_2 = $&load_a2
alter cs_p3_8_1 = $&load_a2
alter cs_p3_8_2 = $&load_a2
alter cs_p3_9_1 = $&load_a2
alter cs_p3_9_2 = $&load_a2
alter cs_p3_10_1 = $&load_a2
alter cs_p3_10_2 = $&load_a2
alter cs_p3_11_1 = $&load_a2
alter cs_p3_11_2 = $&load_a2
alter cs_p3_11_0 = $&load_a2
alter cs_p4_1_1 = $&load_a2
alter cs_p4_1_2 = $&load_a2
alter cs_p4_2_1 = $&load_a2
alter cs_p4_2_2 = $&load_a2
alter cs_p4_3_1 = $&load_a2
alter cs_p4_3_2 = $&load_a2
alter cs_p4_4_1 = $&load_a2
alter cs_p4_4_2 = $&load_a2
alter cs_p4_5_1 = $&load_a2
alter cs_p4_5_2 = $&load_a2
alter cs_p4_6_1 = $&load_a2
alter cs_p4_6_2 = $&load_a2
alter cs_p4_7_1 = $&load_a2
alter cs_p4_7_2 = $&load_a2
alter cs_p4_8_1 = $&load_a2
alter cs_p4_8_2 = $&load_a2
alter cs_p4_9_1 = $&load_a2
alter cs_p4_9_2 = $&load_a2
alter cs_p4_10_1 = $&load_a2
alter cs_p4_10_2 = $&load_a2
alter cs_p4_11_1 = $&load_a2
alter cs_p4_11_2 = $&load_a2
alter cs_p4_11_0 = $&load_a2
tran 5e-12 3.4854e-09 0 5e-12
wrdata chain.dat v(p0_y0) v(p0_clk1) v(p0_y1) v(p0_s1_1) v(p0_s1_2) v(p0_s1_3) i(vclk1_p0) v(p0_clk2) v(p0_y2) v(p0_s2_1) v(p0_s2_2) v(p0_s2_3) i(vclk2_p0) v(p0_clk3) v(p0_y3) v(p0_s3_1) v(p0_s3_2) v(p0_s3_3) i(vclk3_p0) v(p0_clk4) v(p0_y4) v(p0_s4_1) v(p0_s4_2) v(p0_s4_3) i(vclk4_p0) v(p0_clk5) v(p0_y5) v(p0_s5_1) v(p0_s5_2) v(p0_s5_3) i(vclk5_p0) v(p0_clk6) v(p0_y6) v(p0_s6_1) v(p0_s6_2) v(p0_s6_3) i(vclk6_p0) v(p0_clk7) v(p0_y7) v(p0_s7_1) v(p0_s7_2) v(p0_s7_3) i(vclk7_p0) v(p0_clk8) v(p0_y8) v(p0_s8_1) v(p0_s8_2) v(p0_s8_3) i(vclk8_p0) v(p0_clk9) v(p0_y9) v(p0_s9_1) v(p0_s9_2) v(p0_s9_3) i(vclk9_p0) v(p0_clk10) v(p0_y10) v(p0_s10_1) v(p0_s10_2) v(p0_s10_3) i(vclk10_p0) v(p0_clk11) i(vclk11_p0) i(vdd_p0) v(p1_y0) v(p1_clk1) v(p1_y1) v(p1_s1_1) v(p1_s1_2) i(vclk1_p1) v(p1_clk2) v(p1_y2) v(p1_s2_1) v(p1_s2_2) i(vclk2_p1) v(p1_clk3) v(p1_y3) v(p1_s3_1) v(p1_s3_2) i(vclk3_p1) v(p1_clk4) v(p1_y4) v(p1_s4_1) v(p1_s4_2) i(vclk4_p1) v(p1_clk5) v(p1_y5) v(p1_s5_1) v(p1_s5_2) i(vclk5_p1) v(p1_clk6) v(p1_y6) v(p1_s6_1) v(p1_s6_2) i(vclk6_p1) v(p1_clk7) v(p1_y7) v(p1_s7_1) v(p1_s7_2) i(vclk7_p1) v(p1_clk8) v(p1_y8) v(p1_s8_1) v(p1_s8_2) i(vclk8_p1) v(p1_clk9) v(p1_y9) v(p1_s9_1) v(p1_s9_2) i(vclk9_p1) v(p1_clk10) v(p1_y10) v(p1_s10_1) v(p1_s10_2) i(vclk10_p1) v(p1_clk11) i(vclk11_p1) i(vdd_p1) v(p2_y0) v(p2_clk1) v(p2_y1) v(p2_s1_1) v(p2_s1_2) i(vclk1_p2) v(p2_clk2) v(p2_y2) v(p2_s2_1) v(p2_s2_2) i(vclk2_p2) v(p2_clk3) v(p2_y3) v(p2_s3_1) v(p2_s3_2) i(vclk3_p2) v(p2_clk4) v(p2_y4) v(p2_s4_1) v(p2_s4_2) i(vclk4_p2) v(p2_clk5) v(p2_y5) v(p2_s5_1) v(p2_s5_2) i(vclk5_p2) v(p2_clk6) v(p2_y6) v(p2_s6_1) v(p2_s6_2) i(vclk6_p2) v(p2_clk7) v(p2_y7) v(p2_s7_1) v(p2_s7_2) i(vclk7_p2) v(p2_clk8) v(p2_y8) v(p2_s8_1) v(p2_s8_2) i(vclk8_p2) v(p2_clk9) v(p2_y9) v(p2_s9_1) v(p2_s9_2) i(vclk9_p2) v(p2_clk10) v(p2_y10) v(p2_s10_1) v(p2_s10_2) i(vclk10_p2) v(p2_clk11) i(vclk11_p2) i(vdd_p2) v(p3_y0) v(p3_clk1) v(p3_y1) v(p3_s1_1) v(p3_s1_2) i(vclk1_p3) v(p3_clk2) v(p3_y2) v(p3_s2_1) v(p3_s2_2) i(vclk2_p3) v(p3_clk3) v(p3_y3) v(p3_s3_1) v(p3_s3_2) i(vclk3_p3) v(p3_clk4) v(p3_y4) v(p3_s4_1) v(p3_s4_2) i(vclk4_p3) v(p3_clk5) v(p3_y5) v(p3_s5_1) v(p3_s5_2) i(vclk5_p3) v(p3_clk6) v(p3_y6) v(p3_s6_1) v(p3_s6_2) i(vclk6_p3) v(p3_clk7) v(p3_y7) v(p3_s7_1) v(p3_s7_2) i(vclk7_p3) v(p3_clk8) v(p3_y8) v(p3_s8_1) v(p3_s8_2) i(vclk8_p3) v(p3_clk9) v(p3_y9) v(p3_s9_1) v(p3_s9_2) i(vclk9_p3) v(p3_clk10) v(p3_y10) v(p3_s10_1) v(p3_s10_2) i(vclk10_p3) v(p3_clk11) i(vclk11_p3) i(vdd_p3) v(p4_y0) v(p4_clk1) v(p4_y1) v(p4_s1_1) v(p4_s1_2) i(vclk1_p4) v(p4_clk2) v(p4_y2) v(p4_s2_1) v(p4_s2_2) i(vclk2_p4) v(p4_clk3) v(p4_y3) v(p4_s3_1) v(p4_s3_2) i(vclk3_p4) v(p4_clk4) v(p4_y4) v(p4_s4_1) v(p4_s4_2) i(vclk4_p4) v(p4_clk5) v(p4_y5) v(p4_s5_1) v(p4_s5_2) i(vclk5_p4) v(p4_clk6) v(p4_y6) v(p4_s6_1) v(p4_s6_2) i(vclk6_p4) v(p4_clk7) v(p4_y7) v(p4_s7_1) v(p4_s7_2) i(vclk7_p4) v(p4_clk8) v(p4_y8) v(p4_s8_1) v(p4_s8_2) i(vclk8_p4) v(p4_clk9) v(p4_y9) v(p4_s9_1) v(p4_s9_2) i(vclk9_p4) v(p4_clk10) v(p4_y10) v(p4_s10_1) v(p4_s10_2) i(vclk10_p4) v(p4_clk11) i(vclk11_p4) i(vdd_p4)
quit
.endc
.end
