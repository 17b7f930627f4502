* Test input written for newcornerleak's tests: an inverter whose output drives,
* through a second inverter and a pass device, its own input node.
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 net2 Y VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP1 net2 Y VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN2 net1 A net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends
