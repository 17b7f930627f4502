=========================
newcornerleak data sheet
=========================

1 Contents of this release
==========================

This release characterises the 67 cells of the following table at all ten corners of
corners.toml, every cell of the kit that is not sequential. The first eight also have a fitted
model of their leakage over temperature and supply for the mos_tt and mos_ff sections. The next
eleven are the small cells that mapped control blocks are mostly made of, which the
standby-vector search needs. The rest are the other combinational and delay cells, the
three-state cells (each disabled state with Z held at each rail), the tie cells and the decap,
fill and antenna cells of a placed block. The release reports the split of every state, ranks
the states from the netlist alone, searches the least-leakage sleep vector of two mapped designs,
and compares every written state with the kit's leakage table at the six shipped corners.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 35

   * - cell
     - inputs
     - states
     - output and its function, derived from the netlist
   * - sg13g2_inv_8
     - A
     - 2
     - Y = !A
   * - sg13g2_nand4_1
     - A B C D
     - 16
     - Y = !D | !C | !B | !A
   * - sg13g2_nor4_2
     - A B C D
     - 16
     - Y = (!A&!B&!C&!D)
   * - sg13g2_a22oi_1
     - A1 A2 B1 B2
     - 16
     - Y = (!A2&!B2) | (!A2&!B1) | (!A1&!B2) | (!A1&!B1)
   * - sg13g2_mux2_1
     - A0 A1 S
     - 8
     - X = (A1&S) | (A0&!S)
   * - sg13g2_xor2_1
     - A B
     - 4
     - X = (!A&B) | (A&!B)
   * - sg13g2_nand2_1
     - A B
     - 4
     - Y = !B | !A
   * - sg13g2_buf_1
     - A
     - 2
     - X = A
   * - sg13g2_inv_1
     - A
     - 2
     - Y = !A
   * - sg13g2_nand2b_1
     - A_N B
     - 4
     - Y = !B | A_N
   * - sg13g2_nand3_1
     - A B C
     - 8
     - Y = !C | !B | !A
   * - sg13g2_nor2_1
     - A B
     - 4
     - Y = (!A&!B)
   * - sg13g2_nor2b_1
     - A B_N
     - 4
     - Y = (!A&B_N)
   * - sg13g2_nor3_1
     - A B C
     - 8
     - Y = (!A&!B&!C)
   * - sg13g2_and2_1
     - A B
     - 4
     - X = (A&B)
   * - sg13g2_a21oi_1
     - A1 A2 B1
     - 8
     - Y = (!A2&!B1) | (!A1&!B1)
   * - sg13g2_o21ai_1
     - A1 A2 B1
     - 8
     - Y = !B1 | (!A1&!A2)
   * - sg13g2_a221oi_1
     - A1 A2 B1 B2 C1
     - 32
     - Y = (!A2&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C1) | (!A1&!B1&!C1)
   * - sg13g2_xnor2_1
     - A B
     - 4
     - Y = (!A&!B) | (A&B)
   * - sg13g2_a21o_1
     - A1 A2 B1
     - 8
     - X = B1 | (A1&A2)
   * - sg13g2_a21o_2
     - A1 A2 B1
     - 8
     - X = B1 | (A1&A2)
   * - sg13g2_a21oi_2
     - A1 A2 B1
     - 8
     - Y = (!A2&!B1) | (!A1&!B1)
   * - sg13g2_and2_2
     - A B
     - 4
     - X = (A&B)
   * - sg13g2_and3_1
     - A B C
     - 8
     - X = (A&B&C)
   * - sg13g2_and3_2
     - A B C
     - 8
     - X = (A&B&C)
   * - sg13g2_and4_1
     - A B C D
     - 16
     - X = (A&B&C&D)
   * - sg13g2_and4_2
     - A B C D
     - 16
     - X = (A&B&C&D)
   * - sg13g2_buf_2
     - A
     - 2
     - X = A
   * - sg13g2_buf_4
     - A
     - 2
     - X = A
   * - sg13g2_buf_8
     - A
     - 2
     - X = A
   * - sg13g2_buf_16
     - A
     - 2
     - X = A
   * - sg13g2_inv_2
     - A
     - 2
     - Y = !A
   * - sg13g2_inv_4
     - A
     - 2
     - Y = !A
   * - sg13g2_inv_16
     - A
     - 2
     - Y = !A
   * - sg13g2_mux2_2
     - A0 A1 S
     - 8
     - X = (A1&S) | (A0&!S)
   * - sg13g2_mux4_1
     - A0 A1 A2 A3 S0 S1
     - 64
     - X = (A3&S0&S1) | (A2&!S0&S1) | (A1&S0&!S1) | (A0&!S0&!S1)
   * - sg13g2_nand2_2
     - A B
     - 4
     - Y = !B | !A
   * - sg13g2_nand2b_2
     - A_N B
     - 4
     - Y = !B | A_N
   * - sg13g2_nand3b_1
     - A_N B C
     - 8
     - Y = !C | !B | A_N
   * - sg13g2_nor2_2
     - A B
     - 4
     - Y = (!A&!B)
   * - sg13g2_nor2b_2
     - A B_N
     - 4
     - Y = (!A&B_N)
   * - sg13g2_nor3_2
     - A B C
     - 8
     - Y = (!A&!B&!C)
   * - sg13g2_nor4_1
     - A B C D
     - 16
     - Y = (!A&!B&!C&!D)
   * - sg13g2_or2_1
     - A B
     - 4
     - X = B | A
   * - sg13g2_or2_2
     - A B
     - 4
     - X = B | A
   * - sg13g2_or3_1
     - A B C
     - 8
     - X = C | B | A
   * - sg13g2_or3_2
     - A B C
     - 8
     - X = C | B | A
   * - sg13g2_or4_1
     - A B C D
     - 16
     - X = D | C | B | A
   * - sg13g2_or4_2
     - A B C D
     - 16
     - X = D | C | B | A
   * - sg13g2_dlygate4sd1_1
     - A
     - 2
     - X = A
   * - sg13g2_dlygate4sd2_1
     - A
     - 2
     - X = A
   * - sg13g2_dlygate4sd3_1
     - A
     - 2
     - X = A
   * - sg13g2_ebufn_2
     - A TE_B
     - 6
     - Z = A, three_state TE_B
   * - sg13g2_ebufn_4
     - A TE_B
     - 6
     - Z = A, three_state TE_B
   * - sg13g2_ebufn_8
     - A TE_B
     - 6
     - Z = A, three_state TE_B
   * - sg13g2_einvn_2
     - A TE_B
     - 6
     - Z = !A, three_state TE_B
   * - sg13g2_einvn_4
     - A TE_B
     - 6
     - Z = !A, three_state TE_B
   * - sg13g2_einvn_8
     - A TE_B
     - 6
     - Z = !A, three_state TE_B
   * - sg13g2_tiehi
     - none
     - 1
     - L_HI = 1
   * - sg13g2_tielo
     - none
     - 1
     - L_LO = 0
   * - sg13g2_decap_4
     - none
     - 1
     - no signal pin (decap cell)
   * - sg13g2_decap_8
     - none
     - 1
     - no signal pin (decap cell)
   * - sg13g2_fill_1
     - none
     - 1
     - no device (fill cell), 0 W from the netlist
   * - sg13g2_fill_2
     - none
     - 1
     - no device (fill cell), 0 W from the netlist
   * - sg13g2_fill_4
     - none
     - 1
     - no device (fill cell), 0 W from the netlist
   * - sg13g2_fill_8
     - none
     - 1
     - no device (fill cell), 0 W from the netlist
   * - sg13g2_antennanp
     - A
     - 2
     - no output (two diodes on A)

