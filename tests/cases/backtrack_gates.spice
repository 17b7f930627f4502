* Test input written for newcornerleak's tests: the gates of the worked examples of the
* backtrack paper (Backtrack Input Vector Algorithm for Leakage Reduction in CMOS VLSI Digital
* Circuit Design), for the state ranking.
*
* No device sizes given: the paper simulated 0.18 um models and states no widths, so
* every device carries the width of the kit cell of the same function. Figure 1 of the
* paper, which draws the NAND graph, was lost from its text, so the order of the devices
* in each stack follows the kit cell too. Input A sits at the top of the NMOS stack of
* the NAND and at the supply end of the PMOS stack of the NOR.

* NAND2, sections 2 (Table 1) and 4, widths of sg13g2_nand2_1
.subckt backtrack_nand2 Y A B VDD VSS
XP0 Y    A VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP1 Y    B VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XN0 Y    A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends

* NOR2, sections 4 and 6, widths of sg13g2_nor2_1
.subckt backtrack_nor2 Y A B VDD VSS
XP0 net1 A VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP1 Y    B net1 VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XN0 Y    A VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y    B VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
