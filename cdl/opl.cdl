* edge-predict-sizer OPL cells, CDL
* Written by edge_predict_sizer.circuit from cells/sizes.toml (initial); do not edit.

.SUBCKT opl_inv_1 Y A CLK VDD VSS
*.PININFO Y:O A:I CLK:I VDD:B VSS:B
MN_A Y A n1 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN_CLK n1 CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_A Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u m=1
MP_CLK Y CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS

.SUBCKT opl_nand2_1 Y A B CLK VDD VSS
*.PININFO Y:O A:I B:I CLK:I VDD:B VSS:B
MN_A Y A n2 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN_B n2 B n1 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN_CLK n1 CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_A Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u m=1
MP_B Y B VDD VDD sg13_lv_pmos W=1.12u L=0.13u m=1
MP_CLK Y CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS

.SUBCKT opl_nor3_1 Y A B C CLK VDD VSS
*.PININFO Y:O A:I B:I C:I CLK:I VDD:B VSS:B
MN_A Y A n1 VSS sg13_lv_nmos W=0.77u L=0.13u m=1
MN_B Y B n1 VSS sg13_lv_nmos W=0.77u L=0.13u m=1
MN_C Y C n1 VSS sg13_lv_nmos W=0.77u L=0.13u m=1
MN_CLK n1 CLK VSS VSS sg13_lv_nmos W=0.96u L=0.13u m=1
MP_C Y C p1 VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MP_B p1 B p2 VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MP_A p2 A VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MP_CLK Y CLK VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
.ENDS

.SUBCKT opl_a22oi_1 Y A1 A2 B1 B2 CLK VDD VSS
*.PININFO Y:O A1:I A2:I B1:I B2:I CLK:I VDD:B VSS:B
MN_A1 Y A1 n2 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN_A2 n2 A2 n1 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN_B1 Y B1 n3 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN_B2 n3 B2 n1 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN_CLK n1 CLK VSS VSS sg13_lv_nmos W=0.96u L=0.13u m=1
MP_A1 Y A1 p1 VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MP_A2 Y A2 p1 VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MP_B1 p1 B1 VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MP_B2 p1 B2 VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MP_CLK Y CLK VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
.ENDS