The written libraries are build/lib/newcornerleak_CORNER.lib, one for each corner, and one file
for each cell and corner under build/lib/CORNER/. Each bias point above zero of the reverse
body-bias study has a library of its own at each standby corner
(build/lib/newcornerleak_CORNER_rbb0p4.lib for 0.4 V), which comes from a simulation study only,
because the kit's cells tie their wells to the rails and hold their own taps. Their leakage holds
the well power in the VDD-related groups, so the VDD current cannot be read from them as P / VDD,
and it is a lower bound, because the junction of the n-well to the substrate is in neither the
cell netlists nor the device models (Reverse body-bias study results, section 3). The speed of the
shared library and the budgets that are missed stand on signoff/pending with their reasons.

2 Measured accuracy
===================

The figures in the following table were made by ``.ci/run`` on a clean clone of commit
89dbe1d on 2026-12-20, with an empty HOME and no TERM, held to two cores of this machine by
``taskset`` (2297 s in all, while other work ran on the other cores). The gcd row is the
exception, and its run is named below the table. The bounds are the design's. The kit median
is taken over every state of all nineteen cells, and the state of largest error is named beside
it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - measured
     - bound
   * - kit median at typ_1p20V_25C (154 states; largest error sg13g2_nand4_1 1110, -20.44 %)
     - 4.37 %
     - 40 %
   * - kit median at typ_1p50V_25C (154 states; largest error sg13g2_a221oi_1 00100, -28.46 %)
     - 2.18 %
     - 40 %
   * - kit median at slow_1p08V_125C (154 states; largest error sg13g2_a221oi_1 00100, -25.45 %)
     - 0.81 %
     - 40 %
   * - kit median at slow_1p35V_125C (154 states; largest error sg13g2_a221oi_1 00100, -26.03 %)
     - 0.79 %
     - 40 %
   * - kit median at fast_1p32V_m40C (154 states; largest error sg13g2_a221oi_1 00100, -19.82 %)
     - 2.20 %
     - 40 %
   * - kit median at fast_1p65V_m40C (154 states; largest error sg13g2_a221oi_1 00100, -39.12 %)
     - 0.87 %
     - 40 %
   * - fitted model at unseen points, worst of 7684 (mos_tt)
     - -0.422 % (-0.037 pA), sg13g2_nor4_2 state 1011 at -32.5 C, 0.80 V
     - 5 % or 1 pA
   * - fitted model at unseen points, worst of 7548 (mos_ff)
     - +0.302 % (+0.231 pA), sg13g2_nor4_2 state 1011 at -32.5 C, 0.90 V
     - 5 % or 1 pA
   * - corner records against the model, worst of 340 (mos_tt)
     - -0.058 % (-0.090 pA), sg13g2_nor4_2 state 1011 at typ_1p20V_25C
     - 5 % or 1 pA
   * - corner records against the model, worst of 204 (mos_ff)
     - -0.001 % (-0.003 pA), sg13g2_xor2_1 state 11 at fast_1p32V_m40C
     - 5 % or 1 pA
   * - every written library against its records (190 per-cell and 10 merged files)
     - all agree
     - 1e-4 relative
   * - standby leakage of sensor_ctrl at standby_hot (27 cells), OpenSTA against the hand sum
     - 15204.3764 pW against 15204.3771 pW
     - 1e-3 relative
   * - standby leakage of gcd at standby_hot (216 cells, the run of commit 37baf1a), OpenSTA
       against the hand sum
     - 112015.5488 pW against 112015.5141 pW
     - 1e-3 relative

Five of the six largest state errors fall on state 00100 of sg13g2_a221oi_1, one of the seven
states that share the value of the kit's sum-of-products group for that cell. The sixth is state
1110 of sg13g2_nand4_1, its least-leaking state, 9.7 pW below the kit's value.

The gcd row comes from the ``make`` step of ``.ci/run`` on a clean clone of commit 37baf1a on
2026-12-21, with the library of 67 cells (eight cores, an empty HOME and no TERM). That run
gave the figures of the sensor_ctrl row again. The other rows are of the library of nineteen
cells.

The mos_ss section has no fit, because no standby corner uses it. Its two shipped corners are
compared with the kit only.

2.1 Standby leakage of the mapped designs
-----------------------------------------

Two designs are mapped by synth/map.tcl with Yosys and ABC onto every merged library. The
first is tests/cases/sensor_ctrl.v (wake-up decode, threshold compare, channel select, parity
and sample multiplexer, 21 inputs). The second is the flow's gcd (tests/fixtures/gcd/), which is
cut at its flip-flops before mapping (Yosys ``dfflegalize``, then ``expose -evert-dff``), so that
each Q becomes an input and each D an output. The cut assumes that the sleep entry can load the
flip-flops, and their own leakage is left out, because the libraries hold no sequential cell.
Every corner gives the same netlists, because the libraries hold no timing and the areas are
the kit's. The cells of each design mapped onto the standby_hot library are listed in section 1
of the standby-vector search results. The run of commit 37baf1a named in section 2 mapped the
same cells in the same counts.

sta/standby_power.tcl reads each mapped netlist with the standby_hot library, sets the sleep
vector of tests/cases/sensor_ctrl_sleep.txt or tests/cases/gcd_sleep.txt with
set_case_analysis, and prints the leakage of report_power. The hand sum reads the same netlist
as Yosys JSON and the library with liberty-parser. OpenSTA takes the value of the ``when`` group
that each cell's inputs select, and cell_leakage_power only where no state is set. A disabled
three-state cell is the exception (section 2.5), and neither mapped design places one. Note
that OpenSTA stores Liberty values in single precision, so its total differs from the hand sum
by less than 1e-6 relative. Only the 17 cells of the search results' table are placed, so the
values of the other 50 cells of the library are not compared there.

2.2 Speed of the shared library
-------------------------------

