* made-up subcircuit with the port order of build/schematic/opl_inv_1.spice
.subckt opl_inv_1 Y A CLK VDD VSS
R1 Y VDD 1k
.ends