.SUBCKT opl_phasegen CLK1 CLK2 CLK3 CLK4 CLK5 CLK6 CLK VDD VSS
*.PININFO CLK1:O CLK2:O CLK3:O CLK4:O CLK5:O CLK6:O CLK:I VDD:B VSS:B
MN_I1_1 clkb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I1_1 clkb CLK VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_I1_2 clkb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I1_2 clkb CLK VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_I2_1 clki clkb VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I2_1 clki clkb VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_I2_2 clki clkb VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I2_2 clki clkb VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_I2_3 clki clkb VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I2_3 clki clkb VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_I2_4 clki clkb VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I2_4 clki clkb VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_I2_5 clki clkb VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I2_5 clki clkb VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_I2_6 clki clkb VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_I2_6 clki clkb VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L1_1 a1 clki VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_L1_1 a1 clki VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L1_2 a1 clki VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_L1_2 a1 clki VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L1_3 a1 clki VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_L1_3 a1 clki VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L1_4 a1 clki VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_L1_4 a1 clki VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L1_5 a1 clki VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_L1_5 a1 clki VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L1_6 a1 clki VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_L1_6 a1 clki VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D1_1 CLK1 a1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D1_1 CLK1 a1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D1_2 CLK1 a1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D1_2 CLK1 a1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D1_3 CLK1 a1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D1_3 CLK1 a1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D1_4 CLK1 a1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D1_4 CLK1 a1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D1_5 CLK1 a1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D1_5 CLK1 a1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D1_6 CLK1 a1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D1_6 CLK1 a1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_E1_1 e1 CLK1 VSS VSS sg13_lv_nmos W=0.6u L=0.13u m=1
MP_E1_1 e1 CLK1 VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MN_E1_2 e1 CLK1 VSS VSS sg13_lv_nmos W=0.6u L=0.13u m=1
MP_E1_2 e1 CLK1 VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MN_E1_3 e1 CLK1 VSS VSS sg13_lv_nmos W=0.6u L=0.13u m=1
MP_E1_3 e1 CLK1 VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MN_E1_4 e1 CLK1 VSS VSS sg13_lv_nmos W=0.6u L=0.13u m=1
MP_E1_4 e1 CLK1 VDD VDD sg13_lv_pmos W=0.9u L=0.13u m=1
MN_F1_1 CLK4 e1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F1_1 CLK4 e1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F1_2 CLK4 e1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F1_2 CLK4 e1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F1_3 CLK4 e1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F1_3 CLK4 e1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F1_4 CLK4 e1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F1_4 CLK4 e1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F1_5 CLK4 e1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F1_5 CLK4 e1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F1_6 CLK4 e1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F1_6 CLK4 e1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L2_1 a2 clki VSS VSS sg13_lv_nmos W=0.63u L=0.13u m=1
MP_L2_1 a2 clki VDD VDD sg13_lv_pmos W=0.945u L=0.13u m=1
MN_L2_2 a2 clki VSS VSS sg13_lv_nmos W=0.63u L=0.13u m=1
MP_L2_2 a2 clki VDD VDD sg13_lv_pmos W=0.945u L=0.13u m=1
MN_D2_1 CLK2 a2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D2_1 CLK2 a2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D2_2 CLK2 a2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D2_2 CLK2 a2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D2_3 CLK2 a2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D2_3 CLK2 a2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D2_4 CLK2 a2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D2_4 CLK2 a2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D2_5 CLK2 a2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D2_5 CLK2 a2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D2_6 CLK2 a2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D2_6 CLK2 a2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_E2_1 e2 CLK2 VSS VSS sg13_lv_nmos W=0.705u L=0.13u m=1
MP_E2_1 e2 CLK2 VDD VDD sg13_lv_pmos W=1.055u L=0.13u m=1
MN_E2_2 e2 CLK2 VSS VSS sg13_lv_nmos W=0.705u L=0.13u m=1
MP_E2_2 e2 CLK2 VDD VDD sg13_lv_pmos W=1.055u L=0.13u m=1
MN_E2_3 e2 CLK2 VSS VSS sg13_lv_nmos W=0.705u L=0.13u m=1
MP_E2_3 e2 CLK2 VDD VDD sg13_lv_pmos W=1.055u L=0.13u m=1
MN_E2_4 e2 CLK2 VSS VSS sg13_lv_nmos W=0.705u L=0.13u m=1
MP_E2_4 e2 CLK2 VDD VDD sg13_lv_pmos W=1.055u L=0.13u m=1
MN_F2_1 CLK5 e2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F2_1 CLK5 e2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F2_2 CLK5 e2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F2_2 CLK5 e2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F2_3 CLK5 e2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F2_3 CLK5 e2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F2_4 CLK5 e2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F2_4 CLK5 e2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F2_5 CLK5 e2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F2_5 CLK5 e2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F2_6 CLK5 e2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F2_6 CLK5 e2 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_L3_1 a3 clki VSS VSS sg13_lv_nmos W=0.345u L=0.13u m=1
MP_L3_1 a3 clki VDD VDD sg13_lv_pmos W=0.52u L=0.13u m=1
MN_L3_2 a3 clki VSS VSS sg13_lv_nmos W=0.345u L=0.13u m=1
MP_L3_2 a3 clki VDD VDD sg13_lv_pmos W=0.52u L=0.13u m=1
MN_D3_1 CLK3 a3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D3_1 CLK3 a3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D3_2 CLK3 a3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D3_2 CLK3 a3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D3_3 CLK3 a3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D3_3 CLK3 a3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D3_4 CLK3 a3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D3_4 CLK3 a3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D3_5 CLK3 a3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D3_5 CLK3 a3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_D3_6 CLK3 a3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_D3_6 CLK3 a3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_E3_1 e3 CLK3 VSS VSS sg13_lv_nmos W=0.565u L=0.13u m=1
MP_E3_1 e3 CLK3 VDD VDD sg13_lv_pmos W=0.85u L=0.13u m=1
MN_E3_2 e3 CLK3 VSS VSS sg13_lv_nmos W=0.565u L=0.13u m=1
MP_E3_2 e3 CLK3 VDD VDD sg13_lv_pmos W=0.85u L=0.13u m=1
MN_E3_3 e3 CLK3 VSS VSS sg13_lv_nmos W=0.565u L=0.13u m=1
MP_E3_3 e3 CLK3 VDD VDD sg13_lv_pmos W=0.85u L=0.13u m=1
MN_E3_4 e3 CLK3 VSS VSS sg13_lv_nmos W=0.565u L=0.13u m=1
MP_E3_4 e3 CLK3 VDD VDD sg13_lv_pmos W=0.85u L=0.13u m=1
MN_E3_5 e3 CLK3 VSS VSS sg13_lv_nmos W=0.565u L=0.13u m=1
MP_E3_5 e3 CLK3 VDD VDD sg13_lv_pmos W=0.85u L=0.13u m=1
MN_E3_6 e3 CLK3 VSS VSS sg13_lv_nmos W=0.565u L=0.13u m=1
MP_E3_6 e3 CLK3 VDD VDD sg13_lv_pmos W=0.85u L=0.13u m=1
MN_F3_1 CLK6 e3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F3_1 CLK6 e3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F3_2 CLK6 e3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F3_2 CLK6 e3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F3_3 CLK6 e3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F3_3 CLK6 e3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F3_4 CLK6 e3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F3_4 CLK6 e3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F3_5 CLK6 e3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F3_5 CLK6 e3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
MN_F3_6 CLK6 e3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP_F3_6 CLK6 e3 VDD VDD sg13_lv_pmos W=1.11u L=0.13u m=1
.ENDS