``make bench`` solves every state of sg13g2_nand4_1 at standby_cold five times in one
libngspice session and once in one ``ngspice -b`` process per state, one thread each, and
compares the leakage of the two. It also gives the share of the shared library's time spent
outside ngspice's op commands. The following table gives three runs of ``make bench`` at commit
e4e83c1 on this machine, each held to one core by ``taskset`` while other work ran on the
other cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - run 1
     - run 2
     - run 3
   * - shared library, load of libngspice, the kit models and the deck
     - 146 ms
     - 240 ms
     - 254 ms
   * - shared library, per state
     - 6.64 ms
     - 7.75 ms
     - 7.36 ms
   * - share of that outside the op
     - 13.2 %
     - 13.0 %
     - 13.6 %
   * - ``ngspice -b``, per state and process
     - 304 ms
     - 345 ms
     - 273 ms
   * - ratio of times per state
     - 45.8
     - 44.5
     - 37.1
   * - worst relative difference of leakage
     - 3.4e-15
     - 3.4e-15
     - 3.4e-15

An op's probes are read from ngspice's data callback in one call, and each record is built and
checked on arrays. The ratio still misses the design's 50, so the row ``plan:bench:shared_library_speed`` stands
on signoff/pending with the rest of the time. The largest characterisation processes are the
fit grids of the 16-state cells. Run under ``/usr/bin/time`` with an empty cache at commit
f61fcc5, the mos_ff grids of sg13g2_nor4_2 and sg13g2_a22oi_1 peaked at 80,016 kB and
80,260 kB of resident memory.

2.3 Leakage split at the standby corners
----------------------------------------

``make split`` writes the split of every state into its channel, gate and junction parts, the
voltages of the stack nodes, the gate-terminal current of every device and the thesis category
of every stack (section 4.1.2 of the leakage thesis, the thesis on the interdependence of
subthreshold and gate leakage currents at 45 nm and 32 nm, with a leakage reduction technique by
input vectors and input-pin reordering) to build/reports/split_CORNER.md, one file for each
corner, together with the floor of each part. ``newcornerleak split-check`` reads each file
back as a make step of its own (build/reports/split_CORNER.checked) and compares every total, the
least and greatest states and the states not solved again with the records and floor files, so a
report edited by hand fails the next ``make``. doc/min_max_states.md lists the least and greatest
states of every cell at every corner, and the split of those states at the standby corners. It
was made by ``newcornerleak extremes`` at commit f5670f8, from the same records as the run named
below and from the floor files of ``make floors`` at that commit.

The following table counts, over the 68 states of the eight cells, the states in which each part
is the largest, and gives the gate power of the PMOS devices as a share of the state's total. The
figures come from ``.ci/run`` on a clean clone of commit 52b7b63 on this machine (1861 s on
two cores).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 18 30

   * - corner
     - channel largest
     - gate largest
     - PMOS gate share, median
     - PMOS gate share, largest
   * - standby_typ
     - 39
     - 29
     - 28.7 %
     - 94.6 %, sg13g2_nand4_1 state 0000
   * - standby_hot
     - 64
     - 4
     - 4.1 %
     - 62.1 %, sg13g2_nand4_1 state 0000
   * - standby_cold
     - 0
     - 68
     - 64.6 %
     - 99.2 %, sg13g2_nand4_1 state 1000
   * - standby_worst
     - 68
     - 0
     - 1.1 %
     - 30.6 %, sg13g2_nand4_1 state 0000

At standby_cold (-40 C, 0.90 V) the gate part is the largest part of every state, and at
standby_worst (mos_ff, 125 C, 0.99 V) the channel part is the largest of every state. The
junction and other part is never the largest. The leakage thesis takes the gate current of PMOS
devices as negligible. This kit does not bear that out at low temperature. In state 1000 of
sg13g2_nand4_1 at standby_cold, the three ON PMOS devices hold their gates at 0 V with their
channels at VDD, and their gate power is 99.2 % of the cell's 11.9 pW.

The floor of each part in the split reports is the larger of the acceptance bound of the records
(10 fW, or 1e-3 of the total) and the change of the part when the state is solved again with
abstol ten times smaller. The re-solve is ``make floors``, a step of ``make``. Because it measures
records that already exist, it takes a short ladder: the op from the previous solution with KLU,
then the first op after a fresh load with Sparse 1.3, with ngspice's transient op off and the op
that resets the diagonal gmin run at the all-low state. Every op is bounded by its iteration
counts, so the run ends on every pair. It was run on all 680 corner states at commit f5670f8. 658
states were solved again at 1e-17 A, no part moved by more than 4.2e-6 of its state's total, and
no floor rose above the acceptance bound. The whole run took 43.8 to 54.7 s on two cores with
an empty cache (four runs), and the slowest pairs were sg13g2_nor4_2 at standby_cold (7.3 s) and
sg13g2_mux2_1 at slow_1p08V_125C (6.5 s).

The 22 states of the following table found no solution with abstol ten times smaller. For each
of them ngspice reported that dynamic gmin, true gmin and source stepping failed after too many
iterations, and the values that did not converge were the currents of input sources. These states
keep the acceptance bound as their floor, and the floor files and split reports give the reason.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - cell
     - corner
     - states
   * - sg13g2_nor4_2
     - standby_typ
     - 1011
   * - sg13g2_mux2_1
     - standby_typ
     - 111
   * - sg13g2_nor4_2
     - standby_hot
     - 0101, 0110, 1110, 1111
   * - sg13g2_nor4_2
     - standby_cold
     - 0101, 1101, 1110, 1111
   * - sg13g2_nor4_2
     - typ_1p20V_25C
     - 1011, 1101
   * - sg13g2_a22oi_1
     - typ_1p20V_25C
     - 1101, 1110
   * - sg13g2_nor4_2
     - slow_1p08V_125C
     - 1010 (record at 1e-15 A, re-solve at 1e-16 A)
   * - sg13g2_mux2_1
     - slow_1p08V_125C
     - 001, 011, 101, 111
   * - sg13g2_a22oi_1
     - slow_1p35V_125C
     - 0011, 0111, 1011

The characterisation ladder, run on the same states, spent most of its time in the op that
resets the diagonal gmin after source stepping. Run at the stepped point, that op failed, and the
transient op after it took from 1 s to over 13 min (sg13g2_nor4_2 at standby_cold, state 1110).
On the pairs where that ladder ended, it left the same states without a solution.

2.4 Netlist-only state ranking
------------------------------

``newcornerleak ranking`` predicts the order of the states of each cell from its netlist alone
and compares it with the records. Each OFF device of a state is placed on those of its paths
from VDD to VSS that hold the fewest OFF devices. The key of a state is made of the terms of the
following table, compared in turn, so no weight is fitted to the records. The base term is that
of section 4 of the backtrack paper (Backtrack Input Vector Algorithm for Leakage Reduction in
CMOS VLSI Digital Circuit Design, International Journal of VLSI Design & Communication Systems,
Vol. 5, No. 2, April 2014).

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - term
     - content
     - source
   * - base
     - summed width of the OFF devices placed on paths of one OFF device, which see the full
       supply
     - the backtrack paper, section 4
   * - depth
     - the same sum for paths of two OFF devices, then of three, and on to the longest path, so
       a state whose leaking paths are deeper ranks lower
     - the leakage thesis, section 4.1.1 (observation 1), section 4.2 and section 4.3 (step 1)
   * - position
     - the ON devices between the stage output and the nearest OFF device of the path, counted
       for every OFF device, for NMOS and PMOS stacks alike
     - the leakage thesis, section 4.1.1 (observation 2)
   * - gate
     - the width of ON devices whose channel sits at the rail opposite their gate, then the
       width of OFF top NMOS devices under a high stage output
     - the leakage thesis, section 4.1.2 (part 1), with ON PMOS devices counted as well

