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
