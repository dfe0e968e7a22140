opl_nand2_1 chain bench at ss
* Written by edge_predict_sizer.chain from cells/sizes.toml (initial); do not edit.
* 10 stages at 46.6 ps, clock edges 118.7 ps rising and 100.4 ps falling (10 to 90%).
* Each stage output carries cwire = 3.67 fF, the mean wire of the routed block's chain stage nets, from
* python -m edge_predict_sizer.wirecheck build/block/opl_chains.spef, on the block routed by `make views block`.
.param sep=4.66e-11 frac=1
.param tr=1.48375e-10 tf=1.255e-10 t0=6e-10 width=1.6194e-09
.param cwire=3.67e-15
* ---- pin capacitance, CLK high and output open
VCINDD cin_vdd 0 {vdd}
VCIN_A cin_a 0 PWL(0 0 2e-11 0 {2e-11+tr} {vdd} 2.4e-10 {vdd} {2.4e-10+tf} 0)
XCIN_A cin_a_y cin_a cin_vdd cin_vdd cin_vdd 0 opl_nand2_1
VCIN_B cin_b 0 PWL(0 0 2e-11 0 {2e-11+tr} {vdd} 2.4e-10 {vdd} {2.4e-10+tf} 0)
XCIN_B cin_b_y cin_vdd cin_b cin_vdd cin_vdd 0 opl_nand2_1
* ---- pattern a: A fall, B high
VDD_p0 p0_vdd 0 {vdd}
VHI_p0 p0_hi 0 {vdd}
VIN_p0 p0_y0 0 PWL(0 {vdd} {t0-tf/2} {vdd} {t0+tf/2} 0)
VCLK1_p0 p0_clk1 0 PULSE(0 {vdd} {t0+0*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_1 p0_y1 p0_y0 p0_hi p0_clk1 p0_vdd 0 opl_nand2_1
CW_p0_1 p0_y1 0 {cwire}
Xp0_1_1 p0_s1_1 p0_y0 p0_hi p0_clk1 p0_vdd 0 opl_nand2_1
CS_p0_1_1 p0_s1_1 0 1f
Xp0_1_2 p0_s1_2 p0_y0 p0_hi p0_clk1 p0_vdd 0 opl_nand2_1
CS_p0_1_2 p0_s1_2 0 1f
Xp0_1_3 p0_s1_3 p0_y0 p0_hi p0_clk1 p0_vdd 0 opl_nand2_1
CS_p0_1_3 p0_s1_3 0 1f
VCLK2_p0 p0_clk2 0 PULSE(0 {vdd} {t0+1*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_2 p0_y2 p0_y1 p0_hi p0_clk2 p0_vdd 0 opl_nand2_1
CW_p0_2 p0_y2 0 {cwire}
Xp0_2_1 p0_s2_1 p0_y1 p0_hi p0_clk2 p0_vdd 0 opl_nand2_1
CS_p0_2_1 p0_s2_1 0 1f
Xp0_2_2 p0_s2_2 p0_y1 p0_hi p0_clk2 p0_vdd 0 opl_nand2_1
CS_p0_2_2 p0_s2_2 0 1f
Xp0_2_3 p0_s2_3 p0_y1 p0_hi p0_clk2 p0_vdd 0 opl_nand2_1
CS_p0_2_3 p0_s2_3 0 1f
VCLK3_p0 p0_clk3 0 PULSE(0 {vdd} {t0+2*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_3 p0_y3 p0_y2 p0_hi p0_clk3 p0_vdd 0 opl_nand2_1
CW_p0_3 p0_y3 0 {cwire}
Xp0_3_1 p0_s3_1 p0_y2 p0_hi p0_clk3 p0_vdd 0 opl_nand2_1
CS_p0_3_1 p0_s3_1 0 1f
Xp0_3_2 p0_s3_2 p0_y2 p0_hi p0_clk3 p0_vdd 0 opl_nand2_1
CS_p0_3_2 p0_s3_2 0 1f
Xp0_3_3 p0_s3_3 p0_y2 p0_hi p0_clk3 p0_vdd 0 opl_nand2_1
CS_p0_3_3 p0_s3_3 0 1f
VCLK4_p0 p0_clk4 0 PULSE(0 {vdd} {t0+3*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_4 p0_y4 p0_y3 p0_hi p0_clk4 p0_vdd 0 opl_nand2_1
CW_p0_4 p0_y4 0 {cwire}
Xp0_4_1 p0_s4_1 p0_y3 p0_hi p0_clk4 p0_vdd 0 opl_nand2_1
CS_p0_4_1 p0_s4_1 0 1f
Xp0_4_2 p0_s4_2 p0_y3 p0_hi p0_clk4 p0_vdd 0 opl_nand2_1
CS_p0_4_2 p0_s4_2 0 1f
Xp0_4_3 p0_s4_3 p0_y3 p0_hi p0_clk4 p0_vdd 0 opl_nand2_1
CS_p0_4_3 p0_s4_3 0 1f
VCLK5_p0 p0_clk5 0 PULSE(0 {vdd} {t0+4*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_5 p0_y5 p0_y4 p0_hi p0_clk5 p0_vdd 0 opl_nand2_1
CW_p0_5 p0_y5 0 {cwire}
Xp0_5_1 p0_s5_1 p0_y4 p0_hi p0_clk5 p0_vdd 0 opl_nand2_1
CS_p0_5_1 p0_s5_1 0 1f
Xp0_5_2 p0_s5_2 p0_y4 p0_hi p0_clk5 p0_vdd 0 opl_nand2_1
CS_p0_5_2 p0_s5_2 0 1f
Xp0_5_3 p0_s5_3 p0_y4 p0_hi p0_clk5 p0_vdd 0 opl_nand2_1
CS_p0_5_3 p0_s5_3 0 1f
VCLK6_p0 p0_clk6 0 PULSE(0 {vdd} {t0+5*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_6 p0_y6 p0_y5 p0_hi p0_clk6 p0_vdd 0 opl_nand2_1
CW_p0_6 p0_y6 0 {cwire}
Xp0_6_1 p0_s6_1 p0_y5 p0_hi p0_clk6 p0_vdd 0 opl_nand2_1
CS_p0_6_1 p0_s6_1 0 1f
Xp0_6_2 p0_s6_2 p0_y5 p0_hi p0_clk6 p0_vdd 0 opl_nand2_1
CS_p0_6_2 p0_s6_2 0 1f
Xp0_6_3 p0_s6_3 p0_y5 p0_hi p0_clk6 p0_vdd 0 opl_nand2_1
CS_p0_6_3 p0_s6_3 0 1f
VCLK7_p0 p0_clk7 0 PULSE(0 {vdd} {t0+6*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_7 p0_y7 p0_y6 p0_hi p0_clk7 p0_vdd 0 opl_nand2_1
CW_p0_7 p0_y7 0 {cwire}
Xp0_7_1 p0_s7_1 p0_y6 p0_hi p0_clk7 p0_vdd 0 opl_nand2_1
CS_p0_7_1 p0_s7_1 0 1f
Xp0_7_2 p0_s7_2 p0_y6 p0_hi p0_clk7 p0_vdd 0 opl_nand2_1
CS_p0_7_2 p0_s7_2 0 1f
Xp0_7_3 p0_s7_3 p0_y6 p0_hi p0_clk7 p0_vdd 0 opl_nand2_1
CS_p0_7_3 p0_s7_3 0 1f
VCLK8_p0 p0_clk8 0 PULSE(0 {vdd} {t0+7*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_8 p0_y8 p0_y7 p0_hi p0_clk8 p0_vdd 0 opl_nand2_1
CW_p0_8 p0_y8 0 {cwire}
Xp0_8_1 p0_s8_1 p0_y7 p0_hi p0_clk8 p0_vdd 0 opl_nand2_1
CS_p0_8_1 p0_s8_1 0 1f
Xp0_8_2 p0_s8_2 p0_y7 p0_hi p0_clk8 p0_vdd 0 opl_nand2_1
CS_p0_8_2 p0_s8_2 0 1f
Xp0_8_3 p0_s8_3 p0_y7 p0_hi p0_clk8 p0_vdd 0 opl_nand2_1
CS_p0_8_3 p0_s8_3 0 1f
VCLK9_p0 p0_clk9 0 PULSE(0 {vdd} {t0+8*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_9 p0_y9 p0_y8 p0_hi p0_clk9 p0_vdd 0 opl_nand2_1
CW_p0_9 p0_y9 0 {cwire}
Xp0_9_1 p0_s9_1 p0_y8 p0_hi p0_clk9 p0_vdd 0 opl_nand2_1
CS_p0_9_1 p0_s9_1 0 1f
Xp0_9_2 p0_s9_2 p0_y8 p0_hi p0_clk9 p0_vdd 0 opl_nand2_1
CS_p0_9_2 p0_s9_2 0 1f
Xp0_9_3 p0_s9_3 p0_y8 p0_hi p0_clk9 p0_vdd 0 opl_nand2_1
CS_p0_9_3 p0_s9_3 0 1f
VCLK10_p0 p0_clk10 0 PULSE(0 {vdd} {t0+9*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_10 p0_y10 p0_y9 p0_hi p0_clk10 p0_vdd 0 opl_nand2_1
CW_p0_10 p0_y10 0 {cwire}
Xp0_10_1 p0_s10_1 p0_y9 p0_hi p0_clk10 p0_vdd 0 opl_nand2_1
CS_p0_10_1 p0_s10_1 0 1f
Xp0_10_2 p0_s10_2 p0_y9 p0_hi p0_clk10 p0_vdd 0 opl_nand2_1
CS_p0_10_2 p0_s10_2 0 1f
Xp0_10_3 p0_s10_3 p0_y9 p0_hi p0_clk10 p0_vdd 0 opl_nand2_1
CS_p0_10_3 p0_s10_3 0 1f
VCLK11_p0 p0_clk11 0 PULSE(0 {vdd} {t0+10*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp0_11 p0_y11 p0_y10 p0_hi p0_clk11 p0_vdd 0 opl_nand2_1
Xp0_11_1 p0_s11_1 p0_y10 p0_hi p0_clk11 p0_vdd 0 opl_nand2_1
CS_p0_11_1 p0_s11_1 0 1f
Xp0_11_2 p0_s11_2 p0_y10 p0_hi p0_clk11 p0_vdd 0 opl_nand2_1
CS_p0_11_2 p0_s11_2 0 1f
Xp0_11_3 p0_s11_3 p0_y10 p0_hi p0_clk11 p0_vdd 0 opl_nand2_1
CS_p0_11_3 p0_s11_3 0 1f
CS_p0_11_0 p0_y11 0 1f
* ---- pattern b: B fall, A high
VDD_p1 p1_vdd 0 {vdd}
VHI_p1 p1_hi 0 {vdd}
VIN_p1 p1_y0 0 PWL(0 {vdd} {t0-tf/2} {vdd} {t0+tf/2} 0)
VCLK1_p1 p1_clk1 0 PULSE(0 {vdd} {t0+0*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_1 p1_y1 p1_hi p1_y0 p1_clk1 p1_vdd 0 opl_nand2_1
CW_p1_1 p1_y1 0 {cwire}
Xp1_1_1 p1_s1_1 p1_hi p1_y0 p1_clk1 p1_vdd 0 opl_nand2_1
CS_p1_1_1 p1_s1_1 0 1f
Xp1_1_2 p1_s1_2 p1_hi p1_y0 p1_clk1 p1_vdd 0 opl_nand2_1
CS_p1_1_2 p1_s1_2 0 1f
Xp1_1_3 p1_s1_3 p1_hi p1_y0 p1_clk1 p1_vdd 0 opl_nand2_1
CS_p1_1_3 p1_s1_3 0 1f
VCLK2_p1 p1_clk2 0 PULSE(0 {vdd} {t0+1*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_2 p1_y2 p1_hi p1_y1 p1_clk2 p1_vdd 0 opl_nand2_1
CW_p1_2 p1_y2 0 {cwire}
Xp1_2_1 p1_s2_1 p1_hi p1_y1 p1_clk2 p1_vdd 0 opl_nand2_1
CS_p1_2_1 p1_s2_1 0 1f
Xp1_2_2 p1_s2_2 p1_hi p1_y1 p1_clk2 p1_vdd 0 opl_nand2_1
CS_p1_2_2 p1_s2_2 0 1f
Xp1_2_3 p1_s2_3 p1_hi p1_y1 p1_clk2 p1_vdd 0 opl_nand2_1
CS_p1_2_3 p1_s2_3 0 1f
VCLK3_p1 p1_clk3 0 PULSE(0 {vdd} {t0+2*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_3 p1_y3 p1_hi p1_y2 p1_clk3 p1_vdd 0 opl_nand2_1
CW_p1_3 p1_y3 0 {cwire}
Xp1_3_1 p1_s3_1 p1_hi p1_y2 p1_clk3 p1_vdd 0 opl_nand2_1
CS_p1_3_1 p1_s3_1 0 1f
Xp1_3_2 p1_s3_2 p1_hi p1_y2 p1_clk3 p1_vdd 0 opl_nand2_1
CS_p1_3_2 p1_s3_2 0 1f
Xp1_3_3 p1_s3_3 p1_hi p1_y2 p1_clk3 p1_vdd 0 opl_nand2_1
CS_p1_3_3 p1_s3_3 0 1f
VCLK4_p1 p1_clk4 0 PULSE(0 {vdd} {t0+3*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_4 p1_y4 p1_hi p1_y3 p1_clk4 p1_vdd 0 opl_nand2_1
CW_p1_4 p1_y4 0 {cwire}
Xp1_4_1 p1_s4_1 p1_hi p1_y3 p1_clk4 p1_vdd 0 opl_nand2_1
CS_p1_4_1 p1_s4_1 0 1f
Xp1_4_2 p1_s4_2 p1_hi p1_y3 p1_clk4 p1_vdd 0 opl_nand2_1
CS_p1_4_2 p1_s4_2 0 1f
Xp1_4_3 p1_s4_3 p1_hi p1_y3 p1_clk4 p1_vdd 0 opl_nand2_1
CS_p1_4_3 p1_s4_3 0 1f
VCLK5_p1 p1_clk5 0 PULSE(0 {vdd} {t0+4*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_5 p1_y5 p1_hi p1_y4 p1_clk5 p1_vdd 0 opl_nand2_1
CW_p1_5 p1_y5 0 {cwire}
Xp1_5_1 p1_s5_1 p1_hi p1_y4 p1_clk5 p1_vdd 0 opl_nand2_1
CS_p1_5_1 p1_s5_1 0 1f
Xp1_5_2 p1_s5_2 p1_hi p1_y4 p1_clk5 p1_vdd 0 opl_nand2_1
CS_p1_5_2 p1_s5_2 0 1f
Xp1_5_3 p1_s5_3 p1_hi p1_y4 p1_clk5 p1_vdd 0 opl_nand2_1
CS_p1_5_3 p1_s5_3 0 1f
VCLK6_p1 p1_clk6 0 PULSE(0 {vdd} {t0+5*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_6 p1_y6 p1_hi p1_y5 p1_clk6 p1_vdd 0 opl_nand2_1
CW_p1_6 p1_y6 0 {cwire}
Xp1_6_1 p1_s6_1 p1_hi p1_y5 p1_clk6 p1_vdd 0 opl_nand2_1
CS_p1_6_1 p1_s6_1 0 1f
Xp1_6_2 p1_s6_2 p1_hi p1_y5 p1_clk6 p1_vdd 0 opl_nand2_1
CS_p1_6_2 p1_s6_2 0 1f
Xp1_6_3 p1_s6_3 p1_hi p1_y5 p1_clk6 p1_vdd 0 opl_nand2_1
CS_p1_6_3 p1_s6_3 0 1f
VCLK7_p1 p1_clk7 0 PULSE(0 {vdd} {t0+6*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_7 p1_y7 p1_hi p1_y6 p1_clk7 p1_vdd 0 opl_nand2_1
CW_p1_7 p1_y7 0 {cwire}
Xp1_7_1 p1_s7_1 p1_hi p1_y6 p1_clk7 p1_vdd 0 opl_nand2_1
CS_p1_7_1 p1_s7_1 0 1f
Xp1_7_2 p1_s7_2 p1_hi p1_y6 p1_clk7 p1_vdd 0 opl_nand2_1
CS_p1_7_2 p1_s7_2 0 1f
Xp1_7_3 p1_s7_3 p1_hi p1_y6 p1_clk7 p1_vdd 0 opl_nand2_1
CS_p1_7_3 p1_s7_3 0 1f
VCLK8_p1 p1_clk8 0 PULSE(0 {vdd} {t0+7*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_8 p1_y8 p1_hi p1_y7 p1_clk8 p1_vdd 0 opl_nand2_1
CW_p1_8 p1_y8 0 {cwire}
Xp1_8_1 p1_s8_1 p1_hi p1_y7 p1_clk8 p1_vdd 0 opl_nand2_1
CS_p1_8_1 p1_s8_1 0 1f
Xp1_8_2 p1_s8_2 p1_hi p1_y7 p1_clk8 p1_vdd 0 opl_nand2_1
CS_p1_8_2 p1_s8_2 0 1f
Xp1_8_3 p1_s8_3 p1_hi p1_y7 p1_clk8 p1_vdd 0 opl_nand2_1
CS_p1_8_3 p1_s8_3 0 1f
VCLK9_p1 p1_clk9 0 PULSE(0 {vdd} {t0+8*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_9 p1_y9 p1_hi p1_y8 p1_clk9 p1_vdd 0 opl_nand2_1
CW_p1_9 p1_y9 0 {cwire}
Xp1_9_1 p1_s9_1 p1_hi p1_y8 p1_clk9 p1_vdd 0 opl_nand2_1
CS_p1_9_1 p1_s9_1 0 1f
Xp1_9_2 p1_s9_2 p1_hi p1_y8 p1_clk9 p1_vdd 0 opl_nand2_1
CS_p1_9_2 p1_s9_2 0 1f
Xp1_9_3 p1_s9_3 p1_hi p1_y8 p1_clk9 p1_vdd 0 opl_nand2_1
CS_p1_9_3 p1_s9_3 0 1f
VCLK10_p1 p1_clk10 0 PULSE(0 {vdd} {t0+9*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_10 p1_y10 p1_hi p1_y9 p1_clk10 p1_vdd 0 opl_nand2_1
CW_p1_10 p1_y10 0 {cwire}
Xp1_10_1 p1_s10_1 p1_hi p1_y9 p1_clk10 p1_vdd 0 opl_nand2_1
CS_p1_10_1 p1_s10_1 0 1f
Xp1_10_2 p1_s10_2 p1_hi p1_y9 p1_clk10 p1_vdd 0 opl_nand2_1
CS_p1_10_2 p1_s10_2 0 1f
Xp1_10_3 p1_s10_3 p1_hi p1_y9 p1_clk10 p1_vdd 0 opl_nand2_1
CS_p1_10_3 p1_s10_3 0 1f
VCLK11_p1 p1_clk11 0 PULSE(0 {vdd} {t0+10*sep*frac-tr/2} {tr} {tf} {width-tr/2-tf/2} 1)
Xp1_11 p1_y11 p1_hi p1_y10 p1_clk11 p1_vdd 0 opl_nand2_1
Xp1_11_1 p1_s11_1 p1_hi p1_y10 p1_clk11 p1_vdd 0 opl_nand2_1
CS_p1_11_1 p1_s11_1 0 1f
Xp1_11_2 p1_s11_2 p1_hi p1_y10 p1_clk11 p1_vdd 0 opl_nand2_1
CS_p1_11_2 p1_s11_2 0 1f
Xp1_11_3 p1_s11_3 p1_hi p1_y10 p1_clk11 p1_vdd 0 opl_nand2_1
CS_p1_11_3 p1_s11_3 0 1f
CS_p1_11_0 p1_y11 0 1f
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 1e-11 4.8e-10
meas tran supply max v(cin_vdd)
meas tran qrise_a integ i(vcin_a) from=0 to=2.4e-10
meas tran qfall_a integ i(vcin_a) from=2.4e-10 to=4.8e-10
let cin_a = (qfall_a - qrise_a) / (2 * supply)
let cin_a_ff = cin_a * 1e15
let load_a = cin_a * 1
echo "cin_a_ff = $&cin_a_ff"
meas tran qrise_b integ i(vcin_b) from=0 to=2.4e-10
meas tran qfall_b integ i(vcin_b) from=2.4e-10 to=4.8e-10
let cin_b = (qfall_b - qrise_b) / (2 * supply)
let cin_b_ff = cin_b * 1e15
let load_b = cin_b * 1
echo "cin_b_ff = $&cin_b_ff"
alter cs_p0_1_1 = $&load_a
alter cs_p0_1_2 = $&load_a
alter cs_p0_1_3 = $&load_a
alter cs_p0_2_1 = $&load_a
alter cs_p0_2_2 = $&load_a
alter cs_p0_2_3 = $&load_a
alter cs_p0_3_1 = $&load_a
alter cs_p0_3_2 = $&load_a
alter cs_p0_3_3 = $&load_a
alter cs_p0_4_1 = $&load_a
alter cs_p0_4_2 = $&load_a
alter cs_p0_4_3 = $&load_a
alter cs_p0_5_1 = $&load_a
alter cs_p0_5_2 = $&load_a
alter cs_p0_5_3 = $&load_a
alter cs_p0_6_1 = $&load_a
alter cs_p0_6_2 = $&load_a
alter cs_p0_6_3 = $&load_a
alter cs_p0_7_1 = $&load_a
alter cs_p0_7_2 = $&load_a
alter cs_p0_7_3 = $&load_a
alter cs_p0_8_1 = $&load_a
alter cs_p0_8_2 = $&load_a
alter cs_p0_8_3 = $&load_a
alter cs_p0_9_1 = $&load_a
alter cs_p0_9_2 = $&load_a
alter cs_p0_9_3 = $&load_a
alter cs_p0_10_1 = $&load_a
alter cs_p0_10_2 = $&load_a
alter cs_p0_10_3 = $&load_a
alter cs_p0_11_1 = $&load_a
alter cs_p0_11_2 = $&load_a
alter cs_p0_11_3 = $&load_a
alter cs_p0_11_0 = $&load_a
alter cs_p1_1_1 = $&load_b
alter cs_p1_1_2 = $&load_b
alter cs_p1_1_3 = $&load_b
alter cs_p1_2_1 = $&load_b
alter cs_p1_2_2 = $&load_b
alter cs_p1_2_3 = $&load_b
alter cs_p1_3_1 = $&load_b
alter cs_p1_3_2 = $&load_b
alter cs_p1_3_3 = $&load_b
alter cs_p1_4_1 = $&load_b
alter cs_p1_4_2 = $&load_b
alter cs_p1_4_3 = $&load_b
alter cs_p1_5_1 = $&load_b
alter cs_p1_5_2 = $&load_b
alter cs_p1_5_3 = $&load_b
alter cs_p1_6_1 = $&load_b
alter cs_p1_6_2 = $&load_b
alter cs_p1_6_3 = $&load_b
alter cs_p1_7_1 = $&load_b
alter cs_p1_7_2 = $&load_b
alter cs_p1_7_3 = $&load_b
alter cs_p1_8_1 = $&load_b
alter cs_p1_8_2 = $&load_b
alter cs_p1_8_3 = $&load_b
alter cs_p1_9_1 = $&load_b
alter cs_p1_9_2 = $&load_b
alter cs_p1_9_3 = $&load_b
alter cs_p1_10_1 = $&load_b
alter cs_p1_10_2 = $&load_b
alter cs_p1_10_3 = $&load_b
alter cs_p1_11_1 = $&load_b
alter cs_p1_11_2 = $&load_b
alter cs_p1_11_3 = $&load_b
alter cs_p1_11_0 = $&load_b
tran 5e-12 3.4854e-09 0 5e-12
wrdata chain.dat v(p0_y0) v(p0_clk1) v(p0_y1) v(p0_s1_1) v(p0_s1_2) v(p0_s1_3) i(vclk1_p0) v(p0_clk2) v(p0_y2) v(p0_s2_1) v(p0_s2_2) v(p0_s2_3) i(vclk2_p0) v(p0_clk3) v(p0_y3) v(p0_s3_1) v(p0_s3_2) v(p0_s3_3) i(vclk3_p0) v(p0_clk4) v(p0_y4) v(p0_s4_1) v(p0_s4_2) v(p0_s4_3) i(vclk4_p0) v(p0_clk5) v(p0_y5) v(p0_s5_1) v(p0_s5_2) v(p0_s5_3) i(vclk5_p0) v(p0_clk6) v(p0_y6) v(p0_s6_1) v(p0_s6_2) v(p0_s6_3) i(vclk6_p0) v(p0_clk7) v(p0_y7) v(p0_s7_1) v(p0_s7_2) v(p0_s7_3) i(vclk7_p0) v(p0_clk8) v(p0_y8) v(p0_s8_1) v(p0_s8_2) v(p0_s8_3) i(vclk8_p0) v(p0_clk9) v(p0_y9) v(p0_s9_1) v(p0_s9_2) v(p0_s9_3) i(vclk9_p0) v(p0_clk10) v(p0_y10) v(p0_s10_1) v(p0_s10_2) v(p0_s10_3) i(vclk10_p0) v(p0_clk11) i(vclk11_p0) i(vdd_p0) v(p1_y0) v(p1_clk1) v(p1_y1) v(p1_s1_1) v(p1_s1_2) v(p1_s1_3) i(vclk1_p1) v(p1_clk2) v(p1_y2) v(p1_s2_1) v(p1_s2_2) v(p1_s2_3) i(vclk2_p1) v(p1_clk3) v(p1_y3) v(p1_s3_1) v(p1_s3_2) v(p1_s3_3) i(vclk3_p1) v(p1_clk4) v(p1_y4) v(p1_s4_1) v(p1_s4_2) v(p1_s4_3) i(vclk4_p1) v(p1_clk5) v(p1_y5) v(p1_s5_1) v(p1_s5_2) v(p1_s5_3) i(vclk5_p1) v(p1_clk6) v(p1_y6) v(p1_s6_1) v(p1_s6_2) v(p1_s6_3) i(vclk6_p1) v(p1_clk7) v(p1_y7) v(p1_s7_1) v(p1_s7_2) v(p1_s7_3) i(vclk7_p1) v(p1_clk8) v(p1_y8) v(p1_s8_1) v(p1_s8_2) v(p1_s8_3) i(vclk8_p1) v(p1_clk9) v(p1_y9) v(p1_s9_1) v(p1_s9_2) v(p1_s9_3) i(vclk9_p1) v(p1_clk10) v(p1_y10) v(p1_s10_1) v(p1_s10_2) v(p1_s10_3) i(vclk10_p1) v(p1_clk11) i(vclk11_p1) i(vdd_p1)
quit
.endc
.end