The ON devices below the nearest OFF device are not counted, because they sit inside the stack
and pass no level from the output. The thesis gives equal subthreshold currents for 0001, 0010
and 0100 of its four-input NAND, and for 1001 and 1010 (section 4.1.1, Table 2). The thesis
rule that an ON device between OFF devices has its subthreshold current replaced by gate current
(section 4.1.2, part 2) is not used. As a summed width it decided only 1010 against 1100, of
sg13g2_nand4_1 and of sg13g2_nor4_2, and it was right in 4 of those 20 pairs of states at the
ten corners. It made 1010 the predicted minimum of both cells at every corner. States of equal
key are tied, and Spearman's correlation uses average ranks. A miss is a cell whose predicted
minimum is not exactly its simulated minimum.

A fixed order from the netlist cannot be right where the gate current of ON devices outweighs
the OFF current. The report therefore marks every cell and corner whose predicted minimum state
has a larger gate part than channel part in the split of its record (section 2.3), and says
there that a netlist-only order cannot be right. ``make`` prints each such cell and corner on a
line that starts with GATE, after the misses.

The following table gives the predicted and simulated minimum and Spearman's rank correlation
(rho, with average ranks for ties) of every cell at standby_typ and standby_hot. The figures
come from the run of ``newcornerleak ranking`` at commit 13fb761 on the build of commit 63e09e1
(the records of every cell at every corner). A marked prediction is followed by (marked), and
the last column counts the corners at which the cell's predicted minimum is marked.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 9 10 10 9 12 12

   * - cell
     - standby_typ predicted
     - simulated
     - rho
     - standby_hot predicted
     - simulated
     - rho
     - misses of 10 corners
     - marks of 10 corners
   * - sg13g2_inv_8
     - 0
     - 0
     - +1.000
     - 0
     - 0
     - +1.000
     - 1
     - 5
   * - sg13g2_nand4_1
     - 0000 (marked)
     - 1100
     - +0.159
     - 0000 (marked)
     - 1000
     - +0.993
     - 9
     - 9
   * - sg13g2_nor4_2
     - 1111 (marked)
     - 1110
     - +0.926
     - 1111
     - 1111
     - +0.964
     - 6
     - 7
   * - sg13g2_a22oi_1
     - 0000 (marked)
     - 0000
     - +0.949
     - 0000
     - 0000
     - +0.926
     - 5
     - 6
   * - sg13g2_mux2_1
     - 110
     - 000
     - +0.810
     - 110
     - 000
     - +0.810
     - 10
     - 5
   * - sg13g2_xor2_1
     - 00
     - 10
     - -0.800
     - 00
     - 00
     - +0.400
     - 7
     - 5
   * - sg13g2_nand2_1
     - 00 (marked)
     - 00
     - +1.000
     - 00
     - 00
     - +1.000
     - 5
     - 6
   * - sg13g2_buf_1
     - 1
     - 1
     - +1.000
     - 1
     - 1
     - +1.000
     - 1
     - 4

The ranking misses in 44 of the 80 pairs of cell and corner, and the base score alone misses in
54. 47 of the 80 predicted minima are marked. The following table compares the ranking with the
base score alone by corner, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 16 16 16

   * - corner
     - hits, refined
     - hits, base score alone
     - median rho, refined
     - median rho, base score alone
     - marked minima
   * - standby_typ
     - 4
     - 3
     - +0.937
     - +0.864
     - 4
   * - standby_hot
     - 6
     - 4
     - +0.979
     - +0.867
     - 1
   * - standby_cold
     - 0
     - 0
     - -0.492
     - -0.573
     - 8
   * - standby_worst
     - 6
     - 3
     - +0.951
     - +0.824
     - 0
   * - typ_1p20V_25C
     - 2
     - 2
     - +0.614
     - +0.547
     - 7
   * - typ_1p50V_25C
     - 2
     - 2
     - +0.567
     - +0.443
     - 8
   * - slow_1p08V_125C
     - 6
     - 4
     - +0.893
     - +0.824
     - 1
   * - slow_1p35V_125C
     - 6
     - 4
     - +0.850
     - +0.824
     - 2
   * - fast_1p32V_m40C
     - 2
     - 2
     - +0.408
     - +0.303
     - 8
   * - fast_1p65V_m40C
     - 2
     - 2
     - +0.549
     - +0.420
     - 8

The depth term makes 0000 the predicted minimum of sg13g2_nand4_1 and sg13g2_a22oi_1, and 1111
that of sg13g2_nor4_2, at every corner. At standby_worst no predicted minimum is marked, and the
ranking hits 6 of 8 cells there. At standby_cold, at typ_1p50V_25C and at both fast corners
every predicted minimum is marked. At those corners and at typ_1p20V_25C the median rho is
lower than with the ranking of commit 3667a65. sg13g2_mux2_1 misses at every corner. The
reverse part of the gate term decides no pair of states of any kit cell once the depth and
position terms are in. Widths of both polarities count alike.

The ranking was also run on gate netlists written from the worked examples of both documents
(tests/cases/backtrack_gates.spice and tests/cases/thesis_gates.spice). Neither document gives
device sizes, so every device carries the width of the kit's cells of the same function. The
cases are listed in the following table, each with its test in tests/test_ranking_documents.py.
A case that disagrees stays in the tests as a strict expected failure with its reason.

.. list-table::
   :header-rows: 1
   :widths: 24 12 34 30

   * - document and section
     - gate
     - document's claim
     - ranking
   * - backtrack paper, sections 2 (Table 1), 4 and 5
     - NAND2
     - 00 < 10 < 01 < 11, and the devices that see the full supply
     - agrees, with A at the top of the stack as in the kit's cell (the paper's Figure 1 was
       lost from its text)
   * - backtrack paper, section 6
     - NOR2
     - minimum 11
     - agrees
   * - leakage thesis, section 4.1.1 (Table 2, subthreshold only)
     - NAND4
     - 0000 < 1000 < 0001 = 0010 = 0100 < 1100 < 1001 = 1010 < 0011, and 1110 < 1101 < 1011
       < 0111
     - agrees, with the key compared without its gate term
   * - leakage thesis, section 4.1.1 (observation 3)
     - NAND4
     - 1111 below 0111
     - disagrees: the base score weighs width alone, and the kit's widths give four PMOS
       (4480 nm) against one NMOS (740 nm)
   * - leakage thesis, section 4.1.2 (Table 3) and section 4.3 (step 3)
     - NAND4
     - minimum 1010, and the four stacked states with the top device ON leak least
     - disagrees: predicted 0000
   * - leakage thesis, section 4.3 (steps 1 and 2)
     - NAND3
     - minimum 100
     - disagrees: predicted 000
   * - leakage thesis, section 4.3 (step 4)
     - NAND5
     - minimum 11010, and ON devices at the top rather than between the OFF devices
     - 11010 ranks below 10110, but the predicted minimum is 00000
   * - leakage thesis, section 4.2 (Table 4) and section 4.3
     - NOR4
     - minimum 1111, 4 OFF < 3 OFF < 2 OFF < 1 OFF, 1001 < 0101 < 0011 and 1000 < 0100 <
       0010 < 0001
     - agrees
   * - leakage thesis, section 4.2 (Table 4)
     - NOR4
     - 0000 below 0001
     - disagrees: the kit's widths give four NMOS (2960 nm) against one PMOS (1120 nm)

