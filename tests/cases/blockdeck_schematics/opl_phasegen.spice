* made-up subcircuit with the port order of build/schematic/opl_phasegen.spice
.subckt opl_phasegen CLK1 CLK2 CLK3 CLK4 CLK5 CLK6
+ CLK VDD VSS
R1 CLK1 CLK 1k
.ends
