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