The NAND3, NAND4 and NAND5 minima of sections 4.1.2 and 4.3 rest on gate current. The thesis
turns two devices OFF and then ranks by gate current, while the depth term ranks each further
OFF device ahead of any gate current. The ranking of commit 3667a65 agreed with the NAND3 and
NAND4 minima through its replaced part, and it predicted 10110 for the NAND5.

2.5 Three-state cells
---------------------

sg13g2_ebufn_2, _4 and _8 and sg13g2_einvn_2, _4 and _8 drive Z unless TE_B is high. Switch-level
logic finds Z undriven in the input vectors with TE_B high, so the output is taken as a
three-state output. The kit's LEF gives Z the direction OUTPUT, and the Liberty pin keeps it. Its
``function`` (A, or !A) is minimised with the disabled vectors as don't-cares and checked
against the shipped function in the enabled vectors. Its ``three_state`` is the condition under
which Z floats, minimised from the same vectors (TE_B for all six cells), and merge refuses a
file whose three_state differs from the netlist's.

A disabled output is held at each rail by an ideal source, whose power is counted in the
state's total like an input's, because a bus in a block is always held. A floating output is no
state of the library. Each cell therefore has six states: two enabled states and four disabled
states, and every ``when`` names Z at its level, as the kit's enabled groups of sg13g2_einvn_2
do ("A&!TE_B&!Z"). The source is in the deck for every state, so that one deck serves all six. In
an enabled state it holds Z at the level that the cell drives. The held output's source enters the
KCL sum at Z and the power sum of every record, and the comment of each library says how its
disabled states are defined.

OpenSTA gives a disabled output no level from its bus, so it takes cell_leakage_power for a
disabled three-state cell unless set_case_analysis also sets that cell's Z pin. The level set
on Z must be the level that the bus holds.

The records of the six cells at typ_1p20V_25C are listed in the following table, in pW. They
come from the ``make all`` run (JOBS=2, two cores of this machine) whose libraries and reports
are marked as made at commit 3ed2f95.

.. list-table::
   :header-rows: 1
   :widths: 25 12 12 13 13 13 12

   * - cell
     - enabled, A low
     - enabled, A high
     - disabled, A low, Z low
     - disabled, A low, Z high
     - disabled, A high, Z low
     - disabled, A high, Z high
   * - sg13g2_ebufn_2
     - 320.5
     - 277.2
     - 185.1
     - 139.7
     - 233.2
     - 192.5
   * - sg13g2_ebufn_4
     - 583.5
     - 463.2
     - 280.1
     - 188.7
     - 343.3
     - 261.3
   * - sg13g2_ebufn_8
     - 1126.6
     - 886.0
     - 480.8
     - 297.3
     - 607.7
     - 443.2
   * - sg13g2_einvn_2
     - 192.4
     - 271.4
     - 138.3
     - 97.6
     - 125.8
     - 80.5
   * - sg13g2_einvn_4
     - 383.7
     - 542.9
     - 263.7
     - 181.8
     - 239.5
     - 148.0
   * - sg13g2_einvn_8
     - 726.2
     - 1045.8
     - 448.0
     - 283.5
     - 400.0
     - 216.5

The records of the same run at standby_hot are listed in the following table, in pW.

.. list-table::
   :header-rows: 1
   :widths: 25 12 12 13 13 13 12

   * - cell
     - enabled, A low
     - enabled, A high
     - disabled, A low, Z low
     - disabled, A low, Z high
     - disabled, A high, Z low
     - disabled, A high, Z high
   * - sg13g2_ebufn_2
     - 1253.2
     - 969.4
     - 895.0
     - 891.3
     - 1651.2
     - 938.7
   * - sg13g2_ebufn_4
     - 2253.8
     - 1440.1
     - 1291.7
     - 1284.1
     - 2558.1
     - 1132.9
   * - sg13g2_ebufn_8
     - 4320.3
     - 2692.7
     - 2125.1
     - 2109.9
     - 4658.1
     - 1807.5
   * - sg13g2_einvn_2
     - 491.3
     - 1033.5
     - 1101.4
     - 388.8
     - 603.6
     - 599.9
   * - sg13g2_einvn_4
     - 981.8
     - 2066.6
     - 2099.9
     - 674.7
     - 1104.5
     - 1096.9
   * - sg13g2_einvn_8
     - 1776.2
     - 3946.0
     - 3741.6
     - 891.0
     - 1750.9
     - 1735.6

The definition matters. The hand-written deck tests/cases/ebufn_2_held_by_hand.sp solves
sg13g2_ebufn_2 at standby_hot with A and TE_B high, once with Z held low, once held high and
once floating. The floating Z settles at 0.890 V and the cell leaks 937.9 pW, against 938.7 pW
held high and 1651.2 pW held low (1.76 times). At typ_1p20V_25C the kit's disabled values of
sg13g2_ebufn_2 (186.8 pW with A high, 138.4 pW with A low) lie within 3.1 % of the states held
high, so the kit's disabled states look like a floating output that settles near VDD. The kit
comparison compares both held states of a disabled input state with the kit's one group, and
the held-low states differ from it by up to +440 % (sg13g2_ebufn_8, state 010, at
fast_1p65V_m40C).

The kit comparison of the six cells at the shipped corners is given in the following table,
from the kit reports of the same run. The kit gives sg13g2_einvn_2, _4 and _8 no group for
their disabled states. Those twelve states are listed by cell in each kit report and are kept
out of the median.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 24 30

   * - corner
     - median, all 178 states
     - median, the 24 states of the six cells
     - largest error of an enabled state
     - largest error of a disabled state
   * - typ_1p20V_25C
     - 4.32 %
     - 4.05 %
     - sg13g2_einvn_2 001, -4.52 %
     - sg13g2_ebufn_8 010, +72.61 %
   * - typ_1p50V_25C
     - 2.17 %
     - 2.02 %
     - sg13g2_einvn_2 001, -2.04 %
     - sg13g2_ebufn_8 010, +200.66 %
   * - slow_1p08V_125C
     - 0.82 %
     - 1.10 %
     - sg13g2_einvn_2 001, -2.03 %
     - sg13g2_ebufn_8 110, +267.16 %
   * - slow_1p35V_125C
     - 0.86 %
     - 1.10 %
     - sg13g2_einvn_2 001, -1.88 %
     - sg13g2_ebufn_8 110, +256.76 %
   * - fast_1p32V_m40C
     - 2.20 %
     - 3.11 %
     - sg13g2_ebufn_2 101, -1.92 %
     - sg13g2_ebufn_8 010, +268.87 %
   * - fast_1p65V_m40C
     - 0.94 %
     - 1.27 %
     - sg13g2_einvn_8 100, +1.37 %
     - sg13g2_ebufn_8 010, +439.75 %

