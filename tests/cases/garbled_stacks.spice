* Test input written for newcornerleak's tests: cells whose device channels do not all
* form stacks from a stage output to a rail.
.subckt floating_device Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN2 net7 A net8 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt dangling_device Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN2 net1 A net9 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt between_stages X A B VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN2 X B net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt through_input Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 Y B A VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt no_pull_down Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt undriven_output Y A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
