* opl_nand2_1 alone, for a chain of another cell
.subckt opl_nand2_1 Y A B CLK VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.77u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.77u l=0.13u
X2 Y CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends opl_nand2_1
.subckt opl_inv_10 Y A CLK VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
X1 Y CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends opl_inv_10