signoff defines the leakage states of a three-state cell differently. A run of ``signoff run``
on a configuration of sg13g2_ebufn_2 alone at typ_1p20V_25C, with a library of the six states
above, was read in its out folder (models/sg13g2_ebufn_2/typ_1p20V_25C/leakage.sp and
report.json). Its deck solves two states, A high and A low, both with TE_B low, with Z unloaded
and only a nodeset on it. The report judges those two states ("A&!TE_B&Z" at 277.2 pW and
"!A&!TE_B&!Z" at 320.5 pW, both equal to the written values) and the cell's mean against the
range of all six states, and passes. A second run, whose disabled groups named no Z
("A&TE_B" and "!A&TE_B", at the held-low values), solved the same two enabled states and passed
too. signoff therefore simulates no disabled state, neither held nor floating, and does not list
the disabled states as left out. Its check cannot fail on the definition, and it judges none of
the twenty-four disabled states of the six cells. The project's own check stands in for them:
tests/test_three_state.py solves sg13g2_ebufn_2 at standby_hot and compares states 110 and 111
with the hand-written deck within 1e-4, shows that the comparison catches swapped hold levels,
and shows that state 110 leaks more than 1.35 times what the floating output leaks.

A signoff configuration of the six cells alone at all ten corners, with libraries merged from
their per-cell files of the same run, passed (liberty 220, logic 60 and arcs 180 items). Its
arcs items are the mean and the two enabled states of each cell at each corner, and no
disabled state. The same six cells in signoff/bias.toml, run alone, passed logic (24 items) and
arcs (72 items) at the 0.6 V libraries of the four standby corners. Its liberty check failed
only because the merged bias libraries hold nineteen cells that such a configuration does not
list.

The netlist-only ranking of section 2.4 takes a held output as a rail of its own. Its paths run
from VDD to the output and from the output to VSS, and only the paths across the held level
count in a state. Without that rule the ranking took Z as the stage output of paths from VDD to
VSS, tied the two held levels of sg13g2_ebufn_2, _4 and _8, and missed the least state of the
six cells at 60 of their 60 cells and corners. With it, 45 of the 60 miss. sg13g2_einvn_2, _4
and _8 are hits at standby_typ and standby_hot, and sg13g2_ebufn_2, _4 and _8 miss there
(predicted 010 against a simulated 011, or 111 at standby_hot for _4 and _8). The search of the
mapped designs reads a three-state cell by its six states and refuses an instance of one,
because the held level of a bus is no variable of the search. Neither design maps onto a
three-state cell.

The six cells added 471 process-s to the ``make all`` run named above, in their own commands
with no record in the cache: 214 in 60 corner records, 46 in 60 floor runs, 22 in 60
libraries and 189 in 24 body-bias runs. The state records that needed the longest rescue were
those of sg13g2_einvn_8 and sg13g2_ebufn_8 at standby_typ (45 and 44 process-s), whose states
with Z held high failed their first op and were solved by Sparse 1.3 after a fresh load. The
steps that read every cell (merge, the written read-back, the kit comparison, the split and the
reports) are not counted here.

2.6 Kit comparison by group of cells
-------------------------------------

The kit comparison of ``make`` compares every state of the 67 cells with the kit's leakage table
at the six shipped corners. The fill cells are 0 W in the written libraries and in the kit and
stand apart, and the disabled states of sg13g2_einvn_2, _4 and _8, which no kit group covers,
are listed in each kit report and left out. The median absolute error and the worst state of
each group are listed in the following table. They come from the kit reports of the ``make`` run
at commit cc0a300 on this machine (build/reports/kit_CORNER.md). The 40 % gate is taken over all
cells of a corner. The antenna cell at A high draws its current through the reverse-biased
junction of its p+ diode, which the kit's value does not follow, and the three-state worst
states are disabled states held at a rail, which the kit gives as one floating value.

