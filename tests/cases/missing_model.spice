* Test input written for newcornerleak's tests: a device line with no model name.
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
