* Test input written for newcornerleak's tests: the gates of the worked examples of the
* leakage thesis (interdependence of subthreshold and gate leakage currents, with a
* leakage reduction technique by input vectors and pin reordering), for the state ranking.
*
* No device sizes given: the thesis sizes its devices for symmetrical DC and transient
* response but gives no width in its text (the NAND4 sizes of its Figure 19 were lost
* with the figure), so every device carries the width of the kit's x1 cells (NMOS
* 740 nm, PMOS 1.12 um). The NMOS stack runs from T0 at the output to the last device
* at VSS, with input A on T0. The PMOS stack of the NOR runs from input A at VDD to
* input D at the output, as the text of section 4.2 places it (T3, the bottom device,
* at the output).

* NAND3, section 4.3, steps 1 and 2 (Figure 25 b)
.subckt thesis_nand3 Y A B C VDD VSS
XP0 Y    A VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP1 Y    B VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP2 Y    C VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XN0 Y    A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 net2 C VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends

* NAND4, sections 4.1.1 (Table 2), 4.1.2 (Table 3) and 4.3, step 3 (Figure 25 c)
.subckt thesis_nand4 Y A B C D VDD VSS
XP0 Y    A VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP1 Y    B VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP2 Y    C VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP3 Y    D VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XN0 Y    A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 net2 C net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 net3 D VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends

* NAND5, section 4.3, step 4
.subckt thesis_nand5 Y A B C D E VDD VSS
XP0 Y    A VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP1 Y    B VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP2 Y    C VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP3 Y    D VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP4 Y    E VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XN0 Y    A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 net2 C net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 net3 D net4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN4 net4 E VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends

* NOR4, sections 4.2 (Table 4) and 4.3
.subckt thesis_nor4 Y A B C D VDD VSS
XP0 net1 A VDD  VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP1 net2 B net1 VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP2 net3 C net2 VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XP3 Y    D net3 VDD sg13_lv_pmos w=1.12u   l=130.00n ng=1
XN0 Y    A VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y    B VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 Y    C VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 Y    D VSS  VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