.. list-table::
   :header-rows: 1
   :widths: 30 18 10 12 30

   * - group
     - corner
     - states
     - median (%)
     - worst state (error)
   * - the nineteen cells of the first releases
     - typ_1p20V_25C
     - 154
     - 4.37
     - sg13g2_nand4_1 1110 (-20.44 %)
   * - the nineteen cells of the first releases
     - typ_1p50V_25C
     - 154
     - 2.17
     - sg13g2_a221oi_1 01010 (+30.12 %)
   * - the nineteen cells of the first releases
     - slow_1p08V_125C
     - 154
     - 0.81
     - sg13g2_a221oi_1 00100 (-25.45 %)
   * - the nineteen cells of the first releases
     - slow_1p35V_125C
     - 154
     - 0.80
     - sg13g2_a221oi_1 00100 (-26.03 %)
   * - the nineteen cells of the first releases
     - fast_1p32V_m40C
     - 154
     - 2.20
     - sg13g2_a221oi_1 01010 (+30.81 %)
   * - the nineteen cells of the first releases
     - fast_1p65V_m40C
     - 154
     - 0.87
     - sg13g2_a221oi_1 01010 (+50.44 %)
   * - the 30 combinational and 3 delay cells added
     - typ_1p20V_25C
     - 272
     - 5.62
     - sg13g2_nand3b_1 010 (-13.26 %)
   * - the 30 combinational and 3 delay cells added
     - typ_1p50V_25C
     - 272
     - 3.06
     - sg13g2_nor3_2 011 (-16.37 %)
   * - the 30 combinational and 3 delay cells added
     - slow_1p08V_125C
     - 272
     - 0.95
     - sg13g2_nor3_2 011 (+17.29 %)
   * - the 30 combinational and 3 delay cells added
     - slow_1p35V_125C
     - 272
     - 0.94
     - sg13g2_nor3_2 011 (+11.07 %)
   * - the 30 combinational and 3 delay cells added
     - fast_1p32V_m40C
     - 272
     - 3.14
     - sg13g2_nor3_2 011 (-13.73 %)
   * - the 30 combinational and 3 delay cells added
     - fast_1p65V_m40C
     - 272
     - 1.21
     - sg13g2_nor3_2 011 (-22.93 %)
   * - the six three-state cells
     - typ_1p20V_25C
     - 24
     - 4.05
     - sg13g2_ebufn_8 010 (+72.61 %)
   * - the six three-state cells
     - typ_1p50V_25C
     - 24
     - 2.02
     - sg13g2_ebufn_8 010 (+200.66 %)
   * - the six three-state cells
     - slow_1p08V_125C
     - 24
     - 1.10
     - sg13g2_ebufn_8 110 (+267.16 %)
   * - the six three-state cells
     - slow_1p35V_125C
     - 24
     - 1.10
     - sg13g2_ebufn_8 110 (+256.76 %)
   * - the six three-state cells
     - fast_1p32V_m40C
     - 24
     - 3.11
     - sg13g2_ebufn_8 010 (+268.87 %)
   * - the six three-state cells
     - fast_1p65V_m40C
     - 24
     - 1.27
     - sg13g2_ebufn_8 010 (+439.75 %)
   * - the two tie cells
     - typ_1p20V_25C
     - 2
     - 0.04
     - sg13g2_tiehi (one state) (-0.06 %)
   * - the two tie cells
     - typ_1p50V_25C
     - 2
     - 0.02
     - sg13g2_tiehi (one state) (-0.02 %)
   * - the two tie cells
     - slow_1p08V_125C
     - 2
     - 0.08
     - sg13g2_tiehi (one state) (-0.11 %)
   * - the two tie cells
     - slow_1p35V_125C
     - 2
     - 0.04
     - sg13g2_tiehi (one state) (-0.05 %)
   * - the two tie cells
     - fast_1p32V_m40C
     - 2
     - 0.02
     - sg13g2_tiehi (one state) (-0.02 %)
   * - the two tie cells
     - fast_1p65V_m40C
     - 2
     - 0.01
     - sg13g2_tiehi (one state) (-0.01 %)
   * - the decap and antenna cells
     - typ_1p20V_25C
     - 4
     - 50.68
     - sg13g2_antennanp 1 (+2260.43 %)
   * - the decap and antenna cells
     - typ_1p50V_25C
     - 4
     - 50.85
     - sg13g2_antennanp 1 (+2297.62 %)
   * - the decap and antenna cells
     - slow_1p08V_125C
     - 4
     - 50.22
     - sg13g2_antennanp 1 (+20425.10 %)
   * - the decap and antenna cells
     - slow_1p35V_125C
     - 4
     - 50.48
     - sg13g2_antennanp 1 (+19255.63 %)
   * - the decap and antenna cells
     - fast_1p32V_m40C
     - 4
     - 50.80
     - sg13g2_antennanp 1 (+123.77 %)
   * - the decap and antenna cells
     - fast_1p65V_m40C
     - 4
     - 50.94
     - sg13g2_antennanp 1 (+150.46 %)
   * - the 48 cells added
     - typ_1p20V_25C
     - 302
     - 5.50
     - sg13g2_antennanp 1 (+2260.43 %)
   * - the 48 cells added
     - typ_1p50V_25C
     - 302
     - 3.05
     - sg13g2_antennanp 1 (+2297.62 %)
   * - the 48 cells added
     - slow_1p08V_125C
     - 302
     - 0.95
     - sg13g2_antennanp 1 (+20425.10 %)
   * - the 48 cells added
     - slow_1p35V_125C
     - 302
     - 0.94
     - sg13g2_antennanp 1 (+19255.63 %)
   * - the 48 cells added
     - fast_1p32V_m40C
     - 302
     - 3.13
     - sg13g2_ebufn_8 010 (+268.87 %)
   * - the 48 cells added
     - fast_1p65V_m40C
     - 302
     - 1.21
     - sg13g2_ebufn_8 010 (+439.75 %)
   * - all 67 cells
     - typ_1p20V_25C
     - 456
     - 5.09
     - sg13g2_antennanp 1 (+2260.43 %)
   * - all 67 cells
     - typ_1p50V_25C
     - 456
     - 2.75
     - sg13g2_antennanp 1 (+2297.62 %)
   * - all 67 cells
     - slow_1p08V_125C
     - 456
     - 0.94
     - sg13g2_antennanp 1 (+20425.10 %)
   * - all 67 cells
     - slow_1p35V_125C
     - 456
     - 0.92
     - sg13g2_antennanp 1 (+19255.63 %)
   * - all 67 cells
     - fast_1p32V_m40C
     - 456
     - 2.76
     - sg13g2_ebufn_8 010 (+268.87 %)
   * - all 67 cells
     - fast_1p65V_m40C
     - 456
     - 1.10
     - sg13g2_ebufn_8 010 (+439.75 %)

2.7 Time of each step of CI
---------------------------

``.ci/run`` was run twice on clean clones of commit 9711ed4, with the 67 cells, under ``env -i``
with an empty HOME and no TERM: once held to two cores by ``taskset`` and once on the other
six cores of this machine at the same time. The time of each step is listed in the following
table in seconds. The signoff times are those that signoff prints for each check, and some of
its checks overlap, so they do not add up to the whole run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - step
     - two cores
     - six cores
   * - ``make``
     - 1474
     - 662
   * - the tests of ``make check``
     - 690
     - 631
   * - signoff of the project's configuration: logic
     - 322
     - 116
   * - signoff of the project's configuration: arcs
     - 404
     - 141
   * - signoff of the project's configuration: seven faults
     - 657
     - 589
   * - signoff of the bias libraries: logic
     - 755
     - 243
   * - signoff of the bias libraries: arcs
     - 984
     - 303
   * - ``make check``, the tests and both signoff runs
     - 2744
     - 1673
   * - whole run
     - 4218
     - 2335

The budget of 60 minutes on two cores is missed, and signoff/pending holds the row with these
figures.

3 Operating point method
========================

3.1 Solve order
---------------

Every record is accepted only by its residual checks (KCL at every net from the device terminal
currents, device powers against source power, output within 10 % of its rail). The ways to a
solution are tried in the order of the following table, and the record names the one that gave
it. Each Newton solve is limited by a count of iterations (itl1, and itl2 for each step of
stepping), and ngspice's transient op is off. The number of steps of adaptive gmin and source
stepping has no count, which signoff/pending lists. A whole-design op steps gmin 24 times.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - rung
     - way
     - record field ``start``
   * - 1
     - op after the previous point of the session, with ngspice's own gmin and source stepping
     - previous solution
   * - 2
     - up to six solved states of the same corner, nearest first: solve one, then walk the
       differing inputs to the state in ten steps
     - ramp from STATE
   * - 3
     - the same state 50 mV or 5 C away: solve there and walk supply or temperature in ten steps
     - ramp from T C, V V
   * - 4
     - two ops in a row, the second of which must converge directly
     - second op of two
   * - 5
     - rungs 1, 4 and 3 again with Sparse 1.3 in a freshly loaded deck
     - first op after a fresh load, and as above
   * - 6
     - one op with abstol 1e-15 A, with each solver
     - first op after a fresh load, with ``abstol`` 1e-15
   * - 7
     - bias sessions only: one op with vntol 10 nV, with each solver in a freshly loaded deck
     - first op after a fresh load, and the record field ``vntol``

Batch reference runs solve rung 1 in one ``ngspice -b`` run for each cell, model section and
temperature, which steps every supply and state. A state that fails there is run again alone,
with rung 5 (Sparse 1.3 only), 4, 3 (supply only) and 6, each in a deck of its own. Source
stepping is switched off in every batch run.

3.2 Simulator facts the method rests on
---------------------------------------

The behaviours of ngspice 45 and of the kit's PSP models in the following table were measured on
this machine and shaped the method. The last column names the test that covers each one, or says
that none does.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - fact
     - covered by
   * - libngspice is bound with ctypes. InSpice 1.6.3.3, the last release served for Python
       3.11, fails to import on 3.11 with a syntax error, and InSpice 1.7 needs Python 3.12. The
       binding loads each cell deck once and sets every input state with ``alter``, so a state
       costs one operating point and no deck load.
     - ``tests/test_simulator.py`` runs the binding on the kit's cells. The InSpice imports
       have no test.
   * - KLU and Sparse 1.3 each fail a few points that the other solves directly at the design's
       tolerances, so KLU is tried first and Sparse 1.3 next. sg13g2_inv_8 in state 1 at 110 C,
       1.05 V fails with KLU alone.
     - ``tests/test_rescue.py``: ``test_klu_alone_fails_inverter_high_at_110C`` and
       ``test_ladder_reaches_inverter_high_at_110C_with_sparse``
   * - At a few points no op meets abstol 1e-16 A with either solver. sg13g2_inv_8 in state 1 at
       -32.5 C, 0.80 V is one, and its record at 1e-15 A agrees with the batch run within 1e-3
       and passes every residual check at 10 fA.
     - ``tests/test_rescue.py``: ``test_last_rung_solves_at_abstol_1e15`` and
       ``test_last_rung_agrees_with_the_batch_run``
   * - With 0.7 V of bias at standby_cold, no op of the ladder converges on sg13g2_nand3_1 in
       state 000 and sg13g2_nand4_1 in states 0001 and 1000, because a stack node between OFF
       devices moves by about 3e-7 V from one Newton iteration to the next, past the 1 nV of the
       bias decks. A bias session solves such a state once more after a fresh load with vntol
       10 nV, and the record passes every residual check. In the sweeps of the tests named here,
       the three records lie 0.12 to 0.13 % below those at 0.68 V, where the op converges at
       1 nV.
     - ``tests/test_bias.py``: ``test_every_state_solves_at_0p7_volts_when_cold``,
       ``test_vntol_rung_continues_the_bias_trend`` and
       ``test_vntol_rung_that_ngspice_did_not_take_fails``
   * - Gillespie source stepping ends by setting the diagonal gmin to the device gmin, 1e-15 S
       from every node to ground, for every later op of the circuit. After such an op the
       session runs one op with gmin stepping alone. Dynamic gmin stepping sets the diagonal
       gmin back to gshunt (0) before its last iteration, whether that iteration converges or
       not, so the reset holds even when that op ends in a failed transient op.
     - ``tests/test_rescue.py``: ``test_reset_after_source_stepping_leaves_no_shunt`` and
       ``test_without_the_reset_each_high_input_leaks_to_ground``. ``tests/test_simulator.py``:
       ``test_reset_whose_transient_op_fails_leaves_no_shunt``
   * - PSP reports the currents of a device whose drain sits beyond its source (below it for
       NMOS, above it for PMOS) with drain and source swapped, and the currents of PMOS devices
       with the sign of the mirrored NMOS device. The record undoes both.
     - ``tests/test_simulator.py``: ``test_on_pmos_source_current_flows_in``,
       ``test_nor4_reversed_pmos_state_is_accepted`` and the ``reverse`` tests.
       ``tests/test_written.py``: ``test_terminal_currents_are_the_sum_of_their_parts``
   * - The PSP devices carry gmin (1e-15 S) from drain to source, which is not in their reported
       currents. It stays below the 10 fA of the residual checks at every supply of the grid.
     - No test. The net residual check on every record bounds its effect at 10 fA.
   * - ngspice's transient op is never a result. Every deck and every session turns it off with
       a zero step in ngspice's ``optran`` command, so a failing op ends after its direct Newton
       solve and its gmin and source stepping, and reports the failure.
     - ``tests/test_optran.py``: ``test_deck_turns_the_transient_op_off``,
       ``test_every_session_op_runs_with_the_transient_op_off``,
       ``test_failing_op_of_each_deck_ends_without_a_transient_op`` and
       ``test_failing_op_of_a_session_ends_without_a_transient_op``. ``tests/test_simulator.py``:
       ``test_transient_op_is_rejected``
   * - An op does not start from the solution of the op before it. A second op of an
       unchanged state of sg13g2_nand4_1 at standby_cold took 32 Newton iterations, within the
       range of an op after another state (9 to 37), so the record field ``start`` names the
       point solved before, not an initial guess.
     - No test. The iteration counts were read with ``rusage totiter`` at commit f61fcc5.
   * - ngspice sets its OpenMP threads from its ``num_threads`` variable (2 unless set) at
       every circuit setup, whatever OMP_NUM_THREADS says. The simulator and every batch deck
       set it to 1, so each run uses one core.
     - ``tests/test_bench.py``: ``test_batch_deck_holds_ngspice_to_one_thread``, and the
       thread count that ``make bench`` checks while libngspice solves.
   * - ``print`` gives 7 significant digits unless ``numdgt`` is set in the control section
       (``.option numdgt`` sets only the raw file). In state 000 of sg13g2_mux2_1 at -32.5 C,
       0.80 V the PMOS XP2 sees a Vds of about 5 nV, so at 7 digits the drain and source swap
       of PSP was read wrong and the net residual check rejected the state. Batch decks that
       print give 15 digits. The sweep decks and the shared library read the saved vectors of
       the op plot in double precision.
     - ``tests/test_batch.py``: ``test_mux2_state_with_nanovolt_drop_is_accepted`` and
       ``test_mux2_state_printed_with_seven_digits_is_rejected``
   * - Reading the 120 probes of sg13g2_nand4_1 after each op costs more than the op when they
       are named in the command. Over 160 states at -40 C (0.80 to 1.70 V, best of five runs on
       one core) ``print`` added 5.5 ms to each state and ``write`` of the same list 3.6 ms,
       against about 4 ms for the op. Saved with ``.save`` and written as the whole op plot,
       they added no measurable time. ``write`` names the saved device quantities as currents
       (``i(@...)``), and an op that fails writes no plot, so each plot carries the number of
       its op.
     - ``tests/test_batch.py``: ``test_raw_values_match_printed_values``.
       ``tests/test_raw.py``: the plot, op number and probe checks
   * - PSP reports the avalanche current (iavl) at its own drain, which is the cell's source
       when the device is reversed. At fast_1p65V_m40C the reversed PMOS XP2 of sg13g2_nor4_2
       carries 4.0e-21 A of it in state 1011.
     - ``tests/test_written.py``:
       ``test_avalanche_current_of_a_reversed_pmos_enters_at_its_source``
   * - ngspice announces the temperature of every op, and the simulator stops when it differs
       from the corner's.
     - ``tests/test_simulator.py``: ``test_deck_temperature_disagreeing_with_point``, and the
       ``hot_corner_at_25C`` fault of the signoff configuration
